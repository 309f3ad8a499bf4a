import collections
import pathlib
import re
import subprocess
import sys
import tempfile

import klayout.db as db

from lib import case, ROOT

SCRIPT = ROOT / "model" / "segments.py"
BUILT = ROOT / "build" / "gds"
MET4 = (71, 20)
RM4 = (71, 13)
VIA4 = (71, 44)
MET5 = (72, 20)
RM5 = (72, 13)
LABEL5 = (72, 5)
LABEL4 = (71, 5)

NODE = re.compile(r"node (N\d+) label (\S+) box \{([^}]*)\}")
WIRE = re.compile(r"wire (W\d+) layer (\S+) width (\S+) length (\S+) ends \{(N\d+) (N\d+)\}"
                  r" points \{(.*)\} box \{([^}]*)\}")


def run(*arguments):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True, text=True, timeout=120,
    )
    return result.returncode, result.stdout, result.stderr


def parse(output):
    nodes = {}
    wires = []
    for line in output.splitlines():
        node = NODE.fullmatch(line)
        wire = WIRE.fullmatch(line)
        if node:
            nodes[node[1]] = {"label": node[2], "box": [float(v) for v in node[3].split()]}
        elif wire:
            points = [(float(x), float(y)) for x, y in re.findall(r"\{(\S+) (\S+)\}", wire[7])]
            wires.append({"name": wire[1], "layer": wire[2], "width": float(wire[3]), "length": float(wire[4]),
                          "ends": (wire[5], wire[6]), "points": points,
                          "box": [float(v) for v in wire[8].split()]})
        else:
            raise AssertionError(f"line not understood: {line}")
    return nodes, wires


def listing(cell):
    code, output, errors = run(layouts, cell)
    assert code == 0, f"exit {code}: {errors.strip()}"
    assert not errors, errors.strip()
    return parse(output)


def write_layouts(folder):
    layout = db.Layout()
    layout.dbu = 0.001

    def box(cell, layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.Box(*(round(v / layout.dbu) for v in (x0, y0, x1, y1))))

    def wire(cell, x0, y0, x1, y1, metal=MET5, marker=RM5):
        box(cell, metal, x0, y0, x1, y1)
        box(cell, marker, x0, y0, x1, y1)

    def label(cell, layer, text, x, y):
        cell.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(db.Vector(round(x / layout.dbu), round(y / layout.dbu)))))

    # straight wire between two labelled pads
    straight = layout.create_cell("straight")
    wire(straight, 0, -5, 50, 5)
    box(straight, MET5, -10, -5, 0, 5)
    box(straight, MET5, 50, -5, 60, 5)
    label(straight, LABEL5, "a_p", -5, 0)
    label(straight, LABEL5, "a_n", 55, 0)

    # 5 um long and 10 um wide, so only the pads tell its ends
    short = layout.create_cell("short")
    wire(short, 0, -5, 5, 5)
    box(short, MET5, -10, -5, 0, 5)
    box(short, MET5, 5, -5, 15, 5)

    # L from (0, 0) right to (40, 0) and up to (40, 30), 4 wide
    ell = layout.create_cell("ell")
    wire(ell, 0, -2, 42, 2)
    wire(ell, 38, -2, 42, 30)
    box(ell, MET5, -4, -2, 0, 2)
    box(ell, MET5, 38, 30, 42, 34)

    # C from (30, 0) left to (0, 0), up to (0, 20) and right to (30, 20), 3 wide
    cee = layout.create_cell("cee")
    wire(cee, -1.5, -1.5, 30, 1.5)
    wire(cee, -1.5, -1.5, 1.5, 21.5)
    wire(cee, -1.5, 18.5, 30, 21.5)
    box(cee, MET5, 30, -1.5, 33, 1.5)
    box(cee, MET5, 30, 18.5, 33, 21.5)

    # via pad of met4 and met5, placed twice from a child cell
    pad = layout.create_cell("via_pad")
    box(pad, MET5, -5, -5, 5, 5)
    box(pad, MET4, -5, -5, 5, 5)
    box(pad, VIA4, -4.5, -4.5, 4.5, 4.5)

    # Z jog on met4 from (20, 0) to (-20, 12) between via pads, and met5
    # wires on to the port pads
    def jog(name, via_apart=False):
        cell = layout.create_cell(name)
        wire(cell, -5, -5, 20, 5, MET4, RM4)
        wire(cell, -5, -5, 5, 17, MET4, RM4)
        wire(cell, -20, 7, 5, 17, MET4, RM4)
        if via_apart:
            # the right pad has its via4 beside it, touching its edge
            box(cell, MET5, 20, -5, 30, 5)
            box(cell, MET4, 20, -5, 30, 5)
            box(cell, VIA4, 24, 5, 26, 6)
        else:
            cell.insert(db.CellInstArray(pad.cell_index(), db.Trans(db.Vector(25000, 0))))
        cell.insert(db.CellInstArray(pad.cell_index(), db.Trans(db.Vector(-25000, 12000))))
        wire(cell, 30, -5, 80, 5)
        box(cell, MET5, 80, -5, 90, 5)
        label(cell, LABEL5, "a_p", 85, 0)
        wire(cell, -80, 7, -30, 17)
        box(cell, MET5, -90, 7, -80, 17)
        label(cell, LABEL5, "a_n", -85, 12)
        return cell

    jog("zjog")
    jog("zjog_via_beside", via_apart=True)

    # the a_p label on the pad at the far end, and one on met4 of a via pad
    far = layout.create_cell("label_far")
    wire(far, 0, -5, 50, 5)
    box(far, MET5, -10, -5, 0, 5)
    box(far, MET5, 50, -5, 60, 5)
    label(far, LABEL5, "a_p", 55, 0)
    under = layout.create_cell("label_met4")
    wire(under, 0, -5, 50, 5)
    box(under, MET5, -10, -5, 0, 5)
    box(under, MET4, -10, -5, 0, 5)
    box(under, VIA4, -9.5, -4.5, -0.5, 4.5)
    box(under, MET5, 50, -5, 60, 5)
    label(under, LABEL4, "a_p", -5, 0)

    # labels on the corner of a pad and 5 nm beyond it
    for name, x in (("label_on_edge", -10), ("label_beside", -10.005)):
        cell = layout.create_cell(name)
        wire(cell, 0, -5, 50, 5)
        box(cell, MET5, -10, -5, 0, 5)
        box(cell, MET5, 50, -5, 60, 5)
        label(cell, LABEL5, "a_p", x, -5)

    both = layout.create_cell("two_labels")
    wire(both, 0, -5, 50, 5)
    box(both, MET5, -10, -5, 0, 5)
    box(both, MET5, 50, -5, 60, 5)
    label(both, LABEL5, "a_p", -5, 0)
    label(both, LABEL5, "a_n", -4, 0)

    # 10 um, then 10.005 um wide
    step = layout.create_cell("two_widths")
    wire(step, 0, -5, 25, 5)
    wire(step, 25, -5, 50, 5.005)
    box(step, MET5, -10, -5, 0, 5)
    box(step, MET5, 50, -5, 60, 5.005)

    # 10 um wide at both ends and 14 um in the middle
    bulge = layout.create_cell("bulge")
    wire(bulge, 0, -5, 60, 5)
    wire(bulge, 20, -7, 40, 7)
    box(bulge, MET5, -10, -5, 0, 5)
    box(bulge, MET5, 60, -5, 70, 5)

    tee = layout.create_cell("tee")
    wire(tee, 0, -5, 100, 5)
    wire(tee, 45, 5, 55, 50)
    box(tee, MET5, -10, -5, 0, 5)
    box(tee, MET5, 100, -5, 110, 5)

    open_end = layout.create_cell("open_end")
    wire(open_end, 0, -5, 50, 5)
    box(open_end, MET5, -10, -5, 0, 5)

    # the right end on two pads apart from each other
    split = layout.create_cell("end_on_two")
    wire(split, 0, -5, 50, 5)
    box(split, MET5, -10, -5, 0, 5)
    box(split, MET5, 50, -5, 60, -0.5)
    box(split, MET5, 50, 0.5, 60, 5)

    # C whose ends share one pad
    loop = layout.create_cell("ends_on_one")
    wire(loop, -1.5, -1.5, 30, 1.5)
    wire(loop, -1.5, -1.5, 1.5, 21.5)
    wire(loop, -1.5, 18.5, 30, 21.5)
    box(loop, MET5, 30, -1.5, 33, 21.5)

    pads = layout.create_cell("pads_only")
    box(pads, MET5, -10, -5, 0, 5)
    box(pads, MET4, -10, -5, 0, 5)

    # two straight wires side by side, drawn in both orders
    for name, order in (("order_left_first", (0, 1)), ("order_right_first", (1, 0))):
        cell = layout.create_cell(name)
        for index in order:
            x = 100 * index
            box(cell, MET5, x - 10, -5, x, 5)
            wire(cell, x, -5, x + 50, 5)
            box(cell, MET5, x + 50, -5, x + 60, 5)

    path = pathlib.Path(folder) / "segments.gds"
    layout.write(str(path))
    garbled = pathlib.Path(folder) / "garbled.gds"
    garbled.write_bytes(b"not a gds file")
    return path, garbled


folder = tempfile.TemporaryDirectory()
layouts, garbled = write_layouts(folder.name)


def by_layer(wires):
    return {wire["layer"]: wire for wire in wires}


def error(arguments, *words):
    code, output, errors = run(*arguments)
    assert code == 2, f"exit {code}: {errors.strip()}"
    assert output == "", f"partial listing: {output.strip()}"
    assert errors.startswith("segments: error:"), errors.strip()
    for word in words:
        assert word in errors, f"'{word}' not in: {errors.strip()}"


def cell_error(cell, *words):
    error((layouts, cell), str(layouts), *words)


# shapes drawn by hand

def straight():
    code, output, errors = run(layouts, "straight")
    assert code == 0, f"exit {code}: {errors.strip()}"
    assert output.splitlines() == [
        "node N1 label a_p box {-10 -5 0 5}",
        "node N2 label a_n box {50 -5 60 5}",
        "wire W1 layer metal5 width 10 length 50 ends {N1 N2} points {{0 0} {50 0}} box {0 -5 50 5}",
    ], output


def short():
    nodes, wires = listing("short")
    assert len(wires) == 1, wires
    wire = wires[0]
    assert wire["width"] == 10 and wire["length"] == 5, wire
    assert wire["points"] == [(0, 0), (5, 0)], wire["points"]


def ell():
    nodes, wires = listing("ell")
    assert len(nodes) == 2 and len(wires) == 1, (nodes, wires)
    wire = wires[0]
    assert wire["width"] == 4 and wire["length"] == 70, wire
    assert wire["points"] == [(0, 0), (40, 0), (40, 30)], wire["points"]
    assert nodes[wire["ends"][0]]["box"] == [-4, -2, 0, 2], nodes
    assert nodes[wire["ends"][1]]["box"] == [38, 30, 42, 34], nodes


def cee():
    nodes, wires = listing("cee")
    assert len(wires) == 1, wires
    wire = wires[0]
    assert wire["width"] == 3 and wire["length"] == 80, wire
    assert wire["points"] == [(30, 0), (0, 0), (0, 20), (30, 20)], wire["points"]
    assert wire["box"] == [-1.5, -1.5, 30, 21.5], wire["box"]


def zjog():
    nodes, wires = listing("zjog")
    assert len(nodes) == 4 and len(wires) == 3, (nodes, wires)
    under = [wire for wire in wires if wire["layer"] == "metal4"]
    assert len(under) == 1, wires
    under = under[0]
    assert under["width"] == 10 and under["length"] == 52, under
    assert under["points"] == [(20, 0), (0, 0), (0, 12), (-20, 12)], under["points"]
    right = [wire for wire in wires if wire["points"][0][0] == 30 or wire["points"][-1][0] == 30]
    left = [wire for wire in wires if wire["points"][0][0] == -30 or wire["points"][-1][0] == -30]
    assert len(right) == 1 and len(left) == 1, wires
    assert under["ends"][0] in right[0]["ends"], (under, right)
    assert under["ends"][1] in left[0]["ends"], (under, left)
    assert nodes[under["ends"][0]]["box"] == [20, -5, 30, 5], nodes
    assert nodes[under["ends"][1]]["box"] == [-30, 7, -20, 17], nodes
    labels = sorted(node["label"] for node in nodes.values())
    assert labels == ["-", "-", "a_n", "a_p"], labels


def via_beside():
    nodes, wires = listing("zjog_via_beside")
    assert len(nodes) == 5, nodes
    under = [wire for wire in wires if wire["layer"] == "metal4"][0]
    right = [wire for wire in wires if wire["points"][0][0] == 30 or wire["points"][-1][0] == 30][0]
    assert under["ends"][0] not in right["ends"], (under, right)


# labels

def label_far():
    nodes, wires = listing("label_far")
    first, last = wires[0]["ends"]
    assert nodes[first]["label"] == "-", nodes
    assert nodes[last]["label"] == "a_p", nodes


def label_met4():
    nodes, wires = listing("label_met4")
    first, last = wires[0]["ends"]
    assert nodes[first]["label"] == "a_p" and nodes[first]["box"] == [-10, -5, 0, 5], nodes
    assert nodes[last]["label"] == "-", nodes


def label_on_edge():
    nodes, wires = listing("label_on_edge")
    assert nodes[wires[0]["ends"][0]]["label"] == "a_p", nodes


def reads_in_tcl():
    code, output, errors = run(layouts, "zjog")
    assert code == 0, errors.strip()
    script = (
        "set total 0\n"
        "foreach line [split [string trim [read stdin]] \\n] {\n"
        "    if {[lindex $line 0] eq {wire}} {\n"
        "        set total [expr {$total + [dict get [lrange $line 2 end] length]}]\n"
        "        if {[llength [dict get [lrange $line 2 end] points]] < 2} {error {short wire}}\n"
        "    }\n"
        "}\n"
        "puts $total\n"
    )
    path = pathlib.Path(folder.name) / "read.tcl"
    path.write_text(script)
    result = subprocess.run(["tclsh", str(path)], input=output, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr.strip()
    assert result.stdout.strip() == "152", result.stdout


def same_in_both_orders():
    code, forward, errors = run(layouts, "order_left_first")
    assert code == 0, errors.strip()
    code, backward, errors = run(layouts, "order_right_first")
    assert code == 0, errors.strip()
    assert forward == backward, (forward, backward)
    nodes, wires = parse(forward)
    assert nodes["N1"]["box"][0] < nodes["N2"]["box"][0] < nodes["N3"]["box"][0], nodes
    assert wires[0]["box"][0] < wires[1]["box"][0], wires


# the built spirals against the devices the generator meant

def devices(params):
    script = (f"lappend auto_path {ROOT}; package require tilco\n"
              f"foreach device [tilco::spiral_devices [tilco::resolve spiral {params}]] {{puts $device}}\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr.strip()
    found = collections.Counter()
    for line in result.stdout.splitlines():
        name, model, one, two, width, length = line.split()
        layer = {"res_generic_m5": "metal5", "res_generic_m4": "metal4"}[model]
        # on the 5 nm grid; the plan's um conversion leaves float noise (442.40000000000003)
        found[(layer, round(float(width), 4), round(float(length), 4))] += 1
    assert found, f"no devices for {params}"
    return found


def built(params, ports):
    cell = f"tilco_spiral_{params}"
    path = BUILT / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing, run make layout"
    code, output, errors = run(path, cell)
    assert code == 0, f"exit {code}: {errors.strip()}"
    nodes, wires = parse(output)
    found = collections.Counter((wire["layer"], round(wire["width"], 4), round(wire["length"], 4)) for wire in wires)
    meant = devices(params)
    assert found == meant, f"from the GDS {sorted(found.elements())}, meant {sorted(meant.elements())}"
    for port in ports:
        count = sum(node["label"] == port for node in nodes.values())
        assert count == 1, f"label {port} on {count} nodes"
    for wire in wires:
        assert wire["ends"][0] != wire["ends"][1], wire


case("straight_wire_by_hand", straight)
case("wire_shorter_than_wide", short)
case("ell_wire_by_hand", ell)
case("cee_wire_by_hand", cee)
case("met4_jog_ends_on_met5_pads", zjog)
case("via4_touching_pad_joins_nothing", via_beside)
case("label_on_far_pad", label_far)
case("met4_label_names_via_node", label_met4)
case("label_on_pad_corner", label_on_edge)
case("label_5nm_beside_pad_fails", lambda: cell_error("label_beside", "a_p", "no node"))
case("two_labels_on_node_fail", lambda: cell_error("two_labels", "a_n and a_p"))
case("output_reads_in_tcl", reads_in_tcl)
case("drawing_order_does_not_matter", same_in_both_orders)
case("two_widths_fail", lambda: cell_error("two_widths", "width", "10 and 10.005"))
case("bulge_fails", lambda: cell_error("bulge", "width"))
case("tee_branch_fails", lambda: cell_error("tee", "branch"))
case("open_end_fails", lambda: cell_error("open_end", "touches no node"))
case("end_on_two_nodes_fails", lambda: cell_error("end_on_two", "touches 2 nodes"))
case("ends_on_one_node_fail", lambda: cell_error("ends_on_one", "one node"))
case("no_wire_fails", lambda: cell_error("pads_only", "no wire"))
case("missing_cell_fails", lambda: cell_error("nocell", "no cell nocell"))
case("missing_gds_fails", lambda: error((pathlib.Path(folder.name) / "missing.gds", "straight"), "missing.gds"))
case("garbled_gds_fails", lambda: error((garbled, "straight"), "garbled.gds"))
case("no_cell_named_fails", lambda: error((layouts,), "usage"))
case("spiral_plain_matches_devices", lambda: built("plain", ("a_p", "a_n")))
case("spiral_vco_matches_devices", lambda: built("vco", ("a_p", "a_n", "c_p", "c_n", "v", "b_p", "b_n")))
