"""Short tests of the co-simulation log checks: the time-reversal bound and the controller's record."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from cantrim_meas import MeasureError  # noqa: E402
from spice_run import COSIM_LEAD_MAX_S, cosim_leads, log_errors  # noqa: E402
from trim_bench import controller_codes  # noqa: E402

CASE = (Path(__file__).resolve().parent / "cases" / "cosim_log.txt").read_text()


def test_lead_known_answer():
    leads = cosim_leads(CASE)
    assert len(leads) == 1
    assert leads[0] == pytest.approx(40.39e-12, rel=1e-3)


def test_short_lead_accepted_only_with_the_bound():
    assert log_errors(CASE, COSIM_LEAD_MAX_S) == []
    assert len(log_errors(CASE)) == 1


def test_long_lead_fails():
    text = CASE.replace("8.7500363e-05->", "8.7501363e-05->")  # 1.04 ns ahead
    assert len(log_errors(text, COSIM_LEAD_MAX_S)) == 1


def test_dropped_event_fails():
    text = CASE + "Warning simulated event is in the past:\n"
    assert len(log_errors(text, COSIM_LEAD_MAX_S)) == 1


def test_other_errors_still_fail():
    text = CASE + "doAnalyses: TRAN:  Timestep too small; time = 3.47e-05\n"
    assert len(log_errors(text, COSIM_LEAD_MAX_S)) == 1


def test_controller_codes_last_done():
    assert controller_codes(CASE) == (31, 0, 17)


def test_controller_codes_missing_fails():
    with pytest.raises(MeasureError):
        controller_codes(CASE.replace("done=1", "done=0"))
