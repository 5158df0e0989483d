# libraries of one corner
set corner $::env(TIMING_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}

# routed design and its extraction
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# constraints must reach every port and endpoint
set prefix $::env(REPORTS_DIR)/final_$corner
check_setup -verbose > ${prefix}_constraints.rpt
if {[file size ${prefix}_constraints.rpt] > 0} {
  error "check_setup found gaps in the constraints at the $corner corner: see ${prefix}_constraints.rpt"
}

# worst path of each group
report_checks -path_delay max -group_path_count 1 -fields {slew cap} -digits 4 > ${prefix}_setup.rpt
report_checks -path_delay min -group_path_count 1 -fields {slew cap} -digits 4 > ${prefix}_hold.rpt
