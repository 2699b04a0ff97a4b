# The project's yield margin: drawn spacings on poly, diff/tap, li1 and met1 keep
# the kit minimum plus the margin stated in tcl/vb/tech.tcl (docs/template.md).
# klayout -b -r verify/margin.py -rd gds=F.gds -rd top=CELL -rd margin=0.02 -rd out=F.txt
# Writes "errors N" and one line per violation; the kit deck still checks the rules.
import pya
import sys


def die(msg):
    """KLayout ends a script that raises SystemExit silently with status 0: say it and exit 1."""
    sys.stderr.write(msg + "\n")
    sys.exit(1)


gds = globals().get("gds")
top = globals().get("top")
out = globals().get("out")
margin = float(globals().get("margin", "nan"))
if not gds or not top or not out or margin != margin:
    die("margin.py: need -rd gds= -rd top= -rd out= -rd margin=")

# layer: (gds layer, datatype, kit minimum spacing in um)
RULES = {
    "poly": ((66, 20), 0.21),
    "diff/tap": (((65, 20), (65, 44)), 0.27),
    "li1": ((67, 20), 0.17),
    "met1": ((68, 20), 0.14),
}
ly = pya.Layout()
ly.read(gds)
cell = ly.cell(top)
if cell is None:
    die("margin.py: no cell %s in %s" % (top, gds))
lines = []
for name, (ld, rule) in RULES.items():
    lds = ld if isinstance(ld[0], tuple) else (ld,)
    reg = pya.Region()
    for l, d in lds:
        li = ly.find_layer(l, d)
        if li is not None:
            reg += pya.Region(cell.begin_shapes_rec(li))
    reg.merge()
    need = rule + margin
    # Only pairs closer than the relaxed value but not touching.
    viol = reg.space_check(int(round(need / ly.dbu)), False, pya.Region.Euclidian)
    for ep in viol.each():
        b = ep.bbox()
        lines.append("%s space %.3f < %.3f at (%.3f, %.3f)" % (
            name, ep.distance() * ly.dbu, need, b.center().x * ly.dbu, b.center().y * ly.dbu))
with open(out, "w") as f:
    f.write("errors %d\n" % len(lines))
    for l in lines:
        f.write(l + "\n")
