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

# p-tap rings open at the axis
case("open_ring_passes", lambda: passes("open_axis", "ptap_open"))
case("open_gap_at_limit_passes", lambda: passes("open_at_limit", "ptap_open"))
case("open_gap_one_step_over_axis_passes", lambda: passes("open_over_axis", "ptap_open"))
case("open_staggered_gaps_overlapping_pass", lambda: passes("open_staggered_overlap", "ptap_open"))
case("open_nested_rings_pass", lambda: passes("open_nested", "ptap_open"))
case("open_nested_rings_reversed_pass", lambda: passes("open_nested_reversed", "ptap_open"))
case("open_closed_ring_fails", lambda: fails("open_closed", "ptap_open", "ring closed in tap, li1, met1)"))
case("open_gap_past_limit_fails", lambda: fails("open_past_limit", "ptap_open", "ring open wider than 5 um)"))
case("open_missing_side_fails", lambda: fails("open_missing_side", "ptap_open", "ring open wider than 5 um)"))
case("open_gap_off_axis_fails",
     lambda: fails("open_off_axis", "ptap_open", "gap off the axis at (3.000, -9.750))"))
case("open_gap_ending_on_axis_fails",
     lambda: fails("open_to_axis", "ptap_open", "gap off the axis at (1.000, -9.750))"))
case("open_two_gaps_fail", lambda: fails("open_two_gaps", "ptap_open", "ring has 2 gaps)"))
case("open_tap_only_fails", lambda: fails("open_tap_only", "ptap_open", "ring closed in li1, met1)"))
case("open_li_only_fails", lambda: fails("open_li_only", "ptap_open", "ring closed in tap, met1)"))
case("open_met1_only_fails", lambda: fails("open_met1_only", "ptap_open", "ring closed in tap, li1)"))
case("open_met1_closed_fails", lambda: fails("open_met1_closed", "ptap_open", "ring closed in met1)"))
case("open_staggered_fails", lambda: fails("open_staggered", "ptap_open", "ring closed across layers)"))
case("open_island_in_gap_fails", lambda: fails("open_island", "ptap_open", "ring in 2 pieces)"))
case("open_ring_without_licon_fails", lambda: fails("open_no_licon", "ptap_open", "no contact on ring)"))
case("open_device_outside_fails",
     lambda: fails("open_device_outside", "ptap_open", "device outside ring at (16.500, 1.000))"))
case("open_ring_checked_as_ptap_fails", lambda: fails("open_axis", "ptap", "ring open)"))
case("closed_ring_checked_as_ptap_open_fails", lambda: fails("ptap", "ptap_open", "ring closed in tap, li1)"))
case("nwell_ring_checked_as_ptap_open_fails", lambda: fails("nwell", "ptap_open", "no ring)"))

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
case("open_missing_gds_fails", lambda: cannot_run(missing, "open_axis", "ptap_open", cells=["open_axis"]))
case("open_garbled_gds_fails", lambda: cannot_run(garbled, "open_axis", "ptap_open", cells=["open_axis"]))
case("open_empty_gds_fails", lambda: cannot_run(empty, "open_axis", "ptap_open", cells=["open_axis"]))
case("open_cell_without_devices_or_ring_fails",
     lambda: cannot_run(layouts, "labels_only", "ptap_open", cells=["labels_only"]))
case("ring_alone_passes", lambda: passes("ring_only", "ptap"))
case("ring_alone_open_fails", lambda: fails("ring_only_open", "ptap", "ring open)"))
case("cell_without_devices_or_ring_fails",
     lambda: cannot_run(layouts, "labels_only", "ptap", cells=["labels_only"]))
case("unknown_kind_fails", lambda: cannot_run(layouts, "ptap", "nokind", cells=["ptap"]))
case("kind_left_out_fails", lambda: cannot_run(layouts, "ptap", "nwell_cut", cells=["ptap"]))
case("too_few_arguments_fails", lambda: cannot_run(layouts, "ptap"))

folder.cleanup()
