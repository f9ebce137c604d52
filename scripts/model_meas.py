"""Measurements of the model bench: transconductor fits, node capacitances, the model's
agreement with the transistors, two-tone IM3. Each function raises MeasureError on input that it
cannot read or that cannot give the figure.
"""

import math
import re

import numpy as np

from cantrim_meas import MeasureError, phasor


def pair_fit(vd, idiff, vmax=0.04):
    """Gm and Vl of a transconductor from its DC transfer: differential output current idiff
    (A) against differential input vd (V), swept through zero.

    Fits idiff = a0 + a1 v + a2 v^2 + a3 v^3 + a5 v^5 + a7 v^7 over |v| <= vmax. Gm = a1; Vl is the
    voltage of a tanh with the same cubic term (Gm Vl tanh(v / Vl) = Gm v - Gm v^3 / (3 Vl^2)
    + ...): Vl = sqrt(-a1 / (3 a3)), the figure that sets the third-order products of small
    tones. A transfer without compression (a3 of the sign of a1 or zero) raises MeasureError."""
    v = np.asarray(vd, dtype=float)
    i = np.asarray(idiff, dtype=float)
    if v.shape != i.shape or v.size < 9:
        raise MeasureError("pair_fit: voltage and current vectors differ or are too short")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise MeasureError("pair_fit: a non-finite value")
    sel = np.abs(v) <= vmax * (1 + 1e-9)
    if np.count_nonzero(sel) < 9 or v[sel].min() > -0.5 * vmax or v[sel].max() < 0.5 * vmax:
        raise MeasureError("pair_fit: the sweep does not cover -vmax ... vmax")
    x = v[sel] / vmax
    basis = np.vstack([np.ones_like(x), x, x ** 2, x ** 3, x ** 5, x ** 7]).T
    coef, *_ = np.linalg.lstsq(basis, i[sel], rcond=None)
    a1 = coef[1] / vmax
    a3 = coef[3] / vmax ** 3
    if a1 == 0.0 or a3 * a1 >= 0.0:
        raise MeasureError("pair_fit: no compression in the transfer (cubic term not opposing Gm)")
    return float(a1), float(math.sqrt(-a1 / (3.0 * a3)))


def power_law(current, gm):
    """Fit gm = gm0 (current / i0)^ex by least squares in log-log; i0 is the geometric mean of
    the currents. Returns (gm0, i0, ex, worst relative residual). Needs three or more positive
    points at two or more currents."""
    i = np.asarray(current, dtype=float)
    g = np.asarray(gm, dtype=float)
    if i.shape != g.shape or i.size < 3:
        raise MeasureError("power_law: current and gm vectors differ or hold fewer than 3 points")
    if not (np.all(np.isfinite(i)) and np.all(np.isfinite(g))) or np.any(i <= 0) or np.any(g <= 0):
        raise MeasureError("power_law: a current or gm is not positive and finite")
    if np.ptp(np.log(i)) < 1e-6:
        raise MeasureError("power_law: the currents do not span a range")
    li = np.log(i)
    i0 = float(np.exp(np.mean(li)))
    ex, lg0 = np.polyfit(li - math.log(i0), np.log(g), 1)
    gm0 = float(math.exp(lg0))
    resid = float(np.max(np.abs(gm0 * (i / i0) ** ex / g - 1.0)))
    return gm0, i0, float(ex), resid


def admittance(y, freq):
    """Conductance (S) and capacitance (F) of a complex admittance y at freq (Hz): Re y, Im y / w."""
    y = complex(y)
    if not (math.isfinite(y.real) and math.isfinite(y.imag)) or not freq > 0:
        raise MeasureError("admittance: a non-finite admittance or a frequency not above zero")
    return y.real, y.imag / (2.0 * math.pi * freq)


def pole_tau(y21, freq):
    """Time constant (s) of the one pole that gives a transconductance y21 its phase at freq:
    y21 = Gm / (1 + j w tau), so tau = tan(-phase) / w. A phase lead (y21 in the right half plane,
    positive imaginary part) gives no pole and raises MeasureError, as does a phase beyond 90 deg
    (a sign error, not an excess phase)."""
    y = complex(y21)
    if not (math.isfinite(y.real) and math.isfinite(y.imag)) or not freq > 0:
        raise MeasureError("pole_tau: a non-finite transconductance or frequency")
    if y.real <= 0.0:
        raise MeasureError(f"pole_tau: phase {math.degrees(math.atan2(y.imag, y.real)):.1f} deg "
                           "is beyond 90 deg: inverted or no transconductance")
    phase = math.atan2(y.imag, y.real)
    if phase > 0.0:
        raise MeasureError(f"pole_tau: phase lead {math.degrees(phase):.3f} deg, not a pole")
    return math.tan(-phase) / (2.0 * math.pi * freq)


def wire_loads(text, nodes):
    """Sum of the capacitors 'C<name> node vss value' in a netlist text that hang each named
    node on vss, in F: {node: F}. Values take SPICE's suffixes (f, p, n, u, m). A node with no
    such capacitor gets 0; a value that cannot be read raises MeasureError."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    out = {n: 0.0 for n in nodes}
    for line in text.splitlines():
        parts = line.split(";")[0].split()
        if len(parts) < 4 or not parts[0].lower().startswith("c"):
            continue
        a, b, val = parts[1], parts[2], parts[3]
        if b != "vss" or a not in out:
            continue
        m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", val)
        if not m:
            raise MeasureError(f"wire_loads: cannot read the value of {line.strip()!r}")
        try:
            out[a] += float(m.group(1)) * scale[m.group(2)]
        except ValueError as exc:
            raise MeasureError(f"wire_loads: cannot read the value of {line.strip()!r}") from exc
    return out


def f0_error_pct(f0_model, f0_transistors):
    """Absolute error of the model's centre against the transistors', in percent of the latter
    (the absolute value, so that an error of either sign is held to the same limit)."""
    for v in (f0_model, f0_transistors):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise MeasureError(f"f0_error_pct: centre {v!r} is not a positive number")
    return abs(f0_model / f0_transistors - 1.0) * 100.0


def im3_dbc(t, v, f1, f2, t0, t1):
    """Two-tone IM3 of v(t) over [t0, t1]: the larger of the products at 2 f1 - f2 and 2 f2 - f1
    against the smaller of the two tones, in dBc (the worst of each pair). The window should hold
    a whole number of periods of f2 - f1, so that every component is on its own bin. A tone 60 dB
    below the other, or no product above -140 dBc (a linear or an absent circuit), raises."""
    if not (0 < f1 < f2):
        raise MeasureError("im3_dbc: tones must satisfy 0 < f1 < f2")
    tones = [abs(phasor(t, v, f, t0, t1)) for f in (f1, f2)]
    prods = [abs(phasor(t, v, f, t0, t1)) for f in (2 * f1 - f2, 2 * f2 - f1)]
    if not min(tones) > 1e-3 * max(tones):
        raise MeasureError("im3_dbc: a tone is absent at the output (60 dB below the other)")
    worst_prod = max(prods)
    if not worst_prod > 1e-7 * min(tones):
        raise MeasureError("im3_dbc: no IM3 product above -140 dBc: not a limiting circuit's output")
    return 20.0 * math.log10(worst_prod / min(tones))


def print_values(log, names):
    """Values of ngspice `print` lines 'name = value' in a log, for each of names: {name: float}.
    A name that is missing or not a number raises MeasureError."""
    found = {}
    for line in log.splitlines():
        m = re.match(r"\s*([A-Za-z_][\w]*)\s*=\s*(\S+)", line)
        if m and m.group(1).lower() in names:
            try:
                found[m.group(1).lower()] = float(m.group(2).rstrip(","))
            except ValueError as exc:
                raise MeasureError(f"print_values: {m.group(1)} is not a number: {m.group(2)!r}") from exc
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"print_values: no value for {', '.join(missing)}")
    return found
