* ota_gyr: gyrator transconductor, Gm = I_tail/(4 n UT), about 17 uS at ib = 2.40 uA
* NMOS weak-inversion pair, folded cascode, CMFB with bounded authority (cmo -> cmi, tied above).
* Mirrors are built from repeated unit devices (m on kit devices only): this kit's current per um
* of width changes by 2.7x between W = 1 um and 16 um, so only equal widths ratio correctly.
.subckt ota_gyr inp inn outp outn ib vcm cmo cmi vdd vss
* ib diode: 8 units of 2/4 um at 0.3 uA, moderate inversion, long L for matching
XMN_D ib ib vss vss sg13_lv_nmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 m=8
* tail: 8 units, W 1.85 um: corrects the +9% of its higher VDS (0.37 V against 0.24 V of MN_D)
XMN_T tail ib vss vss sg13_lv_nmos w=1.85u l=4u ng=1 as=6.29e-13 ad=6.29e-13 ps=4.38e-06 pd=4.38e-06 m=8
* pair: W/L 40, inversion coefficient 0.035 (tt) ... 0.063 (ss_cold, top code); L 0.3 um keeps input C at 25 fF a side and the fold pole high
XMN_Pp fn inp tail vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05
* pair, matched to MN_Pp
XMN_Pn fp inn tail vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05
* output sink: 4 units = ib/2 = 1.20 uA, branch current = pair drain current
XMN_Bp bp ib vss vss sg13_lv_nmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 m=4
* output sink, matched to MN_Bp
XMN_Bn bn ib vss vss sg13_lv_nmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 m=4
* NMOS cascode: weak inversion, low VDSsat; L 0.5 um for gm ro (DC gain >= 55 dB)
XMN_Kp outp vnc bp vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
* NMOS cascode, matched
XMN_Kn outn vnc bn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
* PMOS cascode: weak inversion, short L for gm/C: fold pole about 165 MHz, 0.69 deg at 2 MHz
XMP_Kp outp vpc fp vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
* PMOS cascode, matched
XMP_Kn outn vpc fn vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
* fixed top source: 14 units of MP_R (0.5/0.5 um at 0.15 uA) = 2.1 uA = I_tail/2 + branch - CMFB share
XMP_Tp fp vpr vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 m=14
* fixed top source, matched
XMP_Tn fn vpr vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 m=14
* CMFB share: 3 units against 2 in MP_CM, 0.29 uA nominal (25% of the branch), 0.06 ... 0.5 uA at the CMFB rails
XMP_Cp fp cmi vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 m=3
* CMFB share, matched
XMP_Cn fn cmi vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 m=3
* PMOS reference for the top sources
* two MN_D units in series: ib/16 = 0.15 uA into the PMOS reference
XMN_Ra rn ib rm vss sg13_lv_nmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* reference, lower unit
XMN_Rb rm ib vss vss sg13_lv_nmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* cascode: holds MN_R at the VDS of MN_B (drain current here moves 25% per 0.5 V of VDS)
XMN_RK vpr vnc rn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* cascode: holds MP_R at the VDS of MP_T
XMP_RK vpr vpc rp vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* PMOS reference (high-swing cascode diode), the unit of MP_T
XMP_R rp vpr vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* cascode gate biases (about 0.05 uA each, not ratio critical)
* narrow sink for the PMOS cascode bias
XMN_PB vpc ib vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* long PMOS diode: VSG above the cascode VSG by the top-source VDS (about 0.22 V)
XMP_PB vpc vpc vdd vdd sg13_lv_pmos w=0.5u l=42u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* copy of MP_PB (gate vpc, not vpr: no zero-current state in the bias loop)
XMP_NB vnc vpc vdd vdd sg13_lv_pmos w=0.5u l=42u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* diode at the density of MN_K: cancels the cascode VGS
XMN_NA vnc vnc nz vss sg13_lv_nmos w=0.5u l=0.9u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* dense diode: sink VDS = its VGS, about 50 mV above VGS(MN_D); tracks MN_D over corners
XMN_NB nz nz vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* CMFB: two NMOS pairs sense outp and outn against vcm with gates only (no resistive load)
* sense tail: two MN_D units in series = ib/16 = 0.15 uA (narrow devices mirror 50% off here)
XMN_CTpa csp ib ctp vss sg13_lv_nmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* sense tail, lower unit
XMN_CTpb ctp ib vss vss sg13_lv_nmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* sense tail: two units in series
XMN_CTna csn ib ctn vss sg13_lv_nmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* sense tail, lower unit
XMN_CTnb ctn ib vss vss sg13_lv_nmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* sense device on outp; drain to the dummy diode
XMN_S1 cmx outp csp vss sg13_lv_nmos w=2u l=1u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* sense device on vcm; drain to the CMFB diode
XMN_S2 cmo vcm csp vss sg13_lv_nmos w=2u l=1u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* sense device on outn; drain to the dummy diode
XMN_S3 cmx outn csn vss sg13_lv_nmos w=2u l=1u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* sense device on vcm
XMN_S4 cmo vcm csn vss sg13_lv_nmos w=2u l=1u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* fixed 0.04 uA into the CMFB diode: keeps cmo alive at the rail
XMN_CF cmo ib vss vss sg13_lv_nmos w=0.3u l=8u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
* CMFB diode (cmo), 2 units, 0.19 uA nominal
XMP_CM cmo cmo vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 m=2
* dummy diode: gives MN_S1/S3 the VDS of MN_S2/S4 (DIBL would offset the sensed level by 25 mV)
XMP_CX cmx cmx vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 m=2
* common-mode compensation: MIM from each output to vss sets the CM loop's dominant pole, so that
* two or three CMFB loops adding on one node keep >= 45 deg (adds C/2 to the differential node)
XCMp outp vss cap_cmim w=3.6u l=3.6u
XCMn outn vss cap_cmim w=3.6u l=3.6u
* estimated wire loads
Cw_fp fp vss 2f
Cw_fn fn vss 2f
Cw_tail tail vss 1f
Cw_outp outp vss 3f
Cw_outn outn vss 3f
Cw_cmo cmo vss 1f
Cw_vpr vpr vss 1f
.ends ota_gyr
