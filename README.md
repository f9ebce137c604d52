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

The figures below are **schematic** (nothing is drawn or extracted yet) and come from the
sign-off run (`signoff run signoff/cantrim.toml`, every bench and corner) inside `.ci/run` on a
fresh clone of commit 9d9cf79, 2026-12-22, on this machine (8 cores, eight trim runs in
parallel; the spec group took 2,012 s). Its verdict was SIGNOFF FAIL for one reason only:
gain_mismatch, met in all five samples, was still listed in signoff/pending ('remove the row');
commit eb4b7eb removed it. The trim bench runs the whole circuit (cantrim_core on transistors,
the controller in d_cosim) through its trim and 20 us of use, then .ac and .noise of
cantrim_core at the codes it found. Rows marked "pending" are in signoff/pending with their
reasons.

| row (limit) | tt | ff_hot | ss_cold |
|---|---|---|---|
| codes found: f code, fh, Q code | 31, 0, 17 | 5, 0, 12 | 63, 1, 23 (f code at the top of its range: f_dac_range) |
| function_tt / function: tone gain in use, transient (+/-1.5 dB) | +0.115 dB, met | +0.032 dB, met | +0.077 dB, met |
| f0: centre after trim (1.98 ... 2.02 MHz) | 2.0163 MHz, met | 2.0199 MHz, met (0.01 % from the limit) | 2.0062 MHz, met |
| bw: -3 dB bandwidth (180 ... 220 kHz) | 201.93 kHz, met | 201.77 kHz, met | 201.29 kHz, met |
| gain at centre (+/-1.5 dB) | +0.095 dB, met | -0.027 dB, met | +0.064 dB, met |
| att_1m2 / att_3m0 (>= 30 dB) | 36.98 / 40.00 dB, met | 36.92 / 39.80 dB, met | 36.81 / 40.21 dB, met |
| noise 1.9 ... 2.1 MHz, .noise (<= 800 uVrms) | 389.2 uVrms, met | 433.1 uVrms, met | 333.4 uVrms, met |
| idd, use with trim blocks off (<= 80 uA, tt) | 56.9 uA, met | 64.0 uA | 48.6 uA |
| op_unique: .ac operating point against the settled transient (<= 5 mV, own row) | 4.26 mV, met | 4.22 mV, met | 4.43 mV, met |
| tran_vs_ac: tone gain, transient less .ac (+/-0.2 dB, own row) | +0.021 dB, met | +0.075 dB, met | +0.010 dB, met |

Over the three corners (same run): loops_pm 58.2 to 83.2 deg (>= 45, met); filter_stable 25.7 to
98.2 dB (>= 6, met); filter_alive 1.21 to 1235 uV (>= 0.5, own row, met); cm_state 0.71 to
9.74 mV (<= 30, own row, met); startup 11.2 to 16.6 us (<= 50, met); f0_tempco (stretch) 9.1 %
against 3 % at tt.

Under mismatch at tt (five fixed-seed samples, same run; every trim transient ran to done):

| sample | f code, fh, Q code | bw_mismatch (180 ... 220 kHz) | gain_mismatch (+/-1.5 dB) | centre |
|---|---|---|---|---|
| 1 | 27, 0, 11 | 221.84 kHz, not met | -0.097 dB | 1.9833 MHz (-0.84 %) |
| 2 | 27, 1, 13 | 201.60 kHz | +0.288 dB | 2.0172 MHz (+0.86 %) |
| 3 | 33, 0, 24 | 214.79 kHz | -0.077 dB | 2.0390 MHz (+1.95 %) |
| 4 | 28, 0, 10 | 206.80 kHz | +0.163 dB | 2.0293 MHz (+1.47 %) |
| 5 | 36, 0, 13 | 208.60 kHz | +0.159 dB | 2.0474 MHz (+2.37 %) |

gain_mismatch is met in all five; bw_mismatch misses in sample 1 (pending); cm_state_mismatch
met in all five (5.6 to 17.2 mV). f0 is a corner row, but the plan's +/-0.5 % target for every
sample is missed (f0_centring).

The trim under mismatch at ss_cold and ff_hot (five samples each, doc/mismatch.md, commit
af28a59; half of `make mismatch`): at ff_hot samples 3 and 5 run the frequency search to the top
code (comp_ph_offset: fatal) and the other three trim to f codes 1 to 3; at ss_cold one sample
stops on 'timestep too small' and the other four trim to f codes 57 to 63, one at the end of the
range with its centre 2.5 % low (f_dac_range).

What changed in this cut, and what it showed: the trim bench accepts a co-simulation time
reversal up to the co-simulation's output delay, counts it and checks the codes the controller
drove at done against the analog side (two samples of the last cut had run to done and were
thrown away for such a line); comp's ib2 bias line has a 0.5 pF bypass (slow comparator edges
kicked it and made ngspice's Newton diverge there: comp_slow under mismatch went from 4 stops in
48 runs to none; design review CB rows), and with it every trim run of the sign-off ran to done.
Traced, not fixed: at ff_hot under mismatch comp_ph's residual offset (270 uV rms; S4 and S5 are
not auto-zeroed and the gain ahead of them is about 21 there) exceeds A1's small tone at the
start of the frequency search, and two samples of the last cut ran the search to the top code
(comp_ph_offset). Not met, and why (signoff/pending has every row): bw_mismatch in one sample;
the f-DAC range has the trimmed code at both ends (ff_hot 5, ss_cold 63 with fh); comp_ph's
auto-zero holds a sample of A1's noise (noise_fsearch: fatal in silicon, not built); the pins'
load changes between use and the Q search (pins_load). The layout, the model, the logic bench,
the flow and the planted faults are not built yet.

Time: `.ci/run` in a fresh clone of commit 9d9cf79 (empty HOME, ../shared beside it) took
2,015 s (33.6 min) of wall time, over the 30 minutes aimed at (signoff/pending, ci_time); four
diagnostic ngspice runs shared the cores for its first ten minutes. `.ci/run` in a fresh clone of
commit eb4b7eb (the pending row removed) ended SIGNOFF OPEN, exit 0, with the same figures; its
3,413 s are not a measure of CI, since a mismatch run of the trim (eight more ngspice runs) shared
the cores through most of it. `.ci/run` in a fresh clone of commit 0d2b8b9, alone on the
machine: SIGNOFF OPEN, exit 0, the same figures, 1,892 s (31.5 min). Each trim run took about 25 to 33 minutes of wall time, eight in
parallel; the tt corner's is the longest.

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
| `make mismatch` | the trim under mismatch at ss_cold, ff_hot and the two f-DAC range ends | doc/mismatch.md (so far ss_cold and ff_hot only) |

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
