* comp_slow: comp under slow input crossings, the amplitude instance's case (two detector levels
* that cross slowly, with ripple). After az (0..4 us) the differential input is a triangle of
* +/-1.5 mV at 0.3 mV/us with 0.2 mV peak of 4 MHz ripple on it, crossing the trip point six times
* in 30 us. Integration as the sign-off header sets it (gear, reltol 1e-4). Prints the time the run
* reached (t_end_us, 35 when it ran through); a run that stops on 'timestep too small' prints a
* shorter time. Run under mismatch (--samples N) to count stops: with the second cut's comp the
* whole trim transient stopped at comp_am's slow crossings in some samples (doc/failures.md).
* Models, temperature and {vdd} come from the sign-off header.
.include netlist/comp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vcm=0.55
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias vbias 0 {vdd}
Vhalf half 0 {vdd/2}
* PTAT bias currents (1.00 uA at 27 C) into ib1 and ib2, supplied apart from vdd
Bib1 vbias ib1 I=1u*(273.15+temper)/300.15
Bib2 vbias ib2 I=1u*(273.15+temper)/300.15
Vaz az 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
Ven en 0 {vdd}
Vd vd 0 pwl(0 0 4.5u 0 5u -1.5m 15u 1.5m 25u -1.5m 35u 1.5m)
Vr vr 0 sin(0 0.1m 4meg 5u)
Binp inp 0 V={vcm}+(v(vd)+v(vr))/2
Binn inn 0 V={vcm}-(v(vd)+v(vr))/2
Xdut inp inn out en az ib1 ib2 vdd vss comp
* load: the controller's input and 120 um of wire (as netlist/cantrim.spice)
Cw out 0 20f
Xload outb out vdd vss sg13g2_inv_1
.control
tran 2n 35u 0 10n
let tend = time[length(time) - 1] * 1e6
echo "t_end_us = $&tend"
.endc
.end
