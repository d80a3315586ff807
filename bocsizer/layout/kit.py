# SG13G2 drawing helpers

import math

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "TopMetal1": (126, 0),
    "TopVia1": (125, 0),
}
LABEL_PURPOSE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# Design rules used here
VIA = 0.19
VIA_SPACE = 0.22
VIA_ENDCAP = 0.05
METAL_MIN_AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144}
CONT = 0.16
CONT_SPACE = 0.18
CONT_POLY_ENCLOSURE = 0.07
GRID = 0.005

# Via arrays and the top via
VIA_ARRAY_SPACE = 0.29
VIA_ARRAY_LIMIT = 3
TOP_VIA = 0.42
TOP_VIA_SPACE = 0.42
TOP_VIA_METAL5_ENCLOSURE = 0.10
TOP_VIA_TOP_METAL_ENCLOSURE = 0.42
LEVELS = METALS + ["TopMetal1"]
CUTS = VIAS + ["TopVia1"]


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name, layout=None):
        """A cell to draw in; pass the layout of a parent cell to draw a child in it."""
        if layout is None:
            layout = db.Layout()
            layout.technology_name = "sg13g2"
            layout.dbu = 0.001
        self.layout = layout
        self.top = self.layout.create_cell(name)

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def box(self, name, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(name)).insert(box)
        return box

    def label(self, name, text, x, y):
        self.top.shapes(self.layer(name, LABEL_PURPOSE)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def pcell(self, device, params, x, y, rotation=0):
        cell = self.layout.create_cell(device, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError(f"the SG13_dev library has no PCell {device}")
        trans = db.DCplxTrans(1, rotation, False, db.DVector(snap(x), snap(y)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return Placed(self, cell, trans)

    def via_array(self, via, x1, y1, x2, y2):
        """Fill a box with as many vias of one kind as fit at minimum pitch."""
        pitch = VIA + VIA_SPACE
        nx = max(1, int((x2 - x1 - VIA) / pitch + 1e-9) + 1)
        ny = max(1, int((y2 - y1 - VIA) / pitch + 1e-9) + 1)
        x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + VIA) / 2
        y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + VIA) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box(via, x, y, x + VIA, y + VIA)

    def stack(self, x, y, lower, upper, width=None, height=None):
        """Stack vias from one metal to another over a box centred at x, y, with pads on every metal between."""
        first, last = METALS.index(lower), METALS.index(upper)
        width = width or VIA + 2 * VIA_ENDCAP
        height = height or VIA + 2 * VIA_ENDCAP
        side = max(width, height, math.sqrt(0.144))
        for k in range(first, last + 1):
            metal = METALS[k]
            if k in (first, last):
                w, h = width, height
            else:
                w = h = side
            self.box(metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        for k in range(first, last):
            inner_w = width - 2 * VIA_ENDCAP
            inner_h = height - 2 * VIA_ENDCAP
            self.via_array(VIAS[k], x - inner_w / 2, y - inner_h / 2, x + inner_w / 2, y + inner_h / 2)

    def via_field(self, via, x1, y1, x2, y2):
        """Fill a box with vias of one kind on the grid and return their count.

        An array of more than 3 by 3 keeps the wider array space in the direction that loses fewer vias.
        """
        if via == "TopVia1":
            size, space, wide = TOP_VIA, TOP_VIA_SPACE, TOP_VIA_SPACE
        else:
            size, space, wide = VIA, VIA_SPACE, VIA_ARRAY_SPACE

        def count(length, gap):
            if length < size - 1e-9:
                return 0
            return int((length - size) / (size + gap) + 1e-9) + 1

        nx, ny = count(x2 - x1, space), count(y2 - y1, space)
        gap_x = gap_y = space
        if nx > VIA_ARRAY_LIMIT and ny > VIA_ARRAY_LIMIT:
            wide_x, wide_y = count(x2 - x1, wide), count(y2 - y1, wide)
            if nx * wide_y >= wide_x * ny:
                ny, gap_y = wide_y, wide
            else:
                nx, gap_x = wide_x, wide
        if nx == 0 or ny == 0:
            raise RuntimeError(f"no {via} fits in ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")

        # Put the first via on the grid so that every via keeps its exact size
        x0 = snap((x1 + x2) / 2 - (nx * size + (nx - 1) * gap_x) / 2)
        y0 = snap((y1 + y2) / 2 - (ny * size + (ny - 1) * gap_y) / 2)
        layer = self.layer(via)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * (size + gap_x), y0 + j * (size + gap_y)
                self.top.shapes(layer).insert(db.DBox(x, y, x + size, y + size))
        return nx * ny

    def cut(self, lower, below, above=None):
        """Fill the overlap of a box on one level and a box on the next (DBoxes) with vias, inside both enclosures."""
        above = above or below
        k = LEVELS.index(lower)
        if LEVELS[k + 1] == "TopMetal1":
            inner, outer = TOP_VIA_METAL5_ENCLOSURE, TOP_VIA_TOP_METAL_ENCLOSURE
        else:
            inner = outer = VIA_ENDCAP
        field = below.enlarged(-inner, -inner) & above.enlarged(-outer, -outer)
        if field.empty():
            raise RuntimeError(f"{lower} and {LEVELS[k + 1]} do not overlap enough for a via")
        return self.via_field(CUTS[k], field.left, field.bottom, field.right, field.top)

    def plates(self, lower, upper, x1, y1, x2, y2):
        """Draw one box on every level from lower to upper and join them with vias."""
        first, last = LEVELS.index(lower), LEVELS.index(upper)
        for k in range(first, last + 1):
            box = self.box(LEVELS[k], x1, y1, x2, y2)
        for k in range(first, last):
            self.cut(LEVELS[k], box)
        return box

    def write(self, path):
        self.layout.write(str(path))


class Placed:
    def __init__(self, canvas, cell, trans):
        self.canvas = canvas
        self.cell = cell
        self.trans = trans

    def boxes(self, name):
        """The placed cell's shapes on one layer, as boxes in the top cell's microns."""
        layer = self.canvas.layer(name)
        found = []
        for it in self.cell.begin_shapes_rec(layer):
            shape = it.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                box = shape.dbbox().transformed(it.dtrans())
                found.append(box.transformed(self.trans))
        return sorted(found, key=lambda b: (b.left, b.bottom))

    def bbox(self, name):
        box = db.DBox()
        for b in self.boxes(name):
            box += b
        return box


class Switch:
    """An sg13_lv_nmos with its gate brought out on Metal2 and its strips padded for Via1."""

    def __init__(self, canvas, x, y, w_um, l_um, fingers):
        self.canvas = canvas
        self.device = canvas.pcell("nmos", {"w": f"{w_um}u", "l": f"{l_um}u", "ng": fingers}, x, y)
        self.active = self.device.bbox("Activ")
        self.strips = [b for b in self.device.boxes("Metal1")]
        self.gates = self.device.boxes("GatPoly")
        if len(self.strips) != fingers + 1 or len(self.gates) != fingers:
            raise RuntimeError(f"nmos PCell drew {len(self.strips)} strips and {len(self.gates)} gates for {fingers} fingers")

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    def tap_strips(self, strips, y):
        """Pad each strip for one Via1 at height y."""
        half = (VIA + 2 * VIA_ENDCAP) / 2
        for strip in strips:
            cx = strip.center().x
            self.canvas.box("Metal1", cx - half, y - half, cx + half, y + half)
            self.canvas.box("Via1", cx - VIA / 2, y - VIA / 2, cx + VIA / 2, y + VIA / 2)

    def gate(self, stub_to):
        """Join the fingers with a poly bar below the active and run a Metal2 stub down to stub_to."""
        c = self.canvas
        bottom = self.gates[0].bottom
        bar_top, bar_bottom = bottom, bottom - 0.30
        c.box("GatPoly", self.gates[0].left, bar_bottom, self.gates[-1].right, bar_top)
        cx = self.gates[len(self.gates) // 2].center().x
        cy = (bar_top + bar_bottom) / 2
        c.box("GatPoly", cx - 0.15, bar_bottom, cx + 0.15, bar_top)
        c.box("Cont", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)
        c.box("Metal1", cx - 0.18, cy - 0.13, cx + 0.18, cy + 0.13)
        c.box("Via1", cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)
        c.box("Metal2", cx - 0.15, stub_to, cx + 0.15, cy + 0.145)
        return cx


def tap(canvas, x, y):
    """A ptap1 whose Metal1 centre lies at x, y, with a Via1 up to Metal2."""
    placed = canvas.pcell("ptap1", {}, x - 0.39, y - 0.39)
    canvas.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    return placed
