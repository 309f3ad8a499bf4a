import pathlib
import subprocess
import sys
import tempfile

import klayout.db as db

from lib import case, ROOT

CHECK = ROOT / "checks" / "tapcontact.py"
TAP = (65, 44)
LICON = (66, 44)
POLY = (66, 20)


def run(*arguments):
    result = subprocess.run(
        [sys.executable, str(CHECK), *map(str, arguments)],
        capture_output=True, text=True, timeout=120,
    )
    return result.returncode, result.stdout + result.stderr


def write_layouts(folder):
    layout = db.Layout()
    layout.dbu = 0.001

    def box(cell, layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.Box(*(round(v / layout.dbu) for v in (x0, y0, x1, y1))))

    # a varactor finger: one tap under the gate and both contact columns
    finger = layout.create_cell("finger")
    box(finger, TAP, -0.735, -1.0, 0.735, 1.0)
    box(finger, POLY, -0.09, -1.4, 0.09, 1.4)
    for x in (-0.59, 0.59):
        box(finger, LICON, x - 0.085, -0.085, x + 0.085, 0.085)

    # the same tap with its contacts just outside it
    outside = layout.create_cell("licon_outside")
    box(outside, TAP, -0.735, -1.0, 0.735, 1.0)
    box(outside, LICON, 0.74, -0.085, 0.91, 0.085)

    # two taps, the second without a contact
    second = layout.create_cell("second_bare")
    box(second, TAP, -0.735, -1.0, 0.735, 1.0)
    box(second, LICON, -0.085, -0.085, 0.085, 0.085)
    box(second, TAP, 2.0, -1.0, 3.0, 1.0)

    first = layout.create_cell("first_bare")
    box(first, TAP, -0.735, -1.0, 0.735, 1.0)
    box(first, TAP, 2.0, -1.0, 3.0, 1.0)
    box(first, LICON, 2.415, -0.085, 2.585, 0.085)

    no_tap = layout.create_cell("no_tap")
    box(no_tap, POLY, -0.09, -1.4, 0.09, 1.4)

    path = pathlib.Path(folder) / "taps.gds"
    layout.write(str(path))
    garbled = pathlib.Path(folder) / "garbled.gds"
    garbled.write_bytes(b"not a gds file")
    return path, garbled


folder = tempfile.TemporaryDirectory()
layouts, garbled = write_layouts(folder.name)


def passes(*cells):
    code, output = run(layouts, *cells)
    assert code == 0, f"exit {code}: {output.strip()}"
    for cell in cells:
        assert f"tapcontact {cell}: pass" in output, output.strip()


def fails(cell, reason):
    code, output = run(layouts, cell)
    assert code == 1, f"exit {code}: {output.strip()}"
    assert f"tapcontact {cell}: fail ({reason})" in output, output.strip()


def cannot_run(*arguments):
    code, output = run(*arguments)
    assert code == 2, f"exit {code}: {output.strip()}"
    assert ": pass" not in output, output.strip()
    assert "tapcontact: error:" in output, output.strip()


case("contacted_finger_passes", lambda: passes("finger"))
case("licon_beside_tap_fails", lambda: fails("licon_outside", "tap without licon at (-0.735, -1.000)"))
case("second_tap_bare_fails", lambda: fails("second_bare", "tap without licon at (2.000, -1.000)"))
case("first_tap_bare_fails", lambda: fails("first_bare", "tap without licon at (-0.735, -1.000)"))
case("cell_without_tap_fails", lambda: cannot_run(layouts, "no_tap"))
case("missing_cell_fails", lambda: cannot_run(layouts, "nocell"))
case("missing_gds_fails", lambda: cannot_run(pathlib.Path(folder.name) / "missing.gds", "finger"))
case("garbled_gds_fails", lambda: cannot_run(garbled, "finger"))
case("no_cell_named_fails", lambda: cannot_run(layouts))
