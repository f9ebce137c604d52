"""Bench 'noise_fsearch': the noise that the frequency search's decisions read, and the spread it
adds to the trimmed centre. The noise is an estimate from .noise (ngspice's transient is
noiseless); the decisions are a Gaussian model of it (numpy, fixed seed).

1. The f code where the trim lands at this corner: the search's own decisions by .ac at 2.000
   MHz (iso on, gm_in at 1/4, Q code 32; keep a bit when A1 lags the tone), as
   scripts/tempco_bench.py searches, at the corner's own temperature.
2. cantrim_core in the frequency-search state at that code (iso on, gm_in 1/4, comp_ph's gain
   stages and the trim biases on): .ac of A1 over the tone (A1 over the input pins), .ac of
   comp_ph's first stage (x1 over A1), .noise at A1 and at x1 from 10 Hz to 1 GHz, and at A1 on
   a fine grid over 1.6 ... 2.4 MHz. Then .ac of A1 one f LSB up: the LSB in percent.
3. The vote, a Gaussian model of the noise (numpy, fixed seeds). Each frequency decision reads
   comp_ph on both clk edges (rtl/ctrl.sv from the two-edge vote on): at the rising edge (the
   tone's rising zero crossing) A1 below zero says 'lags', at the falling edge, half a clk period
   later, A1 above zero says 'lags'; FVOTE readings of each edge at the end of each FBIT window,
   and the trial bit is kept when more than FVOTE of the 2 FVOTE readings say 'lags' (a tie
   drops it). The sampled signal is 8 mV * Im(A1 / input) at the rising edge and its negative at
   the falling edge. The noise readings at both edges have the covariance that the simulated
   spectra give at every lag (whole and half periods): A1's (narrowband around 2 MHz) plus
   comp_ph's first stage's own (input-referred, wideband). comp_ph's auto-zero, at the end of
   warm-up, holds one sample of that noise, seen through its last store (a low-pass, AZ_BW_HZ),
   and subtracts it from every reading: the same at both edges. A static residual offset of
   OFFSETS_MV is added to every reading. The whole 7-bit search is run NRUN times over the
   code-to-centre law of the DAC (I_F ~ 104 + code7/2, f0 ~ I_F^p, p from the measured LSB), the
   ideal code drawn uniformly within one step. The one-edge vote (FVOTE rising-edge readings,
   keep when more than FVOTE/2 say 'lags': the controller before the two-edge vote) is run
   beside it, at the same offsets, and with a slow auto-zero store and a doubled vote (one-edge
   alternatives, kept for comparison). A duty case runs the two-edge search with clk high for
   (50 + 100 DUTY) % of the period (the falling edge DUTY x T late) and gives the centre's move
   per 1 % of duty error, against the arithmetic 180 deg x d over the phase slope.

Prints, for the two-edge vote (the controller from now on) at zero residual offset (the
schematic has no mismatch), with the held auto-zero sample as drawn: a1_noise_uvrms (A1, 1 kHz
to 1 GHz, differential), comp_noise_uvrms (comp_ph's first stage, own, input-referred),
decision_err_pct (one decision of the last bit at a detuning of a quarter f LSB, both signs
averaged) and f0_spread_pct (rms of the centre error that the noise adds to the noiseless
search). For each residual offset (0, 0.1, 0.3 mV) the 99.73 % range of the trimmed centre
(% of 2.000 MHz): f0_lo_2e_OFF, f0_hi_2e_OFF for the two-edge vote and f0_lo_1e_OFF,
f0_hi_1e_OFF for the one-edge vote (OFF = 0mv, 0p1mv, 0p3mv); duty_pct_per_pct, the mean
centre's move per +1 % of clk duty (model). The figures behind them are comments. Exits
non-zero when a simulation or a measurement fails.
"""

import math
import os

# one thread for the model's linear algebra (the sign-off runs benches side by side)
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

import numpy as np  # noqa: E402

from cantrim_meas import (MeasureError, autocovariance, bandpass, gauss_samples,
                          majority_error, phase_zero, read_wrdata, two_edge_error,
                          two_edge_vote)
from spice_run import Corner, bench_exit, run_deck
from trim_bench import OPTRAN, core_body

F_TONE = 2.0e6
T_CLK = 1.0 / F_TONE
V_TONE = 8e-3            # peak differential at the input pins
QCODE = 32
FBIT, FVOTE = 320, 300   # silicon windows of rtl/ctrl.sv
NBIT = 7
SEED = 20240611
NRUN = 4000              # whole searches in the model
NDEC = 20000             # single decisions in the model
F_LOW = 1.0e3            # the search ends 1.1 ms after the auto-zero: slower noise is held
F_SLOW = 100e3           # noise below this stays put through one decision's 150 us
FRACS = [1 / 16, 1 / 8, 1 / 4, 1 / 2, 1.0]   # detunings of one decision, in f LSB
X_MIN, X_MAX = -0.35, 0.9                    # detuning range that the A1 sweep covers
# comp_ph's auto-zero releases its stores C1, C2, C3 in turn; what stays is the noise (A1's and
# the first stage's) at C3's release, seen through C3's own store: 0.2 pF behind S3b's 35 kOhm
# load and a 0.5/1 um switch (about 100 kOhm at vref), 27 ns, a 6 MHz low-pass (netlist
# values, not simulated). A slow store (a 2 us time constant, 80 kHz) is the alternative.
AZ_BW_HZ = 6.0e6
AZ_SLOW_HZ = 80e3
TICK_PER_CLK = 200       # the model's grid of reading instants: 0.5 % of a clk period
OFFSETS_MV = (0.0, 0.1, 0.3)   # static residual offset added to every reading
DUTY = 0.01              # duty case: clk high 51 % of the period, the falling edge 0.01 T late


def reading_cov(fa, total, f_az, ticks):
    """Covariance of the readings' noise at the instants ticks x T_CLK / TICK_PER_CLK after the
    auto-zero's release: the noise of spectrum total (A1 and comp_ph's first stage) less the
    auto-zero's held sample, which is that noise at the release seen through a first-order
    store of corner f_az (its covariance with a reading taken from the stored spectrum)."""
    ticks = np.asarray(ticks, dtype=np.int64)
    lag = np.abs(ticks[:, None] - ticks[None, :])
    lags, inv = np.unique(lag.ravel(), return_inverse=True)
    dt = T_CLK / TICK_PER_CLK
    r = autocovariance(fa, total, lags * dt)[inv].reshape(lag.shape)
    frozen = total / np.sqrt(1.0 + (fa / f_az) ** 2)
    r_frz = autocovariance(fa, frozen, ticks * dt)
    r_z0 = autocovariance(fa, frozen, [0.0])[0]
    return r - r_frz[:, None] - r_frz[None, :] + r_z0


def vote_ticks(fbit, fvote, duty=None):
    """Reading instants (model ticks) of the whole search: the last fvote rising edges of each
    fbit window, decision by decision; with duty given, then the falling edge after each of
    them, (1/2 + duty) T later, in the same order."""
    idx = np.concatenate([d * fbit + np.arange(fbit - fvote, fbit) for d in range(NBIT)])
    rise = TICK_PER_CLK * idx
    if duty is None:
        return rise
    late = TICK_PER_CLK // 2 + int(round(duty * TICK_PER_CLK))
    return np.concatenate([rise, rise + late])


def fsearch_deck(c, fcode, fh, title, control):
    """cantrim_core in the frequency-search state at (fcode, fh), Q code 32; no shunt and no
    starting guess (the operating point is the macro's one DC state)."""
    text = core_body(c, fcode, fh, QCODE, title, fsearch=True)
    return f"{text}.control\n{OPTRAN}\n{control}\n.endc\n.end\n"


A1_AC = """let ha = v(xdut.a1p,xdut.a1n)/v(inp,inn)
let har = real(ha)
let hai = imag(ha)"""


def a1_point(c, code7, k):
    """A1 over the input pins at 2.000 MHz at the 7-bit code code7 (fc = code7 >> 1, fh = LSB)."""
    ctl = f"ac lin 1 {F_TONE} {F_TONE}\n{A1_AC}\nwrdata pt.txt har hai"
    run_deck(c.dir, f"nfs_search{k}", fsearch_deck(c, code7 >> 1, code7 & 1, "f-search point", ctl))
    _, (har, hai) = read_wrdata(c.dir / "pt.txt", 2)
    return complex(har[0], hai[0])


def search(c):
    """The trim's frequency decisions by .ac: keep a bit when A1 lags the tone (f0 low)."""
    code7 = 0
    for k in range(NBIT):
        trial = code7 | (1 << (NBIT - 1 - k))
        ha = a1_point(c, trial, k)
        print(f"# search bit {k}: code7 {trial}, A1 phase {math.degrees(math.atan2(ha.imag, ha.real)):+.2f} deg")
        if ha.imag < 0:
            code7 = trial
    return code7


def a1_sweep(c, code7, name):
    ctl = f"ac lin 4401 1.0meg 3.2meg\n{A1_AC}\nwrdata {name}.txt har hai"
    run_deck(c.dir, name, fsearch_deck(c, code7 >> 1, code7 & 1, "A1 over the tone", ctl))
    f, (har, hai) = read_wrdata(c.dir / f"{name}.txt", 2)
    return f, har + 1j * hai


def noise_run(c, code7):
    ctl = f"""ac dec 40 10 1g
let g = v(xdut.xcph.x1p,xdut.xcph.x1n)/v(xdut.a1p,xdut.a1n)
let gm = mag(g)
wrdata g_ac.txt gm
noise v(xdut.a1p,xdut.a1n) Vtp dec 40 10 1g
setplot noise1
wrdata a1_wide.txt onoise_spectrum
noise v(xdut.a1p,xdut.a1n) Vtp lin 1601 1.6meg 2.4meg
setplot noise3
wrdata a1_fine.txt onoise_spectrum
noise v(xdut.xcph.x1p,xdut.xcph.x1n) Vtp dec 40 10 1g
setplot noise5
wrdata x1_wide.txt onoise_spectrum"""
    run_deck(c.dir, "nfs_noise", fsearch_deck(c, code7 >> 1, code7 & 1, "noise, f-search state", ctl))
    fg, (gm,) = read_wrdata(c.dir / "g_ac.txt", 1)
    fw, (a1w,) = read_wrdata(c.dir / "a1_wide.txt", 1)
    ff, (a1f,) = read_wrdata(c.dir / "a1_fine.txt", 1)
    fx, (x1w,) = read_wrdata(c.dir / "x1_wide.txt", 1)
    if not (np.allclose(fg, fw, rtol=1e-9) and np.allclose(fw, fx, rtol=1e-9)):
        raise MeasureError("the .ac and .noise sweeps of the noise deck have different grids")
    return fw, a1w, ff, a1f, x1w, gm


def join_fine(fw, dw, ff, df):
    """The wide spectrum with its points inside the fine sweep replaced by the fine sweep."""
    out = (fw < ff[0]) | (fw > ff[-1])
    f = np.concatenate([fw[out], ff])
    d = np.concatenate([dw[out], df])
    order = np.argsort(f)
    return f[order], d[order]


def rms(freq, density):
    """RMS of a noise density over its whole sweep (piecewise-linear power, any grid)."""
    return math.sqrt(float(autocovariance(freq, density, [0.0])[0]))


def code_law(code7, cz, p):
    """Detuning (fraction) of resonator 1 from the tone at code7 when code cz is centred."""
    return ((104.0 + code7 / 2.0) / (104.0 + cz / 2.0)) ** p - 1.0


def main():
    c = Corner()
    code7 = search(c)
    if code7 == 0 or code7 >= 126:
        raise MeasureError(f"the search ran to an end of the f-DAC range (code7 {code7})")

    # A1 over the tone at the found code and one f LSB up
    f, ha = a1_sweep(c, code7, "nfs_a1")
    _, ha_up = a1_sweep(c, code7 + 2, "nfs_a1_up")
    f_r = phase_zero(f, ha.real, ha.imag, F_TONE)
    f_up = phase_zero(f, ha_up.real, ha_up.imag, F_TONE)
    lsb = f_up / f_r - 1.0
    if not 0.002 < lsb < 0.03:
        raise MeasureError(f"one f LSB moved the centre by {lsb * 100:.3f} %: not a DAC step")
    p = math.log(1.0 + lsb) / math.log((104.0 + (code7 + 2) / 2.0) / (104.0 + code7 / 2.0))
    x_fin = f_r / F_TONE - 1.0
    cz_bench = 2.0 * (104.0 + code7 / 2.0) * (1.0 + x_fin) ** (-1.0 / p) - 208.0
    a0 = V_TONE * abs(np.interp(f_r, f, np.abs(ha)))

    def response(x):
        """A1's phasor (V) with resonator 1 detuned by x from the tone (its response scales)."""
        fq = f_r / (1.0 + np.asarray(x, dtype=float))
        if np.any(fq < f[0]) or np.any(fq > f[-1]):
            raise MeasureError("a trial code lies outside the swept response")
        return V_TONE * (np.interp(fq, f, ha.real) + 1j * np.interp(fq, f, ha.imag))

    def signal(x):
        """Sampled A1 (V) at the clk rising edge, resonator 1 detuned by x from the tone."""
        return response(x).imag

    dx = 1e-3
    slope_deg = math.degrees(math.atan2(float(signal(dx)), V_TONE * abs(np.interp(f_r, f, np.abs(ha))))) / (dx * 100)

    # noise: A1, and comp_ph's first stage's own (x1 less A1 through the stage), input-referred
    fw, a1w, ff, a1f, x1w, gm = noise_run(c, code7)
    fa, a1 = join_fine(fw, a1w, ff, a1f)
    g0 = float(np.interp(F_TONE, fw, gm))
    own = x1w ** 2 - (gm * a1w) ** 2
    if np.any(own < -1e-6 * x1w ** 2):
        raise MeasureError("comp_ph's stage output holds less noise than A1 through it")
    comp_w = np.sqrt(np.clip(own, 0.0, None)) / g0
    comp = np.exp(np.interp(np.log(fa), np.log(fw), np.log(np.maximum(comp_w, 1e-30))))
    total = np.sqrt(a1 ** 2 + comp ** 2)
    above = fa >= F_LOW
    a1_rms = rms(fa[above], a1[above])
    comp_rms = rms(fa[above], comp[above])
    nb = bandpass(ff, a1f, f_att=(ff[0], ff[-1]))
    a1_band = rms(ff, a1f)
    enbw = a1_band ** 2 / float(np.max(a1f)) ** 2

    # autocovariances at the sample lags, and the correlation of the decision-time noise
    taus = np.arange(FVOTE) * T_CLK
    r_a1 = autocovariance(fa[above], a1[above], [0.0, T_CLK, T_CLK / 2])
    rho_a1 = r_a1[1] / r_a1[0]
    rho_a1_half = r_a1[2] / r_a1[0]
    tau_a1 = -T_CLK / math.log(rho_a1)
    r_hi = autocovariance(fa[above], total[above], taus)
    rho = r_hi / r_hi[0]
    rho_half = float(autocovariance(fa[above], total[above], [T_CLK / 2])[0]) / r_hi[0]
    n_eff = FVOTE / (1.0 + 2.0 * float(np.sum((1.0 - np.arange(1, FVOTE) / FVOTE) * rho[1:])))

    print(f"# fcode {code7 >> 1}, fh {code7 & 1} (code7 {code7}); A1 phase zero at {f_r / 1e6:.5f} MHz "
          f"(detuning {x_fin * 100:+.3f} %)")
    print(f"# f LSB {lsb * 100:.3f} % (fh step {lsb * 50:.3f} %), DAC-law exponent p {p:.3f}")
    print(f"# A0 (A1 at the centre) {a0 * 1e3:.3f} mV peak; phase slope {slope_deg:.2f} deg per 1 % detuning; "
          f"sampled signal {float(signal(0.01)) * 1e6:.0f} uV at +1 %")
    print(f"# A1 noise: {a1_band * 1e6:.1f} uVrms in 1.6-2.4 MHz, -3 dB bandwidth {nb['bw_hz'] / 1e3:.1f} kHz "
          f"at {nb['f0_hz'] / 1e6:.4f} MHz, noise bandwidth {enbw / 1e3:.1f} kHz; "
          f"{rms(fa[~above], a1[~above]) * 1e6:.1f} uVrms in 10 Hz-{F_LOW / 1e3:g} kHz (1/f)")
    print(f"# comp_ph first stage: gain {g0:.3f} at 2 MHz; own noise, input-referred, {F_LOW / 1e3:g} kHz-1 GHz "
          f"{comp_rms * 1e6:.1f} uVrms, {float(np.interp(F_TONE, fw, comp_w)) * 1e9:.1f} nV/rtHz at 2 MHz")
    print(f"# samples every 0.5 us: A1 alone correlation {rho_a1:.3f}, correlation time {tau_a1 * 1e6:.2f} us; "
          f"A1 and comp_ph: rms {math.sqrt(r_hi[0]) * 1e6:.1f} uV, correlation {rho[1]:.3f}, "
          f"{n_eff:.1f} independent samples in {FVOTE}")

    slow = (fa >= F_LOW) & (fa <= F_SLOW)
    print(f"# slow noise {F_LOW / 1e3:g}-{F_SLOW / 1e3:g} kHz (held through a decision, no vote averages it): "
          f"A1 {rms(fa[slow], a1[slow]) * 1e6:.1f}, comp_ph {rms(fa[slow], comp[slow]) * 1e6:.1f} uVrms")

    print(f"# half a period apart (a rising and the next falling edge): A1 alone correlation {rho_a1_half:+.3f}; "
          f"A1 and comp_ph {rho_half:+.3f}")

    rng = np.random.default_rng(SEED)
    cz = math.floor(cz_bench) + rng.uniform(0.0, 1.0, NRUN)
    x_clean = code_law(np.floor(cz), cz, p)
    duty_rot = np.exp(2j * math.pi * DUTY)

    def search_runs(e_rise, e_fall, fvote, offset, rot=1.0):
        """Codes of the NRUN model searches; e_fall None: the one-edge vote. rot turns the
        falling edge's phasor (the duty case)."""
        code = np.zeros(NRUN, dtype=int)
        for d in range(NBIT):
            trial = code | (1 << (NBIT - 1 - d))
            h = response(np.clip(code_law(trial, cz, p), X_MIN, X_MAX))
            cols = slice(d * fvote, (d + 1) * fvote)
            if e_fall is None:
                keep = np.sum(h.imag[:, None] + e_rise[:, cols] + offset < 0.0, axis=1) > fvote // 2
            else:
                keep = two_edge_vote(h.imag, -(h * rot).imag, e_rise[:, cols], e_fall[:, cols], offset)
            code = np.where(keep, trial, code)
        return code

    def centre(code):
        """The trimmed centre against the tone, % (the model's code law)."""
        return code_law(code, cz, p) * 100.0

    def stats(code):
        x = centre(code)
        added = x - x_clean * 100.0
        lo, hi = np.percentile(x, [0.135, 99.865])
        return {"rms": float(np.sqrt(np.mean(added ** 2))), "off": float(np.mean(added != 0.0)) * 100.0,
                "mean": float(np.mean(x)), "lo": float(lo), "hi": float(hi)}

    def fmt_errs(errs):
        return ", ".join(f"{frac:g} LSB: {e:.2f}" for frac, e in zip(FRACS, errs))

    def fmt_stats(st):
        return (f"rms centre error added {st['rms']:.3f} %, runs off the noiseless code {st['off']:.1f} %, "
                f"mean {st['mean']:+.3f} %; centre, 99.73 % of runs: {st['lo']:+.3f} ... {st['hi']:+.3f} %")

    def az_line(name, f_az, fbit, fvote, edges):
        frozen = total / np.sqrt(1.0 + (fa / f_az) ** 2)
        zsig = rms(fa[above], frozen[above])      # what the search's 1.1 ms cannot cancel
        print(f"# {name}: auto-zero store {f_az / 1e6:g} MHz, {fvote} of {fbit} voted ({edges}); auto-zero "
              f"sample {zsig * 1e6:.1f} uVrms above {F_LOW / 1e3:g} kHz "
              f"({zsig / (a0 * math.radians(slope_deg)):.3f} % of centre, rms)")

    quiet = np.zeros((NRUN, NBIT))
    nl_mean = float(np.mean(centre(search_runs(quiet, quiet, 1, 0.0))))

    # the vote as drawn (auto-zero store AZ_BW_HZ, FVOTE of FBIT): one edge (the controller before
    # the two-edge vote, its old seeds) and two edges, each at every residual offset
    last1 = np.arange((NBIT - 1) * FVOTE, NBIT * FVOTE)
    cov1 = reading_cov(fa, total, AZ_BW_HZ, vote_ticks(FBIT, FVOTE))
    e_dec1 = gauss_samples(cov1[np.ix_(last1, last1)], NDEC, SEED + 1)
    e_run1 = gauss_samples(cov1, NRUN, SEED + 2)
    del cov1
    nr = NBIT * FVOTE
    last2 = np.concatenate([last1, last1 + nr])
    cov2 = reading_cov(fa, total, AZ_BW_HZ, vote_ticks(FBIT, FVOTE, 0.0))
    e_dec2 = gauss_samples(cov2[np.ix_(last2, last2)], NDEC, SEED + 101)
    e_run2 = gauss_samples(cov2, NRUN, SEED + 102)
    del cov2
    az_line("as drawn", AZ_BW_HZ, FBIT, FVOTE, "each edge")
    res = {}
    for off_mv in OFFSETS_MV:
        o = off_mv * 1e-3
        err1 = [np.mean([majority_error(e_dec1 + o, float(signal(sg * frac * lsb)), FVOTE)
                         for sg in (1.0, -1.0)]) * 100.0 for frac in FRACS]
        err2 = [np.mean([two_edge_error(e_dec2[:, :FVOTE], e_dec2[:, FVOTE:], float(signal(sg * frac * lsb)),
                                        FVOTE, o) for sg in (1.0, -1.0)]) * 100.0 for frac in FRACS]
        st1 = stats(search_runs(e_run1, None, FVOTE, o))
        st2 = stats(search_runs(e_run2[:, :nr], e_run2[:, nr:], FVOTE, o))
        nl2 = centre(search_runs(quiet, quiet, 1, o))
        print(f"#   residual offset {off_mv:g} mV, two edges: last-bit decision error % at {fmt_errs(err2)}")
        print(f"#     whole search: {fmt_stats(st2)}")
        print(f"#   residual offset {off_mv:g} mV, one edge: last-bit decision error % at {fmt_errs(err1)}")
        print(f"#     whole search: {fmt_stats(st1)}")
        print(f"#   residual offset {off_mv:g} mV, noiseless two-edge search (as ngspice's transient decides: "
              f"a tie wherever the offset exceeds the signal): centre {np.min(nl2):+.3f} ... {np.max(nl2):+.3f} %, "
              f"mean {np.mean(nl2):+.3f} %")
        res[off_mv] = (err2, st2, st1)

    # clk's duty cycle: the falling edge DUTY x T late, two edges, no residual offset
    cov_d = reading_cov(fa, total, AZ_BW_HZ, vote_ticks(FBIT, FVOTE, DUTY))
    e_run_d = gauss_samples(cov_d, NRUN, SEED + 102)
    del cov_d
    st_d = stats(search_runs(e_run_d[:, :nr], e_run_d[:, nr:], FVOTE, 0.0, duty_rot))
    del e_run_d
    duty_move = (st_d["mean"] - res[0.0][1]["mean"]) / (DUTY * 100.0)
    nl_d = float(np.mean(centre(search_runs(quiet, quiet, 1, 0.0, duty_rot))))
    print(f"# clk duty {50 + DUTY * 100:g} % (falling edge {DUTY * 360:g} deg late), two edges, no offset: "
          f"{fmt_stats(st_d)}")
    print(f"#   mean centre moves {duty_move:+.3f} % per +1 % of duty (arithmetic, half the falling edge's "
          f"shift over the slope: {-180.0 * 0.01 / slope_deg:+.3f} %); noiseless search "
          f"{(nl_d - nl_mean) / (DUTY * 100.0):+.3f} % per +1 % (the whole shift: {-360.0 * 0.01 / slope_deg:+.3f} %)")

    # one-edge alternatives kept for comparison: a slow store; a slow store and the vote doubled
    for k, (name, f_az, fbit, fvote) in enumerate([("slow store", AZ_SLOW_HZ, FBIT, FVOTE),
                                                   ("slow store, 2x vote", AZ_SLOW_HZ, 2 * FVOTE + 20,
                                                    2 * FVOTE)], start=1):
        last = np.arange((NBIT - 1) * fvote, NBIT * fvote)
        cov = reading_cov(fa, total, f_az, vote_ticks(fbit, fvote))
        e_dec = gauss_samples(cov[np.ix_(last, last)], NDEC, SEED + 10 * k + 1)
        e_run = gauss_samples(cov, NRUN, SEED + 10 * k + 2)
        del cov
        errs = [np.mean([majority_error(e_dec, float(signal(sg * frac * lsb)), fvote)
                         for sg in (1.0, -1.0)]) * 100.0 for frac in FRACS]
        az_line(name, f_az, fbit, fvote, "one edge")
        print(f"#   last-bit decision error % at {fmt_errs(errs)}")
        print(f"#   whole search: {fmt_stats(stats(search_runs(e_run, None, fvote, 0.0)))}")
        del e_run
    print(f"# noiseless search: centre {np.min(x_clean) * 100:+.3f} ... 0 % (the 7-bit floor)")
    print(f"fcode = {code7 >> 1}")
    print(f"fh = {code7 & 1}")
    print(f"a1_noise_uvrms = {a1_rms * 1e6:.1f}")
    print(f"comp_noise_uvrms = {comp_rms * 1e6:.1f}")
    print(f"decision_err_pct = {res[0.0][0][FRACS.index(0.25)]:.2f}")
    print(f"f0_spread_pct = {res[0.0][1]['rms']:.3f}")
    for off_mv in OFFSETS_MV:
        key = f"{off_mv:g}".replace(".", "p") + "mv"
        _, st2, st1 = res[off_mv]
        print(f"f0_lo_2e_{key} = {st2['lo']:.3f}")
        print(f"f0_hi_2e_{key} = {st2['hi']:.3f}")
        print(f"f0_lo_1e_{key} = {st1['lo']:.3f}")
        print(f"f0_hi_1e_{key} = {st1['hi']:.3f}")
    print(f"duty_pct_per_pct = {duty_move:.3f}")
    return 0


if __name__ == "__main__":
    bench_exit(main, "noise_fsearch bench")
