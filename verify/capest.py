# Layout estimate of every net's capacitance, for verify/capcheck.py (which runs it).
#   klayout -b -r verify/capest.py -rd gds=LAYOUT.gds -rd top=CELL -rd tech=sky130A.tech
#           -rd labels=gds|NAME.pins -rd names=NAMES.txt -rd out=OUT.json
# It shares nothing with the extraction set-up (tcl/pex.tcl): it reads the layout (GDS,
# flattened here), the pins and the coefficients of the extract section of the kit's Magic
# tech file, and computes, for every net, the capacitance the tech file's rules give:
#   area     each conductor's area over the nearest conductor below it (defaultoverlap
#            to that net; nothing to the substrate for it) or over the substrate
#            (defaultareacap); nwell and deep nwell areas to the substrate, the isolated
#            p-well over the deep nwell to it
#   fringe   each edge of poly (outside diffusion: the gate is a device), li1, met1..met5
#            has defaultperimeter per um to the substrate.  Out from the edge, the share
#            of that fringe reaching distance d is (2/pi) atan(k d) (k = 0.02/um per
#            aF/um2 of the pair's area capacitance; Magic's partial fringe model, both
#            constants measured on test shapes): where a conductor lies below (the
#            nearest plane wins) that share goes to its net (defaultsideoverlap) and leaves
#            the substrate; a conductor above takes its share too (defaultsideoverlap of
#            the edge's layer onto it); out to sidehalo, and not past the nearest shape of
#            the same plane, which blocks the rest
#   sidewall facing edges of one plane, separation s <= sidehalo: value * length /
#            (s + offset) (defaultsidewall value and offset)
# Device capacitance (gate oxide, junctions) is the models' and is left out: the gate
# region (poly over diff) and diffusion have no capacitance of their own, they only
# receive it from conductors above.  Edges are cut in horizontal strips wherever any shape
# starts or ends, so every edge piece sees the same cross-section out to the halo; corner
# (diagonal) fringe is not counted.  On test shapes (single lines, pairs, plates beside
# and under, wells, gates) this equals Magic's C-only extraction to 0.01 %.  Not modelled:
# Magic 8.3.629 adds, for an li1 edge that is also a contact's edge, the fringe onto the
# nwell under the net's own diffusion (unshielded; up to +21 % on sti_lvt_1's Y), and an
# R+C run's C-only netlist has a few aF more substrate capacitance per net than a C-only
# run (internal diffusion nodes up to +7 %).
# Nets: poly, diff/tap (split by the gates), li1, met1..met5 through their contacts; nwell
# with deep nwell and n-taps; the p-well inside a deep nwell with its p-taps; the
# substrate (everything else) with its p-taps.  Names: the labels (GDS texts on a drawing
# layer's label or pin purpose, or the macro's NAME.pins), and for a netlist name that is
# Magic's generated one, <plane>_<x>_<y># (x, y in units of `scale` um, 'n' for minus),
# the net on that plane at that point.
# Output (JSON): every net's total (fF) and parts, and which net each name of NAMES.txt is.
import bisect
import json
import math
import re
import sys

import klayout.db as db

ARGS = dict((k, globals().get(k)) for k in ("gds", "top", "tech", "labels", "names", "out", "scale"))

# sky130 GDS layers (layer, datatype) of the drawing layers read here
GDS = {"nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
       "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
       "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
       "via4": (71, 44), "m5": (72, 20)}
# label texts: (layer, datatype) -> the conductor class list the label attaches to
TEXTS = {}
for _l, _cls in ((64, ("nwell",)), (66, ("poly", "gate")), (65, ("diff",)), (67, ("li",)), (68, ("m1",)),
                 (69, ("m2",)), (70, ("m3",)), (71, ("m4",)), (72, ("m5",))):
    TEXTS[(_l, 5)] = _cls
    TEXTS[(_l, 16)] = _cls
TEXTS[(65, 6)] = ("diff",)     # diffusion label (65/5, 65/44: tap label, tap pin)
TEXTS[(65, 44)] = ("diff",)
TEXTS[(64, 59)] = ("pwell",)   # p-well label
TEXTS[(122, 16)] = ("pwell",)  # p-well pin
PINLAYER = {"nwell": ("nwell",), "pwell": ("pwell",), "poly": ("poly", "gate"), "li": ("li",),
            "li1": ("li",), "locali": ("li",), "metal1": ("m1",), "m1": ("m1",), "metal2": ("m2",),
            "m2": ("m2",), "metal3": ("m3",), "m3": ("m3",), "metal4": ("m4",), "metal5": ("m5",)}

# conductor classes and their Magic plane (order of planeorder: dwell 0, well 1, active 2,
# locali 3, metal1 4, ...).  gate = poly over diff (a device: no capacitance of its own,
# but a conductor of the gate's net for what lies above it); diff = diffusion and taps
# outside gates; ipw = the p-well inside a deep nwell.
PLANE = {"dnw": 0, "nwell": 1, "ipw": 1, "poly": 2, "gate": 2, "diff": 2, "li": 3, "m1": 4, "m2": 5,
         "m3": 6, "m4": 7, "m5": 8}
EDGE = ("poly", "li", "m1", "m2", "m3", "m4", "m5")     # classes with fringe and sidewall
RULEKEY = {"nwell": "well", "ipw": "well", "gate": "poly", "poly": "poly", "diff": "diff", "li": "li",
           "m1": "m1", "m2": "m2", "m3": "m3", "m4": "m4", "m5": "m5", "dnw": "dnw"}
PLANE_PREFIX = {"dw": 0, "dwell": 0, "w": 1, "well": 1, "a": 2, "active": 2, "li1": 3, "li": 3,
                "locali": 3, "m1": 4, "metal1": 4, "m2": 5, "metal2": 5, "m3": 6, "metal3": 6,
                "m4": 7, "metal4": 7, "m5": 8, "metal5": 8}
FRINGE_K = 0.02     # 1/um per aF/um2 (Magic's partial fringe model)
TWO_PI = 2.0 / math.pi


def die(msg):
    print("capest: " + msg)
    sys.exit(2)


# ---- the tech file's extract section -------------------------------------------------
def typekey(tok):
    """A Magic type list of the sky130A rules -> the class key used here (or None)."""
    t = tok.strip()
    table = {"*poly": "poly", "allpolynonres": "poly", "allli": "li", "allm1": "m1", "allm2": "m2",
             "allm3": "m3", "allm4": "m4", "allm5": "m5", "allactivenonfet": "diff", "allactive": "diff",
             "nwell,pwell": "well", "nwell": "nwell", "pwell": "pwell", "dnwell": "dnw"}
    return table.get(t)


def read_tech(path):
    """Coefficients of the default extract style (variant '()') of the Magic tech file."""
    try:
        lines = open(path).read().split("\n")
    except OSError as e:
        die("cannot read tech file %s (%s)" % (path, e.strerror))
    t = {"areacap": {}, "perim": {}, "sidewall": {}, "overlap": {}, "sideov": {}, "halo": None, "units": None}
    inside = False
    styles = 0
    active = True
    for raw in lines:
        line = raw.split("#")[0].strip()
        if not line:
            continue
        w = line.split()
        if not inside:
            if w == ["extract"]:
                inside = True
            continue
        if w[0] == "end":
            break
        if w[0] == "style":
            styles += 1
            if styles > 1:
                break
            continue
        if w[0] == "variants":
            names = "".join(w[1:]).split(",")
            active = "*" in names or "()" in names
            continue
        if not active:
            continue
        if w[0] == "units":
            t["units"] = w[1]
        elif w[0] == "sidehalo":
            t["halo"] = float(w[1])
        elif w[0] == "defaultareacap":
            k = typekey(w[1])
            if k:
                t["areacap"][k] = float(w[-1])
        elif w[0] == "defaultperimeter":
            k = typekey(w[1])
            if k:
                t["perim"][k] = float(w[-1])
        elif w[0] == "defaultsidewall":
            k = typekey(w[1])
            if k:
                t["sidewall"][k] = (float(w[3]), float(w[4]) if len(w) > 4 else 0.0)
        elif w[0] in ("defaultoverlap", "defaultsideoverlap"):
            a, b = typekey(w[1]), typekey(w[3])
            if a and b:
                t["overlap" if w[0] == "defaultoverlap" else "sideov"][(a, b)] = float(w[5])
    if t["units"] != "microns":
        die("%s: the extract section does not say 'units microns'" % path)
    if not t["halo"]:
        die("%s: no sidehalo in the extract section" % path)
    for k in ("poly", "li", "m1", "m2", "m3"):
        if k not in t["areacap"] or k not in t["perim"] or k not in t["sidewall"]:
            die("%s: no defaultareacap/perimeter/sidewall for %s" % (path, k))
    return t


def coefficients(t):
    """Lookup functions on the parsed rules."""
    ov = t["overlap"]

    def overlap(upper, lower):           # aF/um2 of upper's area over lower
        if lower == "well":
            return ov.get((upper, "well"), t["areacap"].get(upper, 0.0))
        return ov.get((upper, lower), 0.0)

    def mult(a, b):                       # k of the pair (1/um), either order
        return FRINGE_K * (ov.get((a, b)) or ov.get((b, a)) or 0.0)

    return overlap, mult


# ---- layout, nets ------------------------------------------------------------------------
def load(gds, top):
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:
        die("cannot read %s (%s)" % (gds, str(e).splitlines()[0]))
    cell = ly.cell(top)
    if cell is None:
        die("%s has no cell %s" % (gds, top))
    ly.flatten(cell.cell_index(), -1, True)
    return ly, cell


def texts(ly, cell):
    """Labels of a layout: (name, classes, x, y) in dbu."""
    out = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        cls = TEXTS.get((info.layer, info.datatype))
        if not cls:
            continue
        for s in cell.shapes(li).each():
            if s.is_text():
                d = s.text.trans.disp
                out.append((s.text.string, cls, d.x, d.y))
    return out


def pins(path, dbu):
    out = []
    try:
        lines = open(path).read().split("\n")
    except OSError as e:
        die("cannot read pins %s (%s)" % (path, e.strerror))
    for line in lines:
        w = line.split()
        if len(w) != 6:
            continue
        if w[1] not in PINLAYER:
            die("%s: unknown layer %s" % (path, w[1]))
        x = (float(w[2]) + float(w[4])) / 2 / dbu
        y = (float(w[3]) + float(w[5])) / 2 / dbu
        out.append((w[0], PINLAYER[w[1]], int(round(x)), int(round(y))))
    return out


def nets_of(ly, cell):
    """Connectivity (KLayout's LayoutToNetlist, one thread): per class the rectangles
    (x1, y1, x2, y2, class, net) in dbu; the substrate's net id."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    if hasattr(l2n, "threads"):
        l2n.threads = 1
    R = {}
    for name, (l, d) in GDS.items():
        i = ly.find_layer(l, d)
        R[name] = l2n.make_layer(i, name) if i is not None else l2n.make_layer(name)
    # the substrate: a box around the layout, less the wells
    box = cell.bbox().enlarged(int(round(20 / ly.dbu)), int(round(20 / ly.dbu)))
    bl = ly.layer()
    cell.shapes(bl).insert(box)
    subbox = l2n.make_layer(bl, "subbox")
    D = {"sd": R["diff"] - R["poly"], "ntap": R["tap"] & R["nwell"],
         "ptap": R["tap"] - R["nwell"], "ipw": R["dnwell"] - R["nwell"]}
    D["sub"] = subbox - R["nwell"] - R["dnwell"]
    for k, r in D.items():
        l2n.register(r, k)
    conductors = ["poly", "nwell", "dnwell", "licon", "li", "mcon", "m1", "via", "m2", "via2", "m3",
                  "via3", "m4", "via4", "m5"]
    for k in conductors:
        l2n.connect(R[k])
    for k in ("sd", "ntap", "ptap", "ipw", "sub"):
        l2n.connect(D[k])
    for a, b in (("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "m1"), ("m1", "via"),
                 ("via", "m2"), ("m2", "via2"), ("via2", "m3"), ("m3", "via3"), ("via3", "m4"),
                 ("m4", "via4"), ("via4", "m5"), ("nwell", "dnwell")):
        l2n.connect(R[a], R[b])
    for a, b in (("sd", "licon"), ("ntap", "licon"), ("ptap", "licon"), ("ntap", "nwell"),
                 ("ptap", "ipw"), ("ptap", "sub")):
        l2n.connect(D[a], R[b] if b in R else D[b])
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell.name)
    di = ly.find_layer(*GDS["diff"])
    diffflat = db.Region(cell.begin_shapes_rec(di)) if di is not None else db.Region()
    # per class, the pieces of each net (poly is split into gate and the rest here)
    sources = {"poly": [R["poly"]], "diff": [D["sd"], D["ntap"], D["ptap"]],
               "nwell": [R["nwell"]], "dnw": [R["dnwell"]], "ipw": [D["ipw"]], "li": [R["li"]],
               "m1": [R["m1"]], "m2": [R["m2"]], "m3": [R["m3"]], "m4": [R["m4"]], "m5": [R["m5"]]}
    rects = []
    nonmanhattan = 0
    sub = None
    ids = {}
    nets = list(circ.each_net()) if circ else []
    for n in nets:
        nid = len(ids)
        ids[n.cluster_id] = nid
        if not l2n.shapes_of_net(n, D["sub"], True).is_empty():
            sub = nid
        for cls, srcs in sources.items():
            reg = db.Region()
            for s in srcs:
                reg += l2n.shapes_of_net(n, s, True)
            if reg.is_empty():
                continue
            parts = [(cls, reg)] if cls != "poly" else [("poly", reg - diffflat), ("gate", reg & diffflat)]
            for c, r in parts:
                for p in r.merged().each():
                    for tz in p.decompose_trapezoids():
                        b = tz.bbox()
                        if not tz.is_box():
                            nonmanhattan += 1
                        rects.append((b.left, b.bottom, b.right, b.top, c, nid))
    if sub is None:
        sub = len(ids)
        ids["sub"] = sub
    return rects, sub, len(ids), nonmanhattan


# ---- geometry helpers ------------------------------------------------------------------
class Index:
    """Rectangles of some classes, for point probes."""

    def __init__(self, rects, step=2000):
        self.step = step
        self.cells = {}
        for r in rects:
            for gx in range(r[0] // step, r[2] // step + 1):
                for gy in range(r[1] // step, r[3] // step + 1):
                    self.cells.setdefault((gx, gy), []).append(r)

    def at(self, x, y, classes):
        found = []
        for r in self.cells.get((x // self.step, y // self.step), []):
            if r[4] in classes and r[0] <= x <= r[2] and r[1] <= y <= r[3]:
                found.append(r)
        return found


def slabs(rects):
    """Cut every rectangle at every y where any rectangle starts or ends.  Returns the
    slab boundaries and, per slab and plane, the sorted x intervals (x1, x2, class, net),
    touching pieces of one class and net merged."""
    ys = sorted(set([r[1] for r in rects] + [r[3] for r in rects]))
    yi = dict((y, i) for i, y in enumerate(ys))
    S = [[[] for _ in range(9)] for _ in range(max(0, len(ys) - 1))]
    for x1, y1, x2, y2, cls, net in rects:
        p = PLANE[cls]
        for i in range(yi[y1], yi[y2]):
            S[i][p].append((x1, x2, cls, net))
    for row in S:
        for p in range(9):
            L = sorted(row[p])
            m = []
            for iv in L:
                if m and m[-1][2] == iv[2] and m[-1][3] == iv[3] and iv[0] <= m[-1][1]:
                    if iv[1] > m[-1][1]:
                        m[-1] = (m[-1][0], iv[1], iv[2], iv[3])
                else:
                    m.append(iv)
            row[p] = m
    return ys, S


def envelope(row, starts, planes, a, b):
    """Cover [a, b] by the conductors of the first plane (in the order given) present at
    each point: list of (x1, x2, class, net), class None where none is."""
    out = []
    todo = [(a, b)]
    for p in planes:
        L = row[p]
        if not L or not todo:
            continue
        st = starts[p]
        nt = []
        for u, v in todo:
            i = max(0, bisect.bisect_right(st, u) - 1)
            cur = u
            while i < len(L) and L[i][0] < v:
                x1, x2, cls, net = L[i]
                if x2 > cur:
                    if x1 > cur:
                        nt.append((cur, x1))
                        cur = x1
                    hi = min(x2, v)
                    out.append((cur, hi, cls, net))
                    cur = hi
                i += 1
            if cur < v:
                nt.append((cur, v))
        todo = nt
    for u, v in todo:
        out.append((u, v, None, None))
    return out


# ---- the estimate ------------------------------------------------------------------------
class Caps:
    def __init__(self, sub):
        self.sub = sub
        self.pair = {}
        self.part = {}

    def add(self, a, b, c, part):
        if a == b or b is None or c == 0:
            return
        k = (a, b) if a < b else (b, a)
        self.pair[k] = self.pair.get(k, 0.0) + c
        for n in (a, b):
            d = self.part.setdefault(n, {})
            d[part] = d.get(part, 0.0) + c


def estimate(rects, sub, tech, dbu):
    overlap, mult = coefficients(tech)
    ac, pm, sw, so = tech["areacap"], tech["perim"], tech["sidewall"], tech["sideov"]
    H = tech["halo"]
    um = dbu
    caps = Caps(sub)

    def F(k, t):
        return TWO_PI * math.atan(k * t)

    def one_pass(rects, area):
        ys, S = slabs(rects)
        for i, row in enumerate(S):
            h = (ys[i + 1] - ys[i]) * um
            starts = [[iv[0] for iv in row[p]] for p in range(9)]
            if area:
                # areas: each own-capacitance class over the nearest conductor below
                for p in range(2, 9):
                    down = list(range(p - 1, 0, -1))
                    for x1, x2, cls, net in row[p]:
                        if cls not in EDGE:
                            continue
                        for a, b, lc, ln in envelope(row, starts, down, x1, x2):
                            A = (b - a) * um * h
                            if lc is None:
                                caps.add(net, sub, ac[cls] * A, "area")
                            else:
                                caps.add(net, ln, overlap(cls, RULEKEY[lc]) * A, "area")
                # wells: nwell and the isolated p-well over the deep nwell, deep nwell
                for x1, x2, cls, net in row[1]:
                    for a, b, lc, ln in envelope(row, starts, [0], x1, x2):
                        A = (b - a) * um * h
                        if cls == "nwell":
                            caps.add(net, sub if lc is None else ln, ac.get("nwell", 0.0) * A, "well")
                        elif lc is not None:
                            caps.add(net, ln, tech["overlap"].get(("pwell", "dnw"), 0.0) * A, "well")
                for x1, x2, cls, net in row[0]:
                    caps.add(net, sub, ac.get("dnw", 0.0) * (x2 - x1) * um * h, "well")
            # edges: poly (merged with its gates, not where diffusion is outside), li1, metals
            for p in range(2, 9):
                if p == 2:
                    E = []
                    for iv in row[2]:
                        if iv[2] not in ("poly", "gate"):
                            continue
                        if E and E[-1][3] == iv[3] and iv[0] <= E[-1][1]:
                            E[-1] = (E[-1][0], max(E[-1][1], iv[1]), "poly", iv[3])
                        else:
                            E.append((iv[0], iv[1], "poly", iv[3]))
                    diffends = set(iv[1] for iv in row[2] if iv[2] == "diff")
                    diffstarts = set(iv[0] for iv in row[2] if iv[2] == "diff")
                else:
                    E = row[p]
                    diffends = diffstarts = ()
                down = list(range(p - 1, 0, -1))
                up = list(range(p + 1, 9))
                for j, (x1, x2, cls, net) in enumerate(E):
                    for d in (1, -1):
                        e = x2 if d == 1 else x1
                        if e in (diffstarts if d == 1 else diffends):
                            continue        # a gate's edge: the device's
                        caps.add(net, sub, pm[cls] * h, "fringe")
                        k0 = FRINGE_K * ac[cls]
                        nb = E[j + 1] if d == 1 and j + 1 < len(E) else (E[j - 1] if d == -1 and j > 0 else None)
                        s = None
                        if nb is not None:
                            s = ((nb[0] - e) if d == 1 else (e - nb[1])) * um
                            if s > H + 1e-9:
                                s = None
                        if s is not None:
                            if nb[3] != net:
                                v, off = sw[cls]
                                caps.add(net, nb[3], v * h / (s + off) / 2, "side")
                            caps.add(net, sub, -pm[cls] * h * (1 - F(k0, s)), "fringe")
                            D = s
                        else:
                            D = H
                        lo, hi = (e, e + D / um) if d == 1 else (e - D / um, e)
                        # fringe onto conductors below (taken off the substrate's share)
                        # and above (the substrate's share stays)
                        for side, below in ((down, True), (up, False)):
                            for a, b, oc, on in envelope(row, starts, side, lo, hi):
                                if oc is None:
                                    continue
                                t1, t2 = ((a - e) * um, (b - e) * um) if d == 1 else ((e - b) * um, (e - a) * um)
                                key = RULEKEY[oc]
                                caps.add(net, on, so.get((cls, key), 0.0) * h * (F(mult(cls, key), t2) - F(mult(cls, key), t1)), "fringe")
                                if below:
                                    caps.add(net, sub, -pm[cls] * h * (F(k0, t2) - F(k0, t1)), "fringe")

    one_pass(rects, True)
    one_pass([(r[1], r[0], r[3], r[2], r[4], r[5]) for r in rects], False)
    return caps


# ---- names ---------------------------------------------------------------------------------
GEN = re.compile(r"^([a-z0-9]+)_(n?[0-9]+)_(n?[0-9]+)#$")


def resolve(names, labels, rects, sub, scale, dbu):
    """Which net each netlist name is: a label, Magic's generated name, or VSUBS."""
    idx = Index(rects)
    bylabel = {}
    for name, classes, x, y in labels:
        if classes == ("pwell",):
            hits = idx.at(x, y, ("ipw",))
            nid = hits[0][5] if hits else sub
        else:
            hits = idx.at(x, y, classes)
            if not hits:
                continue
            nid = hits[0][5]
        bylabel.setdefault(name, set()).add(nid)
    res, why = {}, {}
    for nm in names:
        m = GEN.match(nm)
        if m:
            plane = PLANE_PREFIX.get(m.group(1))
            if plane is None:
                why[nm] = "unknown plane prefix '%s'" % m.group(1)
                continue
            x = float(m.group(2).replace("n", "-")) * scale / dbu
            y = float(m.group(3).replace("n", "-")) * scale / dbu
            px, py = int(round(x)) + 1, int(round(y)) + 1
            classes = [c for c, p in PLANE.items() if p == plane]
            hits = idx.at(px, py, classes)
            if hits:
                res[nm] = hits[0][5]
            elif plane == 1:
                res[nm] = sub
            else:
                why[nm] = "no %s shape at (%.3f, %.3f) um" % ("/".join(classes), px * dbu, py * dbu)
        elif nm in bylabel:
            if len(bylabel[nm]) > 1:
                why[nm] = "label on %d different nets" % len(bylabel[nm])
            else:
                res[nm] = next(iter(bylabel[nm]))
        elif nm == "VSUBS":
            res[nm] = sub
        else:
            why[nm] = "no label %s in the layout" % nm
    return res, why, bylabel


def lowleft(rects):
    """A readable place for each net: its lowest plane's lowest-leftmost rectangle."""
    best = {}
    for r in rects:
        k = (PLANE[r[4]], r[0], r[1])
        if r[5] not in best or k < best[r[5]][0]:
            best[r[5]] = (k, r[4])
    return best


def main():
    for k in ("gds", "top", "tech", "labels", "out"):
        if not ARGS.get(k):
            die("missing -rd %s=..." % k)
    scale = float(ARGS.get("scale") or 0.005)
    tech = read_tech(ARGS["tech"])
    ly, cell = load(ARGS["gds"], ARGS["top"])
    dbu = ly.dbu
    rects, sub, nnets, nonman = nets_of(ly, cell)
    labels = texts(ly, cell) if ARGS["labels"] == "gds" else pins(ARGS["labels"], dbu)
    names = []
    if ARGS.get("names"):
        names = [l.strip() for l in open(ARGS["names"]) if l.strip()]
    caps = estimate(rects, sub, tech, dbu)
    res, why, bylabel = resolve(names, labels, rects, sub, scale, dbu)
    ll = lowleft(rects)
    tot = {}
    for (a, b), c in caps.pair.items():
        tot[a] = tot.get(a, 0.0) + c
        tot[b] = tot.get(b, 0.0) + c
    nets = {}
    for nid in range(nnets):
        labs = sorted(n for n, s in bylabel.items() if nid in s)
        if nid in ll:
            (p, x, y), cls = ll[nid]
            place = "%s@%.3f,%.3f" % (cls, x * dbu, y * dbu)
        else:
            place = "substrate" if nid == sub else "-"
        nets[nid] = {"labels": labs, "place": place, "total": tot.get(nid, 0.0) / 1000.0,
                     "parts": dict((k, v / 1000.0) for k, v in caps.part.get(nid, {}).items())}
    json.dump({"substrate": sub, "nets": nets, "names": res, "unresolved": why, "nonmanhattan": nonman,
               "halo": tech["halo"],
               "pairs": [[a, b, c / 1000.0] for (a, b), c in sorted(caps.pair.items())]},
              open(ARGS["out"], "w"), indent=1, sort_keys=True)
    print("capest: %d nets, %d rectangles -> %s" % (nnets, len(rects), ARGS["out"]))


main()
