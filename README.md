# Cantrim

Cantrim is a hard macro for a low-power radio receiver on IHP SG13G2: a fourth-order Gm-C
bandpass IF filter centred on 2.000 MHz with 200 kHz bandwidth, drawing under 80 uA from
1.08 to 1.32 V over -40 to 85 C. Its centre frequency and Q are set in production by an
on-chip successive-approximation trim against a tester tone; in use the codes are pins.

The filter is a doubly terminated coupled-resonator ladder (Butterworth, n = 2): two gyrator
resonators coupled by a capacitor at their B nodes, with termination and Q-compensation
transconductors. Every transconductor is a weak-inversion NMOS pair with a folded-cascode
output and its own common-mode feedback of bounded authority. A PTAT bias current makes
Gm/C track temperature. Two 6-bit segmented current DACs set the gyrator and termination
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

RESULTS_TABLE

## Commands

Two commands do all the set-up:

    make trim     # the whole circuit trims itself at the typical corner; prints codes and figures
    make test     # the project's tests (measurement code)

`make trim` runs `signoff sim signoff/cantrim.toml trim --corner tt`, which also runs the five
mismatch samples of the bandwidth row. Other benches: `make sim-loops`, `sim-stable`,
`sim-startup`, `sim-tempco`. `make signoff` runs the whole sign-off, as CI does (`.ci/run`).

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
| benches/ | plain ngspice decks: loops, stable, startup; benches/blocks/ holds each block's own benches |
| scripts/ | the command benches (trim, tempco), their measurements and the start-up post-processing |
| tests/ | tests of the measurement code; tests/cases/ holds the inputs the project wrote |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | interfaces.md (ports, levels, currents), headroom.md, design_review.rst, failures.md |
