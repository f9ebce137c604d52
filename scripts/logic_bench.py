"""Bench 'logic': the trim controller's self-checking bench and its reset test, in Icarus.

1. rtl/tb/ctrl_tb.sv around rtl/tb/ctrl_model.sv (the analog path as the controller sees it),
   twice: with the trim bench's short windows (scripts/trim_bench.py WINDOWS: FBIT 24, FVOTE 3,
   FMARG 2, noiseless, as ngspice) and with the silicon defaults of rtl/ctrl.sv (A1's noise on).
   fails = the checks that failed in both runs; a comment line names each.
2. rtl/tb/ctrl_reset_tb.sv at both window sets: x_outputs = output bits unknown (X or Z) at a clk
   edge, from the first edge while rst_n is low, and after its release. A reset test that did not
   visit every state after a release counts as a failed check.

Runs in $SIGNOFF_DIR (build/logic when run by hand). Every line of a transcript must be read: a
run that stops, a line not understood, a summary missing or at odds with the lines before it
exits non-zero, never with a count of 0.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from cantrim_meas import MeasureError
from spice_run import ROOT, SimError, bench_exit
from trim_bench import WINDOWS

RUN_TIMEOUT_S = 300
RTL = ROOT / "rtl"
TB_SOURCES = [RTL / "ctrl.sv", RTL / "tb" / "ctrl_model.sv", RTL / "tb" / "ctrl_tb.sv"]
RESET_SOURCES = [RTL / "ctrl.sv", RTL / "tb" / "ctrl_reset_tb.sv"]
# the reset test's windows (its other parameters keep their defaults)
RESET_KEYS = ("WARM", "FBIT", "FVOTE", "FMARG")
SILICON = {"WARM": 128, "FBIT": 320, "FVOTE": 300, "FMARG": 100}
# clk periods a seed of the reset test runs after its release: more than a whole trim
RESET_CLKS = {"short": 3000, "silicon": 4000}
ALL_STATES = 0x7F

FINISH = re.compile(r"\S+: \$finish called at \d+ \(\w+\)")
LOGIC_OK = re.compile(r"LOGIC: ok (.+)")
LOGIC_FAIL = re.compile(r"LOGIC: FAIL (.+)")
LOGIC_NOTE = re.compile(r"LOGIC: (?:note|windows) .+")
LOGIC_END = re.compile(r"LOGIC: end checks=(\d+) fails=(\d+)")
RESET_X = re.compile(r"RESET: x \d+ \w+")
RESET_END = re.compile(r"RESET: end samples=(\d+) x=(\d+) states=([0-9a-f]{2})")


def parse_logic(text):
    """(checks, failed, uncounted) from a transcript of ctrl_tb: failed lists the failed checks'
    lines, uncounted the cases run and recorded but not counted (their note lines).
    MeasureError when a line is not understood, the end line is missing, repeated or not last,
    or its counts do not agree with the lines."""
    checks, failed, uncounted, end = 0, [], [], None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        if end is not None:
            raise MeasureError(f"logic bench: a line after its end line: {line!r}")
        if line.startswith("LOGIC: note ") and ": not counted, " in line:
            uncounted.append(line.split(": not counted, ", 1)[1])
        m = LOGIC_END.fullmatch(line)
        if m:
            end = (int(m.group(1)), int(m.group(2)))
            continue
        if LOGIC_OK.fullmatch(line):
            checks += 1
        elif LOGIC_FAIL.fullmatch(line):
            checks += 1
            failed.append(line[len("LOGIC: FAIL "):])
        elif not LOGIC_NOTE.fullmatch(line):
            raise MeasureError(f"logic bench: line not understood: {line!r}")
    if end is None:
        raise MeasureError("logic bench: the run did not reach its end line")
    if end != (checks, len(failed)):
        raise MeasureError(f"logic bench: the end line says {end[0]} checks, {end[1]} failed; "
                           f"the lines say {checks}, {len(failed)}")
    if checks == 0:
        raise MeasureError("logic bench: no checks ran")
    return checks, failed, uncounted


def parse_reset(text):
    """(samples, x, states) from a transcript of ctrl_reset_tb; MeasureError as parse_logic."""
    xs, end = 0, None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        if end is not None:
            raise MeasureError(f"reset test: a line after its end line: {line!r}")
        m = RESET_END.fullmatch(line)
        if m:
            end = (int(m.group(1)), int(m.group(2)), int(m.group(3), 16))
        elif RESET_X.fullmatch(line):
            xs += 1
        else:
            raise MeasureError(f"reset test: line not understood: {line!r}")
    if end is None:
        raise MeasureError("reset test: the run did not reach its end line")
    if end[1] != xs:
        raise MeasureError(f"reset test: the end line says {end[1]} unknown outputs, the lines say {xs}")
    if end[0] == 0:
        raise MeasureError("reset test: no samples")
    return end


def run(folder, name, top, sources, params):
    """Compile (iverilog -g2012) and run (vvp) one bench; its transcript, also kept in the folder."""
    exe = folder / f"{name}.vvp"
    args = ["iverilog", "-g2012", "-s", top, "-o", str(exe)]
    for key, val in params.items():
        args += ["-P", f"{top}.{key}={val}"]
    proc = subprocess.run(args + [str(s) for s in sources], capture_output=True, text=True)
    if proc.returncode != 0:
        raise SimError(f"iverilog failed ({name}):\n{proc.stdout}{proc.stderr}")
    try:
        proc = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=folder,
                              timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"{name}: vvp did not end in {RUN_TIMEOUT_S} s") from exc
    (folder / f"{name}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise SimError(f"{name}: vvp exited {proc.returncode}:\n{proc.stderr[-2000:]}")
    return proc.stdout + proc.stderr


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    fails, xs, comments = 0, 0, []
    for label, windows, silicon in (("short", WINDOWS, 0), ("silicon", SILICON, 1)):
        checks, failed, uncounted = parse_logic(run(folder, f"ctrl_tb_{label}", "ctrl_tb", TB_SOURCES,
                                                    {**windows, "SILICON": silicon}))
        fails += len(failed)
        comments.append(f"# {label} windows: {checks} checks, {len(failed)} failed")
        comments += [f"# failed: {f}" for f in failed]
        comments += [f"# {label} windows, not counted (6 readings a decision): {u}" for u in uncounted]
        samples, x, states = parse_reset(run(folder, f"ctrl_reset_{label}", "ctrl_reset_tb", RESET_SOURCES,
                                             {**{k: windows[k] for k in RESET_KEYS}, "CLKS": RESET_CLKS[label]}))
        xs += x
        comments.append(f"# reset test, {label} windows: {samples} samples, {x} unknown output bits, "
                        f"states visited {states:02x}")
        if states != ALL_STATES:
            fails += 1
            comments.append(f"# failed: reset test, {label} windows: states visited {states:02x}, not all")
    for line in comments:
        print(line)
    print(f"fails = {fails}")
    print(f"x_outputs = {xs}")
    return 0


if __name__ == "__main__":
    bench_exit(main, "logic bench")
