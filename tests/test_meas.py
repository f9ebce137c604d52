"""Short tests of the bench measurements: known answers, both orders, bad input."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from cantrim_meas import (MeasureError, bandpass, db, integrated_noise, logic_word,  # noqa: E402
                          mean_over, phasor, read_wrdata, worst)

CASES = Path(__file__).resolve().parent / "cases"


def bp2(f, f0, bw, gain):
    """Second-order bandpass |H| with peak gain, centre f0 and -3 dB bandwidth bw."""
    q = f0 / bw
    x = f / f0 - f0 / f
    return gain / np.sqrt(1.0 + (q * x) ** 2)


# ---- phasor

def test_phasor_amplitude_and_phase():
    t = np.sort(np.random.default_rng(1).uniform(0, 10e-6, 20000))
    v = 3e-3 * np.cos(2 * math.pi * 2e6 * t + 0.7) + 0.5
    p = phasor(t, v, 2e6, 2e-6, 9e-6)
    assert abs(p) == pytest.approx(3e-3, rel=2e-3)
    assert np.angle(p) == pytest.approx(0.7, abs=2e-3)


def test_phasor_sign_of_lag():
    t = np.linspace(0, 10e-6, 20001)
    lead = phasor(t, np.sin(2 * math.pi * 2e6 * t + 0.3), 2e6, 0, 10e-6)
    lag = phasor(t, np.sin(2 * math.pi * 2e6 * t - 0.3), 2e6, 0, 10e-6)
    assert np.angle(lead) - np.angle(lag) == pytest.approx(0.6, abs=1e-3)


def test_phasor_rejects_bad_window():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        phasor(t, np.sin(t), 2e6, 0.5e-6, 0.7e-6)
    with pytest.raises(MeasureError):
        phasor(t, np.sin(t), 2e6, 0, 2e-6)
    with pytest.raises(MeasureError):
        phasor(t[::-1], np.sin(t), 2e6, 0, 1e-6)


# ---- bandpass

def test_bandpass_known_answer():
    f = np.linspace(1.0e6, 3.2e6, 2201)
    r = bandpass(f, bp2(f, 2.0e6, 200e3, 1.0))
    assert r["f0_hz"] == pytest.approx(2.0e6, rel=1e-4)
    assert r["bw_hz"] == pytest.approx(200e3, rel=2e-3)
    assert r["gain_db"] == pytest.approx(0.0, abs=0.01)
    # second order: attenuation at 1.2 MHz is 10 log10(1 + (Q x)^2)
    x = 1.2 / 2.0 - 2.0 / 1.2
    assert r["att_db"][0] == pytest.approx(10 * math.log10(1 + (10 * x) ** 2), abs=0.02)
    assert r["att_db"][1] > r["att_db"][0] - 5


def test_bandpass_catches_factor_two_and_gain():
    f = np.linspace(1.0e6, 3.2e6, 2201)
    r = bandpass(f, bp2(f, 2.2e6, 400e3, 2.0))
    assert r["f0_hz"] == pytest.approx(2.2e6, rel=1e-4)
    assert r["bw_hz"] == pytest.approx(400e3, rel=2e-3)
    assert r["gain_db"] == pytest.approx(6.02, abs=0.02)


def test_bandpass_rejects_unfinished_response():
    f = np.linspace(1.0e6, 3.2e6, 2201)
    with pytest.raises(MeasureError):
        bandpass(f, bp2(f, 3.3e6, 200e3, 1.0))      # peak at the sweep's end
    with pytest.raises(MeasureError):
        bandpass(f, bp2(f, 2.0e6, 5e6, 1.0))        # never 3 dB down inside the sweep
    with pytest.raises(MeasureError):
        bandpass(f, -bp2(f, 2.0e6, 200e3, 1.0))     # garbled magnitude


# ---- noise

def test_noise_white_known_answer():
    f = np.linspace(1.8e6, 2.2e6, 101)
    d = np.full_like(f, 1e-6)                        # 1 uV/sqrt(Hz)
    assert integrated_noise(f, d, 1.9e6, 2.1e6) == pytest.approx(1e-6 * math.sqrt(200e3), rel=1e-6)


def test_noise_band_outside_sweep_fails():
    f = np.linspace(1.9e6, 2.1e6, 11)
    with pytest.raises(MeasureError):
        integrated_noise(f, np.ones_like(f), 1.8e6, 2.1e6)
    with pytest.raises(MeasureError):
        integrated_noise(f, -np.ones_like(f), 1.9e6, 2.1e6)


# ---- codes, averages, worst

def test_logic_word_msb_first():
    assert logic_word([1.2, 0.0, 0.0, 0.0, 0.0, 1.19], 1.2) == 33
    assert logic_word([0.0, 0.0, 0.0, 0.0, 0.0, 1.2], 1.2) == 1


def test_logic_word_rejects_midrail():
    with pytest.raises(MeasureError):
        logic_word([1.2, 0.6], 1.2)
    with pytest.raises(MeasureError):
        logic_word([], 1.2)


def test_mean_over():
    t = np.linspace(0, 1, 1001)
    assert mean_over(t, 2 * t, 0, 1) == pytest.approx(1.0)
    assert mean_over(t, 2 * t, 0.5, 1) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        mean_over(t, t, 0.5, 2)


def test_worst_both_orders():
    assert worst([3.0, 1.0], "min") == 1.0
    assert worst([1.0, 3.0], "min") == 1.0
    assert worst([3.0, 1.0], "max") == 3.0
    assert worst([1.0, 3.0], "max") == 3.0
    with pytest.raises(MeasureError):
        worst([], "min")


def test_db():
    assert db(10.0) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        db(0.0)


# ---- reading ngspice's wrdata files

def test_read_wrdata_case():
    x, (a, b) = read_wrdata(CASES / "wrdata_two.txt", 2)
    assert list(x) == [0.0, 1e-9, 2e-9]
    assert list(b) == [3.0, 4.0, 5.0]
    assert a[1] == pytest.approx(-0.5)


def test_read_wrdata_garbled_and_missing():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_garbled.txt", 2)
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_two.txt", 3)
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "no_such_file.txt", 1)


def test_settle_time():
    from cantrim_meas import settle_time
    t = np.linspace(0, 100e-6, 1001)
    v = 0.55 * (1 - np.exp(-t / 5e-6))
    ts = settle_time(t, v, 2e-3)
    assert ts == pytest.approx(5e-6 * math.log(0.55 / 2e-3), rel=0.02)
    assert settle_time(t, np.full_like(t, 0.3), 1e-3) == 0.0
    with pytest.raises(MeasureError):
        settle_time(t, t, 1e-7)            # still moving at the end


def test_read_raw_last():
    from cantrim_meas import read_raw_last
    v = read_raw_last(CASES / "raw_ascii.txt")
    assert v == {"vcm": 0.551, "xdut.a1p": 0.592}
    with pytest.raises(MeasureError):
        read_raw_last(CASES / "wrdata_two.txt")       # not a raw file
    with pytest.raises(MeasureError):
        read_raw_last(CASES / "raw_short.txt")        # a value missing
