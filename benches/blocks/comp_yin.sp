* comp_yin: the load comp_ph puts on A1, in the frequency search (en = 1) and in use (en = 0).
* .ac at 2 MHz of the differential input admittance (inp - inn driven +-0.5 V ac around their DC
* level, vcm + the 1 mV DC offset), az = 0, with en = 1 and en = 0. Prints the differential
* capacitance and conductance in each state and their changes (limits 0.5 fF and 12 nS).
* The storage nodes sit on their own DC paths (no az in the operating point), as after warm-up.
* Models, temperature and {vdd} come from the sign-off header.
.include netlist/comp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vcm=0.55 vos=1m
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias vbias 0 {vdd}
Bib1 vbias ib1 I=1u*(273.15+temper)/300.15
Bib2 vbias ib2 I=1u*(273.15+temper)/300.15
Vaz az 0 0
Ven en 0 {vdd}
Vinp inp 0 dc {vcm+vos/2} ac 0.5
Vinn inn 0 dc {vcm-vos/2} ac 0.5 180
Xdut inp inn out en az ib1 ib2 vdd vss comp
Xload outb out vdd vss sg13g2_inv_1
.control
* differential admittance: i_d = (i_p - i_n)/2 into the inputs over v_d = 1 V
ac lin 1 2meg 2meg
let yd1 = -(i(vinp) - i(vinn))/2
let c1 = imag(yd1)/(2*pi*2meg)*1e15
let g1 = real(yd1)*1e9
echo "cdiff_en1_ff = $&c1"
echo "gdiff_en1_ns = $&g1"
alter ven dc=0
ac lin 1 2meg 2meg
let yd0 = -(i(vinp) - i(vinn))/2
let c0 = imag(yd0)/(2*pi*2meg)*1e15
let g0 = real(yd0)*1e9
let dc = ac1.c1 - c0
let dg = ac1.g1 - g0
echo "cdiff_en0_ff = $&c0"
echo "gdiff_en0_ns = $&g0"
echo "dcdiff_ff = $&dc"
echo "dgdiff_ns = $&dg"
.endc
.end
