set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set log [file join $work flow.log]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        puts stderr "flow: $name is not set to a folder"
        exit 1
    }
}

# ORFS's make follows file times only, not the configuration, so every run
# starts empty.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file delete -force $log [file join $work flow_time.txt]
file mkdir $work

# Children's CPU time, in clock ticks, from /proc once each child has been
# waited for.
proc children_cpu {} {
    set handle [open /proc/self/stat r]
    set fields [split [lindex [split [read $handle] )] 1]]
    close $handle
    return [expr {[lindex $fields 14] + [lindex $fields 15]}]
}

set ticks [exec getconf CLK_TCK]
set cpu_start [children_cpu]
set start [clock milliseconds]
set failed [catch {
    exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work PDK_ROOT=$::env(PDK_ROOT) finish >& $log
} message]
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
set cpu [expr {double([children_cpu] - $cpu_start) / $ticks}]

set final [file join $work results sky130hd runrc_cal base 6_final.odb]
if {$failed || ![file exists $final]} {
    puts stderr "flow: the ORFS flow failed (see $log): $message"
    exit 1
}
set handle [open [file join $work flow_time.txt] w]
puts $handle [format "wall_s = %.1f\ncpu_s = %.1f" $wall $cpu]
close $handle
puts [format "flow: %s in %.1f s of wall time, %.1f s of CPU time" $final $wall $cpu]
