* comp: limiting continuous-time comparator with output offset storage (auto-zero), second cut.
* out = 1 when inp > inn (CMOS level, drives one logic input).
* Chain: S1 (NMOS pair on ib1, always on, PMOS diode loads, gain ~3) -> C1 -> S2 -> C2
* -> S4 (5-transistor amplifier, single-ended) -> S5 (common source, trip = S4's balance) = out.
* S5 drives out directly (PMOS up, 2 uA ib2 sink down): no inverter, one saturating stage fewer
* per decision (each cascaded saturating stage cost ~17 Newton iterations per output edge).
* S2: NMOS pair with PMOS diode || cross-coupled loads (2:1 fingers), gain ~5 at 4 uA.
* S2, S4, S5 and vref run on ib2 (trim only) when en = 1: ~13 uA (the first cut drew ~90 uA).
* No kit resistor, no delay cell: while az = 1 the inputs of S2 and S4 are held at vref by
* long-channel transmission gates, so C1, C2 store the output offsets of S1 (with the input's own DC
* offset) and S2. Both gates open together on az's fall (one clock edge): their charges
* are equal on both sides (common mode); what is left is S4/S5's offset over the gain ahead.
* en = 0: ib2's mirror gate is grounded (S2..S5 and vref draw nothing), z -> vdd, out = 0.
.subckt comp inp inn out en az ib1 ib2 vdd vss

* ---- local logic: complements of en and az (static CMOS, no current at rest)
* minimum logic inverters: they drive only switch gates
XMie_p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMie_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMia_p azb az vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMia_n azb az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- S1: input stage on ib1 (1 uA PTAT in), tail 2 uA (the 2 uA supply allowance)
* ib1 diode: L = 2 um for a matched 1:2 mirror in weak inversion
XMb1 ib1 ib1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail, two copies of the diode (2 uA): repeated, not W-scaled, so the ratio matches
XMt1a t1 ib1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1b t1 ib1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair: W/L = 4/0.3 puts 1 uA near weak inversion (gm ~ 27 uS) with a small gate (6.5 fF)
XM1a x1n inp t1 vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1b x1p inn t1 vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* loads: PMOS diodes, 0.5u/1u: strong inversion at 1 uA (gm ~ 12 uS), gain ~2 with a small gate,
* so S1's pole stays near 1 ns; no kit resistor (r3_cmc) in the comparator
XM1c x1n x1n vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1d x1p x1p vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- ib2 mirror (trim only), gated by en
* ib2 diode, 1u/1u; every ib2 copy is a repeated 1u/1u finger (1 uA each), ratios by count
XMb2 ib2 ib2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* en = 0: grounds the mirror gate, every ib2 copy is off (ib2 itself is zero in use)
XMoff ib2 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- vref: replica of a gain-stage half (2 uA into three diode-connected load fingers): the held
* level of the S2..S4 inputs equals the S2 output common mode at every corner
XMtra vref ib2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtrb vref ib2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrd1 vref vref vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrd2 vref vref vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrd3 vref vref vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- C1 (output offset store of S1): 0.2 pF against ~6 fF of S2 gate: 97% of the signal passes
XC1p x1p y2p cap_cmim w=11.6u l=11.6u
XC1n x1n y2n cap_cmim w=11.6u l=11.6u
* az gates of S2's inputs: L = 1 um (low leakage over 200 us), 0.5u wide: R_on x 0.2 pF << 4 us
XMs2pn y2p az vref vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2pp y2p azb vref vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2nn y2n az vref vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2np y2n azb vref vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- S2: tail 4 uA (four 1u/1u copies)
XMt2a t2 ib2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2b t2 ib2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2c t2 ib2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2d t2 ib2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pair 2u/0.3u: weak inversion at 2 uA (gm ~ 55 uS), gate ~5 fF; its offset is stored on C2
XM2a x2n y2p t2 vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2b x2p y2n t2 vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* loads: two diode fingers || one cross-coupled finger (1u/0.5u each): the cross finger cancels
* half the diodes' conductance, gain ~5; a finger ratio, so it holds over the corners; the
* load conductance stays positive (no latch) at any finger mismatch below 50%
XM2c x2n x2n vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2d x2n x2n vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2e x2n x2p vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2f x2p x2p vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2g x2p x2p vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2h x2p x2n vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- C2 (output offset store of S2): 0.1 pF, ~95% of the signal into S4's gate
XC2p x2p y4p cap_cmim w=8.2u l=8.2u
XC2n x2n y4n cap_cmim w=8.2u l=8.2u
XMs3pn y4p az vref vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs3pp y4p azb vref vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs3nn y4n az vref vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs3np y4n azb vref vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u



* ---- S4: differential to single-ended, tail 4 uA; z falls when inp > inn
XMt4a t4 ib2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt4b t4 ib2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt4c t4 ib2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt4d t4 ib2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4a z y4p t4 vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4b d4 y4n t4 vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS mirror 1u/0.5u: gain ~30 with the pair; S5's device is a copy of it
XM4c d4 d4 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4d z d4 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* en = 0: holds z at vdd, so S5's PMOS is off
XMzu z en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- S5: common-source PMOS, a copy of S4's mirror device: at balance (z = d4) it carries S4's
* half current (2 uA) into an equal sink, so its trip point tracks S4's balance at every corner;
* out swings rail to rail and rises when inp > inn (S4's inputs are crossed for this)
XM5 out z vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt5a out ib2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt5b out ib2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* en = 0: holds out at 0, nothing floats
XMwd out enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u


* ---- estimated wire loads (schematic only)
Cw_x1p x1p vss 2f
Cw_x1n x1n vss 2f
Cw_y2p y2p vss 1f
Cw_y2n y2n vss 1f
Cw_x2p x2p vss 2f
Cw_x2n x2n vss 2f
Cw_y4p y4p vss 1f
Cw_y4n y4n vss 1f
Cw_z z vss 1f
Cw_out out vss 3f
Cw_vref vref vss 5f
.ends comp
