# Timing and antenna check of the flow's final layout (6_final.odb) at both Liberty corners, with
# the flow's SDC (its 5 % derate included) and the flow's own extraction (6_final.spef).
# Run by scripts/flow_bench.py:  openroad -exit -no_init flow/final_sta.tcl
# with RESULTS_DIR, SLOW_LIB_FILES and FAST_LIB_FILES in the environment.
# Prints one line a figure: "sta <corner> setup|hold <slack in ns>", "sta antenna_nets <n>".

set results $::env(RESULTS_DIR)
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# The worst slack of one corner: setup (with recovery) for max, hold (with removal) for min.
proc worst_slack_at { corner delay } {
  set paths [find_timing_paths -scenes $corner -path_delay $delay \
    -group_path_count 1 -sort_by_slack]
  if { [llength $paths] == 0 } {
    error "no constrained $delay path at corner $corner"
  }
  return [sta::format_time [[lindex $paths 0] slack] 4]
}

foreach corner {slow fast} {
  puts "sta $corner setup [worst_slack_at $corner max]"
  puts "sta $corner hold [worst_slack_at $corner min]"
  report_checks -scenes $corner -path_delay min_max -format full_clock_expanded
}

# Liberty's and the SDC's electrical limits, for the log (not a figure of the bench)
report_check_types -max_slew -max_capacitance -max_fanout -violators

# the final layout (after fill) against the kit's antenna rules
set antenna_nets [check_antennas]
puts "sta antenna_nets $antenna_nets"
