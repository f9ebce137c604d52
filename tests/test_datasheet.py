"""scripts/datasheet.py: its readers of the sign-off's outputs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet as ds  # noqa: E402


def test_figures_reads_names_and_repeats(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# comment = 3\nfcode = 26\nfh = 0\ndecay_db = 12.5\ndecay_db = -2.25\nnoise\n")
    f = ds.figures(log)
    assert f["fcode"] == [26.0] and f["decay_db"] == [12.5, -2.25]
    assert "comment" not in f


def test_figures_missing_or_empty_fails(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.figures(tmp_path / "none.log")
    (tmp_path / "e.log").write_text("no figures here\n")
    with pytest.raises(ds.DatasheetError):
        ds.figures(tmp_path / "e.log")


def test_one_missing_fails():
    with pytest.raises(ds.DatasheetError):
        ds.one({"fcode": [1.0]}, "qcode", "tt")


def test_values_csv(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\nbw,tt,200.7,kHz,schematic\nbw,ss_cold,202.6,kHz,schematic\n")
    v = ds.read_values(p)
    assert v["bw"] == [("tt", 200.7, "kHz", "schematic"), ("ss_cold", 202.6, "kHz", "schematic")]
    p.write_text("row,where,value\nbw,tt,200.7\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_values(p)
    p.write_text("row,where,value,unit,netlist\nbw,tt,fast,kHz,schematic\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_values(p)


def test_corner_table_worst_in_both_orders():
    limits = {"loops_pm": ("", 45, None, "deg", False)}
    for order in ([55.0, 75.0], [75.0, 55.0]):
        values = {"loops_pm": [("tt", x, "deg", "schematic") for x in order]}
        assert "| 55 ... 75 |" in ds.corner_table(values, limits)


def test_limit_text():
    assert ds.limit_text(1.98, 2.02) == "1.98 ... 2.02"
    assert ds.limit_text(None, 80) == "<= 80"
    assert ds.limit_text(30, None) == ">= 30"


def test_pending_keys(tmp_path):
    p = tmp_path / "pending"
    p.write_text("# header\n\nout_offset   design review OF-2: the output offset; more\nci_time  CI is slow. Much.\n")
    assert ds.pending_keys(p) == [("out_offset", "design review OF-2: the output offset"),
                                  ("ci_time", "CI is slow")]


def test_stopped_sample_is_named_not_dropped(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trim bench failed: /x/trim_tran.sp: ngspice failed (exit 1):\n"
                   "doAnalyses: TRAN:  Timestep too small; time = 0.000336326\n")
    assert "Timestep too small" in ds.sample_figures(log)
    log.write_text("something else\n")
    with pytest.raises(ds.DatasheetError):
        ds.sample_figures(log)
    with pytest.raises(ds.DatasheetError):
        ds.sample_figures(tmp_path / "none.log")
