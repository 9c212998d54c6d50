source [file join [file dirname [info script]] .. tools bench.tcl]

# Codes 2 and 61 in one run: two codes spare at each end of the trim range.
# With --passives low the corner's resistor and capacitor sections are
# swapped for the low ones, which at ss_cold gives the crossing of slow
# transistors with low passives at 0 C and 1.5 V.
bench::main {
    set header [bench::header]
    if {$argv eq "--passives low"} {
        set header [bench::low_passives $header]
    } elseif {$argv ne ""} {
        error "unknown arguments '$argv': the only option is --passives low"
    }
    # Four law periods a code, 1.4 times over at code 2 and 1.2 times at
    # code 61 for the slow corner, hold at least three rises at code 61 down
    # to 47 kHz. The last two periods of each slot are measured, 30 us or more
    # after the code change. Code 2's slot ends 50 us plus its periods after
    # the supply ramp starts; a 60 us start moved the 20 covers at ss_cold by
    # -0.22 to +0.14 kHz, and 1.4 times at code 61 moved its frequencies by
    # 0.1 % or less.
    set settle 50e-6
    set low_end [expr {$settle + 4.0 / [bench::law 2] * 1.4}]
    set stop [expr {$low_end + 4.0 / [bench::law 61] * 1.2}]
    set steps [list {0 2} [list $low_end 61]]
    set slots [list [list 2 [expr {$settle * 0.5}] $low_end] [list 61 $low_end $stop]]
    set figures [bench::stepped ends "runrc mismatch sample, codes 2 and 61" $header \
        $steps $slots $stop cover --vdd [bench::setting SIGNOFF_VDD] --periods 2]
    dict for {name value} $figures {puts "$name = $value"}
}
