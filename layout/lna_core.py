#!/usr/bin/env python3
"""Layout of lna_core: draws build/gds/lna_core.gds from the kit's PCells."""

import argparse
import math
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import Devices, micron, on_grid  # noqa: E402
from wiring import LAYERS, Box, Drawing, boxes_of, write  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Device sizes, as in cells/lna_core.spice (um)
SIZES = {
    "xm_input": {"w": 370, "l": 0.13, "ng": 74},
    "xm_cascode": {"w": 360, "l": 0.13, "ng": 72},
    "xm_follower": {"w": 28.8, "l": 0.22, "ng": 16},
    "xm_sink": {"w": 100, "l": 0.5, "ng": 10},
    "xm_pf": {"w": 27.6, "l": 0.354, "ng": 10},
    "xm_bleed": {"w": 200, "l": 0.5, "ng": 40},
    "xr_bias": {"w": 1, "l": 2.438},
    "xr_load": {"w": 40, "l": 10.486},
    "xr_follower_source": {"w": 12, "l": 1.093},
    "xr_sink": {"w": 4, "l": 1.271},
    "xr_follower_gate": {"w": 0.5, "l": 30},
    "xr_pf_gate": {"w": 0.5, "l": 30},
    "xc_bias_bypass": {"w": 36.51, "l": 36.51},
    "xc_cascode_bypass": {"w": 36.51, "l": 36.51},
    "xc_sink_bypass": {"w": 36.51, "l": 36.51},
    "xc_follower": {"w": 36.51, "l": 36.51},
    "xc_pf": {"w": 36.51, "l": 36.51},
    "xc_bleed_gate": {"w": 36.51, "l": 36.51},
    "xc_feedback": {"w": 77.46, "l": 77.46},
}

# MIM plates as drawn: (top plate, bottom plate); the netlist gives the top plate first
PLATES = {
    "xc_feedback": ("in", "fb"),
    "xc_follower": ("out", "g3"),
    "xc_pf": ("out", "g4"),
    "xc_bias_bypass": ("vb1", "vss"),
    "xc_cascode_bypass": ("vbc", "vss"),
    "xc_sink_bypass": ("vb5", "vss"),
    "xc_bleed_gate": ("vbleed", "vdd"),
}
FOLLOWER_GATE_TIE = "vdd"
PORTS = ["in", "out", "vdd", "vss", "vdd_sf", "vss_pf", "vb1", "vbc", "vb4", "vb5", "vbleed"]

# MIM.g allows 5625 um2 a device; a larger capacitor is drawn as equal parts in parallel
MIM_PART_LIMIT = 5000
GAP = 2.0
CAP_PITCH = 38.8
JUNCTION_CONTACT = 2.315
TRACK_PITCH = 1.6


def check_schematic(path):
    """Stop when the tables above and the netlist disagree, since LVS would only fail later."""
    text = path.read_text()
    ports = re.search(r"^\.subckt\s+lna_core\s+(.*)$", text, re.M | re.I)
    problems = []
    if not ports or ports[1].split() != PORTS:
        problems.append(f"ports are {ports[1].split() if ports else '?'}, the script draws {PORTS}")
    for name, size in SIZES.items():
        line = re.search(rf"^{name}\s+(.*?)(;|$)", text, re.M)
        if not line:
            problems.append(f"{name} is not in the netlist")
            continue
        values = dict(re.findall(r"(\w+)=([\w.]+)", line[1]))
        for key, value in size.items():
            given = float(values.get(key, "1").rstrip("u"))
            if not math.isclose(given, value, rel_tol=1e-6):
                problems.append(f"{name} {key} is {values.get(key)} in the netlist, {value} here")
    for name, plates in PLATES.items():
        line = re.search(rf"^{name}\s+(\S+)\s+(\S+)", text, re.M)
        if line and (line[1], line[2]) != plates:
            problems.append(f"{name} has its plates on {line[1]} (top) and {line[2]}, the script draws {plates}")
    tie = re.search(r"^xr_follower_gate\s+\S+\s+(\S+)", text, re.M)
    if tie and tie[1] != FOLLOWER_GATE_TIE:
        problems.append(f"Rg3 ends on {tie[1]}, the script ties it to {FOLLOWER_GATE_TIE}")
    if problems:
        sys.exit(f"{path} and layout/lna_core.py disagree:\n  " + "\n  ".join(problems))


def area(box):
    return box.width * box.height


def unique(boxes):
    seen, found = set(), []
    for box in boxes:
        key = (box.x0, box.y0, box.x1, box.y1)
        if key not in seen:
            seen.add(key)
            found.append(box)
    return found


class Mos:
    """A placed MOS PCell: its active area, gates and source/drain columns."""

    def __init__(self, drawing, cell, x, y):
        drawing.place(cell, x, y)
        self.activ = max(boxes_of(cell, "Activ", (x, y)), key=area)
        self.gates = unique(boxes_of(cell, "GatPoly", (x, y)))
        self.columns = unique(box for box in boxes_of(cell, "Metal1", (x, y)) if box.y0 >= self.activ.y0 - 1e-6)

    def gate_bar(self, drawing, side, gates=None):
        """Poly bar with contacts across the gates, below or above the active area; returns its Metal1."""
        gates = gates or self.gates
        x0, x1 = gates[0].x0, gates[-1].x1
        if side == "bottom":
            edge = self.activ.y0
            drawing.rect("GatPoly", Box(x0, edge - 0.62, x1, edge - 0.18))
            return drawing.poly_contact(Box(x0, edge - 0.62, x1, edge - 0.22))
        edge = self.activ.y1
        drawing.rect("GatPoly", Box(x0, edge + 0.18, x1, edge + 0.62))
        return drawing.poly_contact(Box(x0, edge + 0.22, x1, edge + 0.62))

    def widen(self, drawing):
        """Metal1 of 0.29 um on every column, so that Via1 lands on it."""
        for column in self.columns:
            drawing.rect("Metal1", Box(column.cx - 0.145, self.activ.y0, column.cx + 0.145, self.activ.y1))

    def gate_pad(self, drawing, side, end):
        """Gate bar across every gate, run 1.2 um past the active area at one end into a Via1 pad; returns the pad."""
        if side == "bottom":
            edge = self.activ.y0
            poly, contact = Box(0, edge - 0.62, 0, edge - 0.18), (edge - 0.62, edge - 0.22)
        else:
            edge = self.activ.y1
            poly, contact = Box(0, edge + 0.18, 0, edge + 0.62), (edge + 0.22, edge + 0.62)
        x0, x1 = self.gates[0].x0, self.gates[-1].x1
        if end == "left":
            x0, pad = self.activ.x0 - 1.2, Box(self.activ.x0 - 1.2, contact[0], self.activ.x0 - 0.35, contact[1])
        else:
            x1, pad = self.activ.x1 + 1.2, Box(self.activ.x1 + 0.35, contact[0], self.activ.x1 + 1.2, contact[1])
        drawing.rect("GatPoly", Box(x0, poly.y0, x1, poly.y1))
        drawing.poly_contact(Box(x0, contact[0], x1, contact[1]))
        drawing.cuts("Via1", pad, 0.19, 0.22, 0.29, 0.05)
        return drawing.rect("Metal2", pad)

    def straps(self, drawing, columns, half, reach):
        """Metal2 straps on the given columns: Via1 over one half of the active area, Metal2 from there to y = reach."""
        for column in columns:
            if half == "lower":
                cuts = Box(column.cx - 0.145, self.activ.y0 + 0.1, column.cx + 0.145, self.activ.cy - 0.1)
                strap = Box(cuts.x0, reach, cuts.x1, cuts.y1)
            else:
                cuts = Box(column.cx - 0.145, self.activ.cy + 0.1, column.cx + 0.145, self.activ.y1 - 0.1)
                strap = Box(cuts.x0, cuts.y0, cuts.x1, reach)
            drawing.cuts("Via1", cuts, 0.19, 0.22, 0.29, 0.04)
            drawing.rect("Metal2", strap)

    def stripe(self, drawing, columns, y0, y1, x0=None, x1=None):
        """Metal2 across the device from y0 to y1, joined by Via1 to the given columns."""
        for column in columns:
            drawing.cuts("Via1", Box(column.cx - 0.145, y0, column.cx + 0.145, y1), 0.19, 0.22, 0.29, 0.04)
        left = self.columns[0].cx - 0.145 if x0 is None else x0
        right = self.columns[-1].cx + 0.145 if x1 is None else x1
        return drawing.rect("Metal2", Box(left, y0, right, y1))


class Resistor:
    """A placed rppd or rhigh PCell, upright or lying; a lying one has its bottom head on the right."""

    def __init__(self, drawing, cell, x, y, lying=False):
        rotation = 1 if lying else 0
        drawing.place(cell, x, y, rotation)
        heads = boxes_of(cell, "Metal1", (x, y), rotation)
        # Metal1 on each head grows outwards by 0.2 um, so that a Via1 fits with its end-cap enclosure.
        if lying:
            right, left = heads[-1], heads[0]
            self.bottom, self.top = Box(right.x0, right.y0, right.x1 + 0.2, right.y1), Box(left.x0 - 0.2, left.y0, left.x1, left.y1)
        else:
            lower, upper = sorted(heads, key=lambda box: box.y0)
            self.bottom, self.top = Box(lower.x0, lower.y0 - 0.2, lower.x1, lower.y1), Box(upper.x0, upper.y0, upper.x1, upper.y1 + 0.2)
        drawing.rect("Metal1", self.bottom)
        drawing.rect("Metal1", self.top)

    def head(self, drawing, which, reach):
        """Via1 over a head, and Metal2 from the head reaching reach um beyond it (negative: downwards)."""
        head = self.bottom if which == "bottom" else self.top
        drawing.cuts("Via1", head, 0.19, 0.22, 0.29, 0.05)
        y0, y1 = (head.y0 + reach, head.y1) if reach < 0 else (head.y0, head.y1 + reach)
        return drawing.rect("Metal2", Box(head.x0, y0, head.x1, y1))

    def pad(self, drawing, which):
        """Via1 and Metal2 over a head."""
        head = self.bottom if which == "bottom" else self.top
        drawing.cuts("Via1", head, 0.19, 0.22, 0.29, 0.05)
        return drawing.rect("Metal2", head)


class Capacitor:
    """A placed cap_cmim PCell (or one part of a larger one): MIM, bottom plate (Metal5) and top plate (TopMetal1)."""

    def __init__(self, drawing, cell, x, y):
        drawing.place(cell, x, y)
        self.mim = boxes_of(cell, "MIM", (x, y))[0]
        self.bottom = boxes_of(cell, "Metal5", (x, y))[0]
        self.top = boxes_of(cell, "TopMetal1", (x, y))[0]


def capacitor_parts(size):
    """Equal parts under the MIM area limit: (count, width, length)."""
    count = math.ceil(size["w"] * size["l"] / MIM_PART_LIMIT)
    return count, size["w"], round(size["l"] / count, 2)


ISLAND = 3.4


def top_plate_tap(drawing, capacitor, side, position):
    """TopMetal1 from the top plate out past the bottom plate, on the left, below or above, down to Metal4; returns the island."""
    bottom, top = capacitor.bottom, capacitor.top
    if side == "left":
        island = Box(bottom.x0 - 0.8 - ISLAND, position, bottom.x0 - 0.8, position + ISLAND)
        drawing.rect("TopMetal1", Box(island.x0, island.y0, top.x0 + 1.0, island.y1))
    elif side == "above":
        island = Box(position, bottom.y1 + 0.8, position + ISLAND, bottom.y1 + 0.8 + ISLAND)
        drawing.rect("TopMetal1", Box(island.x0, top.y1 - 1.0, island.x1, island.y1))
    else:
        island = Box(position, bottom.y0 - 0.8 - ISLAND, position + ISLAND, bottom.y0 - 0.8)
        drawing.rect("TopMetal1", Box(island.x0, island.y0, island.x1, top.y0 + 1.0))
    drawing.via("Metal5", island)
    drawing.via("Metal4", island)
    return island


def bottom_plate_tab(drawing, capacitor, side, position):
    """Metal5 tab out of the bottom plate, to the right or below, with Via4 down to Metal4; returns its pad."""
    bottom = capacitor.bottom
    if side == "right":
        drawing.rect("Metal5", Box(bottom.x1 - 0.4, position, bottom.x1 + 4.2, position + ISLAND))
        pad = Box(bottom.x1 + 0.4, position, bottom.x1 + 4.2, position + ISLAND)
    else:
        drawing.rect("Metal5", Box(position, bottom.y0 - 4.2, position + ISLAND, bottom.y0 + 0.4))
        pad = Box(position, bottom.y0 - 4.2, position + ISLAND, bottom.y0 - 0.4)
    drawing.via("Metal4", pad)
    return pad


def interleave(first, second):
    """first 'input' and second 'cascode' units, spread evenly through one row."""
    order, total = [], first + second
    for index in range(total):
        order.append("input" if math.floor((index + 1) * first / total) > math.floor(index * first / total) else "cascode")
    return order


def trimmed_unit(cell, name):
    """Copy of a two-finger unit whose outer (x) columns keep one contact, at JUNCTION_CONTACT, under a Via1 pad.

    The x junction carries its current in the diffusion from one channel to the next, so its
    contacts only serve LVS. Cutting them back keeps x's Metal1 away from the vss and out columns.
    """
    activ = max(boxes_of(cell, "Activ"), key=area)
    outer = [box for box in boxes_of(cell, "Metal1") if box.y0 >= activ.y0 - 1e-6]
    outer = [outer[0], outer[-1]]
    drop = {LAYERS["Cont"], LAYERS["Metal1"], (LAYERS["Metal1"][0], 2)}
    unit = gdstk.Cell(name)
    kept = 0
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        centre = ((x0 + x1) / 2, (y0 + y1) / 2)
        on_outer = any(column.x0 - 1e-6 <= centre[0] <= column.x1 + 1e-6 for column in outer)
        if on_outer and (polygon.layer, polygon.datatype) in drop:
            if (polygon.layer, polygon.datatype) == LAYERS["Cont"] and abs(centre[1] - JUNCTION_CONTACT) < 0.01:
                kept += 1
                unit.add(polygon.copy())
            continue
        unit.add(polygon.copy())
    if kept != 2:
        sys.exit(f"{cell.name} has no contact centred {JUNCTION_CONTACT} um up its outer columns")
    number, datatype = LAYERS["Metal1"]
    for column in outer:
        unit.add(gdstk.rectangle((column.cx - 0.145, JUNCTION_CONTACT - 0.16), (column.cx + 0.145, JUNCTION_CONTACT + 0.16),
                                 layer=number, datatype=datatype))
    for label in cell.labels:
        if not any(column.x0 - 1e-6 <= label.origin[0] <= column.x1 + 1e-6 for column in outer):
            unit.add(label.copy())
    return unit


def substrate_tie(drawing, devices, x, y, length, kind="ptap1"):
    """A ptap1 (or ntap1) PCell, length by 1 um, at (x, y); returns its active area."""
    cell = devices[devices.want(kind, w=micron(length), l="1u")]
    drawing.place(cell, x, y)
    return max(boxes_of(cell, "Activ", (x, y)), key=area)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", default=str(ROOT / "cells/lna_core.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/gds/lna_core.gds"))
    parser.add_argument("--work", default=str(ROOT / "build/layout/lna_core"))
    args = parser.parse_args()
    check_schematic(Path(args.schematic))

    # PCells
    devices = Devices(args.work)
    inp, cas = SIZES["xm_input"], SIZES["xm_cascode"]
    for size in (inp, cas):
        if size["ng"] % 2:
            sys.exit("the input and cascode devices are drawn in two-finger units, so ng must be even")
    finger = inp["w"] / inp["ng"]
    if not math.isclose(finger, cas["w"] / cas["ng"]):
        sys.exit("the input and cascode devices share their junctions, so their finger widths must agree")
    names = {
        "input": devices.want("nmos", w=micron(2 * finger), l=micron(inp["l"]), ng="2"),
        "cascode": devices.want("nmos", w=micron(2 * finger), l=micron(cas["l"]), ng="2"),
    }
    # Gate and resistor lengths are drawn on the 5 nm grid, within 0.3 % of the netlist and LVS's 1 %.
    # The MOS PCell would otherwise round M4's 0.354 um down to 0.35 um, 1.1 % short.
    for key, kind in (("xm_follower", "nmos"), ("xm_sink", "nmos"), ("xm_pf", "nmos"), ("xm_bleed", "pmos")):
        size = SIZES[key]
        names[key] = devices.want(kind, w=micron(size["w"]), l=micron(on_grid(size["l"])), ng=str(size["ng"]))
    for key in ("xr_bias", "xr_load", "xr_follower_source", "xr_sink"):
        size = SIZES[key]
        names[key] = devices.want("rppd", w=micron(size["w"]), l=micron(on_grid(size["l"])), b="0")
    for key in ("xr_follower_gate", "xr_pf_gate"):
        size = SIZES[key]
        names[key] = devices.want("rhigh", w=micron(size["w"]), l=micron(size["l"]), b="0")
    for key in PLATES:
        _, width, length = capacitor_parts(SIZES[key])
        names[key] = devices.want("cmim", w=micron(width), l=micron(length))
    devices.make()
    d = Drawing("lna_core")
    cell = {key: devices[name] for key, name in names.items()}
    trimmed = {kind: trimmed_unit(cell[kind], f"{names[kind]}_trimmed") for kind in ("input", "cascode")}

    # feedback capacitor: parts stacked on one Metal5 plate (fb), top plates joined across the gap in TopMetal1 (in)
    count, width, length = capacitor_parts(SIZES["xc_feedback"])
    feedback = [Capacitor(d, cell["xc_feedback"], 0.6, 0.6 + k * (length + GAP)) for k in range(count)]
    fb_plate = d.rect("Metal5", Box(0, 0, feedback[0].bottom.x1, feedback[-1].bottom.y1))
    for lower, upper in zip(feedback, feedback[1:]):
        d.rect("TopMetal1", Box(lower.top.x0, lower.top.y1 - 1.0, lower.top.x1, upper.top.y0 + 1.0))
    islands_x = fb_plate.x1 + 0.8

    # left edge of the active block: vss spine, then the risers of vb1, vbc and vb5
    block_x = fb_plate.x1 + 5.0
    riser_x = {"vb1": block_x + 2.6, "vbc": block_x + 4.2, "vb5": block_x + 5.8}

    # substrate tie and ground rail under the cascode chain
    chain_units = interleave(inp["ng"] // 2, cas["ng"] // 2)
    unit_width = max(boxes_of(cell["input"], "Activ"), key=area).width
    chain_width = len(chain_units) * (unit_width - 0.30) + 0.30
    chain_x = block_x + 5.3
    chain_x1 = chain_x + chain_width
    tie = substrate_tie(d, devices, chain_x, 0.6, chain_width)
    ground = Box(tie.x0 + 0.1, tie.y0 + 0.03, tie.x1 - 0.1, tie.y1 - 0.03)
    d.via("Metal1", ground)
    d.rect("Metal2", Box(block_x, ground.y0, ground.x1, ground.y1))
    d.stack("Metal2", "Metal4", Box(block_x, ground.y0, block_x + 2.0, ground.y1))
    d.label("Metal2", "vss", ground.cx, ground.cy)

    # input and cascode units, alternating, each junction a shared x column
    chain_y = tie.y1 + 1.1
    units = []
    for index, kind in enumerate(chain_units):
        units.append((kind, Mos(d, trimmed[kind], chain_x + index * (unit_width - 0.30), chain_y)))
    columns = unique(column for _, unit in units for column in unit.columns)
    junctions = [column for column in columns if any(math.isclose(column.x0, unit.columns[0].x0) or math.isclose(column.x0, unit.columns[-1].x0) for _, unit in units)]
    sources = [unit.columns[1] for kind, unit in units if kind == "input"]
    drains = [unit.columns[1] for kind, unit in units if kind == "cascode"]
    lead = units[0][1]
    top_edge, bottom_edge = lead.activ.y1, lead.activ.y0

    # Metal2: the vss stripe low, the x line at the kept contact, a strap up from every drain
    vss_stripe = lead.stripe(d, sources, bottom_edge + 0.3, bottom_edge + 1.5, chain_x, chain_x1)
    lead.stripe(d, junctions, chain_y + JUNCTION_CONTACT - 0.145, chain_y + JUNCTION_CONTACT + 0.145, chain_x, chain_x1)
    out_taps = Box(chain_x, bottom_edge + 3.1, chain_x1, top_edge - 0.3)
    for column in sources:
        d.rect("Metal1", Box(column.cx - 0.145, vss_stripe.y0, column.cx + 0.145, vss_stripe.y1))
    for column in drains:
        d.rect("Metal1", Box(column.cx - 0.145, out_taps.y0, column.cx + 0.145, out_taps.y1))
        d.cuts("Via1", Box(column.cx - 0.145, out_taps.y0, column.cx + 0.145, out_taps.y1), 0.19, 0.22, 0.29, 0.04)

    # gates: vbc on one Metal1 strip above, in on a narrow Metal5 bus below
    in_pads = []
    for kind, unit in units:
        bar = unit.gate_bar(d, "bottom" if kind == "input" else "top")
        if kind == "input":
            in_pads.append(Box(bar.cx - 0.21, bar.y0, bar.cx + 0.21, bar.y1))
            d.stack("Metal1", "Metal5", in_pads[-1])
    vbc_strip = d.rect("Metal1", Box(riser_x["vbc"], top_edge + 0.22, chain_x1, top_edge + 0.62))
    in_bus = d.rect("Metal5", Box(islands_x, in_pads[0].y0, in_pads[-1].x1, in_pads[0].y1))

    # straps: out up to the out bus, vss down to the rail between the input gate pads
    out_bus = d.rect("Metal2", Box(chain_x, vbc_strip.y1 + 1.0, chain_x1 - 1.7, vbc_strip.y1 + 2.2))
    out_riser = Box(chain_x1 - 2.7, out_bus.y0, chain_x1 - 1.7, out_bus.y1)
    for column in drains:
        d.rect("Metal2", Box(column.cx - 0.2, out_taps.y0, column.cx + 0.2, out_bus.y1))
    cascodes = [unit for kind, unit in units if kind == "cascode"]
    for unit in cascodes[::2]:
        d.rect("Metal2", Box(unit.activ.cx - 0.4, ground.y0, unit.activ.cx + 0.4, vss_stripe.y1))

    # input: the bus runs left to an island under the feedback capacitor's top plate
    in_island = Box(islands_x, in_bus.y0, islands_x + ISLAND, in_bus.y0 + ISLAND)
    d.via("Metal5", in_island)
    d.rect("TopMetal1", Box(feedback[-1].top.x1 - 1.0, in_island.y0, in_island.x1, in_island.y1))
    d.label("Metal5", "in", in_bus.cx, in_bus.cy)

    # Rb from the input bus up to the vb1 riser
    lowest_head = min(boxes_of(cell["xr_bias"], "Metal1"), key=lambda box: box.y0)
    bias = Resistor(d, cell["xr_bias"], riser_x["vb1"], in_bus.y0 + 0.2 - lowest_head.y0)
    d.stack("Metal1", "Metal5", bias.bottom)
    d.stack("Metal1", "Metal4", bias.top)

    # vbc: the cascode gate bus up its riser
    d.stack("Metal1", "Metal4", Box(riser_x["vbc"], vbc_strip.y0, riser_x["vbc"] + 1.0, vbc_strip.y1))
    d.label("Metal1", "vbc", chain_x + 2.0, vbc_strip.cy)

    # load: RL on the out bus, vdd plate on its top head
    load_x = chain_x1 - 2.0 - SIZES["xr_load"]["w"]
    load = Resistor(d, cell["xr_load"], load_x, out_bus.y1 + 0.13)
    load.pad(d, "bottom")
    vdd_plate = load.head(d, "top", 1.5)
    d.via("Metal2", Box(vdd_plate.x0, load.top.y1 + 0.3, vdd_plate.x1, vdd_plate.y1))
    d.label("Metal3", "vdd", vdd_plate.cx, (load.top.y1 + 0.3 + vdd_plate.y1) / 2)
    d.label("Metal2", "out", chain_x + 2.0, out_bus.cy)

    # sink: Rsink lying at the left, M5 with its sources down to s5 and its drains up to fb
    device_y = out_bus.y1 + 0.6
    sink_length = SIZES["xr_sink"]["l"]
    sink_resistor = Resistor(d, cell["xr_sink"], block_x + 7.4 + sink_length + 0.63, device_y + 1.5, lying=True)
    sink = Mos(d, cell["xm_sink"], sink_resistor.bottom.x1 + 1.0, device_y + 1.3)
    sink.widen(d)
    sink.straps(d, sink.columns[0::2], "lower", device_y)
    s5_head = sink_resistor.pad(d, "bottom")
    d.rect("Metal2", Box(s5_head.x0, device_y, sink.columns[-1].cx + 0.145, device_y + 1.0))
    d.rect("Metal2", Box(s5_head.x0, device_y, s5_head.x1, s5_head.y1))
    vss_head = sink_resistor.pad(d, "top")
    vss_band = Box(block_x, vss_head.y0 + 0.5, vss_head.x1, vss_head.y1 - 0.5)
    d.rect("Metal2", vss_band)
    d.via("Metal2", Box(block_x, vss_band.y0, block_x + 2.0, vss_band.y1))
    vb5_pad = sink.gate_pad(d, "top", "left")
    d.rect("Metal2", Box(riser_x["vb5"], vb5_pad.y0, vb5_pad.x1, vb5_pad.y1))
    d.stack("Metal2", "Metal4", Box(riser_x["vb5"], vb5_pad.y0, riser_x["vb5"] + 1.0, vb5_pad.y1))

    # M4 beside the sink, tops aligned; sources down to vss_pf, drains up to fb
    pf = Mos(d, cell["xm_pf"], sink.activ.x1 + 1.2, sink.activ.y1 - SIZES["xm_pf"]["w"] / SIZES["xm_pf"]["ng"])
    pf.widen(d)
    vss_pf_bus = d.rect("Metal2", Box(pf.columns[0].cx - 0.145, pf.activ.y0 - 1.3, pf.columns[-1].cx + 0.145, pf.activ.y0 - 0.3))
    pf.straps(d, pf.columns[0::2], "lower", vss_pf_bus.y0)
    d.label("Metal2", "vss_pf", vss_pf_bus.cx, vss_pf_bus.cy)
    g4_pad = pf.gate_pad(d, "top", "right")

    # fb: one bus over the sink and M4 drains, out to an island on the feedback capacitor's plate
    fb_bus = d.rect("Metal2", Box(islands_x, sink.activ.y1 + 0.96, pf.columns[-2].cx + 0.145, sink.activ.y1 + 2.96))
    sink.straps(d, sink.columns[1::2], "upper", fb_bus.y1)
    pf.straps(d, pf.columns[1::2], "upper", fb_bus.y1)
    fb_island = Box(islands_x, fb_bus.y0 - 0.7, islands_x + ISLAND, fb_bus.y0 - 0.7 + ISLAND)
    d.rect("Metal5", Box(fb_plate.x1 - 0.4, fb_island.y0, fb_island.x1, fb_island.y1))
    d.via("Metal4", fb_island)
    d.stack("Metal2", "Metal4", fb_island)

    # follower: R3s on the fb bus, M3 above it with its sources down to s3 and drains up to vdd_sf
    follower_resistor = Resistor(d, cell["xr_follower_source"], block_x + 7.6, fb_bus.y1 + 0.13)
    follower_resistor.pad(d, "bottom")
    s3_head = follower_resistor.pad(d, "top")
    follower = Mos(d, cell["xm_follower"], block_x + 7.6, s3_head.y1 + 0.3)
    follower.widen(d)
    follower.straps(d, follower.columns[0::2], "lower", s3_head.y0)
    vdd_sf_bus = d.rect("Metal2", Box(follower.columns[1].cx - 0.145, follower.activ.y1 + 0.3, follower.columns[-2].cx + 0.145, follower.activ.y1 + 1.3))
    follower.straps(d, follower.columns[1::2], "upper", vdd_sf_bus.y1)
    d.label("Metal2", "vdd_sf", vdd_sf_bus.cx, vdd_sf_bus.cy)
    g3_pad = follower.gate_pad(d, "top", "right")

    # substrate tie over the devices, joined to the spine
    top_tie = substrate_tie(d, devices, block_x + 0.2, vdd_sf_bus.y1 + 0.6, g4_pad.x0 - 0.8 - block_x - 0.2)
    d.stack("Metal1", "Metal3", Box(top_tie.x0 + 0.1, top_tie.y0 + 0.03, top_tie.x1 - 0.1, top_tie.y1 - 0.03))

    # Rg4 and Rg3 lying over RL; g4 from M4's pad, g3 from M3's pad, vdd down to RL's plate
    gate_length = SIZES["xr_pf_gate"]["l"]
    pf_gate = Resistor(d, cell["xr_pf_gate"], load_x + 0.3 + gate_length + 0.61, vdd_plate.y1 + 0.8, lying=True)
    follower_gate = Resistor(d, cell["xr_follower_gate"], load_x + 2.3 + gate_length + 0.61, vdd_plate.y1 + 2.4, lying=True)
    g4_head = pf_gate.pad(d, "top")
    g4_jog = Box(load_x - 1.2, g4_pad.y0, load_x - 0.4, g4_head.y1)
    d.rect("Metal2", Box(g4_pad.x0, g4_pad.y0, g4_jog.x1, g4_pad.y1))
    d.rect("Metal2", g4_jog)
    d.rect("Metal2", Box(g4_jog.x0, g4_head.y0, g4_head.x1, g4_head.y1))
    vb4_head = pf_gate.pad(d, "bottom")
    d.label("Metal2", "vb4", vb4_head.cx, vb4_head.cy)
    vdd_head = follower_gate.pad(d, "bottom")
    d.rect("Metal2", Box(vdd_head.x0, vdd_plate.y1 - 1.0, vdd_head.x1, vdd_head.y1))
    d.stack("Metal1", "Metal3", follower_gate.top)
    d.stack("Metal2", "Metal3", g3_pad)
    d.rect("Metal3", Box(g3_pad.x0, g3_pad.y0, follower_gate.top.x1, g3_pad.y1))
    d.rect("Metal3", Box(follower_gate.top.x0, follower_gate.top.y0, follower_gate.top.x1, g3_pad.y1))
    block_top = max(top_tie.y1, follower_gate.top.y1)

    # lines over the block, four levels of Metal3; nets on one level do not meet
    level = {"vss": 0, "vb1": 0, "g3": 0, "vbc": 1, "vb5": 2, "g4": 3}
    track_y = {net: block_top + 0.6 + index * TRACK_PITCH for net, index in level.items()}
    g_y = {net: track_y[net] for net in ("g3", "g4")}

    # bleed: beside RL past the end of the chain, drains down to x, sources up to its n-well tie
    bleed = Mos(d, cell["xm_bleed"], chain_x1 + 1.5, out_taps.y0 + 0.75)
    bleed.widen(d)
    x_bus = Box(chain_x, vss_stripe.y1 + 0.25, bleed.columns[-2].cx + 0.145, chain_y + JUNCTION_CONTACT + 0.145)
    bleed.straps(d, bleed.columns[1::2], "lower", x_bus.y0)
    vbleed_bar = bleed.gate_bar(d, "top")
    well_tie = substrate_tie(d, devices, bleed.activ.x0, bleed.activ.y1 + 1.2, bleed.activ.width, "ntap1")
    d.rect("NWell", Box(bleed.activ.x0 - 0.5, bleed.activ.y0 - 0.5, bleed.activ.x1 + 0.5, well_tie.y1 + 0.5))
    bleed_vdd = d.rect("Metal1", Box(well_tie.x0 + 0.1, well_tie.y0 + 0.03, well_tie.x1 - 0.1, well_tie.y1 - 0.03))
    d.via("Metal1", bleed_vdd)
    bleed.straps(d, bleed.columns[0::2], "upper", bleed_vdd.y1)

    # The bleed's current, up to 4.7 mA, reaches the input units along the x line, so the line is
    # widened towards the vss stripe and doubled in Metal3. Its top edge stays put to keep x off out.
    d.via("Metal2", x_bus)

    # vbleed: from the middle of the gate bar up to the island over the bypass capacitor
    gate_column = min(bleed.columns[1::2], key=lambda column: abs(column.cx - bleed.activ.cx))
    vbleed_riser = Box(gate_column.cx - 0.5, vbleed_bar.y0, gate_column.cx + 0.5, vbleed_bar.y1)
    d.stack("Metal1", "Metal4", Box(gate_column.cx - 0.4, vbleed_bar.y0, gate_column.cx + 0.4, vbleed_bar.y1))

    # Bleed gate bypass over the bleed, then vb5's bypass beside it. The bypass plate starts 0.25 um
    # past the end of the Metal5 in bus, which holds the cell inside its area goal.
    bleed_cap = Capacitor(d, cell["xc_bleed_gate"], in_bus.x1 + 0.25 + 0.6, 0.6)
    sink_bypass = Capacitor(d, cell["xc_sink_bypass"], bleed_cap.bottom.x1 + 0.6 + 0.6, 0.6)

    # vdd: the tie on both sides of the vbleed riser, and RL's plate, up to the bleed capacitor's plate
    d.stack("Metal2", "Metal5", Box(bleed_vdd.x0, bleed_vdd.y0, vbleed_riser.x0 - 0.3, bleed_vdd.y1))
    d.stack("Metal2", "Metal5", Box(vbleed_riser.x1 + 0.3, bleed_vdd.y0, bleed_vdd.x1, bleed_vdd.y1))
    vdd_link = Box(bleed_cap.bottom.x0 + 0.3, vdd_plate.y0, bleed_cap.bottom.x0 + 2.3, vdd_plate.y1)
    d.rect("Metal2", Box(vdd_plate.x1 - 0.5, vdd_plate.y0, vdd_link.x1, vdd_plate.y1))
    d.rect("Metal3", Box(vdd_plate.x1 - 0.5, load.top.y1 + 0.3, vdd_link.x1, vdd_plate.y1))
    d.stack("Metal2", "Metal5", vdd_link)
    vbleed_island = top_plate_tap(d, bleed_cap, "above", vbleed_riser.cx - ISLAND / 2)
    d.rect("Metal4", Box(vbleed_riser.x0, vbleed_riser.y0, vbleed_riser.x1, vbleed_island.y1))
    d.label("Metal4", "vbleed", vbleed_riser.cx, bleed_vdd.y1 + 2.0)

    # top row: the bypass capacitors of vb1 and vbc next to Cfb, then Cg3 over the out riser and Cg4
    cap_y = max(max(track_y.values()) + 1.0, sink_bypass.bottom.y1 + 0.8) + 0.8 + ISLAND + 0.8 + 0.6
    row_x = fb_plate.x1 + 4.6
    bypass = {net: Capacitor(d, cell[key], row_x + index * CAP_PITCH, cap_y)
              for index, (net, key) in enumerate((("vb1", "xc_bias_bypass"), ("vbc", "xc_cascode_bypass")))}
    follower_cap = Capacitor(d, cell["xc_follower"], row_x + 2 * CAP_PITCH, cap_y)
    pf_cap = Capacitor(d, cell["xc_pf"], row_x + 3 * CAP_PITCH, cap_y)

    # bias nets: island by each bypass capacitor, to its track, along to its riser
    risers_from = {"vb1": bias.top.y0, "vbc": vbc_strip.y0, "vb5": vb5_pad.y0}
    islands = {"vb1": top_plate_tap(d, bypass["vb1"], "below", bypass["vb1"].bottom.x0 + 4.0 + ISLAND),
               "vbc": top_plate_tap(d, bypass["vbc"], "below", bypass["vbc"].bottom.x0 + 1.0)}
    islands["vb5"] = top_plate_tap(d, sink_bypass, "above", sink_bypass.bottom.x0 + 4.0)
    for net, island in islands.items():
        y = track_y[net]
        d.rect("Metal4", Box(island.x0 + 1.2, y, island.x0 + 2.2, island.y1))
        d.via("Metal3", Box(island.x0 + 1.2, y, island.x0 + 2.2, y + 1.0))
        d.rect("Metal3", Box(island.x0 + 2.2, y, riser_x[net], y + 1.0))
        d.rect("Metal4", Box(riser_x[net], risers_from[net], riser_x[net] + 1.0, y + 1.0))
        d.via("Metal3", Box(riser_x[net], y, riser_x[net] + 1.0, y + 1.0))
    d.label("Metal3", "vb1", riser_x["vb1"] + 0.5, track_y["vb1"] + 0.5)
    d.label("Metal4", "vb5", riser_x["vb5"] + 0.5, fb_bus.y1 + 2.0)

    # vss: the two bypass plates bridged, a tab to the vss track, the spine down to the rail
    left, right = bypass["vb1"], bypass["vbc"]
    d.rect("Metal5", Box(left.bottom.x1 - 0.4, left.bottom.y1 - 4.0, right.bottom.x0 + 0.4, left.bottom.y1 - 0.6))
    vss_pad = bottom_plate_tab(d, left, "below", left.bottom.x0 + 1.0)
    y = track_y["vss"]
    d.rect("Metal4", Box(vss_pad.x0 + 1.2, y, vss_pad.x0 + 2.2, vss_pad.y1))
    d.via("Metal3", Box(vss_pad.x0 + 1.2, y, vss_pad.x0 + 2.2, y + 1.0))
    d.rect("Metal3", Box(vss_pad.x0 + 1.2, y, block_x + 2.0, y + 1.0))
    d.rect("Metal3", Box(block_x, 0, block_x + 2.0, y + 1.0))
    d.rect("Metal4", Box(block_x, 0, block_x + 2.0, top_tie.y1))

    # vb5's bypass plate on the ground rail
    sink_ground = Box(sink_bypass.bottom.x0 + 0.6, ground.y0, sink_bypass.bottom.x0 + 0.6 + ISLAND, ground.y1)
    d.rect("Metal2", Box(ground.x1, ground.y0, sink_ground.x1, ground.y1))
    d.stack("Metal2", "Metal5", sink_ground)

    # out: riser from the end of the out bus to an island under Cg3; Cg3's top plate bridged to Cg4's
    d.stack("Metal2", "Metal4", out_riser)
    out_island = top_plate_tap(d, follower_cap, "below", out_riser.x0)
    d.rect("Metal4", Box(out_riser.x0, out_riser.y0, out_riser.x1, out_island.y1))
    d.rect("TopMetal1", Box(follower_cap.top.x1 - 1.0, follower_cap.top.y0, pf_cap.top.x0 + 1.0, follower_cap.top.y1))

    # g3 and g4: up from the pads, along their lines, up to the bottom plates
    d.stack("Metal3", "Metal4", g3_pad)
    d.stack("Metal2", "Metal4", g4_pad)
    tabs = {"g3": bottom_plate_tab(d, follower_cap, "below", out_island.x1 + 0.6),
            "g4": bottom_plate_tab(d, pf_cap, "below", pf_cap.bottom.x0 + 1.0)}
    for net, pad in (("g3", g3_pad), ("g4", g4_pad)):
        y, tab = g_y[net], tabs[net]
        d.rect("Metal4", Box(pad.x0, pad.y0, pad.x0 + 1.0, y + 1.0))
        d.via("Metal3", Box(pad.x0, y, pad.x0 + 1.0, y + 1.0))
        d.rect("Metal3", Box(pad.x0, y, tab.x0 + 1.0, y + 1.0))
        d.via("Metal3", Box(tab.x0, y, tab.x0 + 1.0, y + 1.0))
        d.rect("Metal4", Box(tab.x0, y, tab.x0 + 1.0, tab.y1))

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    write(d, args.out)


if __name__ == "__main__":
    main()
