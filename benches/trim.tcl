source [file join [file dirname [info script]] .. tools bench.tcl]

# Three periods a code: the one in which the code changes is dropped, one
# more lets the ladder settle, and the last one is measured.
bench::main {
    set codes {}
    for {set code 0} {$code < 64} {incr code} {lappend codes $code}
    lassign [bench::schedule $codes 3.6 90e-6 bench::law] steps slots stop
    set figures [bench::stepped trim "runrc trim sweep, code stepped every three periods" [bench::header] \
        $steps $slots $stop trim --vdd [bench::setting SIGNOFF_VDD] --periods 1]
    dict for {name value} $figures {puts "$name = $value"}
}
