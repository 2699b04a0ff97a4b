# A damaged copy of the library for the copy check (verify/xordamage.sh): the cells of a
# case written to OUTDIR, some with a kit cell's device layout traced into them.
# klayout -b -r verify/xor_trace.py -rd gdsdir=DIR -rd cells="inv_1 ..." -rd kit=KIT.gds \
#   -rd case=tests/cases/xordamage/NAME.txt -rd outdir=DIR
# Case lines (um; "#" starts a comment):
#   cells: library | CELL...            the cells written (library: every cell given)
#   trace CELL KITCELL LAYER... at DX DY ORIENT
#       CELL's shapes on LAYER (diff, tap, poly) deleted; KITCELL's put in their place,
#       turned by ORIENT inside the kit cell's boundary (R0; M90 mirrored left-right; M0
#       top-bottom; R180), the boundary's lower-left corner at DX DY from CELL's (a kit
#       cell without a boundary shape: its bounding box)
#   extend CELL LAYER DX
#       the LAYER shape of CELL that reaches furthest right made DX longer to the right
#   expect: CELL=KITCELL... | none      (read by verify/xordamage.sh)
import os
import pya
import sys


def die(msg):
    sys.stderr.write(msg + "\n")
    sys.exit(1)


gdsdir, kitgds, case, outdir = (globals().get(k) for k in ("gdsdir", "kit", "case", "outdir"))
given = globals().get("cells", "").split()
if not all((gdsdir, kitgds, case, outdir)) or not given:
    die("xor_trace.py: need -rd gdsdir= -rd cells= -rd kit= -rd case= -rd outdir=")
LAYER = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20)}
# KLayout's names: M90 mirrors left-right (x -> -x), M0 top-bottom (y -> -y)
ORIENT = {"R0": (pya.Trans.R0, 0, 0), "M90": (pya.Trans.M90, 1, 0), "M0": (pya.Trans.M0, 0, 1),
          "R180": (pya.Trans.R180, 1, 1)}
BOUNDARIES = [(235, 4), (236, 0)]  # ours (Magic), the kit's prBoundary (tap cells have none)

kit = pya.Layout()
kit.read(kitgds)


def boundary(ly, cell):
    for b in BOUNDARIES:
        li = ly.find_layer(*b)
        if li is not None:
            r = pya.Region(cell.begin_shapes_rec(li))
            if not r.is_empty():
                return r.bbox()
    return cell.bbox()


def layer(ly, name):
    if name not in LAYER:
        die("xor_trace.py: unknown layer '%s' (diff, tap, poly)" % name)
    return ly.layer(*LAYER[name])


def um(ly, v):
    return int(round(float(v) / ly.dbu))


lines = [l.split("#")[0].split() for l in open(case)]
lines = [w for w in lines if w]
names = given
edits = {}
for w in lines:
    if w[0] == "cells:":
        names = given if w[1:] == ["library"] else w[1:]
    elif w[0] in ("trace", "extend"):
        edits.setdefault(w[1], []).append(w)
    elif w[0] != "expect:":
        die("xor_trace.py: %s: unknown line '%s'" % (case, " ".join(w)))
for c in edits:
    if c not in names:
        die("xor_trace.py: %s edits %s, which is not among its cells" % (case, c))

os.makedirs(outdir, exist_ok=True)
for name in names:
    path = os.path.join(gdsdir, "vb__%s.gds" % name)
    if not os.path.exists(path):
        die("xor_trace.py: no GDS for cell '%s' (%s)" % (name, path))
    ly = pya.Layout()
    ly.read(path)
    cell = ly.cell("vb__" + name)
    cell.flatten(True)
    for w in edits.get(name, []):
        if w[0] == "trace":
            if len(w) < 8 or w[-4] != "at" or w[-1] not in ORIENT:
                die("xor_trace.py: %s: want 'trace CELL KITCELL LAYER... at DX DY R0|M90|M0|R180'" % case)
            kc = kit.cell(w[2])
            if kc is None:
                die("xor_trace.py: no kit cell %s" % w[2])
            kb, ob = boundary(kit, kc), boundary(ly, cell)
            turn, wide, high = ORIENT[w[-1]]
            # kit coordinates -> from the boundary's corner, turned inside it -> ours, at DX DY
            t = (pya.ICplxTrans(ob.left + um(ly, w[-3]), ob.bottom + um(ly, w[-2]))
                 * pya.ICplxTrans(kit.dbu / ly.dbu)
                 * pya.ICplxTrans(wide * kb.width(), high * kb.height())
                 * pya.ICplxTrans(turn) * pya.ICplxTrans(-kb.left, -kb.bottom))
            for lname in w[3:-4]:
                li = layer(ly, lname)
                cell.shapes(li).clear()
                r = pya.Region(kc.begin_shapes_rec(kit.layer(*LAYER[lname]))).merged()
                cell.shapes(li).insert(r.transformed(t))
        else:
            if len(w) != 4:
                die("xor_trace.py: %s: want 'extend CELL LAYER DX'" % case)
            li = layer(ly, w[2])
            r = pya.Region(cell.shapes(li)).merged()
            if r.is_empty():
                die("xor_trace.py: %s has no %s" % (name, w[2]))
            far = max(r.each(), key=lambda p: (p.bbox().right, p.bbox().top)).bbox()
            cell.shapes(li).insert(pya.Box(far.right, far.bottom, far.right + um(ly, w[3]), far.top))
    ly.write(os.path.join(outdir, "vb__%s.gds" % name))
