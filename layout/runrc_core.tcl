# SETUP
set root [file normalize [file join [file dirname [info script]] ..]]
set gds_out [file join $root build layout runrc_core.gds]
drc off
snap internal
load runrc_core
units microns
box values 0 0 0 0

# DEVICE SIZES
# Every size and every node comes from the cell files, so a resized device
# needs only a rerun of this script.
proc read_cells {files} {
    global devices
    foreach file $files {
        set handle [open $file r]
        set subckt ""
        foreach line [split [read $handle] \n] {
            set line [string trim [lindex [split $line \$] 0]]
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> subckt]} continue
            if {![regexp -nocase {^x} $line]} continue
            set words [regexp -all -inline {\S+} $line]
            set nodes {}
            set params [dict create]
            set model ""
            foreach word [lrange $words 1 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } elseif {[string match sky130_* $word]} {
                    set model [string map {sky130_fd_pr__ ""} $word]
                } else {
                    lappend nodes $word
                }
            }
            set devices($subckt/[lindex $words 0]) [dict create nodes $nodes model $model params $params]
        }
        close $handle
    }
}
read_cells [lmap name {ladder ramp comp_hi comp_lo} {file join $root cells $name.spice}]

# Comparator ports in core terms. Their inner nets take hi_ or lo_.
set rename(comp_hi) {inp vc inn vh out reset vdd vdd vss vss vbp vbp vbn vbn}
set rename(comp_lo) {inp vc inn vl out set vdd vdd vss vss vbp vbp}
proc net_of {block node} {
    global rename
    if {![info exists rename($block)]} {return $node}
    if {[dict exists $rename($block) $node]} {return [dict get $rename($block) $node]}
    return [string map {comp_hi hi comp_lo lo} $block]_$node
}

proc size_of {key name} {
    global devices
    return [dict get $devices($key) params $name]
}

proc mos {key} {
    global devices
    lassign [split $key /] block name
    set info $devices($key)
    lassign [dict get $info nodes] d g s
    return [dict create model [dict get $info model] \
        w [dict get $info params w] l [dict get $info params l] \
        d [net_of $block $d] g [net_of $block $g] s [net_of $block $s]]
}

# DRAWING PRIMITIVES
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A vertical metal 1 wire 0.23 wide.
proc wire1 {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.2
    square m3 $x $y 0.2
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.21
    square m4 $x $y 0.21
    square via3 $x $y 0.16
}

# Substrate and well ties: a diffusion strip with its contact, up to metal 1
# at its middle. half is the strip's half-height.
proc tap {kind x y {half 0.3}} {
    set y1 [expr {$y - $half}]
    set y2 [expr {$y + $half}]
    if {$kind eq "ntap"} {
        rect nwell [expr {$x - 0.7}] [expr {$y1 - 0.4}] [expr {$x + 0.7}] [expr {$y2 + 0.4}]
        rect nsd [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
        rect nsc [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    } else {
        rect psd [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
        rect psc [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    }
    rect li [expr {$x - 0.25}] [expr {$y1 + 0.05}] [expr {$x + 0.25}] [expr {$y2 - 0.05}]
    square mcon $x $y 0.085
    square m1 $x $y 0.17
}

# A horizontal tie strip in local interconnect between gate tree rows, tied
# to its rail at one end.
proc tie_strip {kind x1 x2 y} {
    if {$kind eq "ntap"} {
        rect nsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect nsc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    } else {
        rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect psc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    }
    rect li [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
}

proc label_at {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

# GENERATED DEVICES
# gencell_makecell draws in internal units, as gencell does itself.
array set made {}
proc device_cell {generator args} {
    global made
    set key "$generator $args"
    if {![info exists made($key)]} {
        units internal
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$generator {*}$args]
        units microns
    }
    return $made($key)
}

# Fingers of one device get numbered instance names.
array set used {}
proc place {cell orientation x y name} {
    global used
    if {[info exists used($name)]} {
        incr used($name)
        set name ${name}_$used($name)
    } else {
        set used($name) 1
    }
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
}

# A MOS turned a quarter clockwise: the gate runs across, one diffusion
# terminal lies on top, the other at the bottom and the gate contact at the
# right, so every terminal leaves straight up or down. xc is the middle of
# the channel width.
set gate_gap(n) 0.16
set gate_gap(p) 0.205
set well_offset(n) -0.155
set well_offset(p) -0.18

proc mos_place {name model w l xc yc} {
    global well_offset
    set type [string index $model 0]
    set cell [device_cell $model w $w l $l nf 1 guard 0 topc 1 botc 0]
    place $cell 90 [expr {$xc - $well_offset($type)}] $yc $name
}

proc mos_terminals {model w l xc yc} {
    global gate_gap
    set type [string index $model 0]
    return [dict create \
        top [list $xc [expr {$yc + $l / 2.0 + 0.145}]] \
        bottom [list $xc [expr {$yc - $l / 2.0 - 0.145}]] \
        gate [list [expr {$xc + $w / 2.0 + $gate_gap($type) + 0.115}] $yc]]
}

# CHANNELS
# A channel is a stack of metal 2 tracks, one for each net listed, 0.6 um
# apart. Terminals reach their track with a metal 1 stub and a via; a net on
# the spine also runs its track out to its spine line.
set track_pitch 0.6

proc channel {name top nets} {
    global channels track_pitch
    set tracks [dict create]
    set index 0
    foreach group $nets {
        foreach net $group {
            dict set tracks $net [expr {$top - 0.3 - $track_pitch * $index}]
        }
        incr index
    }
    set channels($name) $tracks
    set channels($name/stubs) {}
    return [expr {$top - $track_pitch * $index}]
}

proc connect {channel net x y} {
    global channels
    if {![dict exists $channels($channel) $net]} {
        error "net $net has no track in channel $channel"
    }
    lappend channels($channel/stubs) [list $net $x $y]
}

proc draw_channel {channel} {
    global channels spine
    set spans [dict create]
    foreach stub $channels($channel/stubs) {
        lassign $stub net x y
        set track [dict get $channels($channel) $net]
        wire1 $x $y $track
        via1 $x $track
        dict lappend spans $net $x
    }
    foreach net [dict keys $spans] {
        set xs [dict get $spans $net]
        set track [dict get $channels($channel) $net]
        if {[info exists spine($net)]} {
            lappend xs $spine($net)
            via1 $spine($net) $track
            lappend spine($net/ys) $track
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$track - 0.115}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$track + 0.115}]
    }
}

# ROWS
# Items are placed left to right: {mos KEY d|s [FINGERS]}, whose named
# terminal goes up, {dummy MODEL W L NET NAME}, {ntap}, {ptap} or {gap UM}.
# Each run of p items shares one n-well.
proc row {above below x yc items} {
    set tap_half [expr {[row_half $items] - 0.4}]
    set wells {}
    set run {}
    set previous ""
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind eq "gap"} {
            set x [expr {$x + [lindex $item 1]}]
            continue
        }
        switch $kind {
            mos {
                lassign $item - key top_terminal
                set info [mos $key]
                set name [string map {/ _} $key]
                set model [dict get $info model]
                set w [dict get $info w]
                set l [dict get $info l]
                set bottom_terminal [expr {$top_terminal eq "d" ? "s" : "d"}]
                set nets [list [dict get $info $top_terminal] [dict get $info $bottom_terminal] [dict get $info g]]
                set fingers [lindex $item 3]
                if {$fingers eq ""} {set fingers 1}
            }
            dummy {
                lassign $item - model w l net name
                set nets [list $net $net $net]
                set fingers 1
            }
            ntap - ptap {
                set model [expr {$kind eq "ntap" ? "p" : "n"}]
                set w 0.5
            }
        }
        set type [string index $model 0]
        if {$previous ne "" && $previous ne $type} {set x [expr {$x + 1.5}]}
        set x [expr {$x + $w / 2.0 + 0.4}]
        if {$kind in {ntap ptap}} {
            tap $kind $x $yc $tap_half
            connect $above [expr {$kind eq "ntap" ? "vdd" : "vss"}] $x $yc
            set left [expr {$x - 0.6}]
            set right [expr {$x + 0.6}]
            set half [expr {$tap_half + 0.4}]
        } else {
            set w [expr {$w / $fingers}]
            mos_place $name $model $w $l $x $yc
            set ends [mos_terminals $model $w $l $x $yc]
            connect $above [lindex $nets 0] {*}[dict get $ends top]
            connect $below [lindex $nets 1] {*}[dict get $ends bottom]
            connect $below [lindex $nets 2] {*}[dict get $ends gate]
            set left [expr {$x - $w / 2.0 - 0.35}]
            set right [expr {$x + $w / 2.0 + 0.7}]
            set half [expr {$l / 2.0 + 0.5}]
        }
        if {$type eq "p"} {
            if {$run eq ""} {set run [list $left $right $half]}
            lset run 1 $right
            lset run 2 [expr {max([lindex $run 2], $half)}]
        } elseif {$run ne ""} {
            lappend wells $run
            set run {}
        }
        set previous $type
        set x [expr {$x + $w / 2.0 + 1.0}]
    }
    if {$run ne ""} {lappend wells $run}
    foreach well $wells {
        lassign $well left right half
        rect nwell [expr {$left - 0.3}] [expr {$yc - $half}] [expr {$right + 0.3}] [expr {$yc + $half}]
    }
    return $x
}

# A matched pair or mirror in common centroid: each device split into two
# fingers as A B B A, or A B where a finger would fall under the kit's
# narrowest width, with a dummy finger at each end.
proc centroid {key_a key_b top dummy_net} {
    set a [mos $key_a]
    set b [mos $key_b]
    set model [dict get $a model]
    set w [dict get $a w]
    set l [dict get $a l]
    set fingers [expr {$w >= 0.84 ? 2 : 1}]
    set finger_w [expr {$w / $fingers}]
    set a_item [list mos $key_a $top $fingers]
    set b_item [list mos $key_b $top $fingers]
    set order [expr {$fingers == 2 ? [list $a_item $b_item $b_item $a_item] : [list $a_item $b_item]}]
    set name [string map {/ _} $key_a]
    return [list [list dummy $model $finger_w $l $dummy_net ${name}_dummy_left] {*}$order \
        [list dummy $model $finger_w $l $dummy_net ${name}_dummy_right]]
}

# RESISTOR ARRAY
# R_b, the R2 string below tap 0 and the code steps are one row of vertical
# 0.69 um strips, bottoms aligned at y = 0, with a dummy strip at each end.
# Neighbours are joined in metal 1 at alternate ends: odd joins at the top,
# even joins at the bottom, so every tap and vl_tap lands on the bottom row.
set pitch 1.17
set strips {}
lappend strips [list dummy_left [size_of ladder/xbottom1 l]]
for {set k 1} {$k <= 64} {incr k} {lappend strips [list xbottom$k [size_of ladder/xbottom$k l]]}
for {set k 1} {$k <= 28} {incr k} {lappend strips [list xbase$k [size_of ladder/xbase$k l]]}
for {set k 1} {$k <= 63} {incr k} {
    lappend strips [list xstep${k}_a [size_of ladder/xstep${k}_a l]]
    lappend strips [list xstep${k}_b [size_of ladder/xstep${k}_b l]]
}
lappend strips [list dummy_right [size_of ladder/xstep63_b l]]

# Pad rows of metal 1 on a strip whose cell starts at y = 0.
proc pad_bottom {} {return {0.23 2.335}}
proc pad_top {length} {return [list [expr {$length + 2.225}] [expr {$length + 4.33}]]}

set index 0
foreach strip $strips {
    lassign $strip name length
    set cell [device_cell res_high_po_0p69 w 0.69 l $length guard 0]
    place $cell 0 [expr {$index * $pitch}] [expr {$length / 2.0 + 2.28}] r_$name
    incr index
}
set strip_count $index

for {set i 0} {$i < $strip_count - 2} {incr i} {
    set x1 [expr {$i * $pitch - 0.295}]
    set x2 [expr {($i + 1) * $pitch + 0.295}]
    if {$i % 2 == 0} {
        lassign [pad_bottom] y1 y2
        rect m1 $x1 $y1 $x2 $y2
    } else {
        set length [lindex $strips $i 1]
        lassign [pad_top $length] y1 y2
        rect m1 $x1 $y1 $x2 $y2
    }
}

# Dummy strips: both ends tied together, on vss at the left (through the
# bottom join) and on vdd at the right.
foreach {i side} [list 0 -1 [expr {$strip_count - 1}] 1] {
    set x [expr {$i * $pitch}]
    set length [lindex $strips $i 1]
    set outer [expr {$x + $side * 0.9}]
    lassign [pad_top $length] top1 top2
    rect m1 [expr {$outer - 0.115}] 0.23 [expr {$outer + 0.115}] $top2
    rect m1 $outer 0.23 [expr {$x - $side * 0.295}] 2.335
    rect m1 $outer $top1 [expr {$x - $side * 0.295}] $top2
}

label_at vl_tap m1 [expr {64.5 * $pitch}] 1.0

# Tap K sits on the bottom join of step K and step K + 1; tap 63 on the last
# strip alone.
proc tap_x {k} {
    global pitch
    if {$k == 63} {return [expr {218 * $pitch}]}
    return [expr {(92.5 + 2 * $k) * $pitch}]
}
set x_dummy_right [expr {($strip_count - 1) * $pitch}]

# GATE TREE
# One row of switches for each trim bit under the strip ends, level 0 under
# the taps and each switch of a higher level midway between the two it
# selects from. Below every row run its trim and trim_b tracks, then the
# select tracks that feed the next row.
set level_pitch 4.6
set tree_top -1.6
proc level_y {level} {
    global level_pitch tree_top
    return [expr {$tree_top - $level_pitch * $level}]
}

proc snap5 {value} {return [expr {round($value / 0.005) * 0.005}]}

for {set k 0} {$k < 64} {incr k} {set slot_x(0,$k) [tap_x $k]}
for {set level 1} {$level < 6} {incr level} {
    set below [expr {$level - 1}]
    for {set c 0} {$c < 64 >> $level} {incr c} {
        set slot_x($level,$c) [snap5 [expr {($slot_x($below,[expr {2 * $c}]) + $slot_x($below,[expr {2 * $c + 1}])) / 2.0}]]
    }
}

set x_inverter [expr {[tap_x 0] - 7.0}]
set x_vss_column [expr {$x_inverter - 1.5}]
set x_vdd_column [expr {$x_inverter + 4.5}]
set x_vdd_right $x_dummy_right

for {set level 0} {$level < 6} {incr level} {
    set y [level_y $level]
    set trim_track [expr {$y - 1.2}]
    set trim_b_track [expr {$y - 1.8}]
    set select_track [expr {$y - 2.4}]
    channel tree$level [expr {$y - 0.9}] [list trim$level trim${level}_b [list]]
    set channels(tree$level/select) $select_track
    set well_left ""

    for {set c 0} {$c < 64 >> $level} {incr c} {
        set members [lsort [array names devices ladder/xgate${level}_${c}_*]]
        set offset [expr {[llength $members] == 2 ? -1.2 : 0.0}]
        foreach key $members {
            set info [mos $key]
            set model [dict get $info model]
            set x [expr {$slot_x($level,$c) + $offset}]
            set offset [expr {-$offset}]
            set w [dict get $info w]
            mos_place [string map {/ _} $key] $model $w [dict get $info l] $x $y
            set ends [mos_terminals $model $w [dict get $info l] $x $y]
            lassign [dict get $ends top] xt yt
            if {$level == 0} {
                wire1 $xt $yt 1.0
            } else {
                lappend select_stubs([expr {$level - 1}],[dict get $info s]) [list $xt $yt]
            }
            lappend select_stubs($level,[dict get $info d]) [list {*}[dict get $ends bottom]]
            connect tree$level [dict get $info g] {*}[dict get $ends gate]
            if {[string index $model 0] eq "p" && $well_left eq ""} {set well_left [expr {$x - 0.8}]}
        }
    }
    rect nwell $well_left [expr {$y - 1.9}] [expr {$x_vdd_right + 0.7}] [expr {$y + 0.75}]
    tap ntap $x_vdd_right $y

    # Latch-up ties: an n-tap strip under the p switches, inside their well,
    # and a p-tap strip under the whole row, so that no diffusion lies more
    # than 15 um from a tie.
    tie_strip ntap [expr {$well_left + 0.5}] [expr {$x_vdd_right + 0.3}] [expr {$y - 1.45}]
    rect li [expr {$x_vdd_right - 0.25}] [expr {$y - 1.45}] [expr {$x_vdd_right + 0.25}] $y
    tie_strip ptap [expr {$x_vss_column - 0.3}] [expr {$x_vdd_right - 1.5}] [expr {$y - 3.2}]
    square mcon $x_vss_column [expr {$y - 3.2}] 0.085
    square m1 $x_vss_column [expr {$y - 3.2}] 0.17

    # Trim inverter of this bit, at the left end of the row.
    set x_n $x_inverter
    set x_p [expr {$x_inverter + 2.5}]
    foreach {type x rail} [list n $x_n $x_vss_column p $x_p $x_vdd_column] {
        set key ladder/xinverter${level}_$type
        set info [mos $key]
        set model [dict get $info model]
        set l [dict get $info l]
        mos_place [string map {/ _} $key] $model [dict get $info w] $l $x $y
        set ends [mos_terminals $model [dict get $info w] $l $x $y]
        lassign [dict get $ends top] xt yt
        wire1 $xt $yt [expr {$y + 1.08}]
        rect m1 $rail [expr {$y + 0.85}] $xt [expr {$y + 1.08}]
        connect tree$level trim${level}_b {*}[dict get $ends bottom]
        connect tree$level trim$level {*}[dict get $ends gate]
    }
    rect nwell [expr {$x_p - 0.8}] [expr {$y - 0.9}] [expr {$x_vdd_column + 0.7}] [expr {$y + 0.9}]
    tap ntap $x_vdd_column $y
    tap ptap $x_vss_column $y

    draw_channel tree$level
    set first_trim_x [lindex [lsort -real -index 1 [lsearch -all -inline -index 0 $channels(tree$level/stubs) trim$level]] 0 1]
    label_at trim$level m2 [expr {$first_trim_x + 0.4}] $trim_track
}

# Select nets: one short track for each pair, on the select row of the level.
foreach name [array names select_stubs] {
    lassign [split $name ,] level net
    set track $channels(tree$level/select)
    set xs {}
    foreach stub $select_stubs($name) {
        lassign $stub x y
        wire1 $x $y $track
        via1 $x $track
        lappend xs $x
    }
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$track - 0.115}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$track + 0.115}]
    if {$net eq "vh_tap"} {label_at vh_tap m2 [tcl::mathfunc::min {*}$xs] $track}
}
set tree_bottom [expr {[level_y 5] - 2.4}]

# SPINE
# Nets that leave a channel run on vertical metal 1 lines at the left edge,
# where every port of the left blocks is labelled.
set spine_nets {vss vdd vc tap63 vbp vbn vbn_ramp dump up vref down vh vl chg chg_b set reset}
set spine_x0 [expr {0.5 * $pitch}]
set index 0
foreach net $spine_nets {
    set spine($net) [expr {$spine_x0 + $track_pitch * $index}]
    set spine($net/ys) {}
    incr index
}
set rows_x [expr {$spine_x0 + $track_pitch * $index + 1.0}]
set rows_limit [expr {$x_vss_column - 2.0}]

# MATCHED UNITS, RAMP AND COMPARATORS
# Three rows under R_b, between channels of tracks. The rows' depth follows
# the longest channel in them.
proc row_half {items} {
    set half 0.7
    foreach item $items {
        switch [lindex $item 0] {
            mos {set half [expr {max($half, [dict get [mos [lindex $item 1]] l] / 2.0 + 0.3)}]}
            dummy {set half [expr {max($half, [lindex $item 3] / 2.0 + 0.3)}]}
        }
    }
    return $half
}

proc unit_pair {key} {return [list [list mos $key s 2] [list mos $key s 2]]}

# The unit copies of I in one common-centroid line: ladder unit, reference,
# charge and hold units mirrored about the quarter hold unit.
set unit [mos ladder/xunit]
set unit_finger [expr {[dict get $unit w] / 2.0}]
set unit_l [dict get $unit l]
set pmos_units [list \
    [list dummy [dict get $unit model] $unit_finger $unit_l vdd unit_dummy_left] \
    [list mos ladder/xunit s 2] [list mos ramp/XMref s 2] [list mos ramp/XMup s 2] [list mos ramp/XMhold s 2] \
    {ntap} [list mos ramp/XMhold_quarter s 1] {ntap} \
    [list mos ramp/XMhold s 2] [list mos ramp/XMup s 2] [list mos ramp/XMref s 2] [list mos ladder/xunit s 2] \
    [list dummy [dict get $unit model] $unit_finger $unit_l vdd unit_dummy_right]]

set row_a [list {ntap} {*}$pmos_units {ntap} {gap 1.0} {ptap} {*}[centroid ramp/XMref_diode ramp/XMdown s vss] {ptap}]

set row_b [list \
    {ntap} {mos ramp/XMref_switch s} {mos ramp/XMup_vc s} {mos ramp/XMup_dump s} {ntap} \
    {ptap} {mos ramp/XMdown_dump s} {mos ramp/XMdown_vc s} {mos ramp/XMdump s} \
    {ptap} {mos comp_hi/XMtail d} {*}[centroid comp_hi/XMin_p comp_hi/XMin_n s vss] \
    {mos comp_hi/XMsink_b d} {mos comp_hi/XMsink_a s} {mos comp_hi/XMinv1_n s} {mos comp_hi/XMinv2_n s} {ptap} \
    {ntap} {*}[centroid comp_hi/XMload_d comp_hi/XMload_o s vdd] \
    {mos comp_hi/XMgain s} {mos comp_hi/XMlimit_p d} {mos comp_hi/XMinv1_p s} {mos comp_hi/XMinv2_p s} {ntap}]

set row_c [list \
    {ntap} {mos comp_lo/XMtail_a d} {mos comp_lo/XMtail_b d} {*}[centroid comp_lo/XMin_p comp_lo/XMin_n s vdd] \
    {mos comp_lo/XMsource s} {mos comp_lo/XMinv_p s} {ntap} \
    {ptap} {*}[centroid comp_lo/XMload_d comp_lo/XMload_o s vss] \
    {mos comp_lo/XMgain s} {mos comp_lo/XMinv_n s} {mos comp_lo/XMlimit_n d} {ptap}]

# Tracks from top to bottom. A row's stubs never cross into another row's
# channel, so nets that both rows use have a track on each side and meet on
# the spine. vc keeps its distance from chg and chg_b.
set y -1.4
set y [channel above_a $y {vdd vss}]
set y_a [expr {$y - 0.4 - [row_half $row_a]}]
set y [channel below_a [expr {$y_a - [row_half $row_a] - 0.4}] {vdd tap63 vbp dump up vref vbn_ramp down vss}]
set y [channel above_b $y {vref up down vss vdd hi_tail hi_sink hi_limit}]
set y_b [expr {$y - 0.4 - [row_half $row_b]}]
set y [channel below_b [expr {$y_b - [row_half $row_b] - 0.4}] \
    {vbn_ramp chg chg_b dump vdd vss vbn hi_buffer reset hi_stage2 hi_mirror hi_stage1 vh vc}]
set y [channel above_c $y {vdd lo_tail vss lo_limit}]
set y_c [expr {$y - 0.4 - [row_half $row_c]}]
set y [channel below_c [expr {$y_c - [row_half $row_c] - 0.4}] {vdd vbp lo_stage2 set vss lo_mirror lo_stage1 vl vc}]
set y [channel power [expr {$y - 0.3}] {vss vdd}]

foreach {name above below yc items} [list a above_a below_a $y_a $row_a b above_b below_b $y_b $row_b c above_c below_c $y_c $row_c] {
    set end [row $above $below $rows_x $yc $items]
    if {$end > $rows_limit} {error "row $name ends at $end um, past $rows_limit um"}
}

# A net in two channels must be on the spine.
foreach channel {above_a below_a above_b below_b above_c below_c} {
    foreach stub $channels($channel/stubs) {dict set seen([lindex $stub 0]) $channel 1}
}
foreach net [array names seen] {
    if {[dict size $seen($net)] > 1 && ![info exists spine($net)]} {error "net $net spans channels but has no spine line"}
}
foreach channel {above_a below_a above_b below_b above_c below_c} {draw_channel $channel}

# MIM CAPACITOR
# Four units in one 2 by 2 cell over the bottom of R_b, whose bottom plate
# shields vc from the strips. The generator joins the plates by column only,
# so the top plates are joined below the cell and the bottom plates above it.
set mim_x 18.01
set mim_y 17.85
place [device_cell cap_mim_m3_1 w 16.05 l 16.05 nx 2 ny 2] 0 $mim_x $mim_y mim
set mim_bottom [expr {$mim_y - 17.65}]
set mim_top [expr {$mim_y + 17.65}]

set vc_y -0.95
foreach tab {-10.545 8.565} {
    rect m4 [expr {$mim_x + $tab}] [expr {$vc_y - 0.2}] [expr {$mim_x + $tab + 0.52}] $mim_bottom
}
rect m4 [expr {$spine(vc) - 0.25}] [expr {$vc_y - 0.2}] [expr {$mim_x + 9.085}] [expr {$vc_y + 0.2}]
via3 $spine(vc) $vc_y
square m3 $spine(vc) $vc_y 0.26
via2 $spine(vc) $vc_y
via1 $spine(vc) $vc_y
lappend spine(vc/ys) $vc_y

foreach strip {-1.12 17.99} {
    rect m4 [expr {$mim_x + $strip}] $mim_top [expr {$mim_x + $strip + 0.52}] [expr {$mim_top + 0.8}]
}
rect m4 [expr {$mim_x - 1.12}] [expr {$mim_top + 0.3}] [expr {$mim_x + 18.51}] [expr {$mim_top + 0.8}]

# The bottom plate reaches vss through a metal 3 tongue at its left edge,
# clear of the capm, down onto the left dummy's tie.
set tongue_x -0.9
rect m3 [expr {$tongue_x - 0.3}] 1.0 [expr {$mim_x - 18.51 + 0.1}] 1.6
via2 $tongue_x 1.3
via1 $tongue_x 1.3

# POWER
# Rails across the bottom join the spine, the inverter column and the right
# column that ties the gate tree's n-wells and the right dummy strip.
set power_vss [dict get $channels(power) vss]
set power_vdd [dict get $channels(power) vdd]
set column_top [expr {[level_y 0] + 1.08}]
wire1 $x_vss_column $column_top $power_vss
wire1 $x_vdd_column $column_top $power_vdd
wire1 $x_vdd_right 1.0 $power_vdd
foreach {x y} [list $x_vss_column $power_vss $x_vdd_column $power_vdd $x_vdd_right $power_vdd \
        $spine(vss) $power_vss $spine(vdd) $power_vdd] {
    via1 $x $y
}
rect m2 [expr {$spine(vss) - 0.16}] [expr {$power_vss - 0.115}] [expr {$x_vss_column + 0.16}] [expr {$power_vss + 0.115}]
rect m2 [expr {$spine(vdd) - 0.16}] [expr {$power_vdd - 0.115}] [expr {$x_vdd_right + 0.16}] [expr {$power_vdd + 0.115}]
lappend spine(vss/ys) $power_vss 1.0
lappend spine(vdd/ys) $power_vdd

# Tap 63 runs to the ladder unit's drain in the matched row.
set tap63_y -0.5
via1 [tap_x 63] $tap63_y
via1 $spine(tap63) $tap63_y
rect m2 [expr {$spine(tap63) - 0.16}] [expr {$tap63_y - 0.115}] [expr {[tap_x 63] + 0.16}] [expr {$tap63_y + 0.115}]
lappend spine(tap63/ys) $tap63_y

# SPINE LINES AND PORT LABELS
foreach net $spine_nets {
    set ys $spine($net/ys)
    if {[llength $ys] == 0} {error "spine net $net has no track"}
    set low [tcl::mathfunc::min {*}$ys]
    set high [expr {max([tcl::mathfunc::max {*}$ys], $low + 0.6)}]
    wire1 $spine($net) [expr {$low - 0.16}] [expr {$high + 0.16}]
    if {$net ni {vc tap63 vbn_ramp dump up vref down}} {label_at $net m1 $spine($net) [expr {$low + 0.45}]}
}

# OUTPUT
select top cell
puts "runrc_core bounding box (um): [box values]"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
