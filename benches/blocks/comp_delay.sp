* comp_delay: comp (phase instance) loaded by one sg13g2_inv_1. Warm-up: az = 1 for 4 us with the
* input at its DC level (vcm + a 1 mV DC offset standing for A1's own), then a 4 mV peak, 2 MHz
* differential sine on the same DC level. Prints the delay from the sine's zero crossings to out
* crossing vdd/2, the input capacitance per side and the supply current with en = 1 and en = 0.
* Models, temperature and {vdd} come from the sign-off header.
.include netlist/comp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vcm=0.55 vos=1m
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias vbias 0 {vdd}
Vhalf half 0 {vdd/2}
* PTAT bias currents (1.00 uA at 27 C) into ib1 and ib2, supplied apart from vdd
Bib1 vbias ib1 I=1u*(273.15+temper)/300.15
Bib2 vbias ib2 I=1u*(273.15+temper)/300.15
* az = 1 for 0..4 us; en = 1 up to 8 us, then 0 (idle-current window)
Vaz az 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
Ven en 0 pwl(0 {vdd} 8u {vdd} 8.002u 0)
* differential input: DC offset vos, sine of 4 mV peak from 5 us (rising zero crossings at 5 + n/2 us)
Vinp inp 0 dc {vcm+vos/2} ac 1 sin({vcm+vos/2} 2m 2meg 5u 0)
Vinn inn 0 dc {vcm-vos/2} sin({vcm-vos/2} -2m 2meg 5u 0)
Xdut inp inn out en az ib1 ib2 vdd vss comp
* load: one logic input
Xload outb out vdd vss sg13g2_inv_1
.control
op
ac lin 1 2meg 2meg
let cin = imag(i(vinp))/(2*pi*2meg)*1e15
let cin = abs(cin)
echo "cin_ff = $&cin"
tran 0.1n 9u 0 0.1n
meas tran tr when v(out)=v(half) rise=1 from=6.0u
meas tran tf when v(out)=v(half) fall=1 from=6.2u
let dr = (tr - 6.0u)*1e9
let df = (tf - 6.25u)*1e9
let dm = (dr + df)/2
echo "delay_rise_ns = $&dr"
echo "delay_fall_ns = $&df"
echo "delay_ns = $&dm"
meas tran ion avg i(vdd) from=6u to=7u
meas tran ioff avg i(vdd) from=8.5u to=9u
meas tran outoff avg v(out) from=8.5u to=9u
let ion_ua = -ion*1e6
let ioff_ua = -ioff*1e6
echo "idd_en1_ua = $&ion_ua"
echo "idd_en0_ua = $&ioff_ua"
echo "out_en0_v = $&outoff"
.endc
.end
