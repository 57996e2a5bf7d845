"""Draws urbix_core from the SG13G2 kit's devices (run with $PYTHON_EXE)."""

import argparse
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
TECH = os.path.join(KIT, "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", TECH)
sys.path += [os.path.join(TECH, "python"),
             os.path.join(TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYER = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "NWell": 31,
    "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134,
    "prBoundary": 189,
}
PIN = 25
GRID = 0.005

# core outline, with the mirrors and the head above y = MIRROR_Y
CORE_W = 351.0
CORE_H = 341.0
MIRROR_Y = 91.0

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


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}
        kit = db.Layout()
        kit.read(os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
        self.npn_cell = self.layout.create_cell("npn13G2")
        self.npn_cell.copy_tree(kit.cell("npn13G2"))

    def layer(self, name, purpose=0):
        return self.layout.layer(LAYER[name], purpose)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, net, name, x, y):
        self.top.shapes(self.layer(name, PIN)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    def device(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y, angle=0):
        x, y = (round(v / GRID) * GRID for v in (x, y))
        trans = db.DCplxTrans(1.0, angle, False, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def npn(self, x, y):
        self.place(self.npn_cell, x, y)

    def via(self, bottom, top, x, y, vn=(2, 2), vt1=(2, 2), vt2=(1, 1)):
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

    def cap(self, x, y, side):
        self.place(self.device("cmim", w=f"{side}u", l=f"{side}u"), x, y)

    def resistor(self, x, y, width, length, horizontal=False):
        """Place rsil with its body's lower left corner at (x, y); returns both contact centres."""
        cell = self.device("rsil", w=f"{width}u", l=f"{length}u")
        if horizontal:
            self.place(cell, x + length, y, 90)
            return (x - 0.2, y + width / 2), (x + length + 0.2, y + width / 2)
        self.place(cell, x, y)
        return (x + width / 2, y - 0.2), (x + width / 2, y + length + 0.2)

    def tap(self, x, y, width, length):
        self.place(self.device("ptap1", w=f"{width}u", l=f"{length}u"), x, y)


def tv2_fill(d, x1, y1, x2, y2):
    """TopVia2 rows over a TopMetal1 plate, inside the box given."""
    rows = int((y2 - y1 - 1.9) // 1.96) + 1
    cols = int((x2 - x1 - 1.9) // 1.96) + 1
    for r in range(rows):
        d.via_row("TopMetal1", "TopMetal2", x1 + 0.95, x1 + 0.95 + (cols - 1) * 1.96,
                  y1 + 0.95 + r * 1.96, 1.96, vt2=(1, 1))


def stage(d, x0, kinds, cascodes, b_from, o_drop, rises, qref):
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

    # input cells
    for x in inputs:
        d.box("Metal1", x - 0.6, 2.0, x + 0.6, Y_IN + BASE[3])
        d.via("Metal1", "TopMetal1", x, 2.6)
        d.via("Metal2", "TopMetal2", x, Y_IN + EMITTER_Y)
        d.via("Metal1", "Metal2", x, Y_IN + 1.13, vn=(3, 1))
        top = Y_CAS if x in cas else Y_IN + 2.8
        d.box("Metal2", x - 0.6, Y_IN + 1.03, x + 0.6, top)
        d.via("Metal1", "Metal2", x, Y_IN + 2.4, vn=(3, 2))
    d.box("Metal1", inputs[0] - 0.6, Y_IN + 2.0, inputs[-1] + 0.6, Y_IN + 2.8)

    # base and emitter straps; the emitter plate reaches the edge only below the Qref pair,
    # because a plate over the whole base strap put 18 fF between b1 and e1
    mid = sum(refs) / 2
    d.box("TopMetal1", b_from, B_STRAP[0], inputs[-1] + 1.5, B_STRAP[1])
    d.box("TopMetal2", inputs[0] - 1.5, E_FROM, inputs[-1] + 1.5, E_TOP)
    d.box("TopMetal2", mid - 5.0, 0.0, mid + 5.0, E_FROM)

    # cascode cells and their base bar
    bar = (x0 - 1.5, cas[-1] + PITCH / 2 + 0.5)
    d.box("Metal1", bar[0], Y_CAS - 2.0, bar[1], Y_CAS - 1.02)
    for name in ("Metal3", "Metal4"):
        d.box(name, bar[0], Y_CAS - 3.2, bar[1], Y_CAS - 1.0)
    for x in cas:
        d.box("Metal1", x - 0.6, Y_CAS + COLLECTOR[1], x + 0.6, Y_CAS + 2.7)
        d.via("Metal1", "TopMetal2", x, Y_CAS + 2.2)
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

    # Qref pair: collector and base up to the mirror, emitters to gnd
    left, right_ref = refs
    d.box("Metal1", left + COLLECTOR[0], Y_IN + COLLECTOR[1], right_ref + COLLECTOR[2], Y_IN + COLLECTOR[3])
    d.box("Metal1", left + BASE[0], Y_IN + BASE[1], right_ref + BASE[2], Y_IN + BASE[3])
    d.via("Metal1", "Metal2", mid - 1.5, Y_IN + 1.13, vn=(1, 1))
    d.via("Metal1", "Metal2", mid + 1.5, Y_IN - 1.14, vn=(1, 1))
    d.box("Metal2", mid - 1.7, Y_IN + 1.03, mid - 1.3, MIRROR_Y + 1.0)
    d.box("Metal2", mid + 1.3, Y_IN - 1.26, mid + 1.7, MIRROR_Y + 1.0)
    d.label(qref + "_qc", "Metal2", mid - 1.5, MIRROR_Y + 0.5)
    d.label(qref + "_qb", "Metal2", mid + 1.5, MIRROR_Y + 0.5)
    for x in refs:
        d.via("Metal2", "Metal5", x, Y_IN + EMITTER_Y)
    d.box("Metal5", left - 1.0, Y_IN - 0.8, right_ref + 1.0, Y_IN + 0.8)
    d.box("Metal5", mid + 2.5, Y_IN - 0.8, mid + 7.5, SHEET_Y + 0.5)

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
    """rfin, Cin, in1 and the stage-1 bias resistor."""
    d.cap(2.0, 3.0, 26)
    d.box("TopMetal2", 2.0, 0.0, 28.0, 29.0)
    tv2_fill(d, 2.6, 3.6, 27.4, 28.4)
    d.label("rfin", "TopMetal2", 15.0, 0.5)

    d.box("Metal5", 28.0, 2.4, 34.0, 10.0)
    d.via_row("Metal5", "TopMetal1", 31.0, 33.0, 8.0, 1.96)
    d.box("TopMetal1", 29.7, 0.0, 34.3, 10.0)
    d.label("in1", "TopMetal1", 32.0, 0.5)

    low, high = d.resistor(31.5, 6.0, 1, 141)
    d.box("Metal1", 31.5, 4.3, 32.5, low[1] + 0.13)
    d.via("Metal1", "TopMetal1", 32.0, 4.9)
    d.label("vb1", "Metal1", high[0], high[1])


def resistors(d, cb1, cb2, o1, o2):
    """Stage loads and cascode-base feeds, horizontal under the vcc bus."""
    def end(point, side, top, via_x):
        # side is +1 where the body lies to the right of the contact
        d.box("Metal1", point[0] - 1.0 * side, point[1] - 0.31, point[0] + 0.13 * side, point[1] + 0.31)
        d.via("Metal1", top, via_x, point[1])

    for drop in (o1, o2):
        left, right = d.resistor(drop + 3.4 - 41.4, TRACK["load"] - 1.0, 2, 41.4, horizontal=True)
        end(left, 1, "TopMetal2", left[0] - 0.6)
        d.box("Metal1", right[0] - 0.15, 20.6, drop + 4.65, right[1] + 1.0)
        d.via("Metal1", "TopMetal2", drop + 4.3, 21.1)

    left, right = d.resistor(cb1 + 0.75, TRACK["cascode1"] - 0.5, 1, 141, horizontal=True)
    end(left, 1, "TopMetal1", left[0] - 0.5)
    end(right, -1, "TopMetal2", right[0] + 0.6)

    left, right = d.resistor(cb2 - 141.0, TRACK["cascode2"] - 0.5, 1, 141, horizontal=True)
    end(left, 1, "TopMetal2", left[0] - 0.6)
    end(right, -1, "TopMetal1", right[0] + 0.5)


def cap_bank(d, order):
    """Cascode-base and decoupling cmims on one gnd Metal5 sheet."""
    d.box("Metal5", 0.0, SHEET_Y, CORE_W, SHEET_TOP)
    xs = [0.6 + i * (CAP + CAP_GAP) for i in range(len(order))]
    for x in xs:
        d.cap(x, CAP_Y, CAP)
    for i in range(len(order) - 1):
        if order[i] == order[i + 1]:
            d.box("TopMetal1", xs[i] + CAP - 2.0, CAP_Y + 1.0, xs[i + 1] + 2.0, CAP_Y + 8.0)
    return xs


def vcc_net(d, cap_xs, order, strap_x):
    d.box("TopMetal2", BUS_FROM, VCC_BUS[0], CORE_W, VCC_BUS[1])
    d.label("vcc", "TopMetal2", 200.0, 26.6)
    for x, name in zip(cap_xs, order):
        if name != "vcc":
            continue
        # two fingers, so that no TopMetal2 wider than 5 um runs 50 um along the collector strap (TM2.bR)
        for x1, x2 in ((x + 0.6, x + 25.6), (x + 31.0, x + CAP - 0.6)):
            if x1 < BUS_FROM:
                continue
            d.box("TopMetal2", x1, VCC_BUS[0], x2, CAP_Y + 5.0)
            tv2_fill(d, x1, CAP_Y + 0.6, x2, CAP_Y + 4.5)
    for x1, x2, top in strap_x:
        d.box("TopMetal2", x1, VCC_BUS[0], x2, top)
        tv2_fill(d, x1, CAP_Y + 5.0, x2, CAP_Y + CAP - 0.6)


def inverter(d, x, y):
    """enb from en: one lv PMOS (two fingers) over one lv NMOS."""
    d.place(d.device("nmos", w="4u", l="0.13u", ng="1"), x, y)
    d.place(d.device("pmos", w="8u", l="0.13u", ng="2"), x, y + 6.0)
    d.tap(x - 1.5, y, 1.0, 4.0)
    d.place(d.device("ntap1", w="1u", l="4u"), x + 2.2, y + 6.0)
    d.box("NWell", x - 0.31, y + 5.69, x + 3.44, y + 10.31)

    # gates and en
    d.box("GatPoly", x + 0.34, y + 4.18, x + 0.98, y + 5.82)
    d.box("GatPoly", x - 0.6, y + 4.7, x + 0.98, y + 5.3)
    d.box("Cont", x - 0.45, y + 4.92, x - 0.29, y + 5.08)
    d.box("Metal1", x - 3.1, y + 4.65, x - 0.22, y + 5.35)
    d.via("Metal1", "Metal4", x - 2.6, y + 5.0)
    d.box("Metal4", 0.0, y + 4.5, x - 2.2, y + 5.5)
    d.label("en", "Metal4", 0.5, y + 5.0)

    # enb, drains joined over the gate bar
    d.box("Metal1", x + 0.58, y, x + 0.74, y + 10.0)
    d.label("enb", "Metal1", x + 0.66, y + 5.0)

    # vcc: sources and well tie
    for sx in (0.07, 1.09):
        d.box("Metal1", x + sx, y + 10.0, x + sx + 0.16, y + 10.3)
    d.box("Metal1", x + 2.28, y + 9.8, x + 3.12, y + 10.3)
    d.box("Metal1", x + 0.07, y + 10.3, x + 3.12, y + 11.9)
    d.via("Metal1", "TopMetal2", x + 1.6, y + 11.3)

    # gnd: source and substrate tie down to the sheet
    d.box("Metal1", x + 0.07, y - 0.6, x + 0.23, y)
    d.box("Metal1", x - 1.42, y - 1.5, x + 0.23, y - 0.3)
    d.box("Metal1", x - 1.42, y - 0.3, x - 0.58, y + 0.2)
    d.via("Metal1", "Metal5", x - 0.96, y - 1.05)
    d.box("Metal5", x - 1.5, SHEET_TOP - 0.5, x - 0.4, y - 0.6)


def draw(name):
    d = Drawing(name)
    d.box("prBoundary", 0.0, 0.0, CORE_W, CORE_H)
    input_block(d)

    # stage 1: 18 input cells, Qref pair of mirror 1 in the middle, 18 cascodes
    x1 = 46.0
    kinds1 = "D" + "Q" * 9 + "RR" + "Q" * 9 + "D"
    o1 = (193.0, 198.0)
    mid1 = stage(d, x1, kinds1, list(range(1, 10)) + list(range(12, 21)),
               36.0, o1, [2.5, 6.5, 10.5, 14.5, 17.5], "xm1")
    d.label("b1", "TopMetal1", 37.5, 0.5)
    d.label("e1", "TopMetal2", mid1, 0.5)
    d.label("o1", "TopMetal2", (o1[0] + o1[1]) / 2, 0.5)

    # Cc and b2, vb2 on its way up to the mirror region
    coupling_cap(d, 220.0, o1[0])
    d.label("b2", "TopMetal1", 226.0, 0.5)
    d.box("Metal3", 210.0, 0.0, 212.0, MIRROR_Y + 1.0)
    d.label("vb2", "Metal3", 211.0, 0.5)

    # stage 2: 8 input cells, Qref pair of mirror 2, 4 cascodes
    x2 = 240.0
    kinds2 = "D" + "Q" * 4 + "RR" + "Q" * 4 + "D"
    o2 = (314.5, 319.5)
    mid2 = stage(d, x2, kinds2, [1, 2, 9, 10], 219.4, o2, [0, 8], "xm2")
    d.label("e2", "TopMetal2", mid2, 0.5)
    d.label("o2", "TopMetal2", (o2[0] + o2[1]) / 2, 0.5)

    # Cout and rfout
    coupling_cap(d, 333.5, o2[0])
    d.box("TopMetal1", 332.9, 0.0, CORE_W, 4.5)
    d.label("rfout", "TopMetal1", 345.0, 0.5)

    # cascode-base and decoupling capacitors, loads and feeds, vcc
    order = ["vcc", "cb1", "cb1", "vcc", "cb2", "cb2"]
    cap_xs = cap_bank(d, order)
    d.label("vss", "Metal5", 1.0, 60.0)
    resistors(d, x1 + 2.5 * PITCH, x2, o1[0], o2[0])
    vcc_net(d, cap_xs, order, [(40.0, 50.0, SHEET_TOP), (190.0, 200.0, MIRROR_Y + 13.5)])

    # enable inverter and iref, at the lower edge of the region left for the head and mirrors
    inverter(d, 192.0, MIRROR_Y + 1.0)
    d.box("Metal3", 0.0, 119.0, 2.0, 121.0)
    d.label("iref", "Metal3", 1.0, 120.0)
    return d


def snapshot(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(TECH, "tech", "sg13g2.lyp"))
    for layer in view.each_layer():
        if layer.source_layer == 63:
            layer.visible = False
    view.max_hier()
    view.zoom_box(db.DBox(-2.0, -3.0, CORE_W + 2.0, MIRROR_Y + 22.0))
    view.save_image(png, 1600, 520)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="urbix_core")
    parser.add_argument("--gds", default="build/gds/urbix_core.gds")
    parser.add_argument("--png")
    args = parser.parse_args()
    d = draw(args.cell)
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    d.layout.write(args.gds)
    if args.png:
        snapshot(args.gds, args.png)


if __name__ == "__main__":
    main()
