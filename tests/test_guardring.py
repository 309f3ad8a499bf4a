import pathlib
import subprocess
import sys
import tempfile

from lib import case, ROOT

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import guardring_layouts

CHECK = ROOT / "checks" / "guardring.py"


def run(*arguments):
    result = subprocess.run(
        [sys.executable, str(CHECK), *map(str, arguments)],
        capture_output=True, text=True, timeout=120,
    )
    return result.returncode, result.stdout + result.stderr


def passes(cell, kind, path=None):
    code, output = run(path or layouts, cell, kind)
    assert code == 0, f"exit {code}: {output.strip()}"
    assert f"guardring {cell} {kind}: pass" in output, output.strip()


def fails(cell, kind, reason, path=None):
    code, output = run(path or layouts, cell, kind)
    assert code == 1, f"exit {code}: {output.strip()}"
    assert f"guardring {cell} {kind}: fail ({reason}" in output, output.strip()


def cannot_run(*arguments, cells=()):
    code, output = run(*arguments)
    assert code == 2, f"exit {code}: {output.strip()}"
    assert ": pass" not in output, output.strip()
    assert "guardring: error:" in output, output.strip()
    for cell in cells:
        assert f"guardring {cell} {arguments[-1]}: fail (cannot run)" in output, output.strip()


folder = tempfile.TemporaryDirectory()
layouts, coarse, garbled, empty = guardring_layouts.write_all(folder.name)
missing = pathlib.Path(folder.name) / "missing.gds"

# p-tap rings
case("ptap_ring_passes", lambda: passes("ptap", "ptap"))
case("device_at_hole_edge_passes", lambda: passes("device_at_edge", "ptap"))
case("axis_tap_joining_ring_passes", lambda: passes("axis_tap", "ptap"))
case("label_outside_ring_passes", lambda: passes("label_outside", "ptap"))
case("tap_gap_one_step_fails", lambda: fails("tap_gap", "ptap", "ring open)"))
case("li_gap_one_step_fails", lambda: fails("li_gap", "ptap", "ring open)"))
case("psdm_gap_one_step_fails", lambda: fails("psdm_gap", "ptap", "ring open)"))
case("ring_missing_side_fails", lambda: fails("missing_side", "ptap", "ring open)"))
case("ring_without_licon_fails", lambda: fails("no_licon", "ptap", "no contact on ring)"))
case("device_outside_ring_fails",
     lambda: fails("device_outside", "ptap", "device outside ring at (5.500, 1.000))"))
case("device_one_step_into_ring_fails",
     lambda: fails("device_past_edge", "ptap", "device outside ring at (3.50"))
case("axis_tap_half_open_fails",
     lambda: fails("axis_tap_open", "ptap", "device outside ring at (-2.000, 1.000))"))
case("stray_tap_outside_ring_fails",
     lambda: fails("stray_tap", "ptap", "device outside ring at (4.750, 1.000))"))
case("ptap_ring_checked_as_nwell_fails", lambda: fails("ptap", "nwell", "no dnwell)"))

# n-well rings over deep n-well
case("nwell_ring_passes", lambda: passes("nwell", "nwell"))
case("device_well_inside_dnwell_passes", lambda: passes("nwell_device_well", "nwell"))
case("nwell_cut_one_step_fails", lambda: fails("nwell_cut", "nwell", "ring open at (-3."))
case("nwell_flush_with_dnwell_fails", lambda: fails("nwell_flush", "nwell", "ring open at ("))
case("coarse_dbu_nwell_ring_passes", lambda: passes("nwell", "nwell", coarse))
case("coarse_dbu_nwell_cut_fails",
     lambda: fails("nwell_cut", "nwell", "ring open at (-3.", coarse))
case("device_outside_dnwell_fails",
     lambda: fails("nwell_device_outside", "nwell", "device outside dnwell at (5.500, 1.000))"))
case("nwell_with_substrate_ring_passes", lambda: passes("nwell_substrate_ring", "nwell"))
case("nwell_with_open_substrate_ring_fails",
     lambda: fails("nwell_substrate_open", "nwell", "device outside dnwell at ("))
case("nwell_with_uncontacted_substrate_ring_fails",
     lambda: fails("nwell_substrate_no_licon", "nwell", "device outside dnwell at ("))
case("substrate_ring_beside_well_fails",
     lambda: fails("nwell_substrate_beside", "nwell", "device outside dnwell at ("))
case("nwell_ring_without_ntap_fails", lambda: fails("nwell_no_ntap", "nwell", "no n-tap on ring)"))
case("ntap_without_licon_fails", lambda: fails("nwell_no_licon", "nwell", "no contact on ring)"))


def several_cells():
    code, output = run(layouts, "ptap", "tap_gap", "device_outside", "ptap")
    assert code == 1, f"exit {code}: {output.strip()}"
    lines = [line for line in output.splitlines() if line.startswith("guardring ")]
    assert lines == [
        "guardring ptap ptap: pass",
        "guardring tap_gap ptap: fail (ring open)",
        "guardring device_outside ptap: fail (device outside ring at (5.500, 1.000))",
    ], output.strip()


def several_cells_one_missing():
    code, output = run(layouts, "ptap", "nocell", "ptap")
    assert code == 2, f"exit {code}: {output.strip()}"
    assert "guardring ptap ptap: pass" in output, output.strip()
    assert "guardring nocell ptap: fail (cannot run)" in output, output.strip()


case("several_cells_in_one_call", several_cells)
case("several_cells_one_missing_fails", several_cells_one_missing)

# checks that cannot run
case("missing_gds_fails", lambda: cannot_run(missing, "ptap", "ptap", cells=["ptap"]))
case("garbled_gds_fails", lambda: cannot_run(garbled, "ptap", "ptap", cells=["ptap"]))
case("empty_gds_fails", lambda: cannot_run(empty, "ptap", "ptap", cells=["ptap"]))
case("missing_cell_fails", lambda: cannot_run(layouts, "nocell", "ptap", cells=["nocell"]))
case("ring_alone_passes", lambda: passes("ring_only", "ptap"))
case("ring_alone_open_fails", lambda: fails("ring_only_open", "ptap", "ring open)"))
case("cell_without_devices_or_ring_fails",
     lambda: cannot_run(layouts, "labels_only", "ptap", cells=["labels_only"]))
case("unknown_kind_fails", lambda: cannot_run(layouts, "ptap", "nokind", cells=["ptap"]))
case("kind_left_out_fails", lambda: cannot_run(layouts, "ptap", "nwell_cut", cells=["ptap"]))
case("too_few_arguments_fails", lambda: cannot_run(layouts, "ptap"))

folder.cleanup()
