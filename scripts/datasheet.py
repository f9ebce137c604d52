#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots (doc/plots/*.png) from one sign-off run's own outputs.

usage: datasheet.py RUN_DIR RUN_NAME [DOC_DIR]
  RUN_DIR   the sign-off's folder of signoff/cantrim.toml (build/signoff/cantrim)
  RUN_NAME  words that name the run, printed under every table and figure (for example
            ".ci/run on commit abc1234")
  DOC_DIR   where to write (default doc)

Read: spec/values.csv (every row's figure at each corner and sample), each trim run's log and
files (codes, output offset, response, noise density, code trace), the tempco run's log, the
model run's log and curves, signoff/pending (what is not met) and doc/ctrl_phases.md (the trim
sequence). Every input is required: a missing file, figure or unparsed line stops the script
with an error (the plots made before it may stay; doc/datasheet.md is written last).
"""

import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cantrim_meas import MeasureError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLES = [f"tt_sample_{k}" for k in range(1, 6)]
FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan)\s*$")


class DatasheetError(Exception):
    """An input is missing or does not read."""


def figures(log):
    """The 'name = number' lines of a bench's log, as a dict; a name printed twice keeps a list."""
    path = Path(log)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    out = {}
    for line in path.read_text(errors="replace").splitlines():
        m = FIG.match(line.strip())
        if m:
            out.setdefault(m.group(1), []).append(float(m.group(2)))
    if not out:
        raise DatasheetError(f"{path}: no figures")
    return out


def one(figs, name, where):
    if name not in figs:
        raise DatasheetError(f"{where}: no figure {name}")
    return figs[name][0]


def read_values(path):
    """values.csv: {row: [(where, value, unit, netlist), ...]}."""
    if not Path(path).is_file():
        raise DatasheetError(f"missing {path}")
    rows = {}
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        need = {"row", "where", "value", "unit", "netlist"}
        if not reader.fieldnames or not need <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header {reader.fieldnames} lacks {sorted(need)}")
        for rec in reader:
            try:
                val = float(rec["value"])
            except ValueError as exc:
                raise DatasheetError(f"{path}: not a number: {rec}") from exc
            rows.setdefault(rec["row"], []).append((rec["where"], val, rec["unit"], rec["netlist"]))
    return rows


def read_limits(*paths):
    """The [[spec]] rows of the locked limits file and of the project's configuration, in order:
    {name: (about, min, max, unit, stretch)}."""
    import tomllib
    out = {}
    for path in paths:
        data = tomllib.loads(Path(path).read_text())
        for s in data.get("spec", []):
            out[s["name"]] = (s.get("about", ""), s.get("min"), s.get("max"), s.get("unit", ""), s.get("stretch", False))
    return out


def pending_keys(path):
    """signoff/pending: [(key, reason's first sentence)]."""
    out = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        first = reason.strip().split("; ")[0].split(". ")[0]
        out.append((key, first[:160] + ("..." if len(first) > 160 else "")))
    return out


def limit_text(lo, hi):
    if lo is not None and hi is not None:
        return f"{lo:g} ... {hi:g}"
    if lo is not None:
        return f">= {lo:g}"
    if hi is not None:
        return f"<= {hi:g}"
    return ""


def fmt(v):
    return f"{v:.4g}"


def plot_all(run, doc, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plots = doc / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    made = []

    def save(fig, name):
        fig.text(0.99, 0.01, run_name, ha="right", va="bottom", fontsize=6, color="0.4")
        fig.tight_layout(rect=(0, 0.03, 1, 1))
        fig.savefig(plots / name, dpi=90)
        plt.close(fig)
        made.append(name)

    # 1. response at the three corners (the trim's .ac at its codes)
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for c in CORNERS:
        f, (hm,) = read_wrdata(run / "spec" / "trim" / c / "ac_mag.txt", 1)
        ax.plot(f / 1e6, 20 * np.log10(hm), label=c)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("output / input pins (dB)")
    ax.set_ylim(-60, 5)
    ax.grid(True, alpha=0.3)
    ax.legend()
    ax.set_title("Response after the trim, each corner at its own codes")
    save(fig, "response.png")

    # 2. output noise density at tt
    f, (vn,) = read_wrdata(run / "spec" / "trim" / "tt" / "noise_out.txt", 1)
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(f / 1e6, vn * 1e9)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("output noise (nV/rtHz)")
    ax.grid(True, alpha=0.3)
    ax.set_title("Output noise density at tt, trimmed codes (.noise)")
    save(fig, "noise.png")

    # 3. the trim trace at tt: codes against time, from the transient
    t, vs = read_wrdata(run / "spec" / "trim" / "tt" / "tran_codes.txt", 13)
    vdd = max(float(np.max(v)) for v in vs)
    if vdd <= 0:
        raise DatasheetError("tran_codes.txt: no code bit ever high")
    bits = [(v > vdd / 2).astype(int) for v in vs]
    fcode = sum(bits[k] << (5 - k) for k in range(6)) + 0.5 * bits[6]
    qcode = sum(bits[7 + k] << (5 - k) for k in range(6))
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.step(t * 1e6, fcode, where="post", label="f code + fh/2")
    ax.step(t * 1e6, qcode, where="post", label="Q code")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("code")
    ax.grid(True, alpha=0.3)
    ax.legend()
    ax.set_title("Trim trace at tt (codes on the analog side)")
    save(fig, "trim_trace.png")

    # 4. centre against temperature at the 27 C codes (tempco)
    log = run / "spec" / "tempco" / "tt" / "command.log"
    if not log.is_file():
        raise DatasheetError(f"missing {log}")
    pts = re.findall(r"^# f0 at ([-0-9.]+) C: ([0-9.]+) MHz", log.read_text(), re.M)
    if len(pts) < 3:
        raise DatasheetError(f"{log}: fewer than three temperatures")
    temps = [float(a) for a, _ in pts]
    f0s = [float(b) for _, b in pts]
    fig, ax = plt.subplots(figsize=(5, 3))
    ax.plot(temps, f0s, "o-")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("centre frequency (MHz)")
    ax.grid(True, alpha=0.3)
    ax.set_title("Centre at the codes trimmed at 27 C (tt)")
    save(fig, "tempco.png")

    # 5. the model against the transistors (model bench: model_ac_fN.txt and model_core_fN.txt a code)
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for code in (0, 32, 63):
        fm, (hm,) = read_wrdata(run / "spec" / "model" / "tt" / f"model_ac_f{code}.txt", 1)
        ft, (ht,) = read_wrdata(run / "spec" / "model" / "tt" / f"model_core_f{code}.txt", 1)
        line, = ax.plot(ft / 1e6, 20 * np.log10(ht), label=f"transistors, f code {code}")
        ax.plot(fm / 1e6, 20 * np.log10(hm), "--", color=line.get_color(), label=f"model, f code {code}")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dB")
    ax.set_ylim(-40, 5)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=6)
    ax.set_title("Model against transistors (resonator extracted), Q code 32, tt")
    save(fig, "model.png")
    return made


PINS = [
    ("vdd, vss", "supply", "1.2 V (1.08 ... 1.32 V)"),
    ("ibias", "in", "PTAT bias current, 1.00 uA at 27 C"),
    ("inp, inn", "in", "filter input, differential around vcm; in the trim, the tester tone at 8 mV peak "
                       "differential through 1 kOhm a side"),
    ("outp, outn", "out", "filter output, differential around vcm; 200 fF a side"),
    ("vcm", "out", "the filter's common-mode reference"),
    ("clk", "in", "2.000 MHz tester clock, phase-locked to the trim tone (trim only)"),
    ("rst_n", "in", "reset, active low, asynchronous"),
    ("trim", "in", "1: run the trim; 0: use (codes from the code pins)"),
    ("fcp5 ... fcp0, fhp", "in", "frequency code and its half-LSB bit in use (fused)"),
    ("qcp5 ... qcp0", "in", "Q code in use (fused)"),
    ("done", "out", "1: the trim has finished (not: passed; read the status bits)"),
    ("sdo", "out", "serial shift-out of the codes and status after done"),
]

# where each row's figure comes from
VIEW_TRANSISTORS = "transistors: resonator extracted (C only), other blocks schematic"
VIEW = {"im3": "model", "model_f0": "model against transistors (resonator extracted)",
        "logic_bench": "RTL in Icarus", "logic_reset": "RTL in Icarus",
        "flow_violations": "routed (stock OpenROAD flow)", "flow_setup": "routed, slow and fast Liberty",
        "flow_hold": "routed, slow and fast Liberty"}


def corner_table(values, limits):
    lines = ["| row | limit | unit | tt | ss_cold | ff_hot | from |", "|---|---|---|---|---|---|---|"]
    for name, (about, lo, hi, unit, stretch) in limits.items():
        recs = values.get(name, [])
        by = {}
        for where, val, _, _ in recs:
            if where in CORNERS:
                by.setdefault(where, []).append(val)
        if not by:
            continue
        cells = []
        for c in CORNERS:
            v = by.get(c)
            if not v:
                cells.append("")
            elif len(v) == 1:
                cells.append(fmt(v[0]))
            else:
                cells.append(f"{fmt(min(v))} ... {fmt(max(v))}")
        tag = " (stretch)" if stretch else ""
        lines.append(f"| {name}{tag} | {limit_text(lo, hi)} | {unit} | " + " | ".join(cells)
                     + f" | {VIEW.get(name, VIEW_TRANSISTORS)} |")
    return "\n".join(lines)


def sample_figures(log):
    """A mismatch sample's trim figures, or the reason its run gave none (its log's first line):
    a sample whose run stopped is printed as stopped, with the reason, never left out."""
    path = Path(log)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    try:
        return figures(path)
    except DatasheetError:
        first = path.read_text(errors="replace").strip().splitlines()
        if not first or "failed" not in first[0]:
            raise
        return first[0].split(": ngspice failed")[0].strip() + ": " + " ".join(first[1:2]).strip()


def sample_table(values, limits, trims):
    """One line a sample: its codes and figures from its trim run's log, and the worst of the
    wrong-state deck's figure under the same sample (values.csv)."""
    cols = [("bw_khz", "bandwidth (kHz)", "{:.2f}"), ("gain_db", "gain at centre (dB)", "{:+.3f}"),
            ("q_bias_db", "q_bias (dB)", "{:+.3f}"), ("f0_mhz", "centre (MHz)", "{:.4f}"),
            ("out_offset_mv", "output offset (mV)", "{:+.2f}")]
    head = "| sample | f code, fh, Q code | " + " | ".join(c[1] for c in cols) + " | cm_state_mismatch (mV) |"
    lines = [head, "|" + "---|" * (3 + len(cols))]
    for k, smp in enumerate(SAMPLES, 1):
        fg = trims[smp]
        cm = [val for w, val, *_ in values.get("cm_state_mismatch", []) if w == f"tt sample {k}"]
        cm_text = fmt(max(cm)) if cm else "no value"
        if isinstance(fg, str):
            lines.append(f"| {k} | no value: the trim run stopped ({fg.split('/')[-1]}) |"
                         + " |" * len(cols) + f" {cm_text} |")
            continue
        codes = f"{one(fg, 'fcode', smp):.0f}, {one(fg, 'fh', smp):.0f}, {one(fg, 'qcode', smp):.0f}"
        cells = [form.format(one(fg, name, smp)) for name, _, form in cols]
        lines.append(f"| {k} | {codes} | " + " | ".join(cells) + f" | {cm_text} |")
    return "\n".join(lines)


def stopped_text(stopped):
    if not stopped:
        return ""
    return " (sample " + ", ".join(map(str, stopped)) + ": its trim run stopped, signoff/pending timestep_stop)"


def write(run, run_name, doc):
    values = read_values(run / "spec" / "values.csv")
    limits = read_limits(ROOT / "signoff" / "cantrim.limits.toml", ROOT / "signoff" / "cantrim.toml")
    trims = {c: figures(run / "spec" / "trim" / c / "command.log") for c in CORNERS}
    for smp in SAMPLES:
        trims[smp] = sample_figures(run / "spec" / "trim" / smp / "command.log")
    phases = ROOT / "doc" / "ctrl_phases.md"
    if not phases.is_file():
        raise DatasheetError(f"missing {phases}")
    tempco = figures(run / "spec" / "tempco" / "tt" / "command.log")
    pend = pending_keys(ROOT / "signoff" / "pending")
    plots = plot_all(run, doc, run_name)
    offsets = [one(trims[s], "out_offset_mv", s) for s in SAMPLES if not isinstance(trims[s], str)]
    stopped = [k for k, s in enumerate(SAMPLES, 1) if isinstance(trims[s], str)]

    codes = ["| corner | f code | fh | Q code | supply current in use (uA) | output offset (mV) |",
             "|---|---|---|---|---|---|"]
    for c in CORNERS:
        fg = trims[c]
        codes.append(f"| {c} | {one(fg, 'fcode', c):.0f} | {one(fg, 'fh', c):.0f} | {one(fg, 'qcode', c):.0f} | "
                     f"{one(fg, 'idd_ua', c):.2f} | {one(fg, 'out_offset_mv', c):+.3f} |")

    pins = ["| pin | direction | function |", "|---|---|---|"] + [f"| {a} | {b} | {c} |" for a, b, c in PINS]
    pend_lines = "\n".join(f"- `{k}`: {r}" for k, r in pend)
    figs = "\n\n".join(f"![{p}](plots/{p})" for p in plots)

    text = f"""# Cantrim datasheet

<!-- generated by scripts/datasheet.py (make datasheet) from {run_name}; do not edit by hand -->

Cantrim is a 2.000 MHz fourth-order Gm-C bandpass IF filter (200 kHz bandwidth) on IHP SG13G2,
1.2 V, under 80 uA. Two coupled gyrator resonators set the response; an on-chip
successive-approximation trim sets the centre frequency (6-bit f code and a half-LSB bit) and the
Q (6-bit Q code) against a 2.000 MHz tester tone, and shifts the codes out for fusing. In use the
codes come from the code pins. The trim must run at the supply that the part will use: at fixed
codes the centre moves with the supply, enough to leave the f0 row between 1.2 V and either end
of the 1.08 ... 1.32 V range.

Every figure below comes from one sign-off run: **{run_name}** (`signoff run
signoff/cantrim.toml`). Unless a row says otherwise, a figure is a transistor-level simulation
with the resonator drawn and extracted (layout/resonator.py; C only) and every other block from
its schematic netlist. ngspice's transient is noiseless: the noise row is from .noise.

## Pins

{chr(10).join(pins)}

## Trim sequence and shift-out

{phases.read_text().strip()}

## Electrical characteristics at the corners

tt: typical, 1.2 V, 27 C; ss_cold: slow, 1.08 V, -40 C (resistors and capacitors wcs); ff_hot:
fast, 1.32 V, 85 C (bcs). Each corner runs its own trim, then is measured at its own codes.

{corner_table(values, limits)}

What each row measures:

{chr(10).join(f"- {n}: {a[0]}" for n, a in limits.items() if n in values or n in VIEW)}

Trimmed codes, supply current and output offset in use (the trim run at each corner):

{chr(10).join(codes)}

## Under mismatch (five fixed-seed samples at tt)

{sample_table(values, limits, trims)}

The output offset in use (outp - outn, mean over the use window of the trim run) under mismatch
spans {min(offsets):+.2f} ... {max(offsets):+.2f} mV in the {len(offsets)} samples that ran to their end{stopped_text(stopped)}; the
project holds no limit on it (signoff/pending, out_offset).

## Stretch figures

- Centre-frequency drift, codes trimmed at 27 C held from -40 to 85 C (tt):
  {one(tempco, 'drift_pct', 'tempco'):.3f} % (at most 3).
- IM3 and the model's agreement: see the rows im3 and model_f0 above (model).

## Plots

{figs}

![layout](resonator_layout.png)

The drawn resonator (doc/resonator_layout.png, `make layout`).

## Not met or not built

From signoff/pending at the time of the run (each key with the start of its reason):

{pend_lines}
"""
    (doc / "datasheet.md").write_text(text)
    return text


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    run = Path(argv[1])
    doc = Path(argv[3]) if len(argv) == 4 else ROOT / "doc"
    try:
        write(run, argv[2], doc)
    except (DatasheetError, MeasureError, OSError) as exc:
        sys.exit(f"datasheet.py: {exc}")
    print(f"wrote {doc / 'datasheet.md'}")


if __name__ == "__main__":
    main(sys.argv)
