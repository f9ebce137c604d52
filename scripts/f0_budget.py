"""Bench 'f0_budget': each term of the centre frequency's error after trim at one corner, and
the f-DAC code margin (source of doc/f0_budget.md).

1. The codes: the trim's own decisions by .ac (scripts/tempco_bench.search, at this corner's
   temperature and in the trim's search state, MODES['search']): 7 frequency decisions with
   resonator 1 isolated, gm_in at 1/4, Q code 32 and the trim biases on, keeping a bit when A1
   lags the tone; then the Q code. Prints fcode, fh, qcode.
2. Terms, in percent of 2.000 MHz; positive means the ladder in use ends above 2.000 MHz
   because of the term:
   (a) search state against use, at the found code, from the zero-phase frequency of A1 against
       the input pins (.ac, isolated resonator 1) taken step by step from the search state to
       use: gm_in 1/4 -> full (sv_gin_pct); Q code 32 -> trimmed (sv_qcode_pct); the trim
       biases (ten) on -> off (sv_trimbias_pct); isolated resonator 1 -> the ladder's
       geometric centre in use (sv_iso_pct); their sum sv_total_pct.
   (b) the floor: step7_pct, the 7-bit step at the found code (search state, code7 + 1 against
       code7), floor_mean_pct = -step7/2; floor_pct, where this corner's search left the
       isolated resonator against the tone.
   (c) compression: a 25 us trapezoidal transient (1 ns maximum step) of cantrim_core in the
       search state at the found code with the bench's tone; A1's phase against the pins at
       2 MHz over the last 10 us against .ac's at the same code, through the phase slope
       slope_deg_per_pct (two .ac points, 1.99 and 2.01 MHz). comp_ph is auto-zeroed in the
       first 10 us (released at a zero crossing of the tone), so it toggles as in the trim.
       The comparator's delay (benches/blocks/comp_delay.sp, delay_ns) enters the doc as
       360 deg x 2 MHz x delay / slope_deg_per_pct.
3. The f-DAC code margin: code_margin_lo and code_margin_hi (6-bit code's distance from 0 and
   63), and the same with the bias chain's 3-sigma mismatch, I_F 3 % off. It is modelled by
   repeating the search with the bench's PTAT current scaled by 0.97 and by 1.03: every tail
   (I_F, I_Q, the fixed biases) moves together, which holds the frequency search's other
   conditions (Q code 32, the comparator) nearly as they were while I_F moves by 3 %.

Exits non-zero when a simulation or a measurement fails.
"""

import cmath
import math
import re

import tempco_bench
from cantrim_meas import MeasureError, bandpass, count_crossings, phase_at, phase_slope, phase_zero, phasor, \
    read_wrdata
from spice_run import Corner, bench_exit, run_deck
from trim_bench import OPTRAN, CODES, F_TONE, core_body

QSEARCH = 32                       # the Q code held through the frequency search
# cantrim_core's mode pins, in its order: iso gin_off gin_q az phen swa swb pdrst ten. The search
# state is the trim's (iso on, gm_in 1/4, trim biases on), with comp_ph's gain stages off: their
# load on A1 is the same on and off (benches/blocks/comp_yin.sp; here at tt 0.006 % of f0), and
# on without an auto-zero the operating point at ss_cold fails. The transient runs them on, with
# an auto-zero, as the trim does.
MODES = {
    "search": "hi lo hi lo lo lo lo lo hi",    # the frequency search
    "iso_full": "hi lo lo lo lo lo lo lo hi",  # as the search, gm_in full
    "iso_use": "hi lo lo lo lo lo lo lo lo",   # resonator 1 isolated, trim blocks off
    "tran": "hi lo hi azs hi lo lo lo hi",     # the search, comp_ph on, az from a source of the bench
}
SWEEP = "ac lin 401 1.8meg 2.2meg"         # 1 kHz points (0.05 %), 1.99 and 2.01 MHz on the grid
F_SLOPE = (1.99e6, 2.01e6)                 # the two .ac points of the phase slope
T_STOP = 25e-6                             # compression transient: length,
T_WIN = 10e-6                              # the measured window at its end,
T_AZ = 10e-6                               # comp_ph's auto-zero released at a zero crossing,
MAXSTEP = 1e-9                             # trapezoidal (w h)^2 / 12 = 0.0013 % at 1 ns
PTAT_3SIGMA = (0.97, 1.03)                 # the bias chain's 3-sigma mismatch of I_F


class ScaledCorner(Corner):
    """The corner with the bench's PTAT current scaled, working in a folder of its own."""

    def __init__(self, base, scale, sub):
        self.__dict__.update(base.__dict__)
        self.scale = scale
        self.dir = base.dir / sub

    def ptat(self, temp=None):
        return super().ptat(temp) * self.scale


def set_mode(text, state):
    """A cantrim_core deck of trim_bench.core_body with its mode pins set to MODES[state]."""
    pat = re.compile(r"^(Xdut .*" + " ".join(CODES) + r")((?: (?:hi|lo)){9})( cph cam cantrim_core)$", re.M)
    if len(pat.findall(text)) != 1:
        raise MeasureError("f0_budget: cantrim_core's instance line is not as trim_bench writes it")
    text = pat.sub(lambda m: f"{m.group(1)} {MODES[state]}{m.group(3)}", text)
    if "hi" in MODES[state].split() and not re.search(r"^Vhi hi 0 ", text, re.M):
        text = text.replace("\nXdut ", f"\nVhi hi 0 {{vdd}}\nXdut ", 1)
    return text


def search_at_corner(c):
    """tempco_bench.search at this corner's temperature and in the trim's search state. Its
    point decks are written at 27 C (the tempco bench trims at 27 C) in core_body's search
    state, so its deck builder is wrapped for the search's length to put in the corner's
    temperature, the PTAT current at it, and MODES['search'] for the frequency decisions."""
    orig = tempco_bench.deck

    def deck(cc, temp, fcode, fh, qcode, mode, *rest):
        text = orig(cc, cc.temp, fcode, fh, qcode, mode, *rest)
        return set_mode(text, "search") if mode == "f" else text

    tempco_bench.deck = deck
    try:
        return tempco_bench.search(c)
    finally:
        tempco_bench.deck = orig


def body(c, code7, qcode, state, title):
    """cantrim_core at 7-bit frequency code code7 and qcode, in state 'use' or one of MODES."""
    if state == "use":
        return core_body(c, code7 >> 1, code7 & 1, qcode, title)
    return set_mode(core_body(c, code7 >> 1, code7 & 1, qcode, title, fsearch=True), state)


def a1_sweep(c, name, code7, qcode, state):
    """A1 over the input pins, and over the tone's source, from 1.8 to 2.2 MHz (.ac)."""
    out = c.dir / f"{name}.txt"
    out.unlink(missing_ok=True)
    text = body(c, code7, qcode, state, f"f0_budget: A1 sweep, {state}") + f"""\
.control
{OPTRAN}
{SWEEP}
let ha = v(xdut.a1p,xdut.a1n)/v(inp,inn)
let hs = v(xdut.a1p,xdut.a1n)/v(tp,tn)
let har = real(ha)
let hai = imag(ha)
let hsr = real(hs)
let hsi = imag(hs)
wrdata {out.name} har hai hsr hsi
.endc
.end
"""
    run_deck(c.dir, name, text)
    f, (har, hai, hsr, hsi) = read_wrdata(out, 4)
    return f, har, hai, hsr, hsi


def ladder_f0(c, name, code7, qcode):
    """Geometric centre of the -3 dB points of the ladder in use (.ac, output over input pins)."""
    out = c.dir / f"{name}.txt"
    out.unlink(missing_ok=True)
    text = body(c, code7, qcode, "use", "f0_budget: the ladder in use") + f"""\
.control
{OPTRAN}
ac lin 2201 1.0meg 3.2meg
let hm = mag(v(outp,outn)/v(inp,inn))
wrdata {out.name} hm
.endc
.end
"""
    run_deck(c.dir, name, text)
    f, (hm,) = read_wrdata(out, 1)
    return bandpass(f, hm)["f0_hz"]


def tran_phase(c, code7):
    """A1's phase against the pins at 2 MHz over the transient's last T_WIN (deg), and the
    comparator's output crossings in that window."""
    out = c.dir / "f0b_tran.txt"
    out.unlink(missing_ok=True)
    t_rel = T_AZ
    text = body(c, code7, QSEARCH, "tran", "f0_budget: compression transient, search state") + f"""\
* comp_ph auto-zeroed from the start, released at a rising zero crossing of the tone
Vaz azs 0 pwl(0 {c.vdd} {t_rel:.6e} {c.vdd} {t_rel + 2e-9:.6e} 0)
* trapezoidal integration, maximum step {MAXSTEP * 1e9:g} ns (see scripts/f0_budget.py)
.option method=trap
.save v(inp) v(inn) v(xdut.a1p) v(xdut.a1n) v(cph)
.control
{OPTRAN}
tran {MAXSTEP:.3e} {T_STOP:.3e} {T_STOP - T_WIN - 1e-6:.3e} {MAXSTEP:.3e}
wrdata {out.name} v(inp) v(inn) v(xdut.a1p) v(xdut.a1n) v(cph)
.endc
.end
"""
    run_deck(c.dir, "f0b_tran", text)
    t, (vip, vin, vap, van, cph) = read_wrdata(out, 5)
    t0 = T_STOP - T_WIN
    pin = phasor(t, vip - vin, F_TONE, t0, T_STOP)
    pa1 = phasor(t, vap - van, F_TONE, t0, T_STOP)
    sel = t >= t0
    toggles = count_crossings(t[sel], cph[sel], c.vdd / 2)
    return math.degrees(cmath.phase(pa1 / pin)), abs(pa1), toggles


def pct(f_to, f_from):
    """Move from f_from to f_to in percent of 2.000 MHz."""
    return 100.0 * (f_to - f_from) / F_TONE


def main():
    c = Corner()
    fcode, fh, qcode = search_at_corner(c)
    code7 = 2 * fcode + fh
    print(f"fcode = {fcode}")
    print(f"fh = {fh}")
    print(f"qcode = {qcode}")

    # (a) search state against use, step by step, at the found code
    f, har, hai, hsr, hsi = a1_sweep(c, "f0b_search", code7, QSEARCH, "search")
    f_search = phase_zero(f, har, hai, F_TONE)
    slope = phase_slope(f, har, hai, *F_SLOPE)
    ph_ac = phase_at(f, har, hai, F_TONE)
    ph_src = phase_at(f, hsr, hsi, F_TONE)
    f_gin = phase_zero(*a1_sweep(c, "f0b_gin", code7, QSEARCH, "iso_full")[:3], F_TONE)
    f_q = phase_zero(*a1_sweep(c, "f0b_q", code7, qcode, "iso_full")[:3], F_TONE)
    f_bias = phase_zero(*a1_sweep(c, "f0b_bias", code7, qcode, "iso_use")[:3], F_TONE)
    f_use = ladder_f0(c, "f0b_use", code7, qcode)

    # (b) the 7-bit step at the found code, in the search state (where the floor is taken)
    nxt = code7 + 1 if code7 < 127 else code7 - 1
    f_next = phase_zero(*a1_sweep(c, "f0b_step", nxt, QSEARCH, "search")[:3], F_TONE)
    step7 = abs(pct(f_next, f_search))
    f_use_next = ladder_f0(c, "f0b_use_step", nxt, qcode)
    step7_use = abs(pct(f_use_next, f_use))

    # (c) compression: the transient's phase against .ac's at the same code
    ph_tran, a1_amp, toggles = tran_phase(c, code7)

    # 3. code margin, and with the bias chain's 3-sigma mismatch
    scaled = {}
    for s in PTAT_3SIGMA:
        fc_s, fh_s, _ = search_at_corner(ScaledCorner(c, s, f"ptat_{s:.2f}"))
        scaled[s] = (fc_s, fh_s)

    sv = {"gin": pct(f_gin, f_search), "qcode": pct(f_q, f_gin), "trimbias": pct(f_bias, f_q),
          "iso": pct(f_use, f_bias)}
    print(f"# code7 = {code7}; step taken against code {nxt}")
    print(f"f_search_mhz = {f_search / 1e6:.5f}")
    print(f"floor_pct = {pct(f_search, F_TONE):.4f}")
    for k, v in sv.items():
        print(f"sv_{k}_pct = {v:.4f}")
    print(f"sv_total_pct = {pct(f_use, f_search):.4f}")
    print(f"f0_use_mhz = {f_use / 1e6:.5f}")
    print(f"f0_use_pct = {pct(f_use, F_TONE):.4f}")
    print(f"step7_pct = {step7:.4f}")
    print(f"step7_use_pct = {step7_use:.4f}")
    print(f"floor_mean_pct = {-step7 / 2:.4f}")
    print(f"slope_deg_per_pct = {slope:.3f}")
    print(f"ph_ac_deg = {ph_ac:.3f}")
    print(f"ph_tran_deg = {ph_tran:.3f}")
    print(f"a1_tran_mv = {a1_amp * 1e3:.3f}")
    print(f"cmp_toggles = {toggles}")
    print(f"compression_pct = {(ph_ac - ph_tran) / slope:.4f}")
    print(f"ref_pins_pct = {(ph_ac - ph_src) / slope:.4f}")
    print(f"trap_pct = {100 * (2 * math.pi * F_TONE * MAXSTEP) ** 2 / 12:.4f}")
    print(f"code_margin_lo = {fcode}")
    print(f"code_margin_hi = {63 - fcode}")
    for s, (fc_s, fh_s) in scaled.items():
        print(f"fcode_ptat_{int(round(s * 100))} = {fc_s}")
        print(f"fh_ptat_{int(round(s * 100))} = {fh_s}")
    codes = [fcode] + [fc_s for fc_s, _ in scaled.values()]
    print(f"code_margin_lo_3s = {min(codes)}")
    print(f"code_margin_hi_3s = {63 - max(codes)}")
    return 0


if __name__ == "__main__":
    bench_exit(main, "f0_budget bench")
