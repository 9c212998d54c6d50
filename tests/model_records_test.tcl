source [file join [file dirname [info script]] .. tools model_records.tcl]

set root $::records::root
set cases [file join $root tests cases]
set scratch [file join $root build tests model_records]
set failures 0

proc check {name ok {detail ""}} {
    global failures
    if {$ok} {
        puts "PASS $name"
    } else {
        incr failures
        puts "FAIL $name"
        if {$detail ne ""} {puts "# $name: $detail"}
    }
}

proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}]
}

# The command must raise an error.
proc refused {script} {
    return [catch {uplevel 1 $script}]
}

# MEASUREMENT
lassign [model_records::deviation 100.0 {98.0 103.0 101.0}] worst where
check deviation_known [expr {[near $worst 3.0] && $where == 1}] "$worst at $where"
lassign [model_records::deviation 100.0 {96.5 102.0}] worst where
check deviation_worst_first [expr {[near $worst 3.5] && $where == 0}] "$worst at $where"
lassign [model_records::deviation 100.0 {102.0 96.5}] worst where
check deviation_worst_last [expr {[near $worst 3.5] && $where == 1}] "$worst at $where"

lassign [model_records::worst_step {10.0 10.0 10.5 10.5 10.2}] worst where
check step_known [expr {[near $worst 5.0] && $where == 2}] "$worst at $where"
lassign [model_records::worst_step {10.0 10.5 10.29}] worst where
check step_worst_first [expr {[near $worst 5.0] && $where == 1}] "$worst at $where"
lassign [model_records::worst_step {10.0 9.8 10.29}] worst where
check step_worst_last [expr {[near $worst 5.0] && $where == 2}] "$worst at $where"
lassign [model_records::worst_step {10.0 10.0 10.5 10.5 10.2} {2}] worst where
check step_skipped [expr {[near $worst [expr {0.3 / 10.5 * 100.0}]] && $where == 4}] "$worst at $where"

lassign [model_records::worst_magnitude {-1.2 0.8}] worst where
check magnitude_worst_first [expr {[near $worst 1.2] && $where == 0}] "$worst at $where"
lassign [model_records::worst_magnitude {0.8 -1.2}] worst where
check magnitude_worst_last [expr {[near $worst 1.2] && $where == 1}] "$worst at $where"

lassign [model_records::statistics {1 2 3 4}] mean sigma
check statistics_known [expr {[near $mean 2.5] && [near $sigma [expr {sqrt(5.0 / 3.0)}]]}] "$mean $sigma"

check cover_known [near [model_records::cover 106.62 48.31] 6.62 1e-6]
check cover_slow_side [near [model_records::cover 150.0 98.0] 2.0]
check cover_missing_negative [near [model_records::cover 99.0 48.0] -1.0]
check error_known [near [model_records::error_pct 99.47] -0.53 1e-6]

# REFUSED INPUT
check deviation_refuses_text [refused {model_records::deviation 100.0 {98.0 abc}}]
check deviation_refuses_zero_reference [refused {model_records::deviation 0.0 {98.0}}]
check deviation_refuses_empty [refused {model_records::deviation 100.0 {}}]
check step_refuses_one_value [refused {model_records::worst_step {10.0}}]
check step_refuses_all_skipped [refused {model_records::worst_step {10.0 10.5} {1}}]
check statistics_refuses_empty [refused {model_records::statistics {}}]
check cover_refuses_text [refused {model_records::cover abc 48.0}]

# LOG LINES
lassign [model_records::parse_line "point temp_c=0.0 vdd_v=1.50 f_khz=99.683000"] kind values
check line_point [expr {$kind eq "point" && [dict get $values f_khz] == 99.683}]
lassign [model_records::parse_line "part index=3 seed=-17 z=0.1 dv_mv=0.5 failure=no_cal_done"] kind values
check line_failed_part [expr {$kind eq "part" && [dict get $values failure] eq "no_cal_done"}]
foreach {name line} {
    line_refuses_text "point temp_c=0.0 vdd_v=1.50 f_khz=abc"
    line_refuses_short "point temp_c=0.0 vdd_v=1.50"
    line_refuses_extra "point temp_c=0.0 vdd_v=1.50 f_khz=99.6 code=3"
    line_refuses_repeat "point temp_c=0.0 temp_c=0.0 vdd_v=1.50 f_khz=99.6"
    line_refuses_kind "spot temp_c=0.0 vdd_v=1.50 f_khz=99.6"
    line_refuses_fatal "FATAL: model/runrc_osc.sv:92: runrc_osc: cannot open x"
} {
    check $name [expr {[lindex [model_records::parse_line $line] 0] eq "unparsed"}]
}

set log [model_records::read_log [file join $cases model_records_garbled.log]]
check log_garbled_kept [expr {[llength [dict get $log unparsed]] == 1 && [llength [dict get $log point]] == 2 && ![dict get $log ended]}]
check log_refuses_missing [refused {model_records::read_log [file join $cases model_records_absent.log]}]

# MISMATCH SOURCE
set source [model_records::measured_sigma [file join $cases records_mismatch.md]]
check sigma_known [expr {[dict get $source corners ss_cold code2] == 2.5 && [dict get $source corners ff_hot code2] == 1.75
    && [dict get $source corners ff_hot code61] == 1.25 && [dict get $source commit] eq "0a1b2c3"}]
check sigma_section_only [expr {![dict exists $source corners tt]}]
check sigma_stand_in [expr {[lindex [model_records::sigma_for $source tt] 0] eq "ss_cold"}]
check sigma_refuses_garbled [refused {model_records::measured_sigma [file join $cases records_mismatch_garbled.md]}]
check sigma_refuses_missing [refused {model_records::measured_sigma [file join $cases records_absent.md]}]

# BENCH ON THE IDEAL CORE
# The known answer of tests/cases/model_ideal.txt: dV = (0.2 V + 2 mV a
# code)(1 + 0.001 (T - 27)), I_up = 100 nA (1 + 0.01 (V - 1.8)), I_dn =
# 125 nA, C = 2 pF, t_hi = 0.4 us and t_lo = 0.6 us.
proc ideal_khz {code temp vdd} {
    set swing [expr {(0.2 + 0.002 * $code) * (1.0 + 0.001 * ($temp - 27.0))}]
    set up [expr {1e-7 * (1.0 + 0.01 * ($vdd - 1.8))}]
    set down 1.25e-7
    set period [expr {2e-12 * $swing * (1.0 / $up + 1.0 / $down) + 0.4e-6 * (1.0 + $up / $down) + 0.6e-6 * (1.0 + $down / $up)}]
    return [expr {1e-3 / $period}]
}

set bench [file join $root $model_records::bench]
set ideal [file join $cases model_ideal.txt]
file mkdir $scratch
if {![file exists $bench]} {
    check bench_built 0 "$bench is missing: run make first"
} else {
    set path [file join $scratch ideal_temperature.log]
    set crashed [catch {exec vvp -n $bench +params=$ideal +record=temperature >& $path}]
    set log [model_records::read_log $path]
    set calibration [model_records::first $log calibration]
    set points [expr {[dict exists $log point] ? [dict get $log point] : {}}]
    check bench_temperature_ran [expr {!$crashed && [dict get $log ended] && [llength [dict get $log unparsed]] == 0
        && $calibration ne "" && [llength $points] == 48}]
    if {$calibration ne "" && [llength $points] > 0} {
        set code [dict get $calibration code]
        set worst 0.0
        foreach point [concat [list $calibration] $points] {
            set expected [ideal_khz $code [dict get $point temp_c] [dict get $point vdd_v]]
            set worst [expr {max($worst, abs([dict get $point f_khz] / $expected - 1.0))}]
        }
        check bench_temperature_known [expr {$worst < 1e-6}] "worst relative error $worst"
        set logic [model_records::first $log logic]
        check bench_temperature_frozen [expr {[lindex [model_records::logic_check $logic ideal] 0] eq "held"}]
    }

    # Every period must run whole at the temperature and supply of its line.
    set path [file join $scratch ideal_drift.log]
    set crashed [catch {exec vvp -n $bench +params=$ideal +record=drift +periods=240 >& $path}]
    set log [model_records::read_log $path]
    set periods [expr {[dict exists $log period] ? [dict get $log period] : {}}]
    check bench_drift_ran [expr {!$crashed && [dict get $log ended] && [llength [dict get $log unparsed]] == 0 && [llength $periods] == 240}]
    if {[llength $periods] > 0} {
        set code [dict get [model_records::first $log calibration] code]
        set worst 0.0
        foreach period $periods {
            set expected [expr {1e6 / [ideal_khz $code [dict get $period temp_c] [dict get $period vdd_v]]}]
            set worst [expr {max($worst, abs([dict get $period period_ns] / $expected - 1.0))}]
        }
        check bench_drift_known [expr {$worst < 1e-6}] "worst relative error $worst"
        set temps [lmap period $periods {dict get $period temp_c}]
        set supplies [lsort -unique -real [lmap period $periods {expr {double([dict get $period vdd_v])}}]]
        check bench_drift_profile [expr {[tcl::mathfunc::min {*}$temps] == 0.0 && [tcl::mathfunc::max {*}$temps] == 70.0
            && $supplies eq {1.5 1.8 1.98}}] "[tcl::mathfunc::min {*}$temps] to [tcl::mathfunc::max {*}$temps], $supplies"
    }
}

# DOCUMENT
# A missing parameter file and a garbled log must each fail the command after
# the document names them.
proc document_fails {name top record words} {
    global root scratch
    set document [file join $scratch $name.md]
    file delete -force $document
    set failed [catch {exec tclsh [file join $root tools model_records.tcl] doc $document $top $record 2>@1} output]
    set named [expr {[file exists $document] && [string first $words [records::read_file $document]] >= 0}]
    check $name [expr {$failed && $named}] $output
}

set top [file join $scratch missing]
file delete -force $top
exec tclsh [file join $root tools model_records.tcl] run temperature [file join $top temperature] [file join $scratch no_params]
document_fails doc_fails_missing_params $top temperature "no_params/tt.txt is missing"

set top [file join $scratch garbled]
file delete -force $top
file mkdir [file join $top temperature]
records::stamp [file join $top temperature]
foreach corner $model_records::corners {
    records::write_file [file join $top temperature $corner.status] "exit = 0\nseconds = 0.1\ncommand = vvp\n"
    file copy [file join $cases model_records_garbled.log] [file join $top temperature $corner.log]
}
document_fails doc_fails_garbled_log $top temperature "unparsed line 'point temp_c=5.0 vdd_v=1.50 f_khz=99.7O3000'"
document_fails doc_fails_no_end $top temperature "the log holds no end line"
document_fails doc_fails_not_run [file join $scratch none] drift "did not run"

puts "failures = $failures"
