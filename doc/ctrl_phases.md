# Trim controller: phases, shift-out and status

The trim controller (rtl/ctrl.sv) runs these phases after trim rises; lengths are in clk
periods, with the silicon defaults of its parameters (the ngspice trim bench's short windows in
brackets: scripts/trim_bench.py WINDOWS). The logic bench (`python3 scripts/logic_bench.py`)
checks the length from trim's rise to done, the frame bit by bit and the status rules at both
window sets.

| phase (parameter) | length | iso | gm_in | f code | Q code | swa, swb | az, pdrst, phen | ten | done, sdo |
|---|---|---|---|---|---|---|---|---|---|
| use: trim = 0 or reset | - | 0 | full | fc_pin, fh_pin | qc_pin | 0, 0 | 0, 0, 0 | 0 | 0, 0 |
| leave idle | 1 | 0 | full | fc_pin, fh_pin | qc_pin | 0, 0 | 0, 0, 0 | 0 | 0, 0 |
| warm-up (WARM) | 128 (48) | 1 | off | first trial, fh 0 | 32 | 0, 0 | az in the last AZ = 8; pdrst in the first WARM/2; phen from PHLEAD = 8 before az | 1 | 0, 0 |
| f search (FBIT, FVOTE) | 7 x 320 (7 x 24) | 1 | 1/4 | SAR: fc[5] ... fc[0], then fh | 32 | 0, 0 | 0, 0, 1 | 1 | 0, 0 |
| ring-down (RING, PDRST, AZQ) | 52 | 0 | off | result | 32 | 0, 1 from one period before pdrst ends | pdrst for PDRST = 16 ending AZQ = 20 before the end; az in the last AZQ | 1 | 0, 0 |
| settle (SETTLE) | 16 | 0 | full | result | 32 | 0, 1 in the first period only | 0, 0, 0 | 1 | 0, 0 |
| Q search (QBIT, QVOTE) | 2 x 6 x 32 | 0 | full | result | SAR, twice | pass 0: 0, 0; pass 1: 1, 1 | 0, 0, 0 | 1 | 0, 0 |
| done | until trim falls | 0 | full | result | (c0 + c1 + 1) >> 1 | 0, 0 | 0, 0, 0 | 0 | 1, frame |

From trim's rise to done: 1 + WARM + 7 FBIT + RING + SETTLE + 12 QBIT = 2821 clk (669 with the
short windows); the frame follows in the next 15 periods. Dropping trim returns to use at once
(the outputs follow the pins in the same instant); raising it again restarts from warm-up.
rst_n is asynchronous and does the same.

Decisions. Each f decision votes the last FVOTE = 300 (3) readings of cmp_ph at rising and at
falling clk edges: a rising-edge reading of A1 below zero and a falling-edge reading above zero
each say 'A1 lags the tone' (f0 low); the trial bit is kept when more than half of the
2 x FVOTE readings say so, and a tie rejects it. Each Q decision votes the last QVOTE = 3
rising-edge readings of cmp_am XOR swa, and keeps the trial bit when more than half say the
output is above the input (too little damping). The final Q code is the rounded mean of the two
passes, which cancels the detectors' offset.

## The sdo frame

In done, sdo carries 15 bits, MSB first, one a clk period, the first in done's first period,
then stays low:

| bit | 1 ... 6 | 7 | 8 ... 13 | 14 | 15 |
|---|---|---|---|---|---|
| content | fc[5] ... fc[0] | fh | qc[5] ... qc[0] | tone_ok | range_ok |

sdo changes just after clk rises: sample it on clk's falling edge. done means the trim has
finished, not that it passed: the part passed when tone_ok = 1 and range_ok = 1. The status bits
are active high, so a line held low reads fail; a line held high reads f code 1111111 with
range_ok = 1, which the rail rule below cannot give, and reads fail too. The codes are always the
searches' results, also on fail (they tell what the search saw).

## Status rules

- tone_ok = 1 when some f decision was decisive: the largest |votes_f - FVOTE| over the seven
  decisions is at least FMARG (100 at FVOTE = 300; 2 at the short windows). No tone, a stuck
  cmp_ph (every decision ties), a tone far too weak, or a tone off the clk's frequency (its
  readings average out) leave every decision near a tie. FMARG = 100 lies between the margins of
  a comparator model with A1's noise: 11 ... 26 with no tone, 31 ... 53 with a tone 10x too weak,
  13 ... 18 at 2.05 MHz, 269 ... 293 on a good tone (the logic bench's transcripts record its
  model's margins case by case).
  No noise bench on transistors sets it yet.
- range_ok = 1 when no search railed: the f search's result {fc, fh} is neither 0000000 nor
  1111111, and neither Q pass's own result (before the mean) is 0 or 63. A true code in a
  range's end step reads as a rail too, which the 2-LSB code margin asks for anyway; a pass at 0
  with the other free gives a mean away from the rails, which is why the passes are tested.
- Both bits are registered on the clk edge that enters done (the f rail when the f search
  ends), cleared by rst_n and by trim = 0.

## What the status cannot see

- The tone and clk must come from one reference, phase-locked (clk rising at the tone's rising
  zero crossing), with clk's duty cycle 50 +/- 0.3 % at the pin. A tone locked to clk but at the
  wrong frequency trims to that frequency; a slow beat between tone and clk can pass tone_ok.
  The tone is 8 mV peak differential around vcm through 1 kOhm a side, as the trim bench drives
  it. A larger tone compresses the filter and moves both codes, enough at a few times that level
  to trim the centre outside the f0 row.
- At the short windows (6 readings a decision, for ngspice's noiseless transient) no rule can
  tell no tone in noise, a weak tone or a 2.05 MHz tone from a good tone; these are checked at
  the silicon windows. The logic bench runs them at the short windows too and prints what they
  give, not counted.
