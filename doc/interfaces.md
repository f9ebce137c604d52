# Block interfaces

The contract between the blocks of the analog macro: ports, signal levels, bias currents and
how a subcircuit is written. The block plan and budgets behind it are in the README and
doc/design_review.rst.

## Levels

| item | value |
|---|---|
| supply | vdd 1.08 ... 1.32 V (1.20 V typical), vss = 0 |
| temperature | -40 ... 85 C |
| common mode of every filter node, input and output | vcm = 0.55 V nominal (from the headroom table below), generated in `bias` |
| logic inputs of analog blocks | CMOS levels 0 / vdd from the controller; a block that needs the complement makes it with its own inverter |
| input pair of every transconductor | NMOS, weak inversion (inversion coefficient < 0.1) |

Headroom at the two extremes (single sg13_lv device, W/L = 4u/2u at 0.6 uA, schematic op):
NMOS VGS = 0.30 V at ss, -40 C and 0.14 V at ff, 85 C (0.22 V tt); PMOS |VGS| = 0.48 / 0.32 V
(0.40 V tt). With vcm = 0.55 V an NMOS pair leaves 0.25 V for its tail at ss_cold; the folded
output at vcm +/- 25 mV leaves 0.5 V (1.08 V supply) for two PMOS above and 0.55 V for two NMOS
below. A PMOS pair would leave vdd - 0.48 - vcm for its tail; with the output range of the
fold it forces vcm below 0.45 V and squeezes the NMOS side. The NMOS pair leaves the wider
window. The per-block headroom table (each device's margin at ss_cold 1.08 V and ff_hot
1.32 V) is in doc/headroom.md.

## Currents between blocks

Every bias current between blocks flows out of a PMOS mirror output in the sourcing block and
into the named pin of the consumer, where it meets an NMOS diode to vss (the consumer mirrors it
1:1 unless stated). Nominal values at tt, 27 C, PTAT input 1.00 uA, f code 29 with fh = 1:

| pin | consumer | value | scales with |
|---|---|---|---|
| ibias | bias (PTAT input from the bench, sunk into a diode) | 1.00 uA at 27 C | PTAT |
| ota_gyr.ib | gyrator tail | I_F = 2.40 uA nominal; I_F = (104 + fc + fh/2)/134 x 2.40 uA | f code |
| ota_term.ib (gT) | termination tail | I_F / 16 = 0.150 uA | f code |
| ota_term.ib (gm_in) | input tail | 9/64 I_F = 0.338 uA full, 1/4 of that, or 0 (gin_off, gin_q) | f code |
| ota_term.ib (gQ) | Q-compensation tail | I_Q = qc x 2.65 nA (0 ... 0.167 uA) | q code (PTAT) |
| ota_term.ibo | output branch, fixed | 0.30 uA | PTAT |
| idac6.iref | DAC reference, 16 LSB | 16 x 17.9 nA = 0.287 uA (both DACs) | PTAT |
| idac6.iout | DAC output, sourced by the DAC into a diode in bias | (code + half/2) x iref/16: 0 ... 1.136 uA | code |
| ibuf (obuf.ib), icp1 (comp_ph.ib1) | fixed biases, always on | 1.00 uA each; the consumer scales it inside | PTAT |
| icp2 (comp_ph.ib2), ica1, ica2 (comp_am), ipd1, ipd2 (pdet a, b) | trim-only biases, zero when ten = 0 | 1.00 uA each | PTAT |

Bias pins: if_ref and iq_ref feed the two DACs' iref; if_in and iq_in take their iout; ig1..ig4
go to the gyrator tails, it1, it2 to gT at A1 and A2, iin to gm_in, iq1, iq2 to gQ on B1 and B2,
ibo1..ibo5 to the output branches of the five ota_term cells (gm_in, gT1, gT2, gQ1, gQ2).
The f DAC's base (104 LSB = 1.862 uA) is added in bias: I_F = base + f DAC output. The q DAC's
output is scaled down in bias to I_Q (about 0.15 x). gin_off = 1 turns gm_in's tail off; gin_q = 1 (with gin_off = 0) cuts it to 1/4.

## Ports (order)

| cell | ports |
|---|---|
| ota_gyr | inp inn outp outn ib vcm cmo cmi vdd vss |
| ota_term | inp inn outp outn ib ibo vcm vdd vss |
| obuf | inp inn outp outn fbp fbn ib vcm cmo cmi vdd vss |
| resonator | ap an bp bn ib1 ib2 ibq ibo cmoa cmia cmob cmib vcm vdd vss |
| idac6 | b5 b4 b3 b2 b1 b0 half iref iout vdd vss |
| bias | ibias ten gin_off gin_q if_ref if_in iq_ref iq_in ig1 ig2 ig3 ig4 it1 it2 iin iq1 iq2 ibo1 ibo2 ibo3 ibo4 ibo5 ibuf icp1 icp2 ica1 ica2 ipd1 ipd2 vcm vdd vss |
| comp | inp inn out en az ib1 ib2 vdd vss |
| pdet | inp inn out en rst ib vdd vss |
| tsw | a b en enb vdd vss |
| cantrim_core | vdd vss ibias inp inn outp outn vcm fc5 ... fc0 fh qc5 ... qc0 iso gin_off gin_q az phen swa swb pdrst ten cmp_ph cmp_am |
| cantrim | vdd vss ibias inp inn outp outn vcm clk rst_n trim fcp5 ... fcp0 fhp qcp5 ... qcp0 done sdo |

Three changes to the first plan's ports, each so that a loop or a bias can be reached:
- `pdet` has one port more (ib): its bias comes from `bias` like every other block, so that it
  needs no self-biased start-up of its own.
- `ota_gyr` and `obuf` bring out their common-mode feedback as `cmo` (the CMFB amplifier's
  output) and `cmi` (the gates it drives). Each filter node has one CMFB, in the ota_gyr that
  drives it; `ota_term` (gT, gQ, gm_in) has fixed output sources and no CMFB (second cut). The
  resonator brings out the CMFB of its A node (gyr2: `cmoa`, `cmia`) and of its B node (gyr1:
  `cmob`, `cmib`), the filter those of A1, B1, A2, B2 (`cmoa1 cmia1 cmob1 cmib1 cmoa2 cmia2
  cmob2 cmib2`), and cantrim_core ties each pair with one net; the loops bench probes them there
  (Tian's method).
- `obuf` brings out its feedback inputs `fbp fbn`, tied to `outp outn` by the level above, so
  that its differential loop can be broken the same way.
- The controller has one output more, `phen`: it enables comp_ph's gain stages from 8 clk
  before its auto-zero to the end of the frequency search, so that they draw no current and
  make no edges outside it.

## The clk pin

clk is the tester's tone reference (2.000 MHz, the same source as the tone). The frequency vote
reads comp_ph on both of its edges, so clk's duty cycle enters the trimmed centre: 1 % of duty
error moves the centre by 0.12 to 0.14 % (doc/f0_budget.md, "clk's duty cycle"; an estimate from
the noise model, schematic). The requirement at the pin is a duty cycle of **50 +/- 0.3 %**
(0.043 % of centre at most). The benches drive clk at exactly 50 %.

## Writing a block

- One subcircuit a file, netlist/NAME.spice, hand-written, with the reason for each size in a
  short comment beside the device.
- Devices: `XMname d g s b sg13_lv_nmos w=.. l=.. ng=1 as=.. ad=.. ps=.. pd=..` (and
  sg13_lv_pmos). Junction areas on every device: for one finger, as = ad = W x 0.34 um and
  ps = pd = 2 x (W + 0.34 um).
- Capacitors: `XCname plus minus cap_cmim w=.. l=..` (top plate first), sides >= 1.14 um.
- Estimated wire loads on schematic nets: `Cw_NET NET vss 2f` lines, commented as estimates.
- No m= on a subcircuit of the project's own: repeat the instance. No ideal source, switch,
  delay or amplifier inside a block.

## Supply current while trimming

From the trim bench (`trim.idd_fsearch_ua`, `trim.idd_qsearch_ua`, `trim.idd_ua`; schematic, the
sign-off's run on commit 1a98d40) and the comparator's bench (`comp_delay.idd_en1_ua`):

| phase | tt | ff_hot | where it goes |
|---|---|---|---|
| use, trim blocks off | 56.8 uA | 63.9 uA | filter, obuf, bias and DACs, comp_ph's input stage (2 uA) |
| frequency search | 256 uA | 319 uA | use + comp_ph's gain stages on phen (91.5 uA at tt, 104 at ff_hot) + comp_am's gain stages on ten (the same cell, about 90 uA) + the two detectors and the trim-only bias outputs (about 15 uA) |
| Q search | 164 uA | 211 uA | use + comp_am (about 90 uA) + the two detectors and trim-only biases |

No limit applies while trimming. What has no reason: comp_am and the detectors run through the
frequency search, where they decide nothing (ten enables them for the whole trim), about 105 uA;
and comp_am, which compares two slowly moving detector outputs, runs at comp_ph's speed. Not cut
in this cut: gating them apart from ten needs another controller output (a change of the trim
sequence, with its reviewer), and a slower comp_am a cell of its own.
