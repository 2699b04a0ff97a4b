#!/usr/bin/env python3
"""Re-simulate one arc of every cell of a Liberty file on the extracted netlists, with a
bench of its own (a plain transient of one copy per cell, waveforms written out and the
50 % crossings found here, not by char/char.py's measurement loop), and compare with the
table at its middle point (index_1[2], index_2[2]): cell_rise and cell_fall of the
first unate arc of each cell (dfrtp_1: CLK -> Q), within 10 %.

  char/resim.py LIB CORNER BUILD WORK
  char/resim.py --damage CASE LIB CORNER BUILD WORK   CASE: tests/cases/libdamage/*.txt;
          the named table of the named cell scaled by the factor; resim must FAIL on it.
Standard library only.  Last line PASS or FAIL.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOL = 0.10
PT = 2          # table point index (slew, load)
RPTS = 4000     # transient step: stop time / RPTS (one transient per bucket of similar stop times)


class Fail(Exception):
    pass


def groups(text, kind):
    """(name, body) of every top-level-in-text group 'kind (name) { ... }'."""
    out = []
    for m in re.finditer(r"\b%s\s*\(\s*\"?([^)\"]*)\"?\s*\)\s*\{" % kind, text):
        depth, i = 1, m.end()
        while depth:
            if text[i] == "{":
                depth += 1
            elif text[i] == "}":
                depth -= 1
            i += 1
        out.append((m.group(1), text[m.end():i - 1], m.start(), i))
    return out


def attr(body, name):
    m = re.search(r"\b%s\s*:\s*\"?([^;\"]*)\"?\s*;" % name, body)
    return m.group(1).strip() if m else None


def table(body, name):
    for _, b, _, _ in groups(body, name):
        i1 = [float(x) for x in re.search(r"index_1\s*\(\s*\"([^\"]*)\"", b).group(1).split(",")]
        i2 = [float(x) for x in re.search(r"index_2\s*\(\s*\"([^\"]*)\"", b).group(1).split(",")]
        rows = re.findall(r"\"([^\"]*)\"", b[b.index("values"):])
        vals = [[float(x) for x in r.split(",")] for r in rows]
        return i1, i2, vals
    return None


def lib_info(text):
    info = {}
    for k in ("VPWR", "VPB", "VNB"):
        m = re.search(r"voltage_map\s*\(\s*%s\s*,\s*([-0-9.eE]+)\s*\)" % k, text)
        if not m:
            raise Fail("no voltage_map for %s" % k)
        info[k] = float(m.group(1))
    m = re.search(r"model section (\w+), (-?[0-9.]+) C", text)
    if not m:
        raise Fail("the header names no model section and temperature")
    info["model"], info["temp"] = m.group(1), float(m.group(2))
    return info


def feval(expr, env):
    """Liberty boolean expression with ! & | ( ) and pin names."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!&|()]|[01]", expr)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def atom():
        t = take()
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = orx()
            take()
            return v
        if t in ("0", "1"):
            return int(t)
        return env[t]

    def andx():
        v = atom()
        while peek() == "&":
            take()
            v = v & atom()
        return v

    def orx():
        v = andx()
        while peek() == "|":
            take()
            v = v | andx()
        return v
    return orx()


def pick_arc(cell, body):
    """(kind, related pin, output pin, function, timing body) of the arc to re-simulate."""
    for pn, pb, _, _ in groups(body, "pin"):
        if attr(pb, "direction") != "output":
            continue
        for _, tb, _, _ in groups(pb, "timing"):
            ttype = attr(tb, "timing_type") or "combinational"
            sense = attr(tb, "timing_sense")
            rel = attr(tb, "related_pin")
            if ttype == "rising_edge":
                return ("ff", rel, pn, None, tb)
            if ttype == "combinational" and sense in ("positive_unate", "negative_unate"):
                return ("comb", rel, pn, attr(pb, "function"), tb)
    return None


def bench(cells, info, build, work):
    """One transient, one copy per cell; returns {cell: (rise delay, fall delay)} (s)."""
    sys.path.insert(0, os.path.join(ROOT, "sim"))
    import importlib.util
    spec = importlib.util.spec_from_file_location("vbsim", os.path.join(ROOT, "sim", "sim.py"))
    vbsim = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(vbsim)
    lib = vbsim.pdk_lib()
    vdd = info["VPWR"]
    deck = ["* resim", ".lib \"%s\" %s" % (lib, info["model"]), ".temp %g" % info["temp"],
            ".option gmin=1e-15", "VDD vdd 0 %g" % vdd, "VPBS vpb 0 %g" % info["VPB"],
            "VNBS vnb 0 %g" % info["VNB"]]
    tstop = max(c["tstop"] for c in cells.values())
    probes = []
    done = set()
    for k, (cell, c) in enumerate(sorted(cells.items())):
        net = vbsim.Netlist(vbsim.pex_path(build, cell), cell, "vb__" + cell)
        if cell not in done:
            deck.append(net.text)
            done.add(cell)
        ramp = c["slew"] / 0.6
        t0, t1 = c["t0"], c["t1"]
        nodes = {"VPWR": "vdd", "VGND": "0", "VPB": "vpb", "VNB": "vnb", c["out"]: "o%d" % k}
        if c["kind"] == "comb":
            first, second = (0, vdd) if c["rise_in"] else (vdd, 0)
            deck.append("VI%d i%d 0 PWL(0 %g %g %g %g %g %g %g %g %g)" % (
                k, k, first, t0, first, t0 + ramp, second, t1, second, t1 + ramp, first))
            nodes[c["rel"]] = "i%d" % k
            for p, v in c["side"].items():
                nodes[p] = "vdd" if v else "0"
        else:
            # reset, D = 1 captured by the first CLK edge, D = 0 by the second
            f = c["slew"] / 10
            deck.append("VR%d r%d 0 PWL(0 0 %g 0 %g %g)" % (k, k, t0 / 4, t0 / 4 + f, vdd))
            deck.append("VD%d d%d 0 PWL(0 %g %g %g %g 0)" % (k, k, vdd, (t0 + t1) / 2, vdd, (t0 + t1) / 2 + f))
            deck.append("VI%d i%d 0 PWL(0 0 %g 0 %g %g %g %g %g 0 %g 0 %g %g)" % (
                k, k, t0, t0 + ramp, vdd, (t0 + t1) / 2 + 2 * f, vdd, (t0 + t1) / 2 + 3 * f, t1, t1 + ramp, vdd))
            nodes.update({"CLK": "i%d" % k, "D": "d%d" % k, "RESET_B": "r%d" % k})
        deck.append("CL%d o%d 0 %g" % (k, k, c["load"]))
        deck.append(net.inst("X%d" % k, nodes, "x%d" % k))
        probes += ["v(i%d)" % k, "v(o%d)" % k]
        c["k"] = k
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "tran %g %g" % (tstop / RPTS, tstop), "wrdata resim.txt " + " ".join(probes),
             "quit", ".endc"]
    os.makedirs(work, exist_ok=True)
    vbsim.spice(deck, work, "resim", lib)
    w = vbsim.read_wrdata(os.path.join(work, "resim.txt"))
    ts = w["time"]
    out = {}
    for cell, c in cells.items():
        vi, vo = w["v(i%d)" % c["k"]], w["v(o%d)" % c["k"]]

        def cross(v, t_from, t_to, rising):
            for n in range(1, len(ts)):
                if ts[n] < t_from or ts[n - 1] > t_to:
                    continue
                a, b = v[n - 1] - vdd / 2, v[n] - vdd / 2
                if (a < 0 <= b) if rising else (a > 0 >= b):
                    return ts[n - 1] + (ts[n] - ts[n - 1]) * a / (a - b)
            return None
        res = {}
        for edge, (ta, tb) in enumerate(((0, c["t1"]), (c["t1"], tstop))):
            in_rise = c["rise_in"] if edge == 0 or c["kind"] == "ff" else not c["rise_in"]
            ti = cross(vi, ta, tb, in_rise)
            out_rise = (in_rise == c["positive"]) if c["kind"] == "comb" else (edge == 0)
            to = cross(vo, ta, tb, out_rise)
            if ti is None or to is None:
                raise Fail("%s: no 50 %% crossing in edge %d" % (cell, edge + 1))
            res["rise" if out_rise else "fall"] = to - ti
        out[cell] = res
    return out


def check(libpath, corner, build, work):
    text = open(libpath).read()
    info = lib_info(text)
    cells, want, skipped = {}, {}, []
    for cn, body, _, _ in groups(text, "cell"):
        cell = cn[4:] if cn.startswith("vb__") else cn
        arc = pick_arc(cell, body)
        if arc is None:
            skipped.append(cell)
            continue
        kind, rel, out, func, tb = arc
        r = table(tb, "cell_rise")
        f = table(tb, "cell_fall")
        if r is None or f is None:
            raise Fail("%s: no cell_rise/cell_fall" % cell)
        slew, load = r[0][PT] * 1e-9, r[1][PT] * 1e-12
        want[cell] = {"rise": r[2][PT][PT] * 1e-9, "fall": f[2][PT][PT] * 1e-9}
        c = {"kind": kind, "rel": rel, "out": out, "slew": slew, "load": load, "side": {},
             "positive": True, "rise_in": True}
        if kind == "comb":
            pins = [p for p, pb, _, _ in groups(body, "pin") if attr(pb, "direction") == "input"]
            others = [p for p in pins if p != rel]
            for code in range(2 ** len(others)):
                env = {q: (code >> (len(others) - 1 - i)) & 1 for i, q in enumerate(others)}
                a, b = feval(func, dict(env, **{rel: 0})), feval(func, dict(env, **{rel: 1}))
                if a != b:
                    c["side"], c["positive"] = env, b > a
                    break
            # the output rise first: input rising for a positive arc, falling for a negative one
            c["rise_in"] = c["positive"]
        dmax = max(want[cell].values())
        ramp = slew / 0.6
        c["t0"] = ramp
        c["t1"] = c["t0"] + ramp + 20 * dmax + 2 * ramp
        c["tstop"] = c["t1"] + ramp + 20 * dmax + 2 * ramp
        cells[cell] = c
    if not cells:
        raise Fail("no cell with a timing arc")
    # one transient per bucket of cells whose stop times lie within 8 x of each other, so
    # that a fast cell's step (stop / RPTS) is not set by the slowest cell
    got, bucket, order = {}, {}, sorted(cells, key=lambda x: cells[x]["tstop"])
    for n, cell in enumerate(order):
        bucket[cell] = cells[cell]
        last = n + 1 == len(order)
        if last or cells[order[n + 1]]["tstop"] > 8 * min(b["tstop"] for b in bucket.values()):
            got.update(bench(bucket, info, build, os.path.join(work, "run%d" % len(got))))
            bucket = {}
    bad, worst = [], (0, "")
    lines = []
    for cell in sorted(cells):
        for e in ("rise", "fall"):
            t, s = want[cell][e], got[cell][e]
            err = abs(s - t) / abs(s) if s else 1
            lines.append("%s %s %s->%s cell_%s: table %.4g ns, re-simulated %.4g ns (%+.1f %%)" % (
                cell, corner, cells[cell]["rel"], cells[cell]["out"], e, t * 1e9, s * 1e9, 100 * (t - s) / s))
            if err > worst[0]:
                worst = (err, "%s cell_%s" % (cell, e))
            if err > TOL:
                bad.append("%s cell_%s table %.4g ns vs %.4g ns re-simulated (%.0f %%)" % (
                    cell, e, t * 1e9, s * 1e9, 100 * err))
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "report.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    if bad:
        return "FAIL resim %s: %s%s" % (corner, bad[0], " (+%d more)" % (len(bad) - 1) if len(bad) > 1 else "")
    return "PASS resim %s: %d cells, 2 edges each within %d %% (worst %.1f %%, %s)" % (
        corner, len(cells), TOL * 100, worst[0] * 100, worst[1])


def damage(case, libpath, corner, build, work):
    hdr = {}
    for line in open(case):
        m = re.match(r"#\s*(\w+):\s*(.*\S)", line)
        if m:
            hdr[m.group(1)] = m.group(2)
    for k in ("cell", "table", "factor"):
        if k not in hdr:
            raise Fail("%s has no '# %s:' line" % (case, k))
    text = open(libpath).read()
    for cn, body, s, e in groups(text, "cell"):
        if cn == "vb__" + hdr["cell"]:
            break
    else:
        raise Fail("%s has no cell vb__%s" % (libpath, hdr["cell"]))
    arc = pick_arc(hdr["cell"], body)
    if arc is None:
        raise Fail("vb__%s has no arc" % hdr["cell"])
    tb = arc[4]
    tabs = groups(tb, hdr["table"])
    if not tabs:
        raise Fail("vb__%s's arc has no %s" % (hdr["cell"], hdr["table"]))
    _, b, ts, te = tabs[0]
    vi = b.index("values")
    fac = float(hdr["factor"])
    nb = b[:vi] + re.sub(r"-?[0-9.]+(?:[eE][-+]?\d+)?",
                         lambda m: "%.4g" % (float(m.group(0)) * fac), b[vi + 6:]).join(["values", ""])
    ntb = tb[:ts] + tb[ts:te].replace(b, nb, 1) + tb[te:]
    nbody = body.replace(tb, ntb, 1)
    ntext = text[:s] + text[s:e].replace(body, nbody, 1) + text[e:]
    if ntext == text:
        raise Fail("the damage changed nothing")
    os.makedirs(work, exist_ok=True)
    dlib = os.path.join(work, "damaged.lib")
    with open(dlib, "w") as f:
        f.write(ntext)
    verdict = check(dlib, corner, build, work)
    name = os.path.splitext(os.path.basename(case))[0]
    if verdict.startswith("FAIL") and ("%s cell_" % hdr["cell"]) in verdict:
        return "PASS libdamage %s: resim caught it (%s)" % (name, verdict[5:])
    return "FAIL libdamage %s: resim did not catch it (%s)" % (name, verdict)


def main(argv):
    try:
        if len(argv) == 6 and argv[0] == "--damage":
            print(damage(*argv[1:]))
        elif len(argv) == 4:
            if not os.path.exists(argv[0]):
                raise Fail("no Liberty file %s" % argv[0])
            print(check(*argv))
        else:
            print("FAIL resim: usage: resim.py [--damage CASE] LIB CORNER BUILD WORK")
    except Exception as e:       # the verdict line must be the last line, whatever happened
        print("FAIL resim %s: %s" % (argv[-3] if len(argv) >= 3 else "", e))


if __name__ == "__main__":
    main(sys.argv[1:])
