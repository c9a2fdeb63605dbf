set results $::env(TRIM_RESULTS)
set out $::env(TRIM_OUT)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {
    slow {sky130_fd_sc_hd__ss_100C_1v60.lib 1.11}
    fast {sky130_fd_sc_hd__ff_n40C_1v95.lib 0.89}
}

# LIBRARIES AND LAYOUT
define_corners {*}[dict keys $corners]
dict for {corner spec} $corners {
    read_liberty -corner $corner $lib_dir/[lindex $spec 0]
}
read_db $results/6_final.odb

# PARASITICS
# The kit's OpenRCX rules hold one nominal model, so the corners scale it by 11% either way.
# adjust_rc scales the extracted values, not the last adjusted ones.
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
dict for {corner spec} $corners {
    set factor [lindex $spec 1]
    adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
    write_spef $out/$corner.spef
}

# CONSTRAINTS
proc read_parasitics {corners out} {
    foreach corner [dict keys $corners] {
        read_spef -corner $corner $out/$corner.spef
    }
}
read_parasitics $corners $out
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)
# A load set after the SPEF is timed wrongly until the SPEF is read again.
read_parasitics $corners $out
if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked logic"
}

# SLACK
set report [open $out/slack.txt w]
foreach corner [dict keys $corners] {
    puts $report "corner $corner setup [sta::worst_slack -max -corner $corner] hold [sta::worst_slack -min -corner $corner]"
}
close $report
foreach corner [dict keys $corners] {
    report_checks -path_delay min_max -corner $corner -format full_clock_expanded -digits 4 > $out/paths_$corner.rpt
}
