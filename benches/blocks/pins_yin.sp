* pins_yin: the load the amplitude path of the Q search puts on the filter's pins, in the Q search
* and in use. Only the amplitude path of cantrim_core is here (netlist/cantrim_core.spice: the
* pins' coupling MIMs, their reset switches and pseudo-resistors, the switch matrix, the two
* detectors and comp_am, with their wire loads). .ac at 2 MHz of the differential admittance of
* the input pins (inp - inn driven +-0.5 V ac around vcm) and, in a second .ac, of the output pins
* (outp - outn), in three states, pdrst = az = 0 throughout:
*   use: ten = 0, swa = swb = 0
*   q1:  ten = 1, swa = swb = 0 (the Q search's first pass)
*   q2:  ten = 1, swa = swb = 1 (its second pass, detectors swapped)
* Prints each pair's differential capacitance and conductance in each state, their changes
* against use, and the largest change of each (limits 0.5 fF and 12 nS = 1 % of G = 1.20 uS,
* netlist/filter.spice).
* The storage nodes sit on their own DC paths (no reset in the operating point), as after the
* ring-down. The 1 uA PTAT biases are always present here; in the macro the bias block switches
* ipd1, ipd2, ica1 and ica2 off in use, where each detector's en = 0 grounds its mirror anyway.
* (Vectors are cd and gd, not c and g: c is a constant of the control language.)
* Models, temperature and {vdd} come from the sign-off header.
.include netlist/pdet.spice
.include netlist/tsw.spice
.include netlist/comp.spice
.param vcm=0.55
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {vcm}
Vbias vbias 0 {vdd}
Bipd1 vbias ipd1 I=1u*(273.15+temper)/300.15
Bipd2 vbias ipd2 I=1u*(273.15+temper)/300.15
Bica1 vbias ica1 I=1u*(273.15+temper)/300.15
Bica2 vbias ica2 I=1u*(273.15+temper)/300.15
* mode inputs (use: all low); ten, swa and swb are {vdd} x the level of a bench source (0 or 1)
Vkten kten 0 0
Vkswa kswa 0 0
Vkswb kswb 0 0
Bten ten 0 V=v(kten)*{vdd}
Bswa swa 0 V=v(kswa)*{vdd}
Bswb swb 0 V=v(kswb)*{vdd}
Vpdrst pdrst 0 0
Vaz az 0 0
* pins: DC at vcm; the first .ac drives the input pair, the second the output pair
Vinp inp 0 dc {vcm} ac 0.5
Vinn inn 0 dc {vcm} ac 0.5 180
Voutp outp 0 dc {vcm} ac 0
Voutn outn 0 dc {vcm} ac 0
* ---- the amplitude path, as in netlist/cantrim_core.spice
XCxi1 inp xip cap_cmim w=25.8u l=25.8u
XCxi2 inn xin cap_cmim w=25.8u l=25.8u
XCxo1 outp xop cap_cmim w=25.8u l=25.8u
XCxo2 outn xon cap_cmim w=25.8u l=25.8u
Xrxi1 xip vcm pdrst pdrstb vdd vss tsw
Xrxi2 xin vcm pdrst pdrstb vdd vss tsw
Xrxo1 xop vcm pdrst pdrstb vdd vss tsw
Xrxo2 xon vcm pdrst pdrstb vdd vss tsw
XMhia hia hia vcm vcm sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhib hia hia xip xip sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhna hna hna vcm vcm sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhnb hna hna xin xin sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhoa hoa hoa vcm vcm sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhob hoa hoa xop xop sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhma hma hma vcm vcm sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhmb hma hma xon xon sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsa1 xip dap swab swa vdd vss tsw
Xsa2 xin dan swab swa vdd vss tsw
Xsa3 xop dbp swbb swb vdd vss tsw
Xsa4 xon dbn swbb swb vdd vss tsw
Xsb1 xop dap swa swab vdd vss tsw
Xsb2 xon dan swa swab vdd vss tsw
Xsb3 xip dbp swb swbb vdd vss tsw
Xsb4 xin dbn swb swbb vdd vss tsw
Xpda dap dan pda ten pdrst ipd1 vdd vss pdet
Xpdb dbp dbn pdb ten pdrst ipd2 vdd vss pdet
Xcam pdb pda cmp_am ten az ica1 ica2 vdd vss comp
Xinv2 swab swa vdd vss sg13g2_inv_1
Xinv4 swbb swb vdd vss sg13g2_inv_1
Xinv3 pdrstb pdrst vdd vss sg13g2_inv_1
* comp_am's output drives one logic input
Xload cmp_amb cmp_am vdd vss sg13g2_inv_1
* estimated wire loads, as in cantrim_core
Cw_xip xip vss 6f
Cw_xin xin vss 6f
Cw_xop xop vss 6f
Cw_xon xon vss 6f
Cw_dap dap vss 4f
Cw_dan dan vss 4f
Cw_dbp dbp vss 4f
Cw_dbn dbn vss 4f
Cw_vcm vcm vss 20f
Cw_swa swa vss 3f
Cw_swab swab vss 3f
Cw_swb swb vss 3f
Cw_swbb swbb vss 3f
.control
* Operating point of each state: above 0 C, Newton with gmin stepping, source stepping off (where
* that fails, ngspice's own last resort, a transient from the failed point, still applies). At
* -40 C the pseudo-resistors and the detectors' idle bias chain carry next to nothing, Newton ends
* in NaN in every state and a transient from there fails too: the operating point is then an 80 us
* transient at 50 ns from the start (as in scripts/trim_bench.py, without the failed Newton ahead
* of it). tranop = 1 says the deck asked for the transient.
if $temp < 0
  optran 0 0 0 50n 80u 0
  let tranop = 1
else
  optran 1 1 0 50n 80u 0
  let tranop = 0
end
echo "tranop = $&tranop"
* differential admittance of a pair: i_d = (i_p - i_n)/2 into the pins over v_d = 1 V.
* Plots: ac1/ac2 use (in/out), ac3/ac4 q1, ac5/ac6 q2.
* ---- use
ac lin 1 2meg 2meg
let cd = -imag((i(vinp) - i(vinn))/2)/(2*pi*2meg)*1e15
let gd = -real((i(vinp) - i(vinn))/2)*1e9
alter vinp acmag=0
alter vinn acmag=0
alter voutp acmag=0.5
alter voutn acmag=0.5
alter voutn acphase=180
ac lin 1 2meg 2meg
let cd = -imag((i(voutp) - i(voutn))/2)/(2*pi*2meg)*1e15
let gd = -real((i(voutp) - i(voutn))/2)*1e9
* ---- q1: ten = 1, swa = swb = 0
alter vkten dc=1
alter vinp acmag=0.5
alter vinn acmag=0.5
alter voutp acmag=0
alter voutn acmag=0
ac lin 1 2meg 2meg
let cd = -imag((i(vinp) - i(vinn))/2)/(2*pi*2meg)*1e15
let gd = -real((i(vinp) - i(vinn))/2)*1e9
alter vinp acmag=0
alter vinn acmag=0
alter voutp acmag=0.5
alter voutn acmag=0.5
ac lin 1 2meg 2meg
let cd = -imag((i(voutp) - i(voutn))/2)/(2*pi*2meg)*1e15
let gd = -real((i(voutp) - i(voutn))/2)*1e9
* ---- q2: ten = 1, swa = swb = 1
alter vkswa dc=1
alter vkswb dc=1
alter vinp acmag=0.5
alter vinn acmag=0.5
alter voutp acmag=0
alter voutn acmag=0
ac lin 1 2meg 2meg
let cd = -imag((i(vinp) - i(vinn))/2)/(2*pi*2meg)*1e15
let gd = -real((i(vinp) - i(vinn))/2)*1e9
alter vinp acmag=0
alter vinn acmag=0
alter voutp acmag=0.5
alter voutn acmag=0.5
ac lin 1 2meg 2meg
let cd = -imag((i(voutp) - i(voutn))/2)/(2*pi*2meg)*1e15
let gd = -real((i(voutp) - i(voutn))/2)*1e9
* ---- figures
let cdiff_in_use_ff = ac1.cd
let gdiff_in_use_ns = ac1.gd
let cdiff_out_use_ff = ac2.cd
let gdiff_out_use_ns = ac2.gd
let cdiff_in_q1_ff = ac3.cd
let gdiff_in_q1_ns = ac3.gd
let cdiff_out_q1_ff = ac4.cd
let gdiff_out_q1_ns = ac4.gd
let cdiff_in_q2_ff = ac5.cd
let gdiff_in_q2_ns = ac5.gd
let cdiff_out_q2_ff = ac6.cd
let gdiff_out_q2_ns = ac6.gd
let dcdiff_in_q1_ff = ac3.cd - ac1.cd
let dgdiff_in_q1_ns = ac3.gd - ac1.gd
let dcdiff_out_q1_ff = ac4.cd - ac2.cd
let dgdiff_out_q1_ns = ac4.gd - ac2.gd
let dcdiff_in_q2_ff = ac5.cd - ac1.cd
let dgdiff_in_q2_ns = ac5.gd - ac1.gd
let dcdiff_out_q2_ff = ac6.cd - ac2.cd
let dgdiff_out_q2_ns = ac6.gd - ac2.gd
let dcdiff_in_max_ff = (abs(dcdiff_in_q1_ff) + abs(dcdiff_in_q2_ff) + abs(abs(dcdiff_in_q1_ff) - abs(dcdiff_in_q2_ff)))/2
let dgdiff_in_max_ns = (abs(dgdiff_in_q1_ns) + abs(dgdiff_in_q2_ns) + abs(abs(dgdiff_in_q1_ns) - abs(dgdiff_in_q2_ns)))/2
let dcdiff_out_max_ff = (abs(dcdiff_out_q1_ff) + abs(dcdiff_out_q2_ff) + abs(abs(dcdiff_out_q1_ff) - abs(dcdiff_out_q2_ff)))/2
let dgdiff_out_max_ns = (abs(dgdiff_out_q1_ns) + abs(dgdiff_out_q2_ns) + abs(abs(dgdiff_out_q1_ns) - abs(dgdiff_out_q2_ns)))/2
echo "cdiff_in_use_ff = $&cdiff_in_use_ff"
echo "gdiff_in_use_ns = $&gdiff_in_use_ns"
echo "cdiff_out_use_ff = $&cdiff_out_use_ff"
echo "gdiff_out_use_ns = $&gdiff_out_use_ns"
echo "cdiff_in_q1_ff = $&cdiff_in_q1_ff"
echo "gdiff_in_q1_ns = $&gdiff_in_q1_ns"
echo "cdiff_out_q1_ff = $&cdiff_out_q1_ff"
echo "gdiff_out_q1_ns = $&gdiff_out_q1_ns"
echo "cdiff_in_q2_ff = $&cdiff_in_q2_ff"
echo "gdiff_in_q2_ns = $&gdiff_in_q2_ns"
echo "cdiff_out_q2_ff = $&cdiff_out_q2_ff"
echo "gdiff_out_q2_ns = $&gdiff_out_q2_ns"
echo "dcdiff_in_q1_ff = $&dcdiff_in_q1_ff"
echo "dgdiff_in_q1_ns = $&dgdiff_in_q1_ns"
echo "dcdiff_out_q1_ff = $&dcdiff_out_q1_ff"
echo "dgdiff_out_q1_ns = $&dgdiff_out_q1_ns"
echo "dcdiff_in_q2_ff = $&dcdiff_in_q2_ff"
echo "dgdiff_in_q2_ns = $&dgdiff_in_q2_ns"
echo "dcdiff_out_q2_ff = $&dcdiff_out_q2_ff"
echo "dgdiff_out_q2_ns = $&dgdiff_out_q2_ns"
echo "dcdiff_in_max_ff = $&dcdiff_in_max_ff"
echo "dgdiff_in_max_ns = $&dgdiff_in_max_ns"
echo "dcdiff_out_max_ff = $&dcdiff_out_max_ff"
echo "dgdiff_out_max_ns = $&dgdiff_out_max_ns"
.endc
.end
