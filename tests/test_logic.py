"""Short tests of the logic bench's reading of its transcripts (scripts/logic_bench.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from cantrim_meas import MeasureError  # noqa: E402
from logic_bench import parse_logic, parse_reset  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
# ctrl_tb at the silicon windows on a controller with the planted fault swap_not_undone:
# 249 checks, 25 failed
LOG = (CASES / "logic_log.txt").read_text()
# ctrl_reset_tb (one seed, 6 clk periods after release) on a controller whose f code register
# has no reset: 28 samples, 66 unknown output bits, states 0 and 1 visited
RESET = (CASES / "logic_reset_log.txt").read_text()


def test_known_transcript():
    checks, failed, uncounted = parse_logic(LOG)
    assert checks == 249
    assert len(failed) == 25
    assert failed[0].startswith("silicon: good tone in noise, f 0.8, Q 4.7, seed 101 codes:")
    assert uncounted == []


def test_known_reset_transcript():
    assert parse_reset(RESET) == (28, 66, 0x03)


def test_uncounted_cases_are_read():
    text = LOG.replace("LOGIC: end checks=249 fails=25",
                       "LOGIC: note short: not counted, no tone in noise, seed 511: status 11, largest f margin 2\n"
                       "LOGIC: end checks=249 fails=25")
    assert parse_logic(text)[2] == ["no tone in noise, seed 511: status 11, largest f margin 2"]


def test_truncated_transcript_fails():
    lines = LOG.splitlines()
    with pytest.raises(MeasureError):
        parse_logic("\n".join(lines[:150]))
    with pytest.raises(MeasureError):
        parse_reset("\n".join(RESET.splitlines()[:30]))
    with pytest.raises(MeasureError):
        parse_logic("")
    with pytest.raises(MeasureError):
        parse_reset("")


def test_garbled_line_fails():
    with pytest.raises(MeasureError):
        parse_logic(LOG.replace("LOGIC: ok silicon: use mode\n", "LOGIC: ok\n"))
    with pytest.raises(MeasureError):
        parse_logic(LOG.replace("LOGIC: ok silicon: use mode\n", "LOGIC: okay silicon: use mode\n"))
    with pytest.raises(MeasureError):
        parse_logic(LOG.replace("LOGIC: end checks=249 fails=25", "LOGIC: end checks=249 fails=2S"))
    with pytest.raises(MeasureError):
        parse_reset(RESET.replace("RESET: x 5386000 fc5\n", "RESET: x 5386000\n", 1))


def test_simulator_errors_fail():
    # a message of the simulator (an $error, a runtime warning) is not a line of the bench
    with pytest.raises(MeasureError):
        parse_logic("ERROR: rtl/ctrl.sv:112: ctrl: FMARG must be 1 ... FVOTE\n" + LOG)
    with pytest.raises(MeasureError):
        parse_reset("VCD warning: something\n" + RESET)


def test_counts_at_odds_with_the_lines_fail():
    with pytest.raises(MeasureError):
        parse_logic(LOG.replace("LOGIC: end checks=249 fails=25", "LOGIC: end checks=249 fails=0"))
    with pytest.raises(MeasureError):
        parse_logic(LOG.replace("LOGIC: FAIL ", "LOGIC: ok ", 1))
    with pytest.raises(MeasureError):
        parse_reset(RESET.replace("x=66", "x=0"))
    with pytest.raises(MeasureError):
        parse_reset(RESET.replace("RESET: x 5386000 fc5\n", "", 1))


def test_lines_after_the_end_fail():
    with pytest.raises(MeasureError):
        parse_logic(LOG + "LOGIC: ok silicon: late\n")
    with pytest.raises(MeasureError):
        parse_reset(RESET + "RESET: x 9999999 sdo\n")


def test_no_checks_or_samples_fail():
    with pytest.raises(MeasureError):
        parse_logic("LOGIC: end checks=0 fails=0\n")
    with pytest.raises(MeasureError):
        parse_reset("RESET: end samples=0 x=0 states=00\n")
