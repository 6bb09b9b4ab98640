"""Latch-up tie distance and wide-metal spacing checks on SG13G2 layouts."""

import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

GDS_MAGIC = b"\x00\x06\x00\x02"

# LU.b
TIE_DISTANCE_UM = 20.0
CIRCLE_POINTS = 512


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float
    wide_exclusion: str = ""


# name, layer, wider than, run above, least space (um)
SPACING_RULES = (
    SpacingRule("M1.e", "Metal1.drawing", 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1.drawing", 10.0, 10.0, 0.6),
    *(rule
      for level in range(2, 6)
      for rule in (SpacingRule(f"M{level}.e", f"Metal{level}.drawing", 0.39, 1.0, 0.24),
                   SpacingRule(f"M{level}.f", f"Metal{level}.drawing", 10.0, 10.0, 0.6))),
    SpacingRule("TM2.bR", "TopMetal2.drawing", 5.0, 50.0, 5.0, wide_exclusion="IND.drawing"),
)

DEVICE_LAYERS = (
    "Activ.drawing",
    "pSD.drawing",
    "nSD.block",
    "NWell.drawing",
    "PWell.block",
    "DigiSub.drawing",
)

METAL_LAYERS = tuple(dict.fromkeys(rule.layer for rule in SPACING_RULES))
LAYER_NAMES = DEVICE_LAYERS + METAL_LAYERS + ("IND.drawing",)

EXIT_CLEAN = 0
EXIT_VIOLATIONS = 1
EXIT_NOT_CHECKED = 2


class CheckError(Exception):
    pass


@dataclass
class Result:
    rule: str
    cell: str
    violations: int
    examined: str
    worst: str = ""
    empty: bool = False

    def line(self):
        if self.empty:
            status, detail = "empty", f"nothing to check; {self.examined}"
        elif self.violations:
            plural = "" if self.violations == 1 else "s"
            status, detail = "FAIL", f"{self.violations} violation{plural}, {self.worst}; {self.examined}"
        else:
            status, detail = "pass", f"0 violations; {self.examined}"
        return f"{self.rule:<7} {self.cell}  {status}  {detail}"


def default_layer_map():
    if not os.environ.get("PDK_ROOT"):
        raise CheckError("PDK_ROOT is not set")
    root = Path(os.environ["PDK_ROOT"])
    return root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


# Layer map

def read_layer_map(path):
    """GDS layer and datatype of every layer this script reads, from a KLayout layer properties file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"layer map {path} does not exist")
    try:
        tree = ElementTree.parse(path)
    except (ElementTree.ParseError, OSError) as error:
        raise CheckError(f"layer map {path} cannot be read: {error}") from error

    found = {}
    for entry in tree.getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        if name not in LAYER_NAMES:
            continue
        number = parse_source(source, name, path)
        if found.setdefault(name, number) != number:
            raise CheckError(f"layer map {path} gives {name} twice, as {found[name]} and {number}")

    missing = [name for name in LAYER_NAMES if name not in found]
    if missing:
        raise CheckError(f"layer map {path} has no entry for {', '.join(missing)}")
    return found


def parse_source(source, name, path):
    try:
        layer, datatype = source.split("@")[0].split("/")
        return int(layer), int(datatype)
    except ValueError as error:
        raise CheckError(f"layer map {path} has an unreadable source {source!r} for {name}") from error


# Layout reading

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_MAGIC))
    except OSError as error:
        raise CheckError(f"{path} cannot be read: {error}") from error
    if head != GDS_MAGIC:
        raise CheckError(f"{path} is not a GDS stream file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} cannot be read: {error}") from error
    if not list(layout.top_cells()):
        raise CheckError(f"{path} holds no cell")
    return layout


def flat_regions(layout, cell, layer_map):
    regions = {}
    for name, (layer, datatype) in layer_map.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def to_um(layout, value):
    return value * layout.dbu


def where(layout, box):
    center = box.center()
    return f"({to_um(layout, center.x):.3f}, {to_um(layout, center.y):.3f})"


def count(number, word):
    return f"{number} {word}{'' if number == 1 else 's'}"


# LU.b

def substrate_layers(layout, cell, regions):
    """N+ active and substrate ties (p+ active) in PWell, with gates counted as N+ active."""
    activ = regions["Activ.drawing"]
    psd = regions["pSD.drawing"]
    digisub = regions["DigiSub.drawing"]

    # PWell stops at a 1 nm ring along the DigiSub edge, as in the latch-up
    # derivation of the SG13G2 KLayout DRC deck
    digisub_edge = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    pwell = db.Region(cell.bbox()) - regions["PWell.block"] - regions["NWell.drawing"] - digisub_edge

    nplus = activ - (psd | regions["nSD.block"])
    pplus = activ & psd
    return (nplus & pwell).merged(), (pplus & pwell).merged()


def grown(ties, radius):
    # Grow one database unit short of the radius, because the rounded arcs reach
    # about a unit beyond their nominal radius and must never cover a far point.
    reach = radius - 1
    return ties.sized(reach).rounded_corners(0, reach, CIRCLE_POINTS)


def farthest_point(uncovered, ties, limit):
    """Largest distance from a tie over the uncovered N+ area, by bisection on the grown ties."""
    box = uncovered.bbox()
    corners = (box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom))
    centers = [polygon.bbox().center() for polygon in ties.each()]
    high = int(min(max(corner.distance(center) for corner in corners) for center in centers)) + 2
    nearby = ties.interacting(db.Region(box.enlarged(high, high)))

    low, spot = limit, uncovered
    while high - low > 1:
        middle = (low + high) // 2
        remaining = uncovered - grown(nearby, middle)
        if remaining.is_empty():
            high = middle
        else:
            low, spot = middle, remaining
    return low, next(spot.each()).bbox()


def check_latchup(layout, cell, regions):
    nactive, ties = substrate_layers(layout, cell, regions)
    examined = f"{count(nactive.count(), 'N+ area')} and {count(ties.count(), 'substrate tie')} examined"
    if nactive.is_empty():
        return Result("LU.b", cell.name, 0, examined, empty=True)

    limit = round(TIE_DISTANCE_UM / layout.dbu)
    if ties.is_empty():
        worst = f"no substrate tie in the cell, first N+ area at {where(layout, nactive.bbox())}"
        return Result("LU.b", cell.name, nactive.count(), examined, worst)

    # Every part of an N+ area must be in reach, so an area whose near end is
    # close to a tie still fails when its far end is not
    uncovered = nactive - grown(ties, limit)
    if uncovered.is_empty():
        return Result("LU.b", cell.name, 0, examined)

    failing = nactive.interacting(uncovered).count()
    distance, spot = farthest_point(uncovered, ties, limit)
    worst = f"worst {to_um(layout, distance):.3f} um from a substrate tie at {where(layout, spot)}"
    return Result("LU.b", cell.name, failing, examined, worst)


# Wide-metal spacing

def check_spacing(layout, cell, regions, rule):
    metal = regions[rule.layer]
    level = rule.layer.split(".")[0]
    source = metal - regions[rule.wide_exclusion] if rule.wide_exclusion else metal

    half_width = round(rule.width_um / 2 / layout.dbu)
    wide = source.sized(-half_width).sized(half_width)
    examined = f"{count(metal.count(), level + ' shape')} examined, {wide.count()} wide"
    if metal.is_empty():
        return Result(rule.name, cell.name, 0, examined, empty=True)

    # A run counts only when it is longer than the limit, so the projection floor
    # sits one database unit above it. Shielding is off because with it on, two
    # wide lines facing each other hide one another and are never reported.
    space = round(rule.space_um / layout.dbu)
    run_floor = round(rule.run_um / layout.dbu) + 1
    pairs = metal.separation_check(wide, space, metrics=db.Region.Euclidian,
                                   min_projection=run_floor, shielded=False)
    if pairs.is_empty():
        return Result(rule.name, cell.name, 0, examined)

    markers = pairs.polygons().merged().count()
    closest = min(pairs.each(), key=lambda pair: pair.distance())
    worst = f"worst space {to_um(layout, closest.distance()):.3f} um at {where(layout, closest.bbox())}"
    return Result(rule.name, cell.name, markers, examined, worst)


# Driver

def check_file(path, layer_map):
    layout = read_layout(path)
    status = EXIT_CLEAN
    for cell in layout.top_cells():
        if cell.bbox().empty():
            print(f"{path}: cell {cell.name} has no shapes, nothing was checked")
            status = EXIT_NOT_CHECKED
            continue

        regions = flat_regions(layout, cell, layer_map)
        results = [check_latchup(layout, cell, regions)]
        results += [check_spacing(layout, cell, regions, rule) for rule in SPACING_RULES]
        for result in results:
            print(result.line())
        if any(result.violations for result in results):
            status = max(status, EXIT_VIOLATIONS)

        # A cell without any metal fails as unchecked, while a single empty level only reports zero shapes
        if all(regions[layer].is_empty() for layer in METAL_LAYERS):
            print(f"{path}: cell {cell.name} has no metal on any level, the spacing rules checked nothing")
            status = EXIT_NOT_CHECKED
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing checks on SG13G2 GDS files")
    parser.add_argument("gds", nargs="+", help="GDS files; every top cell is checked flattened")
    parser.add_argument("--layers", default=None,
                        help="KLayout layer properties file (default: the PDK's sg13g2.lyp)")
    args = parser.parse_args(argv)

    try:
        layer_map = read_layer_map(args.layers or default_layer_map())
    except Exception as error:
        print(f"rules: {error}", file=sys.stderr)
        return EXIT_NOT_CHECKED

    status = EXIT_CLEAN
    for path in args.gds:
        try:
            outcome = check_file(path, layer_map)
        except CheckError as error:
            print(f"rules: {error}", file=sys.stderr)
            outcome = EXIT_NOT_CHECKED
        except Exception as error:
            print(f"rules: {path}: {type(error).__name__}: {error}", file=sys.stderr)
            outcome = EXIT_NOT_CHECKED
        verdict = {EXIT_CLEAN: "PASS", EXIT_VIOLATIONS: "FAIL"}.get(outcome, "NOT CHECKED")
        print(f"{path}: {verdict}")
        status = max(status, outcome)
    return status


if __name__ == "__main__":
    sys.exit(main())
