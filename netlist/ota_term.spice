* ota_term: termination gT, Q compensation gQ and input gm_in. Gm = ib/(4 n UT).
* Tail from ib (0 ... 0.45 uA), output branch from ibo (0.30 uA, fixed): at ib = 0 the output
* stays live and high-impedance and the CMFB works. Pair neutralised by cross-coupled dummies.
* Units: ib side 1/4 um at ib/2, ibo side 1/4 um at ibo/8 (equal widths only ratio correctly here).
.subckt ota_term inp inn outp outn ib ibo vcm cmo cmi vdd vss
* ib diode, 2 units
XMN_D ib ib vss vss sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 m=2
* tail, 2 units, W 0.93 um: corrects the DIBL gain of its higher VDS (tail = ib)
XMN_T tail ib vss vss sg13_lv_nmos w=0.93u l=4u ng=1 as=3.162e-13 ad=3.162e-13 ps=2.54e-06 pd=2.54e-06 m=2
* pair: W/L 10, inversion coefficient < 0.1 up to 0.45 uA tail
XMN_Pp fn inp tail vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
* pair, matched
XMN_Pn fp inn tail vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
* neutraliser: half W, source and drain on the opposite fold node: -Cgd of MN_Pp
XMN_Np fp inp fp vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
* neutraliser for MN_Pn
XMN_Nn fn inn fn vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
* ibo diode, 8 units of 1/4 um at 37.5 nA
XMN_O ibo ibo vss vss sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 m=8
* output sink, 4 units = ibo/2 = 0.15 uA
XMN_Bp bp ibo vss vss sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 m=4
* output sink, matched
XMN_Bn bn ibo vss vss sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 m=4
* NMOS cascode, weak inversion
XMN_Kp outp vnc bp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* NMOS cascode, matched
XMN_Kn outn vnc bn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* PMOS cascode, short L for the fold pole
XMP_Kp outp vpc fp vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* PMOS cascode, matched
XMP_Kn outn vpc fn vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* fixed top source = reference = ib/2 + 3 ibo/8 (tail half + 75% of the branch)
XMP_Tp fp vpr vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* fixed top source, matched
XMP_Tn fn vpr vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* CMFB share: ibo/8 = 25% of the branch nominal (1:2 with MP_CM)
XMP_Cp fp cmi vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* CMFB share, matched
XMP_Cn fn cmi vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* PMOS reference: ib/2 (MN_R1) + 3 ibo/8 (MN_R2), cascoded to the VDS of the sinks and top sources
* one tail unit: ib/2, a replica of half the tail
XMN_R1 tr ib vss vss sg13_lv_nmos w=0.93u l=4u ng=1 as=3.162e-13 ad=3.162e-13 ps=2.54e-06 pd=2.54e-06
* replica pair device (gate vcm, same density as MN_P): holds MN_R1 at the tail VDS, so the top tracks the tail over corners and codes
XMN_RP vpr vcm tr vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
* three ibo units: 3 ibo/8
XMN_R2 rn ibo vss vss sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 m=3
* cascode of the NMOS reference
XMN_RK vpr vnc rn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* cascode of the PMOS reference diode
XMP_RK vpr vpc rp vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* PMOS reference, the unit of MP_T
XMP_R rp vpr vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* cascode gate biases (one ibo unit each)
* sink for the PMOS cascode bias
XMN_PB vpc ibo vss vss sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* long PMOS diode: sets the top-source VDS
XMP_PB vpc vpc vdd vdd sg13_lv_pmos w=0.3u l=40u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
* copy of MP_PB for the NMOS cascode bias
XMP_NB vnc vpc vdd vdd sg13_lv_pmos w=0.3u l=40u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
* diode at the density of MN_K
XMN_NA vnc vnc nz vss sg13_lv_nmos w=0.5u l=1u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* dense diode: sink VDS = VGS(MN_O) + about 50 mV
XMN_NB nz nz vss vss sg13_lv_nmos w=0.5u l=32u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* CMFB: two NMOS pairs sense outp and outn against vcm with gates only
* sense tail, one ibo unit
XMN_CTp csp ibo vss vss sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* sense tail, one ibo unit
XMN_CTn csn ibo vss vss sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* sense device on outp
XMN_S1 cmx outp csp vss sg13_lv_nmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* sense device on vcm
XMN_S2 cmo vcm csp vss sg13_lv_nmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* sense device on outn
XMN_S3 cmx outn csn vss sg13_lv_nmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* sense device on vcm
XMN_S4 cmo vcm csn vss sg13_lv_nmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* fixed ibo/8 into the CMFB diode: halves the gain to cmo and doubles its pole
XMN_CF cfk ibo vss vss sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* cascode: holds MN_CF at the sink VDS (at 0.9 V it gave 44% more)
XMN_CFK cmo vnc cfk vss sg13_lv_nmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* CMFB diode (cmo), 2 units at ibo/4 nominal: MP_C gets half
XMP_CM cmo cmo vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 m=2
* dummy diode: equal VDS on the sense devices
XMP_CX cmx cmx vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 m=2
* estimated wire loads
Cw_fp fp vss 1f
Cw_fn fn vss 1f
Cw_tail tail vss 1f
Cw_outp outp vss 2f
Cw_outn outn vss 2f
Cw_cmo cmo vss 1f
Cw_vpr vpr vss 1f
.ends ota_term
