* ota_gyr: gyrator transconductor, Gm = I_tail/(4 n UT), about 17 uS at ib = 2.40 uA
* NMOS weak-inversion pair, folded cascode. The common-mode feedback owns the whole top source
* of each side (cmo -> cmi, tied above): it is the one CMFB of the filter node this cell drives,
* and can hold that node at vcm with every tail on the node anywhere from zero to its code-63
* value (the other cells on the node have fixed output sources, see ota_term).
* Mirrors are built from repeated unit devices (m on kit devices only): this kit's current per um
* of width changes by 2.7x between W = 1 um and 16 um, so only equal widths ratio correctly.
* Every copy of ib is a self-cascode unit (a long lower device under a wide upper device, gates
* tied), as the bias block's mirrors are: a single long device moves its current about 20 % with
* VDS in these models, and the tail sits 0.1 ... 0.24 V from its diode's VDS over the corners.
.subckt ota_gyr inp inn outp outn ib vcm cmo cmi vdd vss
* ib diode, upper device of the self-cascode unit: 8 units at 0.3 uA; W/L 16 against the lower device's 1/8 (128x) holds the lower VDS near 0.13 ... 0.22 V at every corner
XMN_D ib ib mn_d_s vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44e-12 ad=5.44e-12 ps=32.68e-06 pd=32.68e-06 m=8
* ib diode, lower device: 1/8 um, long for matching; every copy on ib has this lower device at the same VDS, so the copies ratio by unit count at any output VDS
XMN_DL mn_d_s ib vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-06 pd=2.68e-06 m=8
* tail, upper device: 8 units = ib; the self-cascode copies the diode within 0.998 ... 1.004 with its drain at 0.22 ... 0.41 V (ss_cold ... ff_hot; a single long device gave 0.850 ... 1.032)
XMN_T tail ib mn_t_s vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44e-12 ad=5.44e-12 ps=32.68e-06 pd=32.68e-06 m=8
* tail, lower device
XMN_TL mn_t_s ib vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-06 pd=2.68e-06 m=8
* pair: W/L 40, inversion coefficient 0.035 (tt) ... 0.063 (ss_cold, top code); L 0.3 um keeps input C at 25 fF a side and the fold pole high
XMN_Pp fn inp tail vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05
* pair, matched to MN_Pp
XMN_Pn fp inn tail vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05
* output sink, upper device: 4 units = ib/2 = 1.20 uA, branch current = pair drain current
XMN_Bp bp ib mn_bp_s vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44e-12 ad=5.44e-12 ps=32.68e-06 pd=32.68e-06 m=4
* output sink, lower device
XMN_BpL mn_bp_s ib vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-06 pd=2.68e-06 m=4
* output sink, matched to MN_Bp (upper device)
XMN_Bn bn ib mn_bn_s vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44e-12 ad=5.44e-12 ps=32.68e-06 pd=32.68e-06 m=4
* output sink, lower device
XMN_BnL mn_bn_s ib vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-06 pd=2.68e-06 m=4
* NMOS cascode: weak inversion, low VDSsat; L 0.5 um for gm ro (DC gain >= 55 dB)
XMN_Kp outp vnc bp vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
* NMOS cascode, matched
XMN_Kn outn vnc bn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
* PMOS cascode: weak inversion, short L for gm/C: fold pole about 165 MHz, 0.69 deg at 2 MHz
XMP_Kp outp vpc fp vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
* PMOS cascode, matched
XMP_Kn outn vpc fn vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
* top source, all of it on the CMFB: 14 units of 0.5/0.5 um, 2.4 uA nominal (I_tail/2 + branch),
* 3.5 x the cmo diode: range about 0.3 ... 4.5 uA against a need of 0.9 ... 3.6 uA
XMP_Tp fp cmi vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 m=14
* top source, matched
XMP_Tn fn cmi vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 m=14
* cascode gate biases (about 0.05 uA each, not ratio critical)
* narrow sink for the PMOS cascode bias, upper device: about 0.07 uA (0.028 ib), as before the self-cascode
XMN_PB vpc ib mn_pb_s vss sg13_lv_nmos w=4.8u l=1u ng=1 as=1.632e-12 ad=1.632e-12 ps=10.28e-06 pd=10.28e-06
* narrow sink, lower device: 0.3/10 um, sized by simulation for 0.028 ib (narrow devices do not ratio by W)
XMN_PBL mn_pb_s ib vss vss sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102e-12 ad=0.102e-12 ps=1.28e-06 pd=1.28e-06
* long PMOS diode: VSG above the cascode VSG by the top-source VDS (about 0.22 V)
XMP_PB vpc vpc vdd vdd sg13_lv_pmos w=0.5u l=42u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* copy of MP_PB: feeds the NMOS cascode bias (no zero-current state: vpc is set by MN_PB)
XMP_NB vnc vpc vdd vdd sg13_lv_pmos w=0.5u l=42u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* diode at the density of MN_K: cancels the cascode VGS
XMN_NA vnc vnc nz vss sg13_lv_nmos w=0.5u l=0.9u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* dense diode: sink VDS = its VGS (0.27 ... 0.33 V over the corners), room for the self-cascode sinks
XMN_NB nz nz vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* CMFB: two NMOS pairs sense outp and outn against vcm with gates only (no resistive load)
* sense tail: two ib units = ib/4 = 0.60 uA a pair; the cmo diode gets 0 ... 1.2 uA from them.
* Self-cascode like MN_D's units but with a 4/1 um upper device: not ratio critical (both halves
* of a sense pair share its tail, so the sensed level does not depend on its value), and the
* 16/1 um upper's drain on csp/csn cost the A nodes' CM loops 7 deg (loops at ff_hot: 51.5
* against 58.8 deg); the smaller upper also leaves the sense tail more VDS. Its lower device is
* 1/7.2 um (not 1/8) to keep the old ib/4 a pair with the smaller upper: the sense current sets
* the nodes' common-mode level (8 % less current put the outputs 10 mV low).
* The current is set by the CM loop's second pole: cmo carries the 28 top-source gates, and its
* diode's gm at 0.68 uA puts that pole near 30 MHz, twice the loop's unity gain
* sense tail, upper device
XMN_CTp csp ib mn_ctp_s vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=2
* sense tail, lower device (1/7.2 um, see above)
XMN_CTpL mn_ctp_s ib vss vss sg13_lv_nmos w=1u l=7.2u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-06 pd=2.68e-06 m=2
* sense tail, the other pair (upper device, 4/1 um as MN_CTp)
XMN_CTn csn ib mn_ctn_s vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=2
* sense tail, lower device
XMN_CTnL mn_ctn_s ib vss vss sg13_lv_nmos w=1u l=7.2u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-06 pd=2.68e-06 m=2
* sense device on outp; drain to the dummy diode. 1/4 um: moderate inversion, gm about 2/3 of
* weak inversion's, so the CM loop's transconductance is about 20 uS a side (see CM caps below)
XMN_S1 cmx outp csp vss sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* sense device on vcm; drain to the CMFB diode
XMN_S2 cmo vcm csp vss sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* sense device on outn; drain to the dummy diode
XMN_S3 cmx outn csn vss sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* sense device on vcm
XMN_S4 cmo vcm csn vss sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* fixed 0.08 uA (0.033 ib) into the CMFB diode, upper device: keeps cmo alive when both sense pairs steer away from it
XMN_CF cmo ib mn_cf_s vss sg13_lv_nmos w=4.8u l=1u ng=1 as=1.632e-12 ad=1.632e-12 ps=10.28e-06 pd=10.28e-06
* fixed CMFB current, lower device: 0.3/11 um, sized by simulation (narrow devices do not ratio by W)
XMN_CFL mn_cf_s ib vss vss sg13_lv_nmos w=0.3u l=11u ng=1 as=0.102e-12 ad=0.102e-12 ps=1.28e-06 pd=1.28e-06
* CMFB diode, 4 units, cascoded to the top sources' VDS (gate vpc, as MP_K): without it the
* diode sits at VSD 0.45 V against the tops' 0.2 V and the tops run 15 % low at ss_cold
XMP_CM cmd cmo vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 m=4
* cascode of the CMFB diode (its drain is cmo: a high-swing cascode diode)
XMP_CMK cmo vpc cmd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* dummy diode: gives MN_S1/S3 the VDS of MN_S2/S4 (DIBL would offset the sensed level)
XMP_CX cmx cmx vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 m=4
* common-mode compensation: a MIM from each output to vss (152 fF) is the CM loop's dominant
* pole: unity gain about 12 MHz on an A node, under the cmo pole (about 30 MHz) and the fold
* pole; B nodes carry Cc as well and run slower. It adds C/2 = 76 fF to the differential node,
* which the resonator's floating MIMs allow for
XCMp outp vss cap_cmim w=10u l=10u
XCMn outn vss cap_cmim w=10u l=10u
* drawn only inside the resonator (layout/resonator.py): its wiring comes with the extracted
* resonator, so no estimated wire loads here
.ends ota_gyr
