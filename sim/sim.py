#!/usr/bin/env python3
"""make sim: every cell, simulated from Magic's parasitic extraction in ngspice, checked
against its Verilog model run in Icarus on the same vectors.

  sim/sim.py pex CELL MAGDIR OUTDIR           extract vb__CELL (flat; R+C if it has devices),
                                              or hd_inv_1 / hd_nand2_1 from the kit's GDS
  sim/sim.py run CELL CORNER BUILD            the cell's check (kind from sim/sim.cfg)
  sim/sim.py hyst CELL CORNER BUILD           the hysteresis bench
  sim/sim.py damage CASE BUILD                tests/cases/simdamage/CASE: the check must fail
  sim/sim.py badinput CASE BUILD              bad input must stop with a one-line error
  sim/sim.py vectors [CELL...]                print every cell's vectors and expected outputs

Each check prints progress to its log and ends with one line "PASS ..." or "FAIL ...".
Standard library only.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CFG = os.path.join(ROOT, "sim", "sim.cfg")
POWER = ("VPWR", "VGND", "VPB", "VNB")
KINDS = ("logic", "tie", "tap", "fill", "decap", "ternary")
TEMP = 27          # every bench runs at 27 C (.temp set explicitly)
LOAD_FANOUT = 4    # each output drives four input pins of the driver cell
HI, LO = 0.8, 0.2  # logic levels: 1 above 0.8 VDD, 0 below 0.2 VDD, else X
# Ternary cells: levels 0 / 1 / 2 = 0 / VDD/2 / VDD, carried in the Verilog model on a
# 2-bit thermometer code per pin (2'b00 / 2'b01 / 2'b11; 2'b10 is no level).
TERNARY_CODE = {0: 0b00, 1: 0b01, 2: 0b11}
TERNARY_PERIOD = 40e-9  # time per input level (ideal source, edge period/40)
RAIL_BAND = 0.1         # levels 0 and 2: within 0.1 VDD of the rail unless sim.cfg says lo=/hi=
# How the library reads a ternary output: below VDD/4 level 0, above 3 VDD/4 level 2, in
# between level 1 (the VTC thresholds of sim/bench.py).  Every band sim/sim.cfg states
# lies inside the reading of its own level: a band that admits another level claims
# nothing.
READ_0, READ_2 = 0.25, 0.75
SETTLE_MAX = 0.01       # ternary: the output may move at most 10 mV from 70 % to 90 % of a period
IDLE_MAX = 1e-6    # static supply current allowed at a sample point (A)
LEAK_MAX = 1e-9    # tap/fill/decap: current allowed between rails at 1.8 V (A)


class Bad(Exception):
    """Bad input: reported as one line, exit 2."""


class Fail(Exception):
    """The check ran and found a fault."""


def die(msg):
    print("error: " + msg, file=sys.stderr)
    sys.exit(2)


def need(tool):
    if shutil.which(tool) is None:
        raise Bad("%s is not on PATH (needed by make sim)" % tool)


def cells_list():
    out = []
    with open(os.path.join(ROOT, "cells", "cells.list")) as f:
        for line in f:
            line = line.split("#", 1)[0].split()
            if line:
                out.append(line[0])
    return out


def check_cell(cell):
    if cell not in cells_list():
        raise Bad("unknown cell '%s' (not in cells/cells.list)" % cell)


def structure_cells():
    """Cells of the test structures' own list (cells/array.list): extracted, not walked."""
    out = []
    p = os.path.join(ROOT, "cells", "array.list")
    if os.path.exists(p):
        for line in open(p):
            line = line.split("#", 1)[0].split()
            if line:
                out.append(line[0])
    return out


def pdk_lib():
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk:
        raise Bad("PDK_ROOT is not set (the folder that holds sky130A)")
    lib = os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.exists(lib):
        raise Bad("PDK_ROOT=%s has no %s" % (pdk, lib))
    return lib


def corners(lib):
    with open(lib) as f:
        return [m.group(1) for m in re.finditer(r"^\.lib\s+(\S+)", f.read(), re.M)]


def check_corner(corner):
    lib = pdk_lib()
    if corner not in corners(lib):
        raise Bad("unknown corner '%s' (sky130.lib.spice has %s)" % (corner, " ".join(corners(lib))))
    return lib


def si(text):
    """'4n' -> 4e-9, '1.8' -> 1.8"""
    m = re.fullmatch(r"([0-9.eE+-]+)\s*([afpnumkKM]?)", text.strip())
    if not m:
        raise Bad("not a number: '%s'" % text)
    mult = {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "K": 1e3, "M": 1e6}[m.group(2)]
    return float(m.group(1)) * mult


# ---- configuration -----------------------------------------------------------------
def config(cell, override=None):
    """The cell's line of sim/sim.cfg (or OVERRIDE, a line without the cell name, from a
    damage case), with defaults filled in."""
    cfg = {"kind": "logic", "vdd": [1.8], "period": None, "drv": "inv_1", "vectors": None,
           "hyst": False, "hmin": 0.1, "cmin": None, "bias": [0.0], "mid": None, "lo": None,
           "hi": None}
    lines = open(CFG).read().splitlines() if override is None else [cell + " " + override]
    for n, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words or words[0] != cell:
            continue
        if len(words) < 2 or words[1] not in KINDS:
            raise Bad("sim/sim.cfg line %d: kind must be one of %s" % (n, " ".join(KINDS)))
        cfg["kind"] = words[1]
        for w in words[2:]:
            k, _, v = w.partition("=")
            if k == "hyst" and not v:
                cfg["hyst"] = True
            elif k == "vdd":
                cfg["vdd"] = [si(x) for x in v.split(",")]
            elif k == "period":
                cfg["period"] = [si(x) for x in v.split(",")]
            elif k in ("drv", "vectors"):
                cfg[k] = v
            elif k in ("hmin", "cmin"):
                cfg[k] = si(v)
            elif k in ("bias", "lo", "hi"):
                cfg[k] = [si(x) for x in v.split(",")]
            elif k == "mid":
                cfg[k] = []
                for x in v.split(","):
                    lo, sep, hi = x.partition("-")
                    if not sep:
                        raise Bad("sim/sim.cfg line %d: mid wants LO-HI, got '%s'" % (n, x))
                    cfg[k].append((si(lo), si(hi)))
            else:
                raise Bad("sim/sim.cfg line %d: unknown option '%s'" % (n, w))
    if cfg["period"] is None:
        cfg["period"] = [(TERNARY_PERIOD if cfg["kind"] == "ternary" else 4e-9)] * len(cfg["vdd"])
    if cfg["kind"] == "ternary":
        if len(cfg["vdd"]) != 1:
            raise Bad("sim/sim.cfg: %s: a ternary cell is checked at one supply" % cell)
        nb = len(cfg["bias"])
        vdd = cfg["vdd"][0]
        for k, dflt in (("lo", RAIL_BAND * vdd), ("hi", vdd - RAIL_BAND * vdd)):
            cfg[k] = cfg[k] or [dflt] * nb
        for k in ("lo", "hi", "mid"):
            if cfg[k] is not None and len(cfg[k]) != nb:
                raise Bad("sim/sim.cfg: %s has %d bias values but %d %s bands"
                          % (cell, nb, len(cfg[k]), k))
        r0, r2 = READ_0 * vdd, READ_2 * vdd
        for k, b in enumerate(cfg["bias"]):
            where = "%s at bias %+g V" % (cell, b)
            if not cfg["lo"][k] < r0:
                raise Bad("sim/sim.cfg: %s: level-0 band <= %g V reaches %g V, where an output "
                          "no longer reads as level 0" % (where, cfg["lo"][k], r0))
            if not cfg["hi"][k] > r2:
                raise Bad("sim/sim.cfg: %s: level-2 band >= %g V reaches %g V, where an output "
                          "no longer reads as level 2" % (where, cfg["hi"][k], r2))
            if cfg["mid"]:
                lo, hi = cfg["mid"][k]
                if not r0 < lo <= hi < r2:
                    raise Bad("sim/sim.cfg: %s: mid band %g-%g V is not inside %g-%g V, where "
                              "an output reads as level 1" % (where, lo, hi, r0, r2))
    if len(cfg["period"]) != len(cfg["vdd"]):
        raise Bad("sim/sim.cfg: %s has %d supplies but %d periods"
                  % (cell, len(cfg["vdd"]), len(cfg["period"])))
    return cfg


# ---- the Verilog model ---------------------------------------------------------------
def model_path(cell):
    return os.path.join(ROOT, "verilog", cell + ".v")


def model_pins(path, cell):
    """(inputs, outputs) of module vb__CELL, in declaration order, power pins left out."""
    ins, outs, _ = model_ports(path, cell)
    return ins, outs


def model_ports(path, cell):
    """(inputs, outputs, widths): as model_pins, and each pin's bit width."""
    if not os.path.exists(path):
        raise Fail("no Verilog model %s" % os.path.relpath(path, ROOT))
    text = open(path).read()
    text = re.sub(r"//[^\n]*", "", text)
    m = re.search(r"\bmodule\s+vb__%s\b(.*?)\bendmodule\b" % re.escape(cell), text, re.S)
    if not m:
        raise Fail("%s has no module vb__%s" % (os.path.relpath(path, ROOT), cell))
    body = re.sub(r"`ifdef\s+USE_POWER_PINS.*?`(else|endif)", "", m.group(1), flags=re.S)
    pins = {"input": [], "output": []}
    widths = {}
    for d in re.finditer(r"\b(input|output)\b\s*(?:wire|reg)?\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?([^;]*);", body):
        w = abs(int(d.group(2)) - int(d.group(3))) + 1 if d.group(2) else 1
        for p in d.group(4).split(","):
            p = p.strip()
            if p:
                pins[d.group(1)].append(p)
                widths[p] = w
    return pins["input"], pins["output"], widths


def schematic_pins(cell):
    path = os.path.join(ROOT, "netlists", cell + ".spice")
    if not os.path.exists(path):
        raise Fail("no schematic netlists/%s.spice" % cell)
    for line in open(path):
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == "vb__" + cell:
            return [p for p in w[2:] if "=" not in p]
    raise Fail("netlists/%s.spice has no .subckt vb__%s" % (cell, cell))


def same_pins(cell, ins, outs):
    sig = [p for p in schematic_pins(cell) if p not in POWER]
    if sorted(ins + outs) != sorted(sig):
        raise Fail("model pins %s differ from netlists/%s.spice pins %s"
                   % (" ".join(ins + outs), cell, " ".join(sig)))


# ---- vectors -------------------------------------------------------------------------
def vectors(cell, cfg, inputs):
    """List of dicts input -> 0/1, applied in order."""
    if cfg["vectors"]:
        path = os.path.join(ROOT, "sim", "vectors", cfg["vectors"] + ".vec")
        if not os.path.exists(path):
            raise Bad("sim/sim.cfg: %s names vectors '%s' but there is no %s"
                      % (cell, cfg["vectors"], os.path.relpath(path, ROOT)))
        rows = [l.split("#", 1)[0].split() for l in open(path)]
        rows = [r for r in rows if r]
        names, rows = rows[0], rows[1:]
        if sorted(names) != sorted(inputs):
            raise Fail("%s names inputs %s, the model has %s" % (path, names, inputs))
        return [dict(zip(names, (int(x) for x in r))) for r in rows]
    n = len(inputs)
    codes = list(range(2 ** n)) + list(range(2 ** n - 2, -1, -1))   # up, then back down
    if n == 0:
        codes = [0]
    return [{p: (c >> (n - 1 - i)) & 1 for i, p in enumerate(inputs)} for c in codes]


def run_model(model, cell, inputs, outputs, vecs, work, widths=None):
    """Expected outputs per vector from Icarus: list of dicts output -> '0'/'1'/'x'/'z'.
    Compiled with and without USE_POWER_PINS; both must agree."""
    need("iverilog")
    need("vvp")
    step = 1000                      # ps per vector in the model run
    lines = ["`timescale 1ps / 1ps", "module tb;", "  supply1 vpwr;", "  supply0 vgnd;"]
    rng = lambda p: "[%d:0] " % (widths[p] - 1) if widths and widths.get(p, 1) > 1 else ""
    for p in inputs:
        lines.append("  reg %s%s;" % (rng(p), p))
    for p in outputs:
        lines.append("  wire %s%s;" % (rng(p), p))
    conns = ["." + p + "(" + p + ")" for p in inputs + outputs]
    lines.append("  vb__%s dut (%s" % (cell, ", ".join(conns)))
    lines.append("`ifdef USE_POWER_PINS")
    lines.append("    %s.VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd)" % ("," if conns else ""))
    lines.append("`endif")
    lines.append("  );")
    lines.append("  initial begin")
    for k, v in enumerate(vecs):
        for p in inputs:
            lines.append("    %s = %d;" % (p, v[p]) if v[p] > 1 else "    %s = 1'b%d;" % (p, v[p]))
        lines.append("    #%d $display(\"V %d%s\"%s);" % (
            step * 9 // 10, k, " %b" * len(outputs), "".join(", " + p for p in outputs)))
        lines.append("    #%d;" % (step - step * 9 // 10))
    lines.append("    $finish;")
    lines.append("  end")
    lines.append("endmodule")
    tb = os.path.join(work, "tb.v")
    with open(tb, "w") as f:
        f.write("\n".join(lines) + "\n")
    results = []
    for defs in ([], ["-DUSE_POWER_PINS"]):
        exe = os.path.join(work, "tb%s.vvp" % ("_pp" if defs else ""))
        r = subprocess.run(["iverilog", "-g2005"] + defs + ["-o", exe, tb, model],
                           capture_output=True, text=True)
        if r.returncode:
            raise Fail("iverilog%s: %s" % (" -DUSE_POWER_PINS" if defs else "",
                                            (r.stderr or r.stdout).strip().splitlines()[0]))
        r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
        got = [l.split()[2:] for l in r.stdout.splitlines() if l.startswith("V ")]
        if len(got) != len(vecs):
            raise Fail("vvp printed %d of %d vectors" % (len(got), len(vecs)))
        results.append(got)
    if results[0] != results[1]:
        raise Fail("the model differs with USE_POWER_PINS")
    return [dict(zip(outputs, g)) for g in results[0]]


# ---- extracted netlists --------------------------------------------------------------
# The kit's cells that stand beside ours in every side-by-side table: extracted from the
# kit's own GDS with our set-up (sim/pex.tcl, tcl/pex.tcl), named hd_<cell> here.
KIT_HD = {"hd_inv_1": "sky130_fd_sc_hd__inv_1", "hd_nand2_1": "sky130_fd_sc_hd__nand2_1"}
KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def subckt_of(cell):
    """The layout's (and the extracted subcircuit's) name of CELL."""
    return KIT_HD.get(cell, "vb__" + cell)


def pex_cell(cell, magdir, outdir):
    """Flat extraction of CELL into OUTDIR/<subckt>.spice with the one set-up
    (tcl/pex.tcl).  R+C for cells with devices, C only for cells without (extresist
    crashes on a cell with no devices, and no device current flows through their
    wiring); an R+C extraction also writes the C-only netlist, <subckt>.c.spice.  A kit
    cell (KIT_HD) is read from the kit's GDS, MAGDIR unused."""
    need("magic")
    pdk = os.environ.get("PDK_ROOT", "")
    magdir, outdir = os.path.abspath(magdir), os.path.abspath(outdir)
    os.makedirs(outdir, exist_ok=True)
    out = os.path.join(outdir, subckt_of(cell) + ".spice")
    for f in (out, out[:-len(".spice")] + ".c.spice"):
        if os.path.exists(f):
            os.remove(f)
    if cell in KIT_HD:
        mode = "rc"
        gds = os.path.join(pdk, KIT_GDS)
        if not os.path.exists(gds):
            raise Bad("no kit layout %s (PDK_ROOT)" % gds)
        env = dict(os.environ, VB_GDS=gds, VB_TOP=subckt_of(cell), VB_OUT=out, VB_PEX=mode)
    else:
        mode = "rc" if any(l[:1] in "Xx" for l in open(os.path.join(ROOT, "netlists", cell + ".spice"))) else "c"
        env = dict(os.environ, VB_MAGDIR=magdir, VB_TOP=subckt_of(cell), VB_OUT=out, VB_PEX=mode)
    with open(os.path.join(outdir, "pex.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                        os.path.join(pdk, "sky130A/libs.tech/magic/sky130A.magicrc"),
                        os.path.join(ROOT, "sim", "pex.tcl")], env=env, stdout=log,
                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=outdir)
    if not os.path.exists(out) or os.path.getsize(out) == 0:
        die("extraction of %s failed (see %s/pex.log)" % (subckt_of(cell), outdir))
    return mode


class Netlist:
    """An extracted subcircuit: ports, and which label names are the same net."""

    def __init__(self, path, cell, rename):
        if not os.path.exists(path):
            raise Fail("no extracted netlist %s" % path)
        self.cell = cell
        self.name = rename
        sub = subckt_of(cell)
        text = open(path).read()
        m = re.search(r"^\.subckt\s+%s\s+([^\n]*)$" % re.escape(sub), text, re.M | re.I)
        if not m:
            raise Fail("%s has no .subckt %s" % (path, sub))
        self.ports = m.group(1).split()
        self.text = re.sub(r"^(\.subckt\s+)%s\b" % re.escape(sub), r"\g<1>" + rename,
                           text, flags=re.M | re.I)
        # Names Magic merged into one net: "equiv" lines of the .ext.
        self.alias = {p: p for p in self.ports}
        ext = os.path.splitext(path)[0] + ".ext"
        if os.path.exists(ext):
            for line in open(ext):
                w = line.split()
                if len(w) == 3 and w[0] == "equiv":
                    a, b = w[1].strip('"'), w[2].strip('"')
                    if a in self.ports:
                        self.alias.setdefault(b, a)
                    elif b in self.ports:
                        self.alias.setdefault(a, b)
        self.devices = sum(1 for l in text.splitlines() if l[:1] in "Xx")

    def port(self, name):
        if name not in self.alias:
            raise Fail("extracted %s has no pin %s (ports: %s)"
                       % (subckt_of(self.cell), name, " ".join(self.ports)))
        return self.alias[name]

    def inst(self, iname, nodes, pfx):
        """X line: NODES maps a pin name to a node; unmapped ports get pfx_port."""
        byport = {}
        for name, node in nodes.items():
            p = self.port(name)
            if p in byport and byport[p] != node:
                raise Fail("%s: pins %s share one net (%s) but are driven apart"
                           % (subckt_of(self.cell), "/".join(n for n in nodes if self.alias.get(n) == p), p))
            byport[p] = node
        return "%s %s %s" % (iname, " ".join(byport.get(p, pfx + "_" + p.lower()) for p in self.ports), self.name)


def pex_path(build, cell):
    return os.path.join(build, "pex", cell, subckt_of(cell) + ".spice")


# ---- ngspice -------------------------------------------------------------------------
def spiceinit(work, lib):
    """WORK/.spiceinit: the kit's spinit beside LIB, and one thread.  ngspice runs two
    threads by default (OMP_NUM_THREADS does not change it): on array_bd_inv_1's R+C
    transient the second thread saved 3 % of the time for 81 % more CPU, and make runs
    one ngspice per core."""
    os.makedirs(work, exist_ok=True)
    path = os.path.join(work, ".spiceinit")
    shutil.copy(os.path.join(os.path.dirname(lib), "spinit"), path)
    with open(path, "a") as f:
        f.write("set num_threads=1\n")


LEGACY = "* Legacy discrete models"


def models(lib, work):
    """WORK/models.lib.spice: the kit's library LIB, each section without its legacy
    discrete models (the corners/ and rescap/ includes after LEGACY: RF devices, vpp caps,
    SONOS, SRAM cells), every include by its full path.  The cells use the continuous fets
    only, and the legacy models took 5.8 of the 6.1 s of an extracted vb__inv_1's transient
    at tt, in each of several hundred runs (the figures are the same to the last digit
    without them; a device of theirs would stop the run as unknown)."""
    out, legacy = [], False
    for line in open(lib).read().splitlines():
        w = line.split()
        if line.startswith(LEGACY):
            legacy = True
            continue
        if w[:1] == [".endl"]:
            legacy = False
        elif legacy:
            continue
        elif w[:1] == [".include"] and len(w) == 2:
            line = ".include %s" % os.path.join(os.path.dirname(lib), w[1].strip("\"'"))
        out.append(line)
    with open(os.path.join(work, "models.lib.spice"), "w") as f:
        f.write("\n".join(out) + "\n")
    return "models.lib.spice"               # ngspice runs in WORK


def spice(deck, work, name, lib):
    """Run ngspice in batch mode on DECK (a list of lines); return the log text.  The
    deck's '.lib "LIB" section' line reads the kit's models without the legacy part
    (models())."""
    need("ngspice")
    spiceinit(work, lib)
    kit = '.lib "%s" ' % lib
    deck = ['.lib "%s" %s' % (models(lib, work), l[len(kit):]) if l.startswith(kit) else l for l in deck]
    sp = os.path.join(work, name + ".sp")
    with open(sp, "w") as f:
        f.write("\n".join(deck) + "\n.end\n")
    r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=work, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    log = r.stdout + r.stderr
    with open(os.path.join(work, name + ".log"), "w") as f:
        f.write(log)
    if r.returncode:
        err = [l for l in log.splitlines() if "rror" in l] or ["exit %d" % r.returncode]
        raise Fail("ngspice: %s (see %s)" % (err[0].strip(), os.path.join(work, name + ".log")))
    return log


def header(lib, corner, title):
    return ["* " + title,
            ".lib \"%s\" %s" % (lib, corner),
            ".temp %g" % TEMP,
            ".option gmin=1e-15"]


def read_wrdata(path):
    """wrdata with wr_singlescale and wr_vecnames: a header line, then columns."""
    with open(path) as f:
        head = f.readline().split()
        cols = {h: [] for h in head}
        for line in f:
            w = line.split()
            if len(w) != len(head):
                continue
            for h, x in zip(head, w):
                cols[h].append(float(x))
    return cols


def at(t, ts, ys):
    """Linear interpolation of ys(ts) at t."""
    lo, hi = 0, len(ts) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ts[mid] <= t:
            lo = mid
        else:
            hi = mid
    if ts[hi] == ts[lo]:
        return ys[lo]
    return ys[lo] + (ys[hi] - ys[lo]) * (t - ts[lo]) / (ts[hi] - ts[lo])


def level(v, vdd):
    return "1" if v > HI * vdd else "0" if v < LO * vdd else "x"


def netlists(build, cell, dut_path, drv):
    dut = Netlist(dut_path or pex_path(build, cell), cell, "dut")
    d = Netlist(pex_path(build, drv), drv, "vb__%s" % drv)
    return dut, d


# ---- the checks ----------------------------------------------------------------------
def check_logic(cell, corner, build, work, lib, cfg, model, dut_path, log):
    ins, outs, widths = model_ports(model, cell)
    wide = [p for p in ins + outs if widths[p] != 1]
    if wide:
        raise Fail("model pins %s are wider than one bit (a ternary cell wants kind ternary "
                   "in sim/sim.cfg)" % " ".join(wide))
    if not outs:
        raise Fail("the model has no outputs")
    same_pins(cell, ins, outs)
    vecs = vectors(cell, cfg, ins)
    exp = run_model(model, cell, ins, outs, vecs, work)
    for k, e in enumerate(exp):
        if any(x not in "01" for x in e.values()):
            raise Fail("the model gives %s for vector %d" % (e, k))
    dut, drv = netlists(build, cell, dut_path, cfg["drv"])
    dins, douts = model_pins(model_path(cfg["drv"]), cfg["drv"]) if os.path.exists(
        model_path(cfg["drv"])) else (["A"], ["Y"])
    if len(dins) != 1 or len(douts) != 1:
        raise Fail("driver %s is not a one-input cell" % cfg["drv"])
    din, dout = dins[0], douts[0]
    # The driver inverts (checked below from its own model); sources are written so the
    # DUT pin gets the vector value.
    dexp = run_model(model_path(cfg["drv"]), cfg["drv"], [din], [dout],
                     [{din: 0}, {din: 1}], os.path.join(work)) if os.path.exists(
        model_path(cfg["drv"])) else [{dout: "1"}, {dout: "0"}]
    inverting = dexp[0][dout] == "1"
    summary = []
    for vdd, period in zip(cfg["vdd"], cfg["period"]):
        tag = "v%g" % vdd
        edge = period / 40
        deck = header(lib, corner, "%s %s %g V: logic vectors" % (cell, corner, vdd))
        deck += [drv.text, dut.text] if drv.name != dut.name else [drv.text]
        deck += ["VDD vdd 0 %g" % vdd, "VDUT vdd vdut 0"]
        pins = {"VPWR": "vdut", "VGND": "0", "VPB": "vdd", "VNB": "0"}
        for p in ins:
            pts = []
            for k, v in enumerate(vecs):
                x = v[p] ^ (1 if inverting else 0)
                t0 = k * period
                pts.append("%g %g" % (t0 + (edge if k else 0), x * vdd))
                pts.append("%g %g" % (t0 + period, x * vdd))
            deck.append("VS_%s s_%s 0 PWL(%s)" % (p, p, " ".join(pts)))
            deck.append(drv.inst("XD_%s" % p, {din: "s_" + p, dout: "n_" + p, "VPWR": "vdd",
                                              "VGND": "0", "VPB": "vdd", "VNB": "0"}, "d_" + p))
            pins[p] = "n_" + p
        for p in outs:
            pins[p] = "n_" + p
            for j in range(LOAD_FANOUT):
                deck.append(drv.inst("XL_%s_%d" % (p, j), {din: "n_" + p, dout: "l_%s_%d" % (p, j),
                                                          "VPWR": "vdd", "VGND": "0", "VPB": "vdd",
                                                          "VNB": "0"}, "l_%s_%d" % (p, j)))
        deck.append(dut.inst("XDUT", pins, "u"))
        tstop = len(vecs) * period
        probes = " ".join("v(n_%s)" % p for p in ins + outs) + " i(VDUT)"
        deck += [".control", "set wr_singlescale", "set wr_vecnames",
                 "tran %g %g" % (period / 400, tstop),
                 "wrdata %s.txt %s" % (tag, probes), "quit", ".endc"]
        spice(deck, work, tag, lib)
        w = read_wrdata(os.path.join(work, tag + ".txt"))
        ts = w["time"]
        col = {k.lower(): v for k, v in w.items()}
        bad = []
        imax = 0.0
        log.append("%s %s %g V, period %g s, sampled at 90 %%:" % (cell, corner, vdd, period))
        log.append("  vec  " + " ".join(ins) + "  | expected " + " ".join(outs)
                   + " | measured at the cell pins (V) | supply A")
        for k, v in enumerate(vecs):
            t = (k + 0.9) * period
            got = {}
            volts = []
            for p in ins:
                vi = at(t, ts, col["v(n_%s)" % p.lower()])
                volts.append("%s=%.3f" % (p, vi))
                if level(vi, vdd) != str(v[p]):
                    bad.append("vector %d: driver left %s at %.3f V" % (k, p, vi))
            for p in outs:
                vo = at(t, ts, col["v(n_%s)" % p.lower()])
                got[p] = level(vo, vdd)
                volts.append("%s=%.3f" % (p, vo))
            idd = abs(at(t, ts, col["i(vdut)"]))
            imax = max(imax, idd)
            ok = all(got[p] == exp[k][p] for p in outs)
            log.append("  %3d  %s  | %s | %s | %.3g%s" % (
                k, " ".join(str(v[p]) for p in ins), " ".join(exp[k][p] for p in outs),
                " ".join(volts), idd, "" if ok else "   <-- MISMATCH"))
            if not ok:
                bad.append("vector %d (%s): expected %s, got %s" % (
                    k, " ".join("%s=%d" % (p, v[p]) for p in ins),
                    " ".join("%s=%s" % (p, exp[k][p]) for p in outs),
                    " ".join("%s=%s" % (p, got[p]) for p in outs)))
            if idd > IDLE_MAX:
                bad.append("vector %d: supply current %.3g A at rest" % (k, idd))
        if bad:
            # the first fault of each kind (wrong level, driver, supply current), so a
            # wrong output is named even when a rest current came first
            first = {}
            for b in bad:
                first.setdefault(("expected" in b, "driver" in b, "supply" in b), b)
            shown = sorted(first.values(), key=lambda b: ("expected" not in b, bad.index(b)))
            raise Fail("%g V: %s%s" % (vdd, "; ".join(shown), " (+%d more)" % (len(bad) - len(shown))
                                       if len(bad) > len(shown) else ""))
        summary.append("%g V" % vdd)
    return "%d vectors at %s, FO%d %s" % (len(vecs), ", ".join(summary), LOAD_FANOUT, cfg["drv"])


def check_tie(cell, corner, build, work, lib, cfg, model, dut_path, log):
    ins, outs = model_pins(model, cell)
    if ins or not outs:
        raise Fail("a tie cell has outputs only")
    same_pins(cell, ins, outs)
    exp = run_model(model, cell, [], outs, [{}], work)[0]
    dut, drv = netlists(build, cell, dut_path, cfg["drv"])
    dins, douts = model_pins(model_path(cfg["drv"]), cfg["drv"])
    out = []
    for vdd in cfg["vdd"]:
        tag = "v%g" % vdd
        deck = header(lib, corner, "%s %s %g V: tie levels under load" % (cell, corner, vdd))
        deck += [drv.text, dut.text, "VDD vdd 0 %g" % vdd, "VDUT vdd vdut 0"]
        pins = {"VPWR": "vdut", "VGND": "0", "VPB": "vdd", "VNB": "0"}
        for p in outs:
            pins[p] = "n_" + p
            for j in range(LOAD_FANOUT):
                deck.append(drv.inst("XL_%s_%d" % (p, j), {dins[0]: "n_" + p, douts[0]: "l_%s_%d" % (p, j),
                                                          "VPWR": "vdd", "VGND": "0", "VPB": "vdd",
                                                          "VNB": "0"}, "l_%s_%d" % (p, j)))
            # 1 uA pulled against the output's level (toward the other rail)
            if exp[p] == "1":
                deck.append("IL_%s n_%s 0 1u" % (p, p))
            else:
                deck.append("IL_%s vdd n_%s 1u" % (p, p))
        deck.append(dut.inst("XDUT", pins, "u"))
        deck += [".control", "op",
                 "echo RES " + " ".join("%s=$&v(n_%s)" % (p, p) for p in outs) + " I=$&i(VDUT)",
                 "quit", ".endc"]
        logtext = spice(deck, work, tag, lib)
        m = re.search(r"^RES (.*)$", logtext, re.M)
        if not m:
            raise Fail("ngspice printed no result")
        vals = {k: float(v) for k, v in (x.split("=") for x in m.group(1).split())}
        for p in outs:
            want = vdd if exp[p] == "1" else 0.0
            log.append("%s %s %g V: %s = %.4f V (model %s), 4x %s + 1 uA load"
                       % (cell, corner, vdd, p, vals[p], exp[p], cfg["drv"]))
            if abs(vals[p] - want) > 0.05 * vdd:
                raise Fail("%g V: %s = %.3f V, the model says %s" % (vdd, p, vals[p], exp[p]))
        out.append(" ".join("%s=%.3f" % (p, vals[p]) for p in outs) + " at %g V" % vdd)
    return "; ".join(out) + ", each with FO%d %s and 1 uA against it" % (LOAD_FANOUT, cfg["drv"])


def rails_deck(dut, vdd, held):
    """Each power name through 1 ohm from its own source; names in HELD are instead
    pulled to the opposite rail by 100 Gohm only (so only the cell can hold them)."""
    deck = []
    level_of = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
    nodes = {}
    names = [p for p in POWER if p in dut.alias]     # a cell may lack a body pin (biasend)
    for p in ("VPWR", "VGND") + tuple(held):
        if p not in dut.alias:
            raise Fail("extracted vb__%s has no net for %s (ports: %s)" % (dut.cell, p, " ".join(dut.ports)))
    for p in names:
        nodes[p] = "n_" + dut.port(p).lower()
    for p in names:
        if p in held:
            other = vdd - level_of[p]
            deck.append("VP_%s s_%s 0 %g" % (p, p, other))
            deck.append("RP_%s s_%s %s 100G" % (p, p, nodes[p]))
        else:
            deck.append("VP_%s s_%s 0 %g" % (p, p, level_of[p]))
            deck.append("RP_%s s_%s %s 1" % (p, p, nodes[p]))
    deck.append("%s %s %s" % ("XDUT", " ".join("n_" + q.lower() for q in dut.ports), dut.name))
    return deck, nodes


def check_rails(cell, corner, build, work, lib, cfg, model, dut_path, log):
    """tap: VPB and VNB are held only through the tap; fill: nothing flows."""
    dut = Netlist(dut_path or pex_path(build, cell), cell, "dut")
    held = ("VPB", "VNB") if cfg["kind"] == "tap" else ()
    out = []
    for vdd in cfg["vdd"]:
        tag = "v%g" % vdd
        deck = header(lib, corner, "%s %s %g V: rails" % (cell, corner, vdd)) + [dut.text]
        d, nodes = rails_deck(dut, vdd, held)
        deck += d
        deck += [".control", "op",
                 "echo RES " + " ".join("I%s=$&i(VP_%s) V%s=$&v(%s)" % (p, p, p, nodes[p]) for p in nodes),
                 "quit", ".endc"]
        m = re.search(r"^RES (.*)$", spice(deck, work, tag, lib), re.M)
        if not m:
            raise Fail("ngspice printed no result")
        vals = {k: float(v) for k, v in (x.split("=") for x in m.group(1).split())}
        log.append("%s %s %g V: nets %s; %s" % (cell, corner, vdd, " ".join(dut.ports), m.group(1)))
        for p in nodes:
            if p in held:
                continue
            if abs(vals["I" + p]) > LEAK_MAX:
                raise Fail("%g V: %.3g A flows from %s (limit %g A)" % (vdd, abs(vals["I" + p]), p, LEAK_MAX))
        if cfg["kind"] == "tap":
            if vals["VVPB"] < 0.99 * vdd:
                raise Fail("%g V: VPB sits at %.3f V: the nwell is not tied to VPWR" % (vdd, vals["VVPB"]))
            if vals["VVNB"] > 0.01 * vdd:
                raise Fail("%g V: VNB sits at %.3f V: the substrate is not tied to VGND" % (vdd, vals["VVNB"]))
            out.append("VPB %.3f V, VNB %.3f V held through the tap alone at %g V" % (vals["VVPB"], vals["VVNB"], vdd))
        else:
            out.append("%d nets %s, no current above %g A at %g V"
                       % (len(set(nodes.values())), " ".join(nodes), LEAK_MAX, vdd))
    return "; ".join(out)


def check_decap(cell, corner, build, work, lib, cfg, model, dut_path, log):
    dut = Netlist(dut_path or pex_path(build, cell), cell, "dut")
    out = []
    f = 1e6
    for vdd in cfg["vdd"]:
        tag = "v%g" % vdd
        deck = header(lib, corner, "%s %s %g V: decap C and leakage" % (cell, corner, vdd)) + [dut.text]
        deck += ["VDD vdd 0 DC %g AC 1" % vdd,
                 dut.inst("XDUT", {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}, "u"),
                 ".control", "op", "let ileak = abs(i(VDD))", "echo RESI $&ileak",
                 "ac lin 1 %g %g" % (f, f),
                 "let c = abs(imag(i(VDD)))/(2*pi*%g)" % f,
                 "echo RESC $&c", "quit", ".endc"]
        logtext = spice(deck, work, tag, lib)
        mi = re.search(r"^RESI (\S+)", logtext, re.M)
        mc = re.search(r"^RESC (\S+)", logtext, re.M)
        if not (mi and mc):
            raise Fail("ngspice printed no result")
        c, i = float(mc.group(1)), float(mi.group(1))
        log.append("%s %s %g V: C(VPWR-VGND) = %.3f fF at 1 MHz, leakage %.3g A" % (cell, corner, vdd, c * 1e15, i))
        if cfg["cmin"] is not None and c < cfg["cmin"]:
            raise Fail("%g V: C = %.2f fF, below %.2f fF" % (vdd, c * 1e15, cfg["cmin"] * 1e15))
        if i > LEAK_MAX:
            raise Fail("%g V: leakage %.3g A above %g A" % (vdd, i, LEAK_MAX))
        out.append("C %.2f fF, leakage %.2g A at %g V" % (c * 1e15, i, vdd))
    return "; ".join(out)


def ternary_vectors(inputs):
    """Every combination of input levels 0/1/2 counted up (base 3, inputs in model order),
    then back down; one input: 0 1 2 1 0."""
    n = len(inputs)
    codes = list(range(3 ** n)) + list(range(3 ** n - 2, -1, -1))
    return [{p: (c // 3 ** (n - 1 - i)) % 3 for i, p in enumerate(inputs)} for c in codes]


def ternary_model(model, cell, ins, outs, widths, vecs, work):
    """Expected output levels 0/1/2 per vector from the model on the 2-bit code."""
    back = {format(v, "02b"): k for k, v in TERNARY_CODE.items()}
    enc = [{p: TERNARY_CODE[v[p]] for p in ins} for v in vecs]
    exp = run_model(model, cell, ins, outs, enc, work, widths)
    out = []
    for k, e in enumerate(exp):
        if any(x not in back for x in e.values()):
            raise Fail("the model gives %s for vector %d (%s): not a ternary level"
                       % (" ".join("%s=%s" % (p, e[p]) for p in outs), k,
                          " ".join("%s=%d" % (p, vecs[k][p]) for p in ins)))
        out.append({p: back[e[p]] for p in outs})
    return out


def check_ternary(cell, corner, build, work, lib, cfg, model, dut_path, log):
    """Ternary cell: each input from an ideal source at 0 / VDD/2 / VDD (levels 0 1 2),
    every level combination walked up and back down, one period each; each output loaded
    with one extracted driver-cell input.  Bodies: VNB = +b, VPB = VDD - b for every b in
    bias= (b > 0 forward).  Sampled at 90 % of each period: level 0 <= lo, level 2 >= hi,
    level 1 inside the mid band of that bias; and settled (moved <= SETTLE_MAX since 70 %)."""
    ins, outs, widths = model_ports(model, cell)
    if not outs:
        raise Fail("the model has no outputs")
    for p in ins + outs:
        if widths[p] != 2:
            raise Fail("model pin %s is %d bit wide: a ternary pin is 2 bits (00 01 11)"
                       % (p, widths[p]))
    same_pins(cell, ins, outs)
    vecs = ternary_vectors(ins)
    exp = ternary_model(model, cell, ins, outs, widths, vecs, work)
    if cfg["mid"] is None and any(e[p] == 1 for e in exp for p in outs):
        raise Bad("sim/sim.cfg: %s outputs the mid level but states no mid= band" % cell)
    dut, drv = netlists(build, cell, dut_path, cfg["drv"])
    dins, douts = model_pins(model_path(cfg["drv"]), cfg["drv"])
    if len(dins) != 1 or len(douts) != 1:
        raise Fail("load %s is not a one-input cell" % cfg["drv"])
    vdd, period = cfg["vdd"][0], cfg["period"][0]
    edge = period / 40
    summary = []
    # One deck: the input sources shared, one DUT (with its own supply probe, bias
    # sources and load) per bias condition; the library is read once.
    deck = header(lib, corner, "%s %s %g V, bias %s V: ternary levels"
                  % (cell, corner, vdd, ",".join("%+g" % b for b in cfg["bias"])))
    deck += [drv.text, dut.text] if drv.name != dut.name else [drv.text]
    deck.append("VDD vdd 0 %g" % vdd)
    for p in ins:
        pts = []
        for k, v in enumerate(vecs):
            x = v[p] * vdd / 2
            t0 = k * period
            pts.append("%g %g" % (t0 + (edge if k else 0), x))
            pts.append("%g %g" % (t0 + period, x))
        deck.append("VS_%s n_%s 0 PWL(%s)" % (p, p, " ".join(pts)))
    probes = ["v(n_%s)" % p for p in ins]
    for bi, b in enumerate(cfg["bias"]):
        deck += ["VDUT%d vdd vdut%d 0" % (bi, bi),
                 "VNB%d vnb%d 0 %g" % (bi, bi, b), "VPB%d vpb%d 0 %g" % (bi, bi, vdd - b)]
        pins = {"VPWR": "vdut%d" % bi, "VGND": "0", "VPB": "vpb%d" % bi, "VNB": "vnb%d" % bi}
        for p in ins:
            pins[p] = "n_" + p
        for p in outs:
            pins[p] = "n%d_%s" % (bi, p)
            deck.append(drv.inst("XL%d_%s" % (bi, p), {dins[0]: pins[p], douts[0]: "l%d_%s" % (bi, p),
                                                      "VPWR": "vdd", "VGND": "0", "VPB": "vdd",
                                                      "VNB": "0"}, "l%d_%s" % (bi, p)))
            probes.append("v(%s)" % pins[p])
        deck.append(dut.inst("XDUT%d" % bi, pins, "u%d" % bi))
        probes.append("i(VDUT%d)" % bi)
    deck += [".control", "set wr_singlescale", "set wr_vecnames",
             "tran %g %g" % (period / 400, len(vecs) * period),
             "wrdata levels.txt %s" % " ".join(probes), "quit", ".endc"]
    spice(deck, work, "levels", lib)
    w = read_wrdata(os.path.join(work, "levels.txt"))
    ts = w["time"]
    col = {k.lower(): v for k, v in w.items()}
    fails = []
    for bi, b in enumerate(cfg["bias"]):
        lo, hi = cfg["lo"][bi], cfg["hi"][bi]
        mid = cfg["mid"][bi] if cfg["mid"] else None
        bands = {0: (-1e9, lo), 2: (hi, 1e9)}
        if mid:
            bands[1] = mid
        bandtxt = "0: <= %.3f V, 1: %s, 2: >= %.3f V" % (
            lo, "%.3f-%.3f V" % mid if mid else "-", hi)
        log.append("%s %s VDD %g V, VNB %+.3f V, VPB %.3f V (bias %+g V), period %g s, "
                   "sampled at 90 %%; bands %s; load 1x %s per output"
                   % (cell, corner, vdd, b, vdd - b, b, period, bandtxt, cfg["drv"]))
        log.append("  vec  " + " ".join(ins) + "  | expected " + " ".join(outs)
                   + " | measured at the cell pins (V) | supply A")
        bad = []
        meas = {}
        for k, v in enumerate(vecs):
            t = (k + 0.9) * period
            volts = []
            ok = True
            for p in ins:
                volts.append("%s=%.3f" % (p, at(t, ts, col["v(n_%s)" % p.lower()])))
            for p in outs:
                wave = col["v(n%d_%s)" % (bi, p.lower())]
                vo = at(t, ts, wave) + 0.0
                vo = 0.0 if abs(vo) < 5e-4 else vo        # no "-0.000" in the report
                drift = abs(vo - at((k + 0.7) * period, ts, wave))
                volts.append("%s=%.3f" % (p, vo))
                key = (tuple(v[q] for q in ins), p)
                meas.setdefault(key, []).append(vo)
                blo, bhi = bands[exp[k][p]]
                if not blo <= vo <= bhi:
                    ok = False
                    bad.append("vector %d (%s): expected %s=%d (%s), got %.3f V" % (
                        k, " ".join("%s=%d" % (q, v[q]) for q in ins), p, exp[k][p],
                        "<= %.3f V" % bhi if exp[k][p] == 0 else ">= %.3f V" % blo
                        if exp[k][p] == 2 else "%.3f-%.3f V" % (blo, bhi), vo))
                if drift > SETTLE_MAX:
                    ok = False
                    bad.append("vector %d: %s still moving (%.3f V from 70 %% to 90 %% of the "
                               "period)" % (k, p, drift))
            idd = abs(at(t, ts, col["i(vdut%d)" % bi]))
            log.append("  %3d  %s  | %s | %s | %.3g%s" % (
                k, " ".join(str(v[p]) for p in ins), " ".join(str(exp[k][p]) for p in outs),
                " ".join(volts), idd, "" if ok else "   <-- OUT OF BAND"))
        if bad:
            fails.append("bias %+g V: %s%s" % (b, bad[0], " (+%d more)" % (len(bad) - 1)
                                               if len(bad) > 1 else ""))
        summary.append("bias %+g V: %s" % (b, ", ".join(
            "%s%s %s" % (",".join(map(str, key[0])), "" if len(outs) == 1 else " " + key[1],
                         "/".join("%.3f" % x for x in vs)) for key, vs in meas.items())))
    if fails:
        raise Fail("; ".join(fails))
    return "%d vectors at %g V, 1x %s load; %s" % (len(vecs), vdd, cfg["drv"], "; ".join(summary))


def check_hyst(cell, corner, build, work, lib, cfg, model, dut_path, log):
    """Slow triangle 0 -> VDD -> 0 straight from a source (a driver would sharpen the ramp),
    output with FO4 load.  VT+ / VT-: the input where the output crosses VDD/2 on the
    rising / falling input.  Hysteresis VT+ - VT- must be at least hmin."""
    ins, outs = model_pins(model, cell)
    if len(ins) != 1 or len(outs) != 1:
        raise Fail("the hysteresis bench takes a one-input, one-output cell")
    a, y = ins[0], outs[0]
    exp = run_model(model, cell, [a], [y], [{a: 0}, {a: 1}], work)
    inverting = exp[0][y] == "1"
    dut, drv = netlists(build, cell, dut_path, cfg["drv"])
    dins, douts = model_pins(model_path(cfg["drv"]), cfg["drv"])
    out = []
    ramp = 2e-6
    for vdd in cfg["vdd"]:
        tag = "hyst_v%g" % vdd
        deck = header(lib, corner, "%s %s %g V: hysteresis" % (cell, corner, vdd))
        deck += [drv.text, dut.text] if drv.name != dut.name else [drv.text]
        deck += ["VDD vdd 0 %g" % vdd,
                 "VIN n_%s 0 PWL(0 0 %g %g %g 0)" % (a, ramp, vdd, 2 * ramp)]
        for j in range(LOAD_FANOUT):
            deck.append(drv.inst("XL_%d" % j, {dins[0]: "n_" + y, douts[0]: "l_%d" % j, "VPWR": "vdd",
                                               "VGND": "0", "VPB": "vdd", "VNB": "0"}, "l_%d" % j))
        deck.append(dut.inst("XDUT", {a: "n_" + a, y: "n_" + y, "VPWR": "vdd", "VGND": "0",
                                      "VPB": "vdd", "VNB": "0"}, "u"))
        deck += [".control", "set wr_singlescale", "set wr_vecnames",
                 "tran %g %g" % (ramp / 4000, 2 * ramp),
                 "wrdata %s.txt v(n_%s) v(n_%s)" % (tag, a, y), "quit", ".endc"]
        spice(deck, work, tag, lib)
        w = read_wrdata(os.path.join(work, tag + ".txt"))
        col = {k.lower(): v for k, v in w.items()}
        ts, vi, vo = w["time"], col["v(n_%s)" % a.lower()], col["v(n_%s)" % y.lower()]
        half = vdd / 2
        ups, downs = [], []
        for k in range(1, len(ts)):
            if (vo[k - 1] - half) * (vo[k] - half) < 0 or (vo[k] == half and vo[k - 1] != half):
                f = (half - vo[k - 1]) / (vo[k] - vo[k - 1])
                vin = vi[k - 1] + f * (vi[k] - vi[k - 1])
                (ups if ts[k] <= ramp else downs).append(vin)
        levels = (level(at(0.02 * ramp, ts, vo), vdd), level(at(ramp, ts, vo), vdd),
                  level(at(1.98 * ramp, ts, vo), vdd))
        want = ("1", "0", "1") if inverting else ("0", "1", "0")
        log.append("%s %s %g V: output crossings on the rising input %s, falling %s; levels %s"
                   % (cell, corner, vdd, ["%.4f" % x for x in ups], ["%.4f" % x for x in downs], levels))
        if levels != want:
            raise Fail("%g V: output levels %s at start/top/end of the ramp, want %s" % (vdd, levels, want))
        if len(ups) != 1 or len(downs) != 1:
            raise Fail("%g V: the output crossed VDD/2 %d times rising, %d falling (want 1, 1)"
                       % (vdd, len(ups), len(downs)))
        vtp, vtm = ups[0], downs[0]
        h = vtp - vtm
        log.append("%s %s %g V: VT+ %.4f V, VT- %.4f V, hysteresis %.4f V (least %.3f V)"
                   % (cell, corner, vdd, vtp, vtm, h, cfg["hmin"]))
        if h < cfg["hmin"]:
            raise Fail("%g V: hysteresis %.3f V (VT+ %.3f, VT- %.3f), below %.3f V"
                       % (vdd, h, vtp, vtm, cfg["hmin"]))
        out.append("VT+ %.3f V, VT- %.3f V, hysteresis %.3f V at %g V" % (vtp, vtm, h, vdd))
    return "; ".join(out)


CHECKS = {"logic": check_logic, "tie": check_tie, "tap": check_rails, "fill": check_rails,
          "decap": check_decap, "ternary": check_ternary}


def run_check(what, cell, corner, build, model=None, dut_path=None, patch=None, work=None,
              override=None):
    """Returns the verdict line (never raises Fail)."""
    label = "%s %s %s" % ("hyst" if what == "hyst" else "sim", corner, cell)
    check_cell(cell)
    lib = check_corner(corner)
    cfg = config(cell, override)
    model = model or model_path(cell)
    work = work or os.path.join(build, "sim", corner, cell if what != "hyst" else cell + "-hyst")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    log = []
    try:
        if what == "hyst":
            if not cfg["hyst"]:
                raise Bad("%s has no 'hyst' in sim/sim.cfg" % cell)
            fn = check_hyst
        else:
            fn = CHECKS[cfg["kind"]]
        if patch:
            src = dut_path or pex_path(build, cell)
            text = open(src).read()
            new = re.sub(r"^(\.ends)", patch + r"\n\1", text, count=1, flags=re.M | re.I)
            dut_path = os.path.join(work, os.path.basename(src))
            with open(dut_path, "w") as f:
                f.write("* damaged: %s added\n" % patch + new)
            if os.path.exists(os.path.splitext(src)[0] + ".ext"):
                shutil.copy(os.path.splitext(src)[0] + ".ext", os.path.splitext(dut_path)[0] + ".ext")
        detail = fn(cell, corner, build, work, lib, cfg, model, dut_path, log)
        verdict = "PASS %s: %s" % (label, detail)
    except Fail as e:
        verdict = "FAIL %s: %s" % (label, e)
    with open(os.path.join(work, "report.txt"), "w") as f:
        f.write("\n".join(log + [verdict]) + "\n")
    return verdict


# ---- damage cases --------------------------------------------------------------------
def damage(case, build):
    """tests/cases/simdamage/CASE.txt: '# cell:', '# check:' (sim or hyst), '# corner:',
    '# expect:' (text the failure must contain, so a crash does not count as caught),
    and the damage: '# model-edit: OLD => NEW' (the cell's own verilog/<cell>.v with the
    text OLD, which must occur once, replaced by NEW), '# layout: CASE' (a
    tests/cases/damage layout damage, built and extracted here), '# patch: LINE' (a line
    added to the extracted subcircuit), '# cfg: KIND OPTIONS' (the cell checked under
    another sim.cfg line, which sim.cfg's own rules may refuse).  PASS when the check
    fails; a case with '# expect: PASS' is one just inside a limit: PASS when it passes."""
    f = os.path.join(ROOT, "tests", "cases", "simdamage", case + ".txt")
    say = lambda v, why: "%s simdamage %s: %s" % (v, case, why)
    if not os.path.exists(f):
        return say("FAIL", "no case %s" % os.path.relpath(f, ROOT))
    h = {}
    for line in open(f):
        m = re.match(r"#\s*([\w-]+):\s*(.*\S)", line)
        if m:
            h.setdefault(m.group(1), m.group(2))
    for k in ("cell", "check", "expect"):
        if k not in h:
            return say("FAIL", "case lacks '# %s:'" % k)
    cell, check, corner = h["cell"], h["check"], h.get("corner", "tt")
    work = os.path.join(build, "sim", "damage", case)
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    model = dut = None
    if "model-edit" in h:
        old, sep, new = h["model-edit"].partition(" => ")
        src = os.path.join(ROOT, "verilog", cell + ".v")
        text = open(src).read() if os.path.exists(src) else ""
        if not sep or text.count(old) != 1:
            return say("FAIL", "model-edit '%s' does not occur once in verilog/%s.v" % (old, cell))
        model = os.path.join(work, "damaged.v")
        with open(model, "w") as mf:
            mf.write(text.replace(old, new))
    if "layout" in h:
        lc = h["layout"]
        if not os.path.exists(os.path.join(ROOT, "tests", "cases", "damage", lc + ".tcl")):
            return say("FAIL", "no layout damage tests/cases/damage/%s.tcl" % lc)
        lb = os.path.join(work, "layout")
        pdk = os.environ.get("PDK_ROOT", "")
        env = dict(os.environ, VB_BUILD=lb, VB_CELLS=cell, VB_DAMAGE=lc)
        with open(os.path.join(work, "build.log"), "w") as lg:
            r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                                os.path.join(pdk, "sky130A/libs.tech/magic/sky130A.magicrc"),
                                "tcl/build.tcl"], cwd=ROOT, env=env, stdout=lg,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        magdir = os.path.join(lb, "damage", lc, "mag")
        if r.returncode or not os.path.exists(os.path.join(magdir, "vb__%s.mag" % cell)):
            return say("FAIL", "the damaged layout did not build (see %s/build.log)" % work)
        pex_cell(cell, magdir, os.path.join(work, "pex"))
        dut = os.path.join(work, "pex", "vb__%s.spice" % cell)
    if not (model or dut or "patch" in h or "cfg" in h):
        return say("FAIL", "case names no damage (model-edit, layout, patch or cfg)")
    try:
        v = run_check("hyst" if check == "hyst" else "sim", cell, corner, build, model=model,
                      dut_path=dut, patch=h.get("patch"), work=os.path.join(work, "run"),
                      override=h.get("cfg"))
    except Bad as e:
        v = "FAIL refused: %s" % e
    if h["expect"] == "PASS":
        return say("PASS" if v.startswith("PASS") else "FAIL",
                   ("passes as it must: " if v.startswith("PASS") else "must pass: ") + v)
    if v.startswith("FAIL"):
        if "expect" in h and h["expect"] not in v:
            return say("FAIL", "failed, but not with '%s' (%s)" % (h["expect"], v))
        return say("PASS", "caught: " + v[5:])
    return say("FAIL", "not caught (%s)" % v)


# ---- bad input -----------------------------------------------------------------------
def badinput(case, build):
    say = lambda v, why="": "%s simbadinput %s%s" % (v, case, ": " + why if why else "")
    mk = ["make", "-s", "--no-print-directory", "B=" + build]
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    if case == "unknown_cell":
        cmd, want = mk + ["sim", "SIM_CELLS=nosuch"], "nosuch"
    elif case == "unknown_corner":
        cmd, want = mk + ["sim", "CORNERS=xx"], "xx"
    elif case in ("no_iverilog", "no_ngspice"):
        tool = case[3:]
        fake = os.path.join(build, "sim", "badinput", case, "bin")
        shutil.rmtree(fake, ignore_errors=True)
        os.makedirs(fake)
        # every program on PATH but the tool, linked into one folder that is the PATH
        for d in os.environ.get("PATH", "").split(os.pathsep):
            if not os.path.isdir(d):
                continue
            for name in os.listdir(d):
                p = os.path.join(d, name)
                if name != tool and os.access(p, os.X_OK) and not os.path.lexists(os.path.join(fake, name)):
                    os.symlink(p, os.path.join(fake, name))
        env = dict(env, PATH=fake)
        if shutil.which(tool, path=env["PATH"]):
            return say("FAIL", "cannot hide %s (it is in /usr/bin or /bin)" % tool)
        cmd, want = mk + ["check-tools"], tool
    else:
        return say("FAIL", "unknown case")
    r = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True)
    # make's own "make: *** [...] Error 1" trailer is not counted
    lines = [l for l in (r.stdout + r.stderr).splitlines()
             if l.strip() and not re.match(r"make(\[\d+\])?: \*\*\* \[", l)]
    if r.returncode == 0:
        return say("FAIL", "'%s' exited 0" % " ".join(cmd))
    if len(lines) != 1 or want not in lines[0]:
        return say("FAIL", "want one line naming '%s', got %r" % (want, lines[:3]))
    return say("PASS")


def list_vectors(cells):
    for cell in cells:
        cfg = config(cell)
        if cfg["kind"] == "ternary":
            ins, outs, widths = model_ports(model_path(cell), cell)
            vecs = ternary_vectors(ins)
            with tempfile.TemporaryDirectory(prefix="vbsim-vec-") as work:
                exp = ternary_model(model_path(cell), cell, ins, outs, widths, vecs, work)
            seq = ["%s>%s" % ("".join(str(v[p]) for p in ins), "".join(str(e[p]) for p in outs))
                   for v, e in zip(vecs, exp)]
            print("%-14s %s -> %s ternary (0 / VDD/2 / VDD) at %g V, bias %s V: %s" % (
                cell, ",".join(ins), ",".join(outs), cfg["vdd"][0],
                ",".join("%+g" % b for b in cfg["bias"]), " ".join(seq)))
            continue
        if cfg["kind"] not in ("logic", "tie"):
            print("%-14s %s: %s" % (cell, cfg["kind"], "stated DC/AC test, no vectors"))
            continue
        ins, outs = model_pins(model_path(cell), cell)
        vecs = vectors(cell, cfg, ins)
        with tempfile.TemporaryDirectory(prefix="vbsim-vec-") as work:
            exp = run_model(model_path(cell), cell, ins, outs, vecs, work)
        seq = ["%s>%s" % ("".join(str(v[p]) for p in ins), "".join(e[p] for p in outs))
               for v, e in zip(vecs, exp)]
        print("%-14s %s -> %s at %s V: %s" % (cell, ",".join(ins) or "-", ",".join(outs),
                                               ",".join("%g" % x for x in cfg["vdd"]), " ".join(seq)))


def main(argv):
    if len(argv) < 2:
        die(__doc__.strip().splitlines()[0])
    cmd, args = argv[1], argv[2:]
    try:
        if cmd == "pex" and len(args) == 3:
            if args[0] not in structure_cells() and args[0] not in KIT_HD:
                check_cell(args[0])
            pex_cell(args[0], args[1], args[2])
            return
        if cmd in ("run", "hyst") and len(args) == 3:
            print(run_check(cmd, *args))
            return
        if cmd == "damage" and len(args) == 2:
            print(damage(*args))
            return
        if cmd == "badinput" and len(args) == 2:
            print(badinput(*args))
            return
        if cmd == "vectors":
            list_vectors(args or cells_list())
            return
    except Bad as e:
        die(str(e))
    die("usage: see the top of sim/sim.py")


if __name__ == "__main__":
    main(sys.argv)
