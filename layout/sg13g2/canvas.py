"""Shapes, vias and labels on SG13G2 layers, in integer nanometres."""

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
PIN, LABEL = 2, 25

GRID = 5
VIA = 190
VIA_SPACE = 220
VIA_ARRAY_SPACE = 290
VIA_END = 50


class DrawError(RuntimeError):
    pass


def snap(value):
    return int(value // GRID) * GRID


def via_positions(low, high):
    """Starts of as many vias as fit in [low, high] at the plain spacing, centred."""
    count = max(0, (high - low + VIA_SPACE) // (VIA + VIA_SPACE))
    return _centred(low, high, count, VIA_SPACE)


def _centred(low, high, count, space):
    if count <= 0:
        return []
    length = count * VIA + (count - 1) * space
    start = low + snap((high - low - length) / 2)
    return [start + index * (VIA + space) for index in range(count)]


class Canvas:
    def __init__(self, layout, cell, library):
        self.layout = layout
        self.cell = cell
        self.library = library
        self.indexes = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.variants = {}

    def box(self, name, x1, y1, x2, y2):
        left, right = sorted((int(x1), int(x2)))
        bottom, top = sorted((int(y1), int(y2)))
        if right - left <= 0 or top - bottom <= 0:
            return None
        for value in (left, right, bottom, top):
            if value % GRID:
                raise DrawError(f"off-grid shape on {name}: {left} {bottom} {right} {top}")
        shape = pya.Box(left, bottom, right, top)
        self.cell.shapes(self.indexes[name]).insert(shape)
        return shape

    def via(self, level, x, y):
        """One via centred on (x, y) between Metal<level> and Metal<level + 1>."""
        half = VIA // 2
        self.box(f"Via{level}", x - half, y - half, x + half, y + half)

    def via_fill(self, level, x1, y1, x2, y2):
        """Vias between Metal<level> and Metal<level + 1> inside the overlap given, kept VIA_END from its edges."""
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        left, right, bottom, top = left + VIA_END, right - VIA_END, bottom + VIA_END, top - VIA_END
        space = VIA_SPACE
        columns = max(0, (right - left + space) // (VIA + space))
        rows = max(0, (top - bottom + space) // (VIA + space))
        if columns > 3 and rows > 3:
            # arrays beyond 3 by 3 need the wider spacing (Vn.b1)
            space = VIA_ARRAY_SPACE
            columns = (right - left + space) // (VIA + space)
            rows = (top - bottom + space) // (VIA + space)
        for x in _centred(left, right, columns, space):
            for y in _centred(bottom, top, rows, space):
                self.box(f"Via{level}", x, y, x + VIA, y + VIA)

    def stack(self, low, high, x1, y1, x2, y2):
        """Metal<low> to Metal<high> over one rectangle, with vias filled between each pair."""
        for level in range(low, high + 1):
            self.box(METALS[level - 1], x1, y1, x2, y2)
        for level in range(low, high):
            self.via_fill(level, x1, y1, x2, y2)

    def label(self, metal, text, x, y, pin=None):
        number = LAYERS[metal][0]
        self.cell.shapes(self.layout.layer(number, LABEL)).insert(pya.Text(text, pya.Trans(int(x), int(y))))
        if pin:
            self.cell.shapes(self.layout.layer(number, PIN)).insert(pya.Box(*pin))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            variant = self.layout.create_cell(name, self.library, params)
            if variant is None:
                raise DrawError(f"the library {self.library} has no PCell {name}")
            self.variants[key] = variant
        return self.variants[key]

    def place(self, variant, x, y):
        self.cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(int(x), int(y))))

    def shapes_of(self, variant, name):
        """Boxes of one layer in a PCell variant, in nm, without repeats."""
        found = set()
        for shape in variant.each_shape(self.indexes[name]):
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                box = shape.bbox()
                found.add((box.left, box.bottom, box.right, box.top))
        return sorted(found)
