#!/usr/bin/env python3
"""Layout of lna_core: draws build/gds/lna_core.gds from the kit's PCells."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import Devices, micron  # noqa: E402
from wiring import Box, Drawing, boxes_of, write  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Device sizes, as in cells/lna_core.spice (um)
SIZES = {
    "xm_input": {"w": 280, "l": 0.13, "ng": 28},
    "xm_cascode": {"w": 280, "l": 0.13, "ng": 28},
    "xm_follower": {"w": 10, "l": 0.13, "ng": 2},
    "xm_pf": {"w": 60, "l": 0.5, "ng": 6},
    "xr_bias": {"w": 2, "l": 3.6},
    "xr_load_top": {"w": 40, "l": 5.5},
    "xr_load_bottom": {"w": 40, "l": 1.65},
    "xr_sink": {"w": 4, "l": 5.1},
    "xr_follower_gate": {"w": 0.5, "l": 30},
    "xr_pf_gate": {"w": 0.5, "l": 30},
    "xc_bias_bypass": {"w": 36, "l": 36},
    "xc_cascode_bypass": {"w": 36, "l": 36},
    "xc_follower": {"w": 36, "l": 36},
    "xc_feedback": {"w": 77, "l": 77},
    "xc_pf": {"w": 36, "l": 36},
}
FOLLOWER_GATE_TIE = "vdd"
PORTS = ["in", "out", "vdd", "vss", "vdd_sf", "vss_pf", "vb1", "vbc", "vb4"]

# MIM.g allows 5625 um2 a device; a larger capacitor is drawn as equal parts in parallel
MIM_PART_LIMIT = 5000
GAP = 2.0


def check_schematic(path):
    """Stop when the table above and the netlist disagree, since LVS would only fail later."""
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


def top_plate_tap(drawing, capacitor, y0):
    """TopMetal1 from the top plate out to the left, past the bottom plate, down to Metal4; returns the island."""
    height = 3.4
    island = Box(capacitor.bottom.x0 - 0.8 - height, y0, capacitor.bottom.x0 - 0.8, y0 + height)
    drawing.rect("TopMetal1", Box(island.x0, y0, capacitor.top.x0 + 1.0, y0 + height))
    drawing.via("Metal5", island)
    drawing.via("Metal4", island)
    return island


def bottom_plate_tab(drawing, capacitor, y0):
    """Metal5 tab out of the bottom plate to the left, with Via4 down to Metal4; returns its pad."""
    height = 3.4
    tab = Box(capacitor.bottom.x0 - 4.2, y0, capacitor.bottom.x0 + 0.4, y0 + height)
    pad = Box(tab.x0, y0, capacitor.bottom.x0 - 0.4, tab.y1)
    drawing.rect("Metal5", tab)
    drawing.via("Metal4", pad)
    return pad


def interleave(first, second):
    """first 'input' and second 'cascode' units, spread evenly through one row."""
    order, total = [], first + second
    for index in range(total):
        order.append("input" if math.floor((index + 1) * first / total) > math.floor(index * first / total) else "cascode")
    return order


def substrate_tie(drawing, devices, x, y, length):
    """A ptap1 PCell, length by 1 um, at (x, y); returns its active area."""
    cell = devices[devices.want("ptap1", w=micron(length), l="1u")]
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
    for key in ("xm_follower", "xm_pf"):
        size = SIZES[key]
        names[key] = devices.want("nmos", w=micron(size["w"]), l=micron(size["l"]), ng=str(size["ng"]))
    for key in ("xr_bias", "xr_load_top", "xr_load_bottom", "xr_sink"):
        size = SIZES[key]
        names[key] = devices.want("rppd", w=micron(size["w"]), l=micron(size["l"]), b="0")
    for key in ("xr_follower_gate", "xr_pf_gate"):
        size = SIZES[key]
        names[key] = devices.want("rhigh", w=micron(size["w"]), l=micron(size["l"]), b="0")
    for key in ("xc_bias_bypass", "xc_cascode_bypass", "xc_follower", "xc_pf", "xc_feedback"):
        _, width, length = capacitor_parts(SIZES[key])
        names[key] = devices.want("cmim", w=micron(width), l=micron(length))
    devices.make()
    d = Drawing("lna_core")
    cell = {key: devices[name] for key, name in names.items()}
    chain_units = interleave(inp["ng"] // 2, cas["ng"] // 2)
    unit_width = max(boxes_of(cell["input"], "Activ"), key=area).width
    chain_width = len(chain_units) * (unit_width - 0.30) + 0.30
    column_width = max(SIZES["xr_load_top"]["w"], SIZES["xr_load_bottom"]["w"], chain_width) + 2 * 2.0

    # feedback capacitor on the left: its parts share one bottom plate (in) and a TopMetal1 spine (fb)
    count, width, length = capacitor_parts(SIZES["xc_feedback"])
    feedback = [Capacitor(d, cell["xc_feedback"], 0.6, 0.6 + k * (length + GAP)) for k in range(count)]
    in_plate = d.rect("Metal5", Box(0, 0, feedback[0].bottom.x1, feedback[-1].bottom.y1))
    spine = d.rect("TopMetal1", Box(in_plate.x1 + 1.6, 0, in_plate.x1 + 5.0, in_plate.y1))
    for part in feedback:
        d.rect("TopMetal1", Box(part.top.x1 - 1.0, part.mim.cy - 1.7, spine.x1, part.mim.cy + 1.7))
    x0 = spine.x1 + 4.0
    x1 = x0 + column_width

    # substrate rail along the bottom
    rail = d.rect("Metal4", Box(x0 - 2.4, 0, x1, 2.0))

    # substrate tie under the cascode chain
    chain_x = x0 + (column_width - chain_width) / 2
    tie = substrate_tie(d, devices, chain_x, 3.4, chain_width)
    d.stack("Metal1", "Metal4", Box(tie.x0 + 0.1, tie.y0 + 0.03, tie.x1 - 0.1, tie.y1 - 0.03))
    ground = d.rect("Metal4", Box(chain_x, 0, chain_x + chain_width, tie.y1 - 0.03))

    # input and cascode units, alternating, each junction a shared x column
    chain_y = tie.y1 + 0.6 + 2.4 + 0.22
    units = []
    for index, kind in enumerate(chain_units):
        units.append((kind, Mos(d, cell[kind], chain_x + index * (unit_width - 0.30), chain_y)))
    columns = unique(column for _, unit in units for column in unit.columns)
    junctions = [column for column in columns if any(math.isclose(column.x0, unit.columns[0].x0) or math.isclose(column.x0, unit.columns[-1].x0) for _, unit in units)]
    sources = [unit.columns[1] for kind, unit in units if kind == "input"]
    drains = [unit.columns[1] for kind, unit in units if kind == "cascode"]
    for _, unit in units:
        unit.widen(d)
    for kind, unit in units:
        bar = unit.gate_bar(d, "bottom" if kind == "input" else "top")
        d.cuts("Via1", bar, 0.19, 0.22, 0.29, 0.05)
    lead = units[0][1]
    top_edge, bottom_edge = lead.activ.y1, lead.activ.y0
    in_bus = d.rect("Metal2", Box(x0, tie.y1 + 0.6, chain_x + chain_width, bottom_edge - 0.22))
    d.rect("Metal1", Box(chain_x, bottom_edge - 0.62, chain_x + chain_width, bottom_edge - 0.22))
    vbc_bus = d.rect("Metal2", Box(chain_x, top_edge + 0.22, x1, top_edge + 2.62))
    d.rect("Metal1", Box(chain_x, top_edge + 0.22, chain_x + chain_width, top_edge + 0.62))
    band = (finger - 0.6 - 2 * 0.4) / 3
    vss_stripe = lead.stripe(d, sources, bottom_edge + 0.3, bottom_edge + 0.3 + band, chain_x, chain_x + chain_width)
    x_stripe = lead.stripe(d, junctions, vss_stripe.y1 + 0.4, vss_stripe.y1 + 0.4 + band, chain_x, chain_x + chain_width)
    out_stripe = lead.stripe(d, drains, x_stripe.y1 + 0.4, top_edge - 0.3, chain_x, chain_x + chain_width)

    # load: RL2 below RL1, the tap between them
    load_x = x0 + (column_width - SIZES["xr_load_top"]["w"]) / 2
    bottom_load = Resistor(d, cell["xr_load_bottom"], load_x, vbc_bus.y1 + 0.6 + 2.4 + 0.43)
    top_y = bottom_load.top.y1 + 0.3 + 0.6 + 0.43
    top_load = Resistor(d, cell["xr_load_top"], load_x, top_y)
    tap = d.rect("Metal1", Box(bottom_load.top.x0, bottom_load.top.y0, bottom_load.top.x1, top_load.bottom.y1))
    out_plate = bottom_load.head(d, "bottom", -2.4)
    vdd_plate = top_load.head(d, "top", 3.0)
    d.via("Metal2", Box(vdd_plate.x0, top_load.top.y1 + 0.3, vdd_plate.x1, vdd_plate.y1))

    # straps over the chain: out up to RL2, vss down to the tie
    pitch = 4.0
    strap_count = max(1, int((chain_width - 1.0) // pitch))
    for index in range(strap_count):
        left = chain_x + 0.8 + index * pitch
        strip = Box(left, out_stripe.y0, left + 2.0, out_plate.y1 - 0.6)
        d.rect("Metal3", strip)
        d.via("Metal2", Box(left, out_stripe.y0, left + 2.0, out_stripe.y1))
        d.via("Metal2", Box(left, out_plate.y0, left + 2.0, out_plate.y1 - 0.6))
        d.rect("Metal3", Box(left, tie.y0, left + 2.0, vss_stripe.y1))
        d.via("Metal2", Box(left, vss_stripe.y0, left + 2.0, vss_stripe.y1))

    # input: bus to the left, up to the feedback capacitor's bottom plate
    pad = Box(spine.x1 + 0.6, in_bus.y0, x0 - 0.6, in_bus.y1)
    d.rect("Metal5", Box(in_plate.x1 - 0.4, pad.y0, pad.x1, pad.y1))
    d.via("Metal4", pad)
    link = Box(x0 + 2.6, in_bus.y0, x0 + 5.0, in_bus.y1)
    d.stack("Metal2", "Metal4", link)
    d.rect("Metal4", Box(pad.x0, pad.y0, link.x1, pad.y1))
    d.label("Metal2", "in", link.cx, link.cy)

    # Rb from the input bus down to vb1
    bias_x = chain_x + chain_width + 2.0
    bias_length = SIZES["xr_bias"]["l"]
    bias = Resistor(d, cell["xr_bias"], bias_x, in_bus.y1 - 0.1 - 0.43 - bias_length)
    bias.head(d, "top", 0.0)
    d.rect("Metal2", Box(chain_x + chain_width - 1.0, in_bus.y0, bias.top.x1, in_bus.y1))
    bias.head(d, "bottom", 0.0)

    # right-hand capacitors: bypasses at the bottom, follower and positive-feedback couplings above
    right_x = x1 + 5.0 + 4.2
    grid = {"xc_follower": (0, 0), "xc_bias_bypass": (1, 0), "xc_pf": (0, 1), "xc_cascode_bypass": (1, 1)}
    second_column = right_x + 0.6 + max(SIZES[key]["w"] for key, (column, _) in grid.items() if column == 0) + 1.2 + 5.0
    second_row = 4.0 + 0.6 + max(SIZES[key]["l"] for key, (_, row) in grid.items() if row == 0) + 1.2 + 5.0
    small = {key: Capacitor(d, cell[key], second_column if column else right_x + 0.6, second_row if row else 4.6) for key, (column, row) in grid.items()}
    follower_cap, bias_cap, pf_cap, cascode_cap = (small[key] for key in ("xc_follower", "xc_bias_bypass", "xc_pf", "xc_cascode_bypass"))

    # vss: bypass bottom plates down to the rail
    ground_strip = d.rect("Metal5", Box(bias_cap.bottom.x1 - 0.4, bias_cap.bottom.y0, bias_cap.bottom.x1 + 2.6, cascode_cap.bottom.y1))
    d.rect("Metal5", Box(bias_cap.bottom.x0, 0.0, ground_strip.x1, bias_cap.bottom.y0 + 0.4))
    d.via("Metal4", Box(bias_cap.bottom.x0, 0.0, ground_strip.x1, 2.0))
    d.rect("Metal4", Box(rail.x0, 0, ground_strip.x1, 2.0))

    # vb1: Rb's far end to the bias bypass, along the bottom
    vb1_island = top_plate_tap(d, bias_cap, bias_cap.bottom.y0 + 0.6)
    d.rect("Metal4", Box(bias.bottom.x0, 2.6, vb1_island.x1, 3.6))
    d.rect("Metal4", Box(vb1_island.x0, 2.6, vb1_island.x1, vb1_island.y1))
    d.stack("Metal2", "Metal4", Box(bias.bottom.x0, 2.6, bias.bottom.x1, bias.bottom.y1))
    d.label("Metal4", "vb1", vb1_island.cx, 3.1)

    # out: RL2's bottom plate to the follower coupling's top plate
    out_island = top_plate_tap(d, follower_cap, out_plate.y0)
    out_link = Box(out_plate.x1 - 2.4, out_plate.y0, out_plate.x1, out_plate.y1 - 0.6)
    d.stack("Metal2", "Metal4", out_link)
    d.rect("Metal4", Box(out_link.x0, out_island.y0, out_island.x1, out_island.y0 + out_link.height))
    d.label("Metal4", "out", out_island.cx - 4.0, out_island.y0 + out_link.height / 2)

    # vbc: cascode gate bus to its bypass, under the bias bypass
    vbc_island = top_plate_tap(d, cascode_cap, cascode_cap.bottom.y0 + 0.6)
    gap_x = (follower_cap.bottom.x1 + cascode_cap.bottom.x0) / 2
    vbc_link = Box(x1 - 2.4, vbc_bus.y0, x1, vbc_bus.y1)
    d.stack("Metal2", "Metal4", vbc_link)
    d.rect("Metal4", Box(vbc_link.x0, vbc_bus.y0, gap_x + 0.6, vbc_bus.y1))
    d.rect("Metal4", Box(gap_x - 0.6, vbc_bus.y0, gap_x + 0.6, vbc_island.y1))
    d.rect("Metal4", Box(gap_x - 0.6, vbc_island.y0, vbc_island.x1, vbc_island.y1))
    d.label("Metal2", "vbc", vbc_link.cx - 4.0, vbc_bus.cy)

    # tap: RL1 and RL2 junction to the positive-feedback coupling
    tap_island = top_plate_tap(d, pf_cap, pf_cap.bottom.y0 + 0.6)
    tap_link = Box(tap.x1 - 2.4, tap.y0, tap.x1, tap.y1)
    d.stack("Metal1", "Metal4", tap_link)
    channel = x1 + 0.6
    d.rect("Metal4", Box(tap_link.x0, tap.y0, channel + 1.4, tap.y1))
    d.via("Metal3", Box(channel, tap.y0, channel + 1.4, tap.y1))
    d.rect("Metal3", Box(channel, tap.y0, channel + 1.4, tap_island.y1))
    d.via("Metal3", Box(channel, tap_island.y0, channel + 1.4, tap_island.y1))
    d.rect("Metal4", Box(channel, tap_island.y0, tap_island.x1, tap_island.y1))

    # upper row: Rg4, Rg3, M4, M3 and Rsink
    gate_length = SIZES["xr_pf_gate"]["l"]
    pf_gate = Resistor(d, cell["xr_pf_gate"], x0 + 8.0 + gate_length, vdd_plate.y1 + 1.2, lying=True)
    follower_gate = Resistor(d, cell["xr_follower_gate"], x0 + 12.0 + gate_length, vdd_plate.y1 + 3.2, lying=True)
    row_y = follower_gate.bottom.y1 + 2.6
    pf = Mos(d, cell["xm_pf"], x0 + 6.0, row_y)
    # M3 starts at M4's middle, so that its source stripe and M4's drain stripe share one band (fb)
    follower = Mos(d, cell["xm_follower"], pf.activ.x1 + 2.6, pf.activ.cy)
    pf.widen(d)
    follower.widen(d)
    vss_pf_stripe = pf.stripe(d, pf.columns[0::2], pf.activ.y0 + 0.3, pf.activ.cy - 0.2)
    pf.stripe(d, pf.columns[1::2], pf.activ.cy + 0.2, pf.activ.y1 - 0.3)
    band = Box(x0 + 2.6, follower.activ.y0 + 0.3, 0, min(follower.activ.cy - 0.2, pf.activ.y1 - 0.3))
    follower.stripe(d, follower.columns[0::2], band.y0, band.y1)
    vdd_sf_stripe = follower.stripe(d, follower.columns[1::2], follower.activ.cy + 0.2, follower.activ.y1 - 0.3)
    sink = Resistor(d, cell["xr_sink"], follower.activ.x1 + 2.6, band.y0 + 0.2 + 0.43)
    sink.head(d, "bottom", 0.0)
    fb_band = d.rect("Metal2", Box(band.x0, band.y0, sink.bottom.x1, band.y1))
    d.label("Metal2", "vss_pf", vss_pf_stripe.cx, vss_pf_stripe.cy)
    d.label("Metal2", "vdd_sf", vdd_sf_stripe.cx, vdd_sf_stripe.cy)

    # fb: the band to the feedback capacitor's spine
    fb_island = Box(spine.x0, fb_band.y0 - 0.5, spine.x1, fb_band.y0 + 2.9)
    d.via("Metal5", fb_island)
    d.via("Metal4", fb_island)
    fb_link = Box(x0 + 2.6, fb_band.y0, x0 + 5.0, fb_band.y1)
    d.stack("Metal2", "Metal4", fb_link)
    d.rect("Metal4", Box(fb_island.x0, fb_link.y0, fb_link.x1, fb_link.y1))

    # gates: g4 from M4 down to Rg4 and out to the channel, g3 from M3 down to Rg3
    pf_bar = pf.gate_bar(d, "bottom")
    d.cuts("Via1", pf_bar, 0.19, 0.22, 0.29, 0.05)
    d.rect("Metal2", pf_bar)
    pf_gate.pad(d, "top")
    d.rect("Metal2", Box(pf_bar.x0, pf_gate.top.y0, max(pf_bar.x0 + 1.2, pf_gate.top.x1), pf_bar.y1))
    g4_link = Box(pf_gate.top.x0 - 0.2, pf_gate.top.y0 - 0.4, pf_gate.top.x0 + 2.2, pf_gate.top.y1 + 0.4)
    d.stack("Metal2", "Metal4", g4_link)
    g4_wire = d.rect("Metal4", Box(g4_link.x0, g4_link.y0, x1 + 3.4, g4_link.y1))
    follower_bar = follower.gate_bar(d, "bottom")
    d.cuts("Via1", follower_bar, 0.19, 0.22, 0.29, 0.05)
    d.rect("Metal2", Box(follower_bar.x0, follower_gate.bottom.y0 + 1.0, follower_bar.x1, follower_bar.y1))
    d.rect("Metal2", Box(follower_bar.x0, follower_gate.bottom.y0 + 1.0, follower_gate.bottom.x1, follower_gate.bottom.y1 + 1.0))
    d.rect("Metal2", Box(follower_gate.bottom.x0, follower_gate.bottom.y0, follower_gate.bottom.x1, follower_gate.bottom.y1 + 1.0))
    follower_gate.pad(d, "bottom")

    # g4 to its coupling capacitor, through the channel
    g4_island = bottom_plate_tab(d, pf_cap, pf_cap.bottom.y0 + 5.0)
    g4_channel = Box(channel + 2.0, g4_wire.y0, channel + 3.4, g4_wire.y1)
    d.via("Metal3", g4_channel)
    d.rect("Metal3", Box(g4_channel.x0, g4_wire.y0, g4_channel.x1, g4_island.y1))
    d.via("Metal3", Box(g4_channel.x0, g4_island.y0, g4_channel.x1, g4_island.y1))
    d.rect("Metal4", Box(g4_channel.x0, g4_island.y0, g4_island.x1, g4_island.y1))

    # g3 to its coupling capacitor
    g3_link = Box(follower_gate.bottom.x0 - 1.0, follower_gate.bottom.y0, follower_gate.bottom.x1 + 1.0, follower_gate.bottom.y1 + 1.0)
    g3_y = max(out_island.y1 + 1.0, follower_cap.bottom.y0 + 0.6, min(g3_link.y0, follower_cap.bottom.y1 - 4.0))
    g3_island = bottom_plate_tab(d, follower_cap, g3_y)
    d.stack("Metal2", "Metal4", g3_link)
    d.rect("Metal4", Box(g3_link.x0, g3_link.y0, g3_island.x0 + 1.2, g3_link.y1))
    d.rect("Metal4", Box(g3_island.x0, min(g3_link.y0, g3_island.y0), g3_island.x0 + 1.2, max(g3_link.y1, g3_island.y1)))

    # Rg3's far end and Rg4's far end
    far = follower_gate.pad(d, "top")
    d.via("Metal2", Box(far.x0 - 0.6, far.y0, far.x1 + 0.6, far.y1 + 0.4))
    if FOLLOWER_GATE_TIE == "vdd":
        d.rect("Metal3", Box(far.x0 - 0.6, vdd_plate.y0 + 0.6, far.x1 + 0.6, far.y1 + 0.4))
    else:
        d.pin("Metal3", FOLLOWER_GATE_TIE, Box(far.x0 - 0.6, far.y0, far.x1 + 0.6, far.y1 + 0.4))
    vb4 = pf_gate.pad(d, "bottom")
    d.pin("Metal2", "vb4", Box(vb4.x0, vb4.y0, vb4.x1 + 2.0, vb4.y1))
    d.label("Metal3", "vdd", vdd_plate.cx, (vdd_plate.y1 + top_load.top.y1) / 2)

    # vss to the upper row: a column up the left edge, Rsink's far end and a tie
    top_tie = substrate_tie(d, devices, x0, sink.top.y1 + 1.8, sink.top.x1 - x0)
    d.stack("Metal1", "Metal2", Box(top_tie.x0 + 0.1, top_tie.y0 + 0.03, top_tie.x1 - 0.1, top_tie.y1 - 0.03))
    sink.head(d, "top", 1.5)
    d.rect("Metal2", Box(x0 - 2.4, sink.top.y0, sink.top.x1, top_tie.y1 - 0.03))
    d.via("Metal2", Box(x0 - 2.4, sink.top.y0, x0 - 0.4, top_tie.y1 - 0.03))
    d.rect("Metal3", Box(x0 - 2.4, 0, x0 - 0.4, top_tie.y1 - 0.03))
    d.via("Metal3", Box(x0 - 2.4, 0, x0 - 0.4, 2.0))
    d.label("Metal4", "vss", ground.cx, ground.cy)

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    write(d, args.out)

if __name__ == "__main__":
    main()
