"""Draws urbix_core from the SG13G2 kit's devices (run with $PYTHON_EXE)."""

import argparse
import atexit
import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
TECH = os.path.join(KIT, "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", TECH)
sys.path += [os.path.join(TECH, "python"),
             os.path.join(TECH, "python", "pycell4klayout-api", "source", "python")]

# The kit's PCell library writes each preprocessed module at a fixed name in the temporary
# folder and deletes it after import, so two builds at once can delete it under each other.
# Every run gets a folder of its own.
PRIVATE_TMP = tempfile.mkdtemp(prefix="urbix-layout-")
atexit.register(shutil.rmtree, PRIVATE_TMP, ignore_errors=True)
os.environ["TMPDIR"] = PRIVATE_TMP
tempfile.tempdir = PRIVATE_TMP

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
import current_density as em  # noqa: E402

LAYER = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "NWell": 31, "nBuLay": 32,
    "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134,
    "prBoundary": 189,
}
VIA_BELOW = {"Metal1": "Cont", "Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4",
             "TopMetal1": "TopVia1", "TopMetal2": "TopVia2"}
CUT = {"Cont": 6, "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133}
METALS = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
PIN = 25
BLOCK = 21
GRID = 0.005

# core outline
CORE_W = 360.5
CORE_H = 314.6

# npn13G2 rows: cells 7.0 um apart fail pSD.b
PITCH = 7.1
Y_IN = 9.6
Y_CAS = Y_IN + 7.6

# the fixed cell's own metal, about its origin
BASE = (-0.975, -1.26, 0.975, -1.02)
COLLECTOR = (-0.925, 1.01, 0.925, 1.25)
EMITTER_Y = -0.0075

# horizontal bands above the rows
B_STRAP = (0.0, 4.2)
E_FROM = 5.6
E_TOP = Y_IN + 1.2
COLLECTOR_BAR_Y = Y_IN + 2.0
O_STRAP = (Y_CAS + 1.2, Y_CAS + 5.0)
VCC_BUS = (24.2, 29.0)
TRACK = {"load": 25.2, "cascode1": 27.4, "cascode2": 29.2}
SHEET_Y = 31.4
CAP_Y = 32.0
CAP = 56.6
CAP_GAP = 2.0
SHEET_TOP = CAP_Y + CAP + 0.6
RISE_TOP = 33.0
BUS_FROM = 30.5
QC_TOP = 76.6
CX1 = 51.6
# stage 1's second cascode-base cmim is shortened to leave room above it for mirror 1's
# bypass cmim, beside the Qref pair, so that the Qref base's route stays short
CB1B = 40.4
BYPASS1 = (120.0, 74.5)

# bias region: filter bank rows above the lower bank, drops to the devices in the strip between
DROP_Y = 91.4
FIELD_Y = 93.4
CF = 73.0
CF_STEP = 73.6
ROWS = [FIELD_Y, FIELD_Y + CF_STEP, FIELD_Y + 2 * CF_STEP]
RIGHT_X = 296.4
SMALL_X = 208.9
SMALL = 14.1
CHANNEL_X = 225.75
CK = 7.6

# output row of the mirrors, and the long tracks above it
ROW_Y = 95.5
VF_BUS = 97.0
PG_BUS = 106.87
TRACK_Y = {"enb": 110.2, "en": 111.2, "enq": 112.2, "su": 113.2}
WIRE = 0.4
SWITCH_Y = 44.0
DREF_Y = 104.5

# currents at the fast corner (ff, 1.6 V, 85 C) in mA: both stages as the sparams bench printed
# them on the extracted core (Ld1 and Ld2), R_f's from the operating point of the schematic at
# fast, split among the outputs in their unit ratios (22 units each for 22 and 36 I_ref units,
# 1.76 for each half-length I_pu unit)
FAST_MA = {"supply": 2.42, "stage1": 5.02, "stage2": 3.84, "iref1": 0.62, "iref2": 1.01,
           "ipu1": 0.35, "ipu2": 0.44}


def around(x, y, half):
    return db.DBox(x - half, y - half, x + half, y + half)


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{value:g}u"


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}
        self.holes = []
        self.sheets = []
        self.expected = []
        self.sections = []
        self.stacks = []
        self.plates = []
        kit = db.Layout()
        kit.read(os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
        self.npn_cell = self.layout.create_cell("npn13G2")
        self.npn_cell.copy_tree(kit.cell("npn13G2"))

    def layer(self, name, purpose=0):
        return self.layout.layer(LAYER[name], purpose)

    def box(self, name, x1, y1, x2, y2, purpose=0):
        self.top.shapes(self.layer(name, purpose)).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def wire(self, name, x1, y1, x2, y2, width=WIRE):
        """A straight wire between two points, squared off half a width past each end."""
        half = width / 2
        self.box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def path(self, name, points, width=WIRE):
        for a, b in zip(points, points[1:]):
            self.wire(name, a[0], a[1], b[0], b[1], width)

    def label(self, net, name, x, y):
        self.top.shapes(self.layer(name, PIN)).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))

    def expect(self, net, name, x, y):
        self.expected.append((net, name, snap(x), snap(y)))

    def hole(self, x1, y1, x2, y2):
        """Keep the ground sheet on Metal5 clear of this box."""
        self.holes.append(db.DBox(x1, y1, x2, y2))

    def sheet(self, x1, y1, x2, y2):
        """Ground sheet on Metal5 over this box, less the holes."""
        self.sheets.append(db.DBox(x1, y1, x2, y2))

    def carry(self, path, name, x, y, axis, share=1.0, what=""):
        """A cross-section of a wire that carries a share of a path's current along axis."""
        self.sections.append(em.Section(path, name, snap(x), snap(y), axis, share, what))

    def carry_cuts(self, path, box, share=1.0, what="", layers=None):
        """The cuts inside a box that carry a share of a path's current."""
        self.stacks.append(em.Cuts(path, box, share, what, layers))

    def device(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y, angle=0, mirror=False):
        trans = db.DCplxTrans(1.0, angle, mirror, db.DVector(snap(x), snap(y)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def npn(self, x, y):
        self.place(self.npn_cell, x, y)

    def via(self, bottom, top, x, y, vn=(2, 2), vt1=(2, 2), vt2=(1, 1)):
        # the kit's via_stack with both ends on one metal draws a whole stack to TopMetal2
        if bottom == top:
            return
        cell = self.device("via_stack", b_layer=bottom, t_layer=top,
                           vn_columns=vn[0], vn_rows=vn[1],
                           vt1_columns=vt1[0], vt1_rows=vt1[1],
                           vt2_columns=vt2[0], vt2_rows=vt2[1])
        self.place(cell, x, y)

    def via_row(self, bottom, top, x1, x2, y, pitch, **counts):
        n = int((x2 - x1) // pitch) + 1
        start = (x1 + x2 - (n - 1) * pitch) / 2
        for i in range(n):
            self.via(bottom, top, start + i * pitch, y, **counts)

    def cap(self, x, y, side, height=None):
        """Place a cmim, side wide and height (side unless given) tall; returns its TopMetal1 plate,
        whose inset from the MIM varies with size."""
        cell = self.device("cmim", w=um(side), l=um(height or side))
        self.place(cell, x, y)
        plate = db.Region(cell.begin_shapes_rec(self.layer("TopMetal1"))).bbox().to_dtype(self.layout.dbu)
        return plate.moved(db.DVector(snap(x), snap(y)))

    def tab(self, plate, x, y, side):
        """TopMetal1 from inside a plate out to a 2.1 um drop pad centred at (x, y); side is the
        plate's edge it leaves by."""
        if side == "right":
            self.box("TopMetal1", plate.right - 1.0, y - 1.05, x, y + 1.05)
        elif side == "bottom":
            self.box("TopMetal1", x - 1.05, y, x + 1.05, plate.bottom + 1.0)
        else:
            self.box("TopMetal1", x - 1.05, plate.top - 1.0, x + 1.05, y)

    def resistor(self, x, y, width, length, horizontal=False):
        """Place rsil with its body's lower left corner at (x, y); returns both contact centres."""
        cell = self.device("rsil", w=um(width), l=um(length))
        if horizontal:
            self.place(cell, x + length, y, 90)
            return (x - 0.2, y + width / 2), (x + length + 0.2, y + width / 2)
        self.place(cell, x, y)
        return (x + width / 2, y - 0.2), (x + width / 2, y + length + 0.2)

    def meander(self, x, y, width, segment, count, flip=False):
        """rsil of count segments 2 um apart, its body from (x, y) up; returns both contact centres.
        flip puts the first segment's contact at the top."""
        cell = self.device("rsil", w=um(width), l=um(segment), NumberOfSegments=str(count),
                           SegmentConnection="Serial")
        last = x + 2.0 * (count - 1) + width / 2
        low, high = y - 0.2, y + segment + 0.2
        if flip:
            self.place(cell, x, y + segment, mirror=True)
            return (x + width / 2, high), (last, low if count % 2 else high)
        self.place(cell, x, y)
        return (x + width / 2, low), (last, low if count % 2 == 0 else high)

    def tap(self, x, y, width, length):
        self.place(self.device("ptap1", w=um(width), l=um(length)), x, y)

    def ntap(self, x, y, width, length):
        self.place(self.device("ntap1", w=um(width), l=um(length)), x, y)

    def ground(self, x, y, bottom="Metal1"):
        """A stack from a pad up to the ground sheet."""
        self.via(bottom, "Metal5", x, y)
        self.expect("vss", bottom, x, y)


class Mos:
    """One MOS PCell, with the places of its strips and gates."""

    def __init__(self, d, kind, x, y, w, l, ng=1):
        self.d, self.kind = d, kind
        self.x, self.y = snap(x), snap(y)
        self.l, self.ng = l, ng
        self.wf = round(w / ng, 4)
        self.narrow = self.wf < 0.3
        self.pitch = l + (0.44 if self.narrow else 0.38)
        self.gate0 = 0.37 if self.narrow else 0.34
        self.right = self.x + 0.3 + ng * self.pitch
        self.top = self.y + (0.3 if self.narrow else self.wf)
        d.place(d.device(kind, w=um(w), l=um(l), ng=str(ng)), self.x, self.y)

    def strip(self, k):
        return self.x + 0.15 + k * self.pitch

    def gate_mid(self, k=0):
        return self.x + self.gate0 + k * self.pitch + self.l / 2

    def pad(self, k, y, net):
        """A Via1 on strip k at height y; returns its place."""
        x = self.strip(k)
        tall = not self.narrow and self.wf >= 1.0
        self.d.via("Metal1", "Metal2", x, y, vn=(1, 2) if tall else (1, 1))
        if self.wf < 0.5:
            self.d.box("Metal1", x - 0.15, y - 0.17, x + 0.15, y + 0.17)
        self.d.expect(net, "Metal1", x, y)
        return x, y

    def join(self, strips, y, net, height=1.0):
        """Via1 on each strip listed and a Metal2 bar across them at height y."""
        for k in strips:
            self.pad(k, y, net)
        self.d.box("Metal2", self.strip(strips[0]) - 0.15, y - height / 2,
                   self.strip(strips[-1]) + 0.15, y + height / 2)

    def gate(self, net, side="top", via_x=None):
        """Contact every finger through one poly bar; returns the Metal1 bar's centre line y.
        via_x places a Via1 on the bar (the bar is lengthened to reach it)."""
        d = self.d
        if self.narrow:
            x = self.gate_mid()
            half = max(0.2, min(self.l / 2, 0.3))
            if side == "top":
                y1, y2, yc = self.y + 0.3, self.y + 0.95, self.y + 0.72
            else:
                y1, y2, yc = self.y - 0.65, self.y, self.y - 0.42
            d.box("GatPoly", x - half, y1, x + half, y2)
            d.box("Cont", x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
            xs = [x]
        else:
            x1 = self.x + self.gate0
            x2 = self.x + self.gate0 + (self.ng - 1) * self.pitch + self.l
            if side == "top":
                y1, yc = self.top + 0.12, self.top + 0.37
            else:
                y1, yc = self.y - 0.62, self.y - 0.37
            xs = [self.gate_mid(k) for k in range(self.ng)]
            d.box("GatPoly", min(x1, xs[0] - 0.16), y1, max(x2, xs[-1] + 0.16), y1 + 0.5)
            for x in xs:
                d.box("Cont", x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
        left, right = xs[0] - 0.2, xs[-1] + 0.2
        if via_x is not None:
            left, right = min(left, via_x - 0.25), max(right, via_x + 0.25)
        d.box("Metal1", left, yc - 0.15, right, yc + 0.15)
        d.expect(net, "Metal1", xs[0], yc)
        if via_x is not None:
            d.via("Metal1", "Metal2", via_x, yc, vn=(1, 1))
        return yc


def tv2_fill(d, x1, y1, x2, y2):
    """TopVia2 rows over a TopMetal1 plate, inside the box given."""
    rows = int((y2 - y1 - 1.9) // 1.96) + 1
    cols = int((x2 - x1 - 1.9) // 1.96) + 1
    for r in range(rows):
        d.via_row("TopMetal1", "TopMetal2", x1 + 0.95, x1 + 0.95 + (cols - 1) * 1.96,
                  y1 + 0.95 + r * 1.96, 1.96, vt2=(1, 1))


def stage(d, x0, kinds, cascodes, o_drop, rises, qref, qb_top, ground=(2.5, 7.5), b_from=None,
          path="stage1"):
    """One cascode stage with its Qref pair, straps and ties; returns the x of the pair's centre."""
    xs = [x0 + i * PITCH for i in range(len(kinds))]
    inputs = [x for x, k in zip(xs, kinds) if k == "Q"]
    refs = [x for x, k in zip(xs, kinds) if k == "R"]
    dummies = [x for x, k in zip(xs, kinds) if k == "D"]
    cas = [xs[i] for i in cascodes]
    for x in xs:
        d.npn(x, Y_IN)
    for x in cas:
        d.npn(x, Y_CAS)

    # input cells; a cell with no cascode above reaches its neighbour's through the collector bar,
    # which is then 2 um tall for two cells' current
    shared = len(cas) < len(inputs)
    cell, cascode = 1.0 / len(inputs), 1.0 / len(cas)
    for x in inputs:
        d.box("Metal1", x - 0.6, 2.0, x + 0.6, Y_IN + BASE[3])
        d.via("Metal1", "TopMetal1", x, 2.6)
        d.via("Metal2", "TopMetal2", x, Y_IN + EMITTER_Y)
        d.via("Metal1", "Metal2", x, Y_IN + 1.13, vn=(3, 1))
        top = Y_CAS if x in cas else Y_IN + 2.8
        d.box("Metal2", x - 0.6, Y_IN + 1.03, x + 0.6, top)
        d.via("Metal1", "Metal2", x, Y_IN + 2.4, vn=(3, 2))
        d.carry_cuts(path, around(x, Y_IN, 0.8), cell, "input cell's emitter stack",
                     layers=("Via2", "Via3", "Via4", "TopVia1", "TopVia2"))
        d.carry_cuts(path, db.DBox(x - 0.7, Y_IN + 0.85, x + 0.7, Y_IN + 1.45), cell, "input cell's collector vias",
                     layers=("Via1",))
        if shared:
            d.carry_cuts(path, db.DBox(x - 0.7, Y_IN + 1.95, x + 0.7, Y_IN + 2.85), 2 * cell, "collector bar vias",
                         layers=("Via1",))
        if x in cas:
            d.carry(path, "Metal2", x, Y_IN + 4.5, "y", cascode, "cascode's emitter")
    d.box("Metal1", inputs[0] - 0.6, COLLECTOR_BAR_Y, inputs[-1] + 0.6, Y_IN + (4.0 if shared else 2.8))
    if shared:
        for a, b in zip(inputs, inputs[1:]):
            if b - a < 1.5 * PITCH:
                d.carry(path, "Metal1", (a + b) / 2, Y_IN + 2.4, "x", 2 * cell, "collector bar")

    # base and emitter straps; the emitter plate reaches the edge only below the Qref pair,
    # because a plate over the whole base strap put 18 fF between b1 and e1
    mid = sum(refs) / 2
    d.box("TopMetal1", b_from or inputs[0] - 1.5, B_STRAP[0], inputs[-1] + 1.5, B_STRAP[1])
    d.box("TopMetal2", inputs[0] - 1.5, E_FROM, inputs[-1] + 1.5, E_TOP)
    d.box("TopMetal2", mid - 5.0, 0.0, mid + 5.0, E_FROM)

    # cascode cells and their base bar
    bar = (x0 - 1.5, cas[-1] + PITCH / 2 + 0.5)
    d.box("Metal1", bar[0], Y_CAS - 2.0, bar[1], Y_CAS - 1.02)
    for name in ("Metal3", "Metal4"):
        d.box(name, bar[0], Y_CAS - 3.2, bar[1], Y_CAS - 1.0)
    for x in cas:
        d.box("Metal1", x + COLLECTOR[0], Y_CAS + COLLECTOR[1], x + COLLECTOR[2], Y_CAS + 2.7)
        d.via("Metal1", "TopMetal2", x, Y_CAS + 2.2, vn=(3, 2))
        d.carry(path, "Metal1", x, Y_CAS + 1.6, "y", cascode, "cascode's collector")
        d.carry_cuts(path, around(x, Y_CAS + 2.2, 0.7), cascode, "cascode's collector stack")
    joints = sorted({x + s * PITCH / 2 for x in cas for s in (-1, 1)})
    for x in joints:
        d.via("Metal1", "Metal4", x, Y_CAS - 1.51)

    # cascode base up to its capacitors, within 18 um along the bar of every cascode;
    # a rise between two cascode cells is held to 1.64 um to keep TM1.b to their collector pads
    for column in rises:
        x = x0 + column * PITCH
        half = 0.82 if any(abs(x - c) < PITCH for c in cas) else 1.5
        d.via("Metal4", "TopMetal1", x, Y_CAS - 2.1)
        d.box("TopMetal1", x - half, Y_CAS - 3.2, x + half, RISE_TOP)

    # cascode collectors
    d.box("TopMetal2", cas[0] - 1.0, O_STRAP[0], o_drop[1], O_STRAP[1])
    d.box("TopMetal2", o_drop[0], 0.0, o_drop[1], O_STRAP[1])

    # substrate ties at both ends, dummies shorted onto them
    tap_length = (Y_CAS + 3.7) - (Y_IN - 3.3)
    for x, tap_x in ((xs[0], xs[0] - 4.78), (xs[-1], xs[-1] + 3.78)):
        d.tap(tap_x, Y_IN - 3.3, 1.0, round(tap_length, 2))
        centre = tap_x + 0.5
        for y in (Y_IN, Y_CAS):
            d.via("Metal1", "Metal5", centre, y)
        d.box("Metal5", centre - 1.0, Y_IN - 1.0, centre + 1.0, SHEET_Y + 0.5)
    for x in dummies:
        d.box("Metal1", x - 0.975, Y_IN + BASE[1], x + 0.975, Y_IN + COLLECTOR[3])
        tap_mid = x - 4.28 if x == xs[0] else x + 4.28
        d.box("Metal1", x, Y_IN - 0.3, tap_mid, Y_IN + 0.3)

    # Qref pair: collector and base up to the mirror, emitters to vss. I_ref comes down the
    # collector line from the switch, so that part of it is 1 um wide.
    left, right_ref = refs
    qc, qb = mid - 1.5, mid + 1.5
    iref = "iref" + qref[-1]
    # the collector bar stops M1.e's 0.22 um below the input cells' collector bar, because both
    # bars are wider than 0.3 um and run side by side for 9 um
    d.box("Metal1", left + COLLECTOR[0], Y_IN + COLLECTOR[1], right_ref + COLLECTOR[2], COLLECTOR_BAR_Y - 0.22)
    d.box("Metal1", left + BASE[0], Y_IN + BASE[1], right_ref + BASE[2], Y_IN + BASE[3])
    d.via("Metal1", "Metal2", qc, Y_IN + 1.4, vn=(3, 2))
    d.via("Metal1", "Metal2", qb, Y_IN - 1.14, vn=(1, 1))
    d.box("Metal2", qc - 0.5, Y_IN + 1.03, qc + 0.5, SWITCH_Y + 1.0)
    d.box("Metal2", qc - 0.2, Y_IN + 1.03, qc + 0.2, QC_TOP)
    d.carry_cuts(iref, around(qc, Y_IN + 1.4, 0.6), 1.0, "Qref collector vias", layers=("Via1",))
    d.carry(iref, "Metal1", (qc + right_ref) / 2, Y_IN + 1.4, "x", 0.5, "Qref collector bar")
    d.carry(iref, "Metal2", qc, 30.0, "y", 1.0, "Qref collector line")
    for x in refs:
        d.carry_cuts(iref, around(x, Y_IN, 0.8), 0.5, "Qref emitter stack", layers=("Via2", "Via3", "Via4"))
    d.box("Metal2", qb - 0.2, Y_IN - 1.26, qb + 0.2, qb_top)
    d.label(qref + "_qc", "Metal2", qc, 24.0)
    d.label(qref + "_qb", "Metal2", qb, 24.0)
    d.expect(qref + "_qc", "Metal2", qc, 24.0)
    d.expect(qref + "_qb", "Metal2", qb, 24.0)
    for x in refs:
        d.via("Metal2", "Metal5", x, Y_IN + EMITTER_Y)
    d.box("Metal5", left - 1.0, Y_IN - 0.8, right_ref + 1.0, Y_IN + 0.8)
    d.box("Metal5", mid + ground[0], Y_IN - 0.8, mid + ground[1], SHEET_Y + 0.5)
    d.expect(qref + "_qb", "Metal1", right_ref, Y_IN + BASE[1] + 0.1)

    return mid



def coupling_cap(d, x, top_from, side=11.5):
    """Series cmim between a stage's collector strap (top plate) and the next node down at the edge."""
    y = 7.5
    d.cap(x, y, side)
    d.box("TopMetal2", top_from, 7.0, x + side + 0.5, O_STRAP[1])
    tv2_fill(d, x + 0.58, y + 0.58, x + side - 0.58, y + side - 0.58)
    d.box("Metal5", x - 0.6, 1.0, x + side + 0.6, y)
    d.via_row("Metal5", "TopMetal1", x + 1.2, x + side - 1.2, 2.7, 2.8, vt1=(3, 3))


def input_block(d):
    """rfin, Cin, in1 and the stage-1 bias resistor R_B; returns R_B's upper end (vb1)."""
    d.cap(2.0, 3.0, 26)
    d.box("TopMetal2", 2.0, 0.0, 28.0, 29.0)
    tv2_fill(d, 2.6, 3.6, 27.4, 28.4)
    d.label("rfin", "TopMetal2", 15.0, 0.5)

    d.box("Metal5", 28.0, 2.4, 34.0, 10.0)
    d.via_row("Metal5", "TopMetal1", 31.0, 33.0, 8.0, 1.96)
    d.box("TopMetal1", 29.7, 0.0, 34.3, 10.0)
    d.label("in1", "TopMetal1", 32.0, 0.5)

    # R_B in three segments, so that vb1 comes out beside the companion resistor
    low, high = d.meander(31.5, 6.0, 1, 47, 3)
    d.box("Metal1", 31.5, 4.3, 32.5, low[1] + 0.13)
    d.via("Metal1", "TopMetal1", 32.0, 4.9)
    return high


def resistors(d, cb1, cb2, o1, o2):
    """Stage loads and cascode-base feeds, horizontal under the vcc bus."""
    def end(point, side, top, via_x):
        # side is +1 where the body lies to the right of the contact
        d.box("Metal1", point[0] - 1.0 * side, point[1] - 0.31, point[0] + 0.13 * side, point[1] + 0.31)
        d.via("Metal1", top, via_x, point[1])

    # Rd2: vcc at its left end, o2 down into the collector drop
    left, right = d.resistor(o2 + 3.4 - 41.4, TRACK["load"] - 1.0, 2, 41.4, horizontal=True)
    end(left, 1, "TopMetal2", left[0] - 0.6)
    d.box("Metal1", right[0] - 0.15, 20.6, o2 + 4.65, right[1] + 1.0)
    d.via("Metal1", "TopMetal2", o2 + 4.3, 21.1)

    # Rd1 is turned round so that its vcc end lies under the decoupling cmim's finger. Its o1
    # end drops on Metal1 onto the nearest cascode's collector pad.
    left, right = d.resistor(o1 + 3.4 - 56.5, TRACK["load"] - 1.0, 2, 56.5, horizontal=True)
    end(right, -1, "TopMetal2", right[0] + 0.6)
    d.box("Metal1", left[0] - 1.0, 19.0, left[0] + 0.13, left[1] + 0.31)
    d.expect("o1", "Metal1", left[0] - 0.5, 22.0)
    d.expect("vcc", "Metal1", right[0] + 0.6, right[1])

    left, right = d.resistor(cb1 + 0.75, TRACK["cascode1"] - 0.25, 0.5, 141, horizontal=True)
    end(left, 1, "TopMetal1", left[0] - 0.5)
    end(right, -1, "TopMetal2", right[0] + 0.6)

    left, right = d.resistor(cb2 - 141.0, TRACK["cascode2"] - 0.25, 0.5, 141, horizontal=True)
    end(left, 1, "TopMetal2", left[0] - 0.6)
    end(right, -1, "TopMetal1", right[0] + 0.5)


def lower_bank(d, order):
    """Cascode-base, decoupling and stage-1 pole cmims over the stages; returns their x."""
    xs = [0.6 + i * (CAP + CAP_GAP) for i in range(len(order))]
    sizes = {"qc1": (CX1, CX1), "cb1b": (CAP, CB1B)}
    d.plates = [d.cap(x, CAP_Y, *sizes.get(name, (CAP, CAP))) for x, name in zip(xs, order)]
    for i in range(len(order) - 1):
        if order[i].rstrip("b") == order[i + 1].rstrip("b"):
            d.box("TopMetal1", xs[i] + CAP - 2.0, CAP_Y + 1.0, xs[i + 1] + 2.0, CAP_Y + 8.0)
    return xs



def vcc_net(d, cap_xs, order, strap):
    d.box("TopMetal2", BUS_FROM, VCC_BUS[0], CORE_W, VCC_BUS[1])
    d.label("vcc", "TopMetal2", 200.0, 26.6)
    d.expect("vcc", "TopMetal2", 200.0, 26.6)
    for x, name in zip(cap_xs, order):
        if name != "vcc":
            continue
        # two fingers, so that no TopMetal2 wider than 5 um runs 50 um along the collector strap (TM2.bR)
        for x1, x2 in ((x + 0.6, x + 25.6), (x + 31.0, x + CAP - 0.6)):
            d.box("TopMetal2", x1, VCC_BUS[0], x2, CAP_Y + 5.0)
            tv2_fill(d, x1, CAP_Y + 0.6, x2, CAP_Y + 4.5)
        d.expect("vcc", "TopMetal1", x + CAP / 2, CAP_Y + CAP / 2)
    x1, x2 = strap
    d.box("TopMetal2", x1, VCC_BUS[0], x2, SHEET_TOP - 0.6)
    tv2_fill(d, x1, CAP_Y + 5.0, x2, CAP_Y + CAP - 0.6)


def drop(d, x, y, net, down_to="Metal4", vn=(2, 2)):
    """A TopMetal1 pad over its own Metal5 island, with a stack on down to a lower metal."""
    d.via("Metal5", "TopMetal1", x, y)
    d.via(down_to, "Metal5", x, y, vn=vn)
    half = 0.73 + 0.205 * (max(vn) - 2)
    d.hole(x - half, y - half, x + half, y + half)
    d.expect(net, "TopMetal1", x, y)
    d.expect(net, down_to, x, y)


def filter_bank(d):
    """The vf filter and gate-line cmims, both mirrors' pole and C_B caps, the release-delay cap."""
    # vf: four filter cmims, two over the head and two beside the gate-line cmims, on one
    # TopMetal1 plate with both gate-line cmims
    cf = [(0.6, ROWS[0]), (74.2, ROWS[0]), (147.8, ROWS[1]), (221.4, ROWS[1])]
    for x, y in cf:
        d.cap(x, y, CF)
        d.expect("vf", "TopMetal1", x + CF / 2, y + CF / 2)
    # one plate over each pair, so that no notch is left between two cmims, and a bridge
    d.box("TopMetal1", 0.56, ROWS[0] - 0.04, 147.24, ROWS[1])
    d.box("TopMetal1", 147.76, ROWS[1] - 0.04, 294.44, ROWS[1] + CF + 0.04)
    d.box("TopMetal1", 135.0, 163.0, 160.0, 175.0)
    for x, y in cf:
        d.sheet(x - 0.6, y - 0.6, x + CF + 0.6, y + CF + 0.6)
    gate_a = d.cap(149.2, ROWS[0], 57.7)
    d.box("TopMetal1", 147.24 - 1.0, gate_a.bottom + 1.0, gate_a.left + 1.0, gate_a.top - 1.0)
    gate_b = d.cap(RIGHT_X, 222.3, 57.7)
    d.box("TopMetal1", 294.44 - 1.0, gate_b.bottom + 1.0, gate_b.left + 1.0, gate_b.top - 1.0)

    # gate line and the charge-cancelling cap on Metal5 islands of their own (pg)
    cancel = d.cap(150.0, 153.1, CK)
    d.box("Metal5", 149.4, 151.5, 150.6 + CK, 152.6)
    for box in ((148.6, 92.8, 207.5, 151.7), (149.4, 151.5, 150.6 + CK, 153.7 + CK), (295.8, 221.7, 354.7, 280.6)):
        d.hole(*box)
    d.expect("iref", "Metal5", 178.0, 120.0)
    d.expect("iref", "Metal5", 325.0, 250.0)
    d.tab(cancel, 160.5, 156.8, "right")
    drop(d, 160.5, 156.8, "enf")

    # mirror 2's pole cmims, over its mirror; the release-delay cap above them
    pole_a = d.cap(RIGHT_X, ROWS[0], 63.2)
    pole_b = d.cap(RIGHT_X, 157.2, 63.2)
    d.box("TopMetal1", pole_a.left, pole_a.top - 1.0, pole_a.right, pole_b.bottom + 1.0)
    d.tab(pole_a, RIGHT_X + 4.05, DROP_Y, "bottom")
    drop(d, RIGHT_X + 4.05, DROP_Y, "xm2_qc")
    delay = d.cap(RIGHT_X, 281.9, 28.3)
    d.tab(delay, 327.6, 292.0, "right")
    drop(d, 327.6, 292.0, "enbd")
    # no ground sheet beside it, which would be over 30 um wide with no cmim on it (Slt.c)
    d.hole(330.0, 281.0, CORE_W + 1.0, CORE_H + 1.0)

    # mirror 2's companion bypass (its top plate on qb) and both mirrors' C_B, their top plates
    # dropped in the channel beside them; mirror 1's bypass sits over its Qref pair (mirror_one)
    smalls = [None, ("xm1_nb", "vss"), ("xm2_qb", "vb2"), ("xm2_nb", "vss")]
    for i, pair in enumerate(smalls):
        if pair is None:
            continue
        top, bottom = pair
        y = ROWS[0] + i * (SMALL + 2.0)
        plate = d.cap(SMALL_X, y, SMALL)
        if bottom != "vss":
            d.hole(SMALL_X - 0.6, y - 0.6, SMALL_X + SMALL + 0.6, y + SMALL + 0.6)
            d.expect(bottom, "Metal5", SMALL_X + SMALL / 2, y + SMALL / 2)
        yc = y + SMALL / 2
        d.tab(plate, CHANNEL_X, yc, "right")
        drop(d, CHANNEL_X, yc, top)

    # vf down to the output row, and vcc up from the stage-1 decoupling cmim
    for x, plate in ((60.0, None), (130.0, None), (175.0, gate_a)):
        plate = plate or db.DBox(0.56, ROWS[0] - 0.04, 147.24, ROWS[1])
        d.tab(plate, x, DROP_Y, "bottom")
        drop(d, x, DROP_Y, "vf")
        d.wire("Metal4", x, DROP_Y, x, VF_BUS, 0.5)
        d.via("Metal3", "Metal4", x, VF_BUS)
    d.tab(d.plates[3], 199.0, 90.65, "top")
    drop(d, 199.0, 90.65, "vcc", vn=(4, 4))


def second_cascode_cap(d, x):
    """Stage 2's second cascode-base cmim, stacked on its first with the top plates joined."""
    lower = d.plates[4]
    upper = d.cap(x, SHEET_TOP, CAP)
    d.box("TopMetal1", upper.left, lower.top - 1.0, upper.right, upper.bottom + 1.0)


def ground_sheet(d):
    """vss on Metal5: the band under the lower bank, straps up to every cmim on vss above it,
    and nothing where no cmim sits (M5.k allows 60% over the macro)."""
    d.sheet(0.0, SHEET_Y, CORE_W, SHEET_TOP)
    straps = [(15.0, 88.0, 25.0, 94.0), (95.0, 88.0, 105.0, 94.0),   # filter cmims over the head
              (320.0, 88.0, 340.0, 94.0),                            # mirror 2's pole cmims
              (135.0, 160.0, 148.0, 175.0),                          # the filter pair above
              (216.5, 88.0, 222.5, 110.0), (210.0, 155.0, 216.0, 168.0),  # both C_B cmims
              (286.0, 239.0, 294.0, 286.0), (286.0, 282.0, 298.0, 286.0)]  # release-delay cmim
    for box in straps:
        d.sheet(*box)
    sheet = db.Region()
    for box in d.sheets:
        sheet += db.Region(box.to_itype(d.layout.dbu))
    sheet.merge()
    for box in d.holes:
        sheet -= db.Region(box.to_itype(d.layout.dbu)).sized(620)
    # an opening drops the slivers left between neighbouring holes (M5.a)
    sheet = sheet.sized(-300).sized(300)
    d.top.shapes(d.layer("Metal5")).insert(sheet)
    d.label("vss", "Metal5", 1.0, 60.0)
    d.expect("vss", "Metal5", 1.0, 60.0)


def output_row(d):
    """I_pu and I_ref outputs of both mirrors around the shared diode stack and its replica,
    in two vf wells, each array with a shorted dummy at its ends."""
    y = ROW_Y
    dev = {}
    x = 88.0

    def put(name, w, l, ng):
        nonlocal x
        dev[name] = Mos(d, "pmos", x, y, w, l, ng)
        x = dev[name].right + 1.0

    for name, w, l, ng in (("swp1", 40, 0.2, 4), ("dummy1", 11, 1, 1), ("pu1", 77, 0.5, 7),
                           ("dummy2", 11, 1, 1), ("ref1", 242, 1, 22), ("dummy3", 11, 1, 1),
                           ("diode", 242, 1, 22), ("replica", 121, 1, 11), ("dumv", 64.8, 2, 8)):
        put(name, w, l, ng)
    x = 242.3
    for name, w, l, ng in (("dummy4", 11, 1, 1), ("ref2", 396, 1, 36), ("dummy5", 11, 1, 1),
                           ("pu2", 99, 0.5, 9), ("dummy6", 11, 1, 1), ("swp2", 40, 0.2, 4)):
        put(name, w, l, ng)

    # wells and their ties, vf
    for x1, x2, taps in ((dev["swp1"].x, dev["dumv"].right, (96.0, 145.0, 180.0, 200.0)),
                         (dev["dummy4"].x, dev["swp2"].right, (255.0, 290.0))):
        d.box("NWell", x1 - 0.31, y - 2.24, x2 + 0.31, y + 11.31)
        for tx in taps:
            d.ntap(tx - 5.0, y - 2.0, 10, 1)
            d.via("Metal1", "Metal3", tx, y - 1.5)
            d.wire("Metal3", tx, y - 1.5, tx, VF_BUS)
            d.expect("vf", "Metal1", tx, y - 1.5)

    # vf sources, and the dummies shorted to vf through their strips and gate
    for name, m in dev.items():
        if name.startswith("dummy"):
            gy = m.gate("vf")
            d.box("Metal1", m.strip(0) - 0.08, gy - 0.15, m.strip(1) + 0.08, gy + 0.15)
            for k in (0, 1):
                d.box("Metal1", m.strip(k) - 0.08, m.top, m.strip(k) + 0.08, m.top + 0.3)
            m.join([0, 1], VF_BUS, "vf")
        elif name in ("pu1", "pu2", "ref1", "ref2"):
            m.join(list(range(0, m.ng + 1, 2)), VF_BUS, "vf")
            path = ("ipu" if name.startswith("pu") else "iref") + name[-1]
            span = db.DBox(m.x, VF_BUS - 0.6, m.right, VF_BUS + 0.6)
            d.carry_cuts(path, span, 1.0, f"{name}'s sources, Via1", layers=("Via1",))
            d.carry_cuts(path, span, 1.0, f"{name}'s sources, Via2", layers=("Via2",))
            d.carry(path, "Metal2", m.strip(1), VF_BUS, "x", 1.0, f"{name}'s source bar")
            d.carry(path, "Metal1", m.strip(2), m.y + m.wf / 2, "y", 1.0 / m.ng, f"{name}'s source strip")
        elif name in ("diode", "replica"):
            m.join([0], VF_BUS, "vf")
    d.wire("Metal3", 52.0, VF_BUS, 353.0, VF_BUS, 2.6)
    for name, m in dev.items():
        if name.startswith("swp") or name == "dumv":
            continue
        first = m.strip(0)
        last = m.strip(m.ng - m.ng % 2 if name not in ("diode", "replica") else 0)
        for vx in sorted({first, (first + last) / 2, last}):
            d.via("Metal2", "Metal3", vx, VF_BUS, vn=(1, 2))

    # gate line: every output, the stack and the replica; dumv reaches it by a stub
    for name in ("pu1", "ref1", "diode", "replica", "ref2", "pu2"):
        m = dev[name]
        m.gate("iref")
        for k in range(0, m.ng, 4):
            d.via("Metal1", "Metal2", m.gate_mid(k), PG_BUS, vn=(1, 1))
    gy = dev["dumv"].gate("iref", via_x=dev["dumv"].gate_mid(0))
    d.wire("Metal2", dev["dumv"].gate_mid(0), gy, dev["dumv"].gate_mid(0), PG_BUS, 0.3)
    d.wire("Metal2", dev["pu1"].x, PG_BUS, dev["dumv"].right, PG_BUS, 0.5)
    d.wire("Metal2", dev["dummy4"].x, PG_BUS, dev["pu2"].right, PG_BUS, 0.5)
    d.wire("Metal3", 0.0, PG_BUS, 306.0, PG_BUS, 0.5)
    for vx in (96.0, 150.0, 200.0, 250.0, 300.0):
        d.via("Metal2", "Metal3", vx, PG_BUS, vn=(2, 1))
    d.label("iref", "Metal3", 0.5, PG_BUS)
    d.expect("iref", "Metal3", 0.5, PG_BUS)
    d.expect("iref", "Metal1", dev["diode"].gate_mid(0), PG_BUS)
    d.via("Metal2", "Metal5", 160.0, PG_BUS)
    d.via("Metal3", "Metal4", 305.0, PG_BUS)
    d.wire("Metal4", 305.0, PG_BUS, 305.0, 230.0, 0.5)
    d.via("Metal4", "Metal5", 305.0, 230.0)

    # diode stack ends: vf at strip 0, the gate line at its last strip
    diode = dev["diode"]
    diode.pad(diode.ng, 105.0, "iref")
    d.wire("Metal2", diode.strip(diode.ng), 105.0, diode.strip(diode.ng), PG_BUS, 0.2)

    # replica's far end is su
    rep = dev["replica"]
    rep.pad(rep.ng, 101.0, "su")
    d.via("Metal2", "Metal4", rep.strip(rep.ng), 101.0)
    d.wire("Metal4", rep.strip(rep.ng), 101.0, rep.strip(rep.ng), TRACK_Y["su"], 0.5)
    d.via("Metal3", "Metal4", rep.strip(rep.ng), TRACK_Y["su"])

    # charge-cancelling dummy: every strip is enf
    dumv = dev["dumv"]
    dumv.join(list(range(dumv.ng + 1)), 100.0, "enf")
    d.via("Metal2", "Metal4", 190.0, 100.0)
    d.wire("Metal4", 190.0, 100.0, 190.0, 127.5, 0.5)
    d.via("Metal3", "Metal4", 190.0, 127.5)

    # output drains: dref down to the mirror switches, dpu over to the I_pu switch
    for ref, net, vx in (("ref1", "xm1_dref", 114.19), ("ref2", "xm2_dref", 272.19)):
        m = dev[ref]
        m.join(list(range(1, m.ng + 1, 2)), DREF_Y, net)
        d.via("Metal2", "Metal4", vx, DREF_Y, vn=(4, 2))
        path = "iref" + ref[-1]
        d.carry_cuts(path, db.DBox(m.x, DREF_Y - 0.6, m.right, DREF_Y + 0.6), 1.0, f"{ref}'s drains, Via1",
                     layers=("Via1",))
        d.carry(path, "Metal2", (vx + m.strip(m.ng - 1)) / 2, DREF_Y, "x", 1.0, f"{ref}'s drain bar")
    for pu, swp, net in (("pu1", "swp1", "xm1_dpu"), ("pu2", "swp2", "xm2_dpu")):
        p, s = dev[pu], dev[swp]
        for k in range(1, p.ng + 1, 2):
            p.pad(k, 104.5, net)
        for k in (0, 2, 4):
            s.pad(k, 104.5, net)
        x1, x2 = min(p.strip(1), s.strip(0)), max(p.strip(p.ng), s.strip(4))
        d.box("Metal2", x1 - 0.15, 104.0, x2 + 0.15, 105.0)
        path = "ipu" + pu[-1]
        d.carry_cuts(path, db.DBox(p.x, 103.9, p.right, 105.1), 1.0, f"{pu}'s drains, Via1", layers=("Via1",))
        d.carry_cuts(path, db.DBox(s.x, 103.9, s.right, 105.1), 1.0, f"{swp}'s inputs, Via1", layers=("Via1",))
        gap = (p.right + s.x) / 2 if s.x > p.x else (s.right + p.x) / 2
        d.carry(path, "Metal2", gap, 104.5, "x", 1.0, f"{pu} to {swp}")
        d.carry(path, "Metal1", s.strip(2), 102.5, "y", 0.5, f"{swp}'s strip")

    # I_pu switches: bias out at strips 1 and 3, enb on the gate
    for swp, net, side in (("swp1", "vb1", -1), ("swp2", "vb2", 1)):
        s = dev[swp]
        s.join([1, 3], 100.0, net)
        d.via("Metal2", "Metal4", s.strip(2), 100.0)
        path = "ipu" + swp[-1]
        d.carry_cuts(path, db.DBox(s.x, 99.4, s.right, 100.6), 1.0, f"{swp}'s outputs, Via1", layers=("Via1",))
        d.carry_cuts(path, around(s.strip(2), 100.0, 0.8), 1.0, "I_pu rise, upper stack", layers=("Via2", "Via3"))
        vx = s.x - 0.6 if side < 0 else s.right + 0.6
        gy = s.gate("enb", via_x=vx)
        d.wire("Metal2", vx, gy, vx, TRACK_Y["enb"], 0.3)
        d.via("Metal2", "Metal3", vx, TRACK_Y["enb"], vn=(1, 1))
    return dev


def stub(d, x, y1, y2, track_net=None):
    """A Metal2 wire from a device pad at y1 to a Metal3 track at y2, with the Via2 there."""
    d.wire("Metal2", x, y1, x, y2, 0.2)
    d.via("Metal2", "Metal3", x, y2, vn=(1, 1))
    if track_net:
        d.expect(track_net, "Metal3", x, y2)


def rise(d, x, y1, y2, bottom="Metal3", top_via="Metal3", width=0.5):
    """A Metal4 wire between two points on lower metals, with a stack at each end."""
    for end, y in ((bottom, y1), (top_via, y2)):
        lower, upper = sorted((end, "Metal4"), key=METALS.index)
        d.via(lower, upper, x, y)
    d.wire("Metal4", x, y1, x, y2, width)


def iref_switch(d, x, qc, qref):
    """I_ref's switch in eight fingers of 2.5 um, so that no strip carries more than a quarter of
    I_ref: sources onto a bar under it that runs to the Qref collector line, drains onto a bar
    above them that rises to the output's drains."""
    path = "iref" + qref[-1]
    sw = Mos(d, "nmos", x, SWITCH_Y, 20, 0.13, 8)
    for k in range(0, 9, 2):
        sw.pad(k, SWITCH_Y + 0.6, qref + "_qc")
    for k in range(1, 9, 2):
        sw.pad(k, SWITCH_Y + 1.9, qref + "_dref")
    d.box("Metal2", sw.strip(0) - 0.15, SWITCH_Y - 0.7, qc + 0.5, SWITCH_Y + 0.95)
    d.box("Metal2", sw.strip(1) - 0.15, SWITCH_Y + 1.55, sw.strip(7) + 0.15, SWITCH_Y + 3.0)
    up = (sw.strip(3) + sw.strip(5)) / 2
    d.via("Metal2", "Metal4", up, SWITCH_Y + 2.3, vn=(3, 2))
    d.wire("Metal4", up, SWITCH_Y + 2.3, up, DREF_Y, 1.0)

    sources = db.DBox(sw.strip(0) - 0.3, SWITCH_Y + 0.2, sw.strip(8) + 0.3, SWITCH_Y + 1.0)
    drains = db.DBox(sw.strip(1) - 0.3, SWITCH_Y + 1.5, sw.strip(7) + 0.3, SWITCH_Y + 2.3)
    d.carry_cuts(path, sources, 1.0, "switch source vias",
                 layers=("Via1",))
    d.carry_cuts(path, drains, 1.0, "switch drain vias",
                 layers=("Via1",))
    d.carry(path, "Metal1", sw.strip(3), SWITCH_Y + 1.25, "y", 0.25, "switch drain strip")
    d.carry(path, "Metal1", sw.strip(4), SWITCH_Y + 1.25, "y", 0.25, "switch source strip")
    d.carry(path, "Metal2", sw.strip(2), SWITCH_Y + 2.3, "x", 0.5, "switch drain bar")
    d.carry(path, "Metal2", (sw.strip(8) + qc) / 2, SWITCH_Y, "x", 1.0, "switch source bar")
    d.carry_cuts(path, around(up, SWITCH_Y + 2.3, 0.9), 1.0, "drain rise, lower stack", layers=("Via2", "Via3"))
    d.carry(path, "Metal4", up, 75.0, "y", 1.0, "drain rise")
    d.carry_cuts(path, around(up, DREF_Y, 1.0), 1.0, "drain rise, upper stack", layers=("Via2", "Via3"))
    return sw, up


def mirror_one(d, vb1, pull_up):
    """Stage 1's beta helper: the follower, the switches and clamps, R_C beside R_B, R_S."""
    # companion resistor beside R_B, 25 segments (634 um), on an n-well tied to vb1 at its top left
    rc_top, rc_low = d.meander(39.0, 33.0, 0.5, 25.36, 25, flip=True)
    d.box("NWell", 38.5, 32.2, 88.0, 58.9)
    d.box("NWell", 38.5, 58.9, 39.98, 61.44)
    d.ntap(38.74, 60.2, 1, 1)
    d.box("Metal1", 38.9, rc_top[1], 39.58, 60.6)
    d.expect("vb1", "Metal1", 39.24, 60.7)

    # The deck grows nBuLay inside a wide well and cuts it at every resistor body, which leaves
    # strips 0.5 um apart (NBL.b), so we block it under the meander. The block keeps 1.5 um from
    # the taps' own nBuLay (NBLB.d), which is why the tie sits on a narrow tab.
    d.box("nBuLay", 39.0, 32.7, 87.5, 58.0, BLOCK)
    d.path("Metal1", [vb1, (vb1[0], rc_top[1]), rc_top], 0.3)
    d.expect("vb1", "Metal1", *vb1)
    d.via("Metal1", "Metal2", 37.6, rc_top[1], vn=(1, 1))
    d.path("Metal2", [(37.6, rc_top[1]), (37.6, 63.5), (80.5, 63.5)], 0.4)

    # R_S, its C_B end in the bank's channel
    rs_top, rs_low = d.meander(20.0, 33.0, 1, 47, 3, flip=True)
    d.via("Metal1", "Metal2", *rs_top, vn=(1, 1))
    d.path("Metal2", [rs_top, (rs_top[0], 63.5), (37.6, 63.5)], 0.4)
    d.via("Metal1", "Metal3", *rs_low)
    d.expect("xm1_nb", "Metal1", *rs_low)
    d.path("Metal3", [rs_low, (rs_low[0], 84.4), (228.0, 84.4)])
    rise(d, 228.0, 84.4, 116.55, top_via="Metal4")
    d.wire("Metal4", 228.0, 116.55, CHANNEL_X, 116.55, 0.5)

    # follower: 60 fingers of 12 um, its own well on vb1
    f = Mos(d, "pmos", 80.0, 62.0, 720, 0.25, 60)
    f.join(list(range(0, 61, 2)), 63.5, "vb1")
    f.join(list(range(1, 61, 2)), 72.5, "vss")
    for x in (82.0, 86.0, 92.0, 96.0):
        d.ground(x, 72.5, "Metal2")
        d.carry_cuts("ipu1", around(x, 72.5, 0.8), 0.25, "follower's ground stack",
                     layers=("Via2", "Via3", "Via4"))
    d.carry("ipu1", "Metal2", 100.0, 72.5, "x", 1.0, "follower's drain bar")
    d.carry("ipu1", "Metal2", 100.0, 63.5, "x", 1.0, "follower's source bar")
    f.gate("xm1_qc", via_x=119.05)
    d.ntap(81.0, 59.8, 36, 1)
    d.box("NWell", 79.69, 59.56, 118.41, 62.0)
    for x in (84.0, 104.0):
        d.via("Metal1", "Metal2", x, 60.3, vn=(1, 1))
        d.wire("Metal2", x, 60.3, x, 63.5, 0.3)
        d.expect("vb1", "Metal1", x, 60.3)

    # clamps and the I_ref switch on one substrate tie
    cb = Mos(d, "nmos", 100.0, 44.0, 2, 0.13)
    cq = Mos(d, "nmos", 106.0, 44.0, 5, 0.13)
    d.tap(99.0, 41.5, 18, 1)
    for x in (102.5, 110.0):
        d.ground(x, 42.0)
    d.box("Metal1", 99.0, 41.7, 117.0, 42.3)

    cq.pad(0, SWITCH_Y + 0.6, "xm1_qc")
    d.box("Metal2", cq.strip(0) - 0.25, SWITCH_Y - 0.7, 112.3, SWITCH_Y + 0.95)
    sw, _ = iref_switch(d, 112.0, 119.05, "xm1")
    gy = sw.gate("en", via_x=111.3)
    d.path("Metal2", [(111.3, gy), (111.3, 56.0), (108.5, 56.0)], 0.3)
    rise(d, 108.5, 56.0, TRACK_Y["en"], bottom="Metal2")

    cq.pad(1, 47.5, "vss")
    d.ground(cq.strip(1), 47.5, "Metal2")
    gy = cq.gate("enq", via_x=105.3)
    d.path("Metal2", [(105.3, gy), (105.3, 50.5), (104.5, 50.5)], 0.3)
    rise(d, 104.5, 50.5, TRACK_Y["enq"], bottom="Metal2")

    cb.pad(0, 45.0, "vb1")
    d.wire("Metal2", cb.strip(0), 45.0, cb.strip(0), 63.5, 0.2)
    cb.pad(1, 45.0, "vss")
    d.wire("Metal2", cb.strip(1), 45.0, 101.6, 45.0, 0.3)
    d.ground(101.6, 45.0, "Metal2")
    gy = cb.gate("enb", via_x=99.3)
    d.path("Metal2", [(99.3, gy), (99.3, 47.5), (98.5, 47.5)], 0.3)
    rise(d, 98.5, 47.5, TRACK_Y["enb"], bottom="Metal2")

    # R_C's Qref end, then the Qref base on to its bypass cmim's plate
    d.via("Metal1", "Metal3", *rc_low)
    d.expect("xm1_qb", "Metal1", *rc_low)
    d.wire("Metal3", rc_low[0], rc_low[1], 122.05, rc_low[1])
    d.via("Metal2", "Metal3", 122.05, rc_low[1], vn=(1, 1))

    # bypass cmim over the Qref pair, its bottom plate on the vb1 line at y 83.2 and its top
    # plate dropped onto a Metal3 stub to the Qref line, which runs under the bottom plate
    bx, by = BYPASS1
    plate = d.cap(bx, by, SMALL)
    d.hole(bx - 0.6, by - 0.6, bx + SMALL + 0.6, by + SMALL + 0.6)
    d.via("Metal3", "Metal5", 128.0, 83.2)
    d.expect("vb1", "Metal5", bx + SMALL / 2, by + SMALL / 2)
    d.tab(plate, 137.5, 78.0, "right")
    drop(d, 137.5, 78.0, "xm1_qb", down_to="Metal3")
    d.via("Metal2", "Metal3", 122.05, 78.0, vn=(1, 1))
    d.wire("Metal3", 122.05, 78.0, 137.5, 78.0)

    # Qref collector over to its pole cmim
    d.via("Metal2", "Metal3", 119.05, 76.0, vn=(1, 1))
    d.wire("Metal3", 54.2, 76.0, 119.05, 76.0)
    d.tab(d.plates[0], 54.2, 76.0, "right")
    drop(d, 54.2, 76.0, "xm1_qc", down_to="Metal3")

    # bias from the I_pu switch, and on to the bypass cmim
    rise(d, pull_up, 63.5, 100.0, bottom="Metal2", top_via="Metal2")
    d.carry("ipu1", "Metal4", pull_up, 80.0, "y", 1.0, "I_pu rise")
    d.carry_cuts("ipu1", around(pull_up, 63.5, 0.8), 1.0, "I_pu rise, lower stack", layers=("Via2", "Via3"))
    d.via("Metal3", "Metal4", pull_up, 83.2, vn=(1, 1))
    d.wire("Metal3", pull_up, 83.2, 130.0, 83.2)


def mirror_two(d, pull_up):
    """Stage 2's beta helper, on the vb2 line from the lower edge."""
    d.box("Metal3", 210.0, 0.0, 212.0, 40.0)
    d.wire("Metal3", 211.0, 39.5, pull_up + 0.5, 39.5, 0.6)
    d.carry("ipu2", "Metal3", 290.0, 39.5, "x", 1.0, "vb2 line")
    d.expect("vb2", "Metal3", 211.0, 20.0)

    f = Mos(d, "pmos", 248.5, 62.0, 528, 0.25, 44)
    f.join(list(range(0, 45, 2)), 63.5, "vb2")
    f.join(list(range(1, 45, 2)), 72.5, "vss")
    for x in (252.0, 256.0):
        d.ground(x, 72.5, "Metal2")
        d.carry_cuts("ipu2", around(x, 72.5, 0.8), 0.5, "follower's ground stack", layers=("Via2", "Via3", "Via4"))
    d.carry("ipu2", "Metal2", 254.0, 72.5, "x", 1.0, "follower's drain bar")
    f.gate("xm2_qc", via_x=277.55)
    d.ntap(249.5, 59.8, 26, 1)
    d.box("NWell", 248.19, 59.56, 276.83, 62.0)
    for x in (252.5, 258.5):
        d.via("Metal1", "Metal2", x, 60.3, vn=(1, 1))
        d.wire("Metal2", x, 60.3, x, 63.5, 0.3)
        d.expect("vb2", "Metal1", x, 60.3)
    d.wire("Metal2", 250.0, 39.5, 250.0, 63.5, 0.8)
    d.via("Metal2", "Metal3", 250.0, 39.5, vn=(2, 2))
    d.carry("ipu2", "Metal2", 250.0, 50.0, "y", 1.0, "vb2 up to the follower")
    d.carry_cuts("ipu2", around(250.0, 39.5, 0.6), 1.0, "vb2 up to the follower, stack", layers=("Via2",))

    cb = Mos(d, "nmos", 262.0, 44.0, 2, 0.13)
    cq = Mos(d, "nmos", 266.0, 44.0, 5, 0.13)
    d.tap(261.0, 41.5, 15, 1)
    for x in (264.5, 272.0):
        d.ground(x, 42.0)
    d.box("Metal1", 261.0, 41.7, 276.0, 42.3)

    cq.pad(0, SWITCH_Y + 0.6, "xm2_qc")
    d.box("Metal2", cq.strip(0) - 0.25, SWITCH_Y - 0.7, 270.3, SWITCH_Y + 0.95)
    sw, _ = iref_switch(d, 270.0, 277.55, "xm2")
    gy = sw.gate("en", via_x=269.3)
    d.path("Metal2", [(269.3, gy), (269.3, 56.0), (268.0, 56.0)], 0.3)
    rise(d, 268.0, 56.0, TRACK_Y["en"], bottom="Metal2")

    cq.pad(1, 47.5, "vss")
    d.ground(cq.strip(1), 47.5, "Metal2")
    gy = cq.gate("enq", via_x=265.3)
    d.path("Metal2", [(265.3, gy), (265.3, 50.5), (264.5, 50.5)], 0.3)
    rise(d, 264.5, 50.5, TRACK_Y["enq"], bottom="Metal2")

    cb.pad(0, 45.0, "vb2")
    d.wire("Metal2", cb.strip(0), 39.5, cb.strip(0), 45.0, 0.2)
    d.via("Metal2", "Metal3", cb.strip(0), 39.5, vn=(1, 1))
    cb.pad(1, 45.0, "vss")
    d.wire("Metal2", cb.strip(1), 45.0, 263.6, 45.0, 0.3)
    d.ground(263.6, 45.0, "Metal2")
    gy = cb.gate("enb", via_x=261.3)
    d.path("Metal2", [(261.3, gy), (261.3, 47.5), (260.5, 47.5)], 0.3)
    rise(d, 260.5, 47.5, TRACK_Y["enb"], bottom="Metal2")

    # R_C on its own n-well, tied to vb2 below its vb2 end, then the Qref base on to its bypass cmim
    low, high = d.resistor(283.0, 40.0, 4, 12)
    d.box("NWell", 282.5, 37.0, 287.5, 53.0)
    d.ntap(283.5, 37.5, 3, 1)
    d.box("Metal1", 284.5, 38.3, 285.5, 39.8)
    d.via("Metal1", "Metal3", low[0], 39.6)
    d.expect("vb2", "Metal1", low[0], low[1])
    d.expect("vb2", "Metal1", 285.0, 38.0)
    d.via("Metal1", "Metal2", 284.0, high[1] + 0.2, vn=(1, 1))
    d.wire("Metal2", 280.55, high[1] + 0.2, 284.0, high[1] + 0.2, 0.3)
    d.expect("xm2_qb", "Metal1", 284.0, high[1] + 0.2)
    d.via("Metal2", "Metal3", 280.55, 87.0, vn=(1, 1))
    d.wire("Metal3", 218.0, 87.0, 280.55, 87.0)
    yq = ROWS[0] + 2 * (SMALL + 2.0) + SMALL / 2
    rise(d, 218.0, 87.0, yq, top_via="Metal4")
    d.wire("Metal4", 218.0, yq, CHANNEL_X, yq, 0.5)

    # R_S and its C_B end
    low, high = d.meander(292.0, 36.0, 1, 47, 3)
    d.via("Metal1", "Metal3", *low)
    d.wire("Metal3", low[0], low[1], low[0], 39.5)
    d.via("Metal1", "Metal3", *high)
    d.expect("xm2_nb", "Metal1", *high)
    d.path("Metal3", [high, (high[0], 85.6), (230.0, 85.6)])
    rise(d, 230.0, 85.6, ROWS[0] + 3 * (SMALL + 2.0) + SMALL / 2, top_via="Metal4")
    d.wire("Metal4", 230.0, ROWS[0] + 3 * (SMALL + 2.0) + SMALL / 2, CHANNEL_X,
           ROWS[0] + 3 * (SMALL + 2.0) + SMALL / 2, 0.5)

    # bias from the I_pu switch, and up to the bypass cmim's bottom plate
    rise(d, pull_up, 39.5, 100.0, top_via="Metal2")
    d.carry("ipu2", "Metal4", pull_up, 80.0, "y", 1.0, "I_pu rise")
    d.carry_cuts("ipu2", around(pull_up, 39.5, 0.8), 1.0, "I_pu rise, lower stack", layers=("Via3",))
    yc = ROWS[0] + 2 * (SMALL + 2.0) + SMALL / 2
    rise(d, 214.5, 39.5, yc, top_via="Metal5")

    # Qref collector up to the pole cmims
    d.via("Metal2", "Metal3", 277.55, 76.0, vn=(1, 1))
    d.wire("Metal3", 277.55, 76.0, RIGHT_X + 4.05, 76.0)
    rise(d, RIGHT_X + 4.05, 76.0, DROP_Y, top_via="Metal4")


def head(d):
    """Enable inverter, start-up pull-down and the charge cancellers, with the supply filter
    resistor above them; short Metal3 tracks between an NMOS row and a PMOS row."""
    ny, py = 118.0, 134.0
    tracks = {"en": 123.5, "enb": 124.5, "su": 125.5, "sun": 126.5, "enf": 127.5, "vcc": 128.5,
              "vf": 129.5, "iref": 130.5}
    invn = Mos(d, "nmos", 62.0, ny, 4, 0.13)
    fn = Mos(d, "nmos", 65.0, ny, 2, 0.13)
    inn = Mos(d, "nmos", 68.0, ny, 0.5, 0.13)
    pd = Mos(d, "nmos", 71.0, ny, 0.3, 8)
    k = Mos(d, "nmos", 81.0, ny, 0.3, 90)
    kc = Mos(d, "nmos", 173.5, ny, 0.3, 1)
    invp = Mos(d, "pmos", 62.0, py, 8, 0.13)
    ip = Mos(d, "pmos", 69.0, py, 0.3, 1)
    fp = Mos(d, "pmos", 72.0, py, 4, 0.2)
    dum = Mos(d, "pmos", 78.0, py, 15.12, 2, 2)

    # substrate tie under the NMOS row, sources down onto it
    d.tap(61.0, 115.8, 116, 1)
    for x in (67.0, 75.0, 90.0, 105.0):
        d.ground(x, 116.3)
    for m in (invn, fn, inn, pd, k):
        d.box("Metal1", m.strip(0) - 0.08, 116.5, m.strip(0) + 0.08, ny + 0.1)

    # wells: vcc, vf and enf, each with its tie
    d.ntap(64.0, py, 1, 4)
    d.ntap(74.0, py, 1, 4)
    d.ntap(84.5, py, 1, 4)
    d.box("NWell", 61.69, py - 0.31, 65.24, py + 8.31)
    d.box("NWell", 68.69, py - 0.31, 75.24, py + 4.31)
    d.box("NWell", 77.69, py - 0.31, 85.74, py + 7.87)

    def up(m, k_strip, net):
        y = ny + (0.15 if m.wf < 0.5 else 0.25)
        m.pad(k_strip, y, net)
        stub(d, m.strip(k_strip), y, tracks[net], net)

    def down(m, k_strip, net):
        y = py + (0.15 if m.wf < 0.5 else 0.4)
        m.pad(k_strip, y, net)
        stub(d, m.strip(k_strip), y, tracks[net], net)

    def gate(m, net, side, middle=False):
        vx = m.gate_mid() if middle else m.x - 0.8
        gy = m.gate(net, side, via_x=vx)
        stub(d, vx, gy, tracks[net], net)

    up(invn, 1, "enb")
    gate(invn, "en", "top")
    up(fn, 1, "enf")
    gate(fn, "enb", "top")
    up(inn, 1, "sun")
    gate(inn, "su", "top")
    up(pd, 1, "iref")
    gate(pd, "sun", "top", middle=True)
    gate(k, "vcc", "top", middle=True)

    # the threshold sink's drain on to its cascode (sk), beside it
    d.box("Metal1", k.strip(1) - 0.08, ny + 0.05, kc.strip(0) + 0.08, ny + 0.25)
    d.expect("xh_sk", "Metal1", k.strip(1), ny + 0.15)
    d.expect("xh_sk", "Metal1", kc.strip(0), ny + 0.15)
    up(kc, 1, "su")
    gate(kc, "vf", "top", middle=True)

    down(invp, 0, "vcc")
    down(invp, 1, "enb")
    gate(invp, "en", "bottom")
    down(ip, 0, "vf")
    down(ip, 1, "sun")
    gate(ip, "su", "bottom", middle=True)
    down(fp, 0, "vf")
    down(fp, 1, "enf")
    gate(fp, "enb", "bottom")
    dum.join([0, 1, 2], py + 0.4, "enf")
    stub(d, dum.strip(1), py + 0.4, tracks["enf"], "enf")
    gate(dum, "iref", "bottom")
    for x, net in ((64.5, "vcc"), (74.5, "vf"), (85.0, "enf")):
        d.via("Metal1", "Metal2", x, py + 0.5, vn=(1, 1))
        stub(d, x, py + 0.5, tracks[net], net)
        d.expect(net, "Metal1", x, py + 0.5)

    # the tracks, and where each meets the rest of the core
    ends = {"en": (58.5, 61.2), "enb": (57.5, 71.2), "su": (67.2, kc.strip(1)), "sun": (68.66, pd.gate_mid()),
            "enf": (65.66, 190.0), "vcc": (62.15, k.gate_mid()), "vf": (53.2, kc.gate_mid()),
            "iref": (77.2, 115.5)}
    for net, (x1, x2) in ends.items():
        d.wire("Metal3", x1, tracks[net], x2, tracks[net])
    rise(d, 58.5, TRACK_Y["en"], tracks["en"])
    rise(d, 57.5, TRACK_Y["enb"], tracks["enb"])
    rise(d, 113.0, TRACK_Y["su"], tracks["su"])
    rise(d, 115.5, PG_BUS, tracks["iref"])
    rise(d, 160.5, tracks["enf"], 156.8, top_via="Metal4")

    # Supply filter resistor, 150 ohm from vcc to vf, and the path of the mirrors' whole supply
    # current: the vcc decoupling cmim's drop, a Metal4 rise and a Metal3 track to R_f, and from
    # R_f straight down to the vf bus over the output row. Each end of R_f covers its slot
    # contact along the whole width, because the slot is what limits the current.
    y = 146.0
    left, right = d.resistor(55.0, y, 6, 127.5, horizontal=True)
    d.box("Metal1", 52.0, y, left[0] + 0.13, y + 6.0)
    d.box("Metal1", right[0] - 0.13, y, 185.5, y + 6.0)
    d.expect("vf", "Metal1", 53.2, y + 3.0)
    d.expect("vcc", "Metal1", 184.3, y + 3.0)
    d.via("Metal1", "Metal4", 53.2, y + 3.0, vn=(4, 4))
    d.wire("Metal4", 53.2, VF_BUS, 53.2, y + 3.0, 2.5)
    d.via("Metal3", "Metal4", 53.2, VF_BUS, vn=(4, 4))
    d.via("Metal3", "Metal4", 53.2, tracks["vf"], vn=(1, 1))
    d.via("Metal1", "Metal3", 184.3, y + 3.0, vn=(4, 4))
    d.wire("Metal3", 184.3, y + 3.0, 199.0, y + 3.0, 2.5)
    d.via("Metal3", "Metal4", 199.0, y + 3.0, vn=(4, 4))
    d.wire("Metal4", 199.0, 90.65, 199.0, y + 3.0, 2.5)
    rise(d, 114.5, tracks["vcc"], 144.0)
    d.wire("Metal3", 114.5, 144.0, 199.0, 144.0)
    d.via("Metal3", "Metal4", 199.0, 144.0, vn=(1, 1))

    d.carry_cuts("supply", around(199.0, 90.65, 1.2), 1.0, "vcc drop from the decoupling cmim")
    d.carry("supply", "Metal4", 199.0, 120.0, "y", 1.0, "vcc rise")
    d.carry_cuts("supply", around(199.0, y + 3.0, 1.2), 1.0, "vcc rise onto the track", layers=("Via3",))
    d.carry("supply", "Metal3", 191.0, y + 3.0, "x", 1.0, "vcc track to R_f")
    d.carry_cuts("supply", around(184.3, y + 3.0, 1.2), 1.0, "R_f's vcc end, stack", layers=("Via1", "Via2"))
    d.carry("supply", "Metal1", 184.0, y + 3.0, "x", 1.0, "R_f's vcc end, Metal1")
    slot = db.DBox(-0.3, y - 0.2, 0.3, y + 6.2)
    d.carry_cuts("supply", slot.moved(db.DVector(right[0], 0)), 1.0, "R_f's vcc end, slot contact",
                 layers=("Cont",))
    d.carry_cuts("supply", slot.moved(db.DVector(left[0], 0)), 1.0, "R_f's vf end, slot contact",
                 layers=("Cont",))
    d.carry("supply", "Metal1", 53.5, y + 3.0, "x", 1.0, "R_f's vf end, Metal1")
    d.carry_cuts("supply", around(53.2, y + 3.0, 1.2), 1.0, "R_f's vf end, stack", layers=("Via1", "Via2", "Via3"))
    d.carry("supply", "Metal4", 53.2, 120.0, "y", 1.0, "vf drop to the bus")
    d.carry_cuts("supply", around(53.2, VF_BUS, 1.2), 1.0, "vf drop onto the bus", layers=("Via3",))
    d.carry("supply", "Metal3", 70.0, VF_BUS, "x", 1.0, "vf bus")


def release_delay(d):
    """The qc release: enb through a 356 um rsil onto its cmim, then two inverters to enq."""
    ny, py = 115.0, 123.0
    tracks = {"enbd": 117.5, "ens": 118.5, "enq": 119.5, "vf": 120.5}
    dn1 = Mos(d, "nmos", 343.0, ny, 0.5, 0.13)
    dn2 = Mos(d, "nmos", 347.0, ny, 0.5, 0.13)
    dp1 = Mos(d, "pmos", 343.0, py, 1, 0.13)
    dp2 = Mos(d, "pmos", 347.0, py, 1, 0.13)
    d.tap(335.5, 112.8, 14, 1)
    d.ground(345.5, 113.3)
    for m in (dn1, dn2):
        d.box("Metal1", m.strip(0) - 0.08, 113.5, m.strip(0) + 0.08, ny + 0.1)
    d.ntap(350.0, py, 1, 4)
    d.box("NWell", 342.69, py - 0.31, 351.24, py + 4.31)

    for m, net_in, net_out in ((dn1, "enbd", "ens"), (dn2, "ens", "enq")):
        m.pad(1, ny + 0.25, net_out)
        stub(d, m.strip(1), ny + 0.25, tracks[net_out], net_out)
        gy = m.gate(net_in, "top", via_x=m.x - 0.8)
        stub(d, m.x - 0.8, gy, tracks[net_in], net_in)
    for m, net_in, net_out in ((dp1, "enbd", "ens"), (dp2, "ens", "enq")):
        for k_strip, net in ((0, "vf"), (1, net_out)):
            m.pad(k_strip, py + 0.5, net)
            stub(d, m.strip(k_strip), py + 0.5, tracks[net], net)
        gy = m.gate(net_in, "bottom", via_x=m.x - 0.8)
        stub(d, m.x - 0.8, gy, tracks[net_in], net_in)
    d.via("Metal1", "Metal2", 350.5, py + 0.5, vn=(1, 1))
    stub(d, 350.5, py + 0.5, tracks["vf"], "vf")

    for net, (x1, x2) in {"enbd": (340.25, 342.2), "ens": (343.66, 346.2), "enq": (338.5, 347.66),
                          "vf": (343.15, 352.5)}.items():
        d.wire("Metal3", x1, tracks[net], x2, tracks[net])
    rise(d, 338.5, TRACK_Y["enq"], tracks["enq"])
    rise(d, 352.5, VF_BUS, tracks["vf"])

    # the delay resistor, both ends at its foot
    first, last = d.meander(322.0, 128.0, 0.5, 35.6, 10)
    for x, net in ((first[0], "enb"), (last[0], "enbd")):
        d.box("Metal1", x - 0.23, 126.6, x + 0.23, first[1] + 0.07)
        d.expect(net, "Metal1", x, first[1])
    rise(d, first[0], TRACK_Y["enb"], 127.0, top_via="Metal1")
    rise(d, last[0], tracks["enbd"], 127.0, top_via="Metal1")

    # antenna diode: XRq leaves enbd with no diffusion, while XCq's plate and the route collect
    # far more metal than the inverter gates may see. It is the drain of an NMOS held off, whose
    # 6 um2 of gate keeps vss itself within the limit that holds with a diode.
    ant = Mos(d, "nmos", 335.8, ny, 3, 2)
    d.box("Metal1", ant.strip(0) - 0.08, 113.5, ant.strip(0) + 0.08, ny + 0.1)
    gy = ant.gate("vss", "bottom")
    d.box("Metal1", ant.strip(0) - 0.08, gy - 0.15, ant.gate_mid() + 0.2, gy + 0.15)
    ant.pad(1, ny + 0.5, "enbd")
    stub(d, ant.strip(1), ny + 0.5, tracks["enbd"], "enbd")
    d.wire("Metal3", ant.strip(1), tracks["enbd"], last[0], tracks["enbd"])
    d.path("Metal4", [(last[0], 127.0), (357.0, 127.0), (357.0, 292.0), (327.6, 292.0)], 0.5)


def long_tracks(d):
    d.wire("Metal3", 57.5, TRACK_Y["enb"], 322.25, TRACK_Y["enb"])
    d.wire("Metal3", 0.0, TRACK_Y["en"], 268.0, TRACK_Y["en"])
    d.wire("Metal3", 104.5, TRACK_Y["enq"], 338.5, TRACK_Y["enq"])
    d.wire("Metal3", 113.0, TRACK_Y["su"], 185.77, TRACK_Y["su"])
    d.label("en", "Metal3", 0.5, TRACK_Y["en"])
    d.expect("en", "Metal3", 0.5, TRACK_Y["en"])


def substrate_ties(d):
    for x, y in ((10.0, 50.0), (160.0, 50.0), (190.0, 60.0), (190.0, 200.0), (260.0, 200.0),
                 (330.0, 200.0)):
        d.tap(x - 2.0, y - 0.5, 4, 1)
        d.ground(x, y)


def draw(name):
    d = Drawing(name)
    d.box("prBoundary", 0.0, 0.0, CORE_W, CORE_H)
    vb1 = input_block(d)

    # stage 1: 18 input cells, Qref pair of mirror 1 in the middle, 18 cascodes
    x1 = 46.0
    kinds1 = "D" + "Q" * 9 + "RR" + "Q" * 9 + "D"
    o1 = (193.0, 198.0)
    mid1 = stage(d, x1, kinds1, list(range(1, 10)) + list(range(12, 21)), o1,
                 [2.5, 6.5, 10.5, 14.5, 17.5], "xm1", 78.4, path="stage1")
    d.label("b1", "TopMetal1", mid1 - 7.5, 0.5)
    d.label("e1", "TopMetal2", mid1, 0.5)
    d.label("o1", "TopMetal2", (o1[0] + o1[1]) / 2, 0.5)
    d.expect("o1", "TopMetal2", (o1[0] + o1[1]) / 2, 0.5)

    # Cc and b2, vb2 on its way up to mirror 2
    coupling_cap(d, 220.0, o1[0])
    d.label("b2", "TopMetal1", 226.0, 0.5)
    d.label("vb2", "Metal3", 211.0, 0.5)

    # stage 2: 8 input cells, Qref pair of mirror 2, cascodes over the four inner input cells
    x2 = 240.0
    kinds2 = "D" + "Q" * 4 + "RR" + "Q" * 4 + "D"
    o2 = (314.5, 319.5)
    # its Qref ground stub is narrower, to clear the cascode-base rise beside it
    mid2 = stage(d, x2, kinds2, [3, 4, 7, 8], o2, [0, 2, 6.5], "xm2", 87.4, ground=(2.5, 4.5),
                 b_from=219.4, path="stage2")
    d.label("e2", "TopMetal2", mid2, 0.5)
    d.label("o2", "TopMetal2", (o2[0] + o2[1]) / 2, 0.5)

    # Cout and rfout
    coupling_cap(d, 333.5, o2[0])
    d.box("TopMetal1", 332.9, 0.0, 351.0, 4.5)
    d.label("rfout", "TopMetal1", 345.0, 0.5)

    # cascode-base, decoupling and pole cmims over the stages, loads and feeds, vcc
    order = ["qc1", "cb1", "cb1b", "vcc", "cb2", "vcc"]
    cap_xs = lower_bank(d, order)
    second_cascode_cap(d, cap_xs[4])
    resistors(d, x1 + 2.5 * PITCH, x2, o1[0], o2[0])
    vcc_net(d, cap_xs, order, (190.0, 200.0))

    # head and mirrors
    filter_bank(d)
    row = output_row(d)
    mirror_one(d, vb1, row["swp1"].strip(2))
    mirror_two(d, row["swp2"].strip(2))
    head(d)
    release_delay(d)
    long_tracks(d)
    substrate_ties(d)
    ground_sheet(d)
    return d


def connectivity(d):
    layout = db.Layout()
    layout.assign(d.layout)
    top = layout.cell(d.top.name)
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name in METALS:
        regions[name] = l2n.make_layer(layout.layer(LAYER[name], 0), name)
    for name, number in CUT.items():
        regions[name] = l2n.make_layer(layout.layer(number, 0), name)
    for name in METALS:
        l2n.connect(regions[name])
    l2n.connect(regions["GatPoly"], regions["Cont"])
    l2n.connect(regions["Cont"], regions["Metal1"])
    for lower, upper in zip(METALS[1:], METALS[2:]):
        cut = VIA_BELOW[upper]
        l2n.connect(regions[lower], regions[cut])
        l2n.connect(regions[cut], regions[upper])
    l2n.extract_netlist()
    return l2n, regions


def check(d):
    """Probe every expected net on the flattened metal and report opens and shorts."""
    l2n, regions = connectivity(d)
    found, names, problems = {}, {}, []
    for net, name, x, y in d.expected:
        probe = l2n.probe_net(regions[name], db.DPoint(x, y))
        if probe is None:
            problems.append(f"nothing on {name} at ({x}, {y}) for {net}")
            continue
        found.setdefault(net, set()).add(probe.cluster_id)
        names.setdefault(probe.cluster_id, set()).add(net)
    for net, ids in sorted(found.items()):
        if len(ids) > 1:
            problems.append(f"{net} is in {len(ids)} pieces")
    for ids, nets in names.items():
        if len(nets) > 1:
            problems.append("shorted: " + ", ".join(sorted(nets)))
    return problems


def current_density(d):
    """Every registered section and cut stack against its limit at the fast corner's currents."""
    layout = db.Layout()
    layout.assign(d.layout)
    top = layout.cell(d.top.name)
    top.flatten(-1, True)
    checker = em.Checker(layout, top, LAYER, CUT)
    return em.measure(checker, FAST_MA, d.sections, d.stacks)


def density_table(rows):
    """doc/current-density.md from the pass's rows."""
    worst = em.summary(rows)
    lines = ["# Current density of the drawn core", "",
             "Generated by layout/urbix_core.py (`make layout-check`). Do not edit it by hand.", "",
             "The current-density pass of `layout/urbix_core.py --check` measures every wire section and via stack "
             "that the script marks on a path carrying a stage, mirror or supply current, on the flattened drawing, "
             "and holds it to the SG13G2 Process Specification, section 2.15 (maximum current densities, 11 years "
             "at 105 C), at the fast corner's currents. A wire's width is measured across its current at the point "
             "given, and a stack's cuts are counted on each cut layer. Any use over 100% fails the check. "
             "The kit's rsil ends are slot contacts, rated as the square contacts at minimum pitch that the slot's "
             "length would hold.", "",
             "| Path | Current at fast (mA) |", "|---|---|"]
    for path, current in FAST_MA.items():
        lines.append(f"| {path} | {current:.2f} |")
    lines += ["", "The currents are the stage currents that the sparams bench printed at fast on the extracted core "
              "(Ld1 and Ld2), R_f's current from the operating point of the schematic at fast, and R_f's current "
              "split among the mirror outputs in their unit ratios.", "",
              "## Narrowest section and fewest cuts of each path", "",
              "| Path | Kind | Where | At (x, y um) | Layer | Size | Current (mA) | Limit (mA) | Use (%) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for (path, kind), row in sorted(worst.items()):
        lines.append(f"| {path} | {kind} | {row['what']} | ({row['x']:.2f}, {row['y']:.2f}) | {row['layer']} | "
                     f"{row['size']} | {row['current']:.3f} | {row['limit']:.3f} | {row['use']:.0f} |")
    lines += ["", "## Every section", "",
              "| Path | Where | At (x, y um) | Layer | Size | Current (mA) | Limit (mA) | Use (%) |",
              "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['path']} | {row['what']} | ({row['x']:.2f}, {row['y']:.2f}) | {row['layer']} | "
                     f"{row['size']} | {row['current']:.3f} | {row['limit']:.3f} | {row['use']:.0f} |")
    return "\n".join(lines) + "\n"


def snapshot(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(TECH, "tech", "sg13g2.lyp"))
    for layer in view.each_layer():
        if layer.source_layer == 63:
            layer.visible = False
    view.max_hier()
    view.zoom_box(db.DBox(-2.0, -2.0, CORE_W + 2.0, CORE_H + 2.0))
    view.save_image(png, 940, 820)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="urbix_core")
    parser.add_argument("--gds", default="build/gds/urbix_core.gds")
    parser.add_argument("--png")
    parser.add_argument("--check", action="store_true",
                        help="probe the drawn nets for opens and shorts, and the current density of every path")
    parser.add_argument("--current-table", help="write the current-density table here (with --check)")
    args = parser.parse_args()
    d = draw(args.cell)
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    d.layout.write(args.gds)
    if args.check:
        problems = check(d)
        rows = current_density(d)
        for row in em.over(rows):
            problems.append(f"over its current limit: {row['path']}, {row['what']} at ({row['x']:.2f}, {row['y']:.2f}) "
                            f"on {row['layer']}, {row['size']}, {row['current']:.3f} mA against {row['limit']:.3f} mA")
        if not rows:
            problems.append("the current-density pass found no sections")
        for (path, kind), row in sorted(em.summary(rows).items()):
            print(f"{path:8s} {kind:5s} {row['use']:5.0f}%  {row['what']} ({row['layer']}, {row['size']})")
        if args.current_table:
            with open(args.current_table, "w") as out:
                out.write(density_table(rows))
        for line in problems:
            print(line)
        if problems:
            sys.exit(1)
    if args.png:
        snapshot(args.gds, args.png)


if __name__ == "__main__":
    main()
