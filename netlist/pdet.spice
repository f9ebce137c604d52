* pdet: peak (amplitude) detector for the Q search.
* OUTPUT SIGN: pdet.out rises with the input amplitude (the comparator after it relies on that sign).
* inp/inn -> series MIM (1 pF) -> preamp A (NMOS pair, gain ~7) -> preamp B (gain ~7) ->
* full-wave rectifier (source-coupled NMOS followers: the common source follows max(vp, vn)) ->
* two RC poles (~0.8 us each) -> out (single-ended, about 0.5 ... 0.9 V: inside comp's input range).
* The preamp's input bias node is set to vb by rst = 1 (long-channel switches) and then held by a
* pseudo-resistor (two back-to-back diode-connected PMOS, > 10 GOhm near zero volts).
* ib (1 uA PTAT, trim only) is mirrored to every stage; en = 0 grounds the mirror: no current.
.subckt pdet inp inn out en rst ib vdd vss

* ---- local logic: complements of en and rst (static CMOS, minimum size: drive gates only)
XMie_p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMie_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMir_p rstb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMir_n rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- bias: ib diode (1u/1u; in this kit a 2u/1u copy carries ~4 uA, a 1u/1u copy ~1 uA)
XMb ib ib vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* en = 0: grounds the mirror gate, every copy is off (ib itself is zero in use)
XMoff ib enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- vb: input bias level = one pair-type diode over one tail-type diode at 1 uA, so preamp A's
* tail keeps a full Vgs of headroom at every corner (vb ~ 0.55 ... 0.75 V)
XMvs pvb ib vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMvp1 pvb pvb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMvp2 vb pvb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMvd1 vb vb vbm vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMvd2 vbm vbm vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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

* ---- preamp A: tail ~5 uA (4u/1u copy), pair 10u/1u: weak inversion, gm ~ 65 uS, sigma(Vos)
* ~ 1 mV (it is amplified with the signal; the swapped second Q search cancels it)
XMta ta ib vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMa1 an ga ta vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMa2 ap gb ta vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* loads 150 kOhm rppd (second cut, was 110k: slope 0.36 mV/% at ff_hot, now 0.60): gain ~9 with a ~0.28 V drop; pole 110k x ~70 fF ~ 8 ns (far above 2 MHz);
* rppd, not rhigh: rhigh spans 72k ... 160k over the corners (gain, hence slope, 7x apart), rppd +/-9%;
* total ~50 puts ~200 mV peak per side on the rectifier, 6 nUT: near-linear full-wave
XRa1 vdd an vss rppd w=0.5u l=300u
XRa2 vdd ap vss rppd w=0.5u l=300u

* ---- preamp B: copy of A with the 110 kOhm loads, DC-coupled (input at vdd - 0.3 V); its loads set out's level
XMtb tb ib vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb1 bn ap tb vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMb2 bp an tb vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRb1 vdd bn vss rppd w=0.5u l=216u
XRb2 vdd bp vss rppd w=0.5u l=216u

* ---- rectifier: source-coupled followers, tail ~2.5 uA (2u/1u copy); 10u/0.5u keeps them in weak inversion, so
* with ~100 mV peak per side (3-5 nUT) the common source tracks max(bp, bn) (full wave)
XMtr vs ib vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr1 vdd bp vs vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMr2 vdd bn vs vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- filter: two RC poles of ~0.56 us (280 kOhm rhigh, 2 pF MIM; second cut, was 0.8 us: 13 us settling at ss_cold): settles to 1% of a step in
* ~10 us (rhigh is 1.45x at ss_cold, 0.66x at ff_hot: settling there, ripple here); 4 MHz ripple
* ~1/400 of the rectified swing
XRf1 vs f1 vss rhigh w=0.5u l=86.5u
XCf1 f1 vss cap_cmim w=36.5u l=36.5u
XRf2 f1 out vss rhigh w=0.5u l=86.5u
XCf2 out vss cap_cmim w=36.5u l=36.5u

* ---- estimated wire loads (schematic only)
Cw_ga ga vss 2f
Cw_gb gb vss 2f
Cw_an an vss 2f
Cw_ap ap vss 2f
Cw_bn bn vss 2f
Cw_bp bp vss 2f
Cw_vs vs vss 2f
Cw_out out vss 5f
.ends pdet
