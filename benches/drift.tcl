source [file join [file dirname [info script]] .. tools bench.tcl]

# The code nearest 100 kHz is found at 27 C and 1.8 V on the corner's process
# and frozen. Each temperature then gets one run with the supply stepped
# from 1.5 to 1.8 to 1.98 V, three periods measured at each level.
bench::main {
    set folder [bench::setting SIGNOFF_DIR]

    # CODE SEARCH AT 27 C AND 1.8 V
    # Frequency falls almost linearly with the code, so a coarse run gives the
    # neighbourhood and a fine run the nearest code. Slots are long enough for
    # the slow process, which runs about 20 % below the typical law.
    set coarse {0 16 32 48 63}
    lassign [bench::schedule $coarse 4.2 70e-6 bench::law] steps slots stop
    set found [bench::stepped coarse "runrc drift, coarse code sweep at 27 C and 1.8 V" [bench::header 27 1.8] \
        $steps $slots $stop trim --vdd 1.8]
    set estimate 63
    for {set index 0} {$index < [llength $coarse] - 1} {incr index} {
        set low [lindex $coarse $index]
        set high [lindex $coarse $index+1]
        set f_low [dict get $found f_code${low}_khz]
        set f_high [dict get $found f_code${high}_khz]
        if {$f_low >= 100.0 && $f_high < 100.0} {
            set estimate [expr {round($low + ($f_low - 100.0) / ($f_low - $f_high) * ($high - $low))}]
            break
        }
        if {$index == 0 && $f_low < 100.0} {
            set estimate 0
            break
        }
    }
    set fine {}
    for {set code [expr {$estimate - 1}]} {$code <= $estimate + 1} {incr code} {
        if {$code >= 0 && $code <= 63} {lappend fine $code}
    }
    lassign [bench::schedule $fine 5.5 70e-6 bench::law] steps slots stop
    set found [bench::stepped fine "runrc drift, fine code sweep at 27 C and 1.8 V" [bench::header 27 1.8] \
        $steps $slots $stop trim --vdd 1.8 --periods 2]
    set code [dict get $found code_nearest]
    # At an edge of the fine sweep, 100 kHz must lie between that code and
    # its inner neighbour, or a nearer code may lie outside the sweep.
    foreach {edge inner} [list [lindex $fine 0] [lindex $fine 1] [lindex $fine end] [lindex $fine end-1]] {
        if {$code == $edge && $edge != 0 && $edge != 63} {
            set outer_side [expr {[dict get $found f_code${edge}_khz] > 100.0}]
            set inner_side [expr {[dict get $found f_code${inner}_khz] > 100.0}]
            if {$outer_side == $inner_side} {
                error "100 kHz lies beyond code $edge, outside the fine sweep [join $fine ,]"
            }
        }
    }
    puts "code_frozen = $code"

    # FROZEN CODE OVER TEMPERATURE AND SUPPLY
    set levels {1.5 1.8 1.98}
    # A level holds 30 us of settling after its step and three periods near
    # 100 kHz with the wait for their first rise. Three periods from 30 us
    # on read within 0.05 % of four from 40 us on at tt and ff_hot.
    set settle 70e-6
    set segment 75e-6
    set profile "0 0 20u 1.5"
    set starts [list $settle]
    set ends [list [expr {$settle + $segment}]]
    set time [expr {$settle + $segment}]
    foreach vdd [lrange $levels 1 end] {
        append profile " [format %.6e $time] [lindex $profile end] [format %.6e [expr {$time + 5e-6}]] $vdd"
        lappend starts [expr {$time + 30e-6}]
        set time [expr {$time + $segment}]
        lappend ends $time
    }
    set frequencies {}
    foreach temp {0 27 70} {
        set name drift_${temp}c
        set deck "runrc drift, code $code at $temp C, supply stepped\n"
        append deck [bench::header $temp 1.98] \n
        append deck [bench::circuit [list [list 0 $code]] $profile] \n
        append deck [bench::transient $time $name]
        bench::run_deck $name $deck
        foreach vdd $levels start $starts end $ends {
            set f [dict get [bench::measure frequency [file join $folder $name.txt] \
                --vdd $vdd --after $start --before $end --periods 3] f_khz]
            puts "f_${temp}c_[string map {. p} $vdd]v_khz = $f"
            lappend frequencies $f
            if {$temp == 27 && $vdd == 1.8} {set reference $f}
        }
    }
    puts "drift_pct = [dict get [bench::measure drift --reference $reference {*}$frequencies] drift_pct]"
}
