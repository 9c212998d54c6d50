# Usage: magic -dnull -noconsole -rcfile RCFILE tools/layout_png.tcl GDS PNG
# Magic renders the layout as a PNM with its own layer styles, and the PNM is
# packed here into a PNG with Tcl's zlib, so no image tool is needed.
lassign [lrange $argv end-1 end] gds png
set pnm [file rootname $png].pnm

gds read $gds
load [file rootname [file tail $gds]]
flatten picture
load picture
select top cell
plot parameter pnmsize 1000
plot pnm $pnm

# PNM TO PNG
proc chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}

set handle [open $pnm rb]
set header {}
while {[llength $header] < 4} {
    set line [gets $handle]
    if {[string index $line 0] ne "#"} {lappend header {*}$line}
}
lassign $header magic width height maximum
if {$magic ne "P6" || $maximum != 255} {
    error "$pnm: expected a binary PNM with 8-bit samples, found $magic with maximum $maximum"
}
set pixels [read $handle]
close $handle
set row [expr {3 * $width}]
if {[string length $pixels] != $row * $height} {
    error "$pnm: [string length $pixels] bytes of pixels, expected [expr {$row * $height}]"
}
set raw ""
for {set y 0} {$y < $height} {incr y} {
    append raw \x00 [string range $pixels [expr {$y * $row}] [expr {($y + 1) * $row - 1}]]
}

set out [open $png wb]
puts -nonewline $out "\x89PNG\r\n\x1a\n"
puts -nonewline $out [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
puts -nonewline $out [chunk IDAT [zlib compress $raw 9]]
puts -nonewline $out [chunk IEND ""]
close $out
file delete $pnm
quit -noprompt
