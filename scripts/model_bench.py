"""Bench 'model': the Verilog-A model of the filter path (model/cantrim.va) against cantrim_core.

1. Block simulations at the corner (the sign-off's cells, resonator extracted) set every
   parameter of the model:
   - dac: bias, f-DAC and q-DAC at f code 32 (fh 0) and Q code 32, in use, every tail line into
     its own cell: I_lsb = the gyrator tail's feed current / (104 + 32), I_lsbq = gQ's tail
     current / 32, and vcm, ibo, ibuf and comp_ph's bias for the decks below.
   - dc: ota_gyr and ota_term at tail currents spanning their use (gyrator tails at f codes 0 to
     63.5, terminations, gm_in at full and 1/4, gQ at Q codes 4 to 63), each with its outputs held
     at vcm and a differential input swept through zero: Gm and Vl (the cubic term of the
     transfer) of each, and Gm's law against the tail current, gm0 (I / i0)^ex.
   - ac, at f code 32 and Q code 32 currents, 2.000 MHz: each cell's transconductance phase
     (one pole) and output admittance (go); each node's capacitance: the extracted resonator's
     A node with B shorted by 1 uF and the reverse (differential current injected, Im Y / w), the
     loads that the filter hangs on a node outside the resonator (gT wired as a termination,
     gm_in's output, comp_ph's input, obuf's input, the iso switch off), the coupling cap_cmim,
     the filter's wire loads (read from netlist/filter.spice); the iso switch's on conductance
     and obuf's gain. The gyrators' excess phase and their Gm's level are the drawn cells':
     each gyrator's Y21 inside the extracted resonator, read through the short on its output
     (the drawn fold nodes' wiring adds phase; the split pairs move Gm by a few tenths of a
     percent); the schematic cell's phase is printed beside it.
2. The model is compiled with OpenVAF into the run folder and loaded by pre_osdi.
3. model against cantrim_core (use: iso off, gm_in full) in .ac, 1.0 to 3.2 MHz, at f codes 0,
   32 and 63 (fh 0), Q code 32: the centre (geometric centre of the -3 dB points) of each;
   prints f0_err_pct (absolute, percent of the transistors' centre) for each code and a comment
   line with both centres.
4. im3 (stretch): the model's own .ac search with the trim's decisions (the frequency code bit by
   bit with iso on and gm_in at 1/4, keeping a bit when A1 lags the 2.000 MHz tone; then the Q
   code, keeping a bit when the output exceeds the input), as the tempco bench does on
   transistors; at those codes two tones of 5 mV peak each (differential) at 1.95 and 2.05 MHz
   through the model in a transient; the FFT window is 40 us (two periods of 50 kHz) after 30 us
   of settling: im3_dbc is the larger product (1.85 or 2.15 MHz) against the smaller tone.
Exits non-zero when a simulation or a measurement fails.
"""

import cmath
import math
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from cantrim_meas import MeasureError, bandpass, read_wrdata
from model_meas import (admittance, f0_error_pct, im3_dbc, pair_fit, pole_tau, power_law,
                        print_values, wire_loads)
from spice_run import ROOT, Corner, SimError, bench_exit, run_deck
from tempco_bench import deck as core_deck_at, sar_search

F_TONE = 2.0e6
CODES_CMP = [0, 32, 63]          # f codes compared, fh 0
QCODE_CMP = 32
REF_F, REF_Q = 32, 32            # the DAC's reference codes (I_lsb, I_lsbq are read there)
F_BASE = 104                     # the f-DAC base, in LSB (plan: I_F = (104 + code + fh/2) I_lsb)
AC_SWEEP = "ac lin 2201 1.0meg 3.2meg"
TONES = (1.95e6, 2.05e6)
T_SETTLE, T_WIN = 30e-6, 40e-6   # two periods of 50 kHz after the settling
OPTS = ".option method=gear reltol=1e-4"


def bits(code, n=6):
    return [(code >> (n - 1 - k)) & 1 for k in range(n)]


# ---------------------------------------------------------------- 1a. the DAC at its reference

def dac_deck(c):
    """bias + f-DAC + q-DAC at the reference codes, in use (ten, gin_off, gin_q low), each line
    into the cell it feeds in the filter; ammeters on ig1 (a gyrator tail), it1, iin, iq1, ibo1,
    ibuf, icp1. The cells' outputs are held at an ideal copy of vcm (Ecm) so that no cell's
    output current loads the bias block's vcm."""
    v = c.vdd
    fb = " ".join(f"{v if b else 0}" for b in bits(REF_F))
    qb = " ".join(f"{v if b else 0}" for b in bits(REF_Q))
    gyr = "\n".join(
        f"XG{k} vcm vcm og{k}p og{k}n igl{k} vcm cmg{k} cmg{k} vdd 0 ota_gyr\n"
        f"Vog{k}p og{k}p vx 0\nVog{k}n og{k}n vx 0" for k in range(1, 5))
    return f"""* model bench: the DAC at f code {REF_F}, Q code {REF_Q}, {c.name}
{c.includes([])}
{OPTS}
.temp {c.temp}
Vdd vdd 0 {v}
Iptat vdd ibias {c.ptat():.6e}
Vlo lo 0 0
Vfb fc5 0 {fb.split()[0]}
Vfc4 fc4 0 {fb.split()[1]}
Vfc3 fc3 0 {fb.split()[2]}
Vfc2 fc2 0 {fb.split()[3]}
Vfc1 fc1 0 {fb.split()[4]}
Vfc0 fc0 0 {fb.split()[5]}
Vqc5 qc5 0 {qb.split()[0]}
Vqc4 qc4 0 {qb.split()[1]}
Vqc3 qc3 0 {qb.split()[2]}
Vqc2 qc2 0 {qb.split()[3]}
Vqc1 qc1 0 {qb.split()[4]}
Vqc0 qc0 0 {qb.split()[5]}
Xbias ibias lo lo lo if_ref if_in iq_ref iq_in ig1 ig2 ig3 ig4 it1 it2 iin iq1 iq2
+ ibo1 ibo2 ibo3 ibo4 ibo5 ibuf icp1 icp2 ica1 ica2 ipd1 ipd2 vcm vdd 0 bias
Xdacf fc5 fc4 fc3 fc2 fc1 fc0 lo if_ref if_in vdd 0 idac6
Xdacq qc5 qc4 qc3 qc2 qc1 qc0 lo iq_ref iq_in vdd 0 idac6
Ecm vx 0 vcm 0 1
* ammeters into the cells
Vm_ig1 ig1 igl1 0
Vm_ig2 ig2 igl2 0
Vm_ig3 ig3 igl3 0
Vm_ig4 ig4 igl4 0
Vm_it1 it1 itl1 0
Vm_it2 it2 itl2 0
Vm_iin iin iinl 0
Vm_iq1 iq1 iql1 0
Vm_iq2 iq2 iql2 0
Vm_ibo1 ibo1 ibol1 0
Vm_ibuf ibuf ibufl 0
Vm_icp1 icp1 icpl1 0
{gyr}
XT1 vcm vcm ot1p ot1n itl1 ibo2 vcm vdd 0 ota_term
XT2 vcm vcm ot2p ot2n itl2 ibo3 vcm vdd 0 ota_term
XTI vcm vcm otip otin iinl ibol1 vcm vdd 0 ota_term
XQ1 vcm vcm oq1p oq1n iql1 ibo4 vcm vdd 0 ota_term
XQ2 vcm vcm oq2p oq2n iql2 ibo5 vcm vdd 0 ota_term
Vot1p ot1p vx 0
Vot1n ot1n vx 0
Vot2p ot2p vx 0
Vot2n ot2n vx 0
Votip otip vx 0
Votin otin vx 0
Voq1p oq1p vx 0
Voq1n oq1n vx 0
Voq2p oq2p vx 0
Voq2n oq2n vx 0
Xbuf vcm vcm bop bon bop bon ibufl vcm cmbf cmbf vdd 0 obuf
XCl1 bop 0 cap_cmim w=11.5u l=11.5u
XCl2 bon 0 cap_cmim w=11.5u l=11.5u
Xcph vcm vcm cph lo lo icpl1 icp2 vdd 0 comp
* the trim-only lines are switched off in use (ten = 0): a high resistance keeps them defined
Rica1 ica1 0 1g
Rica2 ica2 0 1g
Ripd1 ipd1 0 1g
Ripd2 ipd2 0 1g
.control
op
let ig1 = i(vm_ig1)
let it1 = i(vm_it1)
let iin = i(vm_iin)
let iq1 = i(vm_iq1)
let ibo = i(vm_ibo1)
let ibuf = i(vm_ibuf)
let icp = i(vm_icp1)
let vcmv = v(vcm)
print ig1 it1 iin iq1 ibo ibuf icp vcmv
.endc
.end
"""


DAC_VALUES = ["ig1", "it1", "iin", "iq1", "ibo", "ibuf", "icp", "vcmv"]


# ---------------------------------------------------------------- 1b. DC transfers

def gyr_currents(ilsb):
    return [ilsb * (F_BASE + k) for k in (0.0, 16.0, 32.0, 48.0, 63.5)]


def term_currents(ilsb, ilsbq):
    i_f = [ilsb * (F_BASE + k) for k in (0.0, 63.5)]
    gq = [ilsbq * k for k in (4, 16, 32, 63)]
    return gq + [x / 16.0 for x in i_f] + [x * 9.0 / 256.0 for x in i_f] + [x * 9.0 / 64.0 for x in i_f]


def dc_deck(c, vcm, ibo, igyr, iterm):
    """Each cell at each tail current, inputs vcm +/- vd/2 (vd swept), outputs held at vcm."""
    cells = []
    for k, i in enumerate(igyr):
        cells.append(f"Iig{k} vdd ig{k} {i:.6e}\nEgp{k} gp{k} vx vd 0 0.5\nEgn{k} gn{k} vx vd 0 -0.5\n"
                     f"XG{k} gp{k} gn{k} og{k}p og{k}n ig{k} vx cmg{k} cmg{k} vdd 0 ota_gyr\n"
                     f"Vog{k}p og{k}p vx 0\nVog{k}n og{k}n vx 0")
    for k, i in enumerate(iterm):
        cells.append(f"Iit{k} vdd it{k} {i:.6e}\nIio{k} vdd io{k} {ibo:.6e}\n"
                     f"Etp{k} tp{k} vx vd 0 0.5\nEtn{k} tn{k} vx vd 0 -0.5\n"
                     f"XT{k} tp{k} tn{k} ot{k}p ot{k}n it{k} io{k} vx vdd 0 ota_term\n"
                     f"Vot{k}p ot{k}p vx 0\nVot{k}n ot{k}n vx 0")
    outs = [f"i(vog{k}p) i(vog{k}n)" for k in range(len(igyr))] + \
           [f"i(vot{k}p) i(vot{k}n)" for k in range(len(iterm))]
    return f"""* model bench: DC transfers of ota_gyr and ota_term, {c.name}
{c.includes([])}
{OPTS}
.temp {c.temp}
Vdd vdd 0 {c.vdd}
Vx vx 0 {vcm:.6f}
Vd vd 0 0
{chr(10).join(cells)}
.control
dc Vd -0.2 0.2 0.002
wrdata dc_gm.txt {' '.join(outs)}
.endc
.end
"""


# ---------------------------------------------------------------- 1c. AC: poles, go, node C

def ac_deck(c, vcm, d):
    """At 2.000 MHz, every measurement a separate circuit on its own AC source (superposition
    does not mix them: they share only ideal sources)."""
    i_f, i_t, i_in, i_q = d["ig1"], d["ig1"] / 16.0, d["ig1"] * 9.0 / 64.0, d["iq1"]
    ibo, ibuf, icp = d["ibo"], d["ibuf"], d["icp"]
    return f"""* model bench: transconductance phase, output admittance and node capacitances at 2 MHz, {c.name}
{c.includes([])}
{OPTS}
.temp {c.temp}
Vdd vdd 0 {c.vdd}
Vx vx 0 {vcm:.6f}
Vhi hi 0 {c.vdd}
* -- ota_gyr: transconductance (Y21) and output admittance (Y22)
Iga vdd iga {i_f:.6e}
Vga gin 0 dc 0 ac 1
Egap gap vx gin 0 0.5
Egan gan vx gin 0 -0.5
XGA gap gan ogap ogan iga vx cmga cmga vdd 0 ota_gyr
Vogap ogap vx 0
Vogan ogan vx 0
Igb vdd igb {i_f:.6e}
XGB vx vx ogbp ogbn igb vx cmgb cmgb vdd 0 ota_gyr
Vogbp ogbp vx dc 0 ac 0.5
Vogbn ogbn vx dc 0 ac 0.5 180
* -- ota_term at the termination's current: Y21 and Y22
Ita vdd ita {i_t:.6e}
Ioa vdd ioa {ibo:.6e}
Vta tin 0 dc 0 ac 1
Etap tap vx tin 0 0.5
Etan tan vx tin 0 -0.5
XTA tap tan otap otan ita ioa vx vdd 0 ota_term
Votap otap vx 0
Votan otan vx 0
Itb vdd itb {i_t:.6e}
Iob vdd iob {ibo:.6e}
XTB vx vx otbp otbn itb iob vx vdd 0 ota_term
Votbp otbp vx dc 0 ac 0.5
Votbn otbn vx dc 0 ac 0.5 180
* -- gT wired as a termination (outputs crossed onto its inputs): its node admittance
Itc vdd itc {i_t:.6e}
Ioc vdd ioc {ibo:.6e}
XTC ncp ncn ncn ncp itc ioc vx vdd 0 ota_term
Vncp ncp vx dc 0 ac 0.5
Vncn ncn vx dc 0 ac 0.5 180
* -- gm_in's output admittance (inputs at vcm), at its full tail
Itd vdd itd {i_in:.6e}
Iod vdd iod {ibo:.6e}
XTD vx vx otdp otdn itd iod vx vdd 0 ota_term
Votdp otdp vx dc 0 ac 0.5
Votdn otdn vx dc 0 ac 0.5 180
* -- comp_ph's input in use (phen = 0, az = 0; ib2 is switched off in use)
Icp vdd icp {icp:.6e}
Icp2 vdd icp2 0
XCP ncpp ncpn cph 0 0 icp icp2 vdd 0 comp
Vncpp ncpp vx dc 0 ac 0.5
Vncpn ncpn vx dc 0 ac 0.5 180
* -- obuf's input, outputs on the pins' 200 fF cap_cmim, and its gain
Ibf vdd ibf {ibuf:.6e}
XBF nbfp nbfn bfop bfon bfop bfon ibf vx cmbf cmbf vdd 0 obuf
XCl1 bfop 0 cap_cmim w=11.5u l=11.5u
XCl2 bfon 0 cap_cmim w=11.5u l=11.5u
Vnbfp nbfp vx dc 0 ac 0.5
Vnbfn nbfn vx dc 0 ac 0.5 180
* -- the iso switch across B2, off (use) and on (frequency search)
XSWO nswop nswon 0 hi vdd 0 tsw
Vnswop nswop vx dc 0 ac 0.5
Vnswon nswon vx dc 0 ac 0.5 180
XSWI nswip nswin hi 0 vdd 0 tsw
Vnswip nswip vx dc 0 ac 0.5
Vnswin nswin vx dc 0 ac 0.5 180
* -- one coupling capacitor (per side), other plate at AC ground
XCC ncc vx cap_cmim w=11.2u l=11.2u
Vncc ncc vx dc 0 ac 1
* -- the extracted resonator: A node with B shorted (1 uF), and B with A shorted
Ira1 vdd ra_ib1 {i_f:.6e}
Ira2 vdd ra_ib2 {i_f:.6e}
Iraq vdd ra_ibq {i_q:.6e}
Irao vdd ra_ibo {ibo:.6e}
XRA rap ran rbp rbn ra_ib1 ra_ib2 ra_ibq ra_ibo ra_cma ra_cma ra_cmb ra_cmb vx vdd 0 resonator
Vsra rbp rbx 0
Csra rbx rbn 1u
Iinja ran rap dc 0 ac 1
Irb1 vdd rb_ib1 {i_f:.6e}
Irb2 vdd rb_ib2 {i_f:.6e}
Irbq vdd rb_ibq {i_q:.6e}
Irbo vdd rb_ibo {ibo:.6e}
XRB sap san sbp sbn rb_ib1 rb_ib2 rb_ibq rb_ibo rb_cma rb_cma rb_cmb rb_cmb vx vdd 0 resonator
Vssb sap sax 0
Cssb sax san 1u
Iinjb sbn sbp dc 0 ac 1
.control
op
ac lin 1 {F_TONE} {F_TONE}
let y21g = (i(vogap) - i(vogan)) / 2
let y22g = -(i(vogbp) - i(vogbn)) / 2
let y21t = (i(votap) - i(votan)) / 2
let y22t = -(i(votbp) - i(votbn)) / 2
let ygt = -(i(vncp) - i(vncn)) / 2
let ygin = -(i(votdp) - i(votdn)) / 2
let ycmp = -(i(vncpp) - i(vncpn)) / 2
let ybuf = -(i(vnbfp) - i(vnbfn)) / 2
let abuf = v(bfop, bfon)
let yswo = -(i(vnswop) - i(vnswon)) / 2
let yswi = -(i(vnswip) - i(vnswin)) / 2
let ycc = -i(vncc)
let ya = 1 / v(rap, ran)
let yb = 1 / v(sbp, sbn)
let y21r1 = i(vsra) / v(rap, ran)
let y21r2 = -i(vssb) / v(sbp, sbn)
print real(y21g) imag(y21g) real(y22g) imag(y22g) real(y21t) imag(y21t) real(y22t) imag(y22t)
print real(ygt) imag(ygt) real(ygin) imag(ygin) real(ycmp) imag(ycmp) real(ybuf) imag(ybuf)
print real(abuf) imag(abuf) real(yswo) imag(yswo) real(yswi) imag(yswi) real(ycc) imag(ycc)
print real(ya) imag(ya) real(yb) imag(yb) real(y21r1) imag(y21r1) real(y21r2) imag(y21r2)
.endc
.end
"""


AC_NAMES = ["y21g", "y22g", "y21t", "y22t", "ygt", "ygin", "ycmp", "ybuf", "abuf", "yswo", "yswi",
            "ycc", "ya", "yb", "y21r1", "y21r2"]


def ac_values(log):
    """The complex values printed by the AC deck: {name: complex}."""
    keys = [f"{p}({n})" for n in AC_NAMES for p in ("real", "imag")]
    vals = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().lower() in keys:
            try:
                vals[parts[0].strip().lower()] = float(parts[1].split()[0])
            except (ValueError, IndexError) as exc:
                raise MeasureError(f"AC deck: cannot read {line.strip()!r}") from exc
    missing = [k for k in keys if k not in vals]
    if missing:
        raise MeasureError(f"AC deck: no value for {', '.join(missing)}")
    return {n: complex(vals[f"real({n})"], vals[f"imag({n})"]) for n in AC_NAMES}


# ---------------------------------------------------------------- the model's parameters

def parameters(c):
    """Run the block simulations and return the model's parameters (dict) and comment lines."""
    notes = []
    log = run_deck(c.dir, "model_dac", dac_deck(c), timeout_s=600)
    d = print_values(log, DAC_VALUES)
    ilsb = d["ig1"] / (F_BASE + REF_F)
    ilsbq = d["iq1"] / REF_Q
    if not (ilsb > 0 and ilsbq > 0):
        raise MeasureError(f"DAC deck: tail currents not positive (ig1 {d['ig1']}, iq1 {d['iq1']})")
    vcm = d["vcmv"]
    notes.append(f"# DAC at f code {REF_F}, Q code {REF_Q}: gyrator tail {d['ig1'] * 1e6:.4f} uA "
                 f"(I_lsb {ilsb * 1e9:.3f} nA), gQ tail {d['iq1'] * 1e9:.2f} nA (I_lsbq {ilsbq * 1e9:.4f} nA), "
                 f"gT {d['it1'] / d['ig1'] * 16:.4f} x I_F/16, gm_in {d['iin'] / d['ig1'] * 64 / 9:.4f} x 9/64 I_F, "
                 f"vcm {vcm:.4f} V")

    igyr = gyr_currents(ilsb)
    iterm = term_currents(ilsb, ilsbq)
    with ThreadPoolExecutor(max_workers=2) as pool:
        fdc = pool.submit(run_deck, c.dir, "model_dc", dc_deck(c, vcm, d["ibo"], igyr, iterm), 600)
        fac = pool.submit(run_deck, c.dir, "model_ac", ac_deck(c, vcm, d), 600)
        fdc.result()
        y = ac_values(fac.result())

    n = len(igyr) + len(iterm)
    vd, cols = read_wrdata(c.dir / "dc_gm.txt", 2 * n)
    fits = []
    for k in range(n):
        idiff = (cols[2 * k] - cols[2 * k + 1]) / 2.0       # current pushed out into outp, differential
        fits.append(pair_fit(vd, idiff))
    gg = [f[0] for f in fits[:len(igyr)]]
    gt = [f[0] for f in fits[len(igyr):]]
    gyr_gm0, gyr_i0, gyr_ex, gyr_res = power_law(igyr, gg)
    term_gm0, term_i0, term_ex, term_res = power_law(iterm, gt)
    gyr_vl = fits[2][1]                                       # at f code 32
    term_vl = float(np.median([f[1] for f in fits[len(igyr):]]))
    notes.append(f"# ota_gyr: Gm {gyr_gm0 * 1e6:.3f} uS at {gyr_i0 * 1e6:.4f} uA, exponent {gyr_ex:.4f} "
                 f"(worst residual {gyr_res * 100:.2f} %), Vl {gyr_vl * 1e3:.2f} mV at code 32 "
                 f"({', '.join(f'{f[1] * 1e3:.1f}' for f in fits[:len(igyr)])} mV over the codes)")
    notes.append(f"# ota_term: Gm {term_gm0 * 1e6:.4f} uS at {term_i0 * 1e6:.4f} uA, exponent {term_ex:.4f} "
                 f"(worst residual {term_res * 100:.2f} %), Vl {term_vl * 1e3:.2f} mV (median; "
                 f"{min(f[1] for f in fits[len(igyr):]) * 1e3:.1f} ... {max(f[1] for f in fits[len(igyr):]) * 1e3:.1f})")

    # the gyrators' excess phase as drawn: each one's transconductance inside the extracted
    # resonator (its output node shorted); the schematic cell's is printed beside it
    gyr_tau_cell = pole_tau(y["y21g"], F_TONE)
    gyr_tau = (pole_tau(y["y21r1"], F_TONE) + pole_tau(y["y21r2"], F_TONE)) / 2.0
    # and their Gm as drawn: the law's exponent is the cell's (the DC sweep above), its level the
    # drawn gyrators' at f code 32 (pairs split in two fingers, A B B A: 0.3 to 0.8 % below the
    # schematic cell at tt and ff_hot), taken as |Y21| (1 + (w tau)^2)^(1/2), without the pole
    gm_cell = gyr_gm0 * (d["ig1"] / gyr_i0) ** gyr_ex
    gm_drawn = (abs(y["y21r1"]) + abs(y["y21r2"])) / 2.0 * math.hypot(1.0, 2 * math.pi * F_TONE * gyr_tau)
    gyr_gm0 *= gm_drawn / gm_cell
    notes.append(f"# ota_gyr as drawn (extracted resonator, f code 32): Gm {gm_drawn * 1e6:.3f} uS, "
                 f"{(gm_drawn / gm_cell - 1) * 100:+.2f} % against the cell's law; the model takes the drawn level")
    term_tau = pole_tau(y["y21t"], F_TONE)
    gyr_go, _ = admittance(y["y22g"], F_TONE)
    term_go, _ = admittance(y["y22t"], F_TONE)
    if gyr_go < 0 or term_go < 0:
        raise MeasureError(f"output conductance below zero (ota_gyr {gyr_go}, ota_term {term_go} S)")
    notes.append(f"# excess phase at 2 MHz: ota_gyr in the extracted resonator "
                 f"{math.degrees(-cmath.phase(y['y21r1'])):.3f} and {math.degrees(-cmath.phase(y['y21r2'])):.3f} deg "
                 f"(one pole at {1 / (2 * math.pi * gyr_tau) / 1e6:.1f} MHz; the schematic cell "
                 f"{math.degrees(-cmath.phase(y['y21g'])):.3f} deg, {1 / (2 * math.pi * gyr_tau_cell) / 1e6:.1f} MHz), ota_term "
                 f"{math.degrees(-cmath.phase(y['y21t'])):.3f} deg; go: ota_gyr {gyr_go * 1e9:.2f} nS, "
                 f"ota_term {term_go * 1e9:.2f} nS")

    _, c_gt = admittance(y["ygt"], F_TONE)
    _, c_gin = admittance(y["ygin"], F_TONE)
    g_cmp, c_cmp = admittance(y["ycmp"], F_TONE)
    g_buf, c_buf = admittance(y["ybuf"], F_TONE)
    g_swo, c_swo = admittance(y["yswo"], F_TONE)
    g_swi, _ = admittance(y["yswi"], F_TONE)
    _, c_cc = admittance(y["ycc"], F_TONE)
    g_a, c_a = admittance(y["ya"], F_TONE)
    g_b, c_b = admittance(y["yb"], F_TONE)
    wl = wire_loads((ROOT / "netlist" / "filter.spice").read_text(),
                    ["a1p", "a1n", "b1p", "b1n", "a2p", "a2n", "b2p", "b2n"])
    w = {nd: (wl[nd + "p"] + wl[nd + "n"]) / 4.0 for nd in ("a1", "b1", "a2", "b2")}
    ca1 = c_a + c_gt + c_gin + c_cmp + w["a1"]
    ca2 = c_a + c_gt + c_buf + w["a2"]
    cb1 = c_b + w["b1"]
    cb2 = c_b + c_swo + w["b2"]
    for name, val in (("C_A", c_a), ("C_B", c_b), ("Cc", c_cc)):
        if not val > 0:
            raise MeasureError(f"{name} from the AC deck is not positive: {val}")
    notes.append(f"# extracted resonator: C_A {c_a * 1e15:.1f} fF (G {g_a * 1e9:.1f} nS), C_B {c_b * 1e15:.1f} fF "
                 f"(G {g_b * 1e9:.1f} nS, with gQ at Q code 32); on the filter's nodes: gT {c_gt * 1e15:.2f}, "
                 f"gm_in out {c_gin * 1e15:.2f}, comp_ph in {c_cmp * 1e15:.2f}, obuf in {c_buf * 1e15:.2f}, "
                 f"iso off {c_swo * 1e15:.2f}, wires {w['a1'] * 1e15:.1f}/{w['b1'] * 1e15:.1f}/"
                 f"{w['a2'] * 1e15:.1f}/{w['b2'] * 1e15:.1f} fF; Cc {c_cc * 1e15:.1f} fF a side")
    notes.append(f"# node totals: A1 {ca1 * 1e15:.1f}, B1 {cb1 * 1e15:.1f}, A2 {ca2 * 1e15:.1f}, "
                 f"B2 {cb2 * 1e15:.1f} fF, coupling {c_cc / 2 * 1e15:.1f} fF; loads' conductance: comp_ph "
                 f"{g_cmp * 1e9:.2f}, obuf {g_buf * 1e9:.2f}, iso off {g_swo * 1e9:.3f} nS; iso on {g_swi * 1e6:.2f} uS; "
                 f"obuf gain {abs(y['abuf']):.4f}")
    params = dict(ilsb=ilsb, ilsbq=ilsbq, gyr_gm0=gyr_gm0, gyr_i0=gyr_i0, gyr_ex=gyr_ex, gyr_vl=gyr_vl,
                  gyr_tau=gyr_tau, gyr_go=gyr_go, term_gm0=term_gm0, term_i0=term_i0, term_ex=term_ex,
                  term_vl=term_vl, term_tau=term_tau, term_go=term_go, ca1=ca1, cb1=cb1, ca2=ca2,
                  cb2=cb2, ccd=c_cc / 2.0, gl_a1=g_cmp, gl_a2=g_buf, gl_b2=g_swo, giso=g_swi, abuf=abs(y["abuf"]), vcm=vcm)
    return params, notes


# ---------------------------------------------------------------- the model's decks

def compile_model(folder):
    """model/cantrim.va through OpenVAF into the run folder; returns the .osdi path."""
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "cantrim.osdi"
    proc = subprocess.run(["openvaf", str(ROOT / "model" / "cantrim.va"), "-o", str(out)],
                          capture_output=True, text=True)
    if proc.returncode != 0 or not out.exists():
        raise SimError(f"openvaf failed (exit {proc.returncode}):\n{proc.stdout}{proc.stderr}")
    return out


def model_deck(osdi, p, title, fcode, fh, qcode, iso, gin, control, tones=None):
    """The model between the bench's sources (1 kOhm a side) and the pins' load. tones: None
    for AC only, else a list of (freq, peak differential amplitude) for the transient."""
    inst = " ".join(f"{k}={v:.8g}" for k, v in p.items())
    if tones:
        tp = "\n".join(f"Vtp{k} tp{k} tp{k + 1} dc 0 sin(0 {a / 2:.6g} {f:.8g})" for k, (f, a) in enumerate(tones))
        tn = "\n".join(f"Vtn{k} tn{k} tn{k + 1} dc 0 sin(0 {-a / 2:.6g} {f:.8g})" for k, (f, a) in enumerate(tones))
        n = len(tones)
        src = f"{tp}\n{tn}\nVcp tp{n} 0 {p['vcm']:.6f}\nVcn tn{n} 0 {p['vcm']:.6f}\nRsp tp0 inp 1k\nRsn tn0 inn 1k"
    else:
        src = (f"Vtp tp 0 dc {p['vcm']:.6f} ac 0.5\nVtn tn 0 dc {p['vcm']:.6f} ac 0.5 180\n"
               "Rsp tp inp 1k\nRsn tn inn 1k")
    return f"""* model bench: {title}
.model cantrim_m cantrim_filter
{src}
Ccl1 outp 0 200f
Ccl2 outn 0 200f
Nflt inp inn outp outn a1 cantrim_m fcode={fcode} fh={fh} qcode={qcode} iso={iso} gin={gin} {inst}
.control
pre_osdi {osdi}
set num_threads=1
{control}
.endc
.end
"""


def model_ac(c, osdi, p, fcode, fh, qcode):
    name = f"model_ac_f{fcode}"
    ctl = f"{AC_SWEEP}\nlet hm = mag(v(outp,outn)/v(inp,inn))\nwrdata {name}.txt hm"
    run_deck(c.dir, name, model_deck(osdi, p, f"ac at f code {fcode}", fcode, fh, qcode, 0, 1.0, ctl), 300)
    f, (hm,) = read_wrdata(c.dir / f"{name}.txt", 1)
    return bandpass(f, hm)["f0_hz"]


def core_ac(c, fcode, fh, qcode):
    name = f"model_core_f{fcode}"
    out = f"let hm = mag(v(outp,outn)/v(inp,inn))\nwrdata {name}.txt hm"
    run_deck(c.dir, name, core_deck_at(c, c.temp, fcode, fh, qcode, "use", AC_SWEEP, out), 1800)
    f, (hm,) = read_wrdata(c.dir / f"{name}.txt", 1)
    return bandpass(f, hm)["f0_hz"]


def model_point(c, osdi, p, name, fcode, fh, qcode, fsearch):
    """Phasors at 2.000 MHz through the model: (A1 over input pins, output over input pins)."""
    ctl = ("ac lin 1 2meg 2meg\nlet ha = v(a1)/v(inp,inn)\nlet ho = v(outp,outn)/v(inp,inn)\n"
           f"let har = real(ha)\nlet hai = imag(ha)\nlet hor = real(ho)\nlet hoi = imag(ho)\n"
           f"wrdata {name}.txt har hai hor hoi")
    iso, gin = (1, 0.25) if fsearch else (0, 1.0)
    run_deck(c.dir, name, model_deck(osdi, p, name, fcode, fh, qcode, iso, gin, ctl), 300)
    _, (har, hai, hor, hoi) = read_wrdata(c.dir / f"{name}.txt", 4)
    return complex(har[0], hai[0]), complex(hor[0], hoi[0])


def model_search(c, osdi, p):
    """The trim's decisions in .ac on the model (as scripts/tempco_bench.py on transistors)."""
    return sar_search(lambda k, f, h: model_point(c, osdi, p, f"model_fs{k}", f, h, 32, True)[0],
                      lambda k, f, h, q: model_point(c, osdi, p, f"model_qs{k}", f, h, q, False)[1])


def model_im3(c, osdi, p, fcode, fh, qcode):
    t_stop = T_SETTLE + T_WIN
    ctl = (f"tran 2n {t_stop:.6g} 0 2n\nlet vo = v(outp) - v(outn)\nwrdata model_im3.txt vo")
    deck = model_deck(osdi, p, "two tones", fcode, fh, qcode, 0, 1.0, ctl,
                      tones=[(TONES[0], 5e-3), (TONES[1], 5e-3)])
    deck = deck.replace(".control", ".option reltol=1e-6 abstol=1e-15 vntol=1e-9\n.control", 1)
    run_deck(c.dir, "model_im3", deck, 600)
    t, (vo,) = read_wrdata(c.dir / "model_im3.txt", 1)
    return im3_dbc(t, vo, TONES[0], TONES[1], T_SETTLE, T_SETTLE + T_WIN)


def main():
    c = Corner()
    with ThreadPoolExecutor(max_workers=2) as pool:
        # the transistors' .ac runs start first, two at a time: they need nothing from the model
        cores = {k: pool.submit(core_ac, c, k, 0, QCODE_CMP) for k in CODES_CMP}
        params, notes = parameters(c)
        osdi = compile_model(c.dir)
        models = {k: model_ac(c, osdi, params, k, 0, QCODE_CMP) for k in CODES_CMP}
        fcode, fh, qcode = model_search(c, osdi, params)
        im3 = model_im3(c, osdi, params, fcode, fh, qcode)
        f0_core = {k: cores[k].result() for k in CODES_CMP}
    for line in notes:
        print(line)
    print("# model parameters: " + " ".join(f"{k}={v:.6g}" for k, v in params.items()))
    for k in CODES_CMP:
        err = f0_error_pct(models[k], f0_core[k])
        print(f"# f code {k}, fh 0, Q code {QCODE_CMP}: model {models[k] / 1e6:.5f} MHz, "
              f"transistors (extracted resonator) {f0_core[k] / 1e6:.5f} MHz, "
              f"error {(models[k] / f0_core[k] - 1) * 100:+.3f} %")
        print(f"f0_err_pct = {err:.3f}")
    print(f"# im3: the model's own .ac trim (A1's phase with iso, then the gain) found f code {fcode}, "
          f"fh {fh}, Q code {qcode}; two tones of 5 mV peak at 1.95 and 2.05 MHz, model transient")
    print(f"im3_dbc = {im3:.2f}")
    return 0


if __name__ == "__main__":
    bench_exit(main, "model bench")
