#!/usr/bin/env python3
"""Layout of the TIA core cpr_tia: places the kit's generated devices and draws every wire."""

import argparse
import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "design" / "cpr_tia.sp"
BUILD = ROOT / "build" / "layout"

GRID = 0.005

# sky130 layers (GDS layer, datatype)
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
RPM = (86, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)

PAIR_FINGER_MAX = 5.0       # um, gate resistance (R11)
RES_SEGMENT_MAX = 10.0      # um of body per resistor segment
GROUP_GAP = 2.4             # between device groups in a row
SEGMENT_PITCH = 2.4         # resistor segments
RING_MARGIN = 1.0           # rows to the inner edge of a tap ring
RING_WIDTH = 0.41
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.34
WIRE3 = 0.4                 # metal3 verticals
WIRE3_PITCH = 0.75
CHANNEL_MARGIN = 0.9
SIGNAL_NETS = ("INP", "INN", "OUTP", "OUTN", "FBP", "FBN", "CMO", "CMG")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# netlist

def parse_netlist(path):
    """Instances of cpr_tia as dicts: name, nodes, model, params (floats)."""
    text = path.read_text()
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and words[1] == "cpr_tia":
            ports, inside = words[2:], True
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("x"):
            params = {}
            positional = []
            for word in words[1:]:
                if "=" in word:
                    name, value = word.split("=", 1)
                    params[name.lower()] = float(value)
                else:
                    positional.append(word)
            model = positional[-1].replace("sky130_fd_pr__", "")
            devices.append({"name": words[0].upper(), "nodes": positional[:-1],
                            "model": model, "params": params})
    if ports is None:
        sys.exit(f"{path}: no subcircuit cpr_tia")
    return ports, devices


# device cells written by Magic

class CellLibrary:
    """Device cells wanted from the Magic step, keyed by their generator parameters."""

    def __init__(self):
        self.wanted = {}

    def mosfet(self, model, width, length, fingers, top, bottom):
        name = "d_{}_w{}_l{}_n{}_{}{}".format(
            model, fmt(width), fmt(length), fingers, int(top), int(bottom))
        self.wanted[name] = ["sky130_fd_pr__" + model,
                             "w", plain(width), "l", plain(length), "nf", str(fingers),
                             "guard", "0", "topc", str(int(top)), "botc", str(int(bottom))]
        return name

    def resistor(self, length):
        name = "r_hpo1p41_l{}".format(fmt(length))
        self.wanted[name] = ["sky130_fd_pr__res_high_po_1p41", "l", plain(length), "guard", "0"]
        return name

    def write_list(self, path):
        path.write_text("".join(" ".join([name] + args) + "\n"
                                for name, args in sorted(self.wanted.items())))


def plain(value):
    return ("%.3f" % value).rstrip("0").rstrip(".")


def fmt(value):
    return ("%.3f" % value).rstrip("0").rstrip(".").replace(".", "p")


# geometry helpers

class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.vias3 = set()

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size, net=None):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def via1(self, x, y, net=None):
        self.square(VIA1, x, y, 0.15)
        self.square(MET1, x, y, 0.32, net)
        self.square(MET2, x, y, 0.32, net)

    def via2(self, x, y, net=None):
        x, y = snap(x), snap(y)
        self.square(VIA2, x, y, 0.2)
        self.rect(MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14, net)
        self.square(MET3, x, y, WIRE3, net)

    def via3(self, x, y, net=None):
        x, y = snap(x), snap(y)
        key = (x, y)
        if key in self.vias3:
            return
        self.vias3.add(key)
        self.square(VIA3, x, y, 0.2)
        self.square(MET3, x, y, WIRE3, net)
        self.rect(MET4, x - 0.2, y - TRUNK_WIDTH / 2, x + 0.2, y + TRUNK_WIDTH / 2, net)


class Pin:
    """A point on metal2 from which a metal3 wire runs up or down to its net's trunk."""

    def __init__(self, net, candidates, y, direction, row):
        self.net = net
        self.candidates = candidates
        self.y = y
        self.direction = direction
        self.row = row
        self.x = None
        self.join = None


# device groups

class Group:
    """A device of the kit's generator placed in a row, with its own wires and pins."""

    def __init__(self, device, library, fingers, width, style, nets, dummy=False):
        self.device = device
        self.fingers = fingers
        self.width = width
        self.length = device["params"]["l"]
        self.model = device["model"]
        self.style = style
        self.nets = nets
        self.dummy = dummy
        self.flip = False
        top = style in ("pair", "below")
        bottom = style in ("pair", "above")
        self.cell_name = library.mosfet(self.model, width, self.length, fingers, top, bottom)
        self.pitch = self.length + 0.29

    def load(self, cells):
        cell = cells[self.cell_name]
        # coordinates from here on are taken from the centre of the diffusion
        diffusion = [p.bounding_box() for p in
                     cell.get_polygons(depth=None, layer=DIFF[0], datatype=DIFF[1])]
        cx = (min(b[0][0] for b in diffusion) + max(b[1][0] for b in diffusion)) / 2
        cy = (min(b[0][1] for b in diffusion) + max(b[1][1] for b in diffusion)) / 2
        cx, cy = snap(cx), snap(cy)
        self.offset = (cx, cy)
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.box = (x0 - cx, y0 - cy, x1 - cx, y1 - cy)
        strips, top_pads, bottom_pads = [], [], []
        for polygon in cell.get_polygons(depth=None, layer=MET1[0], datatype=MET1[1]):
            (px0, py0), (px1, py1) = polygon.bounding_box()
            px0, px1, py0, py1 = px0 - cx, px1 - cx, py0 - cy, py1 - cy
            if py1 - py0 > 0.6 * self.width:
                strips.append((px0 + px1) / 2)
            elif py0 > 0:
                top_pads.append((px0, py0, px1, py1))
            else:
                bottom_pads.append((px0, py0, px1, py1))
        self.columns = sorted(strips)
        if len(self.columns) != self.fingers + 1:
            sys.exit(f"{self.cell_name}: found {len(self.columns)} source/drain strips")
        self.top_pads = sorted(top_pads)
        self.bottom_pads = sorted(bottom_pads)

    @property
    def span(self):
        return self.box[2] - self.box[0]


def draw_group(drawing, group, x, y, pins, row_index):
    """Places one device and draws its gate bars, buses and pins."""
    cells = drawing.library_cells
    x, y = snap(x), snap(y)
    drawing.cell.add(gdstk.Reference(cells[group.cell_name],
                                     (snap(x - group.offset[0]), snap(y - group.offset[1]))))
    half = group.width / 2
    columns = [snap(x + c) for c in group.columns]
    source_columns = columns[0::2]
    drain_columns = columns[1::2]
    left = x + group.box[0]
    right = x + group.box[2]
    nets = group.nets

    if group.dummy:
        # a dummy ties every terminal to one net with a single metal1 plate
        drawing.rect(MET1, left + 0.05, y + group.box[1] + 0.05, right - 0.05,
                     y + group.box[3] - 0.05, nets["S"])
        xpin = snap((left + right) / 2)
        ypin = snap(y + group.box[1] + 0.4)
        drawing.via1(xpin, ypin, nets["S"])
        pins.append(Pin(nets["S"], [xpin], ypin, "down", row_index))
        return left, right

    # gate bars on metal1 across the poly contacts, extended into the gap
    bars = []
    if group.top_pads:
        pad = group.top_pads
        bars.append(("top", pad[0][1], pad[0][3], x + pad[0][0], x + pad[-1][2]))
    if group.bottom_pads:
        pad = group.bottom_pads
        bars.append(("bottom", pad[0][1], pad[0][3], x + pad[0][0], x + pad[-1][2]))
    end = right + GROUP_GAP / 2
    if group.style == "pair":
        # the two pair rows put their gate wires on either side of the gap's centre
        end += 0.4 if group.flip else -0.4
    for side, py0, py1, bx0, bx1 in bars:
        drawing.rect(MET1, bx0, y + py0, end + 0.16, y + py1, nets["G"])
        drawing.via1(end, y + (py0 + py1) / 2, nets["G"])
    if group.style == "pair":
        # both bars meet on one metal3 wire in the gap, which runs on to the channel
        # between the two pair rows
        ytop = y + (bars[0][1] + bars[0][2]) / 2
        ybottom = y + (bars[1][1] + bars[1][2]) / 2
        near, far = (ybottom, ytop) if group.flip else (ytop, ybottom)
        drawing.via2(end, far, nets["G"])
        drawing.rect(MET3, end - WIRE3 / 2, ybottom, end + WIRE3 / 2, ytop, nets["G"])
        pins.append(Pin(nets["G"], [snap(end)], snap(near),
                        "down" if group.flip else "up", row_index))
    else:
        side, py0, py1 = bars[0][:3]
        pins.append(Pin(nets["G"], [snap(end)], snap(y + (py0 + py1) / 2),
                        "up" if side == "top" else "down", row_index))

    if group.style == "pair":
        # buses over the fingers, the drain bus on the side of the middle channel
        sign = -1 if group.flip else 1
        for net_key, columns_used, ybus, direction in (
                ("D", drain_columns, y + sign * half / 2, "down" if group.flip else "up"),
                ("S", source_columns, y - sign * half / 2, "up" if group.flip else "down")):
            bus_half = 0.2
            for column in columns_used:
                drawing.via1(column, ybus, nets[net_key])
            drawing.rect(MET2, columns_used[0] - 0.16, ybus - bus_half,
                         columns_used[-1] + 0.16, ybus + bus_half, nets[net_key])
            pins.append(Pin(nets[net_key], list(columns_used), snap(ybus), direction, row_index))
        return left, right

    # buses beside the device: strips extended past the diffusion, source bus nearer
    sign = 1 if group.style == "above" else -1
    edge = y + sign * (half + 0.35)
    source_bus = edge + sign * 0.35
    drain_bus = source_bus + sign * 0.9
    for columns_used, ybus in ((source_columns, source_bus), (drain_columns, drain_bus)):
        for column in columns_used:
            drawing.rect(MET1, column - 0.115, y, column + 0.115, ybus)
            drawing.via1(column, ybus)
    for net_key, columns_used, ybus in (("S", source_columns, source_bus),
                                        ("D", drain_columns, drain_bus)):
        drawing.rect(MET2, columns_used[0] - 0.16, ybus - 0.2,
                     columns_used[-1] + 0.16, ybus + 0.2, nets[net_key])
    outward = "up" if sign > 0 else "down"
    inward = "down" if sign > 0 else "up"
    pins.append(Pin(nets["D"], list(drain_columns), snap(drain_bus), outward, row_index))
    pins.append(Pin(nets["S"], list(source_columns), snap(source_bus), inward, row_index))
    return left, right


# rows

def split(count, parts):
    base, extra = divmod(count, parts)
    sizes = [base] * parts
    # spread the remainder symmetrically from the centre
    order = sorted(range(parts), key=lambda i: abs(i - (parts - 1) / 2))
    for i in order[:extra]:
        sizes[i] += 1
    return sizes


def nets_of(device):
    drain, gate, source, bulk = device["nodes"][:4]
    return {"D": drain, "G": gate, "S": source, "B": bulk}


def plan(ports, devices, library):
    by_name = {d["name"]: d for d in devices}
    used = set()

    def take(name):
        used.add(name)
        return by_name[name]

    def finger_width(device):
        return device["params"]["w"] / device["params"]["nf"]

    def dummy_of(device, style, net):
        nets = {"D": net, "G": net, "S": net, "B": net}
        return Group(device, library, 1, finger_width(device), style, nets, dummy=True)

    # input pair: groups A B B A over B A A B
    m1, m2 = take("XM1"), take("XM2")
    fingers = int(m1["params"]["nf"])
    per_finger = m1["params"]["w"] / fingers
    factor = max(1, math.ceil(per_finger / PAIR_FINGER_MAX - 1e-9))
    layout_fingers = fingers * factor
    width = snap(m1["params"]["w"] / layout_fingers)
    groups = split(layout_fingers, 4)
    pair_rows = []
    sizes = {"A": iter(groups), "B": iter(groups)}
    for pattern in (("A", "B", "B", "A"), ("B", "A", "A", "B")):
        items = [dummy_of(m1, "pair", "VSS")]
        for letter in pattern:
            device = m1 if letter == "A" else m2
            size = next(sizes[letter])
            items.append(Group(device, library, size, width, "pair", nets_of(device)))
        items.append(dummy_of(m1, "pair", "VSS"))
        pair_rows.append(items)
    # input parking switches at the left end of the pair rows, beside their own inputs
    for items, net in zip(pair_rows, ("INP", "INN")):
        for device in devices:
            if device["name"] not in used and device["nodes"][0] == net \
                    and device["model"].startswith("nfet"):
                take(device["name"])
                items.insert(0, Group(device, library, int(device["params"]["nf"]),
                                      finger_width(device), "pair", nets_of(device)))

    # the upper row faces the lower one, so that drains and gates meet between them
    for group in pair_rows[1]:
        group.flip = True

    # tail row: MB in the middle of MT, MTC and MF beside
    tail = take("XMT")
    halves = split(int(tail["params"]["nf"]), 2)
    centre = [take(n) for n in ("XMB", "XMF") if n in by_name]
    side = [take(n) for n in ("XMTC",) if n in by_name]
    tail_row = [dummy_of(tail, "above", "VSS")]
    for device in side:
        tail_row.append(Group(device, library, int(device["params"]["nf"]),
                              finger_width(device), "above", nets_of(device)))
    tail_row.append(Group(tail, library, halves[0], finger_width(tail), "above", nets_of(tail)))
    for device in centre:
        tail_row.append(Group(device, library, int(device["params"]["nf"]),
                              finger_width(device), "above", nets_of(device)))
    tail_row.append(Group(tail, library, halves[1], finger_width(tail), "above", nets_of(tail)))
    tail_row.append(dummy_of(tail, "above", "VSS"))

    # PMOS row: loads mirrored about M7 and MPF, parking switches at the ends
    pairs = [("XM3F", "XM4F"), ("XM3", "XM4")]
    left, right = [], []
    for a, b in pairs:
        if a in by_name and b in by_name:
            da, db = take(a), take(b)
            sa = split(int(da["params"]["nf"]), 2)
            sb = split(int(db["params"]["nf"]), 2)
            left += [(da, sa[0]), (db, sb[0])]
            right = [(db, sb[1]), (da, sa[1])] + right
    centre = [(take(n), None) for n in ("XM7", "XMPF") if n in by_name]
    pmos_switches = [d for d in devices if d["name"] not in used and d["model"].startswith("pfet")]
    for device in pmos_switches:
        used.add(device["name"])
    first = next(d for d, _ in left + centre)
    # Loads, M7 and MPF have gate contacts at both ends and face the row below, so that
    # CMO, CMG, PF and the outputs reach the channel under the row alone. The switches keep
    # their buses below the device.
    pmos_row = []
    half = len(pmos_switches) // 2
    for device in pmos_switches[:half]:
        pmos_row.append(Group(device, library, int(device["params"]["nf"]),
                              finger_width(device), "below", nets_of(device)))
    pmos_row.append(dummy_of(first, "pair", "VDDA"))
    for device, size in left + centre + right:
        size = size if size is not None else int(device["params"]["nf"])
        if size == 0:
            continue
        pmos_row.append(Group(device, library, size, finger_width(device), "pair",
                              nets_of(device)))
    pmos_row.append(dummy_of(first, "pair", "VDDA"))
    for device in pmos_switches[half:]:
        pmos_row.append(Group(device, library, int(device["params"]["nf"]),
                              finger_width(device), "below", nets_of(device)))
    for group in pmos_row:
        group.flip = group.style == "pair"

    # CMFB pair interdigitated at the centre, NMOS switches at the ends
    cmfb = []
    if "XM5" in by_name and "XM6" in by_name:
        m5, m6 = take("XM5"), take("XM6")
        s5 = split(int(m5["params"]["nf"]), 2)
        s6 = split(int(m6["params"]["nf"]), 2)
        for device, size in ((m5, s5[0]), (m6, s6[0]), (m6, s6[1]), (m5, s5[1])):
            if size:
                cmfb.append(Group(device, library, size, finger_width(device), "above",
                                  nets_of(device)))
    resistors = [d for d in devices if d["model"].startswith("res")]
    for device in resistors:
        used.add(device["name"])
    switches = [d for d in devices if d["name"] not in used]
    left_side = [d for d in switches if side_of(d) == "left"]
    right_side = [d for d in switches if side_of(d) != "left"]
    small_row = []
    for device in left_side:
        small_row.append(Group(device, library, int(device["params"]["nf"]),
                               finger_width(device), "above", nets_of(device)))
    small_row += cmfb
    for device in right_side:
        small_row.append(Group(device, library, int(device["params"]["nf"]),
                               finger_width(device), "above", nets_of(device)))

    # resistor groups: pairs by name, A B B A segments with a dummy at each end
    resistor_groups = []
    names = sorted(d["name"] for d in resistors)
    paired = set()
    for name in names:
        if name in paired:
            continue
        mate = name[:-1] + "2" if name.endswith("1") else None
        group = [by_name[name]]
        if mate and mate in by_name:
            group.append(by_name[mate])
            paired.add(mate)
        paired.add(name)
        resistor_groups.append(group)
    order = {"XRS": 0, "XRF": 1, "XRL": 2}
    resistor_groups.sort(key=lambda g: order.get(g[0]["name"][:3], 3))

    return {
        "pair": pair_rows,
        "tail": tail_row,
        "small": small_row,
        "pmos": pmos_row,
        "resistors": resistor_groups,
    }


def side_of(device):
    """Switches on the negative half go to the right edge, the rest to the left."""
    nets = set(device["nodes"][:3])
    if nets & {"INN", "OUTN", "FBN", "SHN"}:
        return "right"
    return "left"


# resistor geometry

def segment_plan(length, count):
    """Equal segments whose lengths add up to the schematic's, as LVS compares them."""
    segment = snap(length / count)
    if abs(segment * count - length) > 0.01 * length:
        sys.exit(f"resistor of {length} um cannot be split in {count} equal segments")
    return segment


# top level

RING_OF = {"tail": "A", "pair1": "P", "pair2": "P", "small": "S", "pmos": "N", "res": "R"}


def build(output, netlist, list_only):
    ports, devices = parse_netlist(netlist)
    library = CellLibrary()
    floor = plan(ports, devices, library)

    resistor_cells = []
    for group in floor["resistors"]:
        length = group[0]["params"]["l"]
        count = 2 * max(1, math.ceil(length / (2 * RES_SEGMENT_MAX) - 1e-9))
        segment = segment_plan(length, count)
        resistor_cells.append((group, count, segment, library.resistor(segment)))

    BUILD.mkdir(parents=True, exist_ok=True)
    if list_only:
        library.write_list(BUILD / "devices.txt")
        return

    cells = {}
    for name in library.wanted:
        source = gdstk.read_gds(str(BUILD / "cells" / f"{name}.gds"))
        for cell in source.cells:
            cells.setdefault(cell.name, cell)

    rows = [("tail", floor["tail"], "ptap"), ("pair1", floor["pair"][0], "ptap"),
            ("pair2", floor["pair"][1], "ptap"), ("small", floor["small"], "ptap"),
            ("pmos", floor["pmos"], "ntap")]
    for _, items, _ in rows:
        for group in items:
            group.load(cells)
    layout_rows = rows + [("res", None, "ptap")]

    # first pass finds the trunks that each channel holds, the second draws with room for them
    gaps = [ring_gap(layout_rows, k) for k in range(len(layout_rows) + 1)]
    for attempt in range(2):
        top = gdstk.Cell("cpr_tia")
        drawing = Drawing(top)
        drawing.library_cells = cells
        pins, row_boxes = draw_rows(drawing, rows, resistor_cells, cells, gaps)
        draw_rings(drawing, row_boxes, pins, layout_rows)
        needed = channel_needs(pins, len(layout_rows))
        wanted = [max(ring_gap(layout_rows, k), needed[k]) for k in range(len(needed))]
        if all(w <= g + 1e-6 for w, g in zip(wanted, gaps)):
            break
        gaps = [max(w, g) for w, g in zip(wanted, gaps)]
    else:
        sys.exit("channel heights did not settle")

    route(drawing, pins, row_boxes, layout_rows, ports, gaps)
    lib = gdstk.Library("cpr_tia", unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    lib.write_gds(str(output))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"cpr_tia: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


def ring_gap(layout_rows, k):
    """Least gap below row k: room for the ring sides where the ring changes."""
    if k == 0 or k == len(layout_rows):
        return RING_MARGIN + RING_WIDTH + 1.5
    below, above = layout_rows[k - 1][0], layout_rows[k][0]
    if RING_OF[below] == RING_OF[above]:
        return 1.5
    return 2 * (RING_MARGIN + RING_WIDTH) + 1.6


def group_extent(group):
    low, high = group.box[1], group.box[3]
    if group.style == "above" and not group.dummy:
        high = max(high, group.width / 2 + 1.6 + 0.35)
    if group.style == "below" and not group.dummy:
        low = min(low, -(group.width / 2 + 1.6 + 0.35))
    return low, high


def row_width(items):
    return sum(g.span for g in items) + GROUP_GAP * (len(items) - 1)


def draw_rows(drawing, rows, resistor_cells, cells, gaps):
    pins, row_boxes = [], {}
    y = gaps[0]
    for index, (name, items, kind) in enumerate(rows):
        extents = [group_extent(g) for g in items]
        low = min(e[0] for e in extents)
        high = max(e[1] for e in extents)
        centre = snap(y - low)
        x = -row_width(items) / 2
        left_edge = x
        for group in items:
            gx = x - group.box[0]
            draw_group(drawing, group, gx, centre, pins, index)
            x += group.span + GROUP_GAP
        # gate pins sit half a gap beyond the outer groups
        reach = GROUP_GAP / 2 + 0.3
        row_boxes[name] = (left_edge - reach, centre + low, x - GROUP_GAP + reach, centre + high)
        draw_implants(drawing, items, left_edge, x - GROUP_GAP, centre, kind)
        y = centre + high + gaps[index + 1]
    low = min(cells[c].bounding_box()[0][1] - resistor_offset(cells[c])[1]
              for _, _, _, c in resistor_cells)
    centre = snap(y - low)
    row_boxes["res"] = draw_resistors(drawing, resistor_cells, cells, centre, pins, len(rows))
    return pins, row_boxes


def channel_of(pin):
    return pin.row + (1 if pin.direction == "up" else 0)


def trunk_order(members, reverse=False):
    """Nets reached only from below lowest, only from above highest; names order the rest,
    backwards on the second try."""
    nets_up = {p.net for p in members if p.direction == "up"}
    nets_down = {p.net for p in members if p.direction == "down"}
    nets = sorted(nets_up | nets_down, reverse=reverse)
    return sorted(nets, key=lambda n: 0 if n not in nets_down else (2 if n not in nets_up else 1))


def trunk_offsets(nets):
    """Trunk positions in a channel, with double spacing beside the signal nets."""
    offsets, y = [], 0.0
    for k, net in enumerate(nets):
        if k:
            wide = net in SIGNAL_NETS or nets[k - 1] in SIGNAL_NETS
            y += TRUNK_PITCH * (2 if wide else 1)
        offsets.append(y)
    return offsets


def channel_needs(pins, row_count):
    needs = []
    for k in range(row_count + 1):
        members = [p for p in pins if channel_of(p) == k]
        nets = trunk_order(members)
        span = trunk_offsets(nets)[-1] if nets else 0
        needs.append(2 * CHANNEL_MARGIN + span + TRUNK_WIDTH)
    return needs


def draw_implants(drawing, items, x0, x1, centre, kind):
    """One select rectangle per row, so the gaps between groups raise no spacing rule."""
    low = min(g.box[1] for g in items) + centre
    high = max(g.box[3] for g in items) + centre
    layer = PSDM if kind == "ntap" else NSDM
    drawing.rect(layer, x0 - 0.1, low, x1 + 0.1, high)


def draw_resistors(drawing, resistor_cells, cells, centre, pins, row_index):
    """Segments of each resistor pair in A B B A order, a dummy at both ends of a group."""
    total = sum((count + 2) * SEGMENT_PITCH for _, count, _, _ in resistor_cells)
    total += GROUP_GAP * (len(resistor_cells) - 1)
    x = -total / 2
    left_edge = x
    low, high = 0, 0
    for group, count, segment, cell_name in resistor_cells:
        cell = cells[cell_name]
        ox, oy = resistor_offset(cell)
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        by0, by1 = by0 - oy, by1 - oy
        sides = ["A", "B"] if len(group) == 2 else ["A"]
        order = []
        for i in range(count):
            if len(sides) == 2:
                order += ["A", "B"] if i % 2 == 0 else ["B", "A"]
            else:
                order += ["A"]
        slots = ["dummy"] + order + ["dummy"]
        xs = []
        for slot in slots:
            cx = snap(x + SEGMENT_PITCH / 2)
            drawing.cell.add(gdstk.Reference(cell, (snap(cx - ox), snap(centre - oy))))
            xs.append(cx)
            x += SEGMENT_PITCH
        low = min(low, by0)
        high = max(high, by1)
        body = segment / 2
        # two metal2 tracks cross each row of heads, one for each side
        top_tracks = (centre + body + 0.75, centre + body + 1.55)
        bottom_tracks = (centre - body - 0.75, centre - body - 1.55)
        drawing.rect(RPM, xs[0] - 0.905, centre + by0, xs[-1] + 0.905, centre + by1)
        drawing.rect(PSDM, xs[0] - 0.815, centre + by0 + 0.09, xs[-1] + 0.815,
                     centre + by1 - 0.09)
        for side_index, side in enumerate(sides):
            device = group[side_index]
            first, second = device["nodes"][0], device["nodes"][1]
            positions = [xs[i + 1] for i, s in enumerate(order) if s == side]
            if len(positions) % 2:
                sys.exit(f"{device['name']}: an odd segment count ends on a top head")
            # series string: both ends on bottom heads, links alternate top and bottom
            for k in range(len(positions) - 1):
                track = (top_tracks if k % 2 == 0 else bottom_tracks)[side_index]
                net = f"{device['name']}_{k}"
                for px in (positions[k], positions[k + 1]):
                    drawing.via1(px, track, net)
                drawing.rect(MET2, positions[k] - 0.16, track - 0.16,
                             positions[k + 1] + 0.16, track + 0.16, net)
            end_y = bottom_tracks[side_index]
            for px, net in ((positions[0], first), (positions[-1], second)):
                drawing.via1(px, end_y, net)
                pins.append(Pin(net, [px], snap(end_y), "down", row_index))
        for dummy_x in (xs[0], xs[-1]):
            # both heads joined by a strip over the body and tied to VSS
            drawing.rect(MET1, dummy_x - 0.3, centre - body - 1.9, dummy_x + 0.3,
                         centre + body + 1.9)
            drawing.via1(dummy_x, centre - body - 1.55, "VSS")
            pins.append(Pin("VSS", [dummy_x], snap(centre - body - 1.55), "down", row_index))
        x += GROUP_GAP
    return (left_edge, centre + low, x - GROUP_GAP, centre + high)


def resistor_offset(cell):
    """Centre of the resistor body (poly resistor marker) in the cell's frame."""
    marker = [p.bounding_box() for p in cell.get_polygons(depth=None, layer=66, datatype=13)]
    cx = (min(b[0][0] for b in marker) + max(b[1][0] for b in marker)) / 2
    cy = (min(b[0][1] for b in marker) + max(b[1][1] for b in marker)) / 2
    return snap(cx), snap(cy)


def draw_rings(drawing, row_boxes, pins, layout_rows):
    """Substrate tie rings around the NMOS rows and the resistors, an n-well tap ring
    around the PMOS row. Each ring reaches its net through one pin."""
    groups = {}
    for index, (name, _, kind) in enumerate(layout_rows):
        groups.setdefault(RING_OF[name], []).append((index, name, kind))
    drawing.rings = {}
    for ring, members in groups.items():
        boxes = [row_boxes[name] for _, name, _ in members]
        kind = members[0][2]
        x0 = min(b[0] for b in boxes) - RING_MARGIN
        y0 = min(b[1] for b in boxes) - RING_MARGIN
        x1 = max(b[2] for b in boxes) + RING_MARGIN
        y1 = max(b[3] for b in boxes) + RING_MARGIN
        net = "VDDA" if kind == "ntap" else "VSS"
        draw_ring(drawing, x0, y0, x1, y1, kind, net)
        drawing.rings[ring] = (x0, y0, x1, y1)
        # one pin on the bottom side, into the channel below the lowest row
        ypin = snap(y0 - RING_WIDTH / 2)
        candidates = [snap(x0 + 0.6 + 0.5 * i) for i in range(int((x1 - x0 - 1.2) / 0.5))]
        pin = Pin(net, candidates, ypin, "down", members[0][0])
        pin.ring = True
        pins.append(pin)


def draw_ring(drawing, x0, y0, x1, y1, kind, net):
    w = RING_WIDTH
    sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
             (x0 - w, y0 - w, x0, y1 + w), (x1, y0 - w, x1 + w, y1 + w)]
    implant = PSDM if kind == "ptap" else NSDM
    for sx0, sy0, sx1, sy1 in sides:
        drawing.rect(TAP, sx0, sy0, sx1, sy1)
        drawing.rect(implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        drawing.rect(LI, sx0 + 0.04, sy0 + 0.04, sx1 - 0.04, sy1 - 0.04)
        drawing.rect(MET1, sx0 + 0.04, sy0 + 0.04, sx1 - 0.04, sy1 - 0.04, net)
        horizontal = (sx1 - sx0) > (sy1 - sy0)
        length = (sx1 - sx0) if horizontal else (sy1 - sy0)
        count = int((length - 2.0) / 0.5)
        for i in range(count):
            offset = 1.0 + i * 0.5
            cx = sx0 + offset if horizontal else (sx0 + sx1) / 2
            cy = (sy0 + sy1) / 2 if horizontal else sy0 + offset
            drawing.square(LICON, cx, cy, 0.17)
            drawing.square(MCON, cx, cy, 0.17)
    if kind == "ntap":
        drawing.rect(NWELL, x0 - w - 0.4, y0 - w - 0.4, x1 + w + 0.4, y1 + w + 0.4)


def route(drawing, pins, row_boxes, layout_rows, ports, gaps):
    """Each net gets one metal4 trunk in every channel that its pins reach. Metal3 wires
    join the pins to the trunks, and metal3 risers beside the rings join the trunks."""
    names = [name for name, _, _ in layout_rows]
    trunks = {}
    for index in range(len(names) + 1):
        members = [p for p in pins if channel_of(p) == index]
        if not members:
            continue
        low = row_boxes[names[index - 1]][3] if index > 0 else row_boxes[names[0]][1] - gaps[0]
        high = row_boxes[names[index]][1] if index < len(names) else \
            row_boxes[names[-1]][3] + gaps[-1]
        for reverse in (False, True):
            nets = trunk_order(members, reverse)
            offsets = trunk_offsets(nets)
            start = (low + high) / 2 - offsets[-1] / 2
            ys = {net: snap(start + offset) for net, offset in zip(nets, offsets)}
            if place_pins(members, ys, index, final=reverse):
                break
        for pin in members:
            y_trunk = ys[pin.net]
            if getattr(pin, "ring", False):
                drawing.via1(pin.x, pin.y, pin.net)
            drawing.via2(pin.x, pin.y, pin.net)
            low, high = sorted((pin.y, y_trunk))
            if high - low < 0.7:
                # a short wire still needs the least metal3 area
                low, high = (low + high) / 2 - 0.35, (low + high) / 2 + 0.35
            drawing.rect(MET3, pin.x - WIRE3 / 2, low, pin.x + WIRE3 / 2, high, pin.net)
            if pin.join is None:
                drawing.via3(pin.x, y_trunk, pin.net)
            else:
                drawing.rect(MET3, min(pin.x, pin.join) - WIRE3 / 2, y_trunk - WIRE3 / 2,
                             max(pin.x, pin.join) + WIRE3 / 2, y_trunk + WIRE3 / 2, pin.net)
        for net in nets:
            xs = [p.x for p in members if p.net == net]
            trunks.setdefault(net, []).append([index, ys[net], min(xs), max(xs)])

    # risers join the trunks of one net in different channels. Each stands just outside the
    # rings of the rows beside the channels that it joins, the P side of a differential net on
    # the left and the N side on the right, signal nets nearest.
    placed = {"left": [], "right": []}
    balance = 0
    order = sorted(trunks, key=lambda n: (n not in SIGNAL_NETS, -len(trunks[n]), n))
    for net in order:
        spots = trunks[net]
        if len(spots) < 2:
            continue
        channels = [spot[0] for spot in spots]
        first_row = max(min(channels) - 1, 0)
        last_row = min(max(channels), len(names) - 1)
        rings = [drawing.rings[RING_OF[names[k]]] for k in range(first_row, last_row + 1)]
        if net.endswith("P") and net[:-1] + "N" in trunks:
            side = "left"
        elif net.endswith("N") and net[:-1] + "P" in trunks:
            side = "right"
        else:
            side = "left" if balance <= 0 else "right"
            balance += 1 if side == "left" else -1
        step = 2 * WIRE3_PITCH if net in SIGNAL_NETS else WIRE3_PITCH
        clearance = RING_WIDTH + 0.4 + 1.2
        if side == "left":
            rx = min(r[0] for r in rings) - clearance
        else:
            rx = max(r[2] for r in rings) + clearance
        ys = [spot[1] for spot in spots]
        low, high = min(ys), max(ys)
        while any(abs(ox - rx) < ostep - 1e-6 and olow < high + 1 and low < ohigh + 1
                  for ox, olow, ohigh, ostep in
                  [(o[0], o[1], o[2], max(step, o[3])) for o in placed[side]]):
            rx += -WIRE3_PITCH if side == "left" else WIRE3_PITCH
        rx = snap(rx)
        placed[side].append((rx, low, high, step))
        drawing.rect(MET3, rx - WIRE3 / 2, low, rx + WIRE3 / 2, high, net)
        for spot in spots:
            drawing.via3(rx, spot[1], net)
            spot[2] = min(spot[2], rx)
            spot[3] = max(spot[3], rx)
    for net, spots in trunks.items():
        for index, y, x0, x1 in spots:
            drawing.rect(MET4, x0 - 0.2, y - TRUNK_WIDTH / 2, x1 + 0.2, y + TRUNK_WIDTH / 2, net)

    for net in ports:
        if net not in trunks:
            sys.exit(f"port {net} has no wire in the layout")
        index, y, x0, x1 = trunks[net][0]
        drawing.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), y), layer=MET4_LABEL[0],
                                     texttype=MET4_LABEL[1]))
    drawing.trunks = trunks


def place_pins(members, ys, index, final):
    """Chooses each pin's x among its bus columns so that no two metal3 wires of
    different nets come closer than their spacing."""
    placed = []
    for pin in sorted(members, key=lambda p: len(p.candidates)):
        y_trunk = ys[pin.net]
        low, high = sorted((pin.y, y_trunk))
        for x in pin.candidates:
            clash = False
            for other, ox, olow, ohigh in placed:
                if other.net == pin.net:
                    # a wire of the same net that close shares the other's via to the trunk
                    if abs(ox - x) < 0.45 and pin.join is None:
                        pin.join = ox
                    continue
                if abs(ox - x) < WIRE3 + 0.3 - 1e-6 and low - 0.5 < ohigh and olow < high + 0.5:
                    clash = True
                    break
            if clash:
                pin.join = None
            else:
                pin.x = x
                placed.append((pin, x, low, high))
                break
        else:
            if final:
                sys.exit(f"channel {index}: no room for the wire of {pin.net} "
                         f"(row {pin.row}, y {pin.y})")
            for pin in members:
                pin.x, pin.join = None, None
            return False
    return True


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--output", type=Path, default=BUILD / "cpr_tia.gds")
    parser.add_argument("--list", action="store_true",
                        help="write build/layout/devices.txt for the Magic step and stop")
    args = parser.parse_args()
    build(args.output, args.netlist, args.list)


if __name__ == "__main__":
    main()
