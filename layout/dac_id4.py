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
from devices import Devices, micron, on_grid  # noqa: E402
from trimlna import gen_dac  # noqa: E402
from wiring import Box, Drawing, boxes_of, turned, write  # noqa: E402

# Unit sizes, counts and the logic all come from the generator's netlist.
UNITS_PER_ROW = 8
PORTS = ["vdd", "vss", "vbp", "vb4", "code0", "code1", "code2", "code3", "code4", "en_pf", "test"]

TRACK_PITCH = 0.62
LINE_PITCH = 1.0
GROUP_LINE_OFFSET = 1.4
SWITCH_GAP = 0.21
MIDDLE_TIE_GAP = 1.6
LANDING_PITCH = 0.9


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


class Turned:
    """Draws in a local frame turned a quarter counter-clockwise, its origin at (x, y)."""

    def __init__(self, drawing, x, y):
        self.drawing, self.x, self.y = drawing, x, y

    def point(self, x, y):
        return self.x - y, self.y + x

    def box(self, box):
        return turned(box, 1).moved(self.x, self.y)

    def rect(self, layer, box):
        self.drawing.rect(layer, self.box(box))
        return box

    def place(self, cell, x, y):
        self.drawing.place(cell, *self.point(x, y), rotation=1)

    def cuts(self, layer, box, *rule):
        self.drawing.cuts(layer, self.box(box), *rule)

    def via(self, lower, box):
        self.drawing.via(lower, self.box(box))

    def stack(self, lower, upper, box):
        self.drawing.stack(lower, upper, self.box(box))

    def poly_contact(self, box):
        self.drawing.poly_contact(self.box(box))
        return box

    def label(self, metal, text, x, y):
        self.drawing.label(metal, text, *self.point(x, y))


class Logic:
    """Two rows of transistors, p-type above and n-type below, wired into a channel of Metal3 tracks between them.

    The p-type pins drop to their tracks in Metal2 and the n-type pins rise in Metal4, so the two rows
    never have to stagger their pins.
    """

    def __init__(self, drawing, devices):
        self.drawing, self.devices = drawing, devices
        self.pins = []  # (net, x, y where the pin's stub starts, rising)
        self.tracks = {}

    def rising_pin(self, net, x, y0, y1):
        self.drawing.stack("Metal2", "Metal4", Box(x - 0.15, y0, x + 0.15, max(y1, y0 + 0.5)))
        self.pins.append((net, x, y0, True))

    def transistor(self, device, x, y, rising):
        """rising: pins and gate contact at the top of the strip, else at the bottom."""
        d = self.drawing
        cell = self.devices[self.devices.want(device.kind, w=micron(device.w), l=micron(device.l), ng="1")]
        d.place(cell, x, y)
        activ = max(boxes_of(cell, "Activ", (x, y)), key=area)
        gate = boxes_of(cell, "GatPoly", (x, y))[0]
        columns = sorted({(box.x0, box.x1) for box in boxes_of(cell, "Metal1", (x, y)) if box.y0 >= activ.y0 - 1e-6})
        left, right = [(x0 + x1) / 2 for x0, x1 in columns]
        height = min(activ.height, 0.5)
        for centre, net in ((left, device.source), (right, device.drain)):
            d.rect("Metal1", Box(centre - 0.145, activ.y0, centre + 0.145, activ.y1))
            if rising:
                via = Box(centre - 0.145, activ.y1 - height, centre + 0.145, activ.y1)
            else:
                via = Box(centre - 0.145, activ.y0, centre + 0.145, activ.y0 + height)
            d.cuts("Via1", via, 0.19, 0.22, 0.29, 0.04)
            d.rect("Metal2", via)
            if rising:
                self.rising_pin(net, centre, via.y0, via.y1)
            else:
                self.pins.append((net, centre, via.y1, False))

        # the gate leaves the strip and turns right, past the drain, to its contact
        pad_x = right + 0.6
        if rising:
            near, far = activ.y1 + 0.18, activ.y1 + 0.95
            bar = Box(gate.x0, activ.y1 + 0.55, pad_x + 0.16, far)
        else:
            near, far = activ.y0 - 0.18, activ.y0 - 0.95
            bar = Box(gate.x0, far, pad_x + 0.16, activ.y0 - 0.55)
        d.rect("GatPoly", Box(gate.x0, near, gate.x1, far))
        d.rect("GatPoly", bar)
        pad = d.poly_contact(Box(pad_x - 0.16, bar.y0, pad_x + 0.16, bar.y1))
        d.cuts("Via1", pad, 0.19, 0.22, 0.29, 0.05)
        d.rect("Metal2", pad)
        if rising:
            self.rising_pin(device.gate, pad_x, pad.y0, pad.y1)
        else:
            self.pins.append((device.gate, pad_x, pad.y1, False))
        return pad_x + 0.16

    def reference_array(self, device, x, y):
        """The diode as the middle finger of three; the outer fingers are dummies shorted to vb4 and to vss."""
        d = self.drawing
        # drawn on the 5 nm grid like M4 in the core, within LVS's 1 % of the netlist's length
        cell = self.devices[self.devices.want(device.kind, w=micron(3 * device.w), l=micron(on_grid(device.l)), ng="3")]
        d.place(cell, x, y)
        activ = max(boxes_of(cell, "Activ", (x, y)), key=area)
        gates = sorted({(box.x0, box.x1) for box in boxes_of(cell, "GatPoly", (x, y))})
        columns = [(x0 + x1) / 2 for x0, x1 in sorted({(box.x0, box.x1) for box in boxes_of(cell, "Metal1", (x, y))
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

        # both pins rise in Metal4 over the strip
        for centre, net in ((columns[1], device.drain), (columns[3], device.source)):
            d.rect("Metal1", Box(centre - 0.145, bottom, centre + 0.145, top))
            via = Box(centre - 0.145, bottom, centre + 0.145, bottom + 0.5)
            d.cuts("Via1", via, 0.19, 0.22, 0.29, 0.04)
            d.rect("Metal2", via)
            self.rising_pin(net, centre, via.y0, via.y1)
        return activ.x1

    def tie(self, kind, net, x, y, rising):
        d = self.drawing
        cell = self.devices[self.devices.want(kind, w="1u", l="1u")]
        d.place(cell, x, y)
        activ = max(boxes_of(cell, "Activ", (x, y)), key=area)
        pad = Box(activ.cx - 0.145, activ.y0 + 0.1, activ.cx + 0.145, activ.y1 - 0.1)
        d.cuts("Via1", pad, 0.19, 0.22, 0.29, 0.04)
        d.rect("Metal2", pad)
        if rising:
            self.rising_pin(net, activ.cx, pad.y0, pad.y1)
        else:
            self.pins.append((net, activ.cx, pad.y1, False))
        return activ.x1

    def channel(self, bottom, extra=None):
        """Metal3 tracks upwards from bottom, shared by nets whose spans do not meet."""
        spans = defaultdict(list)
        for net, x, _, _ in self.pins:
            spans[net].append(x)
        for net, x in (extra or {}).items():
            spans[net].append(x)
        ends, index_of = [], {}
        for net in sorted(spans, key=lambda net: (min(spans[net]), net)):
            low, high = min(spans[net]) - 0.3, max(spans[net]) + 0.3
            index = next((i for i, end in enumerate(ends) if end + 0.6 < low), None)
            if index is None:
                index = len(ends)
                ends.append(high)
            ends[index] = high
            y = bottom + 0.16 + index * TRACK_PITCH
            self.tracks[net] = Box(low, y - 0.16, high, y + 0.16)
        return len(ends)

    def wire(self):
        d = self.drawing
        for track in self.tracks.values():
            d.rect("Metal3", track)
        for net, x, y, rising in self.pins:
            track = self.tracks[net]
            if rising:
                d.rect("Metal4", Box(x - 0.15, y, x + 0.15, track.y1))
                d.via("Metal3", Box(x - 0.15, track.y0, x + 0.15, track.y1))
            else:
                d.rect("Metal2", Box(x - 0.15, track.y0, x + 0.15, y))
                d.via("Metal2", Box(x - 0.15, track.y0, x + 0.15, track.y1))

    def landings(self, nets):
        """A place near each net's pins for a Metal5 line, clear of the rising Metal4 stubs and of each other."""
        stubs = [x for _, x, _, rising in self.pins if rising]
        taken, found = [], {}
        for net in nets:
            xs = [x for name, x, _, _ in self.pins if name == net]
            centre = (min(xs) + max(xs)) / 2
            candidates = sorted((min(xs) - 3.0 + step * 0.05 for step in range(int((max(xs) - min(xs) + 6.0) / 0.05))),
                                key=lambda x: abs(x - centre))
            x = next((x for x in candidates
                      if all(abs(x - stub) >= 0.52 for stub in stubs) and all(abs(x - other) >= LANDING_PITCH for other in taken)),
                     None)
            if x is None:
                sys.exit(f"no room near the {net} pins for its Metal5 line")
            taken.append(x)
            found[net] = x
        return found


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
    x0, y0 = 0.8, 0.0
    spine_x = x0 + 3.0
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
            d.rect("Metal2", Box(spine_x, y + width + 0.20, right, y + width + 0.60))
        for pair in range(tiles // 2):
            centre = vdd_junction(pair)
            d.rect("Metal1", Box(centre - 0.145, y, centre + 0.145, y + width))
            landing = Box(centre - 0.145, y + width / 2 - 0.145, centre + 0.145, y + width / 2 + 0.145)
            d.cuts("Via1", landing, 0.19, 0.22, 0.29, 0.04)
            d.via("Metal2", Box(centre - 0.15, landing.y0, centre + 0.15, landing.y0 + 0.30))
            d.rect("Metal2", Box(centre - 0.25, landing.y0, centre + 0.25, landing.y0 + 0.30))

    # vbp spine over the left dummy column
    unit_rows = row_y[1:-1]
    spine = d.rect("Metal3", Box(spine_x, unit_rows[0] + width + 0.2, spine_x + 0.6, unit_rows[-1] + width + 0.6))
    for y in unit_rows:
        d.via("Metal2", Box(spine.x0, y + width + 0.20, spine.x1, y + width + 0.60))
    d.label("Metal3", "vbp", spine.cx, spine.cy)

    # n-well ties above, below and across the middle, the top one carrying the vdd bus
    top_tie_y = row_y[-1] + width + 1.1
    bottom_tie_y = row_y[0] - 0.58 - 1.5
    tie_name = devices.want("ntap1", w=micron(right - x0), l="1u")
    middle_tie_y = row_y[middle_row] - 0.58 - 0.4 - 1.0
    for tie_y in (top_tie_y, bottom_tie_y, middle_tie_y):
        d.place(devices[tie_name], x0, tie_y)
    top_tie = Box(x0, top_tie_y, right, top_tie_y + 1.0)
    bottom_tie = Box(x0, bottom_tie_y, right, bottom_tie_y + 1.0)
    middle_tie = Box(x0, middle_tie_y, right, middle_tie_y + 1.0)
    d.rect("Metal1", Box(middle_tie.x0 + 0.1, middle_tie.y0 + 0.03, middle_tie.x1 - 0.1, middle_tie.y1 - 0.03))
    vdd_bus = Box(top_tie.x0 + 0.1, top_tie.y0 + 0.03, top_tie.x1 - 0.1, top_tie.y1 - 0.03)
    d.stack("Metal1", "Metal3", vdd_bus)
    d.label("Metal3", "vdd", vdd_bus.cx, vdd_bus.cy)
    d.via("Metal1", Box(bottom_tie.x0 + 0.1, bottom_tie.y0 + 0.03, bottom_tie.x1 - 0.1, bottom_tie.y1 - 0.03))
    for pair in range(tiles // 2):
        centre = vdd_junction(pair)
        d.rect("Metal3", Box(centre - 0.15, bottom_tie.y0 + 0.03, centre + 0.15, vdd_bus.y1))
        d.via("Metal2", Box(centre - 0.15, bottom_tie.y0 + 0.03, centre + 0.15, bottom_tie.y1 - 0.03))
        d.stack("Metal1", "Metal3", Box(centre - 0.15, middle_tie.y0 + 0.03, centre + 0.15, middle_tie.y1 - 0.03))
    well = d.rect("NWell", Box(x0 - 0.8, bottom_tie.y0 - 0.5, right + 0.8, top_tie.y1 + 0.5))

    # logic, M4's reference diode and the off switch beside the array
    reference = next(device for device in others if device.gate == device.drain and device.kind == "nmos")
    off_switch = next(device for device in others if device.kind == "nmos" and device.drain == "vb4" and device is not reference)
    nmos = [device for device in others if device.kind == "nmos" and device not in (reference, off_switch)]
    pmos = [device for device in others if device.kind == "pmos"]
    group_nets = [gate_of[group] for group in group_names]
    joined = ["vdd", "vb4"] + group_nets

    def draw_logic(target, tracks_needed):
        """Draws the block in target's frame; returns it, its landings, the tracks it used and the local y of its well's top."""
        logic = Logic(target, devices)
        nmos_top = max(device.w for device in nmos + [off_switch])
        channel_bottom = nmos_top + 1.3
        pmos_y = channel_bottom + tracks_needed * TRACK_PITCH + 0.95
        pmos_top = pmos_y + max(device.w for device in pmos)

        # n-type row: reference and off switch first, then the gates
        x = logic.tie("ptap1", "vss", 0.0, 0.0, True) + 0.8
        x = logic.reference_array(reference, x, 0.0) + 0.8
        x = logic.transistor(off_switch, x, 0.0, True) + 0.8
        gates_start = x
        for index, device in enumerate(nmos):
            x = logic.transistor(device, x, 0.0, True) + 0.8
            if index % 8 == 7:
                x = logic.tie("ptap1", "vss", x, 0.0, True) + 0.8
        end = logic.tie("ptap1", "vss", x, 0.0, True)

        # p-type row over the gates
        x = logic.tie("ntap1", "vdd", gates_start - 1.8, pmos_y, False) + 0.8
        for index, device in enumerate(pmos):
            x = logic.transistor(device, x, pmos_y, False) + 0.8
            if index % 8 == 7:
                x = logic.tie("ntap1", "vdd", x, pmos_y, False) + 0.8
        end = max(end, logic.tie("ntap1", "vdd", x, pmos_y, False))
        # the well runs the array's full height, so that the two wells merge into one rectangle
        target.rect("NWell", Box(-1.0, pmos_y - 0.5, well.height - 1.0, pmos_top + 0.6))

        landing = logic.landings(joined)
        count = logic.channel(channel_bottom, landing)
        return logic, landing, count, pmos_top + 0.6

    # a first pass on a scratch cell counts the tracks
    tracks_needed = 1
    while True:
        _, _, count, well_top = draw_logic(Turned(Drawing("scratch"), 0.0, 0.0), tracks_needed)
        if count <= tracks_needed:
            break
        tracks_needed = count
    frame = Turned(d, well.x1 + well_top, well.y0 + 1.0)
    logic, landings, _, _ = draw_logic(frame, tracks_needed)
    logic.wire()
    for net in ("vss", "code0", "code1", "code2", "code3", "code4", "en_pf", "test"):
        track = logic.tracks[net]
        frame.label("Metal3", net, track.x0 + 0.3, track.cy)

    # Metal5 lines from the block's tracks over the array, one per joined net
    line_y = {}
    for net in joined:
        track, x = logic.tracks[net], landings[net]
        frame.stack("Metal3", "Metal5", Box(x - 0.15, track.y0, x + 0.15, track.y1))
        frame.rect("Metal4", Box(x - 0.15, track.cy - 0.25, x + 0.15, track.cy + 0.25))
        line_y[net] = frame.point(x, 0.0)[1]
    start = {"vdd": [vdd_junction(tiles // 2 - 1)], "vb4": [vb4_line(pair) for pair in range(tiles // 2 - 1)]}
    for group in group_names:
        start[gate_of[group]] = [x for (j, g), x in line_x.items() if g == group]
    for net in joined:
        y = line_y[net]
        landing_x = frame.point(landings[net], logic.tracks[net].y0)[0]
        d.rect("Metal5", Box(min(start[net]) - 0.2, y - 0.2, landing_x, y + 0.2))

    # vdd and vb4 come up from their Metal3 columns
    column = vdd_junction(tiles // 2 - 1)
    d.stack("Metal3", "Metal5", Box(column - 0.15, line_y["vdd"] - 0.25, column + 0.15, line_y["vdd"] + 0.25))
    low = min(unit_rows[0], line_y["vb4"] - 0.25)
    high = max(unit_rows[-1] + width, line_y["vb4"] + 0.25)
    for pair in range(tiles // 2 - 1):
        centre = vb4_line(pair)
        d.rect("Metal3", Box(centre - 0.15, low, centre + 0.15, high))
        d.stack("Metal3", "Metal5", Box(centre - 0.15, line_y["vb4"] - 0.25, centre + 0.15, line_y["vb4"] + 0.25))
    d.label("Metal3", "vb4", vb4_line(0), unit_rows[0] + width / 2)

    # group lines: Metal4 down each tile column through its group's Metal5 line
    bottom = unit_rows[0] - 0.58
    for (j, group), x in line_x.items():
        y = line_y[gate_of[group]]
        top = lowest[j, group] + 0.36
        d.rect("Metal4", Box(x - 0.15, min(bottom, y - 0.2), x + 0.15, max(top, y + 0.2)))
        d.via("Metal4", Box(x - 0.15, y - 0.2, x + 0.15, y + 0.2))

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    write(d, args.out)


if __name__ == "__main__":
    main()
