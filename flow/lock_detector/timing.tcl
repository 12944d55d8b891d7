if {[catch {
    set results $::env(LOCK_DETECTOR_RESULTS)
    set corner $::env(LOCK_DETECTOR_CORNER)

    read_liberty $::env(LOCK_DETECTOR_LIBERTY)
    read_verilog $results/6_final.v
    link_design lock_detector

    set ::clock_tree_built 1
    read_sdc $::env(LOCK_DETECTOR_SDC)
    read_spef $results/6_final.spef

    # DERATE AND CHECKS
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    set sta_recovery_removal_checks_enabled 1

    if {![check_setup -verbose]} {
        error "check_setup found unconstrained or unclocked logic"
    }

    # REPORTS
    report_parasitic_annotation
    report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
    report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
    report_check_types -max_slew -max_capacitance -max_fanout -violators

    # WORST SLACK
    set setup [worst_slack -max]
    set hold [worst_slack -min]
    foreach value [list $setup $hold] {
        if {![string is double -strict $value] || abs($value) > 1.0e3} {
            error "no constrained path at the $corner corner, worst slack $value"
        }
    }
    puts [format "lock_detector timing: corner %s setup %.4f ns hold %.4f ns" $corner $setup $hold]
} message]} {
    puts "Error: $message"
    exit 1
}
