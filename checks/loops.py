import heapq
import math
import pathlib
import re
import subprocess
import sys

try:
    import klayout.db as db
    import numpy
except ImportError as error:
    print(f"loops: error: {error}", file=sys.stderr)
    sys.exit(2)

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import gds_check
import segments
from gds_check import CannotRun

MU0_OVER_4PI = 1e-13
LIMIT_PERCENT = 1.0

# Sheet resistance in ohm/sq from the extract section of the kit's Magic
# technology file, and mid-height and thickness in um from the kit's stack.
# Tap takes the n+ sheet, the lower of the two, so that a tap loop is never
# estimated cheaper than it is.
CONDUCTORS = {
    "tap": {"layer": (65, 44), "sheet": 120.0, "z": 0.0, "thickness": 0.12},
    "li": {"layer": (67, 20), "sheet": 12.8, "z": 0.9861, "thickness": 0.1},
    "met1": {"layer": (68, 20), "sheet": 0.125, "z": 1.5561, "thickness": 0.36},
    "met2": {"layer": (69, 20), "sheet": 0.125, "z": 2.1861, "thickness": 0.36},
    "met3": {"layer": (70, 20), "sheet": 0.047, "z": 3.2086, "thickness": 0.845},
    "met4": {"layer": (71, 20), "sheet": 0.047, "z": 4.4436, "thickness": 0.845},
    "met5": {"layer": (72, 20), "sheet": 0.029, "z": 6.0011, "thickness": 1.26},
}

# cut layer, the conductors below and above, ohms per cut and the cut's side
# in um; licon takes the n+ contact, the lower of the two
VIAS = [
    ("licon", (66, 44), "tap", "li", 185.0, 0.17),
    ("mcon", (67, 44), "li", "met1", 9.3, 0.17),
    ("via", (68, 44), "met1", "met2", 4.5, 0.15),
    ("via2", (69, 44), "met2", "met3", 3.41, 0.2),
    ("via3", (70, 44), "met3", "met4", 3.41, 0.2),
    ("via4", (71, 44), "met4", "met5", 0.38, 0.8),
]

# resistor markers of the spiral's wires on met4 and met5
MARKERS = {"met4": (71, 13), "met5": (72, 13)}

SPIRAL_SHEET = {"metal4": 0.047, "metal5": 0.029}
SPIRAL_Z = {"metal4": 4.4436, "metal5": 6.0011}

# a rectangle is cut into cells no longer than its width, within these bounds in um
CELL_LEAST = 0.5
CELL_MOST = 5.0

# integration along a loop
SAMPLE_UM = 2.0
GAUSS = numpy.polynomial.legendre.leggauss(4)

BIN_UM = 20.0


class Targets:
    def __init__(self, pins, modes):
        self.pins = pins
        self.modes = modes
        self.ports = [port for port in ("a", "b") if {f"{port}_p", f"{port}_n"} <= set(pins)]


def read_targets(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise CannotRun(f"cannot read the targets {path}: {error}")
    pins = None
    modes = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"line {number} of {path}"
        if words[0] == "pins" and pins is None and len(words) > 1:
            pins = words[1:]
        elif words[0] == "mode" and len(words) == 7:
            name = words[1]
            try:
                frequency, inductance, quality, flux_a, flux_b = (float(word) for word in words[2:])
            except ValueError:
                raise CannotRun(f"{where} has a field that is no number: '{line.strip()}'")
            if not all(math.isfinite(value) for value in (frequency, inductance, quality, flux_a, flux_b)):
                raise CannotRun(f"{where} has a field that is no finite number: '{line.strip()}'")
            if frequency <= 0 or inductance <= 0 or quality <= 0:
                raise CannotRun(f"{where} needs a positive frequency, inductance and Q: '{line.strip()}'")
            if any(mode["name"] == name for mode in modes):
                raise CannotRun(f"{where} names the mode {name} again")
            modes.append({"name": name, "frequency": frequency, "l": inductance * 1e-9, "q": quality,
                          "flux": {"a": flux_a * 1e-9, "b": flux_b * 1e-9}})
        else:
            raise CannotRun(f"{where} is neither 'pins NAME ...' once nor"
                            f" 'mode NAME HZ NH Q FLUX_A FLUX_B': '{line.strip()}'")
    if pins is None:
        raise CannotRun(f"{path} names no pins")
    if not modes:
        raise CannotRun(f"{path} names no mode")
    targets = Targets(pins, modes)
    if "a" not in targets.ports:
        raise CannotRun(f"{path} names no pins a_p and a_n")
    for port in ("a", "b"):
        if port not in targets.ports and any(mode["flux"][port] != 0 for mode in modes):
            raise CannotRun(f"{path} gives port {port} a flux but names no pins {port}_p and {port}_n")
    return targets


# shapes

def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index)
    shapes.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
    return db.Region(shapes).merged()


class Bins:
    def __init__(self, dbu):
        self.size = BIN_UM / dbu
        self.items = {}

    def keys(self, box):
        for x in range(math.floor(box.left / self.size), math.floor(box.right / self.size) + 1):
            for y in range(math.floor(box.bottom / self.size), math.floor(box.top / self.size) + 1):
                yield x, y

    def add(self, box, item):
        for key in self.keys(box):
            self.items.setdefault(key, []).append(item)

    def near(self, x, y):
        return self.items.get((math.floor(x / self.size), math.floor(y / self.size)), [])


def manhattan(polygon, layer, dbu):
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
    for points in contours:
        for a, b in zip(points, points[1:] + points[:1]):
            if a.x != b.x and a.y != b.y:
                raise CannotRun(f"{layer} at ({a.x * dbu:.3f}, {a.y * dbu:.3f}) has an edge that is not"
                                f" Manhattan, which the loop check cannot follow")


def rectangles(polygon, dbu):
    """The polygon as cells: rectangles split so that no side is much
    longer than the narrower one."""
    cells = []
    for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        box = part.bbox()
        if part.num_points() != 4 or db.Polygon(box).area() != part.area():
            raise CannotRun(f"a trapezoid at {box} is not a rectangle")
        width = box.width() * dbu
        height = box.height() * dbu
        size = min(max(min(width, height), CELL_LEAST), CELL_MOST)
        columns = max(1, math.ceil(width / size - 1e-9))
        rows = max(1, math.ceil(height / size - 1e-9))
        xs = [box.left + round(index * box.width() / columns) for index in range(columns + 1)]
        ys = [box.bottom + round(index * box.height() / rows) for index in range(rows + 1)]
        for column in range(columns):
            for row in range(rows):
                cells.append((xs[column], ys[row], xs[column + 1], ys[row + 1]))
    return cells


class Conductors:
    """Every conductor piece of the cell, joined through its cuts."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.pieces = []
        self.bins = {}
        for name, spec in CONDUCTORS.items():
            self.bins[name] = Bins(self.dbu)
            for polygon in region(layout, cell, spec["layer"]).each():
                manhattan(polygon, name, self.dbu)
                index = len(self.pieces)
                self.pieces.append({"layer": name, "polygon": polygon})
                self.bins[name].add(polygon.bbox(), index)
        if not self.pieces:
            raise CannotRun(f"cell {cell.name} has no conductor")

        self.cuts = []
        for name, spec, lower, upper, ohms, side in VIAS:
            for polygon in region(layout, cell, spec).each():
                centre = polygon.bbox().center()
                below = self.holding(lower, centre)
                above = self.holding(upper, centre)
                if below is None or above is None:
                    continue
                count = max(1, round(polygon.area() * self.dbu ** 2 / side ** 2))
                self.cuts.append({"via": name, "below": below, "above": above, "count": count,
                                  "ohms": ohms, "polygon": polygon})

        self.component = segments.joined(len(self.pieces), [(cut["below"], cut["above"]) for cut in self.cuts])

        # the groups that hold a wire of the spiral, metal under its marker
        self.marked = set()
        for name, spec in MARKERS.items():
            markers = region(layout, cell, spec)
            if markers.is_empty():
                continue
            for index, piece in enumerate(self.pieces):
                if piece["layer"] == name and not markers.interacting(db.Region(piece["polygon"])).is_empty():
                    self.marked.add(self.component[index])

    def holding(self, layer, point):
        for index in self.bins[layer].near(point.x, point.y):
            if self.pieces[index]["polygon"].inside(point):
                return index
        return None

    def groups(self):
        found = {}
        for index, component in enumerate(self.component):
            found.setdefault(component, []).append(index)
        return found


# the resistor network of one group of joined pieces

class Network:
    def __init__(self, conductors, members):
        self.dbu = conductors.dbu
        self.cells = []
        self.edges = []
        self.links = {}
        owner = {}
        bins = {}
        for index in members:
            piece = conductors.pieces[index]
            layer = piece["layer"]
            bins.setdefault(layer, Bins(self.dbu))
            for box in rectangles(piece["polygon"], self.dbu):
                number = len(self.cells)
                self.cells.append({"layer": layer, "box": box, "piece": index})
                bins[layer].add(db.Box(*box), number)
                owner.setdefault(index, []).append(number)

        # neighbours within a piece
        for index, numbers in owner.items():
            sheet = CONDUCTORS[conductors.pieces[index]["layer"]]["sheet"]
            for vertical in (True, False):
                starts = {}
                ends = {}
                for number in numbers:
                    x0, y0, x1, y1 = self.cells[number]["box"]
                    if vertical:
                        ends.setdefault(x1, []).append((y0, y1, number))
                        starts.setdefault(x0, []).append((y0, y1, number))
                    else:
                        ends.setdefault(y1, []).append((x0, x1, number))
                        starts.setdefault(y0, []).append((x0, x1, number))
                for line, before in ends.items():
                    after = starts.get(line)
                    if not after:
                        continue
                    for low, high, first in before:
                        for other_low, other_high, second in after:
                            shared = min(high, other_high) - max(low, other_low)
                            if shared <= 0:
                                continue
                            middle = (max(low, other_low) + min(high, other_high)) / 2
                            self.join_cells(first, second, line, middle, vertical, sheet)

        # cuts between layers, gathered by the pair of cells they join
        pairs = {}
        for cut in conductors.cuts:
            if cut["below"] not in owner:
                continue
            centre = cut["polygon"].bbox().center()
            lower = self.cell_at(bins, conductors.pieces[cut["below"]]["layer"], centre)
            upper = self.cell_at(bins, conductors.pieces[cut["above"]]["layer"], centre)
            if lower is None or upper is None:
                raise CannotRun(f"a {cut['via']} cut at ({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f})"
                                f" lies on no cell of its conductors")
            entry = pairs.setdefault((lower, upper), {"count": 0, "ohms": cut["ohms"], "x": 0.0, "y": 0.0})
            entry["count"] += cut["count"]
            entry["x"] += centre.x * cut["count"]
            entry["y"] += centre.y * cut["count"]
        for (lower, upper), entry in sorted(pairs.items()):
            point = (entry["x"] / entry["count"] * self.dbu, entry["y"] / entry["count"] * self.dbu)
            self.add_edge(lower, upper, entry["ohms"] / entry["count"], point)

    def cell_at(self, bins, layer, point):
        for number in bins[layer].near(point.x, point.y):
            x0, y0, x1, y1 = self.cells[number]["box"]
            if x0 <= point.x <= x1 and y0 <= point.y <= y1:
                return number
        return None

    def centre(self, number):
        x0, y0, x1, y1 = self.cells[number]["box"]
        return ((x0 + x1) / 2 * self.dbu, (y0 + y1) / 2 * self.dbu)

    def join_cells(self, first, second, line, middle, vertical, sheet):
        one = self.cells[first]["box"]
        two = self.cells[second]["box"]
        if vertical:
            ohms = sheet * ((line - (one[0] + one[2]) / 2) / (one[3] - one[1])
                            + ((two[0] + two[2]) / 2 - line) / (two[3] - two[1]))
            point = (line * self.dbu, middle * self.dbu)
        else:
            ohms = sheet * ((line - (one[1] + one[3]) / 2) / (one[2] - one[0])
                            + ((two[1] + two[3]) / 2 - line) / (two[2] - two[0]))
            point = (middle * self.dbu, line * self.dbu)
        self.add_edge(first, second, ohms, point)

    def add_edge(self, first, second, ohms, point):
        number = len(self.edges)
        self.edges.append({"ends": (first, second), "ohms": ohms, "point": point})
        self.links.setdefault(first, []).append((second, number))
        self.links.setdefault(second, []).append((first, number))

    def crossings(self, x, y):
        """The edges that cross the ray from (x, y) towards +x an odd number
        of times, each as the polyline centre, joint, centre."""
        odd = set()
        for number, edge in enumerate(self.edges):
            path = [self.centre(edge["ends"][0]), edge["point"], self.centre(edge["ends"][1])]
            count = 0
            for (xa, ya), (xb, yb) in zip(path, path[1:]):
                if (ya > y) != (yb > y) and xa + (y - ya) * (xb - xa) / (yb - ya) > x:
                    count += 1
            if count % 2:
                odd.add(number)
        return odd

    def loop_around(self, x, y):
        """The loop of least resistance that winds round (x, y) once, as
        (ohms, [cell, edge, cell, edge, ...]), or None."""
        odd = self.crossings(x, y)
        if not odd:
            return None
        starts = sorted({self.edges[number]["ends"][0] for number in odd})
        best = None
        for start in starts:
            found = self.odd_path(start, odd, math.inf if best is None else best[0])
            if found is not None and (best is None or found[0] < best[0]):
                best = found
        return best

    def odd_path(self, start, odd, bound):
        distance = {(start, 0): 0.0}
        before = {}
        queue = [(0.0, start, 0)]
        while queue:
            ohms, cell, side = heapq.heappop(queue)
            if ohms > distance.get((cell, side), math.inf) or ohms >= bound:
                continue
            if cell == start and side == 1:
                steps = []
                state = (cell, side)
                while state != (start, 0):
                    previous, edge = before[state]
                    steps.append((state[0], edge))
                    state = previous
                steps.reverse()
                return ohms, steps
            for neighbour, edge in self.links.get(cell, []):
                state = (neighbour, side ^ (edge in odd))
                total = ohms + self.edges[edge]["ohms"]
                if total < distance.get(state, math.inf):
                    distance[state] = total
                    before[state] = ((cell, side), edge)
                    heapq.heappush(queue, (total, neighbour, state[1]))
        return None


# holes that a loop may wind round

def hole_points(polygons, covered, dbu):
    """A point in each hole that no conductor of the group covers, off the
    middle of the largest free rectangle, so that the ray from it misses
    the centre lines and joints of a symmetric drawing."""
    points = []
    for polygon in polygons:
        for index in range(polygon.holes()):
            free = db.Region(db.Polygon(list(polygon.each_point_hole(index)))) - covered
            parts = [part for piece in free.each() for part in piece.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
            if not parts:
                continue
            box = max(parts, key=lambda part: part.area()).bbox()
            points.append(((box.left + 0.4142 * box.width()) * dbu, (box.bottom + 0.3819 * box.height()) * dbu))
    return points


def candidates(conductors, members):
    layers = {}
    for index in members:
        layers.setdefault(conductors.pieces[index]["layer"], []).append(conductors.pieces[index]["polygon"])
    every = [polygon for polygons in layers.values() for polygon in polygons]
    covered = db.Region(every).merged()
    found = []
    for polygons in layers.values():
        found += hole_points(polygons, covered, conductors.dbu)
    names = list(CONDUCTORS)
    for first, second in zip(names, names[1:]):
        if first in layers and second in layers:
            found += hole_points(db.Region(layers[first] + layers[second]).merged().each(), covered, conductors.dbu)
    found += hole_points(covered.each(), covered, conductors.dbu)
    return found


# the spiral's currents

def spiral_model(path, name, ports):
    """The spiral as filaments, the current in each for a unit dc drive at
    each port with the other port open, and the geometric inductance matrix
    of the ports in H."""
    try:
        writer, nodes, wires = segments.traced(path, name)
    except segments.Unusable as error:
        raise CannotRun(f"the spiral of {name}: {error}")
    index = {id(node): number for number, node in enumerate(nodes)}
    labels = {node["label"]: number for number, node in enumerate(nodes) if node["label"] != "-"}
    for port in ports:
        for pin in (f"{port}_p", f"{port}_n"):
            if pin not in labels:
                raise CannotRun(f"the spiral of {name} has no node labelled {pin}")

    conductance = numpy.zeros((len(nodes), len(nodes)))
    siemens = []
    for wire in wires:
        one, two = (index[id(node)] for node in wire["ends"])
        value = wire["width"] / (SPIRAL_SHEET[wire["layer"]] * wire["length"])
        siemens.append(value)
        conductance[one, one] += value
        conductance[two, two] += value
        conductance[one, two] -= value
        conductance[two, one] -= value

    # the dc share of each wire
    currents = []
    for port in ports:
        source = numpy.zeros(len(nodes))
        source[labels[f"{port}_p"]] = 1.0
        source[labels[f"{port}_n"]] = -1.0
        ground = labels[f"{port}_n"]

        # nodes that no wire joins to the port, metal of other cells, say,
        # carry no current
        reached = {labels[f"{port}_p"]}
        waiting = [labels[f"{port}_p"]]
        while waiting:
            node = waiting.pop()
            for other in numpy.nonzero(conductance[node])[0]:
                if int(other) not in reached:
                    reached.add(int(other))
                    waiting.append(int(other))
        if ground not in reached:
            raise CannotRun(f"no wire of the spiral of {name} joins {port}_p to {port}_n")
        keep = sorted(reached - {ground})
        potential = numpy.zeros(len(nodes))
        potential[keep] = numpy.linalg.solve(conductance[numpy.ix_(keep, keep)], source[keep])
        currents.append([value * (potential[index[id(wire["ends"][0])]] - potential[index[id(wire["ends"][1])]])
                         for value, wire in zip(siemens, wires)])
    currents = numpy.array(currents)

    # centre lines and partial inductances as the lumped model takes them
    listing = "\n".join(segments.lines_of(writer, nodes, wires)) + "\n"
    try:
        result = subprocess.run(["tclsh", str(ROOT / "model" / "wires.tcl")], input=listing,
                                capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CannotRun(f"model/wires.tcl did not run: {error}")
    if result.returncode != 0:
        raise CannotRun(f"model/wires.tcl failed: {result.stderr.strip()}")
    lines = {}
    rows = []
    for line in result.stdout.splitlines():
        words = line.split(maxsplit=3)
        if words[:1] == ["wire"] and len(words) == 4 and words[2] == "points":
            lines[words[1]] = [(float(x), float(y)) for x, y in re.findall(r"\{([-+0-9.eE]+) ([-+0-9.eE]+)\}", words[3])]
        elif words[:1] == ["row"]:
            rows.append([float(value) for value in line.split()[1:]])
        else:
            raise CannotRun(f"model/wires.tcl printed '{line}'")
    matrix = numpy.array(rows)
    if len(lines) != len(wires) or matrix.shape != (len(wires), len(wires)):
        raise CannotRun(f"model/wires.tcl gave {len(lines)} wires and a {matrix.shape} matrix for {len(wires)} wires")
    inductance = currents @ matrix @ currents.T

    # three filaments across each leg, each with a third of its current
    starts, stops, owners = [], [], []
    for number, wire in enumerate(wires):
        width = wire["width"] * writer.dbu / 2
        z = SPIRAL_Z[wire["layer"]]
        points = lines[f"W{number + 1}"]
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            length = math.hypot(xb - xa, yb - ya)
            across = (-(yb - ya) / length, (xb - xa) / length)
            for offset in (-width / 3, 0.0, width / 3):
                starts.append((xa + offset * across[0], ya + offset * across[1], z))
                stops.append((xb + offset * across[0], yb + offset * across[1], z))
                owners.append(number)
    shares = currents[:, numpy.array(owners)] / 3
    return numpy.array(starts), numpy.array(stops), shares, inductance


def samples(path):
    """Gauss points along a closed 3-D polyline of horizontal segments, with
    the tangent times the weight at each."""
    points, tangents = [], []
    for (xa, ya, za), (xb, yb, zb) in path:
        length = math.hypot(xb - xa, yb - ya)
        if length == 0:
            continue
        pieces = max(1, math.ceil(length / SAMPLE_UM))
        for piece in range(pieces):
            for node, weight in zip(*GAUSS):
                fraction = (piece + (node + 1) / 2) / pieces
                points.append((xa + fraction * (xb - xa), ya + fraction * (yb - ya), za))
                tangents.append(((xb - xa) / pieces * weight / 2, (yb - ya) / pieces * weight / 2, 0.0))
    return numpy.array(points), numpy.array(tangents)


def mutuals(points, tangents, starts, stops):
    """The mutual inductance in H between the sampled path and each
    filament, from the vector potential of a straight filament."""
    span = stops - starts
    length = numpy.linalg.norm(span, axis=1)
    direction = span / length[:, None]
    total = numpy.zeros(len(starts))
    for first in range(0, len(points), 512):
        chunk = points[first:first + 512]
        to_start = numpy.linalg.norm(chunk[:, None, :] - starts[None, :, :], axis=2)
        to_stop = numpy.linalg.norm(chunk[:, None, :] - stops[None, :, :], axis=2)
        reach = to_start + to_stop
        potential = numpy.log((reach + length) / numpy.maximum(reach - length, 1e-12))
        along = tangents[first:first + 512] @ direction.T
        total += (along * potential).sum(axis=0)
    return MU0_OVER_4PI * total


# one loop

def loop_path(network, steps):
    """The loop as horizontal segments (x, y, z) from cell centre to joint
    to cell centre."""
    path = []
    first = steps[-1][0]
    position = network.centre(first)
    layer = network.cells[first]["layer"]
    for cell, edge in steps:
        joint = network.edges[edge]["point"]
        z = CONDUCTORS[layer]["z"]
        path.append(((position[0], position[1], z), (joint[0], joint[1], z)))
        layer = network.cells[cell]["layer"]
        z = CONDUCTORS[layer]["z"]
        position = network.centre(cell)
        path.append(((joint[0], joint[1], z), (position[0], position[1], z)))
    return straightened(path)


def straightened(path):
    """The path with every run of collinear segments at one height joined."""
    joined = []
    for start, stop in path:
        if start[:2] == stop[:2]:
            continue
        if joined:
            first, last = joined[-1]
            cross = ((last[0] - first[0]) * (stop[1] - start[1]) - (last[1] - first[1]) * (stop[0] - start[0]))
            ahead = ((last[0] - first[0]) * (stop[0] - start[0]) + (last[1] - first[1]) * (stop[1] - start[1]))
            if last == start and first[2] == stop[2] and abs(cross) < 1e-9 and ahead > 0:
                joined[-1] = (first, stop)
                continue
        joined.append((start, stop))
    return joined


def self_inductance(network, steps, path):
    # a closed filament against its copy one geometric mean distance away
    sections = []
    for cell, _ in steps:
        x0, y0, x1, y1 = network.cells[cell]["box"]
        layer = network.cells[cell]["layer"]
        sections.append(min(x1 - x0, y1 - y0) * network.dbu + CONDUCTORS[layer]["thickness"])
    distance = 0.2235 * sum(sections) / len(sections)
    starts = numpy.array([start for start, _ in path])
    stops = numpy.array([stop for _, stop in path])
    keep = numpy.linalg.norm(stops - starts, axis=1) > 0
    raised = [((xa, ya, za + distance), (xb, yb, zb + distance)) for (xa, ya, za), (xb, yb, zb) in path]
    points, tangents = samples(raised)
    return float(mutuals(points, tangents, starts[keep], stops[keep]).sum())


def plan_area(path):
    area = 0.0
    for (xa, ya, _), (xb, yb, _) in path:
        area += xa * yb - xb * ya
    return abs(area) / 2


def q_drop(mode, mutual, ohms, inductance):
    """The fraction of the mode's Q that the loop takes: the loop reflects
    w^2 M^2 / (R + jwL) into the mode's port."""
    omega = 2 * math.pi * mode["frequency"]
    reactance = omega * inductance
    scale = omega ** 2 * mutual ** 2 / (ohms ** 2 + reactance ** 2)
    added_ohms = scale * ohms
    added_reactance = -scale * reactance
    mode_ohms = omega * mode["l"] / mode["q"]
    quality = (omega * mode["l"] + added_reactance) / (mode_ohms + added_ohms)
    return 1 - quality / mode["q"]


def worst(drops):
    """The mode whose Q the loop lowers most, as (name, drop)."""
    if not drops:
        raise CannotRun("no mode to judge a loop against")
    return max(drops.items(), key=lambda item: (item[1], item[0]))


def describe(network, steps):
    layers = sorted({network.cells[cell]["layer"] for cell, _ in steps}, key=list(CONDUCTORS).index)
    xs = [network.centre(cell)[0] for cell, _ in steps]
    ys = [network.centre(cell)[1] for cell, _ in steps]
    return "+".join(layers), (min(xs), min(ys), max(xs), max(ys))


def check_cell(layout, name, arguments):
    path, targets = arguments
    cell = layout.cell(name)
    if cell is None:
        raise CannotRun(f"no cell {name} in the GDS file")
    starts, stops, shares, geometric = spiral_model(path, name, targets.ports)
    print("spiral: geometric inductance matrix of ports " + " ".join(targets.ports) + ": "
          + " ".join(f"{value * 1e9:.4f}" for value in geometric.flatten()) + " nH")

    # The winding currents of each mode are those that the geometric
    # inductance matrix needs for the port's flux. The windings' capacitance,
    # which raises the port's inductance above the geometric one, is taken as
    # lumped at the ports.
    windings = {}
    for mode in targets.modes:
        flux = numpy.array([mode["flux"][port] for port in targets.ports])
        windings[mode["name"]] = numpy.linalg.solve(geometric, flux)

    conductors = Conductors(layout, cell)

    spiral = conductors.marked
    if not spiral:
        raise CannotRun(f"no conductor of {name} holds a wire of the spiral (met5 under rm5 or met4 under rm4)")

    reasons = []
    seen = set()
    count = 0
    total = {mode["name"]: 0.0 for mode in targets.modes}
    for component, members in sorted(conductors.groups().items()):
        if component in spiral:
            continue
        points = candidates(conductors, members)
        if not points:
            continue
        network = Network(conductors, members)
        for x, y in points:
            found = network.loop_around(x, y)
            if found is None:
                continue
            ohms, steps = found
            key = frozenset(cell for cell, _ in steps)
            if key in seen:
                continue
            seen.add(key)
            count += 1
            route = loop_path(network, steps)
            inductance = self_inductance(network, steps, route)
            sample_points, tangents = samples(route)
            per_filament = mutuals(sample_points, tangents, starts, stops)
            drive = shares @ per_filament
            drops = {}
            coupled = {}
            for mode in targets.modes:
                mutual = float(windings[mode["name"]] @ drive)
                coupled[mode["name"]] = mutual
                drops[mode["name"]] = q_drop(mode, mutual, ohms, inductance)
            for key, value in drops.items():
                total[key] += value
            mode, drop = worst(drops)
            layers, box = describe(network, steps)
            where = f"({box[0]:.3f}, {box[1]:.3f}) to ({box[2]:.3f}, {box[3]:.3f})"
            mutual_text = " ".join(f"{key} {value * 1e12:.5g} pH" for key, value in coupled.items())
            drop_text = " ".join(f"{key} {100 * value:.4f} %" for key, value in drops.items())
            print(f"loop {count} on {layers} {where}: area {plan_area(route):.1f} um2,"
                  f" {ohms:.5g} ohm, {inductance * 1e9:.5g} nH; M {mutual_text}; Q drop {drop_text}; worst {mode}")
            if 100 * drop > LIMIT_PERCENT:
                reasons.append(f"loop {count} on {layers} {where} costs {100 * drop:.2f} % of the Q of {mode}")
    print(f"{count} closed loops outside the spiral's own conductors; their Q drops add up to "
          + " ".join(f"{key} {100 * value:.4f} %" for key, value in total.items()))
    return reasons


def main(arguments):
    if len(arguments) != 3:
        print("loops: error: usage: loops.py GDS CELL TARGETS", file=sys.stderr)
        return 2
    path, name, target_path = arguments
    try:
        targets = read_targets(target_path)
    except CannotRun as error:
        print(f"loops: error: {error}", file=sys.stderr)
        print(f"loops {name}: fail (cannot run)")
        return 2
    return gds_check.main("loops", "loops.py GDS CELL TARGETS", [path, name, target_path],
                          lambda _: (path, targets), check_cell)


if __name__ == "__main__":
    try:
        code = main(sys.argv[1:])
    except BaseException as error:
        print(f"loops: error: {type(error).__name__}: {error}", file=sys.stderr)
        code = 2
    sys.exit(code)
