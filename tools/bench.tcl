namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# ENVIRONMENT
proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

proc bench::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc bench::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The corner's header, with temperature and supply taken out when a bench
# sets its own.
proc bench::header {{temp ""} {vdd ""}} {
    set lines {}
    foreach line [split [read_file [setting SIGNOFF_HEADER]] \n] {
        if {$temp ne "" && [regexp -nocase {^\s*\.temp\M} $line]} continue
        if {$vdd ne "" && [regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} continue
        lappend lines $line
    }
    if {$temp ne ""} {lappend lines ".temp $temp"}
    if {$vdd ne ""} {lappend lines ".param vdd=$vdd"}
    return [join $lines \n]
}

# The same header with the low resistor and capacitor sections of the kit in
# place of the corner's own.
proc bench::low_passives {header} {
    set count 0
    foreach {pattern replacement} {
        {parameters_res_(nom|high)\.spice} parameters_res_low.spice
        {parameters_cap_(nom|high)\.spice} parameters_cap_low.spice
        {res_(typical|high)__cap_(typical|high)} res_low__cap_low
    } {
        incr count [regsub -all $pattern $header $replacement header]
    }
    if {$count < 4} {
        error "the corner's header names $count passive sections where 4 were expected"
    }
    return $header
}

# The corner's header turned into one mismatch sample of the kit, for a bench
# that keeps a sample of its own. The kit's sections differ from their _mm
# twins only in MC_MM_SWITCH.
proc bench::sample {header seed} {
    set count [regsub -line {^\.param MC_MM_SWITCH=[01]$} $header {.param MC_MM_SWITCH=1} header]
    incr count [regsub -line {^\.option seed=\d+} $header ".option seed=$seed" header]
    if {$count != 2} {
        error "the corner's header has no single MC_MM_SWITCH and seed to set for sample $seed"
    }
    return $header
}

# CIRCUIT
# Oscillator with its trim driven from bench sources through the logic's
# output buffers. code_steps is a list of {time code} pairs.
proc bench::circuit {code_steps {supply "0 0 20u {vdd}"}} {
    variable root
    set text ".include [setting SIGNOFF_NETLIST]\n"
    append text ".include $root/cells/runrc_analog.spice\n\n"
    append text "Vsupply supply vss pwl($supply)\n"
    append text "Rsupply supply vdd 2\n"
    append text "Cdecouple vdd vss 20p\n"
    append text "Vss vss 0 0\n"
    append text "Xdut vdd vss trim0 trim1 trim2 trim3 trim4 trim5 clk_out runrc_analog\n"
    append text "Xosc_load clk_out vss vss vdd vdd osc_in sky130_fd_sc_hd__buf_1\n"
    append text [trim_inputs $code_steps]
    return $text
}

# The six trim inputs, each driven through one of the logic's output buffers.
# code_steps is a list of {time code} pairs, edge the rise and fall time.
proc bench::trim_inputs {code_steps {edge 5e-9}} {
    set text ""
    for {set bit 0} {$bit < 6} {incr bit} {
        if {[llength $code_steps] == 1} {
            # Fixed code: the buffer input is tied to a rail, so that it
            # follows a stepped supply.
            set rail [expr {([lindex $code_steps 0 1] >> $bit) & 1 ? "vdd" : "vss"}]
            append text "Rcode$bit $rail code${bit}_in 10k\n"
        } else {
            set points {}
            set level -1
            foreach step $code_steps {
                lassign $step time code
                set new [expr {($code >> $bit) & 1}]
                if {$level < 0} {
                    lappend points 0 "{$new*vdd}"
                } elseif {$new != $level} {
                    lappend points [format %.9e $time] "{$level*vdd}" [format %.9e [expr {$time + $edge}]] "{$new*vdd}"
                }
                set level $new
            }
            if {[llength $points] == 2} {lappend points 1 [lindex $points 1]}
            append text "Vcode$bit code$bit vss pwl([join $points { }])\n"
            append text "Rcode$bit code$bit code${bit}_in 1k\n"
        }
        append text "Ccode$bit code${bit}_in vss 5f\n"
        append text "Xbuf_trim$bit code${bit}_in vss vss vdd vdd trim$bit sky130_fd_sc_hd__buf_1\n"
    }
    return $text
}

# Slots of whole periods for a stepped run: code k lasts periods_per_code
# periods of the expected frequency, after a first settling time.
proc bench::schedule {codes periods_per_code settle expected} {
    set time $settle
    set steps [list [list 0 [lindex $codes 0]]]
    set slots {}
    foreach code $codes {
        set duration [expr {$periods_per_code / [{*}$expected $code]}]
        if {[llength $slots] > 0} {lappend steps [list $time $code]}
        set start [expr {[llength $slots] == 0 ? $settle * 0.5 : $time}]
        lappend slots [list $code $start [expr {$time + $duration}]]
        set time [expr {$time + $duration}]
    }
    return [list $steps $slots $time]
}

# Frequency law of the ladder at typical, in Hz, as tools/ladder_taps.tcl
# sets it.
proc bench::law {code} {
    variable root
    variable law
    if {![info exists law]} {
        set text [read_file [file join $root tools ladder_taps.tcl]]
        foreach name {f_top_hz f_step_hz} {
            if {![regexp -line "^set $name (\\S+)\$" $text -> value]} {
                error "tools/ladder_taps.tcl sets no $name"
            }
            dict set law $name $value
        }
    }
    return [expr {[dict get $law f_top_hz] - [dict get $law f_step_hz] * $code}]
}

# RUNNING
proc bench::run_deck {name text} {
    set folder [setting SIGNOFF_DIR]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    write_file $deck $text
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $deck (see $log): $message"
    }
    set output [read_file $log]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|timestep too small|simulation\(s\) aborted|no such vector} $line]} {
            error "ngspice reported '[string trim $line]' in $log"
        }
    }
    if {![regexp {No\. of Data Rows} $output]} {
        error "ngspice ran no analysis in $log"
    }
    return $log
}

proc bench::measure {args} {
    variable root
    if {[catch {exec python3 [file join $root tools freq.py] {*}$args} output]} {
        error "measurement failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unparsed line from freq.py: '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc bench::write_slots {name slots} {
    set path [file join [setting SIGNOFF_DIR] $name]
    set text ""
    foreach slot $slots {
        append text [format "%d %.9e %.9e\n" {*}$slot]
    }
    write_file $path $text
    return $path
}

# A maximum step of 10 ns reads the period 0.15 % short. At 20 ns the latch
# took a spurious flip in a single step now and then, a runt on clk_out.
proc bench::transient {stop {record osc} {step 10n}} {
    set path [file join [setting SIGNOFF_DIR] $record.txt]
    set text ".control\n"
    append text "save clk_out\n"
    append text "tran $step [format %.6e $stop] 0 $step\n"
    append text "let osc = v(clk_out)\n"
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "wrdata $path osc\n"
    append text ".endc\n.end\n"
    return $text
}

# One transient with the code stepped, measured slot by slot with the given
# freq.py command. Returns the figures.
proc bench::stepped {name title header steps slots stop command args} {
    set deck "$title\n$header\n"
    append deck [circuit $steps] \n
    append deck [transient $stop $name]
    run_deck $name $deck
    set slot_file [write_slots ${name}_slots.txt $slots]
    return [measure $command [file join [setting SIGNOFF_DIR] $name.txt] --slots $slot_file {*}$args]
}

proc bench::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
}
