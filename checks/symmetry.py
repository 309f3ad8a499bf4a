import math
import re
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"symmetry: error: {error}", file=sys.stderr)
    sys.exit(2)

import gds_check
from gds_check import CannotRun, load

GRID_UM = 0.005

LAYERS = [
    ("diff", 65, 20),
    ("tap", 65, 44),
    ("poly", 66, 20),
    ("licon", 66, 44),
    ("li1", 67, 20),
    ("mcon", 67, 44),
    ("met1", 68, 20),
    ("via", 68, 44),
    ("met2", 69, 20),
    ("via2", 69, 44),
    ("met3", 70, 20),
    ("via3", 70, 44),
    ("met4", 71, 20),
    ("via4", 71, 44),
    ("met5", 72, 20),
    ("nwell", 64, 20),
    ("dnwell", 64, 18),
    ("pwell", 64, 44),
    ("capm", 89, 44),
    ("capm2", 97, 44),
    ("nsdm", 93, 44),
    ("psdm", 94, 20),
    ("npc", 95, 20),
    ("hvi", 75, 20),
    ("rm4", 71, 13),
    ("rm5", 72, 13),
]


def parse_axis(text):
    match = re.fullmatch(r"([xy])=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", text)
    if not match:
        raise CannotRun(f"garbled axis '{text}', expected x=VALUE or y=VALUE in um")
    value = float(match.group(2))
    if not math.isfinite(value):
        raise CannotRun(f"garbled axis '{text}'")
    return match.group(1), value


def mirror_of(layout, direction, value):
    # the mirror offset is 2*VALUE, which must land on the database grid
    offset = 2 * value / layout.dbu
    if abs(offset - round(offset)) > 1e-6:
        raise CannotRun(f"axis {direction}={value} is off the {layout.dbu} um database grid")
    offset = round(offset)
    if direction == "x":
        return db.Trans(db.Trans.M90, offset, 0)
    return db.Trans(db.Trans.M0, 0, offset)


def check_cell(layout, name, direction, value):
    cell = layout.cell(name)
    if cell is None:
        raise CannotRun(f"no cell {name} in the GDS file")

    grid = max(1, round(GRID_UM / layout.dbu))
    mirror = mirror_of(layout, direction, value)
    failures = []
    shapes_seen = False

    for label, number, datatype in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue

        # texts are left out so that labels never count as geometry
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
        original = db.Region(shapes)
        if original.is_empty():
            continue
        shapes_seen = True

        mirrored = original.transformed(mirror).snapped(grid, grid)
        difference = original.snapped(grid, grid) ^ mirrored
        if difference.is_empty():
            continue

        area = difference.area() * layout.dbu ** 2
        places = sorted(polygon.bbox().center() for polygon in difference.merged().each())
        examples = ", ".join(
            f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})" for point in places[:3]
        )
        print(f"{label} {number}/{datatype}: xor area {area:.6f} um2 at {examples}")
        failures.append(label)

    if not shapes_seen:
        raise CannotRun(f"cell {name} has no shape on any checked layer")
    return failures


if __name__ == "__main__":
    gds_check.run("symmetry", "symmetry.py GDS CELL [CELL ...] x=VALUE|y=VALUE", parse_axis,
                  lambda layout, name, axis: check_cell(layout, name, *axis))
