"""Short tests of the trim bench's reading of the controller's decisions and of the code margin."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from cantrim_meas import MeasureError  # noqa: E402
from trim_bench import (check_decisions, code_margin, decision_lines, parse_decisions,  # noqa: E402
                        toggles_min)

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
