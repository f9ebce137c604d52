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


# ---- the frequency search's noise (scripts/noise_fsearch.py)

def test_phase_zero_of_a_resonator():
    from cantrim_meas import phase_zero
    f = np.linspace(1.0e6, 3.2e6, 4401)
    h = 1.0 / (1.0 + 1j * 14.0 * (f / 2.013e6 - 2.013e6 / f))
    assert phase_zero(f, h.real, h.imag, 2.0e6) == pytest.approx(2.013e6, rel=2e-5)
    # the inverted node crosses through 180 deg only: no centre
    with pytest.raises(MeasureError):
        phase_zero(f, -h.real, -h.imag, 2.0e6)


def test_phase_zero_rejects_bad_input():
    from cantrim_meas import phase_zero
    f = np.linspace(1.0e6, 3.0e6, 11)
    with pytest.raises(MeasureError):
        phase_zero(f, np.ones(10), np.ones(11), 2e6)           # lengths differ
    with pytest.raises(MeasureError):
        phase_zero(f[::-1], np.ones(11), np.linspace(-1, 1, 11), 2e6)
    with pytest.raises(MeasureError):
        phase_zero(f, np.ones(11), np.ones(11), 2e6)           # never crosses


def test_autocovariance_white_band():
    from cantrim_meas import autocovariance
    b = 1.0e6
    f = np.linspace(0.0, b, 3)                                 # coarse grid: exact for flat power
    d = np.full_like(f, 2e-8)                                  # 20 nV/sqrt(Hz)
    tau = np.array([0.0, 0.1e-6, 0.37e-6, 5e-6])
    want = (2e-8) ** 2 * np.where(tau == 0, b, np.sin(2 * math.pi * b * tau) / (2 * math.pi * np.maximum(tau, 1e-30)))
    assert autocovariance(f, d, tau) == pytest.approx(want, rel=1e-9, abs=1e-24)


def test_autocovariance_narrowband_lorentzian():
    from cantrim_meas import autocovariance
    f0, gam, var = 2.0e6, 7.0e4, (400e-6) ** 2                # 140 kHz wide, 400 uV rms
    f = np.linspace(f0 - 300 * gam, f0 + 300 * gam, 60001)
    f = f[f > 0]
    s = var / math.pi * gam / ((f - f0) ** 2 + gam ** 2)
    tau = np.array([0.0, 0.5e-6, 1.0e-6, 3.0e-6])
    r = autocovariance(f, np.sqrt(s), tau)
    # the variance of the band swept (its lower tail is cut at 0 Hz), exactly
    inband = var / math.pi * (math.atan((f[-1] - f0) / gam) - math.atan((f[0] - f0) / gam))
    assert r[0] == pytest.approx(inband, rel=1e-4)
    want = np.exp(-2 * math.pi * gam * tau) * np.cos(2 * math.pi * f0 * tau)
    assert r / r[0] == pytest.approx(want, abs=0.01)


def test_autocovariance_rejects_bad_input():
    from cantrim_meas import autocovariance
    f = np.linspace(1.0, 10.0, 10)
    with pytest.raises(MeasureError):
        autocovariance(f, -np.ones(10), [0.0])
    with pytest.raises(MeasureError):
        autocovariance(f[::-1], np.ones(10), [0.0])
    with pytest.raises(MeasureError):
        autocovariance(f, np.ones(9), [0.0])
    with pytest.raises(MeasureError):
        autocovariance(f, np.full(10, np.nan), [0.0])


def test_gauss_samples_covariance_and_seed():
    from cantrim_meas import gauss_samples
    cov = 4.0 * np.array([[1.0, 0.8], [0.8, 1.0]])
    x = gauss_samples(cov, 200000, 7)
    assert np.cov(x.T) == pytest.approx(cov, rel=0.02)
    assert np.array_equal(x[:5], gauss_samples(cov, 200000, 7)[:5])
    with pytest.raises(MeasureError):
        gauss_samples(np.array([[1.0, 2.0], [2.0, 1.0]]), 10, 1)   # not positive definite
    with pytest.raises(MeasureError):
        gauss_samples(np.ones((2, 3)), 10, 1)


def test_majority_error_known_answers():
    from cantrim_meas import majority_error
    z = np.random.default_rng(3).standard_normal((400000, 4))
    p = 0.5 * math.erfc(0.5 / math.sqrt(2))                    # P(0.5 + n < 0), unit noise
    # odd vote (last 3 of 4): wrong when 2 or 3 read keep, either sign
    want3 = 3 * p * p * (1 - p) + p ** 3
    assert majority_error(z, 0.5, 3) == pytest.approx(want3, abs=0.003)
    assert majority_error(z, -0.5, 3) == pytest.approx(want3, abs=0.003)
    # even vote: a tie drops the bit, so a lagging node (signal < 0) needs both samples
    assert majority_error(z, 0.5, 2) == pytest.approx(p * p, abs=0.003)
    assert majority_error(z, -0.5, 2) == pytest.approx(1 - (1 - p) ** 2, abs=0.003)
    quiet = np.zeros((10, 5))
    assert majority_error(quiet, 1e-6, 5) == 0.0
    assert majority_error(quiet - 1.0, 0.5, 5) == 1.0


def test_majority_error_rejects_bad_input():
    from cantrim_meas import majority_error
    with pytest.raises(MeasureError):
        majority_error(np.zeros((3, 2)), 0.5, 3)               # fewer samples than votes
    with pytest.raises(MeasureError):
        majority_error(np.zeros(5), 0.5, 3)                    # not trials x samples
    with pytest.raises(MeasureError):
        majority_error(np.zeros((3, 5)), 0.0, 3)               # no right answer


def test_two_edge_vote_counts_each_edge_its_own_way():
    from cantrim_meas import two_edge_vote
    # rising reading 0.5 + n says 'lags' below zero, falling -0.5 + n above zero; 2 of each
    rise = np.array([[-1.0, -1.0], [-1.0, -1.0], [-1.0, 0.0], [0.0, 0.0]])
    fall = np.array([[0.0, 0.0], [1.0, 1.0], [1.0, 1.0], [1.0, 1.0]])
    # 2 of 4 (a tie drops), 4 of 4, 3 of 4, 2 of 4
    assert list(two_edge_vote(0.5, -0.5, rise, fall)) == [False, True, True, False]
    # one signal per trial
    assert list(two_edge_vote(np.array([0.5, 0.5, 0.5, -2.0]), np.array([-0.5, -0.5, -0.5, 2.0]),
                              rise, fall)) == [False, True, True, True]
    # the offset adds to both readings: rising -0.2 - 0.5 + 0.5 lags, falling 0.2 + 0.5 lags
    assert list(two_edge_vote(-0.2, 0.2, [[-0.5]], [[0.0]], offset=0.5)) == [True]
    assert list(two_edge_vote(-0.2, 0.2, [[-0.5]], [[0.0]], offset=-0.5)) == [False]
    # without noise an offset larger than the signal splits the edges: a tie, the bit drops
    quiet = np.zeros((1, 3))
    assert list(two_edge_vote(-0.2, 0.2, quiet, quiet, offset=0.5)) == [False]
    assert list(two_edge_vote(-0.2, 0.2, quiet, quiet, offset=0.1)) == [True]


def test_two_edge_error_known_answers():
    from cantrim_meas import two_edge_error
    z = np.random.default_rng(5).standard_normal((400000, 4))
    phi = lambda x: 0.5 * math.erfc(-x / math.sqrt(2))       # noqa: E731, normal CDF

    def want(s, o, n):
        pr, pf = phi(-(s + o)), phi(o - s)                    # P('lags') at each edge, unit noise
        if n == 1:
            keep = pr * pf                                    # both, a tie drops
        else:                                                 # at least 3 of 4
            keep = pr * pr * (1 - (1 - pf) ** 2) + 2 * pr * (1 - pr) * pf * pf
        return keep if s > 0 else 1 - keep

    for s in (0.5, -0.5):
        for o in (0.0, 0.3):
            assert two_edge_error(z[:, :2], z[:, 2:], s, 2, o) == pytest.approx(want(s, o, 2), abs=0.003)
            assert two_edge_error(z[:, 1:2], z[:, 3:], s, 1, o) == pytest.approx(want(s, o, 1), abs=0.003)
    # the offset's sign does not matter (the two edges trade places), the signal's does
    assert two_edge_error(z[:, :2], z[:, 2:], 0.5, 2, 0.3) == pytest.approx(
        two_edge_error(z[:, :2], z[:, 2:], 0.5, 2, -0.3), abs=0.003)


def test_two_edge_rejects_bad_input():
    from cantrim_meas import two_edge_error, two_edge_vote
    z = np.zeros((3, 4))
    with pytest.raises(MeasureError):
        two_edge_vote(0.5, -0.5, z, np.zeros((3, 3)))          # edges with unequal readings
    with pytest.raises(MeasureError):
        two_edge_vote(0.5, -0.5, np.zeros(4), np.zeros(4))      # not trials x readings
    with pytest.raises(MeasureError):
        two_edge_vote(0.5, -0.5, z, np.full((3, 4), np.nan))
    with pytest.raises(MeasureError):
        two_edge_vote(np.ones(2), -np.ones(3), z, z)             # one signal per trial, 3 trials
    with pytest.raises(MeasureError):
        two_edge_vote(0.5, -0.5, z, z, offset=float("nan"))
    with pytest.raises(MeasureError):
        two_edge_error(z, z, 0.0, 2)                             # no right answer
    with pytest.raises(MeasureError):
        two_edge_error(z, z, 0.5, 5)                             # fewer readings than votes


# ---- the centre frequency's budget (scripts/f0_budget.py)

def parallel_resonator(f, f0, q):
    return 1.0 / (1.0 + 1j * q * (f / f0 - f0 / f))


def test_phase_at_known_answer_and_sign():
    from cantrim_meas import phase_at
    f = np.linspace(1.8e6, 2.2e6, 401)
    low = parallel_resonator(f, 1.98e6, 14.14)      # centre below the tone: the node lags
    high = parallel_resonator(f, 2.02e6, 14.14)
    want = math.degrees(math.atan(14.14 * (2.0 / 1.98 - 1.98 / 2.0)))
    assert phase_at(f, low.real, low.imag, 2.0e6) == pytest.approx(-want, abs=0.02)
    assert phase_at(f, high.real, high.imag, 2.0e6) > 0
    # wrapped into (-180, 180] from an unwrapped phase past -180
    g = np.exp(-1j * np.linspace(0, 1.5 * math.pi, 401)) * 1e-3
    assert phase_at(f, g.real, g.imag, 2.2e6) == pytest.approx(90.0, abs=1e-6)


def test_phase_at_rejects_bad_input():
    from cantrim_meas import phase_at
    f = np.linspace(1.8e6, 2.2e6, 11)
    with pytest.raises(MeasureError):
        phase_at(f, np.ones(11), np.zeros(11), 2.3e6)          # outside the sweep
    with pytest.raises(MeasureError):
        phase_at(f, np.ones(10), np.zeros(11), 2.0e6)          # lengths differ
    with pytest.raises(MeasureError):
        phase_at(f, np.zeros(11), np.zeros(11), 2.0e6)         # no phase
    with pytest.raises(MeasureError):
        phase_at(f, np.full(11, np.nan), np.zeros(11), 2.0e6)


def test_phase_slope_of_the_isolated_resonator():
    from cantrim_meas import phase_slope
    f = np.linspace(1.8e6, 2.2e6, 401)
    h = parallel_resonator(f, 2.0e6, 14.14)
    # 2 Q rad per unit detuning at the centre: 16.2 deg per percent at Q = 14.14 (design review,
    # second round); the chord over +/-0.5 %: 2 atan(14.14 x 0.01) / 1 % = 16.10
    assert phase_slope(f, h.real, h.imag, 1.99e6, 2.01e6) == pytest.approx(16.10, abs=0.02)
    assert phase_slope(f, h.real, h.imag, 1.999e6, 2.001e6) == pytest.approx(16.20, abs=0.02)
    h7 = parallel_resonator(f, 2.0e6, 7.07)                    # half the Q, half the slope
    assert phase_slope(f, h7.real, h7.imag, 1.999e6, 2.001e6) == pytest.approx(8.10, abs=0.02)
    # a series resonance (the node inverted in frequency) has the other sign
    assert phase_slope(f, h.real, -h.imag, 1.99e6, 2.01e6) == pytest.approx(-16.10, abs=0.02)


def test_phase_slope_rejects_bad_input():
    from cantrim_meas import phase_slope
    f = np.linspace(1.8e6, 2.2e6, 401)
    h = parallel_resonator(f, 2.0e6, 14.14)
    with pytest.raises(MeasureError):
        phase_slope(f, h.real, h.imag, 2.01e6, 1.99e6)         # swapped ends
    with pytest.raises(MeasureError):
        phase_slope(f, h.real, h.imag, 1.7e6, 2.01e6)          # outside the sweep
    with pytest.raises(MeasureError):
        phase_slope(f[::-1], h.real, h.imag, 1.99e6, 2.01e6)   # not increasing


def test_count_crossings():
    from cantrim_meas import count_crossings
    t = np.linspace(0, 10e-6, 100001)
    v = 0.6 + 0.6 * np.sign(np.sin(2 * math.pi * 2e6 * t + 0.1))   # 20 periods of a square wave
    assert count_crossings(t, v, 0.6) == 40
    assert count_crossings(t, np.full_like(t, 1.2), 0.6) == 0
    assert count_crossings(t, np.array([0.0] * 50000 + [1.2] * 50001), 0.6) == 1
    with pytest.raises(MeasureError):
        count_crossings(t, v[:-1], 0.6)
    with pytest.raises(MeasureError):
        count_crossings(t, np.full_like(t, np.nan), 0.6)
