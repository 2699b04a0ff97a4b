#!/usr/bin/env python3
"""Simulation proofs of the test-structure macros (tcl/vb/ring.tcl, chain.tcl), on the
flat R+C extraction of each macro (verify/struct_extract.tcl, mode rc) in ngspice.

  sim/structures.py pex NAME BUILD [DIR]      extract BUILD/struct/NAME (or DIR/NAME) with R+C
  sim/structures.py ring NAME CORNER BUILD    EN high: the ring oscillates (RO and OUT);
                                              EN low: it stops; frequency against supply
                                              (and against body bias for a biased ring;
                                              the lowest working supply for the lvt ring)
  sim/structures.py chain NAME CORNER BUILD   a step at IN: delay per stage from the taps
  sim/structures.py damage CASE BUILD         tests/cases/structdamage/CASE.txt built with
                                              its damage (verify/struct.sh damage) must
                                              fail the ring check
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


MODE = os.environ.get("VB_STRUCT_PEX", "c")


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
    shutil.copy(os.path.join(os.path.dirname(lib()), "spinit"), os.path.join(work, ".spiceinit"))
    sp = os.path.join(work, tag + ".sp")
    with open(sp, "w") as f:
        f.write("\n".join(deck) + "\n.end\n")
    r = subprocess.run(["ngspice", "-b", tag + ".sp"], cwd=work, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    with open(os.path.join(work, tag + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode:
        raise Fail("ngspice failed on %s (see %s.log)" % (sp, tag))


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


def liberty_delay(cell, vdd, path=None):
    """A chain stage of CELL from lib/: the mean of cell_rise and cell_fall of A -> Y with
    the load of one CELL input (pin A capacitance) and the input slew the stage itself
    makes (its rise/fall_transition, iterated to a fixed point).  Seconds, or None when
    the file or the cell is absent."""
    tag = {1.8: "tt_025C_1v80", 0.4: "tt_025C_0v40"}.get(vdd)
    p = path or (os.path.join(ROOT, "lib", "vibiasrings__%s.lib" % tag) if tag else "")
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
        lib_d = liberty_delay(cell, vdd) if corner == "tt" else None
        res["by_vdd"].append({"vdd": vdd, "per_stage": tpd, "per_stage_rise_fall": per_stage, "liberty": lib_d,
                              "tap_times": times})
    with open(os.path.join(build, "sim", "struct", corner, (tag_out or name) + ".json"), "w") as fh:
        json.dump(res, fh, indent=1)
    return "%s %s: %s per stage at 1.8 V, %s at 0.4 V (from taps T%d..T%d)" % (
        name, corner, "%.1f ps" % (res["by_vdd"][0]["per_stage"] * 1e12),
        "%.2f ns" % (res["by_vdd"][1]["per_stage"] * 1e9), taps[0], taps[-1])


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
    kind = "chain" if mac.startswith("chain_") else "ring"
    try:
        if kind == "chain":
            msg = chain(mac, "tt", build, out, tag_out="damage_" + case)
        else:
            msg = ring(mac, "tt", build, out, tag_out="damage_" + case)
    except Fail as e:
        return "caught by the %s check [%s]" % (kind, e)
    raise Fail("not caught: " + msg)


def parse_call(call):
    """'vb::ring inv_1 -stages 31 -en EN' -> ('vb::ring', 'inv_1', {'-stages': '31', ...})."""
    w = call.split()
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
    L = ["# Test structures: rings, chain", "",
         "Generated by `make structures-report` from the `make sim` results of the macros' flat",
         "R+C extraction (sim/structures.py); do not edit.  %g C; OUT loaded with %g pF (the" % (TEMP, PAD_LOAD * 1e12),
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
                ld = liberty_delay(cell, b["vdd"]) if c == "tt" else None
                if c != "tt":
                    lib_s = "-"
                elif ld:
                    lib_s = "%s (chain / Liberty %.2f)" % (fmt_t(ld), b["per_stage"] / ld)
                else:
                    lib_s = "lib/ not present: no comparison"
                L.append("| %s | %g V | %s | %s |" % (c, b["vdd"], fmt_t(b["per_stage"]), lib_s))
    L += ["", "## Array", "",
          "`vb::array` is not built yet (issue 9, open).  Two things are missing: a transmission-gate",
          "cell (the library has none; mux2_1's gates are internal to it), and room for the buses: a",
          "vb::mac macro is one two-row island with seven met1 tracks per row, while a 4 x 8 array",
          "needs IN, OUT and ten address lines (or four row and eight column select lines) along",
          "its length, i.e. a routing channel or met3 buses.", ""]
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
        if what in ("ring", "chain"):
            name, corner, build = a[1], a[2], a[3]
            if corner not in ("tt", "ss", "ff", "sf", "fs"):
                die("unknown corner '%s'" % corner)
            os.makedirs(os.path.join(build, "sim", "struct", corner), exist_ok=True)
            msg = ring(name, corner, build) if what == "ring" else chain(name, corner, build)
            print("PASS struct-%s %s" % (what, msg)); return
        if what == "damage":
            print("PASS struct-simdamage %s: %s" % (a[1], damage(a[1], a[2]))); return
        die("unknown step '%s'" % what)
    except Fail as e:
        print("FAIL struct-%s %s: %s" % (what, a[1], e))


if __name__ == "__main__":
    main(sys.argv[1:])
