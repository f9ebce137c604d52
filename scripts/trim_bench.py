"""Bench 'trim': Cantrim trims itself, then filters; figures of the whole circuit.

1. Transient of cantrim (cantrim_core on transistors, ctrl in d_cosim) from reset through the
   trim run to done, then 20 us of use with the trim blocks off: tran_gain_db (2.000 MHz tone,
   output pins over input pins) and idd_ua (supply current averaged over the use window).
2. .ac and .noise of cantrim_core at the codes the run found: f0_mhz (geometric centre of the
   -3 dB points), bw_khz, gain_db (at f0), att_1m2_db, att_3m0_db, noise_uvrms (1.9 to 2.1 MHz
   at the output pins). Also prints fcode, fh and qcode.
3. From the controller's record in the transient's log (rtl/ctrl_cosim.sv): each decision as a
   comment line, qcode_pass1 and qcode_pass2 (the two Q searches before their rounded mean),
   ph_toggles_min and am_toggles_min (the fewest comparator toggles in a decision window of the
   f and of the Q search) and code_margin (the trimmed codes' distance from their range ends).

Bench set-up: PTAT current into ibias; the tone, 8 mV peak differential around vcm, through
1 kOhm per side; the synchronous 2 MHz square wave as clk through 50 Ohm with 2 ns edges,
rising at the tone's rising zero crossing; outputs loaded with 200 fF cap_cmim per side.
The controller runs with the short windows (FBIT = 24, FVOTE = 3 readings of each clk edge):
ngspice's transient is noiseless. Exits non-zero when a simulation or a measurement fails.
"""

import os
import re
import subprocess

from cantrim_meas import (MeasureError, bandpass, db, gain_at, integrated_noise, logic_word, mean_over, phasor,
                          read_raw_last, read_wrdata)
from spice_run import COSIM_LEAD_MAX_S, ROOT, Corner, SimError, bench_exit, cosim_leads, run_deck

F_TONE = 2.0e6
T_CLK = 1.0 / F_TONE
# controller windows for ngspice (see rtl/ctrl.sv). The run starts from its DC operating point,
# so WARM is 48 clk (silicon: 128) to leave A1's ring-down and the detector reset their time.
# FMARG = 2: tone_ok needs one f decision with its 6 readings at least 5 to 1 (noiseless: a
# decision away from tune reads 6 to 0).
WINDOWS = {"WARM": 48, "AZ": 8, "FBIT": 24, "RING": 52, "PDRST": 16, "AZQ": 20, "SETTLE": 16,
           "QBIT": 32, "FVOTE": 3, "QVOTE": 3, "FMARG": 2}
T_TRIM_ON = 3.0e-6     # trim rises (reset released at 2 us)
T_USE = 20.0e-6        # use window after done, after T_SETTLE_USE
# The use window starts 10 us after done, when the filter has settled from the move of the Q code
# to the two passes' mean (tau = 2 Q / w0, up to about 2.2 us; doc/failures.md has the 4 us try).
T_SETTLE_USE = 10.0e-6
# Integration: trapezoidal with xmu 0.499 at a 10 ns maximum step (gear's numerical damping
# shifts a Q-14 resonator's phase; xmu damps the rule's ringing after edges and a 2 MHz tank only
# by 3 % over 40 periods). reltol is the header's 1e-4: at 1e-3 steps crossed the comparators'
# output edges and the run stopped (doc/failures.md, 'timestep too small').
MAXSTEP = "10n"
# The trim transient solves its matrix with KLU: the tt deck's operating point and first 45 us
# took 564 s against 636 s with ngspice's default Sparse 1.3 (the two run side by side; device
# evaluation is 85 % of the time, the rest is what the solver moves). ngspice runs no .noise with
# KLU, so the .ac and .noise deck keeps the default.
# A run that stops fails; the stops not yet removed are listed in signoff/pending (timestep_stop).
# CANTRIM_FINE_STEP=1 (make trim-fine, outside CI) holds the step at 2.8 ns or less over the last
# FINE_CLK periods of each frequency decision, so the search does not trim the trapezoidal rule's
# +0.13 % at 10 ns into the code; bench elements do it (two gated 50 MHz sines in RCs of their
# own, step_holder). Without it the centre carries that error (doc/failures.md, pending f0_trap_step).
FINE_STEP = os.environ.get("CANTRIM_FINE_STEP") == "1"
STEP_SINE_HZ = 50e6
# The operating point: at -40 C Newton fails on the storage nodes (signoff/pending, op_cold_paths),
# so it is an 80 us transient from zero, which lands on the macro's one DC state (doc/failures.md);
# op_unique checks it against the settled transient in use.
OPTRAN = "optran 1 1 1 50n 80u 0"
FINE_CLK = 6
CODES = ["fc5", "fc4", "fc3", "fc2", "fc1", "fc0", "fh", "qc5", "qc4", "qc3", "qc2", "qc1", "qc0"]
# the two peak detectors' outputs (comp_am's inputs: pdb on its + input)
DETECTORS = ["v(xdut.xcore.pda)", "v(xdut.xcore.pdb)"]
# the filter's nodes in the trim transient (Xcore is cantrim_core), p then n of each: their DC in use
USE_NODES = {"a1": "xdut.xcore.a1", "b1": "xdut.xcore.xflt.b1", "a2": "xdut.xcore.xflt.a2",
             "b2": "xdut.xcore.xflt.b2"}
NODE_VECTORS = [f"v({path}{side})" for path in USE_NODES.values() for side in "pn"]


def controller_codes(log):
    """(fc, fh, qc) the controller drove at its last rise of done, from ctrl_cosim's record."""
    found = re.findall(r"ctrl_cosim: t=\S+ done=1 fc=(\d+) fh=(\d+) qc=(\d+)", log)
    if not found:
        raise MeasureError("the controller's record of done (ctrl_cosim) is not in the log")
    return tuple(int(v) for v in found[-1])


def controller_status(log):
    """(tone_ok, range_ok) the controller registered at its last rise of done (ctrl_cosim's
    record; rtl/ctrl.sv has the rules)."""
    found = re.findall(r"ctrl_cosim: t=\S+ done=1 fc=\d+ fh=\d+ qc=\d+ tone_ok=([01]) range_ok=([01])", log)
    if not found:
        raise MeasureError("the controller's record of done with its status (ctrl_cosim) is not in the log")
    return tuple(int(v) for v in found[-1])


# ctrl_cosim's lines: the done record, one line per decision, the code of each Q pass
DONE_LINE = re.compile(r"ctrl_cosim: t=\d+ done=[01] fc=\d+ fh=[01] qc=\d+ tone_ok=[01] range_ok=[01]")
DECISION_LINE = re.compile(r"ctrl_cosim: t=(\d+) search=(f|q0|q1) decision=(\d+) (?:fc=(\d+) fh=([01])|qc=(\d+)) "
                           r"kept=([01]) votes=(\d+)/(\d+) toggles=(\d+)")
PASS_LINE = re.compile(r"ctrl_cosim: t=(\d+) pass=([01]) qc=(\d+)")
SEARCH_BITS = {"f": 7, "q0": 6, "q1": 6}


def sar_result(decisions, nbits):
    """Code a successive-approximation search ends on, from its decisions in order (trial code
    and kept each); raises MeasureError when a trial code is not the one the earlier decisions
    give (a line lost or out of order)."""
    code = 0
    for k, d in enumerate(decisions):
        bit = 1 << (nbits - 1 - k)
        if d["code"] != code | bit:
            raise MeasureError(f"decision {k} of search {d['search']} tried code {d['code']}, "
                               f"the earlier decisions give {code | bit}")
        if d["kept"]:
            code |= bit
    return code


def parse_decisions(log, w=WINDOWS):
    """The controller's decisions from the trim transient's log: a dict with 'f', 'q0', 'q1'
    (each a list of decisions: search, index, code, kept, votes, readings, toggles; the f code as
    the 7-bit {fc, fh}), 'passes' (the codes of Q passes 0 and 1) and 'f7' (the 7-bit code the f
    decisions end on). Every ctrl_cosim line must be one of the three kinds, each search whole
    and in order, each vote as the controller counts it (f: 2 x FVOTE readings, Q: QVOTE), each
    pass's code the end of its decisions; otherwise MeasureError."""
    found = {"f": [], "q0": [], "q1": []}
    passes = {}
    for line in log.splitlines():
        if "ctrl_cosim:" not in line:
            continue
        text = line.strip()
        if DONE_LINE.fullmatch(text):
            continue
        m = PASS_LINE.fullmatch(text)
        if m:
            if int(m.group(2)) in passes:
                raise MeasureError(f"Q pass {m.group(2)} is reported twice")
            passes[int(m.group(2))] = int(m.group(3))
            continue
        m = DECISION_LINE.fullmatch(text)
        if not m:
            raise MeasureError(f"unreadable controller line: {text!r}")
        search = m.group(2)
        code = int(m.group(4)) * 2 + int(m.group(5)) if search == "f" else int(m.group(6))
        d = {"search": search, "index": int(m.group(3)), "code": code, "kept": m.group(7) == "1",
             "votes": int(m.group(8)), "readings": int(m.group(9)), "toggles": int(m.group(10)),
             "t_ps": int(m.group(1))}
        found[search].append(d)
    for search, nbits in SEARCH_BITS.items():
        ds = found[search]
        if [d["index"] for d in ds] != list(range(nbits)):
            raise MeasureError(f"search {search}: decisions {[d['index'] for d in ds]} in the log, "
                               f"expected 0 to {nbits - 1}")
        readings = 2 * w["FVOTE"] if search == "f" else w["QVOTE"]
        for d in ds:
            if d["readings"] != readings or d["votes"] > readings or d["kept"] != (2 * d["votes"] > readings):
                raise MeasureError(f"search {search} decision {d['index']}: votes {d['votes']}/{d['readings']} "
                                   f"and kept {int(d['kept'])} do not agree with a vote of {readings} readings")
    ends = {search: sar_result(found[search], nbits) for search, nbits in SEARCH_BITS.items()}
    if sorted(passes) != [0, 1]:
        raise MeasureError(f"Q pass codes {sorted(passes)} in the log, expected passes 0 and 1")
    for k in (0, 1):
        if passes[k] != ends[f"q{k}"]:
            raise MeasureError(f"Q pass {k} reported code {passes[k]}, its decisions give {ends[f'q{k}']}")
    return {**found, "passes": (passes[0], passes[1]), "f7": ends["f"]}


def check_decisions(dec, fcode, fh, qcode):
    """MeasureError unless the decisions end on the trimmed codes: the f search on (fcode, fh),
    the rounded mean of the two Q passes on qcode."""
    f7 = dec["f7"]
    if f7 != fcode * 2 + fh:
        raise MeasureError(f"the f decisions end on fc {f7 >> 1}, fh {f7 & 1}; the trimmed code is {fcode}, {fh}")
    mean = (dec["passes"][0] + dec["passes"][1] + 1) >> 1
    if mean != qcode:
        raise MeasureError(f"the Q passes {dec['passes']} give {mean}; the trimmed Q code is {qcode}")


def decision_lines(dec):
    """One comment line per decision, for the bench's output."""
    out = []
    for search in SEARCH_BITS:
        comp = "cmp_ph" if search == "f" else "cmp_am"
        for d in dec[search]:
            code = f"fc {d['code'] >> 1} fh {d['code'] & 1}" if search == "f" else f"qc {d['code']}"
            out.append(f"# {search} decision {d['index']}: {code} {'kept' if d['kept'] else 'not kept'}, "
                       f"votes {d['votes']}/{d['readings']}, {comp} toggles {d['toggles']}")
    out.append(f"# Q passes: {dec['passes'][0]}, {dec['passes'][1]}")
    return out


def toggles_min(decisions):
    """Fewest comparator toggles in any of the decisions' windows."""
    if not decisions:
        raise MeasureError("no decisions to take the toggles of")
    return min(d["toggles"] for d in decisions)


# Each Q decision's gain: output over input amplitude at the pins over the 4 whole periods that
# end at the vote's last reading (rising edge QBIT - 3 of the window, 2 periods before the edge
# that makes the decision).
Q_GAIN_PERIODS = 4
Q_GAIN_END_CLK = 2


def vote_window(t, d, t_clk=T_CLK):
    """(t0, t1) in s: the Q_GAIN_PERIODS whole periods that end Q_GAIN_END_CLK periods before
    decision d's edge; MeasureError when they are not inside the waveform's time t."""
    t1 = d["t_ps"] * 1e-12 - Q_GAIN_END_CLK * t_clk
    t0 = t1 - Q_GAIN_PERIODS * t_clk
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"search {d['search']} decision {d['index']}: its window {t0:.3e} ... {t1:.3e} s "
                           "is not in the waveform")
    return t0, t1


def window_amps(t, v, decisions, t_clk=T_CLK):
    """Peak amplitude of v at the tone over each decision's vote_window."""
    return [abs(phasor(t, v, F_TONE, *vote_window(t, d, t_clk))) for d in decisions]


def window_means(t, v, decisions, t_clk=T_CLK):
    """Mean of v over each decision's vote_window."""
    return [mean_over(t, v, *vote_window(t, d, t_clk)) for d in decisions]


def dc_differentials(t, pairs, t0, t1):
    """{name: mean of p - n over [t0, t1], in mV} for pairs {name: (p, n)} of waveforms on the
    time points t: a differential node's DC in use (the tone's whole periods average out)."""
    return {name: mean_over(t, p - n, t0, t1) * 1e3 for name, (p, n) in pairs.items()}


def decision_gains(a_in, a_out, decisions):
    """Output-over-input amplitude (dB) for each decision, from the amplitudes that window_amps
    gives at the input and the output pins (lists in the decisions' order)."""
    gains = []
    for d, ai, ao in zip(decisions, a_in, a_out):
        if ai <= 0:
            raise MeasureError(f"search {d['search']} decision {d['index']}: no input tone")
        gains.append(db(ao / ai))
    return gains


def pass_level(gains, kept):
    """The gain (dB) at which a Q pass decides, bracketed by its trials: a trial is kept when the
    output reads larger than the level, so the level lies between the largest gain rejected and
    the smallest gain kept. Returns (low, high, level): level is the bracket's middle; None on a
    side with no trial (then level is None too). low > high means the pass contradicted itself
    (its level moved between trials)."""
    if len(gains) != len(kept) or not gains:
        raise MeasureError("pass_level: gains and decisions differ in number or are empty")
    rejected = [g for g, k in zip(gains, kept) if not k]
    taken = [g for g, k in zip(gains, kept) if k]
    low = max(rejected) if rejected else None
    high = min(taken) if taken else None
    level = None if low is None or high is None else (low + high) / 2.0
    return low, high, level


def slope(x, y):
    """Least-squares slope of y against x; MeasureError when x does not vary."""
    n = len(x)
    if n != len(y) or n < 2:
        raise MeasureError("slope: two or more points of equal number needed")
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((a - mx) ** 2 for a in x)
    if sxx <= 0:
        raise MeasureError("slope: x does not vary")
    return sum((a - mx) * (b - my) for a, b in zip(x, y)) / sxx


def trip_bracket(diffs, kept, swapped):
    """comp_am's trip point as pdb - pda, bracketed by a pass's trials. Unswapped, detector b
    reads the output and a trial is kept when pdb - pda lies above the trip; swapped, when it
    lies below. Returns (low, high): the trip lies between them (None on a side with no trial)."""
    if len(diffs) != len(kept) or not diffs:
        raise MeasureError("trip_bracket: levels and decisions differ in number or are empty")
    above = [x for x, k in zip(diffs, kept) if k != swapped]
    below = [x for x, k in zip(diffs, kept) if k == swapped]
    return (max(below) if below else None, min(above) if above else None)


def code_margin(fcode, fh, qcode, passes):
    """Smallest distance of the trimmed codes from the ends of their ranges, in code LSB: the f
    code fcode + fh / 2 against 0 and 63.5, the Q code and each Q pass's code against 0 and 63
    (a pass at a rail is a dead search even when the rounded mean looks normal)."""
    f = fcode + fh / 2
    margins = [f, 63.5 - f]
    for q in (qcode, *passes):
        margins += [q, 63 - q]
    return min(margins)


def trim_clocks(w=WINDOWS):
    """Clock periods from trim's rise to done (one to leave idle, then the phases)."""
    return 1 + w["WARM"] + 7 * w["FBIT"] + w["RING"] + w["SETTLE"] + 12 * w["QBIT"]


def fine_windows(w=WINDOWS):
    """(start, end) in s of the fine-step windows: the last FINE_CLK periods of each of the
    seven frequency decisions and two after it. The search starts one clk after trim rises (to
    leave idle) and WARM periods later."""
    t_fs = T_TRIM_ON + (1 + w["WARM"]) * T_CLK
    return [(t_fs + ((k + 1) * w["FBIT"] - FINE_CLK) * T_CLK, t_fs + ((k + 1) * w["FBIT"] + 2) * T_CLK)
            for k in range(7)]


def step_holder():
    """Bench elements that hold the transient's step at or under about 2.8 ns in the fine-step
    windows (see STEP_SINE_HZ); they touch no node of the circuit. Empty unless FINE_STEP."""
    if not FINE_STEP:
        return "* (the fine-step windows are off: CANTRIM_FINE_STEP is not 1)"
    pts = ["0 0"]
    for t1, t2 in fine_windows():
        pts += [f"{t1:.6e} 0", f"{t1 + 10e-9:.6e} 1", f"{t2:.6e} 1", f"{t2 + 10e-9:.6e} 0"]
    return (f"Venv env 0 pwl({' '.join(pts)})\n"
            f"Bstps stps 0 V=v(env)*sin(2*pi*{STEP_SINE_HZ:.3e}*time)\n"
            f"Bstpc stpc 0 V=v(env)*cos(2*pi*{STEP_SINE_HZ:.3e}*time)\n"
            "Rstps stps stcs 1k\nCstps stcs 0 1p\nRstpc stpc stcc 1k\nCstpc stcc 0 1p")


def compile_ctrl(folder):
    args = ["iverilog", "-g2012", "-s", "ctrl_cosim", "-o", str(folder / "ctrl_vvp")]
    for key, val in WINDOWS.items():
        args += ["-P", f"ctrl_cosim.{key}={val}"]
    args += [str(ROOT / "rtl" / "ctrl.sv"), str(ROOT / "rtl" / "ctrl_cosim.sv")]
    proc = subprocess.run(args, capture_output=True, text=True)
    if proc.returncode != 0:
        raise SimError("iverilog failed:\n" + proc.stdout + proc.stderr)


def tone_sources(tone=True):
    """The tester's sources and the pins' loads. tone=False keeps the sources' AC but sets the
    transient tone to zero (the same circuit, for a settling run that holds DC only)."""
    amp = "4m" if tone else "0"
    return f"""\
* tone: {'8 mV peak' if tone else 'off in the transient (0 V peak)'} differential around vcm, 1 kOhm per side
Vtp tp vcm dc 0 ac 0.5 sin(0 {amp} {F_TONE} 0 0 0)
Vtn tn vcm dc 0 ac 0.5 180 sin(0 {amp} {F_TONE} 0 0 180)
Rsp tp inp 1k
Rsn tn inn 1k
* output pins loaded with 200 fF cap_cmim per side
XCl1 outp 0 cap_cmim w=11.5u l=11.5u
XCl2 outn 0 cap_cmim w=11.5u l=11.5u
"""


def tran_deck(c, t_stop):
    pins = " ".join(["0"] * 13)
    return f"""* Cantrim trim run, {c.name}
{c.includes()}
.param vdd={c.vdd}
.temp {c.temp}
* the transient's own settings: trapezoidal with xmu 0.499, KLU; reltol is the header's (see scripts/trim_bench.py)
.option method=trap xmu=0.499 klu
Vdd vdd 0 {c.vdd}
* PTAT bias from the bench's own supply
Vbench vb 0 {c.vdd}
Iptat vb ibias {c.ptat():.6e}
{tone_sources()}
* clk: 2 MHz square wave, 2 ns edges through 50 Ohm, rising edge centred on the tone's rising
* zero crossing (t = k x 500 ns)
Vclk clks 0 pulse(0 {c.vdd} {T_CLK - 1e-9} 2n 2n {T_CLK / 2 - 2e-9} {T_CLK})
Rclk clks clk 50
Cclk clk 0 20f
Vrst rsts 0 pwl(0 0 2u 0 2.01u {c.vdd})
Rrst rsts rst_n 1k
Vtrim trims 0 pwl(0 0 {T_TRIM_ON} 0 {T_TRIM_ON + 10e-9} {c.vdd})
Rtrim trims trim 1k
Xdut vdd 0 ibias inp inn outp outn vcm clk rst_n trim {pins} done sdo cantrim
* steps of 2.8 ns or less at the end of each frequency decision (see scripts/trim_bench.py)
{step_holder()}
.save v(inp) v(inn) v(outp) v(outn) v(done) i(Vdd) {' '.join('v(xdut.' + n + ')' for n in CODES)} {' '.join(DETECTORS)} {' '.join(NODE_VECTORS)}
.control
{OPTRAN}
tran 5n {t_stop} 0 {MAXSTEP}
wrdata tran_sig.txt v(inp) v(inn) v(outp) v(outn) i(Vdd) v(done)
wrdata tran_codes.txt {' '.join('v(xdut.' + n + ')' for n in CODES)}
wrdata tran_det.txt {' '.join(DETECTORS)}
wrdata tran_nodes.txt {' '.join(NODE_VECTORS)}
.endc
.end
"""


def core_body(c, fcode, fh, qcode, title, temp=None, fsearch=False, tone=True):
    """cantrim_core at the given codes, at temp (default: the corner's), the PTAT current
    following it. In use (default): iso off, gm_in full, trim blocks off. fsearch: the frequency
    search's state, iso on, gm_in at 1/4, the trim biases on (ten: they move the centre by up to
    0.17 %, f0_budget bench). comp_ph's gain stages stay off (phen = 0): A1's load is the same
    with them on, within 0.007 fF and 0.13 nS at the three corners (benches/blocks/comp_yin.sp),
    and with them on but no auto-zero their storage nodes sag in an operating point."""
    temp = c.temp if temp is None else temp
    bits = [(fcode >> (5 - k)) & 1 for k in range(6)] + [fh] + [(qcode >> (5 - k)) & 1 for k in range(6)]
    codes = "\n".join(f"V{n} {n} 0 {c.vdd if b else 0}" for n, b in zip(CODES, bits))
    # iso gin_off gin_q az phen swa swb pdrst ten
    mode = "hi lo hi lo lo lo lo lo hi" if fsearch else "lo lo lo lo lo lo lo lo lo"
    high = f"Vhi hi 0 {c.vdd}\n" if fsearch else ""
    return f"""* {title}, {c.name}
{c.includes(["filter", "cantrim_core"])}
.param vdd={c.vdd}
.temp {temp}
Vdd vdd 0 {c.vdd}
Vbench vb 0 {c.vdd}
Iptat vb ibias {c.ptat(temp):.6e}
{tone_sources(tone)}
{codes}
Vlo lo 0 0
{high}* iso gin_off gin_q az phen swa swb pdrst ten
Xdut vdd 0 ibias inp inn outp outn vcm {' '.join(CODES)} {mode} cph cam cantrim_core
"""


def settle_deck(c, fcode, fh, qcode):
    """40 us of cantrim_core in use from the transient's own start, with the tone off: every
    node's last value, against which the .ac deck's operating point is compared (FILTER_NODES).
    With the tone on, the B nodes' last point carried 4.2 to 4.4 mV of tone (design review NR-2)."""
    return core_body(c, fcode, fh, qcode, "Cantrim in use: settling, tone off, for the operating-point check",
                     tone=False) + """.control
set filetype=ascii
tran 0.2u 40u 39u
write settle.raw
.endc
.end
"""


def core_deck(c, fcode, fh, qcode):
    """Operating point, .ac and .noise of cantrim_core in use at the given codes. No shunt and no
    starting guess: the operating point must be the macro's one DC state."""
    return core_body(c, fcode, fh, qcode, "Cantrim in use at the trimmed codes: .ac and .noise") + """.control
set filetype=ascii
""" + OPTRAN + """
op
write op.raw
ac lin 2201 1.0meg 3.2meg
let hm = mag(v(outp,outn)/v(inp,inn))
wrdata ac_mag.txt hm
noise v(outp,outn) Vtp lin 401 1.9meg 2.1meg
setplot noise1
wrdata noise_out.txt onoise_spectrum
.endc
.end
"""


# the filter's nodes (names as in the raw files) for the operating-point check
FILTER_NODES = ["xdut.a1p", "xdut.a1n", "xdut.xflt.b1p", "xdut.xflt.b1n", "xdut.xflt.a2p",
                "xdut.xflt.a2n", "xdut.xflt.b2p", "xdut.xflt.b2n", "outp", "outn"]


def node_distance(a, b, nodes):
    """Largest |a[n] - b[n]| over nodes (V); a node missing from either raises MeasureError."""
    missing = [n for n in nodes if n not in a or n not in b]
    if missing:
        raise MeasureError(f"node(s) {', '.join(missing)} not in both operating points")
    return max(abs(a[n] - b[n]) for n in nodes)


def main():
    c = Corner()
    compile_ctrl(c.dir)
    t_done = T_TRIM_ON + trim_clocks() * T_CLK
    t_stop = t_done + T_SETTLE_USE + T_USE + 2 * T_CLK
    log = run_deck(c.dir, "trim_tran", tran_deck(c, t_stop), timeout_s=6600,
                   cosim_lead_max_s=COSIM_LEAD_MAX_S)
    leads = cosim_leads(log)
    t, (vip, vin, vop, von, idd, vdone) = read_wrdata(c.dir / "tran_sig.txt", 6)
    tc, code_levels = read_wrdata(c.dir / "tran_codes.txt", len(CODES))
    if vdone[-1] < 0.9 * c.vdd:
        raise MeasureError("the trim run did not reach done")
    t_end = t[-1]
    t0 = t_end - T_USE
    vin_ph = phasor(t, vip - vin, F_TONE, t0, t_end)
    vout_ph = phasor(t, vop - von, F_TONE, t0, t_end)
    tran_gain = db(abs(vout_ph) / abs(vin_ph))
    # supply current in the two searches (no row: where the trim's current goes, doc/interfaces.md)
    w = fine_windows()
    idd_f = -mean_over(t, idd, w[0][0], w[-1][1])
    t_q = T_TRIM_ON + (1 + WINDOWS["WARM"] + 7 * WINDOWS["FBIT"] + WINDOWS["RING"] + WINDOWS["SETTLE"]) * T_CLK
    idd_q = -mean_over(t, idd, t_q, t_done)
    idd = -mean_over(t, idd, t0, t_end)
    # DC in use: the output pins' and each filter node's p - n over the use window
    out_offset = dc_differentials(t, {"out": (vop, von)}, t0, t_end)["out"]
    tn, node_waves = read_wrdata(c.dir / "tran_nodes.txt", len(NODE_VECTORS))
    node_dc = dc_differentials(tn, {name: (node_waves[2 * k], node_waves[2 * k + 1])
                                    for k, name in enumerate(USE_NODES)}, t0, t_end)
    last = [lv[-1] for lv in code_levels]
    fcode = logic_word(last[0:6], c.vdd)
    fh = logic_word(last[6:7], c.vdd)
    qcode = logic_word(last[7:13], c.vdd)
    driven = controller_codes(log)
    if driven != (fcode, fh, qcode):
        raise MeasureError(f"the controller drove fc {driven[0]}, fh {driven[1]}, qc {driven[2]} at done; "
                           f"the analog side holds {fcode}, {fh}, {qcode}")
    dec = parse_decisions(log)
    check_decisions(dec, fcode, fh, qcode)
    tone_ok, range_ok = controller_status(log)
    td, (pda, pdb) = read_wrdata(c.dir / "tran_det.txt", 2)
    levels = []
    level_lines = []
    fmt = lambda x, f="+.3f": "none" if x is None else format(x, f)
    # comp_am's stored reference: pdb - pda over the last periods of its auto-zero
    t_az = T_TRIM_ON + (1 + WINDOWS["WARM"] + 7 * WINDOWS["FBIT"] + WINDOWS["RING"]) * T_CLK
    d_az = mean_over(td, pdb - pda, t_az - Q_GAIN_PERIODS * T_CLK, t_az)
    level_lines.append(f"# comp_am's auto-zero: pdb - pda = {d_az * 1e3:+.2f} mV over its last {Q_GAIN_PERIODS} periods")
    for k, search in enumerate(("q0", "q1")):
        kept = [d["kept"] for d in dec[search]]
        amps_in = window_amps(t, vip - vin, dec[search])
        amps = window_amps(t, vop - von, dec[search])
        gains = decision_gains(amps_in, amps, dec[search])
        low, high, level = pass_level(gains, kept)
        levels.append(level)
        diffs = [x * 1e3 for x in window_means(td, pdb - pda, dec[search])]
        tlow, thigh = trip_bracket(diffs, kept, swapped=(k == 1))
        trials = ", ".join(f"qc {d['code']} {g:+.3f} dB pdb-pda {x:+.2f} mV {'kept' if d['kept'] else 'not kept'}"
                           for d, g, x in zip(dec[search], gains, diffs))
        level_lines.append(f"# Q pass {k + 1} trials (before the vote): {trials}")
        level_lines.append(f"# Q pass {k + 1} decides at a gain between {fmt(low)} (largest rejected) and "
                           f"{fmt(high)} (smallest kept) dB" + (" : contradicted" if low is not None and high is not None
                                                                 and low > high else ""))
        level_lines.append(f"# Q pass {k + 1}: comp_am trips at pdb - pda between {fmt(tlow, '+.2f')} and "
                           f"{fmt(thigh, '+.2f')} mV")
        # the output's detector (b unswapped, a swapped): its level against the output's amplitude
        out_det = pda if k == 1 else pdb
        amps_mv = [a * 1e3 for a in amps]
        lvl = [x * 1e3 for x in window_means(td, out_det, dec[search])]
        level_lines.append(f"# Q pass {k + 1}: detector {'a' if k == 1 else 'b'} on the output: "
                           f"{slope(amps_mv, lvl):.2f} mV per mV of the pins' amplitude over its trials "
                           f"({min(amps_mv):.2f} to {max(amps_mv):.2f} mV peak)")

    run_deck(c.dir, "trim_settle", settle_deck(c, fcode, fh, qcode))
    settled = read_raw_last(c.dir / "settle.raw")
    run_deck(c.dir, "trim_ac", core_deck(c, fcode, fh, qcode))
    op_dev = node_distance(read_raw_last(c.dir / "op.raw"), settled, FILTER_NODES)
    f, (hm,) = read_wrdata(c.dir / "ac_mag.txt", 1)
    bp = bandpass(f, hm)
    ac_tone = gain_at(f, [db(m) for m in hm], F_TONE)
    fn, (dens,) = read_wrdata(c.dir / "noise_out.txt", 1)
    noise = integrated_noise(fn, dens, 1.9e6, 2.1e6)

    for line in decision_lines(dec) + level_lines:
        print(line)
    print(f"fcode = {fcode}")
    print(f"fh = {fh}")
    print(f"qcode = {qcode}")
    print(f"tone_ok = {tone_ok}")
    print(f"range_ok = {range_ok}")
    print(f"tran_gain_db = {tran_gain:.3f}")
    print(f"idd_ua = {idd * 1e6:.3f}")
    print(f"idd_fsearch_ua = {idd_f * 1e6:.2f}")
    print(f"idd_qsearch_ua = {idd_q * 1e6:.2f}")
    print(f"out_offset_mv = {out_offset:.3f}")
    for name, v in node_dc.items():
        print(f"dc_{name}_mv = {v:.3f}")
    print(f"f0_mhz = {bp['f0_hz'] / 1e6:.5f}")
    print(f"bw_khz = {bp['bw_hz'] / 1e3:.2f}")
    print(f"gain_db = {bp['gain_db']:.3f}")
    print(f"att_1m2_db = {bp['att_db'][0]:.2f}")
    print(f"att_3m0_db = {bp['att_db'][1]:.2f}")
    print(f"noise_uvrms = {noise * 1e6:.1f}")
    print(f"op_dev_mv = {op_dev * 1e3:.2f}")
    print(f"tran_ac_db = {tran_gain - ac_tone:.3f}")
    print(f"cosim_reversals = {len(leads)}")
    print(f"cosim_lead_ps = {max(leads, default=0.0) * 1e12:.1f}")
    print(f"qcode_pass1 = {dec['passes'][0]}")
    print(f"qcode_pass2 = {dec['passes'][1]}")
    print(f"ph_toggles_min = {toggles_min(dec['f'])}")
    print(f"am_toggles_min = {toggles_min(dec['q0'] + dec['q1'])}")
    print(f"code_margin = {code_margin(fcode, fh, qcode, dec['passes']):.1f}")
    # the level each pass decides at, and their mean: the Q search's bias that the swap does not
    # cancel (design review NR-8); a pass with every trial kept or none kept has no level
    if None in levels:
        raise MeasureError("a Q pass kept every trial or none: its deciding level is not bracketed")
    print(f"q_level1_db = {levels[0]:.3f}")
    print(f"q_level2_db = {levels[1]:.3f}")
    print(f"q_bias_db = {(levels[0] + levels[1]) / 2.0:.3f}")
    return 0


if __name__ == "__main__":
    bench_exit(main, "trim bench")
