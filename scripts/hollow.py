import pathlib
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"hollow: error: {error}", file=sys.stderr)
    sys.exit(2)

# A trial placement of the primitives that sit in the hollow of the vco
# spiral, for the loop check. The hollow is 117.4 um square and every device
# keeps 20 um from the innermost turn, so the cells stay within 38.7 um of
# the centre. Positions are the origins of the cells in um.
SPIRAL = "tilco_spiral_vco"
PLACED = [
    ("tilco_varactor_vco", 0.0, 3.0),
    ("tilco_tailsw_vco", -11.0, 30.0),
    ("tilco_tailsw_vco", 11.0, 30.0),
    ("tilco_modesw_sxy", 0.0, -24.0),
    ("tilco_xpair_vco", -17.0, -35.0),
    ("tilco_xpair_vco", 17.0, -35.0),
]
REACH_UM = 38.7


def main(arguments):
    if len(arguments) != 2:
        print("hollow: error: usage: hollow.py GDS_FOLDER OUTPUT", file=sys.stderr)
        return 2
    folder, output = pathlib.Path(arguments[0]), arguments[1]
    layout = db.Layout()
    for name in [SPIRAL] + sorted({name for name, _, _ in PLACED}):
        path = folder / f"{name}.gds"
        if not path.is_file():
            print(f"hollow: error: no GDS {path}", file=sys.stderr)
            return 2
        layout.read(str(path))

    top = layout.create_cell("tilco_hollow_vco")
    top.insert(db.DCellInstArray(layout.cell(SPIRAL).cell_index(), db.DTrans()))
    for name, x, y in PLACED:
        cell = layout.cell(name)
        box = cell.dbbox().moved(x, y)
        if max(abs(box.left), abs(box.right), abs(box.bottom), abs(box.top)) > REACH_UM:
            print(f"hollow: error: {name} at ({x}, {y}) reaches {box}, past {REACH_UM} um", file=sys.stderr)
            return 2
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    # the trial cell and what it holds, nothing else
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell_rec(cell.cell_index())
    layout.write(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
