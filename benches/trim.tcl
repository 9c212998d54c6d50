source [file join [file dirname [info script]] .. tools bench.tcl]

# Four periods a code: the one in which the code changes is dropped, one
# more lets the ladder settle, and the last two are averaged.
bench::main {
    set codes {}
    for {set code 0} {$code < 64} {incr code} {lappend codes $code}
    lassign [bench::schedule $codes 4.2 100e-6 bench::law] steps slots stop

    set deck "runrc trim sweep, code stepped every four periods\n"
    append deck [bench::header] \n
    append deck [bench::circuit $steps] \n
    append deck [bench::transient $stop trim]
    bench::run_deck trim $deck

    set slot_file [bench::write_slots trim_slots.txt $slots]
    set wave [file join [bench::setting SIGNOFF_DIR] trim.txt]
    set figures [bench::measure trim $wave --slots $slot_file --vdd [bench::setting SIGNOFF_VDD] --periods 2]
    dict for {name value} $figures {puts "$name = $value"}
}
