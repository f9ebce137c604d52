* comp_offset: residual input-referred offset after auto-zero, and its droop over 200 us.
* az = 1 for 4 us with the input at vcm + vos (1 mV, standing for A1's DC offset), then a slow
* differential ramp (0.1 mV/us, +/-0.5 mV about vos) up at 5..15 us and down at 205..215 us.
* The trip points, less vos, are the residual offset just after az and 200 us later.
* Also prints the supply current during az (en = 1). Models, temperature, {vdd} from the header.
.include netlist/comp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vcm=0.55 vos=1m
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias vbias 0 {vdd}
Vhalf half 0 {vdd/2}
Bib1 vbias ib1 I=1u*(273.15+temper)/300.15
Bib2 vbias ib2 I=1u*(273.15+temper)/300.15
Vaz az 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
Ven en 0 {vdd}
* differential ramp vd (V): 0 during az, -0.5 mV from 4.5 us, ramp from 5 us -> +0.5 mV at 15 us, held, back down 205 -> 215 us
Vd vd 0 pwl(0 0 4.5u 0 4.502u -0.5m 5u -0.5m 15u 0.5m 205u 0.5m 215u -0.5m)
Binp inp 0 V={vcm}+{vos}/2+v(vd)/2
Binn inn 0 V={vcm}-{vos}/2-v(vd)/2
Xdut inp inn out en az ib1 ib2 vdd vss comp
Xload outb out vdd vss sg13g2_inv_1
.control
tran 2n 216u 0 20n
meas tran t1 when v(out)=v(half) rise=1 from=5u
meas tran t2 when v(out)=v(half) fall=1 from=200u
* ramp value at the trip (mV): -0.5 + 0.1 mV/us x (t - 5 us), and the mirror image at 205 us
let vos1 = (-0.5 + 0.1*(t1 - 5u)*1e6)*1000
let vos2 = (0.5 - 0.1*(t2 - 205u)*1e6)*1000
let droop = vos2 - vos1
echo "offset_after_az_uv = $&vos1"
echo "offset_after_200us_uv = $&vos2"
echo "droop_200us_uv = $&droop"
meas tran iaz avg i(vdd) from=2u to=3.9u
let iaz_ua = -iaz*1e6
echo "idd_az_ua = $&iaz_ua"
.endc
.end
