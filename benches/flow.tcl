# Timing, routing and size of the routed runrc_cal, read by OpenROAD from the
# final database of the flow (make flow). Each corner's Liberty is loaded in
# a session of its own, with flow/runrc_cal.sdc, its 5 % derate, and the
# parasitics that OpenRCX extracted from the final routing (6_final.spef).
source [file join [file dirname [info script]] .. tools bench.tcl]

set results [file join $bench::root build flow results sky130hd runrc_cal base]
set reports [file join $bench::root build flow reports sky130hd runrc_cal base]
set config [file join $bench::root flow config.mk]
set sdc [file join $bench::root flow runrc_cal.sdc]

# The corners' Liberty, as flow/config.mk names them.
proc corner_libs {config} {
    set values [dict create PDK_ROOT [bench::setting PDK_ROOT]]
    foreach line [split [bench::read_file $config] \n] {
        if {[regexp {^(?:export\s+)?(\w+)\s*:?=\s*(.*?)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    set libs [dict create]
    foreach corner {slow fast} {
        set name [string toupper $corner]_LIB_FILES
        if {![dict exists $values $name]} {error "$config sets no $name"}
        set value [dict get $values $name]
        while {[regexp {\$\((\w+)\)} $value -> inner]} {
            if {![dict exists $values $inner]} {error "$config: $name uses \$($inner), which it does not set"}
            set value [string map [list "\$($inner)" [dict get $values $inner]] $value]
        }
        if {[llength $value] != 1 || ![file exists $value]} {error "$config: $name is not one Liberty file: '$value'"}
        dict set libs $corner $value
    }
    return $libs
}

# The OpenROAD script of one corner. Figures of its own are printed as
# 'runrc NAME = VALUE'; slacks come from report_worst_slack.
proc corner_script {lib odb spef sdc count} {
    set text [string map [list @LIB@ $lib @ODB@ $odb @SPEF@ $spef @SDC@ $sdc @COUNT@ $count] {
        read_liberty {@LIB@}
        read_db {@ODB@}
        set ::clock_tree_built 1
        read_sdc {@SDC@}
        read_spef {@SPEF@}

        # A driver left out of the SPEF is allowed only where it drives
        # nothing, such as an unused half-adder sum or a tree's dummy load.
        sta::with_output_to_variable annotation {report_parasitic_annotation -report_unannotated}
        set loaded 0
        foreach line [split $annotation \n] {
            if {![regexp {^ (\S+)$} $line -> name]} continue
            set net [get_nets -quiet -of_objects [get_pins $name]]
            if {$net ne "NULL" && $net ne "" && ([llength [get_pins -of_objects $net]] > 1 || [llength [get_ports -quiet -of_objects $net]] > 0)} {
                puts "runrc unannotated: $name"
                incr loaded
            }
        }
        puts "runrc unannotated_loaded = $loaded"

        report_worst_slack -max -digits 4
        report_worst_slack -min -digits 4
        report_checks -path_delay max -digits 4
        report_checks -path_delay min -digits 4

        if {@COUNT@} {
            set block [ord::get_db_block]
            set um2 [expr {double([$block getDbUnitsPerMicron]) ** 2}]
            puts "runrc die_area_um2 = [format %.2f [expr {[[$block getDieArea] area] / $um2}]]"
            puts "runrc core_area_um2 = [format %.2f [expr {[[$block getCoreArea] area] / $um2}]]"
            set counts [dict create cell 0 fill 0 tap 0 decap 0]
            set cell_area 0
            foreach inst [$block getInsts] {
                set master [$inst getMaster]
                if {[$master getType] eq "CORE_WELLTAP"} {
                    dict incr counts tap
                } elseif {[string match *decap* [$master getName]]} {
                    dict incr counts decap
                } elseif {[$master getType] eq "CORE_SPACER"} {
                    dict incr counts fill
                } else {
                    dict incr counts cell
                    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / $um2}]
                }
            }
            puts "runrc cell_area_um2 = [format %.2f $cell_area]"
            dict for {kind count} $counts {puts "runrc ${kind}_count = $count"}
            puts "runrc cell_count_total = [llength [$block getInsts]]"
        }
        puts "runrc done"
    }]
    return "if {\[catch {$text} message\]} {puts \"runrc error: \$message\"; exit 1}\nexit 0\n"
}

proc run_corner {corner lib odb spef sdc count} {
    set folder [bench::setting SIGNOFF_DIR]
    set script [file join $folder flow_$corner.tcl]
    set log [file join $folder flow_$corner.log]
    bench::write_file $script [corner_script $lib $odb $spef $sdc $count]
    if {[catch {exec openroad -no_init -no_splash -exit $script >& $log} message]} {
        error "openroad failed at the $corner corner (see $log): $message"
    }
    set figures [dict create]
    set done 0
    foreach line [split [bench::read_file $log] \n] {
        if {[regexp {^\[ERROR} $line] || [regexp {^runrc (error|unannotated):} $line]} {
            error "openroad at the $corner corner: $line (see $log)"
        } elseif {[regexp {^worst slack (max|min) (\S+)$} $line -> side value]} {
            set name [expr {$side eq "max" ? "setup_slack" : "hold_slack"}]
        } elseif {[regexp {^runrc (\w+) = (\S+)$} $line -> name value]} {
        } elseif {$line eq "runrc done"} {
            set done 1
            continue
        } else {
            continue
        }
        if {[dict exists $figures $name] || ![string is double -strict $value]} {
            error "unparsed or repeated figure in '$line' (see $log)"
        }
        dict set figures $name $value
    }
    if {!$done} {error "openroad did not finish the $corner corner (see $log)"}
    foreach name {setup_slack hold_slack unannotated_loaded} {
        if {![dict exists $figures $name]} {error "openroad printed no $name at the $corner corner (see $log)"}
    }
    if {[dict get $figures unannotated_loaded] != 0} {
        error "6_final.spef leaves [dict get $figures unannotated_loaded] loaded drivers unannotated (see $log)"
    }
    return $figures
}

# The detailed router's last DRC report: one 'violation type:' entry for
# each violation, and an empty file when there is none.
proc route_violations {path} {
    set count 0
    foreach line [split [bench::read_file $path] \n] {
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        } elseif {$count == 0 && [string trim $line] ne ""} {
            error "$path: unparsed line '$line'"
        }
    }
    return $count
}

bench::main {
    set odb [file join $results 6_final.odb]
    set spef [file join $results 6_final.spef]
    set drc [file join $reports 5_route_drc.rpt]
    foreach path [list $odb $spef $drc $sdc] {
        if {![file exists $path]} {error "$path is missing: run make flow first"}
    }
    set violations [route_violations $drc]
    set libs [corner_libs $config]
    set lines {}
    set worst [dict create]
    foreach corner {slow fast} {
        set figures [run_corner $corner [dict get $libs $corner] $odb $spef $sdc [expr {$corner eq "slow"}]]
        foreach side {setup_slack hold_slack} {
            set value [dict get $figures $side]
            lappend lines "${side}_${corner}_ns = $value"
            if {![dict exists $worst $side] || $value < [dict get $worst $side]} {dict set worst $side $value}
        }
        if {$corner eq "slow"} {set sizes $figures}
    }
    lappend lines "setup_slack_ns = [dict get $worst setup_slack]"
    lappend lines "hold_slack_ns = [dict get $worst hold_slack]"
    lappend lines "route_violations = $violations"
    foreach name {die_area_um2 core_area_um2 cell_area_um2 cell_count fill_count tap_count decap_count cell_count_total} {
        if {![dict exists $sizes $name]} {error "openroad printed no $name"}
        lappend lines "$name = [dict get $sizes $name]"
    }
    puts [join $lines \n]
}
