* comp: limiting continuous-time comparator with output offset storage (auto-zero).
* out = 1 when inp > inn (CMOS level, drives one logic input).
* Chain: S1 (NMOS pair on ib1, always on, resistive load, gain ~1.6) -> C1 -> S2 -> C2 -> S3 -> S3b
* -> C3 -> S4 (5-transistor amplifier, single-ended) -> S5 (common source) -> inverter -> out.
* S2..S5 run on ib2 (trim only) when en = 1. While az = 1 the inputs of S2, S3 and S4 are held at
* vref through long-channel switches, so C1..C3 store the output offsets of S1 (with the input's own
* DC offset), S2, S3 + S3b. Left: S4/S5's offset over the ~100 gain ahead, and C3's switch charge.
* en = 0: ib2's mirror gate is grounded (S2..S5 and vref draw nothing), z -> vdd, w5 -> 0, out = 1.
* Every storage node behind C1..C3 has a DC path in every mode: a 0.15u/6u PMOS to vref, gated
* from vtap (a tap on vref's resistor), bulk at vref. Its conductance is a few pS at ff_hot (high-pass
* slower than 10 ms behind C1..C3), far less cold. In use (en = 0) vref = vtap = vdd and the nodes sit
* at vdd. Limitation: in trim, the gate leakage of S2..S4's pairs (0.1-1.5 pA) exceeds what this path
* can source, so an en = 1 operating point without az has the nodes sagging below vref (after seconds,
* not within a trim of 0.35 ms); az puts them back at vref.
.subckt comp inp inn out en az ib1 ib2 vdd vss

* ---- local logic: complements of en and az (static CMOS, no current at rest)
* minimum logic inverters: they drive only switch gates
XMie_p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMie_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMia_p azb az vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMia_n azb az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* release sequence: C1 opens on az's fall, C2 ~50 ns later, C3 ~50 ns after that, so the charge each
* opening switch leaves is amplified and stored by the next, still closed, stage; only C3's
* switch charge is left, divided by the gain ahead of it. Each delay cell: a starved inverter
* (0.5u/20u PMOS, ~1 uA) charging 80 fF, then a logic inverter; the rise of az passes at once.
XMd1p n1 az vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd1n n1 az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCd1 n1 vss cap_cmim w=7.3u l=7.3u
XMd2p az2 n1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd2n az2 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd3p az2b az2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd3n az2b az2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd4p n2 az2 vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd4n n2 az2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCd2 n2 vss cap_cmim w=7.3u l=7.3u
XMd5p az3 n2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd5n az3 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd6p az3b az3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd6n az3b az3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- S1: input stage on ib1 (1 uA PTAT in), tail 2 uA (the 2 uA supply allowance; 2.03 uA at tt)
* ib1 diode: L = 2 um for a matched, low-mismatch 1:2 mirror in weak inversion
XMb1 ib1 ib1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail, two copies of the diode (2 uA): repeated, not W-scaled, so the ratio matches
XMt1a t1 ib1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1b t1 ib1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair: W/L = 4/0.3 puts 1 uA near weak inversion (gm ~ 27 uS) with a small gate (6.5 fF)
XM1a x1n inp t1 vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1b x1p inn t1 vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* loads 60 kOhm (rhigh): gain ~1.6 only, to keep S1's pole (60k x ~22 fF ~ 1.3 ns) fast; the
* gain is made on ib2 behind it, and the offsets behind S1 are stored there too
XR1a vdd x1n vss rhigh w=0.5u l=18.4u
XR1b vdd x1p vss rhigh w=0.5u l=18.4u

* ---- ib2 mirror (trim only), gated by en
* ib2 diode, L = 1 um; the gain stages are copies of it
XMb2 ib2 ib2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* en = 0: grounds the mirror gate, every ib2 copy is off (ib2 itself is zero in use)
XMoff ib2 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bypass of the ib2 line, 0.5 pF to vss (the diode's and the copies' source): at each output edge
* w5 swings rail to rail on the drain of S5's sink (a copy on this line) and kicks the shared,
* high-impedance line through its gate-drain overlap; the cap halves the kick (design review
* CB-1). The kicked diode line was where ngspice's Newton failed at slow output edges ('timestep
* too small'; benches/blocks/comp_slow.sp, doc/failures.md). The line settles within 0.7 us of en
* rising, and en rises 4 us or more before az.
XCib2 ib2 vss cap_cmim w=18u l=18u

* ---- vref: replica of a gain-stage half (10 uA into 35 kOhm): the held level of S2..S4 inputs,
* it tracks their output common mode, so every stage sees the same input level
XMtr vref ib2 vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* the 35 kOhm split by a tap 4/5 of the way up: vtap = vref + 0.8 x (vdd - vref), 0.19-0.32 V above
* vref over the corners in trim (en = 1); vtap = vref = vdd in use (en = 0)
XRra vdd vtap vss rhigh w=0.5u l=2.1u
XRrb vtap vref vss rhigh w=0.5u l=8.5u

* ---- C1 (output offset store of S1): 0.5 pF, so a few fC of switch charge is < 10 uV differential
XC1p x1p y2p cap_cmim w=18u l=18u
XC1n x1n y2n cap_cmim w=18u l=18u
* az switches of S2's inputs: long channel (L = 1 um); 0.5u wide: R_on << 4 us / 0.5 pF, small charge
XMs2pn y2p az vref vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2pp y2p azb vref vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2nn y2n az vref vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2np y2n azb vref vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* DC path of C1's storage nodes, present in every mode: PMOS 0.15u/6u from the node to vref,
* gate at vtap (0.19-0.32 V reverse Vgs in trim): under 10 pS at ff_hot, far less at tt and ss_cold,
* so the high-pass it forms with C1 is slower than 10 ms; bulk at vref: no reverse junction
XMry2p y2p vtap vref vref sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMry2n y2n vtap vref vref sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- S2: gain ~4, 35 kOhm loads (0.35 V drop), pole ~0.4 ns; tail 20 uA (a 10u copy of the 1u
* diode carries x20 in this kit: narrow-width effect and Vds)
XMt2 t2 ib2 vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* pair: 2u/0.13u, the smallest gate (with its Miller Cgd) S1 can drive fast; its offset is on C2
XM2a x2n y2p t2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2b x2p y2n t2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR2a vdd x2n vss rhigh w=0.5u l=10.7u
XR2b vdd x2p vss rhigh w=0.5u l=10.7u

* ---- C2 (output offset store of S2): 0.2 pF is enough behind a gain of ~6
XC2p x2p y3p cap_cmim w=11.6u l=11.6u
XC2n x2n y3n cap_cmim w=11.6u l=11.6u
* az switches of S3's inputs (as S2's)
XMs3pn y3p az2 vref vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs3pp y3p az2b vref vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs3nn y3n az2 vref vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs3np y3n az2b vref vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* DC path of C2's storage nodes, present in every mode: PMOS 0.15u/6u from the node to vref,
* gate at vtap (0.19-0.32 V reverse Vgs in trim): under 10 pS at ff_hot, far less at tt and ss_cold,
* so the high-pass it forms with C2 is slower than 10 ms; bulk at vref: no reverse junction
XMry3p y3p vtap vref vref sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMry3n y3n vtap vref vref sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- S3: copy of S2
XMt3 t3 ib2 vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM3a x3n y3p t3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3b x3p y3n t3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR3a vdd x3n vss rhigh w=0.5u l=10.7u
XR3b vdd x3p vss rhigh w=0.5u l=10.7u

* ---- S3b: copy of S2, DC-coupled: S3's output level is vref's, so S3b's input sits where S2's
* does; C3 stores S3b's offset with S3's
XMt3b t3b ib2 vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM3c x3bn x3p t3b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3d x3bp x3n t3b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR3c vdd x3bn vss rhigh w=0.5u l=10.7u
XR3d vdd x3bp vss rhigh w=0.5u l=10.7u

* ---- C3 (output offset store of S3 and S3b): 0.2 pF
XC3p x3bp y4p cap_cmim w=11.6u l=11.6u
XC3n x3bn y4n cap_cmim w=11.6u l=11.6u
XMs4pn y4p az3 vref vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs4pp y4p az3b vref vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs4nn y4n az3 vref vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs4np y4n az3b vref vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* DC path of C3's storage nodes, present in every mode: PMOS 0.15u/6u from the node to vref,
* gate at vtap (0.19-0.32 V reverse Vgs in trim): under 10 pS at ff_hot, far less at tt and ss_cold,
* so the high-pass it forms with C3 is slower than 10 ms; bulk at vref: no reverse junction
XMry4p y4p vtap vref vref sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMry4n y4n vtap vref vref sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- S4: differential to single-ended, tail 20 uA (slews z at ~2 V/ns); inputs crossed so that
* z rises when inp > inn
XMt4 t4 ib2 vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM4a z y4n t4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4b d4 y4p t4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* PMOS mirror: L = 0.3 um, not minimum: S4 x S5 gain must place w5's trip within ~1 mV of S4's
* balance at every corner (with 0.13 um it sat 0.2 mV input-referred off at ff_hot)
XM4c d4 d4 vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4d z d4 vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* en = 0: holds z at vdd, so S5's PMOS is off
XMzu z en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- S5: common-source PMOS, a copy of S4's mirror device: at balance (z = d4) it carries S4's
* half current (10 uA) into an equal NMOS sink, so its trip point tracks S4's output level and
* w5 swings rail to rail; w5 falls when inp > inn
XM5 w5 z vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* sink: 5.8u against the 1u ib2 diode (~11.6 uA, a little over S4's half current): places w5's trip
* at S4's balance; residual after az -4 / -1 / +4 uV at tt / ss_cold / ff_hot (5u: +16 / +2 / +127)
XMt5 w5 ib2 vss vss sg13_lv_nmos w=5.8u l=1u ng=1 as=1.97p ad=1.97p ps=12.28u pd=12.28u
* en = 0: holds w5 at 0, so out = 1 and nothing floats
XMwd w5 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- output inverter: out = 1 when inp > inn; 1u/0.5u: the size of the logic input it drives,
* so it loads w5 lightly (w5's rise, on S5's 10 uA margin, is the slow edge of the chain)
XMo_p out w5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo_n out w5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- estimated wire loads (schematic only)
Cw_x1p x1p vss 2f
Cw_x1n x1n vss 2f
Cw_y2p y2p vss 1f
Cw_y2n y2n vss 1f
Cw_x2p x2p vss 2f
Cw_x2n x2n vss 2f
Cw_y3p y3p vss 1f
Cw_y3n y3n vss 1f
Cw_x3p x3p vss 2f
Cw_x3n x3n vss 2f
Cw_x3bp x3bp vss 2f
Cw_x3bn x3bn vss 2f
Cw_y4p y4p vss 1f
Cw_y4n y4n vss 1f
Cw_z z vss 1f
Cw_w5 w5 vss 1f
Cw_out out vss 3f
Cw_vref vref vss 5f
Cw_vtap vtap vss 2f
.ends comp
