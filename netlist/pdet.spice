* pdet: peak (amplitude) detector for the Q search.
* OUTPUT SIGN: pdet.out rises with the input amplitude (the comparator after it relies on that sign).
* inp/inn -> series MIM (1 pF) -> preamp A (NMOS pair, gain ~8) -> series MIM (0.75 pF) -> preamp B (gain ~6) ->
* full-wave rectifier (source-coupled NMOS followers: the common source follows max(vp, vn)) ->
* two RC sections (~0.56 us each; the second 4x the R on a quarter of the C) -> out (single-ended, about 0.5 ... 0.9 V: inside comp's input range).
* Each preamp's input bias node is set by rst = 1 (long-channel switches; A's to vb, B's to vab)
* and then held by a pseudo-resistor (two back-to-back diode-connected PMOS, > 10 GOhm near zero
* volts). Third cut: B is AC-coupled, so A's output offset (about 44 x 1.4 mV sigma through both
* preamps when DC-coupled) is stored at rst's release and no longer drives the rectifier to one
* side: a detector whose A pair was 4.5 to 7.5 mV off had lost 40 % to all of its gain (design
* review NR-8; review AC in doc/design_review.rst).
* ib (1 uA PTAT, trim only) is mirrored to every stage; en = 0 grounds the mirror: no current.
.subckt pdet inp inn out en rst ib vdd vss

* ---- local logic: complements of en and rst (static CMOS, minimum size: drive gates only)
XMie_p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMie_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMir_p rstb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMir_n rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- bias: every copy of ib is made of one unit finger, 1.5u/3u (0.5 uA at the diode's density), so
* the ratios are finger counts (third cut: a 1u/1u diode and 4u/1u copies left the tails' sigma at
* 6-8 %, hence the gain's: pdet_gain, NR-8); the diode is 2 fingers (9 um2, sigma(Vt) 1.3 mV)
XMb ib ib vss vss sg13_lv_nmos w=3u l=3u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* en = 0: grounds the mirror gate, every copy is off (ib itself is zero in use)
XMoff ib enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- vb: input bias level = one pair-type diode over one tail-type diode at 1 uA, so preamp A's
* tail keeps a full Vgs of headroom at every corner (vb ~ 0.55 ... 0.75 V)
* 1 uA: 2 unit fingers, as the diode
XMvs pvb ib vss vss sg13_lv_nmos w=3u l=3u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMvp1 pvb pvb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMvp2 vb pvb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMvd1 vb vb vbm vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* the tail-type diode: 2 unit fingers at 1 uA, the tails' own current density
XMvd2 vbm vbm vss vss sg13_lv_nmos w=3u l=3u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ---- input coupling: 1 pF MIM per side: blocks the pins' DC offset (DR-5); against ~40 fF of
* gate load it passes 96% of the tone. Top plate on the pin.
XCip inp ga cap_cmim w=25.8u l=25.8u
XCin inn gb cap_cmim w=25.8u l=25.8u
* reset switches (rst = 1): long channel, 4u wide: R_on ~ 2 (tt) ... 4 (ss) kOhm. While rst = 1 the
* gate carries R_on x C_in x d(vin)/dt of the tone, which is left as offset at release: 4 ns x
* 2 pi 2 MHz x 8 mV = 0.2 mV at ss_cold (a 0.5u switch left 1.5 mV). rst falls on a clk edge.
XMrpn ga rst vb vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrpp ga rstb vb vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrnn gb rst vb vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrnp gb rstb vb vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* hold: pseudo-resistors vb -> ga and vb -> gb, two diode-connected PMOS back to back (L = 4 um):
* with the 1 pF input cap the bias time constant is far above the 200 us of a trim
XMhpa hpm hpm vb vb sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhpb hpm hpm ga ga sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhna hnm hnm vb vb sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhnb hnm hnm gb gb sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- preamp A: tail 5 uA (10 unit fingers), pair 10u/1u: weak inversion, gm ~ 65 uS, sigma(Vos)
* ~ 1.4 mV (pdet_gain, tt; it is amplified with the signal; the swapped second Q search cancels
* it). Its area sets cin (46 of 57 fF): the pair cannot grow to cut the offset
XMta ta ib vss vss sg13_lv_nmos w=15u l=3u ng=10 as=5.1p ad=5.1p ps=30.68u pd=30.68u
XMa1 an ga ta vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMa2 ap gb ta vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* loads 165 kOhm rppd (second cut 150k, was 110k; third cut +10 % for the coupling's loss to B's gate
* side, review AC-2): gain ~9 with a ~0.3 V drop; pole 165k x ~90 fF ~ 15 ns (far above 2 MHz);
* rppd, not rhigh: rhigh spans 72k ... 160k over the corners (gain, hence slope, 7x apart), rppd +/-9%;
* total ~45 puts ~200 mV peak per side on the rectifier, 6 nUT: near-linear full-wave
XRa1 vdd an vss rppd w=0.5u l=330u
XRa2 vdd ap vss rppd w=0.5u l=330u

* ---- coupling A -> B (third cut): 0.75 pF MIM per side against ~83 fF on B's gate side (B's
* Miller Cgd, the switch and pseudo-resistor junctions) passes ~90 % (0.5 pF passed 86 %, review
* AC-2); top plate on B's gate, bottom plate on A's low-impedance output (review AC-8)
XCbp gbp ap cap_cmim w=22.35u l=22.35u
XCbn gbn an cap_cmim w=22.35u l=22.35u
* vab: B's input bias at A's output common mode, vdd - 0.38 ... 0.51 V (one 1 uA copy, 2 unit fingers,
* into 375 kOhm rppd; the copy runs 1.2 to 1.4 uA at its VDS), so B's pair sits as it did DC-coupled
XRab vdd vab vss rppd w=0.5u l=750u
XMab vab ib vss vss sg13_lv_nmos w=3u l=3u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* reset to vab on rst (the same edge as the input's reset): PMOS only, 4u/1u as the input's reset;
* at vab = vdd - 0.4 V an NMOS would hardly conduct and would only add its charge (review AC-5)
XMspp gbp rstb vab vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsnp gbn rstb vab vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* hold: pseudo-resistors vab -> gbp and vab -> gbn, as at the input (L = 4 um): 2 GOhm (ff_hot) to
* 150 GOhm (tt) with 0.75 pF: high-pass corner far below 2 MHz; over the Q search B's input moves
* 0.2 mV (tt) to 1 mV (ff_hot), the detectors' difference 0.2 mV (review AC-6)
XMgpa gpm gpm vab vab sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgpb gpm gpm gbp gbp sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgna gnm gnm vab vab sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgnb gnm gnm gbn gbn sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- preamp B: copy of A with the 110 kOhm loads, AC-coupled (input at vab); its loads set out's level
* tail 5 uA at the diode's VDS, 4.1 (ss_cold) ... 7.1 uA (ff_hot) at its own higher VDS: 10 fingers
XMtb tb ib vss vss sg13_lv_nmos w=15u l=3u ng=10 as=5.1p ad=5.1p ps=30.68u pd=30.68u
XMb1 bn gbp tb vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMb2 bp gbn tb vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRb1 vdd bn vss rppd w=0.5u l=216u
XRb2 vdd bp vss rppd w=0.5u l=216u

* ---- rectifier: source-coupled followers, tail ~2.5 uA (5 unit fingers); 10u/0.5u keeps them in weak inversion, so
* with ~100 mV peak per side (3-5 nUT) the common source tracks max(bp, bn) (full wave)
XMtr vs ib vss vss sg13_lv_nmos w=7.5u l=3u ng=5 as=2.55p ad=2.55p ps=15.68u pd=15.68u
XMr1 vdd bp vs vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMr2 vdd bn vs vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- filter: two RC sections of ~0.56 us each (rhigh is 1.45x at ss_cold, 0.66x at ff_hot: settling
* there, ripple here); 4 MHz ripple ~1/400 of the rectified swing, set by the product of the two
* time constants. Third cut: the second section is 4x the resistance on a quarter of the capacitance
* (same product, same ripple), so it hardly loads the first: slow pole 1.64 RC instead of 2.62 RC
* for two equal sections, 1 % of a step in ~8 RC instead of ~12.5 RC (pdet_step settle_us at ss_cold
* 11 -> 8 us). 0.5 pF still swamps comp_am's input; kT/C on out 91 uV rms
XRf1 vs f1 vss rhigh w=0.5u l=86.5u
XCf1 f1 vss cap_cmim w=36.5u l=36.5u
XRf2 f1 out vss rhigh w=0.5u l=346u
XCf2 out vss cap_cmim w=18.25u l=18.25u

* ---- estimated wire loads (schematic only)
Cw_ga ga vss 2f
Cw_gb gb vss 2f
Cw_an an vss 2f
Cw_ap ap vss 2f
Cw_bn bn vss 2f
Cw_bp bp vss 2f
Cw_vs vs vss 2f
Cw_out out vss 5f
* B's gates: the coupling MIMs' top plates and the reset and hold devices (review AC-8)
Cw_gbp gbp vss 6f
Cw_gbn gbn vss 6f
Cw_vab vab vss 2f
.ends pdet
