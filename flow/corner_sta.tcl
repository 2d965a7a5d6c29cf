# Worst slack of the routed block with one library corner loaded
# A session with both corners mixes their clock latencies, so each corner gets its own.
set corner $::env(STA_CORNER)
foreach liberty $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $liberty
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# worst path of each group
foreach {check delay} {setup max hold min} {
  foreach path [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack] {
    set group [get_property $path endpoint_clock]
    puts [format "corner %s %s %s %.4f" $corner $check [get_name $group] [get_property $path slack]]
  }
}
