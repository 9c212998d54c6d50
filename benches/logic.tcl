set root [file normalize [file join [file dirname [info script]] ..]]
set sim [file join $root build rtl runrc_logic_tb.vvp]
set corners {tt ss_cold ff_hot}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# TESTBENCH AND PARAMETER FILES
if {![file exists $sim]} {fail "$sim is missing, run make rtl first"}
set arguments {}
foreach corner $corners {
    set path [file join $root model params $corner.txt]
    if {![file isfile $path]} {fail "$path is missing, run make model-params first"}
    lappend arguments +params_$corner=$path
}

# SIMULATION
set status [catch {exec vvp -n $sim {*}$arguments 2>@1} output]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set handle [open [file join $::env(SIGNOFF_DIR) logic.log] w]
    puts $handle $output
    close $handle
}
if {$status} {fail "vvp failed: $output"}

# RESULTS
# Notes start with "#". Every other line is a case or a figure.
set figures [dict create]
set passed 0
set failed {}
foreach line [split $output \n] {
    if {[regexp {^(PASS|FAIL) (\w+)$} $line -> outcome name]} {
        if {$outcome eq "PASS"} {incr passed} else {lappend failed $name}
    } elseif {[regexp {^(\w+) = (-?\d+(?:\.\d+)?)$} $line -> name value]} {
        if {[dict exists $figures $name]} {fail "$name is printed twice"}
        dict set figures $name $value
    } elseif {[string match "#*" $line] || [string trim $line] eq ""} {
        continue
    } else {
        fail "unparsed line '$line'"
    }
}

# The testbench leaves out a corner's figures when their check failed on
# an unknown code or a stopped clock, so they are required only with no failure.
set required {checks failures x_after_reset x_samples}
if {[llength $failed] == 0} {
    foreach corner $corners {
        lappend required cal_code_$corner cal_err_pct_$corner cal_cycles_$corner drift_code_$corner drift_pct_$corner
    }
}
foreach name $required {
    if {![dict exists $figures $name]} {fail "the testbench printed no $name"}
}

# The testbench's own totals must agree with the case lines.
if {[dict get $figures checks] != $passed + [llength $failed]} {
    fail "[dict get $figures checks] checks counted, [expr {$passed + [llength $failed]}] case lines read"
}
if {[dict get $figures failures] != [llength $failed]} {
    fail "[dict get $figures failures] failures counted, [llength $failed] FAIL lines read"
}
if {[dict get $figures x_samples] == 0} {fail "the reset test sampled no output"}

foreach name $failed {puts stderr "logic: FAIL $name"}
puts "failures = [llength $failed]"
puts "x_after_reset = [dict get $figures x_after_reset]"
dict for {name value} $figures {
    if {$name ni {failures x_after_reset}} {puts "$name = $value"}
}
