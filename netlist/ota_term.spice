* ota_term: termination gT, Q compensation gQ and input gm_in. Gm = ib/(4 n UT).
* Tail from ib (0 ... 0.45 uA), output branch from ibo (0.30 uA, fixed): at ib = 0 the output
* stays live and high-impedance. Pair neutralised by cross-coupled dummies.
* No common-mode feedback of its own: the output shares a filter node with the ota_gyr that
* drives it, whose CMFB is the node's only one. The top sources are fixed at ib/2 + ibo/2 (a tail
* replica held at the tail's VDS, plus half the branch), so the cell injects no common-mode
* current at balance; what its mismatch or its input common mode leaves over (at most ib/2 a
* side) the node's CMFB takes up.
* Units: ib side 1/4 um at ib/2, ibo side 1/4 um at ibo/8 (equal widths only ratio correctly here).
.subckt ota_term inp inn outp outn ib ibo vcm vdd vss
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
* fixed top source = reference = ib/2 + ibo/2 (tail half + the branch)
XMP_Tp fp vpr vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* fixed top source, matched
XMP_Tn fn vpr vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* PMOS reference: ib/2 (MN_R1) + ibo/2 (MN_R2), cascoded to the VDS of the sinks and top sources
* one tail unit: ib/2, a replica of half the tail
XMN_R1 tr ib vss vss sg13_lv_nmos w=0.93u l=4u ng=1 as=3.162e-13 ad=3.162e-13 ps=2.54e-06 pd=2.54e-06
* replica pair device (gate vcm, same density as MN_P): holds MN_R1 at the tail VDS, so the top tracks the tail over corners and codes
XMN_RP vpr vcm tr vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
* four ibo units: ibo/2
XMN_R2 rn ibo vss vss sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 m=4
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
* estimated wire loads
Cw_fp fp vss 1f
Cw_fn fn vss 1f
Cw_tail tail vss 1f
Cw_outp outp vss 2f
Cw_outn outn vss 2f
Cw_vpr vpr vss 1f
.ends ota_term
