#!/usr/bin/env python3
"""Bulk-driven cells (issue 11, cells/bd.list): one bench at 0.4 V for them and for the
cells they are compared with.

  sim/bd.py pex CELL MAGDIR OUTDIR    flat R+C extraction of a bd cell (sim.py's)
  sim/bd.py run CELL CORNER BUILD     bench one cell; bd_* cells: PASS/FAIL against the
                                      Verilog model; others (inv_lvt_1, nand2_lvt_1, kit
                                      inv_1 / nand2_1 as kit_inv_1 / kit_nand2_1): measured
  sim/bd.py damage CASE BUILD         tests/cases/bddamage/CASE.txt: the bench must fail
  sim/bd.py report BUILD OUT          reports/bulk_driven.md from BUILD/bd/sim/*/*.json

The bench (the same for every cell): VDD 0.4 V, 27 C, gmin 1e-15.  Each input is driven
by a cell of the same family (bd: extracted vb__bd_inv_1; lvt: extracted vb__inv_lvt_1;
kit: sky130_fd_sc_hd__inv_1 schematic) from an ideal source, through a 0 V probe that
measures the input (for bd cells: well) current; the output drives four inputs of that
driver.  bd cells: VGN = VPWR, VGP = VGND (the stated gate bias).  Every input
combination is walked up and back down, PERIOD per vector, sampled at 90 %.
Measured: tpd (DUT input at VDD/2 to output at VDD/2, mean over output transitions),
energy per output transition (the DUT's VPWR charge in the 90 % window after the edge
less its static current over that window, times VDD), static VPWR current (mean over the
vector samples; "leakage"), largest |input current| at the samples.
A bd cell passes when every output sample is the model's level (1 above 0.8 VDD, 0 below
0.2 VDD), every input reached its level, and every input current is below IIN_MAX.
Standard library only; the helpers of sim/sim.py are reused.
"""
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sim as S  # noqa: E402

ROOT = S.ROOT
VDD = 0.4
PERIOD = 2e-6
# The kit's hd cells (hvt pfet, standard nfet) take microseconds per stage at 0.4 V
# (an 11-stage hd inv_1 ring runs at 8.6 kHz there): the same bench, longer vectors.
PERIOD_OF = {"bd": PERIOD, "lvt": PERIOD, "kit": 100e-6}
EDGE = 20e-9
IIN_MAX = 1e-6      # a well input may draw at most 1 uA (forward junctions at <= 0.4 V)
CORNERS = ("tt", "ss")
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# cell -> (family, Verilog model cell, inputs)
CELLS = {
    "bd_inv_1": ("bd", "bd_inv_1", ["A"]),
    "bd_nand2_1": ("bd", "bd_nand2_1", ["A", "B"]),
    "bd_nor2_1": ("bd", "bd_nor2_1", ["A", "B"]),
    "bd_xor2_1": ("bd", "bd_xor2_1", ["A", "B"]),
    "inv_lvt_1": ("lvt", "inv_lvt_1", ["A"]),
    "nand2_lvt_1": ("lvt", "nand2_lvt_1", ["A", "B"]),
    "kit_inv_1": ("kit", "inv_1", ["A"]),
    "kit_nand2_1": ("kit", "nand2_1", ["A", "B"]),
}
FUNC = {"inv_1": lambda v: 1 - v["A"], "nand2_1": lambda v: 1 - (v["A"] & v["B"]),
        "nor2_1": lambda v: 1 - (v["A"] | v["B"]), "xor2_1": lambda v: v["A"] ^ v["B"]}


def die(msg):
    print("bd.py: " + msg, file=sys.stderr)
    sys.exit(2)


def kit_ports(name):
    path = os.path.join(os.environ.get("PDK_ROOT", ""), KIT_SPICE)
    if not os.path.exists(path):
        raise S.Fail("no kit netlist %s" % path)
    for line in open(path):
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == name:
            return path, w[2:]
    raise S.Fail("kit netlist has no %s" % name)


class Kit:
    """A kit cell from the hd spice netlist, with the same inst() as sim.Netlist."""

    def __init__(self, cell):
        self.name = "sky130_fd_sc_hd__" + cell
        self.path, self.ports = kit_ports(self.name)

    def inst(self, iname, nodes, pfx):
        return "%s %s %s" % (iname, " ".join(nodes.get(p, pfx + "_" + p.lower()) for p in self.ports), self.name)


def model_expect(cell, inputs, vecs, work, model=None):
    """Expected Y per vector from the cell's Verilog model in Icarus (with and without
    USE_POWER_PINS; bd power pins VPWR VGND VGN VGP)."""
    model = model or S.model_path(cell)
    ins, outs = S.model_pins(model, cell)
    if sorted(ins) != sorted(inputs) or outs != ["Y"]:
        raise S.Fail("model %s pins %s / %s, the bench wants %s / Y" % (cell, ins, outs, inputs))
    lines = ["`timescale 1ps / 1ps", "module tb;", "  supply1 vpwr;", "  supply0 vgnd;"]
    lines += ["  reg %s;" % p for p in inputs] + ["  wire Y;"]
    conns = ", ".join(".%s(%s)" % (p, p) for p in inputs + ["Y"])
    pp = ".VPWR(vpwr), .VGND(vgnd), .VGN(vpwr), .VGP(vgnd)" if cell.startswith("bd_") else \
         ".VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd)"
    lines += ["  vb__%s dut (%s" % (cell, conns), "`ifdef USE_POWER_PINS", "    , " + pp, "`endif", "  );",
              "  initial begin"]
    for k, v in enumerate(vecs):
        lines += ["    %s = 1'b%d;" % (p, v[p]) for p in inputs]
        lines += ["    #900 $display(\"V %d %%b\", Y);" % k, "    #100;"]
    lines += ["    $finish;", "  end", "endmodule"]
    tb = os.path.join(work, "tb.v")
    with open(tb, "w") as f:
        f.write("\n".join(lines) + "\n")
    got = []
    for defs in ([], ["-DUSE_POWER_PINS"]):
        exe = os.path.join(work, "tb%s.vvp" % ("_pp" if defs else ""))
        r = S.subprocess.run(["iverilog", "-g2005"] + defs + ["-o", exe, tb, model], capture_output=True, text=True)
        if r.returncode:
            raise S.Fail("iverilog: %s" % (r.stderr or r.stdout).strip().splitlines()[0])
        r = S.subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
        got.append([l.split()[2] for l in r.stdout.splitlines() if l.startswith("V ")])
    if got[0] != got[1] or len(got[0]) != len(vecs):
        raise S.Fail("the model of %s gave %s / %s" % (cell, got[0], got[1]))
    return got[0]


def bench(cell, corner, build, model=None):
    fam, mcell, inputs = CELLS[cell]
    per = PERIOD_OF[fam]
    lib = S.pdk_lib()
    work = os.path.abspath(os.path.join(build, "bd", "sim", corner, cell) if model is None else
                           os.path.join(build, "bd", "damage", os.path.splitext(os.path.basename(model))[0]))
    os.makedirs(work, exist_ok=True)
    n = len(inputs)
    codes = list(range(2 ** n)) + list(range(2 ** n - 2, -1, -1))
    vecs = [{p: (c >> (n - 1 - i)) & 1 for i, p in enumerate(inputs)} for c in codes]
    if fam == "kit":
        dut, drv = Kit(mcell), Kit("inv_1")
        inc = [".include \"%s\"" % dut.path]
        power = {"VPWR": "vdut", "VGND": "0", "VPB": "vdut", "VNB": "0"}
        dpower = {"VPWR": "vdd", "VGND": "0", "VPB": "vdd", "VNB": "0"}
    else:
        dcell = "bd_inv_1" if fam == "bd" else "inv_lvt_1"
        dut = S.Netlist(S.pex_path(build, cell), cell, "dut")
        drv = S.Netlist(S.pex_path(build, dcell), dcell, "vb__" + dcell)
        inc = []
        for net in (dut, drv):
            p = os.path.join(work, net.name + ".spice")
            with open(p, "w") as f:
                f.write(net.text)
            inc.append(".include \"%s\"" % p)
        if fam == "bd":
            power = {"VPWR": "vdut", "VGND": "0", "VGN": "vgn", "VGP": "0"}
            dpower = {"VPWR": "vdd", "VGND": "0", "VGN": "vgn", "VGP": "0"}
        else:
            power = {"VPWR": "vdut", "VGND": "0", "VPB": "vdut", "VNB": "0"}
            dpower = {"VPWR": "vdd", "VGND": "0", "VPB": "vdd", "VNB": "0"}
    deck = S.header(lib, corner, "bd bench %s %s" % (cell, corner)) + inc
    deck += ["Vdut vdut 0 %g" % VDD, "Vdd vdd 0 %g" % VDD, "Vgn vgn 0 %g" % VDD]
    stop = per * len(vecs)
    for p in inputs:
        pts = []
        for k, v in enumerate(vecs):
            lvl = (1 - v[p]) * VDD            # the driver inverts
            t = k * per
            pts += ["%.4e %g" % (t, lvl if k == 0 else (1 - vecs[k - 1][p]) * VDD), "%.4e %g" % (t + EDGE, lvl)]
        pts[0] = "0 %g" % ((1 - vecs[0][p]) * VDD)
        deck.append("Vs_%s s_%s 0 PWL(%s)" % (p, p, " ".join(pts)))
        deck.append(drv.inst("Xd_%s" % p, dict(dpower, A="s_" + p, Y="d_" + p), "nd_" + p))
        deck.append("Vp_%s d_%s in_%s 0" % (p, p, p))
    deck.append(dut.inst("Xdut", dict(power, Y="y", **{p: "in_" + p for p in inputs}), "ndut"))
    for k in range(4):
        deck.append(drv.inst("Xl%d" % k, dict(dpower, A="y"), "nl%d" % k))
    cols = ["v(y)"] + ["v(in_%s)" % p for p in inputs] + ["i(Vdut)"] + ["i(Vp_%s)" % p for p in inputs]
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "tran %g %g 0 %g" % (per / 2000, stop, per / 400),
             "wrdata %s %s" % (os.path.join(work, "wave.txt"), " ".join(cols)), ".endc"]
    S.spice(deck, work, "bench", lib)
    w = S.read_wrdata(os.path.join(work, "wave.txt"))
    ts = w["time"]
    y = w["v(y)"]
    idut = [-i for i in w["i(Vdut)"]]
    res = {"cell": cell, "corner": corner, "vectors": [], "fails": []}
    expect = model_expect(mcell, inputs, vecs, work, model) if fam == "bd" else \
        [str(FUNC[mcell.replace("_lvt", "")](v)) for v in vecs]
    tpd, energy, static, iin = [], [], [], 0.0
    for k, v in enumerate(vecs):
        t0, ts9 = k * per, k * per + 0.9 * per
        yv = S.at(ts9, ts, y)
        got = S.level(yv, VDD)
        st = S.at(ts9, ts, idut)
        static.append(st)
        row = {"k": k, "in": v, "y": round(yv, 4), "model": expect[k], "idd": st}
        for p in inputs:
            vi = S.at(ts9, ts, w["v(in_%s)" % p])
            if S.level(vi, VDD) != str(v[p]):
                res["fails"].append("vector %d: input %s at %.3f V, not %d" % (k, p, vi, v[p]))
            ii = S.at(ts9, ts, w["i(Vp_%s)" % p])
            row["i_" + p] = ii
            iin = max(iin, abs(ii))
        if got != expect[k]:
            res["fails"].append("vector %d %s: Y %.3f V (%s), model %s" % (
                k, "".join(str(v[p]) for p in inputs), yv, got, expect[k]))
        res["vectors"].append(row)
        if k and expect[k] != expect[k - 1]:
            ch = [p for p in inputs if v[p] != vecs[k - 1][p]][0]
            vin = w["v(in_%s)" % ch]
            ti = cross(ts, vin, VDD / 2, t0)
            to = cross(ts, y, VDD / 2, t0)
            if ti is not None and to is not None and to > ti:
                tpd.append(to - ti)
            q = integ(ts, idut, t0, ts9)
            energy.append(VDD * (q - st * (ts9 - t0)))
    res.update(tpd=mean(tpd), tpd_max=max(tpd) if tpd else None, energy=mean(energy),
               idd=mean(static), iin=iin, ntrans=len(tpd))
    with open(os.path.join(work, "result.json"), "w") as f:
        json.dump(res, f, indent=1)
    with open(os.path.join(work, "report.txt"), "w") as f:
        for r in res["vectors"]:
            f.write("%s\n" % r)
        f.write("\n".join(res["fails"]) + "\n")
    return res


def mean(xs):
    return sum(xs) / len(xs) if xs else None


def cross(ts, ys, lvl, t0):
    for i in range(1, len(ts)):
        if ts[i] <= t0:
            continue
        a, b = ys[i - 1] - lvl, ys[i] - lvl
        if a == 0 or a * b < 0:
            return ts[i - 1] + (ts[i] - ts[i - 1]) * (abs(a) / (abs(a) + abs(b)) if a else 0)
    return None


def integ(ts, ys, t0, t1):
    q = 0.0
    for i in range(1, len(ts)):
        a, b = max(ts[i - 1], t0), min(ts[i], t1)
        if b > a:
            q += (b - a) * (S.at(a, ts, ys) + S.at(b, ts, ys)) / 2
    return q


def run(cell, corner, build, model=None):
    if cell not in CELLS:
        die("unknown cell '%s' (known: %s)" % (cell, " ".join(CELLS)))
    if corner not in CORNERS:
        die("unknown corner '%s' (the bd bench runs %s)" % (corner, " ".join(CORNERS)))
    what = "bd-sim %s %s" % (corner, cell)
    try:
        r = bench(cell, corner, build, model)
    except S.Fail as e:
        print("FAIL %s: %s" % (what, e))
        return
    if CELLS[cell][0] != "bd":
        print("PASS %s: measured for the report (%d level faults), tpd %s, static %s" % (
            what, len(r["fails"]), eng(r["tpd"], "s"), eng(r["idd"], "A")))
    elif r["fails"]:
        print("FAIL %s: %s" % (what, "; ".join(r["fails"][:3])))
    elif r["iin"] > IIN_MAX:
        print("FAIL %s: input current %.3g A > %.0e A" % (what, r["iin"], IIN_MAX))
    else:
        print("PASS %s: tpd %s, %s per transition, static %s, input %s" % (
            what, eng(r["tpd"], "s"), eng(r["energy"], "J"), eng(r["idd"], "A"), eng(r["iin"], "A")))


def damage(case, build):
    """tests/cases/bddamage/CASE.txt: '# cell:', '# corner:', '# model-edit: OLD => NEW'
    (the cell's own model with OLD, which must occur once, replaced); the bench must fail."""
    what = "bd-damage %s" % case
    path = os.path.join(ROOT, "tests", "cases", "bddamage", case + ".txt")
    if not os.path.exists(path):
        die("no case %s" % path)
    h = dict(re.findall(r"^# (\w[\w-]*): *(.*)$", open(path).read(), re.M))
    cell, corner, edit = h.get("cell"), h.get("corner", "tt"), h.get("model-edit", "")
    if cell not in CELLS or CELLS[cell][0] != "bd" or " => " not in edit:
        die("%s needs '# cell:' (a bd cell) and '# model-edit: OLD => NEW'" % path)
    old, new = edit.split(" => ", 1)
    text = open(S.model_path(cell)).read()
    if text.count(old) != 1:
        print("FAIL %s: '%s' occurs %d times in verilog/%s.v" % (what, old, text.count(old), cell))
        return
    d = os.path.abspath(os.path.join(build, "bd", "damage"))
    os.makedirs(d, exist_ok=True)
    model = os.path.join(d, case + ".model.v")
    with open(model, "w") as f:
        f.write(text.replace(old, new))
    try:
        r = bench(cell, corner, build, model)
    except S.Fail as e:
        print("FAIL %s: the bench did not run (%s)" % (what, e))
        return
    if r["fails"]:
        print("PASS %s: caught (%s)" % (what, r["fails"][0]))
    else:
        print("FAIL %s: not caught, the damaged model matched" % what)


def eng(x, unit):
    if x is None:
        return "-"
    for f, p in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")):
        if abs(x) < f * 1000:
            return "%.3g %s%s" % (x / f, p, unit)
    return "%.3g %s" % (x, unit)


def report(build, out):
    rows = []
    for cell in CELLS:
        for c in CORNERS:
            p = os.path.join(build, "bd", "sim", c, cell, "result.json")
            if not os.path.exists(p):
                die("no result %s (run: make B=%s bd-sim)" % (p, build))
            rows.append(json.load(open(p)))
    area = {}
    for line in open(os.path.join(ROOT, "reports", "cells.md")):
        m = re.match(r"\|\s*(\S+)\s*\|.*?\|\s*([\d.]+) x ([\d.]+)", line)
        if m:
            area[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    L = ["# Bulk-driven cells at 0.4 V", "",
         "Generated by `make bd-report` (sim/bd.py, tcl/vb/bd.tcl); do not edit.", "",
         "The input drives the body: each input (and XOR2's internal !A, !B) owns an island,",
         "a deep nwell whose nwell and isolated p-well are both tied to that net through one",
         "li1 strip over a p-tap and an n-tap.  Gates are held at bias pins: every nfet gate on",
         "VGN, every pfet gate on VGP; the stated operating point is VGN = VPWR = 0.4 V,",
         "VGP = VGND.  Devices nfet_01v8_lvt / pfet_01v8_lvt, L 0.35.", "",
         "## Junctions at VDD = 0.4 V",
         "- p-well / nwell / deep nwell of an island: one node, never biased.",
         "- deep nwell / substrate: the input (0..0.4 V) against VGND: reverse or zero.",
         "- source/drain diodes: n+ (0..0.4 V) in a p-well at 0..0.4 V and p+ (0..0.4 V) in an",
         "  nwell at 0..0.4 V: forward bias at most VDD = 0.4 V, the mission's cap.  The input",
         "  current below is that forward current (and the well capacitance charge).", "",
         "## Bench",
         "Same bench for every row (sim/bd.py): VDD 0.4 V, 27 C, gmin 1e-15; each input driven",
         "by its family's inverter (bd: extracted bd_inv_1; lvt: extracted inv_lvt_1; kit:",
         "sky130_fd_sc_hd__inv_1 from the kit's schematic netlist) from an ideal source through",
         "a 0 V probe; output loaded with four inputs of that inverter; every input combination",
         "up and back down, %g us per vector (kit rows %g us: see below), sampled at 90 %%.  bd and" % (PERIOD * 1e6, PERIOD_OF["kit"] * 1e6),
         "lvt rows are Magic R+C",
         "extractions of our layout; kit rows are the kit's schematic netlists (no parasitics).",
         "tpd: DUT input at VDD/2 to output at VDD/2, mean over output transitions.  Energy: the",
         "DUT's VPWR charge in the 90 % window after an edge, less its static current, x VDD.",
         "Static: mean DUT VPWR current over the vector samples (bd cells draw it by design:",
         "both devices are always on, the body only moves their thresholds).  Input: largest",
         "|current| into an input pin at a sample (for bd cells, the well current).", "",
         "| cell | corner | result | Y low / high (V) | tpd (ns) | energy (fJ) | static (nA) | input (nA) |",
         "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lo = max([v["y"] for v in r["vectors"] if v["model"] == "0"] or [0])
        hi = min([v["y"] for v in r["vectors"] if v["model"] == "1"] or [0])
        ok = "pass" if not r["fails"] and r["iin"] <= IIN_MAX else \
            "FAIL" if CELLS[r["cell"]][0] == "bd" else "no swing"
        f = lambda x, s: "-" if x is None else "%.3g" % (x * s)
        L.append("| %s | %s | %s | %.3f / %.3f | %s | %s | %s | %s |" % (
            r["cell"], r["corner"], ok, lo, hi, f(r["tpd"], 1e9), f(r["energy"], 1e15),
            f(r["idd"], 1e9), f(r["iin"], 1e9)))
    L += ["", "Kit rows use %g us per vector: the hd cells (hvt pfet) need microseconds per" % (PERIOD_OF["kit"] * 1e6),
          "stage at 0.4 V (DESIGN-FACTS.md: an 11-stage hd inv_1 ring at 8.6 kHz).  A row marked",
          "\"no swing\" did not reach its levels within that time.",
          "", "## Area", "",
          "bd cells are 3-row (12.24 um) macros, not row cells: each deep nwell keeps 3.17 um",
          "(half of dnwell.3 6.30, + 0.02) from every cell edge, so bd cells abut on any side.",
          "", "| cell | size (um) | area (um2) | against |", "|---|---|---|---|"]
    for cell, ref in (("bd_inv_1", "inv_1"), ("bd_nand2_1", "nand2_1"), ("bd_nor2_1", "nor2_1"),
                      ("bd_xor2_1", "nand2_1")):
        w, h = magsize(build, cell)
        rw, rh = area.get(ref, (0, 0))
        L.append("| %s | %.2f x %.2f | %.1f | %s %.2f x %.2f = %.1f um2: %.0fx |" % (
            cell, w, h, w * h, ref, rw, rh, rw * rh, (w * h) / (rw * rh) if rw else 0))
    L += ["", "Not run: sf / fs.  Both devices are always on, so the output levels are an n/p",
          "current ratio: schematic trials at sf and fs with VGN = VPWR, VGP = VGND give no",
          "logic swing; VGN / VGP are pins so a skewed die can be trimmed (schematic, sf:",
          "VGN 0.30-0.32 V restores the inverter)."]
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(tmp, out)


def magsize(build, cell):
    t = open(os.path.join(build, "mag", "vb__%s.mag" % cell)).read()
    ma, mb = map(int, re.search(r"magscale (\d+) (\d+)", t).groups())
    a, b, c, d = map(int, re.search(r"FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", t).groups())
    u = 0.01 * ma / mb
    return (c - a) * u, (d - b) * u


def main(argv):
    if len(argv) == 5 and argv[1] == "pex":
        # sim.py pex, for cells of cells/bd.list (sim.py knows cells.list only)
        if argv[2] not in CELLS or CELLS[argv[2]][0] != "bd":
            die("unknown bd cell '%s'" % argv[2])
        S.pex_cell(argv[2], argv[3], argv[4])
    elif len(argv) == 5 and argv[1] == "run":
        run(argv[2], argv[3], argv[4])
    elif len(argv) == 4 and argv[1] == "damage":
        damage(argv[2], argv[3])
    elif len(argv) == 4 and argv[1] == "report":
        report(argv[2], argv[3])
    else:
        die("usage: sim/bd.py run CELL CORNER BUILD | report BUILD OUT")


if __name__ == "__main__":
    main(sys.argv)
