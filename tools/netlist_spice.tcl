# Writes a gate-level Verilog netlist of sky130_fd_sc_hd cells, as OpenROAD
# writes it, as one SPICE subcircuit of the kit's cells, to stdout:
#
#     tclsh tools/netlist_spice.tcl NETLIST.v "PORT ..."
#
# PORT lists the subcircuit's ports in order: the module's ports, a bus bit
# written as its name and index (code_in[0] is code_in0), then vdd and vss.
# Each cell is instanced with the pin order of its .subckt line in the kit's
# SPICE, VPWR and VPB on vdd, VGND and VNB on vss. Fill and tap cells are
# dropped, since they hold no device or none on a signal; decap cells are kept,
# since they leak from vdd to vss like the logic. An output left open gets a
# node of its own. Any other cell, pin or construct fails.
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set spice_file [file join $kit spice sky130_fd_sc_hd.spice]
set lef_file [file join $kit lef sky130_fd_sc_hd.lef]
set supplies {VPWR vdd VPB vdd VGND vss VNB vss}
set dropped {^sky130_fd_sc_hd__(fill_\d+|tapvpwrvgnd_\d+)$}

proc fail {message} {
    puts stderr "netlist_spice: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path r} handle]} {fail "can't read $path"}
    set text [read $handle]
    close $handle
    return $text
}

# KIT
# {cell {pin ...}} from the .subckt lines, continuation lines included.
proc kit_pins {path} {
    set pins [dict create]
    set text [regsub -all {\n\+} [read_file $path] " "]
    foreach {- name ports} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+([^\n]*)$} $text] {
        set list {}
        foreach port $ports {
            if {[string first = $port] >= 0} break
            lappend list $port
        }
        dict set pins $name $list
    }
    return $pins
}

# {cell {pin direction}} from the kit's LEF.
proc kit_directions {path} {
    set directions [dict create]
    set cell ""
    set pin ""
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> cell]} {
            set pin ""
        } elseif {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
        } elseif {$cell ne "" && $pin ne "" && [regexp {^\s*DIRECTION\s+(\w+)} $line -> direction]} {
            dict set directions $cell $pin [string tolower $direction]
        }
    }
    return $directions
}

# VERILOG
proc tokenize {text} {
    set text [regsub -all {//[^\n]*} $text ""]
    set text [regsub -all {/\*.*?\*/} $text ""]
    set text [regsub -all {\(\*.*?\*\)} $text ""]
    set found {}
    set pattern {\s*(\\\S+|[A-Za-z_][\w$]*|\d+'[bB][01]|\d+|[][(){},;.:=]|\S)}
    foreach {- token} [regexp -all -inline $pattern $text] {
        lappend found $token
    }
    return $found
}

# A net's SPICE node: a bus bit as name_index, an escaped name with its
# other characters as _. Two nets on one node fail.
proc node {name} {
    global nodes owners
    if {[dict exists $nodes $name]} {return [dict get $nodes $name]}
    set spice [string tolower [regsub -all {[^A-Za-z0-9_]} [string trimleft $name \\] _]]
    if {[dict exists $owners $spice]} {fail "nets '[dict get $owners $spice]' and '$name' both become the node $spice"}
    dict set owners $spice $name
    dict set nodes $name $spice
    return $spice
}

proc expect {want} {
    global tokens at
    set got [lindex $tokens $at]
    if {$got ne $want} {fail "expected '$want' at token $at, found '$got' ([lrange $tokens [expr {$at - 5}] [expr {$at + 5}]])"}
    incr at
}

proc take {} {
    global tokens at
    if {$at >= [llength $tokens]} {fail "the netlist ends early"}
    set token [lindex $tokens $at]
    incr at
    return $token
}

# One net: a name, a bit of a bus or a constant.
proc net {} {
    global tokens at
    set name [take]
    if {[regexp {^1'[bB]([01])$} $name -> bit]} {return [expr {$bit ? "vdd" : "vss"}]}
    if {![regexp {^(\\\S+|[A-Za-z_][\w$]*)$} $name]} {fail "unmapped connection '$name'"}
    if {[lindex $tokens $at] eq "\["} {
        incr at
        set index [take]
        expect "\]"
        if {![string is integer -strict $index]} {fail "unmapped bit select $name\[$index\]"}
        return "$name\[$index\]"
    }
    return $name
}

proc bus_range {} {
    global tokens at
    if {[lindex $tokens $at] ne "\["} {return {}}
    incr at
    set high [take]
    expect :
    set low [take]
    expect "\]"
    return [list $high $low]
}

if {$argc != 2} {fail "usage: tclsh tools/netlist_spice.tcl NETLIST.v \"PORT ...\""}
lassign $argv netlist port_order
set kit_cells [kit_pins $spice_file]
set directions [kit_directions $lef_file]
set tokens [tokenize [read_file $netlist]]
set at 0
set nodes [dict create vdd vdd vss vss]
set owners [dict create vdd vdd vss vss]
set ports {}
set instances {}
set aliases {}
set dropped_count 0

expect module
set top [take]
expect (
while {[lindex $tokens $at] ne ")"} {
    take
    if {[lindex $tokens $at] eq ","} {incr at}
}
expect )
expect \;

while {1} {
    set word [take]
    if {$word eq "endmodule"} break
    if {$word in {input output inout wire}} {
        set bits [bus_range]
        while {1} {
            set name [take]
            if {$word ne "wire"} {
                if {$bits eq {}} {
                    lappend ports $name $name
                } else {
                    lassign $bits high low
                    set step [expr {$high >= $low ? -1 : 1}]
                    for {set i $high} {1} {incr i $step} {
                        lappend ports "$name$i" "$name\[$i\]"
                        if {$i == $low} break
                    }
                }
            }
            if {[take] eq ";"} break
        }
    } elseif {$word eq "assign"} {
        set left [net]
        expect =
        set right [net]
        expect \;
        lappend aliases $left $right
    } elseif {[regexp {^sky130_\w+$} $word]} {
        set name [take]
        expect (
        set pins [dict create]
        while {[lindex $tokens $at] ne ")"} {
            expect .
            set pin [take]
            expect (
            if {[lindex $tokens $at] ne ")"} {dict set pins $pin [net]}
            expect )
            if {[lindex $tokens $at] eq ","} {incr at}
        }
        expect )
        expect \;
        if {[regexp $dropped $word]} {
            incr dropped_count
            continue
        }
        lappend instances [list $word $name $pins]
    } else {
        fail "unmapped statement or cell '$word'"
    }
}

# Ports come first, so that they keep their names.
dict for {spice name} $ports {
    if {[dict exists $nodes $name] && [dict get $nodes $name] ne $spice} {fail "port $name is joined to another port"}
    if {[dict exists $owners $spice]} {fail "the port $name becomes the node $spice twice"}
    dict set owners $spice $name
    dict set nodes $name $spice
}
# An assign joins two nets: the second takes the first's node.
foreach {left right} $aliases {
    if {[dict exists $nodes $right]} {fail "assign $left = $right: $right already has a node"}
    dict set nodes $right [node $left]
}

set wanted [lsort [concat [dict keys $ports] vdd vss]]
if {[lsort $port_order] ne $wanted} {fail "the ports given, $port_order, are not the netlist's: $wanted"}

set lines {}
set names [dict create]
set open 0
foreach instance $instances {
    lassign $instance cell name pins
    if {![dict exists $kit_cells $cell]} {fail "$name: the cell $cell is not in $spice_file"}
    set row "X[regsub -all {[^A-Za-z0-9_]} [string trimleft $name \\] _]"
    if {[dict exists $names [string tolower $row]]} {fail "instances $name and [dict get $names [string tolower $row]] both become $row"}
    dict set names [string tolower $row] $name
    foreach pin [dict get $kit_cells $cell] {
        if {[dict exists $supplies $pin]} {
            if {[dict exists $pins $pin]} {fail "$name: the supply pin $pin is connected in the netlist"}
            lappend row [dict get $supplies $pin]
        } elseif {[dict exists $pins $pin]} {
            lappend row [node [dict get $pins $pin]]
            dict unset pins $pin
        } elseif {[dict exists $directions $cell $pin] && [dict get $directions $cell $pin] eq "output"} {
            lappend row [node "open[incr open]_$name"]
        } else {
            fail "$name: the input $pin of $cell is not connected"
        }
    }
    if {[dict size $pins] > 0} {fail "$name: $cell has no pin [join [dict keys $pins] {, }] in the kit's SPICE"}
    lappend row $cell
    lappend lines [join $row]
}
if {[llength $lines] == 0} {fail "$netlist holds no cell"}

puts "* $top as the kit's cells, written by tools/netlist_spice.tcl from [file tail $netlist]:"
puts "* [llength $lines] cells, $dropped_count fill and tap cells dropped, $open open outputs."
puts ".subckt $top $port_order"
puts [join $lines \n]
puts ".ends $top"
