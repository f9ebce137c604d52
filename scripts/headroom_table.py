"""Write doc/headroom.md from the runs of benches/blocks/headroom.sp (make headroom).

Usage: python3 scripts/headroom_table.py OUT_FOLDER DOC_FILE

Reads OUT_FOLDER/spec/headroom/CORNER/run.log for the corners ss_cold and ff_hot. The deck prints,
per device, a line `# CASE DEVICE [diode|capacitor|lower]` and then the figures vds_mv, vdss_mv and
margin_mv; per case `# CASE worst DEVICE` and worst_margin_mv. Each case's devices are checked
against the subcircuit in netlist/CELL.spice (every transistor printed, none extra; a note
`diode` only on a device with its gate on its drain, `capacitor` only on one with its source on
its drain, `lower` only on the lower device of a self-cascode unit: its drain is the source of
another device with the same gate) and each worst_margin_mv against the judged devices' margins. Any missing or garbled
run fails (exit 1) and leaves DOC_FILE as it was.
"""

import re
import sys
from pathlib import Path

LIMIT_MV = 60.0
CORNERS = ("ss_cold", "ff_hot")
# case printed by the deck -> (cell, what it is)
CASES = {
    "ota_gyr": ("ota_gyr", "ota_gyr, tail 2.40 uA (nominal)"),
    "ota_gyr_f63": ("ota_gyr", "ota_gyr, tail 3.00 uA (f code 63, 1.25 x)"),
    "ota_term_t015": ("ota_term", "ota_term, tail 0.15 uA, ibo 0.30 uA"),
    "ota_term_t045": ("ota_term", "ota_term, tail 0.45 uA, ibo 0.30 uA"),
    "obuf": ("obuf", "obuf, ib 1.00 uA"),
}
NOTES = ("diode", "capacitor", "lower")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
DEVICE = re.compile(r"^# (\w+) (xm[np]_\w+)(?: (\w+))?\s*$")
WORST = re.compile(r"^# (\w+) worst (xm[np]_\w+)\s*$")
OUTPUTS = re.compile(r"^# (\w+) outputs (\S+) (\S+) V\s*$")
CIRCUIT = re.compile(r"^Circuit: \* run at (\w+), (\S+) v, (\S+) c(.*)$", re.IGNORECASE)
# corner -> the process its run must name in the deck's title line (signoff's header)
PROCESS = {"ss_cold": "ss", "ff_hot": "ff"}
PER_DEVICE = ("vds_mv", "vdss_mv", "margin_mv")


class HeadroomError(Exception):
    """A run log or netlist cannot be read as the deck writes it."""


def parse_log(text, where="log"):
    """{case: {"devices": {dev: {...}}, "worst": (dev, mv), "outputs": (p, n)}} in print order,
    and the corner's supply and temperature as the log names them."""
    cases, head = {}, {}
    current, expect = None, []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        m = CIRCUIT.match(line)
        if m:
            head = {"process": m.group(1), "vdd": m.group(2), "temp": m.group(3),
                    "rest": m.group(4).strip(" ,")}
            continue
        m = OUTPUTS.match(line)
        if m:
            try:
                out = (float(m.group(2)), float(m.group(3)))
            except ValueError as err:
                raise HeadroomError(f"{where}:{n}: output levels not numbers: {line}") from err
            cases.setdefault(m.group(1), _case())["outputs"] = out
            continue
        m = WORST.match(line) or DEVICE.match(line)
        if m:
            if expect:
                raise HeadroomError(f"{where}:{n}: {current} lacks {', '.join(expect)}")
            case = cases.setdefault(m.group(1), _case())
            if line.split()[2] == "worst":
                if case["worst"] is not None:
                    raise HeadroomError(f"{where}:{n}: second worst line for {m.group(1)}")
                case["worst"] = [m.group(2), None]
                current, expect = (m.group(1), "worst"), ["worst_margin_mv"]
            else:
                dev, note = m.group(2), m.group(3) or ""
                if note and note not in NOTES:
                    raise HeadroomError(f"{where}:{n}: unknown note {note!r} on {dev}")
                if dev in case["devices"]:
                    raise HeadroomError(f"{where}:{n}: {dev} printed twice in {m.group(1)}")
                case["devices"][dev] = {"note": note}
                current, expect = (m.group(1), dev), list(PER_DEVICE)
            continue
        m = FIGURE.match(line)
        if m and m.group(1) in PER_DEVICE + ("worst_margin_mv",):
            if not expect or m.group(1) != expect[0]:
                raise HeadroomError(f"{where}:{n}: {m.group(1)} out of place")
            expect.pop(0)
            val = float(m.group(2))
            case_name, key = current
            if key == "worst":
                cases[case_name]["worst"][1] = val
            else:
                cases[case_name]["devices"][key][m.group(1)] = val
            continue
        if re.match(r"^(vds_mv|vdss_mv|margin_mv|worst_margin_mv)\b", line):
            raise HeadroomError(f"{where}:{n}: garbled figure: {line}")
        if line.startswith("Error"):
            raise HeadroomError(f"{where}:{n}: ngspice: {line}")
    if expect:
        raise HeadroomError(f"{where}: ends inside {current}: lacks {', '.join(expect)}")
    return cases, head


def _case():
    return {"devices": {}, "worst": None, "outputs": None}


def netlist_devices(text, cell):
    """[(name, drain, gate, source)] of the transistors of subcircuit CELL, in netlist order."""
    devs, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        low = [w.lower() for w in words]
        if low[0] == ".subckt" and len(low) > 1 and low[1] == cell:
            inside = True
        elif low[0] == ".ends" and inside:
            return devs
        elif inside and low[0].startswith("xm") and len(words) >= 6:
            devs.append((words[0][1:], low[1], low[2], low[3]))
    raise HeadroomError(f"subcircuit {cell} not found (or has no .ends)")


def check_case(case_name, case, devices, where):
    """The case's printed devices are the netlist's, notes fit the connections, worst fits."""
    printed = set(case["devices"])
    names = {f"x{d[0].lower()}" for d in devices}
    if printed != names:
        miss = sorted(names - printed)
        extra = sorted(printed - names)
        raise HeadroomError(f"{where}: {case_name}: devices not printed {miss}, unknown {extra}")
    for name, drain, gate, source in devices:
        note = case["devices"][f"x{name.lower()}"]["note"]
        lower = any(g2 == gate and s2 == drain for n2, _, g2, s2 in devices if n2 != name)
        want = "diode" if gate == drain else "capacitor" if source == drain else "lower" if lower else ""
        if note != want:
            raise HeadroomError(f"{where}: {case_name}: {name} printed as {note or 'judged'}, "
                                f"netlist makes it {want or 'judged'}")
    if case["worst"] is None:
        raise HeadroomError(f"{where}: {case_name}: no worst_margin_mv")
    judged = {d: v["margin_mv"] for d, v in case["devices"].items() if not v["note"]}
    wdev, wval = case["worst"]
    low = min(judged.values())
    if wdev not in judged or judged[wdev] != wval or wval > low:
        raise HeadroomError(f"{where}: {case_name}: worst_margin_mv {wval} ({wdev}) is not the "
                            f"least judged margin {low}")


def collect(out_folder, netlist_dir):
    """{corner: (cases, head)} for both corners, each checked against the netlists."""
    texts = {}
    for cell in {c for c, _ in CASES.values()}:
        path = Path(netlist_dir) / f"{cell}.spice"
        if not path.is_file():
            raise HeadroomError(f"{path} missing")
        texts[cell] = netlist_devices(path.read_text(), cell)
    runs = {}
    for corner in CORNERS:
        log = Path(out_folder) / "spec" / "headroom" / corner / "run.log"
        if not log.is_file():
            raise HeadroomError(f"{log} missing: was `make headroom` run?")
        cases, head = parse_log(log.read_text(errors="replace"), str(log))
        if head.get("process") != PROCESS[corner]:
            raise HeadroomError(f"{log}: no 'run at {PROCESS[corner]}' circuit line")
        for case_name, (cell, _) in CASES.items():
            if case_name not in cases or not cases[case_name]["devices"]:
                raise HeadroomError(f"{log}: case {case_name} missing")
            check_case(case_name, cases[case_name], texts[cell], str(log))
        extra = set(cases) - set(CASES)
        if extra:
            raise HeadroomError(f"{log}: unknown cases {sorted(extra)}")
        runs[corner] = (cases, head)
    return runs, texts


def markdown(runs, texts):
    heads = {c: runs[c][1] for c in CORNERS}
    corner_txt = "; ".join(f"{c} = mos_{heads[c]['process']}, {heads[c]['vdd']} V, "
                           f"{heads[c]['temp']} C, {heads[c]['rest']}" for c in CORNERS)
    lines = [
        "# Headroom: ota_gyr, ota_term, obuf", "",
        "Generated by scripts/headroom_table.py from the runs of `make headroom` (the bench",
        "benches/blocks/headroom.sp at ss_cold and ff_hot, schematic netlists with their device",
        "names: `signoff sim benches/blocks/blocks.toml headroom --corner ss_cold,ff_hot --schematic`).",
        "Do not edit: rerun `make headroom`.", "",
        "Each device's saturation margin, margin = VDS - max(VDSsat, 4 UT) (VDS and VDSsat are the",
        "PSP model's `vds` and `vdss` at the operating point; 4 UT is the weak-inversion limit at the",
        "corner's temperature), from `.op` with the outputs at vcm + 25 mV (outp) and vcm - 25 mV",
        "(outn), vcm = 0.55 V. ota_gyr and ota_term: inputs at vcm, a floating 50 mV source across",
        "the outputs, and the outputs' common mode held as in the filter: by ota_gyr's own CMFB, and",
        "for ota_term (no CMFB of its own) by an ota_gyr driving the same node (tail 2.40 uA, inputs",
        "at vcm). obuf: loop closed as in netlist/filter.spice (feedback inputs on its outputs, cmo",
        "on cmi), inputs at vcm +/- 25 mV. Bias currents PTAT (value at 27 C scaled by",
        "(273.15 + T)/300.15). Limit: 60 mV on every judged device (shared plan, section 2).",
        f"Corners as run: {corner_txt}.",
        "",
        "Not judged (listed with their note): diode-connected devices (gate on drain: saturated",
        "by construction) and the neutralisers MN_Np/MN_Nn of ota_term (source on drain:",
        "capacitors) and the lower devices of the self-cascode units (drain on the source of the",
        "upper device, same gate: their VDS is set by the pair, 0.1 to 0.2 V, by design; the unit's",
        "saturation is its upper device's, which is judged). The cascodes of the high-swing cascoded diodes (MP_CMK on ota_gyr's CMFB",
        "diode MP_CM, MP_RK on the PMOS reference diode MP_R of ota_term and obuf) are judged:",
        "their VDS is the VSG of the diode device below them less that device's VDS, so they are",
        "the first to leave saturation when the PMOS VSG falls (fast and hot).", "",
        "## Worst judged margin per case", "",
        "| case | worst ss_cold | worst ff_hot |", "|---|---|---|",
    ]
    misses = []
    for case_name, (cell, about) in CASES.items():
        row = [about]
        for corner in CORNERS:
            case = runs[corner][0][case_name]
            wdev, wval = case["worst"]
            row.append(f"{wval:.0f} mV ({_name(wdev, texts[cell])})")
        lines.append("| " + " | ".join(row) + " |")
        for name, *_ in texts[cell]:
            for corner in CORNERS:
                d = runs[corner][0][case_name]["devices"][f"x{name.lower()}"]
                if not d["note"] and d["margin_mv"] < LIMIT_MV:
                    misses.append(f"- {about}: {name} at {corner}, VDS {d['vds_mv']:.0f} mV, "
                                  f"VDSsat {d['vdss_mv']:.0f} mV, margin {d['margin_mv']:.0f} mV")
    lines += ["", "## Misses (judged devices below 60 mV)", ""]
    lines += misses if misses else ["None."]
    lines += ["", "## Output levels as run", "",
              "The outputs' common mode is the holding CMFB's own (a few mV from vcm); the",
              "difference is the forced 50 mV (obuf: its closed loop's).", "",
              "| case | outp / outn ss_cold | outp / outn ff_hot |", "|---|---|---|"]
    for case_name, (_, about) in CASES.items():
        row = [about]
        for corner in CORNERS:
            out = runs[corner][0][case_name]["outputs"]
            row.append(f"{out[0]:.4f} / {out[1]:.4f} V" if out else "not printed")
        lines.append("| " + " | ".join(row) + " |")
    for case_name, (cell, about) in CASES.items():
        lines += ["", f"### {about}", "",
                  "| device | VDS ss_cold | margin ss_cold | VDS ff_hot | margin ff_hot | note |",
                  "|---|---|---|---|---|---|"]
        for name, *_ in texts[cell]:
            cells, low = [name], None
            note = ""
            for corner in CORNERS:
                d = runs[corner][0][case_name]["devices"][f"x{name.lower()}"]
                cells += [f"{d['vds_mv'] / 1000:.3f}", f"{d['margin_mv']:.0f} mV"]
                note = d["note"]
                low = d["margin_mv"] if low is None else min(low, d["margin_mv"])
            if not note and low < LIMIT_MV:
                note = "BELOW 60 mV"
            lines.append("| " + " | ".join(cells + [note]) + " |")
    return "\n".join(lines) + "\n"


def _name(dev, devices):
    return next((n for n, *_ in devices if f"x{n.lower()}" == dev), dev)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    root = Path(__file__).resolve().parent.parent
    try:
        runs, texts = collect(argv[1], root / "netlist")
        text = markdown(runs, texts)
    except HeadroomError as err:
        print(f"headroom_table: {err}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
