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
3. comp_ph samples A1 on each clk rising edge (the tone's rising zero crossing, every 0.5 us):
   the sampled signal is 8 mV * Im(A1 / input). The noise samples have the autocovariance of
   the simulated spectra: A1's (narrowband around 2 MHz) plus comp_ph's first stage's own
   (input-referred, wideband). comp_ph's auto-zero, at the end of warm-up, holds one sample of
   that noise, seen through its last store (a low-pass, AZ_BW_HZ), and subtracts it from every
   sample of the search: a constant that no vote averages (a slow store is modelled beside). Each
   decision is the controller's majority of FVOTE of FBIT samples; the whole 7-bit search is
   run NRUN times over the code-to-centre law of the DAC (I_F ~ 104 + code7/2, f0 ~ I_F^p,
   p from the measured LSB), the ideal code drawn uniformly within one step.

Prints a1_noise_uvrms (A1, 1 kHz to 1 GHz, differential), decision_err_pct (one decision of
the last bit at a detuning of a quarter f LSB, both signs averaged, the auto-zero's frozen
sample included) and f0_spread_pct (rms of the centre error that the noise adds to the
noiseless search), with the figures behind them as comments. Exits non-zero when a simulation
or a measurement fails.
"""

import math
import os

# one thread for the model's linear algebra (the sign-off runs benches side by side)
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

import numpy as np  # noqa: E402

from cantrim_meas import (MeasureError, autocovariance, bandpass, gauss_samples,
                          majority_error, phase_zero, read_wrdata)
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

    def signal(x):
        """Sampled A1 (V) with resonator 1 detuned by x from the tone (its response scales)."""
        fq = f_r / (1.0 + np.asarray(x, dtype=float))
        if np.any(fq < f[0]) or np.any(fq > f[-1]):
            raise MeasureError("a trial code lies outside the swept response")
        return V_TONE * np.interp(fq, f, ha.imag)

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
    taus = np.arange(NBIT * FBIT + 1) * T_CLK
    r_dec = autocovariance(fa, total, taus)
    r_a1 = autocovariance(fa[above], a1[above], taus[:2])
    rho_a1 = r_a1[1] / r_a1[0]
    tau_a1 = -T_CLK / math.log(rho_a1)
    r_hi = autocovariance(fa[above], total[above], taus[:FVOTE])
    rho = r_hi / r_hi[0]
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

    # the auto-zero as drawn, and a slow store; the windows as in silicon, and doubled
    cases = [("as drawn", AZ_BW_HZ, FBIT, FVOTE), ("slow store", AZ_SLOW_HZ, FBIT, FVOTE),
             ("slow store, 2x vote", AZ_SLOW_HZ, 2 * FVOTE + 20, 2 * FVOTE)]
    rng = np.random.default_rng(SEED)
    cz = math.floor(cz_bench) + rng.uniform(0.0, 1.0, NRUN)
    x_clean = code_law(np.floor(cz), cz, p)
    results = {}
    for k, (name, f_az, fbit, fvote) in enumerate(cases):
        frozen = total / np.sqrt(1.0 + (fa / f_az) ** 2)
        r_frz = autocovariance(fa, frozen, np.arange(NBIT * fbit + 1) * T_CLK)
        idx = np.concatenate([d * fbit + np.arange(fbit - fvote, fbit) for d in range(NBIT)])
        lag = np.abs(idx[:, None] - idx[None, :])
        r_d = r_dec if fbit == FBIT else autocovariance(fa, total, np.arange(NBIT * fbit + 1) * T_CLK)
        cov = r_d[lag] - r_frz[idx][:, None] - r_frz[idx][None, :] + r_frz[0]
        # one decision of the last bit at detunings of fractions of an f LSB
        last = slice((NBIT - 1) * fvote, NBIT * fvote)
        e_dec = gauss_samples(cov[last, last], NDEC, SEED + 10 * k + 1)
        errs = []
        for frac in FRACS:
            errs.append(np.mean([majority_error(e_dec, float(signal(sg * frac * lsb)), fvote)
                                 for sg in (1.0, -1.0)]) * 100.0)
        # whole searches
        e_run = gauss_samples(cov, NRUN, SEED + 10 * k + 2)
        code = np.zeros(NRUN, dtype=int)
        for d in range(NBIT):
            trial = code | (1 << (NBIT - 1 - d))
            s = signal(np.clip(code_law(trial, cz, p), X_MIN, X_MAX))
            keep = np.sum(s[:, None] + e_run[:, d * fvote:(d + 1) * fvote] < 0.0, axis=1) > fvote // 2
            code = np.where(keep, trial, code)
        added = (code_law(code, cz, p) - x_clean) * 100.0
        spread = float(np.sqrt(np.mean(added ** 2)))
        lo_pct, hi_pct = np.percentile(code_law(code, cz, p) * 100.0, [0.135, 99.865])
        zsig = rms(fa[above], frozen[above])      # what the search's 1.1 ms cannot cancel
        print(f"# {name}: auto-zero store {f_az / 1e6:g} MHz, {fvote} of {fbit} voted; auto-zero sample "
              f"{zsig * 1e6:.1f} uVrms above {F_LOW / 1e3:g} kHz ({zsig / (a0 * math.radians(slope_deg)):.3f} % of centre, rms)")
        print("#   last-bit decision error % at " + ", ".join(
            f"{frac:g} LSB: {e:.2f}" for frac, e in zip(FRACS, errs)))
        print(f"#   whole search: rms centre error added {spread:.3f} %; runs off the noiseless code "
              f"{np.mean(added != 0.0) * 100:.1f} %; centre, 99.73 % of runs: {lo_pct:+.3f} ... {hi_pct:+.3f} %")
        results[name] = (errs[FRACS.index(0.25)], spread)
    print(f"# noiseless search: centre {np.min(x_clean) * 100:+.3f} ... 0 % (the 7-bit floor)")
    print(f"fcode = {code7 >> 1}")
    print(f"fh = {code7 & 1}")
    print(f"a1_noise_uvrms = {a1_rms * 1e6:.1f}")
    print(f"comp_noise_uvrms = {comp_rms * 1e6:.1f}")
    print(f"decision_err_pct = {results['as drawn'][0]:.2f}")
    print(f"f0_spread_pct = {results['as drawn'][1]:.3f}")
    return 0


if __name__ == "__main__":
    bench_exit(main, "noise_fsearch bench")
