import os
import sys

import klayout.db as db


class CannotRun(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise CannotRun(f"no such GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CannotRun(f"cannot read {path}: {error}")
    if layout.dbu <= 0:
        raise CannotRun(f"{path} has database unit {layout.dbu}")
    return layout


def main(tool, usage, arguments, prepare, check_cell):
    """Runs TOOL GDS CELL [CELL ...] LAST. prepare(LAST) gives what check_cell
    (layout, cell, prepared) needs, and check_cell returns the failures of
    one cell. Exit 0 when every cell passes, 1 when one fails, 2 when the
    check cannot run."""
    if len(arguments) < 3:
        print(f"{tool}: error: usage: {usage}", file=sys.stderr)
        return 2
    path, names, last = arguments[0], arguments[1:-1], arguments[-1]
    status = 0

    try:
        prepared = prepare(last)
        layout = load(path)
    except CannotRun as error:
        print(f"{tool}: error: {error}", file=sys.stderr)
        for name in names:
            print(f"{tool} {name} {last}: fail (cannot run)")
        return 2

    for name in names:
        try:
            failures = check_cell(layout, name, prepared)
        except CannotRun as error:
            print(f"{tool}: error: {error}", file=sys.stderr)
            print(f"{tool} {name} {last}: fail (cannot run)")
            status = 2
            continue
        if failures:
            print(f"{tool} {name} {last}: fail ({', '.join(failures)})")
            status = max(status, 1)
        else:
            print(f"{tool} {name} {last}: pass")
    return status


def run(tool, usage, prepare, check_cell):
    try:
        code = main(tool, usage, sys.argv[1:], prepare, check_cell)
    except BaseException as error:
        # any unexpected path counts as a check that could not run
        print(f"{tool}: error: {type(error).__name__}: {error}", file=sys.stderr)
        code = 2
    sys.exit(code)
