# Worst slack at one corner

# Load one corner's Liberty only, as sign-off times one corner at a time
set corner $::env(SLACK_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}

# Load the routed design with its extracted parasitics
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# Report setup and hold
set report $::env(REPORTS_DIR)/7_slack_$corner.rpt
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
