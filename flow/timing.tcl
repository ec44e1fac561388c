define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# OpenRCX has one rule set for this kit, so both corners get the nominal
# extraction of the flow's last step.
read_spef $::env(RESULTS)/6_final.spef

# SETUP AND HOLD
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -group_path_count 5 -format full_clock_expanded \
    -digits 4 > $::env(REPORTS)/timing_setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -group_path_count 5 -format full_clock_expanded \
    -digits 4 > $::env(REPORTS)/timing_hold_$corner.rpt
}

# CONSTRAINTS AS READ
write_sdc -no_timestamp $::env(REPORTS)/timing_read.sdc
check_setup -verbose > $::env(REPORTS)/timing_check.rpt
