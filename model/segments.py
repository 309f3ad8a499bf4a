import pathlib
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"segments: error: {error}", file=sys.stderr)
    sys.exit(2)

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "checks"))
import gds_check

MET4 = (71, 20)
RM4 = (71, 13)
VIA4 = (71, 44)
MET5 = (72, 20)
RM5 = (72, 13)
LAYERS = {
    "metal5": {"metal": MET5, "marker": RM5, "label": (72, 5)},
    "metal4": {"metal": MET4, "marker": RM4, "label": (71, 5)},
}


class Unusable(Exception):
    pass


class Writer:
    def __init__(self, dbu):
        self.dbu = dbu

    # coordinates here are in half database units, so that a centre line
    # of an odd width stays on integers
    def number(self, halves):
        grid = round(halves * self.dbu / 2 / 0.005)
        text = f"{grid * 0.005:.4f}".rstrip("0").rstrip(".")
        return "0" if text == "-0" else text

    def point(self, point):
        return f"{{{self.number(point[0])} {self.number(point[1])}}}"

    def box(self, box):
        return "{" + " ".join(self.number(2 * value) for value in (box.left, box.bottom, box.right, box.top)) + "}"


def load(path, name):
    try:
        layout = gds_check.load(path)
    except gds_check.CannotRun as error:
        raise Unusable(str(error))
    cell = layout.cell(name)
    if cell is None:
        raise Unusable(f"no cell {name}")
    return layout, cell


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def texts(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    return list(db.Texts(cell.begin_shapes_rec(index)).each())


def joined(size, pairs):
    parent = list(range(size))

    def root(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    for one, two in pairs:
        parent[root(one)] = root(two)
    return [root(item) for item in range(size)]


def um(writer, x, y):
    return f"({writer.number(2 * x)}, {writer.number(2 * y)})"


# bare metal and via4 as nodes
def find_nodes(layout, cell, writer):
    pieces = []
    for layer, spec in LAYERS.items():
        bare = (region(layout, cell, spec["metal"]) - region(layout, cell, spec["marker"])).merged()
        for polygon in bare.each():
            pieces.append({"layer": layer, "polygon": polygon, "region": db.Region(polygon)})

    vias = region(layout, cell, VIA4).merged()
    holders = {}
    for index, piece in enumerate(pieces):
        for via in vias.overlapping(piece["region"]).each():
            holders.setdefault(str(via), {}).setdefault(piece["layer"], []).append(index)
    pairs = []
    for layers in holders.values():
        for lower in layers.get("metal4", []):
            for upper in layers.get("metal5", []):
                pairs.append((lower, upper))
    roots = joined(len(pieces), pairs)

    nodes = {}
    for index, piece in enumerate(pieces):
        node = nodes.setdefault(roots[index], {"pieces": [], "labels": set()})
        node["pieces"].append(index)
        piece["node"] = node

    # labels on the bare metal of their own layer
    for layer, spec in LAYERS.items():
        for text in texts(layout, cell, spec["label"]):
            point = db.Point(text.x, text.y)
            holding = [piece for piece in pieces if piece["layer"] == layer and piece["polygon"].inside(point)]
            if not holding:
                raise Unusable(f"label {text.string} at {um(writer, text.x, text.y)} on {layer} lies on no node")
            holding[0]["node"]["labels"].add(text.string)

    for node in nodes.values():
        box = db.Box()
        for index in node["pieces"]:
            box += pieces[index]["polygon"].bbox()
        node["box"] = box
        if len(node["labels"]) > 1:
            raise Unusable(f"node at {writer.box(box)} has labels {' and '.join(sorted(node['labels']))}")
        node["label"] = next(iter(node["labels"]), "-")
        node["key"] = (box.bottom, box.left, box.top, box.right, node["label"],
                       sorted(str(pieces[index]["polygon"]) for index in node["pieces"]))
    return pieces, sorted(nodes.values(), key=lambda node: node["key"])


def unit(a, b):
    return ((b[0] > a[0]) - (b[0] < a[0]), (b[1] > a[1]) - (b[1] < a[1]))


def outline(polygon):
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    area = sum(a[0] * b[1] - b[0] * a[1] for a, b in zip(points, points[1:] + points[:1]))
    if area < 0:
        points.reverse()
    return points


# centre line of one wire, in half database units
def trace(layer, polygon, pieces, writer):
    box = polygon.bbox()
    where = f"on {layer} at {writer.box(box)}"

    def not_strip(reason):
        return Unusable(f"wire {where} is not one strip of one width ({reason})")

    if polygon.holes() > 0:
        raise not_strip("it closes on itself")
    points = outline(polygon)
    count = len(points)
    edges = [(points[index], points[(index + 1) % count]) for index in range(count)]
    for a, b in edges:
        if a[0] != b[0] and a[1] != b[1]:
            raise not_strip(f"edge from {um(writer, *a)} to {um(writer, *b)} is not Manhattan")

    # turns: a left turn is convex on a counter-clockwise outline
    turns = []
    for index in range(count):
        before = unit(points[index - 1], points[index])
        after = unit(points[index], points[(index + 1) % count])
        turns.append((before, after, before[0] * after[1] - before[1] * after[0]))

    # terminal edges, where bare metal of the same layer lies just outside
    own = [piece for piece in pieces if piece["layer"] == layer]
    terminals = []
    for index, (a, b) in enumerate(edges):
        direction = unit(a, b)
        halo = db.Region(db.Box(
            min(a[0], b[0], a[0] + direction[1], b[0] + direction[1]),
            min(a[1], b[1], a[1] - direction[0], b[1] - direction[0]),
            max(a[0], b[0], a[0] + direction[1], b[0] + direction[1]),
            max(a[1], b[1], a[1] - direction[0], b[1] - direction[0]),
        ))
        touching = []
        for piece in own:
            if not (piece["region"] & halo).is_empty() and piece["node"] not in touching:
                touching.append(piece["node"])
        if touching:
            terminals.append((index, touching))
    if len(terminals) < 2:
        raise Unusable(f"wire {where} has an end that touches no node")
    if len(terminals) > 2:
        raise Unusable(f"wire {where} abuts bare metal on {len(terminals)} edges, not only at its two ends")
    for index, touching in terminals:
        if len(touching) > 1:
            a, b = edges[index]
            raise Unusable(f"wire {where} has an end at {um(writer, (a[0] + b[0]) / 2, (a[1] + b[1]) / 2)}"
                           f" that touches {len(touching)} nodes")
    if terminals[0][1][0] is terminals[1][1][0]:
        raise Unusable(f"wire {where} has both ends on one node")

    lengths = [abs(edges[index][1][0] - edges[index][0][0]) + abs(edges[index][1][1] - edges[index][0][1])
               for index, _ in terminals]
    if lengths[0] != lengths[1]:
        narrow, wide = sorted(lengths)
        raise not_strip(f"its ends are {writer.number(2 * narrow)} and {writer.number(2 * wide)} wide")
    width = lengths[0]
    for index, _ in terminals:
        if turns[index][2] <= 0 or turns[(index + 1) % count][2] <= 0:
            raise not_strip("an end is not square to the strip")

    # corner centres, each with the two directions of its legs
    corners = {}
    for index, (before, after, cross) in enumerate(turns):
        if cross < 0:
            x, y = points[index]
            centre = (2 * x + width * (before[0] - after[0]), 2 * y + width * (before[1] - after[1]))
            if centre in corners:
                raise not_strip(f"two inner corners centre on {writer.point(centre)}, a branch or a change of width")
            corners[centre] = ((-before[0], -before[1]), after)

    # walk from the end nearer the lower left
    ends = []
    for index, touching in terminals:
        a, b = edges[index]
        direction = unit(a, b)
        ends.append({"point": (a[0] + b[0], a[1] + b[1]), "inward": (-direction[1], direction[0]),
                     "node": touching[0]})
    ends.sort(key=lambda end: (end["point"][1], end["point"][0]))
    first, last = ends
    position = first["point"]
    heading = first["inward"]
    line = [position]
    left = dict(corners)
    while True:
        ahead = []
        for centre in list(left) + [last["point"]]:
            step = (centre[0] - position[0], centre[1] - position[1])
            distance = step[0] * heading[0] + step[1] * heading[1]
            if distance > 0 and step == (distance * heading[0], distance * heading[1]):
                ahead.append((distance, centre))
        if not ahead:
            raise not_strip(f"its centre line from {writer.point(position)} meets no corner and no end")
        distance, position = min(ahead)
        line.append(position)
        if position == last["point"]:
            if heading != (-last["inward"][0], -last["inward"][1]):
                raise not_strip(f"its centre line reaches the end at {writer.point(position)} from the side")
            break
        legs = left.pop(position)
        back = (-heading[0], -heading[1])
        if back not in legs:
            raise not_strip(f"the corner at {writer.point(position)} does not continue the leg before it, a branch")
        heading = legs[1] if legs[0] == back else legs[0]
    if left:
        raise not_strip(f"{len(left)} corners off its centre line, a branch or a change of width")

    # the strip drawn along the centre line must give the wire back
    boxes = []
    for index in range(len(line) - 1):
        a, b = line[index], line[index + 1]
        head = width if index > 0 else 0
        tail = width if index < len(line) - 2 else 0
        direction = unit(a, b)
        start = (a[0] - head * direction[0], a[1] - head * direction[1])
        stop = (b[0] + tail * direction[0], b[1] + tail * direction[1])
        across = (width * abs(direction[1]), width * abs(direction[0]))
        boxes.append(db.Box(
            (min(start[0], stop[0]) - across[0]) // 2, (min(start[1], stop[1]) - across[1]) // 2,
            (max(start[0], stop[0]) + across[0]) // 2, (max(start[1], stop[1]) + across[1]) // 2,
        ))
    drawn = db.Region()
    for leg in boxes:
        drawn.insert(leg)
    if not (drawn ^ db.Region(polygon)).is_empty():
        raise not_strip(f"it differs from a strip {writer.number(2 * width)} wide along its centre line")
    for index in range(len(boxes)):
        for other in range(index + 2, len(boxes)):
            if boxes[index].touches(boxes[other]):
                raise not_strip("two of its legs touch, a branch")

    length = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(line, line[1:]))
    return {"layer": layer, "width": 2 * width, "length": length, "points": line, "box": box,
            "ends": (first["node"], last["node"])}


# the nodes and the traced wires of a spiral cell, in half database units
def traced(path, name):
    layout, cell = load(path, name)
    writer = Writer(layout.dbu)
    pieces, nodes = find_nodes(layout, cell, writer)

    wires = []
    for layer, spec in LAYERS.items():
        marked = (region(layout, cell, spec["metal"]) & region(layout, cell, spec["marker"])).merged()
        for polygon in marked.each():
            wires.append(trace(layer, polygon, pieces, writer))
    if not wires:
        raise Unusable(f"cell {name} has no wire on metal5 under rm5 or on metal4 under rm4")
    wires.sort(key=lambda wire: (wire["box"].bottom, wire["box"].left, wire["box"].top, wire["box"].right,
                                 wire["layer"], wire["points"]))
    return writer, nodes, wires


def listing(path, name):
    return lines_of(*traced(path, name))


def lines_of(writer, nodes, wires):
    lines = []
    names = {}
    for number, node in enumerate(nodes, 1):
        names[id(node)] = f"N{number}"
        lines.append(f"node N{number} label {node['label']} box {writer.box(node['box'])}")
    for number, wire in enumerate(wires, 1):
        ends = " ".join(names[id(node)] for node in wire["ends"])
        points = " ".join(writer.point(point) for point in wire["points"])
        lines.append(f"wire W{number} layer {wire['layer']} width {writer.number(wire['width'])}"
                     f" length {writer.number(wire['length'])} ends {{{ends}}} points {{{points}}}"
                     f" box {writer.box(wire['box'])}")
    return lines


def main(arguments):
    if len(arguments) != 2:
        print("segments: error: usage: segments.py GDS CELL", file=sys.stderr)
        return 2
    path, name = arguments
    try:
        lines = listing(path, name)
    except Unusable as error:
        print(f"segments: error: {path}: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"segments: error: {path}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
