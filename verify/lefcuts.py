# KLayout (klayout -b -r verify/lefcuts.py -rd lef=IN.lef -rd gds="a.gds ..." -rd out=OUT.lef):
# the cell LEF with every contact cut of the cell's layout (mcon, via, via2, read from its
# GDS) added as OBS on its cut layer.  Magic's `lef write` leaves cuts out; a router that
# does not see them drops an L1M1 via onto a pin's li1 beside the cell's own mcon
# (mcon.1/mcon.2 in the merged GDS: e.g. vb__mux2_1 A0/A1, whose li1 contact column lies
# under the pin's met1).  The cuts only add obstructions: nothing is removed.
# IN and OUT may be the same file (written through OUT.tmp).
import pya, re, sys, os
def fail(m):
    print("lefcuts.py: " + m); sys.exit(1)
g = globals()
for v in ("lef", "gds", "out"):
    if v not in g: fail(f"-rd {v}= is missing")
for f in [lef] + gds.split():
    if not os.path.isfile(f): fail(f"no file {f}")
# LEF cut layer: GDS (layer, datatype); verify/lefpins.py checks the LEF against the same
cuts = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44)}
ly = pya.Layout()
for f in gds.split():
    ly.read(f)
txt = open(lef).read()
def add(m):
    name, body = m.group(1), m.group(2)
    ci = ly.cell(name)
    if ci is None: fail(f"no GDS cell {name} for LEF macro {name}")
    if re.search(r"^\s+LAYER (mcon|via|via2) ;", body, re.M):
        fail(f"{name} already has cut shapes in {lef}")
    lines = []
    for lname, L in cuts.items():
        li = ly.find_layer(*L)
        if li is None: continue
        reg = pya.Region(ci.begin_shapes_rec(li)).merged()
        rects = [p.bbox() for p in reg.each()]
        if rects:
            lines.append(f"      LAYER {lname} ;")
            for b in rects:
                d = ly.dbu
                lines.append(f"        RECT {b.left*d:.3f} {b.bottom*d:.3f} {b.right*d:.3f} {b.top*d:.3f} ;")
    if not lines:
        return m.group(0)
    add_txt = "\n".join(lines) + "\n"
    if re.search(r"^  OBS\n", body, re.M):
        body = re.sub(r"^  END\n(?![\s\S]*^  END\n)", add_txt + "  END\n", body, flags=re.M)
    else:
        body += "  OBS\n" + add_txt + "  END\n"
    return f"MACRO {name}\n{body}END {name}"
new, n = re.subn(r"^MACRO (\S+)\n(.*?)^END \1", add, txt, flags=re.S | re.M)
if n == 0: fail(f"no MACRO in {lef}")
open(out + ".tmp", "w").write(new)
os.replace(out + ".tmp", out)
print(f"lefcuts {out}: {n} macros")
