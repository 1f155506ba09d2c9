# Slack of the routed controller at the slow and fast corners
# Run by the flow's own run target, whose variables name the results, Liberty and RCX rules.
set corners {slow fast}
define_corners {*}$corners
foreach corner $corners {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb

# constraints as the tree left them
set ::clock_tree_built 1
source $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# The platform's RCX rules have one nominal corner, so both timing corners read one SPEF.
set spef $::env(RESULTS_DIR)/7_corners.spef
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $spef
foreach corner $corners {
  read_spef -corner $corner $spef
}

set reports $::env(REPORTS_DIR)
set register_in [get_ports {reg_address[*] reg_write_data[*] reg_write}]
set register_out [get_ports {reg_read_data[*]}]
foreach corner $corners {
  foreach {check side} {setup max hold min} {
    report_checks -path_delay $side -scenes $corner -digits 4 > $reports/7_${corner}_${check}.rpt
    report_checks -path_delay $side -scenes $corner -digits 4 -from $register_in \
      > $reports/7_${corner}_register_in_${check}.rpt
    report_checks -path_delay $side -scenes $corner -digits 4 -to $register_out \
      > $reports/7_${corner}_register_out_${check}.rpt
  }
}

# unconstrained endpoints and clocks
check_setup -verbose > $reports/7_check_setup.rpt

# the port budget that the register figures count from
set budget [open $reports/7_budget.txt w]
puts $budget "ref_period_ns = $clk_period"
puts $budget "port_budget_ns = $port_budget"
close $budget
