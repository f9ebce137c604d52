* cantrim: the Cantrim IP. cantrim_core and the trim controller (rtl/ctrl.sv), which runs in
* ngspice through d_cosim: the compiled controller must be in the run folder as ctrl_vvp.
* Bridges: the logic's input threshold (adc_bridge, vdd/2: an input flip-flop resolves to 0 or 1,
* never to an unknown) and its output drivers (dac_bridge, 1 ns edges, 0 / vdd) stand for the
* standard-cell periphery of the synthesised controller.
.subckt cantrim vdd vss ibias inp inn outp outn vcm clk rst_n trim
+ fcp5 fcp4 fcp3 fcp2 fcp1 fcp0 fhp qcp5 qcp4 qcp3 qcp2 qcp1 qcp0 done sdo
Xcore vdd vss ibias inp inn outp outn vcm fc5 fc4 fc3 fc2 fc1 fc0 fh qc5 qc4 qc3 qc2 qc1 qc0
+ iso gin_off gin_q az phen swa swb pdrst ten cmp_ph cmp_am cantrim_core
Ain [clk rst_n trim cmp_ph cmp_am fcp5 fcp4 fcp3 fcp2 fcp1 fcp0 fhp qcp5 qcp4 qcp3 qcp2 qcp1 qcp0]
+ [d_clk d_rst_n d_trim d_cmp_ph d_cmp_am d_fcp5 d_fcp4 d_fcp3 d_fcp2 d_fcp1 d_fcp0 d_fhp
+ d_qcp5 d_qcp4 d_qcp3 d_qcp2 d_qcp1 d_qcp0] ctrl_in
Actrl [d_clk d_rst_n d_trim d_cmp_ph d_cmp_am d_fcp5 d_fcp4 d_fcp3 d_fcp2 d_fcp1 d_fcp0 d_fhp
+ d_qcp5 d_qcp4 d_qcp3 d_qcp2 d_qcp1 d_qcp0]
+ [d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_fh d_qc5 d_qc4 d_qc3 d_qc2 d_qc1 d_qc0 d_iso d_gin_off
+ d_gin_q d_az d_phen d_swa d_swb d_pdrst d_ten d_done d_sdo] ctrl_sim
Aout [d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_fh d_qc5 d_qc4 d_qc3 d_qc2 d_qc1 d_qc0 d_iso d_gin_off
+ d_gin_q d_az d_phen d_swa d_swb d_pdrst d_ten d_done d_sdo]
+ [fc5 fc4 fc3 fc2 fc1 fc0 fh qc5 qc4 qc3 qc2 qc1 qc0 iso gin_off gin_q az phen swa swb pdrst ten done sdo]
+ ctrl_out
* estimated wire loads: the comparators' outputs run about 120 um to the controller's inputs.
* Without them the comparator's output edge into the input bridge stopped the trim transient on
* 'timestep too small' (tt sample 1 at 33.18 us; doc/failures.md)
Cw_cmp_ph cmp_ph vss 20f
Cw_cmp_am cmp_am vss 20f
.model ctrl_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.2n fall_delay=0.2n
.model ctrl_sim d_cosim simulation="ivlng" sim_args=["ctrl_vvp"] delay=0.5n
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.ends cantrim
