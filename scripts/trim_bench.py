"""Bench 'trim': Cantrim trims itself, then filters; figures of the whole circuit.

1. Transient of cantrim (cantrim_core on transistors, ctrl in d_cosim) from reset through the
   trim run to done, then 20 us of use with the trim blocks off: tran_gain_db (2.000 MHz tone,
   output pins over input pins) and idd_ua (supply current averaged over the use window).
2. .ac and .noise of cantrim_core at the codes the run found: f0_mhz (geometric centre of the
   -3 dB points), bw_khz, gain_db (at f0), att_1m2_db, att_3m0_db, noise_uvrms (1.9 to 2.1 MHz
   at the output pins). Also prints fcode, fh and qcode.

Bench set-up: PTAT current into ibias; the tone, 8 mV peak differential around vcm, through
1 kOhm per side; the synchronous 2 MHz square wave as clk through 50 Ohm with 2 ns edges,
rising at the tone's rising zero crossing; outputs loaded with 200 fF cap_cmim per side.
The controller runs with the short windows (FBIT = 24, FVOTE = 3): ngspice's transient is
noiseless. Exits non-zero when a simulation or a measurement fails.
"""

import subprocess

from cantrim_meas import (MeasureError, bandpass, db, integrated_noise, logic_word, mean_over, phasor, read_raw_last,
                          read_wrdata)
from spice_run import ROOT, Corner, SimError, bench_exit, run_deck

F_TONE = 2.0e6
T_CLK = 1.0 / F_TONE
# controller windows for ngspice (see rtl/ctrl.sv)
WINDOWS = {"WARM": 128, "AZ": 8, "FBIT": 24, "RING": 32, "PDRST": 16, "SETTLE": 16, "QBIT": 32,
           "FVOTE": 3, "QVOTE": 3}
T_TRIM_ON = 3.0e-6     # trim rises (reset released at 2 us)
T_USE = 20.0e-6        # use window after done, after T_SETTLE_USE
T_SETTLE_USE = 10.0e-6
# Integration of the trim transient: trapezoidal, 10 ns maximum step. Isolated resonator 1 at
# a fixed code (tt) lags the tone by 3.5 deg with it; gear gave 24.5 deg at 20 ns, 7.8 deg at
# 10 ns and 4.9 deg at 7 ns (its numerical damping shifts a Q-14 resonator) and took about twice
# the time at 7 ns. Trapezoidal integration stops on 'timestep too small' in some runs (ss_cold,
# one mismatch sample): such a run fails and is listed in signoff/pending. reltol 1e-3 (the
# tone's phasor and the codes need no more) took a third fewer Newton iterations than 1e-4.
MAXSTEP = "10n"
CODES = ["fc5", "fc4", "fc3", "fc2", "fc1", "fc0", "fh", "qc5", "qc4", "qc3", "qc2", "qc1", "qc0"]


def trim_clocks(w=WINDOWS):
    """Clock periods from trim's rise to done (one to leave idle, then the phases)."""
    return 1 + w["WARM"] + 7 * w["FBIT"] + w["RING"] + w["SETTLE"] + 12 * w["QBIT"]


def compile_ctrl(folder):
    args = ["iverilog", "-g2012", "-s", "ctrl_cosim", "-o", str(folder / "ctrl_vvp")]
    for key, val in WINDOWS.items():
        args += ["-P", f"ctrl_cosim.{key}={val}"]
    args += [str(ROOT / "rtl" / "ctrl.sv"), str(ROOT / "rtl" / "ctrl_cosim.sv")]
    proc = subprocess.run(args, capture_output=True, text=True)
    if proc.returncode != 0:
        raise SimError("iverilog failed:\n" + proc.stdout + proc.stderr)


def tone_sources(vdd_expr="{vdd}"):
    return f"""\
* tone: 8 mV peak differential around vcm, 1 kOhm per side
Vtp tp vcm dc 0 ac 0.5 sin(0 4m {F_TONE} 0 0 0)
Vtn tn vcm dc 0 ac 0.5 180 sin(0 4m {F_TONE} 0 0 180)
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
* the transient's own settings: trapezoidal, reltol 1e-3 (see scripts/trim_bench.py)
.option reltol=1e-3 method=trap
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
.save v(inp) v(inn) v(outp) v(outn) v(done) i(Vdd) {' '.join('v(xdut.' + n + ')' for n in CODES)}
.control
tran 5n {t_stop} 0 {MAXSTEP}
wrdata tran_sig.txt v(inp) v(inn) v(outp) v(outn) i(Vdd) v(done)
wrdata tran_codes.txt {' '.join('v(xdut.' + n + ')' for n in CODES)}
.endc
.end
"""


def core_body(c, fcode, fh, qcode, title, temp=None, fsearch=False):
    """cantrim_core at the given codes, at temp (default: the corner's), the PTAT current
    following it. In use (default): iso off, gm_in full, trim blocks off. fsearch: iso on and
    gm_in at 1/4, as in the frequency search."""
    temp = c.temp if temp is None else temp
    bits = [(fcode >> (5 - k)) & 1 for k in range(6)] + [fh] + [(qcode >> (5 - k)) & 1 for k in range(6)]
    codes = "\n".join(f"V{n} {n} 0 {c.vdd if b else 0}" for n, b in zip(CODES, bits))
    mode = "hi lo hi" if fsearch else "lo lo lo"
    high = f"Vhi hi 0 {c.vdd}\n" if fsearch else ""
    return f"""* {title}, {c.name}
{c.includes(["filter", "cantrim_core"])}
.param vdd={c.vdd}
.temp {temp}
Vdd vdd 0 {c.vdd}
Vbench vb 0 {c.vdd}
Iptat vb ibias {c.ptat(temp):.6e}
{tone_sources()}
{codes}
Vlo lo 0 0
{high}* iso gin_off gin_q, then az phen swa pdrst ten (the trim blocks off)
Xdut vdd 0 ibias inp inn outp outn vcm {' '.join(CODES)} {mode} lo lo lo lo lo cph cam cantrim_core
"""


def settle_deck(c, fcode, fh, qcode):
    """40 us of cantrim_core in use from the transient's own start: every node's last value.

    The DC operating point of the whole macro failed to converge at -40 C, and the transient's
    own starting point had bias nodes far from their settled values (the q path off, a cascode
    bias high); the .ac and .noise deck starts its operating point from these values (.nodeset).
    """
    return core_body(c, fcode, fh, qcode, "Cantrim in use: settling for the operating point") + """.control
set filetype=ascii
tran 0.2u 40u 39u
write settle.raw
.endc
.end
"""


def core_deck(c, fcode, fh, qcode, nodes):
    """AC and noise of cantrim_core in use at the given codes, op started from `nodes`."""
    nodeset = "\n".join(f".nodeset v({n})={v:.6f}" for n, v in sorted(nodes.items())
                         if n not in ("vdd", "vb"))
    return core_body(c, fcode, fh, qcode, "Cantrim in use at the trimmed codes: .ac and .noise") + f"""* a 1 TOhm shunt on every node, for the floating storage nodes of the auto-zero and the
* detectors' coupling (the operating point failed at -40 C without it). 1 GOhm moved the
* centre at tt by 5 % against the transient's and is not used.
.option rshunt=1e12
* the operating point starts from the settled transient (settle_deck)
{nodeset}
.control
ac lin 2201 1.0meg 3.2meg
let hm = mag(v(outp,outn)/v(inp,inn))
wrdata ac_mag.txt hm
noise v(outp,outn) Vtp lin 401 1.9meg 2.1meg
setplot noise1
wrdata noise_out.txt onoise_spectrum
.endc
.end
"""


def main():
    c = Corner()
    compile_ctrl(c.dir)
    t_done = T_TRIM_ON + trim_clocks() * T_CLK
    t_stop = t_done + T_SETTLE_USE + T_USE + 2 * T_CLK
    run_deck(c.dir, "trim_tran", tran_deck(c, t_stop))
    t, (vip, vin, vop, von, idd, vdone) = read_wrdata(c.dir / "tran_sig.txt", 6)
    tc, code_levels = read_wrdata(c.dir / "tran_codes.txt", len(CODES))
    if vdone[-1] < 0.9 * c.vdd:
        raise MeasureError("the trim run did not reach done")
    t_end = t[-1]
    t0 = t_end - T_USE
    vin_ph = phasor(t, vip - vin, F_TONE, t0, t_end)
    vout_ph = phasor(t, vop - von, F_TONE, t0, t_end)
    tran_gain = db(abs(vout_ph) / abs(vin_ph))
    idd = -mean_over(t, idd, t0, t_end)
    last = [lv[-1] for lv in code_levels]
    fcode = logic_word(last[0:6], c.vdd)
    fh = logic_word(last[6:7], c.vdd)
    qcode = logic_word(last[7:13], c.vdd)

    run_deck(c.dir, "trim_settle", settle_deck(c, fcode, fh, qcode))
    nodes = read_raw_last(c.dir / "settle.raw")
    run_deck(c.dir, "trim_ac", core_deck(c, fcode, fh, qcode, nodes))
    f, (hm,) = read_wrdata(c.dir / "ac_mag.txt", 1)
    bp = bandpass(f, hm)
    fn, (dens,) = read_wrdata(c.dir / "noise_out.txt", 1)
    noise = integrated_noise(fn, dens, 1.9e6, 2.1e6)

    print(f"fcode = {fcode}")
    print(f"fh = {fh}")
    print(f"qcode = {qcode}")
    print(f"tran_gain_db = {tran_gain:.3f}")
    print(f"idd_ua = {idd * 1e6:.3f}")
    print(f"f0_mhz = {bp['f0_hz'] / 1e6:.5f}")
    print(f"bw_khz = {bp['bw_hz'] / 1e3:.2f}")
    print(f"gain_db = {bp['gain_db']:.3f}")
    print(f"att_1m2_db = {bp['att_db'][0]:.2f}")
    print(f"att_3m0_db = {bp['att_db'][1]:.2f}")
    print(f"noise_uvrms = {noise * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    bench_exit(main, "trim bench")
