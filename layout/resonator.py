# resonator layout: one gyrator resonator of the Cantrim ladder (netlist/resonator.spice) drawn
# with klayout.db and the kit's PCells. Run by `make layout`:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/resonator.py
# writes build/gds/resonator.gds (never committed) and doc/resonator_layout.png (committed).
#
# Floorplan (x: gyr1 | gQ | gyr2, gyr2 the mirror image of gyr1; y: six device rows, MIMs on top):
#   - each device is one finger (ng = 1), its sources and drains strapped up into the channel
#     above its row, its gate down into the channel below; every net of a channel has its own
#     stretch of a Metal3 track there, and a net that appears in more than one channel has one
#     Metal4 spine at its own x that joins its tracks;
#   - gyr1's devices in their rows, gQ's in the middle of the same rows, gyr2's in the same rows
#     in mirrored order, so the two transconductors are mirror images about the cell's axis;
#   - each input pair split in halves, drawn A B B A (common centroid in the row);
#   - the self-cascode mirror units (ib diode, tail, sinks) interleaved in one row each for
#     their upper and lower devices, with a dummy unit at each end of those rows;
#   - C_A and C_B each drawn as two halves connected in antiparallel (top plate on ap, then on
#     an), so both nodes of a pair see the same plate-to-substrate capacitance; the transconductors'
#     common-mode MIMs beside them, gyr1's on the left and gyr2's on the right;
#   - ports labelled on their Metal3 tracks in the top cell.
# Device names, sizes and nets come from the schematic files; the placement below is this
# cell's own.
import os
import re
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.environ.get("CANTRIM_ROOT", os.getcwd())
OUT_GDS = os.environ.get("CANTRIM_GDS", os.path.join(ROOT, "build", "gds", "resonator.gds"))
OUT_PNG = os.environ.get("CANTRIM_PNG", os.path.join(ROOT, "doc", "resonator_layout.png"))

# ---------------------------------------------------------------- layers (SG13G2, drawing)
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.label": (30, 25),
}

# ---------------------------------------------------------------- rules used (um)
VIA = 0.19          # Via1..Via4 edge
PAD = 0.40          # metal pad around a lone via (area 0.16 >= 0.144 um2)
WIRE = 0.20         # Metal2 strap, Metal4 spine width (minimum 0.20)
TRACK_W = 0.28      # Metal3 track width
TRACK_P = 0.60      # track pitch (0.28 + 0.32 space)
SPINE_P = 1.20      # spine pitch (0.2 um spines 1 um apart: little coupling along the cell's height)
GAP = 0.50          # Activ to Activ between neighbouring devices in a row
TAP_EVERY = 12.0    # a substrate or well tap at least this often along a row (latch-up: 20 um)
LONG = 30.0         # a finger longer than this gets one more tap over its middle (LU.a: 20 um)

# ---------------------------------------------------------------- schematic
MOS_LINE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
MIM_LINE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", re.I)
SUB_LINE = re.compile(r"^(X\S+)\s+(.*)\s+(ota_gyr|ota_term)\s*$", re.I)


def um(text):
    """'12u' or '1.5e-06' -> um."""
    t = text.strip().lower()
    return float(t[:-1]) if t.endswith("u") else float(t) * 1e6


def params(text):
    return dict(re.findall(r"(\w+)=(\S+)", text))


def read_subckt(path, name):
    """Ports, MOS devices and MIMs of one subcircuit of a schematic file."""
    ports, mos, mims, subs, inside = [], [], [], [], False
    for line in open(path):
        line = line.strip()
        if line.lower().startswith(".subckt " + name + " "):
            ports, inside = line.split()[2:], True
            continue
        if not inside or line.startswith("*") or not line:
            continue
        if line.lower().startswith(".ends"):
            break
        m = MOS_LINE.match(line)
        if m:
            p = params(m.group(7))
            mos.append(dict(name=m.group(1), d=m.group(2), g=m.group(3), s=m.group(4), b=m.group(5),
                            kind=m.group(6).lower()[-4:], w=um(p["w"]), l=um(p["l"]),
                            m=int(p.get("m", "1"))))
            continue
        m = MIM_LINE.match(line)
        if m:
            p = params(m.group(4))
            mims.append(dict(name=m.group(1), top=m.group(2), bot=m.group(3), w=um(p["w"]), l=um(p["l"])))
            continue
        m = SUB_LINE.match(line)
        if m:
            subs.append(dict(name=m.group(1), nets=m.group(2).split(), cell=m.group(3).lower()))
    return ports, mos, mims, subs


NET = os.path.join(ROOT, "netlist")
RES_PORTS, _, RES_MIMS, RES_SUBS = read_subckt(os.path.join(NET, "resonator.spice"), "resonator")
CELLS = {c: read_subckt(os.path.join(NET, c + ".spice"), c) for c in ("ota_gyr", "ota_term")}
# an input pair device is drawn as two halves (w/2 each), A B B A
SPLIT = {("ota_gyr", "XMN_Pp"): 2, ("ota_gyr", "XMN_Pn"): 2,
         ("ota_term", "XMN_Pp"): 2, ("ota_term", "XMN_Pn"): 2}


class Unit:
    """One drawn finger: a unit of a schematic device (or a dummy) with resonator-level nets."""

    def __init__(self, kind, w, l, d, g, s, label):
        self.kind, self.w, self.l, self.d, self.g, self.s, self.label = kind, w, l, d, g, s, label


def instance_units():
    """inst -> device name -> list of Units (m copies, pair halves), nets at resonator level."""
    out = {}
    for sub in RES_SUBS:
        ports, mos, _, _ = CELLS[sub["cell"]]
        amap = dict(zip(ports, sub["nets"]))

        def net(n, inst=sub["name"]):
            return amap.get(n, inst.lower() + "_" + n)

        devs = {}
        for dv in mos:
            k = SPLIT.get((sub["cell"], dv["name"]), 1)
            devs[dv["name"]] = [Unit(dv["kind"], dv["w"] / k, dv["l"], net(dv["d"]), net(dv["g"]), net(dv["s"]),
                                     sub["name"] + "." + dv["name"])
                                for _ in range(dv["m"] * k)]
        out[sub["name"]] = devs
    return out


def instance_mims():
    """The MIMs of the resonator and of its transconductors, nets at resonator level."""
    out = [dict(m, top=m["top"], bot=m["bot"]) for m in RES_MIMS]
    for sub in RES_SUBS:
        ports, _, mims, _ = CELLS[sub["cell"]]
        amap = dict(zip(ports, sub["nets"]))
        for m in mims:
            out.append(dict(m, name=sub["name"] + "." + m["name"], top=amap.get(m["top"], m["top"]),
                            bot=amap.get(m["bot"], m["bot"])))
    return out


# ---------------------------------------------------------------- placement (this cell's own)
# Tokens: a device name takes that device's next unit; "dummy:DEV" draws a unit of DEV's size with
# every terminal on the bulk rail (LVS drops it); "tap" forces a substrate or well tap.
# gyr rows, left to right for gyr1 (gyr2 mirrored). Self-cascode uppers (16/1 um) in ROW_TALL,
# their lower devices (1/8 um) in the two LOW rows, in the same interleave.
G_UP = ["XMN_Bp", "XMN_Bn", "XMN_T", "XMN_D", "XMN_T", "XMN_D", "XMN_T", "XMN_D", "XMN_T", "XMN_D",
        "XMN_Bn", "XMN_Bp", "XMN_Bp", "XMN_Bn", "XMN_D", "XMN_T", "XMN_D", "XMN_T", "XMN_D", "XMN_T",
        "XMN_D", "XMN_T", "XMN_Bn", "XMN_Bp"]


# the input pairs and NMOS cascodes sit under the middle of their top sources (the fold nodes'
# tracks stay short)
PAIR_GAP = 30.0


def lowers(seq):
    return [t + "L" for t in seq]


GYR_ROWS = {
    "low1": ["dummy:XMN_DL"] + lowers(G_UP[:12]),
    "low2": lowers(G_UP[12:]) + ["dummy:XMN_DL"],
    "misc": ["XMN_CTpL", "XMN_CTnL", "XMN_CTnL", "XMN_CTpL", "XMN_PBL", "XMN_CFL", "XMN_NB", "XMN_NA",
             "XMN_S1", "XMN_S2", "XMN_S4", "XMN_S3"],
    "tall": ["dummy:XMN_D"] + G_UP + ["XMN_CTp", "XMN_CTn", "XMN_CTn", "XMN_CTp", "XMN_PB", "XMN_CF",
                                      "dummy:XMN_D"],
    "pair": ["XMN_Kp", "dummy:XMN_Pp", "XMN_Pp", "XMN_Pn", "XMN_Pn", "XMN_Pp", "dummy:XMN_Pp", "XMN_Kn",
             "gap:%g" % PAIR_GAP],
    "pmos": ["dummy:XMP_Tp"] + ["XMP_Tp", "XMP_Tn", "XMP_Tn", "XMP_Tp"] * 7 + ["dummy:XMP_Tp",
             "XMP_CM", "XMP_CX", "XMP_CM", "XMP_CX", "XMP_CX", "XMP_CM", "XMP_CX", "XMP_CM"],
    "plong": ["XMP_PB", "XMP_NB", "XMP_CMK", "XMP_Kp", "XMP_Kn"],
}
TERM_ROWS = {
    "low1": ["dummy:XMN_DL", "XMN_DL", "XMN_TL", "XMN_R1L", "XMN_TL", "XMN_DL", "dummy:XMN_DL"],
    "low2": ["XMN_O", "XMN_R2", "XMN_O", "XMN_O", "XMN_R2", "XMN_O", "XMN_O", "XMN_R2", "XMN_O", "XMN_O",
             "XMN_R2", "XMN_O", "XMN_PB"],
    "misc": ["XMN_Bp", "XMN_Bn", "XMN_Bn", "XMN_Bp", "XMN_Bp", "XMN_Bn", "XMN_Bn", "XMN_Bp", "XMN_NA", "XMN_NB"],
    "tall": ["dummy:XMN_D", "XMN_D", "XMN_T", "XMN_R1", "XMN_T", "XMN_D", "dummy:XMN_D"],
    "pair": ["XMN_RP", "XMN_Kp", "XMN_Np", "XMN_Pp", "XMN_Pn", "XMN_Pn", "XMN_Pp", "XMN_Nn", "XMN_Kn", "XMN_RK"],
    "pmos": ["XMP_Kp", "XMP_Tp", "XMP_R", "XMP_Tn", "XMP_Kn", "XMP_RK"],
    "plong": ["XMP_PB", "XMP_NB"],
}
# the filter nodes' spines: each differential pair side by side, A left of the axis and B right
# of it, 6 um apart, so that an A net never runs beside a B net for the cell's height (a
# capacitance from A to B is a phase error of the gyrator, which the Q trim must take up)
FILTER_NETS = ("ap", "an", "bp", "bn")
NEAR_P = ("_fp", "_bp")       # inner nets of a transconductor kept next to its row
NEAR_N = ("_fn", "_bn")
FIXED_SPINES = {"ap": -3.6, "an": -3.0, "bn": 3.0, "bp": 3.6}
# bottom to top. The fold nodes (pair drains, top sources, PMOS cascode sources) run through the
# pair, pmos and plong rows, each row as tall as its tallest finger: the short top sources sit in
# a row of their own so that their drain straps to the channel stay short (a fold node's strap
# beside the supply's across a 4 um row cost about 24 fF a node, which the Q trim must take up)
ROW_ORDER = ["low1", "low2", "misc", "tall", "pair", "pmos", "plong"]
ROW_KIND = {"low1": "nmos", "low2": "nmos", "misc": "nmos", "tall": "nmos", "pair": "nmos",
            "pmos": "pmos", "plong": "pmos"}
# MIMs left to right: gyr1's common-mode MIMs, C_A's halves, C_B's halves, gyr2's
MIM_ORDER = ["Xgyr1.XCMp", "Xgyr1.XCMn", "XCa1", "XCa2", "XCb1", "XCb2", "Xgyr2.XCMn", "Xgyr2.XCMp"]


def take_rows(units, rows, inst):
    """Resolve a row spec into Units, each schematic unit used exactly once."""
    left = {k: list(v) for k, v in units.items()}
    out = {}
    for row, toks in rows.items():
        seq = []
        for t in toks:
            if t.startswith("gap:"):
                seq.append(Unit("gap", 0.0, float(t[4:]), None, None, None, inst + ".gap"))
            elif t.startswith("dummy:"):
                ref = units[t[6:]][0]
                rail = "vss" if ref.kind == "nmos" else "vdd"
                seq.append(Unit(ref.kind, ref.w, ref.l, rail, rail, rail, inst + ".dummy"))
            else:
                if not left.get(t):
                    sys.exit(f"resonator.py: {inst} row {row}: no unit of {t} left")
                seq.append(left[t].pop(0))
        out[row] = seq
    rest = [k for k, v in left.items() if v]
    if rest:
        sys.exit(f"resonator.py: {inst}: units not placed: {rest}")
    return out


# ---------------------------------------------------------------- drawing
class Drawer:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.technology_name = "sg13g2"
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("resonator")
        self.li = {k: self.ly.layer(*v) for k, v in L.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.li[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def sq(self, layer, x, y, a):
        self.box(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)

    def via(self, cut, lower, upper, x, y):
        self.sq(cut, x, y, VIA)
        self.sq(lower, x, y, PAD)
        self.sq(upper, x, y, PAD)

    def pcell(self, name, **p):
        key = (name, tuple(sorted(p.items())))
        if key not in self.pcells:
            c = self.ly.create_cell(name, "SG13_dev", {k: v for k, v in p.items()})
            if c is None:
                sys.exit("resonator.py: the kit's PCell %s is not found (KLAYOUT_PATH)" % name)
            self.pcells[key] = c
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def fmt(v):
    return ("%.3f" % v).rstrip("0").rstrip(".") + "u"


class Channel:
    """Horizontal routing channel: terminals (x, net) reach their net's Metal3 track by Metal2."""

    def __init__(self, name, rail=None):
        self.name, self.terms, self.tracks, self.y0, self.rail = name, [], {}, None, rail

    def add(self, x, y, net):
        self.terms.append((x, y, net))


def build():
    dr = Drawer()
    units = instance_units()
    rows = {i: take_rows(units[i], GYR_ROWS if i != "XgQ" else TERM_ROWS, i) for i in units}
    # mirror gyr2's rows (and swap its fingers' source and drain sides)
    spines = {}          # net -> x
    chans = []
    row_geo = []
    # x extents: gyr1 | gQ | gyr2, each row centred on the axis
    def row_width(seq):
        x = 0.0
        since = TAP_EVERY
        for u in seq:
            if u.kind == "gap":
                x += u.l
                continue
            if since >= TAP_EVERY:
                x += 1.0 + GAP
                since = 0.0
            x += u.l + 0.68 + GAP
            since += u.l + 0.68 + GAP
        return x + 1.0 + GAP

    layout_rows = []
    for row in ROW_ORDER:
        seq = rows["Xgyr1"][row] + [None] + rows["XgQ"][row] + [None] + list(reversed(rows["Xgyr2"][row]))
        layout_rows.append((row, seq))
    widths = [row_width([u for u in s if u is not None]) for _, s in layout_rows]
    cell_w = max(widths) + 20.0
    # each row: gate channel below, devices, source/drain channel above
    placed = []   # (row, y_base, [(unit, x, mirrored)], taps)
    for (row, seq), wrow in zip(layout_rows, widths):
        rail = "vss" if ROW_KIND[row] == "nmos" else "vdd"
        gch = Channel(row + ".g", rail)
        sch = Channel(row + ".sd", rail)
        chans += [gch, sch]
        placed.append(dict(row=row, seq=seq, gch=gch, sch=sch, kind=ROW_KIND[row],
                           hmax=max(u.w for u in seq if u is not None and u.kind != "gap"), x0=(cell_w - wrow) / 2))
    mims = {m["name"]: m for m in instance_mims()}
    mch = Channel("mim")
    chans.append(mch)

    # place devices (x only now; y once the channels are sized)
    for p in placed:
        x = p["x0"]
        since = TAP_EVERY
        p["items"] = []
        half = 0
        for u in p["seq"]:
            if u is None:
                half += 1
                continue
            if u.kind == "gap":
                x += u.l
                continue
            if since >= TAP_EVERY:
                p["items"].append(("tap", None, x, False))
                x += 1.0 + GAP
                since = 0.0
            p["items"].append(("mos", u, x, half == 2))
            x += u.l + 0.68 + GAP
            since += u.l + 0.68 + GAP
        p["items"].append(("tap", None, x, False))

    # terminals per channel (x known); y of terminals set later relative to row base
    for p in placed:
        rail = "vss" if p["kind"] == "nmos" else "vdd"
        for kind, u, x, mir in p["items"]:
            if kind == "tap":
                p["sch"].add(x + 0.5, None, rail)
                continue
            left, right = x + 0.15, x + u.l + 0.53
            sd = (u.d, u.s) if mir else (u.s, u.d)
            p["sch"].add(left, None, sd[0])
            p["sch"].add(right, None, sd[1])
            p["gch"].add(x + 0.34 + u.l / 2, None, u.g)
            if u.l > LONG:
                p["sch"].add(x + 0.34 + u.l / 2, None, rail)
    # MIMs: x positions
    total = sum(mims[n]["w"] + 3.0 for n in MIM_ORDER)
    x = (cell_w - total) / 2
    mim_at = {}
    for n in MIM_ORDER:
        m = mims[n]
        mim_at[n] = x + 1.5
        # top plate terminal under the plate's left part, bottom plate's under its right part
        mch.add(x + 1.5 + 0.5 + 0.82, None, m["top"])
        mch.add(x + 1.5 + m["w"] - 0.8, None, m["bot"])
        x += m["w"] + 3.0

    # nets in more than one channel get a spine; its x near the middle of the net's terminals
    where = {}
    for c in chans:
        for x, _, n in c.terms:
            where.setdefault(n, {}).setdefault(c.name, []).append(x)
    axis = cell_w / 2
    for n, dx in FIXED_SPINES.items():
        spines[n] = axis + dx
    used = list(spines.values())
    for n in sorted(where, key=lambda k: (-len(where[k]), k)):
        if len(where[n]) < 2 or n in spines:
            continue
        xs = sorted(x for v in where[n].values() for x in v)
        want = xs[len(xs) // 2]
        k = 0
        while True:
            for cand in (want + k * SPINE_P, want - k * SPINE_P):
                if all(abs(cand - u) >= SPINE_P - 1e-6 for u in used):
                    break
            else:
                k += 1
                continue
            break
        spines[n] = round(cand / 0.005) * 0.005
        used.append(spines[n])

    # tracks: left-edge packing of each net's interval in each channel
    for c in chans:
        iv = {}
        for x, _, n in c.terms:
            lo, hi = iv.get(n, (x, x))
            iv[n] = (min(lo, x), max(hi, x))
        for n in list(iv):
            if n in spines:
                lo, hi = iv[n]
                iv[n] = (min(lo, spines[n]), max(hi, spines[n]))
        ends = []

        def pack(names):
            """Left-edge packing: a net takes the first track free over its whole interval."""
            for n in sorted(names, key=lambda k: iv[k][0]):
                lo, hi = iv[n]
                for t, e in enumerate(ends[first[0]:], first[0]):
                    if e + 1.0 < lo:
                        ends[t] = hi
                        c.tracks[n] = (t, lo, hi)
                        break
                else:
                    ends.append(hi)
                    c.tracks[n] = (len(ends) - 1, lo, hi)

        # the transconductors' fold nodes and cascode sources (their poles are the gyrators'
        # excess phase) on the tracks next to the row, the p side, a free track, the n side, a
        # free track: short straps, and no neighbour closer than 0.92 um along a fold track
        first = [0]
        near_p = [n for n in iv if n.endswith(NEAR_P)]
        near_n = [n for n in iv if n.endswith(NEAR_N)]
        for group in (near_p, near_n):
            if group:
                pack(group)
                ends.append(float("inf"))
                first[0] = len(ends)
        pack([k for k in iv if k not in FILTER_NETS and k != "vss" and k not in near_p + near_n])
        # the filter nodes on the channel's last tracks, each differential pair between two vss
        # shields (vss, ap, an, vss, bn, bp, vss): p and n see the same neighbours, and no A net
        # runs beside a B net along a channel
        pairs = [[n for n in pr if n in iv] for pr in (("ap", "an"), ("bn", "bp"))]
        pairs = [pr for pr in pairs if pr]
        if pairs:
            shield = (min(iv[n][0] for pr in pairs for n in pr) - 0.5, max(iv[n][1] for pr in pairs for n in pr) + 0.5)
            shield = (min(shield[0], spines["vss"]), max(shield[1], spines["vss"]))
            k = 0
            for pr in pairs:
                ends.append(shield[1])
                c.tracks[("vss", k)] = (len(ends) - 1,) + shield
                k += 1
                for n in pr:
                    ends.append(iv[n][1])
                    c.tracks[n] = (len(ends) - 1,) + iv[n]
            ends.append(shield[1])
            c.tracks[("vss", k)] = (len(ends) - 1,) + shield
        if "vss" in iv:
            ends.append(iv["vss"][1])
            c.tracks["vss"] = (len(ends) - 1,) + iv["vss"]
        c.ntracks = len(ends)
        if c.name.endswith(".g"):
            # a gate channel lies under its row: its first tracks are its top ones
            c.tracks = {k: (c.ntracks - 1 - t, lo, hi) for k, (t, lo, hi) in c.tracks.items()}
        if os.environ.get("CANTRIM_TRACKS"):
            for n, (t, lo, hi) in sorted(c.tracks.items(), key=lambda kv: kv[1]):
                print("track", c.name, t, n, round(lo, 2), round(hi, 2))
        c.height = c.ntracks * TRACK_P + 1.2

    # y stacking: gate channel, row, source/drain channel; then the MIM channel and the MIMs
    y = 0.0
    for p in placed:
        p["gch"].y0 = y
        y += p["gch"].height + 1.2          # gate pads reach 0.95 under the row
        p["y"] = y
        # source/drain pads reach 0.46 over the tallest finger, a tap over a long finger 1.5
        p["top"] = max([p["hmax"]] + [u.w + 1.5 for u in p["seq"] if u is not None and u.kind != "gap" and u.l > LONG])
        y += p["top"] + 0.8
        p["sch"].y0 = y
        y += p["sch"].height
    mch.y0 = y
    y += mch.height + 0.6
    mim_y = y + 3.6                         # top plate landings reach 3.2 under the plate

    def track_y(c, n):
        return c.y0 + 0.6 + c.tracks[n][0] * TRACK_P + TRACK_W / 2

    def strap(x, y, c, net):
        """Metal2 from a Via1 or via stack at (x, y) to net's track in channel c, with its Via2."""
        ty = track_y(c, net)
        end = 0.15 if ty > y else -0.15
        dr.box("Metal2", x - WIRE / 2, y - end, x + WIRE / 2, ty + end)
        dr.sq("Via2", x, ty, VIA)

    def stack_to_m2(x, y):
        """Vias from Metal5 down to Metal2 at (x, y), each with its pads."""
        for cut, lo, hi in (("Via4", "Metal4", "Metal5"), ("Via3", "Metal3", "Metal4"), ("Via2", "Metal2", "Metal3")):
            dr.via(cut, lo, hi, x, y)

    # ---- devices and their straps
    for p in placed:
        yb = p["y"]
        kind = p["kind"]
        rail = "vss" if kind == "nmos" else "vdd"
        x_lo = p["items"][0][2]
        x_hi = max(x + (1.0 if k == "tap" else u.l + 0.68) for k, u, x, _ in p["items"])
        prev = prev_w = None
        for k, u, x, mir in p["items"]:
            if k == "tap":
                prev = None
                tap = dr.pcell("ptap1" if kind == "nmos" else "ntap1", w="1u", l="1u")
                dr.place(tap, x, yb)
                dr.sq("Via1", x + 0.5, yb + 0.5, VIA)
                strap(x + 0.5, yb + 0.5, p["sch"], rail)
                continue
            dev = dr.pcell(kind, w=fmt(u.w), l=fmt(u.l), ng="1")
            dr.place(dev, x, yb)
            sd = (u.d, u.s) if mir else (u.s, u.d)
            for xc, net in ((x + 0.15, sd[0]), (x + u.l + 0.53, sd[1])):
                dr.box("Metal1", xc - 0.18, yb + u.w - 0.1, xc + 0.18, yb + u.w + 0.46)
                vy = yb + u.w + 0.23
                dr.sq("Via1", xc, vy, VIA)
                strap(xc, vy, p["sch"], net)
            gc = x + 0.34 + u.l / 2
            if u.l > LONG:
                tap = dr.pcell("ptap1" if kind == "nmos" else "ntap1", w="1u", l="1u")
                dr.place(tap, gc - 0.5, yb + u.w + 0.5)
                dr.sq("Via1", gc, yb + u.w + 1.0, VIA)
                strap(gc, yb + u.w + 1.0, p["sch"], rail)
            if kind == "pmos" and prev is not None:
                # one pSD over neighbouring fingers (their own pSD would leave a 0.14 um notch)
                dr.box("pSD", prev, yb - 0.3, x + 0.5, yb + min(u.w, prev_w) + 0.3)
            prev, prev_w = x + u.l + 0.5, u.w
            dr.box("GatPoly", x + 0.34, yb - 0.95, x + 0.34 + u.l, yb - 0.18)
            dr.sq("Cont", gc, yb - 0.72, 0.16)
            dr.box("Metal1", gc - 0.18, yb - 0.9, gc + 0.18, yb - 0.54)
            dr.sq("Via1", gc, yb - 0.72, VIA)
            strap(gc, yb - 0.72, p["gch"], u.g)
        if kind == "pmos":
            dr.box("NWell", x_lo - 0.6, yb - 0.6, x_hi + 0.6, yb + p["top"] + 0.6)

    # ---- MIMs and their terminals (stacks down to Metal2, then down into the MIM channel)
    for n in MIM_ORDER:
        m = mims[n]
        x0 = mim_at[n]
        cap = dr.pcell("cmim", w=fmt(m["w"]), l=fmt(m["l"]))
        dr.place(cap, x0, mim_y)
        # top plate: a TopMetal1 strip down to a landing on Metal5, then Via4 .. Via2
        xt = x0 + 0.5 + 0.82
        dr.box("TopMetal1", x0 + 0.5, mim_y + 1.2, x0 + 0.5 + 1.64, mim_y - 3.2)   # into the plate: the PCell's TopMetal1 starts up to 0.54 um in
        dr.box("Metal5", xt - 0.6, mim_y - 3.0, xt + 0.6, mim_y - 1.8)
        dr.sq("TopVia1", xt, mim_y - 2.4, 0.42)
        yt = mim_y - 2.4
        stack_to_m2(xt, yt)
        strap(xt, yt, mch, m["top"])
        # bottom plate: Via4 in the Metal5 margin under the plate's right part
        xb = x0 + m["w"] - 0.8
        yb = mim_y - 0.3
        stack_to_m2(xb, yb)
        strap(xb, yb, mch, m["bot"])

    # ---- tracks, spines, labels
    span = {}
    for c in chans:
        for key, (t, lo, hi) in c.tracks.items():
            n = key[0] if isinstance(key, tuple) else key
            ty = track_y(c, key)
            dr.box("Metal3", lo - 0.3, ty - TRACK_W / 2, hi + 0.3, ty + TRACK_W / 2)
            if n in spines:
                dr.sq("Via3", spines[n], ty, VIA)
                a, b = span.get(n, (ty, ty))
                span[n] = (min(a, ty), max(b, ty))
    for n, (a, b) in span.items():
        dr.box("Metal4", spines[n] - WIRE / 2, a - 0.15, spines[n] + WIRE / 2, b + 0.15)
    labelled = set()
    for c in chans:
        for n, (t, lo, hi) in c.tracks.items():
            if n in RES_PORTS and n not in labelled:
                dr.top.shapes(dr.li["Metal3.label"]).insert(db.DText(n, db.DTrans(lo, track_y(c, n))))
                labelled.add(n)
    missing = [n for n in RES_PORTS if n not in labelled]
    if missing:
        sys.exit("resonator.py: ports with no track: %s" % missing)
    return dr


def main():
    dr = build()
    os.makedirs(os.path.dirname(OUT_GDS), exist_ok=True)
    dr.ly.write(OUT_GDS)
    print("resonator.py: wrote", OUT_GDS, "bbox", dr.top.dbbox())
    # the committed picture: every drawn layer, hierarchy flattened, fitted to 1200 x 480 pixels
    view = lay.LayoutView()
    view.load_layout(OUT_GDS, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(OUT_PNG, 1200, 480)
    print("resonator.py: wrote", OUT_PNG)


main()
