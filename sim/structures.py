#!/usr/bin/env python3
"""Simulation proofs of the test-structure macros (tcl/vb/ring.tcl, chain.tcl, array.tcl), on the
flat R+C extraction of each macro (verify/struct_extract.tcl, with the one parasitic
set-up of tcl/pex.tcl; VB_STRUCT_PEX=c gives capacitance only) in ngspice.

  sim/structures.py pex NAME BUILD [DIR]      extract BUILD/struct/NAME (or DIR/NAME)
  sim/structures.py ring NAME CORNER BUILD    EN high: the ring oscillates (RO and OUT);
                                              EN low: it stops; frequency against supply
                                              (and against body bias for a biased ring;
                                              the lowest working supply for the lvt ring)
  sim/structures.py chain NAME CORNER BUILD   a step at IN: delay per stage from the taps
  sim/structures.py array NAME CORNER BUILD   every address in turn: DC VTC of the selected
                                              cell at VOUT against the cell alone, a transient
                                              through the addresses, tgsw_1's on-resistance
                                              and leakage
  sim/structures.py damage CASE BUILD         tests/cases/structdamage/CASE.txt built with
                                              its damage (verify/struct.sh damage) must
                                              fail its macro's check
  sim/structures.py report BUILD OUT NAME=CALL...  reports/structures.md from the JSON results
                                              and the generator calls

Each check prints one line PASS/FAIL and writes BUILD/sim/struct/CORNER/NAME.json.
Benches: 27 C, gmin 1e-15, the combined sky130 library; OUT loaded with 1 pF (the
stated pad load); EN rises at 1 ns (EN low before: every node settles); a ring
"oscillates" when RO crosses VDD/2 at least 6 times after EN rises, with a swing of at
least 80 % of VDD over the last two periods; "stops" when RO never crosses VDD/2 with
EN low.  Frequency: the mean of the last periods at RO.
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sim"))
from sim import Netlist, pex_path, spice, Fail as SimFail  # noqa: E402  (one netlist reader and one ngspice runner for all benches)
TEMP = 27
PAD_LOAD = 1e-12


def die(msg):
    print("structures.py: " + msg, file=sys.stderr)
    sys.exit(1)


class Fail(Exception):
    pass


def lib():
    pdk = os.environ.get("PDK_ROOT", "")
    p = os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not pdk or not os.path.exists(p):
        die("PDK_ROOT does not hold sky130A/libs.tech/combined/sky130.lib.spice")
    return p


MODE = os.environ.get("VB_STRUCT_PEX", "rc")


def pex(name, build, d=None):
    d = os.path.abspath(os.path.join(d or os.path.join(build, "struct"), name))
    if not os.path.exists(os.path.join(d, name + ".mag")):
        die("no macro %s (make structures first)" % d)
    out = os.path.join(d, "pex", name + ".spice")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    if os.path.exists(out):
        os.remove(out)
    env = dict(os.environ, VB_DIR=d, VB_NAME=name, VB_MAGDIR=os.path.abspath(os.path.join(build, "mag")),
               VB_MODE=MODE, VB_OUT=out)
    rc = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/magic/sky130A.magicrc")
    with open(os.path.join(os.path.dirname(out), "pex.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc,
                        os.path.join(ROOT, "verify", "struct_extract.tcl")], env=env, stdout=log,
                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=os.path.dirname(out))
    if not os.path.exists(out) or os.path.getsize(out) == 0:
        die("extraction of %s failed (see %s/pex.log)" % (name, os.path.dirname(out)))
    return out


def ports(path, name):
    text = open(path).read()
    m = re.search(r"^\.subckt\s+%s\s+([^\n]*)$" % re.escape(name), text, re.M | re.I)
    if not m:
        raise Fail("%s has no .subckt %s" % (path, name))
    return m.group(1).split()


def run(deck, work, tag):
    os.makedirs(work, exist_ok=True)
    try:
        spice(deck, work, tag, lib())
    except SimFail as e:
        raise Fail(str(e))


def wave(path):
    with open(path) as f:
        head = f.readline().split()
        cols = {h: [] for h in head}
        for line in f:
            w = line.split()
            if len(w) == len(head):
                for h, x in zip(head, w):
                    cols[h].append(float(x))
    return cols


def crossings(t, v, level, rising=True, after=0.0):
    out = []
    for i in range(1, len(t)):
        if t[i] < after:
            continue
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a) if b != a else t[i])
    return out


def bench(net, name, pl, corner, vdd, en, vnb, vpb, tstop, step, probes, extra=()):
    """A deck for macro NAME (ports pl) with supply vdd, EN pulse or level, bodies."""
    d = ["* %s %s" % (name, corner), '.lib "%s" %s' % (lib(), corner), ".temp %g" % TEMP,
         ".option gmin=1e-15 reltol=1e-4", ".include \"%s\"" % net,
         "VDD VPWR 0 %g" % vdd, "VSS VGND 0 0"]
    if "EN" in pl:
        d.append("VEN EN 0 PWL(0 0 1n 0 1.05n %g)" % vdd if en else "VEN EN 0 0")
    if "VNB" in pl:
        d += ["VNB VNB 0 %g" % vnb, "VPB VPB 0 %g" % vpb]
    d += list(extra)
    d.append("XM %s %s" % (" ".join(pl), name))
    if "OUT" in pl:
        d.append("CL OUT 0 %g" % PAD_LOAD)
    d += [".tran %g %g" % (step, tstop), ".control", "set wr_singlescale", "set wr_vecnames",
          "option numdgt=7", "run", "wrdata wave.txt %s" % " ".join("v(%s)" % p for p in probes),
          ".endc"]
    return d


def ring_run(net, name, pl, corner, work, tag, vdd, en=True, vnb=0.0, vpb=None, tstop=30e-9):
    """One transient; returns (freq or None, detail dict)."""
    vpb = vdd if vpb is None else vpb
    probes = ["RO"] + (["OUT"] if "OUT" in pl else [])
    step = tstop / 20000
    run(bench(net, name, pl, corner, vdd, en, vnb, vpb, tstop, step, probes), work, tag)
    w = wave(os.path.join(work, "wave.txt"))
    shutil.move(os.path.join(work, "wave.txt"), os.path.join(work, tag + ".txt"))
    t = w["time"]; ro = w["v(RO)"] if "v(RO)" in w else w["v(ro)"]
    cr = crossings(t, ro, vdd / 2, True, after=1.05e-9)
    res = {"vdd": vdd, "en": en, "vnb": vnb, "vpb": vpb, "rising": len(cr), "tstop": tstop}
    if len(cr) >= 2:
        res["period_est"] = (cr[-1] - cr[0]) / (len(cr) - 1)
    if len(cr) < 6:
        return None, res
    per = [b - a for a, b in zip(cr[:-1], cr[1:])][2:]
    p = sum(per) / len(per)
    t0 = cr[-3]
    seg = [v for tt, v in zip(t, ro) if tt >= t0]
    res["swing"] = max(seg) - min(seg)
    if res["swing"] < 0.8 * vdd:
        return None, res
    res["freq"] = 1.0 / p
    if "OUT" in pl:
        o = w.get("v(OUT)") or w.get("v(out)")
        oseg = [v for tt, v in zip(t, o) if tt >= t0]
        res["out_swing"] = max(oseg) - min(oseg)
        oc = crossings(t, o, vdd / 2, True, after=t0)
        res["out_toggles"] = len(oc)
    return 1.0 / p, res


def ring_run2(net, name, pl, corner, work, tag, vdd, **kw):
    """ring_run; when the window held 2..5 periods only, once more 10 estimated periods long."""
    f, r = ring_run(net, name, pl, corner, work, tag, vdd, **kw)
    if f is None and r.get("period_est") and r["rising"] < 6:
        kw["tstop"] = 1e-9 + 10 * r["period_est"]
        f, r = ring_run(net, name, pl, corner, work, tag, vdd, **kw)
    return f, r


def fmt_t(t):
    return "%.1f ps" % (t * 1e12) if t < 1e-9 else "%.2f ns" % (t * 1e9)


def fmt_f(f):
    if f is None:
        return "-"
    for u, s in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if f >= u:
            return "%.3g %s" % (f / u, s)
    return "%.3g Hz" % f


def ring(name, corner, build, d=None, tag_out=None):
    net = os.path.join(os.path.abspath(d or os.path.join(build, "struct")), name, "pex", name + ".spice")
    if not os.path.exists(net):
        raise Fail("no extraction %s (make structures-pex)" % net)
    pl = ports(net, name)
    work = os.path.join(build, "sim", "struct", corner, tag_out or name)
    os.makedirs(work, exist_ok=True)
    lvt = "lvt" in name
    res = {"name": name, "corner": corner, "runs": []}
    jp = os.path.join(build, "sim", "struct", corner, (tag_out or name) + ".json")
    if os.path.exists(jp):
        os.remove(jp)  # a failing run leaves no result of an earlier one
    vnom = 1.8
    # the lvt ring (L 0.35, sized for 0.4 V) runs some 10x slower at 1.8 V
    # (the Schmitt ring, some 12 ns per period, needs the second, longer window)
    f, r = ring_run2(net, name, pl, corner, work, "en_high", vnom, tstop=400e-9 if lvt else 30e-9)
    res["runs"].append(r)
    if f is None:
        raise Fail("%s does not oscillate with EN high at %g V (%d rising crossings at RO)" % (name, vnom, r["rising"]))
    res["freq"] = f
    res["out_swing"] = r.get("out_swing")
    per = 1.0 / f
    g, r = ring_run(net, name, pl, corner, work, "en_low", vnom, en=False, tstop=1e-9 + 10 * per)
    res["runs"].append(r)
    if r["rising"] > 0:
        raise Fail("%s does not stop with EN low (%d rising crossings at RO)" % (name, r["rising"]))
    # frequency against supply
    sup = [1.8, 1.4, 1.0] + ([0.6, 0.4] if lvt else [])
    res["vs_supply"] = []
    for v in sup:
        if v == vnom:
            res["vs_supply"].append([v, f]); continue
        tstop = 1e-9 + 15 * per * (vnom / v) ** (4 if v > 0.7 else 12)
        fv, r = ring_run2(net, name, pl, corner, work, "vdd_%g" % v, v, tstop=min(tstop, 20e-6))
        res["vs_supply"].append([v, fv])
        if fv:
            per_v = 1.0 / fv
    # body bias (biased ring): symmetric b, VNB = b, VPB = VDD - b
    if "VNB" in pl:
        res["vs_bias"] = []
        for b in (-0.4, -0.2, 0.0, 0.2, 0.4):
            fb, r = ring_run2(net, name, pl, corner, work, "bias_%g" % b, vnom, vnb=b, vpb=vnom - b,
                             tstop=1e-9 + 15 * per * (2 if b < 0 else 1))
            res["vs_bias"].append([b, fb])
    # lvt ring: lowest working supply (RO), stepping down
    if lvt:
        last = None
        per_v = 1.0 / (res["vs_supply"][-1][1] or f)
        for v in (0.3, 0.2, 0.15, 0.12, 0.10, 0.08):
            tstop = 1e-9 + 12 * per_v * 3
            fv, r = ring_run2(net, name, pl, corner, work, "low_%g" % v, v, tstop=min(tstop, 2e-3))
            if fv is None:
                break
            last = [v, fv]
            per_v = 1.0 / fv
        res["lowest"] = last
    with open(os.path.join(build, "sim", "struct", corner, (tag_out or name) + ".json"), "w") as fh:
        json.dump(res, fh, indent=1)
    msg = "%s %s: %s at 1.8 V, stops with EN low" % (name, corner, fmt_f(f))
    if lvt and res.get("lowest"):
        msg += ", lowest working supply %g V (%s)" % (res["lowest"][0], fmt_f(res["lowest"][1]))
    return msg


def _lib_group(text, start):
    """Text of the {...} group whose opening brace follows index start."""
    a = text.index("{", start)
    depth = 0
    for k in range(a, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return text[a + 1:k]
    raise ValueError("unbalanced braces")


def _lib_table(body, kind):
    m = re.search(r"\b%s\s*\(\s*\"?[\w]*\"?\s*\)\s*\{" % kind, body)
    if not m:
        return None
    g = _lib_group(body, m.start())
    def vec(key):
        mm = re.search(key + r"\s*\(\s*\"([^\"]*)\"\s*\)", g)
        return [float(x) for x in mm.group(1).replace(",", " ").split()] if mm else None
    mv = re.search(r"values\s*\((.*?)\)\s*;", g, re.S)
    rows = [[float(x) for x in r.replace(",", " ").split()] for r in re.findall(r"\"([^\"]*)\"", mv.group(1))]
    return vec("index_1"), vec("index_2"), rows


def _interp(ax, x):
    """Index and fraction of x in the sorted axis ax (clamped to its ends: extrapolation)."""
    if len(ax) == 1:
        return 0, 0.0
    k = 0
    while k < len(ax) - 2 and x > ax[k + 1]:
        k += 1
    return k, (x - ax[k]) / (ax[k + 1] - ax[k])


def _lookup(tab, slew, load):
    i1, i2, rows = tab
    a, fa = _interp(i1, slew)
    b, fb = _interp(i2, load)
    def v(r, c):
        return rows[min(r, len(rows) - 1)][min(c, len(rows[0]) - 1)]
    lo = v(a, b) + fb * (v(a, b + 1) - v(a, b))
    hi = v(a + 1, b) + fb * (v(a + 1, b + 1) - v(a + 1, b))
    return lo + fa * (hi - lo)


def liberty_delay(cell, vdd, build, path=None):
    """A chain stage of CELL from BUILD/lib/ (the build's copy of lib/: make reads no
    committed view): the mean of cell_rise and cell_fall of A -> Y with
    the load of one CELL input (pin A capacitance) and the input slew the stage itself
    makes (its rise/fall_transition, iterated to a fixed point).  Seconds, or None when
    the file or the cell is absent."""
    tag = {1.8: "tt_025C_1v80", 0.4: "tt_025C_0v40"}.get(vdd)
    p = path or (os.path.join(build, "lib", "vibiasrings__%s.lib" % tag) if tag else "")
    if not p or not os.path.exists(p):
        return None
    text = open(p).read()
    tu = re.search(r"time_unit\s*:\s*\"?1(\w+)\"?", text)
    tscale = {"ns": 1e-9, "ps": 1e-12, "us": 1e-6}.get(tu.group(1) if tu else "ns", 1e-9)
    cu = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)", text)
    cscale = {"pf": 1e-12, "ff": 1e-15}.get(cu.group(1).lower() if cu else "pf", 1e-12)
    m = re.search(r"\bcell\s*\(\s*\"?(?:\w+__)?%s\"?\s*\)" % re.escape(cell), text)
    if not m:
        return None
    body = _lib_group(text, m.start())
    pa = re.search(r"\bpin\s*\(\s*\"?A\"?\s*\)", body)
    py = re.search(r"\bpin\s*\(\s*\"?Y\"?\s*\)", body)
    if not pa or not py:
        return None
    cin = float(re.search(r"\bcapacitance\s*:\s*([-0-9.eE+]+)", _lib_group(body, pa.start())).group(1))
    ybody = _lib_group(body, py.start())
    tabs = {k: _lib_table(ybody, k) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    if any(t is None for t in tabs.values()):
        return None
    slew = tabs["rise_transition"][0][0]
    for _ in range(20):
        slew = 0.5 * (_lookup(tabs["rise_transition"], slew, cin) + _lookup(tabs["fall_transition"], slew, cin))
    d = 0.5 * (_lookup(tabs["cell_rise"], slew, cin) + _lookup(tabs["cell_fall"], slew, cin))
    del cscale  # the tables and the pin capacitance share the unit
    return d * tscale


def chain(name, corner, build, d=None, tag_out=None):
    net = os.path.join(os.path.abspath(d or os.path.join(build, "struct")), name, "pex", name + ".spice")
    if not os.path.exists(net):
        raise Fail("no extraction %s" % net)
    pl = ports(net, name)
    taps = sorted(int(p[1:]) for p in pl if re.fullmatch(r"T\d+", p))
    if len(taps) < 2:
        raise Fail("%s has fewer than two taps" % name)
    cell = name.split("_", 1)[1]
    work = os.path.join(build, "sim", "struct", corner, tag_out or name)
    res = {"name": name, "corner": corner, "taps": taps, "by_vdd": []}
    jp = os.path.join(build, "sim", "struct", corner, (tag_out or name) + ".json")
    if os.path.exists(jp):
        os.remove(jp)  # a failing run leaves no result of an earlier one
    # windows: each input edge gets half of tstop; a window the edge does not cross the
    # whole chain in is doubled once (then a tap that does not switch is a failure)
    # (0.4 V: some 30 ns per inv_lvt_1 stage at tt, from the lvt ring)
    for vdd, tstop0 in ((1.8, 40e-9), (0.4, 10e-6)):
        for tstop in (tstop0, 2 * tstop0):
            tr = 50e-12 if vdd > 1 else 1e-9
            d = ["* %s %s" % (name, corner), '.lib "%s" %s' % (lib(), corner), ".temp %g" % TEMP,
                 ".option gmin=1e-15 reltol=1e-4", ".include \"%s\"" % net,
                 "VDD VPWR 0 %g" % vdd, "VSS VGND 0 0",
                 "VIN IN 0 PWL(0 0 {a:g} 0 {b:g} {v:g} {c:g} {v:g} {d:g} 0)".format(
                     a=tstop * 0.05, b=tstop * 0.05 + tr, c=tstop * 0.5, d=tstop * 0.5 + tr, v=vdd),
                 "XM %s %s" % (" ".join(pl), name)]
            d += ["CT%d T%d 0 5f" % (k, k) for k in taps]
            d += [".tran %g %g" % (tstop / 8000, tstop), ".control", "set wr_singlescale", "set wr_vecnames",
                  "option numdgt=7", "run", "wrdata wave.txt %s" % " ".join("v(T%d)" % k for k in taps), ".endc"]
            tag = "vdd_%g" % vdd
            run(d, work, tag)
            w = wave(os.path.join(work, "wave.txt"))
            shutil.move(os.path.join(work, "wave.txt"), os.path.join(work, tag + ".txt"))
            t = w["time"]
            times = {}
            missing = None
            for edge, t0, t1 in (("in_rise", tstop * 0.05, tstop * 0.5), ("in_fall", tstop * 0.5, tstop)):
                row = []
                for k in taps:
                    v = w.get("v(T%d)" % k) or w.get("v(t%d)" % k)
                    c = [x for x in crossings(t, v, vdd / 2, True, t0) + crossings(t, v, vdd / 2, False, t0) if t0 <= x < t1]
                    if not c:
                        missing = "tap T%d does not switch within %.3g ns after the input %s" % (k, (t1 - t0) * 1e9, edge)
                        break
                    row.append(min(c))
                if missing:
                    break
                if any(b <= a for a, b in zip(row[:-1], row[1:])):
                    raise Fail("%s %s at %g V: the taps do not switch in chain order after the input %s (%s)" % (
                        name, corner, vdd, edge, ", ".join("T%d %.3g ns" % (k, x * 1e9) for k, x in zip(taps, row))))
                times[edge] = row
            if not missing:
                break
        if missing:
            raise Fail("%s %s at %g V: %s" % (name, corner, vdd, missing))
        per_stage = []
        for edge in times:
            row = times[edge]
            per_stage.append((row[-1] - row[0]) / (taps[-1] - taps[0]))
        tpd = sum(per_stage) / 2
        lib_d = liberty_delay(cell, vdd, build) if corner == "tt" else None
        res["by_vdd"].append({"vdd": vdd, "per_stage": tpd, "per_stage_rise_fall": per_stage, "liberty": lib_d,
                              "tap_times": times})
    with open(os.path.join(build, "sim", "struct", corner, (tag_out or name) + ".json"), "w") as fh:
        json.dump(res, fh, indent=1)
    return "%s %s: %s per stage at 1.8 V, %s at 0.4 V (from taps T%d..T%d)" % (
        name, corner, "%.1f ps" % (res["by_vdd"][0]["per_stage"] * 1e12),
        "%.2f ns" % (res["by_vdd"][1]["per_stage"] * 1e9), taps[0], taps[-1])


# ---- vb::array ------------------------------------------------------------------------
ARRAY_STEP = 0.1         # VIN staircase step (V), 0 .. VDD
ARRAY_BSTEP = 0.02        # biased arrays: VIN step of the bias sweeps
ARRAY_BIAS = (-0.4, 0.4)  # biased arrays: VNB = b, VPB = VDD - b, besides zero
ARRAY_WINDOW = 1e-6      # transient: time per address (pti_1 at ss lifts 1 pF slowly at VIN 0.9 V)
ARRAY_TRAN_TOL = 0.100   # transient: VOUT within 100 mV of the DC level at the window's end
ARRAY_TOL = 0.030        # VOUT through the array within 30 mV of the cell's own DC VTC
ARRAY_ID = 0.100         # ... and at least 100 mV closer to it than to any other kind's VTC


def thresholds(vins, curve, vdd):
    """VIN where VOUT first falls through 0.75 VDD and 0.25 VDD (linear between points)."""
    out = []
    for lvl in (0.75 * vdd, 0.25 * vdd):
        x = None
        for (a, ya), (b, yb) in zip(zip(vins, curve), zip(vins[1:], curve[1:])):
            if ya >= lvl > yb:
                x = a + (b - a) * (ya - lvl) / (ya - yb)
                break
        out.append(x)
    return out


def array_layout(d, name):
    """Sites of an array macro from its NAME.cells: {(r, c): cell}, and the column bits."""
    sites = {}
    for line in open(os.path.join(d, name + ".cells")):
        w = line.split()
        m = re.fullmatch(r"x(\d+)_(\d+)", w[0]) if w else None
        if m:
            sites[(int(m.group(1)), int(m.group(2)))] = w[1]
    if not sites:
        raise Fail("%s.cells lists no sites" % name)
    cols = 1 + max(c for r, c in sites)
    nc = 0
    while (1 << nc) < cols:
        nc += 1
    return sites, nc


def cell_vtc(cell, corner, build, work, vins, vdd=1.8, b=0.0):
    """DC VTC of the cell's own R+C extraction (build/pex), ideal input, no load; body
    bias b: VNB = b, VPB = VDD - b (b > 0 forward)."""
    nl = Netlist(pex_path(build, cell), cell, "dut_" + cell)
    out = "Y" if "Y" in nl.alias else "X"
    step = vins[1] - vins[0]
    d = ["* %s DC VTC %s" % (cell, corner), '.lib "%s" %s' % (lib(), corner), ".temp %g" % TEMP,
         ".option gmin=1e-15 reltol=1e-4", nl.text,
         "VDD VPWR 0 %g" % vdd, "VSS VGND 0 0", "VIN IN 0 0", "VNB VNB 0 %g" % b, "VPB VPB 0 %g" % (vdd - b),
         nl.inst("XD", {"A": "IN", out: "OUT", "VPWR": "VPWR", "VGND": "VGND", "VPB": "VPB", "VNB": "VNB"}, "xd"),
         ".dc VIN 0 %g %g" % (vdd + step / 2, step), ".control", "set wr_singlescale", "set wr_vecnames",
         "option numdgt=7", "run", "wrdata wave.txt v(OUT)", ".endc"]
    tag = "vtc_%s_%g_%g" % (cell, b, step)
    run(d, work, tag)
    w = wave(os.path.join(work, "wave.txt"))
    shutil.move(os.path.join(work, "wave.txt"), os.path.join(work, tag + ".txt"))
    xs, ys = w[list(w)[0]], w[list(w)[1]]
    return [min(zip(xs, ys), key=lambda p: abs(p[0] - v))[1] for v in vins]


def tgsw_bench(corner, build, work, vdd=1.8):
    """tgsw_1 alone (R+C extraction): on-resistance VIN -> DA (1 uA drawn from DA) over
    VIN, and the off-state leakage of each gate at the worst drain-source (VDD)."""
    nl = Netlist(pex_path(build, "tgsw_1"), "tgsw_1", "tgsw")
    vs = [round(0.1 * k, 3) for k in range(1, 18)]
    base = ['.lib "%s" %s' % (lib(), corner), ".temp %g" % TEMP, ".option gmin=1e-15 reltol=1e-4", nl.text,
            "VDD VPWR 0 %g" % vdd, "VSS VGND 0 0"]
    pins = {"VPWR": "VPWR", "VGND": "VGND", "VPB": "VPWR", "VNB": "VGND", "VIN": "IN", "DA": "DA",
            "DY": "DY", "VOUT": "OUT", "S": "S", "SB": "SB"}
    on = ["* tgsw_1 on %s" % corner] + base + [
        "VS S 0 %g" % vdd, "VSB SB 0 0", "VIN IN 0 0", "IDA DA 0 1u", "VDY DY 0 0", "VO OUT 0 0",
        nl.inst("XG", pins, "xg"), ".dc VIN 0.1 1.7 0.1", ".control", "set wr_singlescale", "set wr_vecnames",
        "option numdgt=7", "run", "wrdata wave.txt v(IN) v(DA)", ".endc"]
    run(on, work, "tgsw_on")
    w = wave(os.path.join(work, "wave.txt"))
    k = list(w)
    ron = [(a - b) / 1e-6 for a, b in zip(w[k[1]], w[k[2]])]
    off = ["* tgsw_1 off %s" % corner] + base + [
        "VS S 0 0", "VSB SB 0 %g" % vdd, "VIN IN 0 %g" % vdd, "VDY DY 0 %g" % vdd, "VO OUT 0 0",
        nl.inst("XG", pins, "xg"), ".op", ".control", "run",
        "print i(VIN)", "print i(VO)", ".endc"]
    run(off, work, "tgsw_off")
    log = open(os.path.join(work, "tgsw_off.log")).read()
    def cur(src):
        m = re.search(r"^i\(%s\)\s*=\s*([-+0-9.eE]+)" % src, log, re.I | re.M)
        if not m:
            raise Fail("no current of %s in tgsw_off.log" % src)
        return abs(float(m.group(1)))
    return {"ron_max": max(ron), "ron_at": vs[ron.index(max(ron))], "ron_min": min(ron),
            "leak_in": cur("VIN"), "leak_out": cur("VO")}


def array(name, corner, build, d=None, tag_out=None, vdd=1.8):
    """DC: select every address in turn (alter the address sources) and sweep VIN from 0
    to VDD; VOUT must follow the selected cell's own DC VTC (ARRAY_TOL) and be told apart
    from the other kinds' (ARRAY_ID).  Transient: the addresses in turn with VIN at VDD/2
    and the 1 pF pad load on VOUT; at the end of each window VOUT must sit within
    ARRAY_TRAN_TOL of the selected cell's DC level there."""
    d = os.path.abspath(os.path.join(d or os.path.join(build, "struct"), name))
    net = os.path.join(d, "pex", name + ".spice")
    if not os.path.exists(net):
        raise Fail("no extraction %s" % net)
    pl = ports(net, name)
    sites, nc = array_layout(d, name)
    abits = sorted(int(p[1:]) for p in pl if re.fullmatch(r"A\d+", p))
    work = os.path.join(build, "sim", "struct", corner, tag_out or name)
    os.makedirs(work, exist_ok=True)
    jp = os.path.join(build, "sim", "struct", corner, (tag_out or name) + ".json")
    if os.path.exists(jp):
        os.remove(jp)
    nstep = int(round(vdd / ARRAY_STEP))
    vins = [round(k * ARRAY_STEP, 4) for k in range(nstep + 1)]
    kinds = sorted(set(sites.values()))
    ref = {c: cell_vtc(c, corner, build, work, vins, vdd) for c in kinds}
    order = sorted(sites, key=lambda rc: (rc[0] << nc) + rc[1])
    addr = {rc: (rc[0] << nc) + rc[1] for rc in order}
    biased = "VNB" in pl and "VPB" in pl
    head = ["* %s %s" % (name, corner), '.lib "%s" %s' % (lib(), corner), ".temp %g" % TEMP,
            ".option gmin=1e-15", ".include \"%s\"" % net, "VDD VPWR 0 %g" % vdd, "VSS VGND 0 0",
            "XM %s %s" % (" ".join(pl), name), "CL VOUT 0 %g" % PAD_LOAD]
    if biased:
        head += ["VNB VNB 0 0", "VPB VPB 0 %g" % vdd]
    # a biased array: the first site of each kind again at every bias, on a finer grid
    bvins = [round(k * ARRAY_BSTEP, 4) for k in range(int(round(vdd / ARRAY_BSTEP)) + 1)]
    first = {}
    for rc in order:
        first.setdefault(sites[rc], rc)
    bruns = [(b, first[c]) for b in ARRAY_BIAS for c in kinds] if biased else []
    # ---- DC: one sweep per address
    dk = head + ["VIN VIN 0 0"] + ["VA%d A%d 0 0" % (b, b) for b in abits]
    dk += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for rc in order:
        for b in abits:
            dk.append("alter VA%d dc = %g" % (b, vdd if (addr[rc] >> b) & 1 else 0.0))
        dk += ["dc VIN 0 %g %g" % (vdd + ARRAY_STEP / 2, ARRAY_STEP), "wrdata dc_%d.txt v(VOUT) i(VIN)" % addr[rc]]
    for b, rc in bruns:
        dk += ["alter VNB dc = %g" % b, "alter VPB dc = %g" % (vdd - b)]
        for bit in abits:
            dk.append("alter VA%d dc = %g" % (bit, vdd if (addr[rc] >> bit) & 1 else 0.0))
        dk += ["dc VIN 0 %g %g" % (vdd + ARRAY_BSTEP / 2, ARRAY_BSTEP), "wrdata dcb_%g_%d.txt v(VOUT)" % (b, addr[rc])]
    dk.append(".endc")
    run(dk, work, "dc")
    res = {"name": name, "corner": corner, "vdd": vdd, "vins": vins, "pad_load": PAD_LOAD,
           "ref": ref, "sites": []}
    worst = (0.0, None)
    for rc in order:
        r, c = rc
        cell = sites[rc]
        w = wave(os.path.join(work, "dc_%d.txt" % addr[rc]))
        k = list(w)
        curve = w[k[1]][:len(vins)]
        iin = [abs(x) for x in w[k[2]][:len(vins)]]
        if len(curve) != len(vins):
            raise Fail("address %d: the DC sweep has %d points, not %d" % (addr[rc], len(curve), len(vins)))
        dev = max(abs(a - b) for a, b in zip(curve, ref[cell]))
        other = min((max(abs(a - b) for a, b in zip(curve, ref[o])) for o in kinds if o != cell), default=None)
        res["sites"].append({"row": r, "col": c, "addr": addr[rc], "cell": cell, "vout": curve, "dev": dev,
                             "other": other, "iin_max": max(iin)})
        if dev > ARRAY_TOL:
            raise Fail("address %d (%s, row %d col %d): VOUT through the array is %.0f mV off the cell's own VTC"
                       " (allowed %.0f mV)" % (addr[rc], cell, r, c, dev * 1e3, ARRAY_TOL * 1e3))
        if other is not None and other - dev < ARRAY_ID:
            raise Fail("address %d (row %d col %d): the curve does not tell %s from the other cells"
                       " (%.0f mV from its own VTC, %.0f mV from the nearest other)" % (addr[rc], r, c, cell, dev * 1e3, other * 1e3))
        worst = max(worst, (dev, addr[rc]))
    # ---- body bias through the array (biased arrays)
    res["bias"] = []
    for b, rc in bruns:
        cell = sites[rc]
        w = wave(os.path.join(work, "dcb_%g_%d.txt" % (b, addr[rc])))
        curve = w[list(w)[1]][:len(bvins)]
        own = cell_vtc(cell, corner, build, work, bvins, vdd, b)
        dev = max(abs(x - y) for x, y in zip(curve, own))
        res["bias"].append({"b": b, "addr": addr[rc], "cell": cell, "vins": bvins, "vout": curve, "ref": own,
                            "dev": dev, "th": thresholds(bvins, curve, vdd), "th_ref": thresholds(bvins, own, vdd)})
        if dev > ARRAY_TOL:
            raise Fail("bias %+g V, address %d (%s): VOUT through the array is %.0f mV off the cell's own VTC at"
                       " that bias (allowed %.0f mV)" % (b, addr[rc], cell, dev * 1e3, ARRAY_TOL * 1e3))
        worst = max(worst, (dev, addr[rc]))
    # ---- transient: the addresses in turn at VIN = VDD/2
    jm = vins.index(min(vins, key=lambda v: abs(v - vdd / 2)))
    tr = 1e-9
    pw_a = {b: ["0 0"] for b in abits}
    for k, rc in enumerate(order):
        t0 = k * ARRAY_WINDOW
        for b in abits:
            lvl = vdd if (addr[rc] >> b) & 1 else 0.0
            pw_a[b] += ["%.12g %g" % (t0 + tr, lvl), "%.12g %g" % (t0 + ARRAY_WINDOW, lvl)]
    tk = head + ["VIN VIN 0 %g" % vins[jm]] + ["VA%d A%d 0 PWL(%s)" % (b, b, " ".join(pw_a[b])) for b in abits]
    tk += [".tran %g %g" % (ARRAY_WINDOW / 100, ARRAY_WINDOW * len(order)), ".control", "set wr_singlescale",
           "set wr_vecnames", "option numdgt=7", "run", "wrdata wave.txt v(VOUT)", ".endc"]
    run(tk, work, "tran")
    w = wave(os.path.join(work, "wave.txt"))
    shutil.move(os.path.join(work, "wave.txt"), os.path.join(work, "tran.txt"))
    t, vo = w["time"], w[list(w)[1]]
    def at_t(ts):
        return vo[min(range(len(t)), key=lambda i: abs(t[i] - ts))]
    tworst = 0.0
    for k, rc in enumerate(order):
        v = at_t((k + 1) * ARRAY_WINDOW - 1e-9)
        want = ref[sites[rc]][jm]
        res["sites"][k]["tran_vout"] = v
        tworst = max(tworst, abs(v - want))
        if abs(v - want) > ARRAY_TRAN_TOL:
            raise Fail("transient, address %d (%s): VOUT %.3f V at the end of its %g ns window, the cell's DC level"
                       " at VIN %g V is %.3f V" % (addr[rc], sites[rc], v, ARRAY_WINDOW * 1e9, vins[jm], want))
    res["tran"] = {"window": ARRAY_WINDOW, "vin": vins[jm], "worst": tworst}
    res["tgsw"] = tgsw_bench(corner, build, work, vdd)
    with open(jp, "w") as fh:
        json.dump(res, fh, indent=1)
    if bruns:
        return ("%s %s: %d addresses; DC: each VTC within %.1f mV of its cell's own (also at body bias %s V); transient at VIN %g V: "
                "within %.0f mV after %g ns" % (name, corner, len(order), worst[0] * 1e3, "/".join("%+g" % b for b in ARRAY_BIAS),
                                               vins[jm], tworst * 1e3, ARRAY_WINDOW * 1e9))
    return ("%s %s: %d addresses; DC: each VTC within %.1f mV of its cell's own; transient at VIN %g V: "
            "within %.0f mV after %g ns" % (name, corner, len(order), worst[0] * 1e3, vins[jm], tworst * 1e3,
                                           ARRAY_WINDOW * 1e9))


def damage(case, build):
    f = os.path.join(ROOT, "tests", "cases", "structdamage", case + ".txt")
    if not os.path.exists(f):
        raise Fail("no case %s" % f)
    txt = open(f).read()
    mac = re.search(r"^# macro: *(\S+)", txt, re.M).group(1)
    call = re.search(r"^# call: *(.+)$", txt, re.M).group(1)
    dmg = re.search(r"^damage: *(.+)$", txt, re.M).group(1)
    out = os.path.abspath(os.path.join(build, "sim", "struct", "damage", case))
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    env = dict(os.environ, VB_STRUCT_OUT=out, VB_STRUCT_DAMAGE=dmg)
    r = subprocess.run([os.path.join(ROOT, "verify", "struct.sh"), "build", mac, build, call], env=env,
                       capture_output=True, text=True)
    if not r.stdout.startswith("PASS"):
        raise Fail("the damaged macro did not build: " + r.stdout.strip())
    pex(mac, build, out)
    kind = mac.split("_", 1)[0]
    if kind not in ("ring", "chain", "array"):
        raise Fail("macro %s is not a ring, chain or array" % mac)
    try:
        msg = {"ring": ring, "chain": chain, "array": array}[kind](mac, "tt", build, out, tag_out="damage_" + case)
    except Fail as e:
        return "caught by the %s check [%s]" % (kind, e)
    raise Fail("not caught: " + msg)


def parse_call(call):
    """'vb::ring inv_1 -stages 31 -en EN' -> ('vb::ring', 'inv_1', {'-stages': '31', ...});
    a braced list ({sti_1 pti_1}) is one word."""
    w = [x.strip("{}") for x in re.findall(r"\{[^}]*\}|\S+", call)]
    if len(w) < 2 or len(w) % 2:
        raise Fail("cannot read the generator call '%s'" % call)
    return w[0], w[1], dict(zip(w[2::2], w[3::2]))


def report(build, outp, calls):
    """calls: NAME=CALL strings (the generator calls of mk/structures.mk)."""
    def load(c, n):
        p = os.path.join(build, "sim", "struct", c, n + ".json")
        return json.load(open(p)) if os.path.exists(p) else None
    gen = {}
    for c in calls:
        n, _, call = c.partition("=")
        gen[n] = (call.strip(),) + parse_call(call)
    rings = [n for n in gen if gen[n][1] == "vb::ring"]
    chains = [n for n in gen if gen[n][1] == "vb::chain"]
    corners = ("tt", "ss")
    L = ["# Test structures: rings, chain, array", "",
         "Generated by `make structures-report` from the `make sim` results of the macros' flat",
         "extraction with C (sim/structures.py); do not edit.  %g C; OUT loaded with %g pF (the" % (TEMP, PAD_LOAD * 1e12),
         "stated pad load).  Generator calls (mk/structures.mk):", ""]
    for n in gen:
        L.append("- `%s`: `%s`" % (n, gen[n][0]))
    L += ["", "## Rings", ""]
    for n in rings:
        call, _, cell, o = gen[n]
        st = int(o.get("-stages", 31))
        nand = "nand2_lvt_1" if cell == "inv_lvt_1" else "nand2_1"
        bias = (", bodies on %s / %s (biased island)" % (o["-vbn"], o["-vbp"])) if "-vbn" in o else ", bodies on the rails"
        L.append("- %s: %d stages = one %s (enable %s) + %d x %s%s; RO = the %s output, OUT = buf_2 -> buf_8." % (
            n, st, nand, o.get("-en", "EN"), st - 1, cell, bias, nand))
    L += ["", "| macro | corner | f at 1.8 V (RO) | EN low | OUT swing at 1.8 V | f vs VDD |", "|---|---|---|---|---|---|"]
    for n in rings:
        for c in corners:
            r = load(c, n)
            if not r:
                L.append("| %s | %s | (not run or failed) | | | |" % (n, c)); continue
            vs = ", ".join("%g V %s" % (v, fmt_f(f) if f else "no osc.") for v, f in r["vs_supply"])
            L.append("| %s | %s | %s | stops | %.2f V | %s |" % (n, c, fmt_f(r["freq"]), r.get("out_swing") or 0, vs))
    lim = []
    for n in rings:
        for c in corners:
            r = load(c, n)
            if r and r.get("out_swing") is not None and r["out_swing"] < 0.9 * 1.8:
                lim.append("%s %s: %.2f V at %s" % (n, c, r["out_swing"], fmt_f(r["freq"])))
    if lim:
        L += ["", "OUT limit: buf_8 into %g pF does not reach a full swing (90 %% of 1.8 V) at these" % (PAD_LOAD * 1e12),
              "ring frequencies: " + "; ".join(lim) + ".  Measure the frequency at",
              "OUT as the toggle rate (it still crosses VDD/2 once per period), or load OUT with less;",
              "an on-chip divide-by (dfrtp_1 toggle) is not in the macro: the router cannot reach the",
              "dfrtp_1 D pin (its li1 pin sits between two of the cell's met1 lines 0.60 apart, with",
              "cell met1 pads 0.57 apart beside it: no via1 pad fits with the project's 0.16 spacing)."]
    for n in rings:
        if "-vbn" not in gen[n][3]:
            continue
        L += ["", "## %s: frequency against body bias (VDD 1.8 V)" % n, "",
              "Symmetric bias b: VNB = b, VPB = VDD - b (b > 0 forward).", ""]
        head = None
        for c in corners:
            r = load(c, n)
            if r and r.get("vs_bias"):
                if head is None:
                    head = [b for b, f in r["vs_bias"]]
                    L += ["| corner | " + " | ".join("b = %+g V" % b for b in head) + " |",
                          "|---|" + "---|" * len(head)]
                L.append("| %s | " % c + " | ".join(fmt_f(f) if f else "no osc." for b, f in r["vs_bias"]) + " |")
        if head is None:
            L.append("(not run or failed)")
    for n in rings:
        if gen[n][2] != "inv_lvt_1":
            continue
        L += ["", "## %s: lowest working supply (RO, the nand2 output)" % n, "",
              "| corner | lowest supply that oscillates | f there |", "|---|---|---|"]
        for c in corners:
            r = load(c, n)
            if r and r.get("lowest"):
                L.append("| %s | %g V | %s |" % (c, r["lowest"][0], fmt_f(r["lowest"][1])))
            else:
                L.append("| %s | (not run or failed) | |" % c)
        L += ["", "Steps tried below the supply sweep: 0.3, 0.2, 0.15, 0.12, 0.10, 0.08 V; the first that",
              "fails ends the search.  A step fails when RO makes fewer than 6 full-swing periods in a window",
              "of 36 periods of the previous step (stretched once to 10 periods of the estimate when 2 to 5",
              "showed): a slower ring than that counts as not working.  The hvt output buffers stop",
              "switching far above this, so it is read at RO."]
    for n in chains:
        call, _, cell, o = gen[n]
        st = int(o.get("-stages", 64)); k = int(o.get("-tap", 8))
        taps = list(range(k, st + 1, k))
        L += ["", "## %s: delay chain" % n, "",
              "%d stages of %s; the output of every stage k*%d (T%d .. T%d) drives %s to a tap pin" % (
                  st, cell, k, taps[0], taps[-1], "an inv_lvt_1 (an hvt buf_2 does not switch at 0.4 V)" if "lvt" in cell else "a buf_2"),
              "(5 fF load each).  Delay per stage = (t(T%d) - t(T%d)) / %d, mean of the input's rising" % (taps[-1], taps[0], taps[-1] - taps[0]),
              "and falling edge.  Liberty (tt only): lib/vibiasrings__tt_025C_1v80.lib / tt_025C_0v40.lib,",
              "mean of cell_rise and cell_fall A -> Y at a load of one %s input (its pin A" % cell,
              "capacitance) and the input slew the stage itself makes (its transition tables, iterated",
              "to a fixed point); a chain stage also drives its wiring, and each tapped one a tap driver.", "",
              "| corner | VDD | per stage (extracted chain) | Liberty |", "|---|---|---|---|"]
        for c in corners:
            r = load(c, n)
            if not r:
                L.append("| %s | | (not run or failed) | |" % c); continue
            for b in r["by_vdd"]:
                ld = liberty_delay(cell, b["vdd"], build) if c == "tt" else None
                if c != "tt":
                    lib_s = "-"
                elif ld:
                    lib_s = "%s (chain / Liberty %.2f)" % (fmt_t(ld), b["per_stage"] / ld)
                else:
                    lib_s = "lib/ not present: no comparison"
                L.append("| %s | %g V | %s | %s |" % (c, b["vdd"], fmt_t(b["per_stage"]), lib_s))
    arrays = [n for n in gen if gen[n][1] == "vb::array"]
    for n in arrays:
        call = gen[n][0]
        d = os.path.join(build, "struct", n)
        mag = open(os.path.join(d, n + ".mag")).read()
        ma, mb = map(int, re.search(r"magscale (\d+) (\d+)", mag).groups())
        x1, y1, x2, y2 = map(int, re.search(r"FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", mag).groups())
        u = 0.01 * ma / mb
        refsp = open(os.path.join(d, n + ".ref.spice")).read()
        body = refsp[refsp.index(".subckt %s " % n):]
        nx = sum(1 for l in body.splitlines() if l.startswith("X"))
        sites, nc = array_layout(d, n)
        pins = re.search(r"^\.subckt %s (.*)$" % n, refsp, re.M).group(1).split()
        nb = sum(1 for p in pins if re.fullmatch(r"A\d+", p))
        win = next((load(c, n)["tran"]["window"] for c in corners if load(c, n)), ARRAY_WINDOW)
        L += ["", "## %s: addressable DC-test array" % n, "",
              "`%s`: %d sites (%d rows x %d columns, cells %s in turn), address A0..A%d (A0..A%d the column)," % (
                  call, len(sites), 1 + max(r for r, c in sites), 1 + max(c for r, c in sites),
                  ", ".join(gen[n][2].split()), nb - 1, nc - 1),
              "%.2f x %.2f um, %d cell instances (decoder, sites, taps, fills).  A site is nand2_1 (row and column" % (
                  (x2 - x1) * u, (y2 - y1) * u, nx),
              "select) -> inv_1 -> tgsw_1 (transmission gates VIN -> A and Y -> VOUT; not selected: A held at",
              "VGND, Y cut from VOUT) -> the cell.  DC: every address in turn, VIN swept 0 .. 1.8 V in %g V steps;" % ARRAY_STEP,
              "each curve is compared with the cell's own extracted DC VTC (ideal input, no load).",
              "Transient: the addresses in turn, %g ns each, VIN at 0.9 V, VOUT loaded with %g pF." % (
                  win * 1e9, PAD_LOAD * 1e12), "",
              "| corner | worst DC deviation from the cell's own VTC | nearest other cell's VTC | transient, end of window | VIN pad current (max) |",
              "|---|---|---|---|---|"]
        for c in corners:
            r = load(c, n)
            if not r:
                L.append("| %s | (not run or failed) | | | |" % c); continue
            w = max(r["sites"], key=lambda x: x["dev"])
            o = min(x["other"] for x in r["sites"] if x["other"] is not None) if len(set(sites.values())) > 1 else None
            L.append("| %s | %.1f mV (address %d, %s) | %s | within %.0f mV of the DC level | %s |" % (
                c, w["dev"] * 1e3, w["addr"], w["cell"], "%.0f mV away (least)" % (o * 1e3) if o is not None else "-",
                r["tran"]["worst"] * 1e3, "%.3g pA" % (max(x["iin_max"] for x in r["sites"]) * 1e12)))
        L += ["", "VOUT at VIN = 0.9 V through the array (all sites of the kind) against the cell alone:", "",
              "| corner | cell | through the array | cell alone |", "|---|---|---|---|"]
        for c in corners:
            r = load(c, n)
            if not r:
                continue
            j = r["vins"].index(min(r["vins"], key=lambda v: abs(v - 0.9)))
            for cell in sorted(r["ref"]):
                vs = [x["vout"][j] for x in r["sites"] if x["cell"] == cell]
                L.append("| %s | %s | %.3f .. %.3f V | %.3f V |" % (c, cell, min(vs), max(vs), r["ref"][cell][j]))
        L += ["", "Access path (tgsw_1 alone, R+C extraction): on-resistance VIN -> A with 1 uA drawn, over",
              "VIN 0.1 .. 1.7 V; off-state leakage of one gate with VDD across it.", "",
              "| corner | on-resistance | worst at VIN | leakage, input gate | leakage, output gate | all %d unselected output gates |" % (len(sites) - 1),
              "|---|---|---|---|---|---|"]
        for c in corners:
            r = load(c, n)
            if not r:
                continue
            g = r["tgsw"]
            L.append("| %s | %.2f .. %.1f kohm | %g V | %.3g pA | %.3g pA | %.3g pA |" % (
                c, g["ron_min"] / 1e3, g["ron_max"] / 1e3, g["ron_at"], g["leak_in"] * 1e12, g["leak_out"] * 1e12,
                g["leak_out"] * (len(sites) - 1) * 1e12))
        L += ["", "The on-resistance peaks where both gates of the pair are weakest (VIN near VDD/2); it",
              "carries only the cell's gate current and the off gates' leakage, so at DC the drop is",
              "below a microvolt."]
        if any((load(c, n) or {}).get("bias") for c in corners):
            L += ["", "Body bias through the array (bodies on the island's VNB / VPB pins: VNB = b, VPB = 1.8 V - b,",
                  "b > 0 forward), the first site of each kind, VIN in %g V steps; thresholds are the VIN" % ARRAY_BSTEP,
                  "where VOUT falls through 0.75 and 0.25 VDD (array / cell alone):", "",
                  "| corner | cell (address) | b | VOUT at VIN 0.9 V | VIN at VOUT 1.35 V | VIN at VOUT 0.45 V | max deviation |",
                  "|---|---|---|---|---|---|---|"]
            def th(x):
                return "%.3f" % x if x is not None else "-"
            for c in corners:
                r = load(c, n)
                if not r:
                    continue
                rows = [dict(x) for x in r.get("bias", [])]
                # zero bias from the full sweep, for the same sites
                for x in list(rows):
                    if not any(y["b"] == 0 and y["addr"] == x["addr"] for y in rows):
                        z = next(y for y in r["sites"] if y["addr"] == x["addr"])
                        rows.append({"b": 0.0, "addr": x["addr"], "cell": x["cell"], "vins": r["vins"], "vout": z["vout"],
                                     "ref": r["ref"][x["cell"]], "dev": z["dev"], "th": thresholds(r["vins"], z["vout"], r["vdd"]),
                                     "th_ref": thresholds(r["vins"], r["ref"][x["cell"]], r["vdd"])})
                for x in sorted(rows, key=lambda y: (y["cell"], y["b"])):
                    j = x["vins"].index(min(x["vins"], key=lambda v: abs(v - 0.9)))
                    L.append("| %s | %s (%d) | %+g V | %.3f / %.3f V | %s / %s V | %s / %s V | %.1f mV |" % (
                        c, x["cell"], x["addr"], x["b"], x["vout"][j], x["ref"][j], th(x["th"][0]), th(x["th_ref"][0]),
                        th(x["th"][1]), th(x["th_ref"][1]), x["dev"] * 1e3))
            L += ["", "Zero-bias rows come from the full sweep (%g V steps), so their thresholds are coarser." % ARRAY_STEP]
    L.append("")
    os.makedirs(os.path.dirname(os.path.abspath(outp)), exist_ok=True)
    with open(outp + ".tmp", "w") as f:
        f.write("\n".join(L))
    os.replace(outp + ".tmp", outp)


def main(a):
    if len(a) < 2:
        die("usage: see the header of sim/structures.py")
    what = a[0]
    try:
        if what == "pex":
            pex(a[1], a[2], a[3] if len(a) > 3 else None)
            print("PASS struct-pex %s" % a[1]); return
        if what == "report":
            report(a[1], a[2], a[3:]); return
        if what in ("ring", "chain", "array"):
            name, corner, build = a[1], a[2], a[3]
            if corner not in ("tt", "ss", "ff", "sf", "fs"):
                die("unknown corner '%s'" % corner)
            os.makedirs(os.path.join(build, "sim", "struct", corner), exist_ok=True)
            msg = {"ring": ring, "chain": chain, "array": array}[what](name, corner, build)
            print("PASS struct-%s %s" % (what, msg)); return
        if what == "damage":
            print("PASS struct-simdamage %s: %s" % (a[1], damage(a[1], a[2]))); return
        die("unknown step '%s'" % what)
    except Fail as e:
        where = " " + a[2] if what in ("ring", "chain", "array") and len(a) > 2 else ""
        print("FAIL struct-%s %s%s: %s" % (what, a[1], where, e))


if __name__ == "__main__":
    main(sys.argv[1:])
