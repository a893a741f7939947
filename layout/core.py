"""core: the drawn core of the Algip pixel (the CTIA with its OTA, and the comparator).

Draws the cell `core` device for device as its netlists say, each device a PCell of the kit
(sg13_lv_nmos, sg13_lv_pmos, rhigh, cap_cmim), placed one at a time, and the wiring by hand:

- devices in four rows, gates down, sources and drains up, in the order written below; between two
  rows a wiring channel whose Metal2 tracks the drains and sources of the row below fill from the
  bottom and the gates of the row above from the top, one track shared where their stubs allow, each
  stub a straight Metal1 segment and a via;
- one Metal3 column a net joins its tracks across the channels; every port is labelled on it;
- the OTA's input pair as ABBA (each of XM1, XM2 two fingers drawn as two devices in parallel), the
  folding sources, cascodes and mirror side by side and mirrored about the pair's axis;
- the two rhigh resistors of the cascode-gate legs in the channels, under the tracks, in horizontal
  segments linked at their ends;
- Cint (XCi1..4, A) and Creset/CDS (XCr1..4, B) as eight cap_cmim units in a 2 x 4 common-centroid
  array over the devices, ABBA over BAAB; top plates on TopMetal1 combs, bottom plates on Metal4 lines.

Run: $PYTHON_EXE layout/core.py [OUT.gds]   (default build/layout/core.gds); the picture: layout/plot.py
It prints the core's bounding box as core.box_um2.
"""
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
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
    # The order in each row is the one of fewest tracks found for this netlist, within the matching: the
    # OTA's blocks as drawn, each well's devices together, every device within reach of a tap (LU.a, LU.b)
    # row 0, NMOS: the OTA's tail (four 1.5 um fingers, for the mirror chopper's room) with its cascode-gate
    # leg, the comparator's current sinks, the mirror chopper
    [dev(K, "XMt", "nmos", 1, 2, 1, "TAIL", "VBN", "VSS", "VSS"),
     dev(O, "XMt", "nmos", 6, 2, 4, "T", "VBN", "VSS", "VSS"),
     dev(K, "XM6a", "nmos", 1, 2, 1, "S6a", "VBN", "S6", "VSS"),
     dev(K, "XM6", "nmos", 1, 2, 1, "Y", "VBN", "S6a", "VSS"),
     ("tap", "ptap", "VSS"),
     dev(K, "XM9n", "nmos", 1, 2, 1, "O9", "VBN", "VSS", "VSS"),
     dev(O, "XMg2", "nmos", 1, 2, 1, "GP", "VBN", "VSS", "VSS"),
     # the mirror chopper, under the mirror's right half: its four nets meet the mirror in one channel
     dev(O, "XSm1", "nmos", 0.3, 0.13, 1, "M1", "CHN", "N1", "VSS"),
     dev(O, "XSm4", "nmos", 0.3, 0.13, 1, "M2", "CHP", "N1", "VSS"),
     dev(O, "XSm3", "nmos", 0.3, 0.13, 1, "M1", "CHP", "N2", "VSS"),
     dev(O, "XSm2", "nmos", 0.3, 0.13, 1, "M2", "CHN", "N2", "VSS")],
    # row 1, NMOS: cascodes, mirror and the ABBA input pair mirrored about its axis; switches and inverters
    [dev(C, "XIan", "nmos", 0.3, 0.13, 1, "PHI_AB", "PHI_A", "VSS", "VSS"),
     dev(C, "XIpn", "nmos", 0.3, 0.13, 1, "PHI_PB", "PHI_P", "VSS", "VSS"),
     dev(C, "XSatn", "nmos", 1.5, 0.13, 1, "PA", "PHI_P", "VTH", "VSS"),
     dev(K, "XIn", "nmos", 0.3, 0.13, 1, "INITB", "INIT", "VSS", "VSS"),
     dev(C, "XIdn", "nmos", 0.3, 0.13, 1, "PHI_DB", "PHI_D", "VSS", "VSS"),
     dev(C, "XIin", "nmos", 0.3, 0.13, 1, "INITB", "INIT", "VSS", "VSS"),
     dev(K, "XM6s", "nmos", 1, 0.13, 1, "S6", "INITB", "VSS", "VSS"),
     dev(K, "XM1", "nmos", 2, 0.5, 1, "A", "INP", "TAIL", "VSS"),
     dev(K, "XM2", "nmos", 2, 0.5, 1, "X", "INM", "TAIL", "VSS"),
     ("tap", "ptap", "VSS"),
     dev(O, "XMga", "nmos", 3.2, 1, 1, "GN", "GN", "GS", "VSS"),
     dev(O, "XMnc1", "nmos", 4, 1, 1, "D1", "GN", "N1", "VSS"),
     dev(O, "XMn1", "nmos", 0.6, 1, 1, "M1", "D1", "VSS", "VSS"),
     dev(O, "XM1a", "nmos", 3, 0.5, 1, "X1", "G1", "T", "VSS"),
     dev(O, "XM2a", "nmos", 3, 0.5, 1, "X2", "G2", "T", "VSS"),
     dev(O, "XM2b", "nmos", 3, 0.5, 1, "X2", "G2", "T", "VSS"),
     dev(O, "XM1b", "nmos", 3, 0.5, 1, "X1", "G1", "T", "VSS"),
     dev(O, "XMn2", "nmos", 0.6, 1, 1, "M2", "D1", "VSS", "VSS"),
     dev(O, "XMnc2", "nmos", 4, 1, 1, "OUT", "GN", "N2", "VSS"),
     dev(K, "XM9", "nmos", 0.3, 0.13, 1, "COMP", "Y", "O9", "VSS")],
    # row 2, PMOS on VDD: folding sources side by side and mirrored, output chopper, cascodes, gate legs
    [dev(C, "XIpp", "pmos", 0.6, 0.13, 1, "PHI_PB", "PHI_P", "VDD", "VDD"),
     dev(C, "XIip", "pmos", 0.6, 0.13, 1, "INITB", "INIT", "VDD", "VDD"),
     dev(C, "XIap", "pmos", 0.6, 0.13, 1, "PHI_AB", "PHI_A", "VDD", "VDD"),
     dev(C, "XIdp", "pmos", 0.6, 0.13, 1, "PHI_DB", "PHI_D", "VDD", "VDD"),
     dev(O, "XMg1", "pmos", 2, 2, 1, "GN", "VBP", "VDD", "VDD"),
     dev(O, "XMp1", "pmos", 6, 1, 3, "X1", "VBP", "VDD", "VDD"),
     dev(O, "XSo1", "pmos", 0.5, 0.13, 1, "X1", "CHP", "F1", "VDD"),
     dev(O, "XSo3", "pmos", 0.5, 0.13, 1, "X1", "CHN", "F2", "VDD"),
     dev(O, "XMc1", "pmos", 1, 1, 1, "D1", "GP", "F1", "VDD"),
     ("tap", "ntap", "VDD"),
     dev(O, "XMc2", "pmos", 1, 1, 1, "OUT", "GP", "F2", "VDD"),
     dev(O, "XSo4", "pmos", 0.5, 0.13, 1, "X2", "CHN", "F1", "VDD"),
     dev(O, "XSo2", "pmos", 0.5, 0.13, 1, "X2", "CHP", "F2", "VDD"),
     dev(O, "XMp2", "pmos", 6, 1, 3, "X2", "VBP", "VDD", "VDD"),
     dev(O, "XMgp", "pmos", 1, 1, 1, "GP", "GP", "PS", "VDD")],
    # row 3, PMOS on VREF: the input chopper and the charge-packet switches; the comparator's PMOS on VDD
    [dev(C, "XSr", "pmos", 1.0, 0.13, 1, "VINT", "INITB", "IN", "VREF"),
     dev(C, "XSatp", "pmos", 1.5, 0.13, 1, "PA", "PHI_PB", "VTH", "VREF"),
     dev(C, "XSbr", "pmos", 1.5, 0.13, 1, "PB", "PHI_PB", "VREF", "VREF"),
     dev(C, "XSar", "pmos", 1.5, 0.13, 1, "PA", "PHI_AB", "VREF", "VREF"),
     dev(C, "XSbi", "pmos", 1.5, 0.13, 1, "PB", "PHI_DB", "IN", "VREF"),
     dev(O, "XSi1", "pmos", 3, 0.13, 1, "G1", "CHP", "INP", "INP"),
     dev(O, "XSi3", "pmos", 3, 0.13, 1, "G1", "CHN", "INM", "INP"),
     ("tap", "ntap", "VREF"),
     dev(O, "XSi2", "pmos", 3, 0.13, 1, "G2", "CHP", "INM", "INP"),
     dev(O, "XSi4", "pmos", 3, 0.13, 1, "G2", "CHN", "INP", "INP"),
     dev(K, "XIp", "pmos", 0.6, 0.13, 1, "INITB", "INIT", "VDD", "VDD"),
     dev(K, "XM3", "pmos", 0.5, 0.3, 1, "A", "A", "VDD", "VDD"),
     dev(K, "XM5", "pmos", 0.5, 0.3, 1, "Y", "X", "VDD", "VDD"),
     dev(K, "XM4", "pmos", 0.5, 0.3, 1, "X", "A", "VDD", "VDD"),
     dev(K, "XM8p", "pmos", 2, 2, 1, "O8", "VBP", "VDD", "VDD"),
     dev(K, "XM8", "pmos", 0.5, 0.13, 1, "COMP", "Y", "O8", "VDD"),
     ("tap", "ntap", "VDD"),
     dev(K, "XM7", "pmos", 0.3, 0.13, 1, "Y", "INITB", "VDD", "VDD")],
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


# the gate legs' resistors, each drawn as series segments of one width (bodies in series add up).
# Each lies in the wiring channels in four horizontal segments under the tracks (poly under Metal1 and
# Metal2), linked by Metal1 at their ends; its two ends beyond the rows' left edge, where each meets a
# track of its net in its channel. (instance, length, its slots as (channel, place from the bottom), end nets)
RESISTORS = [(O + "XRg", 110.0, [(1, 0), (1, 1), (2, 0), (2, 1)], ("VSS", net(O + "gs"))),
             (O + "XRgp", 100.0, [(2, 2), (2, 3), (3, 0), (3, 1)], ("VDD", net(O + "ps")))]
SEGMENTS = 4
RES_PITCH = 0.86  # rhigh w=0.5 with its implants abutting
RES_X = -0.525    # each segment's left end: its head's Metal1 0.18 clear of an end's jog beside the rows
JOG = -0.35       # where an end's Metal1 comes down or up to its track, 0.2 from the rows' stub pads
# PB's column stops this far short of running beside PA's for as long as VINT's runs beside IN's
# (cap_match row: with 2.70 um units, -0.3 and 0 um left its worst corner at 0.18 and 0.29 %, -2.0 um at 0.54 %)
TRIM = -0.6

# side of each cap_cmim unit of Cint and Creset/CDS: the MIM's area and edge terms give 45.5 fF for four
# units, and the plates' wiring and coupling add about 4.2 fF in the extraction (cap_match bench)
UNIT = 2.70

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
        self.top.insert(db.DCellInstArray(self.kit_cell(kind, params), db.DCplxTrans(1, rot, False, x, y)))

    def kit_cell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.ly.create_cell(kind, "SG13_dev", dict(params)).cell_index()
        return self.cells[key]

    def extent(self, kind, params, name):
        """The box of one layer of a kit PCell, in the PCell's own coordinates."""
        return self.ly.cell(self.kit_cell(kind, params)).dbbox_per_layer(self.layer(name))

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
                # the gate's contact 0.2 under the row: its Metal1 0.2 from the drains' and sources' strips,
                # its poly 0.13 from the Activ (Gat.d 0.07) and 0.07 round the contact (Cnt.d)
                core.box("GatPoly", min(first, cx - 0.15), y - 0.45, max(end, cx + 0.15), y - 0.13)
                for k in range(ng):
                    core.box("GatPoly", first + k * pitch, y - 0.25, first + k * pitch + l, y)
                core.box("Cont", cx - 0.08, y - 0.36, cx + 0.08, y - 0.2)
                core.box("Metal1", cx - 0.13, y - 0.36, cx + 0.13, y - 0.2)
                stubs.append((g, cx, y - 0.28, "g", index))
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
    nrows = len(ROWS)
    # 1. where each net meets each channel: channel c lies below row c, channel nrows above the top row
    stubs, _ = place_rows(Core(), [0.0] * nrows)
    groups = {}
    for name, x, _, kind, r in stubs:
        groups.setdefault((r + 1 if kind == "sd" else r, kind), {}).setdefault(name, []).append(x)
    ends = []  # (net, channel, slot): each resistor end joins its net's track in its channel
    for inst, length, slots, nets in RESISTORS:
        for k, (name, (c, slot)) in enumerate(zip(nets, (slots[0], slots[-1]))):
            ends.append((name, c, slot))
            groups.setdefault((c, "sd"), {}).setdefault(name, []).append(JOG)
    # each channel's slots from its top down, 0.86 apart: the segments of a channel share their length,
    # so that their heads lie side by side
    pair_of = {(c, slot): (inst, j // 2) for inst, length, slots, nets in RESISTORS for j, (c, slot) in enumerate(slots)}
    n_res = {c: 1 + max(slot for cc, slot in pair_of if cc == c) for c, _ in pair_of}
    depth = {}
    for c, n in n_res.items():
        depth[(c, n - 1)] = 0.0
        for slot in range(n - 2, -1, -1):
            depth[(c, slot)] = depth[(c, slot + 1)] + RES_PITCH
    # 2. one Metal3 column a net that meets more than one channel half, or is a port, a plate or a resistor end
    CAP = nrows + 1  # the capacitors lie above the top channel
    span = {}
    for (c, _), nets in groups.items():
        for name, xs in nets.items():
            lo, hi, seen, all_x = span.get(name, (c, c, 0, []))
            span[name] = (min(lo, c), max(hi, c), seen + 1, all_x + xs)
    for name in ("VINT", "IN", "xctia/pb", "xctia/pa"):
        lo, hi, seen, xs = span[name]
        span[name] = (lo, CAP, seen + 1, xs)
    columns, taken = {}, {}
    # the plates' four take the first columns, whole
    fixed = ["VINT", "IN", "xctia/pb", "xctia/pa"]
    for k, name in enumerate(dict.fromkeys(fixed)):
        columns[name] = round(k * COLUMN, 3)
        taken.setdefault(columns[name], []).append((-1, CAP + 1))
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
    # 3. the tracks of each channel, shared by its two halves: the drains and sources of the row below
    #    fill them from the bottom, the gates of the row above from the top; a gate's track lies above
    #    that of any drain or source whose stub it would meet (their Metal1 stubs face each other)
    plan, ntracks = {}, {}
    for c in range(nrows + 1):
        intervals = {}
        for kind in ("sd", "g"):
            intervals[kind] = []
            for name, xs in groups.get((c, kind), {}).items():
                xs = xs + ([columns[name]] if name in columns else [])
                a, b = min(xs) - 0.15, max(xs) + 0.15
                if b - a < 0.8:
                    a, b = (a + b) / 2 - 0.4, (a + b) / 2 + 0.4
                intervals[kind].append((a, b, name))
        sd = left_edge(intervals["sd"])
        slot_of = {name: k for k, track in enumerate(sd) for _, _, name in track}
        stub_x = {kind: groups.get((c, kind), {}) for kind in ("sd", "g")}
        total = max(len(sd), 1 if intervals["g"] else 0)
        while True:
            slots = [list(track) for track in sd] + [[] for _ in range(total - len(sd))]
            placed, ok = {}, True
            for a, b, name in sorted(intervals["g"]):
                floor = max([slot_of[other] + 1 for other, xs in stub_x["sd"].items()
                             if any(abs(xa - xb) < 0.45 for xa in xs for xb in stub_x["g"][name])], default=0)
                for k in range(total - 1, floor - 1, -1):
                    if all(b + 0.25 <= a2 or b2 + 0.25 <= a for a2, b2, _ in slots[k]):
                        slots[k].append((a, b, name))
                        placed[name] = k
                        break
                else:
                    ok = False
                    break
            if ok:
                break
            total += 1
        ntracks[c] = total
        plan[(c, "sd")] = [(k, track) for k, track in enumerate(sd)]
        byslot = {}
        for a, b, name in intervals["g"]:
            byslot.setdefault(placed[name], []).append((a, b, name))
        plan[(c, "g")] = sorted(byslot.items())
    # 4. the rows' bases: each channel as tall as its tracks
    heights = [max(w / ng for *_, w, l, ng, d, g, s, b in [i for i in row if i[0] != "tap"]) for row in ROWS]
    bases, track_y, y = [], {}, 0.0
    # a channel with resistor segments is tall enough for them: their poly 0.85 under the row above
    # above (SalBlock 0.2 out, 0.2 from GatPoly, Sal.d) and 0.58 over NMOS (0.81 over PMOS: EXTBlock
    # 0.31 from pSD, EXTB.c) below
    pmos_row = [any(i[1] == "pmos" for i in row if i[0] != "tap") for row in ROWS]
    y = 0.0
    for c in range(nrows + 1):
        y0 = y + (0.35 if c else 0.2)
        for kind in ("sd", "g"):
            for k, track in plan[(c, kind)]:
                track_y[(c, kind, k)] = y0 + k * TRACK
        y0 += ntracks[c] * TRACK
        if c < nrows:
            base = max(y0 - TRACK + 0.7, y + 1.3)
            if c in n_res:
                base = max(base, y + (0.81 if pmos_row[c - 1] else 0.58) + 0.5 + depth[(c, 0)] + 0.85)
            bases.append(base)
            y = base + heights[c]
        else:
            y = y0
    top_y = y - TRACK + 0.145  # the top tracks' Via2 pads
    # 5. draw
    core = Core()
    stubs, tops = place_rows(core, bases)
    at = {}
    for (c, kind), tracks in plan.items():
        for k, track in tracks:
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
    # resistors: each segment's right end where no Metal1 crosses its channel's resistor band, so that
    # the heads and the links between them find room between the stubs
    metal1 = []  # (x1, x2, y1, y2) of each stub with its via pad
    for name, x, y_from, kind, r in stubs:
        c = r + 1 if kind == "sd" else r
        ty = next(ty for (cc, kk), ty, a, b in at[name] if cc == c and kk == kind and a <= x <= b)
        metal1.append((x - 0.145, x + 0.145, min(y_from, ty) - 0.105, max(y_from, ty) + 0.105))
    end_metal1 = {}
    def res_y(c, slot):
        return bases[c] - 0.85 - 0.5 - depth[(c, slot)]
    # all left ends at RES_X; the segments of a channel as long as puts their right ends, and the links
    # between them, where no Metal1 crosses the channel's resistor band. The channel that holds a pair of
    # each resistor sets the other two: each resistor's two pairs add up to half its length
    def clear(c, seg):
        ys_c = [res_y(cc, slot) for cc, slot in pair_of if cc == c]
        lo, hi, x = min(ys_c) - 0.2, max(ys_c) + 0.7, RES_X + seg
        return not any(x - 0.03 < x2 and x1 < x + 0.59 and y1 < hi and lo < y2 for x1, x2, y1, y2 in metal1)
    shared = next(c for c in n_res if len({pair_of[(c, slot)][0] for slot in range(n_res[c])}) > 1)
    nominal = sum(length for _, length, _, _ in RESISTORS) / (2 * SEGMENTS)
    for shared_l in sorted((k * 0.01 for k in range(2000, 3200)), key=lambda v: abs(v - nominal)):
        seg_of = {shared: shared_l}
        for inst, length, slots, nets in RESISTORS:
            seg_of.update({c: length / 2 - shared_l for c, _ in slots if c != shared})
        if all(clear(c, v) for c, v in seg_of.items()):
            break
    for inst, length, slots, nets in RESISTORS:
        ys = [res_y(c, slot) for c, slot in slots]
        segs = [seg_of[c] for c, _ in slots]
        x_left = {j: RES_X for j in range(SEGMENTS)}
        for j, yy in enumerate(ys):
            core.pcell("rhigh", {"w": "0.5u", "l": f"{segs[j]:.2f}u", "b": "0"}, x_left[j] + segs[j], yy, rot=90)
        for j in range(SEGMENTS - 1):
            if j % 2 == 0:  # at the right end
                hx = x_left[j] + segs[j] + 0.28
            else:           # at the left end, beside the rows
                hx = min(x_left[j], x_left[j + 1]) - 0.28
                core.box("Metal1", hx - 0.13, ys[j] + 0.02, x_left[j] - 0.15, ys[j] + 0.48)
                core.box("Metal1", hx - 0.13, ys[j + 1] + 0.02, x_left[j + 1] - 0.15, ys[j + 1] + 0.48)
            core.box("Metal1", hx - 0.13, ys[j] + 0.02, hx + 0.13, ys[j + 1] + 0.48)
        # each end: Metal1 to its jog and on to its net's track in the channel, Via1 there. A second end in
        # a channel has its jog left of the heads, its track run on to it
        for j, name in ((0, nets[0]), (SEGMENTS - 1, nets[1])):
            c, slot = slots[j]
            hy = ys[j] + 0.25
            ty, a = next((ty, a) for (cc, kk), ty, a, b in at[name] if cc == c and kk == "sd" and a <= JOG <= b)
            end_metal1.setdefault(c, []).append((name, hy, ty, a, x_left[j] - 0.15))
    for c, items in end_metal1.items():
        for k, (name, hy, ty, a, x_head) in enumerate(items):
            jog = JOG if k == 0 else min(x_left.values()) - 0.43 - 0.18 - 0.145
            core.box("Metal1", jog - 0.08, min(hy, ty), jog + 0.08, max(hy, ty))
            core.box("Metal1", min(jog - 0.145, x_head), hy - 0.105, max(jog + 0.145, x_head), hy + 0.105)
            core.via1(jog, ty)
            if jog < a:
                core.box("Metal2", jog - 0.145, ty - 0.1, a, ty + 0.1)
    # capacitors: a 2 x 4 common-centroid array over the devices, ABBA above BAAB; A is Cint (VINT over
    # IN), B is Creset/CDS (PB over PA). Top plates on TopMetal1: A's comb on the buses above and below
    # the array, joined by a strap at its left; B's on the bus between the two rows. Bottom plates on
    # Metal4 lines, two a row, each taken left to its column.
    pitch = 4.30
    x_c = columns["VINT"] + 2.5
    y_t = top_y - 6.1            # the upper row; the lower row below it with 1.64 of TopMetal1 space each side of B's bus
    unit = {"w": f"{UNIT:.2f}u", "l": f"{UNIT:.2f}u"}
    plate = core.extent("cmim", unit, "TopMetal1")  # the top plate's TopMetal1 over its TopVia1 array
    lo, hi = plate.bottom, plate.top
    edge = core.extent("cmim", unit, "Metal5").right  # the bottom plate's far edge
    space = 1.64                                      # TopMetal1 space, TM1.b
    y_b = y_t - (hi - lo) - 3 * space
    bus = {"A": [(y_t + hi + space, y_t + hi + 2 * space), (y_b + lo - 2 * space, y_b + lo - space)],
           "B": [(y_t + lo - 2 * space, y_t + lo - space)]}
    plates = {"A": ("VINT", "IN"), "B": ("xctia/pb", "xctia/pa")}
    array = [(y_t, "ABBA"), (y_b, "BAAB")]
    right = x_c + 3 * pitch + hi
    for r, (yr, order) in enumerate(array):
        for k, which in enumerate(order):
            x = x_c + k * pitch
            core.pcell("cmim", unit, x, yr)
            # each top plate to the nearest bus of its own net: up from the upper row's A and the lower row's B
            goes_up = (which == "A") == (r == 0)
            y1, y2 = (yr + hi, yr + hi + space) if goes_up else (yr + lo - space, yr + lo)
            core.box("TopMetal1", x + lo, y1 - 0.1, x + hi, y2 + 0.1)
            core.via4(x + UNIT / 2, yr + UNIT + 0.35 if which == "A" else yr - 0.35)
        for which, ly in (("A", yr + UNIT + 0.35), ("B", yr - 0.35)):
            bx = columns[plates[which][1]]
            core.box("Metal4", bx - 0.15, ly - 0.15, x_c + 3 * pitch + edge, ly + 0.15)
            core.via3(bx, ly)
            col_y[plates[which][1]].append(ly)
    for which in "AB":
        for bottom, top in bus[which]:
            core.box("TopMetal1", x_c + lo, bottom, right, top)
    # A's strap at its column, left of the array; B's bus comes down to Metal4 and goes left to its column
    cx = columns["VINT"]
    core.box("TopMetal1", cx - 0.82, bus["A"][1][0], cx + 0.82, bus["A"][0][1])
    core.box("TopMetal1", cx, bus["A"][0][0], x_c + lo, bus["A"][0][1])
    core.box("TopMetal1", cx, bus["A"][1][0], x_c + lo, bus["A"][1][1])
    for name, x, dy in (("VINT", cx, sum(bus["A"][0]) / 2), ("xctia/pb", x_c + UNIT / 2 + pitch * 1.5, sum(bus["B"][0]) / 2)):
        core.box("TopVia1", x - 0.21, dy - 0.21, x + 0.21, dy + 0.21)
        core.box("Metal5", x - 0.31, dy - 0.31, x + 0.31, dy + 0.31)
        core.via4(x, dy)
        px = columns[name]
        core.box("Metal4", px - 0.15, dy - 0.15, x, dy + 0.15)
        core.via3(px, dy)
        col_y[name].append(dy)
    # the plates' columns stand side by side, VINT by IN and PB by PA, and each pair couples along the
    # length the two run together: PB's column runs down beside PA's for VINT's length beside IN less TRIM
    overlap = min(max(col_y["VINT"]), max(col_y["IN"])) - max(min(col_y["VINT"]), min(col_y["IN"]))
    col_y["xctia/pb"].append(min(max(col_y["xctia/pb"]), max(col_y["xctia/pa"])) - overlap - TRIM)
    # 6. the columns, with a Via2 on each of their tracks
    for name, x in columns.items():
        ys = sorted(col_y[name])
        if not ys:
            continue
        lo, hi = ys[0], ys[-1]
        if hi - lo < 0.75:  # Metal3 area: a short column grows to 0.76, inside the box
            lo = min(max((lo + hi) / 2 - 0.38, 0.245), top_y - 0.905)
            hi = lo + 0.76
        core.box("Metal3", x - 0.1, lo - 0.145, x + 0.1, hi + 0.145)
        for yy in col_y[name]:
            if any(abs(yy - ty) < 1e-6 for _, ty, _, _ in at.get(name, [])):
                core.via2(x, yy)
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
    print(f"core.box_um2 = {box.width() * box.height():.1f}")
    print(f"core.box_um = {box.width():.2f} x {box.height():.2f}")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    core.ly.write(out)


if __name__ == "__main__":
    main()
