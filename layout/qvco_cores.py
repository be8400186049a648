# qvco_cores layout
import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "ip", "qvco_cores.sp")
GDS = os.path.join(ROOT, "build", "layout", "qvco_cores.gds")
TOP = "qvco_cores"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
# via: size, space, space in arrays of 3 x 3 or more
VIAS = {"Cont": (0.16, 0.18, 0.2), "Via1": (0.19, 0.22, 0.29), "Via2": (0.19, 0.22, 0.29),
        "Via3": (0.19, 0.22, 0.29), "Via4": (0.19, 0.22, 0.29), "TopVia1": (0.42, 0.42, 0.42)}

# wiring (um)
TRACK, PITCH = 0.3, 0.9          # Metal3 tracks
RISER = 0.3                      # Metal4 risers
STRAP = 0.21
MIM_TAB = 2.0

# The tracks of both cores cross the centre line in one channel, core I's in its upper half and
# core Q's in the lower half, each between VSS shields. Every Q riser from the upper right crosses
# every I track once, so each I net meets each Q net in one crossing, P and N alike.
CROSSING = ["XS", "VT", "B2", "B3", "TG", "INJ", None, "CS", None, "TN", None, "TP", None]
SPINE = [None, "TP", None, "TN", None, "CS", None, "INJ", "TG", "XS", "VT", "B2", "B3", None]
SPINE_X0 = 1.0                   # first spine riser from the centre line
JOG_X0 = 15.0                    # first riser of core I's lower half after its jog
CHANNEL_EDGE = 12.0
JOG_EDGE = 21.3                  # VSS track at the outer edge of the jog zone
EDGE_X = 160.0                   # shared trunks at the cell's left and right edges


def nm(value):
    return int(round(value * 1000 / 5)) * 5


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def um(text):
    scale = {"u": 1.0, "n": 1e-3, "": 1.0}
    match = re.fullmatch(r"([0-9.eE+-]+)([un]?)", text)
    return float(match.group(1)) * scale[match.group(2)]


# read the sizes from the netlist
def read_sizes(path):
    text = re.sub(r"\n\+", " ", open(path).read())
    devices = {}
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if line and line[0] in "Xx":
            words = line.split()
            params = dict(w.split("=") for w in words if "=" in w)
            devices[words[0]] = {k: (um(v) if k in "wl" else int(v)) for k, v in params.items()}
    return devices


class Frame:
    """An orientation about the cell's centre and the net names of one core and side."""

    def __init__(self, code, core, side):
        self.trans = pya.Trans(code)
        self.core, self.side = core, side

    def net(self, name):
        other = {"P": "N", "N": "P"}
        if name in ("TP", "TN"):
            name = "T" + (self.side if name == "TP" else other[self.side])
            return f"{self.core}{name[1]}_T"
        match = re.fullmatch(r"V([PN])(\d)", name)
        if match:
            side = self.side if match.group(1) == "P" else other[self.side]
            return f"X{self.core}_V{side}{match.group(2)}"
        if name == "CS":
            return f"CS{self.core}"
        if name in ("VDD", "VSS", "ENS", "ENN", "VB_VAR", "VTUNE"):
            return name
        if name in ("NB_TAIL", "SEED", "SIDLE"):
            return f"{name}_{self.core}"
        return f"X{self.core}_{name}"


class Pen:
    def __init__(self, drawing, frame):
        self.d, self.f = drawing, frame
        self.tracks = {}

    def box(self, layer, x0, y0, x1, y1):
        box = pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.d.top.shapes(self.d.layers[layer]).insert(self.f.trans * box)

    def vias(self, layer, x0, y0, x1, y1, inset_x, inset_y):
        size, space, array_space = VIAS[layer]
        width, height = x1 - x0 - 2 * inset_x, y1 - y0 - 2 * inset_y
        count = lambda length, gap: max(1, int((length + gap + 1e-9) // (size + gap)))
        nx, ny = count(width, space), count(height, space)
        if nx >= 3 and ny >= 3:
            space = array_space
            nx, ny = count(width, space), count(height, space)
        sx = snap((x0 + x1) / 2 - (nx * size + (nx - 1) * space) / 2)
        sy = snap((y0 + y1) / 2 - (ny * size + (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * (size + space), sy + j * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return sx, sy, snap(sx + nx * size + (nx - 1) * space), snap(sy + ny * size + (ny - 1) * space)

    def place(self, cell, x, y, flip=False):
        local = pya.Trans(nm(x), nm(y)) * pya.Trans(pya.Trans.M90 if flip else pya.Trans.R0)
        self.d.top.insert(pya.CellInstArray(cell.cell_index(), self.f.trans * local))

    # a pin up or down to its net's Metal3 track
    def strap(self, net, x0, y0, x1, y1, track_y, stack="m1"):
        if stack == "m1":
            placed = self.vias("Via1", x0, y0, x1, y1, 0.01, 0.055)
            layer, via = "Metal2", "Via2"
        else:
            if stack == "tm1":
                self.vias("TopVia1", x0, y0, x1, y1, 0.42, 0.42)
            placed = self.vias("Via4", x0, y0, x1, y1, 0.05, 0.05)
            layer, via = "Metal4", "Via3"
        t0, t1 = track_y - TRACK / 2, track_y + TRACK / 2
        low, high = min(placed[1] - 0.05, t0), max(placed[3] + 0.05, t1)
        if (high - low) * (x1 - x0) < 0.16:
            low = high - 0.16 / (x1 - x0) if t1 == high else low
            high = low + 0.16 / (x1 - x0) if t1 != high else high
        self.box(layer, x0, low, x1, high)
        self.vias(via, x0, t0, x1, t1, 0.01, 0.055)
        self.reach(net, track_y, x0, x1)

    def reach(self, net, y, x0, x1):
        span = self.tracks.setdefault((net, snap(y)), [x0, x1])
        span[0], span[1] = min(span[0], x0), max(span[1], x1)

    def riser(self, net, x, y0, y1, width=RISER, reaching=False):
        """A Metal4 riser, tied to every track of its net that it meets (or that reaches it)."""
        low, high = min(y0, y1), max(y0, y1)
        self.box("Metal4", x - width / 2, low - 0.2, x + width / 2, high + 0.2)
        for (name, y), span in self.tracks.items():
            if reaching and not span[0] <= x <= span[1]:
                continue
            if name == net and low - 1e-6 <= y <= high + 1e-6:
                span[0], span[1] = min(span[0], x - width / 2 - 0.05), max(span[1], x + width / 2 + 0.05)
                self.vias("Via3", x - width / 2, y - TRACK / 2, x + width / 2, y + TRACK / 2, 0.05, 0.055)

    def label(self, net, x, y, layer="Metal3"):
        """A port label on a track end (Metal3) or a riser end (Metal4)."""
        self.box(f"{layer}.pin", x + 0.05, y - TRACK / 2 + 0.02, x + TRACK - 0.05, y + TRACK / 2 - 0.02)
        point = self.f.trans * pya.Point(nm(x + TRACK / 2), nm(y))
        self.d.top.shapes(self.d.layers[f"{layer}.text"]).insert(pya.Text(net, pya.Trans(point.x, point.y)))

    def draw_tracks(self):
        for (net, y), (x0, x1) in self.tracks.items():
            self.box("Metal3", x0, y - TRACK / 2, x1, y + TRACK / 2)
        self.tracks = {}


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", {k: f"{v:g}u" if k in "wl" else str(v)
                                                              for k, v in params.items()})
            if cell is None:
                sys.exit(f"qvco_cores.py: the kit's PCell {name} is missing (is KLAYOUT_PATH set?)")
            self.cells[key] = cell
        return self.cells[key]

    def boxes(self, cell, layer):
        found = {(s.box.left, s.box.bottom, s.box.right, s.box.top)
                 for s in cell.shapes(self.layers[layer]).each() if s.is_box()}
        return sorted(tuple(v / 1000 for v in b) for b in found)


# devices: each returns its pins as (net, x0, y0, x1, y1, side, stack) in the pen's frame
def mos(pen, kind, w, l, ng, x, y, drain, gate, source, flip=False):
    """MOS with a gate bar below; even strips are the source, odd ones the drain."""
    cell = pen.d.pcell(kind, w=w, l=l, ng=ng)
    strips = [s for s in pen.d.boxes(cell, "Metal1") if s[3] - s[1] > 0.2 and s[2] - s[0] < 0.3]
    polys = [p for p in pen.d.boxes(cell, "GatPoly") if p[1] < 0]
    width = cell.bbox().right / 1000 + cell.bbox().left / 1000
    at = (lambda u: x + width - u) if flip else (lambda u: x + u)
    pen.place(cell, x + width if flip else x, y, flip)
    pins = []
    for index, (x0, y0, x1, y1) in enumerate(strips):
        centre = at((x0 + x1) / 2)
        left, right = snap(centre - STRAP / 2), snap(centre + STRAP / 2)
        pen.box("Metal1", left, y + y0, right, y + y1)
        pins.append((source if index % 2 == 0 else drain, left, y + y1 - 0.6, right, y + y1, "up", "m1"))
    contacts = sorted(snap(at((p[0] + p[2]) / 2) - 0.08) for p in polys)
    ends = sorted([at(polys[0][0]), at(polys[-1][2])])
    middle = snap(sum(ends) / 2)
    first, last = min(ends[0], contacts[0] - 0.07, middle - 0.25), max(ends[1], contacts[-1] + 0.23, middle + 0.25)
    pen.box("GatPoly", first, y - 0.54, last, y - 0.18)
    for c in contacts:
        pen.box("Cont", c, y - 0.44, c + 0.16, y - 0.28)
    pen.box("Metal1", first, y - 0.49, last, y - 0.23)
    pins.append((gate, middle - STRAP / 2, y - 0.49, middle + STRAP / 2, y - 0.23, "down", "m1"))
    return pins, width, strips[0][3]


def tap(pen, kind, x, y, w, h, net, side="up"):
    cell = pen.d.pcell(kind, w=w, l=h)
    pen.place(cell, x, y)
    centre = x + w / 2
    if side is None:
        return []
    return [(net, snap(centre - 0.2), y + 0.3, snap(centre + 0.2), y + h - 0.3, side, "m1")]


def rppd(pen, w, l, x, y, bottom, top):
    cell = pen.d.pcell("rppd", w=w, l=l, b=0)
    pen.place(cell, x, y)
    low, high = pen.d.boxes(cell, "Metal1")[0], pen.d.boxes(cell, "Metal1")[-1]
    return [(bottom, x + low[0], y + low[1], x + low[2], y + low[3], "down", "m1"),
            (top, x + high[0], y + high[1], x + high[2], y + high[3], "up", "m1")]


def mim(pen, w, x, y, top, bottom, turn=None):
    """cmim on [x, x+w] x [y, y+w] with both plates brought out on Metal5 pads.

    By default the pads lie below (bottom plate left, top plate right). turn "right" puts them on
    the right side, bottom plate low; "right up" puts the bottom plate high.
    """
    code, origin = {None: (pya.Trans.R0, (x, y)), "right": (pya.Trans.R90, (x + w, y)),
                    "right up": (pya.Trans.M135, (x + w, y + w))}[turn]
    local = pya.Trans(nm(origin[0]), nm(origin[1])) * pya.Trans(code)
    pen.d.top.insert(pya.CellInstArray(pen.d.pcell("cmim", w=w, l=w).cell_index(), pen.f.trans * local))
    low, right = -1.2 - MIM_TAB, snap(w - 0.35)
    shapes = [("Metal5", 0, low, MIM_TAB, -0.6), ("TopMetal1", right - MIM_TAB, low, right, 1.0),
              ("Metal5", right - MIM_TAB, low, right, low + MIM_TAB)]
    for layer, *box in shapes:
        moved = local * pya.Box(*(nm(v) for v in box))
        pen.box(layer, moved.left / 1000, moved.bottom / 1000, moved.right / 1000, moved.top / 1000)
    pads = []
    for net, x0, stack in ((bottom, 0, "m5"), (top, right - MIM_TAB, "tm1")):
        moved = local * pya.Box(nm(x0), nm(low), nm(x0 + MIM_TAB), nm(low + MIM_TAB))
        pads.append((net, moved.left / 1000, moved.bottom / 1000, moved.right / 1000, moved.top / 1000, stack))
    return pads


def wire(pen, pins, above, below):
    """Strap each pin to its net's track: above and below give each net's track height."""
    for net, x0, y0, x1, y1, side, stack in pins:
        pen.strap(net, x0, y0, x1, y1, (above if side == "up" else below)[net], stack)


def mos_width(pen, kind, w, l, ng=1):
    box = pen.d.pcell(kind, w=w, l=l, ng=ng).bbox()
    return (box.right + box.left) / 1000


def dummy(pen, kind, w, l, x, y, net):
    """One finger with its gate tied to its left strip in Metal1."""
    pins, width, _ = mos(pen, kind, w, l, 1, x, y, net, net, net)
    strip = pins[0]
    pen.box("Metal1", strip[1], y - 0.49, strip[3], y + 0.3)
    pen.box("Metal1", min(strip[1], pins[-1][1]), y - 0.49, max(strip[3], pins[-1][3]), y - 0.23)
    return [p for p in pins if p[5] == "up"], width


def row(pen, items, right, y, gap=1.0):
    """Place items (builder, width) left to right so that the last ends at right; return the pins."""
    x = right - sum(w for _, w in items) - gap * (len(items) - 1)
    starts, pins = [], []
    for build, width in items:
        starts.append(x)
        pins += build(x)
        x += width + gap
    return pins, starts


def ring(pen, x0, y0, x1, y1):
    for y in (y0, y1 - 1.0):
        pen.place(pen.d.pcell("ptap1", w=snap(x1 - x0), l=1.0), x0, y)
    for x in (x0, x1 - 1.0):
        pen.place(pen.d.pcell("ptap1", w=1.0, l=snap(y1 - y0 - 2.6)), x, y0 + 1.3)
        pen.box("Metal1", x + 0.08, y0 + 0.8, x + 0.92, y1 - 0.8)
        pen.box("pSD", x - 0.03, y0 + 0.9, x + 1.03, y1 - 0.9)


def spine_x(net):
    return -(SPINE_X0 + PITCH * SPINE.index(net))


TRUNKS = {"VSS": (EDGE_X - 0.5, 1.0), "VDD": (EDGE_X - 2.0, 1.0), "ENS": (EDGE_X - 3.2, RISER),
          "ENN": (EDGE_X - 4.1, RISER), "VB_VAR": (EDGE_X - 5.0, RISER), "VTUNE": (EDGE_X - 5.9, RISER),
          "CORE_EN": (EDGE_X - 6.8, RISER)}
Y_TOP = 134.0
TOP_TRACKS = ["VSS", "VDD", "ENS", "ENN", "VB_VAR", "VTUNE", "CORE_EN"]


def mos_item(pen, kind, size, drain, gate, source, y, flip=False, w=None, ng=None):
    w, ng = w or size["w"], ng or size.get("ng", 1)
    return (lambda x: mos(pen, kind, w, size["l"], ng, x, y, drain, gate, source, flip)[0],
            mos_width(pen, kind, w, size["l"], ng))


def tap_item(pen, kind, height, y):
    net = "VSS" if kind == "ptap1" else "VDD"
    return (lambda x: tap(pen, kind, x, y, 1.0, height, net), 1.0)


def idle(pen, dev, seed_x):
    """The idle seed output (PMOS up, NMOS off) above the N-side seed MIM, whose left edge is seed_x."""
    y = 110.0
    pmos, nmos = dev["XDIP"], dev["XDIN"]
    finger = pmos["w"] / pmos["ng"]
    items = [tap_item(pen, "ptap1", 3.0, y), mos_item(pen, "nmos", nmos, "SIDLE", "VSS", "VSS", y),
             tap_item(pen, "ntap1", finger, y), mos_item(pen, "pmos", pmos, "SIDLE", "VSS", "VDD", y)]
    got, starts = row(pen, items, seed_x + 6.0, y, gap=1.5)
    pen.box("NWell", starts[2] - 0.31, y - 0.31, starts[3] + items[3][1] + 0.31, y + finger + 0.31)
    wire(pen, got, {"SIDLE": 116.3, "VDD": 117.2, "VSS": 118.1}, {"VSS": 108.7})

    # SIDLE down to the seed MIM's track
    pen.riser("SIDLE", starts[0] - 1.5, 96.65, 116.3)


def half(pen, dev):
    """One half-cell of the cross-quad and the groups of one side, in the upper-left frame."""
    pair, tail, switch, common = dev["XM1A"], dev["XMTA"], dev["XMSA"], dev["XMGA"]
    tail_finger = tail["w"] / tail["ng"]
    pins = []
    ring(pen, -38.0, 21.0, -13.4, 58.9)

    # tail switch, tail and pair, each pair side as A B B A
    right = -15.4
    got, _ = row(pen, [mos_item(pen, "nmos", switch, "XS", "ENS", "VSS", 24.0)], right, 24.0)
    wire(pen, got, {"VSS": 29.8, "XS": 30.7}, {"ENS": 22.7})
    edge = lambda y: (lambda x: dummy(pen, "nmos", tail_finger, tail["l"], x, y, "VSS")[0],
                      mos_width(pen, "nmos", tail_finger, tail["l"]))
    got, starts = row(pen, [edge(32.85), mos_item(pen, "nmos", tail, "INJ", "TG", "XS", 32.85), edge(32.85)], right, 32.85)
    above = {"XS": 45.9, "INJ": 46.8, "VSS": 47.7, "CS": 48.6}
    wire(pen, got, above, {"TG": 31.6})

    # common-gate device left of the tail, flush with its top so that CS and INJ stay short
    width = mos_width(pen, "nmos", common["w"], common["l"], common["ng"])
    y = snap(32.85 + tail_finger - common["w"] / common["ng"])
    got, _, _ = mos(pen, "nmos", common["w"], common["l"], common["ng"], starts[0] - 1.0 - width, y, "CS", "ENS", "INJ")
    wire(pen, got, above, {"ENS": 22.7})
    edge = lambda y: (lambda x: dummy(pen, "nmos", pair["w"] / pair["ng"], pair["l"], x, y, "VSS")[0],
                      mos_width(pen, "nmos", pair["w"] / pair["ng"], pair["l"]))
    a = lambda flip: mos_item(pen, "nmos", pair, "TP", "TN", "CS", 51.65, flip)
    b = lambda flip: mos_item(pen, "nmos", dev["XM2A"], "TN", "TP", "CS", 51.65, flip)
    got, _ = row(pen, [edge(51.65), a(False), b(False), b(True), a(True), edge(51.65)], right, 51.65)
    wire(pen, got, {"CS": 54.45, "TP": 55.35, "TN": 56.25, "VSS": 57.15}, {"TN": 49.5, "TP": 50.4})

    # pre-charge switches and R_var
    right = -17.0
    y = 63.75
    items = [tap_item(pen, "ptap1", 3.0, y), mos_item(pen, "nmos", dev["XSP3"], "B3", "ENN", "VP3", y),
             tap_item(pen, "ntap1", 3.0, y), mos_item(pen, "pmos", dev["XSP2"], "B2", "ENS", "VP2", y),
             mos_item(pen, "pmos", dev["XSP1"], "VB_VAR", "ENS", "VP1", y)]
    for name, bottom, top in (("XRP3", "B3", "VP3"), ("XRP2", "B2", "VP2"), ("XRP1", "VB_VAR", "VP1")):
        size = dev[name]
        items.append(((lambda s, b, t: lambda x: rppd(pen, s["w"], s["l"], x + 0.2, y, b, t))(size, bottom, top),
                      size["w"] + 0.4))
    got, starts = row(pen, items, right, y, gap=1.5)
    pen.box("NWell", starts[2] - 0.31, y - 0.31, starts[4] + items[4][1] + 0.31, y + 3.31)
    wire(pen, got, {"VP1": 76.0, "VP2": 76.9, "VP3": 77.8, "VB_VAR": 78.7, "B2": 79.6, "B3": 80.5,
                    "VDD": 81.4, "VSS": 82.3},
         {"ENS": 62.5, "ENN": 61.6, "VB_VAR": 60.7, "B2": 59.8, "B3": 58.9})

    # varactors as A B C, a well tap, C B A between dummies, in one n-well
    y = 84.45
    v = dev["XVP1A"]
    finger = v["w"] / v["ng"]
    side = lambda y: (lambda x: dummy(pen, "pmos", finger, v["l"], x, y, "VDD")[0],
                      mos_width(pen, "pmos", finger, v["l"]))
    items = [tap_item(pen, "ntap1", finger, y), side(y)]
    items += [mos_item(pen, "pmos", v, f"VP{k}", "VT", f"VP{k}", y, flip=True) for k in (1, 2, 3)]
    items += [tap_item(pen, "ntap1", finger, y)]
    items += [mos_item(pen, "pmos", v, f"VP{k}", "VT", f"VP{k}", y) for k in (3, 2, 1)]
    items += [side(y), tap_item(pen, "ntap1", finger, y)]
    got, starts = row(pen, items, right, y)
    pen.box("NWell", starts[0] - 0.31, y - 0.31, right + 0.31, y + finger + 0.31)
    wire(pen, got, {"VP1": 91.25, "VP2": 92.15, "VP3": 93.05, "VDD": 93.95}, {"VT": 83.2})

    # series MIMs, fixed MIM and seed MIM
    y = 100.6
    x = right - 0.6
    seed = "SIDLE" if pen.f.side == "N" else "SEED"
    levels = {"TP": 94.85, "VSS": 95.75, seed: 96.65, "VP1": 91.25, "VP2": 92.15, "VP3": 93.05}
    for name, bottom in (("XCP1", "VP1"), ("XCP2", "VP2"), ("XCP3", "VP3"), ("XCFP", "VSS"), ("XCSP", seed)):
        w = dev[name]["w"]
        x -= w
        for net, x0, y0, x1, y1, stack in mim(pen, w, x, y, "TP", bottom):
            pen.strap(net, x0, y0, x1, y1, levels[net], stack)
        x -= 3.2
    if seed == "SIDLE":
        idle(pen, dev, x + 3.2)

    # varactor nodes: local risers between the groups and the spine
    for k, net in enumerate(("VP1", "VP2", "VP3")):
        pen.riser(net, -14.0 - PITCH * k, 76.0, 93.05)

    # tracks out to the spine, the edge trunks or, for the seed, to its pin
    for (net, y), span in list(pen.tracks.items()):
        if net in SPINE:
            span[1] = max(span[1], spine_x(net))
        elif net == "ENS" and y < 60:
            span[1] = 0.15
        elif net == "VSS" and y < 60:
            span[1] = max(span[1], -SPINE_X0)
        elif net in TRUNKS:
            span[0] = -TRUNKS[net][0]
        elif net == "SEED":
            span[0] = -(EDGE_X - 9.0)
            pen.label(pen.f.net("SEED"), span[0], y)
    for net in [n for n in SPINE if n]:
        ys = [y for (name, y) in pen.tracks if name == net]
        pen.riser(net, spine_x(net), JOG_EDGE - 0.15, max(ys))
    tank = max(y for (name, y) in pen.tracks if name == "TP")
    pen.riser("TP", spine_x("TP"), tank, Y_TOP)
    # VSS shields in the spine; the outermost one also ties the groups' VSS to the cross-quad's
    for i, net in enumerate(SPINE):
        if net is None:
            ys = [y for (name, y) in pen.tracks if name == "VSS" and y < (90 if i == len(SPINE) - 1 else 60)]
            pen.riser("VSS", -(SPINE_X0 + PITCH * i), JOG_EDGE - 0.15, max(ys))

    # ENS on the centre line, shared nets along the top edge and the edge trunks
    for index, net in enumerate(TOP_TRACKS):
        pen.reach(net, Y_TOP - 1.0 - PITCH * index, -TRUNKS[net][0], 0.0)
    for (net, y), span in pen.tracks.items():
        if net == "ENS" and span[1] >= 0.0:
            pen.vias("Via3", -0.15, y - TRACK / 2, 0.15, y + TRACK / 2, 0.05, 0.055)
    # ENS stays out of the channel: core Q's risers pass the centre line there and core I's do not
    pen.box("Metal4", -0.15, JOG_EDGE - 0.35, 0.15, Y_TOP - 0.5)
    for net, (x, width) in TRUNKS.items():
        pen.riser(net, -x, 0.2, Y_TOP - 0.7, width, reaching=True)
    pen.draw_tracks()


def middle(pen, dev):
    """Core I's parts beside the cross-quad: Cc, R_b, the keeper, the tuning and bias string
    parts and its half of the enable driver."""
    track = pen.reach

    # Cc from the other core's CS (BL) to this core's INJ (TL)
    bottom, top = mim(pen, dev["XCC"]["w"], -87.2, -24.0, "CC", "INJ", turn="right up")
    pen.strap("INJ", *bottom[1:5], 46.8, bottom[5])
    pen.strap("CC", *top[1:5], -48.6, top[5])
    track("INJ", 46.8, -41.0, -15.0)
    track("CC", -48.6, -41.0, -15.0)
    track("TG", 31.6, -63.0, -15.0)

    # R_b and the keeper, NB_TAIL on its own riser
    size = dev["XRB"]
    for pin in rppd(pen, size["w"], size["l"], -63.0, 25.0, "NB_TAIL", "TG"):
        pen.strap(pin[0], *pin[1:5], 23.5 if pin[0] == "NB_TAIL" else 31.6)
    keeper = dev["XMK"]
    pins, _, _ = mos(pen, "nmos", keeper["w"], keeper["l"], keeper["ng"], -63.0, 52.4, "CS", "NB_TAIL", "VSS")
    wire(pen, pins, {"CS": 54.45, "VSS": 57.15}, {"NB_TAIL": 51.3})
    track("CS", 54.45, -63.0, -15.0)
    track("VSS", 57.15, -63.0, -15.0)
    pen.riser("NB_TAIL", -64.0, 23.5, 51.3)
    pen.label(pen.f.net("NB_TAIL"), -64.15, 51.3, "Metal4")

    # tuning capacitor and resistor, VT up to the varactor gates
    bottom, top = mim(pen, dev["XCT"]["w"], -151.0, -29.0, "VT", "VSS", turn="right")
    pen.strap("VSS", *bottom[1:5], -31.0, bottom[5])
    track("VSS", -31.0, -TRUNKS["VSS"][0], -89.8)
    pen.strap("VT", *top[1:5], 39.3, top[5])
    size = dev["XRT"]
    for pin in rppd(pen, size["w"], size["l"], -97.5, 36.0, "VTUNE", "VT"):
        pen.strap(pin[0], *pin[1:5], 30.6 if pin[0] == "VTUNE" else 39.3)
    track("VTUNE", 30.6, -TRUNKS["VTUNE"][0], -95.5)
    track("VT", 83.2, -90.8, -20.0)
    pen.riser("VT", -90.8, 39.3, 83.2)

    # bias string and its filter capacitors
    levels = {"VSS": 31.5, "B2": 32.4, "B3": 33.3, "VB_VAR": 34.2}
    for name, x, top_net in (("XCB2", -151.0, "B2"), ("XCB3", -130.0, "B3")):
        for pad in mim(pen, dev[name]["w"], x, 38.15, top_net, "VSS"):
            pen.strap(pad[0], *pad[1:5], levels[pad[0]], pad[5])
    string = (("XRS1", -110.0, "VB_VAR", "B2", 44.3), ("XRS2", -106.5, "B3", "B2", 44.3),
              ("XRS3", -103.0, "B3", "VSS", 48.8))
    for name, x, low, high, y_high in string:
        size = dev[name]
        for pin in rppd(pen, size["w"], size["l"], x, 36.0, low, high):
            pen.strap(pin[0], *pin[1:5], levels[pin[0]] if pin[5] == "down" else y_high)
    track("VSS", 31.5, -TRUNKS["VSS"][0], -100.4)
    track("VB_VAR", 34.2, -TRUNKS["VB_VAR"][0], -108.0)
    pen.riser("VSS", -100.4, 31.5, 48.8)
    track("B2", 59.8, -99.5, -20.0)
    track("B3", 58.9, -98.6, -20.0)
    pen.riser("B2", -99.5, 32.4, 59.8)
    pen.riser("B3", -98.6, 33.3, 58.9)

    # enable driver, one half
    y = 63.75
    items = [tap_item(pen, "ptap1", 3.0, y),
             mos_item(pen, "nmos", dev["XE2NA"], "ENS", "ENN", "VSS", y),
             mos_item(pen, "nmos", dev["XE1NA"], "ENN", "CORE_EN", "VSS", y),
             tap_item(pen, "ntap1", 3.0, y),
             mos_item(pen, "pmos", dev["XE1PA"], "ENN", "CORE_EN", "VDD", y),
             mos_item(pen, "pmos", dev["XE2PA"], "ENS", "ENN", "VDD", y)]
    pins, starts = row(pen, items, -60.0, y, gap=1.5)
    pen.box("NWell", starts[3] - 0.31, y - 0.31, starts[5] + items[5][1] + 0.31, y + 3.31)
    wire(pen, pins, {"ENN": 74.2, "ENS": 75.1, "VDD": 81.4, "VSS": 82.3}, {"CORE_EN": 58.0, "ENN": 61.6})
    for (net, y), span in pen.tracks.items():
        if net in ("ENN", "ENS", "CORE_EN", "VDD") and y > 57:
            span[0] = -TRUNKS[net][0]
    # tie the tracks that run out to the edge trunks
    for (net, y), span in pen.tracks.items():
        if net in TRUNKS and span[0] <= -TRUNKS[net][0]:
            x, width = TRUNKS[net]
            pen.vias("Via3", -x - width / 2, y - TRACK / 2, -x + width / 2, y + TRACK / 2, 0.05, 0.055)
            span[0] = min(span[0], -x - width / 2 - 0.05)
    pen.draw_tracks()


def channel(pen):
    """Core I's tracks across the centre line; core Q's are their mirror image in the lower half.

    A track runs from its riser in the upper-left half-cell to its riser in the lower-right one,
    which jogs out past core Q's risers first.
    """
    crossing = [n for n in CROSSING if n]
    rotate = {"TP": "TN", "TN": "TP"}
    order = sorted(crossing, key=lambda n: SPINE.index(rotate.get(n, n)))
    # a VSS level between the tank levels and the rest, so that CS runs beside neither tank
    order.insert(2, None)
    for core, sign in (("I", 1), ("Q", -1)):
        for net in crossing:
            k = CROSSING.index(net) + 1
            y = sign * PITCH * k
            twin = rotate.get(net, net)
            level = -(CHANNEL_EDGE + 0.6 + PITCH * order.index(net))
            near, far = spine_x(net), -spine_x(twin)
            out = JOG_X0 + PITCH * SPINE.index(twin)
            m = 1 if core == "I" else -1
            real = Frame(pya.Trans.R0, core, "P").net(net)
            pen.reach(real, level, m * far - RISER / 2, m * out + RISER / 2)
            pen.reach(real, y, m * near - RISER / 2, m * out + RISER / 2)
            pen.riser(real, m * near, y, JOG_EDGE)
            pen.riser(real, m * far, -JOG_EDGE, level)
            pen.riser(real, m * out, level, y)

    # VSS shields over the whole channel, tied at both ends
    edge = JOG_X0 + PITCH * len(SPINE) + 1.0
    shields = [0.0, JOG_EDGE, -JOG_EDGE] + [s * PITCH * (k + 1) for k, n in enumerate(CROSSING) if n is None
                                             for s in (1, -1)]
    shields.append(-(CHANNEL_EDGE + 0.6 + PITCH * order.index(None)))
    for y in shields:
        pen.reach("VSS", y, -edge, edge)
    for x in (-edge, edge):
        pen.riser("VSS", x, -JOG_EDGE, JOG_EDGE)

    # screen the two cores' tank risers from each other where both run, above the crossing tracks
    # (P risers) and below them (the far risers that carry N)
    top = PITCH * (CROSSING.index("TP") + 1)
    pen.riser("VSS", 0.0, top + PITCH, JOG_EDGE - 0.8)
    pen.riser("VSS", 0.0, -top - PITCH, -JOG_EDGE + 0.8)

    for i, net in enumerate(SPINE):
        if net is None:
            for x in (-(SPINE_X0 + PITCH * i), SPINE_X0 + PITCH * i):
                for y in (JOG_EDGE, -JOG_EDGE):
                    pen.vias("Via3", x - RISER / 2, y - TRACK / 2, x + RISER / 2, y + TRACK / 2, 0.05, 0.055)
    pen.draw_tracks()


def build():
    dev = read_sizes(NETLIST)
    print(f"qvco_cores.py: {len(dev)} devices read from {os.path.relpath(NETLIST, ROOT)}")
    drawing = Drawing()

    # both cores: core I's halves upper left and, turned, lower right; core Q mirrored
    frames = [(pya.Trans.R0, "I", "P"), (pya.Trans.R180, "I", "N"), (pya.Trans.M90, "Q", "P"), (pya.Trans.M0, "Q", "N")]
    for code, core, side in frames:
        print(f"qvco_cores.py: core {core}, {side} side")
        half(Pen(drawing, Frame(code, core, side)), dev)
    for code, core in ((pya.Trans.R0, "I"), (pya.Trans.M90, "Q")):
        middle(Pen(drawing, Frame(code, core, "P")), dev)
    channel(Pen(drawing, Frame(pya.Trans.R0, "I", "P")))

    # port labels: supplies and shared inputs on the left trunks, tanks at the top and bottom edges
    pen = Pen(drawing, Frame(pya.Trans.R0, "I", "P"))
    for net in ("VSS", "VDD", "VB_VAR", "VTUNE", "CORE_EN"):
        pen.label(net, -TRUNKS[net][0] - 0.15, Y_TOP - 1.0, "Metal4")
    for code, core, side in frames:
        pen = Pen(drawing, Frame(code, core, side))
        pen.label(pen.f.net("TP"), spine_x("TP") - 0.15, Y_TOP - 0.5, "Metal4")

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    drawing.layout.write(GDS)
    box = drawing.top.dbbox()
    print(f"qvco_cores.py: wrote {os.path.relpath(GDS, ROOT)}, {box.width():.1f} x {box.height():.1f} um")


build()

# picture for the documents, when asked for with -rd png=PATH
if "png" in globals() and png:
    view = pya.LayoutView()
    view.load_layout(GDS, "sg13g2")
    view.load_layer_props(os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)
    print(f"qvco_cores.py: wrote {png}")
