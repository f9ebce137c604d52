# Centre frequency after trim: the budget

Every term of the trimmed centre's error, measured, the f-DAC code margin, and the noise of the
frequency search. All figures are **schematic** (transistor netlists with their wire-load
estimates; nothing is drawn or extracted yet).

Runs, all on commit 4948915 (netlists as in b43e0d6: the self-cascode copies in ota_gyr and
ota_term; the two-edge frequency vote in rtl/ctrl.sv):

- centre terms and code margin: bench `f0_budget` (scripts/f0_budget.py, benches/blocks/blocks.toml),
  `signoff sim benches/blocks/blocks.toml f0_budget --corner tt,ss_cold,ff_hot -j 3` and
  `... --corner x_fhigh,x_flow -j 2` (the two f-DAC range-end crossings; `make f0-budget` runs
  all five and writes build/f0_budget.md);
- the comparator's delay: bench `comp_delay` (benches/blocks/comp_delay.sp, 4 mV peak, 2 MHz),
  `signoff sim benches/blocks/blocks.toml comp_delay --corner tt,ss_cold,ff_hot,x_fhigh,x_flow`;
- the noise of the frequency search: bench `noise_fsearch` (scripts/noise_fsearch.py),
  `signoff sim benches/blocks/blocks.toml noise_fsearch --corner tt,ss_cold,ff_hot -j 2`
  (`make noise-fsearch`), section "Noise in the frequency search" below;
- the trimmed centres that the trim itself reaches: the sign-off run (`signoff run
  signoff/cantrim.toml`, bench trim) on a clone of the same commit (README, Results).

In every f0_budget and noise_fsearch deck at tt and ss_cold the operating point came from
ngspice's transient op (gmin and source stepping fail in the search state); at ff_hot it
converged directly.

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
| comparator delay | 360 deg x 2 MHz x delay_ns / slope (the mean of the rising and falling delay: the two-edge vote reads one of each) | one-sided |
| reference | A1 against the source's tone (the trim's clk) less A1 against the pins (the .ac search's reference) | one-sided |
| simulator (bench) | trapezoidal rule at 1 ns: (w h)^2/12 = 0.0013 % | the bench's own, not the circuit's |
| clk's duty cycle | section "clk's duty cycle" below: -0.12 to -0.14 % per +1 % of duty; the pin's requirement 50 +/- 0.3 % | one-sided for a given tester, budgeted +/-0.05 % |
| search noise | section "Noise in the frequency search" below: 0.14-0.20 % rms (an estimate from .noise) | random |

## Figures

| figure | tt | ss_cold | ff_hot | x_fhigh | x_flow |
|---|---|---|---|---|---|
| fcode, fh, qcode (the .ac search) | 24, 1, 23 | 36, 1, 24 | 9, 1, 18 | 38, 1, 0 | 13, 0, 24 |
| floor at this corner, % | -0.249 | -0.190 | -0.283 | -0.163 | -0.357 |
| step7 (half LSB), % | 0.370 | 0.340 | 0.414 | 0.330 | 0.416 |
| floor mean (-step7/2), % | -0.185 | -0.170 | -0.207 | -0.165 | -0.208 |
| gm_in 1/4 -> full, % | +0.006 | +0.004 | +0.014 | +0.008 | +0.009 |
| Q code 32 -> trimmed, % | +0.024 | +0.017 | +0.047 | +0.082 | +0.025 |
| trim biases on -> off, % | -0.056 | -0.024 | -0.160 | -0.025 | -0.112 |
| isolated -> ladder, % | +0.082 | +0.102 | +0.071 | +0.081 | +0.076 |
| search state against use, sum, % | +0.055 | +0.098 | -0.028 | +0.146 | -0.002 |
| ladder in use after the .ac trim, % | -0.193 | -0.092 | -0.311 | -0.017 | -0.359 |
| phase slope, deg per % (search state) | 13.86 | 14.39 | 12.64 | 10.05 | 13.98 |
| compression (tran against .ac), % | +0.074 | +0.127 | +0.044 | +0.026 | +0.109 |
| comp_ph toggles in the window | 40 | 40 | 0 (below) | 40 | 40 |
| comparator delay, ns (rise / fall) | 5.69 (5.66 / 5.71) | 6.70 (6.73 / 6.67) | 5.83 (6.31 / 5.35) | 5.84 (5.62 / 6.06) | 5.79 (6.11 / 5.47) |
| comparator delay, % | +0.296 | +0.335 | +0.332 | +0.418 | +0.298 |
| reference (source against pins), % | +0.007 | +0.007 | +0.008 | +0.010 | +0.007 |
| **sum, floor at its mean, %** | **+0.247** | **+0.398** | **+0.150** | **+0.435** | **+0.205** |
| sum, floor at this corner, % | +0.183 | +0.377 | +0.073 | +0.437 | +0.056 |
| the trim transient (sign-off run): codes; centre in use, % | 25, 0, 23 (Q passes 22, 23); +0.177 | 37, 1, 24; +0.588 | 10, 0, 18; +0.103 | not run (crossings) | not run (crossings) |

The centre stays inside the limit: the trim transient's centres are +0.18 % (tt), +0.59 %
(ss_cold) and +0.10 % (ff_hot) against the specification's 1 %. The transient's search lands one
7-bit step above the .ac search at tt and ff_hot, and two at ss_cold: its decisions carry the
compression, the comparator's delay and the reference (+0.38, +0.47, +0.38 %), against steps of
0.34-0.41 %. Its centre is then the floor at its own code plus the search state's term (ss_cold:
code7 75, two steps above 73: -0.190 + 2 x 0.340 + 0.098 = +0.588 %; the sign-off's .ac of the
trimmed circuit reads +0.588 %). Against the plan's +/-0.5 % target, ss_cold is 0.09 % over
(signoff/pending, f0_centring).

The one-sided terms, summed without the floor: +0.43 % (tt), +0.57 % (ss_cold), +0.36 %
(ff_hot), +0.60 % (x_fhigh), +0.41 % (x_flow). The largest is still the comparator's delay
(+0.30 to +0.42 %: 5.7-6.7 ns, not the plan's 3 ns; x_fhigh's phase slope is the shallowest,
10.0 deg per %, as its Q code is 0). The compression now has the expected sign at every corner (+0.03 to +0.13 %;
the second cut's tt run had -0.17 %, from a deck whose .ac operating points were not the
transient's). The trim-bias term is negative at every corner (-0.02 to -0.16 %); its cause is
not traced (a deck printing vcm and A1's common mode with ten on and off is the next step).

## Moving the floor

I_F = (104 + code + fh/2) I_lsb; one LSB of the 6-bit code is 2 x step7: 0.74 % (tt), 0.68 %
(ss_cold), 0.83 % (ff_hot), 0.66 % (x_fhigh), 0.83 % (x_flow). With the terms as they stand the
mean lands +0.25 % (tt), +0.40 % (ss_cold), +0.15 % (ff_hot), +0.43 % (x_fhigh), +0.20 %
(x_flow) high, that is 0.33, 0.59, 0.18, 0.66 and 0.25 of an LSB. A half unit (the fh weight)
on during the frequency search only would move every corner by one step7 down and leave
-0.12 % (tt), +0.06 % (ss_cold), -0.26 % (ff_hot), +0.10 % (x_fhigh), -0.21 % (x_flow). The
plan's order is to remove the circuit's one-sided terms first: without the comparator's delay
the remainder is -0.05 % (tt), +0.06 % (ss_cold), -0.18 % (ff_hot), +0.02 % (x_fhigh), -0.09 %
(x_flow), and the floor needs no move. Every corner's centre is inside 1 %,
so neither is built in this cut (arithmetic on the table above, not a run); the comparator's
redesign is design review RW-5 (signoff/pending: comp_delay, comp_ph_offset).

## f-DAC code margin (RV-4, RV-5, SC-3, RW-1)

The bias chain's 3-sigma mismatch is modelled as I_F 3 % off: the search repeated with the
bench's PTAT current scaled by 0.97 and 1.03, which moves every tail together (I_F, I_Q, the
fixed biases); the frequency search sees I_F's change and little else (Q code 32 and comp_ph's
bias move 3 % as well). Margins are the 6-bit code's distance from 0 and from 63.

| corner | code (fc, fh) | margin lo / hi | PTAT x0.97 | PTAT x1.03 | margin lo / hi, 3 sigma |
|---|---|---|---|---|---|
| tt | 24, 1 | 24 / 39 | 28, 1 | 21, 0 | 21 / 35 |
| ss_cold | 36, 1 | 36 / 27 | 41, 0 | 32, 1 | 32 / 22 |
| ff_hot | 9, 1 | 9 / 54 | 13, 0 | 6, 1 | 6 / 50 |
| x_fhigh | 38, 1 | 38 / 25 | 43, 0 | 34, 1 | 34 / 20 |
| x_flow | 13, 0 | 13 / 50 | 17, 0 | 10, 0 | 10 / 46 |

With the tail copies accurate (design review NR-1; doc/tails.md) the codes no longer sit at the
ends of the range: the second cut's ss_cold ran to 63 with fh and its ff_hot landed at 3
(0 with 3 sigma). Every locked corner keeps at least 6 codes at 3 sigma (ff_hot's low end), and the two
range-end crossings 10 (x_flow) and 20 (x_fhigh), so the span and the code word stay as they
are: no quarter-LSB bit fq (RW-1 not needed). The
trim bench's row code_margin holds the trimmed codes at least 2 from either end at every locked
corner in the sign-off (README, Results). Not rerun with the new copies: the trim under mismatch
at ss_cold and ff_hot (make mismatch) and the trim at the crossings (signoff/pending,
mismatch_runs, crossings). The Q code of the .ac search is 0 at x_fhigh, the end of its range
(signoff/pending, q_range).

## Open (centre terms)

- ff_hot: in the compression transient comp_ph does not toggle in the measured window (0
  toggles; 40 at tt and ss_cold), although A1 carries 3.5 mV there and the trim's own decisions
  at ff_hot see the comparator toggle. The compression figure is A1's phase and stands; whether
  comp_ph's kick-back is in it at ff_hot is not known. The bench's auto-zero release at ff_hot
  is the first place to look; not traced.
- The trim-bias term's cause (above).
- The search noise (below) and the floor together reach -0.58 % (tt) to -0.71 % (ff_hot) at
  99.73 %, before the one-sided terms; the +/-0.5 % target needs the floor centred once the
  one-sided terms are removed.

## Noise in the frequency search (SC-1, SC-2, RW-2)

Every figure here is an estimate from .noise on the **schematic**, made by the command bench
`noise_fsearch` (scripts/noise_fsearch.py) with
`signoff sim benches/blocks/blocks.toml noise_fsearch --corner tt,ss_cold,ff_hot -j 2` on
commit 4948915 (`make noise-fsearch` runs the same and writes build/noise_fsearch.md).
ngspice's transient is noiseless; the decisions are a Gaussian model of the simulated noise
(numpy, fixed seeds), not a simulation of the circuit.

What the bench simulates. It finds the f code where the trim lands by the search's own
decisions in .ac at 2.000 MHz (iso on, gm_in at 1/4, Q code 32, comp_ph's gain stages and the
trim biases on), at the corner's temperature. At that code it runs .ac of A1 over the input,
.noise at A1 (10 Hz to 1 GHz, plus a fine sweep from 1.6 to 2.4 MHz) and .noise at the output
of comp_ph's first stage; the first stage's own noise is that less A1's noise carried through
the stage, referred to its input by the stage's gain at 2 MHz. A second .ac one f LSB up gives
the LSB. The auto-zero's held sample is A1's and the first stage's noise seen through the last
store at its release: from netlist values (0.2 pF behind about 35 kOhm and the switch) a
low-pass of about 6 MHz, an estimate, not simulated, which passes the 2 MHz noise almost whole.

The model. Each frequency decision reads comp_ph on both clk edges, as rtl/ctrl.sv does: at
the rising edge (the tone's rising zero crossing) A1 below zero says 'lags'; at the falling
edge, half a period later, A1 above zero says 'lags'. 300 readings of each edge at the end of
the 320-clk window; the trial bit is kept when more than 300 of the 600 readings say 'lags',
and a tie drops it. The sampled signal is 8 mV x Im(A1/input); at the falling edge it is the
rising edge's with the opposite sign. The noise at both edges carries the covariance of the
simulated spectra at every lag, half periods included. The held sample is subtracted from
every reading, and a static residual offset of 0, 0.1 or 0.3 mV is added to every reading.
The whole 7-bit search is run 4000 times, the ideal code drawn uniformly within one step. The
one-edge vote (300 rising-edge readings, the second cut's controller, held sample as drawn)
runs beside it at the same offsets. The bench's figures fcode, fh, a1_noise_uvrms,
comp_noise_uvrms, decision_err_pct and f0_spread_pct describe the two-edge vote at zero
residual offset; f0_lo_2e_*, f0_hi_2e_* (two edges) and f0_lo_1e_*, f0_hi_1e_* (one edge) are
the ranges in the table.

Trimmed centre against 2.000 MHz, 99.73 % of the model's searches, in % (the 7-bit floor
included, the one-sided terms of the sections above not):

| corner (landing fc, fh) | residual offset | two-edge vote | one-edge vote (as drawn) |
|---|---|---|---|
| tt (24, 1) | 0 | -0.584 ... +0.234 | -2.232 ... +1.946 |
| | 0.1 mV | -0.589 ... +0.259 | -2.316 ... +1.753 |
| | 0.3 mV | -0.589 ... +0.247 | -18.481 ... +1.212 |
| ss_cold (36, 1) | 0 | -0.498 ... +0.162 | -1.612 ... +1.294 |
| | 0.1 mV | -0.508 ... +0.162 | -1.751 ... +1.103 |
| | 0.3 mV | -0.514 ... +0.169 | -2.085 ... +0.844 |
| ff_hot (9, 1) | 0 | -0.705 ... +0.272 | -2.928 ... +44.319 |
| | 0.1 mV | -0.705 ... +0.272 | -3.727 ... +44.314 |
| | 0.3 mV | -0.700 ... +0.295 | -7.967 ... +44.285 |

The figures behind it (same run):

| figure | tt | ss_cold | ff_hot |x_fhigh | x_flow |
|---|---|---|---|---|---|
| one f LSB; phase slope (search state) | 0.743 %; 13.81 deg per 1 % | 0.680 %; 14.36 deg per 1 % | 0.831 %; 12.58 deg per 1 % |
| A0 (A1 at the centre) | 3.69 mV | 3.82 mV | 3.50 mV |
| A1 noise, 1 kHz-1 GHz (a1_noise_uvrms); comp_ph first stage, own (comp_noise_uvrms) | 505; 676 uVrms | 428; 508 uVrms | 558; 905 uVrms |
| A1's -3 dB / noise bandwidth at Q code 32, iso on | 165 / 225 kHz | 159 / 218 kHz | 181 / 244 kHz |
| noise per reading (A1 and comp_ph) | 844 uVrms | 665 uVrms | 1063 uVrms |
| correlation, rising edge to the next falling edge: A1 alone; A1 and comp_ph | -0.847; -0.303 | -0.849; -0.352 | -0.837; -0.230 |
| auto-zero's held sample (as drawn) | 491 uVrms (0.55 % of centre) | 417 uVrms (0.44 %) | 543 uVrms (0.71 %) |
| last-bit decision wrong at 1/4 LSB, two edges / one edge (decision_err_pct: two edges) | 3.43 / 37.3 % | 1.69 / 35.4 % | 5.40 / 38.8 % |
| centre error added by noise, rms, two edges / one edge (f0_spread_pct: two edges) | 0.169 / 0.629 % | 0.142 / 0.482 % | 0.203 / 11.8 % |
| mean centre, two edges, against the noiseless search | -0.184 against -0.186 % | -0.169 against -0.170 % | -0.206 against -0.208 % |
| for comparison, one edge with a slow store (80 kHz); and 600 of 620 voted | -0.688 ... +0.364; -0.674 ... +0.279 % | -0.611 ... +0.269; -0.577 ... +0.195 % | -0.863 ... +0.437; -0.804 ... +0.342 % |
| noiseless two-edge search (as ngspice's transient decides), mean at 0 / 0.1 / 0.3 mV | -0.186 / -0.296 / -0.519 % | -0.170 / -0.273 / -0.479 % | -0.208 / -0.335 / -0.594 % |

Findings.

1. **With the two-edge vote, 99.73 % of the model's searches land within 1 % at all three
   corners and at every residual offset up to 0.3 mV** (-0.71 ... +0.30 % at worst, ff_hot).
   The held auto-zero sample and the residual offset add with the same sign to both readings
   and cancel in the sum, because the noise (0.66-1.06 mV rms per reading) spreads the readings
   over them: 0.3 mV moves the range by 0.025 % at most, and the mean stays on the noiseless
   search's within 0.003 %. The one-edge vote with the same held sample reaches +44 % at ff_hot
   (about one search in five runs to the end of the range), and a 0.3 mV offset sends it to
   -18 % at tt.
2. **The two-edge vote also does better than a slow auto-zero store with one edge.** Its
   decision at 1/4 LSB is wrong 1.7-5.4 % of the time against 7.8-14.4 % with the slow store.
   Anything that takes the same sign at both edges cancels, so A1's slow noise (51-65 uVrms
   between 1 and 100 kHz, held through a decision) goes as well as the held sample. The
   second edge does not average A1's 2 MHz noise, which at the falling edge is almost the
   negative of the rising edge's (correlation -0.84 to -0.85): it averages comp_ph's wideband
   noise. FVOTE = 300 of FBIT = 320 stays.
3. **Against the +/-0.5 % target the low end is still short** (-0.58 % at tt, -0.71 % at
   ff_hot), because the 7-bit floor puts the mean at half a step low (-0.17 to -0.21 %). With
   the floor centred (moved by half a step, as the plan orders after the one-sided terms are
   removed) the same spread would be about -0.40 ... +0.42 % (tt), -0.33 ... +0.33 % (ss_cold)
   and -0.50 ... +0.48 % (ff_hot), before the one-sided terms; that is arithmetic on the
   table, not a run.
4. **In ngspice's noiseless transient a residual offset still biases the centre low.** Without
   noise an offset larger than the signal splits the two edges' counts into a tie, which drops
   the trial bit: the noiseless search's mean moves by -0.10 to -0.13 % at 0.1 mV and -0.31 to
   -0.39 % at 0.3 mV. This is a term of the simulated trim, not of silicon, and it is why the
   simulated trim still needs the residual under 0.1 mV at 3 sigma (signoff/pending,
   comp_ph_offset).
5. **The isolated resonator's Q is below the plan's.** At Q code 32 with iso on, A1's noise
   bandwidth is 218-244 kHz and its phase slope 12.6-14.4 deg per 1 % against the plan's 16.2;
   every phase-to-centre conversion in this document uses the measured slope.

Limits of the model. comp_ph's noise is counted over its first stage's own bandwidth (about 150
MHz); the chain behind it is narrower, so this is an upper figure. The comparator is taken as
the sign of each reading: no hysteresis, metastability or kick-back. The signal comes from .ac,
so compression and the first 20 clk of settling are left out. The code law is I_F ~ 104 +
code7/2 with f0 ~ I_F^p, p fitted to the measured LSB (0.94-0.96). Mismatch is not sampled.
The falling edge's noise comes from the same spectra at the half-period lags. The held sample
is modelled through the estimated 6 MHz store, and the offset is static. The synchroniser and
the rise/fall delay difference of comp_ph are not modelled.

The second cut's analysis (design review R2-1) modelled the one-edge vote only and found the
held sample fatal in silicon (2.4 % rms at tt, 13.6 % at ff_hot); it proposed a slow last store
released by the controller. The two-edge vote replaces that fix (design review SC-1); the
slow-store rows above are kept for comparison.

### clk's duty cycle

The falling-edge reading makes clk's duty cycle a term of the centre. Take clk high for
(50 + 100 d) % of the period. The falling edge then comes d x T late, and A1 is read there
360 deg x d later in its cycle. The falling edge's own count balances where A1 lags the tone by
360 deg x d. Where noise spreads the readings (silicon), the two-edge sum balances halfway,
where A1 lags by 180 deg x d. The centre therefore moves by -180 deg x d over the phase slope:
a longer high time trims the centre low. Per 1 % of duty error this is 1.8 deg over the slope.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| arithmetic, -1.8 deg over the slope above, % per +1 % of duty | -0.130 | -0.125 | -0.143 |
| model (duty_pct_per_pct: the two-edge search above with clk high 51 %, mean centre against 50 %) | -0.130 | -0.123 | -0.144 |
| noiseless two-edge search (as ngspice's transient decides), % per +1 % | -0.260 | -0.250 | -0.285 |

The plan's 0.14-0.17 % per 1 % comes from the same arithmetic (1.8 deg) on the second cut's
slopes of 10.5-12.8 deg per 1 %; it was not a run. With the slopes of this run the term is
0.12-0.14 % per 1 %. In a noiseless vote a trial bit is kept only where both edges say 'lags',
so the whole shift, 360 deg x d, appears. The bench's clk is exactly 50 %, so ngspice's trim
transient carries no duty term. The requirement at the clk pin is **50 +/- 0.3 %**. That is at
most 0.043 % of centre at the steepest figure above (ff_hot), inside the plan's 0.05 %. For a
given tester the term is one-sided, its sign following the tester's duty error, so it is
budgeted as +/-0.05 %. Any duty distortion inside the macro, before comp_ph's readings (clk's
input path, the two synchronisers' edges), adds to the pin's; it is not modelled here.
