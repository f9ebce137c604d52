* ota_term: termination gT, Q compensation gQ and input gm_in. Gm = ib/(4 n UT).
* Tail from ib (0 ... 0.45 uA), output branch from ibo (0.30 uA, fixed): at ib = 0 the output
* stays live and high-impedance. Pair neutralised by cross-coupled dummies.
* No common-mode feedback of its own: the output shares a filter node with the ota_gyr that
* drives it, whose CMFB is the node's only one. The top sources are fixed at ib/2 + ibo/2 (a tail
* replica held at the tail's VDS, plus half the branch), so the cell injects no common-mode
* current at balance; what its mismatch or its input common mode leaves over (at most ib/2 a
* side) the node's CMFB takes up.
* Units: ib side a self-cascode unit (2/16 um under 16/1 um, gates tied, as ota_gyr and the bias block)
* at ib/2, ibo side 1/4 um at ibo/8 (equal widths only ratio correctly here). The ibo sinks and
* their reference copy MN_R2 sit at equal VDS (both under cascodes), so the node's balance holds
* without self-cascodes there.
.subckt ota_term inp inn outp outn ib ibo vcm vdd vss
* ib diode, upper device of the self-cascode unit (2 units at ib/2; W/L 16 over the lower 2/16 um)
XMN_D ib ib mn_d_s vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44e-12 ad=5.44e-12 ps=32.68e-06 pd=32.68e-06 m=2
* ib diode, lower device: 2/16 um, 32 um2 (four times ota_gyr's unit: gT1 against gT2 sets the ladder's
* end asymmetry, 4 % sigma with 1/8 um units); every copy of ib has it at the same VDS
XMN_DL mn_d_s ib vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-06 pd=4.68e-06 m=2
* tail, upper device: 2 units = ib; copies the diode within 0.997 ... 1.02 over the corners at 0.15 ... 0.45 uA
* (a single long device gave 0.85 ... 1.10); at ff_hot below 0.1 uA the diode's upper device leaves
* saturation (VGS under 4 UT) and the copy rises: 1.026 at 0.1 uA, about 1.05 at 0.05 uA (gQ's low codes)
XMN_T tail ib mn_t_s vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44e-12 ad=5.44e-12 ps=32.68e-06 pd=32.68e-06 m=2
* tail, lower device
XMN_TL mn_t_s ib vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-06 pd=4.68e-06 m=2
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
* one tail unit: ib/2, a replica of half the tail (upper device)
XMN_R1 tr ib mn_r1_s vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44e-12 ad=5.44e-12 ps=32.68e-06 pd=32.68e-06
* replica, lower device
XMN_R1L mn_r1_s ib vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-06 pd=4.68e-06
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
* no estimated wire loads here: as gQ it is drawn inside the resonator (layout/resonator.py);
* as gm_in, gT1 and gT2 the filter carries their wire loads on its nets
.ends ota_term
