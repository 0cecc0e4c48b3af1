# FINAL DESIGN
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# SLACK EACH CORNER
foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/7_column_$corner.rpt
  sta::redirect_file_begin $report
  report_units
  sta::redirect_file_end
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4 >> $report
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4 >> $report
}

# ROUTING AND ANTENNA RULES
drt::check_drc -output_file $::env(REPORTS_DIR)/7_column_drc.rpt
check_antennas -report_file $::env(REPORTS_DIR)/7_column_antennas.rpt
