"""Post-processing of the startup deck: settle_us, the last time any bias or common-mode
node written to startup.txt lies more than 2 mV from its final value. Also names the
slowest node. Fails when the file is missing or garbled."""

import os
from pathlib import Path

from cantrim_meas import read_wrdata, settle_time
from spice_run import bench_exit

NODES = ["vcm", "outp", "outn", "a1p", "a1n", "b1p", "b1n", "a2p", "a2n", "b2p", "b2n",
         "if_in", "iq_in", "ig1", "it1", "iin", "ibo1", "ibuf", "icp1"]
TOL = 2e-3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    t, vs = read_wrdata(folder / "startup.txt", len(NODES))
    times = {n: settle_time(t, v, TOL) for n, v in zip(NODES, vs)}
    slow = max(times, key=times.get)
    print(f"settle_us = {times[slow] * 1e6:.2f}")
    print(f"# slowest node: {slow}")
    return 0


if __name__ == "__main__":
    bench_exit(main, "startup post")
