"""Short tests of the trim bench's reading of the controller's decisions and of the code margin."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from cantrim_meas import MeasureError  # noqa: E402
from trim_bench import (check_decisions, code_margin, controller_status, decision_lines,  # noqa: E402
                        parse_decisions, toggles_min)

CASES = Path(__file__).resolve().parent / "cases"
# the controller's record of a trim with the bench's windows: f code 37, fh 0; Q passes 26 and 20
LOG = (CASES / "trim_log.txt").read_text()


# ---- a log with known decisions

def test_known_log():
    dec = parse_decisions(LOG)
    assert [d["code"] for d in dec["f"]] == [64, 96, 80, 72, 76, 74, 75]
    assert [d["kept"] for d in dec["f"]] == [True, False, False, True, False, True, False]
    assert dec["passes"] == (26, 20)
    assert toggles_min(dec["f"]) == 47
    assert toggles_min(dec["q0"] + dec["q1"]) == 0
    check_decisions(dec, 37, 0, 23)
    assert code_margin(37, 0, 23, dec["passes"]) == 20


def test_decision_lines_are_comments():
    lines = decision_lines(parse_decisions(LOG))
    assert len(lines) == 7 + 6 + 6 + 1
    assert all(line.startswith("# ") for line in lines)
    assert lines[0] == "# f decision 0: fc 32 fh 0 kept, votes 6/6, cmp_ph toggles 48"


def test_codes_other_than_the_decisions_fail():
    dec = parse_decisions(LOG)
    with pytest.raises(MeasureError):
        check_decisions(dec, 37, 1, 23)
    with pytest.raises(MeasureError):
        check_decisions(dec, 37, 0, 22)


# ---- the status in the done record

def test_status_from_done_line():
    assert controller_status(LOG) == (1, 1)
    failed = LOG.replace("qc=23 tone_ok=1 range_ok=1", "qc=23 tone_ok=0 range_ok=1")
    assert controller_status(failed) == (0, 1)
    failed = LOG.replace("qc=23 tone_ok=1 range_ok=1", "qc=23 tone_ok=1 range_ok=0")
    assert controller_status(failed) == (1, 0)


def test_status_missing_fails():
    with pytest.raises(MeasureError):
        controller_status(LOG.replace(" tone_ok=1 range_ok=1", ""))
    with pytest.raises(MeasureError):
        controller_status(LOG.replace("done=1", "done=0"))


def test_done_line_without_status_fails():
    # the record of a controller without the status bits is not this controller's
    with pytest.raises(MeasureError):
        parse_decisions(LOG.replace(" tone_ok=1 range_ok=1", ""))
    with pytest.raises(MeasureError):
        parse_decisions(LOG.replace("tone_ok=1 range_ok=1", "tone_ok=x range_ok=1"))


# ---- minima: unequal values in both orders

def test_toggles_min_both_orders():
    a, b = {"toggles": 48}, {"toggles": 3}
    assert toggles_min([a, b]) == 3
    assert toggles_min([b, a]) == 3


def test_toggles_min_empty_fails():
    with pytest.raises(MeasureError):
        toggles_min([])


def test_code_margin_each_term():
    assert code_margin(62, 1, 30, (30, 31)) == 1.0        # f code near the top: 63.5 - 62.5
    assert code_margin(0, 1, 30, (30, 31)) == 0.5         # f code near the bottom
    assert code_margin(30, 0, 61, (61, 60)) == 2          # Q code near the top
    assert code_margin(30, 0, 32, (63, 0)) == 0           # two railed passes give 32: dead
    assert code_margin(30, 0, 21, (2, 40)) == 2           # first pass low
    assert code_margin(30, 0, 21, (40, 2)) == 2           # second pass low


# ---- a missing or garbled line fails

def test_missing_decision_fails():
    text = LOG.replace("ctrl_cosim: t=305250000 search=q1 decision=3 qc=20 kept=1 votes=3/3 toggles=1\n", "")
    with pytest.raises(MeasureError):
        parse_decisions(text)


def test_missing_f_search_fails():
    text = "\n".join(line for line in LOG.splitlines() if "search=f" not in line)
    with pytest.raises(MeasureError):
        parse_decisions(text)


def test_missing_pass_fails():
    text = LOG.replace("ctrl_cosim: t=241250000 pass=0 qc=26\n", "")
    with pytest.raises(MeasureError):
        parse_decisions(text)


def test_log_without_decisions_fails():
    with pytest.raises(MeasureError):
        parse_decisions((CASES / "cosim_log.txt").read_text())


def test_garbled_line_fails():
    with pytest.raises(MeasureError):
        parse_decisions((CASES / "trim_log_garbled.txt").read_text())


def test_tie_reported_kept_fails():
    text = LOG.replace("decision=3 fc=36 fh=0 kept=1 votes=6/6", "decision=3 fc=36 fh=0 kept=1 votes=3/6")
    with pytest.raises(MeasureError):
        parse_decisions(text)


def test_pass_code_against_its_decisions_fails():
    with pytest.raises(MeasureError):
        parse_decisions(LOG.replace("pass=1 qc=20", "pass=1 qc=21"))


def test_trial_code_out_of_sequence_fails():
    with pytest.raises(MeasureError):
        parse_decisions(LOG.replace("decision=4 fc=38 fh=0", "decision=4 fc=39 fh=0"))


# ---- the level each Q pass decides at (its bracket from the trials' gains)

def test_pass_level_known_answer():
    from trim_bench import pass_level
    # gains in dB; a trial is kept when the output reads above the level
    low, high, level = pass_level([1.0, -2.0, 0.4, -0.2, 0.1, 0.0], [True, False, True, False, True, False])
    assert (low, high) == (0.0, 0.1)
    assert level == pytest.approx(0.05)


def test_pass_level_one_side_and_contradiction():
    from trim_bench import pass_level
    assert pass_level([0.5, 0.2], [True, True]) == (None, 0.2, None)
    low, high, level = pass_level([0.5, -0.3, 0.7], [True, False, False])
    assert low > high and level == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        pass_level([0.1], [True, False])
    with pytest.raises(MeasureError):
        pass_level([], [])


def test_decision_gains_known_answer_and_window():
    import numpy as np
    from trim_bench import F_TONE, T_CLK, decision_gains, window_amps
    t = np.linspace(0, 20e-6, 40001)
    vin = 8e-3 * np.sin(2 * np.pi * F_TONE * t)
    # output twice the input up to 10 us, then half of it
    vout = np.where(t < 10e-6, 2.0, 0.5) * vin
    ds = [{"search": "q0", "index": 0, "t_ps": round((9e-6 + 2 * T_CLK) * 1e12)},
          {"search": "q0", "index": 1, "t_ps": round((19e-6 + 2 * T_CLK) * 1e12)}]
    g = decision_gains(window_amps(t, vin, ds), window_amps(t, vout, ds), ds)
    assert g[0] == pytest.approx(6.0206, abs=1e-3)
    assert g[1] == pytest.approx(-6.0206, abs=1e-3)
    late = [{"search": "q1", "index": 0, "t_ps": round(30e-6 * 1e12)}]
    with pytest.raises(MeasureError):
        window_amps(t, vin, late)


def test_trip_bracket_and_slope():
    from trim_bench import slope, trip_bracket
    # unswapped: kept above the trip
    assert trip_bracket([3.0, -1.0, 0.5, 0.2], [True, False, True, False], False) == (0.2, 0.5)
    # swapped: kept below the trip
    assert trip_bracket([3.0, -1.0, 0.5, 0.2], [False, True, False, True], True) == (0.2, 0.5)
    with pytest.raises(MeasureError):
        trip_bracket([1.0], [True, True], False)
    assert slope([1.0, 2.0, 3.0], [5.0, 3.0, 1.0]) == pytest.approx(-2.0)
    assert slope([3.0, 1.0], [1.0, 5.0]) == pytest.approx(-2.0)
    with pytest.raises(MeasureError):
        slope([1.0, 1.0], [2.0, 3.0])


def test_dc_differentials_known_answer_and_window():
    import numpy as np
    from trim_bench import F_TONE, dc_differentials
    # uneven steps, as the simulator's: 40 whole tone periods with 3 mV and -1.5 mV of DC under
    # an 8 mV tone on p and n
    t = np.sort(np.concatenate([np.linspace(0, 20e-6, 20001), np.linspace(0, 20e-6, 733)[1:-1] + 3e-9]))
    tone = 4e-3 * np.sin(2 * np.pi * F_TONE * t)
    p, n = 0.55 + 3e-3 + tone, 0.55 - 1.5e-3 - tone
    dc = dc_differentials(t, {"a2": (p, n), "b2": (n, p)}, 0.0, 20e-6)
    assert dc["a2"] == pytest.approx(4.5, abs=1e-3)
    assert dc["b2"] == pytest.approx(-4.5, abs=1e-3)
    with pytest.raises(MeasureError):
        dc_differentials(t, {"a2": (p, n)}, 10e-6, 30e-6)
