source [file join [file dirname [info script]] .. tools bench.tcl]

# Mismatch sample 18 at code 2, where a long step once flipped the latch at
# comp_lo's decision (doc/failures.md). The sample comes from the corner's own
# header, so the row picks its corner.
bench::main {
    set header [bench::sample [bench::header] 18]
    set after 30e-6
    set stop 80e-6
    set deck "runrc clean clock, mismatch sample 18 at code 2\n$header\n"
    append deck [bench::circuit {{0 2}}] \n
    append deck [bench::transient $stop clock]
    bench::run_deck clock $deck
    set figures [bench::measure runts [file join [bench::setting SIGNOFF_DIR] clock.txt] \
        --vdd [bench::setting SIGNOFF_VDD] --after $after --periods 6]
    dict for {name value} $figures {puts "$name = $value"}
}
