# qvco_cores layout
import itertools
import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "ip", "qvco_cores.sp")
GDS = os.path.join(ROOT, "build", "layout", "qvco_cores.gds")
TOP = "qvco_cores"

# drawing rules used by the wiring (um)
GRID = 0.005
TRACK_WIDTH, POWER_TRACK_WIDTH, TRACK_GAP, BRIDGE_GAP = 0.3, 0.6, 0.6, 0.9
TRUNK_WIDTH, POWER_TRUNK_WIDTH, TRUNK_GAP = 0.6, 1.6, 1.2
COLUMN_CLEAR = 2.0
SHELF_GAP, SHELF_MARGIN = 0.9, 3.0
STRAP_WIDTH = 0.21
DEVICE_GAP = 1.0
ZONE_MARGIN = 0.8
MIM_GAP = 3.0
MIM_TAB = 2.0
POWER = ("VDD", "VSS")
TANK_PORTS = ("IP_T", "IN_T", "QP_T", "QN_T")
# The pair rows leave IN_T about 1 fF under IP_T, so the N tank bridges are drawn wider to even
# them; set again from the extracted netlist whenever the pair rows or the bands change.
N_TANK_BRIDGE = 0.7

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}
# via: size, space, space in arrays of 3 x 3 or more
VIAS = {"Cont": (0.16, 0.18, 0.2), "Via1": (0.19, 0.22, 0.29), "Via2": (0.19, 0.22, 0.29),
        "Via3": (0.19, 0.22, 0.29), "Via4": (0.19, 0.22, 0.29), "TopVia1": (0.42, 0.42, 0.42)}


def nm(value):
    return int(round(value / GRID)) * int(GRID * 1000)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(text):
    """A SPICE length ('8u', '0.13u') in um; a plain number ('4') as it is."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6, "": 1.0}
    match = re.fullmatch(r"([-+0-9.eE]+)([unmp]?)", text.strip())
    return float(match.group(1)) * scale[match.group(2)]


def text_um(value):
    return f"{value:g}u"


# read the netlist
def read_subcircuits(path):
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    circuits, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = circuits[words[1]] = {"ports": words[2:], "parts": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            plain = [w for w in words if "=" not in w]
            params = dict(w.split("=", 1) for w in words if "=" in w)
            current["parts"].append({"name": words[0], "nets": plain[1:-1], "model": plain[-1], "params": params})
    return circuits


def flatten(circuits):
    """Devices of qvco_cores, each with its core ('I', 'Q' or '') and its top-level nets."""
    devices = {}
    for part in circuits[TOP]["parts"]:
        if part["model"] in circuits:
            core = part["name"][1:]
            inner = circuits[part["model"]]
            mapping = dict(zip(inner["ports"], part["nets"]))
            for device in inner["parts"]:
                nets = [mapping.get(net, f"{part['name']}_{net}") for net in device["nets"]]
                devices[(core, device["name"])] = dict(device, nets=nets, core=core)
        else:
            devices[("", part["name"])] = dict(part, core="")
    return devices


class Nets:
    """Which core a net belongs to, and its twin in the other core."""

    def __init__(self, circuits):
        self.twin, self.cores = {}, {}
        cores = {part["name"][1:]: part for part in circuits[TOP]["parts"] if part["model"] in circuits}
        inner = circuits[cores["I"]["model"]]
        for port, a, b in zip(inner["ports"], cores["I"]["nets"], cores["Q"]["nets"]):
            if a != b:
                self.twin[a], self.twin[b] = b, a
                self.cores.setdefault(a, "I")
                self.cores.setdefault(b, "Q")
        for part in inner["parts"]:
            for net in part["nets"]:
                if net not in inner["ports"]:
                    a, b = f"XI_{net}", f"XQ_{net}"
                    self.twin[a], self.twin[b], self.cores[a], self.cores[b] = b, a, "I", "Q"

    def core(self, net):
        return self.cores.get(net, "")

    def swap(self, net):
        return self.twin.get(net, net)

    def canon(self, net):
        return self.swap(net) if self.core(net) == "Q" else net


def split_offset(slots, pick, row_weight):
    """Distance between the centroids of the picked slots and the rest, a row weighted as given columns."""
    chosen = [slots[i] for i in pick]
    rest = [slot for i, slot in enumerate(slots) if i not in pick]
    centre = lambda group: (sum(r for r, _ in group) / len(group), sum(c for _, c in group) / len(group))
    (r0, c0), (r1, c1) = centre(chosen), centre(rest)
    return ((row_weight * (r0 - r1)) ** 2 + (c0 - c1) ** 2) ** 0.5


# draw shapes, vias and PCells
class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(
            pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def vias(self, layer, x0, y0, x1, y1, inset_x, inset_y):
        """Fill the box, less the insets, with as many vias as fit, centred."""
        size, space, array_space = VIAS[layer]
        width, height = x1 - x0 - 2 * inset_x, y1 - y0 - 2 * inset_y
        count_x = max(1, int((width + space + 1e-9) // (size + space)))
        count_y = max(1, int((height + space + 1e-9) // (size + space)))
        if count_x >= 3 and count_y >= 3:
            space = array_space
            count_x = max(1, int((width + space + 1e-9) // (size + space)))
            count_y = max(1, int((height + space + 1e-9) // (size + space)))
        start_x = snap((x0 + x1) / 2 - (count_x * size + (count_x - 1) * space) / 2)
        start_y = snap((y0 + y1) / 2 - (count_y * size + (count_y - 1) * space) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + i * (size + space), start_y + j * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return (start_x, start_y, snap(start_x + count_x * size + (count_x - 1) * space),
                snap(start_y + count_y * size + (count_y - 1) * space))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            sys.exit(f"qvco_cores.py: the kit's PCell {name} is missing (is KLAYOUT_PATH set?)")
        return cell

    def place(self, cell, x, y, mirror=False):
        trans = pya.Trans(pya.Trans.M90 if mirror else pya.Trans.R0, nm(x), nm(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, layer):
        boxes = {(s.box.left, s.box.bottom, s.box.right, s.box.top)
                 for s in cell.shapes(self.layers[layer]).each() if s.is_box()}
        return sorted(tuple(v / 1000 for v in b) for b in boxes)


class Pin:
    """A terminal: a contact region on its start layer, strapped up or down to its net's track.

    stack "m1": Via1 in the region, Metal2 strap, Via2 onto a Metal3 track.
    stack "m5": Via4 in the region, Metal4 strap, Via3 onto the track.
    stack "tm1": TopVia1 and Via4 in the region (a Metal5 island), then as "m5".
    A wall pin's strap runs on through its whole track zone, as a shield between its neighbours' straps.
    """

    def __init__(self, net, x0, y0, x1, y1, side, stack="m1", wall=False):
        self.net, self.x0, self.y0, self.x1, self.y1, self.side, self.stack = net, x0, y0, x1, y1, side, stack
        self.wall = wall

    def moved(self, dx, dy):
        return Pin(self.net, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.side, self.stack, self.wall)


class Part:
    """A placed or placeable unit: a PCell with its extra shapes and pins, in its own coordinates."""

    def __init__(self, cell, x0, x1, y0, y1, pins, extra, nwell=False, mirror=False):
        self.cell, self.x0, self.x1, self.y0, self.y1 = cell, x0, x1, y0, y1
        self.pins, self.extra, self.nwell, self.mirror = pins, extra, nwell, mirror

    def mirrored(self):
        pins = [Pin(p.net, -p.x1, p.y0, -p.x0, p.y1, p.side, p.stack, p.wall) for p in self.pins]
        extra = [(layer, -x1, y0, -x0, y1) for layer, x0, y0, x1, y1 in self.extra]
        return Part(self.cell, -self.x1, -self.x0, self.y0, self.y1, pins, extra, self.nwell, not self.mirror)


def mos_part(drawing, kind, w, l, ng, drain, gate, source):
    """MOS PCell with a gate bar below the fingers; source strips are the even ones."""
    cell = drawing.pcell(kind, {"w": text_um(w), "l": text_um(l), "ng": str(ng)})
    strips = drawing.shapes_of(cell, "Metal1")
    strips = [s for s in strips if s[3] - s[1] > 0.2 and s[2] - s[0] < 0.3]
    polys = [p for p in drawing.shapes_of(cell, "GatPoly") if p[1] < 0]
    finger = strips[0][3] - strips[0][1]
    extra, pins = [], []
    for index, (x0, y0, x1, y1) in enumerate(strips):
        centre = (x0 + x1) / 2
        left, right = snap(centre - STRAP_WIDTH / 2), snap(centre + STRAP_WIDTH / 2)
        extra.append(("Metal1", left, y0, right, y1))
        pins.append(Pin(source if index % 2 == 0 else drain, left, y0, right, y1, "up"))
    # gate bar: poly, contacts, Metal1
    contacts = [snap((p[0] + p[2]) / 2 - 0.08) for p in polys]
    middle = snap((polys[0][0] + polys[-1][2]) / 2)
    first = min(polys[0][0], contacts[0] - 0.07, middle - 0.25)
    last = max(polys[-1][2], contacts[-1] + 0.23, middle + 0.25)
    extra.append(("GatPoly", first, -0.54, last, -0.18))
    for x in contacts:
        extra.append(("Cont", x, -0.44, x + 0.16, -0.28))
    extra.append(("Metal1", first, -0.49, last, -0.23))
    pins.append(Pin(gate, middle - STRAP_WIDTH / 2, -0.49, middle + STRAP_WIDTH / 2, -0.23, "down"))
    box = cell.bbox()
    return Part(cell, box.left / 1000, box.right / 1000, -0.6, finger + 0.2, pins, extra, nwell=(kind == "pmos"))


def rppd_part(drawing, w, l, bottom_net, top_net):
    cell = drawing.pcell("rppd", {"w": text_um(w), "l": text_um(l)})
    heads = [m for m in drawing.shapes_of(cell, "Metal1")]
    low, high = heads[0], heads[-1]
    pins = [Pin(bottom_net, *low, "down"), Pin(top_net, *high, "up")]
    box = cell.bbox()
    return Part(cell, box.left / 1000, box.right / 1000, box.bottom / 1000, box.top / 1000, pins, [])


def tap_part(drawing, kind, height, net, walls=False):
    """A ptap1 or ntap1 strip 1 um wide, strapped up to its supply (and down, as walls, if asked)."""
    cell = drawing.pcell(kind, {"w": "1u", "l": text_um(height)})
    metal = drawing.shapes_of(cell, "Metal1")[0]
    centre = (metal[0] + metal[2]) / 2
    sides = ("up", "down") if walls else ("up",)
    pins = [Pin(net, snap(centre - 0.2), metal[1], snap(centre + 0.2), metal[3], side, wall=walls) for side in sides]
    box = cell.bbox()
    return Part(cell, box.left / 1000, box.right / 1000, 0, height, pins, [], nwell=(kind == "ntap1"))


def mim_part(drawing, w, l, top_net, bottom_net):
    """cmim with a Metal5 tab below for the bottom plate and a TopMetal1 tab to a Metal5 island for the top."""
    cell = drawing.pcell("cmim", {"w": text_um(w), "l": text_um(l)})
    low = -0.6 - 0.6 - MIM_TAB
    right = w - 0.35
    extra = [("Metal5", 0, low, MIM_TAB, -0.6),
             ("TopMetal1", right - MIM_TAB, low, right, 1.0),
             ("Metal5", right - MIM_TAB, low, right, low + MIM_TAB)]
    pins = [Pin(bottom_net, 0, low, MIM_TAB, low + MIM_TAB, "down", "m5"),
            Pin(top_net, right - MIM_TAB, low, right, low + MIM_TAB, "down", "tm1")]
    return Part(cell, -0.6, w + 0.6, low, l + 0.6, pins, extra)


# place rows: parts side by side on a common base line, each row with its own tracks below and above
class Row:
    def __init__(self, parts, gap=DEVICE_GAP, centre=0.0, name=""):
        self.parts, self.gap, self.centre, self.name = parts, gap, centre, name


def track_width(net):
    return POWER_TRACK_WIDTH if net in POWER else TRACK_WIDTH


def zone_order(key):
    """Tracks of one zone in slot order; a core's two tank nodes at the two ends of its slot."""
    net = key[1]
    return (key[0], 0 if net.endswith("P_T") else 2 if net.endswith("N_T") else 1, net)


def layout_rows(drawing, rows, nets, draw=True):
    """Place the rows bottom up, mirroring every part right of the centre line.

    Each zone's tracks are split at the centre line: a net of one core takes the same slot as its
    twin of the other core on the other side, so the wiring of core Q is the mirror image of core
    I's. Nets common to both cores get one track across. Returns the pins with their tracks, the
    tracks (net, y0, y1, x0, x1, half), the n-wells and the height.
    """
    y = 0.0
    routed, tracks, nwells = [], [], []
    outer = None
    for row in rows:
        widths = [p.x1 - p.x0 for p in row.parts]
        total = sum(widths) + row.gap * (len(row.parts) - 1)
        x = snap(row.centre - total / 2)
        placed = []
        for part in row.parts:
            width = part.x1 - part.x0
            if x + width / 2 > 1e-6 and part.cell is not None:
                part = part.mirrored()
            placed.append((part, snap(x - part.x0)))
            x += width + row.gap
        low = min(p.y0 for p in row.parts)
        high = max(p.y1 for p in row.parts)
        moved = [(pin.moved(dx, 0), part) for part, dx in placed for pin in part.pins]

        def slot(pin):
            centre = (pin.x0 + pin.x1) / 2
            if nets.core(pin.net) == "":
                return (0, pin.net, "across")
            near = (nets.core(pin.net) == "I") == (centre < 0)
            return (1 if near else 2, nets.canon(pin.net), "near" if near else "far")

        # a VSS shield between a core's own tracks and the other core's
        zones = {}
        for side in ("down", "up"):
            keys = {slot(pin) for pin, _ in moved if pin.side == side}
            if any(k[0] == 1 for k in keys) and any(k[0] == 2 for k in keys):
                keys.add((1.5, "VSS", "shield"))
            # and one more at the bottom when the row below ends on the other core's tracks
            if side == "down" and keys and outer is not None and {outer, max(k[0] for k in keys)} == {1, 2}:
                keys.add((3, "VSS", "shield"))
            keys = sorted(keys, key=zone_order)
            zones[side] = keys
        outer = zones["up"][-1][0] if zones["up"] else None
        height = lambda keys: sum(track_width(k[1]) + TRACK_GAP for k in keys)
        base = snap(y + ZONE_MARGIN + height(zones["down"]) - low)
        levels = {}
        level = snap(base + low - ZONE_MARGIN)
        for key in zones["down"]:
            levels[("down", key)] = (snap(level - track_width(key[1])), level)
            level = snap(level - track_width(key[1]) - TRACK_GAP)
        level = snap(base + high + ZONE_MARGIN)
        for key in zones["up"]:
            levels[("up", key)] = (level, snap(level + track_width(key[1])))
            level = snap(level + track_width(key[1]) + TRACK_GAP)
        y = level + ZONE_MARGIN
        row_pins, well = [], None
        for part, dx in placed:
            if part.cell is not None and draw:
                drawing.place(part.cell, dx, base, part.mirror)
            for layer, x0, y0, x1, y1 in part.extra if draw else []:
                drawing.box(layer, x0 + dx, y0 + base, x1 + dx, y1 + base)
            for pin in part.pins:
                row_pins.append(pin.moved(dx, base))
            # one n-well over each run of PMOS and n-taps
            if part.nwell:
                box = part.cell.bbox()
                left, right = (dx - box.right / 1000, dx - box.left / 1000) if part.mirror else \
                    (dx + box.left / 1000, dx + box.right / 1000)
                edges = [left, right, box.bottom / 1000 + base, box.top / 1000 + base]
                if well is None:
                    well = edges
                    nwells.append(well)
                else:
                    well[1], well[2], well[3] = edges[1], min(well[2], edges[2]), max(well[3], edges[3])
            else:
                well = None
        found = {}
        for pin in row_pins:
            key = slot(pin)
            half = "F" if key[2] == "across" else ("L" if (pin.x0 + pin.x1) / 2 < 0 else "R")
            y0, y1 = levels[(pin.side, key)]
            entry = found.setdefault((pin.net, y0, half), [pin.net, y0, y1, pin.x0, pin.x1, half])
            entry[3], entry[4] = min(entry[3], pin.x0), max(entry[4], pin.x1)
            if draw:
                ends = [v for (side, _), level in levels.items() if side == pin.side for v in level]
                reach = (max(ends) if pin.side == "up" else min(ends)) if pin.wall else None
                routed.append((pin, (y0, y1, reach)))
        tracks += found.values()
        for (side, key), (y0, y1) in levels.items():
            if key[2] == "shield":
                tracks.append(["VSS", y0, y1, 0.0, 0.0, "F"])
        row.y0, row.y1, row.base = base + low, base + high, base
        row.x0 = min(dx + p.x0 for p, dx in placed)
        row.x1 = max(dx + p.x1 for p, dx in placed)
    return routed, tracks, nwells, y


def bridged_nets(tracks, nets):
    """Nets of one core with tracks in both halves: their two trunks need a bridge."""
    halves = {}
    for net, y0, y1, x0, x1, half in tracks:
        halves.setdefault(net, set()).add(half)
    return sorted((n for n, h in halves.items() if nets.core(n) and {"L", "R"} <= h), key=nets.canon)


def draw_pin(drawing, pin, track):
    t0, t1, reach = track
    if pin.stack == "m1":
        placed = drawing.vias("Via1", pin.x0, pin.y0, pin.x1, pin.y1, 0.01, 0.055)
        strap, via = "Metal2", "Via2"
    else:
        if pin.stack == "tm1":
            drawing.vias("TopVia1", pin.x0, pin.y0, pin.x1, pin.y1, 0.42, 0.42)
        placed = drawing.vias("Via4", pin.x0, pin.y0, pin.x1, pin.y1, 0.05, 0.05)
        strap, via = "Metal4", "Via3"
    low, high = (min(t0, reach), max(t1, reach)) if reach is not None else (t0, t1)
    drawing.box(strap, pin.x0, min(placed[1] - 0.05, low), pin.x1, max(placed[3] + 0.05, high))
    drawing.vias(via, pin.x0, t0, pin.x1, t1, 0.01, 0.055)


# plan the rows from the netlist
def plan(drawing, devices, circuits):
    def get(core, name):
        return devices[(core, name)]

    def size(device, key):
        return um(device["params"][key])

    def mos(device, **override):
        d, g, s = device["nets"][:3]
        kind = "pmos" if "pmos" in device["model"] else "nmos"
        w, l = override.get("w", size(device, "w")), size(device, "l")
        ng = override.get("ng", int(device["params"].get("ng", "1")))
        return mos_part(drawing, kind, w, l, ng, d, g, s)

    def dummy(device, net):
        kind = "pmos" if "pmos" in device["model"] else "nmos"
        finger = size(device, "w") / int(device["params"].get("ng", "1"))
        return mos_part(drawing, kind, finger, size(device, "l"), 1, net, net, net)

    def res(device, flip=False):
        low, high = device["nets"][:2]
        if flip:
            low, high = high, low
        return rppd_part(drawing, size(device, "w"), size(device, "l"), low, high)

    def mim(device):
        return mim_part(drawing, size(device, "w"), size(device, "l"), device["nets"][0], device["nets"][1])

    def names(pattern):
        return sorted({name for core, name in devices if core == "I" and re.fullmatch(pattern, name)})

    def is_nmos(name):
        return "nmos" in get("I", name)["model"]

    def mirrored_row(core_parts, tap, name, gap=DEVICE_GAP):
        left = [tap()] + [builder(get("I", n)) for n, builder in core_parts]
        right = [builder(get("Q", n)) for n, builder in reversed(core_parts)] + [tap()]
        return Row(left + [tap()] + right, gap=gap, name=name)

    tap_n = lambda height: tap_part(drawing, "ptap1", height, "VSS")
    tap_p = lambda height: tap_part(drawing, "ntap1", height, "VDD")
    inner = circuits[next(p["model"] for p in circuits[TOP]["parts"] if p["model"] in circuits)]
    inner_nets = {part["name"]: part["nets"] for part in inner["parts"]}
    rows = []

    # bias string, tuning resistor and the enable driver: far from the tanks
    chosen = names(r"XR(T|S\d+)")
    rows.append(Row([res(get("I", n)) for n in chosen] + [res(get("Q", n)) for n in reversed(chosen)],
                    gap=1.5, name="resistors"))
    driver_n = sorted(n for c, n in devices if c == "" and "nmos" in devices[(c, n)]["model"])
    driver_p = sorted(n for c, n in devices if c == "" and "pmos" in devices[(c, n)]["model"])
    rows.append(Row([tap_n(5)] + [mos(devices[("", n)]) for n in driver_n] + [tap_n(5)], name="driver"))
    rows.append(Row([tap_p(2)] + [mos(devices[("", n)]) for n in driver_p] + [tap_p(2)], name="driver pmos"))

    # varactor bands: R_var, pre-charge switches and varactors of one side, stacked so that
    # each varactor node stays inside its band; the N band below the tails, the P band above the pairs
    groups = {}
    for name in names(r"XV[PN]\d+[A-Z]"):
        groups.setdefault(name[:-1], []).append(name)
    varactor = get("I", groups[sorted(groups)[0]][0])
    height = size(varactor, "w") / int(varactor["params"].get("ng", "1"))

    def varactor_rows(side):
        band = sorted(g for g in groups if g[2] == side)
        out = []
        for unit in range(len(groups[band[0]])):
            near, far = ("I", "Q") if unit % 2 == 0 else ("Q", "I")
            left = [tap_p(height), dummy(varactor, "VDD")]
            for group in reversed(band):
                left += [tap_p(height), mos(get(near, groups[group][unit]))]
            right = []
            for group in band:
                right += [mos(get(far, groups[group][unit])), tap_p(height)]
            centre = tap_part(drawing, "ntap1", height, "VDD", walls=True)
            out.append(Row(left + [centre] + right + [dummy(varactor, "VDD"), tap_p(height)], name="varactors"))
        return out

    def band_rows(side, above):
        resistors = names(rf"XR{side}\d+")
        switches = names(rf"XS{side}\d+")
        rvar = [(n, (lambda d: res(d, flip=above))) for n in resistors]
        nmos_row = mirrored_row([(n, mos) for n in switches if is_nmos(n)], lambda: tap_n(3), "switches")
        pmos_row = mirrored_row([(n, mos) for n in switches if not is_nmos(n)], lambda: tap_p(3), "pmos switches")
        stack = [mirrored_row(rvar, lambda: Part(None, 0, 0.5, 0, 0.5, [], []), "rvar", gap=1.5),
                 nmos_row, pmos_row] + varactor_rows(side)
        return list(reversed(stack)) if above else stack

    # bands for the bridges between the halves of nets that both halves use; sized later
    bridges = lambda: Row([Part(None, 0, 1.0, 0, 1.0, [], [])], name="bridges")
    rows += band_rows("N", above=False) + [bridges()]

    # tails: each split in two halves (LVS adds them up again), as a cross-quad about the centre;
    # R_b, the keeper and the tail switch at the row ends, so CS and TG stay in these two rows
    tail = {core: get(core, "XMT") for core in "IQ"}
    ng = int(tail["I"]["params"]["ng"])
    finger = size(tail["I"], "w") / ng
    ends = [[("XRB", res)], [("XMS", mos), ("XMK", mos)]]
    for (fingers, (near, far)), end in zip(((ng // 2, ("I", "Q")), (ng - ng // 2, ("Q", "I"))), ends):
        a = mos(tail[near], ng=fingers, w=finger * fingers)
        b = mos(tail[far], ng=fingers, w=finger * fingers)
        left = [builder(get("I", n)) for n, builder in end]
        right = [builder(get("Q", n)) for n, builder in reversed(end)]
        wall = lambda: tap_part(drawing, "ptap1", finger, "VSS", walls=True)
        rows.append(Row(left + [wall(), dummy(tail["I"], "VSS"), a, wall(), b,
                                dummy(tail["I"], "VSS"), wall()] + right, name="tails"))

    rows.append(bridges())

    # cross-coupled pairs: two cores in pairs of columns (IQQI along a row, the next row the other
    # way round), each core's two sides split so that their centroids lie closest, core Q the
    # mirror image of core I
    # A VSS tap with wall straps stands between every two neighbours of different cores, whose
    # outer strips are both common-source nodes.
    ones, twos = names(r"XM1[A-Z]"), names(r"XM2[A-Z]")
    count = len(ones)
    lines, columns = (4, count) if count % 2 == 0 else (2, 2 * count)
    half = columns // 2

    def pair_core(r, c):
        if c >= half:
            return "Q" if pair_core(r, columns - 1 - c) == "I" else "I"
        return "I" if ((c + 1) // 2 + r) % 2 == 0 else "Q"

    slots = [(r, c) for r in range(lines) for c in range(columns) if pair_core(r, c) == "I"]
    best = min(itertools.combinations(range(len(slots)), count), key=lambda pick: split_offset(slots, pick, 8 // lines))
    print(f"qvco_cores.py: pair sides: centroid offset {split_offset(slots, best, 8 // lines):.2f} slot widths")
    grid = [[None] * columns for _ in range(lines)]
    firsts, seconds = ones[:], twos[:]
    for index, (r, c) in enumerate(slots):
        name = firsts.pop(0) if index in best else seconds.pop(0)
        grid[r][c], grid[r][columns - 1 - c] = ("I", name), ("Q", name)
    sample = get("I", ones[0])
    finger = size(sample, "w") / int(sample["params"].get("ng", "1"))
    pair_rows = []
    for line in grid:
        parts = [dummy(sample, "VSS")]
        for c, item in enumerate(line):
            if c > 0 and line[c - 1][0] != item[0]:
                parts.append(tap_part(drawing, "ptap1", finger, "VSS", walls=True))
            parts.append(mos(get(*item)))
        parts.append(dummy(sample, "VSS"))
        pair_rows.append(Row(parts, name="pairs"))
    ring_width = max(sum(p.x1 - p.x0 for p in r.parts) + DEVICE_GAP * (len(r.parts) - 1) for r in pair_rows) + 8.0
    ring = lambda: Row([Part(drawing.pcell("ptap1", {"w": text_um(snap(ring_width)), "l": "1u"}),
                             0, snap(ring_width), 0, 1.0, [], [])], name="ring")
    rows += [ring()] + pair_rows + [ring(), bridges()]

    rows += band_rows("P", above=True)

    # MIM shelves beside the rows: one per tank node, one for Cc and Ck, one for the filter caps;
    # the varactor Cs nearest the channel so that their nodes stay short
    tank = {inner["ports"][2]: "P", inner["ports"][3]: "N"}
    shelves = {"P": [], "N": [], "tail": [], "filter": []}
    for name in names(r"XC\w+"):
        pins = inner_nets[name]
        kind = next((tank[n] for n in pins if n in tank), None)
        if kind is None:
            kind = "tail" if "TG" in pins else "filter"
        shelves[kind].append(name)

    def shelf_order(name):
        pins = inner_nets[name]
        varactor_node = any(re.fullmatch(r"V[PN]\d+", n) for n in pins)
        return (not varactor_node, "TG" not in pins or "CC" not in pins, -size(get("I", name), "w"), name)

    shelves = {kind: [mim(get("I", n)) for n in sorted(members, key=shelf_order)] for kind, members in shelves.items()}
    return rows, shelves


def place_part(drawing, part, dx, base):
    """Draw a part with its left edge at dx; return its pins."""
    dx = snap(dx)
    if part.cell is not None:
        drawing.place(part.cell, dx - part.x0, base, part.mirror)
    for layer, x0, y0, x1, y1 in part.extra:
        drawing.box(layer, x0 + dx - part.x0, y0 + base, x1 + dx - part.x0, y1 + base)
    return [pin.moved(dx - part.x0, base) for pin in part.pins]


def critical(net):
    return bool(re.search(r"_T$|^CS|_TG$|_V[PN]\d+$", net))


def tank_family(net):
    return bool(re.search(r"_T$|_V[PN]\d+$", net))


def build():
    circuits = read_subcircuits(NETLIST)
    devices = flatten(circuits)
    print(f"qvco_cores.py: {len(devices)} devices read from {os.path.relpath(NETLIST, ROOT)}")
    drawing = Drawing()
    rows, shelves = plan(drawing, devices, circuits)

    nets = Nets(circuits)
    ports = circuits[TOP]["ports"]

    # size the bridge bands from a first, dry pass; each net takes the band nearest its tracks
    tracks = layout_rows(drawing, rows, nets, draw=False)[1]
    bridged = bridged_nets(tracks, nets)
    bands = [r for r in rows if r.name == "bridges"]
    members = {id(b): [] for b in bands}
    for net in bridged:
        if nets.core(net) != "I":
            continue
        levels = [y0 for n, y0, *_ in tracks if n in (net, nets.swap(net))]
        centre = sum(levels) / len(levels)
        members[id(min(bands, key=lambda b: abs(b.base - centre)))].append(net)
    for band in bands:
        band.parts[0].y1 = (4 * len(members[id(band)]) + 1) * (TRACK_WIDTH + BRIDGE_GAP)

    # place the rows with their tracks
    print(f"qvco_cores.py: placing {len(rows)} rows, {len(bridged)} nets bridged across the centre line")
    routed, tracks, nwells, height = layout_rows(drawing, rows, nets)
    for pin, track in routed:
        draw_pin(drawing, pin, track)
    for x0, x1, y0, y1 in nwells:
        drawing.box("NWell", x0, y0, x1, y1)

    # bridges: each twin pair in turn, every bridge between two narrow VSS shields
    # Shield every bridge on both sides: a twin pair side by side would couple core I's tank into
    # core Q's, and neighbours of either core make the twins differ.
    for band in bands:
        if not members[id(band)]:
            continue
        order = ["VSS"]
        for net in members[id(band)]:
            order += [net, "VSS", nets.swap(net), "VSS"]
        level = band.base
        for net in order:
            grow = (N_TANK_BRIDGE - TRACK_WIDTH) / 2 if net in TANK_PORTS and net.endswith("N_T") else 0.0
            tracks.append([net, snap(level - grow), snap(level + TRACK_WIDTH + grow), 0.0, 0.0, "F"])
            level += TRACK_WIDTH + BRIDGE_GAP

    # guard ring sides between the two ring rows
    rings = [r for r in rows if r.name == "ring"]
    for x in (rings[0].x0, rings[0].x1 - 1.0):
        ring_side = drawing.pcell("ptap1", {"w": "1u", "l": text_um(snap(rings[1].y0 - rings[0].y1 - 0.6))})
        drawing.place(ring_side, x, rings[0].y1 + 0.3)
        drawing.box("Metal1", x + 0.08, rings[0].y1 - 0.2, x + 0.92, rings[1].y0 + 0.2)
        drawing.box("pSD", x - 0.03, rings[0].y1 - 0.1, x + 1.03, rings[1].y0 + 0.1)

    # tie the ring sides to every VSS track that crosses them
    for net, y0, y1, x0, x1, half in tracks:
        if net == "VSS" and rings[0].y1 < y0 < rings[1].y0:
            for x in (rings[0].x0, rings[0].x1 - 1.0):
                drawing.box("Metal2", x + 0.2, y0, x + 0.8, y1)
                drawing.vias("Via1", x + 0.2, y0, x + 0.8, y1, 0.05, 0.055)
                drawing.vias("Via2", x + 0.2, y0, x + 0.8, y1, 0.05, 0.055)
                drawing.box("Metal1", x + 0.08, y0, x + 0.92, y1)

    # shelves: stacked beside the rows they serve, each as low as the one below allows
    def span_of(names_here):
        chosen = [r for r in rows if r.name in names_here]
        return (min(r.y0 for r in chosen) + max(r.y1 for r in chosen)) / 2

    varactor_rows = [r for r in rows if r.name == "varactors"]
    middle_n = (varactor_rows[0].y0 + varactor_rows[1].y1) / 2
    middle_p = (varactor_rows[-2].y0 + varactor_rows[-1].y1) / 2
    targets = {"filter": rows[0].y0, "N": middle_n, "tail": span_of({"tails"}), "P": middle_p}
    shelf_plan, top_used = [], -1e9
    for kind in sorted(shelves, key=lambda k: targets[k]):
        parts = shelves[kind]
        if not parts:
            continue
        pin_nets = sorted({pin.net for part in parts for pin in part.pins}, key=lambda n: (not critical(n), n))
        zone = ZONE_MARGIN + len(pin_nets) * (TRUNK_WIDTH + SHELF_GAP)
        low = min(p.y0 for p in parts) - zone
        tall = max(p.y1 for p in parts) - low
        base = snap(max(targets[kind] - tall / 2, top_used + MIM_GAP) - low)
        top_used = base + low + tall
        shelf_plan.append((kind, parts, pin_nets, base))

    # shelf tracks on Metal5 below each shelf, mirrored for core Q
    shelf_tracks = []
    for kind, parts, pin_nets, base in shelf_plan:
        level = snap(base + min(p.y0 for p in parts) - ZONE_MARGIN)
        for net in pin_nets:
            for core_net, half in ((net, "L"), (nets.swap(net), "R")):
                shelf_tracks.append([core_net, snap(level - TRUNK_WIDTH), level, kind, half])
            level = snap(level - TRUNK_WIDTH - SHELF_GAP)

    # trunk spans per side: row tracks, shelf tracks, bridges, and non-tank ports run on to the bottom
    bottom = snap(min(min(r.y0 for r in rows), min(b + min(p.y0 for p in ps) for _, ps, _, b in shelf_plan)) - 4.0)
    count = {}
    for net, *_ in tracks:
        count[net] = count.get(net, 0) + 1
    for net, *_ in shelf_tracks:
        count[net] = count.get(net, 0) + 1
    needs = {net for net in count if count[net] > 1 or net in ports}
    spans = {}

    def extend(net, side, y0, y1):
        low, high = spans.get((net, side), (y0, y1))
        spans[(net, side)] = (min(low, y0), max(high, y1))

    for net, y0, y1, x0, x1, half in tracks:
        if net in needs:
            for side in ("LR" if half == "F" else half):
                extend(net, side, y0, y1)
    for net, y0, y1, kind, half in shelf_tracks:
        if net in needs:
            extend(net, half, y0, y1)
    for net in ports:
        if net in TANK_PORTS:
            continue
        own = "R" if nets.core(net) == "Q" else "L"
        for side in ("LR" if nets.core(net) == "" else own):
            if (net, side) in spans:
                extend(net, side, bottom, bottom)

    # run every tank and varactor trunk of a core over the same span
    # Each crossing of the other core's tracks, bridges and shelf tracks (about 0.09 fF) then meets
    # the P and N trunks alike and cancels differentially. Crossings of one side only pulled the
    # quadrature by up to 8 deg.
    for core in "IQ":
        for side in "LR":
            family = [key for key in spans if key[1] == side and nets.core(key[0]) == core and tank_family(key[0])]
            if family:
                low = min(spans[key][0] for key in family)
                high = max(spans[key][1] for key in family)
                for key in family:
                    spans[key] = (low, high)

    # give each trunk the span of its mirror image
    # Twin bridges sit at different heights, so a trunk ending at its own bridge would be longer
    # or shorter than its twin's; each trunk runs on to its twin's end instead.
    mirror = {"L": "R", "R": "L"}
    spans = {(net, side): (min(low, spans.get((nets.swap(net), mirror[side]), (low, high))[0]),
                           max(high, spans.get((nets.swap(net), mirror[side]), (low, high))[1]))
             for (net, side), (low, high) in spans.items()}

    # columns of the left channel, core I's critical nets innermost, then core Q's, then the rest
    # The right channel mirrors it twin for twin. A VSS shield column runs between the groups, and
    # a column is shared only within its group, because a few fF between core I's and core Q's
    # trunks pull the quadrature by degrees.
    edge = max(max(abs(r.x0), abs(r.x1)) for r in rows) + 2.0
    left_nets = [net for net, side in spans if side == "L"]
    right_nets = [net for net, side in spans if side == "R"]
    for net in right_nets:
        if (nets.swap(net), "L") not in spans:
            sys.exit(f"qvco_cores.py: {net} has a right trunk but its twin none on the left")

    def group(net):
        if net in POWER:
            return 3
        if not critical(net):
            return 2
        return 0 if nets.core(net) == "I" else 1

    rank = {"I": 1, "": 2, "Q": 3}
    left_nets.sort(key=lambda n: (group(n), not n.endswith("_T"), rank[nets.core(n)], nets.canon(n)))
    columns, trunks, shields = [], {}, []
    for net in left_nets:
        low, high = spans[(net, "L")]
        twin = spans.get((nets.swap(net), "R"))
        if twin:
            low, high = min(low, twin[0]), max(high, twin[1])
        width = POWER_TRUNK_WIDTH if net in POWER else TRUNK_WIDTH
        if columns and columns[-1]["group"] != group(net) and group(net) < 3:
            start = snap(columns[-1]["end"] + TRUNK_GAP)
            shields.append((start, snap(start + TRUNK_WIDTH)))
            columns.append({"width": TRUNK_WIDTH, "start": start, "end": snap(start + TRUNK_WIDTH),
                            "used": [(-1e9, 1e9)], "group": -1})
        column = next((c for c in columns if c["width"] == width and c["group"] == group(net) and
                       all(high + COLUMN_CLEAR < a or low - COLUMN_CLEAR > b for a, b in c["used"])), None)
        if column is None:
            start = columns[-1]["end"] + TRUNK_GAP if columns else edge
            column = {"width": width, "start": snap(start), "end": snap(start + width), "used": [],
                      "group": group(net)}
            columns.append(column)
        column["used"].append((low, high))
        trunks.setdefault(net, {})["L"] = (snap(-column["end"]), snap(-column["start"]))
        if twin:
            trunks.setdefault(nets.swap(net), {})["R"] = (column["start"], column["end"])
    channel = columns[-1]["end"] if columns else edge
    print(f"qvco_cores.py: channel of {len(columns)} columns, {channel - edge:.1f} um wide")

    # shelves: core I left of the left channel, core Q mirrored; a varactor Cs turned so that
    # its bottom plate tab faces the channel
    for kind, parts, pin_nets, base in shelf_plan:
        x = -(channel + SHELF_MARGIN)
        for part in parts:
            width = part.x1 - part.x0
            turned = part.mirrored() if any(re.fullmatch(r"XI_V[PN]\d+", p.net) for p in part.pins) else part
            for core, flip, dx in (("I", turned, x - width), ("Q", turned.mirrored(), -x)):
                for pin in place_part(drawing, flip, dx, base):
                    net = pin.net if core == "I" else nets.swap(pin.net)
                    track = next(t for t in shelf_tracks if t[0] == net and t[3] == kind and
                                 t[4] == ("L" if core == "I" else "R"))
                    if pin.stack == "tm1":
                        drawing.vias("TopVia1", pin.x0, pin.y0, pin.x1, pin.y1, 0.42, 0.42)
                    placed = drawing.vias("Via4", pin.x0, pin.y0, pin.x1, pin.y1, 0.05, 0.05)
                    drawing.box("Metal4", pin.x0, track[1], pin.x1, placed[3] + 0.05)
                    drawing.vias("Via4", pin.x0, track[1], pin.x1, track[2], 0.05, 0.05)
                    reach = track[5] if len(track) > 5 else []
                    track[5:] = [reach + [pin.x0, pin.x1]]
            x -= width + MIM_GAP

    # shelf tracks in to their trunks
    for net, y0, y1, kind, half, xs in shelf_tracks:
        ends = trunks.get(net, {}).get(half)
        reach = xs + (list(ends) if ends else [])
        drawing.box("Metal5", min(reach), y0, max(reach), y1)
        if ends:
            drawing.vias("Via4", ends[0], y0, ends[1], y1, 0.05, 0.05)

    # row tracks out to their trunks
    for net, y0, y1, x0, x1, half in tracks:
        ends = trunks.get(net, {})
        sides = [side for side in ("L", "R") if side in ends and (half == "F" or half == side)]
        xs = [x0, x1] if half != "F" or not sides else []
        xs += [v for side in sides for v in ends[side]]
        if half == "F" and x0 == x1 == 0.0 and len(sides) < 2:
            sys.exit(f"qvco_cores.py: bridge of {net} has no trunk on one side")
        drawing.box("Metal3", min(xs) - (0 if sides else 0.05), y0, max(xs) + (0 if sides else 0.05), y1)
        for side in sides:
            drawing.vias("Via3", ends[side][0], y0, ends[side][1], y1, 0.05, 0.055)
        if net == "VSS":
            for start, end in shields:
                for s0, s1 in ((-end, -start), (start, end)):
                    if min(xs) <= s0 and s1 <= max(xs):
                        drawing.vias("Via3", s0, y0, s1, y1, 0.05, 0.055)

    # shield columns between the trunk groups, on VSS
    low, high = spans[("VSS", "L")]
    for start, end in shields:
        drawing.box("Metal4", -end, low, -start, high)
        drawing.box("Metal4", start, low, end, high)

    # trunks over their own spans; port labels at the bottom end, tank ports at the top of their trunk
    for net, ends in trunks.items():
        for side, (t0, t1) in ends.items():
            low, high = spans[(net, side)]
            drawing.box("Metal4", t0, low, t1, high)
        if net in ports:
            own = "R" if nets.core(net) == "Q" else "L"
            t0, t1 = ends[own]
            low, high = spans[(net, own)]
            end = high - 1.0 if net in TANK_PORTS else low
            drawing.box("Metal4.pin", t0, end, t1, end + 1.0)
            drawing.top.shapes(drawing.layers["Metal4.text"]).insert(
                pya.Text(net, pya.Trans(nm((t0 + t1) / 2), nm(end + 0.5))))
    missing = [p for p in ports if p not in trunks]
    if missing:
        sys.exit(f"qvco_cores.py: ports with no metal: {missing}")

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    drawing.layout.write(GDS)
    box = drawing.top.dbbox()
    print(f"qvco_cores.py: wrote {os.path.relpath(GDS, ROOT)}, {box.width():.1f} x {box.height():.1f} um")
    return drawing


drawing = build()

# picture for the documents, when asked for with -rd png=PATH
if "png" in globals() and png:
    view = pya.LayoutView()
    view.load_layout(GDS, "sg13g2")
    view.load_layer_props(os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)
    print(f"qvco_cores.py: wrote {png}")
