"""Draws basim_core (capacitor array, switches and local gates) from the SG13G2 PCells."""
import os
import sys

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Device sizes, in step with circuits/basim_core.sp
STACK_UNIT = 9.08       # C1..C4, four units each (4 x 125.1 fF)
STACK_UNITS = 4
COMP_SIDE = 2.15        # C1', C3'
STEP_SIDE = 1.14        # along the strip
STEP_WIDTH = 1.15       # across it: 1.14 um square is 1.2996 um2, under the 1.30 um2 of MIM.f
STEP_GROUPS = [("fixed", 18), ("trim0", 2), ("trim1", 4), ("trim2", 8)]

# Array grid
PITCH = 11.28           # row pitch, 1 um between bottom plates of different nets
COLUMN_PITCH = 14.0     # room for a grounded TopMetal1 line between top plates
M5_OVER_MIM = 0.6
STEP_PITCH = 1.75       # step units along a strip, MIM space 0.6
STRIP_TM1 = 2.0         # strip top metal, wide enough for TopVia2
STRIP_PITCH = 3.7
STRIP_EAST = -6.0       # centre of the strip next to column 0

# Column order of the stack: the P half (C1, C2) and the N half (C3, C4) share
# their centroid, and the N half is the mirror image of the P half.
COLUMNS = ["c1", "c4", "c4", "c1", "c3", "c2", "c2", "c3"]
MAIN_ROWS = [1, 2]
AXIS = 3.5 * COLUMN_PITCH + STACK_UNIT / 2

# South and north routing
O_BUS_Y = -5.0
O_SHIELD_Y = -11.0
OUT_PAIR_Y = {"outn": -15.0, "outp": -19.0}
G_PORT_Y = row_y_top = 4 * PITCH + 8.0

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "metal2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "mim": (36, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "vmim": (129, 0),
    "topvia2": (133, 0), "topmetal2": (134, 0),
}
LABEL_DATATYPE = 25

# Net names of the N half, seen from the P half
MIRROR_NET = {"o1": "o3", "x1": "x3", "gn": "gp", "outp": "outn", "c1": "c3", "c2": "c4",
              "fp_fixed": "fn_fixed", "fp_trim0": "fn_trim0", "fp_trim1": "fn_trim1",
              "fp_trim2": "fn_trim2", "c1c": "c3c"}
MIRROR_NET.update({value: key for key, value in list(MIRROR_NET.items())})

CAP_NETS = {"c1": ("o1", "x1"), "c2": ("gn", "x1"), "c3": ("o3", "x3"), "c4": ("gp", "x3")}

# Via rules: size, space, enclosure below and above
VIAS = {
    "via1": (0.19, 0.29, "metal1", "metal2", 0.05),
    "via2": (0.19, 0.29, "metal2", "metal3", 0.05),
    "via3": (0.19, 0.29, "metal3", "metal4", 0.05),
    "via4": (0.19, 0.29, "metal4", "metal5", 0.05),
    "topvia1": (0.42, 0.42, "metal5", "topmetal1", 0.42),
    "topvia2": (0.9, 1.06, "topmetal1", "topmetal2", 0.55),
}


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}

    def layer(self, name, datatype=None):
        number, base = LAYERS[name]
        return self.layout.layer(number, base if datatype is None else datatype)

    def box(self, name, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(name)).insert(box)

    def label(self, name, text, x, y):
        self.top.shapes(self.layer(name, LABEL_DATATYPE)).insert(pya.DText(text, x, y))

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            values = {name: str(value) for name, value in params.items()}
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", values)
        return self.pcells[key]

    def place(self, cell, x, y, mirror=False, rotation=0):
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def via(self, name, x1, y1, x2, y2):
        """Fills a rectangle with vias and covers it with both metals."""
        size, space, below, above, enclosure = VIAS[name]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = round(((x1 + x2) - (columns - 1) * pitch - size) / 2, 3)
        y0 = round(((y1 + y2) - (rows - 1) * pitch - size) / 2, 3)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.box(name, x, y, x + size, y + size)
        self.box(below, x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure)
        self.box(above, x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure)


class Half:
    """Draws into one half: the P half as given, the N half mirrored about AXIS."""

    def __init__(self, drawing, mirrored):
        self.drawing = drawing
        self.mirrored = mirrored

    def x(self, value):
        return 2 * AXIS - value if self.mirrored else value

    def net(self, name):
        return MIRROR_NET.get(name, name) if self.mirrored else name

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(layer, self.x(x1), y1, self.x(x2), y2)

    def via(self, name, x1, y1, x2, y2):
        self.drawing.via(name, self.x(x1), y1, self.x(x2), y2)

    def label(self, layer, text, x, y):
        self.drawing.label(layer, self.net(text), self.x(x), y)

    def place(self, cell, x, y, mirror=False, rotation=0):
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        if self.mirrored:
            trans = pya.DCplxTrans(1.0, 180, True, 2 * AXIS, 0) * trans
        self.drawing.top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def column_x(column):
    return column * COLUMN_PITCH


def row_y(row):
    return row * PITCH


def draw_array(drawing):
    unit = drawing.pcell("cmim", w=f"{STACK_UNIT}u", l=f"{STACK_UNIT}u")
    top_inset = 0.13

    # dummy ring, both plates on vss
    ring_columns = range(-3, 11)
    for column in ring_columns:
        for row in (0, 3):
            drawing.place(unit, column_x(column), row_y(row))
    for row in MAIN_ROWS:
        for column in (-3, 10):
            drawing.place(unit, column_x(column), row_y(row))
    left = column_x(-3)
    right = column_x(10) + STACK_UNIT
    for row in (0, 3):
        y = row_y(row)
        drawing.box("metal5", left - M5_OVER_MIM, y - M5_OVER_MIM, right + M5_OVER_MIM,
                    y + STACK_UNIT + M5_OVER_MIM)
        drawing.box("topmetal1", left + top_inset, y + top_inset, right - top_inset,
                    y + STACK_UNIT - top_inset)
    for x in (left, column_x(10)):
        drawing.box("metal5", x - M5_OVER_MIM, -M5_OVER_MIM, x + STACK_UNIT + M5_OVER_MIM,
                    row_y(3) + STACK_UNIT + M5_OVER_MIM)
        drawing.box("topmetal1", x + top_inset, top_inset, x + STACK_UNIT - top_inset,
                    row_y(3) + STACK_UNIT - top_inset)
    # plates tied at the four corners, outside the MIMs
    for x in (left + STACK_UNIT + 0.3, right - STACK_UNIT - 0.3 - 1.0):
        for y in (row_y(0) + 3.0, row_y(3) + 3.0):
            drawing.via("topvia1", x, y, x + 1.0, y + 3.0)
    drawing.label("topmetal1", "vss", left + 4.0, row_y(0) + 4.0)

    # grounded lines between top plates of different nets
    shield = 1.64
    # Metal5 ones between bottom plates keep the x1 and x3 buses out of sight of the top plates
    for column in range(1, 8):
        if COLUMNS[column] != COLUMNS[column - 1]:
            gap = column_x(column) - (COLUMN_PITCH - STACK_UNIT) / 2
            drawing.box("metal5", gap - 0.75, row_y(0), gap + 0.75, row_y(3))

    # o1 beside o3 needs none, because both float in pd and join the outputs in p2
    for column in range(0, 8):
        if column > 0 and COLUMNS[column] == COLUMNS[column - 1]:
            continue
        if column == 4:
            continue
        gap = column_x(column) - (COLUMN_PITCH - STACK_UNIT) / 2
        drawing.box("topmetal1", gap - shield / 2, row_y(0) + 8.0, gap + shield / 2,
                    row_y(3) + 1.0)
    gap = column_x(8) - (COLUMN_PITCH - STACK_UNIT) / 2
    drawing.box("topmetal1", gap - shield / 2, row_y(0) + 8.0, gap + shield / 2, row_y(3) + 1.0)

    # grounded line between the o1/o3 buses and the output pair, tied up to the ring
    first = column_x(0) + STACK_UNIT / 2 - 3.0
    last = column_x(7) + STACK_UNIT / 2 + 3.0
    drawing.box("topmetal2", first, O_SHIELD_Y, last, O_SHIELD_Y + 2.0)
    drawing.box("topmetal2", AXIS - 1.0, O_SHIELD_Y, AXIS + 1.0, row_y(0) + 5.0)
    drawing.via("topvia2", AXIS - 0.45, row_y(0) + 3.0, AXIS + 0.45, row_y(0) + 3.9)

    # stack units, two per column
    for column, cap in enumerate(COLUMNS):
        for row in MAIN_ROWS:
            drawing.place(unit, column_x(column), row_y(row))


def draw_half(half):
    drawing = half.drawing
    top_inset = 0.13
    bottom = row_y(1) - M5_OVER_MIM
    top = row_y(2) + STACK_UNIT + M5_OVER_MIM

    # bottom plate of x1: west step region and C1 column 0 as one plate
    half.box("metal5", column_x(-2) - M5_OVER_MIM, bottom, column_x(0) + STACK_UNIT + M5_OVER_MIM,
             top)
    # other x1 columns (3, then 5 and 6)
    half.box("metal5", column_x(3) - M5_OVER_MIM, bottom, column_x(3) + STACK_UNIT + M5_OVER_MIM,
             top)
    half.box("metal5", column_x(5) - M5_OVER_MIM, bottom, column_x(6) + STACK_UNIT + M5_OVER_MIM,
             top)

    # x1 bus on Metal4, out to the west switches; x3's runs under the other row
    bus_y = row_y(1 if half.mirrored else 2) + 3.0
    bus_h = 2.0
    half.box("metal4", column_x(-4), bus_y, column_x(6) + 7.0, bus_y + bus_h)
    for x in (column_x(-1), column_x(3) + 2.0, column_x(5) + 2.0, column_x(6) + 2.0):
        half.via("via4", x, bus_y, x + 5.0, bus_y + bus_h)
    half.label("metal4", "x1", column_x(-4) + 1.0, bus_y + bus_h / 2)

    # top plates of C1 (o1, columns 0 and 3) and C2 (gn, columns 5 and 6)
    for first, last in ((0, 0), (3, 3), (5, 6)):
        half.box("topmetal1", column_x(first) + top_inset, row_y(1) + top_inset,
                 column_x(last) + STACK_UNIT - top_inset, row_y(2) + STACK_UNIT - top_inset)


def draw_steps(half):
    """Step units and C1' on the x1 plate, west of column 0."""
    drawing = half.drawing
    step = drawing.pcell("cmim", w=f"{STEP_WIDTH}u", l=f"{STEP_SIDE}u")
    comp = drawing.pcell("cmim", w=f"{COMP_SIDE}u", l=f"{COMP_SIDE}u")
    region_bottom = row_y(1)
    region_top = row_y(2) + STACK_UNIT
    strips = [("fixed", 9), ("fixed", 9), ("trim2", 8), ("trim1", 4), ("trim0", 2)]
    tracks = {"trim1": 16.0, "trim0": 20.0, "trim2": 24.0, "fixed": 28.0}
    west_end = column_x(-3) - 3.0
    for index, (group, count) in enumerate(strips):
        centre = STRIP_EAST - index * STRIP_PITCH
        first = region_bottom + 0.5
        if group == "trim0":
            first = 20.0
        for unit in range(count):
            y = first + unit * STEP_PITCH
            half.place(step, centre - STEP_WIDTH / 2, y)
        strip_bottom = region_bottom + 0.2 if group != "trim0" else first - 0.38
        half.box("topmetal1", centre - STRIP_TM1 / 2, strip_bottom, centre + STRIP_TM1 / 2,
                 region_top - 0.2)
        # exit to the plate drivers on TopMetal2, west over the dummy column
        track = tracks[group]
        half.via("topvia2", centre - 0.45, track + 0.55, centre + 0.45, track + 1.45)
        half.box("topmetal2", west_end, track, centre + 0.95, track + 2.0)

    # C1' at the foot of the last strip, its top plate taken south to outn
    centre = STRIP_EAST - 4 * STRIP_PITCH
    y = region_bottom
    half.place(comp, centre - COMP_SIDE / 2, y)
    middle = y + COMP_SIDE / 2
    half.box("topmetal1", centre - 0.95, middle - 0.95, centre + 0.95, middle + 0.95)
    half.via("topvia2", centre - 0.45, middle - 0.45, centre + 0.45, middle + 0.45)
    net = half.net("outn")
    line = OUT_PAIR_Y[net]
    other = min(y for name, y in OUT_PAIR_Y.items() if name != net)
    if line > other:
        half.box("topmetal2", centre - 1.0, line, centre + 1.0, middle + 0.95)
    else:
        # the southern line: under the other one on TopMetal1
        upper = other + 2.0 + 2.0 + 1.0
        lower = line + 1.0
        half.box("topmetal2", centre - 1.0, upper - 1.0, centre + 1.0, middle + 0.95)
        half.via("topvia2", centre - 0.45, upper - 0.45, centre + 0.45, upper + 0.45)
        half.box("topmetal1", centre - 1.0, lower - 1.0, centre + 1.0, upper + 1.0)
        half.via("topvia2", centre - 0.45, lower - 0.45, centre + 0.45, lower + 0.45)


def draw_south(half):
    """o1 from columns 0 and 3 to its bus south of the ring."""
    for column in (0, 3):
        centre = column_x(column) + STACK_UNIT / 2
        half.via("topvia2", centre - 0.45, row_y(1) + 1.0, centre + 0.45, row_y(1) + 1.9)
        half.box("topmetal2", centre - 1.0, O_BUS_Y, centre + 1.0, row_y(1) + 2.4)
    half.box("topmetal2", column_x(0) + STACK_UNIT / 2 - 1.0, O_BUS_Y,
             column_x(3) + STACK_UNIT / 2 + 1.0, O_BUS_Y + 2.0)
    half.label("topmetal2", "o1", column_x(0) + STACK_UNIT / 2, O_BUS_Y + 1.0)


def draw_north(half):
    """gn from columns 5 and 6 north over the ring, shielded on both sides."""
    centre = column_x(5) + COLUMN_PITCH / 2 + STACK_UNIT / 2
    half.via("topvia2", centre - 1.4, row_y(2) + STACK_UNIT - 3.0, centre + 1.4,
             row_y(2) + STACK_UNIT - 1.0)
    half.box("topmetal2", centre - 1.5, row_y(2) + STACK_UNIT - 3.5, centre + 1.5, G_PORT_Y)
    half.label("topmetal2", "gn", centre, G_PORT_Y - 1.0)
    for side in (-1, 1):
        x = centre + side * 5.0
        half.box("topmetal2", x - 1.0, row_y(3) - 0.13, x + 1.0, G_PORT_Y)
        half.via("topvia2", x - 0.45, row_y(3) + 1.0, x + 0.45, row_y(3) + 1.9)


def build(path):
    drawing = Drawing("basim_core")
    draw_array(drawing)
    for mirrored in (False, True):
        half = Half(drawing, mirrored)
        draw_half(half)
        draw_steps(half)
        draw_south(half)
        draw_north(half)
    # output pair, full width, south of the o1 and o3 buses
    for net, y in OUT_PAIR_Y.items():
        drawing.box("topmetal2", column_x(-2), y, column_x(10), y + 2.0)
        drawing.label("topmetal2", net, AXIS, y + 1.0)
    drawing.layout.write(path)


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/basim_core.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    build(output)
