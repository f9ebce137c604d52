* ota_term_ac: Gm and its phase at 2 MHz at three tails (gT 0.15 uA, gm_in full 0.338 uA and
* quarter 0.0845 uA), DC gain, input capacitance per side, output common mode and supply current.
* Short-circuit Gm: outputs held at vcm by the bench (ota_term has no CMFB of its own: in the
* filter its node's common mode is held by the ota_gyr that drives the node).
* X4, loaded as in the filter: 1.2 pF floating cap_cmim, the gates of one ota_gyr, and the
* output of the ota_gyr that holds the node's common mode (X6, inputs at vcm).
.include netlist/ota_term.spice
.include netlist/ota_gyr.spice
.param vcmv=0.55 ibo=0.30u t1=0.15u t2=0.338u t3=0.0845u ig=2.4u
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcmv}
Vip ip 0 dc {vcmv} ac 0.5
Vin in 0 dc {vcmv} ac 0.5 180
* PTAT bias currents from the deck
Bt1 vdd ib1 I = {t1}*(273.15+temper)/300.15
Bt2 vdd ib2 I = {t2}*(273.15+temper)/300.15
Bt3 vdd ib3 I = {t3}*(273.15+temper)/300.15
Bt4 vdd ib4 I = {t1}*(273.15+temper)/300.15
Bo1 vdd io1 I = {ibo}*(273.15+temper)/300.15
Bo2 vdd io2 I = {ibo}*(273.15+temper)/300.15
Bo3 vdd io3 I = {ibo}*(273.15+temper)/300.15
Bo4 vdd io4 I = {ibo}*(273.15+temper)/300.15
Bg vdd ig I = {ig}*(273.15+temper)/300.15
X1 ip in o1p o1n ib1 io1 vcm vdd 0 ota_term
Vm1p o1p x1 0
Vm1n o1n x1 0
Vx1 x1 0 {vcmv}
X2 ip in o2p o2n ib2 io2 vcm vdd 0 ota_term
Vm2p o2p x2 0
Vm2n o2n x2 0
Vx2 x2 0 {vcmv}
X3 ip in o3p o3n ib3 io3 vcm vdd 0 ota_term
Vm3p o3p x3 0
Vm3n o3n x3 0
Vx3 x3 0 {vcmv}
* X4: loaded as in the filter, inputs driven separately for the input capacitance
Vip4 ip4 0 dc {vcmv} ac 0.5
Vin4 in4 0 dc {vcmv} ac 0.5 180
* the cell alone on vddc: its supply current at a 0.15 uA tail
Vddc vddc 0 {vdd}
X4 ip4 in4 o4p o4n ib4 io4 vcm vddc 0 ota_term
X6 vcm vcm o4p o4n ig6 vcm c6 c6 vdd 0 ota_gyr
Bg6 vdd ig6 I = {ig}*(273.15+temper)/300.15
XC4 o4p o4n cap_cmim w=28.2u l=28.2u
X5 o4p o4n o5p o5n ig vcm c5 c5 vdd 0 ota_gyr
XC5 o5p o5n cap_cmim w=28.2u l=28.2u
.control
op
let vocm = (v(o4p) + v(o4n))/2
let idd_ua = -i(vddc)*1e6
echo "vout_cm = $&vocm"
echo "idd_ua = $&idd_ua"
ac dec 40 1 1e9
let g1 = (i(vm1p) - i(vm1n))/2
let g2 = (i(vm2p) - i(vm2n))/2
let g3 = (i(vm3p) - i(vm3n))/2
let g1m = mag(g1)*1e6
let g2m = mag(g2)*1e6
let g3m = mag(g3)*1e6
let g1p = -180/pi*cph(g1)
let g2p = -180/pi*cph(g2)
let g3p = -180/pi*cph(g3)
let avm = mag(v(o4p) - v(o4n))
let yin = imag(i(vip4))
meas ac gm_gt_us find g1m at=2e6
meas ac gm_in_full_us find g2m at=2e6
meas ac gm_in_q_us find g3m at=2e6
meas ac exph_gt_deg find g1p at=2e6
meas ac exph_in_full_deg find g2p at=2e6
meas ac exph_in_q_deg find g3p at=2e6
meas ac av_dc find avm at=10
meas ac yin_2m find yin at=2e6
let dc_gain_db = 20*log10(av_dc)
let cin_ff = -yin_2m/(2*pi*2e6*0.5)*1e15
echo "dc_gain_db = $&dc_gain_db"
echo "cin_per_side_ff = $&cin_ff"
.endc
.end
