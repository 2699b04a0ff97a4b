# Every LEF pin rectangle lies on a layout shape of its layer whose net (through li1,
# mcon, met1, via1, met2, taps and wells) carries the pin's own label, every labelled net of
# the layout has a LEF pin, and the LEF's cut shapes (mcon, via, via2, pin or OBS) are
# exactly the layout's cuts: a cut the router does not see gets a via of the router's
# beside it (mcon.1/mcon.2 in the routed block).
# klayout -b -r verify/lefpins.py -rd lef=F.lef -rd gdsdir=build/gds -rd out=F.txt
# Writes "errors N" and one line per problem.
import os
import re
import pya
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lefcuts import CUTS  # noqa: E402  (the cut layers the LEF must carry)


def die(msg):
    """KLayout ends a script that raises SystemExit silently with status 0: say it and exit 1."""
    sys.stderr.write(msg + "\n")
    sys.exit(1)


lef = globals().get("lef")
gdsdir = globals().get("gdsdir")
out = globals().get("out")
if not lef or not gdsdir or not out:
    die("lefpins.py: need -rd lef= -rd gdsdir= -rd out=")
# LEF layer: (drawing shapes, label texts) as GDS (layer, datatype)
LAYERS = {
    "li1": ((67, 20), (67, 5)),
    "met1": ((68, 20), (68, 5)),
    "met2": ((69, 20), (69, 5)),
    "nwell": ((64, 20), (64, 5)),
    "pwell": ((122, 16), (64, 59)),
}


def parse(path):
    """macro -> [(pin, layer, rect)] of pin rectangles, and macro -> {cut layer: [rect]}
    of every cut-layer rectangle, pin or OBS."""
    macros, cuts = {}, {}
    macro = pin = layer = None
    for raw in open(path):
        w = raw.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro = w[1]
            macros[macro] = []
            cuts[macro] = {}
        elif w[0] == "PIN" and macro:
            pin = w[1]
        elif w[0] == "OBS":
            pin = None
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT" and macro and layer in CUTS:
            cuts[macro].setdefault(layer, []).append(tuple(float(v) for v in w[1:5]))
        elif w[0] == "RECT" and pin:
            macros[macro].append((pin, layer, tuple(float(v) for v in w[1:5])))
        elif w[0] == "END" and len(w) > 1 and w[1] == pin:
            pin = None
    return macros, cuts


def nets_of(ly, cell):
    """Connectivity of the cell's pin layers: li1-mcon-met1, taps through licon to li1,
    wells through their taps.  Returns (l2n, {lef layer: l2n layer})."""
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, cell, []))
    def lay(l, d, name, text=False):
        return (l2n.make_text_layer if text else l2n.make_layer)(ly.layer(l, d), name)
    li, m1, m2 = lay(67, 20, "li1"), lay(68, 20, "met1"), lay(69, 20, "met2")
    via = lay(68, 44, "via1")
    nw, pw = lay(64, 20, "nwell"), lay(122, 16, "pwell")
    mcon, licon, tap = lay(67, 44, "mcon"), lay(66, 44, "licon"), lay(65, 44, "tap")
    for a in (li, m1, m2, via, nw, pw, mcon, licon, tap):
        l2n.connect(a)
    for a, b in ((li, mcon), (mcon, m1), (m1, via), (via, m2), (tap, licon), (licon, li), (nw, tap), (pw, tap)):
        l2n.connect(a, b)
    for layer, (l, d) in ((li, (67, 5)), (m1, (68, 5)), (m2, (69, 5)), (nw, (64, 5)), (pw, (64, 59))):
        t = lay(l, d, "t%d_%d" % (l, d), True)
        l2n.connect(layer, t)
    l2n.extract_netlist()
    return l2n, {"li1": li, "met1": m1, "met2": m2, "nwell": nw, "pwell": pw}


errors = []
macros, lefcuts = parse(lef)
if not macros:
    errors.append("no MACRO in %s" % lef)
for macro, rects in macros.items():
    path = os.path.join(gdsdir, macro + ".gds")
    if not os.path.exists(path):
        errors.append("%s: no layout %s" % (macro, path))
        continue
    ly = pya.Layout()
    ly.read(path)
    cell = ly.cell(macro)
    dbu = ly.dbu
    l2n, layers = nets_of(ly, cell)
    labels = set()
    for name, (draw, text) in LAYERS.items():
        lt = ly.find_layer(*text)
        if lt is not None:
            labels |= {s.text.string for s in cell.shapes(lt).each() if s.is_text()}
    covered = set()
    for pin, layer, (x1, y1, x2, y2) in rects:
        if layer not in LAYERS:
            errors.append("%s %s: unknown layer %s" % (macro, pin, layer))
            continue
        box = pya.Box(int(round(x1 / dbu)), int(round(y1 / dbu)), int(round(x2 / dbu)), int(round(y2 / dbu)))
        shapes = pya.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[layer][0]))).merged()
        if not (pya.Region(box) - shapes).is_empty():
            errors.append("%s %s: %s rect (%.3f %.3f %.3f %.3f) is not on a %s shape" % (macro, pin, layer, x1, y1, x2, y2, layer))
            continue
        net = l2n.probe_net(layers[layer], pya.DPoint((x1 + x2) / 2, (y1 + y2) / 2))
        names = set(net.name.split(",")) if net is not None and net.name else set()
        covered |= names
        if pin not in names:
            errors.append("%s %s: %s rect (%.3f %.3f %.3f %.3f) lies on net %s" % (
                macro, pin, layer, x1, y1, x2, y2, sorted(names) or "unnamed"))
    for p in sorted(labels - covered):
        errors.append("%s: layout port %s has no LEF pin on its net" % (macro, p))
    for layer, gdsl in CUTS.items():
        li = ly.find_layer(*gdsl)
        drawn = pya.Region(cell.begin_shapes_rec(li)).merged() if li is not None else pya.Region()
        abstract = pya.Region()
        for x1, y1, x2, y2 in lefcuts[macro].get(layer, []):
            abstract.insert(pya.Box(int(round(x1 / dbu)), int(round(y1 / dbu)), int(round(x2 / dbu)), int(round(y2 / dbu))))
        abstract.merge()
        for what, reg in (("layout %s cut not in the LEF" % layer, drawn - abstract),
                          ("LEF %s shape on no layout cut" % layer, abstract - drawn)):
            for p in reg.each():
                b = p.bbox()
                errors.append("%s: %s (%.3f %.3f %.3f %.3f)" % (macro, what, b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
with open(out, "w") as f:
    f.write("errors %d\n" % len(errors))
    for e in errors:
        f.write(e + "\n")
