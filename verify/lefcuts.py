# KLayout (klayout -b -r verify/lefcuts.py -rd lef=IN.lef -rd gds="a.gds ..." -rd out=OUT.lef):
# the cell LEF with every contact cut of the cell's layout (mcon, via, via2, read from its
# GDS) added as OBS on its cut layer.  Magic's `lef write` leaves cuts out; a router that
# does not see them drops an L1M1 via onto a pin's li1 beside the cell's own mcon
# (mcon.1/mcon.2 in the merged GDS: e.g. vb__mux2_1 A0/A1, whose li1 contact column lies
# under the pin's met1).  The cuts only add obstructions: nothing is removed.
# IN and OUT may be the same file (written through OUT.tmp).
import pya, re, sys, os

# LEF cut layer: GDS (layer, datatype); verify/lefpins.py checks the LEF against these
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44)}


def fail(m):
    print("lefcuts.py: " + m)
    sys.exit(1)


def with_cuts(lef, gds):
    """The text of LEF with each macro's cuts from the GDS files added as OBS."""
    ly = pya.Layout()
    for f in gds:
        ly.read(f)

    def add(m):
        name, body = m.group(1), m.group(2)
        ci = ly.cell(name)
        if ci is None: fail(f"no GDS cell {name} for LEF macro {name}")
        if re.search(r"^\s+LAYER (%s) ;" % "|".join(CUTS), body, re.M):
            fail(f"{name} already has cut shapes in {lef}")
        lines = []
        for lname, L in CUTS.items():
            li = ly.find_layer(*L)
            if li is None: continue
            rects = [p.bbox() for p in pya.Region(ci.begin_shapes_rec(li)).merged().each()]
            if rects:
                d = ly.dbu
                lines.append(f"      LAYER {lname} ;")
                lines += [f"        RECT {b.left*d:.3f} {b.bottom*d:.3f} {b.right*d:.3f} {b.top*d:.3f} ;" for b in rects]
        if not lines:
            return m.group(0)
        add_txt = "\n".join(lines) + "\n"
        if re.search(r"^  OBS\n", body, re.M):
            body = re.sub(r"^  END\n(?![\s\S]*^  END\n)", add_txt + "  END\n", body, flags=re.M)
        else:
            body += "  OBS\n" + add_txt + "  END\n"
        return f"MACRO {name}\n{body}END {name}"
    new, n = re.subn(r"^MACRO (\S+)\n(.*?)^END \1", add, open(lef).read(), flags=re.S | re.M)
    if n == 0: fail(f"no MACRO in {lef}")
    return new, n


if __name__ == "__main__":
    g = globals()
    for v in ("lef", "gds", "out"):
        if v not in g: fail(f"-rd {v}= is missing")
    for f in [g["lef"]] + g["gds"].split():
        if not os.path.isfile(f): fail(f"no file {f}")
    text, n = with_cuts(g["lef"], g["gds"].split())
    open(g["out"] + ".tmp", "w").write(text)
    os.replace(g["out"] + ".tmp", g["out"])
    print(f"lefcuts {g['out']}: {n} macros")
