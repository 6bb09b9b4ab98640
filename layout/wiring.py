"""Layers, wires and via arrays of IHP SG13G2 for the gdstk layout scripts (um)."""

import math

import gdstk

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "EXTBlock": (111, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
LABEL_TYPE = 25

# cut: (cut layer, size, space, space in large arrays, lower metal margin, upper metal margin)
# Margins are the end-cap enclosures on every side, so a cut may sit at any corner.
CUTS = {
    "Metal1": ("Via1", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42, 0.10, 0.42),
}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Box:
    """An axis-aligned rectangle in um."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((snap(x0), snap(x1)))
        self.y0, self.y1 = sorted((snap(y0), snap(y1)))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def __repr__(self):
        return f"Box({self.x0:g}, {self.y0:g}, {self.x1:g}, {self.y1:g})"


def turned(box, rotation):
    """box after quarter turns counter-clockwise about the origin."""
    for _ in range(rotation % 4):
        box = Box(-box.y1, box.x0, -box.y0, box.x1)
    return box


def boxes_of(cell, layer, transform=None, rotation=0):
    """The bounding boxes of a cell's polygons on one layer, turned, then moved by (dx, dy)."""
    number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        box = turned(Box(x0, y0, x1, y1), rotation)
        found.append(box.moved(*transform) if transform else box)
    return sorted(found, key=lambda box: (box.x0, box.y0))


def cut_grid(box, size, space, large_space, margin):
    """Lower-left corners, on the grid, of the largest cut array that fits in box with margin on every side."""
    margin += GRID
    counts = []
    for length in (box.width, box.height):
        counts.append(max(0, math.floor((length - 2 * margin + space + 1e-9) / (size + space))))
    if min(counts) > 3:
        space = large_space
        counts = [max(0, math.floor((length - 2 * margin + space + 1e-9) / (size + space))) for length in (box.width, box.height)]
    if min(counts) < 1:
        return []
    pitch = size + space
    x0 = snap(box.cx - ((counts[0] - 1) * pitch + size) / 2)
    y0 = snap(box.cy - ((counts[1] - 1) * pitch + size) / 2)
    return [(snap(x0 + i * pitch), snap(y0 + j * pitch)) for i in range(counts[0]) for j in range(counts[1])]


class Drawing:
    """A gdstk cell with helpers for rectangles, via stacks, contacts and labels."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, box):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=datatype))
        return box

    def place(self, cell, x, y, rotation=0, mirror=False):
        """Place a cell; rotation in quarter turns, mirror about the x axis before the turn."""
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation * math.pi / 2, x_reflection=mirror))

    def cuts(self, layer, box, size, space, large_space, margin):
        centres = cut_grid(box, size, space, large_space, margin)
        if not centres:
            raise ValueError(f"no {layer} fits in {box}")
        for x, y in centres:
            self.rect(layer, Box(x, y, x + size, y + size))

    def via(self, lower, box):
        """Cuts from metal lower to the one above it, filling box; both metals cover box."""
        cut, size, space, large_space, lower_margin, upper_margin = CUTS[lower]
        upper = METALS[METALS.index(lower) + 1]
        margin = max(lower_margin, upper_margin)
        self.cuts(cut, box, size, space, large_space, margin)
        self.rect(lower, box)
        self.rect(upper, box)

    def stack(self, lower, upper, box):
        """Via arrays from metal lower up to metal upper, all in box."""
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last):
            self.via(METALS[index], box)

    def poly_contact(self, box):
        """Contacts on GatPoly covering box, with their Metal1."""
        self.cuts("Cont", box, 0.16, 0.18, 0.20, 0.07)
        self.rect("GatPoly", box)
        return self.rect("Metal1", box)

    def label(self, metal, text, x, y):
        number, _ = LAYERS[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=LABEL_TYPE))

    def pin(self, metal, text, box):
        """A labelled piece of metal for a port."""
        self.rect(metal, box)
        self.label(metal, text, box.cx, box.cy)


def write(drawing, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    library.write_gds(str(path))
