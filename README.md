# Cantrim

Cantrim is a hard macro for a low-power radio receiver on IHP SG13G2: a fourth-order Gm-C
bandpass IF filter centred on 2.000 MHz with 200 kHz bandwidth, drawing under 80 uA from
1.08 to 1.32 V over -40 to 85 C. Its centre frequency and Q are set in production by an
on-chip successive-approximation trim against a tester tone; in use the codes are pins.

The filter is a doubly terminated coupled-resonator ladder (Butterworth, n = 2): two gyrator
resonators coupled by a capacitor at their B nodes, with termination and Q-compensation
transconductors. Every transconductor is a weak-inversion NMOS pair with a folded-cascode
output. Each filter node has exactly one common-mode feedback, in the gyrator transconductor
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
A1, auto-zeroed in warm-up, decides seven bits of frequency code on the tone's zero crossings;
then, with the ladder whole, two peak detectors compare output and input amplitude and decide
the Q code twice, with the detectors swapped, and the code is the rounded mean. The controller
(rtl/ctrl.sv) runs in ngspice through d_cosim.

## Results

The figures below are **schematic** (nothing is drawn or extracted yet) and come from one run of
every bench of the sign-off (`signoff sim signoff/cantrim.toml trim cmstate stable loops startup
tempco`, the same benches and corners as `signoff run`) on commit 1a98d40, 2026-12-22, on this
machine (8 cores, eight trim runs in parallel). The trim bench runs the whole circuit (cantrim_core on transistors, the
controller in d_cosim) through its trim and 20 us of use, then .ac and .noise of cantrim_core at
the codes it found. Rows marked "pending" are in signoff/pending with their reasons.

| row (limit) | tt | ff_hot | ss_cold |
|---|---|---|---|
| codes found: f code, fh, Q code | 31, 0, 17 | 5, 0, 13 | the trim transient stops at 28.8 us |
| function_tt / function: tone gain in use, transient (+/-1.5 dB) | -0.92 dB, met | -1.04 dB | no figure: pending |
| f0: centre after trim (1.98 ... 2.02 MHz) | 2.0163 MHz | 2.0199 MHz | no figure: pending |
| bw: -3 dB bandwidth (180 ... 220 kHz) | 201.9 kHz | 201.8 kHz | no figure: pending |
| gain at centre (+/-1.5 dB) | +0.095 dB | -0.211 dB | no figure: pending |
| att_1m2 / att_3m0 (>= 30 dB) | 36.98 / 40.00 dB | 36.74 / 39.61 dB | no figure: pending |
| noise 1.9 ... 2.1 MHz, .noise (<= 800 uVrms) | 389.2 uVrms | 426.8 uVrms | no figure: pending |
| idd, use with trim blocks off (<= 80 uA, tt) | 56.8 uA, met | 63.9 uA | - |
| op_unique: .ac operating point against the settled transient (<= 5 mV, own row) | 4.26 mV | 4.19 mV | no figure: pending |
| tran_vs_ac: tone gain, transient less .ac (+/-0.2 dB, own row) | -1.02 dB: pending (use window 4 us after done, too short) | -0.81 dB | no figure |
| loops_pm: A1, B1, A2, B2 inside the macro, obuf's two loops (>= 45 deg) | 61.2 ... 81.6 deg, met | 58.2 ... 78.4 deg | 61.0 ... 83.2 deg |
| filter_stable, four cases (>= 6 dB) | 25.7 ... 88.2 dB, met | 59.7 ... 81.6 dB | 28.1 ... 99.8 dB |
| filter_alive: kicked envelope at 10 us (>= 0.5 uV, own row) | 7.2 ... 891 uV, met | 1.21 ... 858 uV | 38.5 ... 1235 uV |
| cm_state: from each wrong common-mode state (<= 30 mV, own row) | 0.71, 2.13 mV, met | 9.74, 7.31 mV | 4.98, 7.17 mV |
| startup (<= 50 us) | 13.88 us, met | 11.24 us | 16.60 us |
| f0_tempco (stretch, <= 3 %) | 9.1 % | - | - |

Under mismatch at tt (five fixed-seed samples): cm_state_mismatch met in all five (5.6 to
14.3 mV); samples 2 and 4 trim (f codes 28 and 28 with fh, bandwidth 205.9 and 211.7 kHz) but
their Q searches run to opposite ends (Q code 32, gain -2.38 and -2.85 dB: gain_mismatch
pending), and their centres land at 2.0245 and 2.0359 MHz; samples 1, 3 and 5 stop on
'timestep too small' (bw_mismatch pending).

What changed from the first cut, and what it showed: each filter node has one CMFB with full
authority, so the latched common-mode state is gone (cm_state at three corners and five
samples; the first cut's dead samples were all that state, doc/failures.md); start-up at ff_hot
is 11 us (was 65); comp_ph's residual offset is 21 uV or less (was 137) and its storage nodes
have DC paths; the loops are measured inside the macro by Tian's method. Not met, and why
(signoff/pending has every row): four of eight trim runs stop on 'timestep too small', so
ss_cold and three samples have no figure; the Q search rails under mismatch (comp_am has no
offset storage); the centre lands +0.8 % (tt) and +1.0 % (ff_hot) high, its terms measured in
doc/f0_budget.md with the comparator's delay the largest; comp_ph's auto-zero holds a sample
of A1's noise (doc/f0_budget.md: fatal in silicon, not built yet); the f-DAC range is short at
its low end at ff_hot. The layout, the model, the logic bench, the flow and the planted faults
are not built yet.

Time: each trim run took about 45 minutes of wall time (eight in parallel on the 8 cores, tt
and ff_hot from start to end). `.ci/run` in a fresh clone of commit 208cd9c (empty HOME,
../shared beside it) took 2,744 s (45.7 min) of wall time, over the 30 minutes aimed at
(signoff/pending, ci_time); its verdict was SIGNOFF FAIL on the wrong-state rows only, whose
deck measured its start at t = 0, outside a uic transient's interval; that measure now reads
20 ns in (checked with `signoff sim ... cmstate --corner tt`), every other failed item was in
signoff/pending.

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
| `make f0-budget` | each term of the trimmed centre's error and the f-DAC code margin, five corners | build/f0_budget.md (doc/f0_budget.md quotes it) |
| `make noise-fsearch` | A1's noise in the frequency search and the vote's decision error (from .noise) | build/noise_fsearch.md (doc/f0_budget.md) |
| `make trim-fine` | the trim at tt with the step held at 2.8 ns or less at the end of each frequency decision | build/trim_fine |
| `make crossings`, `make crossings-blocks` | block benches and the trim at the five crossings of the plan | doc/crossings.md |
| `make mismatch` | the trim under mismatch at ss_cold, ff_hot and the two f-DAC range ends | doc/mismatch.md |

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
