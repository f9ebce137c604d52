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

- **Tail over its diode 0.850 (ss_cold) to 1.032 (ff_hot) in `ota_gyr`, 0.85 to 1.10 in
  `ota_term`** (design review NR-1; measured again here with benches/blocks/tail_copy.sp on the
  second cut's netlists: every gyrator tail in cantrim_core 0.84 of I_F at ss_cold and 1.04 to
  1.08 at ff_hot, the gQ tails 0.87 and 1.18). Cause: a single long tail device copied its diode
  at another VDS (0.23 against 0.31 V at ss_cold, 0.41 against 0.18 V at ff_hot), and the width
  trim (1.85 um against 2 um) corrected tt alone; the trim then had to move the f code by about
  21 % of I_F between ss_cold and ff_hot, which put ss_cold at the top of the f-DAC and ff_hot
  near its bottom. Fix: every copy of ib in both cells is a self-cascode unit (1/8 um under
  16/1 um, gates tied, as the bias block's mirrors): 1.001 (ss_cold), 1.008 (tt), 1.02 (ff_hot)
  of I_F in cantrim_core (make tails, doc/tails.md; most of what is left at ff_hot is the bias
  block's own PMOS copies), 0.998 to 1.004 on the cell alone. The small bias sinks MN_CF and
  MN_PB moved with the diode's higher gate voltage (0.249 to 0.315 V at tt) and were resized by
  simulation to their old currents.
- **The tail bench's operating point failed at ss_cold** ('timestep too small' at ibias, in
  ngspice's transient op). Cause: the PTAT current was a behavioural source, which the transient
  op does not ramp with the supplies. Fix: the behavioural source is scaled by a 1 V source,
  which the op ramps.
- **The A nodes' common-mode loops lost 7 to 11 deg with the self-cascode copies** (design
  review SK-1: loops 51.5 deg at ff_hot against 58.2 before, 47.9 deg at f code 63 and x_flow).
  Cause: the CMFB sense tails' 16/1 um upper devices loaded csp and csn with their drain
  capacitance. Fix: a 4/1 um upper over a 1/7.2 um lower on the sense tails (not ratio critical);
  loops 56.3 deg worst over the three corners in the sign-off run on commit 4948915.
- **cmstate stopped on 'timestep too small'** at 13.7 us (ss_cold, f code 0, A low and B high,
  20 ns maximum step) once the tails were self-cascodes: A1's common mode swings 0.37 V in 0.5 us
  there. Fix: the deck's maximum step is 10 ns (benches/cmstate.sp); it runs through at every
  corner and sample in the sign-off.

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

### Second cut (comparator)

- **Storage nodes held only by leakage.** The inputs of S2..S4 behind C1..C3 had no DC path
  after az (junction leakage of the az switches only); comp_am (az tied low) never had one.
  Fix: a 0.15u/6u PMOS from each node to vref, gate at vtap (a tap 4/5 up vref's resistor,
  0.19-0.32 V reverse VGS in trim), bulk at vref. .op at en = 0 converges at tt, ss_cold and
  ff_hot with nothing else holding those nodes.
- **A pseudo-resistor (two diode-connected PMOS back to back) on the same nodes drooped
  412 uV in 200 us at ff_hot** (comp_offset; 19 uV at tt, 0.8 uV at ss_cold), against 34 uV
  with the reverse-biased PMOS above. Cause: not found; its conductance at 85 C is orders
  above the reverse-biased device's. Not used.
- **A fixed-bias subthreshold path cannot both hold the node and keep the high-pass slow.**
  Gate leakage of the S2..S4 pairs with y at vref: 0.1-0.16 pA (ss_cold), 0.4-0.45 pA (tt),
  1.3-1.5 pA (ff_hot); a path slow enough at ff_hot sources only fA at tt and ss_cold, so an
  en = 1 operating point without az has the y nodes 0.15-0.3 V below vref. Cause: tunnelling
  gate current is nearly flat in temperature, subthreshold conduction exponential. Not fixed:
  az resets the nodes and the drift is (I_g / C) t, about 1.5 mV common mode over a trim.
- **Residual offset 127-139 uV at ff_hot.** Cause: S5's sink (a 5u copy, 10 uA) put w5's trip
  away from S4's balance at ff_hot, with a gain of only about 100 ahead. Fix: sink 5.8u:
  -4 / -1.5 / +21 uV at tt / ss_cold / ff_hot (comp_offset; 4.6u gave +191, 5.4u +65 uV).
- **Droop at ff_hot 28-34 uV in 200 us**, before and after the DC path. Open (under 0.1 mV).
- **Delay 5.7 to 7.0 ns against the 3 ns target** (comp_delay, three corners). A resistive S4
  with a PMOS/NMOS-mirror converter reached 3.0 ns at tt, but one edge was 1.3 ns slower, its
  systematic offset left no trip within +/-0.5 mV at ss_cold and ff_hot, and it drew 300 uA in
  az. Not adopted; the delay is a one-sided term of the trimmed centre (doc/f0_budget.md).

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
  and stable transients use trapezoidal integration with a 10 ns maximum step. Gear at 10 ns gave 7.8 deg and
  at 7 ns 4.9 deg, at about twice the run time; trapezoidal at 10 ns (xmu 0.499) left isolated
  resonator 1 at tt 3.5 deg behind the tone.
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
- **Second DC state of each resonator, fixed at its cause (second cut).** The first cut gave
  each filter node two to three CMFBs of 25 % authority each (ota_gyr and every ota_term on the
  node); the positive common-mode loop A -> B -> A (each cell's tail current rises with its input
  common mode) latched wherever that authority ran out. Fix: one CMFB per node, in the ota_gyr
  that drives it, owning the whole top source (0.3 ... 4.5 uA a side against a need of 0.9 ...
  3.6 uA); ota_term (gT, gQ, gm_in) has fixed top sources of ib/2 + ibo/2 and no CMFB. Shown by
  benches/cmstate.sp (cantrim_core started with A high / B low and the reverse, f codes 0 and 63)
  and benches/blocks/ota_gyr_cm.sp (authority over the pair's whole input range).
- **The first full-authority CMFB kept 44 deg on the A nodes** (loops.sp, tt). Cause: cmo now
  drives all 28 top-source gates, against a 0.3 uA diode: its pole sat near 14 MHz, at the loop's
  unity gain (13.5 MHz). Fix: the sense tails doubled to ib/4 (the diode at 0.68 uA, 4 units) and
  the common-mode MIM on each output from 97 to 152 fF: 55.3 deg at tt with the first change,
  58.5 deg at ff_hot with both (A1; B nodes, which also carry Cc, 78 to 85 deg). The fresh
  reviewer of the change had predicted it (doc/design_review.rst, CM-1).
- **Common-mode error of 14 mV at ss_cold with a plain CMFB diode** (ota_gyr_cm.sp). Cause: the
  diode at VSD 0.45 V against the top sources' 0.2 V; the kit's short devices move 15 % with it.
  Fix: the diode cascoded to the top sources' VDS (gate vpc): -5.8 mV at ss_cold, -0.9 mV at tt,
  +7.5 mV at ff_hot.
- **The loop bench read a common-mode loop optimistically.** Breaking cmo -> cmi with a large L
  and driving cmi through a large C leaves cmo without its load (the 28 top-source gates), which
  sets the loop's second pole: the block bench gave 60 deg where the macro has 44. Fix: every
  loop that can be probed at a port is measured by Tian's method (a 0 V source and a 0 A current
  source at the break, two .ac runs), exact for any loading; the method was checked on a loop
  with a known answer (97.66 deg computed and simulated).
- **The operating point failed at -40 C without a shunt** (second cut; trim's .ac deck, stable,
  cmstate, the frequency-search .ac decks). ngspice's Newton, gmin stepping and source stepping
  fail; its last resort, a transient from the failed point, runs 10 us by default and stopped
  unsettled, with every filter node 0.2 to 0.26 V below vcm (A1 0.31 V, vcm 0.52 V), which a
  bench then took for the operating point (the .ic of the wrong-state deck was dropped with it).
  Cause, found by adding 1 TOhm diagnostic resistors to groups of nodes (copies made for the test, not
  kept): the storage nodes (comp's offset stores, the detectors' coupling nodes) and the
  midpoints of the pseudo-resistors that hold them carry next to nothing at -40 C; holding those
  alone lets Newton converge. The circuit has one DC state there: a transient op of 80 us
  (`optran 1 1 1 50n 80u 0`) lands on the same point as a shunt on every node (A1 0.5307 V, vcm
  0.5368 V). Fix in the benches (the solver's last resort run long enough); the wrong-state deck
  starts with uic. Open at the cause: a DC path on those nodes that stays conductive when cold
  (a replica-biased MOS resistor on a PTAT nA current).
- **The trim transient stops on 'timestep too small'** (first cut: ss_cold at 91 us, one
  sample at 80.7 us; second cut: ss_cold at 44.8 us, tt sample 1 at 33.18 us and, again at a
  7 ns step, 35.68 us; sample 3 at 41.6 us). Cause: comp_ph's output edge into the controller's
  input bridge (adc_bridge, one threshold at vdd/2). A run of sample 1 saving every node showed
  the steps at 10 ns until S5 turned on (z falling through 1.1 V, w5 rising), then the step
  collapsing to 1e-20 s; xmu = 0.499, a transient iteration limit of 50 (itl4) and 5 fF on the
  comparator's inner nodes z and w5 each stopped at the same point. Fix: the estimated wire
  load of the comparators' output nets to the controller (20 fF each, netlist/cantrim.spice),
  which had none: sample 1 then runs through 34.5 us (a 1 ns delay in the bridge also did).
  **Not fixed by that**: in the sign-off run with the wire loads four of eight trim runs still
  stopped, later and at other edges (ss_cold at 28.8 us, samples 1, 3 and 5 at 75.7, 68.7 and
  283.2 us), one of them with "trouble with node ibias"; a second run at a 7 ns step stopped
  again in all three cases tried. Traced (ss_cold, every node saved): the last accepted steps
  were 10 ns while comp_ph's S4 output z left the supply rail (1.08 -> 0.86 -> 0.66 V in the
  last two points); Newton then failed at the next step and at every shorter one down to
  1e-19 s. comp alone (benches/blocks' comp with a 0.3 to 8 mV, 2 MHz tone at ss_cold, the trim
  run's integration settings) stops the same way in 5 of 6 runs; it does so with comp_am's az
  held, with vref forced, with the poly resistors made ideal and with gear; it does not with a
  1 ns maximum step, nor with the kit's gate-current model off (swigate = 0 on both device
  types: a diagnosis only, the product keeps the kit's models). Mechanism: the step control at
  reltol 1e-3 (trtol is 1 with XSPICE devices) lets one step cross the edge, Newton fails in it,
  and ngspice evaluates the OSDI transistors at the last Newton iterate with no predictor, so
  every retry at a shorter step starts from the failed one. Fix (scripts/trim_bench.py): the
  trim transient keeps the sign-off header's reltol 1e-4 (it had 1e-3 of its own): comp alone
  then runs through in 6 of 6 (with trtol 1 as in the trim run; benches/blocks/comp_step.sp), and
  all eight trim runs of the sign-off ran to done (89,700 time points at ss_cold against about
  72,000 at 1e-3). **Not fixed in full**: with comp_am's auto-zero (below) the netlist changed, the
  mismatch samples were drawn anew, and stops came back in tt samples 3 and 5 (34.7 and 232.8 us:
  comp_am's S4 output crossing its trip point slowly, z 0.54 -> 0.62 V in 10 ns steps) and in three
  of five samples at ss_cold (a trim run outside the sign-off); a second run at a 9 ns maximum step stopped again in all
  three cases tried. Open (signoff/pending, timestep_stop): the step that crosses a comparator's
  trip point has to be held short without holding the whole frequency search at 1 ns (a
  holder sensing comp's z, tried on comp alone, did not prevent the stops).
  Third attempt (this cut): comp alone under slow crossings with ripple (the amplitude
  instance's case; benches/blocks/comp_slow.sp, the header's gear and reltol 1e-4) stops under
  mismatch too, in 4 of 48 runs (tt, ss_cold, ff_hot, 16 samples each), where ngspice names
  comp's bias diode lines (ib1, ib2) as the trouble nodes; holding ib2 with an ideal source
  removed the stops of a fast-tone stress deck, holding ib1 did not. Mechanism (design review
  CB-1): at each output edge w5 swings rail to rail on the drain of S5's sink and kicks the
  shared, high-impedance ib2 line through the gate-drain overlap, and Newton diverges on that
  diode line within the step. Tried and dropped: a 20 to 200 fF load on w5 or 20 fF on z (the
  fast-tone stress stopped as often; 50 fF on w5 still stopped 2 of 48 slow runs), trapezoidal
  without damping, gear, trtol 7, no load inverter, a bench step holder keyed to z (it held the
  step at about 1 ns for most of the searches, since comp_am's z rests near its trip: 2.6 times
  the time points), a 3 ns maximum step (2 of 12 fast-tone runs stopped; 2 ns: none, at three
  times the run time). Fix (netlist/comp.spice): a 0.5 pF MIM from ib2 to vss, which halves the
  kick; comp_slow then ran through in 48 of 48 (a wider run outside the committed benches, 24
  more samples a corner, stopped once in 72). The trim's own failing cases, rerun with an ideal
  0.5 pF in place of the MIM (so that the mismatch draws stay those of the failing samples):
  tt sample 3 and ss_cold sample 3 ran past their stops (34.7 us, and 85.8 us, where the same
  deck without the capacitor stopped again in this cut) to 130 us, and tt sample 5 past its stop
  at 232.8 us to 253 us, where they were ended to free the cores for CI.
- **'time reversal in Icarus Shim VPI'** (two of five tt samples after comp_am's auto-zero, at
  75.5 and 87.5 us, 0.4 ns after a clk rising edge): the trim bench took any 'Error' line of
  ngspice as a failed run, so those samples had no figure, although both transients had run to
  their end with done high. Cause, read in ngspice's d_cosim and Icarus shim sources: the
  co-simulation is advanced when ngspice has solved a step, before the step's truncation-error
  test; a step rejected after that leaves the Verilog side ahead of the analog time (here by 40
  and 49 ps), and the shim prints the error for any lead over one Verilog tick (1 ps), then holds
  the Verilog side until the analog time passes it again; inputs queued in that span reach it
  late by at most the lead. Fix (scripts/spice_run.py, scripts/trim_bench.py, rtl/ctrl_cosim.sv):
  the trim run accepts a lead up to the co-simulation's output delay (0.5 ns), counts the
  reversals and prints the largest lead (cosim_reversals, cosim_lead_ps), and fails on a longer
  lead or on d_cosim's warnings of an input event in the past or an output with an impossible
  delay; ctrl_cosim prints the codes it drives at done, and the bench fails when the analog side
  holds other codes. Short tests: tests/test_cosim.py.
- **tran_gain 0.8 to 1.0 dB under .ac's gain after the use window was moved closer to done**
  (trim bench, T_SETTLE_USE 10 -> 4 us, to save run time: tt -1.02 dB, ff_hot -0.81 dB against
  the project's +/-0.2 dB). Cause: done moves the Q code from the second search's result to the
  mean of the two, and the filter is still settling 4 us later. Fix: 10 us again
  (scripts/trim_bench.py), made once the trim transient's stops were fixed at their cause.
- **The fine step through the frequency search made the trim run too long for CI.** Holding
  the step at 2.5 ns or less (a gated 80 MHz sine in an RC of the bench's own) ran at 1.4 us of
  circuit time a minute, four times slower; two quadrature 50 MHz sines (2.8 ns or less, 400
  steps a us) and holding them only over the last 12, then 6, clk of each decision took a trim
  run at eight in parallel from about 42 to 63 minutes and the sign-off towards the 120
  minutes CI allows. Not solved: the windows are on only with CANTRIM_FINE_STEP=1 (make
  trim-fine); the CI trim carries the trapezoidal rule's +0.13 % (signoff/pending).
- **Under mismatch at tt, four of five trim runs ended with a dead filter** (first cut:
  tran_gain -36 to -64 dB, f code 40 or 63). Analysed on the first cut's netlists with the
  trim's own seeds (cantrim_core in use at f codes 29, 40, 63, Q code 32, started from the
  operating point, from a 40 us transient and from forced states): all five samples have the
  latched common-mode state of the positive A -> B -> A loop; samples 2 to 5 latch A high / B
  low (sample 2 in resonator 2: A2 1.16 V, B2 0.05 V; sample 3 in both; samples 4 and 5 in
  resonator 1: A1 1.15 V, B1 0.09 to 0.12 V), sample 1 the other way (A 0.10 to 0.16 V, B 1.14
  V). In each latched resonator the gyrator fed from the low node keeps 0.06 to 0.8 uA of its
  2.3 to 3.6 uA tail and both CMFBs sit at the ends of their range; the tone gain there is -45
  to -78 dB. Fix: one CMFB per node with full authority (above).
- **Start-up at ff_hot took 65.2 us against 50** (startup bench; slowest node outp, vcm 63.9 us).
  Cause: vcm was a 0.7 MOhm source (0.30 uA into one 0.5u/40u diode) and the input pins hang
  on it through the 1 kOhm sources. Each pin carried the core's 1 pF coupling MIM in series
  with the detector's own 1 pF input MIM, and the node between them floated; with ten = 0 the
  detectors' bias node vb sits at 0.05 V and their hold pseudo-resistors pulled ga/gb from
  0.49 to 0.06 V within 70 us at 85 C, dragging the middle node from 0.54 to 0.37 V, so the
  pins' MIMs drew 7 nA from vcm (0 V ammeters: 6.98 nA at 15 us) and held it 5.1 mV low.
  Fix: the vcm branch at five times the current and the same density (netlist/bias.spice,
  1.50 uA into five 0.5u/40u fingers: vcm 0.556449 -> 0.556437 V at tt, 0.14 MOhm): 11.24 us
  at ff_hot (13.88 tt, 16.60 ss_cold), +1.2 uA of supply. The middle nodes are now also held
  at vcm by pseudo-resistors (netlist/cantrim_core.spice); the off detectors' dead hold
  reference is still there (pdet), so a small displacement current remains after power-up.

- **Under mismatch the Q searches ran to the code's ends** (second cut, tt samples 2 and 4:
  both passes railed, Q code 32 = the mean of 0 and 63, gain -2.4 and -2.9 dB; ss_cold nominal
  also sat at 32, gain -0.94 dB). Cause: comp_am had no offset storage (az tied low): its own
  offset (about 6 mV sigma) and the two detectors' difference at the tone (19 mV rms, about 15
  LSB, by the second reviewer's transients) outweigh what one Q LSB moves the detectors (0.9 to
  1.5 mV); the swap cancels an offset only while both searches stay inside the code range.
  Fix (design review QA rows): comp_am auto-zeroes at the end of a longer ring-down with both
  detectors on the input tone (a new control swb for detector b's input), so the stored offset
  is exact where output and input amplitudes are equal. First runs (scripts/trim_bench.py at
  tt, ss_cold, ff_hot and tt samples): ss_cold Q code 23, gain +0.06 dB; ff_hot -0.03 dB;
  tt sample 2 +0.003 dB.

- **The pins' load differs between use and the Q search** (benches/blocks/pins_yin.sp, three
  corners, schematic: 17 to 23 fF and 25 to 42 nS against 0.5 fF and 12 nS). Cause: in use the
  detectors' preamps carry no current (gates near 0.05 V); in the search their pair's Miller
  capacitance shows through the two 1 pF series MIMs. Fix (the input stage biased in use, or an
  equal dummy load) not built (signoff/pending, pins_load).
- **At ff_hot two of five mismatch samples ran the frequency search to the top code** (f code
  63, fh 1, Q code 0, tone gain -33 and -32 dB; a trim bench run at ff_hot with five samples,
  outside the sign-off, reproduced in full for samples 2 and 5 with A1 and comp_ph's nodes
  saved). Cause: comp_ph's residual offset after its auto-zero is larger than A1's tone at the
  start of the search. At ff_hot the search starts at f code 32, far above the code the corner
  needs (5), so A1 carries only 0.7 to 1.0 mV peak of tone (gm_in at a quarter, iso on); the
  gain ahead of comp's S4 is about 21 there (S1 1.2, S2 2.3, S3 with S3b 7.8; the plan's is
  about 100), and S4 with S5, which the auto-zero does not store, leave a residual of 270 uV
  rms at ff_hot (comp_offset under mismatch, 12 samples: -456 to +460 uV and one past the
  bench's 500 uV range) against 90 uV rms at tt. In sample 2 comp_ph never toggled (the output
  stuck low, A1's stored DC -7.75 mV moved by under 0.3 mV through the search), so every
  decision read 'raise the code' and the tone at A1 fell further. Fix not built: storing S4's and
  S5's offset on a coupling capacitor to S5's gate, reset to w5 in the last az stage, narrowed
  the residual on comp alone but was dropped at review before it was built (design review
  AZ5-1: the single-ended store leaks 20 to 80 uV a us at the input at ff_hot); next, more gain
  ahead of S4 from stages stored differentially like C1..C3. Longer S4 and mirror devices (8u/0.5u, 8u/0.6u) halved the residual but
  added 2.7 ns of delay (+0.13 % of centre, where ff_hot's centre sits at +0.995 %), so they
  were not taken (signoff/pending, comp_ph_offset). With comp's ib2 bypass the mismatch draws are
  new, and the same happened in them: ff_hot samples 3 and 5 of doc/mismatch_corners.md.

## Benches of the second cut

- **A1's noise read 4.35 mV rms where it is 0.50 mV** (noise_fsearch, tt, 10 Hz to 1 GHz).
  Cause: integrated_noise() interpolates the power on 2001 points linear in frequency, so on an
  8-decade sweep its first trapezoid spans 10 Hz to 500 kHz at the 1/f level. Fix: the rms over
  a wide sweep comes from autocovariance() (piecewise-linear power on the sweep's own points);
  integrated_noise() stays for the narrow bands it was written for.
- **The frequency search of the budget bench would have run at 27 C at every corner**
  (tempco_bench's decks are written at 27 C, right for tempco). Fix: the f0_budget bench puts
  the corner's temperature and PTAT current into the search's decks.
- **The compression term came out with the wrong sign at tt** (the search-state transient 2.1 deg
  ahead of .ac, -0.17 %), also with comp_ph's gain stages off. Probable cause: that run's .ac
  operating points came from ngspice's 10 us fall-back transient op (before OPTRAN). Open: to be
  rerun (make f0-budget).
- **The trim biases' term changed sign between corners** (+0.17 % tt, -0.16 % ff_hot, ten on
  against off), which no load on A1 explains; the same fall-back operating points are the first
  suspect. Open: to be rerun.
- **The wrong-state rows gave no value in the CI run** (cm_state, cm_state_mismatch): the deck
  read each node's starting common mode with `meas ... at=0`, which is outside a uic
  transient's interval ("out of interval"), and the sign-off voids a run whose measure fails.
  Fix: read it 20 ns in.


## Benches and the amplitude path of the fourth cut

- **op_unique read the tone, not the operating point** (4.37 to 4.49 mV of its 5 mV at the
  three corners, design review NR-2). Cause: the settled transient it compared with carried the
  8 mV tone, and its last point sat near the B nodes' peak. Fix (scripts/trim_bench.py): the
  settling run holds the tone's sources at 0 V peak; op_dev at tt then read 0.01 mV (the trim
  bench at tt with the previous detector, schematic).
- **One peak detector in ten lost most of its gain in a tt mismatch draw** (1.6 mV per mV
  against 7.8 to 11.2; the Q search then decided about 1.4 dB off in both passes, design review
  NR-8). Cause: the two DC-coupled preamps amplified preamp A's input offset (1.39 mV sigma,
  pdet_gain under mismatch at tt) about 44 times; at 4.5 to 7.5 mV the rectifier stayed on one
  side and B's tanh clipped that side: gain 9.95 / 9.54 / 8.29 / 5.91 / 2.12 / -1.45 mV per mV
  at 0 / 1.5 / 3 / 4.5 / 6 / 7.5 mV (an offset source on A's input device, tt). With such a
  detector, the auto-zero's smaller amplitude (both detectors on the input coupling node) puts
  both passes' levels off together: 1 - eps (k_b - k_a) / k_b and 1 + eps (k_b - k_a) / k_a give
  1.42 dB for k 1.6 and 9.5 and eps 0.105. Fix (netlist/pdet.spice, reviewed first: review AC in
  doc/design_review.rst): B AC-coupled to A through 0.75 pF, its gates reset to a replica of A's
  output level on rst; the bias copies made of one unit finger. pdet_gain, 30 samples (schematic):
  8.97 to 9.79 mV per mV at tt, 9.34 to 10.41 at ss_cold, 7.56 to 8.18 at ff_hot, against 8.61 to
  11.10, 10.09 to 13.51 and 5.55 to 8.28 with the previous detector; the offset at the rectifier,
  referred to the input, is 0.23 mV sigma.
- **pdet_step's settling read 14.75 us at x_ss_bcs** (the Q vote reads cmp_am 14.0 to 15.0 us after
  each trial code, NR-7). Cause: mostly the bench: it sampled every 250 ns, and a 2 MHz ripple
  (the rectifier's two half-waves unequal, from the step left on preamp A's input at reset) of
  about 1 % of the step alternated between the samples; the level itself settled in about 5.5 us.
  Also real at ss_cold: two equal RC sections load each other (slow pole at 2.62 RC). Fix: the
  bench samples once per tone period and prints the 2 MHz ripple on its own; the filter's second
  section is 4 x R on 1/4 C (same ripple, slow pole 1.64 RC); pdet_step's settle_us is 3 to 8 us
  at the three corners and five crossings (schematic).
- **pdet_step's operating point failed at ss_cold and x_ss_bcs** (the detector's pseudo-resistors
  conduct next to nothing at -40 C, signoff/pending op_cold_paths). Fix in the bench: a 10 TOhm
  shunt on every node (rshunt), which gives the same figures at the six warmer corners.
- **The startup bench's own operating point failed** once it had to take one (NR-4: the ramp's
  end against the use operating point). Causes: the supply as a pwl source (even held at vdd) at
  tt, and the PTAT bias as a B source, which source stepping does not scale, at ss_cold (NaN).
  Fix: a DC supply whose ramp the control block sets for the run, an independent PTAT source
  set from the temperature, and the operating point taken first (taken after the ramp, from its
  last state, it failed at ss_cold).
- **filter_stable's and filter_alive's small figures were the simulator's residue** (NR-5): at
  the sign-off's reltol 1e-4 a pin is held to 55 uV, against 4 uV envelopes at 10 us and decays
  up to 94 dB. Even at 10 us the old tolerances were 7 % off (ff_hot, f code 63, Q code 63:
  4.03 against 3.77 uV). Fix: the stable deck at reltol 5e-7 and vntol 1 nV (1e-6 capped that
  case's lower bound at 5.1 dB; 1e-7 took 7.2 min a case), the floor standing in for a 30 us
  envelope under it; the run takes 5 to 12 min a corner against 2 to 4.
- **The sign-off failed op_unique at 0.01 mV** (`.ci/run` on commit d575667): with the tone out of
  the settling run the figure fell to a hundredth of a mV, and the sign-off reads a figure 500
  times under its bar as one printed without its unit's prefix. Fix: the trim bench declares
  op_dev_mv as printed (signoff/cantrim.toml, as_printed), the sign-off's way to say so.

## The drawn resonator (fifth cut)

Figures from the extracted resonator (layout/resonator.py, C-only extraction, `signoff extract
signoff/resonator.toml`) in benches/resonator/balance.sp at tt, Q code 32, unless a line says
otherwise. The resonator's negative conductance is read from the peak transimpedance there:
G_neg = 1.20 uS (the bench's damping) + gQ (0.64 uS at code 32) - 1/Z_peak.

- **The drawn resonator's negative conductance 0.84 uS against the schematic's 0.31 uS**
  (peak transimpedance 996 against 654 kOhm): about 26 Q codes more at tt, which would have put
  the Q codes near the top of their range. Cause: the gyrators' fold nodes (pair drains, top
  sources, PMOS cascode sources), whose pole sets most of each gyrator's excess phase, carried 43
  to 51 fF of wiring each against the schematic's 2 fF. Found by deleting the extracted
  capacitances of one group of nets at a time from the extracted netlist: without the fold
  nodes' wiring the drawn resonator read 0.30 uS; without the cascode sources', the tails', the
  filter nodes' or the bias lines' it hardly moved. The fold nodes' 24 fF to vdd came from the 14
  top-source units' drain straps and tracks: the units sat in a row 4 um tall (the PMOS
  cascodes' height), so each drain strap ran beside its supply straps, and the fold node's
  Metal3 ran 128 um over three channels, 95 um of it 0.32 um from a vdd shield. Fix (in
  layout/resonator.py): the top sources in a row of their own (0.5 um), the PMOS cascodes in the
  long-device row, the input pairs and NMOS cascodes placed under their top sources, the fold
  nodes' tracks next to their rows with a free track beside each, spines at 1.2 um pitch: 19.7
  to 24.4 fF a fold node, 0.61 uS (817 kOhm), about 12 Q codes over the schematic at tt.
- **A to B coupling of 13 fF** (ap to bn, against 1.9 fF from an to bp) in the first drawing:
  the MIM channel's tracks of ap and bn lay side by side for 69 um. A net capacitance from A to
  B is a phase error of the gyrators, which the Q trim must take up, and an uneven one is also
  a p/n imbalance. Fix: in every channel the filter nodes take the last tracks in the order vss,
  ap, an, vss, bn, bp, vss, and the A and B spines stand 6 um apart: 1.0 fF (ap-bp plus an-bn)
  against 2.8 fF (ap-bn plus an-bp).
- **C_B's top plate unconnected at 18.71 um** (LVS: bp and bn each lacked a MIM top plate; DRC
  TM1.b). Cause: the kit's cmim PCell draws its TopMetal1 from 0 to 0.535 um inside the plate's
  edge, as its Vmim array fits the size; the strip that reaches the plate ran 0.5 um in, which
  met the TopMetal1 at 19.47 um but not at 18.71 um. Fix: the strip runs 1.2 um into the plate.
- **The drawn wiring adds 82 fF (A) and 86 fF (B) across the filter nodes** against the
  schematic's estimated 6.5 and 6 fF (52.7 fF from ap to an, 58 fF a side to vss): the node
  capacitances would have been 5.6 and 6.0 % over the plan's 1.342 pF, lowering the bandwidth's
  coupling ratio by as much. Fix: C_A's and C_B's MIMs cut by the difference (1.220 -> 1.143 pF,
  1.137 -> 1.056 pF, netlist/resonator.spice), so each node's total is the plan's again.
- **tt mismatch sample 1 at -12.5 mV of output offset** (the earlier circuit, commit 89d09c9:
  its bandwidth missed at 221.8 kHz, Q code 11). On the circuit of commit 074661b the same sample
  reads -1.45 mV (trim bench, use window; offset_use, tone off, -1.42 mV; schematic) and trims to
  201.6 kHz. Cause of the offsets that remain: at DC each filter node's voltage is the input
  offset of the gyrator that drives it (3.84 mV sigma: the 12/0.3 um pair 2.76 mV, the 14 top
  source units 2.53, the sinks 0.47) plus the other cells' offset currents over Gm (0.5 to 1.2
  mV); the output is A2's voltage plus obuf's own offset (4.95 mV sigma), which is two thirds of
  its variance. No single node or device dominates in the five samples (largest: B1 +8.18 mV in
  sample 3, gyr2's pair; B2 +8.10 mV in sample 2, its top sources). The plan holds no offset
  budget, so no fix was built; the fix that would lie in obuf (its pairs and top sources at four
  times the area: about 4.2 mV sigma at the output, an estimate) is written in
  doc/design_review.rst (OF-2). With the drawn resonator each sample is a new draw (its MIMs
  are two halves, each with its own draw), so the sign-off's five samples now differ from
  doc/mismatch.md's.
- **The stable deck timed out at 30 minutes on the extracted resonator** (signoff sim stable at
  tt beside four other runs: three of its four cases in 30 minutes; the gq_negative copy the
  same). Cause: the extraction's coupling capacitances make each transient about 1.45 times
  slower (8 us of the trim deck: 43 s against 30 s on the schematic resonator), on a deck that
  runs at reltol 5e-7. Fix: the bench's time-out raised (75, then 150 minutes after the CI run
  on 9efe657 took about 55 minutes at tt and ss_cold beside the trim runs); the deck itself is
  not made cheaper (signoff/pending, ci_time).
- **CI ran past its 7,200 s limit on commit bb17827** (the sign-off's spec group alone took
  5,632 s; the fault check after it reran the stable deck at three corners). Causes: (1) Magic's
  extraction of the drawn resonator holds 297 transistor instances (every finger and unit drawn
  apart, 20 shorted dummies) against 103 in the schematic, and the kit's PSP model is evaluated
  once per instance, so every bench ran about 1.5 times slower (the stable deck's first case at
  tt: 347 s against 147 s on the schematic resonator; the device-merged netlist 220 s, with the
  same supply current to 0.01 %); (2) the stable deck ran its four kicked cases one after another,
  each with its own 80 us transient operating point (about 3 of its 6 minutes a case). Fix: `make
  extract` merges the extraction's parallel devices into m= and drops the shorted dummies
  (scripts/merge_devices.py; the same nets and capacitors, 99 instances; loops_pm at tt 54.969
  deg both ways), and the stable bench became a command that runs its four cases side by side
  (scripts/stable_bench.py; tt: 12.60 ... 41.54 dB in 8 minutes, against 12.66 ... 41.56 dB
  before). Not enough alone: the trim transient's frequency search runs at about 12 s of CPU a
  microsecond whatever the resonator's netlist (comp_ph's edges set the step), so the trim runs
  stay the long pole (signoff/pending, ci_time).
- **The model's first cut ran up to +1.1 % high at ff_hot** (model_f0). Cause: its Gm came from
  the schematic ota_gyr alone, while the drawn gyrators (pairs split in two fingers, their wiring)
  carry 0.3 to 0.8 % less Gm and about 1.0 deg of excess phase against 0.6 deg. Fix: the model
  bench takes the Gm level and the excess phase from each gyrator inside the extracted resonator
  and keeps the schematic cell's law for how Gm follows the tail current (0.42 % worst after).
- **tt mismatch sample 4's trim transient stopped** on 'timestep too small' at 336.33 us (the last
  Q decision, 1.2 us before done; cause unrecorded) in the sign-off run on commit 5f69c85, the
  first with the device-merged extraction (its mismatch draws are new). Attempt: the sample's deck
  rerun with Newton's iteration limit a time point raised from 10 to 100 (.option itl4=100) stopped
  at the same time point. Not fixed: the three mismatch rows that this sample feeds are pending
  (signoff/pending, timestep_stop).
- **The model bench at ss_cold read an empty .spiceinit** (its cantrim_core deck: 'Unknown model
  type psp103va') in the same run. Cause: two decks run side by side in one folder, and each run
  rewrote .spiceinit, truncating it under the other's starting ngspice. Fix: the file is replaced
  in one step by a rename, and not rewritten when it already holds the same text
  (scripts/spice_run.py, prepare).
- **The gq_negative fault's stable runs at ff_hot sat in their operating point for more than 25
  minutes** (Q code 63: Newton, gmin and source stepping before the transient operating point, the
  fault check of the same run). Cause: with gQ a negative conductance the stepping methods flail
  before failing. Fix: the stable bench goes straight to its 80 us transient operating point, as
  every case ended there anyway; both ff_hot Q-code-63 cases of the fault then ran to their end
  (decay -5.76 and +0.07 dB, caught), and the good circuit's four ff_hot figures moved by 0.03 dB
  at most.
- **CI ran past its 7,200 s limit on commit 21210d5** (10,437 s on a 2.0 GHz machine, about half
  as fast as the one before: the spec group 7,190 s, the fault check 3,192 s; tt sample 3's trim
  transient cut by the trim bench's 6,600 s limit). Causes: (1) each trim transient loads the
  kit's PSP model for about 750 devices at every Newton iteration (85 % of its time), so it runs
  at the machine's speed; (2) the stable deck's current tolerance, abstol 1 fA, made Newton take
  about 20 iterations a time point, most of them in its 80 us transient operating point (a tt
  case 862 s alone), and its twelve cases ran beside the corners' trim runs; the gq_negative
  fault reran them at Q code 63. Fix (commit b250d66): KLU in place of Sparse 1.3 for the trim
  transient (its first 45 us at tt: 564 s against 636 s) and the stable deck, and the stable
  deck at abstol 10 fA (the same case 163 s; figures at tt within 0.1 dB and 1.5 %, at ff_hot
  unchanged). In .ci/run on b250d66 the spec group took 5,434 s, and tt sample 4, whose
  transient had stopped at 336.33 us with Sparse, reached done. Not fixed: the trim run itself
  (design review RW-3); its time sets CI's (signoff/pending, ci_time).
