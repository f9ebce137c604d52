# Cantrim

Cantrim is a hard macro for a low-power radio receiver on IHP SG13G2: a fourth-order Gm-C
bandpass IF filter centred on 2.000 MHz with 200 kHz bandwidth, drawing under 80 uA from
1.08 to 1.32 V over -40 to 85 C. Its centre frequency and Q are set in production by an
on-chip successive-approximation trim against a tester tone; in use the codes are pins. The
trim must run at the supply that the part will use: at fixed codes the centre moves with the
supply, enough to leave the f0 row between 1.2 V and either end of the range.

The filter is a doubly terminated coupled-resonator ladder (Butterworth, n = 2): two gyrator
resonators coupled by a capacitor at their B nodes, with termination and Q-compensation
transconductors. Every transconductor is a weak-inversion NMOS pair with a folded-cascode
output; every copy of its bias current (tail, sinks, CMFB sense tails) is a self-cascode unit,
so the tail is its diode's current at every corner, whatever its own VDS. Each filter node has exactly one common-mode feedback, in the gyrator transconductor
that drives it, owning that cell's whole top source (so it can hold the node at vcm with every
tail on the node anywhere from zero to its largest value); the termination, Q-compensation and
input transconductors on the node have fixed output sources. The macro has one DC state. A PTAT
bias current makes Gm/C track temperature. Two 6-bit segmented current DACs set the gyrator and termination
tails (frequency code, with a half-LSB seventh bit) and the Q-compensation tails (Q code).

## Block diagram

```
 inp,inn ─┬─► gm_in ─► A1 ─ gyr ─ B1 ══ Cc ══ B2 ─ gyr ─ A2 ─► obuf ─► outp,outn
 (tone or │     gT ──┘  resonator 1 (gQ on B1)   resonator 2 (gQ on B2)  └── gT   │
  signal) │          A1 ─► comp_ph (auto-zeroed) ─► cmp_ph      iso: short across B2 │
          └──► AC coupling ─► asw (swap: in/out to detector a/b) ◄────────────────┘
                          pdet_a, pdet_b ─► comp_am ─► cmp_am
 ibias (PTAT) ─► bias ─► idac_f(fc, fh) ─► I_F ─► tails of gyr, gT, gm_in (gin: off, 1/4, full)
                       ─► idac_q(qc)     ─► I_Q ─► tails of gQ
                       ─► vcm, fixed biases (comparators, detectors gated by ten)
 clk, rst_n, trim, fc_pin, fh_pin, qc_pin ─► ctrl (SystemVerilog) ─► fc, fh, qc, iso, gin, az, phen, swa, swb, pdrst, ten, done, sdo
```

The trim: with resonator 1 isolated (B2 shorted) and gm_in at a quarter, a phase comparator on
A1, auto-zeroed in warm-up, decides seven bits of frequency code, each by a vote over both clk
edges (the tone's rising and falling zero crossings: a static offset after A1, such as the
comparator's residual or its auto-zero's stored noise, moves both edges' readings alike and
cancels in their sum);
then, with the ladder whole, two peak detectors compare output and input amplitude and decide
the Q code twice, with the detectors swapped, and the code is the rounded mean. Each detector
is two preamps, the second AC-coupled to the first (so the first's offset is stored at reset and
cannot hold the rectifier to one side), a full-wave follower rectifier and two RC sections. The controller
(rtl/ctrl.sv) runs in ngspice through d_cosim.

## The drawn resonator

![resonator layout](doc/resonator_layout.png)

The resonator (two ota_gyr, gQ, C_A and C_B) is drawn by layout/resonator.py with the kit's
PCells (`make layout`: build/gds/resonator.gds, not committed, and the picture above): gyr1 on the
left, gQ in the middle, gyr2 its mirror image on the right; each input pair split A B B A with
dummies at the ends; the self-cascode units of the tails and sinks interleaved, upper and lower
devices in rows of their own, with a dummy at each end; C_A and C_B each two MIM halves in
antiparallel above the rows, the transconductors' common-mode MIMs beside them; every net on its
own Metal3 track, Metal4 spines between channels, the filter nodes' tracks between vss shields
and the fold nodes' next to their rows. 390 x 161 um. `signoff run signoff/resonator.toml`
checks it: zero DRC errors in the kit's deck, LVS match, C-only extraction, and its own row
node_balance (|V_B|/|V_A| at the resonator's peak, which a C_B drawn 10 % short moves +0.39 dB:
+0.003 to +0.008 dB at the three corners, limit +/-0.1 dB) and the planted fault mim_short
(C_B's MIM 10 % short, caught by LVS): SIGNOFF PASS. Every bench of signoff/cantrim.toml
simulates the extracted resonator (the other blocks are schematic); the planted fault
gq_negative (gQ wired as a negative conductance, redrawn from the patched schematic) is caught
by filter_stable (the stable deck at tt: the Q-code-63 case grows, -2.37 dB, against at least 6).

## Results

The full datasheet is doc/datasheet.md (`make datasheet`, generated from one sign-off run's own
outputs, with the plots in doc/plots/). The figures below come from the spec group of `.ci/run`
in a fresh clone of commit b250d66 (8 cores of a 2.0 GHz machine, empty HOME; the run was stopped
in its fault check, whose figures below name their run); the corners' trim figures are those of
the runs on commits 5f69c85 and eda5070 but for tt's tone gain in use (+0.111 dB there, before
the trim transient's solver became KLU). Transistor figures have the resonator drawn and
extracted (C only, parallel devices merged) and every other block from its schematic; the model
rows are the Verilog-A model; the logic rows RTL in Icarus; the flow rows the routed controller.

| row (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| codes: f code, fh, Q code; status tone_ok, range_ok (own rows, >= 1) | 26, 0, 34; 1, 1 | 37, 1, 36; 1, 1 | 11, 1, 29; 1, 1 |
| code_margin (>= 2 LSB) | 26.0 | 26.0 | 11.5 |
| function: tone gain in use (+/-1.5 dB) | +0.110 dB | +0.115 dB | +0.102 dB |
| f0 (1.98 ... 2.02 MHz) | 2.0091 MHz | 2.0122 MHz | 2.0038 MHz |
| bw (180 ... 220 kHz) | 200.72 kHz | 202.60 kHz | 198.22 kHz |
| gain at centre (+/-1.5 dB) | +0.097 dB | +0.128 dB | +0.019 dB |
| att_1m2 / att_3m0 (>= 30 dB) | 36.88 / 40.19 dB | 36.94 / 40.09 dB | 36.80 / 40.33 dB |
| noise 1.9 ... 2.1 MHz, .noise (<= 800 uVrms) | 378.0 uVrms | 315.5 uVrms | 430.2 uVrms |
| idd in use (<= 80 uA, tt) | 56.11 uA | 44.94 uA | 65.76 uA |
| op_unique / tran_vs_ac / q_bias (own rows) | 0.01 mV / +0.009 / -0.078 dB | 0.00 mV / -0.021 / -0.079 dB | 0.00 mV / +0.082 / +0.001 dB |
| model_f0, model against transistors, worst of f codes 0 / 32 / 63 (<= 2 %) | 0.415 % | 0.257 % | 0.313 % |
| im3, model (stretch, <= -40 dBc) | -31.0 dBc, missed | -26.1 dBc, missed | -34.2 dBc, missed |

Over the three corners: loops_pm 50.8 to 77.6 deg (>= 45; the worst at ff_hot, 56.3 on the
schematic resonator: the CMFB nets' drawn wiring, design review LY-6); filter_stable 12.3 to 41.3
dB (>= 6); filter_alive 3,295 to 13,705 uV (>= 1,000); startup 11.8 to 17.3 us (<= 50);
cm_state 1.8 to 10.8 mV (<= 30); f0_tempco (stretch) 1.537 % at tt (<= 3). The controller: the
logic bench 0 failed checks (355 at the short windows, 249 at the silicon windows), the reset test
0 unknown outputs, and through the stock OpenROAD flow 0 violations, setup slack 149.07 ns and
hold slack 0.096 ns (worst of the slow and fast Liberty, 5 % derate). The four planted faults are
caught (the fault checks of the runs on commits eda5070 and 21210d5): gq_negative by filter_stable, dac_segment by model_f0 (3.79 % at f code 63), swap_not_undone
by the logic bench (66 failed checks), mim_short by the resonator's LVS.

Under mismatch, five fixed-seed samples at tt (new draws on the merged extraction): all five trim
to bandwidths of 200.33 to 202.80 kHz, gains of +0.081 to +0.235 dB and q_bias -0.036 to +0.060
dB, with output offsets of -11.59 to +9.27 mV, so bw_mismatch, gain_mismatch and q_bias_mismatch
are met. Sample 4's trim transient, which had stopped on 'timestep too small' at 336.33 us with
ngspice's Sparse solver (runs on 5f69c85, eda5070, 21210d5), reached done with KLU; the cause of
that stop is not known (signoff/pending, timestep_stop). cm_state_mismatch 4.9 to 17.8 mV (<= 30)
in all five.

Time: `.ci/run` on commit 5f69c85: its spec group 2,983 s, against 5,632 s for the same group on
bb17827, whose CI run went past its 7,200 s limit (the run on 5f69c85 was stopped in its fault
check, whose gq_negative stable runs at ff_hot sat in Newton's stepping methods: fixed in
eda5070). On commit eda5070 (alone on the machine but for its first 7 minutes): set-up, tests and
the resonator's sign-off about 2 minutes, the spec group 3,485 s and the fault check 1,828 s
(the three faults together, all caught; gq_negative's stable runs at Q code 63 set its length):
5,334 s in all (88.9 min, exit 0, SIGNOFF OPEN), under CI's 7,200 s limit and over the 30 minutes
aimed at (signoff/pending, ci_time). On a machine about half as fast (8 cores of a 2.0 GHz Xeon)
the run on commit 21210d5 took 10,437 s, over the limit (spec group 7,190 s, fault check 3,192 s);
with the trim transient and the stable deck solved with KLU and the stable deck at abstol 10 fA
(commit b250d66) the spec group took 5,434 s there, and `.ci/run` on commit 416c034 took 7,182 s in all (exit 0, SIGNOFF PASS; spec group 5,758 s, fault check 1,383 s): 18 s under the limit.

## Earlier results (schematic)

The figures below are **schematic** (before the resonator was drawn) and come from the
sign-off run of `.ci/run` in a fresh clone of commit d575667 (2026-12-23, alone on the machine,
8 cores), unless a line names another run. That run's verdict was SIGNOFF FAIL for one reason
only: op_unique's 0.01 mV, which the sign-off took for a figure without its unit prefix; the next
commit (8e422a8) declares the figure as printed, and `.ci/run` on it is recorded under Time. The
trim bench runs the whole circuit (cantrim_core on transistors, the controller in d_cosim)
through its trim and 20 us of use, then .ac and .noise of cantrim_core at the codes it found.
Rows marked "pending" are in signoff/pending with their reasons.

| row (limit) | tt | ff_hot | ss_cold |
|---|---|---|---|
| codes found: f code, fh, Q code (the two Q passes) | 25, 0, 23 (22, 23) | 10, 0, 18 (18, 18) | 37, 1, 24 (24, 24) |
| code_margin: codes and Q passes from their ends (>= 2 LSB, own row) | 22, met | 10, met | 24, met |
| function_tt / function: tone gain in use, transient (+/-1.5 dB) | +0.056 dB, met | +0.143 dB, met | +0.150 dB, met |
| f0: centre after trim (1.98 ... 2.02 MHz) | 2.0035 MHz (+0.18 %), met | 2.0021 MHz (+0.10 %), met | 2.0118 MHz (+0.59 %), met |
| bw: -3 dB bandwidth (180 ... 220 kHz) | 200.31 kHz, met | 199.61 kHz, met | 201.53 kHz, met |
| gain at centre (+/-1.5 dB) | +0.040 dB, met | +0.055 dB, met | +0.154 dB, met |
| att_1m2 / att_3m0 (>= 30 dB) | 36.77 / 40.30 dB, met | 36.77 / 40.36 dB, met | 37.03 / 40.20 dB, met |
| noise 1.9 ... 2.1 MHz, .noise (<= 800 uVrms) | 377.4 uVrms, met | 432.6 uVrms, met | 315.6 uVrms, met |
| idd, use with trim blocks off (<= 80 uA, tt) | 55.4 uA, met | 64.8 uA | 44.6 uA |
| op_unique: .ac operating point against the settled transient, tone off (<= 5 mV, own row) | 0.01 mV, met | 0.00 mV, met | 0.00 mV, met |
| tran_vs_ac: tone gain, transient less .ac (+/-0.2 dB, own row) | +0.014 dB, met | +0.087 dB, met | -0.013 dB, met |
| q_bias: mean of the two Q passes' deciding gains (+/-0.3 dB, own row) | -0.061 dB, met | -0.043 dB, met | -0.046 dB, met |
| comp_ph toggles, fewest in one frequency decision's window | 47 | 47 | 47 |

Over the three corners (same run): loops_pm 56.3 to 83.0 deg (>= 45, met; every filter node's
loop at both Q passes' f codes, 29 and 63 with fh, and obuf's two loops with the amplitude
path's 97 fF a side on its outputs: 65.0 to 69.0 deg); filter_stable 10.2 to 59.5 dB (>= 6,
met; eight of the twelve read against the stable deck's accuracy floor, so lower bounds);
filter_alive 2,949 to 10,845 uV 2 to 4 us after the kick (>= 1,000 uV, own row, met); cm_state
1.78 to 10.82 mV (<= 30, own row, met); startup 11.8 to 17.4 us (<= 50, met; every node ends
within 0.20 mV of its use operating point); f0_tempco (stretch) 1.52 % at tt against 3 %, met.

Under mismatch at tt, ten fixed-seed samples: the sign-off's five (same run) and five of a second
draw (`make mismatch`, commit 7c36aa5, doc/mismatch.md, whose first five are the same samples
with the same figures); every trim transient ran to done:

| sample | f code, fh, Q code (passes) | bw_mismatch (180 ... 220 kHz) | gain_mismatch (+/-1.5 dB) | q_bias (+/-0.3 dB) | centre |
|---|---|---|---|---|---|
| 1 | 24, 1, 23 (23, 23) | 201.64 kHz | +0.064 dB | -0.107 dB | 2.0131 MHz (+0.65 %) |
| 2 | 20, 1, 22 (22, 22) | 200.78 kHz | +0.109 dB | -0.071 dB | 1.9969 MHz (-0.15 %) |
| 3 | 24, 1, 20 (19, 20) | 208.75 kHz | -0.078 dB | -0.104 dB | 1.9821 MHz (-0.89 %) |
| 4 | 19, 0, 23 (23, 23) | 200.43 kHz | +0.012 dB | -0.165 dB | 1.9907 MHz (-0.46 %) |
| 5 | 26, 1, 22 (22, 22) | 200.64 kHz | +0.144 dB | -0.027 dB | 2.0061 MHz (+0.30 %) |
| 20001 | 20, 0, 19 (19, 19) | 202.33 kHz | +0.142 dB | -0.029 dB | 1.9965 MHz (-0.18 %) |
| 20002 | 28, 1, 24 (24, 24) | 200.96 kHz | +0.179 dB | +0.009 dB | 2.0091 MHz (+0.46 %) |
| 20003 | 25, 1, 19 (19, 19) | 209.93 kHz | +0.002 dB | -0.058 dB | 1.9783 MHz (-1.09 %) |
| 20004 | 24, 1, 23 (22, 23) | 201.49 kHz | +0.004 dB | -0.098 dB | 2.0106 MHz (+0.53 %) |
| 20005 | 30, 1, 21 (20, 21) | 201.40 kHz | +0.102 dB | +0.001 dB | 2.0110 MHz (+0.55 %) |

bw_mismatch, gain_mismatch, q_bias_mismatch and cm_state_mismatch (1.79 to 13.81 mV) are met in
the sign-off's five; the second draw meets the bandwidth, gain and q_bias limits (the wrong-state deck is not run in make mismatch). f0 is a corner row; the plan's +/-0.5 %
target for every sample is missed in five of ten, and sample 20003 lands at -1.09 %, outside
the f0 row's 1 % (signoff/pending, f0_centring).

What changed in this cut, and what it showed (design review NR-2 to NR-8, doc/design_review.rst).
The benches now fail on a dead circuit: op_unique compares the .ac operating point with a
settling run without the tone (it read the tone before: 4.4 mV, now 0.01 mV); startup holds every
node to its use operating point, so a node stuck from the ramp fails; filter_stable and
filter_alive read above the stable deck's accuracy floor (reltol 5e-7); obuf's benches carry
the amplitude path. The peak detector's second preamp is AC-coupled to its first (reviewed
before it was built, rows AC): a detector whose first preamp's offset reached 4.5 to 7.5 mV had
lost 40 % to all of its gain, and with the auto-zero's smaller amplitude such a detector biased
both Q passes together (1.4 dB in the review's draw); under mismatch (pdet_gain, 30 samples a
corner, commit 7c36aa5) the detector's gain now spans 8.97 to 9.79 mV per mV at tt (8.61 to
11.10 before), and pdet_step settles in 3 to 8 us at the three corners and five crossings
against the Q vote at 14 us. The trim bench prints, for each Q pass, the gain at each trial, the
level the pass decides at, comp_am's trip and the output detector's slope; q_bias is a row of
its own. Not met, and why (signoff/pending has every row): comp_ph's residual offset and delay
(the comparator's redesign, RW-5); the centre under mismatch (f0_centring); the trim under
mismatch at ss_cold and ff_hot and at the crossings is not rerun on these netlists; the pins'
load changes between use and the Q search (pins_load); ota_gyr's DC gain at two crossings. The
layout, the model, the logic bench, the flow and the planted faults are not built yet.

Time with the extracted resonator: `.ci/run` in a fresh clone of commit 9efe657 (8 cores, alone on
the machine): the resonator's sign-off about 1 minute (SIGNOFF PASS), the cantrim spec group
6,467 s (108 min, OPEN: only the model, logic and flow rows); its fault check had not ended
when this was written (signoff/pending, ci_time).

Time before the drawn resonator: `.ci/run` in a fresh clone of commit d575667 (empty HOME, ../shared beside it), alone on the
machine with 8 cores, took 2,932 s (48.9 min; the spec group 2,928 s), over the 30 minutes aimed
at (signoff/pending, ci_time; 2,527 s on ba8b47a). Its tail is the stable deck at its tighter
tolerances (reltol 5e-7: 20 minutes and more at ss_cold and tt when it runs beside the trim
runs), which starts after the eight trim runs have taken the cores. `.ci/run` in a fresh clone of commit 8e422a8 (op_dev_mv
declared as printed), the same way: SIGNOFF OPEN, exit 0, 87 tests passed, 3,340 s (55.7 min),
everything that failed listed in signoff/pending.

Headroom and the choice of vcm (0.55 V) and of the NMOS input pair: doc/interfaces.md and
doc/headroom.md (`make headroom`).

## Commands

Two commands do all the set-up:

    make trim     # the whole circuit trims itself at the typical corner; prints codes and figures
    make test     # the project's tests (measurement code and record generators)

`make trim` runs `signoff sim signoff/cantrim.toml trim --corner tt`, which also runs the five
mismatch samples of the bandwidth row. Other benches: `make sim-loops`, `sim-stable`,
`sim-cmstate`, `sim-startup`, `sim-tempco`, `sim-model`. `make signoff` runs the whole sign-off, as
CI does (`.ci/run`). `make build` compiles the controller and the model, draws the resonator and
extracts it (`make extract`: Magic's extraction through `signoff extract`, with its parallel
fingers merged into m= and its shorted dummies dropped by scripts/merge_devices.py, the netlist
every bench simulates). `make logic` runs the controller's logic bench and reset test in Icarus,
`make flow` the controller through the kit's stock OpenROAD flow, and `make datasheet RUN="..."`
writes doc/datasheet.md and doc/plots/ from a whole sign-off run's outputs (build/signoff/cantrim).

Outside CI (each writes its record from its own run):

| target | what | record |
|---|---|---|
| `make blocks` | every leaf block's own bench at the three corners (benches/blocks/blocks.toml) | build/blocks |
| `make headroom` | each device's saturation margin in ota_gyr, ota_term, obuf at ss_cold and ff_hot | doc/headroom.md |
| `make tails` | every transconductor tail in cantrim_core against its share of I_F (or I_Q), f codes 0, 32, 63, three corners | doc/tails.md |
| `make f0-budget` | each term of the trimmed centre's error and the f-DAC code margin, five corners | build/f0_budget.md (doc/f0_budget.md quotes it) |
| `make noise-fsearch` | A1's noise in the frequency search and the vote's decision error (from .noise) | build/noise_fsearch.md (doc/f0_budget.md) |
| `make trim-fine` | the trim at tt with the step held at 2.8 ns or less at the end of each frequency decision | build/trim_fine |
| `make crossings`, `make crossings-blocks` | block benches and the trim at the five crossings of the plan | doc/crossings.md |
| `make mismatch` | the trim under mismatch at tt, ten samples (the sign-off's draw and a second, seed 2): codes, both Q passes, the level each pass decides at, the common bias, the gain | doc/mismatch.md |
| `make mismatch-corners` | the trim under mismatch at ss_cold and ff_hot, five samples each | doc/mismatch_corners.md (commit af28a59, not rerun) |

## Tools

ngspice 45 (with d_cosim), Icarus Verilog (iverilog, vvp), OpenVAF, KLayout with the kit's PCells,
Magic and Netgen (extraction and LVS), Yosys and OpenROAD with the OpenROAD flow scripts
($FLOW_HOME, platform ihp-sg13g2), Python 3.11 with the packages in requirements.txt, the IHP
SG13G2 kit under $PDK_ROOT, and the `signoff` command. `.ci/run` checks each and stops if one is
missing.

## Sign-off

The project needs the `signoff` command (installed on the project's machines) for its
sign-off: `signoff run signoff/cantrim.toml` runs every bench at the three corners (tt;
ss, 1.08 V, -40 C; ff, 1.32 V, 85 C) and holds each figure to the locked limits in
signoff/cantrim.limits.toml. Its last line is the verdict; only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of
what is not met or not built yet, which CI prints. CI (`.ci/run`) also runs `signoff run
signoff/resonator.toml`, the drawn resonator's DRC, LVS, extraction, row and fault; `make build`
draws it first.

## Layout of the repository

| folder | what |
|---|---|
| netlist/ | one hand-written subcircuit a file: the leaf blocks (ota_gyr, ota_term, obuf, resonator, idac6, bias, comp, pdet, tsw) and the levels above (filter, cantrim_core, cantrim) |
| rtl/ | the trim controller (ctrl.sv) and its d_cosim wrapper; rtl/tb/ the logic bench, its model of the analog path and the reset test |
| model/ | cantrim.va, the Verilog-A model of the filter path (OpenVAF) |
| flow/ | the controller's configuration and constraints for the stock OpenROAD flow |
| benches/ | plain ngspice decks: loops, cmstate, startup; benches/blocks/ holds each block's own benches and blocks.toml, their configuration with the crossing corners (outside the sign-off) |
| scripts/ | the command benches (trim, tempco, stable, model, logic, flow, f0_budget, noise_fsearch), their measurements, the extraction's device merge, the datasheet generator, the start-up post-processing and the record generators (record_runs, headroom_table) |
| layout/ | resonator.py: the drawn resonator (make layout) |
| tests/ | tests of the measurement code and generators; tests/cases/ holds the inputs the project wrote; tests/faults/ the planted faults' patches |
| signoff/ | the sign-off configurations (cantrim.toml, the whole IP; resonator.toml, the drawn resonator), the locked limits and the pending list |
| doc/ | datasheet.md and plots/ (generated, make datasheet), ctrl_phases.md (the trim sequence, the shift-out and the status rules), interfaces.md (ports, levels, currents), headroom.md, f0_budget.md, design_review.rst, failures.md |
