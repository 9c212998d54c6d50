source [file join [file dirname [info script]] .. tools bench.tcl]

namespace eval model {
    variable margin 0.1                ;# V, bench turn-round beyond each threshold
    variable delta_c 0.5e-12           ;# F, added to vc for C_eff
    variable settle 60e-6
}

# OPEN-LOOP BLOCKS
# The blocks of runrc_analog with the loop cut at the latch. The measured
# latch takes set and reset from the comparators and drives a copy of the
# ramp's switch gates and wiring, while a second latch drives the core. In
# the ramp run that second latch turns vc round margin volts beyond each
# threshold, so both comparators see the ramp at its own slope and have
# fired before it turns. In the swing run it holds the core discharging.
proc model::blocks {trim_text drive} {
    variable margin
    set netlist [bench::setting SIGNOFF_NETLIST]
    set text ".include $netlist\n\n"
    if {$drive eq "hold"} {
        append text "Vsupply supply vss {vdd}\n"
    } else {
        append text "Vsupply supply vss pwl(0 0 20u {vdd})\n"
    }
    append text "Rsupply supply vdd 2\n"
    append text "Cdecouple vdd vss 20p\n"
    append text "Vss vss 0 0\n\n"
    append text "Xptat vdd vss vbp vbn ptat\n"
    append text "Xcore vdd vss vbp vbn trim0 trim1 trim2 trim3 trim4 trim5 vh_tap vl_tap vh vl chg chg_b set reset runrc_core\n"
    append text "Xfollower_hi vdd vss vbn vh_tap vh follower_hi\n"
    append text "Xfollower_lo vdd vss vbp vl_tap vl follower_lo\n"
    append text [wire_loads] \n
    append text $trim_text \n

    # MEASURED LATCH
    set wire [net_capacitance $netlist {chg chg_b}]
    append text "Xlatch vdd vss set reset mchg mchg_b mclk latch\n"
    foreach net {mchg mchg_b} {
        append text "Cload_$net $net vss [format %.4e $wire]\n"
        append text "XMload_p_$net vdd $net vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42\n"
        append text "XMload_n_$net vss $net vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42\n"
    }
    append text "Cload_mclk mclk vss 10f\n"
    append text "Xmclk_load mclk vss vss vdd vdd mclk_in sky130_fd_sc_hd__buf_1\n\n"

    # DRIVE LATCH
    append text "Xdrive vdd vss dset dreset chg chg_b dclk latch\n"
    append text "Cdclk dclk vss 10f\n"
    if {$drive eq "hold"} {
        append text "Vdset dset_source vss 0\n"
        append text "Bdreset dreset_source vss V = v(vdd)\n"
    } else {
        append text "Bdset dset_source vss V = v(vdd) * 0.5 * (1 + tanh((v(vl) - $margin - v(xcore.vc)) / 5m))\n"
        append text "Bdreset dreset_source vss V = v(vdd) * 0.5 * (1 + tanh((v(xcore.vc) - v(vh) - $margin) / 5m))\n"
    }
    append text "Rdset dset_source dset 10k\nCdset dset vss 5f\n"
    append text "Rdreset dreset_source dreset 10k\nCdreset dreset vss 5f\n"
    return $text
}

# The wire estimates of runrc_analog on the nets between the blocks, with the
# latch output on the measured latch.
proc model::wire_loads {} {
    set text ""
    set found 0
    foreach line [split [bench::read_file [file join $bench::root cells runrc_analog.spice]] \n] {
        if {[regexp {^(Cw_\w+)\s+(\w+)\s+vss\s+(\S+)$} $line -> name net value]} {
            if {$net eq "clk_out"} {set net mclk}
            append text "$name $net vss $value\n"
            incr found
        }
    }
    if {$found < 10} {error "cells/runrc_analog.spice holds $found wire loads, too few to be read right"}
    return $text
}

# Summed capacitance of the extracted core's wiring on each of the nets, the
# largest of them.
proc model::net_capacitance {netlist nets} {
    set inside 0
    set largest 0.0
    set totals [dict create]
    foreach net $nets {dict set totals $net 0.0}
    foreach line [split [bench::read_file $netlist] \n] {
        if {[regexp -nocase {^\.subckt\s+runrc_core\M} $line]} {set inside 1; continue}
        if {$inside && [regexp -nocase {^\.ends} $line]} break
        if {$inside && [regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            foreach net $nets {
                if {$first eq $net || $second eq $net} {dict set totals $net [expr {[dict get $totals $net] + $value}]}
            }
        }
    }
    dict for {net total} $totals {
        if {$total > $largest} {set largest $total}
    }
    # The schematic core carries no wiring, so an estimate stands in.
    if {$largest == 0.0} {set largest 5e-15}
    return $largest
}

proc model::figures {log names} {
    set figures [dict create]
    foreach line [split [bench::read_file $log] \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {error "$name was not printed in $log"}
        set value [dict get $figures $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "$name = $value in $log: not measured"
        }
    }
    return $figures
}

# SWING PER CODE
# A DC sweep of the code with the core held discharging, so that each code
# starts from the last one's operating point. In a transient with the code
# stepped, the quiet circuit stopped on a timestep too small at a trim edge.
# Each bit is decoded from the sweep voltage by the bench and reaches the
# core through one of the logic's output buffers.
proc model::swings {header} {
    set trims ""
    for {set bit 0} {$bit < 6} {incr bit} {
        set low [expr {1 << $bit}]
        set high [expr {2 << $bit}]
        append trims "Bcode$bit code$bit vss V = v(vdd) * (floor((v(sweep) + 0.5) / $low) - 2 * floor((v(sweep) + 0.5) / $high))\n"
        append trims "Rcode$bit code$bit code${bit}_in 1k\n"
        append trims "Ccode$bit code${bit}_in vss 5f\n"
        append trims "Xbuf_trim$bit code${bit}_in vss vss vdd vdd trim$bit sky130_fd_sc_hd__buf_1\n"
    }
    append trims "Vsweep sweep vss 0\n"
    set deck "runrc model, swing vh - vl for every code, ramp held\n$header\n"
    append deck [blocks $trims hold] \n
    append deck ".control\nsave v(vh) v(vl)\n"
    append deck "dc Vsweep 0 63 1\n"
    append deck "let swing = v(vh) - v(vl)\n"
    append deck "let code = 0\n"
    append deck "while code < 64\n"
    append deck "  let value = swing\[code\]\n"
    append deck "  echo \"dv\$&code = \$&value\"\n"
    append deck "  let code = code + 1\n"
    append deck "end\n.endc\n.end\n"
    set log [bench::run_deck swing $deck]
    set names {}
    for {set code 0} {$code < 64} {incr code} {lappend names dv$code}
    set figures [figures $log $names]
    set swings {}
    foreach name $names {lappend swings [dict get $figures $name]}
    return $swings
}

# RAMP AND CROSSINGS
# Slopes between the crossings of vl and vh, and the delay from each
# crossing to the measured latch's chg, over the first whole cycle after
# settling at code 32.
proc model::ramp {name header {extra ""}} {
    variable settle
    set events {up_low up_high chg_fall down_high down_low chg_rise vl_up vh_up vh_down vl_down
        turn_down turn_up up_low_next vc_turn_down vc_turn_up vl_up_next}
    set kicks {}
    foreach decision {hi lo} {
        foreach net {vh vl vbn} {lappend kicks ${net}_mid_$decision ${net}_max_$decision ${net}_min_$decision}
    }
    set deck "runrc model, ramp slopes and crossing delays at code 32\n$header\n"
    append deck [blocks [bench::trim_inputs {{0 32}}] ramp]
    if {$extra ne ""} {append deck "Cextra xcore.vc vss $extra\n"}
    # Two cycles of the widened swing, about 17 us each at ss_cold, fit.
    set stop [expr {$settle + 45e-6}]
    append deck "\n.control\nsave v(xcore.vc) v(vh) v(vl) v(vbn) v(mchg) v(chg) v(vdd)\n"
    append deck "tran 10n [format %.6e $stop] 0 10n\n"
    append deck "let half = v(vdd)\[length(v(vdd)) - 1\] / 2\n"
    foreach event $events {append deck "let $event = -1\n"}
    append deck "meas tran up_low when v(xcore.vc)=v(vl) rise=1 td=[format %.6e $settle]\n"
    append deck "meas tran up_high when v(xcore.vc)=v(vh) rise=1 td=\$&up_low\n"
    append deck "meas tran chg_fall when v(mchg)=\$&half fall=1 td=\$&up_high\n"
    append deck "meas tran down_high when v(xcore.vc)=v(vh) fall=1 td=\$&up_high\n"
    append deck "meas tran down_low when v(xcore.vc)=v(vl) fall=1 td=\$&down_high\n"
    append deck "meas tran chg_rise when v(mchg)=\$&half rise=1 td=\$&down_low\n"
    append deck "meas tran vl_up find v(vl) at=\$&up_low\n"
    append deck "meas tran vh_up find v(vh) at=\$&up_high\n"
    append deck "meas tran vh_down find v(vh) at=\$&down_high\n"
    append deck "meas tran vl_down find v(vl) at=\$&down_low\n"

    # TURNS
    # Where the driven core's chg crosses mid-supply, the switches hand vc
    # from one source to the other and charge on the ramp's inner nodes is
    # shared with vc. The distance from the turn to the next crossing, less
    # what the new slope covers in that time, is the jump that the turn gives.
    append deck "meas tran turn_down when v(chg)=\$&half fall=1 td=\$&up_high\n"
    append deck "meas tran vc_turn_down find v(xcore.vc) at=\$&turn_down\n"
    append deck "meas tran turn_up when v(chg)=\$&half rise=1 td=\$&down_low\n"
    append deck "meas tran vc_turn_up find v(xcore.vc) at=\$&turn_up\n"
    append deck "meas tran up_low_next when v(xcore.vc)=v(vl) rise=1 td=\$&turn_up\n"
    append deck "meas tran vl_up_next find v(vl) at=\$&up_low_next\n"

    # KICK-BACK
    # Each line's excursion from its value at mid-ramp until 1 us after the
    # latch has turned, around comp_hi's decision and around comp_lo's.
    foreach event $kicks {append deck "let $event = -1\n"}
    append deck "let mid_hi = (up_low + up_high) / 2\nlet end_hi = chg_fall + 1u\n"
    append deck "let mid_lo = (down_high + down_low) / 2\nlet end_lo = chg_rise + 1u\n"
    foreach decision {hi lo} {
        foreach net {vh vl vbn} {
            append deck "meas tran ${net}_mid_$decision find v($net) at=\$&mid_$decision\n"
            append deck "meas tran ${net}_max_$decision max v($net) from=\$&mid_$decision to=\$&end_$decision\n"
            append deck "meas tran ${net}_min_$decision min v($net) from=\$&mid_$decision to=\$&end_$decision\n"
        }
    }
    foreach event [concat $events $kicks] {append deck "echo \"$event = \$&$event\"\n"}
    append deck ".endc\n.end\n"
    set log [bench::run_deck $name $deck]

    set values [figures $log [concat $events $kicks]]
    dict with values {}
    if {!($up_low < $up_high && $up_high < $chg_fall && $up_high < $down_high && $down_high < $down_low && $down_low < $chg_rise)
          || !($up_high < $turn_down && $turn_down < $down_high && $down_low < $turn_up && $turn_up < $up_low_next)} {
        error "the crossings in $log are out of order"
    }
    set slope_up [expr {($vh_up - $vl_up) / ($up_high - $up_low)}]
    set slope_down [expr {($vh_down - $vl_down) / ($down_low - $down_high)}]
    return [dict create \
        slope_up $slope_up \
        slope_down $slope_down \
        j_up [expr {($vl_up_next - $vc_turn_up) - $slope_up * ($up_low_next - $turn_up)}] \
        j_dn [expr {($vc_turn_down - $vh_down) - $slope_down * ($down_high - $turn_down)}] \
        t_hi [expr {$chg_fall - $up_high}] \
        t_lo [expr {$chg_rise - $down_low}] \
        swing [expr {0.5 * ($vh_up - $vl_up + $vh_down - $vl_down)}] \
        kick_vh_hi [expr {max($vh_max_hi - $vh_mid_hi, $vh_mid_hi - $vh_min_hi)}] \
        kick_vl_hi [expr {max($vl_max_hi - $vl_mid_hi, $vl_mid_hi - $vl_min_hi)}] \
        kick_vh_lo [expr {max($vh_max_lo - $vh_mid_lo, $vh_mid_lo - $vh_min_lo)}] \
        kick_vl_lo [expr {max($vl_max_lo - $vl_mid_lo, $vl_mid_lo - $vl_min_lo)}] \
        kick_vbn_hi [expr {$vbn_max_hi - $vbn_min_hi}] \
        kick_vbn_lo [expr {$vbn_max_lo - $vbn_min_lo}]]
}

# PARAMETERS
# C_eff comes from the slopes with and without a known capacitance added to
# vc, and each current from C_eff and its slope. While the ramp runs, the
# comparator inputs kick both follower outputs, so the swing that the
# comparators see differs from the settled one by a few mV. That kick is
# taken at code 32 and added to the settled swing of every code.
proc model::parameters {header} {
    variable delta_c
    set settled [swings $header]
    set plain [ramp ramp $header]
    set loaded [ramp ramp_loaded $header $delta_c]
    set c_up [expr {$delta_c * [dict get $loaded slope_up] / ([dict get $plain slope_up] - [dict get $loaded slope_up])}]
    set c_down [expr {$delta_c * [dict get $loaded slope_down] / ([dict get $plain slope_down] - [dict get $loaded slope_down])}]
    if {$c_up <= 0 || $c_down <= 0} {error "the added capacitance did not slow the ramp"}
    set c_eff [expr {0.5 * ($c_up + $c_down)}]
    set kick [expr {[dict get $plain swing] - [lindex $settled 32]}]
    set swings [lmap swing $settled {expr {$swing + $kick}}]
    return [dict create swings $swings settled $settled kick $kick ramp $plain c_eff $c_eff c_up $c_up c_down $c_down \
        i_up [expr {$c_eff * [dict get $plain slope_up]}] \
        i_dn [expr {$c_eff * [dict get $plain slope_down]}] \
        t_hi [dict get $plain t_hi] t_lo [dict get $plain t_lo] \
        j_up [dict get $plain j_up] j_dn [dict get $plain j_dn]]
}

# Relative coefficients per K and per V from two temperatures and two
# supplies, each a ramp run at code 32, about the values at the corner. C_eff
# is held, so the currents take the slopes' coefficients, and the swing of
# every code takes that of code 32. A point that is the corner itself reuses
# the corner's ramp run.
proc model::coefficients {temp vdd reference} {
    set points [dict create]
    foreach {key run_temp run_vdd} [list cold 0 $vdd hot 70 $vdd low $temp 1.5 high $temp 1.98] {
        if {$run_temp == $temp && $run_vdd == $vdd} {
            dict set points $key $reference
        } else {
            dict set points $key [ramp ramp_$key [bench::header $run_temp $run_vdd]]
        }
    }
    set result [dict create]
    foreach {name key} {dv swing i_up slope_up i_dn slope_down t_hi t_hi t_lo t_lo} {
        set value [dict get $reference $key]
        dict set result ${name}_tc [expr {([dict get $points hot $key] - [dict get $points cold $key]) / 70.0 / $value}]
        dict set result ${name}_vc [expr {([dict get $points high $key] - [dict get $points low $key]) / 0.48 / $value}]
    }
    return $result
}

proc model::write_parameters {path corner temp vdd parameters coefficients} {
    set text "# runrc model parameters at corner $corner, generated by benches/model.tcl from its block runs (make model-params keeps them in model/params).\n"
    append text "# Each dv is the settled swing of its code plus the kick taken at code 32.\n"
    append text "corner $corner\n"
    append text "ref_temp_c $temp\nref_vdd_v $vdd\n"
    append text "# j_up and j_dn, the jumps of vc at the turns, are held at every temperature and supply.\n"
    foreach name {c_eff i_up i_dn t_hi t_lo j_up j_dn} {
        append text [format "%s %.6e\n" $name [dict get $parameters $name]]
    }
    foreach name {dv i_up i_dn t_hi t_lo} {
        foreach kind {tc vc} {
            set value 0.0
            if {[dict exists $coefficients ${name}_$kind]} {set value [dict get $coefficients ${name}_$kind]}
            append text [format "%s_%s %.6e\n" $name $kind $value]
        }
    }
    set code 0
    foreach swing [dict get $parameters swings] {
        append text [format "dv %d %.6f\n" $code $swing]
        incr code
    }
    bench::write_file $path $text
}

# MAIN
# With --ramp only the ramp run is made, for the balance of the two sources.
# With --coefficients the parameter file also gets the temperature and
# supply coefficients (make model-params). At a signoff corner the model
# runs with none, at the corner's own temperature and supply.
bench::main {
    set folder [bench::setting SIGNOFF_DIR]
    if {"--ramp" in $argv} {
        set ramp [model::ramp ramp [bench::header]]
        dict with ramp {}
        puts [format "slope_up_v_per_us = %.5f" [expr {$slope_up * 1e-6}]]
        puts [format "slope_down_v_per_us = %.5f" [expr {$slope_down * 1e-6}]]
        puts [format "t_hi_us = %.4f" [expr {$t_hi * 1e6}]]
        puts [format "t_lo_us = %.4f" [expr {$t_lo * 1e6}]]
        puts [format "swing_v = %.5f" $swing]
        puts [format "j_up_mv = %.3f" [expr {$j_up * 1e3}]]
        puts [format "j_dn_mv = %.3f" [expr {$j_dn * 1e3}]]
        puts [format "balance_pct = %.3f" [expr {abs($slope_up / $slope_down - 1.0) * 100}]]
        foreach name {kick_vh_hi kick_vl_hi kick_vh_lo kick_vl_lo kick_vbn_hi kick_vbn_lo} {
            puts [format "%s_mv = %.3f" $name [expr {[set $name] * 1e3}]]
        }
        exit 0
    }
    set coefficients_wanted [expr {"--coefficients" in $argv}]
    set copy_to ""
    if {[set index [lsearch $argv --write]] >= 0} {set copy_to [lindex $argv $index+1]}
    set corner [bench::setting SIGNOFF_CORNER]
    set temp [bench::setting SIGNOFF_TEMP]
    set vdd [bench::setting SIGNOFF_VDD]
    set runner [file join $bench::root build model runrc_osc_run.vvp]
    if {![file exists $runner]} {error "$runner is missing: run make first"}

    set parameters [model::parameters [bench::header]]
    set coefficients {}
    if {$coefficients_wanted} {set coefficients [model::coefficients $temp $vdd [dict get $parameters ramp]]}
    set params [file join $folder params_$corner.txt]
    model::write_parameters $params $corner $temp $vdd $parameters $coefficients
    if {$copy_to ne ""} {file copy -force $params [file join $copy_to $corner.txt]}

    # MODEL AT CODE 32
    if {[catch {exec vvp -n $runner +params=$params +code=32 +temp=$temp +vdd=$vdd} output]} {
        error "the model run failed: $output"
    }
    if {![regexp -line {^f_model_khz = (\S+)$} $output -> f_model]} {error "the model run printed no frequency: $output"}

    # TRANSISTORS AT CODE 32
    # Nine periods after 55 us at 75 % of the typical law.
    set stop [expr {55e-6 + 9.0 / (0.75 * [bench::law 32])}]
    set deck "runrc model, whole circuit at code 32\n[bench::header]\n"
    append deck [bench::circuit {{0 32}}] \n
    append deck [bench::transient $stop transistors]
    bench::run_deck transistors $deck
    set f_transistors [dict get [bench::measure frequency [file join $folder transistors.txt] \
        --vdd $vdd --after 55e-6] f_khz]

    puts [format "c_eff_pf = %.4f" [expr {[dict get $parameters c_eff] * 1e12}]]
    puts [format "c_eff_spread_pct = %.3f" [expr {abs([dict get $parameters c_up] - [dict get $parameters c_down]) / [dict get $parameters c_eff] * 100}]]
    puts [format "i_up_na = %.3f" [expr {[dict get $parameters i_up] * 1e9}]]
    puts [format "i_dn_na = %.3f" [expr {[dict get $parameters i_dn] * 1e9}]]
    puts [format "t_hi_us = %.4f" [expr {[dict get $parameters t_hi] * 1e6}]]
    puts [format "t_lo_us = %.4f" [expr {[dict get $parameters t_lo] * 1e6}]]
    puts [format "dv32_settled_v = %.5f" [lindex [dict get $parameters settled] 32]]
    puts [format "dv_kick_mv = %.3f" [expr {[dict get $parameters kick] * 1e3}]]
    puts [format "j_up_mv = %.3f" [expr {[dict get $parameters j_up] * 1e3}]]
    puts [format "j_dn_mv = %.3f" [expr {[dict get $parameters j_dn] * 1e3}]]
    puts "f_model_khz = $f_model"
    puts "f_transistor_khz = $f_transistors"
    puts [format "err_pct = %.4f" [expr {abs($f_model - $f_transistors) / $f_transistors * 100}]]
}
