source [file join [file dirname [info script]] .. tools bench.tcl]

# Codes 2 and 61 in one run: two codes spare at each end of the trim range.
bench::main {
    set settle 150e-6
    set low_end [expr {$settle + 5.0 / [bench::law 2] * 1.4}]
    set stop [expr {$low_end + 5.0 / [bench::law 61] * 1.4}]
    set steps [list {0 2} [list $low_end 61]]
    set slots [list [list 2 [expr {$settle * 0.5}] $low_end] [list 61 $low_end $stop]]
    set figures [bench::stepped ends "runrc mismatch sample, codes 2 and 61" [bench::header] \
        $steps $slots $stop cover --vdd [bench::setting SIGNOFF_VDD] --periods 2]
    dict for {name value} $figures {puts "$name = $value"}
}
