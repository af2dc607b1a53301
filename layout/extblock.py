# EXTBlock for the drawn block's GDS

# Magic writes rppd without EXTBlock (111/0), so its GDS holds no resistor for the kit's decks.
# This adds it, cell by cell: a part's own box where it gives one (--box CELL x1 y1 x2 y2, um),
# else each resistor (its body, POLYRES 128/0, and the poly of its heads) grown by 0.18 um and
# merged across gaps under 0.31 um, the rule of the kit's own Magic output style.
# usage: $PYTHON_EXE layout/extblock.py IN.gds OUT.gds [--box CELL x1 y1 x2 y2] ...
import sys

import klayout.db as db

src, dst = sys.argv[1], sys.argv[2]
boxes = {}
args = sys.argv[3:]
while args:
    if args[0] != "--box" or len(args) < 6:
        sys.exit("extblock: bad arguments: " + " ".join(args))
    boxes.setdefault(args[1], []).append([float(v) for v in args[2:6]])
    args = args[6:]

ly = db.Layout()
ly.read(src)
um = lambda v: int(round(v / ly.dbu))
poly = ly.layer(5, 0)
polyres = ly.layer(128, 0)
ext = ly.layer(111, 0)
added = 0
for cell in ly.each_cell():
    if cell.name in boxes:
        for x1, y1, x2, y2 in boxes[cell.name]:
            cell.shapes(ext).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
            added += 1
        continue
    res = db.Region(cell.shapes(polyres))
    if res.is_empty():
        continue
    body = (db.Region(cell.shapes(poly)).interacting(res) + res).merged()
    grown = body.sized(um(0.18)).sized(um(0.155)).sized(-um(0.155))
    cell.shapes(ext).insert(grown)
    added += grown.count()
ly.write(dst)
print(f"extblock: {added} EXTBlock shapes in {dst}")
