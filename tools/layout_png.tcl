# Usage: magic -dnull -noconsole -rcfile RCFILE tools/layout_png.tcl GDS PNG
# Magic draws nothing under -dnull, so it only flattens the cell and writes
# CIF. The boxes and polygons of a few layers are painted here, bottom layer
# first, into an RGB buffer that Tcl's zlib packs as a PNG.
lassign [lrange $argv end-1 end] gds png
set stem [file rootname $gds]_picture
set width 1000

gds read $gds
load [file rootname [file tail $gds]]
select top cell
flatten picture
load picture
cif write $stem
set cif $stem.cif

# LAYERS
set layers {
    NWELL {214 236 206}
    DIFF {96 176 96}
    TAP {40 120 60}
    POLY {208 64 64}
    LI {150 110 200}
    MET1 {64 104 216}
    MET2 {224 168 40}
    MET3 {40 168 168}
    CAPM {196 120 176}
}

# CIF SHAPES
set handle [open $cif r]
set text [read $handle]
close $handle
file delete $cif

set scale 1.0
set layer ""
array set shapes {}
foreach statement [split $text ";"] {
    set statement [string trim $statement]
    if {[regexp {^DS\s+\d+\s+(\d+)\s+(\d+)} $statement -> numerator denominator]} {
        set scale [expr {double($numerator) / $denominator / 100.0}]
    } elseif {[regexp {^L\s+(\S+)} $statement -> layer]} {
    } elseif {[regexp {^B\s+(.*)$} $statement -> numbers]} {
        lassign $numbers w h cx cy
        lappend shapes($layer) [list box [expr {($cx - $w / 2.0) * $scale}] [expr {($cy - $h / 2.0) * $scale}] \
            [expr {($cx + $w / 2.0) * $scale}] [expr {($cy + $h / 2.0) * $scale}]]
    } elseif {[regexp {^P\s+(.*)$} $statement -> numbers]} {
        lappend shapes($layer) [list polygon {*}[lmap value $numbers {expr {$value * $scale}}]]
    }
}

# Extent from every box drawn, so the frame does not depend on labels.
set left Inf
set bottom Inf
set right -Inf
set top -Inf
foreach {name colour} $layers {
    if {![info exists shapes($name)]} continue
    foreach shape $shapes($name) {
        set coordinates [lrange $shape 1 end]
        foreach {x y} $coordinates {
            set left [expr {min($left, $x)}]
            set right [expr {max($right, $x)}]
            set bottom [expr {min($bottom, $y)}]
            set top [expr {max($top, $y)}]
        }
    }
}
if {$left == Inf} {error "$gds: no shapes on the drawn layers"}
set margin [expr {0.01 * ($right - $left)}]
set left [expr {$left - $margin}]
set right [expr {$right + $margin}]
set bottom [expr {$bottom - $margin}]
set top [expr {$top + $margin}]
set pixel [expr {($right - $left) / $width}]
set height [expr {int(ceil(($top - $bottom) / $pixel))}]

# PAINTING
set white [string repeat \xff\xff\xff $width]
set rows [lrepeat $height $white]

proc column {x} {
    global left pixel width
    return [expr {max(0, min($width - 1, int(floor(($x - $left) / $pixel))))}]
}
proc line {y} {
    global top pixel height
    return [expr {max(0, min($height - 1, int(floor(($top - $y) / $pixel))))}]
}
proc span {row x1 x2 fill} {
    global rows
    set c1 [column $x1]
    set c2 [column $x2]
    set count [expr {$c2 - $c1 + 1}]
    lset rows $row [string replace [lindex $rows $row] [expr {3 * $c1}] [expr {3 * $c2 + 2}] \
        [string repeat $fill $count]]
}

foreach {name colour} $layers {
    if {![info exists shapes($name)]} continue
    set fill [binary format c3 $colour]
    foreach shape $shapes($name) {
        set points [lrange $shape 1 end]
        if {[lindex $shape 0] eq "box"} {
            lassign $points x1 y1 x2 y2
            for {set row [line $y2]} {$row <= [line $y1]} {incr row} {span $row $x1 $x2 $fill}
            continue
        }
        # Even-odd fill, sampled at the middle of each pixel row.
        set ys [lmap {x y} $points {set y}]
        set edges {}
        set count [expr {[llength $points] / 2}]
        for {set i 0} {$i < $count} {incr i} {
            set j [expr {($i + 1) % $count}]
            lappend edges [list {*}[lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] \
                {*}[lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]]]
        }
        for {set row [line [tcl::mathfunc::max {*}$ys]]} {$row <= [line [tcl::mathfunc::min {*}$ys]]} {incr row} {
            set y [expr {$top - ($row + 0.5) * $pixel}]
            set crossings {}
            foreach edge $edges {
                lassign $edge xa ya xb yb
                if {($ya <= $y) != ($yb <= $y)} {
                    lappend crossings [expr {$xa + ($y - $ya) * ($xb - $xa) / ($yb - $ya)}]
                }
            }
            foreach {x1 x2} [lsort -real $crossings] {span $row $x1 $x2 $fill}
        }
    }
}

# PNG
proc chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}

set raw ""
foreach row $rows {append raw \x00 $row}
set out [open $png wb]
puts -nonewline $out "\x89PNG\r\n\x1a\n"
puts -nonewline $out [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
puts -nonewline $out [chunk IDAT [zlib compress $raw 9]]
puts -nonewline $out [chunk IEND ""]
close $out
puts "$png: $width by $height pixels"
quit -noprompt
