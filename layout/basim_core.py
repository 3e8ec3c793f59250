"""Draws basim_core (capacitor array, switches and local gates) from the SG13G2 PCells."""
import math
import os
import sys

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Device sizes, in step with circuits/basim_core.sp
STACK_UNIT = 9.08       # C1..C4, four units each (4 x 125.1 fF)
STACK_UNITS = 4
COMP_MIM = (2.0, 1.33)  # C1', C3' (w, l), wide enough to hold the TopVia2 of its strap
STEP_SIDE = 1.14        # along the strip
STEP_WIDTH = 1.15       # across it: 1.14 um square is 1.2996 um2, under the 1.30 um2 of
                        # MIM.f, and 1.311 um2 still matches the schematic's 1.14 um within 1 %
FIXED_WIDTH = 1.25      # fixed units, 1.08 trim units each
STEP_GROUPS = [("fixed", 4), ("trim0", 2), ("trim1", 4), ("trim2", 8)]

# Transistors: (w, l, fingers) in um, as in circuits/basim_core.sp
STACK_N = (3, 0.35, 2)      # xsn1, xsn3
STACK_P = (6, 0.13, 2)      # xsp1, xsp3
SHORT_N = (8, 0.35, 2)      # xon
SHORT_P = (24, 0.13, 4)     # xop
SHORT_P_BODY = "vcm"
COMP_MOS = (6.36, 0.13, 4) # a replica NMOS beside C1' (C3'), gate on x1, source and drain on outn
RESET_N = (8, 0.35, 2)      # xrn_gn, xrn_gp
RESET_P = (16, 0.13, 4)     # xrp_gn, xrp_gp
DAC_N = (4, 0.25, 1)        # xdn1, xdn3
DAC_P = (8, 0.13, 1)        # xdp1, xdp3
DAC_ZN = (18, 0.35, 6)      # xdzn1, xdzn3
DAC_ZP = (12, 0.13, 2)      # xdzp1, xdzp3
DUMMY_N = (1.5, 0.25, 1)    # xdn1_dummy, xdn3_dummy
DUMMY_P = (4, 0.13, 1)      # xdp1_dummy, xdp3_dummy
PLATE_N = (2, 0.35, 1)      # plate drive switches
PLATE_P = (4, 0.13, 1)
INV_N = (0.5, 0.13, 1)      # basim_core_inv
INV_P = (1, 0.13, 1)
BUF_N = (2, 0.13, 1)        # basim_core_buf_inv
BUF_P = (4, 0.13, 1)
NAND2_N = (1, 0.13, 1)      # basim_core_nand2
NAND2_P = (1, 0.13, 1)
BUF_NAND2_N = (4, 0.13, 1)  # basim_core_buf_nand2
BUF_NAND2_P = (4, 0.13, 1)
NAND4_N = (2, 0.13, 1)      # basim_core_nand4
NAND4_P = (1, 0.13, 1)

# Array grid
PITCH = 11.28           # row pitch, 1 um between bottom plates of different nets
X_BUS_WIDTH = 0.3       # narrow, because every fF on x1 slows the settling
X_BUS_OFFSET = 1.0      # off the ring's Metal5, which is grounded
RING_GAP = 2.72         # ring rows as far from the stack rows as the columns are apart
COLUMN_PITCH = 14.0     # room for a grounded TopMetal1 line between top plates
M5_OVER_MIM = 0.6
STEP_PITCH = 1.75       # step units along a strip, MIM space 0.6
STRIP_TM1 = 2.0         # strip top metal, wide enough for TopVia2
STRIP_PITCH = 3.7
STRIP_EAST = -6.0       # centre of the strip next to column 0
STRIP_COUNT = 4
COMP_NECK = 0.3         # x1 from the bar to the island under C1'
COMP_DROP_X = -4.0      # C1' strap down to outn, east of the x1 riser

# Column order of the stack: the P half (C1, C2) and the N half (C3, C4) share
# their centroid, and the N half is the mirror image of the P half. C1 (C3) takes
# two neighbouring columns, so o1 (o3) needs no bus of its own.
COLUMNS = ["c4", "c1", "c1", "c4", "c2", "c3", "c3", "c2"]
TOP_NET = {"c1": "o1", "c2": "gn", "c3": "o3", "c4": "gp"}
BOTTOM_NET = {"c1": "x1", "c2": "x1", "c3": "x3", "c4": "x3"}
# Neighbours that need no grounded line between them: both float in pd and join the
# outputs in p2, or both are amplifier inputs.
UNSHIELDED = [{"o1", "o3"}, {"gn", "gp"}]
MAIN_ROWS = [1, 2]
AXIS = 3.5 * COLUMN_PITCH + STACK_UNIT / 2

# South and north routing
O_DROP_Y = -RING_GAP - 3.0
OUT_PAIR_Y = {"outn": -15.0, "outp": -19.0}
SOUTH_START = -182.0
SOUTH_END = 40.0
GATE_START = -180.0
G_PORT_Y = 57.1

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "metal2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "mim": (36, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "vmim": (129, 0),
    "topvia2": (133, 0), "topmetal2": (134, 0),
}
LABEL_DATATYPE = 25

# Net names of the N half, seen from the P half
MIRROR_NET = {"o1": "o3", "x1": "x3", "gn": "gp", "outp": "outn", "fp_fixed": "fn_fixed",
              "fp_trim0": "fn_trim0", "fp_trim1": "fn_trim1", "fp_trim2": "fn_trim2"}
MIRROR_NET.update({value: key for key, value in list(MIRROR_NET.items())})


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
        self.output_taps = []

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


class Row:
    """Devices in slots along a row, each with straight lanes from its terminals.

    A slot holds a source lane, a gate lane, the device and a drain lane, then
    the well tap of a PMOS with its own lane; spread widens the gate lane's
    clearance where the gate must not see the source and drain. A joined device (the C1'
    replica) has its source and drain on one lane east of it and its gate lane and gate
    bar held well off them, because the gate to source and drain wiring counts against the
    coupling rows. Lanes sit on a 1 um grid and run
    straight to the Metal4 tracks of a band, on Metal3 (offset 0.04 um) or, for
    the rows under a band, on Metal2 (offset 0.54 um), so lanes of two rows that
    share a band never meet.
    """

    def __init__(self, half, x, y, band, layer):
        self.half = half
        self.cursor = x
        self.y = y
        self.band = band
        self.layer = layer
        self.grid = 0.04 if layer == "metal3" else 0.54

    def snap(self, x):
        return self.grid + math.ceil(x - self.grid - 1e-6)

    def lane(self, net, x, y):
        self.band.lanes.append((net, self.half.x(x), y, self.layer))

    def pad(self, x, y, height=0.29, metal1=True):
        """Metal1 (or Metal2) up to the lane's layer at one point."""
        half = self.half
        if metal1:
            half.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            half.box("metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        half.box("metal2", x - 0.145, y - height / 2, x + 0.145, y + height / 2)
        if self.layer == "metal3":
            half.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            half.box("metal3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def mos(self, kind, size, drain, gate, source, body, tap=True, spread=1.0, joined=False):
        w, l, ng = size
        half = self.half
        drawing = half.drawing
        cell = drawing.pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        dbu = drawing.layout.dbu

        def centres(layer):
            region = pya.Region(cell.begin_shapes_rec(drawing.layer(layer))).merged()
            return sorted((polygon.bbox().center().x * dbu) for polygon in region.each())

        active = pya.Region(cell.begin_shapes_rec(drawing.layer("activ"))).bbox()
        finger = active.height() * dbu
        width = active.width() * dbu
        strips = centres("metal1")
        fingers = centres("gatpoly")
        y = self.y
        source_lane = self.snap(self.cursor + 0.3)
        gate_lane = source_lane + (0.0 if joined else spread)
        left = gate_lane + (8.0 if joined else 0.5)
        if not joined:
            drain_lane = self.snap(left + width + 0.45 + spread - 1.0)
        half.place(cell, left, y)

        # gate bar with a contact over every finger, out to the gate lane
        top = y + finger + 0.18
        if joined:
            # the bar lifted off the ends of the source and drain strips
            top += 3.0
            for centre in fingers:
                half.box("gatpoly", left + centre - l / 2, y + finger, left + centre + l / 2, top)
        half.box("gatpoly", left + fingers[0] - 0.15, top, left + fingers[-1] + 0.15, top + 0.36)
        for centre in fingers:
            half.box("cont", left + centre - 0.08, top + 0.1, left + centre + 0.08, top + 0.26)
        half.box("metal1", gate_lane - 0.145, top + 0.05, left + fingers[-1] + 0.13, top + 0.31)
        self.pad(gate_lane, top + 0.18, height=0.6)
        self.lane(gate, gate_lane, top + 0.18)

        # sources strapped below the active area, and the drains as well when joined, so
        # that no strap crosses the gates
        sources = strips if joined else strips[0::2]
        for centre in sources:
            half.box("metal1", left + centre - 0.08, y - 0.6, left + centre + 0.08, y)
            half.box("via1", left + centre - 0.095, y - 0.55, left + centre + 0.095, y - 0.36)
            half.box("metal1", left + centre - 0.145, y - 0.6, left + centre + 0.145, y - 0.31)
        if joined:
            # source and drain on one lane east of the device, so that the track of that
            # net starts east of the gate lane and never crosses it
            drain_lane = self.snap(left + width + 0.45)
            half.box("metal2", left + sources[0] - 0.145, y - 0.6, drain_lane + 0.145, y - 0.31)
            self.pad(drain_lane, y - 0.455, metal1=False)
            self.lane(drain, drain_lane, y - 0.455)
        else:
            half.box("metal2", source_lane - 0.145, y - 0.6, left + sources[-1] + 0.145,
                     y - 0.31)
            self.pad(source_lane, y - 0.455, metal1=False)
            self.lane(source, source_lane, y - 0.455)

        # drains strapped across the middle
        middle = y + finger / 2
        for centre in ([] if joined else strips[1::2]):
            half.box("via1", left + centre - 0.095, middle - 0.095, left + centre + 0.095,
                     middle + 0.095)
            half.box("metal1", left + centre - 0.145, middle - 0.145, left + centre + 0.145,
                     middle + 0.145)
        if not joined:
            half.box("metal2", left + strips[1] - 0.145, middle - 0.145, drain_lane + 0.145,
                     middle + 0.145)
            self.pad(drain_lane, middle, metal1=False)
            self.lane(drain, drain_lane, middle)
        self.cursor = drain_lane + 0.7

        if kind == "pmos" and not tap:
            # the well runs on into the next PMOS slot, which ends in a tap
            half.box("nwell", left - 0.31, y - 0.31, drain_lane + 3.0, y + finger + 0.31)
        elif kind == "pmos":
            # own well and tap, on the body net
            tap_cell = drawing.pcell("ntap1", w="1u", l="1u")
            tap_lane = drain_lane + 1.0
            tap_y = y + max(0.0, (finger - 1.0) / 2)
            half.place(tap_cell, tap_lane - 0.5, tap_y)
            self.pad(tap_lane, tap_y + 0.5, height=0.6)
            self.lane(body, tap_lane, tap_y + 0.5)
            half.box("nwell", left - 0.31, min(y, tap_y) - 0.31, tap_lane + 0.81,
                     max(y + finger, tap_y + 1.0) + 0.31)
            self.cursor = tap_lane + 0.81 + 1.0
        elif body != "vss":
            raise ValueError(f"NMOS body on {body}: only vss is drawn")

    def ntap(self, body, height):
        """Tap closing a run of PMOS slots drawn with tap=False."""
        half = self.half
        tap = half.drawing.pcell("ntap1", w="1u", l="1u")
        lane = self.snap(self.cursor + 0.8)
        half.place(tap, lane - 0.5, self.y)
        self.pad(lane, self.y + 0.5, height=0.6)
        self.lane(body, lane, self.y + 0.5)
        half.box("nwell", lane - 2.0, self.y - 0.31, lane + 0.81,
                 self.y + max(height, 1.0) + 0.31)
        self.cursor = lane + 0.81 + 1.2

    def ptap(self):
        half = self.half
        tap = half.drawing.pcell("ptap1")
        lane = self.snap(self.cursor + 0.7)
        half.place(tap, lane - 0.39, self.y)
        self.pad(lane, self.y + 0.39, height=0.5)
        self.lane("vss", lane, self.y + 0.39)
        self.cursor = lane + 0.39 + 1.0


class Band:
    """Metal4 tracks, one straight line per net, reached by Metal3 lanes and Metal5 risers."""

    PITCH = 0.8
    WIDTH = 0.3

    def __init__(self, drawing, top, tracks):
        self.drawing = drawing
        self.top = top
        self.tracks = tracks
        self.lanes = []
        self.risers = []

    def track_y(self, net):
        for index, nets in enumerate(self.tracks):
            if net in nets:
                return self.top - index * self.PITCH
        raise KeyError(f"no track for {net}")

    def riser(self, net, x, y_from):
        """A Metal5 line from y_from down or up to the net's track."""
        self.risers.append((net, x, y_from))

    def draw(self):
        drawing = self.drawing
        extents = {}
        for net, x, _, _ in self.lanes:
            low, high = extents.get(net, (x, x))
            extents[net] = (min(low, x), max(high, x))
        for net, x, _ in self.risers:
            low, high = extents.get(net, (x, x))
            extents[net] = (min(low, x), max(high, x))
        for nets in self.tracks:
            spans = sorted(extents[net] + (net,) for net in nets if net in extents)
            for (_, high, first), (low, _, second) in zip(spans, spans[1:]):
                if low - high < 1.0:
                    raise ValueError(f"{first} and {second} overlap on one track")
        if any(nets == SHIELD for nets in self.tracks):
            low = min(low for low, _ in extents.values()) - 0.3
            high = max(high for _, high in extents.values()) + 0.3
            tie = SHARED_RISERS["vss"]
            for index, nets in enumerate(self.tracks):
                if nets == SHIELD:
                    y = self.top - index * self.PITCH
                    drawing.box("metal4", low, y - self.WIDTH / 2, high, y + self.WIDTH / 2)
                    drawing.via("via4", tie - 0.1, y - 0.1, tie + 0.1, y + 0.1)
        for net, (low, high) in extents.items():
            y = self.track_y(net)
            drawing.box("metal4", low - 0.3, y - self.WIDTH / 2, high + 0.3, y + self.WIDTH / 2)
            if net in PORTS:
                drawing.label("metal4", net, low - 0.2, y)

        # lanes, each to its own track
        for net, x, y, layer in self.lanes:
            track = self.track_y(net)
            drawing.box(layer, x - 0.11, min(y, track), x + 0.11, max(y, track))
            if layer == "metal2":
                drawing.box("metal2", x - 0.145, track - 0.145, x + 0.145, track + 0.145)
                drawing.box("via2", x - 0.095, track - 0.095, x + 0.095, track + 0.095)
                drawing.box("metal3", x - 0.145, track - 0.25, x + 0.145, track + 0.25)
            drawing.box("metal3", x - 0.145, track - 0.145, x + 0.145, track + 0.145)
            drawing.box("via3", x - 0.095, track - 0.095, x + 0.095, track + 0.095)
            drawing.box("metal4", x - 0.145, track - 0.145, x + 0.145, track + 0.145)
        for layer in ("metal2", "metal3"):
            spans = sorted((x, min(y, self.track_y(net)), max(y, self.track_y(net)), net)
                           for net, x, y, lane_layer in self.lanes if lane_layer == layer)
            for index, (x, low, high, net) in enumerate(spans):
                for other_x, other_low, other_high, other in spans[index + 1:]:
                    if other_x - x > 0.5:
                        break
                    if other_low < high + 0.3 and low < other_high + 0.3 and other != net:
                        raise ValueError(f"lanes of {net} and {other} meet near x = {x:.2f}")
        for net, x, y_from in self.risers:
            track = self.track_y(net)
            # x1 and x3 narrow, because every fF on them slows the settling
            half_width = 0.15 if net in ("x1", "x3") else 0.25
            drawing.box("metal5", x - half_width, min(y_from, track) - half_width,
                        x + half_width, max(y_from, track) + half_width)
            drawing.via("via4", x - 0.1, track - 0.1, x + 0.1, track + 0.1)


def column_x(column):
    return column * COLUMN_PITCH


def row_y(row):
    """Rows 1 and 2 hold the stack; 0 and 3 are the ring's, set RING_GAP further out."""
    gap = {0: -RING_GAP, 3: RING_GAP}.get(row, 0.0)
    return row * PITCH + gap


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
        drawing.box("metal5", x - M5_OVER_MIM, row_y(0) - M5_OVER_MIM,
                    x + STACK_UNIT + M5_OVER_MIM, row_y(3) + STACK_UNIT + M5_OVER_MIM)
        drawing.box("topmetal1", x + top_inset, row_y(0) + top_inset, x + STACK_UNIT - top_inset,
                    row_y(3) + STACK_UNIT - top_inset)
    # a grounded plane north of the ring, under the shields of gn and gp
    drawing.box("topmetal1", left + top_inset, row_y(3) + STACK_UNIT - 1.0, right - top_inset,
                row_y(3) + STACK_UNIT + 4.0)

    # plates tied at the four corners, outside the MIMs
    for x in (left + STACK_UNIT + 0.3, right - STACK_UNIT - 0.3 - 1.0):
        for y in (row_y(0) + 3.0, row_y(3) + 3.0):
            drawing.via("topvia1", x, y, x + 1.0, y + 3.0)
    drawing.label("topmetal1", "vss", left + 4.0, row_y(0) + 4.0)

    # stack units, two per column
    for column in range(len(COLUMNS)):
        for row in MAIN_ROWS:
            drawing.place(unit, column_x(column), row_y(row))

    # plates: neighbouring columns on one net share a plate
    bottom = row_y(1) - M5_OVER_MIM
    top = row_y(2) + STACK_UNIT + M5_OVER_MIM
    for first, last, net in column_groups(BOTTOM_NET):
        drawing.box("metal5", column_x(first) - M5_OVER_MIM, bottom,
                    column_x(last) + STACK_UNIT + M5_OVER_MIM, top)
    for first, last, net in column_groups(TOP_NET):
        drawing.box("topmetal1", column_x(first) + top_inset, row_y(1) + top_inset,
                    column_x(last) + STACK_UNIT - top_inset, row_y(2) + STACK_UNIT - top_inset)

    # Grounded TopMetal1 lines between top plates that must not see each other. The step
    # plates at both ends count as fp and fn.
    tops = ["fp"] + [TOP_NET[cap] for cap in COLUMNS] + ["fn"]
    for column in range(len(COLUMNS) + 1):
        gap = column_x(column) - (COLUMN_PITCH - STACK_UNIT) / 2
        pair = {tops[column], tops[column + 1]}
        if len(pair) == 2 and pair not in UNSHIELDED:
            drawing.box("topmetal1", gap - 0.82, row_y(0) + 8.0, gap + 0.82, row_y(3) + 1.0)


def column_groups(nets):
    """(first, last, net) for each run of neighbouring columns on one net."""
    groups = []
    for column, cap in enumerate(COLUMNS):
        net = nets[cap]
        if groups and groups[-1][2] == net and groups[-1][1] == column - 1:
            groups[-1] = (groups[-1][0], column, net)
        else:
            groups.append((column, column, net))
    return groups


def draw_half(half):
    # Step region: x1 on a bar along its foot, and a column up each strip of units
    # (draw_steps), so that x1 has no plate where no unit stands
    west_strip = STRIP_EAST - (STRIP_COUNT - 1) * STRIP_PITCH - STEP_WIDTH / 2
    half.box("metal5", west_strip - M5_OVER_MIM, row_y(1) - M5_OVER_MIM,
             column_x(-1) + STACK_UNIT + M5_OVER_MIM, row_y(1) + 0.4)

    # x1 bus on Metal4 in the gap between the ring's south row and the stack, with a short
    # stub up into each x1 plate; x3's runs in the gap below the north row. Neither passes
    # under the other's plates, and neither runs under the grounded ring.
    drawing = half.drawing
    groups = [(first, last) for first, last, net in column_groups(BOTTOM_NET)
              if net == half.net("x1")]
    bus_y = x_bus_y(half)
    stubs = [half.x(STRIP_EAST - X_BUS_WIDTH / 2)]
    stubs += [column_x(first) + 2.0 for first, _ in groups]
    ends = stubs + [stub + X_BUS_WIDTH for stub in stubs]
    drawing.box("metal4", min(ends), bus_y, max(ends), bus_y + X_BUS_WIDTH)
    if half.mirrored:
        inside = (row_y(2) + STACK_UNIT - 3.0, row_y(2) + STACK_UNIT - 1.0)
    else:
        inside = (row_y(1) + 1.0, row_y(1) + 3.0)
    for x in stubs:
        drawing.box("metal4", x, min(bus_y, inside[0]), x + X_BUS_WIDTH,
                    max(bus_y + X_BUS_WIDTH, inside[1]))
        drawing.via("via4", x, inside[0], x + X_BUS_WIDTH, inside[1])
    half.label("metal4", "x1", STRIP_EAST, bus_y + X_BUS_WIDTH / 2)


def x_bus_y(half):
    """Lower edge of the x1 (x3) bus in the gap between the stack and the ring's south
    (north) row."""
    if half.mirrored:
        return row_y(3) - M5_OVER_MIM - X_BUS_OFFSET - X_BUS_WIDTH
    return row_y(0) + STACK_UNIT + M5_OVER_MIM + X_BUS_OFFSET


def group_centre(first, last):
    return (column_x(first) + column_x(last) + STACK_UNIT) / 2


def draw_steps(half):
    """Step units and C1' on their x1 plates, west of column 0."""
    drawing = half.drawing
    units = {width: drawing.pcell("cmim", w=f"{width}u", l=f"{STEP_SIDE}u")
             for width in (STEP_WIDTH, FIXED_WIDTH)}
    comp_width, comp_length = COMP_MIM
    comp = drawing.pcell("cmim", w=f"{comp_width}u", l=f"{comp_length}u")
    region_bottom = row_y(1)
    region_top = row_y(2) + STACK_UNIT
    counts = dict(STEP_GROUPS)
    strips = [("fixed", counts["fixed"]), ("trim2", counts["trim2"]), ("trim1", counts["trim1"]),
              ("trim0", counts["trim0"])]
    tracks = {"trim1": 16.0, "trim0": 20.0, "trim2": 24.0, "fixed": 28.0}
    west_end = column_x(-3) - 3.0
    for index, (group, count) in enumerate(strips):
        centre = STRIP_EAST - index * STRIP_PITCH
        width = FIXED_WIDTH if group == "fixed" else STEP_WIDTH
        first = region_bottom + 0.5
        if group == "trim0":
            first = 20.0
        for unit in range(count):
            y = first + unit * STEP_PITCH
            half.place(units[width], centre - width / 2, y)
        # the first column runs up to the top, where x3's stub comes down in the N half
        column_top = region_top + M5_OVER_MIM if index == 0 else y + STEP_SIDE + M5_OVER_MIM
        half.box("metal5", centre - width / 2 - M5_OVER_MIM, region_bottom - M5_OVER_MIM,
                 centre + width / 2 + M5_OVER_MIM, column_top)
        strip_bottom = region_bottom + 0.2 if group != "trim0" else first - 0.38
        half.box("topmetal1", centre - STRIP_TM1 / 2, strip_bottom, centre + STRIP_TM1 / 2,
                 region_top - 0.2)
        # exit to the plate drivers on TopMetal2, west over the dummy column
        track = tracks[group]
        half.via("topvia2", centre - 0.45, track + 0.55, centre + 0.45, track + 1.45)
        half.box("topmetal2", west_end, track, centre + 0.95, track + 2.0)

    # C1' west of the strips on its own island of x1, no wider than MIM.c asks, joined to the
    # bar by a neck along its head, away from the strap that takes its top plate south to outn
    centre = column_x(-2) + comp_width / 2
    y = region_bottom
    half.place(comp, centre - comp_width / 2, y)
    island = centre + comp_width / 2 + M5_OVER_MIM
    head = y + comp_length + M5_OVER_MIM
    half.box("metal5", island, head - COMP_NECK, STRIP_EAST - (STRIP_COUNT - 1) * STRIP_PITCH,
             head)
    # TopVia2 straight on the plate, with the least TopMetal1 that encloses it. What the
    # 1.33 um plate lacks of its 1.9 um lies over the island's own rim, not beyond it.
    top_edge = y + comp_length
    pad = top_edge - 0.5 - 0.45
    half.box("topmetal1", centre - 0.95, top_edge - 1.9, centre + 0.95, top_edge)
    half.box("topvia2", centre - 0.45, pad - 0.45, centre + 0.45, pad + 0.45)
    middle = pad
    net = half.net("outn")
    # east over the ring's south row, whose grounded plates shield the x1 bus beneath, and
    # south to the output line only past the x1 riser
    run = row_y(0) + STACK_UNIT / 2
    half.box("topmetal2", centre - 1.0, run - 1.0, centre + 1.0, middle + 0.95)
    half.box("topmetal2", centre - 1.0, run - 1.0, COMP_DROP_X + 1.0, run + 1.0)
    centre = COMP_DROP_X
    middle = run
    half.drawing.output_taps.append((net, half.x(centre)))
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
    """o1 from its two columns straight south over the ring, down to Metal5."""
    drawing = half.drawing
    (first, last), = [(first, last) for first, last, net in column_groups(TOP_NET)
                      if net == half.net("o1")]
    centre = group_centre(first, last)
    drawing.via("topvia2", centre - 0.45, row_y(1) + 1.0, centre + 0.45, row_y(1) + 1.9)
    drawing.box("topmetal2", centre - 1.0, O_DROP_Y - 1.0, centre + 1.0, row_y(1) + 2.4)
    # grounded under the drop where it crosses the x1 bus in the gap above the ring
    drawing.box("topmetal1", centre - 1.5, row_y(0) + STACK_UNIT - 1.0, centre + 1.5,
                row_y(1) + 0.13 - 1.64)
    rise_to_top(drawing, centre, O_DROP_Y)
    drawing.label("topmetal2", half.net("o1"), centre, O_DROP_Y + 3.0)


def draw_north(half):
    """gn from its two columns over the ring's north row, then north between grounded lines."""
    drawing = half.drawing
    centres = [group_centre(first, last) for first, last, net in column_groups(TOP_NET)
               if net == half.net("gn")]
    bus = row_y(3) + 3.5
    for centre in centres:
        drawing.via("topvia2", centre - 0.45, row_y(2) + STACK_UNIT - 2.0, centre + 0.45,
                    row_y(2) + STACK_UNIT - 1.1)
        drawing.box("topmetal2", centre - 1.0, row_y(2) + STACK_UNIT - 2.55, centre + 1.0,
                    bus + 2.0)
        # grounded under the exit where it crosses the x3 bus in the gap below the ring
        drawing.box("topmetal1", centre - 1.5, row_y(2) + STACK_UNIT - 0.13 + 1.64,
                    centre + 1.5, row_y(3) + 1.0)
    drawing.box("topmetal2", min(centres) - 1.0, bus, max(centres) + 1.0, bus + 2.0)
    port = half.x(GN_PORT_X)
    drawing.box("topmetal2", port - 1.0, bus, port + 1.0, G_PORT_Y)
    drawing.label("topmetal2", half.net("gn"), port, G_PORT_Y - 1.0)
    for side in (-1, 1):
        x = port + side * 6.0
        drawing.box("topmetal2", x - 1.0, bus + 4.0, x + 1.0, G_PORT_Y)
        drawing.via("topvia2", x - 0.45, bus + 5.0, x + 0.45, bus + 5.9)


PLATES = ["fixed", "trim0", "trim1", "trim2"]
PORTS = {"vrefp", "vcm", "vrefn", "vtrp", "vtrn", "sp", "sz", "sn", "trim0", "trim1", "trim2",
         "p1_b", "pd_b", "p2", "p2_b", "vdd", "vss"}
UNUSED_PORTS = ["p1", "pd", "pdd", "pdd_b"]
PLATE_BIT = {"fixed": "vdd", "trim0": "trim0", "trim1": "trim1", "trim2": "trim2"}

# Bands of tracks, nearest the devices above them first. x1/x3 comes second, between two
# empty tracks, so that its lanes cross only o1's track (C1's own pair) and stay short.
# The output pair sits between quiet lines, away from the clocks, because a clock beside
# one output only kicks the pair apart. Grounded lines part the selects, and each
# complementary pair of step-plate controls from the next, because a control that switches
# would otherwise kick its quiet neighbour, driven by a minimum gate, half way to a
# threshold.
SOUTH_ROW_Y = -32.0
SHIELD = ("vss shield",)
SOUTH_TRACKS = (
    [("o1", "o3"), (), ("x1", "x3"), (), ("vrefn",), ("outp",), ("outn",), ("vcm",), ("p2",),
     ("p2_b",), ("vrefp",), ("vtrn",)]
    + [(f"fp_{plate}", f"fn_{plate}") for plate in PLATES]
    + [("vtrp",), SHIELD]
    + [track for select in ("sp", "sn", "sz", "sp_b", "sn_b", "sz_b") for track in ((select,), SHIELD)]
    + [track for plate in PLATES for pair in (("sp_off", "sp_on"), ("sn_off", "sn_on"),
                                              ("cm_on", "cm_off"))
       for track in ((f"{pair[0]}_{plate}",), (f"{pair[1]}_{plate}",), SHIELD)]
    + [("vdd",), ("vss",), ("p1_b",), ("trim0", "trim1", "trim2")]
    + [tuple(f"{node}_{plate}" for plate in PLATES) for node in ("nsp", "nsn", "m1", "m2", "m3")]
)
NORTH_ROW_Y = 64.0
NORTH_TRACKS = [("vss",), ("vdd",), ("vcm",), ("rst",), ("rst_b",), ("rst_mid",), ("p1_b",),
                ("pd_b",), ("gn", "gp")]

# Metal5 risers west of the ring: the step plates, then the nets of both bands
PLATE_RISERS = {"fixed": -57.5, "trim2": -59.0, "trim0": -60.5, "trim1": -62.0}
SHARED_RISERS = {"vdd": -65.0, "vss": -66.0, "vcm": -67.0, "p1_b": -68.0}
NORTH_START = 77.0
O1_RISER = (column_x(1) + column_x(2) + STACK_UNIT) / 2
GN_PORT_X = (column_x(5) + column_x(6) + STACK_UNIT) / 2
OUTP_RISER = 45.0


def south_half(row, net):
    """Step-plate, DAC and stack switches of one half, from the west end inward. Returns
    the middle of the DAC switches, where x1 comes down to them."""
    row.ptap()
    for plate in PLATES:
        plate_net = net(f"fp_{plate}")
        low, high = net("vtrn"), net("vtrp")
        if plate == "fixed":
            # the fixed plates swing to the DAC references
            levels = {"vtrn": "vrefn", "vtrp": "vrefp"}
            low, high = levels[low], levels[high]
        row.mos("pmos", PLATE_P, plate_net, f"sp_off_{plate}", low, "vdd")
        row.mos("nmos", PLATE_N, plate_net, f"sp_on_{plate}", low, "vss")
        row.mos("pmos", PLATE_P, plate_net, f"sn_off_{plate}", high, "vdd")
        row.mos("nmos", PLATE_N, plate_net, f"sn_on_{plate}", high, "vss")
        row.mos("pmos", PLATE_P, plate_net, f"cm_off_{plate}", "vcm", "vdd")
        row.mos("nmos", PLATE_N, plate_net, f"cm_on_{plate}", "vcm", "vss")
        row.ptap()
    first = row.cursor
    row.mos("pmos", DUMMY_P, net("x1"), net("sn"), net("x1"), "vdd")
    row.mos("nmos", DUMMY_N, net("x1"), net("sp_b"), net("x1"), "vss")
    row.mos("pmos", DAC_ZP, net("x1"), "sz_b", "vcm", "vcm")
    row.mos("nmos", DAC_ZN, net("x1"), "sz", "vcm", "vss")
    row.ptap()
    row.mos("pmos", DAC_P, net("x1"), net("sn_b"), "vrefp", "vdd")
    row.mos("nmos", DAC_N, net("x1"), net("sp"), "vrefn", "vss")
    middle = (first + row.cursor) / 2
    row.ptap()
    if COMP_MOS:
        # x1 on the west lane, outn's source and drain joined on the east one
        row.mos("nmos", COMP_MOS, net("outn"), net("x1"), net("outn"), "vss", joined=True)
        row.ptap()
    row.mos("pmos", STACK_P, net("o1"), "p2_b", net("outp"), net("outp"))
    row.mos("nmos", STACK_N, net("o1"), "p2", net("outp"), "vss")
    row.ptap()
    return middle


def gate_logic(row):
    """Select complements and the four step-plate drivers' gates, NMOS then PMOS."""
    row.ptap()
    for select in ("sp", "sz", "sn"):
        row.mos("nmos", BUF_N, f"{select}_b", select, "vss", "vss")
    row.ptap()
    for select in ("sp", "sz", "sn"):
        row.mos("pmos", BUF_P, f"{select}_b", select, "vdd", "vdd")
    for plate in PLATES:
        bit = PLATE_BIT[plate]
        on = {key: f"{key}_on_{plate}" for key in ("sp", "sn", "cm")}
        off = {key: f"{key}_off_{plate}" for key in ("sp", "sn", "cm")}
        row.ptap()
        for select, middle in (("sp", f"nsp_{plate}"), ("sn", f"nsn_{plate}")):
            row.mos("nmos", NAND2_N, off[select], select, middle, "vss")
            row.mos("nmos", NAND2_N, middle, bit, "vss", "vss")
            row.mos("nmos", INV_N, on[select], off[select], "vss", "vss")
        row.ptap()
        chain = [on["cm"], f"m1_{plate}", f"m2_{plate}", f"m3_{plate}", "vss"]
        for index, gate in enumerate(("p1_b", "p2_b", "sz_b", bit)):
            row.mos("nmos", NAND4_N, chain[index], gate, chain[index + 1], "vss")
        row.mos("nmos", INV_N, off["cm"], on["cm"], "vss", "vss")
        row.ptap()
        for select in ("sp", "sn"):
            row.mos("pmos", NAND2_P, off[select], select, "vdd", "vdd", tap=False)
            row.mos("pmos", NAND2_P, off[select], bit, "vdd", "vdd", tap=False)
            row.mos("pmos", INV_P, on[select], off[select], "vdd", "vdd", tap=False)
            row.ntap("vdd", 1.0)
        for gate in ("p1_b", "p2_b", "sz_b", bit):
            row.mos("pmos", NAND4_P, on["cm"], gate, "vdd", "vdd", tap=False)
        row.mos("pmos", INV_P, off["cm"], on["cm"], "vdd", "vdd", tap=False)
        row.ntap("vdd", 1.0)
    row.ptap()


def rise_to_top(drawing, x, y):
    """TopMetal2 down to a Metal5 riser at one point."""
    drawing.via("topvia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    drawing.via("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def draw_devices(drawing):
    band_top = SOUTH_ROW_Y - 1.5
    south = Band(drawing, band_top, SOUTH_TRACKS)
    gate_row_y = band_top - len(SOUTH_TRACKS) * Band.PITCH - 6.0

    for mirrored in (False, True):
        half = Half(drawing, mirrored)
        dac = {"x1": "x3", "sp": "sn", "sn": "sp", "sp_b": "sn_b", "sn_b": "sp_b",
               "vtrn": "vtrp", "vtrp": "vtrn", "o1": "o3", "outp": "outn", "outn": "outp"}
        dac.update({f"fp_{plate}": f"fn_{plate}" for plate in PLATES})

        def net(name, mirrored=mirrored, dac=dac):
            return dac.get(name, name) if mirrored else name

        row = Row(half, SOUTH_START, SOUTH_ROW_Y, south, "metal3")
        dac_x = south_half(row, net)
        if dac_x > COMP_DROP_X - 3.0:
            raise ValueError(f"x1 riser at {dac_x:.2f} under the C1' strap")
        if row.cursor > SOUTH_END:
            raise ValueError(f"south row runs to {row.cursor:.2f}, past {SOUTH_END}")

        # risers: x1 from the step region, the plates from their TopMetal2 tracks, o1 and outp
        # from above. x1 leaves the foot of the step region on a Metal3 stub south under the
        # ring and drops on Metal5, and x3 alike in the N half.
        drop = row_y(0) - M5_OVER_MIM - 1.5
        # on Metal3 under the ring, where Metal4 would see its grounded plate, up to the
        # step region's bar, which reaches the bus through the first strip
        bar = row_y(1) - M5_OVER_MIM + 0.5
        half.box("metal3", dac_x - X_BUS_WIDTH / 2, drop - 0.3, dac_x + X_BUS_WIDTH / 2,
                 bar + 0.2)
        for y in (drop, bar):
            half.via("via3", dac_x - 0.1, y - 0.1, dac_x + 0.1, y + 0.1)
            half.via("via4", dac_x - 0.1, y - 0.1, dac_x + 0.1, y + 0.1)
            half.box("metal4", dac_x - 0.2, y - 0.2, dac_x + 0.2, y + 0.2)
        south.riser(net("x1"), half.x(dac_x), drop)
        tracks = {"trim1": 16.0, "trim0": 20.0, "trim2": 24.0, "fixed": 28.0}
        for plate, x in PLATE_RISERS.items():
            y = tracks[plate] + 1.0
            half.box("topmetal2", x - 1.0, tracks[plate], column_x(-3), tracks[plate] + 2.0)
            rise_to_top(drawing, half.x(x), y)
            south.riser(net(f"fp_{plate}"), half.x(x), y)
        south.riser(net("o1"), half.x(O1_RISER), O_DROP_Y)
        outp_y = OUT_PAIR_Y[net("outp")] + 1.0
        rise_to_top(drawing, half.x(OUTP_RISER), outp_y)
        south.riser(net("outp"), half.x(OUTP_RISER), outp_y)
        drawing.output_taps.append((net("outp"), half.x(OUTP_RISER)))

    # output short on the axis
    centre = Row(Half(drawing, False), SOUTH_END + 0.5, SOUTH_ROW_Y, south, "metal3")
    centre.mos("nmos", SHORT_N, "outp", "p2_b", "outn", "vss")
    centre.mos("pmos", SHORT_P, "outp", "p2", "outn", SHORT_P_BODY)
    centre.ptap()
    if centre.cursor > 2 * AXIS - SOUTH_END:
        raise ValueError(f"output short runs to {centre.cursor:.2f}, into the N half")

    # reset of gn and gp with its gates, north of the ring
    north = Band(drawing, NORTH_ROW_Y - 1.5, NORTH_TRACKS)
    for mirrored in (False, True):
        half = Half(drawing, mirrored)
        gn = "gp" if mirrored else "gn"
        row = Row(half, NORTH_START, NORTH_ROW_Y, north, "metal3")
        row.ptap()
        row.mos("nmos", RESET_N, gn, "rst", "vcm", "vss")
        row.mos("pmos", RESET_P, gn, "rst_b", "vcm", "vcm")
        row.ptap()
        track = north.track_y(gn)
        rise_to_top(drawing, half.x(GN_PORT_X), track)
        north.riser(gn, half.x(GN_PORT_X), track)
    rst = Row(Half(drawing, False), AXIS - 19.0, NORTH_ROW_Y, north, "metal3")
    rst.ptap()
    rst.mos("nmos", BUF_NAND2_N, "rst", "p1_b", "rst_mid", "vss")
    rst.mos("nmos", BUF_NAND2_N, "rst_mid", "pd_b", "vss", "vss")
    rst.mos("nmos", BUF_N, "rst_b", "rst", "vss", "vss")
    rst.ptap()
    rst.mos("pmos", BUF_NAND2_P, "rst", "p1_b", "vdd", "vdd")
    rst.mos("pmos", BUF_NAND2_P, "rst", "pd_b", "vdd", "vdd")
    rst.mos("pmos", BUF_P, "rst_b", "rst", "vdd", "vdd")
    if rst.cursor > NORTH_START:
        raise ValueError(f"reset gates run to {rst.cursor:.2f}, past {NORTH_START}")
    for net, x in SHARED_RISERS.items():
        north.riser(net, x, SOUTH_ROW_Y)

    # the dummy ring's plates join vss under the west risers
    ring_x = column_x(-3) + 2.0
    tie = row_y(0) + 6.0
    drawing.box("metal4", SHARED_RISERS["vss"] - 0.3, tie, ring_x + 1.0, tie + 1.0)
    drawing.via("via4", ring_x, tie + 0.1, ring_x + 0.9, tie + 0.9)
    drawing.via("via4", SHARED_RISERS["vss"] - 0.1, tie + 0.4, SHARED_RISERS["vss"] + 0.1,
                tie + 0.6)
    north.draw()

    gates = Row(Half(drawing, False), GATE_START, gate_row_y, south, "metal2")
    gate_logic(gates)
    for net, x in SHARED_RISERS.items():
        south.riser(net, x, NORTH_ROW_Y - 2.0)
    south.draw()

    # ports that no device of the core uses
    for index, name in enumerate(UNUSED_PORTS):
        x = GATE_START + 2.0 * index
        drawing.box("metal4", x, gate_row_y - 3.0, x + 1.0, gate_row_y - 2.7)
        drawing.label("metal4", name, x + 0.5, gate_row_y - 2.85)
    return gates.cursor


def build(path):
    drawing = Drawing("basim_core")
    draw_array(drawing)
    for mirrored in (False, True):
        half = Half(drawing, mirrored)
        draw_half(half)
        draw_steps(half)
        draw_south(half)
        draw_north(half)
    draw_devices(drawing)
    # outp and outn south of the ring, each only as long as its taps need, so that the two
    # run side by side only near the axis
    for net, y in OUT_PAIR_Y.items():
        taps = [x for name, x in drawing.output_taps if name == net]
        drawing.box("topmetal2", min(taps) - 1.0, y, max(taps) + 1.0, y + 2.0)
        drawing.label("topmetal2", net, sum(taps) / len(taps), y + 1.0)
    drawing.layout.write(path)


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/basim_core.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    build(output)
