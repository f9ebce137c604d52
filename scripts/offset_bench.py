"""Bench 'offset_use': the DC offsets of cantrim_core held in use at given codes, tone off.

cantrim_core as the trim bench's use deck builds it (trim_bench.core_body: iso off, gm_in full,
trim blocks off, the tester's sources and the pins' loads, the tone at 0 V), its operating point
taken as the trim bench takes it (an 80 us transient from zero, then op: OPTRAN). Prints
out_offset_mv (outp - outn), dc_a1_mv ... dc_b2_mv (each filter node's p - n, the figures the
trim bench prints from its use window), obuf_os_mv (outp - outn less A2's) and fold_CELL_mv
(fp - fn of each transconductor).

Where the netlist holds the schematic's device names (every cell schematic, or --schematic), it
also splits each transconductor's differential output current into its devices' terms
(DEVICE_TERMS), each referred to the cell's input through its pair's Gm: top_CELL_mv (top
sources), sink_CELL_mv (output sinks), pair_CELL_mv (the pair's own offset) and their sum
vos_CELL_mv, the input that nulls the cell's output current; gm_CELL_us (the ladder's Gm: output
current per side over the differential input), imb_CELL_pct (the pair's current imbalance) and
kcl_NODE_na (the cells' currents into each filter node, summed: about 0, nothing left out). The
DC balance then reads off: at B the driving gyrator (A to B) takes all of the node's current,
so V_A = -vos(gyr A to B) + gQ's offset current / Gm; likewise V_B = -vos(gyr B to A) + the
offset currents of gT (and gm_in) on A / Gm; the pins carry V_A2 + obuf_os_mv.

Codes: SIGNOFF_FCODE, SIGNOFF_FH and SIGNOFF_QCODE (--at) when all are set; else, under
mismatch, the sample's own trimmed codes from the record doc/mismatch.md (its row
CORNER_sample_SEED: the sign-off's draw and the second); else the trim's codes at tt (README). Exits non-zero when a simulation or a measurement fails.
"""

import os

from cantrim_meas import MeasureError, read_raw_last
from spice_run import ROOT, Corner, SimError, bench_exit, run_deck
from trim_bench import OPTRAN, core_body

# the trim under mismatch's record (make mismatch): each sample's trimmed codes by its seed;
# NOMINAL is the trim's result at tt without mismatch (README)
MISMATCH_RECORD = ROOT / "doc" / "mismatch.md"
NOMINAL = (25, 0, 23)

# filter nodes as core_body's deck names them (Xdut is cantrim_core)
NODES = {"a1": "xdut.a1", "b1": "xdut.xflt.b1", "a2": "xdut.xflt.a2", "b2": "xdut.xflt.b2"}
# each transconductor: instance path, its input node, the node it drives and whether its outputs
# are crossed onto that node (netlist/filter.spice, netlist/resonator.spice)
CELLS = {"gin": ("xdut.xflt.xgin", None, "a1", False),
         "gt1": ("xdut.xflt.xgt1", "a1", "a1", True),
         "gyr1_1": ("xdut.xflt.xres1.xgyr1", "a1", "b1", False),
         "gyr2_1": ("xdut.xflt.xres1.xgyr2", "b1", "a1", True),
         "gq1": ("xdut.xflt.xres1.xgq", "b1", "b1", True),
         "gyr1_2": ("xdut.xflt.xres2.xgyr1", "a2", "b2", False),
         "gyr2_2": ("xdut.xflt.xres2.xgyr2", "b2", "a2", True),
         "gq2": ("xdut.xflt.xres2.xgq", "b2", "b2", True),
         "gt2": ("xdut.xflt.xgt2", "a2", "a2", True)}
OBUF = "xdut.xflt.xbuf"
# a transconductor's differential output current, out of outp less out of outn:
#   (top_p - top_n) - (sink_p - sink_n) + (pair_p - pair_n)
# (pair_p: the pair device on inp, draining fn). obuf has two pairs and a CMFB share on its tops.
DEVICE_TERMS = {"top": (["xmp_tp"], ["xmp_tn"]), "sink": (["xmn_bp"], ["xmn_bn"]),
                "pair": (["xmn_pp"], ["xmn_pn"])}
OBUF_TERMS = {"top": (["xmp_tp", "xmp_cp"], ["xmp_tn", "xmp_cn"]), "sink": (["xmn_bp"], ["xmn_bn"]),
              "pair": (["xmn_ip"], ["xmn_in"]), "fb": (["xmn_fp"], ["xmn_fn"])}


def recorded_codes(text, where):
    """(fcode, fh, qcode) of run WHERE (e.g. tt_sample_3) in a record of the trim's runs
    (scripts/record_runs.py's tables); MeasureError when the run is not there, failed or unreadable."""
    cols = None
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells[0] == "where":
            cols = cells
        elif cols and cells[0] == where:
            try:
                return tuple(int(float(cells[cols.index(k)])) for k in ("fcode", "fh", "qcode"))
            except (ValueError, IndexError) as exc:
                raise MeasureError(f"the record's row {where} has no codes: {line.strip()!r}") from exc
    raise MeasureError(f"run {where} is not in the record")


def use_codes(env, record=None):
    """(fcode, fh, qcode, where they came from) for this run: the parameters when all three
    are set; else, under mismatch, the sample's codes in the record (text of doc/mismatch.md);
    else the trim's codes at tt."""
    keys = ("SIGNOFF_FCODE", "SIGNOFF_FH", "SIGNOFF_QCODE")
    if all(k in env for k in keys):
        try:
            codes = tuple(int(float(env[k])) for k in keys)
        except ValueError as exc:
            raise MeasureError(f"a code parameter is not a number: {exc}") from exc
        src = "parameters"
    elif env.get("SIGNOFF_SEED", "").strip():
        where = f"{env.get('SIGNOFF_CORNER', 'tt')}_sample_{env['SIGNOFF_SEED'].strip()}"
        if record is None:
            try:
                record = MISMATCH_RECORD.read_text()
            except OSError as exc:
                raise MeasureError(f"cannot read the mismatch record: {exc}") from exc
        codes, src = recorded_codes(record, where), f"{where}'s trimmed codes (doc/mismatch.md)"
    else:
        codes, src = NOMINAL, "the trim's codes at tt (README)"
    fcode, fh, qcode = codes
    if not (0 <= fcode <= 63 and fh in (0, 1) and 0 <= qcode <= 63):
        raise MeasureError(f"codes out of range: fc {fcode}, fh {fh}, qc {qcode}")
    return fcode, fh, qcode, src


def diff_mv(op, p, n):
    """p - n in mV from an operating point {node: V}; MeasureError when a node is missing."""
    for node in (p, n):
        if node not in op:
            raise MeasureError(f"node {node} is not in the operating point")
    return (op[p] - op[n]) * 1e3


def device_lines(schematic):
    """Control lines that echo each device's drain current (A) as 'dev PATH DEVICE VALUE', and
    each pair device's gm; empty without the schematic's device names."""
    if not schematic:
        return ""
    out = []
    cells = [(path, DEVICE_TERMS) for path, _, _, _ in CELLS.values()] + [(OBUF, OBUF_TERMS)]
    for path, terms in cells:
        for name, (plus, minus) in terms.items():
            for dev in plus + minus:
                kind = "pmos" if dev.startswith("xmp") else "nmos"
                ref = f"@n.{path}.{dev}.nsg13_lv_{kind}"
                out.append(f"let x = abs({ref}[ids])\necho \"dev {path} {dev} ids $&x\"")
                if name in ("pair", "fb"):
                    out.append(f"let x = {ref}[gm]\necho \"dev {path} {dev} gm $&x\"")
    return "\n".join(out)


def parse_devices(log):
    """{(path, device, quantity): value} from the 'dev' lines of the deck's log."""
    out = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 5 and parts[0] == "dev":
            try:
                out[(parts[1], parts[2], parts[3])] = float(parts[4])
            except ValueError as exc:
                raise MeasureError(f"unreadable device line: {line.strip()!r}") from exc
    return out


def pair_gm(gp, gn):
    """Differential transconductance of a pair whose halves have gm gp and gn (tail fixed):
    d(I_p - I_n)/d(V_inp - V_inn) = 2 gp gn / (gp + gn)."""
    if gp <= 0 or gn <= 0:
        raise MeasureError(f"pair_gm: a half has gm {gp:.3e}, {gn:.3e} S")
    return 2.0 * gp * gn / (gp + gn)


def cell_terms(dev, path, terms):
    """{term: I_plus - I_minus (A)} of one cell, and its pair's Gm (S)."""
    def cur(names):
        try:
            return sum(dev[(path, d, "ids")] for d in names)
        except KeyError as exc:
            raise MeasureError(f"no current for {exc.args[0]}") from exc
    out = {name: cur(plus) - cur(minus) for name, (plus, minus) in terms.items()}
    p, n = terms["pair"]
    try:
        gm = pair_gm(dev[(path, p[0], "gm")], dev[(path, n[0], "gm")])
    except KeyError as exc:
        raise MeasureError(f"no gm for {exc.args[0]}") from exc
    return out, gm


def imbalance_pct(dev, path, pair):
    """(I_p - I_n) / (I_p + I_n) of a pair, in percent: a weak-inversion pair's Gm falls by about
    its square (tanh: dI/dV goes as 1 - x^2), so 10 % costs 1 % of Gm."""
    try:
        plus, minus = (dev[(path, d, "ids")] for d in pair)
    except KeyError as exc:
        raise MeasureError(f"no current for {exc.args[0]}") from exc
    if plus + minus <= 0:
        raise MeasureError(f"{path}: the pair carries no current")
    return 100.0 * (plus - minus) / (plus + minus)


def out_current(t):
    """A transconductor's differential output current from its terms (see DEVICE_TERMS)."""
    return t["top"] - t["sink"] + t["pair"]


def deck(c, fcode, fh, qcode, schematic):
    return core_body(c, fcode, fh, qcode, "Cantrim in use: DC offsets at the given codes, tone off",
                     tone=False) + f""".control
set filetype=ascii
{OPTRAN}
op
write op.raw
{device_lines(schematic)}
.endc
.end
"""


def main():
    c = Corner()
    fcode, fh, qcode, src = use_codes(os.environ)
    try:
        netlist = open(c.netlist).read().lower()
    except OSError as exc:
        raise SimError(f"cannot read the sign-off's netlist: {exc}") from exc
    # the device terms need the schematic's device names: every cell schematic, or --schematic
    # (a drawn cell's extraction renumbers them)
    schematic = "xmp_tp " in netlist and "xmn_pp " in netlist
    log = run_deck(c.dir, "offset_use", deck(c, fcode, fh, qcode, schematic))
    op = read_raw_last(c.dir / "op.raw")
    print(f"# codes from {src}; seed {os.environ.get('SIGNOFF_SEED', 'none')}")
    print(f"fcode = {fcode}")
    print(f"fh = {fh}")
    print(f"qcode = {qcode}")
    out = diff_mv(op, "outp", "outn")
    node = {k: diff_mv(op, v + "p", v + "n") for k, v in NODES.items()}
    print(f"out_offset_mv = {out:.3f}")
    for k, v in node.items():
        print(f"dc_{k}_mv = {v:.3f}")
    print(f"obuf_os_mv = {out - node['a2']:.3f}")
    for name, (path, _, _, _) in CELLS.items():
        print(f"fold_{name}_mv = {diff_mv(op, path + '.fp', path + '.fn'):.3f}")
    print(f"fold_obuf_mv = {diff_mv(op, OBUF + '.fp', OBUF + '.fn'):.3f}")
    if not schematic:
        print("# device terms not printed: the netlist has no schematic device names (run with --schematic)")
        return 0
    dev = parse_devices(log)
    kcl = {k: 0.0 for k in NODES}
    for name, (path, inp, drives, crossed) in CELLS.items():
        t, gm = cell_terms(dev, path, DEVICE_TERMS)
        vin = diff_mv(op, "inp", "inn") if inp is None else node[inp]
        pair_os = t["pair"] / gm * 1e3 - vin
        print(f"# {name} ({path}): Gm {gm / 2 * 1e6:.2f} uS, input {vin:+.3f} mV, top {t['top'] * 1e9:+.2f} nA, "
              f"sink {t['sink'] * 1e9:+.2f} nA, pair {t['pair'] * 1e9:+.2f} nA")
        print(f"gm_{name}_us = {gm / 2 * 1e6:.3f}")
        print(f"top_{name}_mv = {t['top'] / gm * 1e3:.3f}")
        print(f"sink_{name}_mv = {-t['sink'] / gm * 1e3:.3f}")
        print(f"pair_{name}_mv = {pair_os:.3f}")
        print(f"vos_{name}_mv = {out_current(t) / gm * 1e3 - vin:.3f}")
        print(f"imb_{name}_pct = {imbalance_pct(dev, path, ('xmn_pp', 'xmn_pn')):.2f}")
        kcl[drives] += (-1.0 if crossed else 1.0) * out_current(t)
    for k, v in kcl.items():
        print(f"kcl_{k}_na = {v * 1e9:.3f}")
    # obuf: no DC current at its outputs, so (in pair) - (feedback pair) = -(top - sink); each
    # term referred to its pair's Gm, signed so that the four add up to obuf_os_mv
    t, gm = cell_terms(dev, OBUF, OBUF_TERMS)
    gm_fb = pair_gm(dev[(OBUF, "xmn_fp", "gm")], dev[(OBUF, "xmn_fn", "gm")])
    print(f"# obuf: input pair Gm {gm / 2 * 1e6:.2f} uS, feedback pair Gm {gm_fb / 2 * 1e6:.2f} uS, top {t['top'] * 1e9:+.2f} nA, "
          f"sink {t['sink'] * 1e9:+.2f} nA, input pair {t['pair'] * 1e9:+.2f} nA, feedback pair {t['fb'] * 1e9:+.2f} nA")
    print(f"top_obuf_mv = {t['top'] / gm_fb * 1e3:.3f}")
    print(f"sink_obuf_mv = {-t['sink'] / gm_fb * 1e3:.3f}")
    print(f"pair_obuf_mv = {t['pair'] / gm * 1e3 - node['a2']:.3f}")
    print(f"fbpair_obuf_mv = {-(t['fb'] / gm_fb * 1e3 - out):.3f}")
    print(f"imb_obuf_pct = {imbalance_pct(dev, OBUF, ('xmn_ip', 'xmn_in')):.2f}")
    return 0


if __name__ == "__main__":
    bench_exit(main, "offset bench")
