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
    one cell. Without prepare there is no LAST and check_cell takes (layout,
    cell). Exit 0 when every cell passes, 1 when one fails, 2 when the check
    cannot run."""
    least = 2 if prepare is None else 3
    if len(arguments) < least:
        print(f"{tool}: error: usage: {usage}", file=sys.stderr)
        return 2
    if prepare is None:
        path, names, last = arguments[0], arguments[1:], None
    else:
        path, names, last = arguments[0], arguments[1:-1], arguments[-1]
    status = 0

    def report(name, verdict):
        print(f"{tool} {name}: {verdict}" if last is None else f"{tool} {name} {last}: {verdict}")

    try:
        prepared = None if prepare is None else prepare(last)
        layout = load(path)
    except CannotRun as error:
        print(f"{tool}: error: {error}", file=sys.stderr)
        for name in names:
            report(name, "fail (cannot run)")
        return 2

    for name in names:
        try:
            failures = check_cell(layout, name) if prepare is None else check_cell(layout, name, prepared)
        except CannotRun as error:
            print(f"{tool}: error: {error}", file=sys.stderr)
            report(name, "fail (cannot run)")
            status = 2
            continue
        if failures:
            report(name, f"fail ({', '.join(failures)})")
            status = max(status, 1)
        else:
            report(name, "pass")
    return status


def run(tool, usage, prepare, check_cell):
    try:
        code = main(tool, usage, sys.argv[1:], prepare, check_cell)
    except BaseException as error:
        # any unexpected path counts as a check that could not run
        print(f"{tool}: error: {type(error).__name__}: {error}", file=sys.stderr)
        code = 2
    sys.exit(code)
