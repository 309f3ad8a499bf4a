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


# A crossover of two mirrored paths cannot be its own mirror image layer by
# layer, because one path must pass under the other. In a strip of the given
# half width about the axis, each group below is therefore compared as one
# layer, and every layer alone outside it.
CROSSOVER_GROUPS = [("met4+via4+met5", {"met4", "via4", "met5"}), ("rm4+rm5", {"rm4", "rm5"})]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_axis(text):
    match = re.fullmatch(rf"([xy])=({NUMBER})(?:,crossover=({NUMBER}))?", text)
    if not match:
        raise CannotRun(f"garbled axis '{text}', expected x=VALUE or y=VALUE in um, "
                        "optionally followed by ,crossover=HALF")
    value = float(match.group(2))
    if not math.isfinite(value):
        raise CannotRun(f"garbled axis '{text}'")
    half = None
    if match.group(3) is not None:
        half = float(match.group(3))
        if not math.isfinite(half) or half <= 0:
            raise CannotRun(f"garbled axis '{text}': the crossover strip needs a positive half width")
    return match.group(1), value, half


def mirror_of(layout, direction, value):
    # the mirror offset is 2*VALUE, which must land on the database grid
    offset = 2 * value / layout.dbu
    if abs(offset - round(offset)) > 1e-6:
        raise CannotRun(f"axis {direction}={value} is off the {layout.dbu} um database grid")
    offset = round(offset)
    if direction == "x":
        return db.Trans(db.Trans.M90, offset, 0)
    return db.Trans(db.Trans.M0, 0, offset)


def strip_about(layout, cell, direction, value, half):
    """The band of the given half width about the axis, across the cell."""
    box = cell.bbox()
    low = round((value - half) / layout.dbu)
    high = round((value + half) / layout.dbu)
    if direction == "x":
        return db.Region(db.Box(low, box.bottom - 1, high, box.top + 1))
    return db.Region(db.Box(box.left - 1, low, box.right + 1, high))


def compare(layout, label, original, mirror, grid, failures):
    mirrored = original.transformed(mirror).snapped(grid, grid)
    difference = original.snapped(grid, grid) ^ mirrored
    if difference.is_empty():
        return
    area = difference.area() * layout.dbu ** 2
    places = sorted(polygon.bbox().center() for polygon in difference.merged().each())
    examples = ", ".join(
        f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})" for point in places[:3]
    )
    print(f"{label}: xor area {area:.6f} um2 at {examples}")
    failures.append(label.split()[0])


def check_cell(layout, name, direction, value, half=None):
    cell = layout.cell(name)
    if cell is None:
        raise CannotRun(f"no cell {name} in the GDS file")

    grid = max(1, round(GRID_UM / layout.dbu))
    mirror = mirror_of(layout, direction, value)
    strip = None if half is None else strip_about(layout, cell, direction, value, half)
    grouped = {} if half is None else {label: group for group, labels in CROSSOVER_GROUPS for label in labels}
    groups = {}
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

        if label in grouped:
            compare(layout, f"{label} {number}/{datatype} outside the crossover strip", original - strip,
                    mirror, grid, failures)
            groups.setdefault(grouped[label], db.Region()).insert(original & strip)
            continue
        compare(layout, f"{label} {number}/{datatype}", original, mirror, grid, failures)

    for group, region in sorted(groups.items()):
        compare(layout, f"{group} in the crossover strip", region.merged(), mirror, grid, failures)

    if not shapes_seen:
        raise CannotRun(f"cell {name} has no shape on any checked layer")
    return failures


if __name__ == "__main__":
    gds_check.run("symmetry", "symmetry.py GDS CELL [CELL ...] x=VALUE|y=VALUE[,crossover=HALF]", parse_axis,
                  lambda layout, name, axis: check_cell(layout, name, *axis))
