* comp_step: comp (phase instance) under the trim transient's own integration settings
* (trapezoidal, xmu 0.499, 10 ns maximum step, reltol from the sign-off header, trtol 1 as ngspice
* sets it when XSPICE devices are in the deck), driven by a 2 MHz differential tone of 0.3 to 8 mV
* peak on a 1 mV DC offset: one 100 us transient per amplitude. Prints for each the time the run
* reached (t_end_us_N, 100 when it ran through); a run
* that stops on 'timestep too small' prints a shorter time. The trim run of the whole circuit
* stopped on the comparators' output edges with reltol 1e-3 (doc/failures.md).
* Models, temperature and {vdd} come from the sign-off header.
.include netlist/comp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap xmu=0.499 trtol=1
.param vcm=0.55 vos=1m amp=0.3m
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias vbias 0 {vdd}
Vhalf half 0 {vdd/2}
* PTAT bias currents (1.00 uA at 27 C) into ib1 and ib2, supplied apart from vdd
Bib1 vbias ib1 I=1u*(273.15+temper)/300.15
Bib2 vbias ib2 I=1u*(273.15+temper)/300.15
* az = 1 for 0..4 us, then the stores hold; en = 1 throughout
Vaz az 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
Ven en 0 {vdd}
Vinp inp 0 dc {vcm+vos/2} sin({vcm+vos/2} {amp/2} 2meg 5u 0)
Vinn inn 0 dc {vcm-vos/2} sin({vcm-vos/2} {-amp/2} 2meg 5u 0)
Xdut inp inn out en az ib1 ib2 vdd vss comp
* load: the controller's input and 120 um of wire (as netlist/cantrim.spice)
Cw out 0 20f
Xload outb out vdd vss sg13g2_inv_1
.control
let k = 0
foreach a 0.6m 1m 2m 4m 8m 16m
  alterparam amp = $a
  reset
  tran 5n 100u 0 10n
  let k = k + 1
  let tend = time[length(time) - 1] * 1e6
  echo "t_end_us_$&k = $&tend"
end
.endc
.end
