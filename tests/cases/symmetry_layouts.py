import pathlib
import random
import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
MET3 = (70, 20)
MET4 = (71, 20)
RM4 = (71, 13)
VIA4 = (71, 44)
MET5 = (72, 20)
RM5 = (72, 13)
NSDM = (93, 44)
PSDM = (94, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)

FINGERS = [-1.75, -1.25, -0.75, -0.25, 0.25, 0.75, 1.25, 1.75]
DUMMIES = [-2.75, -2.25, 2.25, 2.75]


def nm(value):
    return round(value * 1000)


class Builder:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.finger = self.layout.create_cell("finger")
        self.draw_finger()

    def box(self, cell, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        cell.shapes(index).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, cell, layer, name, x, y):
        index = self.layout.layer(*layer)
        cell.shapes(index).insert(db.Text(name, db.Trans(nm(x), nm(y))))

    def draw_finger(self):
        # gate in the middle, one contact column on each side
        self.box(self.finger, POLY, -0.075, -0.2, 0.075, 2.2)
        for x in (-0.25, 0.25):
            self.box(self.finger, LI1, x - 0.085, 0.2, x + 0.085, 1.8)
            self.box(self.finger, MET1, x - 0.115, 0.1, x + 0.115, 2.9)
            for y in (0.5, 1.0, 1.5):
                self.square(self.finger, LICON, x, y, 0.17)
                self.square(self.finger, MCON, x, y, 0.17)

    def pair(self, name, fingers=FINGERS, dummies=DUMMIES):
        cell = self.layout.create_cell(name)
        for x in fingers:
            cell.insert(db.CellInstArray(self.finger.cell_index(), db.Trans(nm(x), 0)))
        for x in dummies:
            self.box(cell, POLY, x - 0.075, -0.2, x + 0.075, 2.2)

        # diffusion and implant
        self.box(cell, DIFF, -2.95, 0, 2.95, 2)
        self.box(cell, NSDM, -3.075, -0.125, 3.075, 2.125)

        # met2 strap
        self.box(cell, MET2, -2.0, 2.4, 2.0, 2.8)
        for x in (-1.5, -0.5, 0.5, 1.5):
            self.square(cell, VIA, x, 2.6, 0.15)

        # p-tap ring
        for layer, grow in ((TAP, 0), (LI1, 0), (PSDM, 0.125)):
            self.box(cell, layer, -4.0 - grow, -1.5 - grow, 4.0 + grow, -1.0 + grow)
            self.box(cell, layer, -4.0 - grow, 4.0 - grow, 4.0 + grow, 4.5 + grow)
            self.box(cell, layer, -4.0 - grow, -1.5 - grow, -3.5 + grow, 4.5 + grow)
            self.box(cell, layer, 3.5 - grow, -1.5 - grow, 4.0 + grow, 4.5 + grow)
        for step in range(-10, 11):
            self.square(cell, LICON, step * 0.35, -1.25, 0.17)
            self.square(cell, LICON, step * 0.35, 4.25, 0.17)
        return cell

    def route(self, name, marker_starts=(1.0, 1.0)):
        # met4 lines on a met3 shield, each under the rm4 marker but for a pad at each end
        cell = self.layout.create_cell(name)
        self.box(cell, MET3, -7.0, 0, 7.0, 20.0)
        for (x1, x2), start in zip(((-5.0, -1.0), (1.0, 5.0)), marker_starts):
            self.box(cell, MET4, x1, 0, x2, 20.0)
            self.box(cell, RM4, x1, start, x2, 19.0)
        return cell

    def crossover(self, name, right_end=30.0, under_start=-4.0):
        # two met5 turns whose paths swap sides at the axis: p crosses on met5,
        # n passes under it on met4 between via pads
        cell = self.layout.create_cell(name)
        for box in ((-30.0, 9, -6, 11), (6, 9, right_end, 11), (-30.0, 4, -6, 6), (6, 4, 30.0, 6)):
            self.box(cell, MET5, *box)
            self.box(cell, RM5, *box)
        for box in ((-6, 9, -4, 11), (4, 9, 6, 11), (-6, 4, -4, 6), (4, 4, 6, 6)):
            self.box(cell, MET5, *box)
        for box in ((-4, 9, 1, 11), (-1, 4, 1, 11), (-1, 4, 4, 6)):
            self.box(cell, MET5, *box)
            self.box(cell, RM5, *box)
        for box in ((-1, 9, 4, 11), (-1, 4, 1, 11), (under_start, 4, 1, 6)):
            self.box(cell, MET4, *box)
            self.box(cell, RM4, *box)
        for box in ((4, 9, 6, 11), (-6, 4, -4, 6)):
            self.box(cell, MET4, *box)
        self.box(cell, VIA4, 4.5, 9.5, 5.5, 10.5)
        self.box(cell, VIA4, -5.5, 4.5, -4.5, 5.5)
        return cell

    def write(self, path):
        self.layout.write(str(path))


def write_all(folder):
    """Writes symmetry.gds and garbled.gds into folder and returns their paths."""
    folder = pathlib.Path(folder)
    builder = Builder()

    builder.pair("mirrored")

    # axis moved off the origin
    shifted = builder.pair("shifted")
    shifted.transform(db.Trans(nm(1.5), 0))
    turned = builder.pair("turned")
    turned.transform(db.Trans(db.Trans.R90, 0, nm(2.0)))

    moved = list(FINGERS)
    moved[1] += 0.005
    builder.pair("moved_finger", fingers=moved)
    builder.pair("extra_dummy_left", dummies=[-3.25] + DUMMIES)
    builder.pair("extra_dummy_right", dummies=DUMMIES + [3.25])

    labelled = builder.pair("label_one_side")
    builder.text(labelled, MET1, "out", -1.0, 1.0)
    builder.text(labelled, MET1_LABEL, "out", -1.0, 1.0)
    builder.box(labelled, MET1_PIN, -1.115, 0.1, -0.885, 2.9)

    # met1 and met2 already cover this spot on both sides
    via = builder.pair("via_one_side")
    builder.square(via, VIA, 1.0, 2.6, 0.15)

    # the metal is mirrored, the marker of line n starts one grid step later
    builder.route("route_pair")
    builder.route("marker_one_line", marker_starts=(1.0, 1.005))

    # a crossover, one with a turn longer on one side and one whose
    # underpass stops short of its pad
    builder.crossover("crossover")
    builder.crossover("crossover_turn_longer", right_end=30.005)
    builder.crossover("crossover_underpass_short", under_start=-3.5)

    bare = builder.layout.create_cell("labels_only")
    builder.text(bare, MET1, "out", 0, 0)
    builder.box(bare, MET1_PIN, -0.1, -0.1, 0.1, 0.1)

    layouts = folder / "symmetry.gds"
    builder.write(layouts)

    garbled = folder / "garbled.gds"
    garbled.write_bytes(random.Random(130).randbytes(4096))
    return layouts, garbled


if __name__ == "__main__":
    for path in write_all(sys.argv[1] if len(sys.argv) > 1 else "."):
        print(path)
