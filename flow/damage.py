# KLayout: one damage to the merged block GDS, for the block's damage cases.
#   klayout -b -r flow/damage.py -rd gds=IN -rd out=OUT -rd op="OP ARGS"
#   drop MASTER        remove the lowest-left instance of the cell MASTER
#   short_rails MASTER a met1 bar (0.30 wide) from the VGND to the VPWR rail across the
#                      middle of the lowest-left instance of MASTER (a filler: no met1)
#   sliver MASTER      a met1 piece 0.10 x 0.60 (met1 width is 0.14) in that instance
#   erase L/D          every shape of layer L/D drawn in the top cell (not in the cells):
#                      64/18 is the island's deep nwell
import pya, sys, os
def fail(m):
    print("damage.py: " + m); sys.exit(1)
g = globals()
for v in ("gds", "out", "op"):
    if v not in g: fail(f"-rd {v}= is missing")
if not os.path.isfile(gds): fail(f"no file {gds}")
ly = pya.Layout(); ly.read(gds); top = ly.top_cell()
w = op.split()
if len(w) != 2 or w[0] not in ("drop", "short_rails", "sliver", "erase"): fail(f"unknown damage '{op}'")
if w[0] == "erase":
    try:
        L, D = map(int, w[1].split("/"))
    except ValueError:
        fail(f"erase wants LAYER/DATATYPE, not '{w[1]}'")
    li = ly.find_layer(L, D)
    if li is None or top.shapes(li).is_empty(): fail(f"no {w[1]} shapes in the top cell of {gds}")
    n = top.shapes(li).size()
    top.shapes(li).clear()
    ly.write(out + ".tmp.gds")
    os.replace(out + ".tmp.gds", out)
    print(f"damage.py: {op}: {n} shapes -> {out}")
    sys.exit(0)
insts = sorted((i for i in top.each_inst() if i.cell.name == w[1]), key=lambda i: (i.dbbox().bottom, i.dbbox().left))
if not insts: fail(f"no instance of {w[1]} in {gds}")
i = insts[0]
b = i.dbbox()
m1 = ly.layer(68, 20)
um = lambda v: round(v / ly.dbu)
# the cell's row box: the LEF height is 4.08, the GDS box may reach past it (rails)
y0 = round((b.bottom + b.top) / 2 / 4.08 - 0.5) * 4.08
xc = (b.left + b.right) / 2
if w[0] == "drop":
    i.delete()
elif w[0] == "short_rails":
    top.shapes(m1).insert(pya.Box(um(xc - 0.15), um(y0), um(xc + 0.15), um(y0 + 4.08)))
else:
    top.shapes(m1).insert(pya.Box(um(xc - 0.05), um(y0 + 1.74), um(xc + 0.05), um(y0 + 2.34)))
ly.write(out + ".tmp.gds")
os.replace(out + ".tmp.gds", out)
print(f"damage.py: {op} at ({b.left:.2f}, {b.bottom:.2f}) -> {out}")
