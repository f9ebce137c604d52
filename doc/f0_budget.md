# Centre frequency after trim: the budget

Every term of the trimmed centre's error, measured, and the noise of the frequency search.
The runs below were made while the second cut was being built (each corner on the netlists of
its day; the figures are schematic). They were made before the benches' operating point was
settled by a long transient op (scripts/trim_bench.py, OPTRAN); the ss_cold and x_flow runs
stopped on that, and `make f0-budget` and `make noise-fsearch` rerun all of it.

Source of the centre terms: bench `f0_budget` (scripts/f0_budget.py, benches/blocks/blocks.toml), schematic
cantrim_core on transistors, rerun with
`signoff sim benches/blocks/blocks.toml f0_budget --corner CORNER`; the comparator's delay from
bench `comp_delay` (benches/blocks/comp_delay.sp, 4 mV peak, 2 MHz) at the same corner. All
figures are schematic. Runs: tt, ff_hot, x_fhigh complete; ss_cold and x_flow
stopped (below). The tt run is of the bench's first state definition (comp_ph's gain stages on
in the .ac search and sweeps); the ff_hot and x_fhigh runs have them off (the present script).
At tt the difference is 0.006 % of f0 (a diagnostic .ac with them off: 1.99663 against
1.99675 MHz).

## What each term is

The trim sets the frequency code so that A1, with resonator 1 isolated (iso = 1), gm_in at a
quarter tail and Q code 32, is in phase with the tone; in use the ladder runs with iso off,
gm_in full and the trimmed Q code. Sign: positive means the ladder in use ends above
2.000 MHz because of the term; percent of 2.000 MHz.

| term | how it is measured | kind |
|---|---|---|
| floor | zero-phase frequency of the isolated A1 (search state, .ac) at the found code against 2 MHz; the 7-bit step is code7 + 1 against code7; mean of the floor = -step7/2 | one-sided, (-step7, 0] |
| search state against use: gm_in | isolated A1's zero-phase frequency, gm_in full against 1/4 | one-sided |
| ... Q code | trimmed Q code against 32 | one-sided |
| ... trim biases | ten off against on (detectors, comp_am, comp_ph's second bias) | one-sided |
| ... isolation | ladder's geometric centre in use (bandpass of the .ac) against the isolated A1 at full gm_in, trimmed Q, trim biases off | one-sided |
| compression | 25 us transient, trapezoidal, 1 ns maximum step, search state with comp_ph on and auto-zeroed in the first 10 us, 8 mV tone through 1 kOhm a side: A1's phase over the last 10 us against .ac's at the same code, over the phase slope | one-sided |
| comparator delay | 360 deg x 2 MHz x delay_ns / slope | one-sided |
| reference | A1 against the source's tone (the trim's clk) less A1 against the pins (the .ac search's reference) | one-sided |
| simulator (bench) | trapezoidal rule at 1 ns: (w h)^2/12 = 0.0013 % | the bench's own, not the circuit's |

## Figures

| figure | tt | ff_hot | x_fhigh | ss_cold | x_flow |
|---|---|---|---|---|---|
| fcode, fh, qcode | 30, 0, 17 | 3, 1, 11 | 41, 0, 0 | 63, 1, 0 (dead, see below) | 22, 1, 20 (not monotonic) |
| floor at this corner, % | -0.162 | -0.222 | -0.285 | - | - |
| step7 (half LSB), % | 0.338 | 0.406 | 0.304 | - | - |
| floor mean (-step7/2), % | -0.169 | -0.203 | -0.152 | - | - |
| gm_in 1/4 -> full, % | +0.026 | +0.016 | +0.009 | - | - |
| Q code 32 -> trimmed, % | +0.023 | +0.079 | +0.074 | - | - |
| trim biases on -> off, % | +0.167 (with comp_ph) | -0.161 | -0.025 | - | - |
| isolated -> ladder, % | +0.083 | +0.068 | +0.084 | - | - |
| search state against use, sum, % | +0.299 | +0.002 | +0.142 | - | - |
| ladder in use after the .ac trim, % | +0.136 | -0.220 | -0.143 | - | - |
| phase slope, deg per % (search state) | 12.81 | 11.26 | 10.46 | - | - |
| compression (tran against .ac), % | -0.167 | +0.041 | +0.033 | - | - |
| comp_ph toggles in the window | 40 | 0 | 40 | - | - |
| comparator delay, ns | 5.68 | 5.86 | 5.83 | 6.69 | 5.78 |
| comparator delay, % | +0.319 | +0.375 | +0.401 | - | - |
| reference (source against pins), % | +0.008 | +0.009 | +0.009 | - | - |
| **sum, floor at its mean, %** | **+0.290** | **+0.224** | **+0.433** | - | - |
| sum, floor at this corner, % | +0.296 | +0.205 | +0.300 | - | - |

One-sided terms, summed without the floor: tt +0.459 %, ff_hot +0.427 %, x_fhigh +0.585 %.
The largest are the comparator's delay (+0.32 to +0.40 %: 5.7-5.9 ns, not the plan's 3 ns, and
the search state's slope is 10.5-12.8 deg per %, not 16.2: Q code 32 over-damps resonator 1)
and the search state against use (+0.00 to +0.30 %). The trim biases' term changes sign from
tt (+0.17 %) to ff_hot (-0.16 %): it is not a load on A1 (comp_ph's own share, on against off,
is 0.006 % at tt) but something that ten moves in the operating point; not yet traced (a deck
printing vcm and A1's common mode with ten on and off is the next step).

Compression: at ff_hot and x_fhigh the transient lags .ac by 0.47 and 0.35 deg (+0.04 %, +0.03 %,
the expected sign, against the plan's +0.15 %). At tt it leads by 2.1 deg (-0.17 %), also with
comp_ph's gain stages off (-0.17 %), so not kickback; that tt run's .ac operating points came
from ngspice's fall-back transient op. Treat the tt figure as open until the tt run is repeated
with the present script and a 0.8 mV tone check.

## Moving the floor

I_F = (104 + code + fh/2) I_lsb; one LSB of the 6-bit code is 2 x step7: 0.68 % (tt), 0.81 %
(ff_hot), 0.61 % (x_fhigh). With the terms as they stand the mean lands +0.29 % (tt), +0.22 %
(ff_hot), +0.433 % (x_fhigh) high. Moving the floor by that remainder takes an I_F lower in use
than in the search by 0.43 LSB (tt), 0.28 LSB (ff_hot), 0.71 LSB (x_fhigh): for example a half
unit (the fh weight, 1/2 I_lsb) on during the frequency search only, which leaves
-0.05 % (tt), +0.02 % (ff_hot), +0.13 % (x_fhigh). The plan's order (RV-3) is to remove the
circuit's one-sided terms first: with the comparator's delay and the trim-bias term removed the
remainder is -0.20 % (tt, with its doubtful compression) and +0.01 % (ff_hot), +0.06 % (x_fhigh),
and the floor would move the other way or not at all. That choice waits for the delay's repair.

## f-DAC code margin (RV-4, RV-5)

The bias chain's 3-sigma mismatch is modelled as I_F 3 % off: the search repeated with the
bench's PTAT current scaled by 0.97 and 1.03, which moves every tail together (I_F, I_Q, the
fixed biases); the frequency search sees I_F's change and little else (Q code 32 and comp_ph's
bias move 3 % as well).

| corner | code (fc, fh) | margin lo / hi | PTAT x0.97 | PTAT x1.03 | margin lo / hi, 3 sigma |
|---|---|---|---|---|---|
| tt | 30, 0 | 30 / 33 | 34, 1 | 26, 0 | 26 / 29 |
| ff_hot | 3, 1 | 3 / 60 | 7, 0 | 0, 1 | **0** / 56 |
| x_fhigh | 41, 0 | 41 / 22 | 46, 0 | 36, 1 | 36 / 17 |
| ss_cold | 63, 1 (dead filter) | - | - | - | - |
| x_flow | 22, 1 (search not monotonic) | - | - | - | - |

ff_hot already fails the 2-code margin at 3 sigma: the needed I_F is about 104.5 I_lsb at
nominal and (107.5 / 1.03) = 104.4 I_lsb with +3 %, so the low end must reach about
102 I_lsb (the base 104 lowered by at least 2.5 LSB, 3 LSB to be safe) for 2 codes of margin.
x_fhigh, which the plan expects at the top of the range, sits at code 41; x_flow at 22. The
measured ends are not the plan's crossings: the lowest code is at ff_hot (85 C), so the low end
lies at ff, bcs, 85 C (ff_hot, or at 1.08 V), and the top is expected at ss, wcs, -40 C
(ss_cold), where this run could not measure it. With PTAT bias Gm at a fixed code rises with
temperature here, against RV-5's assumption.

Widening: lowering the base from 104 to 100 I_lsb (4 LSB) gives about 4 codes at ff_hot with
3 sigma at the present step; the top end then falls by 4 LSB too (from 1.250 to 1.220 x
nominal), which the ss_cold figure, not yet measured, must be held against; if both ends are
needed, a seventh bit of the code (the plan's remedy) doubles the span at the same step.

## Open (centre terms)

- ss_cold: the isolated A1 in the search state is -90 deg from 1.8 to 2.2 MHz with |A1/in|
  falling as 1/f (gm_in into a capacitor): resonator 1 does not resonate in the .ac's operating
  point, the search runs to code 63 + fh and the Q search to 0. The operating point comes from
  ngspice's fall-back transient op (gmin and source stepping fail at every search-state deck,
  also at tt). Netlists or operating point: not this bench's files.
- x_flow: the search kept 16, 4, 2 and fh but dropped 32 and 8, and at the held code A1 lags
  32 deg at 1.8 MHz: the decisions are not monotonic in the code, which again points to the
  operating points (one DC state per deck is not guaranteed by the fall-back).
- The tt compression sign (above); the trim-bias term's cause (above).
- The tt figures are from the first state definition (comp_ph's stages on in .ac); rerun.

## Noise in the frequency search (second-review case R2-1)

Every figure here is from the **schematic** (transistor netlists with their wire-load estimates),
made by the command bench `noise_fsearch` (`scripts/noise_fsearch.py`, entry in
benches/blocks/blocks.toml), run as
`signoff sim benches/blocks/blocks.toml noise_fsearch --corner CORNER`. The noise is an estimate from
.noise: ngspice's transient is noiseless. The decisions are a Gaussian model of that noise (numpy,
fixed seeds), not a simulation of the circuit.

What the bench does. First it finds the f code where the trim lands: it runs the search's own
decisions by .ac at 2.000 MHz (iso on, gm_in at 1/4, Q code 32, comp_ph's gain stages and the
trim biases on), as tempco does, but at the corner's own temperature. At that code it runs .ac of
A1 over the input and .noise at A1 (10 Hz to 1 GHz, plus a fine sweep from 1.6 to 2.4 MHz). It
also runs .noise at the output of comp_ph's first stage (x1). The first stage's own noise is the
x1 noise minus A1's noise carried through the stage, referred to the input by the stage's gain at
2 MHz. A second .ac, one f LSB up, gives the LSB. comp_ph reads A1 on each clk rising edge,
every 0.5 us. The sampled signal is 8 mV * Im(A1/input), and the samples carry the
autocovariance of the two simulated spectra. The model runs each decision as rtl/ctrl.sv makes it
(keep when more than 150 of the last 300 of 320 samples read A1 < 0), and runs the whole
7-bit search 4000 times with the ideal code drawn uniformly within one step.

| corner (bench noise_fsearch) | tt | ff_hot | ss_cold |
|---|---|---|---|
| landing code fc, fh (7-bit) | 30, 0 (60) | 3, 1 (7) | no figure: operating point fails (below) |
| one f LSB | 0.679 % | 0.814 % | |
| A0 (A1 at the centre), phase slope | 3.65 mV, 12.8 deg per 1 % | 3.39 mV, 11.2 deg per 1 % | |
| A1 noise, 1 kHz-1 GHz (a1_noise_uvrms) | 505 uVrms | 539 uVrms | |
| of which 1.6-2.4 MHz | 464 uVrms | 490 uVrms | |
| A1 -3 dB / noise bandwidth (centre) | 178 / 241 kHz (1.998 MHz) | 203 / 269 kHz (1.998 MHz) | |
| A1 1/f: 10 Hz-1 kHz, 1-100 kHz | 58, 61 uVrms | 62, 65 uVrms | |
| comp_ph first stage, own, input-referred | 37 nV/rtHz; 592 uVrms (its own bandwidth) | 42 nV/rtHz; 823 uVrms | |
| correlation of A1 samples 0.5 us apart; time | 0.755; 1.78 us | 0.726; 1.56 us | |
| A1 + comp_ph per sample; correlation; independent samples in 300 | 778 uV; 0.32; 77 | 984 uV; 0.22; 106 | |
| auto-zero's held sample (as drawn) | 490 uVrms = 0.60 % of centre | 525 uVrms = 0.79 % | |
| last-bit decision wrong at 1/4 LSB (decision_err_pct) | 39.3 % | 40.2 % | |
| centre error added by noise, rms (f0_spread_pct) | 2.36 % | 13.6 % | |
| trimmed centre, 99.73 % of searches | -20.8 ... +22.4 % | -3.0 ... +47.4 % | |
| the same with a slow auto-zero store (80 kHz) | 0.213 % rms; -0.71 ... +0.45 % | 0.273 % rms; -0.96 ... +0.54 % | |
| slow store and 600 of 620 voted | 0.199 % rms; -0.64 ... +0.36 % | 0.253 % rms; -0.89 ... +0.45 % | |
| noiseless search (the 7-bit floor) | -0.34 ... 0 % | -0.41 ... 0 % | |

One decision of the last bit, in % wrong, against the detuning in f LSB (as drawn / slow store):

| detuning | 1/16 | 1/8 | 1/4 | 1/2 | 1 |
|---|---|---|---|---|---|
| tt | 47.4 / 39.7 | 44.7 / 30.0 | 39.3 / 14.7 | 29.3 / 1.9 | 14.1 / 0.0 |
| ff_hot | 47.6 / 40.8 | 45.1 / 32.0 | 40.2 / 17.5 | 31.0 / 3.1 | 16.3 / 0.0 |

Findings.

1. **The auto-zero holds one sample of A1's noise through the whole search.** comp_ph auto-zeroes
   at the end of warm-up, while A1 carries its own noise: a 2 MHz narrowband noise of 0.46-0.49
   mV rms. The stores C1, C2 and C3 open in turn. What stays behind is the noise at C3's
   release, seen through C3's store. From netlist values (0.2 pF behind about 35 kOhm plus the
   switch) that store is a low-pass of about 6 MHz, so it passes the 2 MHz noise almost whole.
   This corner frequency is estimated, not simulated. The held sample is 0.49 (tt) and 0.52 mV
   rms (ff_hot), 0.60 and 0.79 % of centre. It is the same in every decision, so no vote
   averages it. Far from tune it is also larger than the signal of the first trials (under 0.4
   mV at ff_hot), and it sends about one search in five to the end of the range (99.73 % range
   -3 ... +47 % at ff_hot). As drawn, the centre cannot meet the 1 % limit. The vote cannot fix
   this. The held sample has to be taken slower than the resonator: a last store with a time
   constant of 2 us or more (80 kHz, the "slow store" rows), held long enough to settle after
   the stage before it opens (about 10 us, so the controller has to time the release). Another
   way is an auto-zero that averages over many tone periods.
2. **FVOTE = 300 of FBIT = 320 is enough once the held sample is gone; doubling it is not worth
   0.15 ms.** The A1 samples are correlated (0.73-0.76 at 0.5 us, which fits the isolated
   resonator's noise bandwidth). comp_ph's first-stage noise is white and larger than A1's. With
   both, the 300 samples are worth 77 (tt) to 106 (ff_hot) independent ones. With a slow store,
   the noise adds 0.21-0.27 % rms to the centre. Doubling the vote takes off only 0.014-0.02 %.
   What is left does not average: the slow noise (A1's 1/f, about 61-65 uVrms between 1 and 100
   kHz, held through a decision) and the held sample's remainder (68-73 uV).
3. **Budget.** Even with a slow store, the noise and the 7-bit floor together reach -0.71 %
   (tt) and -0.96 % (ff_hot) at 99.73 %, before the one-sided terms. The +/-0.5 % target needs
   the floor centred (as the plan says: move it by the measured remainder) and a larger decision
   signal against the noise. Two levers: gm_in at 1/2 in the search doubles the signal and
   quadruples the compression, and a quieter or narrower comp_ph first stage (its own noise is
   larger than A1's).
4. **The isolated resonator's Q is below the plan's.** At Q code 32, with iso on, A1's -3 dB
   noise bandwidth is 178 kHz (tt) and 203 kHz (ff_hot), a Q of 11.2 and 9.8 against the plan's
   14.1. The phase slope is 12.8 and 11.2 deg per 1 % against 16.2. Every phase-to-centre
   conversion in this budget should use the measured slope: comp_ph's 4.8 deg delay is 0.38 % at
   tt, not 0.31 %.

Limits of the model. comp_ph's noise is counted over its first stage's own bandwidth (about 150
MHz). The chain behind it is narrower, so this is an upper figure. The comparator is taken as the
sign of each sample: no hysteresis, no metastability, no kick-back. The signal comes from .ac, so
compression and the first 20 clk of settling are left out. The code law is I_F ~ 104 + code7/2
with f0 ~ I_F^p, where p is fitted to the measured LSB. Mismatch is not sampled. At tt the bench's
operating points came through ngspice's transient-op fallback (gmin and source stepping failed);
at ff_hot they converged directly.

## Noise in the frequency search with the two-edge vote (SC-1, SC-2, RW-2)

Every figure here is an estimate from .noise on the **schematic** (transistor netlists with
their wire-load estimates), made by the command bench `noise_fsearch` (scripts/noise_fsearch.py)
with `signoff sim benches/blocks/blocks.toml noise_fsearch --corner tt,ss_cold,ff_hot -j 3`
(`make noise-fsearch` runs the same and writes build/noise_fsearch.md). The decisions are a
Gaussian model of the simulated noise (numpy, fixed seeds), not a simulation of the circuit.
This is a first cut: the run was made on the sources of commit 89d09c9 with ota_gyr's and
ota_term's tail copies as they stood during their redesign (netlists not yet committed), so
the landing codes differ from the section above; it is to be rerun on the committed netlists.
At tt and ss_cold every deck's operating point came from ngspice's transient op (gmin and
source stepping failed), at ff_hot directly.

The model. Each frequency decision reads comp_ph on both clk edges: at the rising edge (the
tone's rising zero crossing) A1 below zero says 'lags'; at the falling edge, half a period
later, A1 above zero says 'lags'. 300 readings of each edge at the end of the 320-clk window;
the trial bit is kept when more than 300 of the 600 readings say 'lags', and a tie drops it.
The signal at the falling edge is the rising edge's with the opposite sign. The noise at both
edges carries the covariance of the simulated spectra (A1's and comp_ph's first stage's own) at
every lag, half periods included. The auto-zero's held sample of that noise (as drawn, the 6 MHz
store of the section above) is subtracted from every reading, and a static residual offset of
0, 0.1 or 0.3 mV is added to every reading. The whole 7-bit search is run 4000 times, the ideal
code drawn uniformly within one step. The one-edge vote (300 rising-edge readings, the
controller before the two-edge vote, held sample as drawn) runs beside it at the same offsets.
The bench's figures fcode, fh, a1_noise_uvrms, comp_noise_uvrms, decision_err_pct and
f0_spread_pct now describe the two-edge vote at zero residual offset; f0_lo_2e_*, f0_hi_2e_*
(two edges) and f0_lo_1e_*, f0_hi_1e_* (one edge) are the ranges in the table.

Trimmed centre against 2.000 MHz, 99.73 % of the model's searches, in % (the 7-bit floor
included, its one-sided terms not):

| corner (landing fc, fh) | residual offset | two-edge vote | one-edge vote (as drawn) |
|---|---|---|---|
| tt (24, 1) | 0 | -0.584 ... +0.212 | -2.232 ... +1.946 |
| | 0.1 mV | -0.589 ... +0.228 | -2.316 ... +1.753 |
| | 0.3 mV | -0.589 ... +0.247 | -18.482 ... +1.182 |
| ss_cold (36, 1) | 0 | -0.499 ... +0.162 | -1.612 ... +1.294 |
| | 0.1 mV | -0.508 ... +0.162 | -1.751 ... +1.103 |
| | 0.3 mV | -0.514 ... +0.169 | -2.085 ... +0.844 |
| ff_hot (9, 1) | 0 | -0.705 ... +0.272 | -3.372 ... +44.340 |
| | 0.1 mV | -0.705 ... +0.272 | -4.186 ... +44.335 |
| | 0.3 mV | -0.701 ... +0.295 | -7.970 ... +44.308 |

The figures behind it (same run):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| one f LSB; phase slope (search state) | 0.743 %; 13.85 deg per 1 % | 0.680 %; 14.37 deg per 1 % | 0.831 %; 12.64 deg per 1 % |
| A0 (A1 at the centre) | 3.70 mV | 3.83 mV | 3.51 mV |
| A1 noise, 1 kHz-1 GHz (a1_noise_uvrms); comp_ph first stage, own (comp_noise_uvrms) | 506; 675 uVrms | 428; 506 uVrms | 559; 906 uVrms |
| noise per reading (A1 and comp_ph) | 844 uVrms | 663 uVrms | 1064 uVrms |
| correlation, rising edge to the next falling edge: A1 alone; A1 and comp_ph | -0.847; -0.304 | -0.849; -0.353 | -0.837; -0.230 |
| auto-zero's held sample (as drawn) | 492 uVrms (0.55 % of centre) | 417 uVrms (0.44 %) | 544 uVrms (0.70 %) |
| last-bit decision wrong at 1/4 LSB, two edges / one edge (decision_err_pct: two edges) | 3.40 / 37.2 % | 1.69 / 35.4 % | 5.39 / 38.8 % |
| centre error added by noise, rms, two edges / one edge (f0_spread_pct: two edges) | 0.168 / 0.627 % | 0.142 / 0.482 % | 0.203 / 11.9 % |
| mean centre, two edges, against the noiseless search | -0.184 against -0.186 % | -0.169 against -0.170 % | -0.206 against -0.208 % |
| for comparison, one edge with a slow store (80 kHz); and 600 of 620 voted | -0.688 ... +0.341; -0.661 ... +0.279 % | -0.611 ... +0.269; -0.577 ... +0.195 % | -0.863 ... +0.437; -0.804 ... +0.335 % |
| noiseless two-edge search (as ngspice's transient decides), mean at 0 / 0.1 / 0.3 mV | -0.186 / -0.296 / -0.518 % | -0.170 / -0.273 / -0.479 % | -0.208 / -0.335 / -0.592 % |

Findings.

1. **With the two-edge vote, 99.73 % of the model's searches land within 1 % at all three
   corners and at every residual offset up to 0.3 mV** (-0.71 ... +0.30 % at worst, ff_hot).
   The held auto-zero sample and the residual offset add with the same sign to both readings
   and cancel in the sum, because the noise (0.66-1.06 mV rms per reading) spreads the readings
   over them: 0.3 mV moves the range by 0.035 % at most, and the mean stays on the noiseless
   search's within 0.003 %. The one-edge vote with the same held sample reaches +44 % at ff_hot,
   and a 0.3 mV offset sends it to -18 % at tt.
2. **The two-edge vote also does better than a slow auto-zero store with one edge.** Its
   decision at 1/4 LSB is wrong 1.7-5.4 % of the time against 7.8-14.3 % with the slow store.
   Anything that takes the same sign at both edges cancels, so A1's slow noise (about 50-65
   uVrms between 1 and 100 kHz, held through a decision) goes as well as the held sample. The
   second edge does not average A1's 2 MHz noise, which at the falling edge is almost the
   negative of the rising edge's (correlation -0.84 to -0.85): it averages comp_ph's wideband
   noise.
3. **Against the +/-0.5 % target the low end is still short** (-0.58 % at tt, -0.71 % at
   ff_hot), because the 7-bit floor puts the mean at half a step low (-0.17 to -0.21 %). With
   the floor centred (moved by half a step, as the plan orders after the one-sided terms are
   removed) the same spread would be about +/-0.40 % (tt), -0.33 ... +0.33 % (ss_cold) and
   -0.50 ... +0.48 % (ff_hot), before the one-sided terms; that is arithmetic on the table, not
   a run.
4. **In ngspice's noiseless transient a residual offset still biases the centre low.** Without
   noise an offset larger than the signal splits the two edges' counts into a tie, which drops
   the trial bit: the noiseless search's mean moves by -0.10 to -0.13 % at 0.1 mV and -0.31 to
   -0.38 % at 0.3 mV. This is a term of the simulated trim, not of silicon, and it is why the
   residual must stay under 0.1 mV at 3 sigma.

Limits of the model: those of the section above (comp_ph's noise over its first stage's own
bandwidth, an upper figure; the comparator as the sign of each reading, no hysteresis,
metastability or kick-back; the signal from .ac; no mismatch sampled). The falling edge's noise
comes from the same spectra at the half-period lags. The held sample is modelled as in the
section above, and the offset is static. The synchroniser and the rise/fall delay difference
of comp_ph are not modelled.

### clk's duty cycle

The falling-edge reading makes clk's duty cycle a term of the centre. Take clk high for
(50 + 100 d) % of the period. The falling edge then comes d x T late, and A1 is read there
360 deg x d later in its cycle. The falling edge's own count balances where A1 lags the tone by
360 deg x d. Where noise spreads the readings (silicon), the two-edge sum balances halfway,
where A1 lags by 180 deg x d. The centre therefore moves by -180 deg x d over the phase slope:
a longer high time trims the centre low. Per 1 % of duty error this is 1.8 deg over the slope.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| arithmetic, -1.8 deg over the slope above, % per +1 % of duty | -0.130 | -0.125 | -0.142 |
| model (duty_pct_per_pct: the two-edge search above with clk high 51 %, mean centre against 50 %) | -0.129 | -0.123 | -0.142 |
| noiseless two-edge search (as ngspice's transient decides), % per +1 % | -0.259 | -0.250 | -0.284 |

The plan's 0.14-0.17 % per 1 % comes from the same arithmetic (1.8 deg) on the second cut's
slopes of 10.5-12.8 deg per 1 %; it was not a run. With the slopes of this run the term is
0.12-0.14 % per 1 %. In a noiseless vote a trial bit is kept only where both edges say 'lags',
so the whole shift, 360 deg x d, appears. The bench's clk is exactly 50 %, so ngspice's trim
transient carries no duty term. The requirement at the clk pin is **50 +/- 0.3 %**. That is at
most 0.043 % of centre at the steepest figure above (ff_hot), inside the plan's 0.05 %. For a
given tester the term is one-sided, its sign following the tester's duty error, so it is
budgeted as +/-0.05 %. Any duty distortion inside the macro, before comp_ph's readings (clk's
input path, the two synchronisers' edges), adds to the pin's; it is not modelled here.
