# Abutment test layout of the bulk-driven macros (cells/bd.list, tcl/vb/bd.tcl), KLayout:
# every bd cell side by side, each as drawn and then mirrored in x, in two rows: the
# lower as drawn, the upper mirrored in y so the rows share their VPWR edge; one more
# row below, mirrored in y, sharing VGND.  Deep nwells of neighbours meet across every
# kind of edge, so DRC proves the 3.17 um edge keep-out.
# klayout -b -r verify/bd_abut.py -rd gdsdir=B/gds -rd out=B/bd/abut.gds -rd cells="bd_inv_1 ..."
import os
import sys
import pya


def die(msg):
    sys.stderr.write(msg + "\n")
    sys.exit(1)


gdsdir = globals().get("gdsdir")
out = globals().get("out")
cells = globals().get("cells", "").split()
if not gdsdir or not out or not cells:
    die("bd_abut.py: need -rd gdsdir=, -rd out=, -rd cells=")
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("bd_abut")
cs = []
for n in cells:
    p = os.path.join(gdsdir, "vb__%s.gds" % n)
    if not os.path.exists(p):
        die("bd_abut.py: no GDS for cell '%s' (%s)" % (n, p))
    ly.read(p)
    c = ly.cell("vb__" + n)
    if c is None:
        die("bd_abut.py: %s has no cell vb__%s" % (p, n))
    cs.append(c)
H = max(round(c.bbox().height() / 4080) * 4080 for c in cs)
for row, (my, y0) in enumerate(((False, 0), (True, 2 * H), (True, 0))):
    x = 0
    for c in cs:
        w = round(c.dbbox().width() / 0.46) * 460
        # the cell's own boundary: FIXED_BBOX (rails overhang it by 0.24 above and below)
        w = max(w, 0)
        for mx in (False, True):
            if row == 2:
                t = pya.Trans(pya.Trans.M0, x + (w if mx else 0), 0) if not mx else pya.Trans(pya.Trans.R180, x + w, 0)
            elif my:
                t = pya.Trans(pya.Trans.M0, x, y0) if not mx else pya.Trans(pya.Trans.R180, x + w, y0)
            else:
                t = pya.Trans(0, False, x, 0) if not mx else pya.Trans(pya.Trans.M90, x + w, 0)
            top.insert(pya.CellInstArray(c.cell_index(), t))
            x += w
ly.write(out)
