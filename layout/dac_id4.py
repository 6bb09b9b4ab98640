#!/usr/bin/env python3
"""Layout of dac_id4: draws build/gds/dac_id4.gds from the kit's PCells."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))
from devices import Devices, micron  # noqa: E402
from trimlna import gen_dac  # noqa: E402
from wiring import Box, Drawing, boxes_of, write  # noqa: E402

# Unit sizes, counts and the logic all come from the generator's netlist.
UNITS_PER_ROW = 8
PORTS = ["vdd", "vss", "vbp", "vb4", "code0", "code1", "code2", "code3", "code4", "en_pf", "test"]

TRACK_PITCH = 0.62
LINE_PITCH = 1.0
GROUP_LINE_OFFSET = 1.4
SWITCH_GAP = 0.21
MIDDLE_TIE_GAP = 1.6


class Device:
    def __init__(self, line):
        words = line.split(";")[0].split()
        self.name, self.drain, self.gate, self.source, self.body, self.model = words[:6]
        values = dict(word.split("=") for word in words[6:])
        self.w, self.l = (float(values[key].rstrip("u")) for key in "wl")
        self.ng = int(values.get("ng", "1"))

    @property
    def kind(self):
        return "pmos" if self.model.endswith("pmos") else "nmos"


def read_netlist(text):
    ports = re.search(r"^\.subckt\s+dac_id4\s+(.*)$", text, re.M)[1].split()
    devices = [Device(line) for line in text.splitlines() if line.startswith("xm_")]
    return ports, devices


def area(box):
    return box.width * box.height


def centroid_order(rows, columns, groups, aspect):
    """Assign unit slots to groups in point-symmetric pairs, spread from the centre outwards.

    groups is {name: count} and aspect is the column pitch over the row pitch. An odd group takes a
    spare slot as its partner, and spares fill what is left. Returns {(row, column): group or None}.
    """
    slots = [(row, column) for row in range(rows) for column in range(columns)]
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    pairs, seen = [], set()
    for slot in sorted(slots, key=lambda s: ((s[0] - centre[0]) ** 2 + ((s[1] - centre[1]) * aspect) ** 2, s)):
        if slot in seen:
            continue
        mirror = (rows - 1 - slot[0], columns - 1 - slot[1])
        seen |= {slot, mirror}
        pairs.append((slot, mirror))
    if rows * columns < sum(groups.values()):
        sys.exit(f"{rows} x {columns} slots hold fewer than the {sum(groups.values())} units")
    need = {name: count for name, count in groups.items()}
    placed = {}
    # odd groups first take the innermost pairs, their partner slot left spare
    for name in sorted((name for name, count in groups.items() if count % 2), key=lambda name: groups[name]):
        first, second = pairs.pop(0)
        placed[first], placed[second] = name, None
        need[name] -= 1
    total = {name: count for name, count in need.items()}
    for first, second in pairs:
        waiting = [name for name in need if need[name] >= 2]
        if not waiting:
            placed[first] = placed[second] = None
            continue
        name = max(waiting, key=lambda name: (need[name] / max(total[name], 1), total[name]))
        placed[first] = placed[second] = name
        need[name] -= 2
    if any(need.values()):
        sys.exit(f"units left without a slot: {need}")
    return placed


class Row:
    """Transistors of the logic, the reference diode and the ties in one row, wired down into a channel of tracks."""

    def __init__(self, drawing, devices, y):
        self.drawing, self.devices, self.y = drawing, devices, y
        self.pins = []  # (net, x, top of the pin's Metal2)

    def transistor(self, device, x):
        d = self.drawing
        name = self.devices.want(device.kind, w=micron(device.w), l=micron(device.l), ng="1")
        cell = self.devices[name]
        d.place(cell, x, self.y)
        activ = max(boxes_of(cell, "Activ", (x, self.y)), key=area)
        gate = boxes_of(cell, "GatPoly", (x, self.y))[0]
        columns = sorted({(box.x0, box.x1) for box in boxes_of(cell, "Metal1", (x, self.y)) if box.y0 >= activ.y0 - 1e-6})
        left, right = [(x0 + x1) / 2 for x0, x1 in columns]
        for centre, net in ((left, device.source), (right, device.drain)):
            d.rect("Metal1", Box(centre - 0.145, activ.y0, centre + 0.145, activ.y1))
            via = Box(centre - 0.145, activ.y0, centre + 0.145, activ.y0 + min(activ.height, 0.5))
            d.cuts("Via1", via, 0.19, 0.22, 0.29, 0.04)
            d.rect("Metal2", via)
            self.pins.append((net, centre, via.y1))
        # the gate leaves downwards and turns right, past the drain, to its contact
        pad_x = right + 0.6
        d.rect("GatPoly", Box(gate.x0, self.y - 0.95, gate.x1, self.y - 0.18))
        d.rect("GatPoly", Box(gate.x0, self.y - 0.95, pad_x + 0.16, self.y - 0.55))
        pad = d.poly_contact(Box(pad_x - 0.16, self.y - 0.95, pad_x + 0.16, self.y - 0.55))
        d.cuts("Via1", pad, 0.19, 0.22, 0.29, 0.05)
        d.rect("Metal2", pad)
        self.pins.append((device.gate, pad_x, pad.y1))
        return pad_x + 0.16

    def reference_array(self, device, x):
        """The diode as the middle finger of three; the outer fingers are dummies shorted to vb4 and to vss."""
        d = self.drawing
        name = self.devices.want(device.kind, w=micron(3 * device.w), l=micron(device.l), ng="3")
        cell = self.devices[name]
        d.place(cell, x, self.y)
        activ = max(boxes_of(cell, "Activ", (x, self.y)), key=area)
        gates = sorted({(box.x0, box.x1) for box in boxes_of(cell, "GatPoly", (x, self.y))})
        columns = [(x0 + x1) / 2 for x0, x1 in sorted({(box.x0, box.x1) for box in boxes_of(cell, "Metal1", (x, self.y))
                                                      if box.y0 >= activ.y0 - 1e-6})]
        top, bottom = activ.y1, activ.y0

        # drain side: dummy and diode gates joined above the strip, down to both drain columns
        d.rect("GatPoly", Box(gates[0][0], top + 0.18, gates[1][1], top + 0.62))
        d.poly_contact(Box(gates[0][0], top + 0.22, gates[1][1], top + 0.62))
        d.rect("Metal1", Box(columns[0] - 0.08, top + 0.22, gates[1][1], top + 0.62))
        for centre in columns[:2]:
            d.rect("Metal1", Box(centre - 0.08, top, centre + 0.08, top + 0.3))

        # source side: the other dummy's gate and both its columns on one Metal1 bar below the strip
        gate = gates[2]
        centre = (gate[0] + gate[1]) / 2
        d.rect("GatPoly", Box(gate[0], bottom - 0.95, gate[1], bottom - 0.18))
        d.poly_contact(Box(centre - 0.16, bottom - 0.95, centre + 0.16, bottom - 0.55))
        d.rect("Metal1", Box(columns[2] - 0.08, bottom - 0.95, columns[3] + 0.08, bottom - 0.55))
        for centre in columns[2:]:
            d.rect("Metal1", Box(centre - 0.08, bottom - 0.95, centre + 0.08, bottom))

        for centre, net in ((columns[1], device.drain), (columns[3], device.source)):
            d.rect("Metal1", Box(centre - 0.145, bottom, centre + 0.145, top))
            via = Box(centre - 0.145, bottom, centre + 0.145, bottom + 0.5)
            d.cuts("Via1", via, 0.19, 0.22, 0.29, 0.04)
            d.rect("Metal2", via)
            self.pins.append((net, centre, via.y1))
        return activ.x1

    def tie(self, kind, net, x):
        name = self.devices.want(kind, w="1u", l="1u")
        cell = self.devices[name]
        d = self.drawing
        d.place(cell, x, self.y)
        activ = max(boxes_of(cell, "Activ", (x, self.y)), key=area)
        pad = Box(activ.cx - 0.145, activ.y0 + 0.1, activ.cx + 0.145, activ.y1 - 0.1)
        d.cuts("Via1", pad, 0.19, 0.22, 0.29, 0.04)
        d.rect("Metal2", pad)
        self.pins.append((net, activ.cx, pad.y1))
        return activ.x1

    def channel(self, top, risers):
        """Metal3 tracks below the row, shared by nets whose spans do not meet; each pin drops to its track in Metal2."""
        d = self.drawing
        spans = defaultdict(list)
        for net, x, _ in self.pins:
            spans[net].append(x)
        for net, x in risers:
            spans[net].append(x)
        ends, tracks = [], {}
        for net in sorted(spans, key=lambda net: (min(spans[net]), net)):
            low, high = min(spans[net]) - 0.3, max(spans[net]) + 0.3
            index = next((i for i, end in enumerate(ends) if end + 0.6 < low), None)
            if index is None:
                index = len(ends)
                ends.append(high)
            ends[index] = high
            y = top - 0.16 - index * TRACK_PITCH
            tracks[net] = d.rect("Metal3", Box(low, y - 0.16, high, y + 0.16))
        for net, x, pin_top in self.pins:
            track = tracks[net]
            d.rect("Metal2", Box(x - 0.15, track.y0, x + 0.15, pin_top))
            d.via("Metal2", Box(x - 0.15, track.y0, x + 0.15, track.y1))
        return tracks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/gds/dac_id4.gds"))
    parser.add_argument("--work", default=str(ROOT / "build/layout/dac_id4"))
    args = parser.parse_args()

    ports, netlist = read_netlist(gen_dac.netlist())
    if ports != PORTS:
        sys.exit(f"dac_id4 has the ports {ports}, the script labels {PORTS}")
    sources = {match[1]: device for device in netlist if (match := re.fullmatch(r"xm_unit_(\w+_\d+)", device.name))}
    switches = {match[1]: device for device in netlist if (match := re.fullmatch(r"xm_switch_(\w+_\d+)", device.name))}
    others = [device for device in netlist if not re.match(r"xm_(unit|switch)_", device.name)]
    groups = defaultdict(int)
    gate_of = {}
    for key, switch in switches.items():
        group = key.rsplit("_", 1)[0]
        groups[group] += 1
        gate_of[group] = switch.gate
    unit, switch = next(iter(sources.values())), next(iter(switches.values()))
    if unit.ng != 1 or switch.ng != 1 or switch.w > unit.w:
        sys.exit("a tile holds a one-finger unit source and a one-finger switch no wider than the source")

    devices = Devices(args.work)
    source_cell = devices[devices.want("pmos", w=micron(unit.w), l=micron(unit.l), ng="1")]
    switch_cell = devices[devices.want("pmos", w=micron(switch.w), l=micron(switch.l), ng="1")]
    d = Drawing("dac_id4")

    # unit array: tiles in pairs that share their vdd junction; pairs meet at two separate vb4 columns
    # The switch is narrower than the unit, so it stands on its own strip beside the unit's drain,
    # bottom edges aligned, and a Metal1 bridge joins the two.
    source_length = max(boxes_of(source_cell, "Activ"), key=area).width
    switch_length = max(boxes_of(switch_cell, "Activ"), key=area).width
    tile = switch_length + SWITCH_GAP + source_length
    pair_pitch = 2 * tile - 0.30 + 0.21
    width, switch_width = unit.w, switch.w
    # gate pads 0.6 um above and below each strip, 0.25 um apart from the next row's
    row_pitch = width + 1.45
    columns = UNITS_PER_ROW
    rows = -(-sum(groups.values()) // columns)
    rows += rows % 2
    tiles = columns + 2
    group_names = sorted(groups, key=lambda name: (name != "base", name))
    if columns % 2:
        sys.exit("the array is drawn in tile pairs, so UNITS_PER_ROW must be even")
    placed = centroid_order(rows, columns, dict(groups), pair_pitch / 2 / row_pitch)
    x0, y0 = 3.0, 0.0
    right = x0 + (tiles // 2) * pair_pitch - 0.21

    def tile_x(j):
        return x0 + (j // 2) * pair_pitch + (j % 2) * (tile - 0.30)

    def vdd_junction(pair):
        return x0 + pair * pair_pitch + tile - 0.30 + 0.15

    def vb4_column(j):
        return tile_x(j) + 0.15 if j % 2 == 0 else tile_x(j) + tile - 0.15

    def vb4_line(pair):
        """Between pair and pair + 1."""
        return (vb4_column(2 * pair + 1) + vb4_column(2 * pair + 2)) / 2

    line_x = {}
    for j in range(1, tiles - 1):
        present = sorted({placed[(r, j - 1)] for r in range(rows)} - {None}, key=group_names.index)
        for index, group in enumerate(present):
            offset = GROUP_LINE_OFFSET + index * LINE_PITCH
            line_x[j, group] = tile_x(j) + offset if j % 2 == 0 else tile_x(j) + tile - offset

    # an n-well tie across the middle of the array keeps every unit within LU.a's 20 um of a tie
    lowest = {}
    array_rows = rows + 2
    middle_row = array_rows // 2
    row_y = [y0 + r * row_pitch + (MIDDLE_TIE_GAP if r >= middle_row else 0.0) for r in range(array_rows)]
    for r, y in enumerate(row_y):
        dummy_row = r in (0, array_rows - 1)
        for j in range(tiles):
            tx = tile_x(j)
            even = j % 2 == 0
            if even:
                switch_x, source_x = tx, tx + switch_length + SWITCH_GAP
            else:
                switch_x, source_x = tx + source_length + SWITCH_GAP, tx
            d.place(switch_cell, switch_x, y)
            d.place(source_cell, source_x, y)
            switch_gate = boxes_of(switch_cell, "GatPoly", (switch_x, y))[0]
            source_gate = boxes_of(source_cell, "GatPoly", (source_x, y))[0]
            group = None if dummy_row or j in (0, tiles - 1) else placed[(r - 1, j - 1)]
            half = min(0.5, source_gate.width / 2)
            source_pad = d.poly_contact(Box(source_gate.cx - half, y + width + 0.20, source_gate.cx + half, y + width + 0.60))
            d.rect("GatPoly", Box(source_gate.cx - half, y + width + 0.10, source_gate.cx + half, y + width + 0.25))

            # s node: Metal1 bridge from the switch's source column to the unit's drain column
            switch_source = switch_x + switch_length - 0.15 if even else switch_x + 0.15
            source_drain = source_x + 0.15 if even else source_x + source_length - 0.15
            low, high = sorted((switch_source, source_drain))
            d.rect("Metal1", Box(low - 0.08, y, high + 0.08, y + switch_width))
            if group is None:
                # dummy: poly joins both gates under the strips, Metal1 ties gates and columns to vdd
                low, high = sorted((switch_gate.cx, source_gate.cx))
                d.rect("GatPoly", Box(low - 0.065, y - 0.58, high + 0.065, y - 0.15))
                d.rect("Metal1", Box(tx + 0.07, y + width + 0.20, tx + tile - 0.07, y + width + 0.60))
                for centre in (vb4_column(j), source_drain, tx + tile - 0.15 if even else tx + 0.15):
                    d.rect("Metal1", Box(centre - 0.08, y, centre + 0.08, y + width + 0.25))
                continue
            d.cuts("Via1", source_pad, 0.19, 0.22, 0.29, 0.05)
            d.rect("GatPoly", Box(switch_gate.x0, y - 0.25, switch_gate.x1, y - 0.15))
            pad = d.poly_contact(Box(switch_gate.cx - 0.16, y - 0.58, switch_gate.cx + 0.16, y - 0.22))
            d.cuts("Via1", pad, 0.19, 0.22, 0.29, 0.05)
            target = line_x[j, group]
            d.rect("Metal2", Box(min(pad.x0, target - 0.15), pad.y0, max(pad.x1, target + 0.15), pad.y1))
            d.stack("Metal2", "Metal4", Box(target - 0.22, pad.y0, target + 0.22, pad.y1))
            lowest[j, group] = pad.y0

            # vb4 column: Via1, then Metal2 to the line between the pairs
            column = vb4_column(j)
            middle = vb4_line(j // 2 if j % 2 else j // 2 - 1)
            d.rect("Metal1", Box(column - 0.145, y, column + 0.145, y + switch_width))
            landing = Box(column - 0.145, y + switch_width / 2 - 0.145, column + 0.145, y + switch_width / 2 + 0.145)
            d.cuts("Via1", landing, 0.19, 0.22, 0.29, 0.04)
            d.rect("Metal2", Box(min(column, middle) - 0.15, landing.y0, max(column, middle) + 0.15, landing.y0 + 0.30))
            d.via("Metal2", Box(middle - 0.15, landing.y0, middle + 0.15, landing.y0 + 0.30))
        if not dummy_row:
            d.rect("Metal2", Box(x0 - 2.0, y + width + 0.20, right, y + width + 0.60))
        for pair in range(tiles // 2):
            centre = vdd_junction(pair)
            d.rect("Metal1", Box(centre - 0.145, y, centre + 0.145, y + width))
            landing = Box(centre - 0.145, y + width / 2 - 0.145, centre + 0.145, y + width / 2 + 0.145)
            d.cuts("Via1", landing, 0.19, 0.22, 0.29, 0.04)
            d.via("Metal2", Box(centre - 0.15, landing.y0, centre + 0.15, landing.y0 + 0.30))
            d.rect("Metal2", Box(centre - 0.25, landing.y0, centre + 0.25, landing.y0 + 0.30))

    # vbp spine on the left
    unit_rows = row_y[1:-1]
    spine = d.rect("Metal3", Box(x0 - 2.0, unit_rows[0] + width + 0.2, x0 - 1.4, unit_rows[-1] + width + 0.6))
    for y in unit_rows:
        d.via("Metal2", Box(spine.x0, y + width + 0.20, spine.x1, y + width + 0.60))
    d.label("Metal3", "vbp", spine.cx, spine.cy)

    # n-well ties above and below, vdd bus on top, vb4 bus below
    top_tie_y = row_y[-1] + width + 1.1
    bottom_tie_y = row_y[0] - 0.58 - 1.5
    tie_name = devices.want("ntap1", w=micron(right - x0), l="1u")
    for tie_y in (top_tie_y, bottom_tie_y):
        d.place(devices[tie_name], x0, tie_y)
    middle_tie_y = row_y[middle_row] - 0.58 - 0.4 - 1.0
    d.place(devices[tie_name], x0, middle_tie_y)
    top_tie = Box(x0, top_tie_y, right, top_tie_y + 1.0)
    bottom_tie = Box(x0, bottom_tie_y, right, bottom_tie_y + 1.0)
    middle_tie = Box(x0, middle_tie_y, right, middle_tie_y + 1.0)
    d.rect("Metal1", Box(middle_tie.x0 + 0.1, middle_tie.y0 + 0.03, middle_tie.x1 - 0.1, middle_tie.y1 - 0.03))
    d.stack("Metal1", "Metal3", Box(top_tie.x0 + 0.1, top_tie.y0 + 0.03, top_tie.x1 - 0.1, top_tie.y1 - 0.03))
    vdd_bus = d.rect("Metal3", Box(x0, top_tie.y0 + 0.03, right, top_tie.y1 + 1.2))
    d.label("Metal3", "vdd", vdd_bus.cx, vdd_bus.y1 - 0.5)
    d.via("Metal1", Box(bottom_tie.x0 + 0.1, bottom_tie.y0 + 0.03, bottom_tie.x1 - 0.1, bottom_tie.y1 - 0.03))
    d.rect("Metal2", Box(bottom_tie.x0 - 4.0, bottom_tie.y0 + 0.03, bottom_tie.x1, bottom_tie.y1 - 0.03))
    vb4_bus = d.rect("Metal3", Box(x0, bottom_tie.y0 - 1.4, right, bottom_tie.y0 - 0.6))
    d.label("Metal3", "vb4", vb4_bus.cx, vb4_bus.cy)
    for pair in range(tiles // 2):
        centre = vdd_junction(pair)
        d.rect("Metal3", Box(centre - 0.15, bottom_tie.y0 + 0.03, centre + 0.15, vdd_bus.y1))
        d.via("Metal2", Box(centre - 0.15, bottom_tie.y0 + 0.03, centre + 0.15, bottom_tie.y1 - 0.03))
        d.stack("Metal1", "Metal3", Box(centre - 0.15, middle_tie.y0 + 0.03, centre + 0.15, middle_tie.y1 - 0.03))
    for pair in range(tiles // 2 - 1):
        centre = vb4_line(pair)
        d.rect("Metal3", Box(centre - 0.15, vb4_bus.y0, centre + 0.15, unit_rows[-1] + width))
    margin = 0.8
    d.rect("NWell", Box(x0 - margin, bottom_tie.y0 - 0.5, right + margin, top_tie.y1 + 0.5))

    # group lines: Metal4 down each tile column, Metal5 across below the array
    group_y = {group: vb4_bus.y0 - 1.2 - index * 0.9 for index, group in enumerate(group_names)}
    riser_x = {group: tile_x(tiles - 1) + 1.2 + index * LINE_PITCH for index, group in enumerate(group_names)}
    for (j, group), x in line_x.items():
        top = max(y for (jj, gg), y in lowest.items() if jj == j and gg == group) + 0.36
        d.rect("Metal4", Box(x - 0.15, group_y[group] - 0.4, x + 0.15, top))
        d.via("Metal4", Box(x - 0.15, group_y[group] - 0.4, x + 0.15, group_y[group]))
    for group, y in group_y.items():
        xs = [x for (j, g), x in line_x.items() if g == group] + [riser_x[group]]
        d.rect("Metal5", Box(min(xs) - 0.15, y - 0.4, max(xs) + 0.15, y))

    # logic, M4's reference diode and the off switch in one row below
    row = Row(d, devices, min(group_y.values()) - 2.0 - max(device.w for device in others))
    centre_x = vb4_line(tiles // 4 - 1) if (tiles // 2) % 2 == 0 else vdd_junction(tiles // 4)
    reference = next(device for device in others if device.gate == device.drain and device.kind == "nmos")
    nmos = [device for device in others if device.kind == "nmos" and device is not reference]
    pmos = [device for device in others if device.kind == "pmos"]

    def advance(device):
        return device.l + 0.68 + 1.3

    # the reference diode sits on the array's axis, with the n-type logic to its left and the p-type to its right
    ties = 1 + len(nmos) // 8
    reference_length = reference.l + 0.68 + 2 * (reference.l + 0.38)
    x = centre_x - reference_length / 2 - sum(advance(device) for device in nmos) - 1.8 * ties
    x = row.tie("ptap1", "vss", x) + 0.8
    for index, device in enumerate(nmos):
        x = row.transistor(device, x) + 0.7
        if index % 8 == 7:
            x = row.tie("ptap1", "vss", x) + 0.8
    x = row.reference_array(reference, x) + 0.8
    x = row.tie("ptap1", "vss", x) + 2.0
    well_start = x
    x = row.tie("ntap1", "vdd", x + 0.3) + 0.8
    for index, device in enumerate(pmos):
        x = row.transistor(device, x) + 0.7
        if index % 8 == 7:
            x = row.tie("ntap1", "vdd", x) + 0.8
    x = row.tie("ntap1", "vdd", x) + 0.3
    d.rect("NWell", Box(well_start - 0.3, row.y - 0.6, x + 0.3, row.y + max(device.w for device in pmos) + 0.6))

    # channel, with risers to the group lines, the vb4 bus and the array's vdd
    risers = [(gate_of[group], riser_x[group]) for group in group_names] + [("vb4", centre_x), ("vdd", x0 - 2.5)]
    tracks = row.channel(row.y - 1.5, risers)
    for group in group_names:
        net = gate_of[group]
        track, xr = tracks[net], riser_x[group]
        d.via("Metal3", Box(xr - 0.15, track.y0, xr + 0.15, track.y1))
        d.rect("Metal4", Box(xr - 0.15, track.y0, xr + 0.15, group_y[group]))
        d.via("Metal4", Box(xr - 0.15, group_y[group] - 0.4, xr + 0.15, group_y[group]))
    track = tracks["vb4"]
    d.via("Metal3", Box(centre_x - 0.15, track.y0, centre_x + 0.15, track.y1))
    d.rect("Metal4", Box(centre_x - 0.15, track.y0, centre_x + 0.15, vb4_bus.y1))
    d.via("Metal3", Box(centre_x - 0.15, vb4_bus.y0, centre_x + 0.15, vb4_bus.y1))
    track, xv = tracks["vdd"], x0 - 2.5
    d.via("Metal3", Box(xv - 0.15, track.y0, xv + 0.15, track.y1))
    d.rect("Metal4", Box(xv - 0.15, track.y0, xv + 0.15, bottom_tie.y1 - 0.03))
    d.stack("Metal2", "Metal4", Box(xv - 0.15, bottom_tie.y0 + 0.03, xv + 0.15, bottom_tie.y1 - 0.03))
    for net in ("vss", "code0", "code1", "code2", "code3", "code4", "en_pf", "test"):
        d.label("Metal3", net, tracks[net].x0 + 0.3, tracks[net].cy)

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    write(d, args.out)


if __name__ == "__main__":
    main()
