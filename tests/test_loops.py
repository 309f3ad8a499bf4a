import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

from lib import case, ROOT

sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import loops
import loops_layouts

CHECK = ROOT / "checks" / "loops.py"
TARGETS = ROOT / "scripts" / "loops.tcl"
BUILT = pathlib.Path(os.environ.get("TILCO_BUILD", ROOT / "build")) / "gds"
CELL = "tilco_spiral_vco"
SPIRAL = BUILT / f"{CELL}.gds"

LOOP = re.compile(r"loop (\d+) on (\S+) \(([-\d.]+), ([-\d.]+)\) to \(([-\d.]+), ([-\d.]+)\): area ([\d.]+) um2,"
                  r" (\S+) ohm, (\S+) nH; M (.*); Q drop (.*); worst (\S+)")


def run(*arguments):
    result = subprocess.run([sys.executable, str(CHECK), *map(str, arguments)],
                            capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def found_loops(output):
    found = []
    for line in output.splitlines():
        match = LOOP.fullmatch(line)
        if match:
            mutual = dict(re.findall(r"(\w+) (\S+) pH", match.group(10)))
            drop = dict(re.findall(r"(\w+) (\S+) %", match.group(11)))
            found.append({"layers": match.group(2), "box": [float(match.group(index)) for index in range(3, 7)],
                          "ohms": float(match.group(8)), "nh": float(match.group(9)),
                          "mutual": {key: float(value) * 1e-12 for key, value in mutual.items()},
                          "drop": {key: float(value) / 100 for key, value in drop.items()},
                          "worst": match.group(12)})
    return found


def passes(path, targets, cell=CELL):
    code, output = run(path, cell, targets)
    assert code == 0, f"exit {code}: {output.strip()}"
    assert f"loops {cell} {targets}: pass" in output, output.strip()
    return output


def fails(path, targets, reason, cell=CELL):
    code, output = run(path, cell, targets)
    assert code == 1, f"exit {code}: {output.strip()}"
    assert f"loops {cell} {targets}: fail (" in output and reason in output, output.strip()
    return output


def cannot_run(path, targets, message, cell=CELL):
    code, output = run(path, cell, targets)
    assert code == 2, f"exit {code}: {output.strip()}"
    assert ": pass" not in output, output.strip()
    assert "loops: error:" in output and message in output, output.strip()


def tcl(script):
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=120, cwd=ROOT)
    assert result.returncode == 0, result.stderr.strip()
    return result.stdout.strip()


def write(path, text):
    pathlib.Path(path).write_text(text)
    return path


folder = tempfile.TemporaryDirectory()
work = pathlib.Path(folder.name)
targets = work / "vco.targets"
result = subprocess.run(["tclsh", str(TARGETS), "vco"], capture_output=True, text=True, timeout=120)
targets.write_text(result.stdout)
plants = loops_layouts.write_all(SPIRAL, CELL, work) if SPIRAL.is_file() else {}


def plant(name):
    assert name in plants, f"no planted layout {name}: {SPIRAL} is missing"
    return plants[name]


# the targets of the vco set against its port matrix at tt by hand
def targets_by_hand():
    assert result.returncode == 0, result.stderr.strip()
    lines = {line.split()[1]: line.split()[2:] for line in result.stdout.splitlines() if line.startswith("mode ")}
    assert sorted(lines) == ["high", "low", "mid"], result.stdout
    low_a = 8.380 - 0.9156 ** 2 / 2.266
    mid = (9.995 * 2.360 - 1.145 ** 2) / (9.995 + 2.360 - 2 * 1.145)
    high_b = 2.603 - 1.893 ** 2 / 15.06
    assert lines["low"][0] == "1.6e9" and abs(float(lines["low"][3]) - low_a) < 1e-4, lines["low"]
    assert float(lines["low"][4]) == 0, lines["low"]
    assert abs(float(lines["mid"][3]) - mid) < 1e-4 and abs(float(lines["mid"][4]) - mid) < 1e-4, lines["mid"]
    assert float(lines["high"][3]) == 0 and abs(float(lines["high"][4]) - high_b) < 1e-4, lines["high"]
    assert lines["mid"][1] == "2.200" and lines["mid"][2] == "13.2", lines["mid"]


case("loop_targets_vco_by_hand", targets_by_hand)


# the product and the planted loops
case("spiral_vco_open_ring_passes", lambda: passes(SPIRAL, targets))
case("closed_met1_ring_fails", lambda: fails(plant("closed_met1"), targets, "of the Q of low"))
case("met1_cut_over_closed_li_fails", lambda: fails(plant("cut_over_li"), targets, "on li+met1"))
case("closed_met1_ring_180um_off_centre_fails", lambda: fails(plant("hollow_180"), targets, "of the Q of high"))
case("closed_met1_ring_named_like_a_pin_fails", lambda: fails(plant("hollow_180_named_v"), targets, "of the Q of high"))
case("closed_met1_ring_under_joined_plate_fails",
     lambda: fails(plant("hollow_180_plate"), targets, "loop 1 on met1 (-79.700"))
case("tap_li_ring_passes", lambda: passes(plant("tap_li"), targets))
case("closed_met1_ring_40um_in_hollow_passes", lambda: passes(plant("hollow_40"), targets))


def ring_resistance_by_hand():
    _, output = run(plant("closed_met1"), CELL, targets)
    [loop] = found_loops(output)
    side = loop["box"][2] - loop["box"][0]
    hand = 0.125 * 4 * side / loops_layouts.RING_WIDTH
    assert abs(loop["ohms"] / hand - 1) < 0.01, (loop["ohms"], hand)


case("closed_ring_resistance_by_hand", ring_resistance_by_hand)


# the loop's self inductance against the partial-inductance sum of its sides
def ring_inductance_by_partial_sum():
    _, output = run(plant("closed_met1"), CELL, targets)
    [loop] = found_loops(output)
    half = (loop["box"][2] - loop["box"][0]) / 2
    corners = [(-half, -half), (half, -half), (half, half), (-half, half)]
    pieces = " ".join(f"{{{{{a[0]} {a[1]} {b[0]} {b[1]} 1.5561 0.6 0.36}}}}"
                      for a, b in zip(corners, corners[1:] + corners[:1]))
    script = (f"source model/inductance.tcl\n"
              f"set matrix [inductance::segment_matrix [list [concat {pieces}]]]\n"
              f"puts [lindex $matrix 0 0]\n")
    hand = float(tcl(script))
    assert abs(loop["nh"] * 1e-9 / hand - 1) < 0.03, (loop["nh"], hand * 1e9)


case("closed_ring_inductance_by_partial_sum", ring_inductance_by_partial_sum)


# the vector potential against Grover's sum for two squares, off-centre
def mutual_by_partial_sum():
    loop_corners = [(-45.0, -55.0), (55.0, -55.0), (55.0, 45.0), (-45.0, 45.0)]
    coil_corners = [(-40.0, -40.0), (40.0, -40.0), (40.0, 40.0), (-40.0, 40.0)]
    path = [((a[0], a[1], 1.5561), (b[0], b[1], 1.5561)) for a, b in zip(loop_corners, loop_corners[1:] + loop_corners[:1])]
    starts = [(a[0], a[1], 6.0011) for a in coil_corners]
    stops = [(b[0], b[1], 6.0011) for b in coil_corners[1:] + coil_corners[:1]]
    points, tangents = loops.samples(path)
    mutual = loops.mutuals(points, tangents, loops.numpy.array(starts), loops.numpy.array(stops)).sum()
    loop_pieces = " ".join(f"{{{a[0]} {a[1]} {b[0]} {b[1]} 1.5561 0.001 0.001}}"
                           for a, b in zip(loop_corners, loop_corners[1:] + loop_corners[:1]))
    coil_pieces = " ".join(f"{{{a[0]} {a[1]} {b[0]} {b[1]} 6.0011 0.001 0.001}}"
                           for a, b in zip(coil_corners, coil_corners[1:] + coil_corners[:1]))
    script = ("source model/inductance.tcl\n"
              f"puts [lindex [inductance::segment_matrix [list {{{loop_pieces}}} {{{coil_pieces}}}]] 0 1]\n")
    hand = float(tcl(script))
    assert hand > 0 and abs(mutual / hand - 1) < 0.005, (mutual, hand)


case("mutual_by_partial_sum", mutual_by_partial_sum)


# The formula against the lumped model with the ring closed (benches/loop.tcl
# on the schematic model at tt): the targets take the model's own modes and
# port matrix, and each Q drop above 1 % must agree within 10 %.
def bench_figures():
    run_folder = work / "bench"
    done = subprocess.run(["tclsh", str(ROOT / "benches" / "loop.tcl"), str(run_folder)],
                          capture_output=True, text=True, timeout=600, cwd=ROOT)
    assert done.returncode == 0, done.stderr.strip() or done.stdout.strip()
    figures = {}
    for line in (run_folder / "loop.txt").read_text().splitlines():
        words = line.split()
        if line.startswith("extracted"):
            break
        if len(words) == 4 and words[3].endswith("%"):
            figures[words[0]] = (float(words[1]), float(words[2]))
    return figures


def formula_against_bench():
    figures = bench_figures()
    flux = {}
    for mode, band in (("low", "1g6"), ("mid", "2g6"), ("high", "3g9")):
        matrix = " ".join(str(figures[f"{entry}_{band}_nh"][0]) for entry in ("l_aa", "l_bb", "m"))
        flux[mode] = tcl(f"source scripts/loops.tcl\nputs [loops::flux {mode} {matrix}]").split()
    text = ["pins a_p a_n c_p c_n v b_p b_n"]
    for mode, frequency in (("low", "1.6e9"), ("mid", "2.6e9"), ("high", "3.9e9")):
        text.append(f"mode {mode} {frequency} {figures[f'l_{mode}_nh'][0]} {figures[f'q_{mode}'][0]} {' '.join(flux[mode])}")
    bench_targets = write(work / "bench.targets", "\n".join(text) + "\n")
    _, output = run(plant("closed_met1"), CELL, bench_targets)
    [loop] = found_loops(output)
    compared = []
    for mode in ("low", "mid", "high"):
        before, after = figures[f"q_{mode}"]
        simulated = 1 - after / before
        estimated = loop["drop"][mode]
        compared.append((mode, round(100 * estimated, 3), round(100 * simulated, 3)))
        if simulated > 0.01:
            assert abs(estimated / simulated - 1) < 0.10, compared
        else:
            assert estimated < 0.002 and simulated < 0.002, compared
    print(f"closed ring, estimated against simulated Q drop in %: {compared}")


case("formula_against_lumped_model_closed_ring", formula_against_bench)


# just either side of the limit, by the Q that the hollow's 40 um ring is judged against
def limit_targets(drop, name):
    _, output = run(plant("hollow_40"), CELL, targets)
    [loop] = [loop for loop in found_loops(output) if loop["box"][2] < 100]
    mode = {"name": "high", "frequency": 3.9e9, "l": 2.378e-9, "q": 1.0, "drive": {"a": 0, "b": 0}}
    low, high = 1.0, 1000.0
    for _ in range(100):
        mode["q"] = (low + high) / 2
        if loops.q_drop(mode, loop["mutual"]["high"], loop["ohms"], loop["nh"] * 1e-9) < drop:
            low = mode["q"]
        else:
            high = mode["q"]
    text = []
    for line in targets.read_text().splitlines():
        words = line.split()
        if words and words[0] == "mode" and words[1] == "high":
            words[4] = f"{mode['q']:.6f}"
        text.append(" ".join(words))
    return write(work / name, "\n".join(text) + "\n")


case("loop_just_past_limit_fails",
     lambda: fails(plant("hollow_40"), limit_targets(0.0101, "past.targets"), "costs 1.01 % of the Q of high"))
case("loop_just_within_limit_passes", lambda: passes(plant("hollow_40"), limit_targets(0.0099, "within.targets")))


# the loss formula in the resistive limit: the added resistance w^2 M^2 / R
def drop_in_resistive_limit():
    mode = {"name": "low", "frequency": 2.6e9, "l": 2e-9, "q": 10.0, "drive": {"a": 1, "b": 0}}
    omega = 2 * math.pi * 2.6e9
    added = omega ** 2 * (0.1e-9) ** 2 / 1e4
    hand = 1 - 1 / (1 + added / (omega * 2e-9 / 10))
    drop = loops.q_drop(mode, 0.1e-9, 1e4, 1e-12)
    assert abs(drop / hand - 1) < 1e-6, (drop, hand)
    # a loop of no resistance only lowers the inductance
    assert loops.q_drop(mode, 0.1e-9, 1e-9, 1e-9) > 0


case("drop_in_resistive_limit", drop_in_resistive_limit)


# the worst mode, in both orders
def assert_equal(value, expected):
    assert value == expected, (value, expected)


case("worst_mode_first", lambda: assert_equal(loops.worst({"low": 0.03, "mid": 0.01, "high": 0.02}), ("low", 0.03)))
case("worst_mode_last", lambda: assert_equal(loops.worst({"high": 0.02, "mid": 0.01, "low": 0.03}), ("low", 0.03)))
case("worst_mode_middle", lambda: assert_equal(loops.worst({"low": 0.001, "mid": 0.05, "high": 0.002}), ("mid", 0.05)))


# inputs that cannot be judged
case("missing_gds_fails", lambda: cannot_run(work / "missing.gds", targets, "no such GDS file"))
case("garbled_gds_fails", lambda: cannot_run(write(work / "garbled.gds", "not a layout\n"), targets, "cannot read"))
case("missing_cell_fails", lambda: cannot_run(SPIRAL, targets, "no cell tilco_spiral_none", cell="tilco_spiral_none"))
case("missing_targets_fail", lambda: cannot_run(SPIRAL, work / "missing.targets", "cannot read the targets"))
case("garbled_target_line_fails",
     lambda: cannot_run(SPIRAL, write(work / "garbled.targets", targets.read_text().replace("mode low 1.6e9", "mode low 1.6x9")),
                        "no number"))
case("targets_without_mode_fail",
     lambda: cannot_run(SPIRAL, write(work / "modeless.targets", "pins a_p a_n b_p b_n c_p c_n v\n"), "names no mode"))
case("targets_without_b_pins_fail",
     lambda: cannot_run(SPIRAL, write(work / "pinless.targets", "pins a_p a_n\nmode low 1.6e9 8 10 1 -0.4\n"),
                        "gives port b a flux but names no pins b_p and b_n"))
case("targets_with_unknown_line_fail",
     lambda: cannot_run(SPIRAL, write(work / "unknown.targets", targets.read_text() + "limit 2\n"), "is neither"))


# the partial-inductance matrix of the wires
def wires_refuse(text):
    done = subprocess.run(["tclsh", str(ROOT / "model" / "wires.tcl")], input=text,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 1 and done.stderr.startswith("wires: annotate:"), (done.returncode, done.stderr)


case("wires_garbled_listing_fails", lambda: wires_refuse("wire W1 layer metal5 width\n"))
case("wires_empty_listing_fails", lambda: wires_refuse(""))


# The limit holds for each loop. The loops of the hollow's trial placement
# together should still take under 1 % of every mode's Q.
def hollow_loops_together():
    trial = work / "hollow.gds"
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "hollow.py"), str(BUILT), str(trial)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr.strip()
    code, output = run(trial, "tilco_hollow_vco", targets)
    assert code == 0, output.strip()
    [line] = [line for line in output.splitlines() if "add up to" in line]
    sums = {key: float(value) for key, value in re.findall(r"(\w+) (\S+) %", line.split("add up to")[1])}
    assert sorted(sums) == ["high", "low", "mid"], line
    assert max(sums.values()) < 1.0, line


case("hollow_loops_together_within_one_percent", hollow_loops_together)
case("cell_without_spiral_fails",
     lambda: cannot_run(BUILT / "tilco_ring_ptap.gds", targets, "has no wire on metal5 under rm5", cell="tilco_ring_ptap"))
