"""Measurements of Cantrim's benches: tone phasors, the bandpass response, noise, codes.

Every function raises MeasureError on input that it cannot read or that cannot give the
figure; a bench that catches none of them fails, as it must.
"""

import math

import numpy as np


class MeasureError(Exception):
    """A figure could not be taken from the given data."""


def read_wrdata(path, ncols):
    """Read an ngspice `wrdata` file holding ncols vectors of one scale.

    wrdata writes each vector with its own copy of the scale: x y1 x y2 ... Returns
    (scale, [y1, y2, ...]) as float arrays. A missing file, a short or non-numeric line, or a
    scale that differs between vectors raises MeasureError.
    """
    try:
        with open(path) as fh:
            lines = [ln for ln in fh if ln.strip()]
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    if not lines:
        raise MeasureError(f"{path} holds no data")
    rows = []
    for n, line in enumerate(lines, 1):
        parts = line.split()
        if len(parts) != 2 * ncols:
            raise MeasureError(f"{path}:{n}: {len(parts)} columns, expected {2 * ncols}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as exc:
            raise MeasureError(f"{path}:{n}: not a number: {line.strip()!r}") from exc
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    scale = data[:, 0]
    for k in range(1, ncols):
        if not np.allclose(data[:, 2 * k], scale, rtol=0, atol=1e-18 + 1e-9 * np.max(np.abs(scale))):
            raise MeasureError(f"{path}: vector {k + 1} has another scale")
    return scale, [data[:, 2 * k + 1] for k in range(ncols)]


def phasor(t, v, freq, t0, t1, points_per_period=64):
    """Complex amplitude of the component at freq of v(t) over [t0, t1].

    The window is cut to a whole number of periods, v is resampled on a uniform grid and
    correlated with exp(-j w t): for v = A cos(w t + p) the result is A exp(j p).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("phasor: time and value vectors differ or are empty")
    if not np.all(np.diff(t) >= 0):
        raise MeasureError("phasor: time is not monotonic")
    period = 1.0 / freq
    nper = math.floor((t1 - t0) / period + 1e-9)
    if nper < 1:
        raise MeasureError("phasor: window shorter than one period")
    if t0 < t[0] - 1e-15 or t0 + nper * period > t[-1] + 1e-15:
        raise MeasureError("phasor: window outside the data")
    npts = nper * points_per_period
    grid = t0 + np.arange(npts) * (period / points_per_period)
    vg = np.interp(grid, t, v)
    return 2.0 * np.mean(vg * np.exp(-2j * math.pi * freq * grid))


def db(x):
    if x <= 0:
        raise MeasureError(f"db of a non-positive value {x}")
    return 20.0 * math.log10(x)


def _crossing(f, g, level, lo, hi):
    """Frequency where g (dB) crosses level between indices lo and hi, interpolated in log f."""
    step = 1 if hi > lo else -1
    for i in range(lo, hi, step):
        a, b = g[i], g[i + step]
        if (a - level) * (b - level) <= 0 and a != b:
            x = (level - a) / (b - a)
            return math.exp(math.log(f[i]) + x * (math.log(f[i + step]) - math.log(f[i])))
    raise MeasureError(f"response does not fall {level:.2f} dB inside the swept band")


def gain_at(f, g, freq):
    """Gain in dB at freq, interpolated in log f; freq must lie inside the sweep."""
    if freq < f[0] or freq > f[-1]:
        raise MeasureError(f"{freq} Hz lies outside the sweep {f[0]} ... {f[-1]} Hz")
    return float(np.interp(math.log(freq), np.log(f), g))


def _sweep(what, freq, values, min_points, positive):
    """freq and values as float arrays after the checks that every sweep reader makes: equal
    lengths of at least min_points, increasing frequency, finite values that are positive
    (positive=True) or not negative. Raises MeasureError naming `what`."""
    f = np.asarray(freq, dtype=float)
    v = np.asarray(values, dtype=float)
    if f.shape != v.shape or f.size < min_points:
        raise MeasureError(f"{what}: frequency and value vectors differ or are too short")
    if not np.all(np.diff(f) > 0):
        raise MeasureError(f"{what}: frequency is not increasing")
    bad = (v <= 0) if positive else (v < 0)
    if np.any(bad) or not np.all(np.isfinite(v)):
        kind = "non-positive" if positive else "negative"
        raise MeasureError(f"{what}: a {kind} or non-finite value")
    return f, v


def bandpass(freq, mag, f_att=(1.2e6, 3.0e6)):
    """Centre, bandwidth, centre gain and attenuations of a bandpass magnitude response.

    The -3 dB points are taken from the peak on both sides; the centre is their geometric
    mean and the centre gain is the gain there. Attenuations are centre gain minus the gain
    at each frequency of f_att. Returns a dict of f0_hz, bw_hz, gain_db, att_db (list).
    """
    f, m = _sweep("bandpass", freq, mag, 5, positive=True)
    g = 20.0 * np.log10(m)
    ipk = int(np.argmax(g))
    if ipk == 0 or ipk == f.size - 1:
        raise MeasureError("bandpass: the peak lies at an end of the sweep")
    level = g[ipk] - 3.0103
    f_lo = _crossing(f, g, level, ipk, 0)
    f_hi = _crossing(f, g, level, ipk, f.size - 1)
    f0 = math.sqrt(f_lo * f_hi)
    g0 = gain_at(f, g, f0)
    return {
        "f0_hz": f0,
        "bw_hz": f_hi - f_lo,
        "gain_db": g0,
        "att_db": [g0 - gain_at(f, g, fa) for fa in f_att],
    }


def integrated_noise(freq, density, f1, f2):
    """RMS of a noise density (V/sqrt(Hz)) integrated from f1 to f2 (trapezoids in f)."""
    f = np.asarray(freq, dtype=float)
    d = np.asarray(density, dtype=float)
    if f.shape != d.shape or f.size < 2:
        raise MeasureError("noise: frequency and density vectors differ or are empty")
    if np.any(d < 0) or not np.all(np.isfinite(d)):
        raise MeasureError("noise: density holds a negative or non-finite value")
    if f1 < f[0] * (1 - 1e-9) or f2 > f[-1] * (1 + 1e-9) or f2 <= f1:
        raise MeasureError(f"noise: band {f1} ... {f2} Hz not inside the sweep")
    grid = np.linspace(f1, f2, 2001)
    p = np.interp(grid, f, d * d)
    return math.sqrt(float(np.sum((p[1:] + p[:-1]) * np.diff(grid)) / 2.0))


def logic_word(levels, vdd):
    """Integer from logic levels given MSB first; each must lie within 10% of a rail."""
    if len(levels) == 0:
        raise MeasureError("logic_word: no levels")
    word = 0
    for v in levels:
        if not math.isfinite(v):
            raise MeasureError("logic_word: a level is not a number")
        if v <= 0.1 * vdd:
            bit = 0
        elif v >= 0.9 * vdd:
            bit = 1
        else:
            raise MeasureError(f"logic_word: level {v:.3f} V is neither 0 nor 1 at vdd {vdd} V")
        word = 2 * word + bit
    return word


def mean_over(t, v, t0, t1):
    """Time average of v over [t0, t1] (trapezoids on the simulator's own steps)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t1 <= t0 or t0 < t[0] or t1 > t[-1]:
        raise MeasureError("mean_over: window outside the data")
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    vg = np.interp(grid, t, v)
    return float(np.sum((vg[1:] + vg[:-1]) * np.diff(grid)) / 2.0 / (t1 - t0))


def worst(values, sense):
    """The worst of several figures: the least for sense 'min', the largest for 'max'."""
    vals = list(values)
    if not vals:
        raise MeasureError("worst: no values")
    if sense == "min":
        return min(vals)
    if sense == "max":
        return max(vals)
    raise MeasureError(f"worst: unknown sense {sense!r}")


def settle_time(t, v, tol):
    """Last time at which v differs from its final value by more than tol (0 if never).

    A node still outside the band in the last tenth of the record has not settled: that
    raises MeasureError, since its final value is not known."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("settle_time: time and value vectors differ or are empty")
    out = np.nonzero(np.abs(v - v[-1]) > tol)[0]
    if out.size == 0:
        return 0.0
    k = out[-1]
    if t[k + 1] > t[0] + 0.9 * (t[-1] - t[0]):
        raise MeasureError("settle_time: still moving in the last tenth of the run")
    return float(t[k + 1])


def read_raw_last(path):
    """Last point of every voltage vector in an ngspice ASCII raw file: {node: volts}.

    Branch currents and the scale are left out. A missing file, a header without variables or
    values, or a point with the wrong number of values raises MeasureError.
    """
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    try:
        nvar = int(next(ln.split(":", 1)[1] for ln in lines if ln.startswith("No. Variables:")))
        ivar = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError) as exc:
        raise MeasureError(f"{path}: not an ASCII raw file") from exc
    names, kinds = [], []
    for ln in lines[ivar + 1:ivar + 1 + nvar]:
        parts = ln.split()
        if len(parts) < 3:
            raise MeasureError(f"{path}: garbled variable line {ln!r}")
        names.append(parts[1])
        kinds.append(parts[2])
    values = []
    for ln in lines[ival + 1:]:
        parts = ln.split()
        if not parts:
            continue
        values.append(parts[-1])
    if len(values) < nvar or len(values) % nvar:
        raise MeasureError(f"{path}: {len(values)} values for {nvar} variables")
    try:
        last = [float(v) for v in values[-nvar:]]
    except ValueError as exc:
        raise MeasureError(f"{path}: a value is not a number") from exc
    out = {}
    for name, kind, val in zip(names, kinds, last):
        if kind == "voltage":
            node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
            out[node] = val
    if not out:
        raise MeasureError(f"{path}: no voltage vectors")
    return out


def phase_zero(freq, re, im, near):
    """Frequency nearest to `near` where the phase of the phasor re + j im crosses zero.

    Only crossings with re > 0 count (a crossing through 180 deg is not a centre); the phase is
    interpolated linearly between the two sweep points around the crossing.
    """
    f = np.asarray(freq, dtype=float)
    x = np.asarray(re, dtype=float)
    y = np.asarray(im, dtype=float)
    if not (f.shape == x.shape == y.shape) or f.size < 2:
        raise MeasureError("phase_zero: frequency and phasor vectors differ or are too short")
    if not np.all(np.diff(f) > 0) or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("phase_zero: frequency not increasing, or a non-finite phasor")
    ph = np.arctan2(y, x)
    found = []
    for i in range(f.size - 1):
        if x[i] > 0 and x[i + 1] > 0 and ph[i] * ph[i + 1] <= 0 and ph[i] != ph[i + 1]:
            found.append(f[i] + (f[i + 1] - f[i]) * ph[i] / (ph[i] - ph[i + 1]))
    if not found:
        raise MeasureError("phase_zero: the phase does not cross zero inside the sweep")
    return min(found, key=lambda fz: abs(fz - near))


def autocovariance(freq, density, taus):
    """Autocovariance R(tau) = integral of S(f) cos(2 pi f tau) df of a one-sided noise density
    (V/sqrt(Hz)) given on an increasing frequency grid, at each lag of taus (s).

    The power S = density^2 is taken piecewise linear between the points and each piece is
    integrated exactly, so a coarse grid under a fast-turning cosine stays right. R(0) is the
    variance over the sweep.
    """
    f, d = _sweep("autocovariance", freq, density, 2, positive=False)
    p = d * d
    f0, f1 = f[:-1], f[1:]
    slope = (p[1:] - p[:-1]) / (f1 - f0)
    out = []
    for tau in np.atleast_1d(np.asarray(taus, dtype=float)):
        w = 2.0 * math.pi * tau
        if w == 0.0:
            out.append(float(np.sum((p[1:] + p[:-1]) * (f1 - f0)) / 2.0))
            continue
        # integral of (p0 + s (f - f0)) cos(w f) over [f0, f1], by parts
        val = (p[1:] * np.sin(w * f1) - p[:-1] * np.sin(w * f0)) / w \
            + slope * (np.cos(w * f1) - np.cos(w * f0)) / (w * w)
        out.append(float(np.sum(val)))
    return np.array(out)


def gauss_samples(cov, trials, seed):
    """trials rows of a zero-mean Gaussian vector with covariance cov (fixed seed)."""
    c = np.asarray(cov, dtype=float)
    if c.ndim != 2 or c.shape[0] != c.shape[1] or not np.all(np.isfinite(c)):
        raise MeasureError("gauss_samples: covariance is not a finite square matrix")
    jitter = 1e-12 * float(np.max(np.diag(c)))
    try:
        chol = np.linalg.cholesky(c + jitter * np.eye(c.shape[0]))
    except np.linalg.LinAlgError as exc:
        raise MeasureError("gauss_samples: covariance is not positive definite") from exc
    z = np.random.default_rng(seed).standard_normal((c.shape[0], trials))
    return (chol @ z).T


def majority_error(noise, signal, n_vote):
    """Fraction of trials whose majority vote is wrong, as the trim controller decides.

    Each row of noise is one decision's samples; each sample reads 'keep' (A1 below zero) when
    signal + noise < 0, and the decision keeps when more than n_vote // 2 of the last n_vote
    samples read keep (a tie drops the bit, as rtl/ctrl.sv does). The right answer is keep for
    signal < 0 and drop for signal > 0; signal = 0 has no right answer.
    """
    n = np.asarray(noise, dtype=float)
    if n.ndim != 2 or n.shape[1] < n_vote or n_vote < 1:
        raise MeasureError("majority_error: noise must be trials x samples, at least n_vote")
    if not math.isfinite(signal) or signal == 0.0:
        raise MeasureError("majority_error: the signal must be finite and non-zero")
    keep_votes = np.sum(signal + n[:, -n_vote:] < 0.0, axis=1)
    keep = keep_votes > n_vote // 2
    return float(np.mean(keep != (signal < 0.0)))


def two_edge_vote(sig_rise, sig_fall, noise_rise, noise_fall, offset=0.0):
    """Decisions of the two-edge frequency vote: True where the trial bit is kept.

    Each row of noise_rise and noise_fall is one decision's readings at the clk rising and
    falling edges (n of each, the same n). A rising-edge reading is sig_rise + noise + offset
    and says 'lags' below zero; a falling-edge reading is sig_fall + noise + offset and says
    'lags' above zero. offset is a static offset added to every reading (comparator residual,
    held auto-zero sample, A1's DC level). The bit is kept when more than n of the 2 n readings
    say 'lags'; a tie drops it. sig_rise and sig_fall are A1's sampled signal at the two edges,
    each a number or one per row (with a 50 % clk, sig_fall = -sig_rise).
    """
    nr = np.asarray(noise_rise, dtype=float)
    nf = np.asarray(noise_fall, dtype=float)
    if nr.ndim != 2 or nr.shape != nf.shape or nr.shape[1] < 1:
        raise MeasureError("two_edge_vote: the two edges' noise must be trials x readings, alike")
    if not (np.all(np.isfinite(nr)) and np.all(np.isfinite(nf))):
        raise MeasureError("two_edge_vote: a reading's noise is not a number")
    if not math.isfinite(offset):
        raise MeasureError("two_edge_vote: the offset is not a number")
    trials = nr.shape[0]
    sr = np.asarray(sig_rise, dtype=float)
    sf = np.asarray(sig_fall, dtype=float)
    for s in (sr, sf):
        if s.ndim > 1 or (s.ndim == 1 and s.size != trials) or not np.all(np.isfinite(s)):
            raise MeasureError("two_edge_vote: a signal must be a finite number or one per trial")
    sr = sr.reshape(-1, 1) if sr.ndim == 1 else sr
    sf = sf.reshape(-1, 1) if sf.ndim == 1 else sf
    lags = np.sum(sr + nr + offset < 0.0, axis=1) + np.sum(sf + nf + offset > 0.0, axis=1)
    return lags > nr.shape[1]


def two_edge_error(noise_rise, noise_fall, signal, n_vote, offset=0.0):
    """Fraction of trials whose two-edge vote (two_edge_vote, 50 % clk) is wrong.

    signal is A1's sampled signal at the rising edge (at the falling edge it is -signal); the
    vote takes the last n_vote readings of each edge. The right answer is keep for signal < 0
    (A1 lags the tone) and drop for signal > 0; signal = 0 has no right answer.
    """
    nr = np.asarray(noise_rise, dtype=float)
    nf = np.asarray(noise_fall, dtype=float)
    if nr.ndim != 2 or nr.shape != nf.shape or n_vote < 1 or nr.shape[1] < n_vote:
        raise MeasureError("two_edge_error: noise must be trials x readings, at least n_vote, "
                           "alike at both edges")
    if not math.isfinite(signal) or signal == 0.0:
        raise MeasureError("two_edge_error: the signal must be finite and non-zero")
    keep = two_edge_vote(signal, -signal, nr[:, -n_vote:], nf[:, -n_vote:], offset)
    return float(np.mean(keep != (signal < 0.0)))


def _phase_sweep(freq, re, im, what):
    """Checked sweep of a phasor: (f, unwrapped phase in degrees)."""
    f = np.asarray(freq, dtype=float)
    x = np.asarray(re, dtype=float)
    y = np.asarray(im, dtype=float)
    if not (f.shape == x.shape == y.shape) or f.size < 2:
        raise MeasureError(f"{what}: frequency and phasor vectors differ or are too short")
    if not np.all(np.diff(f) > 0) or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError(f"{what}: frequency not increasing, or a non-finite phasor")
    if np.any(np.hypot(x, y) == 0):
        raise MeasureError(f"{what}: a zero phasor has no phase")
    return f, np.degrees(np.unwrap(np.arctan2(y, x)))


def phase_at(freq, re, im, at):
    """Phase (deg, in (-180, 180]) of the phasor re + j im at frequency `at`, interpolated
    linearly in frequency on the unwrapped phase; `at` must lie inside the sweep."""
    f, ph = _phase_sweep(freq, re, im, "phase_at")
    if at < f[0] or at > f[-1]:
        raise MeasureError(f"phase_at: {at} Hz lies outside the sweep {f[0]} ... {f[-1]} Hz")
    p = float(np.interp(at, f, ph))
    return p - 360.0 * math.ceil((p - 180.0) / 360.0)


def phase_slope(freq, re, im, f_lo, f_hi):
    """Phase slope of a resonator's node against the tone, in degrees per percent of detuning.

    Detuning is the resonator's centre above the tone, in percent; raising the tone from f_lo to
    f_hi detunes by -100 (f_hi - f_lo) / sqrt(f_lo f_hi). The slope is the phase change over that
    detuning: positive for a parallel resonator, whose node leads below its centre (16.2 deg per
    percent at Q = 14.14). Both frequencies must lie inside the sweep, f_lo below f_hi.
    """
    f, ph = _phase_sweep(freq, re, im, "phase_slope")
    if not (f[0] <= f_lo < f_hi <= f[-1]):
        raise MeasureError(f"phase_slope: {f_lo} ... {f_hi} Hz not an interval inside the sweep")
    dph = float(np.interp(f_lo, f, ph) - np.interp(f_hi, f, ph))
    return dph / (100.0 * (f_hi - f_lo) / math.sqrt(f_lo * f_hi))


def count_crossings(t, v, level):
    """Number of times v(t) crosses level, either way (a sample on the level is no crossing
    by itself: only a change of side counts)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("count_crossings: time and value vectors differ or are too short")
    if not np.all(np.isfinite(v)) or not math.isfinite(level):
        raise MeasureError("count_crossings: a value or the level is not a number")
    side = np.sign(v - level)
    side = side[side != 0]
    return int(np.count_nonzero(side[1:] != side[:-1]))
