import os

import klayout.db as db

OUT = globals().get("out", "build/gds/integ1.gds")

# DEVICE SIZES
# OTA devices as in cells/ota.spice at k = 4. Fingers keep the schematic's width: the kit's
# model moves the current with finger width (a sink drawn with 10 um fingers in place of
# 5 um carried 14% more and railed the CMFB). Pieces share the fingers evenly.
K = 4
OTA = {
    "M0": ("nmos", 15.92, 1.0, 8, K, 2),  # kind, width, length, fingers, multiplier, pieces
    "M1": ("nmos", 56, 0.6, 8, K, 2),
    "M2": ("nmos", 56, 0.6, 8, K, 2),
    "M3": ("pmos", 18, 0.7, 6, K, 2),
    "M4": ("pmos", 18, 0.7, 6, K, 2),
    "M5": ("pmos", 36, 0.5, 4, K, 1),
    "M6": ("pmos", 36, 0.5, 4, K, 1),
    "M7": ("nmos", 40, 3.5, 4, K, 2),
    "M8": ("nmos", 40, 3.5, 4, K, 2),
    "M9": ("nmos", 20, 4.0, 4, K, 2),
    "M10": ("nmos", 2.6, 1.0, 2, K, 1),
    "M11": ("nmos", 20, 4.0, 4, K, 2),
    "M12": ("nmos", 2.6, 1.0, 2, K, 1),
}
TG = {"nmos": (1, 0.3), "pmos": (2, 0.25)}  # CMFB switches, width and length
DUMMY = (0.35, 0.3)  # charge dummy on CMC, one for both sides
UNIT_SIDE = 8.11
CMFB_SIDE = 5.72  # 50 fF units of Cc and Cs

# P-side nets and their N-side twins
TWIN = {}
for p, n in [("INP", "INN"), ("BP", "BN"), ("TP", "TN"), ("GN", "GP"), ("Y1P", "Y1N"),
             ("ENPPB", "ENNPB"), ("ENPN", "ENNN"), ("V1", "V1B"), ("NORP", "NORN"),
             ("NANDP", "NANDN"), ("CSTP", "CSTN"), ("CSBP", "CSBN"), ("SP", "SN"), ("FP", "FN")]:
    TWIN[p], TWIN[n] = n, p

PORTS = ("INP INN Y1P Y1N V1 V1B VREFP VREFN VCM P1 P1B P1D P1DB P2 P2B P2D P2DB "
         "VBT VBP VBPC VBNC VBN VDD VSS").split()

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("integ1")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "M2": (10, 0),
          "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0), "V1": (19, 0),
          "V2": (29, 0), "V3": (49, 0), "NWell": (31, 0)}
L = {name: ly.layer(*gds) for name, gds in LAYERS.items()}
LABEL = ly.layer(30, 25)  # Metal3 text
METALS = ["M1", "M2", "M3", "M4"]


def fail(message):
    # sys.exit() inside KLayout returns 0, so errors are raised.
    raise RuntimeError(message)


def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                        snap(max(x1, x2)), snap(max(y1, y2))))


def via(lower, x, y, pad=0.145):
    cut = ["V1", "V2", "V3"][lower]
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in METALS[lower:lower + 2]:
        box(metal, x - pad, y - pad, x + pad, y + pad)


def stack(lo, hi, x, y):
    for level in range(METALS.index(lo), METALS.index(hi)):
        via(level, x, y, 0.2)


# PCELLS
# A PCell that fails comes out empty while KLayout carries on, so every variant and every
# instance is checked here.
_pcells = {}


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        cell = ly.create_cell(name, "SG13_dev", params)
        if cell is None or cell.bbox().empty():
            fail(f"PCell {name} {params} came out empty")
        _pcells[key] = cell
    return _pcells[key]


def place(cell, trans):
    inst = top.insert(db.DCellInstArray(cell.cell_index(), trans))
    if inst.dbbox().empty() or inst.dbbox().width() <= 0:
        fail(f"instance of {cell.name} is empty")
    return inst


def um(value):
    return f"{round(value, 4)}u"


# DEVICES
class Mos:
    def __init__(self, name, kind, w, l, ng, s, d, g):
        self.name, self.kind, self.nets, self.gate = name, kind, (s, d), g
        self.cell = pcell(kind, {"w": um(w), "l": um(l), "ng": str(ng)})
        self.bbox = self.cell.dbbox()
        m1 = set()
        for shape in self.cell.each_shape(ly.layer(8, 0)):
            m1.add((round(shape.dbox.left, 3), round(shape.dbox.right, 3)))
        self.cols = sorted((a + b) / 2 for a, b in m1)
        self.fingers = sorted({(round(s.dbox.left, 3), round(s.dbox.right, 3))
                               for s in self.cell.each_shape(ly.layer(5, 0))})
        self.height = round(w / ng, 4)
        self.width = self.bbox.width()

    def draw(self, x, y, mirror):
        if mirror:
            trans = db.DTrans(db.DTrans.M90, db.DVector(x + self.bbox.right, y))
            fx = lambda v: x + self.bbox.right - v
        else:
            trans = db.DTrans(db.DVector(x - self.bbox.left, y))
            fx = lambda v: x - self.bbox.left + v
        place(self.cell, trans)
        cols = sorted(fx(c) for c in self.cols)
        fingers = sorted((min(fx(a), fx(b)), max(fx(a), fx(b))) for a, b in self.fingers)
        pins = []

        # gate bar, below the channel
        centres = [(a + b) / 2 for a, b in fingers]
        px1 = min(fingers[0][0], centres[0] - 0.2)
        px2 = max(fingers[-1][1], centres[-1] + 0.2)
        box("GatPoly", px1, y - 0.525, px2, y - 0.17)
        for c in centres:
            box("Cont", c - 0.08, y - 0.455, c + 0.08, y - 0.295)
        box("M1", centres[0] - 0.2, y - 0.53, centres[-1] + 0.2, y - 0.22)
        via(0, centres[0], y - 0.375)
        pins.append(("gate", self.gate, centres[0], y - 0.375))

        # source and drain columns
        # Vias only near the top, so that no strap runs along the fingers beside its
        # neighbours: the folding nodes and outputs would carry that coupling.
        h = self.height
        rows = [y + h / 2] if h < 0.8 else [y + h - 0.3] + ([y + h - 0.9] if h >= 1.6 else [])
        for k, c in enumerate(cols):
            for vy in rows:
                via(0, c, vy)
            pins.append(("sd", self.nets[k % 2], c, min(rows)))
        return pins


class Cap:
    def __init__(self, name, side, top_net, bottom_net):
        self.name, self.side = name, side
        self.top_net, self.bottom_net = top_net, bottom_net
        self.cell = pcell("cmim", {"w": um(side), "l": um(side)})
        self.height = side + 2.0  # with the via stacks above
        self.width = side + 1.2

    def draw(self, x, y, mirror):
        s = self.side
        x0 = x + 0.6
        place(self.cell, db.DTrans(db.DVector(x0, y)))
        bx, tx = (x0 + 0.8, x0 + s - 1.2)
        if mirror:
            bx, tx = 2 * x0 + s - bx, 2 * x0 + s - tx
        by = y + s + 0.8
        ty = y + s + 0.6 + 0.28 + 0.31
        place(pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5",
                                  "vn_columns": 2, "vn_rows": 2}), db.DTrans(db.DVector(bx, by)))
        place(pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1",
                                  "vn_columns": 2, "vn_rows": 2}), db.DTrans(db.DVector(tx, ty)))
        box("TM1", tx - 0.82, y + s - 0.6, tx + 0.82, ty)
        return [("sd", self.top_net, tx, ty), ("sd", self.bottom_net, bx, by)]


class Res:
    """An rhigh bar laid along x, with its ends on Metal1."""

    def __init__(self, name, w, l, left, right):
        self.name, self.nets = name, (left, right)
        self.cell = pcell("rhigh", {"w": um(w), "l": um(l)})
        self.bbox = self.cell.dbbox()
        self.height = self.bbox.width()
        self.width = self.bbox.height()

    def draw(self, x, y, mirror):
        # turned by 90 degrees: the PCell's y becomes -x
        trans = db.DTrans(db.DTrans.R90, db.DVector(x + self.bbox.top, y - self.bbox.left))
        place(self.cell, trans)
        pins = []
        for shape in self.cell.each_shape(ly.layer(8, 0)):
            centre = trans * shape.dbox.center()
            pins.append(centre)
        pins.sort(key=lambda p: p.x)
        for p in pins:
            via(0, p.x, p.y)
        return [("sd", self.nets[0], pins[0].x, pins[0].y), ("sd", self.nets[1], pins[-1].x, pins[-1].y)]


def mos(name, kind, w, l, ng, s, d, g):
    return Mos(name, kind, w, l, ng, s, d, g)


def ota_piece(name, s, d, g, piece=""):
    kind, w, l, ng, m, pieces = OTA[name]
    fingers = ng * m // pieces
    return Mos(name + piece, kind, w / ng * fingers, l, fingers, s, d, g)


# ROWS
# A row holds devices side by side on one baseline, with its source and drain tracks (M3)
# above and its gate tracks below, past the tap. Straps are Metal2. Between rows, nets
# run on Metal4 trunks in three corridors: left (P side), centre (shared) and right (N side).
TRACK = 0.55


class Row:
    def __init__(self, name, kind, centre, half, sd, gate, centre_gap=1.2, gap=1.2, single=()):
        self.name, self.kind = name, kind
        self.centre, self.half, self.single = centre, half, single
        self.sd_slots = [s.split("|") if "|" in s else [s] + ([TWIN[s]] if s in TWIN else []) for s in sd]
        self.gate_slots = [s.split("|") if "|" in s else [s] + ([TWIN[s]] if s in TWIN else []) for s in gate]
        self.centre_gap, self.gap = centre_gap, gap
        devices = centre + half + [device for device, _ in single]
        self.h = max(d.height for d in devices)
        self.tap_h = {"nmos": 0.6, "pmos": 1.0, "cap": 0}[kind]
        top_pad = 0.7
        self.up = self.h + top_pad + TRACK * (len(self.sd_slots) - 1) + 0.5
        self.tap_y = {"nmos": -1.6, "pmos": -2.6, "cap": 0}[kind]
        self.gate_top = self.tap_y - 0.5 if kind != "cap" else -0.6
        self.down = -self.gate_top + TRACK * (len(self.gate_slots) - 1) + 0.5
        self.pins = []
        self.tracks = {}  # (kind, net) -> [y, xmin, xmax]

    def slot_y(self, which, net):
        slots = self.sd_slots if which == "sd" else self.gate_slots
        for i, slot in enumerate(slots):
            if net in slot:
                if which == "sd":
                    return self.y + self.h + 0.7 + TRACK * i
                return self.y + self.gate_top - TRACK * i
        raise KeyError(f"row {self.name} has no {which} track for {net}")

    def draw(self, y):
        self.y = y
        pins = []
        # centre pieces keep their nets in the mirror (common centroid); halves swap them
        x = -self.centre_gap / 2
        for dev in self.centre:
            x -= dev.width
            pins += dev.draw(x, y, False)
            pins += dev.draw(-x - dev.width, y, True)
            x -= self.gap
        for dev in self.half:
            x -= dev.width
            pins += dev.draw(x, y, False)
            pins += self._twin(dev).draw(-x - dev.width, y, True)
            x -= self.gap
        self.xmin, self.xmax = x - 0.5, -x + 0.5
        # devices drawn once, at their own places
        for dev, at in self.single:
            pins += dev.draw(at, y, False)
            self.xmin, self.xmax = min(self.xmin, at - 0.5), max(self.xmax, at + dev.width + 0.5)

        for which, net, px, py in pins:
            ty = self.slot_y(which, net)
            # An upward strap stops at its pad, so that it clears the gate strap of a short device.
            below = 0.145 if which == "sd" and ty > py else 0.2
            box("M2", px - 0.145, min(py, ty) - below, px + 0.145, max(py, ty) + 0.2)
            via(1, px, ty)
            self.extend(which, net, px)

        # tap strip, tied at both ends to the supply track
        if self.kind == "cap":
            return
        supply = "VSS" if self.kind == "nmos" else "VDD"
        tap = "ptap1" if self.kind == "nmos" else "ntap1"
        width = self.xmax - self.xmin
        place(pcell(tap, {"w": um(width), "l": um(self.tap_h)}),
              db.DTrans(db.DVector(self.xmin, y + self.tap_y)))
        ty = self.slot_y("sd", supply)
        cy = y + self.tap_y + self.tap_h / 2
        for px in (self.xmin + 0.5, self.xmax - 0.5):
            via(0, px, cy)
            box("M2", px - 0.145, cy - 0.2, px + 0.145, ty + 0.2)
            via(1, px, ty)
            self.extend("sd", supply, px)
        if self.kind == "pmos":
            box("NWell", self.xmin - 0.3, y + self.tap_y - 0.3, self.xmax + 0.3, y + self.h + 0.45)

    def _twin(self, dev):
        twin = lambda n: TWIN.get(n, n)
        if isinstance(dev, Cap):
            return Cap(dev.name, dev.side, twin(dev.top_net), twin(dev.bottom_net))
        m = Mos.__new__(Mos)
        m.__dict__.update(dev.__dict__)
        m.nets = (twin(dev.nets[0]), twin(dev.nets[1]))
        m.gate = twin(dev.gate)
        return m

    def extend(self, which, net, x):
        key = (which, net)
        y = self.slot_y(which, net)
        if key not in self.tracks:
            self.tracks[key] = [y, x, x]
        t = self.tracks[key]
        t[1], t[2] = min(t[1], x), max(t[2], x)

    def draw_tracks(self):
        spans = {}
        for (which, net), (y, x1, x2) in self.tracks.items():
            box("M3", x1 - 0.2, y - 0.15, x2 + 0.2, y + 0.15)
            for other, (ox1, ox2) in spans.get(y, {}).items():
                if x1 - 0.7 < ox2 and ox1 - 0.7 < x2:
                    fail(f"row {self.name}: tracks {net} and {other} collide")
            spans.setdefault(y, {})[net] = (x1, x2)


# CAPACITOR ARRAY
# Cs1 and Ci1 units of both sides in one common-centroid array inside a ring of dummies.
# Core rows bottom to top, A = Cs1 P, B = Ci1 P, a = Cs1 N, b = Ci1 N, D = dummy. Each
# group is symmetric about the centre and the N side mirrors the P side.
CORE = ["DBbAaBbD", "baBbBbAB", "BAbBbBab", "DbBaAbBD"]
GROUPS = {"A": ("TP", "BP"), "B": ("GN", "Y1P"), "a": ("TN", "BN"), "b": ("GP", "Y1N")}
# Top plates and virtual grounds run between two grounded buses, away from the bottom
# plates and outputs: a coupling from BP to TP or from Y1P to GN adds straight to Cs1 or Ci1.
BUSES = ["Y1P", "BP", "VSS", "GN", "TP", "TN", "GP", "VSS", "BN", "Y1N"]
PITCH = 9.6
CHANNEL = 7.2
BUS_PITCH = 0.65
GAPS = [0.3, CHANNEL, 0.3, CHANNEL, 0.3]


class Array:
    def __init__(self, y0):
        side = UNIT_SIDE
        self.rows = [y0]
        for gap in GAPS:
            self.rows.append(self.rows[-1] + side + 1.2 + gap)
        self.cols = [(c - 4.5) * PITCH - side / 2 for c in range(10)]
        self.bus_y = {net: [] for net in BUSES}
        self.bus_x = {net: [] for net in BUSES + ["VSS"]}
        for r in (1, 3):
            base = self.rows[r] + side + 0.6
            for i, net in enumerate(BUSES):
                self.bus_y[net].append(base + 0.55 + BUS_PITCH * i)
        self.left = self.cols[0] - 0.8
        self.right = self.cols[-1] + side + 0.8
        self.bottom = self.rows[0] - 0.8
        self.top = self.rows[-1] + side + 0.8
        self.vss_y = self.rows[2] + side / 2

    def draw(self):
        side = UNIT_SIDE
        unit = pcell("cmim", {"w": um(side), "l": um(side)})
        ring = pcell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2})
        short = pcell("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2})
        plate5 = pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2})
        plate6 = pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2})
        for r, y in enumerate(self.rows):
            for c, x in enumerate(self.cols):
                place(unit, db.DTrans(db.DVector(x, y)))
                mid = (x + side / 2, y + side / 2)
                if r in (0, 5) or c in (0, 9):
                    if r == 0:
                        at, tab = (mid[0], y - 0.8), "down"
                    elif r == 5:
                        at, tab = (mid[0], y + side + 0.8), "up"
                    elif c == 0:
                        at, tab = (x - 0.8, mid[1]), "left"
                    else:
                        at, tab = (x + side + 0.8, mid[1]), "right"
                    place(ring, db.DTrans(db.DVector(*at)))
                    self.tab(x, y, at, tab)
                    continue
                key = CORE[r - 1][c - 1]
                up = r in (1, 3)
                if key == "D":
                    at = (x + 1.2, y + side + 0.8) if up else (x + side - 1.2, y - 0.8)
                    place(short, db.DTrans(db.DVector(*at)))
                    self.tab(x, y, at, "up" if up else "down")
                    near = self.cols[0] if c == 1 else self.cols[8]
                    box("M5", near + side + 0.5, mid[1] - 1.0, near + PITCH - 0.5, mid[1] + 1.0)
                    continue
                top_net, bottom_net = GROUPS[key]
                if up:
                    b = (x + 3.2, y + side + 0.8)
                    t = (x + 1.2, y + side + 0.6 + 0.28 + 0.31)
                else:
                    b = (x + side - 3.2, y - 0.8)
                    t = (x + side - 1.2, y - 0.6 - 0.28 - 0.31)
                place(plate5, db.DTrans(db.DVector(*b)))
                place(plate6, db.DTrans(db.DVector(*t)))
                self.tab(x, y, t, "up" if up else "down")
                channel = 0 if r in (1, 2) else 1
                for net, (px, py) in ((bottom_net, b), (top_net, t)):
                    by = self.bus_y[net][channel]
                    box("M2", px - 0.145, min(py, by) - 0.2, px + 0.145, max(py, by) + 0.2)
                    via(0, px, by)
                    self.bus_x[net].append(px)

        # dummy ring on Metal3
        w = 0.31
        box("M3", self.left - w, self.bottom - w, self.right + w, self.bottom + w)
        box("M3", self.left - w, self.top - w, self.right + w, self.top + w)
        box("M3", self.left - w, self.bottom - w, self.left + w, self.top + w)
        box("M3", self.right - w, self.bottom - w, self.right + w, self.top + w)

    def tab(self, x, y, at, direction):
        side, (ax, ay) = UNIT_SIDE, at
        if direction == "down":
            box("TM1", ax - 0.82, ay, ax + 0.82, y + 0.3)
        elif direction == "up":
            box("TM1", ax - 0.82, y + side - 0.3, ax + 0.82, ay)
        elif direction == "left":
            box("TM1", ax, ay - 0.82, x + 0.3, ay + 0.82)
        else:
            box("TM1", x + side - 0.3, ay - 0.82, ax, ay + 0.82)

    def draw_buses(self, reach):
        for net in set(BUSES):
            xs = self.bus_x[net] + reach.get(net, [])
            for by in self.bus_y[net]:
                box("M1", min(xs) - 0.2, by - 0.15, max(xs) + 0.2, by + 0.15)


# FLOORPLAN
def switch_rows():
    # fingers as wide as the schematic's devices
    p = "pmos"
    swp = Row("swp", p, [], [
        mos("XSB2", p, *TG[p], 1, "CSBP", "VBN", "P2B"),
        mos("XSA2", p, *TG[p], 1, "CSBP", "CMC", "P1B"),
        mos("XSB1", p, *TG[p], 1, "CSTP", "VCMO", "P2B"),
        mos("XSA1", p, *TG[p], 1, "CSTP", "Y1P", "P1B"),
        mos("NORB", p, 2, 0.13, 1, "NORP", "ENPN", "V1"),
        mos("NORA", p, 2, 0.13, 1, "VDD", "NORP", "P2DB"),
        mos("NANDB", p, 1, 0.13, 1, "ENPPB", "VDD", "V1"),
        mos("NANDA", p, 1, 0.13, 1, "VDD", "ENPPB", "P2D"),
        mos("XTGP", p, 16, 0.25, 2, "TP", "GN", "P2B"),
        mos("XTCP", p, 8, 0.25, 1, "TP", "VCM", "P1B"),
        mos("XRPP", p, 16, 0.25, 2, "BP", "VREFP", "ENPPB"),
        mos("XSP", p, 8, 0.25, 1, "INP", "BP", "P1DB"),
    ], ["INP", "BP", "VREFP", "TP", "VCM", "GN", "VDD", "ENPPB", "NORP", "ENPN", "CSTP", "Y1P",
        "CSBP", "CMC", "VBN", "VCMO"],
        ["P1DB", "ENPPB", "P1B", "P2B", "P2D", "V1", "P2DB"], centre_gap=CENTRE_GAP)
    # VSS keeps GN apart from the DAC enables
    n = "nmos"
    # the dummy sits on the centre line, under the trunks
    dummy = mos("XDA", n, *DUMMY, 1, "CMC", "CMC", "P2")
    swn = Row("swn", n, [], [
        mos("XSB2", n, *TG[n], 1, "CSBP", "VBN", "P2"),
        mos("XSA2", n, *TG[n], 1, "CSBP", "CMC", "P1"),
        mos("XSB1", n, *TG[n], 1, "CSTP", "VCMO", "P2"),
        mos("XSA1", n, *TG[n], 1, "CSTP", "Y1P", "P1"),
        mos("NORB", n, 0.5, 0.13, 1, "ENPN", "VSS", "V1"),
        mos("NORA", n, 0.5, 0.13, 1, "ENPN", "VSS", "P2DB"),
        mos("NANDB", n, 1, 0.13, 1, "NANDP", "VSS", "V1"),
        mos("NANDA", n, 1, 0.13, 1, "ENPPB", "NANDP", "P2D"),
        mos("XTGP", n, 8, 0.3, 2, "TP", "GN", "P2"),
        mos("XTCP", n, 4, 0.3, 1, "TP", "VCM", "P1"),
        mos("XRPN", n, 8, 0.3, 2, "BP", "VREFN", "ENPN"),
        mos("XSP", n, 4, 0.3, 1, "INP", "BP", "P1D"),
    ], ["INP", "BP", "VREFN", "TP", "VCM", "GN", "VSS", "ENPPB", "NANDP", "ENPN", "CSTP", "Y1P",
        "CSBP", "CMC", "VBN", "VCMO"],
        ["P1D", "ENPN", "P1", "P2", "P2D", "V1", "P2DB"], centre_gap=CENTRE_GAP,
        single=[(dummy, -dummy.width / 2)])
    cmfb = Row("cmfb", "cap", [], [
        Cap("XCSP1", CMFB_SIDE, "CSTP", "CSBP"),
        Cap("XCSP2", CMFB_SIDE, "CSTP", "CSBP"),
        Cap("XCCP", CMFB_SIDE, "Y1P", "CMC"),
    ], ["CSTP", "CSBP", "CMC", "Y1P", "VSS"], [], centre_gap=CENTRE_GAP, gap=1.5)  # VSS shields CMC from P2DB
    # output common-mode reference, one divider for both sides, in two rows to stay narrow
    resa = Row("resa", "cap", [], [], ["VDD", "VCMO", "VCM"], [], single=[
        (Res("XRD1", 0.5, 47, "VDD", "VCMO"), -24.1),
        (Res("XRD2", 0.5, 3.4, "VCMO", "VCM"), 26.0),
    ])
    resb = Row("resb", "cap", [], [], ["VCMO", "VSS"], [], single=[
        (Res("XRD3", 0.5, 49, "VCMO", "VSS"), -25.1),
    ])
    return [swp, swn, cmfb, resa, resb]


def ota_rows():
    otap = Row("otap", "pmos", [
        ota_piece("M4", "VDD", "FN", "VBP", "a"),
        ota_piece("M3", "VDD", "FP", "VBP", "a"),
    ], [ota_piece("M5", "FP", "Y1P", "VBPC")],
        ["Y1P", "FP|", "VDD", "FN|"], ["VBPC", "VBP"])
    pair = Row("pair", "nmos", [
        ota_piece("M1", "TAIL", "FN", "GP", "a"),
        ota_piece("M2", "TAIL", "FP", "GN", "a"),
    ], [], ["FP|", "VSS", "FN|", "TAIL"], ["VSS", "GN|", "GP|"])
    tail = Row("tail", "nmos", [ota_piece("M0", "VSS", "TAIL", "VBT", "a")],
               [ota_piece("M10", "VSS", "SP", "CMC")],
               ["TAIL", "VSS", "SP"], ["VBT", "VSS", "CMC"])
    rows = [otap, pair, tail]
    for piece in "ab":
        rows.append(Row("casc" + piece, "nmos", [], [ota_piece("M7", "SP", "Y1P", "VBNC", piece)],
                        ["Y1P", "SP", "VSS"], ["VBNC"], centre_gap=CENTRE_GAP))
    for piece in "ab":
        rows.append(Row("sink" + piece, "nmos", [], [ota_piece("M9", "VSS", "SP", "VBN", piece)],
                        ["SP", "VSS"], ["VBN"], centre_gap=CENTRE_GAP))
    return rows


# TRUNKS
# Left corridor, P side, mirrored to the right with the twin nets; index 0 is innermost.
# GN and TP sit between the supplies, away from BP and Y1P, with a wider gap on each side.
# SP shares the innermost place with nothing: it starts below the last row that GN reaches.
SIDE_TRUNKS = [
    ("SP", ["tail.sd", "casca.sd", "cascb.sd", "sinka.sd", "sinkb.sd"]),
    ("VSS", ["array", "swn.sd", "cmfb.sd", "resb.sd", "pair.sd", "pair.gate", "tail.sd", "tail.gate", "casca.sd",
             "cascb.sd", "sinka.sd", "sinkb.sd"]),
    ("GN", ["array", "swp.sd", "swn.sd", "pair.gate"]),
    ("TP", ["array", "swp.sd", "swn.sd"]),
    ("VDD", ["swp.sd", "resa.sd", "otap.sd"]),
    ("BP", ["array", "swp.sd", "swn.sd"]),
    ("Y1P", ["array", "swp.sd", "swn.sd", "cmfb.sd", "otap.sd", "casca.sd", "cascb.sd"]),
    ("INP", ["swp.sd", "swn.sd"]),
    ("ENPPB", ["swp.sd", "swp.gate", "swn.sd"]),
    ("ENPN", ["swp.sd", "swn.sd", "swn.gate"]),
    ("V1", ["swp.gate", "swn.gate"]),
    ("VBNC", ["casca.gate", "cascb.gate"]),
    ("VBN", ["sinka.gate", "sinkb.gate"]),
]
# Grounded trunks keep the clocks off the folding nodes and the bias off both.
GROUND = ["swn.sd", "pair.sd", "tail.sd"]
CENTRE_TRUNKS = [
    ("CSBP", ["swp.sd", "swn.sd", "cmfb.sd"]),
    ("CSTP", ["swp.sd", "swn.sd", "cmfb.sd"]),
    ("P2D", ["swp.gate", "swn.gate"]),
    ("VSS", GROUND),
    ("FP", ["otap.sd", "pair.sd"]),
    ("VSS", GROUND),
    ("VBN", ["swp.sd", "swn.sd", "sinka.gate"]),
    ("VCM", ["swp.sd", "swn.sd", "resa.sd"]),
    ("VCMO", ["swp.sd", "swn.sd", "resa.sd", "resb.sd"]),
    ("CMC", ["swp.sd", "swn.sd", "cmfb.sd", "tail.gate"]),
    ("VSS", GROUND),
    ("TAIL", ["pair.sd", "tail.sd"]),
    ("VSS", GROUND),
    ("FN", ["otap.sd", "pair.sd"]),
    ("VSS", GROUND),
    ("P2DB", ["swp.gate", "swn.gate"]),
    ("CSTN", ["swp.sd", "swn.sd", "cmfb.sd"]),
    ("CSBN", ["swp.sd", "swn.sd", "cmfb.sd"]),
]
TRUNK_PITCH = 0.8
CENTRE_GAP = TRUNK_PITCH * len(CENTRE_TRUNKS) + 2.0


def build():
    array = Array(2.0)
    rows = switch_rows() + ota_rows()
    byname = {row.name: row for row in rows}

    cursor = array.bottom - 1.5
    for row in rows:
        row.draw(cursor - row.up)
        cursor = row.y - row.down - 0.6
    array.draw()

    x = min([array.left - 1.5] + [row.xmin - 1.0 for row in rows])
    trunks = []
    for net, refs in SIDE_TRUNKS:
        trunks.append((net, x, refs))
        trunks.append((TWIN.get(net, net), -x, refs))
        x -= TRUNK_PITCH * (2 if net in ("VSS", "GN", "TP") else 1)
    for i, (net, refs) in enumerate(CENTRE_TRUNKS):
        trunks.append((net, (i - (len(CENTRE_TRUNKS) - 1) / 2) * TRUNK_PITCH, refs))

    reach = {}
    for net, x, refs in trunks:
        ys = []
        for ref in refs:
            if ref == "array":
                if net == "VSS":
                    edge = array.left if x < 0 else array.right
                    box("M3", min(x, edge), array.vss_y - 0.15, max(x, edge), array.vss_y + 0.15)
                    via(2, x, array.vss_y, 0.2)
                    ys.append(array.vss_y)
                for by in array.bus_y[net]:
                    stack("M1", "M4", x, by)
                    ys.append(by)
                reach.setdefault(net, []).append(x)
                continue
            name, which = ref.split(".")
            row = byname[name]
            y = row.slot_y(which, net)
            via(2, x, y)
            row.extend(which, net, x)
            ys.append(y)
        box("M4", x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)

    array.draw_buses(reach)
    for row in rows:
        row.draw_tracks()

    # PORT LABELS
    for port in PORTS:
        for row in rows:
            found = [key for key in row.tracks if key[1] == port]
            if found:
                y, x1, x2 = row.tracks[found[0]]
                top.shapes(LABEL).insert(db.DText(port, db.DTrans(db.DVector(x1, y))))
                break
        else:
            fail(f"port {port} has no track")

    bbox = top.dbbox()
    print(f"integ1: {bbox.width():.2f} x {bbox.height():.2f} um = {bbox.area():.0f} um2")


build()
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
