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
 clk, rst_n, trim, fc_pin, fh_pin, qc_pin ─► ctrl (SystemVerilog) ─► fc, fh, qc, iso, gin, az, phen, swa, pdrst, ten, done, sdo
```

The trim: with resonator 1 isolated (B2 shorted) and gm_in at a quarter, a phase comparator on
A1, auto-zeroed in warm-up, decides seven bits of frequency code on the tone's zero crossings;
then, with the ladder whole, two peak detectors compare output and input amplitude and decide
the Q code twice, with the detectors swapped, and the code is the rounded mean. The controller
(rtl/ctrl.sv) runs in ngspice through d_cosim.

## Results

All figures below come from one run of CI (`.ci/run`: `signoff run signoff/cantrim.toml`,
whole) in a fresh clone of this repository at commit d954cab on 2026-12-21, on this machine
(8 cores), and are **schematic** figures: nothing is drawn or extracted yet. The verdict of that
run was SIGNOFF OPEN: function_tt, idd and loops_pm met; everything else is in signoff/pending.
The trim bench runs the whole circuit (cantrim_core on transistors, the controller in d_cosim)
through its trim and 20 us of use, then .ac and .noise of cantrim_core at the codes it found.

| row (limit) | tt | ff_hot | ss_cold |
|---|---|---|---|
| codes found: f code, fh, Q code | 31, 0, 18 | 5, 0, 13 | run stopped (see below) |
| function_tt / function: 2 MHz tone gain in use, transient (±1.5 dB) | 0.146 dB, met | 0.053 dB | no figure |
| f0: centre after trim (1.98 ... 2.02 MHz) | 2.0141 MHz | 2.0184 MHz | no figure |
| bw: -3 dB bandwidth (180 ... 220 kHz) | 202.1 kHz | 202.1 kHz | no figure |
| gain at centre (±1.5 dB) | 0.093 dB | -0.046 dB | no figure |
| att_1m2 / att_3m0 (>= 30 dB) | 36.9 / 40.0 dB | 36.8 / 39.8 dB | no figure |
| noise 1.9 ... 2.1 MHz, .noise (<= 800 uVrms) | 390.9 uVrms | 434.2 uVrms | no figure |
| idd, use with trim blocks off (<= 80 uA, tt) | 52.8 uA, met | 59.5 uA | - |
| loops_pm, six loops (>= 45 deg) | 60.6 ... 84.4 deg | 56.3 ... 84.4 deg | 61.0 ... 85.3 deg |
| filter_stable, four cases (>= 6 dB) | 26.0 ... 80.0 dB | 56.9 ... 75.4 dB | 7.8, 92.8, -4.2 dB, one case no figure |
| startup (<= 50 us) | 13.7 us | 65.2 us | 19.1 us |
| bw_mismatch, gain_mismatch (5 samples at tt) | one sample stopped, four end with a dead filter | | |
| f0_tempco (stretch, <= 3 %) | bench failed (.ac at -40 C) | | |

Not met, and why (signoff/pending has every row): at ss_cold the trim transient stops on
'timestep too small' at 91 us, and the filter latches its common mode at high f codes there
(found with the stable bench; a tail clamp in ota_gyr removes the latch but is not in yet, see
doc/failures.md); under mismatch at tt the trim ends with a dead filter in four of five samples;
start-up at ff_hot takes 65 us. The model, the logic bench, the flow, the layout and the planted
faults are not built yet.

Time: the whole CI run took 1,013 s of wall time (16.9 min). One trim run at tt took about 16
CPU minutes of ngspice time (one thread; read from the process in a whole sign-off run in the
working tree just before, while its eight trim runs shared the 8 cores); the plan's budget
is 12.

Headroom and the choice of vcm (0.55 V) and of the NMOS input pair: doc/interfaces.md and
doc/headroom.md.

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
