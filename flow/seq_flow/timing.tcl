# ROUTED DESIGN AT ONE CORNER
# One corner a session, so that clock latencies of the two corners never mix.
set corner $::env(SEQ_CORNER)
foreach liberty $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $liberty
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# PATHS
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
report_check_types -violators

# WORST SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
