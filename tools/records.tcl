namespace eval records {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable limits_file signoff/runrc.limits.toml
    variable records_file records/runrc_records.toml
}

# FILES
proc records::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The document is written in full or not at all.
proc records::write_file {path text} {
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}

# TOML
# Only what the limits and records files use: tables, arrays of tables and
# keys holding a string, a number, a boolean or a one-line list of strings.
# Anything else stops the script, so that no row is dropped unread.
proc records::read_toml {path} {
    set tables {}
    set current [dict create table {}]
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name] || [regexp {^\[(\w+)\]$} $line -> name]} {
            lappend tables $current
            set current [dict create table $name]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: unparsed line '$line'"
        }
        dict set current $key [toml_value $value $path $number]
    }
    lappend tables $current
    return $tables
}

proc records::toml_value {text path number} {
    if {[regexp {^"([^"]*)"$} $text -> string]} {return $string}
    if {[string is double -strict $text]} {return $text}
    if {$text in {true false}} {return [expr {$text eq "true"}]}
    if {[regexp {^\[(.*)\]$} $text -> inside]} {
        set items {}
        foreach item [split $inside ,] {
            set item [string trim $item]
            if {$item eq ""} continue
            if {![regexp {^"([^"]*)"$} $item -> string]} {
                error "$path:$number: unparsed list item '$item'"
            }
            lappend items $string
        }
        return $items
    }
    error "$path:$number: unparsed value '$text'"
}

proc records::tables {path kind} {
    set found {}
    foreach table [read_toml $path] {
        if {[dict get $table table] eq $kind} {lappend found $table}
    }
    return $found
}

# Rows whose figure is BENCH.NAME, from the locked limits and the records
# configuration.
proc records::rows {} {
    variable root
    variable limits_file
    variable records_file
    set rows {}
    foreach path [list $limits_file $records_file] {
        foreach row [tables [file join $root $path] spec] {
            dict set row source $path
            lappend rows $row
        }
    }
    return $rows
}

proc records::corners {} {
    variable root
    variable limits_file
    variable records_file
    set corners [dict create]
    foreach path [list $limits_file $records_file] {
        foreach corner [tables [file join $root $path] corner] {
            dict set corners [dict get $corner name] $corner
        }
    }
    return $corners
}

# RUNNING
# A run that fails is written down and the next one goes ahead, so that
# the document lists every run.
proc records::run {folder config benches corners cores samples} {
    file mkdir [file dirname $folder]
    set command [list signoff sim $config {*}$benches --corner $corners -j $cores --out $folder]
    if {$samples ne ""} {lappend command --samples $samples}
    set start [clock milliseconds]
    set code 0
    if {[catch {exec {*}$command >& $folder.log} message options]} {
        set code 1
        set kind [lindex [dict get $options -errorcode] 0]
        if {$kind eq "CHILDSTATUS"} {set code [lindex [dict get $options -errorcode] 2]}
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set text "exit = $code\nseconds = [format %.0f $seconds]\ncores = $cores\n"
    append text "samples = [expr {$samples eq "" ? "rows" : $samples}]\n"
    append text "command = $command\n"
    write_file $folder.status $text
    puts "[file tail [file dirname $folder]]/[file tail $folder]: exit $code after [format %.0f $seconds] s"
}

# The commit that the runs start from, and whether the tree differed from it.
proc records::stamp {folder} {
    variable root
    file mkdir $folder
    set commit [exec git -C $root rev-parse --short HEAD]
    set changed {}
    foreach line [split [exec git -C $root status --porcelain] \n] {
        if {$line ne ""} {lappend changed [string range $line 3 end]}
    }
    set text "commit = $commit\nchanged = [join $changed { }]\nstarted = [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC\n"
    write_file [file join $folder commit.txt] $text
}

proc records::read_keys {path} {
    if {![file exists $path]} {error "$path is missing"}
    set keys [dict create]
    foreach line [split [read_file $path] \n] {
        if {$line eq ""} continue
        if {![regexp {^(\w+) = (.*)$} $line -> key value]} {
            error "$path: unparsed line '$line'"
        }
        dict set keys $key $value
    }
    return $keys
}

proc records::commit_words {folder} {
    set stamp [read_keys [file join $folder commit.txt]]
    set words "commit [dict get $stamp commit]"
    if {[dict get $stamp changed] ne ""} {
        append words " with uncommitted changes to [join [dict get $stamp changed] {, }]"
    } else {
        append words " on a clean tree"
    }
    return [list $words [dict get $stamp started]]
}

# READING A RUN
# values.csv holds the judged rows and the log the line that signoff prints
# for each bench, corner and sample. Either file missing or unparsed stops
# the document.
proc records::read_values {folder} {
    set path [file join $folder spec values.csv]
    if {![file exists $path]} {error "$path is missing"}
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split_csv $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "$path: unparsed line '$line'"
        }
        lassign $fields row where value unit netlist
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $values
}

# A run used the drawn core when the netlist that signoff wrote for it holds
# runrc_core with extracted wiring capacitors (Cw*).
proc records::extracted {folder} {
    foreach path [glob -nocomplain -directory $folder -- */*/*/cells.spice */*/cells.spice] {
        set inside 0
        foreach line [split [read_file $path] \n] {
            if {[regexp -nocase {^\.subckt\s+runrc_core\M} $line]} {set inside 1}
            if {$inside && [regexp -nocase {^\.ends} $line]} {set inside 0}
            if {$inside && [regexp {^Cw} $line]} {return 1}
        }
    }
    return 0
}

proc records::split_csv {line} {
    set fields {}
    while {[regexp {^("([^"]*)"|([^,]*))(,|$)(.*)$} $line -> whole quoted plain comma rest]} {
        lappend fields [expr {[string index $whole 0] eq "\"" ? $quoted : $plain}]
        if {$comma eq ""} break
        set line $rest
    }
    return $fields
}

# Returns a dict from "corner" or "corner sample N" to either
# {figures DICT} or {failure TEXT}.
proc records::read_printed {folder bench} {
    set path $folder.log
    if {![file exists $path]} {error "$path is missing"}
    set found [dict create]
    foreach line [split [read_file $path] \n] {
        if {![regexp "^[string map {. \\.} $bench] (\\S+): (.*)\$" $line -> where rest]} continue
        set where [string map {_sample_ " sample "} $where]
        set figures [dict create]
        set parsed 1
        foreach pair [split $rest ,] {
            if {![regexp {^\s*(\w+)=(\S+)$} $pair -> name value]} {
                set parsed 0
                break
            }
            dict set figures $name $value
        }
        if {$parsed && [dict size $figures] > 0} {
            dict set found $where [list figures $figures]
        } else {
            dict set found $where [list failure [string trim $rest]]
        }
    }
    return $found
}

# JUDGING
proc records::bound_words {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set parts {}
    if {[dict exists $row min]} {lappend parts "at least [dict get $row min]$unit"}
    if {[dict exists $row max]} {lappend parts "at most [dict get $row max]$unit"}
    return [join $parts ", "]
}

proc records::misses {row value} {
    if {![string is double -strict $value]} {return 1}
    if {[dict exists $row min] && $value < [dict get $row min]} {return 1}
    if {[dict exists $row max] && $value > [dict get $row max]} {return 1}
    return 0
}

proc records::applies_everywhere {row} {
    return [expr {![dict exists $row corners] && ![dict exists $row samples]}]
}

proc records::number {value} {
    if {![string is double -strict $value]} {return $value}
    return [format %.4g $value]
}

# CROSSINGS
# The figures shown for each bench. Every one must be printed, or the run
# counts as failed.
namespace eval records {
    variable shown {
        ptat_ac {ptat {pm_deg ugf_khz dcgain_db i_ptat_na}}
        ptat_start {ptat {t_settle_us t_settle_1us_us t_settle_1ms_us i_ptat_na idd_ptat_na}}
        follower_ac {followers {pm_hi_deg pm_lo_deg pm_hi_low_deg pm_hi_high_deg pm_lo_low_deg pm_lo_high_deg
            offset_hi_low_mv offset_hi_high_mv offset_lo_low_mv offset_lo_high_mv gain_hi_low_db gain_lo_low_db}}
        ladder_dc {{ladder and gate tree} {step_min_pct step_max_pct settle_us settle_up_us settle_down_us
            count_error_steps tree_error_uv tree_error_code top_headroom_v vl_v r2_min_mohm r2_max_mohm idd_ladder_na}}
        delay {{comparators, ramp and latch} {t_hi_us t_lo_us slope_up_v_per_us slope_dn_v_per_us period_us idd_core_ua}}
        mismatch {{whole circuit, codes 2 and 61} {f_low_code_khz f_high_code_khz cover_khz}}
        startup_cal {{whole circuit, calibration from a supply ramp} {cal_err_pct cal_code f_cal_khz t_osc_us t_done_us}}
    }
    variable notes {
        ladder_dc {The gate tree is built of single lvt devices, nfets on the low taps and pfets on the high ones.
step_min_pct is the smallest step between adjacent taps against the tap law, and above zero means that every tap is reached in order.
settle_us is the time that vh_tap takes to come within a tenth of a code step after the largest code steps,
and count_error_steps the error that is left in a calibration count, in code steps.
tree_error_uv is the worst DC difference between vh_tap and the selected tap over all 64 codes (at code tree_error_code).
It holds the off branches' leakage through the on path and also ngspice's default gmin, about 2.6 pA into each node of the path,
so it bounds the device leakage from above.}
        mismatch {The runs use nominal devices (`--samples 0`). Cover is the margin from 100 kHz to the nearer of the two frequencies.
Its row is judged with 20 seeds at ss_cold, so here it is shown for reference.}
        startup_cal {The calibration runs only at the two crossings of the passives, where the resistor and capacitor corners move the calibrated code furthest.}
    }
}


proc records::crossings {document folders} {
    variable shown
    variable notes
    set rows [rows]
    set corner_table [corners]
    set top [file dirname [file dirname [lindex $folders 0]]]
    lassign [commit_words $top] provenance started

    # Runs by bench, in the order given
    set benches {}
    set order {}
    foreach folder $folders {
        set bench [file tail $folder]
        set corner [file tail [file dirname $folder]]
        if {![dict exists $shown $bench]} {error "no figures are listed for bench $bench"}
        if {$bench ni $benches} {lappend benches $bench}
        if {$corner ni $order} {lappend order $corner}
        dict set runs $bench $corner $folder
    }
    set order [lmap corner [dict keys $corner_table] {expr {$corner in $order ? $corner : [continue]}}]

    set failures {}
    set misses {}
    set elsewhere {}
    set ladder_order {}
    set layouts {}
    set cells [dict create]
    foreach bench $benches {
        foreach corner [dict keys [dict get $runs $bench]] {
            set folder [dict get $runs $bench $corner]
            set status [read_keys $folder.status]
            set values [read_values $folder]
            set printed [read_printed $folder $bench]
            dict set cells $bench $corner seconds [dict get $status seconds]
            set extracted [extracted $folder]
            if {$extracted} {lappend layouts "$bench at $corner"}
            if {![dict exists $printed $corner]} {
                set reason "printed no line for the corner (exit [dict get $status exit])"
                lappend failures "$bench at $corner $reason; see [file tail $folder].log in [file dirname $folder]"
                dict set cells $bench $corner failed $reason
                continue
            }
            lassign [dict get $printed $corner] kind content
            if {$kind eq "failure"} {
                lappend failures "$bench at $corner failed (exit [dict get $status exit]): $content"
                dict set cells $bench $corner failed $content
                continue
            }
            set missing {}
            foreach name [lindex [dict get $shown $bench] 1] {
                if {![dict exists $content $name]} {lappend missing $name}
            }
            if {[llength $missing] > 0} {
                lappend failures "$bench at $corner printed no [join $missing {, }]"
            }
            if {[dict get $status exit] != 0} {
                lappend failures "$bench at $corner printed its figures but signoff sim ended with exit [dict get $status exit]"
            }

            # Full precision from values.csv where a row judged the figure
            set precise [dict create]
            foreach value $values {
                foreach row $rows {
                    if {[dict get $row name] eq [dict get $value row] && [dict get $value where] eq $corner} {
                        dict set precise [dict get $row figure] [dict get $value value]
                    }
                }
            }
            dict for {name value} $content {
                set figure $bench.$name
                if {[dict exists $precise $figure]} {set value [dict get $precise $figure]}
                dict set cells $bench $corner figures $name $value
                foreach row $rows {
                    if {[dict get $row figure] ne $figure || [dict get $row source] ne $::records::limits_file} continue
                    if {![misses $row $value]} continue
                    set words "$figure = [number $value] at $corner against [bound_words $row] (row [dict get $row name])"
                    if {[dict exists $row stretch] && [dict get $row stretch]} {
                        lappend elsewhere "$words, a stretch row"
                    } elseif {[applies_everywhere $row]} {
                        lappend misses $words
                    } else {
                        lappend elsewhere "$words, a row that the specification judges at [join [dict get $row corners] { and }] only"
                    }
                }
            }
            if {$bench eq "ladder_dc" && [dict exists $content step_min_pct] && [dict get $content step_min_pct] <= 0} {
                lappend ladder_order "ladder_dc at $corner: step_min_pct = [dict get $content step_min_pct], so not every tap is reached in order"
            }
        }
    }

    # DOCUMENT
    set text "# Crossings of the ranges\n\n"
    append text "The two extreme signoff corners pair slow devices with high resistance and capacitance and fast devices with low ones.\n"
    append text "The crossing corners below break those pairings and put the supply and temperature extremes against the other end of the process.\n"
    append text "Each block's shortest bench runs once at each of them, the whole circuit runs at codes 2 and 61 with nominal devices,\n"
    append text "and a calibration from a supply ramp runs at the two passive crossings.\n\n"
    append text "This file is generated by `tools/records.tcl` from `make crossings`, whose runs started from $provenance ($started).\n"
    if {[llength $layouts] == 0} {
        append text "Every figure is schematic simulation, and the whole-circuit runs carry the estimated wire loads of `cells/runrc_analog.spice`;\n"
        append text "no run used an extracted layout.\n"
    } else {
        append text "Every figure is schematic simulation except those of [join $layouts {, }], whose runs used an extracted layout.\n"
    }
    append text "Limits are read from `signoff/runrc.limits.toml`. A limit is judged here only where its row holds at every corner;\n"
    append text "a row that the specification sets at fewer corners is shown for reference.\n\n"

    append text "## Failures and misses\n\n"
    if {[llength $failures] == 0 && [llength $misses] == 0 && [llength $ladder_order] == 0} {
        append text "Every run printed its figures, and every figure meets the rows that hold at every corner.\n"
    } else {
        foreach line $failures {append text "- Failed run: $line\n"}
        foreach line $misses {append text "- Missed: $line\n"}
        foreach line $ladder_order {append text "- Ladder order: $line\n"}
    }
    if {[llength $elsewhere] > 0} {
        append text "\nBeyond the bound of a row that does not hold at these corners:\n\n"
        foreach line $elsewhere {append text "- $line\n"}
    }

    append text "\n## Corners\n\n"
    append text "| Corner | Process | Supply | Temperature | Resistors and capacitors |\n|---|---|---|---|---|\n"
    foreach corner $order {
        if {![dict exists $corner_table $corner]} {error "corner $corner is in no configuration"}
        set entry [dict get $corner_table $corner]
        set passives [expr {[dict exists $entry res] ? "[dict get $entry res] resistance, [dict get $entry cap] capacitance" : "typical"}]
        append text "| $corner | [dict get $entry process] | [dict get $entry vdd] V | [dict get $entry temp] C | $passives |\n"
    }

    append text "\n## Runs\n\n"
    append text "Each cell gives the wall time of one `signoff sim records/runrc_records.toml BENCH --corner CORNER -j 1` run,\n"
    append text "started by `make crossings` with no more runs at once than its core count (mismatch adds `--samples 0`).\nThe runs are in `build/records/crossings/CORNER/BENCH`.\n\n"
    append text "| Bench | Block | [join $order { | }] |\n|---|---|[string repeat ---| [llength $order]]\n"
    foreach bench $benches {
        append text "| $bench | [lindex [dict get $shown $bench] 0] |"
        foreach corner $order {
            if {![dict exists $cells $bench $corner]} {
                append text " |"
            } elseif {[dict exists $cells $bench $corner failed]} {
                append text " failed, [dict get $cells $bench $corner seconds] s |"
            } else {
                append text " [dict get $cells $bench $corner seconds] s |"
            }
        }
        append text \n
    }

    foreach bench $benches {
        append text "\n## $bench ([lindex [dict get $shown $bench] 0])\n\n"
        if {[dict exists $notes $bench]} {append text "[dict get $notes $bench]\n\n"}
        append text "| Figure | Limit | [join $order { | }] |\n|---|---|[string repeat ---| [llength $order]]\n"
        foreach name [lindex [dict get $shown $bench] 1] {
            set limit {}
            set judged {}
            foreach row $rows {
                if {[dict get $row figure] ne "$bench.$name" || [dict get $row source] ne $::records::limits_file} continue
                set words "[bound_words $row] ([dict get $row name]"
                if {[dict exists $row stretch] && [dict get $row stretch]} {
                    append words ", stretch"
                } elseif {![applies_everywhere $row]} {
                    append words ", [join [dict get $row corners] { and }] only"
                } else {
                    lappend judged $row
                }
                lappend limit "$words)"
            }
            append text "| $name | [join $limit {; }] |"
            foreach corner $order {
                if {![dict exists $cells $bench $corner]} {
                    append text " |"
                } elseif {[dict exists $cells $bench $corner failed]} {
                    append text " failed |"
                } elseif {![dict exists $cells $bench $corner figures $name]} {
                    append text " not printed |"
                } else {
                    set value [dict get $cells $bench $corner figures $name]
                    set cell [number $value]
                    foreach row $judged {
                        if {[misses $row $value]} {set cell "**$cell, misses**"}
                    }
                    append text " $cell |"
                }
            }
            append text \n
        }
    }
    write_file $document $text
    puts "wrote $document: [llength $failures] failed, [llength $misses] missed"
}

# RECORDS
# Each sample's figures are read from the bench's own output in its folder,
# because signoff prints only their range.
proc records::read_samples {folder bench} {
    set samples [dict create]
    foreach sample_folder [glob -nocomplain -type d [file join $folder spec $bench *]] {
        if {[regexp {^(\w+)_sample_(\d+)$} [file tail $sample_folder] -> corner sample]} {
        } elseif {[regexp {^(\w+)$} [file tail $sample_folder] -> corner]} {
            set sample nominal
        } else {
            continue
        }
        set path [file join $sample_folder command.log]
        set figures [dict create]
        set failure ""
        if {![file exists $path]} {
            set failure "no command.log"
        } else {
            foreach line [split [string trim [read_file $path]] \n] {
                if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
                    dict set figures $name $value
                } else {
                    set failure [string trim $line]
                }
            }
        }
        if {$failure ne ""} {
            dict set samples $corner $sample [list failure $failure]
        } else {
            dict set samples $corner $sample [list figures $figures]
        }
    }
    return $samples
}

proc records::statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {set sum [expr {$sum + ($value - $mean) ** 2}]}
    set sigma [expr {$count > 1 ? sqrt($sum / ($count - 1)) : 0.0}]
    return [list $mean $sigma]
}

proc records::limit_row {name} {
    foreach row [rows] {
        if {[dict get $row name] eq $name && [dict get $row source] eq $::records::limits_file} {return $row}
    }
    error "no row $name in $::records::limits_file"
}

proc records::run_words {folder status} {
    lassign [commit_words [file dirname $folder]] provenance started
    set text "The run was `[dict get $status command]`, from $provenance ($started),\n"
    append text "and took [dict get $status seconds] s of wall time on [dict get $status cores] cores.\n"
    return $text
}

proc records::mismatch_section {folder} {
    set status [read_keys $folder.status]
    set values [read_values $folder]
    set samples [read_samples $folder mismatch]
    set cover_row [limit_row mismatch_cover]
    set problems {}
    set text "## Mismatch at codes 2 and 61\n\n"
    append text "Each sample runs the whole circuit with its own fixed seed, code 2 and then code 61 in one transient.\n"
    append text "Cover is the margin from 100 kHz to the nearer of the two frequencies. Every sample must hold\n"
    append text "[bound_words $cover_row], the bound of the [dict get $cover_row name] row, which record_cover applies at both corners.\n"
    append text [run_words $folder $status]
    append text "\n| Corner | Samples | Failed | Code 2 mean | Code 2 sigma/mean | Code 61 mean | Code 61 sigma/mean | Worst cover | Worst sample |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    set worst_lines {}
    foreach corner {ss_cold ff_hot} {
        if {![dict exists $samples $corner]} {
            lappend problems "mismatch at $corner: no sample ran"
            append text "| $corner | 0 | | | | | | | |\n"
            continue
        }
        set low {}
        set high {}
        set failed 0
        set worst ""
        foreach sample [lsort -integer [lsearch -all -inline -not [dict keys [dict get $samples $corner]] nominal]] {
            lassign [dict get $samples $corner $sample] kind content
            if {$kind eq "failure"} {
                incr failed
                lappend problems "mismatch at $corner, sample $sample failed: $content"
                continue
            }
            lappend low [dict get $content f_low_code_khz]
            lappend high [dict get $content f_high_code_khz]
            set cover [dict get $content cover_khz]
            if {$worst eq "" || $cover < [dict get $worst cover_khz]} {
                set worst [dict merge $content [dict create sample $sample]]
            }
            if {[misses $cover_row $cover]} {
                lappend problems "mismatch at $corner, sample $sample: cover_khz = $cover against [bound_words $cover_row]"
            }
        }
        set spreads {}
        foreach row {record_spread_code2 record_spread_code61} {
            set found ""
            foreach value $values {
                if {[dict get $value row] eq $row && [string match "$corner, sigma/mean*" [dict get $value where]]} {
                    set found "[format %.3f [expr {100.0 * [dict get $value value]}]] %"
                }
            }
            if {$found eq ""} {lappend problems "mismatch at $corner: values.csv holds no $row"}
            lappend spreads $found
        }
        # Where signoff gave no statistic, because a sample failed, the
        # spread of the samples that ran is computed here and marked.
        foreach index {0 1} list [list $low $high] {
            if {[lindex $spreads $index] eq "" && [llength $list] > 1} {
                lassign [statistics $list] mean sigma
                lset spreads $index "[format %.3f [expr {100.0 * $sigma / $mean}]] % (own, [llength $list] samples)"
            }
        }
        set count [llength [lsearch -all -not [dict keys [dict get $samples $corner]] nominal]]
        if {[llength $low] == 0} {
            append text "| $corner | $count | $failed | | [lindex $spreads 0] | | [lindex $spreads 1] | | |\n"
            continue
        }
        set low_mean [lindex [statistics $low] 0]
        set high_mean [lindex [statistics $high] 0]
        append text "| $corner | $count | $failed | [format %.2f $low_mean] kHz | [lindex $spreads 0] |"
        append text " [format %.2f $high_mean] kHz | [lindex $spreads 1] | [format %.2f [dict get $worst cover_khz]] kHz | [dict get $worst sample] |\n"
        lappend worst_lines "- $corner, sample [dict get $worst sample]: [format %.2f [dict get $worst f_low_code_khz]] kHz at code 2,\
            [format %.2f [dict get $worst f_high_code_khz]] kHz at code 61, cover [format %.2f [dict get $worst cover_khz]] kHz."
    }
    append text "\nThe sigma/mean columns are signoff's statistic (rows record_spread_code2 and record_spread_code61),\n"
    append text "or, marked own, the sample standard deviation over the samples that ran, computed by tools/records.tcl\n"
    append text "where a failed sample left signoff's statistic out. The sample with the least cover at each corner:\n\n"
    append text "[join $worst_lines \n]\n"
    return [list $text $problems [dict get $status samples]]
}

proc records::drift_section {folder} {
    set status [read_keys $folder.status]
    read_values $folder
    set samples [read_samples $folder drift]
    set drift_row [limit_row drift]
    set stretch_row [limit_row drift_stretch]
    set problems {}
    set stretch {}
    set text "## Drift with the code frozen\n\n"
    append text "Each sample finds its code nearest 100 kHz at 27 C and 1.8 V, freezes it, and steps the supply from 1.5 to 1.98 V at 0, 27 and 70 C.\n"
    append text "The drift row allows [bound_words $drift_row] and its stretch goal [bound_words $stretch_row].\n"
    append text [run_words $folder $status]
    append text "\n| Corner | Sample | Frozen code | Drift |\n|---|---|---|---|\n"
    set summary {}
    foreach corner {tt ss_cold} {
        if {![dict exists $samples $corner]} {
            lappend problems "drift at $corner: no sample ran"
            continue
        }
        set drifts {}
        set worst ""
        set keys [dict keys [dict get $samples $corner]]
        set numbered [lsort -integer [lsearch -all -inline -not $keys nominal]]
        foreach sample [concat [lsearch -all -inline $keys nominal] $numbered] {
            lassign [dict get $samples $corner $sample] kind content
            if {$kind eq "failure"} {
                lappend problems "drift at $corner, sample $sample failed: $content"
                append text "| $corner | $sample | failed | |\n"
                continue
            }
            set drift [dict get $content drift_pct]
            if {$sample ne "nominal"} {
                lappend drifts $drift
                if {$worst eq "" || $drift > [lindex $worst 1]} {set worst [list $sample $drift]}
            }
            if {[misses $drift_row $drift]} {
                lappend problems "drift at $corner, sample $sample: drift_pct = $drift against [bound_words $drift_row]"
            } elseif {[misses $stretch_row $drift]} {
                lappend stretch "$corner [expr {$sample eq "nominal" ? "nominal" : "sample $sample"}] ([format %.2f $drift] %)"
            }
            append text "| $corner | $sample | [dict get $content code_frozen] | [format %.2f $drift] % |\n"
        }
        if {[llength $drifts] > 0} {
            lassign [statistics $drifts] mean sigma
            lappend summary "- $corner, over the samples: mean [format %.2f $mean] %, sigma [format %.2f $sigma] %, worst [format %.2f [lindex $worst 1]] % (sample [lindex $worst 0])."
        }
    }
    append text "\n[join $summary \n]\n"
    if {[llength $stretch] > 0} {
        append text "\nThe stretch goal of the drift row is not met at [join $stretch {, }]. It gates nothing.\n"
    }
    return [list $text $problems [dict get $status samples]]
}

proc records::records {document folders} {
    lassign $folders mismatch drift
    set sections {}
    set problems {}
    set short {}
    set absent {}
    foreach folder [list $mismatch $drift] proc {mismatch_section drift_section} target {mismatch-record drift-record} full {40 4} {
        if {![file exists $folder.status]} {
            lappend absent "`make $target` has not run in this build, so its section is left out."
            continue
        }
        lassign [$proc $folder] section found samples
        lappend sections $section
        set code [dict get [read_keys $folder.status] exit]
        if {$code != 0} {lappend problems "`make $target`: signoff sim ended with exit $code, see $folder.log"}
        lappend problems {*}$found
        if {$samples ne "rows"} {lappend short "`make $target` ran $samples samples per corner against the rows' $full"}
    }
    if {[llength $sections] == 0} {error "neither record has run"}

    set text "# Mismatch and drift records\n\n"
    if {[llength $short] > 0} {
        append text "**This file holds a short test of the machinery, not a record:** [join $short {, and }].\n\n"
    }
    append text "These runs are kept out of CI. Each draws fixed seeds on the whole circuit at the corners that its rows in\n"
    append text "`records/runrc_records.toml` name. This file is generated by `tools/records.tcl` from `make mismatch-record`\n"
    append text "and `make drift-record`.\n"
    set drawn [lmap folder $folders {expr {[file isdirectory $folder] && [extracted $folder] ? $folder : [continue]}}]
    if {[llength $drawn] == [llength $folders]} {
        append text "Every run simulated the extracted runrc_core with the other blocks as schematics and the estimated\n"
        append text "wire loads of `cells/runrc_analog.spice` between them.\n\n"
    } else {
        append text "Runs in [join $drawn {, }] simulated the extracted runrc_core; the others are schematic simulation with\n"
        append text "the estimated wire loads of `cells/runrc_analog.spice`.\n\n"
    }
    append text "## Failures and misses\n\n"
    if {[llength $problems] == 0} {
        append text "Every sample ran and every figure meets its row.\n"
    } else {
        foreach line $problems {append text "- $line\n"}
    }
    foreach line $absent {append text "\n$line\n"}
    foreach section $sections {append text \n$section}
    write_file $document $text
    puts "wrote $document: [llength $problems] failures and misses"
}

# SCHEMATIC AGAINST DRAWN
# The model bench at code 32 on the schematic core and on the extracted one.
# Its block figures split the period T = C_eff dV (1/I_up + 1/I_dn) +
# 2 (t_hi + t_lo) into the ramp's part and the crossings' part, less what the
# jumps of vc at the turns save, so that the gap between the two views is laid
# on the wire on vc, the wire of the ramp's inner nodes and the wire inside
# the comparators.
proc records::wire {netlist} {
    set wire [dict create]
    set inside 0
    foreach line [split [read_file $netlist] \n] {
        if {[regexp -nocase {^\.subckt\s+runrc_core\M} $line]} {set inside 1}
        if {$inside && [regexp -nocase {^\.ends} $line]} break
        if {!$inside || ![regexp {^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} continue
        if {![string is double -strict $value]} {error "$netlist: unparsed capacitor '$line'"}
        foreach net [list $first $second] {
            if {![dict exists $wire $net]} {dict set wire $net 0.0}
            dict set wire $net [expr {[dict get $wire $net] + $value}]
        }
    }
    if {[dict size $wire] == 0} {error "$netlist holds no extracted wire in runrc_core"}
    return $wire
}

proc records::gap {document schematic extracted} {
    set corners {tt ss_cold ff_hot}
    set names {f_transistor_khz c_eff_pf i_up_na i_dn_na t_hi_us t_lo_us dv32_settled_v dv_kick_mv j_up_mv j_dn_mv}
    foreach view {schematic extracted} folder [list $schematic $extracted] {
        set status [read_keys $folder.status]
        if {[dict get $status exit] != 0} {error "signoff sim ended with exit [dict get $status exit] in $folder, see $folder.log"}
        set samples [read_samples $folder model]
        foreach corner $corners {
            if {![dict exists $samples $corner nominal]} {error "$folder holds no model run at $corner"}
            lassign [dict get $samples $corner nominal] kind figures
            if {$kind ne "figures"} {error "the model run at $corner in $folder failed: $figures"}
            foreach name $names {
                if {![dict exists $figures $name]} {error "the model run at $corner in $folder printed no $name"}
            }
            set ramp [expr {[dict get $figures c_eff_pf] * 1e-12 * ([dict get $figures dv32_settled_v] + [dict get $figures dv_kick_mv] * 1e-3) \
                * (1e9 / [dict get $figures i_up_na] + 1e9 / [dict get $figures i_dn_na]) * 1e6}]
            set turns [expr {-[dict get $figures c_eff_pf] * 1e-12 * 1e-3 * ([dict get $figures j_up_mv] * 1e9 / [dict get $figures i_up_na] \
                + [dict get $figures j_dn_mv] * 1e9 / [dict get $figures i_dn_na]) * 1e6}]
            set crossing [expr {2.0 * ([dict get $figures t_hi_us] + [dict get $figures t_lo_us])}]
            dict set result $corner $view [dict merge $figures [dict create ramp_us $ramp turns_us $turns crossing_us $crossing \
                period_us [expr {1e3 / [dict get $figures f_transistor_khz]}]]]
        }
        dict set stamps $view [lindex [commit_words [file dirname $folder]] 0]
    }
    set netlists [glob -nocomplain [file join $extracted spec model tt cells.spice]]
    if {[llength $netlists] != 1} {error "no netlist of the extracted run at tt in $extracted"}
    set wire [wire [lindex $netlists 0]]
    if {![dict exists $wire vc]} {error "the extracted netlist has no wire on vc"}
    foreach block {comp_hi comp_lo} {
        set sum 0.0
        dict for {net value} $wire {if {[string match x${block}_* $net]} {set sum [expr {$sum + $value}]}}
        dict set inner $block $sum
    }

    set text "# Schematic against drawn core\n\n"
    append text "We run the whole circuit at code 32 with the core as its schematic and as extracted from its layout, at the\n"
    append text "three corners, and split each period into the ramp's part, C_eff dV (1/I_up + 1/I_dn), and the crossings'\n"
    append text "part, 2 (t_hi + t_lo), from the block runs of the model bench at the same corner. The turns' part,\n"
    append text "-C_eff (j_up/I_up + j_dn/I_dn), is what the jumps of vc save where the ramp's inner nodes share their charge\n"
    append text "with vc at each turn. ptat, the followers and the latch are schematics in both views, with the estimated wire\n"
    append text "loads of `cells/runrc_analog.spice`.\n"
    append text "The runs are `make drawn-gap`, started from [dict get $stamps extracted]; each view is one\n"
    append text "`signoff sim signoff/runrc.toml model` run per corner (`--schematic` for the schematic).\n\n"
    append text "| Corner | Schematic kHz | Extracted kHz | Frequency, extracted against schematic | Period, extracted against schematic | From the ramp | From the turns | From the crossings | Rest |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set s [dict get $result $corner schematic]
        set e [dict get $result $corner extracted]
        set change [expr {([dict get $e f_transistor_khz] / [dict get $s f_transistor_khz] - 1.0) * 100}]
        set base [dict get $s period_us]
        set longer [expr {([dict get $e period_us] - $base) / $base * 100}]
        set from_ramp [expr {([dict get $e ramp_us] - [dict get $s ramp_us]) / $base * 100}]
        set from_turns [expr {([dict get $e turns_us] - [dict get $s turns_us]) / $base * 100}]
        set from_crossing [expr {([dict get $e crossing_us] - [dict get $s crossing_us]) / $base * 100}]
        set rest [expr {$longer - $from_ramp - $from_turns - $from_crossing}]
        append text [format "| %s | %.2f | %.2f | %+.2f %% | %+.2f %% | %+.2f %% | %+.2f %% | %+.2f %% | %+.2f %% |\n" $corner \
            [dict get $s f_transistor_khz] [dict get $e f_transistor_khz] $change $longer $from_ramp $from_turns $from_crossing $rest]
    }
    append text "\nThe period's change and its parts are shares of the schematic's period, positive where the drawn core's period\n"
    append text "is longer. The rest is what the sum of the three parts misses of the whole-circuit period: the model bench's\n"
    append text "own error at code 32 in both views, and the crossings counted as 2 (t_hi + t_lo) for unequal currents.\n\n"
    append text "| Corner | View | C_eff pF | I_up nA | I_dn nA | dV at code 32 mV | j_up mV | j_dn mV | t_hi us | t_lo us | Crossings' share of T |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        foreach view {schematic extracted} {
            set f [dict get $result $corner $view]
            append text [format "| %s | %s | %.3f | %.1f | %.1f | %.1f | %.2f | %.2f | %.3f | %.3f | %.1f %% |\n" $corner $view \
                [dict get $f c_eff_pf] [dict get $f i_up_na] [dict get $f i_dn_na] \
                [expr {([dict get $f dv32_settled_v] + [dict get $f dv_kick_mv] * 1e-3) * 1e3}] \
                [dict get $f j_up_mv] [dict get $f j_dn_mv] \
                [dict get $f t_hi_us] [dict get $f t_lo_us] [expr {[dict get $f crossing_us] / [dict get $f period_us] * 100}]]
        }
    }
    append text "\n## Wire in the extracted core\n\n"
    append text [format "Magic's extraction at tt gives vc %.1f fF of wire to every other net (the MIM's own top metal among it),\n" \
        [expr {[dict get $wire vc] * 1e15}]]
    append text [format "the inner nets of comp_hi %.1f fF in all and those of comp_lo %.1f fF. The largest of these and of the ramp's inner nets:\n\n" \
        [expr {[dict get $inner comp_hi] * 1e15}] [expr {[dict get $inner comp_lo] * 1e15}]]
    append text "| Net | fF |\n|---|---|\n"
    set listed {}
    dict for {net value} $wire {if {[string match xcomp_* $net] || [string match xramp_* $net] || $net in {vc vh vl set reset}} {lappend listed [list $net $value]}}
    foreach item [lrange [lsort -real -decreasing -index 1 $listed] 0 11] {
        append text [format "| %s | %.1f |\n" {*}[list [lindex $item 0] [expr {[lindex $item 1] * 1e15}]]]
    }
    write_file $document $text
    puts "wrote $document"
}

proc records::main {arguments} {
    variable root
    cd $root
    set arguments [lassign $arguments command]
    switch -- $command {
        run {
            if {[llength $arguments] != 6} {
                error "usage: records.tcl run FOLDER CONFIG BENCHES CORNERS CORES SAMPLES"
            }
            run {*}$arguments
        }
        stamp {stamp {*}$arguments}
        crossings {crossings [lindex $arguments 0] [lrange $arguments 1 end]}
        records {records [lindex $arguments 0] [lrange $arguments 1 end]}
        gap {
            if {[llength $arguments] != 3} {error "usage: records.tcl gap DOCUMENT SCHEMATIC_RUN EXTRACTED_RUN"}
            gap {*}$arguments
        }
        default {error "unknown command '$command'"}
    }
}

# tools/model_records.tcl sources this file for its readers, so main runs
# only when the file is the script itself.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {records::main $argv} message]} {
        puts stderr "records.tcl: $message"
        exit 1
    }
}
