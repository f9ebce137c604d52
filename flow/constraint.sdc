# Timing constraints of the trim controller (module ctrl), read by every step of the flow and
# by scripts/flow_sta.tcl on the final layout.

current_design ctrl

# The tester's clock: 2.000 MHz.
set clk_period 500
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on-chip variation on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Pins: driven by a buffer, each output loaded as a block's control input with its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]

# trim, rst_n and the code pins are static in use (set by the tester before it starts the
# trim, or held as pins); each gets a fifth of the period either side of the clock edge.
set static_in [get_ports {trim rst_n fc_pin[*] fh_pin qc_pin[*]}]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $static_in
set_input_delay -min 0 -clock clk $static_in

# cmp_ph and cmp_am are asynchronous comparator outputs: each enters a two-flip-flop
# synchroniser (cmp_ph on both clk edges, cmp_am on the rising edge), so no phase to clk can be
# assumed. Their path to the first stage is bounded by a full period (not a false path, so the
# wire stays short) and has no hold check: the second stage absorbs a missed edge.
set async_in [get_ports {cmp_ph cmp_am}]
set_input_delay 0 -clock clk $async_in
# asynchronous inputs: a full period from the pin to the synchroniser's first stage
set_max_delay $clk_period -from $async_in
# asynchronous inputs: no hold relation to clk exists
set_false_path -hold -from $async_in

# Outputs: the codes and switch controls drive the analog blocks, which settle over many
# periods; each gets a fifth of the period before the next edge.
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
