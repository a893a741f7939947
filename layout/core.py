"""core: the drawn core of the Algip pixel (the CTIA with its OTA, and the comparator).

Draws the cell `core` device for device as its netlists say, each device a PCell of the kit
(sg13_lv_nmos, sg13_lv_pmos, rhigh, cap_cmim), placed one at a time, and the wiring by hand:

- devices in rows, gates down, sources and drains up; between two rows a wiring channel whose
  lower Metal2 tracks take the drains and sources of the row below and whose upper tracks take the
  gates of the row above, each stub a straight Metal1 segment and a via;
- one Metal3 column a net joins its tracks across the channels; every port is labelled on it;
- the OTA's input pair as ABBA (each of XM1, XM2 two fingers drawn as two devices in parallel), the
  folding sources, cascodes and mirror side by side and mirrored about the pair's axis;
- Cint (XCi1..4, A) and Creset/CDS (XCr1..4, B) as eight cap_cmim units in one row over the
  devices, ABBA BAAB, top plates on two TopMetal1 combs, bottom plates on two Metal4 lines.

Run: $PYTHON_EXE layout/core.py [OUT.gds] [--png doc/core_layout.png]   (default build/layout/core.gds)
It prints the core's bounding box as core.box_um2.
"""
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ["KLAYOUT_PATH"] = KIT
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import klayout.db as db  # noqa: E402

sys.modules.setdefault("pya", db)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCells as the library SG13_dev)

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}

PORTS = "IN VOUT VINT VREF VTH INIT PHI_P PHI_A PHI_D CHP CHN COMP VBN VBP VCN VCP VDD VSS".split()

# rules used in the placement (um): Metal2 track pitch, Metal3 column pitch, gaps between devices
TRACK = 0.42      # Metal2 0.20 wide, 0.22 apart (Via1 0.19 with its end caps)
COLUMN = 0.46     # Metal3 0.20 wide, 0.26 apart
GAP = 0.34        # between two devices of one kind (Metal1 strips 0.15 in from their Activ)
WELL_GAP = 2.45   # between PMOS on different wells (NWell 0.31 over Activ, 1.8 of PWell between, NW.b1)
KIND_GAP = 0.70   # between NMOS and PMOS (NWell 0.31 over Activ, 0.31 to nActiv)

# ------------------------------------------------------------------------------
# Devices, row by row from the bottom: (instance, kind, w, l, ng, drain, gate, source, body)
# The names are the schematic's, flattened as the extraction names them (xctia/xota/...).
# ------------------------------------------------------------------------------
O, C, K = "xctia/xota/", "xctia/", "xcmp/"


def n(prefix, *names):
    return [name if name in PORTS else prefix + name.lower() for name in names]


def dev(prefix, inst, kind, w, l, ng, d, g, s, b):
    return (prefix + inst, kind, w, l, ng, *n(prefix, d, g, s, b))


def net_of(prefix, name):
    return n(prefix, name)[0]


ROWS = [
    # row 0, NMOS: the OTA's tail with its cascode-gate leg, the comparator's current sinks
    [dev(O, "XMg2", "nmos", 1, 2, 1, "GP", "VBN", "VSS", "VSS"),
     dev(O, "XMt", "nmos", 6, 2, 6, "T", "VBN", "VSS", "VSS"),
     ("tap", "ptap", "VSS"),
     dev(K, "XMt", "nmos", 1, 2, 1, "TAIL", "VBN", "VSS", "VSS"),
     dev(K, "XM6", "nmos", 1, 2, 1, "Y", "VBN", "S6a", "VSS"),
     dev(K, "XM6a", "nmos", 1, 2, 1, "S6a", "VBN", "S6", "VSS"),
     dev(K, "XM9n", "nmos", 1, 2, 1, "O9", "VBN", "VSS", "VSS")],
    # row 1, NMOS: cascodes, mirror and the ABBA input pair mirrored about its axis; switches and inverters
    [dev(O, "XMga", "nmos", 3.2, 1, 1, "GN", "GN", "GS", "VSS"),
     dev(O, "XMnc1", "nmos", 4, 1, 1, "D1", "GN", "N1", "VSS"),
     dev(O, "XMn1", "nmos", 0.6, 1, 1, "N1", "D1", "VSS", "VSS"),
     dev(O, "XM1a", "nmos", 3, 0.5, 1, "X1", "G1", "T", "VSS"),
     dev(O, "XM2a", "nmos", 3, 0.5, 1, "X2", "G2", "T", "VSS"),
     dev(O, "XM2b", "nmos", 3, 0.5, 1, "X2", "G2", "T", "VSS"),
     dev(O, "XM1b", "nmos", 3, 0.5, 1, "X1", "G1", "T", "VSS"),
     dev(O, "XMn2", "nmos", 0.6, 1, 1, "N2", "D1", "VSS", "VSS"),
     dev(O, "XMnc2", "nmos", 4, 1, 1, "OUT", "GN", "N2", "VSS"),
     ("tap", "ptap", "VSS"),
     dev(C, "XSatn", "nmos", 1.5, 0.13, 1, "PA", "PHI_P", "VTH", "VSS"),
     dev(C, "XIpn", "nmos", 0.3, 0.13, 1, "PHI_PB", "PHI_P", "VSS", "VSS"),
     dev(C, "XIan", "nmos", 0.3, 0.13, 1, "PHI_AB", "PHI_A", "VSS", "VSS"),
     dev(C, "XIdn", "nmos", 0.3, 0.13, 1, "PHI_DB", "PHI_D", "VSS", "VSS"),
     dev(C, "XIin", "nmos", 0.3, 0.13, 1, "INITB", "INIT", "VSS", "VSS"),
     dev(K, "XM1", "nmos", 2, 0.5, 1, "A", "INP", "TAIL", "VSS"),
     dev(K, "XM2", "nmos", 2, 0.5, 1, "X", "INM", "TAIL", "VSS"),
     dev(K, "XM6s", "nmos", 1, 0.13, 1, "S6", "INITB", "VSS", "VSS"),
     dev(K, "XM9", "nmos", 0.3, 0.13, 1, "COMP", "Y", "O9", "VSS"),
     dev(K, "XIn", "nmos", 0.3, 0.13, 1, "INITB", "INIT", "VSS", "VSS")],
    # row 2, PMOS on VDD: folding sources side by side and mirrored, output chopper, cascodes, gate legs
    [dev(O, "XMg1", "pmos", 2, 2, 1, "GN", "VBP", "VDD", "VDD"),
     dev(O, "XMp1", "pmos", 4.5, 1, 3, "X1", "VBP", "VDD", "VDD"),
     dev(O, "XSo1", "pmos", 0.5, 0.13, 1, "X1", "CHP", "F1", "VDD"),
     dev(O, "XSo3", "pmos", 0.5, 0.13, 1, "X1", "CHN", "F2", "VDD"),
     dev(O, "XMc1", "pmos", 1, 1, 1, "D1", "GP", "F1", "VDD"),
     ("tap", "ntap", "VDD"),
     dev(O, "XMc2", "pmos", 1, 1, 1, "OUT", "GP", "F2", "VDD"),
     dev(O, "XSo4", "pmos", 0.5, 0.13, 1, "X2", "CHN", "F1", "VDD"),
     dev(O, "XSo2", "pmos", 0.5, 0.13, 1, "X2", "CHP", "F2", "VDD"),
     dev(O, "XMp2", "pmos", 4.5, 1, 3, "X2", "VBP", "VDD", "VDD"),
     dev(O, "XMgp", "pmos", 1, 1, 1, "GP", "GP", "PS", "VDD"),
     dev(C, "XIpp", "pmos", 0.6, 0.13, 1, "PHI_PB", "PHI_P", "VDD", "VDD"),
     dev(C, "XIap", "pmos", 0.6, 0.13, 1, "PHI_AB", "PHI_A", "VDD", "VDD"),
     dev(C, "XIdp", "pmos", 0.6, 0.13, 1, "PHI_DB", "PHI_D", "VDD", "VDD"),
     dev(C, "XIip", "pmos", 0.6, 0.13, 1, "INITB", "INIT", "VDD", "VDD")],
    # row 3, PMOS on VREF: the input chopper and the charge-packet switches
    [dev(O, "XSi1", "pmos", 3, 0.13, 1, "G1", "CHP", "INP", "INP"),
     dev(O, "XSi3", "pmos", 3, 0.13, 1, "G1", "CHN", "INM", "INP"),
     ("tap", "ntap", "VREF"),
     dev(O, "XSi2", "pmos", 3, 0.13, 1, "G2", "CHP", "INM", "INP"),
     dev(O, "XSi4", "pmos", 3, 0.13, 1, "G2", "CHN", "INP", "INP"),
     dev(C, "XSatp", "pmos", 1.5, 0.13, 1, "PA", "PHI_PB", "VTH", "VREF"),
     dev(C, "XSbr", "pmos", 1.5, 0.13, 1, "PB", "PHI_PB", "VREF", "VREF"),
     dev(C, "XSar", "pmos", 1.5, 0.13, 1, "PA", "PHI_AB", "VREF", "VREF"),
     dev(C, "XSbi", "pmos", 1.5, 0.13, 1, "PB", "PHI_DB", "IN", "VREF"),
     dev(C, "XSr", "pmos", 1.5, 0.13, 1, "VINT", "INITB", "IN", "VREF"),
     ("tap", "ntap", "VDD"),
     dev(K, "XM3", "pmos", 0.5, 0.3, 1, "A", "A", "VDD", "VDD"),
     dev(K, "XM4", "pmos", 0.5, 0.3, 1, "X", "A", "VDD", "VDD"),
     dev(K, "XM5", "pmos", 0.5, 0.3, 1, "Y", "X", "VDD", "VDD"),
     dev(K, "XM7", "pmos", 0.3, 0.13, 1, "Y", "INITB", "VDD", "VDD"),
     dev(K, "XM8p", "pmos", 2, 2, 1, "O8", "VBP", "VDD", "VDD"),
     dev(K, "XM8", "pmos", 0.5, 0.13, 1, "COMP", "Y", "O8", "VDD"),
     dev(K, "XIp", "pmos", 0.6, 0.13, 1, "INITB", "INIT", "VDD", "VDD")],
]

# nets seen from the core: the OTA's and the comparator's ports are the ctia's and core's nets
ALIAS = {O + "inp": "VREF", O + "inm": "IN", O + "out": "VOUT", O + "chp": "CHP", O + "chn": "CHN",
         O + "vbn": "VBN", O + "vbp": "VBP", O + "vdd": "VDD", O + "vss": "VSS",
         K + "inp": "VINT", K + "inm": "VREF", K + "init": "INIT", K + "comp": "COMP", K + "vbn": "VBN",
         K + "vbp": "VBP", K + "vdd": "VDD", K + "vss": "VSS", C + "vint": "VINT", C + "in": "IN"}
for _prefix in (C, K):
    for _port in PORTS:
        ALIAS.setdefault(_prefix + _port.lower(), _port)


def net(name):
    return ALIAS.get(name, name)


# the gate legs' resistors, each drawn as series segments of one width (bodies in series add up)
RESISTORS = [(O + "XRg", net(O + "gs"), "VSS", 110.0), (O + "XRgp", "VDD", net(O + "ps"), 100.0)]
SEGMENTS = 4

# inner nets that the benches probe, labelled so that they keep their schematic names
PROBED = [C + "pb", C + "pa"] + [O + x for x in "t x1 x2 f1 f2 g1 g2 d1 n1 n2 gn gp".split()]


class Core:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("core")
        self.lib = db.Library.library_by_name("SG13_dev")
        self.cells = {}

    def layer(self, name):
        return self.ly.layer(*LAYERS[name]) if name in LAYERS else self.ly.layer(*name)

    def box(self, name, x1, y1, x2, y2):
        g = lambda v: round(v / 0.005) * 0.005  # the 5 nm drawing grid
        self.top.shapes(self.layer(name)).insert(db.DBox(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))

    def label(self, metal, text, x, y):
        self.top.shapes(self.ly.layer(*TEXT[metal])).insert(db.DText(text, x, y))

    def pcell(self, kind, params, x, y, rot=0):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.ly.create_cell(kind, "SG13_dev", dict(params)).cell_index()
        self.top.insert(db.DCellInstArray(self.cells[key], db.DCplxTrans(1, rot, False, x, y)))

    # vias, each with the enclosures of its two metals (end caps along the wire)
    def via1(self, x, y, horizontal_m1=True):
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        self.box("Metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def via2(self, x, y):
        self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)
        self.box("Metal3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def via3(self, x, y):
        self.box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        self.box("Metal4", x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def via4(self, x, y):
        self.box("Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal4", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.box("Metal5", x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def activ_width(l, ng):
    return ng * (l + 0.38) + 0.30


def place_rows(core, bases):
    """Places the rows at their bases; returns the stubs (net, x, y_from, 'sd' or 'g', row) and each row's top."""
    stubs, tops = [], []
    for index, row in enumerate(ROWS):
        y = bases[index]
        x, last, heights, wells = 0.0, None, [], []
        for item in row:
            if item[0] == "tap":
                kind, body = item[1], item[2]
                width, height = 0.36, 0.36
            else:
                inst, kind, w, l, ng, d, g, s, b = item
                d, g, s, body = map(net, (d, g, s, b))
                width, height = activ_width(l, ng), w / ng
            this = (kind in ("pmos", "ntap"), body if kind in ("pmos", "ntap") else None)
            if last is not None:
                x += (WELL_GAP if this[0] and last[0] else KIND_GAP) if this != last else 0.6 if item[0] == "tap" or tapped else GAP
            last, tapped = this, item[0] == "tap"
            if item[0] == "tap":
                core.box("Activ", x, 0 + y, x + width, y + height)
                core.box("Cont", x + 0.1, y + 0.1, x + 0.26, y + 0.26)
                core.box("Metal1", x + 0.1, y + 0.05, x + 0.26, y + 0.31)
                if kind == "ptap":
                    core.box("pSD", x - 0.18, y - 0.18, x + width + 0.18, y + height + 0.18)
                stubs.append((body, x + 0.18, y + 0.31, "sd", index))
            else:
                params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}
                core.pcell(kind, params, x, y)
                pitch = l + 0.38
                for k in range(ng + 1):
                    stubs.append((s if k % 2 == 0 else d, x + 0.15 + k * pitch, y + height, "sd", index))
                first, end = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
                cx = first + l / 2
                core.box("GatPoly", min(first, cx - 0.15), y - 0.55, max(end, cx + 0.15), y - 0.18)
                for k in range(ng):
                    core.box("GatPoly", first + k * pitch, y - 0.25, first + k * pitch + l, y)
                core.box("Cont", cx - 0.08, y - 0.44, cx + 0.08, y - 0.28)
                core.box("Metal1", cx - 0.13, y - 0.44, cx + 0.13, y - 0.28)
                stubs.append((g, cx, y - 0.36, "g", index))
            if this[0]:
                wells.append((body, x, x + width))
            heights.append(height)
            x += width
        # one NWell box a run of PMOS on the same well, over the PCells' own
        runs = []
        for body, x1, x2 in wells:
            if runs and runs[-1][0] == body and x1 - runs[-1][2] < 1.0:
                runs[-1][2] = x2
            else:
                runs.append([body, x1, x2])
        for body, x1, x2 in runs:
            core.box("NWell", x1 - 0.31, y - 0.31, x2 + 0.31, y + max(heights) + 0.31)
        tops.append(y + max(heights))
    return stubs, tops



def left_edge(intervals):
    """Packs (start, end, net) intervals onto as few tracks as they need, lowest first."""
    tracks = []
    for start, end, name in sorted(intervals):
        for track in tracks:
            if track[-1][1] + 0.25 <= start:
                track.append((start, end, name))
                break
        else:
            tracks.append([(start, end, name)])
    return tracks


def main():
    out = next((a for a in sys.argv[1:] if a.endswith(".gds")), "build/layout/core.gds")
    png = sys.argv[sys.argv.index("--png") + 1] if "--png" in sys.argv else None
    nrows = len(ROWS)
    # 1. where each net meets each channel: channel c lies below row c, channel nrows above the top row
    stubs, _ = place_rows(Core(), [0.0] * nrows)
    groups = {}
    for name, x, _, kind, r in stubs:
        groups.setdefault((r + 1 if kind == "sd" else r, kind), {}).setdefault(name, []).append(x)
    # 2. one Metal3 column a net that meets more than one channel half, or is a port, a plate or a resistor end
    RES, CAP = -1, nrows + 1  # the resistors lie below channel 0, the capacitors above the top channel
    span = {}
    for (c, _), nets in groups.items():
        for name, xs in nets.items():
            lo, hi, seen, all_x = span.get(name, (c, c, 0, []))
            span[name] = (min(lo, c), max(hi, c), seen + 1, all_x + xs)
    for name in ("VINT", "IN", "xctia/pb", "xctia/pa"):
        lo, hi, seen, xs = span[name]
        span[name] = (lo, CAP, seen + 1, xs)
    for _, a, b, _ in RESISTORS:
        for name in (a, b):
            lo, hi, seen, xs = span[name]
            span[name] = (RES, hi, seen + 1, xs)
    columns, taken = {}, {}
    # the resistors' ends take the columns at the left edge, the plates' four the next ones
    fixed = [name for _, a, b, _ in RESISTORS for name in (a, b)] + ["VINT", "IN", "xctia/pb", "xctia/pa"]
    for k, name in enumerate(dict.fromkeys(fixed)):
        columns[name] = -0.5 - k * COLUMN
        taken.setdefault(columns[name], []).append(span[name][:2])
    for name, (lo, hi, seen, xs) in sorted(span.items(), key=lambda item: -(item[1][1] - item[1][0])):
        if name in columns or (seen < 2 and name not in PORTS):
            continue
        want = sum(xs) / len(xs)
        for x in sorted((round(k * COLUMN, 3) for k in range(-4, 90)), key=lambda x: abs(x - want)):
            if x < -0.3 and x not in taken:
                continue
            if all(hi < a or lo > b for a, b in taken.get(x, [])) and all(abs(x - sx) > 0.3 for sx in ()):
                columns[name] = x
                taken.setdefault(x, []).append((lo, hi))
                break
    # 3. the tracks of each channel half
    plan = {}
    for (c, kind), nets in groups.items():
        intervals = []
        for name, xs in nets.items():
            xs = xs + ([columns[name]] if name in columns else [])
            a, b = min(xs) - 0.15, max(xs) + 0.15
            if b - a < 0.8:
                a, b = (a + b) / 2 - 0.4, (a + b) / 2 + 0.4
            intervals.append((a, b, name))
        plan[(c, kind)] = left_edge(intervals)
    # 4. the rows' bases: each channel as tall as its tracks
    heights = [max(w / ng for *_, w, l, ng, d, g, s, b in [i for i in row if i[0] != "tap"]) for row in ROWS]
    bases, track_y, y = [], {}, 0.0
    res_top = 0.0
    # resistor band: SEGMENTS segments a resistor, 0.86 apart, from y = 0.6
    res_y = [0.6 + k * 0.86 + (k // SEGMENTS) * 0.6 for k in range(SEGMENTS * len(RESISTORS))]
    y = res_y[-1] + 0.5 + 0.5
    for c in range(nrows + 1):
        sd, g = plan.get((c, "sd"), []), plan.get((c, "g"), [])
        y0 = y + (0.35 if c else 0.2)
        for k, track in enumerate(sd):
            track_y[(c, "sd", k)] = y0 + k * TRACK
        y0 += len(sd) * TRACK
        for k, track in enumerate(g):
            track_y[(c, "g", k)] = y0 + k * TRACK
        y0 += len(g) * TRACK
        if c < nrows:
            base = max(y0 - TRACK + 0.8, y + 1.3)
            bases.append(base)
            y = base + heights[c]
        else:
            y = y0
    top_y = y
    # 5. draw
    core = Core()
    stubs, tops = place_rows(core, bases)
    at = {}
    for (c, kind), tracks in plan.items():
        for k, track in enumerate(tracks):
            ty = track_y[(c, kind, k)]
            for a, b, name in track:
                core.box("Metal2", a, ty - 0.1, b, ty + 0.1)
                at.setdefault(name, []).append(((c, kind), ty, a, b))
    for name, x, y_from, kind, r in stubs:
        c = r + 1 if kind == "sd" else r
        ty = next(ty for (cc, kk), ty, a, b in at[name] if cc == c and kk == kind and a <= x <= b)
        core.box("Metal1", x - 0.08, min(y_from, ty), x + 0.08, max(y_from, ty))
        core.via1(x, ty)
    col_y = {name: [ty for _, ty, a, b in at.get(name, []) if a <= columns[name] <= b] for name in columns}
    # resistors: horizontal segments in series, both ends at the left
    x_res = 0.6
    for k, (inst, a, b, length) in enumerate(RESISTORS):
        seg = length / SEGMENTS
        ys = res_y[k * SEGMENTS:(k + 1) * SEGMENTS]
        for j, yy in enumerate(ys):
            core.pcell("rhigh", {"w": "0.5u", "l": f"{seg:g}u", "b": "0"}, x_res + seg, yy, rot=90)
        for j in range(SEGMENTS - 1):
            hx = x_res + seg + 0.28 if j % 2 == 0 else x_res - 0.28
            core.box("Metal1", hx - 0.13, ys[j] + 0.02, hx + 0.13, ys[j + 1] + 0.48)
        for name, yy in ((a, ys[0]), (b, ys[-1])):
            hy = yy + 0.25
            core.via1(x_res - 0.28, hy)
            core.box("Metal2", columns[name] - 0.1, hy - 0.1, x_res - 0.28, hy + 0.1)
            col_y[name].append(hy)
    # capacitors: ABBA BAAB in one row over the devices; A is Cint (VINT over IN), B is Creset/CDS (PB over PA)
    order = "ABBABAAB"
    pitch, x_c = 4.30, 0.6 - 0.0
    y_c = top_y - 6.1
    units = {"A": [f"{C}XCi{k}" for k in range(1, 5)], "B": [f"{C}XCr{k}" for k in range(1, 5)]}
    bus = {"A": (y_c + 4.345, y_c + 5.985), "B": (y_c - 3.095, y_c - 1.455)}
    line = {"A": y_c + 3.24, "B": y_c - 0.35}
    plates = {"A": ("VINT", "IN"), "B": ("xctia/pb", "xctia/pa")}
    for k, which in enumerate(order):
        x = x_c + k * pitch
        core.pcell("cmim", {"w": "2.89u", "l": "2.89u"}, x, y_c)
        y1, y2 = (y_c + 2.705, bus["A"][0]) if which == "A" else (bus["B"][1], y_c + 0.185)
        core.box("TopMetal1", x + 0.185, y1 - 0.1, x + 2.705, y2 + 0.1)
        core.via4(x + 1.445, line[which])
    for which in "AB":
        core.box("TopMetal1", x_c + 0.185, bus[which][0], x_c + 7 * pitch + 2.705, bus[which][1])
        core.box("Metal4", x_c - 0.6, line[which] - 0.15, x_c + 7 * pitch + 3.49, line[which] + 0.15)
        top, bottom = plates[which]
        # the top plate's comb comes down at its column, left of the array
        dy = sum(bus[which]) / 2
        cx = columns[top]
        core.box("TopMetal1", cx - 0.82, bus[which][0], x_c + 0.185, bus[which][1])
        core.box("TopVia1", cx - 0.21, dy - 0.21, cx + 0.21, dy + 0.21)
        core.box("Metal5", cx - 0.31, dy - 0.31, cx + 0.31, dy + 0.31)
        core.via4(cx, dy)
        core.via3(cx, dy)
        col_y[top].append(dy)
        bx = columns[bottom]
        core.box("Metal4", bx - 0.15, line[which] - 0.15, x_c, line[which] + 0.15)
        core.via3(bx, line[which])
        col_y[bottom].append(line[which])
    # 6. the columns, with a Via2 on each of their tracks
    for name, x in columns.items():
        ys = sorted(col_y[name])
        if not ys:
            continue
        lo, hi = ys[0], ys[-1]
        if hi - lo < 0.75:
            lo, hi = (lo + hi) / 2 - 0.38, (lo + hi) / 2 + 0.38
        core.box("Metal3", x - 0.1, lo - 0.145, x + 0.1, hi + 0.145)
        for yy in col_y[name]:
            if name in at and any(abs(yy - ty) < 1e-6 for _, ty, _, _ in at[name]) or yy not in (line.values()):
                core.via2(x, yy) if any(abs(yy - ty) < 1e-6 for _, ty, _, _ in at.get(name, [])) or yy < bases[0] else None
        if name in PORTS:
            core.label("Metal3", name, x, ys[0])
    box0 = core.top.dbbox()
    for name in PROBED:
        if name in at:
            _, ty, a, b = at[name][0]
            core.label("Metal2", name, (a + b) / 2, ty)
    # VCN and VCP reach the core for the OTA, whose cascodes take their gates from local legs: pins only
    for k, name in enumerate(p for p in PORTS if p not in columns):
        x = box0.right - 1.0 - k * 1.0
        core.box("Metal3", x - 0.1, top_y - 0.9, x + 0.1, top_y)
        core.label("Metal3", name, x, top_y - 0.45)
    box = core.top.dbbox()
    print(f"core.box_um2 = {box.width() * box.height():.1f}  ({box.width():.2f} x {box.height():.2f} um)")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    core.ly.write(out)


if __name__ == "__main__":
    main()
