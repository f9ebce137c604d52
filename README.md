# Cantrim

Cantrim is a hard macro for a low-power radio receiver on IHP SG13G2: a fourth-order Gm-C
bandpass IF filter centred on 2.000 MHz with 200 kHz bandwidth, drawing under 80 uA from
1.08 to 1.32 V over -40 to 85 C. Its centre frequency and Q are set in production by an
on-chip successive-approximation trim against a tester tone; in use the codes are pins.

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
the Q code twice, with the detectors swapped, and the code is the rounded mean. The controller
(rtl/ctrl.sv) runs in ngspice through d_cosim.

## Results

The figures below are **schematic** (nothing is drawn or extracted yet) and come from one
sign-off run (`signoff run signoff/cantrim.toml -j 5`, every bench and corner) on a fresh clone
of commit 4948915, 2026-12-23, on this machine (8 cores, five trim runs at a time, other benches
of doc/f0_budget.md beside it; the spec group took 3,482 s, not a measure of CI: see Time).
Its verdict was SIGNOFF FAIL for one reason only: bw_mismatch, now met in all five samples, was
still listed in signoff/pending ('remove the row'); the next commit removed it. The trim bench
runs the whole circuit (cantrim_core on transistors, the controller in d_cosim) through its
trim and 20 us of use, then .ac and .noise of cantrim_core at the codes it found. Rows marked
"pending" are in signoff/pending with their reasons.

| row (limit) | tt | ff_hot | ss_cold |
|---|---|---|---|
| codes found: f code, fh, Q code (the two Q passes) | 25, 0, 23 (22, 23) | 10, 0, 18 (18, 18) | 37, 1, 24 (24, 24) |
| code_margin: codes and Q passes from their ends (>= 2 LSB, own row) | 22, met | 10, met | 24, met |
| function_tt / function: tone gain in use, transient (+/-1.5 dB) | +0.056 dB, met | +0.144 dB, met | +0.150 dB, met |
| f0: centre after trim (1.98 ... 2.02 MHz) | 2.0035 MHz (+0.18 %), met | 2.0021 MHz (+0.10 %), met | 2.0118 MHz (+0.59 %), met |
| bw: -3 dB bandwidth (180 ... 220 kHz) | 200.31 kHz, met | 199.61 kHz, met | 201.53 kHz, met |
| gain at centre (+/-1.5 dB) | +0.040 dB, met | +0.062 dB, met | +0.154 dB, met |
| att_1m2 / att_3m0 (>= 30 dB) | 36.77 / 40.30 dB, met | 36.77 / 40.36 dB, met | 37.03 / 40.20 dB, met |
| noise 1.9 ... 2.1 MHz, .noise (<= 800 uVrms) | 377.4 uVrms, met | 433.0 uVrms, met | 315.6 uVrms, met |
| idd, use with trim blocks off (<= 80 uA, tt) | 55.4 uA, met | 64.5 uA | 44.6 uA |
| op_unique: .ac operating point against the settled transient (<= 5 mV, own row) | 4.43 mV, met | 4.49 mV, met | 4.37 mV, met |
| tran_vs_ac: tone gain, transient less .ac (+/-0.2 dB, own row) | +0.014 dB, met | +0.082 dB, met | -0.013 dB, met |
| comp_ph toggles, fewest in one frequency decision's window | 47 | 47 | 47 |

Over the three corners (same run): loops_pm 56.3 to 83.0 deg (>= 45, met; every filter node's
loop at both Q passes' f codes, 29 and 63 with fh, and obuf's); filter_stable 25.0 to 94.1 dB
(>= 6, met); filter_alive 4.03 to 1216 uV (>= 0.5, own row, met); cm_state 1.78 to 10.82 mV
(<= 30, own row, met); startup 11.8 to 17.3 us (<= 50, met); f0_tempco (stretch) 1.52 % at tt
against 3 %, met (9.1 % before the tail copies were made accurate).

Under mismatch at tt (five fixed-seed samples, same run; every trim transient ran to done):

| sample | f code, fh, Q code | bw_mismatch (180 ... 220 kHz) | gain_mismatch (+/-1.5 dB) | centre |
|---|---|---|---|---|
| 1 | 24, 1, 22 | 201.63 kHz | +0.206 dB | 2.0131 MHz (+0.65 %) |
| 2 | 20, 1, 21 | 200.75 kHz | +0.251 dB | 1.9970 MHz (-0.15 %) |
| 3 | 24, 1, 21 | 208.85 kHz | -0.214 dB | 1.9821 MHz (-0.89 %) |
| 4 | 19, 0, 23 | 200.43 kHz | +0.012 dB | 1.9907 MHz (-0.47 %) |
| 5 | 26, 1, 23 | 200.66 kHz | +0.007 dB | 2.0061 MHz (+0.30 %) |

bw_mismatch and gain_mismatch are met in all five; cm_state_mismatch is met in all five (1.79
to 13.81 mV). f0 is a corner row; the plan's +/-0.5 % target for every sample is missed in
samples 1 and 3, and at ss_cold (f0_centring).

What changed in this cut, and what it showed. Every copy of ib in ota_gyr and ota_term is a
self-cascode unit (design review NR-1, SK rows): in cantrim_core the gyrator tails are 1.000
to 1.009 of I_F at ss_cold and tt and 1.017 to 1.024 at ff_hot, the termination and gm_in tails
1.001 to 1.045 of their shares, gQ's 0.9995 to 1.04 of I_Q (doc/tails.md, `make tails`; the
ff_hot excess is common to every tail; doc/failures.md puts most of it on the bias block's own
PMOS copies), against 0.85 to 1.03 before.
The trimmed f codes moved from the ends of the range (ss_cold 63 with fh, ff_hot 5) to 37 and
10, and stay at least 6 codes from either end with the bias chain's 3-sigma mismatch at the
three corners and the two range-end crossings (doc/f0_budget.md, `make f0-budget`), so the code
word is unchanged (no quarter-LSB bit). The controller votes on both clk edges: in the noise
model of the frequency search (an estimate from .noise, `make noise-fsearch`) 99.73 % of
searches land within -0.71 ... +0.30 % at every corner with up to 0.3 mV of residual offset,
against +44 % at ff_hot with one edge; clk's duty cycle becomes a term of the centre (0.12 to
0.14 % per 1 %) and the clk pin's requirement is 50 +/- 0.3 % (doc/interfaces.md). The trim
bench prints each decision's toggles and both Q passes, and its row code_margin holds the codes
2 or more from their ends. Not met, and why (signoff/pending has every row): comp_ph's residual
offset and delay (the comparator's redesign, RW-5); the trim under mismatch at ss_cold and ff_hot
and at the crossings is not rerun on these netlists; the pins' load changes between use and the
Q search (pins_load). The layout, the model, the logic bench, the flow and the planted faults
are not built yet.

Time: `.ci/run` in a fresh clone of commit 990d084 (the pending row removed; empty HOME,
../shared beside it), alone on the machine with 8 cores: SIGNOFF OPEN, exit 0, the same figures
as above, 2,291 s (38.2 min; the spec group 2,287 s), over the 30 minutes aimed at
(signoff/pending, ci_time; on commit 0d2b8b9 it took 1,892 s). On commit ba8b47a (the trim
bench's log parser tidied, two failure notes) `.ci/run` in a fresh clone, again alone on the
machine: SIGNOFF OPEN, exit 0, the same figures, 2,527 s (42.1 min). The tt corner's trim run is
the longest; eight run in parallel.

Headroom and the choice of vcm (0.55 V) and of the NMOS input pair: doc/interfaces.md and
doc/headroom.md (`make headroom`).

## Commands

Two commands do all the set-up:

    make trim     # the whole circuit trims itself at the typical corner; prints codes and figures
    make test     # the project's tests (measurement code and record generators)

`make trim` runs `signoff sim signoff/cantrim.toml trim --corner tt`, which also runs the five
mismatch samples of the bandwidth row. Other benches: `make sim-loops`, `sim-stable`,
`sim-cmstate`, `sim-startup`, `sim-tempco`. `make signoff` runs the whole sign-off, as CI does
(`.ci/run`).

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

## Sign-off

The project needs the `signoff` command (installed on the project's machines) for its
sign-off: `signoff run signoff/cantrim.toml` runs every bench at the three corners (tt;
ss, 1.08 V, -40 C; ff, 1.32 V, 85 C) and holds each figure to the locked limits in
signoff/cantrim.limits.toml. Its last line is the verdict; only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of
what is not met or not built yet, which CI prints.

## Layout of the repository

| folder | what |
|---|---|
| netlist/ | one hand-written subcircuit a file: the leaf blocks (ota_gyr, ota_term, obuf, resonator, idac6, bias, comp, pdet, tsw) and the levels above (filter, cantrim_core, cantrim) |
| rtl/ | the trim controller (ctrl.sv) and its d_cosim wrapper |
| benches/ | plain ngspice decks: loops, stable, cmstate, startup; benches/blocks/ holds each block's own benches and blocks.toml, their configuration with the crossing corners (outside the sign-off) |
| scripts/ | the command benches (trim, tempco, f0_budget, noise_fsearch), their measurements, the start-up post-processing and the record generators (record_runs, headroom_table) |
| tests/ | tests of the measurement code and generators; tests/cases/ holds the inputs the project wrote |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | interfaces.md (ports, levels, currents), headroom.md, f0_budget.md, design_review.rst, failures.md |
