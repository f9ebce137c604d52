"""Post-processing of the startup deck: settle_us, the last time any bias or filter node written
to startup.txt lies more than TOL from its value in the use operating point (startup_op.txt:
scripts/trim_bench.py's OPTRAN, then op, same codes, vdd at its DC value). A node still more
than TOL away at the end of the run has not settled within it: its settle time is the run's
length, and a comment line names it with its distance (design review NR-4: a node stuck from
the supply ramp settled at once against its own final value, and passed). Also prints the
worst node's distance at the end of the run (end_dev_mv), and the operating point's filter
common modes against vcm. Fails when a file is missing or garbled."""

import os
from pathlib import Path

import numpy as np

from cantrim_meas import MeasureError, read_wrdata
from spice_run import bench_exit

NODES = ["vcm", "outp", "outn", "a1p", "a1n", "b1p", "b1n", "a2p", "a2n", "b2p", "b2n",
         "if_in", "iq_in", "ig1", "it1", "iin", "ibo1", "ibuf", "icp1"]
PAIRS = ["out", "a1", "b1", "a2", "b2"]
# 2 mV, the band the bench held each node to before (against its own value at 80 us). On the
# schematic (benches/startup.sp run at tt, ss_cold, ff_hot) every node ends within 0.043, 0.0068
# and 0.20 mV of its use operating-point value, so 2 mV is about ten times what the circuit
# shows, while a node stuck from the ramp (the first cut's latch: hundreds of mV) is far outside.
# The filter nodes are held to their own operating-point values, not to vcm: in the operating
# point their common modes lie -10.8 ... +8.4 mV from vcm (ss_cold, ff_hot; the CMFB's static
# error, held by the cm_state row), which a band of a few mV around vcm would fail.
TOL = 2e-3


def settle_against(t, v, ref, tol):
    """(settle time, distance at the end) of v(t) against the value ref: the settle time is the
    first sample after the last one more than tol from ref (0 if none is); a node still more
    than tol away at the last sample has not settled, and its settle time is t[-1]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("settle_against: time and value vectors differ or are too short")
    if not (np.all(np.isfinite(v)) and np.isfinite(ref)):
        raise MeasureError("settle_against: a value or the reference is not a number")
    dist = np.abs(v - ref)
    out = np.nonzero(dist > tol)[0]
    if out.size == 0:
        return 0.0, float(dist[-1])
    k = out[-1]
    if k == t.size - 1:
        return float(t[-1]), float(dist[-1])
    return float(t[k + 1]), float(dist[-1])


def read_op(path, nodes):
    """{node: volts} of the operating point that the deck wrote with wrdata (one row)."""
    _, vs = read_wrdata(path, len(nodes))
    if any(v.size != 1 for v in vs):
        raise MeasureError(f"{path}: {vs[0].size} rows, expected one operating point")
    return {n: float(v[0]) for n, v in zip(nodes, vs)}


def startup_figures(folder):
    """(settle_us, lines) from the deck's two files in folder: the figures and comment lines."""
    t, vs = read_wrdata(Path(folder) / "startup.txt", len(NODES))
    op = read_op(Path(folder) / "startup_op.txt", NODES)
    res = {n: settle_against(t, v, op[n], TOL) for n, v in zip(NODES, vs)}
    slow = max(res, key=lambda n: res[n][0])
    worst = max(res, key=lambda n: res[n][1])
    settle_us = res[slow][0] * 1e6
    lines = [f"settle_us = {settle_us:.2f}",
             f"end_dev_mv = {res[worst][1] * 1e3:.4f}",
             f"# slowest node: {slow}; farthest from the use operating point at "
             f"{t[-1] * 1e6:.0f} us: {worst}, {res[worst][1] * 1e3:.4f} mV (tolerance {TOL * 1e3:g} mV)"]
    for n in NODES:
        if res[n][1] > TOL:
            lines.append(f"# {n} has not settled: {res[n][1] * 1e3:.2f} mV from its use "
                         f"operating-point value ({op[n]:.4f} V) at {t[-1] * 1e6:.0f} us")
    cms = ", ".join(f"{p} {((op[p + 'p'] + op[p + 'n']) / 2 - op['vcm']) * 1e3:+.2f}" for p in PAIRS)
    lines.append(f"# use operating point, common mode less vcm ({op['vcm']:.4f} V), mV: {cms}")
    return settle_us, lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    _, lines = startup_figures(folder)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    bench_exit(main, "startup post")
