set root [file normalize [file join [file dirname [info script]] ..]]

proc listed_misses {root} {
    set misses [dict create]
    set path [file join $root signoff pending]
    if {![file exists $path]} {return $misses}
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*tests:(\S+)\s+(.+)$} $line -> key reason]} {
            dict set misses $key $reason
        }
    }
    close $handle
    return $misses
}

# RESULTS
proc run_suite {suite command pattern} {
    global results
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status 1
    }
    set found 0
    foreach line [split $output \n] {
        if {[regexp $pattern $line -> first second]} {
            if {$suite eq "freq"} {
                set name $first
                set outcome [expr {$second eq "ok" ? "PASS" : "FAIL"}]
            } else {
                set name $second
                set outcome $first
            }
            dict set results $suite:$name $outcome
            incr found
        }
    }
    if {$found == 0} {
        puts $output
        error "suite $suite printed no case results"
    }
    return [list $status $output]
}

set results [dict create]

# PYTHON MEASUREMENT
lassign [run_suite freq [list python3 -m unittest discover -v -s [file join $root tests] -p test_*.py] \
    {^(test_\w+) \(.*\) \.\.\. (ok|FAIL|ERROR)$}] status output
if {$status && ![regexp {FAILED} $output]} {
    puts $output
    error "the Python tests did not finish"
}

# CALIBRATION LOGIC
set sim [file join $root build rtl runrc_cal_tb.vvp]
if {![file exists $sim]} {error "$sim is missing: run make first"}
lassign [run_suite rtl [list vvp -n $sim] {^(PASS|FAIL) (\S+)$}] status output
if {![regexp {failures = \d+} $output]} {
    puts $output
    error "the logic testbench did not finish"
}

# MODEL RECORDS
# The measurements of tools/model_records.tcl on known answers and refused
# input, and its testbench on the ideal core.
lassign [run_suite model_records [list tclsh [file join $root tests model_records_test.tcl]] \
    {^(PASS|FAIL) (\S+)$}] status output
if {![regexp {failures = \d+} $output]} {
    puts $output
    error "the model records tests did not finish"
}

# REAL-NUMBER MODEL
# Known answers on an ideal core, then parameter files that must be refused.
set sim [file join $root build model runrc_osc_tb.vvp]
if {![file exists $sim]} {error "$sim is missing: run make first"}
lassign [run_suite model [list vvp -n $sim +params=[file join $root tests cases model_ideal.txt]] \
    {^(PASS|FAIL) (\S+)$}] status output
if {![regexp {failures = \d+} $output]} {
    puts $output
    error "the model testbench did not finish"
}
foreach case {missing garbled absent} {
    set refused [catch {exec vvp -n $sim +params=[file join $root tests cases model_$case.txt] 2>@1} output]
    set named [regexp {FATAL: .*runrc_osc: (cannot open|unparsed line|.*holds 18 of 19)} $output]
    dict set results model:refuses_$case [expr {$refused && $named ? "PASS" : "FAIL"}]
}

# IDEAL CORE
# An ideal ramp with fixed crossing delays in ngspice, against the model's
# formula for the same parameters. A model with one delay per half, or with
# 2 (t_hi + t_lo) for unequal currents, lies 9 % or 0.6 % away.
if {[catch {exec ngspice -b [file join $root tests cases ideal_core.sp] 2>@1} output]} {
    puts $output
    error "ngspice failed on the ideal core"
}
foreach {name expected} {high_us 6.43 period_us 11.574} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
        puts $output
        error "the ideal core printed no $name"
    }
    dict set results ideal:$name [expr {abs($value / $expected - 1.0) < 0.0015 ? "PASS" : "FAIL"}]
}

# VERDICT
# A failing case passes the run only when signoff/pending lists it as
# tests:SUITE:CASE with its reason. A listed case that passes fails the run,
# so that the list stays true.
set misses [listed_misses $root]
set bad 0
dict for {name outcome} $results {
    set listed [dict exists $misses $name]
    if {$outcome eq "PASS" && $listed} {
        puts "UNEXPECTED PASS $name: take it off signoff/pending"
        incr bad
    } elseif {$outcome ne "PASS" && $listed} {
        puts "LISTED MISS $name: [dict get $misses $name]"
    } elseif {$outcome ne "PASS"} {
        puts "FAIL $name"
        incr bad
    }
}
dict for {name reason} $misses {
    if {![dict exists $results $name]} {
        puts "LISTED CASE NOT RUN $name"
        incr bad
    }
}
puts "[dict size $results] cases, $bad failing"
exit [expr {$bad > 0}]
