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
    lassign [dict get $info nodes] d g s b
    set model [dict get $info model]
    set body [net_of $block $b]
    if {[string index $model 0] eq "n" && $body ne "vss"} {
        error "$key: an nfet body on $body needs an isolated well, which this layout does not draw"
    }
    return [dict create model $model \
        w [dict get $info params w] l [dict get $info params l] \
        d [net_of $block $d] g [net_of $block $g] s [net_of $block $s] b $body]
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

# Every device of the cell files is one placed cell, named after its key.
array set used {}
proc place {cell orientation x y name} {
    global used
    if {[info exists used($name)]} {error "$name is drawn twice"}
    set used($name) 1
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
}

# A MOS turned a quarter clockwise: the gate runs across, one diffusion
# terminal lies on top, the other at the bottom and the gate contact at the
# right, so every terminal leaves straight up or down. xc is the middle of
# the channel width. An upright MOS keeps the generator's orientation for a
# short wide device: its left terminal leaves up, its right one down and its
# gate contact lies below.
set gate_gap(n) 0.16
set gate_gap(p) 0.205
set well_offset(n) -0.155
set well_offset(p) -0.18

proc mos_place {name model w l xc yc {upright 0} {contact 100}} {
    global well_offset
    set type [string index $model 0]
    if {$upright} {
        set cell [device_cell $model w $w l $l nf 1 guard 0 topc 0 botc 1]
        place $cell 0 $xc [expr {$yc + $well_offset($type)}] $name
    } else {
        set cell [device_cell $model w $w l $l nf 1 guard 0 topc 1 botc 0 polycov $contact viagate $contact]
        place $cell 90 [expr {$xc - $well_offset($type)}] $yc $name
    }
}

# The lower terminal of an upright MOS leaves 0.095 um outside its strip, to
# clear the gate contact's metal beside it. A flipped one takes the right
# strip up and the left one down.
proc mos_terminals {model w l xc yc {upright 0} {flip 0}} {
    global gate_gap
    set type [string index $model 0]
    set reach [expr {$gate_gap($type) + 0.115}]
    if {$upright} {
        set side [expr {$flip ? -1 : 1}]
        return [dict create \
            top [list [expr {$xc - $side * ($l / 2.0 + 0.145)}] [expr {$yc + $w / 2.0 - 0.3}]] \
            bottom [list [expr {$xc + $side * ($l / 2.0 + 0.24)}] [expr {$yc - $w / 2.0 + 0.3}]] \
            gate [list $xc [expr {$yc - $w / 2.0 - $reach}]]]
    }
    return [dict create \
        top [list $xc [expr {$yc + $l / 2.0 + 0.145}]] \
        bottom [list $xc [expr {$yc - $l / 2.0 - 0.145}]] \
        gate [list [expr {$xc + $w / 2.0 + $reach}] $yc]]
}

# CHANNELS
# A channel is a stack of metal 2 tracks, one for each group of nets listed,
# 0.6 um apart. Nets that share a track must not overlap along it. Terminals
# reach their track with a metal 1 stub and a via. A net on the left spine
# also runs its track out to its spine line, and a net with a link runs out
# to its metal 3 column.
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
    global channels spine link crossings
    set spans [dict create]
    set drawn {}
    foreach stub $channels($channel/stubs) {
        lassign $stub net x y
        set track [dict get $channels($channel) $net]
        set low [expr {min($y, $track) - 0.16}]
        set high [expr {max($y, $track) + 0.16}]
        foreach other $drawn {
            lassign $other other_net other_x other_low other_high
            if {$other_net ne $net && abs($other_x - $x) < 0.47 && $low < $other_high + 0.14 && $other_low < $high + 0.14} {
                lappend crossings "$net and $other_net at x = [format %.2f $x] um in channel $channel"
            }
        }
        lappend drawn [list $net $x $low $high]
        wire1 $x $y $track
        via1 $x $track
        dict lappend spans $net $x
    }

    # Pads of one net that nearly touch are joined.
    set stubs $channels($channel/stubs)
    foreach stub $stubs {
        lassign $stub net x
        foreach other $stubs {
            lassign $other other_net other_x
            if {$other_net eq $net && $other_x > $x && $other_x - $x < 0.47} {
                set track [dict get $channels($channel) $net]
                foreach layer {m1 m2} {
                    rect $layer [expr {$x - 0.16}] [expr {$track - 0.16}] [expr {$other_x + 0.16}] [expr {$track + 0.16}]
                }
            }
        }
    }
    set taken {}
    foreach net [dict keys $spans] {
        set xs [dict get $spans $net]
        set track [dict get $channels($channel) $net]
        if {[info exists spine($net)] && $channel in $spine(/channels)} {
            lappend xs $spine($net)
            via1 $spine($net) $track
            lappend spine($net/ys) $track
        }
        if {[info exists link($net)] && $channel in $link(/channels)} {
            via2 $link($net) $track
            lappend link($net/ys) $track
            foreach x $xs {
                if {abs($x - $link($net)) < 0.6} {rect m2 $x [expr {$track - 0.2}] $link($net) [expr {$track + 0.2}]}
            }
            lappend xs $link($net)
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        foreach other $taken {
            lassign $other other_net other_track other_x1 other_x2
            if {$other_track == $track && $x1 < $other_x2 + 0.3 && $other_x1 < $x2 + 0.3} {
                error "nets $net and $other_net overlap on one track of channel $channel"
            }
        }
        lappend taken [list $net $track $x1 $x2]
        rect m2 $x1 [expr {$track - 0.115}] $x2 [expr {$track + 0.115}]
        set channels($channel/start/$net) [tcl::mathfunc::min {*}[dict get $spans $net]]
    }
}

# ROWS
# Items are placed left to right: {mos KEY d|s OPTIONS}, whose named
# terminal goes up; {dummy MODEL W L NET NAME OPTIONS}; {ntap [NET
# [CHANNEL]]}, {ptap} or {gap UM}. Terminals go to the row's above and below
# channels unless OPTIONS name another for top, bottom or gate. Other
# options: upright draws the device unturned and flip swaps its sides, tied
# joins a dummy's bottom and gate to its top, diode joins a gate to the
# terminal on its own net, follow joins a gate to the last diode's gate in
# metal 1 across the row, and contact gives the gate contact's share of a
# turned device's length in percent. A row is centred on edge, or stands on it
# (bottom) or hangs from it (top). Each run of p items on one body shares one
# n-well; a body other than vdd gets its own well.
proc item_size {item} {
    switch [lindex $item 0] {
        mos {
            set info [mos [lindex $item 1]]
            set w [dict get $info w]
            set l [dict get $info l]
            set options [lindex $item 3]
        }
        dummy {lassign $item - - w l - - options}
        default {return {0.5 0.0}}
    }
    if {[dict exists $options upright]} {
        return [list [expr {$l + 0.2}] [expr {$w / 2.0 + 0.5}]]
    }
    return [list $w [expr {$l / 2.0 + 0.5}]]
}

proc item_half {item} {return [lindex [item_size $item] 1]}

proc item_body {item} {
    switch [lindex $item 0] {
        mos {return [dict get [mos [lindex $item 1]] b]}
        dummy {return [expr {[string index [lindex $item 1] 0] eq "p" ? [lindex $item 4] : "vss"}]}
        ntap {return [expr {[lindex $item 1] eq "" ? "vdd" : [lindex $item 1]}]}
    }
    return vss
}

proc row_half {items} {
    set half 0.7
    foreach item $items {set half [expr {max($half, [item_half $item] - 0.2)}]}
    return $half
}

proc row {above below x edge items {align center}} {
    set row_half [row_half $items]
    foreach item $items {
        set body [item_body $item]
        if {![info exists body_half($body)]} {set body_half($body) 0.7}
        set body_half($body) [expr {max($body_half($body), [item_half $item] - 0.2)}]
    }
    set sign [expr {$align eq "top" ? -1 : 1}]
    set wells {}
    set run {}
    set previous ""
    set diode ""
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind eq "gap"} {
            set x [expr {$x + [lindex $item 1]}]
            continue
        }
        set options {}
        switch $kind {
            mos {
                lassign $item - key top_terminal options
                set info [mos $key]
                set name [string map {/ _} $key]
                set model [dict get $info model]
                set w [dict get $info w]
                set l [dict get $info l]
                set bottom_terminal [expr {$top_terminal eq "d" ? "s" : "d"}]
                set nets [list [dict get $info $top_terminal] [dict get $info $bottom_terminal] [dict get $info g]]
            }
            dummy {
                lassign $item - model w l net name options
                set nets [list $net $net $net]
            }
            ntap - ptap {
                set model [expr {$kind eq "ntap" ? "p" : "n"}]
                lassign $item - net channel
                if {$net eq ""} {set net [expr {$kind eq "ntap" ? "vdd" : "vss"}]}
                if {$channel eq ""} {set channel $above}
            }
        }
        lassign [item_size $item] span half
        set upright [dict exists $options upright]
        set body [item_body $item]
        set type [string index $model 0]
        set well [expr {$type eq "p" ? "p $body" : "n"}]
        if {$previous ne "" && $previous ne $well} {
            set x [expr {$x + ($type eq "p" && [string index $previous 0] eq "p" ? 2.2 : 1.5)}]
        }
        set x [expr {$x + $span / 2.0 + 0.4}]
        if {$kind in {ntap ptap}} {
            set half [expr {$align eq "center" ? $row_half : $body_half($body)}]
            set yc [expr {$align eq "center" ? $edge : $edge + $sign * $half}]
            tap $kind $x $yc [expr {$half - 0.4}]
            connect $channel $net $x $yc
            set left [expr {$x - 0.6}]
            set right [expr {$x + 0.6}]
        } else {
            set yc [expr {$align eq "center" ? $edge : $edge + $sign * $half}]
            mos_place $name $model $w $l $x $yc $upright [expr {[dict exists $options contact] ? [dict get $options contact] : 100}]
            set ends [mos_terminals $model $w $l $x $yc $upright [dict exists $options flip]]
            set route [dict create top $above bottom $below gate $below]
            foreach {option value} $options {
                if {$option in {top bottom gate}} {
                    dict set route $option [expr {$value eq "above" ? $above : ($value eq "below" ? $below : $value)}]
                }
            }
            lassign [dict get $ends gate] xg
            if {[dict exists $options tied] && $upright} {
                set strip [expr {$l / 2.0 + 0.26}]
                rect m1 [expr {$x - $strip}] [expr {$yc + $w / 2.0 - 0.2}] [expr {$x + $strip}] [expr {$yc + $w / 2.0 + 0.1}]
                rect m1 [expr {$x - $strip}] [expr {$yc - $w / 2.0 - 0.435}] [expr {$x - $l / 2.0 + 0.1}] [expr {$yc - $w / 2.0 + 0.1}]
                connect [dict get $route top] [lindex $nets 0] {*}[dict get $ends top]
            } elseif {[dict exists $options tied]} {
                lassign [dict get $ends bottom] xb yb
                wire1 $xg $yb $yc
                rect m1 $xb [expr {$yb - 0.115}] $xg [expr {$yb + 0.115}]
                connect [dict get $route top] [lindex $nets 0] {*}[dict get $ends top]
                connect [dict get $route top] [lindex $nets 2] {*}[dict get $ends gate]
            } else {
                connect [dict get $route top] [lindex $nets 0] {*}[dict get $ends top]
                connect [dict get $route bottom] [lindex $nets 1] {*}[dict get $ends bottom]
                if {[dict exists $options diode]} {
                    set side [expr {[lindex $nets 0] eq [lindex $nets 2] ? "top" : "bottom"}]
                    lassign [dict get $ends $side] xt yt
                    wire1 $xg $yt $yc
                    rect m1 $xt [expr {$yt - 0.115}] $xg [expr {$yt + 0.115}]
                    set diode [list $xg $yc]
                } elseif {[dict exists $options follow]} {
                    lassign $diode xd yd
                    rect m1 $xd [expr {$yc - 0.115}] $xg [expr {$yc + 0.115}]
                } else {
                    connect [dict get $route gate] [lindex $nets 2] {*}[dict get $ends gate]
                }
            }
            set left [expr {$x - $span / 2.0 - 0.35}]
            set right [expr {$x + $span / 2.0 + 0.7}]
        }
        if {$well ne $previous && $run ne ""} {
            lappend wells $run
            set run {}
        }
        if {$type eq "p"} {
            if {$run eq ""} {set run [list $left $right $half]}
            lset run 1 $right
            lset run 2 [expr {max([lindex $run 2], $half)}]
        }
        set previous $well
        set x [expr {$x + $span / 2.0 + ($upright ? 0.4 : 1.0)}]
    }
    if {$run ne ""} {lappend wells $run}
    foreach well $wells {
        lassign $well left right half
        if {$align eq "center"} {
            set y1 [expr {$edge - $half}]
            set y2 [expr {$edge + $half}]
        } else {
            set y1 $edge
            set y2 [expr {$edge + $sign * 2.0 * $half}]
        }
        rect nwell [expr {$left - 0.3}] $y1 [expr {$right + 0.3}] $y2
    }
    return $x
}

# A matched pair or mirror in common centroid with a dummy at each end. Each
# side lists devices of one size, drawn two at a time as A B B A groups, or
# as A B for a single device. A load of two series halves is one side of a
# single group, so its stack takes both ends or both middle places. top
# gives the terminal that goes up for the first and the second device of a
# group. middle is a well or substrate tie, put between the two B devices of
# a single group, or between several groups. A diode in options goes to the
# first A device, and every other gate follows it. Upright devices of several
# groups alternate sides as d s, s d, d s, s d in each group, so that a drain
# faces only a drain of its own side or an end dummy, and each side has both
# orientations. Ties for such a row go outside its dummies.
proc flipped {item} {
    set options [lindex $item 3]
    if {[dict exists $options upright]} {lset item 3 [dict replace $options flip 1]}
    return $item
}

proc centroid {keys_a keys_b top dummy_net {options {}} {dummy_options {}} {middle {}}} {
    if {[llength $keys_a] != [llength $keys_b]} {error "$keys_a and $keys_b differ in count"}
    set a [mos [lindex $keys_a 0]]
    set model [dict get $a model]
    set w [dict get $a w]
    set l [dict get $a l]
    set follow_options $options
    if {[dict exists $options diode]} {
        set follow_options [dict remove $options diode]
        dict set follow_options follow 1
    }
    set items {}
    set index 0
    foreach key_a $keys_a key_b $keys_b {
        set top_terminal [lindex $top [expr {$index % [llength $top]}]]
        dict set items $key_a [list mos $key_a $top_terminal [expr {$index ? $follow_options : $options}]]
        dict set items $key_b [list mos $key_b $top_terminal $follow_options]
        incr index
    }
    set inner [expr {$middle eq "" ? {} : [list $middle]}]
    set groups [expr {[llength $keys_a] / 2}]
    set order {}
    foreach {a1 a2} $keys_a {b1 b2} $keys_b {
        if {$a2 eq ""} {
            lappend order [dict get $items $a1] [dict get $items $b1]
        } elseif {$groups == 1} {
            lappend order [dict get $items $a1] [dict get $items $b1] {*}$inner [dict get $items $b2] [dict get $items $a2]
        } else {
            if {$order ne ""} {lappend order {*}$inner}
            lappend order [flipped [dict get $items $a1]] [dict get $items $b1] [flipped [dict get $items $b2]] [dict get $items $a2]
        }
    }
    set name [string map {/ _} [lindex $keys_a 0]]
    return [list [list dummy $model $w $l $dummy_net ${name}_dummy_left $dummy_options] {*}$order \
        [list dummy $model $w $l $dummy_net ${name}_dummy_right $dummy_options]]
}

# RESISTOR ARRAY
# R_b, the R2 string below tap 0 and the code steps are one row of vertical
# 0.69 um strips, bottoms aligned at y = 0, with a dummy strip at each end.
# Neighbours are joined in metal 1 at alternate ends: odd joins at the top,
# even joins at the bottom, so every tap and vl_tap lands on the bottom row.
set pitch 1.17
set bottom_count [llength [array names devices ladder/xbottom*]]
set base_count [llength [array names devices ladder/xbase*]]
if {$bottom_count % 2 || $base_count % 2} {
    error "R_b and the string below tap 0 need even piece counts, not $bottom_count and $base_count"
}
set strips {}
lappend strips [list dummy_left [size_of ladder/xbottom1 l]]
for {set k 1} {$k <= $bottom_count} {incr k} {lappend strips [list xbottom$k [size_of ladder/xbottom$k l]]}
for {set k 1} {$k <= $base_count} {incr k} {lappend strips [list xbase$k [size_of ladder/xbase$k l]]}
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
    place $cell 0 [expr {$index * $pitch}] [expr {$length / 2.0 + 2.28}] ladder_$name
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

label_at vl_tap m1 [expr {($bottom_count + 0.5) * $pitch}] 1.0

# Tap K sits on the bottom join of step K and step K + 1; tap 63 on the last
# strip alone.
proc tap_x {k} {
    global pitch bottom_count base_count
    set first [expr {$bottom_count + $base_count}]
    if {$k == 63} {return [expr {($first + 126) * $pitch}]}
    return [expr {($first + 0.5 + 2 * $k) * $pitch}]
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

    set crossings {}
    draw_channel tree$level
    if {[llength $crossings] > 0} {error "stubs cross: [join $crossings {; }]"}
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
# Nets of the matched row that leave its channels run on vertical metal 1
# lines at the left edge, where vdd, vss and vbp are labelled.
set spine_nets {vss vdd tap63 vbp vbn_ramp}
set spine_x0 [expr {0.5 * $pitch}]
set index 0
foreach net $spine_nets {
    set spine($net) [expr {$spine_x0 + $track_pitch * $index}]
    set spine($net/ys) {}
    incr index
}
set spine(/channels) {above_a below_a}
set rows_x [expr {$spine_x0 + $track_pitch * $index + 1.0}]
set rows_limit [expr {$x_vss_column - 2.0}]

# MATCHED ROW
# The unit copies of I in one common-centroid line: ladder unit, reference,
# charge and hold units mirrored about the quarter hold unit. The NMOS mirror
# follows in its own centroid.
set unit [mos ladder/xunit_a]
set unit_dummy [list dummy [dict get $unit model] [dict get $unit w] [dict get $unit l] vdd]
set pmos_units [list [list {*}$unit_dummy unit_dummy_left]]
foreach key {ladder/xunit_a ramp/XMref_a ramp/XMup_a ramp/XMhold_a} {lappend pmos_units [list mos $key s]}
lappend pmos_units {ntap} {mos ramp/XMhold_quarter s} {ntap}
foreach key {ramp/XMhold_b ramp/XMup_b ramp/XMref_b ladder/xunit_b} {lappend pmos_units [list mos $key s]}
lappend pmos_units [list {*}$unit_dummy unit_dummy_right]

set row_a [list {ntap} {*}$pmos_units {mos ramp/XMref_switch d} {ntap} {gap 1.0} \
    {ptap} {*}[centroid {ramp/XMref_diode_a ramp/XMref_diode_b} {ramp/XMdown_a ramp/XMdown_b} s vss] {ptap}]

set y -1.4
set y [channel above_a $y {vdd vss vbn_ramp}]
set y_a [expr {$y - 0.4 - [row_half $row_a]}]
set y [channel below_a [expr {$y_a - [row_half $row_a] - 0.4}] {vdd tap63 vbp dump up vref vbn_ramp down vss}]
set y [channel power [expr {$y - 0.3}] {vss vdd}]
set end [row above_a below_a $rows_x $y_a $row_a]
if {$end > $rows_limit} {error "the matched row ends at $end um, past $rows_limit um"}

# RAMP AND COMPARATORS
# One compact cluster above the short code steps: p sections standing on the
# middle channel and n sections hanging from it, so that the inner nets of
# both comparators need short stubs only. The ramp switches sit at the left
# end beside the MIM, then comp_hi, then comp_lo. comp_lo's pair stands
# upright in a well of its own on the tail, with a tail track right above it,
# and its loads, clamp and clamp bias hang right under it. The long stubs of
# comp_lo's n section climb to stage1 and mirror between the pair's gate
# stubs, so the gaps before its loads and the order after them are set by the
# pair's 2 um pitch, and a change there shows as a stub crossing.
#
# The comparator loads get a gate contact a fifth of their length, which takes
# about 2 fF off each mirror.
set cluster_x [expr {($bottom_count + $base_count) * $pitch + 1.5}]
set cluster_width 330.0

proc keys {block names} {return [lmap name $names {string cat $block / $name}]}

set hi_p [list \
    {ntap} {mos ramp/XMup_vc s} {mos ramp/XMup_dump s} {gap 10.3} {ntap} \
    {*}[centroid [keys comp_hi {XMload_d XMload_d_top}] [keys comp_hi {XMload_o XMload_o_top}] {s d} vdd {diode 1 contact 20} {contact 20}] \
    {mos comp_hi/XMgain s} {ntap} {gap 11.0} {mos comp_hi/XMlimit_p d {gate above}} {mos comp_hi/XMinv1_p s} {mos comp_hi/XMinv2_p s} {ntap}]

set lo_pair [centroid [keys comp_lo {XMin_n_a XMin_n_b XMin_n_c XMin_n_d XMin_n_e XMin_n_f}] \
    [keys comp_lo {XMin_p_a XMin_p_b XMin_p_c XMin_p_d XMin_p_e XMin_p_f}] s lo_tail \
    {top lo_tail_c upright 1} {top lo_tail_c tied 1 upright 1}]
set lo_p [list \
    {ntap lo_tail lo_tail_c} {*}$lo_pair {ntap lo_tail lo_tail_c} {ntap} {mos comp_lo/XMtail_a s {bottom lo_tail_c}} {mos comp_lo/XMtail_b s {bottom lo_tail_c}} \
    {mos comp_lo/XMsource s} {mos comp_lo/XMinv_p s} {mos comp_lo/XMbias_a d} {mos comp_lo/XMbias_b s} {ntap}]

set hi_n [list \
    {ptap} {mos ramp/XMdown_vc d {gate above}} {mos ramp/XMdown_dump d {gate above}} {mos ramp/XMdump d {gate above}} \
    {mos comp_hi/XMtail s} {*}[centroid [keys comp_hi {XMin_n_a XMin_n_b}] [keys comp_hi {XMin_p_a XMin_p_b}] d vss {gate above} {} {ptap}] \
    {mos comp_hi/XMsink_a d} {mos comp_hi/XMsink_b s} {mos comp_hi/XMinv1_n d {gate above}} {mos comp_hi/XMinv2_n d {gate above}} {ptap}]

set lo_n [list \
    {gap 9.75} {ptap} {*}[centroid [keys comp_lo {XMload_d XMload_d_low}] [keys comp_lo {XMload_o XMload_o_low}] {d s} vss {diode 1 contact 20} {contact 20}] \
    {mos comp_lo/XMclamp s {gate above bottom clamp_c}} {mos comp_lo/XMref_clamp d {diode 1}} \
    {mos comp_lo/XMref_gain s {diode 1}} {mos comp_lo/XMgain d {gate above}} {ptap} \
    {mos comp_lo/XMinv_n d {gate above}} {mos comp_lo/XMlimit_n s {gate above}} {ptap}]

proc height {items} {
    set half 0.0
    foreach item $items {set half [expr {max($half, [item_half $item])}]}
    return [expr {2.0 * $half}]
}
set pair_height [height $lo_pair]

# Tracks from top to bottom. Nets of the p sections lie above those of the n
# sections, so that stubs from both sides do not meet, except that comp_lo's
# stage1 and mirror come first, right under its pair, and its loads, clamp
# and gain stage reach them straight up. The clamp's mirror side leaves
# downward onto a pad under the clamp. vc keeps vdd and the thresholds
# between it and chg and chg_b.
proc cluster_channels {top} {
    global hi_p lo_p hi_n lo_n pair_height
    set y [channel above_c $top {vdd vss {up hi_limit lo_bias_mid hi_load_o_mid} hi_load_d_mid}]
    set y_p [expr {$y - 0.4 - max([height $hi_p], [height $lo_p])}]
    channel lo_tail_c [expr {$y_p + $pair_height + 1.0}] {lo_tail}
    set y [channel middle_c [expr {$y_p - 0.4}] \
        {{chg hi_buffer lo_stage1} {chg_b hi_stage2 lo_mirror} vbp vdd {dump reset lo_stage2} vl {vh set} vc \
        hi_mirror hi_stage1 lo_clamp_bias vss}]
    set y_n [expr {$y - 0.4}]
    channel clamp_c [expr {$y_n - 2.0 * [item_half {mos comp_lo/XMclamp}] - 0.4}] {lo_mirror}
    set y [channel below_c [expr {$y_n - max([height $hi_n], [height $lo_n]) - 0.4}] {vss {hi_tail lo_limit} {hi_sink lo_replica} lo_load_d_mid lo_load_o_mid down vbn}]
    return [list $y_p $y_n $y]
}

# The cluster's foot clears the tallest strip beneath it.
set clear 0.0
set index 0
foreach strip $strips {
    set x [expr {$index * $pitch}]
    if {$x > $cluster_x - 1.0 && $x < $cluster_x + $cluster_width} {
        set clear [expr {max($clear, [lindex $strip 1] + 6.0)}]
    }
    incr index
}
set height [expr {-[lindex [cluster_channels 0.0] 2]}]
lassign [cluster_channels [expr {$clear + $height}]] y_p y_n
set hi_end [row above_c middle_c $cluster_x $y_p $hi_p bottom]
set lo_x [expr {$hi_end + 2.0}]
set end_p [row above_c middle_c $lo_x $y_p $lo_p bottom]
set hi_end [row middle_c below_c $cluster_x $y_n $hi_n top]
set end_n [row middle_c below_c [expr {max($lo_x, $hi_end + 1.0)}] $y_n $lo_n top]
set end [expr {max($end_p, $end_n)}]
puts "cluster ends at $end um"
if {$end > $cluster_x + $cluster_width} {error "the cluster ends at $end um, past [expr {$cluster_x + $cluster_width}] um"}

# MIM CAPACITOR
# Four units in a 2 by 2 block over the top of R_b, left of the cluster, with
# the top plates on vc. Each column's top plates and bottom plates are joined
# by metal 4 strips as the generator joins an array, then the top plates are
# joined below the block and the bottom plates above it.
set vc_y [dict get $channels(middle_c) vc]
set mim_x [expr {$cluster_x - 21.0}]
set mim_y [expr {min($vc_y + 1.15, 102.0 - 35.3) + 17.65}]
set mim_cell [device_cell cap_mim_m3_1 w 16.05 l 16.05]
set index 1
foreach column {-9.555 9.555} {
    set x [expr {$mim_x + $column}]
    foreach y {-8.825 8.825} {
        place $mim_cell 0 $x [expr {$mim_y + $y}] ramp_XC$index
        incr index
    }
    rect m4 [expr {$x - 0.99}] [expr {$mim_y - 17.65}] [expr {$x - 0.47}] [expr {$mim_y + 17.65}]
    rect m4 [expr {$x + 8.435}] [expr {$mim_y - 17.65}] [expr {$x + 8.955}] [expr {$mim_y + 17.65}]
}
set mim_bottom [expr {$mim_y - 17.65}]
set mim_top [expr {$mim_y + 17.65}]

set vc_x [expr {$mim_x + 19.3}]
set join_y [expr {$mim_bottom - 1.15}]
foreach tab {-10.545 8.565} {
    rect m4 [expr {$mim_x + $tab}] [expr {$join_y - 0.2}] [expr {$mim_x + $tab + 0.52}] $mim_bottom
}
rect m4 [expr {$mim_x - 10.545}] [expr {$join_y - 0.2}] [expr {$vc_x + 0.25}] [expr {$join_y + 0.2}]
rect m4 [expr {$vc_x - 0.25}] [expr {min($join_y, $vc_y) - 0.2}] [expr {$vc_x + 0.25}] [expr {max($join_y, $vc_y) + 0.2}]
via3 $vc_x $vc_y
square m3 $vc_x $vc_y 0.26
via2 $vc_x $vc_y
connect middle_c vc $vc_x $vc_y

foreach strip {-1.12 17.99} {
    rect m4 [expr {$mim_x + $strip}] $mim_top [expr {$mim_x + $strip + 0.52}] [expr {$mim_top + 0.8}]
}
rect m4 [expr {$mim_x - 1.12}] [expr {$mim_top + 0.3}] [expr {$mim_x + 18.51}] [expr {$mim_top + 0.8}]

# LINKS
# Metal 3 columns left of the MIM carry the cluster's supplies, vbp and the
# ramp's currents down to the matched row's channel. vss is the column next to
# the MIM, whose bottom plate reaches it through a metal 3 tongue.
set link_nets {dump down up vbp vdd vss}
set index [llength $link_nets]
foreach net $link_nets {
    set link($net) [expr {$mim_x - 21.0 - 0.8 * ($index - 1)}]
    set link($net/ys) {}
    incr index -1
}
set link(/channels) {below_a above_c middle_c below_c clamp_c}

# The clamp's mirror terminal leaves downward onto a pad of its own, and a
# metal 3 link over the clamp takes it up to the mirror track under the pair.
set link(lo_mirror) [lindex $channels(clamp_c/stubs) 0 1]
set link(lo_mirror/ys) {}
lappend link_nets lo_mirror
set tongue_y [expr {$mim_bottom + 1.3}]
rect m3 [expr {$link(vss) - 0.15}] [expr {$tongue_y - 0.3}] [expr {$mim_x - 18.41}] [expr {$tongue_y + 0.3}]
lappend link(vss/ys) $tongue_y

# A net in two channels of one region must have a spine line or a link.
foreach channel {above_a below_a above_c lo_tail_c middle_c below_c clamp_c} {
    foreach stub $channels($channel/stubs) {dict set seen([lindex $stub 0]) $channel 1}
}
foreach net [array names seen] {
    if {[dict size $seen($net)] > 1 && ![info exists spine($net)] && ![info exists link($net)]} {
        error "net $net spans channels but has neither a spine line nor a link"
    }
}
set crossings {}
foreach channel {above_a below_a above_c lo_tail_c middle_c below_c clamp_c} {draw_channel $channel}
if {[llength $crossings] > 0} {error "stubs cross: [join $crossings {; }]"}

foreach net $link_nets {
    set ys $link($net/ys)
    if {[llength $ys] < 2} {error "link $net reaches only [llength $ys] track"}
    rect m3 [expr {$link($net) - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$link($net) + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# Cluster ports on their tracks, at the first stub.
foreach {net channel} {vh middle_c vl middle_c chg middle_c chg_b middle_c set middle_c reset middle_c vbn below_c} {
    label_at $net m2 $channels($channel/start/$net) [dict get $channels($channel) $net]
}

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
    if {$net in {vss vdd vbp}} {label_at $net m1 $spine($net) [expr {$low + 0.45}]}
}

# Every device of the cell files is drawn.
foreach key [array names devices] {
    if {![info exists used([string map {/ _} $key])]} {error "$key is not drawn"}
}

# OUTPUT
select top cell
puts "runrc_core bounding box (um): [box values]"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
