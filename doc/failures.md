# Design failures

Each failure met while building Cantrim: what failed, its cause, its fix. Figures come from
schematic simulation unless a line says otherwise.

## Bias and DACs

- **Mirror copies 15 to 20 % high.** A plain L = 8 um NMOS 1:1 copy gave 0.341 uA for 0.287 uA;
  a self-cascode with a short (0.5 um) upper device was still 15 % high. Cause: at these low
  currents the kit's lv devices change their current strongly with drain voltage, even at long
  L (about 20 % from VDS 0.26 to 0.83 V). Fix: self-cascode pairs in every mirror of `bias` and
  `idac6`, the upper device long (L >= 1 um PMOS, 4 um NMOS) and about 16 x the lower's W/L:
  copies hold within 1 % from 0.2 to 1.2 V (bias_currents.sp, tt, ss_cold, ff_hot).
- **Width-scaled ratios wrong by up to 4 x.** A 40 um single-finger PMOS carried 1.16 uA where a
  10 um finger carried 3.0 uA at the same bias, so the gyrator tails came out at I_F/4. Cause:
  the model's current per um depends on the finger width. Fix: ratios by finger count of one
  finger per mirror family; fractions by finger length at L >= 4 um.
- **Fractions by 1/L alone 3 to 8 % off** (+3.9 % on the 0.1 uA finger, +7.8 % on the q copy).
  Fix: those lengths set by simulation (5.9 um), and the q copy a pure finger ratio of 1/7.

## Simulation time of the trim run

- **The whole-circuit transient ran at 16 us of circuit time in 90 s** (tt, first cut): the
  390 us trim would have taken about 37 CPU minutes against the plan's 12. Cause: about 1,050
  MOSFETs at about 4 us of model evaluation each per Newton iteration (measured on a 200-device
  deck: 4.3 us), 81 repeated DAC units per DAC among them, and reltol 1e-4. Fix: each DAC
  segment is one device of 8 (4, 2, 1) unit fingers with one switch of as many fingers (786
  MOSFETs in cantrim_core); the trim transient runs at reltol 1e-3 with a 20 ns maximum step.
  The first 10 us then took 4,846 iterations against 13,633 (tt).

## Transconductors and output buffer

- **Mirror ratios off by 25 to 60 %.** Cause: the kit's current per um of width changes 2.7 x
  between W = 1 and 16 um. Fix: equal-width unit devices; two units in series for half a unit.
- **Output common mode up to 80 mV off.** Cause: drain current rises about 8 % per 0.15 V of VDS
  even at L = 4 um. Fix: cascoded references, a width-corrected tail, a replica pair device
  (MN_RP) feeding the reference in `ota_term`, L = 16 um units in `obuf`.
- **ss_cold operating point with the outputs at 0 V.** Cause: the bias loop vpr, MP_NB, vnc,
  MN_RK had a zero-current state. Fix: MP_NB takes its gate from vpc.
- **CMFB sensed level 25 mV off.** Cause: unequal VDS on the sense devices. Fix: a dummy diode
  on the outer sense drains.
- **Shared-node CMFB phase margin 24 to 30 deg** (one gyrator and two termination cells on one
  node). Cause: `ota_term`'s high gain to cmo and slow internal poles added to the gyrator's
  loop. Fix: a fixed, cascoded current into `ota_term`'s CMFB diode; a 20 fF MIM from each
  `ota_gyr` output to vss. Now 56 deg or more (loops.sp, three corners).
- **`ota_gyr` excess phase 1.26 deg at 2 MHz (limit 0.8).** Cause: fold-node capacitance of the
  first pair (20/0.5 um). Fix: pair 12/0.3 um and smaller PMOS units: 0.70 deg at tt.
- **`obuf` gain -0.11 to -0.20 dB at 2 MHz.** Cause: a single-pole loop droops as 1/|T|. Fix: a
  40 fF MIM on each fold node puts the second pole near twice the loop bandwidth, which
  flattens the response: -0.017 dB at tt.
- **Sink VDS drifting 0.11 to 0.33 V across corners.** Cause: the NMOS cascode gate came from one
  long diode that does not track. Fix: two stacked diodes, one at the cascode's density.
- **`ota_term` output common mode at 0.885 V** (ss_cold, gm_in at full tail). Cause: the top
  current followed ib through a mirror at another VDS than the tail's. Fix: the replica MN_RP.

## Comparator, peak detector, switch

- **Comparator bias pins reached nothing.** The mirror diodes sat on internal nets, so ib1 and ib2
  fed no device. Fix: the diodes on the pins.
- **Comparator output stuck low.** The five-transistor amplifier balances at 0.73 V, above the
  inverter's threshold. Fix: a common-source stage (S5) whose trip point tracks the amplifier's
  balance.
- **Comparator trip point off at ff_hot** (0.2 mV input-referred with L = 0.13 um in S5). Fix:
  L = 0.3 um, 0.14 mV; still over the 0.1 mV residual at ff_hot (open, see signoff/pending).
- **Mirror ratios in the comparator off** (a 10/1 um copy of a 1/1 um diode carries about 20 x):
  narrow-width effect and channel-length modulation. Fix: sized by simulation.
- **Detector reset sampled the tone.** A 0.5 um reset switch (30 ns x 1 pF) left 1.5 mV at
  release. Fix: 4 um switches; release on a tone zero crossing (controller).
- **Detector gain varied 7 x over corners** with rhigh loads (72 to 160 kOhm). Fix: rppd loads.
- **Bench faults met on the way**: the load inverter's port order (Y A VDD VSS) had it driving
  the comparator output; the offset bench's ramp began during auto-zero, so it stored its own
  ramp; the detector's settling read through ripple larger than the 1 % band (fix: sample once
  per ripple period).
- **The first comparator cost more simulation than the rest of the circuit** (24,700 Newton
  iterations in the first 25 us of the trim run with its gain stages on, 10,200 with them off).
  Cause: about 100 iterations for each output edge, spread over six cascaded saturating stages
  (not its resistors or delay cells). Fix: fewer stages after the gain chain, the last stage
  driving out directly, 2 to 4 uA stages (4,128 against 8,295 iterations in 20 us of the block
  alone); and comp_ph's gain stages enabled by iso, so that they run only in warm-up and the
  frequency search. The second cut's delay grew to 13.4 ns and its residual offset to 117 uV at
  tt (open). Capacitance added on its output nodes raised the cost (slower edges).
- **Detector slope 0.36 mV/% at ff_hot** (preamp gain falls hot). Fix: preamp loads 110 k to
  150 k: 0.60. **Detector settling 13 us at ss_cold** (rhigh 1.45 x nominal there). Fix: filter
  resistors 400 k to 280 k: 11 us, at twice the ripple at ff_hot (0.155 dB).

## Whole circuit

- **The .ac and .noise operating point failed at -40 C** (gmin and source stepping failed; the
  transient fallback left the output dead, -196 dB). Cause: floating storage nodes (the
  comparator's auto-zero capacitors, the detectors' coupling nodes) held only by junctions.
  Fix: `.option rshunt=1e12` in the op-based decks of the trim and tempco benches, and the trim
  bench's .ac and .noise operating point started (.nodeset) from a 40 us transient of the macro
  in use. A 1 GOhm shunt, tried for ss_cold, moved the .ac centre at tt from 2.014 to 2.122 MHz
  with the transient unchanged (tran_gain 0.146 dB): not used; which node it loads is not found.
- **Centre frequency 2.4 % high after the first trim run at tt.** Cause: the transient's
  integration, not the circuit: with gear and a 20 ns maximum step, isolated resonator 1 at code
  30 lagged the tone by 24.5 deg in transient against 1.6 deg in .ac (numerical damping and
  frequency warping of a Q-14 resonator at 25 points a period), so the search kept bits it should
  have dropped. Trapezoidal integration at 10 ns, or gear at 5 ns, both gave 4.2 deg. Fix: the trim
  and stable transients use trapezoidal integration with a 10 ns maximum step.
- **The frequency search kept every bit at ss_cold** (f code 63 with fh; the ladder then sat at
  2.103 MHz in .ac) with the second-cut comparator, which had not been run at ss_cold; at tt the
  same netlist trimmed to +1.02 % (its 13.4 ns delay makes A1 look late by 9.6 deg, 0.6 % of
  centre frequency). Fix: back to the first-cut comparator (5.7 ns at tt, run at all three
  corners); its simulation cost is held down by phen instead.
- **fh unknown after the search** (0.6 V on the code bit, 13.6 uA of crossover current in the f
  DAC's decoder in use). Cause: the comparator output was between the controller's two input
  thresholds on a sampling edge, and the unknown propagated through the vote. Fix: one input
  threshold at vdd/2 (an input flip-flop resolves to 0 or 1) and a two-flip-flop synchroniser
  on cmp_ph and cmp_am in the controller.
- **The filter latched at ss_cold with the A nodes at 1.03 V and the B nodes at 0.24 V** (every
  code; the pass band was gone and the f search ran to code 63). Cause: ota_gyr's tail current
  rose about 22 % with its input common mode (the kit's devices carry a VDS-dependent current),
  beyond the other cells' CMFB authority; since the two gyrators of a resonator feed each other,
  A high with B low was a second stable state, and the bias waking up after the operating point
  kicked the filter into it. Fix: a tail clamp MN_TK (gate at vcm) in series above ota_gyr's
  tail source: the input-common-mode effect on the output common-mode current drops to 2 %
  (benches/blocks/ota_gyr_cm.sp), every filter node settles within 14 mV of vcm at ss_cold and
  ff_hot for f codes 0, 32, 63 and Q codes 0, 63, and the ring-down decays in all four stable
  cases at ss_cold (32.6, 89.4, 72.9, 35.0 dB).
  **Not kept:** with the clamp, the trim at tt ended at f code 30 with fh (tran_gain 0.156 dB, and
  a fixed-code transient at those codes gave -0.03 dB at 2.000 MHz and -4.3 dB at 2.113 MHz), but
  .ac at the same codes put the centre at 2.113 MHz, from an operating point that matches the
  settled transient's within 15 mV on every filter node. The cause of that disagreement between
  .ac and transient is not found; the clamp is taken out again until it is, and ss_cold stays
  listed in signoff/pending (attempt 1 of the ss_cold rows).
- **The trim transient stops on 'timestep too small' at ss_cold (91 us, in the frequency
  search) and in one mismatch sample at tt (80.7 us)** under trapezoidal integration. Gear at
  7 ns runs them but at about twice the CPU time. Open (signoff/pending).
- **Under mismatch at tt, four of five trim runs end with a dead filter** (tran_gain -36 to
  -64 dB, f code 40 or 63). Not analysed yet; the common-mode latch that the tail clamp removes
  at ss_cold is the first suspect. Open (signoff/pending).
- **Start-up at ff_hot takes 65 us** against 50 (startup bench): vcm and every filter node follow
  vcm slowly. Not analysed yet. Open (signoff/pending).
