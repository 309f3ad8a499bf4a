import pathlib

import klayout.db as db

TAP = (65, 44)
PSDM = (94, 20)
LI1 = (67, 20)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
RING_WIDTH = 0.6
GAP = 2.0


def flat_copy(source, name):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"no cell {name} in {source}")
    cell.flatten(True)
    return layout, cell


def change(layout, cell, spec, add=(), remove=()):
    index = layout.layer(*spec)
    shapes = db.Region(cell.shapes(index))
    for box in add:
        shapes += db.Region(db.DBox(*box).to_itype(layout.dbu))
    for box in remove:
        shapes -= db.Region(db.DBox(*box).to_itype(layout.dbu))
    shapes.merge()
    texts = [shape.text for shape in cell.shapes(index).each() if shape.is_text()]
    cell.shapes(index).clear()
    cell.shapes(index).insert(shapes)
    for text in texts:
        cell.shapes(index).insert(text)


def ring(x, y, side, width):
    half = side / 2
    return [
        (x - half, y - half, x + half, y - half + width),
        (x - half, y + half - width, x + half, y + half),
        (x - half, y - half, x - half + width, y + half),
        (x + half - width, y - half, x + half, y + half),
    ]


def write_all(source, name, folder):
    """Copies of the spiral cell with loops planted in its field, by name."""
    folder = pathlib.Path(folder)
    layout, cell = flat_copy(source, name)

    # the guard ring is the outermost li of the cell
    outer = db.Region(cell.begin_shapes_rec(layout.layer(*LI1))).bbox().to_dtype(layout.dbu)
    bottom = (outer.left, outer.bottom, outer.right, outer.bottom + RING_WIDTH)
    band = [bottom, (outer.left, outer.top - RING_WIDTH, outer.right, outer.top),
            (outer.left, outer.bottom, outer.left + RING_WIDTH, outer.top),
            (outer.right - RING_WIDTH, outer.bottom, outer.right, outer.top)]
    gap = (-GAP / 2, outer.bottom, GAP / 2, outer.bottom + RING_WIDTH)

    plants = {
        # the guard ring's met1 closed across its gap
        "closed_met1": [(MET1, [bottom], [])],
        # met1 cut at the axis over tap and li closed under the cut
        "cut_over_li": [(TAP, [bottom], []), (PSDM, [bottom], []), (LI1, [bottom], []), (MET1, [], [gap])],
        # the ring closed in tap and li, with no met1
        "tap_li": [(TAP, [bottom], []), (PSDM, [bottom], []), (LI1, [bottom], []), (MET1, [], band)],
        # closed met1 rings in the hollow
        "hollow_180": [(MET1, ring(10.0, 0.0, 180.0, RING_WIDTH), [])],
        "hollow_40": [(MET1, ring(0.0, 0.0, 40.0, RING_WIDTH), [])],
        # the 180 um ring labelled with the name of a pin of the spiral
        "hollow_180_named_v": [(MET1, ring(10.0, 0.0, 180.0, RING_WIDTH), [])],
        # the 180 um ring with a met2 plate joined to its left side over part of its hole
        "hollow_180_plate": [(MET1, ring(10.0, 0.0, 180.0, RING_WIDTH), []),
                             (MET2, [(-80.0, -40.0, 20.0, 40.0)], []),
                             (VIA, [(-79.775, y - 0.075, -79.625, y + 0.075) for y in (-2.0, -1.0, 0.0, 1.0, 2.0)], [])],
    }
    labels = {"hollow_180_named_v": [(MET1_LABEL, "v", 10.0, -89.7)]}
    paths = {}
    for plant, changes in plants.items():
        copy, top = flat_copy(source, name)
        for spec, add, remove in changes:
            change(copy, top, spec, add, remove)
        for spec, text, x, y in labels.get(plant, []):
            top.shapes(copy.layer(*spec)).insert(db.DText(text, db.DTrans(x, y)))
        path = folder / f"{plant}.gds"
        copy.write(str(path))
        paths[plant] = path
    return paths
