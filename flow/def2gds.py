# KLayout (klayout -b -r flow/def2gds.py -rd ...): merge a routed DEF with the cells' GDS.
#   -rd defin=FILE -rd lefs="tech.lef cells.lef ..." -rd gds="a.gds b.gds ..." -rd out=FILE
#   -rd island="X0 YVGND W we xd xo xn y0 dy" (optional, vb only): the island's deep nwell
#   and the nwell joining its end-caps' ring columns across VGND, drawn as
#   verify/island.tcl draws them (x0, shared VGND y, width from flow/pnr.tcl; the rest
#   from tcl/vb/bias.tcl)
# Every text of the cells is dropped (LVS sees only the block's pins: a well reaches a
# net only through taps and metal); the block's pins become labels on their layers.
import pya, re, sys, os
def fail(m):
    print("def2gds.py: " + m); sys.exit(1)
g = globals()
for v in ("defin", "lefs", "gds", "out"):
    if v not in g: fail(f"-rd {v}= is missing")
for f in [defin] + lefs.split() + gds.split():
    if not os.path.isfile(f): fail(f"no file {f}")
mapf = os.environ["PDK_ROOT"] + "/sky130A/libs.tech/klayout/tech/sky130A.map"
opt = pya.LoadLayoutOptions()
c = opt.lefdef_config
c.map_file = mapf
c.lef_files = lefs.split()
c.read_lef_with_def = False
c.produce_lef_pins = False
c.produce_obstructions = False
c.produce_cell_outlines = False
ly = pya.Layout()
ly.read(defin, opt)
top = ly.top_cell()
macros = [ci for ci in ly.each_cell() if ci.cell_index() != top.cell_index() and not ci.name.startswith("VIA_")]
names = {ci.name for ci in macros}
for ci in macros:
    ci.clear()
go = pya.LoadLayoutOptions()
go.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.OverwriteCell
have = set()
for f in gds.split():
    ly.read(f, go)
for ci in ly.each_cell():
    if ci.cell_index() == top.cell_index(): continue
    if ci.name in names and not ci.is_empty(): have.add(ci.name)
miss = sorted(n for n in names if n not in have)
if miss: fail("no GDS for " + " ".join(miss))
# Place the cells ourselves from the DEF COMPONENTS (lower-left of the LEF SIZE box and
# orientation): KLayout's reader offsets mirrored cells by their GDS bbox, which for
# our cells (rails past the row edge) is not the LEF box.
sizes = {}
for f in lefs.split():
    for mname, w, h in re.findall(r"MACRO (\S+)\n(?:(?!END \1).*\n)*?\s+SIZE ([\d.]+) BY ([\d.]+)", open(f).read()):
        sizes[mname] = (float(w), float(h))
txt0 = open(defin).read()
ddbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", txt0).group(1))
comps = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", txt0, re.S | re.M).group(1)
for inst in list(top.each_inst()):
    if inst.cell.name in names: inst.delete()
rot = {"N": (0, False), "S": (2, False), "FN": (2, True), "FS": (0, True),
       "W": (1, False), "E": (3, False), "FW": (1, True), "FE": (3, True)}
nplaced = 0
for cm in re.finditer(r"-\s+(\S+)\s+(\S+)[^;]*?\+ (?:PLACED|FIXED|FIRM|COVER) \( (-?\d+) (-?\d+) \) (\S+)", comps):
    iname, mname, x, y, o = cm.groups()
    if mname not in sizes: fail(f"no LEF SIZE for {mname}")
    if o not in ("N", "S", "FN", "FS"): fail(f"{iname}: orientation {o}")
    w, h = sizes[mname]
    x = int(x) / ddbu; y = int(y) / ddbu
    r, mirr = rot[o]
    # cell box (0,0)-(w,h) transformed, then moved so its lower-left is (x, y)
    t = pya.DCplxTrans(1.0, 90.0 * r, mirr, 0, 0)
    b = t * pya.DBox(0, 0, w, h)
    t = pya.DCplxTrans(1.0, 0, False, x - b.left, y - b.bottom) * t
    top.insert(pya.DCellInstArray(ly.cell(mname).cell_index(), t))
    nplaced += 1
# drop every text below the top; drop the top's texts too (pins are re-labelled below)
for li in ly.layer_indexes():
    for ci in ly.each_cell():
        for s in list(ci.shapes(li).each(pya.Shapes.STexts)): ci.shapes(li).erase(s)
# pin labels from the DEF PINS section
lab = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
dbu_def = None
txt = open(defin).read()
m = re.search(r"UNITS DISTANCE MICRONS (\d+)", txt); dbu_def = int(m.group(1))
pins = re.search(r"^PINS \d+ ;(.*?)^END PINS", txt, re.S | re.M).group(1)
for p in pins.split(";\n"):
    mn = re.search(r"-\s+(\S+)\s+\+\s+NET", p)
    ml = re.search(r"\+ LAYER (\S+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", p)
    mp = re.search(r"\+ (?:PLACED|FIXED|FIRM) \( (-?\d+) (-?\d+) \) (\S+)", p)
    if not (mn and ml and mp): continue
    name, layer = mn.group(1), ml.group(1)
    x = int(mp.group(1)) + (int(ml.group(2)) + int(ml.group(4))) // 2
    y = int(mp.group(2)) + (int(ml.group(3)) + int(ml.group(5))) // 2
    if layer not in lab: fail(f"pin {name} on unexpected layer {layer}")
    L = ly.layer(*lab[layer])
    top.shapes(L).insert(pya.Text(name, pya.Trans(pya.Point(round(x / dbu_def / ly.dbu), round(y / dbu_def / ly.dbu)))))
if "island" in g and island.strip():
    x0, yv, w, we, xd, xo, xn, y0, dy = map(float, island.split())
    um = lambda v: round(v / ly.dbu)
    box = lambda L, a, b, cc, d: top.shapes(ly.layer(*L)).insert(pya.Box(um(a), um(b), um(cc), um(d)))
    box((64, 18), x0 + we - xd, yv - dy, x0 + w - we + xd, yv + dy)
    box((64, 20), x0 + we - xo, yv - y0, x0 + we - xn, yv + y0)
    box((64, 20), x0 + w - we + xn, yv - y0, x0 + w - we + xo, yv + y0)
top.name = "vbblock"
ly.write(out + ".tmp.gds")
os.replace(out + ".tmp.gds", out)
print(f"PASS def2gds {out}: {len(names)} cells")
