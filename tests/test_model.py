"""Short tests of the model bench's measurements: known answers, both orders, bad input."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from cantrim_meas import MeasureError  # noqa: E402
from model_bench import ac_values, bits, model_deck  # noqa: E402
from model_meas import (admittance, f0_error_pct, im3_dbc, pair_fit, pole_tau,  # noqa: E402
                        power_law, print_values, wire_loads)

CASES = Path(__file__).resolve().parent / "cases"


# ---- pair_fit: Gm and Vl of a tanh pair

def test_pair_fit_tanh_known_answer():
    v = np.arange(-0.2, 0.2001, 0.002)
    i = 17e-6 * 0.070 * np.tanh(v / 0.070) + 3e-9      # an output offset does not matter
    gm, vl = pair_fit(v, i)
    assert gm == pytest.approx(17e-6, rel=2e-3)
    assert vl == pytest.approx(0.070, rel=1e-2)


def test_pair_fit_sign_and_scale():
    v = np.arange(-0.2, 0.2001, 0.002)
    gm, vl = pair_fit(v, -2 * 17e-6 * 0.035 * np.tanh(v / 0.035))
    assert gm == pytest.approx(-34e-6, rel=2e-3)          # an inverting cell keeps its sign
    assert vl == pytest.approx(0.035, rel=2e-2)            # half the Vl is not taken for the same


def test_pair_fit_no_compression_fails():
    v = np.arange(-0.2, 0.2001, 0.002)
    with pytest.raises(MeasureError):
        pair_fit(v, 17e-6 * v + 1e-3 * v ** 3)               # expanding, not limiting
    with pytest.raises(MeasureError):
        pair_fit(v[:3], v[:3])                               # too short
    with pytest.raises(MeasureError):
        pair_fit(v[v > 0], np.tanh(v[v > 0]))                # does not cross zero
    bad = np.tanh(v)
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        pair_fit(v, bad)


# ---- power_law: Gm against the tail current

def test_power_law_known_answer():
    i = np.array([1.9e-6, 2.2e-6, 2.5e-6, 2.8e-6, 3.0e-6])
    gm = 17e-6 * (i / 2.4e-6) ** 0.95
    gm0, i0, ex, resid = power_law(i, gm)
    assert ex == pytest.approx(0.95, abs=1e-9)
    assert gm0 * (2.4e-6 / i0) ** ex == pytest.approx(17e-6, rel=1e-9)
    assert resid < 1e-9


def test_power_law_order_does_not_matter():
    i = np.array([0.01e-6, 0.1e-6, 0.4e-6])
    gm = 8e-6 * i / 1e-6
    a = power_law(i, gm)
    b = power_law(i[::-1], gm[::-1])
    assert a[2] == pytest.approx(1.0) and b[2] == pytest.approx(1.0)
    assert a[0] * (1e-7 / a[1]) == pytest.approx(b[0] * (1e-7 / b[1]))


def test_power_law_bad_input():
    with pytest.raises(MeasureError):
        power_law([1e-6, 2e-6], [1e-5, 2e-5])                # two points
    with pytest.raises(MeasureError):
        power_law([1e-6, 2e-6, 3e-6], [1e-5, -2e-5, 3e-5])   # a negative Gm
    with pytest.raises(MeasureError):
        power_law([1e-6, 1e-6, 1e-6], [1e-5, 1e-5, 1e-5])    # no range of currents


# ---- admittance and pole

def test_admittance_known_answer():
    f = 2e6
    g, c = admittance(complex(1.2e-6, 2 * math.pi * f * 1.35e-12), f)
    assert g == pytest.approx(1.2e-6)
    assert c == pytest.approx(1.35e-12)
    with pytest.raises(MeasureError):
        admittance(complex(float("nan"), 0.0), f)
    with pytest.raises(MeasureError):
        admittance(1.0, 0.0)


def test_pole_tau_known_answer_and_sign():
    f, tau = 2e6, 1.0 / (2 * math.pi * 150e6)
    y = 17e-6 / (1 + 1j * 2 * math.pi * f * tau)
    assert pole_tau(y, f) == pytest.approx(tau, rel=1e-9)
    with pytest.raises(MeasureError):
        pole_tau(y.conjugate(), f)                           # a lead is no pole
    with pytest.raises(MeasureError):
        pole_tau(-y, f)                                      # an inverted cell is a sign error


# ---- wire loads read from a netlist

def test_wire_loads_from_case():
    text = (CASES / "model_wires.spice").read_text()
    w = wire_loads(text, ["a1p", "a1n", "b1p", "b1n"])
    assert w["a1p"] == pytest.approx(9e-15)                  # two capacitors on a1p add
    assert w["a1n"] == pytest.approx(3e-15)                  # a comment after the value
    assert w["b1p"] == pytest.approx(2e-15)                  # p suffix; node to node is no wire load
    assert w["b1n"] == 0.0


def test_wire_loads_garbled_value():
    with pytest.raises(MeasureError):
        wire_loads("Cw_a1p a1p vss 5fF\n", ["a1p"])


# ---- the model's agreement and IM3

def test_f0_error_absolute_both_signs():
    assert f0_error_pct(2.04e6, 2.0e6) == pytest.approx(2.0)
    assert f0_error_pct(1.96e6, 2.0e6) == pytest.approx(2.0)     # a low model is not a pass by sign
    assert f0_error_pct(2.0e6, 2.04e6) == pytest.approx(100 * (1 - 2.0 / 2.04))
    with pytest.raises(MeasureError):
        f0_error_pct(float("nan"), 2.0e6)
    with pytest.raises(MeasureError):
        f0_error_pct(2.0e6, 0.0)


def two_tone(a1, a2, p_lo, p_hi, t):
    w = 2 * math.pi
    return (a1 * np.cos(w * 1.95e6 * t) + a2 * np.cos(w * 2.05e6 * t + 0.4)
            + p_lo * np.cos(w * 1.85e6 * t + 1.0) + p_hi * np.cos(w * 2.15e6 * t - 0.3))


def test_im3_known_answer():
    t = np.linspace(0, 70e-6, 70001)
    v = two_tone(5e-3, 5e-3, 5e-5, 5e-5, t)
    assert im3_dbc(t, v, 1.95e6, 2.05e6, 30e-6, 70e-6) == pytest.approx(-40.0, abs=0.05)


def test_im3_worst_in_both_orders():
    t = np.linspace(0, 70e-6, 70001)
    # the larger product against the smaller tone, whichever side each lies on
    v1 = two_tone(5e-3, 2.5e-3, 5e-5, 1e-5, t)
    v2 = two_tone(2.5e-3, 5e-3, 1e-5, 5e-5, t)
    want = 20 * math.log10(5e-5 / 2.5e-3)
    assert im3_dbc(t, v1, 1.95e6, 2.05e6, 30e-6, 70e-6) == pytest.approx(want, abs=0.05)
    assert im3_dbc(t, v2, 1.95e6, 2.05e6, 30e-6, 70e-6) == pytest.approx(want, abs=0.05)


def test_im3_bad_input():
    t = np.linspace(0, 70e-6, 70001)
    with pytest.raises(MeasureError):
        im3_dbc(t, two_tone(5e-3, 0.0, 5e-5, 5e-5, t), 1.95e6, 2.05e6, 30e-6, 70e-6)  # a tone missing
    with pytest.raises(MeasureError):
        im3_dbc(t, two_tone(5e-3, 5e-3, 0, 0, t), 1.95e6, 2.05e6, 30e-6, 70e-6)    # no product at all
    with pytest.raises(MeasureError):
        im3_dbc(t, two_tone(5e-3, 5e-3, 1e-5, 1e-5, t), 1.95e6, 2.05e6, 30e-6, 90e-6)  # past the data
    with pytest.raises(MeasureError):
        im3_dbc(t, t, 2.05e6, 1.95e6, 30e-6, 70e-6)                                   # tones swapped


# ---- ngspice logs

def test_print_values_from_case():
    d = print_values((CASES / "model_dac_log.txt").read_text(), ["ig1", "iq1", "vcmv"])
    assert d["ig1"] == pytest.approx(2.483123e-06)
    assert d["vcmv"] == pytest.approx(0.5563267)
    with pytest.raises(MeasureError):
        print_values((CASES / "model_dac_log.txt").read_text(), ["ig1", "ig9"])


def test_ac_values_from_case():
    y = ac_values((CASES / "model_ac_log.txt").read_text())
    assert y["y21g"].real == pytest.approx(1.775718e-05)
    assert y["y21g"].imag == pytest.approx(-1.93873e-07)     # a lagging cell: imaginary part below 0
    assert y["ya"].imag / (2 * math.pi * 2e6) == pytest.approx(1.3275e-12, rel=1e-3)


def test_ac_values_garbled_fails():
    with pytest.raises(MeasureError):
        ac_values((CASES / "model_ac_log_garbled.txt").read_text())


# ---- the deck's codes

def test_bits_msb_first():
    assert bits(32) == [1, 0, 0, 0, 0, 0]
    assert bits(1) == [0, 0, 0, 0, 0, 1]
    assert bits(63) == [1] * 6


def test_model_deck_two_tones_differential():
    deck = model_deck("x.osdi", {"vcm": 0.55}, "t", 1, 0, 2, 0, 1.0, "tran 1n 1u",
                      tones=[(1.95e6, 5e-3), (2.05e6, 5e-3)])
    assert "Vtp0 tp0 tp1 dc 0 sin(0 0.0025 1950000)" in deck
    assert "Vtn1 tn1 tn2 dc 0 sin(0 -0.0025 2050000)" in deck   # 5 mV peak differential each
    assert "fcode=1 fh=0 qcode=2 iso=0 gin=1" in deck
