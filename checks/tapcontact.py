import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"tapcontact: error: {error}", file=sys.stderr)
    sys.exit(2)

import gds_check
from gds_check import CannotRun

TAP = (65, 44)
LICON = (66, 44)


def check_cell(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise CannotRun(f"no cell {name} in the GDS file")
    tap = db.Region(cell.begin_shapes_rec(layout.layer(*TAP))).merged()
    if tap.is_empty():
        raise CannotRun(f"cell {name} has no tap")
    licon = db.Region(cell.begin_shapes_rec(layout.layer(*LICON)))

    # licon.16 as the kit states it: every tap polygon holds a licon
    bare = tap.not_interacting(licon & tap)
    failures = []
    for polygon in bare.each():
        box = polygon.bbox()
        place = f"tap without licon at ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f})"
        print(place)
        if not failures:
            failures.append(place)
    return failures


if __name__ == "__main__":
    gds_check.run("tapcontact", "tapcontact.py GDS CELL [CELL ...]", None, check_cell)
