# Run as: klayout -zz -r layout/iliref_core.py, from the project's root, with KLAYOUT_PATH on the kit.
import math
import re
from collections import defaultdict
from pathlib import Path

import pya

CORE_NETLIST = Path("cells/iliref_core.sp")
LADDER_NETLIST = Path("cells/iliref_ladders.sp")
GDS = Path("build/gds/iliref_core.gds")
TOP = "iliref_core"

# FLOORPLAN
# One character per DTMOST slot, top row first: 1 is D1, 2 a D2 unit, 3 a curvature
# unit and x a dummy. The units of each letter take the netlist's instances in order.
DTMOST_MAP = [
    "xxxxx",
    "x222x",
    "32123",
    "x222x",
    "xxxxx",
]
DTMOST_LETTERS = {"XD1": "1", "XD2": "2", "XD3": "3", "XDD": "x"}
PAIR_ORDER = "DABBAD"  # D end dummy, A the A-side finger, B the B-side finger
LADDER_ROWS = 4

# SG13G2 LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "SalBlock": (28, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "EXTBlock": (111, 0),
}
METALS = {1: "Metal1", 2: "Metal2", 3: "Metal3"}
VIAS = {1: "Via1", 2: "Via2"}
LABEL_DATATYPE = 25

# RULES AND PITCHES (um)
GRID = 0.005
CONT = 0.16
CONT_PITCH = 0.36
VIA = 0.19
PAD = 0.4              # metal pad of a via stack, large enough for M2.d and M3.d
WIRE = 0.3             # straps, tracks and edge verticals
TRACK_PITCH = 0.8
WELL_SPACE = 1.8       # NW.b1, different nets
WELL_MARGIN = 0.31     # PCell n-well around the activ
RES_GAP = 0.4          # between rppd bodies
HEAD_OFFSET = 0.5      # upper head straps sit left of the element centre, lower ones right
PIECE_PITCH = 4.6      # stacked switch pieces
CHANNEL_MIN = 2.5      # also keeps wells of neighbouring tiers apart


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


# NETLISTS
def read_subckt(path, name):
    """{instance: (nodes, model, {parameter: value})} of the X lines of one subcircuit."""
    devices, inside = {}, False
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if not words[0].upper().startswith("X"):
            raise LayoutError(f"{path}: unexpected line in {name}: {raw}")
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = (plain[:-1], plain[-1], params)
    if not devices:
        raise LayoutError(f"{path}: no devices in subcircuit {name}")
    return devices


def microns(value):
    match = re.fullmatch(r"([0-9.eE+-]+)u", value)
    if not match:
        raise LayoutError(f"size {value} is not in microns")
    return float(match.group(1))


class Segment:
    def __init__(self, ladder, bit):
        self.ladder, self.bit = ladder, bit
        self.elements = []
        self.switch = None

    @property
    def name(self):
        return f"{self.ladder}_seg{self.bit}"

    def stages(self):
        """Parallel groups from the segment's top node down: [(top, bottom, [instances])]."""
        groups = defaultdict(list)
        for name, (nodes, _, _) in self.elements:
            groups[(nodes[0], nodes[1])].append(name)
        bottoms = {bottom for _, bottom in groups}
        tops = [top for top, _ in groups if top not in bottoms]
        if len(set(tops)) != 1:
            raise LayoutError(f"{self.name} is not one chain of stages")
        node, chain = tops[0], []
        by_top = {top: (top, bottom, names) for (top, bottom), names in groups.items()}
        while node in by_top:
            chain.append(by_top.pop(node))
            node = chain[-1][1]
        if by_top:
            raise LayoutError(f"{self.name} has stages off its chain")
        return chain


def read_ladders():
    devices = read_subckt(LADDER_NETLIST, "iliref_ladders")
    segments, drivers, element = {}, defaultdict(dict), None
    for name, (nodes, model, params) in devices.items():
        seg = re.fullmatch(r"X(\w+?)_seg(\d+)_\w+", name)
        switch = re.fullmatch(r"X(\w+?)_switch(\d+)", name)
        driver = re.fullmatch(r"Xdriver(\d+)_([pn])", name)
        if seg and model == "rppd":
            key = (seg.group(1), int(seg.group(2)))
            segments.setdefault(key, Segment(*key)).elements.append((name, (nodes, model, params)))
            size = (params["w"], params["l"], params.get("b", "0"))
            if element not in (None, size):
                raise LayoutError(f"{name} differs from the standard element {element}")
            element = size
        elif switch and model == "sg13_lv_nmos":
            key = (switch.group(1), int(switch.group(2)))
            segments.setdefault(key, Segment(*key)).switch = (name, nodes, params)
        elif driver and model in ("sg13_lv_pmos", "sg13_lv_nmos"):
            drivers[int(driver.group(1))][driver.group(2)] = (name, nodes, params)
        else:
            raise LayoutError(f"{LADDER_NETLIST}: no place for {name} ({model})")
    for segment in segments.values():
        if segment.switch is None:
            raise LayoutError(f"{segment.name} has no switch")
    if element[2] != "0":
        raise LayoutError("the drawing takes straight elements (b=0) only")
    return segments, dict(sorted(drivers.items())), element


# DRAWING PRIMITIVES
class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}
        self.wires = defaultdict(list)  # metal level: [(DBox, net)] of the top-level wiring

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layers[layer]).insert(
            pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts(self, cell, x1, y1, x2, y2):
        """Fill a rectangle (contact centres' room included) with contacts."""
        counts = [max(1, int((span - CONT) / CONT_PITCH + 1e-9) + 1) for span in (x2 - x1, y2 - y1)]
        for i in range(counts[0]):
            for j in range(counts[1]):
                x = (x1 + x2) / 2 + (i - (counts[0] - 1) / 2) * CONT_PITCH
                y = (y1 + y2) / 2 + (j - (counts[1] - 1) / 2) * CONT_PITCH
                self.square(cell, "Cont", snap(x), snap(y), CONT)

    def stack(self, cell, x, y, low, high, net=None):
        for level in range(low, high + 1):
            self.square(cell, METALS[level], x, y, PAD)
            if net is not None and level > 1:
                self.wires[level].append((pya.DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2), net))
        for level in range(low, high):
            self.square(cell, VIAS[level], x, y, VIA)

    def wire(self, cell, level, x1, y1, x2, y2, net):
        """A straight strap of WIRE width from one centre point to another."""
        half = WIRE / 2
        box = pya.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        self.box(cell, METALS[level], box.left, box.bottom, box.right, box.top)
        self.wires[level].append((box, net))

    def pcell(self, cell, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            variant = self.layout.create_cell(name, "SG13_dev", params)
            if variant is None:
                raise LayoutError(f"the kit's library has no PCell {name}")
            self.variants[key] = variant
        cell.insert(pya.DCellInstArray(self.variants[key].cell_index(), pya.DTrans(snap(x), snap(y))))

    def label(self, cell, level, x, y, text):
        layer = self.layout.layer(LAYERS[METALS[level]][0], LABEL_DATATYPE)
        cell.shapes(layer).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


def ptap(drawing, cell, x1, x2, y):
    """Substrate tie strip, activ from y to y + 0.5."""
    drawing.box(cell, "Activ", x1, y, x2, y + 0.5)
    drawing.box(cell, "pSD", x1 - 0.18, y - 0.18, x2 + 0.18, y + 0.68)
    drawing.box(cell, "Metal1", x1, y + 0.05, x2, y + 0.45)
    drawing.contacts(cell, x1 + 0.2, y + 0.25, x2 - 0.2, y + 0.25)


def ntap(drawing, cell, x1, x2, y):
    """N-well tie strip, activ from y to y + 0.5; the caller draws the well."""
    drawing.box(cell, "Activ", x1, y, x2, y + 0.5)
    drawing.box(cell, "Metal1", x1, y + 0.05, x2, y + 0.45)
    drawing.contacts(cell, x1 + 0.2, y + 0.25, x2 - 0.2, y + 0.25)


class Fingers:
    """Where the kit's MOS PCell puts its fingers, with the activ's corner at the origin."""

    def __init__(self, w, l, ng):
        self.l, self.ng = l, ng
        self.finger = w / ng
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.3
        self.strips = [0.15 + i * self.pitch for i in range(ng + 1)]      # S/D metal centres
        self.gates = [(0.34 + i * self.pitch, 0.34 + i * self.pitch + l) for i in range(ng)]

    def gate_bar(self, drawing, cell, x, y, m1_left, m1_right):
        """Poly bar over the finger tops with contacts, and its Metal1 from m1_left to m1_right."""
        top = y + self.finger
        left, right = x + self.gates[0][0], x + self.gates[-1][1]
        drawing.box(cell, "GatPoly", left, top + 0.18, right, top + 0.54)
        drawing.contacts(cell, left + 0.12, top + 0.36, right - 0.12, top + 0.36)
        drawing.box(cell, "Metal1", min(left, m1_left), top + 0.23, max(right, m1_right), top + 0.49)
        return top + 0.36

    def source_bar(self, drawing, cell, x, y, m1_left, m1_right):
        """Even strips down to a Metal1 bar under the activ; returns the bar's centre line."""
        for strip in self.strips[::2]:
            drawing.box(cell, "Metal1", x + strip - 0.08, y - 0.3, x + strip + 0.08, y)
        drawing.box(cell, "Metal1", min(x + self.strips[0] - 0.08, m1_left), y - 0.7,
                    max(x + self.strips[-1] + 0.08, m1_right), y - 0.3)
        return y - 0.5


# DTMOST ARRAY
def dtmost_row(drawing, row, devices, map_row, names):
    """One row of the DTMOST array: each unit in its own well, tied to its gate and drain."""
    cell = drawing.cell(f"dtmost_row{row}")
    points = []
    slot = max(Fingers(microns(params["w"]), microns(params["l"]), int(params["ng"])).width
               for name, (_, _, params) in devices.items() if name.split("_")[0] in DTMOST_LETTERS)
    pitch = math.ceil((slot + 2 * WELL_MARGIN + WELL_SPACE) * 2) / 2
    for column, letter in enumerate(map_row):
        name = names[letter].pop(0)
        (drain, gate, source, bulk), model, params = devices[name]
        if model != "sg13_lv_pmos" or not drain == gate == bulk:
            raise LayoutError(f"{name} is not a DTMOST unit (gate, drain and well on one net)")
        w, l, ng = microns(params["w"]), microns(params["l"]), int(params["ng"])
        fingers = Fingers(w, l, ng)
        x = column * pitch + (slot - fingers.width) / 2
        drawing.pcell(cell, "pmos", x, 0, w=params["w"], l=params["l"], ng=ng)

        # gate bar with the drain strips and the well tie above it
        top = fingers.finger
        odd = [x + strip for strip in fingers.strips[1::2]]
        for strip in odd:
            drawing.box(cell, "Metal1", strip - 0.08, top, strip + 0.08, top + 0.3)
        gate_y = fingers.gate_bar(drawing, cell, x, 0, min(odd) - 0.08, max(odd) + 0.08)
        tie_left, tie_right = x + fingers.gates[0][0], x + max(fingers.gates[-1][1], fingers.strips[-1] + 0.08)
        ntap(drawing, cell, tie_left, tie_right, top + 0.75)
        drawing.box(cell, "Metal1", tie_left, gate_y - 0.13, tie_right, top + 1.2)
        drawing.box(cell, "NWell", x - WELL_MARGIN, -WELL_MARGIN, x + fingers.width + WELL_MARGIN, top + 1.56)

        # source bar and the two straps
        source_y = fingers.source_bar(drawing, cell, x, 0, x + 1.0, x + 1.4)
        if ng > 1:
            source_x, gate_x = x + 1.2, x + fingers.width - 1.2
        else:
            source_x, gate_x = x + fingers.strips[0], x + fingers.strips[1] - 0.9
        drawing.stack(cell, source_x, source_y, 1, 3)
        drawing.stack(cell, gate_x, gate_y + 0.4, 1, 3)
        points += [(source, source_x, source_y, "down"), (gate, gate_x, gate_y + 0.4, "up")]
    return cell, points


# INPUT PAIR
def pair_row(drawing, devices):
    """ABBA fingers with end dummies in one well on TAIL."""
    cell = drawing.cell("pair")
    names = {letter: [n for n in devices if n.startswith(f"XP{letter}_")] for letter in "ABD"}
    points, x, tail = [], 0.0, None
    left_end = right_end = None
    tallest = 0.0
    for position, letter in enumerate(PAIR_ORDER):
        name = names[letter].pop(0)
        (drain, gate, source, bulk), model, params = devices[name]
        if source != bulk:
            raise LayoutError(f"{name}: the pair's well is on its source net")
        tail = source
        w, l, ng = microns(params["w"]), microns(params["l"]), int(params["ng"])
        fingers = Fingers(w, l, ng)
        drawing.pcell(cell, "pmos", x, 0, w=params["w"], l=params["l"], ng=ng)
        top = fingers.finger
        odd = [x + strip for strip in fingers.strips[1::2]]
        dummy = drain == gate == source
        edge = x - 0.55 if position == 0 else x + fingers.width + 0.55
        m1_left, m1_right = (min(edge, x), max(edge, x)) if dummy else (x + 1, x + 1)
        gate_y = fingers.gate_bar(drawing, cell, x, 0, m1_left - 0.15, m1_right + 0.15)
        if dummy:
            # drain strips up to the gate bar, which an outer Metal1 strap joins to TAIL
            for strip in odd:
                drawing.box(cell, "Metal1", strip - 0.08, top, strip + 0.08, top + 0.3)
            drawing.box(cell, "Metal1", edge - 0.15, -1.45, edge + 0.15, gate_y + 0.13)
        else:
            for strip in odd:
                drawing.box(cell, "Metal1", strip - 0.13, top / 2 - 0.225, strip + 0.13, top / 2 + 0.225)
                drawing.stack(cell, strip, top / 2, 1, 3)
                points.append((drain, strip, top / 2, "up"))
            gate_x = x + 3.0
            drawing.stack(cell, gate_x, gate_y, 1, 3)
            points.append((gate, gate_x, gate_y, "up"))
        fingers.source_bar(drawing, cell, x, 0, x, x + fingers.width)
        tallest = max(tallest, top)
        left_end = x if left_end is None else left_end
        right_end = x + fingers.width
        x += fingers.width + 1.0

    # shared tail bar over the well tie, and the well
    ntap(drawing, cell, left_end, right_end, -1.5)
    drawing.box(cell, "Metal1", left_end - 0.7, -1.45, right_end + 0.7, -0.3)
    drawing.box(cell, "NWell", left_end - 1.0, -1.85, right_end + 1.0, tallest + WELL_MARGIN)
    drawing.stack(cell, left_end - 0.3, -0.9, 1, 3)
    points.append((tail, left_end - 0.3, -0.9, "down"))
    return cell, points


# TRIM LADDERS
def interleave(segments):
    """Segments of the three ladders side by side, bit by bit from the top of each ladder."""
    ladders = sorted({ladder for ladder, _ in segments}, key=lambda name: (name != "rp", name))
    bits = sorted({bit for _, bit in segments}, reverse=True)
    return [segments[(ladder, bit)] for bit in bits for ladder in ladders if (ladder, bit) in segments]


def split_rows(order, rows):
    """Deal the segments, in order, each to the emptiest row that does not end in its own ladder."""
    result = [[] for _ in range(rows)]
    for segment in order:
        choices = [row for row in result if not row or row[-1].ladder != segment.ladder] or result
        min(choices, key=lambda row: sum(len(other.elements) for other in row)).append(segment)
    return result


def switch_pieces(fingers_total, room):
    most = int((room - 1.7) / 0.51)
    if most < 1:
        raise LayoutError("a segment is too narrow for its switch")
    count = -(-fingers_total // most)
    share = [fingers_total // count + (i < fingers_total % count) for i in range(count)]
    return share


def ladder_row(drawing, index, segments, element):
    """Interleaved segments of one row, a dummy at each end, with their switches below."""
    cell = drawing.cell(f"ladder_row{index}")
    width, length = microns(element[0]), microns(element[1])
    pitch = width + RES_GAP
    heads = []  # (upper net, lower net, point up?, point down?) per element position
    heads.append(("VSS", "VSS", True, True))
    spans = []
    for segment in segments:
        start = len(heads)
        stages = segment.stages()
        for number, (top, bottom, names) in enumerate(stages):
            upper, lower = (top, bottom) if number % 2 == 0 else (bottom, top)
            for name in names:
                heads.append([upper, lower, False, False])
        heads[start][2] = True                              # segment top node, upper end
        last = len(stages) - 1
        heads[-1][2 if last % 2 == 1 else 3] = True         # segment bottom node
        spans.append((segment, start, len(heads)))
    heads.append(("VSS", "VSS", True, True))
    count = len(heads)

    def centre(i):
        return i * pitch + width / 2

    # switch pieces under each segment
    pieces = {}
    for segment, start, end in spans:
        name, (drain, gate, source, _), params = segment.switch
        room = (end - start - 3) * pitch
        pieces[segment.name] = switch_pieces(int(params["ng"]), room)
    stacked = max(len(share) for share in pieces.values())
    res_y = 2.0 + (stacked - 1) * PIECE_PITCH + 2.6 + 1.0
    points = []
    for segment, start, end in spans:
        name, (drain, gate, source, _), params = segment.switch
        finger_w, l = microns(params["w"]) / int(params["ng"]), microns(params["l"])
        gate_x = centre(start) + pitch / 2
        source_x = gate_x + pitch
        x = source_x + 0.8
        widest = Fingers(finger_w * max(pieces[segment.name]), l, max(pieces[segment.name]))
        drain_index = math.ceil((x + widest.width + 0.6 - width / 2 - pitch / 2) / pitch - 1e-6)
        if drain_index > end - 2:
            raise LayoutError(f"{name} does not fit under its segment")
        drain_x = centre(drain_index) + pitch / 2
        for level, ng in enumerate(pieces[segment.name]):
            y = 2.0 + level * PIECE_PITCH
            fingers = Fingers(finger_w * ng, l, ng)
            drawing.pcell(cell, "nmos", x, y, w=f"{finger_w * ng:g}u", l=params["l"], ng=ng)
            gate_y = fingers.gate_bar(drawing, cell, x, y, gate_x, gate_x)
            source_y = fingers.source_bar(drawing, cell, x, y, source_x, source_x)
            for strip in fingers.strips[1::2]:
                drawing.box(cell, "Metal1", x + strip - 0.13, y + 0.775, x + strip + 0.13, y + 1.225)
                drawing.square(cell, "Via1", x + strip, y + 1.0, VIA)
                drawing.box(cell, "Metal2", x + strip - 0.13, y - 1.5, x + strip + 0.13, y + 1.225)
            drawing.box(cell, "Metal2", x + fingers.strips[1] - 0.13, y - 1.5, drain_x + 0.2, y - 1.1)
            drawing.stack(cell, gate_x, gate_y, 1, 3)
            drawing.stack(cell, source_x, source_y, 1, 3)
            drawing.stack(cell, drain_x, y - 1.3, 2, 3)
            points += [(gate, gate_x, gate_y, "down"), (source, source_x, source_y, "down"),
                       (drain, drain_x, y - 1.3, "down")]

    # substrate ties under the switches, strapped at both dummies
    ptap(drawing, cell, -1.0, centre(count - 1) + width / 2 + 1.0, 0.3)
    for i in (0, count - 1):
        drawing.stack(cell, centre(i) + HEAD_OFFSET, 0.55, 1, 3)

    # elements, with the row's implants drawn whole over the gaps
    for i, (upper, lower, up, down) in enumerate(heads):
        drawing.pcell(cell, "rppd", i * pitch, res_y, w=element[0], l=element[1], b=int(element[2]))
    right = (count - 1) * pitch + width
    drawing.box(cell, "pSD", -0.18, res_y - 0.61, right + 0.18, res_y + length + 0.61)
    drawing.box(cell, "EXTBlock", -0.2, res_y - 0.61, right + 0.2, res_y + length + 0.61)
    drawing.box(cell, "SalBlock", -0.2, res_y, right + 0.2, res_y + length)

    # head straps between neighbours on one node, and points at segment ends
    lower_y, upper_y = res_y - 0.28, res_y + length + 0.28
    for i in range(count - 1):
        if heads[i][0] == heads[i + 1][0]:
            drawing.box(cell, "Metal1", centre(i), upper_y - 0.15, centre(i + 1), upper_y + 0.15)
        if heads[i][1] == heads[i + 1][1]:
            drawing.box(cell, "Metal1", centre(i), lower_y - 0.15, centre(i + 1), lower_y + 0.15)
    for i, (upper, lower, up, down) in enumerate(heads):
        if up:
            drawing.stack(cell, centre(i) - HEAD_OFFSET, upper_y, 1, 3)
            points.append((upper, centre(i) - HEAD_OFFSET, upper_y, "up"))
        if down:
            drawing.stack(cell, centre(i) + HEAD_OFFSET, lower_y, 1, 3)
            points.append((lower, centre(i) + HEAD_OFFSET, lower_y, "down"))
    points += [("VSS", centre(i) + HEAD_OFFSET, 0.55, "down") for i in (0, count - 1)]
    return cell, points


# SWITCH DRIVERS
def driver_row(drawing, drivers, pitch, origin):
    """Static inverters, PMOS over NMOS, with VDD and VSS rails over their ties."""
    cell = drawing.cell("drivers")
    points = []
    for number, (bit, pair) in enumerate(drivers.items()):
        p_name, (p_out, p_in, p_source, p_bulk), p_params = pair["p"]
        n_name, (n_out, n_in, n_source, n_bulk), n_params = pair["n"]
        if p_out != n_out or p_in != n_in:
            raise LayoutError(f"driver {bit} is not an inverter")
        x = origin + number * pitch
        n_fingers = Fingers(microns(n_params["w"]), microns(n_params["l"]), 1)
        p_fingers = Fingers(microns(p_params["w"]), microns(p_params["l"]), 1)
        drawing.pcell(cell, "nmos", x, 0, w=n_params["w"], l=n_params["l"], ng=1)
        drawing.pcell(cell, "pmos", x, 2.0, w=p_params["w"], l=p_params["l"], ng=1)
        gate_left, gate_right = x + n_fingers.gates[0][0], x + n_fingers.gates[0][1]
        drawing.box(cell, "GatPoly", gate_left, n_fingers.finger, gate_right, 2.0)
        drawing.contacts(cell, (gate_left + gate_right) / 2, 1.25, (gate_left + gate_right) / 2, 1.25)
        out_x = x + n_fingers.strips[1]
        drawing.box(cell, "Metal1", out_x - 0.08, 0, out_x + 0.08, 2.0 + p_fingers.finger)
        source_x = x + n_fingers.strips[0]
        drawing.box(cell, "Metal1", source_x - 0.08, -0.95, source_x + 0.08, 0)
        drawing.box(cell, "Metal1", source_x - 0.08, 2.0 + p_fingers.finger, source_x + 0.08, 3.6)
        in_x = (gate_left + gate_right) / 2 - 0.09  # pad clear of the output line
        drawing.stack(cell, in_x, 1.25, 1, 3)
        drawing.stack(cell, out_x + 0.1, 2.55, 1, 3)
        points += [(n_in, in_x, 1.25, "down"), (n_out, out_x + 0.1, 2.55, "up")]
        if n_source != "VSS" or n_bulk != "VSS" or p_source != p_bulk:
            raise LayoutError(f"driver {bit} is not between the rails")
        supply = p_source
    right = origin + (len(drivers) - 1) * pitch + 1.18
    ptap(drawing, cell, origin - 1.5, right + 0.3, -1.4)
    ntap(drawing, cell, origin - 0.3, right + 0.3, 3.55)
    drawing.box(cell, "NWell", origin - 0.61, 1.69, right + 0.61, 4.35)
    drawing.stack(cell, origin - 1.0, -1.15, 1, 3)
    points.append(("VSS", origin - 1.0, -1.15, "up"))
    return cell, points, supply, (origin + 0.5, 3.8)


# ASSEMBLY
def assemble():
    core = read_subckt(CORE_NETLIST, "iliref_core")
    segments, drivers, element = read_ladders()
    ports = None
    for line in CORE_NETLIST.read_text().splitlines():
        if line.lower().startswith(".subckt iliref_core"):
            ports = line.split()[2:]
    drawing = Drawing()
    top = drawing.cell(TOP)

    # tiers from the bottom up: drivers, ladder rows, DTMOST rows with the pair beside the top one
    # Driver outputs sit in the ladder's upper-head strap slots, which never come down
    # into the channel above the drivers.
    pitch = microns(element[0]) + RES_GAP
    origin = microns(element[0]) / 2 - HEAD_OFFSET - 1.13 + pitch
    driver_cell, driver_points, supply, supply_rail = driver_row(drawing, drivers, pitch, origin)
    tiers = [[(driver_cell, driver_points, 0.0)]]
    rows = split_rows(interleave(segments), LADDER_ROWS)
    for index, row in reversed(list(enumerate(rows))):
        tiers.append([(*ladder_row(drawing, index, row, element), 0.0)])
    names = defaultdict(list)
    for name in core:
        letter = DTMOST_LETTERS.get(name.split("_")[0])
        if letter:
            names[letter].append(name)
    first_dtmost = len(tiers)
    for row, map_row in reversed(list(enumerate(DTMOST_MAP))):
        tiers.append([(*dtmost_row(drawing, row, core, map_row, names), 0.0)])
    if any(names.values()):
        raise LayoutError(f"DTMOST units left out of the map: {sorted(sum(names.values(), []))}")
    pair_cell, pair_points = pair_row(drawing, core)
    pair_x = tiers[-1][0][0].dbbox().right + 2 * WELL_SPACE - pair_cell.dbbox().left
    tiers[-1].append((pair_cell, pair_points, pair_x))

    # channel contents: nets and the points that reach them from below and above
    channels = [defaultdict(list) for _ in range(len(tiers) + 1)]
    for number, tier in enumerate(tiers):
        for cell, points, shift in tier:
            for net, x, y, direction in points:
                channels[number + 1 if direction == "up" else number][net].append((cell, x + shift, y))
    in_channels = defaultdict(set)
    for number, nets in enumerate(channels):
        for net in nets:
            in_channels[net].add(number)
    local = {"VDD"} | {name for name in ports if name.startswith("TRIM")}
    edge_nets = sorted(net for net, where in in_channels.items()
                       if net not in local and (len(where) > 1 or net in ports))

    def tracked(number, net):
        return net in edge_nets or len(channels[number][net]) > 1

    # stack tiers and channels; the DTMOST rows keep one pitch so D2 stays centred on D1
    heights = [max(CHANNEL_MIN, (sum(tracked(n, net) for net in nets) + 1) * TRACK_PITCH)
               for n, nets in enumerate(channels)]
    inside = range(first_dtmost + 1, first_dtmost + len(DTMOST_MAP))
    for n in inside:
        heights[n] = max(heights[m] for m in inside)
    y, offsets, track_y, middle = 0.0, {}, {}, {}
    for number in range(len(tiers) + 1):
        middle[number] = y + heights[number] / 2
        nets = sorted(net for net in channels[number] if tracked(number, net))
        for slot, net in enumerate(nets):
            track_y[(number, net)] = y + (slot + 1) * TRACK_PITCH
        y += heights[number]
        if number < len(tiers):
            for cell, _, shift in tiers[number]:
                offsets[cell.cell_index()] = y - cell.dbbox().bottom
                top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(shift), snap(y - cell.dbbox().bottom))))
            y += max(cell.dbbox().height() for cell, _, _ in tiers[number])

    # edge verticals, packed into columns by their spans
    spans = {net: (min(track_y[(n, net)] for n in in_channels[net]), max(track_y[(n, net)] for n in in_channels[net]))
             for net in edge_nets}
    columns, edge_x = [], {}
    left = min(cell.dbbox().left + shift for tier in tiers for cell, _, shift in tier) - 1.5
    for net in sorted(edge_nets, key=lambda net: spans[net]):
        for column, last in enumerate(columns):
            if last + 2 * TRACK_PITCH < spans[net][0]:
                break
        else:
            column = len(columns)
            columns.append(None)
        columns[column] = spans[net][1]
        edge_x[net] = left - column * TRACK_PITCH
        drawing.wire(top, 3, edge_x[net], spans[net][0], edge_x[net], spans[net][1], net)

    # straps from points to tracks, and the tracks
    for number, nets in enumerate(channels):
        for net, hits in nets.items():
            xs = []
            for cell, x, y, in hits:
                point_y = y + offsets[cell.cell_index()]
                if tracked(number, net):
                    end = track_y[(number, net)]
                    drawing.wire(top, 3, x, point_y, x, end, net)
                    drawing.stack(top, x, end, 2, 3, net)
                    xs.append(x)
                else:
                    end = middle[number]
                    drawing.wire(top, 3, x, point_y, x, end, net)
                    if net in ports:
                        drawing.label(top, 3, x, end, net)
            if tracked(number, net):
                if net in edge_x:
                    xs.append(edge_x[net])
                    drawing.stack(top, edge_x[net], track_y[(number, net)], 2, 3, net)
                drawing.wire(top, 2, min(xs), track_y[(number, net)], max(xs), track_y[(number, net)], net)

    # port labels
    for net in edge_nets:
        if net in ports:
            drawing.label(top, 3, edge_x[net], spans[net][0], net)
    drawing.label(top, 1, supply_rail[0], supply_rail[1] + offsets[driver_cell.cell_index()], supply)
    missing = [port for port in ports if port not in edge_x and port not in local]
    if missing:
        raise LayoutError(f"ports with no label: {missing}")

    check_wiring(drawing)
    return drawing


def check_wiring(drawing):
    """Different nets on one metal of the top-level wiring must keep 0.3 um apart."""
    for level, shapes in drawing.wires.items():
        regions = defaultdict(pya.Region)
        for box, net in shapes:
            regions[net].insert(pya.Box(box.enlarged(0.15, 0.15).to_itype(drawing.layout.dbu)))
        nets = sorted(regions)
        for i, first in enumerate(nets):
            for second in nets[i + 1:]:
                touch = regions[first] & regions[second]
                if not touch.is_empty():
                    spot = touch.bbox().to_dtype(drawing.layout.dbu)
                    raise LayoutError(f"Metal{level}: {first} and {second} come within 0.3 um at {spot}")


def main():
    drawing = assemble()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(GDS))
    box = drawing.layout.cell(TOP).dbbox()
    print(f"{GDS}: {TOP} {box.width():.1f} x {box.height():.1f} um")


main()
