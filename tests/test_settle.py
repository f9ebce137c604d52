"""Short tests of the startup bench's post-processing (scripts/settle_post.py): a known answer,
a node stuck from the ramp, missing and garbled files."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from cantrim_meas import MeasureError  # noqa: E402
from settle_post import NODES, TOL, settle_against, startup_figures  # noqa: E402

T_END = 80e-6


def write_wrdata(path, t, columns):
    """A file as ngspice's wrdata writes it: the scale before every vector on each line."""
    with open(path, "w") as fh:
        for k, tk in enumerate(t):
            fh.write(" ".join(f"{tk:.10e} {col[k]:.10e}" for col in columns) + "\n")


def startup_case(folder, stuck=None, tau_us=2.0):
    """The deck's two files: every node settles exponentially onto its operating-point value
    from 0 V, starting at 10 us (the ramp's end) with time constant tau_us; a node named in
    stuck ends 0.5 V away from it."""
    t = np.linspace(0, T_END, 4001)
    op = {n: 0.55 if k < 11 else 0.25 + 0.01 * k for k, n in enumerate(NODES)}
    cols = []
    for n in NODES:
        v = op[n] * (1 - np.exp(-np.clip(t - 10e-6, 0, None) / (tau_us * 1e-6)))
        v[t < 10e-6] = 0.0
        if n == stuck:
            v = np.full_like(t, op[n] + 0.5)
        cols.append(v)
    write_wrdata(folder / "startup.txt", t, cols)
    write_wrdata(folder / "startup_op.txt", [0.0], [[op[n]] for n in NODES])
    return op


def test_settle_against_known_answer():
    t = np.linspace(0, 10e-6, 1001)
    v = 0.5 + 0.01 * (t < 3e-6)
    ts, dist = settle_against(t, v, 0.5, 2e-3)
    assert ts == pytest.approx(3e-6, abs=1e-8)
    assert dist == pytest.approx(0.0)
    assert settle_against(t, np.full_like(t, 0.5), 0.5, 2e-3) == (0.0, 0.0)


def test_settle_against_node_ending_off():
    t = np.linspace(0, 10e-6, 1001)
    ts, dist = settle_against(t, np.full_like(t, 0.51), 0.5, 2e-3)
    assert ts == t[-1]
    assert dist == pytest.approx(0.01)


def test_startup_known_answer(tmp_path):
    # the slowest node (largest value) reaches 2 mV at 10 us + tau ln(v_op / 2 mV)
    op = startup_case(tmp_path)
    settle_us, lines = startup_figures(tmp_path)
    vmax = max(op.values())
    assert settle_us == pytest.approx(10 + 2.0 * np.log(vmax / TOL), abs=0.05)
    assert lines[0].startswith("settle_us = ")
    assert not any("has not settled" in ln for ln in lines)


def test_startup_stuck_node_fails(tmp_path):
    startup_case(tmp_path, stuck="b1p")
    settle_us, lines = startup_figures(tmp_path)
    assert settle_us == pytest.approx(T_END * 1e6)
    assert settle_us > 50          # the locked startup row: at most 50 us
    assert any(ln.startswith("# b1p has not settled: 500.00 mV") for ln in lines)
    assert "end_dev_mv = 500.0000" in lines


def test_startup_missing_file(tmp_path):
    startup_case(tmp_path)
    (tmp_path / "startup_op.txt").unlink()
    with pytest.raises(MeasureError):
        startup_figures(tmp_path)


def test_startup_garbled_files(tmp_path):
    startup_case(tmp_path)
    text = (tmp_path / "startup.txt").read_text().splitlines()
    text[100] = text[100].replace("e-", "x-", 1)
    (tmp_path / "startup.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        startup_figures(tmp_path)
    startup_case(tmp_path)
    # an operating point of two rows is not one operating point
    op = (tmp_path / "startup_op.txt").read_text()
    (tmp_path / "startup_op.txt").write_text(op + op)
    with pytest.raises(MeasureError):
        startup_figures(tmp_path)
