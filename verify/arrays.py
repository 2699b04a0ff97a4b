# Test layouts for DRC, built from the cells' own GDS (the product), with KLayout:
#   tb/<cell>.gds   the cell between two tap cells
#   tb/abut.gds     every cell side by side, as drawn and mirrored in x, in three rows
#                   (the middle row as drawn, one mirrored above sharing VPWR, one
#                   mirrored below sharing VGND), a tap at both ends of each row and
#                   between cells every 10 um.
# klayout -b -r verify/arrays.py -rd gdsdir=build/gds -rd out=build/tb -rd cells="inv_1 ..."
import os
import pya
import sys


def die(msg):
    """KLayout ends a script that raises SystemExit silently with status 0: say it and exit 1."""
    sys.stderr.write(msg + "\n")
    sys.exit(1)


gdsdir = globals().get("gdsdir")
out = globals().get("out")
cells = globals().get("cells", "").split()
if not gdsdir or not out or not cells:
    die("arrays.py: need -rd gdsdir=, -rd out=, -rd cells=")
PREFIX = "vb__"
SITE = 0.46
HEIGHT = 4.08
os.makedirs(out, exist_ok=True)


def load(layout, name):
    path = os.path.join(gdsdir, PREFIX + name + ".gds")
    if not os.path.exists(path):
        die("arrays.py: no GDS for cell '%s' (%s)" % (name, path))
    layout.read(path)
    c = layout.cell(PREFIX + name)
    if c is None:
        die("arrays.py: %s has no cell %s" % (path, PREFIX + name))
    return c


def width(cell, layout):
    # Width from the boundary of the cell: a whole number of sites.
    bb = cell.dbbox()
    w = round(bb.right / SITE) * SITE
    return w


def place_row(layout, top, names, y, mirror_y, dbu):
    """Place names left to right from x=0; names ending in '!' are mirrored in x."""
    x = 0.0
    for n in names:
        flip = n.endswith("!")
        c = layout.cell(PREFIX + n.rstrip("!"))
        w = width(c, layout)
        # r0 / m90 (mirror in x) / m0 (mirror in y) / r180 (both)
        if flip and mirror_y:
            t = pya.DCplxTrans(1, 180, False, x + w, y + HEIGHT)
        elif flip:
            t = pya.DCplxTrans(1, 180, True, x + w, y)       # m90: mirror about y axis
        elif mirror_y:
            t = pya.DCplxTrans(1, 0, True, x, y + HEIGHT)   # m0: mirror about x axis
        else:
            t = pya.DCplxTrans(1, 0, False, x, y)
        top.insert(pya.DCellInstArray(c.cell_index(), t))
        x += w
    return x


def tb_cell(name):
    ly = pya.Layout()
    ly.dbu = 0.001
    load(ly, "tap")
    load(ly, name)
    top = ly.create_cell("tb_" + name)
    place_row(ly, top, ["tap", name, "tap"], 0.0, False, ly.dbu)
    ly.write(os.path.join(out, name + ".gds"))


TAP_EVERY = 10.0  # um of cells between taps: keeps every diffusion well inside LU.2/LU.3 (15 um)


def with_taps(ly, names):
    """Insert a tap before any cell that would take the run past TAP_EVERY since the last one."""
    run, since = ["tap"], 0.0
    for n in names:
        w = width(ly.cell(PREFIX + n.rstrip("!")), ly)
        if since + w > TAP_EVERY and since > 0:
            run.append("tap")
            since = 0.0
        run.append(n)
        since += w
    return run + ["tap"]


def tap_xs(ly, names):
    xs, x = [], 0.0
    for n in names:
        if n.rstrip("!") == "tap":
            xs.append(x)
        x += width(ly.cell(PREFIX + n.rstrip("!")), ly)
    return xs


def clear_of(ly, names, base):
    """Prepend fill_1 until no tap sits 0.46 to 0.84 um (in x) from a tap of the base
    row: the documented tap placement rule (docs/template.md), since two taps' implant
    blocks would meet corner to corner across the shared rail."""
    for k in range(8):
        run = ["fill_1"] * k + names
        if all(abs(a - b) < 1e-6 or abs(a - b) >= 0.84 - 1e-6
               for a in tap_xs(ly, run) for b in tap_xs(ly, base)):
            return run
    die("arrays.py: no tap-safe offset for the shifted rows")


def abut():
    ly = pya.Layout()
    ly.dbu = 0.001
    for n in set(cells) | {"tap", "fill_1"}:
        load(ly, n)
    body = [c for c in cells if c != "tap"]
    top = ly.create_cell("tb_abut")
    base = with_taps(ly, body + [c + "!" for c in body])
    place_row(ly, top, base, 0.0, False, ly.dbu)
    # rows above and below start one cell later, so different cells meet across rails
    shifted = body[1:] + body[:1]
    shifted = clear_of(ly, with_taps(ly, shifted + [c + "!" for c in shifted]), base)
    place_row(ly, top, shifted, HEIGHT, True, ly.dbu)
    place_row(ly, top, shifted, -HEIGHT, True, ly.dbu)
    ly.write(os.path.join(out, "abut.gds"))


which = globals().get("which", "all")
if which in ("all", "cells"):
    for n in cells:
        if n != "tap":
            tb_cell(n)
    tb_cell("tap")
if which in ("all", "abut"):
    abut()
