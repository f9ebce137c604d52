"""The flow bench: rtl/ctrl.sv through the kit's stock OpenROAD flow, from scratch, to 6_final.

Runs make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk (results, reports, logs under
build/flow), then reads the flow's own reports of the routed design and times 6_final.odb at the
slow and fast Liberty corners (flow/final_sta.tcl: the flow's SDC with its 5 % derate, the flow's
extraction). Prints

    violations = routing DRC violations after detailed route + antenna violations
    setup_slack_ns = worst setup (and recovery) slack of the two corners
    hold_slack_ns = worst hold (and removal) slack of the two corners

A report that is missing, or a line that does not parse, fails the bench (exit 1); so does the
flow. Figures are read as follows:
  routing DRC: the last "Number of violations = N" of 5_2_route.log (after the last detailed
    route), which must agree with the records of reports/5_route_drc.rpt;
  antenna: the last net count of check_antennas in 5_2_route.log (the flow's check after
    detailed route, whose report drt_antennas.log must exist), and check_antennas on 6_final.odb;
    the larger of the two is counted;
  slacks: flow/final_sta.tcl, cross-checked against the flow's 6_report.json (within 5 ps).
"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STA_TCL = ROOT / "flow" / "final_sta.tcl"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "ctrl"
OR_SEED = 1  # the detailed router's seed, fixed
CORNERS = ("slow", "fast")
SLACK_AGREE_NS = 0.005  # final_sta.tcl against the flow's own finish metrics


class ReportError(Exception):
    """A report that is missing or does not read as expected."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report: {path}")
    return path.read_text(errors="replace")


# ---- 5_2_route.log: detailed route and the antenna check after it

RE_DRT_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
RE_ANT_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
RE_ANT_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$")
DRT_DONE = "[INFO DRT-0198] Complete detail routing."


def parse_route_log(text):
    """Routing DRC violations after the last detailed route and antenna nets after it.

    Returns (drc, antenna_nets). Every line naming DRT-0199, ANT-0002 or ANT-0001 must parse.
    """
    drc = None
    drc_line = -1
    antenna = []  # (line number, nets)
    done = False
    for n, line in enumerate(text.splitlines()):
        line = line.rstrip()
        if "DRT-0199" in line:
            m = RE_DRT_COUNT.match(line)
            if not m:
                raise ReportError(f"5_2_route.log line {n + 1} does not parse: {line!r}")
            drc, drc_line = int(m.group(1)), n
        elif "ANT-0002" in line:
            m = RE_ANT_NETS.match(line)
            if not m:
                raise ReportError(f"5_2_route.log line {n + 1} does not parse: {line!r}")
            antenna.append((n, int(m.group(1))))
        elif "ANT-0001" in line:
            if not RE_ANT_PINS.match(line):
                raise ReportError(f"5_2_route.log line {n + 1} does not parse: {line!r}")
        elif line.strip() == DRT_DONE:
            done = True
    if drc is None or not done:
        raise ReportError("5_2_route.log: no completed detailed route with its violation count")
    after = [nets for n, nets in antenna if n > drc_line]
    if not after:
        raise ReportError("5_2_route.log: no antenna check after the last detailed route")
    return drc, after[-1]


# ---- reports/5_route_drc.rpt: the router's violation records

RE_DRC_RECORD = re.compile(r"^violation type:\s*\S")
RE_DRC_DETAIL = re.compile(r"^(srcs:|bbox\s*=|comment:)")


def count_drc_report(text):
    """Number of violation records in the detailed router's DRC report (empty: 0)."""
    count = 0
    for n, line in enumerate(text.splitlines()):
        s = line.strip()
        if not s:
            continue
        if RE_DRC_RECORD.match(s):
            count += 1
        elif not (count and RE_DRC_DETAIL.match(s)):
            raise ReportError(f"5_route_drc.rpt line {n + 1} does not parse: {line!r}")
    return count


# ---- flow/final_sta.tcl output

RE_NUM = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
RE_STA_SLACK = re.compile(r"^sta (\w+) (setup|hold) " + RE_NUM + r"\s*$")
RE_STA_ANT = re.compile(r"^sta antenna_nets (\d+)\s*$")


def parse_sta(text):
    """Slacks per corner and antenna nets from final_sta.tcl's 'sta ...' lines.

    Returns ({(corner, 'setup'|'hold'): ns}, antenna_nets); every corner's two slacks and the
    antenna count must be there exactly once.
    """
    slacks = {}
    antenna = None
    for n, line in enumerate(text.splitlines()):
        if not line.startswith("sta "):
            continue
        m = RE_STA_SLACK.match(line)
        a = RE_STA_ANT.match(line)
        if m:
            key = (m.group(1), m.group(2))
            if key in slacks:
                raise ReportError(f"sta output: {key} twice")
            slacks[key] = float(m.group(3))
        elif a:
            if antenna is not None:
                raise ReportError("sta output: antenna count twice")
            antenna = int(a.group(1))
        else:
            raise ReportError(f"sta output line {n + 1} does not parse: {line!r}")
    want = {(c, k) for c in CORNERS for k in ("setup", "hold")}
    if set(slacks) != want:
        raise ReportError(f"sta output: slacks {sorted(want - set(slacks))} missing, "
                          f"{sorted(set(slacks) - want)} unexpected")
    if antenna is None:
        raise ReportError("sta output: no antenna count")
    return slacks, antenna


# ---- logs/6_report.json: the flow's finish metrics

def parse_finish_metrics(text):
    """(setup ws, hold ws) in ns over all corners, from the flow's 6_report.json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as e:
        raise ReportError(f"6_report.json does not parse: {e}") from None
    out = []
    for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"6_report.json: no number under {key}")
        out.append(float(value))
    return tuple(out)


def figures(route_log, drc_rpt, antenna_rpt, sta_out, finish_json):
    """The bench's three figures from the texts of the flow's reports and the sta output."""
    drc, route_antenna = parse_route_log(route_log)
    records = count_drc_report(drc_rpt)
    if records != drc:
        raise ReportError(f"5_route_drc.rpt has {records} records, 5_2_route.log says {drc}")
    if route_antenna == 0 and antenna_rpt.strip():
        raise ReportError("drt_antennas.log lists violations while 5_2_route.log finds none")
    slacks, final_antenna = parse_sta(sta_out)
    setup = min(slacks[(c, "setup")] for c in CORNERS)
    hold = min(slacks[(c, "hold")] for c in CORNERS)
    flow_setup, flow_hold = parse_finish_metrics(finish_json)
    for name, ours, theirs in (("setup", setup, flow_setup), ("hold", hold, flow_hold)):
        if abs(ours - theirs) > SLACK_AGREE_NS:
            raise ReportError(f"{name} slack {ours:.4f} ns (final_sta.tcl) against "
                              f"{theirs:.4f} ns (6_report.json)")
    return {
        "drc": drc,
        "antenna": max(route_antenna, final_antenna),
        "route_antenna": route_antenna,
        "final_antenna": final_antenna,
        "slacks": slacks,
        "violations": drc + max(route_antenna, final_antenna),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }


def num_cores():
    env = os.environ.get("NUM_CORES", "").strip()
    if env:
        if not env.isdigit() or int(env) < 1:
            raise SystemExit(f"flow_bench: NUM_CORES={env!r} is not a count")
        return int(env)
    return len(os.sched_getaffinity(0))


def run(cmd, log, env):
    with open(log, "w") as f:
        return subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT, env=env).returncode


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    makefile = flow_home / "Makefile"
    if not makefile.is_file():
        print(f"flow_bench: no ORFS Makefile at {makefile}", file=sys.stderr)
        return 1
    platform_lib = flow_home / "platforms" / PLATFORM / "lib"
    slow_lib = platform_lib / "sg13g2_stdcell_slow_1p08V_125C.lib"
    fast_lib = platform_lib / "sg13g2_stdcell_fast_1p32V_m40C.lib"

    if WORK.exists():
        shutil.rmtree(WORK)  # from scratch
    WORK.mkdir(parents=True)
    cores = num_cores()
    env = dict(os.environ)
    env["FLOW_HOME"] = str(flow_home)
    cmd = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
           f"FLOW_HOME={flow_home}", f"NUM_CORES={cores}", f"OR_SEED={OR_SEED}"]
    start = time.time()
    # no '=' on the bench's own lines but the figures'
    print(f"flow: make -f {makefile}, DESIGN_CONFIG {CONFIG}, WORK_HOME {WORK}, "
          f"NUM_CORES {cores}, OR_SEED {OR_SEED}", flush=True)
    rc = run(cmd, WORK / "make.log", env)
    print(f"flow: make exit {rc} after {time.time() - start:.0f} s (log {WORK / 'make.log'})",
          flush=True)
    if rc != 0:
        print("flow_bench: the flow failed; see build/flow/make.log", file=sys.stderr)
        return 1

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    env.update(RESULTS_DIR=str(results), SLOW_LIB_FILES=str(slow_lib),
               FAST_LIB_FILES=str(fast_lib))
    sta_log = WORK / "final_sta.log"
    rc = run(["openroad", "-exit", "-no_init", "-threads", str(cores), str(STA_TCL)],
             sta_log, env)
    if rc != 0:
        print(f"flow_bench: final_sta.tcl failed (exit {rc}); see {sta_log}", file=sys.stderr)
        return 1

    try:
        fig = figures(read_text(logs / "5_2_route.log"),
                      read_text(reports / "5_route_drc.rpt"),
                      read_text(reports / "drt_antennas.log"),
                      read_text(sta_log),
                      read_text(logs / "6_report.json"))
    except ReportError as e:
        print(f"flow_bench: {e}", file=sys.stderr)
        return 1

    s = fig["slacks"]
    print(f"flow: routing DRC after detailed route {fig['drc']}, antenna nets "
          f"{fig['route_antenna']} after route, {fig['final_antenna']} on 6_final.odb")
    print("flow: slack (ns) setup slow {:.4f} fast {:.4f}, hold slow {:.4f} fast {:.4f}".format(
        s[("slow", "setup")], s[("fast", "setup")], s[("slow", "hold")], s[("fast", "hold")]))
    print(f"flow: {time.time() - start:.0f} s in all")
    print(f"violations = {fig['violations']}")
    print(f"setup_slack_ns = {fig['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {fig['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
