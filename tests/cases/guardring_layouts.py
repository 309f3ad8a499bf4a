import pathlib
import random
import sys

import klayout.db as db

DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MET1 = (68, 20)
NSDM = (93, 44)
PSDM = (94, 20)
DIFF_LABEL = (65, 6)

RING = (-4.0, -2.0, 4.0, 4.5)
RING_WIDTH = 0.5
DEEP = (-3.0, -1.5, 3.0, 3.5)
SUBSTRATE = (-4.9, -3.4, 4.9, 5.4)
OPEN_RING = (-15.0, -10.0, 15.0, 12.0)
INNER_RING = (-6.0, -3.0, 6.0, 5.0)
STEP = 0.005


def sides(x0, y0, x1, y1, width):
    return {
        "bottom": (x0, y0, x1, y0 + width),
        "top": (x0, y1 - width, x1, y1),
        "left": (x0, y0, x0 + width, y1),
        "right": (x1 - width, y0, x1, y1),
    }


def cut(box, at, vertical=False):
    x0, y0, x1, y1 = box
    if vertical:
        return [(x0, y0, x1, at), (x0, at + STEP, x1, y1)]
    return [(x0, y0, at, y1), (at + STEP, y0, x1, y1)]


class Builder:
    def __init__(self, dbu=0.001):
        self.layout = db.Layout()
        self.layout.dbu = dbu

    def units(self, value):
        return round(value / self.layout.dbu)

    def box(self, cell, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        cell.shapes(index).insert(db.Box(*(self.units(value) for value in (x0, y0, x1, y1))))

    def square(self, cell, layer, x, y, size=0.17):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, cell, layer, name, x, y):
        index = self.layout.layer(*layer)
        cell.shapes(index).insert(db.Text(name, db.Trans(self.units(x), self.units(y))))

    def nfet(self, cell, x=0.0):
        self.box(cell, DIFF, x - 1.0, 0, x + 1.0, 2.0)
        self.box(cell, NSDM, x - 1.125, -0.125, x + 1.125, 2.125)
        self.box(cell, POLY, x - 0.075, -0.2, x + 0.075, 2.2)

    def ptap_ring(self, name, gap=None, missing=None, licon=True, fets=(0.0,)):
        cell = self.layout.create_cell(name)
        for x in fets:
            self.nfet(cell, x)

        # tap, li and psdm sides, with a one-step gap or a side left out
        for layer, grow in ((TAP, 0), (LI1, 0), (PSDM, 0.125)):
            x0, y0, x1, y1 = RING
            boxes = sides(x0 - grow, y0 - grow, x1 + grow, y1 + grow, RING_WIDTH + 2 * grow)
            boxes.pop(missing, None)
            for side, box in boxes.items():
                parts = cut(box, 0.0) if (layer, side) == (gap, "bottom") else [box]
                for part in parts:
                    self.box(cell, layer, *part)

        if licon:
            for step in range(14):
                x = -3.25 + step * 0.5
                self.square(cell, LICON, x, RING[1] + RING_WIDTH / 2)
                self.square(cell, LICON, x, RING[3] - RING_WIDTH / 2)
        return cell

    def open_ring(self, cell, box=OPEN_RING, gaps=((-1.0, 1.0),), cut=(TAP, LI1, MET1), licon=True, missing=None,
                  drawn=(TAP, LI1, MET1, PSDM)):
        """Draws the layers in drawn of a ring of tap, li, met1 and psdm, with
        gaps (x0, x1) in its bottom side through the layers in cut, psdm held
        back as Magic draws it."""
        for layer, grow in ((TAP, 0), (LI1, 0), (MET1, 0), (PSDM, 0.125)):
            if layer not in drawn:
                continue
            x0, y0, x1, y1 = box
            boxes = sides(x0 - grow, y0 - grow, x1 + grow, y1 + grow, RING_WIDTH + 2 * grow)
            boxes.pop(missing, None)
            bottom = boxes.pop("bottom", None)
            if bottom and layer in cut + ((PSDM,) if TAP in cut else ()):
                left = bottom[0]
                for gap_x0, gap_x1 in sorted(gaps):
                    self.box(cell, layer, left, bottom[1], gap_x0 + grow, bottom[3])
                    left = gap_x1 - grow
                self.box(cell, layer, left, bottom[1], bottom[2], bottom[3])
            elif bottom:
                self.box(cell, layer, *bottom)
            for part in boxes.values():
                self.box(cell, layer, *part)

        # licon rows on the top and on the bottom, clear of the gaps
        if licon:
            middle = RING_WIDTH / 2
            for step in range(round((box[2] - box[0]) / 0.5) - 1):
                x = box[0] + 0.5 + step * 0.5
                self.square(cell, LICON, x, box[3] - middle)
                if missing != "bottom" and all(x + 0.3 < gap_x0 or x - 0.3 > gap_x1 for gap_x0, gap_x1 in gaps):
                    self.square(cell, LICON, x, box[1] + middle)
        return cell

    def nwell_ring(self, name, cut_band=False, ntap=True, licon=True, outside=0.4):
        cell = self.layout.create_cell(name)
        self.nfet(cell)
        self.box(cell, DNWELL, *DEEP)

        # n-well band over the dnwell edge, 1 um inside
        x0, y0, x1, y1 = DEEP
        band = sides(x0 - outside, y0 - outside, x1 + outside, y1 + outside, outside + 1.0)
        for side, box in band.items():
            parts = cut(box, 1.0, vertical=True) if cut_band and side == "left" else [box]
            for part in parts:
                self.box(cell, NWELL, *part)

        # n-tap strip on the bottom of the band
        if ntap:
            self.box(cell, TAP, -2.0, -1.2, 2.0, -0.8)
            self.box(cell, LI1, -2.0, -1.2, 2.0, -0.8)
            self.box(cell, NSDM, -2.125, -1.325, 2.125, -0.675)
            if licon:
                for step in range(7):
                    self.square(cell, LICON, -1.5 + step * 0.5, -1.0)
        return cell

    def write(self, path):
        self.layout.write(str(path))


def write_all(folder):
    """Writes guardring.gds, coarse.gds, garbled.gds and empty.gds into folder and returns their paths."""
    folder = pathlib.Path(folder)
    builder = Builder()

    # p-tap rings
    builder.ptap_ring("ptap")
    builder.ptap_ring("tap_gap", gap=TAP)
    builder.ptap_ring("li_gap", gap=LI1)
    builder.ptap_ring("psdm_gap", gap=PSDM)
    builder.ptap_ring("missing_side", missing="right")
    builder.ptap_ring("no_licon", licon=False)

    outside = builder.ptap_ring("device_outside")
    builder.box(outside, DIFF, 5.0, 0.5, 6.0, 1.5)

    # the hole ends at x = 3.5
    edge = builder.ptap_ring("device_at_edge")
    builder.box(edge, DIFF, 3.0, 2.5, 3.5, 3.5)
    past = builder.ptap_ring("device_past_edge")
    builder.box(past, DIFF, 3.0, 2.5, 3.5 + STEP, 3.5)

    # a p-tap strip on the axis that joins the ring splits the hole in two
    for name, missing in (("axis_tap", None), ("axis_tap_open", "left")):
        axis = builder.ptap_ring(name, missing=missing, fets=(-2.0, 2.0))
        for layer, grow in ((TAP, 0), (LI1, 0), (PSDM, 0.125)):
            builder.box(axis, layer, -0.25 - grow, RING[1], 0.25 + grow, RING[3])

    stray = builder.ptap_ring("stray_tap")
    builder.box(stray, TAP, 4.5, 0.0, 5.0, 2.0)

    labelled = builder.ptap_ring("label_outside")
    builder.text(labelled, DIFF, "d", 6.0, 1.0)
    builder.text(labelled, DIFF_LABEL, "d", 6.0, 1.0)

    # p-tap rings open at the axis
    opened = (
        ("open_axis", {}),
        ("open_closed", {"gaps": ()}),
        ("open_off_axis", {"gaps": ((2.0, 4.0),)}),
        ("open_to_axis", {"gaps": ((0.0, 2.0),)}),
        ("open_over_axis", {"gaps": ((-STEP, 2.0),)}),
        ("open_two_gaps", {"gaps": ((-1.0, 1.0), (5.0, 7.0))}),
        ("open_at_limit", {"gaps": ((-2.5, 2.5),)}),
        ("open_past_limit", {"gaps": ((-2.5, 2.5 + STEP),)}),
        ("open_tap_only", {"cut": (TAP,)}),
        ("open_li_only", {"cut": (LI1,)}),
        ("open_met1_only", {"cut": (MET1,)}),
        ("open_met1_closed", {"cut": (TAP, LI1)}),
        ("open_no_licon", {"licon": False}),
    )
    for name, options in opened:
        cell = builder.layout.create_cell(name)
        builder.nfet(cell)
        builder.open_ring(cell, **options)

    # Tap open left of the axis and li and met1 open right of it close the
    # ring although no one layer is closed. Where the gaps overlap across
    # the axis, the ring is open there.
    for name, tap_gap, li_gap in (("open_staggered", (-1.0, -0.2), (0.2, 1.0)),
                                  ("open_staggered_overlap", (-1.0, 0.5), (-0.5, 1.0))):
        staggered = builder.layout.create_cell(name)
        builder.nfet(staggered)
        builder.open_ring(staggered, gaps=(tap_gap,), drawn=(TAP, PSDM))
        builder.open_ring(staggered, gaps=(li_gap,), drawn=(LI1, MET1), licon=False)

    # a tap island in the lower half of the gap, apart from both ends
    island = builder.layout.create_cell("open_island")
    builder.nfet(island)
    builder.open_ring(island, gaps=((-2.0, 2.0),))
    for layer, grow in ((TAP, 0), (LI1, 0), (PSDM, 0.125)):
        builder.box(island, layer, -0.5 - grow, OPEN_RING[1] - grow, 0.5 + grow, OPEN_RING[1] + 0.2)

    missing = builder.layout.create_cell("open_missing_side")
    builder.nfet(missing)
    builder.open_ring(missing, missing="bottom")

    stray = builder.layout.create_cell("open_device_outside")
    builder.nfet(stray)
    builder.open_ring(stray)
    builder.box(stray, DIFF, 16.0, 0.5, 17.0, 1.5)

    # an open ring inside another, drawn in both orders: the outer one is
    # the ring
    for name, order in (("open_nested", (OPEN_RING, INNER_RING)), ("open_nested_reversed", (INNER_RING, OPEN_RING))):
        nested = builder.layout.create_cell(name)
        builder.nfet(nested)
        for box in order:
            builder.open_ring(nested, box=box)

    # n-well rings over deep n-well
    builder.nwell_ring("nwell")
    builder.nwell_ring("nwell_cut", cut_band=True)
    builder.nwell_ring("nwell_flush", outside=0.0)
    builder.nwell_ring("nwell_no_ntap", ntap=False)
    builder.nwell_ring("nwell_no_licon", licon=False)

    deep_outside = builder.nwell_ring("nwell_device_outside")
    builder.box(deep_outside, DIFF, 5.0, 0.5, 6.0, 1.5)

    # a closed p-tap ring around the band ties the substrate; open, it is a
    # stray tap
    for name, missing, licon in (("nwell_substrate_ring", None, True), ("nwell_substrate_open", "right", True),
                                 ("nwell_substrate_no_licon", None, False)):
        ringed = builder.nwell_ring(name)
        for layer, grow in ((TAP, 0), (LI1, 0), (PSDM, 0.125)):
            boxes = sides(SUBSTRATE[0] - grow, SUBSTRATE[1] - grow, SUBSTRATE[2] + grow, SUBSTRATE[3] + grow,
                          RING_WIDTH + 2 * grow)
            boxes.pop(missing, None)
            for box in boxes.values():
                builder.box(ringed, layer, *box)
        if licon:
            for step in range(17):
                builder.square(ringed, LICON, -4.0 + step * 0.5, SUBSTRATE[1] + RING_WIDTH / 2)

    # a closed p-tap ring beside the well guards none of it
    beside = builder.nwell_ring("nwell_substrate_beside")
    for layer, grow in ((TAP, 0), (LI1, 0), (PSDM, 0.125)):
        for box in sides(5.0 - grow, -1.0 - grow, 7.0 + grow, 1.0 + grow, RING_WIDTH + 2 * grow).values():
            builder.box(beside, layer, *box)
    builder.square(beside, LICON, 6.0, -1.0 + RING_WIDTH / 2)

    own_well = builder.nwell_ring("nwell_device_well")
    builder.box(own_well, NWELL, -1.5, -0.3, 1.5, 0.3)

    # a ring cell guards nothing, and a cell of labels is no layout
    builder.ptap_ring("ring_only", fets=())
    builder.ptap_ring("ring_only_open", gap=LI1, fets=())
    bare = builder.layout.create_cell("labels_only")
    builder.text(bare, DIFF, "d", 0, 0)

    layouts = folder / "guardring.gds"
    builder.write(layouts)

    # one grid step is one database unit here
    coarse = Builder(dbu=0.005)
    coarse.nwell_ring("nwell")
    coarse.nwell_ring("nwell_cut", cut_band=True)
    coarse_layouts = folder / "coarse.gds"
    coarse.write(coarse_layouts)

    garbled = folder / "garbled.gds"
    garbled.write_bytes(random.Random(130).randbytes(4096))
    empty = folder / "empty.gds"
    empty.write_bytes(b"")
    return layouts, coarse_layouts, garbled, empty


if __name__ == "__main__":
    for path in write_all(sys.argv[1] if len(sys.argv) > 1 else "."):
        print(path)
