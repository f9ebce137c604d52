"""Short tests of the offset bench's codes, device terms and pair figures (scripts/offset_bench.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from cantrim_meas import MeasureError  # noqa: E402
from offset_bench import (DEVICE_TERMS, cell_terms, diff_mv, imbalance_pct, out_current,  # noqa: E402
                          pair_gm, parse_devices, use_codes)

CELL = "xdut.xflt.xres2.xgyr1"


def log_of(currents, gms):
    """A log as the deck echoes it: one 'dev' line per device current (A) and pair gm (S)."""
    lines = ["Circuit: offset", "No. of Data Rows : 1"]
    lines += [f"dev {CELL} {d} ids {v:.6e}" for d, v in currents.items()]
    lines += [f"dev {CELL} {d} gm {v:.6e}" for d, v in gms.items()]
    return "\n".join(lines)


# a record as scripts/record_runs.py writes it (columns cut), the sample rows in another order
RECORD = """\
## trim

| where | fcode | fh | qcode | tran_gain_db | bw_khz |
|---|---|---|---|---|---|
| tt_sample_4 | 19 | 0 | 23 | 0.012 | 200.4 |
| tt_sample_1 | 24 | 1 | 22 | 0.078 | 201.6 |
| tt_sample_5 | failed: timestep too small |
"""


def test_codes_by_parameters_record_and_nominal():
    assert use_codes({"SIGNOFF_FCODE": "24.0", "SIGNOFF_FH": "1.0", "SIGNOFF_QCODE": "23.0"})[:3] == (24, 1, 23)
    assert use_codes({"SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "4"}, RECORD)[:3] == (19, 0, 23)
    assert use_codes({"SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "1"}, RECORD)[:3] == (24, 1, 22)
    assert use_codes({}, RECORD)[:3] == (25, 0, 23)
    assert use_codes({"SIGNOFF_SEED": ""}, RECORD)[:3] == (25, 0, 23)
    # the committed record holds the sign-off's draw
    assert use_codes({"SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "3"})[:3] == (24, 1, 20)


def test_codes_unknown_failed_or_garbled_fail():
    for env in ({"SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "6"},
                {"SIGNOFF_CORNER": "ss_cold", "SIGNOFF_SEED": "4"},
                {"SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "5"}):
        with pytest.raises(MeasureError):
            use_codes(env, RECORD)
    with pytest.raises(MeasureError):
        use_codes({"SIGNOFF_SEED": "4"}, "no table here")
    with pytest.raises(MeasureError):
        use_codes({"SIGNOFF_FCODE": "64", "SIGNOFF_FH": "0", "SIGNOFF_QCODE": "23"})
    with pytest.raises(MeasureError):
        use_codes({"SIGNOFF_FCODE": "x", "SIGNOFF_FH": "0", "SIGNOFF_QCODE": "23"})


def test_pair_gm_known_answer():
    # equal halves: the difference current moves by gm per volt of difference input
    assert pair_gm(35e-6, 35e-6) == pytest.approx(35e-6)
    # unequal halves in both orders: 2 gp gn / (gp + gn)
    assert pair_gm(30e-6, 60e-6) == pytest.approx(40e-6)
    assert pair_gm(60e-6, 30e-6) == pytest.approx(40e-6)
    with pytest.raises(MeasureError):
        pair_gm(0.0, 30e-6)


def test_cell_terms_signs():
    # top p 2.45 uA, n 2.40; sinks p 1.21, n 1.20; pair on inp 1.19, on inn 1.22 (uA)
    cur = {"xmp_tp": 2.45e-6, "xmp_tn": 2.40e-6, "xmn_bp": 1.21e-6, "xmn_bn": 1.20e-6,
           "xmn_pp": 1.19e-6, "xmn_pn": 1.22e-6}
    dev = parse_devices(log_of(cur, {"xmn_pp": 36e-6, "xmn_pn": 36e-6}))
    t, gm = cell_terms(dev, CELL, DEVICE_TERMS)
    assert t["top"] == pytest.approx(50e-9)
    assert t["sink"] == pytest.approx(10e-9)
    assert t["pair"] == pytest.approx(-30e-9)
    assert gm == pytest.approx(36e-6)
    # out of outp: top_p - pair on inn - sink_p; out of outn: top_n - pair on inp - sink_n
    assert out_current(t) == pytest.approx((2.45 - 1.22 - 1.21 - (2.40 - 1.19 - 1.20)) * 1e-6)
    assert out_current(t) == pytest.approx(10e-9)
    assert imbalance_pct(dev, CELL, ("xmn_pp", "xmn_pn")) == pytest.approx(-100 * 0.03 / 2.41)
    assert imbalance_pct(dev, CELL, ("xmn_pn", "xmn_pp")) == pytest.approx(100 * 0.03 / 2.41)


def test_missing_or_garbled_device_fails():
    dev = parse_devices(log_of({"xmp_tp": 2.4e-6, "xmp_tn": 2.4e-6}, {}))
    with pytest.raises(MeasureError):
        cell_terms(dev, CELL, DEVICE_TERMS)
    with pytest.raises(MeasureError):
        imbalance_pct(dev, CELL, ("xmn_pp", "xmn_pn"))
    with pytest.raises(MeasureError):
        parse_devices(f"dev {CELL} xmp_tp ids nan-ish")


def test_diff_mv():
    op = {"outp": 0.5523, "outn": 0.5480}
    assert diff_mv(op, "outp", "outn") == pytest.approx(4.3)
    assert diff_mv(op, "outn", "outp") == pytest.approx(-4.3)
    with pytest.raises(MeasureError):
        diff_mv(op, "outp", "a2n")
