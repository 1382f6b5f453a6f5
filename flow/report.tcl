define_corners slow fast
foreach corner {slow fast} {
    set key [string toupper $corner]_LIB_FILES
    foreach library $::env($key) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/5_route.odb

# parasitics of the routed wires, at both library corners
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/5_route.spef
foreach corner {slow fast} {
    read_spef -corner $corner $::env(RESULTS_DIR)/5_route.spef
}

set ::clock_tree_built 1
read_sdc $::env(TRIMREG_SDC)
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    puts "slack setup $corner [sta::worst_slack -max -corner $corner]"
    puts "slack hold $corner [sta::worst_slack -min -corner $corner]"
}
report_checks -path_delay min_max -corner slow -format full_clock_expanded
report_checks -path_delay min_max -corner fast -format full_clock_expanded
