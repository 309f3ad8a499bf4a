import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"tapcontact: error: {error}", file=sys.stderr)
    sys.exit(2)

from gds_check import CannotRun, load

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
        print(f"tap without licon at ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f})")
        if not failures:
            failures.append(f"tap without licon at ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f})")
    return failures


def main(arguments):
    if len(arguments) < 2:
        print("tapcontact: error: usage: tapcontact.py GDS CELL [CELL ...]", file=sys.stderr)
        return 2
    path, names = arguments[0], arguments[1:]
    try:
        layout = load(path)
    except CannotRun as error:
        print(f"tapcontact: error: {error}", file=sys.stderr)
        for name in names:
            print(f"tapcontact {name}: fail (cannot run)")
        return 2

    status = 0
    for name in names:
        try:
            failures = check_cell(layout, name)
        except CannotRun as error:
            print(f"tapcontact: error: {error}", file=sys.stderr)
            print(f"tapcontact {name}: fail (cannot run)")
            status = 2
            continue
        if failures:
            print(f"tapcontact {name}: fail ({', '.join(failures)})")
            status = max(status, 1)
        else:
            print(f"tapcontact {name}: pass")
    return status


if __name__ == "__main__":
    try:
        code = main(sys.argv[1:])
    except BaseException as error:
        print(f"tapcontact: error: {type(error).__name__}: {error}", file=sys.stderr)
        code = 2
    sys.exit(code)
