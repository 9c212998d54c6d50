# Directed Icarus cases of runrc_cal, counted by sequence.
set root [file normalize [file join [file dirname [info script]] ..]]
set sim [file join $root build rtl runrc_cal_tb.vvp]

if {![file exists $sim]} {
    puts stderr "logic_cases: $sim is missing, run make first"
    exit 1
}
if {[catch {exec vvp -n $sim} output]} {
    puts stderr "logic_cases: vvp failed: $output"
    exit 1
}

set counts [dict create checks 0 failures 0 pause_failures 0]
set finished 0
foreach line [split $output \n] {
    if {[regexp {^(PASS|FAIL) (\w+)$} $line -> outcome name]} {
        dict incr counts checks
        if {$outcome eq "FAIL"} {
            dict incr counts failures
            if {[string match pause_* $name]} {dict incr counts pause_failures}
        }
    } elseif {[regexp {^failures = \d+$} $line]} {
        set finished 1
    } elseif {[regexp {^checks = \d+$} $line] || [string match *\$finish* $line]} {
        continue
    } elseif {[string trim $line] ne ""} {
        puts stderr "logic_cases: unparsed line '$line'"
        exit 1
    }
}
if {!$finished || [dict get $counts checks] == 0} {
    puts stderr "logic_cases: the testbench did not finish"
    exit 1
}
dict for {name value} $counts {puts "$name = $value"}
