import pathlib
import subprocess
import sys
import tempfile

from lib import case, ROOT

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import symmetry_layouts

CHECK = ROOT / "checks" / "symmetry.py"


def run(*arguments):
    result = subprocess.run(
        [sys.executable, str(CHECK), *map(str, arguments)],
        capture_output=True, text=True, timeout=120,
    )
    return result.returncode, result.stdout + result.stderr


def passes(cell, axis="x=0"):
    code, output = run(layouts, cell, axis)
    assert code == 0, f"exit {code}: {output.strip()}"
    assert f"symmetry {cell} {axis}: pass" in output, output.strip()


def fails(cell, layers, axis="x=0"):
    code, output = run(layouts, cell, axis)
    assert code == 1, f"exit {code}: {output.strip()}"
    assert f"symmetry {cell} {axis}: fail ({', '.join(layers)})" in output, output.strip()


def cannot_run(*arguments):
    code, output = run(*arguments)
    assert code not in (0, 1), f"exit {code}: {output.strip()}"
    assert ": pass" not in output, output.strip()
    assert "error" in output, output.strip()


folder = tempfile.TemporaryDirectory()
layouts, garbled = symmetry_layouts.write_all(folder.name)
missing = pathlib.Path(folder.name) / "missing.gds"

# symmetric layouts
case("mirrored_pair_passes", lambda: passes("mirrored"))
case("axis_off_origin_passes", lambda: passes("shifted", "x=1.5"))
case("horizontal_axis_passes", lambda: passes("turned", "y=2"))
case("label_one_side_passes", lambda: passes("label_one_side"))
case("route_pair_passes", lambda: passes("route_pair"))

# asymmetric layouts
case("finger_moved_one_step_fails",
     lambda: fails("moved_finger", ["poly", "licon", "li1", "mcon", "met1"]))
case("extra_dummy_left_fails", lambda: fails("extra_dummy_left", ["poly"]))
case("extra_dummy_right_fails", lambda: fails("extra_dummy_right", ["poly"]))
case("via_one_side_fails", lambda: fails("via_one_side", ["via"]))
case("marker_one_line_fails", lambda: fails("marker_one_line", ["rm4"]))
case("shifted_pair_off_axis_fails",
     lambda: fails("shifted", ["diff", "tap", "poly", "licon", "li1", "mcon", "met1",
                               "via", "met2", "nsdm", "psdm"]))


def several_cells():
    code, output = run(layouts, "mirrored", "via_one_side", "x=0")
    assert code == 1, f"exit {code}: {output.strip()}"
    assert "symmetry mirrored x=0: pass" in output, output.strip()
    assert "symmetry via_one_side x=0: fail (via)" in output, output.strip()


case("several_cells_in_one_call", several_cells)

# crossovers, whose met4 and met5 are compared together near the axis
case("crossover_in_strip_passes", lambda: passes("crossover", "x=0,crossover=6"))
case("crossover_without_strip_fails",
     lambda: fails("crossover", ["met4", "via4", "met5", "rm4", "rm5"]))
case("crossover_strip_short_of_pads_fails",
     lambda: fails("crossover", ["met4", "via4", "met5", "rm4", "rm5"], "x=0,crossover=3.995"))
case("crossover_turn_longer_fails",
     lambda: fails("crossover_turn_longer", ["met5", "rm5"], "x=0,crossover=6"))
case("crossover_underpass_short_fails",
     lambda: fails("crossover_underpass_short", ["met4+via4+met5", "rm4+rm5"], "x=0,crossover=6"))
case("crossover_strip_negative_fails", lambda: cannot_run(layouts, "crossover", "x=0,crossover=-6"))
case("crossover_strip_garbled_fails", lambda: cannot_run(layouts, "crossover", "x=0,crossover="))

# checks that cannot run
case("missing_gds_fails", lambda: cannot_run(missing, "mirrored", "x=0"))
case("garbled_gds_fails", lambda: cannot_run(garbled, "mirrored", "x=0"))
case("missing_cell_fails", lambda: cannot_run(layouts, "nocell", "x=0"))
case("cell_without_shapes_fails", lambda: cannot_run(layouts, "labels_only", "x=0"))
case("garbled_axis_fails", lambda: cannot_run(layouts, "mirrored", "x0"))
case("axis_without_value_fails", lambda: cannot_run(layouts, "mirrored", "y="))
case("axis_letter_fails", lambda: cannot_run(layouts, "mirrored", "z=0"))
case("too_few_arguments_fails", lambda: cannot_run(layouts, "mirrored"))

folder.cleanup()
