import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"guardring: error: {error}", file=sys.stderr)
    sys.exit(2)

import gds_check
from gds_check import CannotRun, load

GRID_UM = 0.005
GAP_LIMIT_UM = 5.0
KINDS = ("ptap", "ptap_open", "nwell")

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MET1 = (68, 20)
NWELL = (64, 20)
DNWELL = (64, 18)
CAPM = (89, 44)
CAPM2 = (97, 44)
RPM = (86, 20)
URPM = (79, 20)
NSDM = (93, 44)
PSDM = (94, 20)

DEVICES = [
    ("diff", DIFF),
    ("poly", POLY),
    ("capm", CAPM),
    ("capm2", CAPM2),
    ("rpm", RPM),
    ("urpm", URPM),
]


class Layers:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.grid = max(1, round(GRID_UM / layout.dbu))

    def __call__(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()

        # texts are left out so that labels never count as geometry
        shapes = self.cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
        return db.Region(shapes).merged()

    def place(self, region):
        # the middle of the lowest, leftmost piece, or its first corner when
        # the middle is not on it (a band around a hole, say)
        polygon = min(region.merged().each(), key=lambda polygon: polygon.bbox().p1)
        point = polygon.bbox().center()
        if not polygon.inside(point):
            point = next(polygon.each_point_hull())
        return f"({point.x * self.layout.dbu:.3f}, {point.y * self.layout.dbu:.3f})"


def devices(layers):
    found = [(label, layers(layer)) for label, layer in DEVICES]
    found = [(label, region) for label, region in found if not region.is_empty()]

    # a ring cell holds a ring and no device, but a cell with neither is no
    # layout to judge
    if not found and all(layers(layer).is_empty() for layer in (TAP, LI1, NWELL, DNWELL)):
        raise CannotRun(f"cell {layers.cell.name} has no device or ring shape")
    return found


def outside(layers, found, area, where):
    reasons = []
    for label, region in found:
        stray = region - area
        if stray.is_empty():
            continue
        place = layers.place(stray)
        print(f"{label}: outside {where} at {place}")
        if not reasons:
            reasons.append(f"device outside {where} at {place}")
    return reasons


def check_ptap(layers):
    found = devices(layers)
    tap = layers(TAP)
    conductor = (tap & layers(PSDM) & layers(LI1)).merged()
    if conductor.is_empty():
        return ["no ring"]

    # a tap must be closed in tap, psdm and li at once to count as a ring
    closed = [polygon for polygon in conductor.each() if polygon.holes() > 0]
    if not closed:
        return ["ring open"]

    # the largest closed piece is the ring
    polygon = max(closed, key=lambda polygon: polygon.bbox().area())
    ring = db.Region(polygon)
    inside = db.Region(db.Polygon(list(polygon.each_point_hull()))) - ring

    return ring_contents(layers, found, tap, ring, inside)


# A ring must carry a contact. Tap that touches the ring (an axis strip, say)
# is part of it and may split the hole in two. Any other tap is checked like
# a device.
def ring_contents(layers, found, tap, ring, inside):
    reasons = []
    if layers(LICON).inside(ring).is_empty():
        reasons.append("no contact on ring")
    found.append(("nwell", layers(NWELL)))
    found.append(("tap", tap.not_interacting(ring)))
    reasons += outside(layers, found, inside, "ring")
    return reasons


def check_ptap_open(layers):
    found = devices(layers)
    tap = layers(TAP)
    conductor = (tap & layers(PSDM) & layers(LI1)).merged()
    if conductor.is_empty():
        return ["no ring"]

    # Tap, li and met1 on the ring all count, because any one of them left
    # across the gap closes the loop through the contacts.
    sheets = [("tap", tap), ("li1", layers(LI1)), ("met1", layers(MET1))]
    band = (tap + layers(LI1) + layers(MET1)).merged().interacting(conductor)
    if any(polygon.holes() > 0 for polygon in band.each()):
        whole = [label for label, region in sheets
                  if any(polygon.holes() > 0 for polygon in region.interacting(conductor).each())]
        return [f"ring closed in {', '.join(whole)}" if whole else "ring closed across layers"]

    # Closing the band by half the limit bridges a gap of up to the limit and
    # nothing wider. Sizing keeps square corners on Manhattan shapes.
    half = round(GAP_LIMIT_UM / 2 / layers.layout.dbu)
    closed = [polygon for polygon in band.sized(half).sized(-half).each() if polygon.holes() > 0]
    if not closed:
        return [f"ring open wider than {GAP_LIMIT_UM:g} um"]

    # the largest closed piece is the ring
    polygon = max(closed, key=lambda polygon: polygon.bbox().area())
    outline = db.Region(polygon)
    hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
    inside = hull - outline
    pieces = band.interacting(outline)

    gaps = list((outline - pieces).merged().each())
    if len(gaps) != 1:
        return [f"ring has {len(gaps)} gaps"]
    if pieces.count() != 1:
        return [f"ring in {pieces.count()} pieces"]

    # A band in one piece without a hole whose closing has a hole is cut
    # through by its one gap, from the hole to the outside.
    gap = db.Region(gaps[0])
    if not gap.bbox().left < 0 < gap.bbox().right:
        return [f"gap off the axis at {layers.place(gap)}"]

    return ring_contents(layers, found, tap, conductor.interacting(outline), inside)


def substrate_ring(layers, well):
    conductor = (layers(TAP) & layers(PSDM) & layers(LI1)).merged()
    rings = db.Region()
    for polygon in conductor.each():
        if polygon.holes() == 0:
            continue
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if (well - hull).is_empty() and not (layers(LICON) & db.Region(polygon)).is_empty():
            rings.insert(polygon)
    return rings


def check_nwell(layers):
    found = devices(layers)
    dnwell = layers(DNWELL)
    if dnwell.is_empty():
        return ["no dnwell"]

    # the band must cover one grid step on each side of the dnwell edge
    nwell = layers(NWELL)
    edge = dnwell.sized(layers.grid) - dnwell.sized(-layers.grid)
    band = nwell.interacting(edge)
    if band.is_empty():
        return ["no ring"]

    reasons = []
    gaps = edge - nwell
    if not gaps.is_empty():
        reasons.append(f"ring open at {layers.place(gaps)}")

    tap = layers(TAP)
    ntap = tap & layers(NSDM) & band
    if ntap.is_empty():
        reasons.append("no n-tap on ring")
    elif (ntap & layers(LICON) & layers(LI1)).is_empty():
        reasons.append("no contact on ring")

    # n-well away from the edge is a device's own well, and tap off the band
    # is checked like a device, unless it is a closed p-tap ring around the
    # whole well, which ties the substrate
    found.append(("nwell", nwell.not_interacting(edge)))
    found.append(("tap", tap.not_interacting(band).not_interacting(substrate_ring(layers, nwell + dnwell))))
    reasons += outside(layers, found, dnwell, "dnwell")
    return reasons


def check_cell(layout, name, kind):
    cell = layout.cell(name)
    if cell is None:
        raise CannotRun(f"no cell {name} in the GDS file")
    layers = Layers(layout, cell)
    if kind == "ptap":
        return check_ptap(layers)
    if kind == "ptap_open":
        return check_ptap_open(layers)
    return check_nwell(layers)


def kind_of(text):
    if text not in KINDS:
        raise CannotRun(f"unknown kind '{text}', expected ptap, ptap_open or nwell")
    return text


if __name__ == "__main__":
    gds_check.run("guardring", "guardring.py GDS CELL [CELL ...] ptap|ptap_open|nwell", kind_of, check_cell)
