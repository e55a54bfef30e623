# ROUTED DESIGN
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# Port budgets count from the built tree, as in the flow.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# CLOCK GATE
set gates [get_cells -quiet -filter "ref_name == sky130_fd_sc_hd__dlclkp_1" *]
if { [llength $gates] != 1 } {
  error "the routed design holds [llength $gates] sky130_fd_sc_hd__dlclkp_1 clock gates, not one"
}

# SLACK
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set paths [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack -group_path_count 1]
    if { [llength $paths] == 0 } {
      error "no $check path at the $corner corner"
    }
    puts "flow $check $corner [format %.4f [get_property [lindex $paths 0] slack]]"
    report_checks -path_delay $side -scenes $corner -format full_clock_expanded -fields {slew cap}
  }
}

# ANTENNAS
puts "flow antenna_nets [check_antennas]"
