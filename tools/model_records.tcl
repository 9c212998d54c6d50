source [file join [file dirname [info script]] records.tcl]

namespace eval model_records {
    variable root $::records::root
    variable corners {tt ss_cold ff_hot}
    variable bench build/records/model_records_tb.vvp
    variable drift_periods 12000
    variable parts 100
    variable seed 1
    variable target_khz 100.0
    variable mismatch_source doc/records.md
    # No mismatch record has run at tt, so the slow corner's sigma stands in.
    variable sigma_corner {tt ss_cold ss_cold ss_cold ff_hot ff_hot}
    variable fields {
        corner {name ref_temp_c ref_vdd_v}
        calibration {temp_c vdd_v code f_khz done_us}
        point {temp_c vdd_v f_khz}
        reference {temp_c vdd_v f_khz}
        period {index temp_c vdd_v period_ns}
        logic {cal_done done_drops code_changes gated_edges}
        mapping {temp_c vdd_v sigma_pct period_code2_us slope_us_per_mv sigma_dv_mv code61_pct}
        part {index seed z dv_mv}
    }
    variable record_names {
        temperature {Temperature with the code frozen} drift {Drift record} mismatch {Calibration of random parts}
    }
}

# MEASUREMENT
proc model_records::numbers {what values} {
    if {[llength $values] == 0} {error "$what: no values"}
    foreach value $values {
        if {![string is double -strict $value]} {error "$what: '$value' is not a number"}
    }
}

# Largest relative deviation from the reference, in percent, and the index
# of the first value that reaches it.
proc model_records::deviation {reference values} {
    numbers deviation $values
    if {![string is double -strict $reference] || $reference <= 0} {
        error "deviation: reference '$reference' is not a positive number"
    }
    set worst -1.0
    set where -1
    set index 0
    foreach value $values {
        set change [expr {abs($value / $reference - 1.0) * 100.0}]
        if {$change > $worst} {
            set worst $change
            set where $index
        }
        incr index
    }
    return [list $worst $where]
}

# Largest relative change from one value to the next, in percent, and the
# index of the later value. Indices in skip are left out as later values.
proc model_records::worst_step {values {skip {}}} {
    numbers worst_step $values
    if {[llength $values] < 2} {error "worst_step: fewer than two values"}
    set worst -1.0
    set where -1
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {$index in $skip} continue
        set previous [lindex $values $index-1]
        if {$previous <= 0} {error "worst_step: value '$previous' is not positive"}
        set change [expr {abs([lindex $values $index] / $previous - 1.0) * 100.0}]
        if {$change > $worst} {
            set worst $change
            set where $index
        }
    }
    if {$where < 0} {error "worst_step: every step is skipped"}
    return [list $worst $where]
}

# Largest magnitude and the index of its first value.
proc model_records::worst_magnitude {values} {
    numbers worst_magnitude $values
    set worst -1.0
    set where -1
    set index 0
    foreach value $values {
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
            set where $index
        }
        incr index
    }
    return [list $worst $where]
}

proc model_records::statistics {values} {
    numbers statistics $values
    return [records::statistics $values]
}

# Margin from the target to the nearer of the frequencies at the fast and
# slow ends of the trim, negative when the target lies outside them.
proc model_records::cover {f_fast f_slow {target ""}} {
    variable target_khz
    if {$target eq ""} {set target $target_khz}
    numbers cover [list $f_fast $f_slow $target]
    return [expr {min($f_fast - $target, $target - $f_slow)}]
}

proc model_records::error_pct {f_khz {target ""}} {
    variable target_khz
    if {$target eq ""} {set target $target_khz}
    numbers error_pct [list $f_khz $target]
    return [expr {($f_khz - $target) / $target * 100.0}]
}

# READING A RUN
# Every line of a log is one of the kinds in fields, a failure line, the
# end line or Icarus's $finish note. Anything else is kept as unparsed.
proc model_records::parse_line {line} {
    variable fields
    set line [string trim $line]
    if {$line eq "end"} {return [list end {}]}
    if {[regexp {^\S+:\d+: \$finish called at \d+ \(\w+\)$} $line]} {return [list note {}]}
    if {[regexp {^failure (.+)$} $line -> text]} {return [list failure $text]}
    set words [split $line " "]
    set kind [lindex $words 0]
    if {![dict exists $fields $kind]} {return [list unparsed $line]}
    set values [dict create]
    foreach word [lrange $words 1 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> name value]} {return [list unparsed $line]}
        if {[dict exists $values $name]} {return [list unparsed $line]}
        dict set values $name $value
    }
    set wanted [dict get $fields $kind]
    if {$kind eq "part"} {
        if {[dict exists $values failure]} {
            lappend wanted failure
        } else {
            lappend wanted f_code2_khz f_code61_khz code f_cal_khz
        }
    }
    foreach name $wanted {
        if {![dict exists $values $name]} {return [list unparsed $line]}
    }
    foreach name [dict keys $values] {
        if {$name ni $wanted} {return [list unparsed $line]}
        if {$name in {name failure}} continue
        if {![string is double -strict [dict get $values $name]]} {return [list unparsed $line]}
    }
    return [list $kind $values]
}

proc model_records::read_log {path} {
    if {![file exists $path]} {error "$path is missing"}
    set found [dict create ended 0 failure {} unparsed {}]
    foreach line [split [records::read_file $path] \n] {
        if {[string trim $line] eq ""} continue
        lassign [parse_line $line] kind values
        switch -- $kind {
            end {dict set found ended 1}
            note {}
            default {dict lappend found $kind $values}
        }
    }
    return $found
}

# A corner's run with the problems that make it count as failed: no status,
# a missing parameter file, a non-zero exit, a failure or unparsed line, or
# no end line.
proc model_records::read_run {folder corner} {
    set status_path [file join $folder $corner.status]
    set log_path [file join $folder $corner.log]
    set problems {}
    if {![file exists $status_path]} {
        return [dict create problems [list "$corner: no status, the run did not start"] log {} status {}]
    }
    set status [records::read_keys $status_path]
    if {[dict exists $status problem]} {
        return [dict create problems [list "$corner: [dict get $status problem]"] log {} status $status]
    }
    if {[catch {read_log $log_path} log]} {
        return [dict create problems [list "$corner: $log"] log {} status $status]
    }
    if {[dict get $status exit] != 0} {lappend problems "$corner: vvp ended with exit [dict get $status exit]"}
    foreach text [dict get $log failure] {lappend problems "$corner: $text"}
    set unparsed [dict get $log unparsed]
    foreach text [lrange $unparsed 0 4] {lappend problems "$corner: unparsed line '$text'"}
    if {[llength $unparsed] > 5} {lappend problems "$corner: [expr {[llength $unparsed] - 5}] more unparsed lines"}
    if {![dict get $log ended]} {lappend problems "$corner: the log holds no end line"}
    if {[dict exists $log corner]} {
        set named [dict get [lindex [dict get $log corner] 0] name]
        if {$named ne $corner} {lappend problems "$corner: the parameter file names corner $named"}
    } else {
        lappend problems "$corner: the log names no corner"
    }
    return [dict create problems $problems log $log status $status]
}

proc model_records::first {log kind} {
    if {![dict exists $log $kind]} {return {}}
    return [lindex [dict get $log $kind] 0]
}

# MISMATCH SOURCE
# The code-2 and code-61 sigma/mean of each corner, read from the table of
# the mismatch record with the commit that its run started from.
proc model_records::measured_sigma {path} {
    if {![file exists $path]} {error "$path is missing"}
    set header "| Corner | Samples | Failed | Code 2 mean | Code 2 sigma/mean | Code 61 mean | Code 61 sigma/mean | Worst cover | Worst sample |"
    set inside 0
    set found [dict create]
    set commit ""
    foreach line [split [records::read_file $path] \n] {
        if {[string match "## *" $line]} {set inside [expr {$line eq "## Mismatch at codes 2 and 61"}]}
        if {!$inside} continue
        if {[regexp {from commit (\w+)} $line -> hash]} {set commit $hash}
        if {[string match "| Corner *" $line] && $line ne $header} {error "$path: unexpected mismatch table header '$line'"}
        if {![regexp {^\| (\w+) \| } $line -> corner] || $corner eq "Corner"} continue
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 9} {error "$path: unparsed mismatch row '$line'"}
        set row [dict create samples [lindex $cells 1] failed [lindex $cells 2]]
        foreach {key cell} {code2 4 code61 6} {
            if {![regexp {^([0-9.]+) %(.*)$} [lindex $cells $cell] -> value note]
                || ![string is double -strict $value]} {
                error "$path: unparsed sigma '[lindex $cells $cell]' at $corner"
            }
            dict set row $key $value
            dict set row ${key}_note [string trim $note]
        }
        dict set found $corner $row
    }
    if {[dict size $found] == 0} {error "$path holds no mismatch table"}
    if {$commit eq ""} {error "$path names no commit for its mismatch run"}
    return [dict create corners $found commit $commit]
}

proc model_records::sigma_for {source corner} {
    variable sigma_corner
    if {![dict exists $sigma_corner $corner]} {error "no sigma source is set for corner $corner"}
    set from [dict get $sigma_corner $corner]
    if {![dict exists $source corners $from]} {error "the mismatch record holds no row for $from"}
    return [list $from [dict get $source corners $from]]
}

# RUNNING
# Each corner runs in turn and writes its log and status. A missing
# parameter file or an unreadable mismatch record is written down as the
# corner's problem and the next corner goes ahead, so that the document
# lists every corner.
proc model_records::run {record folder params_dir {corner_list ""}} {
    variable corners
    variable bench
    variable drift_periods
    variable parts
    variable seed
    variable mismatch_source
    if {$corner_list eq ""} {set corner_list $corners}
    if {$record ni {temperature drift mismatch}} {error "unknown record '$record'"}
    if {![file exists $bench]} {error "$bench is missing: run make first"}
    file delete -force $folder
    records::stamp $folder
    set unread ""
    if {$record eq "mismatch" && [catch {measured_sigma $mismatch_source} source]} {set unread $source}

    foreach corner $corner_list {
        set params [file join $params_dir $corner.txt]
        set status [file join $folder $corner.status]
        if {$unread ne ""} {
            records::write_file $status "exit = none\nproblem = no measured sigma: $unread\n"
            puts "$record/$corner: $unread"
            continue
        }
        if {![file exists $params]} {
            records::write_file $status "exit = none\nproblem = parameter file $params is missing\n"
            puts "$record/$corner: $params is missing"
            continue
        }
        set arguments [list +params=$params +record=$record]
        set text ""
        switch -- $record {
            drift {lappend arguments +periods=$drift_periods}
            mismatch {
                lassign [sigma_for $source $corner] from row
                lappend arguments +sigma_pct=[dict get $row code2] +parts=$parts +seed=$seed
                append text "sigma_from = $from\nsigma_commit = [dict get $source commit]\n"
                append text "sigma_code2 = [dict get $row code2]\nsigma_code61 = [dict get $row code61]\n"
                append text "sigma_samples = [dict get $row samples]\nsigma_failed = [dict get $row failed]\n"
            }
        }
        set command [list vvp -n $bench {*}$arguments]
        set start [clock milliseconds]
        set code 0
        if {[catch {exec {*}$command >& [file join $folder $corner.log]} message options]} {
            set code 1
            if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
                set code [lindex [dict get $options -errorcode] 2]
            }
        }
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set sum [lindex [exec sha1sum $params] 0]
        records::write_file $status "exit = $code\nseconds = [format %.1f $seconds]\ncommand = $command\nparams = $params\nsha1 = $sum\n$text"
        puts "$record/$corner: exit $code after [format %.1f $seconds] s"
    }
}

# LIMITS
proc model_records::applies {row corner} {
    if {[dict exists $row stretch] && [dict get $row stretch]} {return 0}
    return [expr {![dict exists $row corners] || $corner in [dict get $row corners]}]
}

# The tightest maximum of the limit rows on a figure at a corner, with the
# row's name.
proc model_records::limit {figure corner} {
    set best ""
    foreach row [records::rows] {
        if {[dict get $row source] ne $::records::limits_file || [dict get $row figure] ne $figure} continue
        if {![applies $row $corner] || ![dict exists $row max]} continue
        if {$best eq "" || [dict get $row max] < [lindex $best 0]} {set best [list [dict get $row max] [dict get $row name]]}
    }
    if {$best eq ""} {error "no limit row on $figure applies at $corner"}
    return $best
}

proc model_records::pct {value {digits 2}} {
    return "[format %.${digits}f $value] %"
}

proc model_records::khz {value {digits 3}} {
    return "[format %.${digits}f $value] kHz"
}

proc model_records::run_words {folder corner_list} {
    lassign [records::commit_words $folder] provenance started
    set times {}
    set sums {}
    set example ""
    foreach corner $corner_list {
        set path [file join $folder $corner.status]
        if {![file exists $path]} continue
        set status [records::read_keys $path]
        if {[dict exists $status seconds]} {lappend times "$corner [dict get $status seconds] s"}
        if {[dict exists $status sha1]} {lappend sums "$corner [string range [dict get $status sha1] 0 11]"}
        if {$example eq "" && [dict exists $status command]} {
            set example [string map [list /$corner.txt /CORNER.txt] [dict get $status command]]
        }
    }
    set text "The runs started from $provenance ($started)"
    if {[llength $times] > 0} {append text " and took [join $times {, }] of wall time on one core"}
    append text ".\n"
    if {$example ne ""} {
        append text "Each corner ran `$example`, and the parameter files' SHA-1 sums begin [join $sums {, }].\n"
    }
    return $text
}

proc model_records::logic_check {logic corner} {
    if {$logic eq ""} {return [list "no logic line" "$corner: the log holds no logic line"]}
    set faults {}
    if {[dict get $logic cal_done] != 1} {lappend faults "cal_done low at the end"}
    foreach {name words} {done_drops "cal_done fell" code_changes "the code changed" gated_edges "the gated clock ran"} {
        set count [dict get $logic $name]
        if {$count != 0} {lappend faults "$words $count times"}
    }
    if {[llength $faults] == 0} {return [list "held" ""]}
    return [list [join $faults {, }] "$corner: [join $faults {, }] with the code frozen"]
}

# TEMPERATURE
proc model_records::temperature_section {folder} {
    variable corners
    lassign [limit_row_pair] drift_max stretch_max
    set problems {}
    set misses {}
    set summary {}
    set tables {}
    set data {}
    foreach corner $corners {
        set run [read_run $folder $corner]
        lappend problems {*}[dict get $run problems]
        set log [dict get $run log]
        set calibration [first $log calibration]
        set points [expr {[dict exists $log point] ? [dict get $log point] : {}}]
        if {$calibration eq "" || [llength $points] == 0} {
            lappend summary "| $corner | failed |[string repeat { |} 7]"
            continue
        }
        set reference ""
        foreach point $points {
            if {[dict get $point temp_c] == 27.0 && [dict get $point vdd_v] == 1.8} {set reference [dict get $point f_khz]}
        }
        if {$reference eq ""} {
            lappend problems "$corner: no point at 27 C and 1.8 V"
            lappend summary "| $corner | failed |[string repeat { |} 7]"
            continue
        }
        set frequencies [lmap point $points {dict get $point f_khz}]
        lassign [deviation $reference $frequencies] worst where
        set at [lindex $points $where]
        set error [error_pct [dict get $calibration f_khz]]
        lassign [limit startup_cal.cal_err_pct $corner] cal_max cal_row
        lassign [logic_check [first $log logic] $corner] logic_words fault
        if {$fault ne ""} {lappend misses $fault}
        set cal_cell [pct [expr {abs($error)}]]
        if {abs($error) > $cal_max} {
            lappend misses "temperature at $corner: calibrated error [pct [expr {abs($error)}]] against $cal_max % ($cal_row)"
            set cal_cell "**$cal_cell, misses $cal_row**"
        }
        set drift_cell [pct $worst]
        if {$worst > $drift_max} {
            lappend misses "temperature at $corner: drift [pct $worst] against $drift_max % (drift)"
            set drift_cell "**$drift_cell, misses drift**"
        } elseif {$worst > $stretch_max} {
            lappend misses "temperature at $corner: drift [pct $worst] against the stretch goal of $stretch_max % (drift_stretch, gates nothing)"
            set drift_cell "$drift_cell, misses drift_stretch"
        }
        lappend summary "| $corner | 27 C, [format %.2f [dict get $calibration vdd_v]] V | [dict get $calibration code] |\
            [khz [dict get $calibration f_khz]] | $cal_cell ($cal_row, $cal_max %) | [khz $reference] |\
            $drift_cell | [format %g [dict get $at temp_c]] C, [format %.2f [dict get $at vdd_v]] V | $logic_words |"

        # Table of the corner
        set grid [dict create]
        set temps {}
        set supplies {}
        foreach point $points {
            set temp [format %g [dict get $point temp_c]]
            set vdd [format %.2f [dict get $point vdd_v]]
            if {$temp ni $temps} {lappend temps $temp}
            if {$vdd ni $supplies} {lappend supplies $vdd}
            dict set grid $temp $vdd [dict get $point f_khz]
            if {$vdd eq "1.80"} {lappend data "$corner,$temp,[format %.4f [dict get $point f_khz]]"}
        }
        set table "### $corner\n\n| Temperature | [join [lmap vdd $supplies {expr {"$vdd V"}}] { | }] |\n"
        append table "|---|[string repeat ---| [llength $supplies]]\n"
        foreach temp $temps {
            append table "| $temp C |"
            foreach vdd $supplies {
                if {![dict exists $grid $temp $vdd]} {
                    append table " not run |"
                    continue
                }
                set f [dict get $grid $temp $vdd]
                append table " [format %.3f $f] ([format %+.2f [expr {($f / $reference - 1.0) * 100.0}]] %) |"
            }
            append table \n
        }
        lappend tables $table
    }

    set text "## Temperature with the code frozen\n\n"
    append text "Each corner is calibrated by runrc_cal at 27 C and the corner's own supply, and the code is frozen.\n"
    append text "The frequency is then timed over 8 periods at every point of 0 to 70 C in steps of 5 C (and 27 C)\n"
    append text "at 1.5, 1.8 and 1.98 V. Drift is the largest change from the frequency at 27 C and 1.8 V, which\n"
    append text "the drift row bounds at $drift_max % and its stretch goal at $stretch_max %. The logic column says whether\n"
    append text "cal_done stayed high, the code stayed put and the gated clock stayed still over all the points.\n"
    append text [run_words $folder $corners]
    append text "\n| Corner | Calibrated at | Code | Calibrated frequency | Error (row) | 27 C, 1.8 V | Worst drift | At | Logic |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    append text "[join $summary \n]\n\n"
    append text "Each cell holds the frequency in kHz and its change from 27 C and 1.8 V.\n\n"
    append text [join $tables \n]
    append text "\n### Plot data\n\nFrequency in kHz against temperature at 1.8 V with the code frozen, one line per point.\n\n"
    append text "```csv\ncorner,temp_c,f_khz\n[join $data \n]\n```\n"
    return [list $text $problems $misses]
}

proc model_records::limit_row_pair {} {
    set drift [records::limit_row drift]
    set stretch [records::limit_row drift_stretch]
    return [list [dict get $drift max] [dict get $stretch max]]
}

# DRIFT
proc model_records::drift_section {folder} {
    variable corners
    variable drift_periods
    lassign [limit_row_pair] drift_max stretch_max
    set problems {}
    set misses {}
    set rows {}
    set steps {}
    set elsewhere {}
    foreach corner $corners {
        set run [read_run $folder $corner]
        lappend problems {*}[dict get $run problems]
        set log [dict get $run log]
        set calibration [first $log calibration]
        set reference [first $log reference]
        set periods [expr {[dict exists $log period] ? [dict get $log period] : {}}]
        if {$calibration eq "" || $reference eq "" || [llength $periods] < 2} {
            lappend rows "| $corner | failed |[string repeat { |} 6]"
            continue
        }
        if {[llength $periods] < $drift_periods} {
            lappend problems "$corner: [llength $periods] periods recorded of $drift_periods"
        }
        set lengths [lmap period $periods {dict get $period period_ns}]
        set frequencies [lmap length $lengths {expr {1.0e6 / $length}}]
        set temps [lmap period $periods {dict get $period temp_c}]
        set supplies [lmap period $periods {dict get $period vdd_v}]
        set f_reference [dict get $reference f_khz]

        lassign [deviation $f_reference $frequencies] worst where
        set at [lindex $periods $where]
        lassign [worst_step $lengths] step step_at
        set stepped {}
        for {set index 1} {$index < [llength $supplies]} {incr index} {
            if {[lindex $supplies $index] != [lindex $supplies $index-1]} {lappend stepped $index}
        }
        lassign [worst_step $lengths $stepped] quiet quiet_at
        if {$step_at ni $stepped} {lappend elsewhere $corner}
        lassign [logic_check [first $log logic] $corner] logic_words fault
        if {$fault ne ""} {lappend misses $fault}

        set drift_cell [pct $worst]
        if {$worst > $drift_max} {
            lappend misses "drift record at $corner: [pct $worst] against $drift_max % (drift)"
            set drift_cell "**$drift_cell, misses drift**"
        } elseif {$worst > $stretch_max} {
            lappend misses "drift record at $corner: [pct $worst] against the stretch goal of $stretch_max % (drift_stretch, gates nothing)"
            set drift_cell "$drift_cell, misses drift_stretch"
        }
        set low [tcl::mathfunc::min {*}$temps]
        set high [tcl::mathfunc::max {*}$temps]
        lappend rows "| $corner | [dict get $calibration code] | [llength $periods] |\
            [format %.1f $low] to [format %.1f $high] C, [join [lsort -unique -real $supplies] {, }] V |\
            [khz $f_reference] | $drift_cell | period [dict get $at index], [format %.2f [dict get $at temp_c]] C, [format %.2f [dict get $at vdd_v]] V |\
            $logic_words |"
        set before [lindex $periods $step_at-1]
        set after [lindex $periods $step_at]
        lappend steps "| $corner | [pct $step 3] | period [dict get $after index], [format %.2f [dict get $before vdd_v]] to [format %.2f [dict get $after vdd_v]] V at [format %.2f [dict get $after temp_c]] C |\
            [pct $quiet 4] | period [dict get [lindex $periods $quiet_at] index] |"
    }

    set share [expr {$drift_periods / 24}]
    set text "## Drift record\n\n"
    append text "Each corner is calibrated at 27 C and its own supply, the frozen code is timed at 27 C and 1.8 V\n"
    append text "for the reference, and then $drift_periods periods are recorded one by one in 24 shares of $share.\n"
    append text "The temperature falls from 27 to 0 C over two shares, holds for three, rises to 70 C over seven,\n"
    append text "holds for three, falls to 0 C over seven and returns to 27 C over two. The supply steps at every\n"
    append text "share through 1.8, 1.5 and 1.98 V, so each hold meets all three supplies. Each change is made at\n"
    append text "a falling edge, so every recorded period runs whole at the temperature and supply of its row.\n"
    append text "The model carries no noise, so the record shows no jitter. Its period-to-period changes come from\n"
    append text "the temperature and supply alone, and the model holds no thermal time constant, so the sweep rate\n"
    append text "sets only the size of the changes between supply steps.\n"
    append text [run_words $folder $corners]
    append text "\n| Corner | Code | Periods | Covered | 27 C, 1.8 V | Worst deviation | At | Logic |\n|---|---|---|---|---|---|---|---|\n"
    append text "[join $rows \n]\n\n"
    append text "The worst deviation is judged against the drift row ($drift_max %) and its stretch goal ($stretch_max %).\n"
    append text "The logic column covers every recorded period. The last two columns leave out the periods that\n"
    append text "start at a supply step, so they hold the change from temperature alone.\n"
    if {[llength $elsewhere] > 0} {
        append text "At [join $elsewhere { and }] the worst change of all falls between supply steps.\n\n"
    } else {
        append text "The worst change of all falls at a supply step at every corner.\n\n"
    }
    append text "| Corner | Worst period step | At | Worst step between supply steps | At |\n|---|---|---|---|---|\n"
    append text "[join $steps \n]\n"
    return [list $text $problems $misses]
}

# MISMATCH
proc model_records::mismatch_section {folder} {
    variable corners
    variable target_khz
    set cover_row [records::limit_row mismatch_cover]
    set cover_min [dict get $cover_row min]
    set problems {}
    set misses {}
    set mappings {}
    set compared {}
    set rows {}
    set failing {}
    set draws ""
    foreach corner $corners {
        set run [read_run $folder $corner]
        lappend problems {*}[dict get $run problems]
        set log [dict get $run log]
        set status [dict get $run status]
        set mapping [first $log mapping]
        set parts [expr {[dict exists $log part] ? [dict get $log part] : {}}]
        if {$mapping eq "" || [llength $parts] == 0} {
            lappend rows "| $corner | failed |[string repeat { |} 9]"
            continue
        }
        lassign [limit startup_cal.cal_err_pct $corner] cal_max cal_row
        set measured_61 [dict get $status sigma_code61]
        set from [dict get $status sigma_from]
        set source_words [expr {$from eq $corner ? "$corner" : "$from, standing in"}]
        if {$from eq $corner} {
            lappend compared [list $corner [dict get $mapping code61_pct] $measured_61]
        }
        lappend mappings "| $corner | [format %g [dict get $mapping temp_c]] C, [format %.2f [dict get $mapping vdd_v]] V |\
            [format %.3f [dict get $mapping sigma_pct]] % ($source_words) | [format %.4f [dict get $mapping period_code2_us]] us |\
            [format %.5f [dict get $mapping slope_us_per_mv]] us/mV | [format %.3f [dict get $mapping sigma_dv_mv]] mV |\
            [format %.3f [dict get $mapping code61_pct]] % | [format %.3f $measured_61] % ($from) |"

        set errors {}
        set ran {}
        set fast {}
        set draws_z {}
        set least ""
        set beyond 0
        set uncovered 0
        set failed 0
        foreach part $parts {
            lappend draws_z [dict get $part z]
            set label "$corner part [dict get $part index] (seed [dict get $part seed], z [format %+.4f [dict get $part z]], dV [format %+.3f [dict get $part dv_mv]] mV)"
            if {[dict exists $part failure]} {
                incr failed
                set words "failed: [string map {_ " "} [dict get $part failure]]"
                if {[dict exists $part f_code2_khz]} {
                    set gap [cover [dict get $part f_code2_khz] [dict get $part f_code61_khz]]
                    append words ", [khz [dict get $part f_code2_khz] 2] at code 2, [khz [dict get $part f_code61_khz] 2] at code 61"
                    if {$gap < $cover_min} {incr uncovered}
                }
                lappend failing "- $label $words."
                lappend misses "mismatch at $corner, part [dict get $part index]: $words"
                continue
            }
            set gap [cover [dict get $part f_code2_khz] [dict get $part f_code61_khz]]
            set error [error_pct [dict get $part f_cal_khz]]
            if {$least eq "" || $gap < [lindex $least 0]} {set least [list $gap [dict get $part index]]}
            lappend errors $error
            lappend ran $part
            lappend fast [dict get $part f_code2_khz]
            set reasons {}
            if {$gap < $cover_min} {
                incr uncovered
                lappend reasons "no cover ([format %.2f $gap] kHz)"
            }
            if {abs($error) > $cal_max} {
                incr beyond
                lappend reasons "error beyond $cal_max % ($cal_row)"
            }
            if {[llength $reasons] > 0} {
                lappend failing "- $label: [join $reasons {, }]; [khz [dict get $part f_code2_khz] 2] at code 2,\
                    [khz [dict get $part f_code61_khz] 2] at code 61, code [dict get $part code], [khz [dict get $part f_cal_khz]], error [format %+.3f $error] %."
                lappend misses "mismatch at $corner, part [dict get $part index]: [join $reasons {, }]"
            }
        }
        if {[llength $errors] == 0} {
            lappend rows "| $corner | [llength $parts] | $failed |[string repeat { |} 8]"
            continue
        }
        lassign [statistics $errors] mean sigma
        lassign [worst_magnitude $errors] worst where
        set worst_part [lindex $ran $where]
        lassign [statistics $fast] fast_mean fast_sigma
        lassign [statistics $draws_z] z_mean z_sigma
        if {$draws eq ""} {set draws [list [llength $draws_z] $z_mean $z_sigma]}
        set codes [lmap part $ran {dict get $part code}]
        lappend rows "| $corner | [llength $parts] | $failed | [format %+.3f $mean] % | [format %.3f $sigma] % |\
            [format %.3f $worst] % (part [dict get $worst_part index]) | [tcl::mathfunc::min {*}$codes] to [tcl::mathfunc::max {*}$codes] |\
            $beyond ($cal_row, $cal_max %) | $uncovered | [format %.2f [lindex $least 0]] kHz (part [lindex $least 1]) |\
            [format %.3f [expr {100.0 * $fast_sigma / $fast_mean}]] % |"
    }

    set text "## Calibration of random parts\n\n"
    append text "Each part is the corner's model with its own threshold error added to the swing of every code,\n"
    append text "at the corner's own temperature and supply, where the parameter file takes its reference point.\n"
    append text "The threshold error stands for the offsets of both comparators and both followers and is drawn as\n"
    append text "sigma_dv times a unit normal (Icarus `\$dist_normal`, scaled by 10^-6). The period is linear in the\n"
    append text "error, so sigma_dv is the measured sigma/mean of the untrimmed frequency at code 2 times the period\n"
    append text "at code 2 over its slope dT/dV. That sigma was measured on the extracted core with 40 fixed seeds by\n"
    append text "the mismatch record in Mismatch and drift records (Mismatch at codes 2 and 61). It was measured at\n"
    append text "ss_cold and ff_hot only, so the ss_cold figure stands in at tt. The code-61 column gives the sigma\n"
    append text "that the mapping implies at code 61 beside the measured one, as a check of one threshold error for\n"
    append text "every source of spread.\n"
    if {[dict exists [records::read_keys [file join $folder [lindex $corners 0].status]] sigma_commit]} {
        set status [records::read_keys [file join $folder [lindex $corners 0].status]]
        append text "The sigma figures were read from that record's run of commit [dict get $status sigma_commit].\n"
    }
    append text [run_words $folder $corners]
    append text "\n| Corner | Operating point | Sigma at code 2 | Period at code 2 | dT/dV | sigma_dv | Implied sigma at code 61 | Measured at code 61 |\n"
    append text "|---|---|---|---|---|---|---|---|\n[join $mappings \n]\n\n"
    set below [lmap item $compared {expr {[lindex $item 1] < [lindex $item 2] ? [lindex $item 0] : [continue]}}]
    if {[llength $below] > 0} {
        append text "At [join $below { and }] the implied sigma at code 61 lies below the measured one. Part of the\n"
        append text "measured spread (currents, capacitance, ladder) scales with the period instead of adding to the\n"
        append text "swing, and a single threshold error does not carry it, so these parts spread less than the\n"
        append text "extracted core at the slow end of the trim.\n\n"
    }
    if {$draws ne ""} {
        lassign $draws count z_mean z_sigma
        append text "Every corner draws its parts from the same seed, so part N has the same unit draw at each corner.\n"
        append text "Over the $count draws the unit normal has a mean of [format %+.3f $z_mean] and a sigma of [format %.3f $z_sigma].\n"
    }
    append text "For each part the frequencies at codes 2 and 61 are timed through code_in with cal_en low, and the\n"
    append text "part has cover when 100 kHz lies between them (margin at least $cover_min kHz, the bound of the\n"
    append text "mismatch_cover row, applied here at every corner). runrc_cal then searches from reset and the\n"
    append text "calibrated frequency is timed over 8 periods. The error is signed, from 100 kHz.\n\n"
    append text "| Corner | Parts | Failed | Error mean | Error sigma | Worst error | Codes | Beyond the row | No cover | Least cover | Code 2 sigma/mean of the parts |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|\n[join $rows \n]\n\n"
    if {[llength $failing] == 0} {
        append text "No part failed, lacked cover or lay beyond its row.\n"
    } else {
        append text "Every part that failed, lacked cover or lay beyond its row:\n\n[join $failing \n]\n"
    }
    return [list $text $problems $misses]
}

# DOCUMENT
# The sections of the records that have run in this build. Problems of the
# records named in checked make the command fail after the document is
# written.
proc model_records::document {path top checked} {
    variable record_names
    set sections {}
    set problems {}
    set misses {}
    set absent {}
    set failing 0
    foreach record {temperature drift mismatch} {
        set folder [file join $top $record]
        if {![file exists [file join $folder commit.txt]]} {
            if {$record in $checked} {
                lappend problems "`make model-$record-record` did not run"
                incr failing
            } else {
                lappend absent "`make model-$record-record` has not run in this build, so [dict get $record_names $record] is left out."
            }
            continue
        }
        if {[catch {${record}_section $folder} result]} {
            set result [list "## [dict get $record_names $record]\n\nThe section could not be written: $result\n" [list $result] {}]
        }
        lassign $result section found missed
        lappend sections $section
        foreach line $found {lappend problems "model-$record-record: $line"}
        foreach line $missed {lappend misses $line}
        if {$record in $checked} {incr failing [llength $found]}
    }

    set text "<!-- Generated by tools/model_records.tcl (make model-records). Do not edit. -->\n"
    append text "# Model records\n\n"
    append text "These records run the real-number model of the oscillator under runrc_cal in Icarus, with the\n"
    append text "kit's cell models for the clock gate and a 4 MHz reference. Each corner's parameter file comes from\n"
    append text "`make model-params`, which fits the model to block runs of the extracted runrc_core with the other\n"
    append text "blocks as schematics. Every figure here is the model's, not a transistor simulation's. The model's\n"
    append text "temperature and supply coefficients are linear about each corner's reference point (27 C and 1.8 V\n"
    append text "at tt, 0 C and 1.5 V at ss_cold, 70 C and 1.98 V at ff_hot), taken from runs at 0 and 70 C and at\n"
    append text "1.5 and 1.98 V, and carry no cross term, so the far corners of each grid are extrapolated.\n"
    append text "The model carries no noise, so no record here shows jitter. Fixed seeds and fixed period counts\n"
    append text "make every run repeat exactly. `make model-temperature-record`, `make model-drift-record` and\n"
    append text "`make model-mismatch-record` each rewrite this file with their own section and keep the sections\n"
    append text "of the others that have run in the same build, and `make model-records` runs all three.\n\n"
    append text "## Failures and misses\n\n"
    if {[llength $problems] == 0 && [llength $misses] == 0} {
        append text "Every run finished and every figure meets its row.\n"
    } else {
        foreach line $problems {append text "- Failed run, $line\n"}
        foreach line $misses {append text "- Miss, $line\n"}
    }
    foreach line $absent {append text "\n$line\n"}
    foreach section $sections {append text \n$section}
    records::write_file $path $text
    puts "wrote $path: [llength $problems] failed, [llength $misses] missed"
    return $failing
}

proc model_records::main {arguments} {
    variable root
    cd $root
    set arguments [lassign $arguments command]
    switch -- $command {
        run {
            if {[llength $arguments] < 3 || [llength $arguments] > 4} {
                error "usage: model_records.tcl run RECORD FOLDER PARAMS_DIR ?CORNERS?"
            }
            run {*}$arguments
            return 0
        }
        doc {
            if {[llength $arguments] < 3} {error "usage: model_records.tcl doc DOCUMENT TOP RECORD..."}
            return [document [lindex $arguments 0] [lindex $arguments 1] [lrange $arguments 2 end]]
        }
        default {error "unknown command '$command'"}
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {model_records::main $argv} failing]} {
        puts stderr "model_records.tcl: $failing"
        exit 1
    }
    if {$failing > 0} {
        puts stderr "model_records.tcl: $failing problems in the records just run"
        exit 1
    }
}
