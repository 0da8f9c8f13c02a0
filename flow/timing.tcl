read_liberty $env(TIMING_LIB)
read_db $env(TIMING_ODB)

define_process_corner -ext_model_index 0 rc
extract_parasitics -ext_model_file $env(TIMING_RULES)

read_sdc $env(TIMING_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
