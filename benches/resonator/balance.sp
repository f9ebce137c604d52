* balance: the resonator alone, in the environment the filter gives resonator 1, driven by a
* small differential AC current into A. Prints the node balance |V_B|/|V_A| at the peak of
* |V_A| (bal_db, the row), the peak frequency (f_pk_mhz) and the peak gain, the transimpedance
* |V_A|/I_in at the peak (za_pk_kohm), and each node's common mode against vcm (a_cm_mv,
* b_cm_mv: a dead or latched DC state shows there).
* For a gyrator resonator V_B/V_A = Gm1/(jw C_B) at the peak, w0^2 = Gm1 Gm2/(C_A C_B), so
* |V_B|/|V_A| = sqrt(Gm1 C_A / (Gm2 C_B)): the two gyrators' tails are one current and their
* capacitors one kind of MIM, so the figure follows the ratio C_A/C_B, not the process corner.
* Limit (the row node_balance, signoff/resonator.toml): -0.1 ... +0.1 dB. Extracted (the drawn
* resonator, signoff run signoff/resonator.toml): +0.001 dB at tt. Schematic figures of
* this deck (signoff sim --schematic): +0.008 dB (tt), +0.005 dB (ss_cold), +0.014 dB (ff_hot):
* a spread of 0.009 dB over the corners while the peak moves from 2.02 to 2.39 MHz. With C_B's
* MIM drawn 10 % short (both halves, l 18.90 -> 17.01 um then, 18.71 um now, in a copy of the
* netlist) it reads
* +0.390 / +0.386 / +0.393 dB; with one half short +0.194 / +0.191 / +0.198 dB; C_A's MIM 10 %
* short reads -0.398 / -0.407 / -0.393 dB. The limit lies half way between the correct circuit
* and one half of C_B short: 0.09 dB of room (2 % of C_A/C_B, about 25 fF on one node of
* 1.28 pF) for what the schematic does not carry (the drawn wiring on A against B), and the
* whole C_B MIM 10 % short lands 0.29 dB past it. The damping and the Q code hardly move it
* (tt: 2.5 MOhm in place of 833 kOhm +0.008 dB; gQ's tail off +0.016 dB).
* Models, temperature and {vdd} come from the sign-off header; the resonator (schematic or
* extracted) from the configuration.
*
* Bias as the bias block gives it at the nominal codes (f code 29 with fh, Q code 32;
* benches/blocks/bias_currents.sp, schematic, tt): I_F 2.438 uA into each gyrator, I_Q 84.9 nA
* into gQ, 0.301 uA into gQ's output branch, each PTAT from its tt value (at ss_cold and ff_hot
* the bias block's I_F is 1.873 and 2.963 uA, -1.1 and +1.8 % from PTAT; both gyrators share
* the error, so the balance does not see it). The currents flow from vdd into the cell's pins,
* as the bias block's PMOS outputs source them.
Vdd vdd 0 {vdd}
Bib1 vdd ib1 I = 2.438u*(273.15+temper)/300.15
Bib2 vdd ib2 I = 2.438u*(273.15+temper)/300.15
Bibq vdd ibq I = 84.9n*(273.15+temper)/300.15
Bibo vdd ibo I = 0.301u*(273.15+temper)/300.15
* vcm as the bias block makes it: 0.537 V (ss_cold), 0.556 V (tt), 0.580 V (ff_hot); a line
* through the two extremes, 3.5 mV high at tt
Bvcm vcm 0 V = 0.53687 + 3.4464e-4*(temper + 40)
* the resonator; each CMFB tied (amplifier output to the gates it drives), as the filter's level
* above (cantrim_core) ties cmoa1/cmia1 and cmob1/cmib1
Xres ap an bp bn ib1 ib2 ibq ibo cma cma cmb cmb vcm vdd 0 resonator
*
* ---- loads the filter puts on A1 outside the cell (netlist/filter.spice, and the differential
*      loads listed in netlist/resonator.spice): gT1's output and input 6.6 fF, gm_in's output
*      3.2 fF, comp_ph's input 9.2 fF (obuf's on A2 is the same): 19.0 fF across the node; the
*      filter's estimated wiring on A1, 5 fF and 4 fF a side
Cld_a ap an 19f
Cw_ap ap 0 9f
Cw_an an 0 9f
* ---- loads on B1: the coupling capacitors Cc (cap_cmim as in the filter, 191 fF a side) to B2,
*      here at vcm (B2 at its common mode, as with B2 shorted in the frequency search): Cc/2
*      across the node; the filter's estimated wiring on B1, 4 fF a side
XCc1 bp vcm cap_cmim w=11.2u l=11.2u
XCc2 bn vcm cap_cmim w=11.2u l=11.2u
Cw_bp bp 0 4f
Cw_bn bn 0 4f
* ---- damping: 1.20 uS across A (833 kOhm), the plan's end conductance G, in place of the
*      termination and input stages that load A1 in the filter: Q about 12 at tt. It keeps the
*      loss positive with gQ anywhere from off (tt: 1.2 MOhm at the peak, the gyrators' excess
*      phase alone on B) upwards; on A it does not enter V_B/V_A. A bench element, not the cell's.
Rdamp ap an 833k
* ---- drive: 1 nA differential into A (ap)
Iin an ap dc 0 ac 1n
.save v(ap) v(an) v(bp) v(bn) v(vcm)
.control
set num_threads=1
op
let a_cm = ((v(ap) + v(an))/2 - v(vcm))*1e3
let b_cm = ((v(bp) + v(bn))/2 - v(vcm))*1e3
echo "a_cm_mv = $&a_cm"
echo "b_cm_mv = $&b_cm"
* 1 kHz steps from 1.2 to 3.2 MHz: the peak lies at 1.9 ... 2.5 MHz over the corners, and
* V_B/V_A falls as 1/f there, so a step's error on it is under 0.003 dB
ac lin 2001 1.2meg 3.2meg
let za = mag(v(ap) - v(an))/1n
let ratio = mag(v(bp) - v(bn))/mag(v(ap) - v(an))
meas ac za_pk max za
meas ac f_pk max_at za
meas ac r_pk find ratio at=$&f_pk
let f_pk_mhz = f_pk/1e6
let za_pk_kohm = za_pk/1e3
let bal_db = 20*log10(r_pk)
* a peak at an end of the sweep is no resonance (a dead or wrong circuit): the figure is set
* to 99 dB, so that the row fails
if f_pk < 1.25meg
  echo "balance: no peak inside the sweep"
  let bal_db = 99
end
if f_pk > 3.15meg
  echo "balance: no peak inside the sweep"
  let bal_db = 99
end
echo "f_pk_mhz = $&f_pk_mhz"
echo "za_pk_kohm = $&za_pk_kohm"
echo "bal_db = $&bal_db"
.endc
.end
