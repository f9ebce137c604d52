* obuf: unity-gain differential buffer, A2 to the pins. Differential-difference amplifier:
* input pair (inp, inn) and feedback pair (fbp, fbn, tied to outp, outn above) on one folded
* cascode; out = in when the loop gain is high. Inputs are gates only. ib = 1.00 uA PTAT,
* NMOS unit 1/16 um at ib/8 (L 16 um: the two pairs' tails must match to 0.3% across their VDS,
* else the gain is off by 0.05 dB): tails 1.5 uA each (loop gain-bandwidth about 11 MHz into
* 200 fF + pin, 61 deg), fold branches 0.25 uA, CMFB share 0.5 uA (4:1 mirror for CM accuracy).
.subckt obuf inp inn outp outn fbp fbn ib vcm cmo cmi vdd vss
* ib diode, 8 units
XMN_D ib ib vss vss sg13_lv_nmos w=1u l=16u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 m=8
* input-pair tail: 12 units = 1.5 ib (W 0.97 um corrects DIBL at its higher VDS)
XMN_TI ti ib vss vss sg13_lv_nmos w=0.97u l=16u ng=1 as=3.298e-13 ad=3.298e-13 ps=2.62e-06 pd=2.62e-06 m=12
* feedback-pair tail, equal to MN_TI: equal gm sets the gain to 1
XMN_TF tf ib vss vss sg13_lv_nmos w=0.97u l=16u ng=1 as=3.298e-13 ad=3.298e-13 ps=2.62e-06 pd=2.62e-06 m=12
* input pair, W/L 40, weak inversion
XMN_Ip fn inp ti vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05
* input pair, matched
XMN_In fp inn ti vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05
* feedback pair: fbp pulls on the outp side (negative feedback)
XMN_Fp fp fbp tf vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05
* feedback pair, matched
XMN_Fn fn fbn tf vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05
* output sink, 2 units = 0.25 uA
XMN_Bp bp ib vss vss sg13_lv_nmos w=1u l=16u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 m=2
* output sink, matched
XMN_Bn bn ib vss vss sg13_lv_nmos w=1u l=16u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 m=2
* NMOS cascode
XMN_Kp outp vnc bp vss sg13_lv_nmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* NMOS cascode, matched
XMN_Kn outn vnc bn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* PMOS cascode: its gm/C_fold (about 2.5x the loop bandwidth) flattens the 2 MHz gain
XMP_Kp outp vpc fp vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* PMOS cascode, matched
XMP_Kn outn vpc fn vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* fold-node MIM: puts the second loop pole near 2x the loop bandwidth, where the closed loop
* is flattest (its phase lag cancels the 1/|T| roll-off at 2 MHz); gm/C tracks the load MIM
XCFp fp vdd cap_cmim w=5u l=5u
XCFn fn vdd cap_cmim w=5u l=5u
* fixed top source, 10 units = 1.25 uA = two pair halves + branch - CMFB share
XMP_Tp fp vpr vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 m=10
* fixed top source, matched
XMP_Tn fn vpr vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 m=10
* CMFB share, 0.5 uA nominal (4:1 with MP_CM), 0 ... 1 uA: obuf drives no shared node, so it gets the authority its mirror errors need
XMP_Cp fp cmi vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 m=4
* CMFB share, matched
XMP_Cn fn cmi vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 m=4
* one unit into the PMOS reference
XMN_R rn ib vss vss sg13_lv_nmos w=1u l=16u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* cascode of the NMOS reference
XMN_RK vpr vnc rn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* cascode of the PMOS reference diode
XMP_RK vpr vpc rp vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* PMOS reference, the unit of MP_T
XMP_R rp vpr vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* sink for the PMOS cascode bias
XMN_PB vpc ib vss vss sg13_lv_nmos w=1u l=16u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* long PMOS diode: sets the top-source VDS
XMP_PB vpc vpc vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* copy of MP_PB for the NMOS cascode bias
XMP_NB vnc vpc vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* diode at the density of MN_K
XMN_NA vnc vnc nz vss sg13_lv_nmos w=1.4u l=0.5u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
* dense diode: sink VDS above VGS(MN_D)
XMN_NB nz nz vss vss sg13_lv_nmos w=0.7u l=20u ng=1 as=2.38e-13 ad=2.38e-13 ps=2.08e-06 pd=2.08e-06
* sense tail, one unit
XMN_CTp csp ib vss vss sg13_lv_nmos w=1u l=16u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* sense tail, one unit
XMN_CTn csn ib vss vss sg13_lv_nmos w=1u l=16u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* sense device on outp
XMN_S1 cmx outp csp vss sg13_lv_nmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* sense device on vcm
XMN_S2 cmo vcm csp vss sg13_lv_nmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* sense device on outn
XMN_S3 cmx outn csn vss sg13_lv_nmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* sense device on vcm
XMN_S4 cmo vcm csn vss sg13_lv_nmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* CMFB diode (cmo)
XMP_CM cmo cmo vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* dummy diode: equal VDS on the sense devices
XMP_CX cmx cmx vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* estimated wire loads
Cw_fp fp vss 2f
Cw_fn fn vss 2f
Cw_ti ti vss 1f
Cw_tf tf vss 1f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_cmo cmo vss 1f
Cw_vpr vpr vss 1f
.ends obuf
