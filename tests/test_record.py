"""Short tests of the run recorder (scripts/record_runs.py): known answers and bad input."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from record_runs import RecordError, collect, figures_of, last_error, markdown  # noqa: E402

RUNS = Path(__file__).resolve().parent / "cases" / "runs"


def test_figures_in_order_with_sign_and_exponent():
    figs = figures_of("pm_deg = 55.2948\npm_deg = -1.5e+01\n")
    assert figs == {"pm_deg": [55.2948, -15.0]}


def test_non_figures_are_not_taken():
    figs = figures_of("not_a_figure = twelve\nPm_deg = 9\n# x = 3\nx = 3 mV\n")
    assert figs == {}


def test_collect_known_folder():
    runs = collect(RUNS)
    assert runs["alpha"]["tt"] == {"pm_deg": [55.2948, -15.0], "gain": [3.0]}
    assert runs["beta"]["tt"] == {"fcode": [31.0], "bw_khz": [202.1]}


def test_run_without_figures_is_a_failure_with_its_error():
    res = collect(RUNS)["alpha"]["ss_cold"]
    assert res.startswith("failed: ")
    assert "Timestep too small" in res


def test_markdown_lists_every_run():
    text = markdown(collect(RUNS), "T", "cmd")
    assert "| tt | 55.29 / -15 | 3 |" in text
    assert "| ss_cold | failed: " in text
    assert "| tt | 31 | 202.1 |" in text


def test_missing_folder_fails(tmp_path):
    with pytest.raises(RecordError):
        collect(tmp_path / "none")


def test_empty_spec_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(RecordError):
        collect(tmp_path)


def test_a_stop_is_named_before_the_closing_error():
    text = ("trim bench failed: ngspice failed (exit 1):\n"
            "doAnalyses: TRAN:  Timestep too small; time = 0.000100793, timestep = 1.25e-20\n"
            "Error: incomplete or empty netlist\n")
    assert "too small" in last_error(text)
    assert last_error("Error: x\nError: y\n") == "Error: y"
