import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(TECH / "python"), str(TECH / "python" / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# NETLIST

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def nm(value):
    number = re.fullmatch(r"([\d.eE+-]+)([fpnum]?)", value.strip())
    return round(float(number[1]) * SCALE.get(number[2], 1) * 1e9)


def read_subcircuits(*names):
    """{subcircuit: (ports, {device: (nodes, model, parameters)})}"""
    found = {}
    for name in names:
        lines = []
        for line in (ROOT / "cir" / f"{name}.sp").read_text().splitlines():
            line = line.split(";")[0].rstrip()
            if line.startswith("+"):
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                devices = {}
                found[words[1]] = (words[2:], devices)
            elif words[0][0] in "Xx":
                plain = [word for word in words[1:] if "=" not in word]
                values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                devices[words[0]] = (plain[:-1], plain[-1], values)
    return found


# LAYERS

LAYOUT = db.Layout()
LAYOUT.technology_name = "sg13g2"
LAYOUT.dbu = 0.001
TOP = LAYOUT.create_cell("pcg_core")

NUMBERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19, "Via2": 29,
           "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125,
           "TopMetal1": 126, "NWell": 31, "pSD": 14}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def layer(name, purpose=0):
    return LAYOUT.layer(NUMBERS[name], purpose)


def rect(name, x1, y1, x2, y2):
    TOP.shapes(layer(name)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(between, x1, y1, x2, y2):
    # 50 nm inside the box, at the pitch of an array of any size
    x1, x2, y1, y2 = x1 + 50, x2 - 50, y1 + 50, y2 - 50
    columns, rows = max(1, (x2 - x1 - 190) // 480 + 1), max(1, (y2 - y1 - 190) // 480 + 1)
    left = (x1 + x2) // 2 - ((columns - 1) * 480 + 190) // 2
    bottom = (y1 + y2) // 2 - ((rows - 1) * 480 + 190) // 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * 480), snap(bottom + j * 480)
            rect(between, x, y, x + 190, y + 190)


def snap(value):
    return 5 * round(value / 5)


def stack(x, y, low, high, half=200):
    for level in range(low, high + 1):
        rect(METALS[level - 1], x - half, y - half, x + half, y + half)
    for level in range(low, high):
        rect(VIAS[level - 1], x - 95, y - 95, x + 95, y + 95)


def label(net, name, x1, y1, x2, y2):
    rect(name, x1, y1, x2, y2)
    TOP.shapes(layer(name, 2)).insert(db.Box(x1, y1, x2, y2))
    TOP.shapes(layer(name, 25)).insert(db.Text(net, db.Trans((x1 + x2) // 2, (y1 + y2) // 2)))


# PCELLS


class Device:
    """A PCell placed in the top cell, with its Metal1 strips, gates and active box."""

    def __init__(self, kind, parameters, x, y):
        self.cell = LAYOUT.create_cell(kind, "SG13_dev", parameters)
        self.x, self.y = x, y
        TOP.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(x, y)))
        self.strips = self._boxes("Metal1")
        self.gates = self._boxes("GatPoly")
        self.activ = self.cell.bbox_per_layer(layer("Activ")).moved(x, y)

    def _boxes(self, name):
        # some PCells draw a shape twice
        boxes = {(b.left, b.bottom, b.right, b.top) for b in
                 (s.shape().bbox().transformed(s.trans()).moved(self.x, self.y)
                  for s in self.cell.begin_shapes_rec(layer(name)))}
        return sorted(db.Box(*b) for b in boxes)


def mos_parameters(model, w, l, fingers):
    # w is a finger's, in nm
    kind = "pmos" if "pmos" in model else "nmos"
    return kind, {"model": model, "w": f"{w * fingers / 1000:g}u", "l": f"{l / 1000:g}u", "ng": str(fingers)}


def width_of(model, w, l, fingers):
    kind, parameters = mos_parameters(model, w, l, fingers)
    return LAYOUT.create_cell(kind, "SG13_dev", parameters).bbox_per_layer(layer("Activ")).width()


# ROUTING
# Metal2 and Metal4 run across, Metal3 runs up. Every net is a set of horizontal tracks and
# vertical columns, joined by vias wherever a track and a column of the same net cross.

TRACKS = []   # (net, layer, y, x1, x2, width)
COLUMNS = {}  # net: [[x, width, bottom, top, floor]], taking only the tracks at or above floor


def columns_at(net, y):
    return [c for c in COLUMNS.get(net, []) if y >= c[4]]


def track(net, y, x1, x2, name="Metal2", width=300, reach=True):
    # reach: stretched to the nearest column of its net
    x1, x2 = min(x1, x2), max(x1, x2)
    spots = columns_at(net, y)
    if reach and spots:
        x, half = min(((c[0], c[1] // 2) for c in spots),
                      key=lambda c: 0 if x1 <= c[0] <= x2 else min(abs(c[0] - x1), abs(c[0] - x2)))
        x1, x2 = min(x1, x - half - 100), max(x2, x + half + 100)
    TRACKS.append((net, name, y, x1, x2, width))


def crosses(line, spot):
    x, width, floor = spot[0], spot[1], spot[4]
    return line[3] <= x - width // 2 and x + width // 2 <= line[4] and line[2] >= floor


def finish_routing():
    for net, name, y, x1, x2, width in TRACKS:
        rect(name, x1, y - width // 2, x2, y + width // 2)
        if net not in COLUMNS and sum(t[0] == net for t in TRACKS) > 1:
            sys.exit(f"{net} has tracks but no column in PLAN")
    for net, columns in COLUMNS.items():
        for spot in columns:
            x, width = spot[:2]
            crossings = [t for t in TRACKS if t[0] == net and crosses(t, spot)]
            if not crossings:
                continue
            bottom = min(t[2] - t[5] // 2 for t in crossings) - 100
            top = max(t[2] + t[5] // 2 for t in crossings) + 100
            spot[2:4] = bottom, top
            rect("Metal3", x - width // 2, bottom, x + width // 2, top)
            for t in crossings:
                via = "Via2" if t[1] == "Metal2" else "Via3"
                vias(via, x - width // 2, t[2] - t[5] // 2, x + width // 2, t[2] + t[5] // 2)

    # OPENS
    # Columns of one net are joined only by a track that crosses them all, which a row drawn off the axis may not.
    for net, columns in COLUMNS.items():
        pieces = []
        for t in TRACKS:
            if t[0] != net:
                continue
            crossed = {spot[0] for spot in columns if crosses(t, spot)}
            if not crossed:
                sys.exit(f"a track of {net} at {t[2] / 1000} um reaches no column")
            joined = [piece for piece in pieces if piece & crossed]
            pieces = [piece for piece in pieces if not piece & crossed] + [crossed.union(*joined)]
        if len(pieces) > 1:
            sys.exit(f"the columns of {net} fall into {len(pieces)} parts")

    # SHORTS
    # Two nets' wires on one layer closer than 0.25 um (1.64 um on TopMetal1) stop the script, so a change shows up
    # here before LVS.
    wires = [(net, name, db.Box(x1, y - width // 2, x2, y + width // 2)) for net, name, y, x1, x2, width in TRACKS]
    wires += [(net, "Metal3", db.Box(x - width // 2, low, x + width // 2, high))
              for net, columns in COLUMNS.items() for x, width, low, high, _ in columns if low is not None]
    wires += PIECES
    for i, (net, name, box) in enumerate(wires):
        for other, other_name, other_box in wires[i + 1:]:
            space = 1640 if name == "TopMetal1" else 250
            if name == other_name and net != other and box.enlarged(space, space).overlaps(other_box):
                sys.exit(f"{net} and {other} touch on {name} at {box.center().x / 1000}, {box.center().y / 1000} um")


# ROWS

GATE_PITCH, SPACE = 550, 250
WIDE = {"PC", "PC_B", "VSS", "VDD", "xpair.HEAD", "xgyrator.TAIL1"}  # phase and tail currents


def wire(net):
    return 600 if net in WIDE else 300


class Row:
    """A line of MOS devices whose sources and drains go down to Metal2 tracks and whose gates go up."""

    def __init__(self, gap=500, swap_phases=(), share_below=(), share_above=()):
        # share_below, share_above: groups of nets whose tracks lie apart, each group on one level
        self.items, self.gap, self.swap_phases = [], gap, swap_phases
        self.share = [{net: group[0] for group in groups for net in group} for groups in (share_below, share_above)]

    def add(self, model, w, l, fingers, source, drain, gate, flip=False):
        self.items.append((model, w, l, fingers, source, drain, gate, flip))
        return self

    def dummy(self, model, w, l, supply):
        return self.add(model, w, l, 1, supply, supply, supply)

    def width(self):
        return sum(width_of(*item[:4]) for item in self.items) + self.gap * (len(self.items) - 1)

    def levels(self):
        below = list(dict.fromkeys(self.level_of(net, 0) for item in self.items for net in item[4:6]))
        above = list(dict.fromkeys(self.level_of(item[6], 1) for item in self.items))
        for side, group in (("below", below), ("above", above)):
            if side in self.swap_phases and "PC" in group and "PC_B" in group:
                i, j = group.index("PC"), group.index("PC_B")
                group[i], group[j] = group[j], group[i]
        return below, above

    def level_of(self, net, side):
        return self.share[side].get(net, net)

    def depth(self):
        return 200 + sum(wire(net) + SPACE for net in self.levels()[0])

    def draw(self, bottom, centre=0, symmetric=False):
        """Place the row with its lowest track at `bottom`. Returns its top."""
        below, above = self.levels()
        y = bottom + self.depth()
        x = centre - self.width() // 2
        pins = {}
        tall = max(item[1] for item in self.items)
        gate_level = [y + tall + 310 + GATE_PITCH * k for k in range(len(above))]
        sd_level, edge = [], y - 200
        for net in below:
            sd_level.append(edge - wire(net) // 2)
            edge -= wire(net) + SPACE
        self.devices = []
        for model, w, l, fingers, source, drain, gate, flip in self.items:
            device = Device(*mos_parameters(model, w, l, fingers), x, y)
            self.devices.append(device)
            x = device.activ.right + self.gap
            for index, strip in enumerate(device.strips):
                net = (source, drain)[(index + flip) % 2]
                level = sd_level[below.index(self.level_of(net, 0))]
                centre_x = strip.center().x
                rect("Metal1", strip.left, level - 145, strip.right, strip.bottom + 10)
                rect("Metal1", centre_x - 105, level - 145, centre_x + 105, level + 145)
                rect("Via1", centre_x - 95, level - 95, centre_x + 95, level + 95)
                pins.setdefault((net, level), []).append(centre_x)
            centre_x = gate_strap(device)
            level = gate_level[above.index(self.level_of(gate, 1))]
            top = device.activ.top
            rect("Metal1", centre_x - 105, top + 190, centre_x + 105, level + 145)
            rect("Via1", centre_x - 95, level - 95, centre_x + 95, level + 95)
            pins.setdefault((gate, level), []).append(centre_x)
        if "pmos" in self.items[0][0]:
            # One pSD over the row, because the PCells' own pSD leave notches between devices.
            first, last = self.devices[0].activ, self.devices[-1].activ
            rect("pSD", first.left - 300, y - 300, last.right + 300, y + tall + 300)
        span = max(abs(v - centre) for xs in pins.values() for v in xs) + 145
        for (net, level), xs in pins.items():
            width = wire(net) if level < y else 300
            if symmetric:
                track(net, level, centre - span, centre + span, width=width)
            else:
                track(net, level, min(xs) - 145, max(xs) + 145, width=width)
        return gate_level[-1] + 150


def gate_strap(device):
    # returns the centre of the Metal1 bar
    top = device.activ.top
    x1, x2 = device.gates[0].left, device.gates[-1].right
    if x2 - x1 < 300:
        middle = (x1 + x2) // 2
        x1, x2 = middle - 150, middle + 150
    rect("GatPoly", x1, top + 140, x2, top + 440)
    count = (x2 - x1 - 300) // 340 + 1
    first = (x1 + x2) // 2 - ((count - 1) * 340) // 2
    for i in range(count):
        cx = first + i * 340
        rect("Cont", cx - 80, top + 210, cx + 80, top + 370)
    last = first + (count - 1) * 340
    middle = (first + last) // 2
    rect("Metal1", min(first - 130, middle - 200), top + 190, max(last + 130, middle + 200), top + 430)
    return snap((x1 + x2) // 2)


def tap(kind, net, y, x1, x2):
    # 1 um high, as nBuLay in an ntap1 may be no narrower (NBL.a)
    Device(kind, {"w": f"{(x2 - x1) / 1000:g}u", "l": "1u"}, x1, y)
    rect("Metal2", x1 + 80, y + 200, x2 - 80, y + 800)
    vias("Via1", x1 + 300, y + 200, x2 - 300, y + 800)
    track(net, y + 500, x1 + 80, x2 - 80, width=600)
    return y + 1000


# PASSIVES

STRAP = 820  # half the least TopMetal1 width
PIECES = []  # (net, layer, box) of the plates, straps and pads, checked for shorts with the wires


def resistor(device, net, x, y, flip=False):
    # upright, each end on Metal4 to its net's nearest column
    nodes, model, values = device
    cell = Device(model, {"w": values["w"], "l": values["l"], "b": values.get("b", "0")}, x, y)
    ends = sorted(cell.strips, key=lambda box: box.bottom, reverse=flip)
    centres = {}
    for end, node in zip(ends, nodes[:2]):
        centre = centres[node] = end.center()
        stack(centre.x, centre.y, 1, 4)
        track(net(node), centre.y, centre.x - 150, centre.x + 150, "Metal4", width=300)
        PIECES.extend((net(node), name, db.Box(centre.x - 200, centre.y - 200, centre.x + 200, centre.y + 200))
                      for name in ("Metal2", "Metal3"))
    return centres


def capacitor(device, net, x, y):
    """A MIM with its lower left corner at x, y. The top plate is the first node."""
    nodes, model, values = device
    w, l = nm(values["w"]), nm(values["l"])
    Device("cmim", {"w": values["w"], "l": values["l"]}, x, y)
    top_net, bottom_net = net(nodes[0]), net(nodes[1])
    PIECES.append((bottom_net, "Metal5", db.Box(x - 600, y - 600, x + w + 600, y + l + 600)))
    PIECES.append((top_net, "TopMetal1", db.Box(x - 40, y - 40, x + w + 40, y + l + 40)))

    # BOTTOM PLATE
    bx = nearest_column(bottom_net, x + w // 2, y)
    if not x + 100 <= bx <= x + w - 100:
        sys.exit(f"no column of {bottom_net} runs under its capacitor's plate")
    vias("Via4", bx - 600, y + l // 2 - 600, bx + 600, y + l // 2 + 600)
    track(bottom_net, y + l // 2, bx - 600, bx + 600, "Metal4", width=1200, reach=False)

    # TOP PLATE
    # Straight down to a Metal5 pad below the plate where the column runs under it, else out sideways.
    tx = nearest_column(top_net, x + w // 2, y)
    if x + 350 + STRAP <= tx <= x + w - 350 - STRAP:
        ty = y - 600 - 1600 - STRAP
        strap = db.Box(tx - STRAP, ty - STRAP, tx + STRAP, y + l // 2)
    else:
        ty = y + l // 2
        inside = x + 350 + STRAP if tx < x else x + w - 350 - STRAP
        strap = db.Box(min(tx, inside) - STRAP, ty - STRAP, max(tx, inside) + STRAP, ty + STRAP)
    rect("TopMetal1", strap.left, strap.bottom, strap.right, strap.top)
    rect("TopVia1", tx - 210, ty - 210, tx + 210, ty + 210)
    rect("Metal5", tx - 600, ty - 600, tx + 600, ty + 600)
    vias("Via4", tx - 600, ty - 600, tx + 600, ty + 600)
    track(top_net, ty, tx - 600, tx + 600, "Metal4", width=1200, reach=False)
    PIECES.append((top_net, "TopMetal1", strap))
    PIECES.append((top_net, "Metal5", db.Box(tx - 600, ty - 600, tx + 600, ty + 600)))


def nearest_column(net, x, y):
    return min((c[0] for c in columns_at(net, y)), key=lambda c: abs(c - x))


# BLOCKS

CORE = read_subcircuits("pcg_core", "pcg_pair", "pcg_gyrator", "pcg_detect", "pcg_range")


class Parts(dict):
    """A block's devices, noting those that its function has drawn."""

    def __init__(self, devices):
        super().__init__(devices)
        self.drawn = set()
        BLOCKS.append(self)

    def __getitem__(self, name):
        self.drawn.add(name)
        return super().__getitem__(name)


BLOCKS = []


def block_nets(instance):
    """A block's devices, and a map of its nets to the core's (xpair's HEAD is xpair.HEAD)."""
    for name, (nodes, model, _) in CORE["pcg_core"][1].items():
        if name.lower() == instance:
            ports = dict(zip(CORE[model][0], nodes))
            return Parts(CORE[model][1]), lambda net: ports.get(net, f"{instance}.{net}")
    raise KeyError(instance)


def size(device):
    nodes, model, values = device
    fingers = int(values.get("ng", 1))
    return model, nm(values["w"]) // fingers, nm(values["l"]), fingers


def half(device, net, flip=False):
    return slice_of(device, 2, net, flip)


def single(device, net, flip=False):
    (d, g, s, _), _, _ = device
    return (*size(device), net(s), net(d), net(g), flip)


def slice_of(device, parts, net, flip=False):
    model, w, l, fingers, source, drain, gate, _ = single(device, net)
    if fingers % parts:
        sys.exit(f"a {model} of {fingers} fingers does not split into {parts} equal parts")
    return model, w, l, fingers // parts, source, drain, gate, flip


def singles(devices, names, net):
    row = Row()
    for name in names:
        row.add(*single(devices[name], net))
    return row


def pair_row(a, b, net, supply, parts=2, swap_phases=()):
    # A B B A with a dummy at each end
    model, w, l, _ = size(a)
    row = Row(swap_phases=swap_phases)
    row.dummy(model, w, l, supply)
    row.items += [slice_of(a, parts, net), slice_of(b, parts, net), slice_of(b, parts, net, True),
                  slice_of(a, parts, net, True)]
    return row.dummy(model, w, l, supply)


def mirrored(device, edge=1000):
    """Left edges of two MIMs whose Metal5 plates start `edge` either side of the axis."""
    w = nm(device[2]["w"])
    return -edge - 600 - w, edge + 600


def nwell(rows, tap_x, bottom, top):
    left = min([row.devices[0].activ.left for row in rows] + [-tap_x])
    right = max([row.devices[-1].activ.right for row in rows] + [tap_x])
    rect("NWell", left - 310, bottom, right + 310, top + 240)


# PHASE BALANCE
# The phase tracks below the NMOS pair change places, which gives PC and PC_B equal wiring.
SWAP = {"M1": (), "detect": (), "NMOS": ("below",), "PMOS": ()}
LANE = [26500, 28500, 30500]  # resistors beside the core, mirrored on the left


def gyrator(bottom):
    devices, net = block_nets("xgyrator")
    model, w, l, _ = size(devices["XMT1"])
    tail1, tail2 = devices["XMT1"], devices["XMT2"]

    # TAIL MIRRORS
    # Four rows of T1 T2 T1 | centre | T1 T2 T1. A T1 slice is 8 fingers of MT1 and a T2 slice 5 of MT2.
    # The centres hold the mirrors' other devices, the diodes in the middle two rows.
    y = bottom
    for index, centre in enumerate(["XMK", "XMB", "XMG", "XMR1"]):
        if index % 2 == 0:
            y = tap("ptap1", "VSS", y, -24000, 24000) + 300
        if index == 0:
            low = y
        row = Row().dummy(model, w, l, "VSS")
        for side in (0, 1):
            row.items += [slice_of(tail1, 16, net, side), slice_of(tail2, 8, net, side),
                          slice_of(tail1, 16, net, side)]
            if side == 0:
                row.add(*single(devices[centre], net))
        row.dummy(model, w, l, "VSS")
        y = row.draw(y, symmetric=True) + 300
    high = y

    # ENABLES AND BIAS
    y = tap("ptap1", "VSS", y, -24000, 24000) + 300
    y = singles(devices, ("XN1", "XMGO", "XMRO", "XMR4", "XN2", "XMBO", "XMSN"), net).draw(y) + 300

    # M2 AND M1 PAIRS
    y = pair_row(devices["XM2A"], devices["XM2B"], net, "VSS").draw(y, symmetric=True) + 300
    y = pair_row(devices["XM1A"], devices["XM1B"], net, "VSS", swap_phases=SWAP["M1"]).draw(y, symmetric=True) + 300
    y = tap("ptap1", "VSS", y, -24000, 24000) + 600

    # PMOS LOADS
    # Two rows of quarters, A B B A over B A A B.
    well = y
    upper = pair_row(devices["XMPA"], devices["XMPB"], net, "VDD", parts=4)
    lower = pair_row(devices["XMPB"], devices["XMPA"], net, "VDD", parts=4)
    y = upper.draw(y, symmetric=True) + 300
    y = lower.draw(y, symmetric=True) + 300
    small = Row()
    for name in ("XP1", "XP2", "XMSP", "XMR2", "XMR3"):
        small.add(*single(devices[name], net))
    y = small.draw(y) + 600
    top = tap("ntap1", "VDD", y, -16000, 16000)
    nwell([upper, lower, small], 16000, well + upper.depth() - 400, top)

    # CAPACITORS
    # Over the tail mirrors, mirrored about the axis.
    y = low + 3000
    left, right = mirrored(devices["XC1A"])
    capacitor(devices["XC1A"], net, left, y)
    capacitor(devices["XC1B"], net, right, y)
    y += nm(devices["XC1A"][2]["l"]) + 5600
    left, right = mirrored(devices["XC2A"])
    capacitor(devices["XC2A"], net, left, y)
    capacitor(devices["XC2B"], net, right, y)

    # RESISTORS
    left = resistor(devices["XR2A"], net, -LANE[0] - 500, high - 20000, flip=True)["BIAS2"]
    right = resistor(devices["XR2B"], net, LANE[0], high - 20000, flip=True)["BIAS2"]
    track(net("BIAS2"), left.y, left.x, right.x, "Metal4", reach=False)
    resistor(devices["XRR"], net, LANE[1], bottom + 6000, flip=True)

    # LOAD RESISTORS
    # 192 um long and drawn straight, as the schematic gives no bends. Each runs up the whole core from its X end, and
    # its XG end comes back down a column of its own to the gyrator.
    resistor(devices["XRA"], net, -LANE[2] - 500, bottom + 4500)
    resistor(devices["XRB"], net, LANE[2], bottom + 4500)
    for side in (-1, 1):
        track(net("XG"), well - 1500, side * 6000, side * (LANE[2] - 500), "Metal4", reach=False)
    return top + 600


def detect(bottom):
    devices, net = block_nets("xdetect")
    n_model, n_w, n_l, _ = size(devices["XN3"])
    y = tap("ptap1", "VSS", bottom, -8000, 8000) + 300

    # SENSING PAIR
    row = Row(swap_phases=SWAP["detect"]).add(*single(devices["XN3"], net))
    row.add(*single(devices["XN1"], net)).add(*single(devices["XN2"], net, flip=True))
    y = row.dummy(n_model, n_w, n_l, "VSS").draw(y, symmetric=True) + 600

    # LOAD, RESET AND OUTPUT
    well = y
    row = singles(devices, ("XP2", "XP1", "XP3"), net)
    y = row.draw(y) + 600
    top = tap("ntap1", "VDD", y, -8000, 8000)
    nwell([row], 8000, well + row.depth() - 400, top)

    # HOLD CAPACITOR
    # Centred on the axis, so that its plate lies over both phase columns alike.
    w = nm(devices["XC1"][2]["w"])
    capacitor(devices["XC1"], net, -w // 2, top + 3000)
    return top + 3000 + nm(devices["XC1"][2]["l"]) + 1200


def pair(bottom):
    devices, net = block_nets("xpair")
    y = tap("ptap1", "VSS", bottom, -18000, 18000) + 300

    # REPLICA AND ENABLE DELAY
    y = singles(devices, ("XN3", "XN4", "XN5", "XN6", "XN7"), net).draw(y) + 300

    # NMOS PAIR AND CLAMPS
    row = Row(swap_phases=SWAP["NMOS"]).add(*single(devices["XN8"], net))
    row.items += pair_row(devices["XN1"], devices["XN2"], net, "VSS").items
    y = row.add(*single(devices["XN9"], net, flip=True)).draw(y, symmetric=True) + 600

    # PMOS PAIR AND HEADER
    well = y
    upper = pair_row(devices["XP1"], devices["XP2"], net, "VDD", swap_phases=SWAP["PMOS"])
    y = upper.draw(y, symmetric=True) + 300
    header = Row().add(*single(devices["XP5"], net)).add(*single(devices["XP6"], net))
    header.items += [half(devices["XP3"], net), half(devices["XP3"], net, True)]
    header.add(*single(devices["XP7"], net))
    y = header.draw(y) + 600
    top = tap("ntap1", "VDD", y, -18000, 18000)
    nwell([upper, header], 18000, well + upper.depth() - 400, top)

    # COUPLING CAPACITORS AND BIAS RESISTORS
    y = bottom + 5000
    left, right = mirrored(devices["XC2"])
    capacitor(devices["XC2"], net, left, y)
    capacitor(devices["XC1"], net, right, y)
    left = resistor(devices["XR2"], net, -19000, bottom + 14000)["IPAIR"]
    right = resistor(devices["XR1"], net, 18500, bottom + 14000)["IPAIR"]
    track(net("IPAIR"), left.y, left.x, right.x, "Metal4", reach=False)
    return top + 600


# RANGE LOGIC LEVELS
# Nets of the two halves of the logic rows share levels where their tracks lie apart. A group whose tracks meet
# stops the script at the short check.
SHARE = {
    "NMOS": [("PRE_FOOT_A", "SWG_B", "HOLD_D2", "PRE_FOOT_B"), ("DELAY1", "SWG", "HOLD_D2B", "PRE_B"),
             ("DELAY_IN", "DELAY2"), ("HOLD_D1", "PRE")],
    "NMOS gates": [("DELAY1", "SWG_B", "DELAY2"), ("RANGE", "HOLD_D2"), ("HOLD_D1", "HOLD_D2B")],
    "PMOS": [("PRE_TOP_A", "SWG_B", "HOLD_D2B", "PRE_TOP_B"), ("DELAY_IN", "SWG_MID", "HOLD_D2", "PRE_B"),
             ("HOLD_D1", "PRE_MID"), ("SWG", "PRE")],
    "PMOS gates": [("DELAY1", "DELAY2"), ("RANGE", "HOLD_D2"), ("HOLD_D1", "HOLD_D2B"), ("SWG_B", "PRE")]}


def range_switch(bottom):
    devices, net = block_nets("xrange")

    def shared(key):
        return [[net(name) for name in group] for group in SHARE[key]]

    y = tap("ptap1", "VSS", bottom, -17000, 17000) + 300

    # FOOT AND HOLD LOGIC
    y = singles(devices, ("XN2", "XN5", "XN7", "XN6", "XN8"), net).draw(y) + 300

    # SWITCH
    # The two halves and the terminal pull-downs are mirror images.
    row = Row().add(*single(devices["XN3"], net)).add(*half(devices["XN1"], net)).add(*half(devices["XN1"], net, True))
    y = row.add(*single(devices["XN4"], net, flip=True)).draw(y, symmetric=True) + 600

    well = y
    row = singles(devices, ("XP1", "XP5", "XP6", "XP7", "XP8"), net)
    y = row.draw(y) + 600
    top = tap("ntap1", "VDD", y, -6000, 6000)
    nwell([row], 6000, well + row.depth() - 400, top)

    # DELAY CAPACITORS
    # Beside the rows, clear of the phase columns, each over a VSS column of its own.
    left, right = mirrored(devices["XC3"], edge=12500)
    capacitor(devices["XC3"], net, left, bottom + 840)
    capacitor(devices["XC4"], net, right, bottom + 840)

    # DELAY RESISTORS
    # XR10's DELAY1 end reaches the DELAY1 column under XC3 on Metal4, across the core.
    resistor(devices["XR9"], net, -25000, bottom + 1900, flip=True)
    resistor(devices["XR10"], net, 24500, bottom + 1900)

    # CAPACITORS
    # Mirrored about the axis, each top plate reached from its phase column just below it.
    y = top + 4000
    left, right = mirrored(devices["XC1"])
    capacitor(devices["XC1"], net, left, y)
    capacitor(devices["XC2"], net, right, y)
    plates = y

    # PRECHARGE AND DELAY LOGIC
    # Under the range capacitors, above the ends of the phase columns. XN9 and XP9 end their rows on the left and
    # XN10 and XP10 on the right, and the nets of the two halves share levels.
    y = tap("ptap1", "VSS", top + 1900, -13000, 13000) + 300
    lower = Row(share_below=shared("NMOS"), share_above=shared("NMOS gates"))
    for name in ("XN9", "XN21", "XN11", "XN12", "XN18", "XN19"):
        lower.add(*single(devices[name], net))
    lower.add(*single(devices["XN20"], net, flip=True))
    for name in ("XN22", "XN13", "XN14", "XN16", "XN15", "XN17"):
        lower.add(*single(devices[name], net))
    y = lower.add(*single(devices["XN10"], net, flip=True)).draw(y) + 600
    well = y
    upper = Row(share_below=shared("PMOS"), share_above=shared("PMOS gates"))
    for name in ("XP9", "XP11", "XP12", "XP18", "XP19", "XP20", "XP13", "XP14", "XP15", "XP16", "XP17"):
        upper.add(*single(devices[name], net))
    y = upper.add(*single(devices["XP10"], net, flip=True)).draw(y) + 600
    logic = tap("ntap1", "VDD", y, -10000, 10000)
    nwell([upper], 10000, well + upper.depth() - 400, logic)

    # PRECHARGE LEGS
    # Beside the logic, SW_A's on the left and SW_B's on the right. The inner legs sit higher, so that the outer
    # legs' wires pass under their ends.
    low = plates
    resistor(devices["XR6"], net, -23000, low)
    resistor(devices["XR5"], net, -21000, low + 1500, flip=True)
    resistor(devices["XR7"], net, 20500, low + 1500, flip=True)
    resistor(devices["XR8"], net, 22500, low)

    # TERMINAL BIAS
    # The four legs hang beside the core from the top of the capacitors, their MID ends at the top.
    # The inner legs sit higher, so that the outer legs' wires pass under their ends.
    top = plates + nm(devices["XC1"][2]["l"]) + 600
    low = top - nm(devices["XR1"][2]["l"]) - 2000
    resistor(devices["XR1"], net, -LANE[1] - 500, low)
    resistor(devices["XR3"], net, -LANE[0] - 500, low + 1500, flip=True)
    resistor(devices["XR4"], net, LANE[0], low + 1500, flip=True)
    resistor(devices["XR2"], net, LANE[1], low, flip=True)
    track(net("MID"), top + 1000, -LANE[0] - 1150, LANE[0] + 1150, "Metal4", reach=False)
    return top + 1500


# TOP
# Nets of different blocks may share a column's x, because their columns lie apart. A third number is the
# column's floor: the VSS columns under the delay capacitors take no track below the range block, so that the
# gyrator's VSS tracks do not reach them.

PLAN = {
    # whole core
    "VSS": [(0, 1000), (-22000, 1000), (22000, 1000), (-15800, 1000, 142000), (15800, 1000, 142000)],
    "VDD": [(-12000, 1000), (12000, 1000)],
    "PC": [(-3000, 1200)], "PC_B": [(3000, 1200)], "EN": [(-17000, 300)],
    # gyrator
    "xgyrator.TAIL1": [(-1600, 1000), (1600, 1000)], "xgyrator.TAIL2": [(-4400, 300), (4400, 300)],
    "xgyrator.XA": [(-5600, 300)], "xgyrator.XB": [(5600, 300)],
    "xgyrator.XG": [(-6800, 300), (6800, 300), (-LANE[2] + 750, 300), (LANE[2] - 750, 300)],
    "xgyrator.G2A": [(-8000, 300)], "xgyrator.G2B": [(8000, 300)], "IBIAS": [(-9200, 300)], "IGYR": [(9200, 300)],
    "xgyrator.TGATE": [(-10400, 300)], "xgyrator.MIRROR": [(10400, 300)],
    "xgyrator.BIAS2": [(-13400, 300), (13400, 300)], "xgyrator.EN_B": [(-14600, 300)],
    "xgyrator.ENG_B": [(14600, 300)], "ENG": [(-15800, 300)], "xgyrator.DROP": [(15800, 300)],
    # detector
    "xdetect.SENSE": [(-6800, 300)],
    # pair
    "xpair.HEAD": [(-1600, 1000), (1600, 1000)], "xpair.GATE_B": [(-8000, 300)], "xpair.GATE_A": [(8000, 300)],
    "IPAIR": [(-9200, 300), (9200, 300)], "xpair.EN_B": [(-14600, 300)], "xpair.EN_D": [(14600, 300)],
    "xpair.EN_DB": [(15800, 300)],
    # range
    "RANGE": [(-13400, 300)], "xrange.SW_A": [(-19400, 300)], "xrange.SW_B": [(19400, 300)],
    "xrange.TOP": [(-20600, 300)], "xrange.FOOT": [(20600, 300)], "xrange.HOLD": [(-10400, 300)],
    "xrange.EN_B": [(-14600, 300)], "xrange.RUN": [(14600, 300)],
    "xrange.MID": [(-LANE[0] - 1000, 300), (LANE[0] + 1000, 300)],
    # range precharge and delay
    "xrange.SWG": [(-5600, 300)], "xrange.SWG_B": [(-4400, 300)], "xrange.HOLD_D1": [(-6800, 300)],
    "xrange.DELAY_IN": [(-8000, 300)], "xrange.DELAY1": [(-18200, 300)], "xrange.DELAY2": [(18200, 300)],
    "xrange.HOLD_D2": [(4400, 300)], "xrange.HOLD_D2B": [(5600, 300)], "xrange.PRE": [(6800, 300)],
    "xrange.PRE_B": [(8000, 300)],
    "xrange.PRE_FOOT_A": [(-15800, 300)], "xrange.PRE_FOOT_B": [(15800, 300)],
    "xrange.PRE_TOP_A": [(-17000, 300)], "xrange.PRE_TOP_B": [(17000, 300)]}
PORTS = CORE["pcg_core"][0]

if __name__ == "__main__":
    for net, spots in PLAN.items():
        COLUMNS[net] = [[x, width, None, None, floor[0] if floor else -10**9] for x, width, *floor in spots]
    y = 0
    y = gyrator(y)
    y = detect(y)
    y = pair(y)
    y = range_switch(y)
    for parts in BLOCKS:
        if set(parts) - parts.drawn:
            sys.exit(f"not drawn: {', '.join(sorted(set(parts) - parts.drawn))}")
    finish_routing()
    for net in PORTS:
        x, width, low, high, _ = COLUMNS[net][0]
        label(net, "Metal3", x - width // 2, low, x + width // 2, low + 1000)
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "pcg_core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    LAYOUT.write(str(out))
