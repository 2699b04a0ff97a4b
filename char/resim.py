#!/usr/bin/env python3
"""Re-simulate one arc of every cell of a Liberty file on the extracted netlists, with a
bench of its own (a plain transient of one copy per cell, waveforms written out and the
50 % crossings found here, not by char/char.py's measurement loop), and compare with the
table at its middle point (index_1[2], index_2[2]): cell_rise and cell_fall of the
first unate arc of each cell (dfrtp_1: CLK -> Q), within 10 %.  And, with --constraints,
the setup and hold entries of each flop's data pin against boundaries bisected on a bench
of its own (see "setup and hold" below), plus known-answer rows (ROWS).

  char/resim.py LIB CORNER BUILD WORK
  char/resim.py --constraints LIB CORNER BUILD WORK [ROWS]
  char/resim.py --damage CASE LIB CORNER BUILD WORK   CASE: tests/cases/libdamage/*.txt;
          a table or a constraint of a copy of LIB changed; the check must FAIL on it.
Standard library only.  Last line PASS or FAIL.
"""
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOL = 0.10
ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
# delays 10 %, transitions 15 % (the two benches' step control differs most on the 20-80 %
# times of slow edges: sti_lvt_1's fall at tt_025C_0v90, 6.6 %), internal power 15 %
# (the characterizer's settling window is shortest against nti_1's slow rise: 12.9 % at
# tt_025C_1v80_rbb0v40), or POWER_FLOOR x the load's C VDD^2 where that is more (an
# internal energy near zero, the fall of an inverter, has no relative error to speak
# of); each catches a factor of 2 and a swapped edge.
TOLS = {"cell_rise": TOL, "cell_fall": TOL, "rise_transition": 0.15, "fall_transition": 0.15,
        "rise_power": 0.15, "fall_power": 0.15}
POWER_FLOOR = 0.02
PT = 2          # table point index (slew, load)
RPTS = 4000     # transient step: at most stop time / RPTS
RUN_PTS = 2 * RPTS  # the most steps a run that holds several cells may take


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
    """The corner the file must describe, read from its library name as the kit names its
    corners (PROCESS_TEMPC_VvV[_rbbXvY|_fbbXvY]: ss_100C_1v60 is the ss model section at
    100 C and 1.60 V), not from what the characterizer says it ran: the bench simulates
    that corner, so a file made with other models or at another temperature fails the
    comparison.  The file's voltage_map must agree with the name."""
    m = re.search(r"\blibrary\s*\(\s*\w*?__((tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)"
                  r"(?:_(rbb|fbb)(\d+)v(\d+))?)\s*\)", text)
    if not m:
        raise Fail("the library name does not name a corner (PROCESS_TEMPC_VvV[_rbbXvY|_fbbXvY])")
    vdd = float("%s.%s" % (m.group(5), m.group(6)))
    b = float("%s.%s" % (m.group(8), m.group(9))) if m.group(7) else 0.0
    b = -b if m.group(7) == "rbb" else b            # forward: VNB = +b, VPB = VDD - b
    info = {"corner": m.group(1), "model": m.group(2),
            "temp": -float(m.group(4)) if m.group(3) else float(m.group(4)),
            "VPWR": vdd, "VNB": b, "VPB": vdd - b}
    th = [re.search(r"slew_%s_threshold_pct_rise\s*:\s*([0-9.]+)" % w, text) for w in ("lower", "upper")]
    if None in th:
        raise Fail("no slew thresholds")
    info["slew"] = tuple(float(m.group(1)) / 100 for m in th)
    d = re.search(r"slew_derate_from_library\s*:\s*([0-9.]+)", text)
    info["derate"] = float(d.group(1)) if d else 1.0
    for k in ("VPWR", "VPB", "VNB"):
        v = re.search(r"voltage_map\s*\(\s*%s\s*,\s*([-0-9.eE]+)\s*\)" % k, text)
        if not v:
            raise Fail("no voltage_map for %s" % k)
        if abs(float(v.group(1)) - info[k]) > 1e-6:
            raise Fail("voltage_map %s %s V, but the library's name %s says %g V" % (
                k, v.group(1), info["corner"], info[k]))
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


def report(work, check, corner, lines, bad):
    """WORK/report.txt: the lines, then each problem; the FAIL verdict, or None."""
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "report.txt"), "w") as fh:
        fh.write("\n".join(lines + ["problem: " + b for b in bad]) + "\n")
    if bad:
        return "FAIL %s %s: %s%s" % (check, corner, bad[0], " (+%d more)" % (len(bad) - 1) if len(bad) > 1 else "")
    return None


def cached(build, deck, extra, run):
    """RUN()'s result (JSON) for DECK: the same deck, measured by the same code (this
    file's text and EXTRA, what else the measurement reads, are in the key), gives the
    same result, so a run already made (a damage case on a copy that changed another
    cell or entry) is read back from BUILD/resim-cache."""
    key = hashlib.sha1(("\n".join(deck) + extra + open(os.path.abspath(__file__)).read())
                       .encode()).hexdigest()
    path = os.path.join(build, "resim-cache", key + ".json")
    if os.path.exists(path):
        return json.load(open(path))
    out = run()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path + ".tmp%d" % os.getpid(), "w") as fh:
        json.dump(out, fh)
    os.replace(path + ".tmp%d" % os.getpid(), path)
    return out


def load_sim():
    """sim/sim.py (the netlist reader and the ngspice runner) as module vbsim."""
    sys.path.insert(0, os.path.join(ROOT, "sim"))
    import importlib.util
    spec = importlib.util.spec_from_file_location("vbsim", os.path.join(ROOT, "sim", "sim.py"))
    vbsim = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(vbsim)
    return vbsim


def own_step(c):
    """A cell's own step: its stop / RPTS, and a tenth of its quickest table entry (nti_1's
    20 ps fall next to its 4.5 ns rise)."""
    return min(c["tstop"] / RPTS, c["quick"] / 10)


def runs(cells):
    """The cells in runs: each cell takes its own step or a finer one (a slow cell never
    coarsens a fast one's), and a run takes at most RUN_PTS steps (a cell with one fast
    edge, nti_1, does not lengthen the others').  Each run costs about 1 s of its own
    (ngspice reads the models and netlists, Python the waveforms), more than many cells'
    transients: at tt_025C_1v80 17 runs of one cell took 34 s, 8 shared ones 25 s."""
    out = []
    for cell in sorted(cells, key=lambda x: (own_step(cells[x]), x)):
        c = cells[cell]
        if out:
            grp = [cells[x] for x in out[-1]] + [c]
            if max(x["tstop"] for x in grp) / min(own_step(x) for x in grp) <= RUN_PTS:
                out[-1].append(cell)
                continue
        out.append([cell])
    return out


def bench(cells, info, build, work):
    """One transient, one copy per cell; returns {cell: (rise delay, fall delay)} (s)."""
    vbsim = load_sim()
    lib = vbsim.pdk_lib()
    vdd = info["VPWR"]
    deck = ["* resim", ".lib \"%s\" %s" % (lib, info["model"]), ".temp %g" % info["temp"],
            ".option gmin=1e-15", "VDD vdd 0 %g" % vdd, "VPBS vpb 0 %g" % info["VPB"],
            "VNBS vnb 0 %g" % info["VNB"]]
    tstop = max(c["tstop"] for c in cells.values())
    step = min(own_step(c) for c in cells.values())     # the finest of the run's cells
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
            first, second = 0, vdd           # the input rises first (see check())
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
        deck.append("VM%d vdd m%d 0" % (k, k))          # the copy's own VPWR, metered
        nodes["VPWR"] = "m%d" % k
        deck.append(net.inst("X%d" % k, nodes, "x%d" % k))
        probes += ["v(i%d)" % k, "v(o%d)" % k, "i(VM%d)" % k]
        c["k"] = k
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "tran %g %g 0 %g" % (step, tstop, step), "wrdata resim.txt " + " ".join(probes),
             "quit", ".endc"]
    os.makedirs(work, exist_ok=True)
    def measure():
        vbsim.spice(deck, work, "resim", lib)
        return figures(vbsim.read_wrdata(os.path.join(work, "resim.txt")), cells, info, tstop)
    return cached(build, deck, repr((info["slew"], info["derate"])), measure)


def integral(ts, i, a, b):
    """(the trapezoid sum of current I over the samples TS in [A, B], the first and last
    sample's time): a current that rings from step to step averages out."""
    q, t_first, t_last = 0.0, None, None
    for n in range(1, len(ts)):
        if ts[n - 1] >= a and ts[n] <= b:
            q += (i[n] + i[n - 1]) / 2 * (ts[n] - ts[n - 1])
            t_first = ts[n - 1] if t_first is None else t_first
            t_last = ts[n]
    return q, t_first, t_last


def figures(w, cells, info, tstop):
    """{cell: {entry: value}} measured from the waveforms W of bench()'s run."""
    vdd = info["VPWR"]
    ts = w["time"]
    out = {}
    lo_th, hi_th = info["slew"]
    for cell, c in cells.items():
        vi, vo = w["v(i%d)" % c["k"]], w["v(o%d)" % c["k"]]
        im = w.get("i(vm%d)" % c["k"]) or w["i(VM%d)" % c["k"]]

        def cross(v, t_from, t_to, rising, level=vdd / 2):
            for n in range(1, len(ts)):
                if ts[n] < t_from or ts[n - 1] > t_to:
                    continue
                a, b = v[n - 1] - level, v[n] - level
                if (a < 0 <= b) if rising else (a > 0 >= b):
                    return ts[n - 1] + (ts[n] - ts[n - 1]) * a / (a - b)
            return None

        def charge(ta, tb):
            q, t_first, t_last = integral(ts, im, ta, tb)
            if t_last is None:
                raise Fail("%s: no samples in [%g, %g]" % (cell, ta, tb))
            return q, t_first, t_last

        def energy(ta, tb, tin, old):
            """VPWR energy over [ta, tb] (the window from the input edge's start to the
            settled new state), less the standing current of the state before the edge
            (the mean over OLD, a settled stretch before it) until the input's 50 % point
            TIN and of the state after it (the mean over the window's last tenth) from
            there on."""
            q, t_a, t_b = charge(ta, tb)
            qo, o1, o2 = charge(*old)
            qn, n1, n2 = charge(tb - 0.1 * (tb - ta), tb)
            return vdd * (q - qo / (o2 - o1) * (tin - t_a) - qn / (n2 - n1) * (t_b - tin))
        res = {}
        for edge, (ta, tb) in enumerate(((0, c["t1"]), (c["t1"], tstop))):
            in_rise = edge == 0 or c["kind"] == "ff"
            ti = cross(vi, ta, tb, in_rise)
            out_rise = (in_rise == c["positive"]) if c["kind"] == "comb" else (edge == 0)
            to = cross(vo, ta, tb, out_rise)
            ta_ = cross(vo, ta, tb, out_rise, (lo_th if out_rise else hi_th) * vdd)
            tb_ = cross(vo, ta, tb, out_rise, (hi_th if out_rise else lo_th) * vdd)
            if None in (ti, to, ta_, tb_):
                raise Fail("%s: no 50 %% or slew crossing in edge %d" % (cell, edge + 1))
            e = "rise" if out_rise else "fall"
            res["cell_" + e] = to - ti
            res[e + "_transition"] = (tb_ - ta_) * info["derate"]
            # the window starts with the input edge (a flop's first: from its CLK edge
            # until D changes, CLK still high); the old state settled before it
            if edge:
                ea, eb, old = c["t1"], tstop, (c["t1"] - 0.1 * (c["t1"] - c["t0"]), c["t1"])
            elif c["kind"] == "comb":
                ea, eb, old = c["t0"], c["t1"], (0, c["t0"])
            else:
                ea, eb, old = c["t0"], (c["t0"] + c["t1"]) / 2, (c["t0"] / 2, c["t0"])
            en = energy(ea, eb, ti, old)
            # the output rise also charges the load from VPWR: Liberty leaves C VDD^2 out
            res[e + "_power"] = en - (c["load"] * vdd * vdd if out_rise else 0)
        out[cell] = res
    return out


# ---- setup and hold of a flop's data pin --------------------------------------------
# A bench of its own (not char/char.py's): one flop copy per D edge and state; the offset
# x of D's 50 % point after CLK's test edge is bisected in Python, one ngspice run per
# step, to the boundary b: the edge is captured (Q ends at D's new value) for x < b, not
# from x > b.  Two states before the test edge: Q at D's old value (capturing the edge
# switches Q: the setup case) and Q at D's new value (D went back to the old value before
# the clock, so keeping the edge out switches Q: the hold case a characterizer times).
# Liberty must then say setup >= -b(old state) and hold >= the larger b of the two, for
# each edge (or STA passes an edge the flop gets wrong), not more than CONS_TIGHT past
# them (a factor of 2 or a swapped edge must fail), and setup + hold >= 0.
CONS_STEPS = 10       # halvings of the bracket +/- R (R = the slowest CLK -> Q at the least
                      # load): R / 512, 1 ps at tt_025C_1v80
CONS_SOUND = 2e-12    # an entry may lie this much inside the boundary (the two benches'
                      # own difference)
CONS_TIGHT = (8e-12, 0.2)   # ... and at most max(8 ps, 20 % of |b|) outside it
CONS_PTS = 450        # transient step: the time unit / CONS_PTS (about 1 ps at tt_025C_1v80)


def scalar(body, name):
    for _, b, _, _ in groups(body, name):
        m = re.search(r"values\s*\(\s*\"\s*([-0-9.eE+]+)\s*\"", b)
        if m:
            return float(m.group(1)) * 1e-9
    return None


def flops(text):
    """{cell: flop} for every cell with an ff group whose next_state is one pin and whose
    clock is a rising pin: pins, the clear pin and its active level, Q, the Liberty's
    setup/hold entries of the data pin ({(setup|hold, rise|fall): s}) and the CLK -> Q
    delays at the least load (for the bench's time unit)."""
    out = {}
    for cn, body, _, _ in groups(text, "cell"):
        ffs = groups(body, "ff")
        if not ffs:
            continue
        cell = cn[4:] if cn.startswith("vb__") else cn
        fvar, fb = ffs[0][0].split(",")[0].strip(), ffs[0][1]
        clk, data, clear = attr(fb, "clocked_on"), attr(fb, "next_state"), attr(fb, "clear")
        pins = {p: pb for p, pb, _, _ in groups(body, "pin")}
        if clk not in pins or data not in pins:
            raise Fail("%s: ff clocked_on '%s', next_state '%s': not pins of the cell" % (cn, clk, data))
        f = {"clk": clk, "data": data, "clear": None, "entries": {}, "q": None, "dq": []}
        if clear:
            m = re.fullmatch(r"(!?)\s*([A-Za-z_]\w*)", clear)
            if not m or m.group(2) not in pins:
                raise Fail("%s: ff clear '%s' is not one pin" % (cn, clear))
            f["clear"] = (m.group(2), 0 if m.group(1) else 1)
        for p, pb in pins.items():
            if attr(pb, "direction") == "output" and attr(pb, "function") == fvar:
                f["q"] = p
                for _, tb, _, _ in groups(pb, "timing"):
                    if attr(tb, "related_pin") == clk and attr(tb, "timing_type") == "rising_edge":
                        for t in ("cell_rise", "cell_fall"):
                            tab = table(tb, t)
                            if tab:             # at the least load, every slew
                                f["dq"] += [row[0] * 1e-9 for row in tab[2]]
        for _, tb, _, _ in groups(pins[data], "timing"):
            kind = {"setup_rising": "setup", "hold_rising": "hold"}.get(attr(tb, "timing_type"))
            if kind and attr(tb, "related_pin") == clk:
                for e in ("rise", "fall"):
                    v = scalar(tb, e + "_constraint")
                    if v is not None:
                        f["entries"][(kind, e)] = v
        if f["clear"]:
            # the clear pin's release edge: rise for an active-low clear
            rel = "rise" if f["clear"][1] == 0 else "fall"
            for _, tb, _, _ in groups(pins[f["clear"][0]], "timing"):
                kind = {"recovery_rising": "recovery", "removal_rising": "removal"}.get(attr(tb, "timing_type"))
                if kind and attr(tb, "related_pin") == clk:
                    v = scalar(tb, rel + "_constraint")
                    if v is not None:
                        f["entries"][(kind, "release")] = v
        if f["q"] is None or not f["dq"]:
            raise Fail("%s: no output with function %s and a CLK rising_edge arc" % (cn, fvar))
        out[cell] = f
    return out


def cons_slew(text):
    m = re.search(r"scalars at slew ([0-9.eE+-]+) ns", text)
    if not m:
        raise Fail("the header states no slew for the constraint scalars")
    return float(m.group(1)) * 1e-9


def capture_runs(cell, f, info, slew, build, work, offsets, strict=False):
    """One transient: copy k has D make edge offsets[k] = (edge, x, state) with its 50 %
    point x after the CLK test edge's; state "old" or "new" is Q's value before the test
    edge.  Returns per copy True (Q ends nearer D's new value) or False (nearer the old
    one); STRICT: Q must end within 0.1 VDD of one (near the boundary Q may still be
    resolving when it is read, and either answer is right there)."""
    vbsim = load_sim()
    lib = vbsim.pdk_lib()
    vdd = info["VPWR"]
    ramp = slew / 0.6                      # 20-80 % in slew: 0-100 % in slew / 0.6
    # time unit: three of the slowest CLK -> Q.  Clear released at U / 2; prepare edge at
    # U, CLK low from 1.5 U; test edge at 2.5 U; Q read at 5.5 U (near the boundary Q
    # resolves slowly: at tt_025C_0v90 read 1 U after the edge, the boundaries move by
    # up to 0.13 ns).
    U = 3 * max(max(f["dq"]), slew)
    tp, t0 = U, 2.5 * U                    # 50 % points of the prepare and test edges
    tend = t0 + 3 * U
    net = vbsim.Netlist(vbsim.pex_path(build, cell), cell, "vb__" + cell)
    deck = ["* setup/hold boundary of %s" % cell, ".lib \"%s\" %s" % (lib, info["model"]),
            ".temp %g" % info["temp"], ".option gmin=1e-15", net.text,
            "VDD vdd 0 %g" % vdd, "VPBS vpb 0 %g" % info["VPB"], "VNBS vnb 0 %g" % info["VNB"],
            "VCLK clk 0 PWL(0 0 %g 0 %g %g %g %g %g 0 %g 0 %g %g)" % (
                tp - ramp / 2, tp + ramp / 2, vdd, tp + U / 2 - ramp / 2, vdd, tp + U / 2 + ramp / 2,
                t0 - ramp / 2, t0 + ramp / 2, vdd)]
    if f["clear"]:
        p, act = f["clear"]
        a, b = (vdd, 0) if act else (0, vdd)
        deck.append("VCLR clr 0 PWL(0 %g %g %g %g %g)" % (a, U / 2, a, U / 2 + ramp, b))
    probes = []
    for k, (edge, x, state) in enumerate(offsets):
        new = 0 if edge == "fall" else vdd
        old = vdd - new
        td = t0 + x - ramp / 2
        if edge == "release":
            # D at 1 throughout; the clear held until x after CLK's test edge, then let go:
            # the edge captures the 1 (Q was cleared to 0) while x < b
            if not f["clear"]:
                raise Fail("%s has no clear pin" % cell)
            a, b = (vdd, 0) if f["clear"][1] else (0, vdd)
            deck.append("VCLR%d clr%d 0 PWL(0 %g %g %g %g %g)" % (k, k, a, td, a, td + ramp, b))
            pts = [(0, vdd), (tend, vdd)]
        elif state == "old":
            pts = [(0, old), (td, old), (td + ramp, new)]
        else:                              # new at the prepare edge, old before the test edge
            tb = tp + 0.75 * U              # CLK is low: the master takes the old value
            pts = [(0, new), (tb, new), (tb + ramp, old), (td, old), (td + ramp, new)]
        deck.append("VD%d d%d 0 PWL(%s)" % (k, k, " ".join("%g %g" % p for p in pts)))
        nodes = {"VPWR": "vdd", "VGND": "0", "VPB": "vpb", "VNB": "vnb", f["clk"]: "clk",
                 f["data"]: "d%d" % k, f["q"]: "q%d" % k}
        if f["clear"]:
            nodes[f["clear"][0]] = "clr%d" % k if edge == "release" else "clr"
        deck += ["CQ%d q%d 0 2f" % (k, k), net.inst("X%d" % k, nodes, "x%d" % k)]
        probes.append("v(q%d)" % k)
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "tran %g %g" % (U / CONS_PTS, tend), "wrdata cons.txt " + " ".join(probes),
             "quit", ".endc"]
    def run():
        vbsim.spice(deck, work, "cons", lib)
        w = vbsim.read_wrdata(os.path.join(work, "cons.txt"))
        return [w["v(q%d)" % k][-1] for k in range(len(offsets))]
    qs = cached(build, deck, "", run)
    out = []
    for k, (edge, x, state) in enumerate(offsets):
        q = qs[k]
        new = 0 if edge == "fall" else vdd
        if strict and min(abs(q - new), abs(q - (vdd - new))) > 0.1 * vdd:
            raise Fail("%s: D %s at %+.4g ns: Q ends at %.3f V, neither level" % (cell, edge, x * 1e9, q))
        out.append(abs(q - new) < vdd / 2)
    return out


def boundaries(cell, f, info, slew, build, work):
    """{(edge, state): b}: the D edge at x is captured for x < b (CONS_STEPS halvings)."""
    R = max(f["dq"])
    keys = [(e, st) for e in ("rise", "fall") for st in ("old", "new")]
    if f["clear"]:
        keys.append(("release", "old"))
    lo, hi = {k: -R for k in keys}, {k: R for k in keys}
    ends = capture_runs(cell, f, info, slew, build, os.path.join(work, "ends"),
                        [(e, x, st) for x in (-R, R) for e, st in keys], strict=True)
    if ends != [True] * len(keys) + [False] * len(keys):
        raise Fail("%s: D edges %.4g ns before / after CLK: captured %s, want captured "
                   "before, not after" % (cell, R * 1e9, ends))
    for n in range(CONS_STEPS):
        mid = {k: (lo[k] + hi[k]) / 2 for k in keys}
        got = capture_runs(cell, f, info, slew, build, os.path.join(work, "step%d" % n),
                           [(e, mid[(e, st)], st) for e, st in keys])
        for k, cap in zip(keys, got):
            (lo if cap else hi)[k] = mid[k]
    return {k: (lo[k] + hi[k]) / 2 for k in keys}


# ---- input pin capacitance ------------------------------------------------------------
# Each input pin of each cell: one copy per state, the pin driven by an ideal ramp (the
# file's middle table slew) up and back down, the other inputs at each state in which the
# pin switches an output (a flop: D with CLK low, CLK with D high, the clear pin with Q
# high); the charge the ramp source delivers over each edge (trapezoid sum over the
# written waveform) divided by VPWR.  The file's capacitance (the mean of the two edges)
# and its rise_/fall_capacitance must lie within CAP_TOL of the range over the states.
CAP_TOL = 0.10


def cap_items(text):
    """[(cell, pin, side state {pin: 0/1}, {capacitance attrs}, settle time)]."""
    items = []
    for cn, body, _, _ in groups(text, "cell"):
        cell = cn[4:] if cn.startswith("vb__") else cn
        pins = [(p, pb) for p, pb, _, _ in groups(body, "pin")]
        ins = [p for p, pb in pins if attr(pb, "direction") == "input"]
        if not ins:
            continue
        delays = []
        for p, pb in pins:
            for _, tb, _, _ in groups(pb, "timing"):
                for t in ("cell_rise", "cell_fall"):
                    tab = table(tb, t)
                    if tab:
                        delays.append(tab[2][PT][PT] * 1e-9)
        settle = 10 * max(delays) if delays else None
        ffs = groups(body, "ff")
        fclk = attr(ffs[0][1], "clocked_on") if ffs else None
        fdata = attr(ffs[0][1], "next_state") if ffs else None
        fclr = re.fullmatch(r"(!?)\s*(\w+)", attr(ffs[0][1], "clear") or "") if ffs else None
        funcs = [attr(pb, "function") for p, pb in pins if attr(pb, "direction") == "output"]
        for p, pb in pins:
            if attr(pb, "direction") != "input":
                continue
            caps = {k: float(v) * 1e-12 for k in ("capacitance", "rise_capacitance", "fall_capacitance")
                    for v in [attr(pb, k)] if v is not None}
            side = {q: 0 for q in ins if q != p}
            if ffs:
                inactive = (1 if fclr.group(1) else 0) if fclr else None
                if fclr:
                    side[fclr.group(2)] = inactive
                if p == fclk:
                    side[fdata] = 1
                elif fclr and p == fclr.group(2):
                    side = {fclk: 0, fdata: 1, "__q": 1}
                else:
                    side[fclk] = 0
            else:
                # every state of the other inputs in which the pin switches an output: a
                # gate's charge depends on it (mux2_1 S: 4.2 or 5.6 fF)
                others = [q for q in ins if q != p]
                states = []
                for code in range(2 ** len(others)):
                    env = {q: (code >> i) & 1 for i, q in enumerate(others)}
                    if any(f and f != "IQ" and feval(f, dict(env, **{p: 0})) != feval(f, dict(env, **{p: 1}))
                           for f in funcs):
                        states.append(env)
                for env in states or [side]:
                    items.append((cell, p, env, caps, settle))
                continue
            items.append((cell, p, side, caps, settle))
    return items


def cap_bench(items, info, slew, build, work):
    """{(cell, pin): (rise charge / VPWR, fall charge / VPWR)} (F), one transient."""
    vbsim = load_sim()
    lib = vbsim.pdk_lib()
    vdd = info["VPWR"]
    ramp = slew / 0.6
    settle = max(max(it[4] or 0 for it in items), 4 * ramp)
    t0, t1 = settle / 2, settle / 2 + ramp + settle
    tend = t1 + ramp + settle
    deck = ["* input capacitance", ".lib \"%s\" %s" % (lib, info["model"]), ".temp %g" % info["temp"],
            ".option gmin=1e-15", "VDD vdd 0 %g" % vdd, "VPBS vpb 0 %g" % info["VPB"],
            "VNBS vnb 0 %g" % info["VNB"]]
    done, probes = set(), []
    for k, (cell, pin, side, caps, _) in enumerate(items):
        net = vbsim.Netlist(vbsim.pex_path(build, cell), cell, "vb__" + cell)
        if cell not in done:
            deck.append(net.text)
            done.add(cell)
        nodes = {"VPWR": "vdd", "VGND": "0", "VPB": "vpb", "VNB": "vnb", pin: "p%d" % k}
        for q, v in side.items():
            if q == "__q":
                continue
            nodes[q] = "vdd" if v else "0"
        if side.get("__q"):                # a flop's clear pin: Q loaded with 1 before
            c = [q for q in side if q not in ("__q",) and side[q] == 0][0]
            deck.append("VC%d c%d 0 PWL(0 0 %g 0 %g %g %g %g %g 0)" % (
                k, k, t0 / 4, t0 / 4 + ramp, vdd, t0 / 2, vdd, t0 / 2 + ramp))
            nodes[c] = "c%d" % k
        # the pin low until t0, up over the ramp, down at t1 (a clear pin: the other way)
        lo, hi = (vdd, 0) if side.get("__q") else (0, vdd)
        deck.append("VP%d p%d 0 PWL(0 %g %g %g %g %g %g %g %g %g)" % (
            k, k, lo, t0, lo, t0 + ramp, hi, t1, hi, t1 + ramp, lo))
        deck.append(net.inst("X%d" % k, nodes, "x%d" % k))
        probes.append("i(VP%d)" % k)
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "tran %g %g" % (tend / RPTS, tend), "wrdata cap.txt " + " ".join(probes), "quit", ".endc"]
    os.makedirs(work, exist_ok=True)

    def measure():
        vbsim.spice(deck, work, "cap", lib)
        w = vbsim.read_wrdata(os.path.join(work, "cap.txt"))
        ts = w["time"]

        out = []
        for k, (cell, pin, side, caps, _) in enumerate(items):
            i = w["i(vp%d)" % k] if "i(vp%d)" % k in w else w["i(VP%d)" % k]
            first, second = (abs(integral(ts, i, a, b)[0]) / vdd for a, b in ((t0, t1), (t1, tend)))
            out.append((second, first) if side.get("__q") else (first, second))
        return out
    # a pin capacitance damage case changes no deck: its run is read back
    return [tuple(x) for x in cached(build, deck, "", measure)]


def span(xs):
    """'a' or 'lo-hi' in fF."""
    lo, hi = min(xs) * 1e15, max(xs) * 1e15
    return "%.4g" % lo if "%.4g" % lo == "%.4g" % hi else "%.4g-%.4g" % (lo, hi)


def check_pincaps(libpath, corner, build, work):
    text = open(libpath).read()
    info = lib_info(text)
    m = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", text)
    if not m:
        raise Fail("no table index in %s" % libpath)
    slew = float(m.group(1).split(",")[PT]) * 1e-9
    items = cap_items(text)
    if not items:
        raise Fail("no input pin in %s" % libpath)
    # one transient per bucket of cells whose settling times lie within 8 x of each other
    order = sorted(items, key=lambda it: it[4] or 0)
    got, bucket, nrun = [], [], 0
    for n, it in enumerate(order):
        bucket.append(it)
        if n + 1 == len(order) or (order[n + 1][4] or 0) > 8 * max(min(b[4] or 0 for b in bucket), 1e-15):
            got += cap_bench(bucket, info, slew, build, os.path.join(work, "run%d" % nrun))
            bucket, nrun = [], nrun + 1
    items = order
    bad, lines, worst = [], [], (0, "")
    meas = {}                       # (cell, pin) -> [(rise, fall)] over its states
    for k, (cell, pin, side, caps, _) in enumerate(items):
        meas.setdefault((cell, pin), (caps, []))[1].append(got[k])
    for (cell, pin), (caps, rf) in meas.items():
        if "capacitance" not in caps:
            bad.append("%s %s: no capacitance (the bench draws %s fF)" % (
                cell, pin, span([(r + f) / 2 for r, f in rf])))
            continue
        for k, sims in (("capacitance", [(r + f) / 2 for r, f in rf]), ("rise_capacitance", [r for r, f in rf]),
                        ("fall_capacitance", [f for r, f in rf])):
            if k not in caps:
                continue
            lo, hi = min(sims), max(sims)
            v = caps[k]
            err = (lo - v) / lo if v < lo else (v - hi) / hi if v > hi else 0.0
            lines.append("%s %s %s %s: file %.4g fF, bench %s fF%s" % (
                cell, corner, pin, k, v * 1e15, span(sims), " (%.1f %% outside)" % (100 * err) if err else ""))
            if err > worst[0]:
                worst = (err, "%s %s %s" % (cell, pin, k))
            if err > CAP_TOL:
                bad.append("%s %s %s %.4g fF vs %s fF on the bench (%.0f %% outside)" % (
                    cell, pin, k, v * 1e15, span(sims), 100 * err))
    v = report(work, "pincap", corner, lines, bad)
    if v:
        return v
    return "PASS pincap %s: %d input pins within %d %% of the bench's range over their states " \
           "(worst %.1f %% outside, %s)" % (corner, len(meas), CAP_TOL * 100, worst[0] * 100, worst[1])


# ---- leakage ---------------------------------------------------------------------------
# Each cell and each of its leakage_power states: one copy, every input from its own DC
# source, VPWR, VPB and VNB each from its own source at the file's voltage_map; one DC
# operating point.  Leakage = the power the three deliver (voltage x current each; VGND
# is 0 V); against each leakage_power value and cell_leakage_power (the mean).  A flop's
# states with its clear released are left out (see leak_items), and with them its mean.
LEAK_TOL = 0.10


def leak_items(text):
    """[(cell, {pin: 0/1}, value W)] of the states the bench compares, {cell:
    cell_leakage_power W} of the cells whose every state it compares, and [(cell, when)]
    of the states it leaves out: a flop's with its clear released, in which its inputs do
    not fix what it holds (a DC operating point lands on either value, and which one is
    the solver's choice: at ff_n40C_1v95 two benches differ by 40 %)."""
    items, means, left = [], {}, []
    for cn, body, _, _ in groups(text, "cell"):
        cell = cn[4:] if cn.startswith("vb__") else cn
        ffs = groups(body, "ff")
        clr = re.fullmatch(r"(!?)\s*(\w+)", attr(ffs[0][1], "clear") or "") if ffs else None
        v = attr(body, "cell_leakage_power")
        if v is not None and not ffs:
            means[cell] = float(v) * 1e-9
        for _, lb, _, _ in groups(body, "leakage_power"):
            when, val = attr(lb, "when"), attr(lb, "value")
            st = {}
            for term in (when or "").split("&"):
                term = term.strip()
                if term:
                    st[term.lstrip("!")] = 0 if term.startswith("!") else 1
            if ffs and not (clr and st.get(clr.group(2)) == (0 if clr.group(1) else 1)):
                left.append((cell, when))
                continue
            items.append((cell, st, float(val) * 1e-9))
    return items, means, left


def leak_bench(items, info, build, work):
    """[power W] per item, one operating point."""
    vbsim = load_sim()
    lib = vbsim.pdk_lib()
    deck = ["* leakage", ".lib \"%s\" %s" % (lib, info["model"]), ".temp %g" % info["temp"],
            ".option gmin=1e-15"]
    done = set()
    for k, (cell, st, _) in enumerate(items):
        net = vbsim.Netlist(vbsim.pex_path(build, cell), cell, "vb__" + cell)
        if cell not in done:
            deck.append(net.text)
            done.add(cell)
        nodes, taken = {}, set()
        for p in ("VPWR", "VGND", "VPB", "VNB"):
            # pins Magic merged (the tap: VPWR = VPB, VNB = VGND) are one net: driven once
            if p in net.alias and net.alias[p] not in taken:
                taken.add(net.alias[p])
                if p == "VGND":
                    nodes[p] = "0"
                else:
                    nodes[p] = "s%d_%s" % (k, p)
                    deck.append("V%d_%s s%d_%s 0 %g" % (k, p, k, p, info[p]))
        for p, v in st.items():
            nodes[p] = "vin%d_%s" % (k, p)
            deck.append("VI%d_%s vin%d_%s 0 %g" % (k, p, k, p, v * info["VPWR"]))
        deck.append(net.inst("X%d" % k, nodes, "x%d" % k))
    deck += [".control", "set num_threads=1", "op"]
    for k in range(len(items)):
        for p in ("VPWR", "VPB", "VNB"):
            deck.append("echo LK %d %s $&i(V%d_%s)" % (k, p, k, p))
    deck += ["quit", ".endc"]
    os.makedirs(work, exist_ok=True)

    def measure():
        got = {}
        for line in vbsim.spice(deck, work, "leak", lib).splitlines():
            w = line.split()
            if len(w) == 4 and w[0] == "LK":
                got[(int(w[1]), w[2])] = float(w[3])
        # an ngspice source's current is positive into its + node: the cell draws -i
        return [sum(-info[p] * got[(k, p)] for p in ("VPWR", "VPB", "VNB") if (k, p) in got)
                for k in range(len(items))]
    # a leakage damage case changes no deck: its run is read back
    return cached(build, deck, "", measure)


def check_leakage(libpath, corner, build, work):
    text = open(libpath).read()
    info = lib_info(text)
    items, means, left = leak_items(text)
    if not items:
        raise Fail("no leakage_power in %s" % libpath)
    got = leak_bench(items, info, build, work)
    bad, lines, worst = [], [], (0, "")
    per = {}
    for (cell, st, v), sim in zip(items, got):
        per.setdefault(cell, []).append(sim)
        when = "&".join(("" if b else "!") + p for p, b in st.items()) or "-"
        lines.append("%s %s %s: file %.4g pW, bench %.4g pW" % (cell, corner, when, v * 1e12, sim * 1e12))
        err = abs(v - sim) / sim if sim > 0 else (0 if v == 0 else 1)
        if err > worst[0]:
            worst = (err, "%s %s" % (cell, when))
        if err > LEAK_TOL:
            bad.append("%s leakage_power when %s %.4g pW vs %.4g pW on the bench (%.0f %%)" % (
                cell, when, v * 1e12, sim * 1e12, 100 * err))
    for cell, vals in per.items():
        if cell not in means:
            continue
        m = sum(vals) / len(vals)
        if abs(means[cell] - m) > LEAK_TOL * m:
            bad.append("%s cell_leakage_power %.4g pW vs %.4g pW on the bench" % (cell, means[cell] * 1e12, m * 1e12))
    lines += ["%s %s %s: not compared (the flop's inputs do not fix what it holds)" % (c, corner, w)
              for c, w in left]
    v = report(work, "leakage", corner, lines, bad)
    if v:
        return v
    return "PASS leakage %s: %d states of %d cells within %d %% of the bench (VPWR, VPB and VNB " \
           "counted; worst %.1f %%, %s)%s" % (corner, len(items), len(per), LEAK_TOL * 100, worst[0] * 100,
                                              worst[1], "; %d flop states not compared" % len(left) if left else "")


def read_rows(path, corner):
    """Rows of a known-answer file for CORNER: [(edge, x s, state, captured)]."""
    rows = []
    for n, line in enumerate(open(path), 1):
        w = line.split("#", 1)[0].split()
        if not w:
            continue
        if len(w) != 5 or w[1] not in ("rise", "fall") or w[3] not in ("old", "new") \
                or w[4] not in ("captured", "kept"):
            raise Fail("%s line %d: want 'corner rise|fall x_ns old|new captured|kept'" % (path, n))
        if w[0] == corner:
            rows.append((w[1], float(w[2]) * 1e-9, w[3], w[4] == "captured"))
    return rows


def limit_points(name, kind, edge, v, want):
    """The two points that decide entry V of KIND (setup, hold, recovery,
    removal) for EDGE against the bench's boundary WANT: an entry at most CONS_SOUND
    inside it and at most max(CONS_TIGHT) outside.  Setup and recovery bound an edge
    before CLK that must be captured: at x = -V - CONS_SOUND it must be, at -V + tight it
    must not.  Hold and removal bound an edge after CLK that must not be: at x = V +
    CONS_SOUND it must not be (in either state before it, for hold), at V - tight it must
    (in one state at least)."""
    tight = max(CONS_TIGHT[0], CONS_TIGHT[1] * abs(want))
    states = ("old", "new") if kind == "hold" else ("old",)
    before = kind in ("setup", "recovery")
    return [{"name": name, "edge": edge, "value": v, "bench": want, "side": side, "tight": tight,
             "captured": before == (side == "sound"),     # the outcome the entry promises
             "offsets": [(edge, x, st) for st in states]}
            for side, x in (("sound", -v - CONS_SOUND if before else v + CONS_SOUND),
                            ("tight", -v + tight if before else v - tight))]


def check_constraints(libpath, corner, build, work, rowfile=None):
    text = open(libpath).read()
    info = lib_info(text)
    ffs = flops(text)
    if not ffs:
        raise Fail("no flop in %s" % libpath)
    slew = cons_slew(text)
    rows = read_rows(rowfile, corner) if rowfile else []
    bad, lines, summary = [], [], []
    for cell, f in sorted(ffs.items()):
        ent = f["entries"]
        for k in [(c, e) for c in ("setup", "hold") for e in ("rise", "fall")] + \
                ([("recovery", "release"), ("removal", "release")] if f["clear"] else []):
            if k not in ent:
                bad.append("%s: no %s_rising entry for %s" % (cell, k[0], k[1]))
        if bad:
            continue
        b = boundaries(cell, f, info, slew, build, os.path.join(work, cell))
        entries = []                # per entry: its two limit points
        for e in ("rise", "fall"):
            su, ho = ent[("setup", e)], ent[("hold", e)]
            need = {"setup": -b[(e, "old")], "hold": max(b[(e, "old")], b[(e, "new")])}
            lines.append("%s %s %s %s: captured before %+.1f ps (Q at the old value) / %+.1f ps "
                         "(Q at the new value); setup %+.1f ps (bench %+.1f), hold %+.1f ps "
                         "(bench %+.1f), setup + hold %+.1f ps" % (
                             cell, corner, f["data"], e, b[(e, "old")] * 1e12, b[(e, "new")] * 1e12,
                             su * 1e12, need["setup"] * 1e12, ho * 1e12, need["hold"] * 1e12,
                             (su + ho) * 1e12))
            summary.append("%s D %s setup %+.1f / hold %+.1f ps (bench %+.1f / %+.1f)" % (
                cell, e, su * 1e12, ho * 1e12, need["setup"] * 1e12, need["hold"] * 1e12))
            for kind, v in (("setup", su), ("hold", ho)):
                entries.append(limit_points("%s %s %s_constraint" % (cell, kind, e), kind, e, v, need[kind]))
            if su + ho < 0:
                bad.append("%s D %s: setup + hold = %+.1f ps, a capture window of negative width"
                           % (cell, e, (su + ho) * 1e12))
        if f["clear"]:
            br = b[("release", "old")]
            rc, rm = ent[("recovery", "release")], ent[("removal", "release")]
            lines.append("%s %s %s release: the CLK edge captures before %+.1f ps; recovery %+.1f ps "
                         "(bench %+.1f), removal %+.1f ps (bench %+.1f)" % (
                             cell, corner, f["clear"][0], br * 1e12, rc * 1e12, -br * 1e12,
                             rm * 1e12, br * 1e12))
            summary.append("%s %s recovery %+.1f / removal %+.1f ps (bench %+.1f / %+.1f)" % (
                cell, f["clear"][0], rc * 1e12, rm * 1e12, -br * 1e12, br * 1e12))
            # the same limits as setup (recovery: a release before CLK the edge must see)
            # and hold (removal: a release after CLK the edge must not see)
            for kind, v, want in (("recovery", rc, -br), ("removal", rm, br)):
                entries.append(limit_points("%s %s" % (cell, kind), kind, "release", v, want))
            if rc + rm < 0:
                bad.append("%s %s: recovery + removal = %+.1f ps, a window of negative width"
                           % (cell, f["clear"][0], (rc + rm) * 1e12))
        # the verdict: each entry's two limit points simulated, not the bisected boundary,
        # which is only as fine as its last halving (36 ps at tt_025C_0v90); one run per
        # entry, so a copy that changes one entry simulates that entry's points alone
        got, limits = [], [lm for pair in entries for lm in pair]
        for n, pair in enumerate(entries):
            got += capture_runs(cell, f, info, slew, build, os.path.join(work, cell, "limits%d" % n),
                                [o for lm in pair for o in lm["offsets"]])
        for lm in limits:
            cap, got = got[:len(lm["offsets"])], got[len(lm["offsets"]):]
            if any(cap) == lm["captured"]:
                continue
            v, want, edge = lm["value"], lm["bench"], lm["edge"]
            what = "a D %s" % edge if edge != "release" else "%s released" % f["clear"][0]
            how = "%s at %+.1f ps after CLK is %s" % (what, lm["offsets"][0][1] * 1e12,
                                                      "not captured" if lm["captured"] else "captured")
            if lm["side"] == "sound":
                bad.append("%s %+.1f ps is below the bench's %+.1f ps: %s" % (
                    lm["name"], v * 1e12, want * 1e12, how))
            else:
                bad.append("%s %+.1f ps is more than %.1f ps past the bench's %+.1f ps: %s" % (
                    lm["name"], v * 1e12, lm["tight"] * 1e12, want * 1e12, how))
        if rows:
            got = capture_runs(cell, f, info, slew, build, os.path.join(work, cell, "rows"),
                               [r[:3] for r in rows], strict=True)
            for (e, x, st, want), cap in zip(rows, got):
                lines.append("%s %s row: D %s at %+.1f ps, Q before at the %s value: %s (known: %s)"
                             % (cell, corner, e, x * 1e12, st, "captured" if cap else "kept",
                                "captured" if want else "kept"))
                if cap != want:
                    bad.append("%s row D %s at %+.1f ps: the bench gives %s, the known answer %s" % (
                        cell, e, x * 1e12, "captured" if cap else "kept", "captured" if want else "kept"))
                kind, v = ("hold", ent[("hold", e)]) if want else ("setup", ent[("setup", e)])
                if (want and not v > x) or (not want and not v > -x):
                    bad.append("%s %s %s_constraint %+.1f ps: a D %s at %+.1f ps after CLK is %s "
                               "(known answer)" % (cell, kind, e, v * 1e12, e, x * 1e12,
                                                   "captured" if want else "kept"))
    v = report(work, "constraints", corner, lines, bad)
    if v:
        return v
    return "PASS constraints %s: %s%s" % (corner, "; ".join(summary),
                                           ", %d known-answer rows" % len(rows) if rows else "")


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
        if r is None:
            raise Fail("%s: no cell_rise" % cell)
        slew, load = r[0][PT] * 1e-9, r[1][PT] * 1e-12
        want[cell] = {}
        for name in ENTRIES[:4]:
            t = table(tb, name)
            if t is None:
                raise Fail("%s: no %s" % (cell, name))
            want[cell][name] = t[2][PT][PT] * 1e-9
        # the internal_power of the arc's output and related pin
        for pn, pb, _, _ in groups(body, "pin"):
            if pn == out:
                for _, ib, _, _ in groups(pb, "internal_power"):
                    if attr(ib, "related_pin") == rel:
                        for name in ENTRIES[4:]:
                            t = table(ib, name)
                            if t is not None:
                                want[cell][name] = t[2][PT][PT] * 1e-12      # pJ
        c = {"kind": kind, "rel": rel, "out": out, "slew": slew, "load": load, "side": {},
             "positive": True}
        # the input rises first, from the DC operating point, and falls one settled window
        # later, as the Liberty header states: inner nodes keep charge from the last edge
        # for longer than a window, so an edge's energy depends on which edge came before
        # it (schmitt_inv_1 at tt_025C_0v90: its output fall 0.0025 pJ from DC, 0.0030 pJ
        # after a rise)
        if kind == "comb":
            pins = [p for p, pb, _, _ in groups(body, "pin") if attr(pb, "direction") == "input"]
            others = [p for p in pins if p != rel]
            for code in range(2 ** len(others)):
                env = {q: (code >> (len(others) - 1 - i)) & 1 for i, q in enumerate(others)}
                a, b = feval(func, dict(env, **{rel: 0})), feval(func, dict(env, **{rel: 1}))
                if a != b:
                    c["side"], c["positive"] = env, b > a
                    break
        dmax = max(want[cell]["cell_rise"], want[cell]["cell_fall"])
        quick = min(abs(want[cell][n]) for n in ENTRIES[:4])
        ramp = slew / 0.6
        # a flop's clear is let go at t0 / 4: it must settle before the CLK edge at t0
        # (the current before the edge is the old state's)
        c["t0"] = ramp + (10 * dmax if kind == "ff" else 0)
        c["t1"] = c["t0"] + ramp + 20 * dmax + 2 * ramp
        c["tstop"] = c["t1"] + ramp + 20 * dmax + 2 * ramp
        c["quick"] = quick
        cells[cell] = c
    if not cells:
        raise Fail("no cell with a timing arc")
    got = {}
    for n, run in enumerate(runs(cells)):
        got.update(bench({cell: cells[cell] for cell in run}, info, build, os.path.join(work, "run%d" % n)))
    bad, worst = [], (0, "")
    lines = []
    for cell in sorted(cells):
        for name in ENTRIES:
            if name not in want[cell]:
                bad.append("%s %s->%s has no %s" % (cell, cells[cell]["rel"], cells[cell]["out"], name))
                continue
            t, s = want[cell][name], got[cell][name]
            unit, scale = ("pJ", 1e12) if name.endswith("power") else ("ns", 1e9)
            # the limit as a fraction of the bench's figure (power: never below the floor)
            lim = TOLS[name]
            if name.endswith("power"):
                lim = max(lim, POWER_FLOOR * cells[cell]["load"] * info["VPWR"] ** 2 / abs(s) if s else 1)
            err = abs(s - t) / abs(s) if s else 1
            lines.append("%s %s %s->%s %s: table %.4g %s, re-simulated %.4g %s (%+.1f %%, limit %.0f %%)" % (
                cell, corner, cells[cell]["rel"], cells[cell]["out"], name, t * scale, unit,
                s * scale, unit, 100 * (t - s) / s if s else 0, 100 * lim))
            if err / lim > worst[0]:
                worst = (err / lim, "%s %s %.1f %% of %.0f %%" % (cell, name, 100 * err, 100 * lim))
            if err > lim:
                bad.append("%s %s table %.4g %s vs %.4g %s re-simulated (%.1f %%, limit %.1f %%)" % (
                    cell, name, t * scale, unit, s * scale, unit, 100 * err, 100 * lim))
    v = report(work, "resim", corner, lines, bad)
    if v:
        return v
    return "PASS resim %s: %d cells, delays of 2 edges within %d %%, transitions within %d %%, " \
           "internal power within %d %% (or %d %% of C VDD^2); nearest its limit: %s" % (
               corner, len(cells), TOL * 100, TOLS["rise_transition"] * 100, TOLS["rise_power"] * 100,
               POWER_FLOOR * 100, worst[1])


def damage(case, libpath, corner, build, work):
    """tests/cases/libdamage/CASE.txt on a copy of LIB; '# cell:' and either
    '# table: NAME' + '# factor: F' (that table of the cell's resim arc scaled: resim must
    fail naming it) or '# constraint: TIMING_TYPE ENTRY = VALUE' / '# constraint:
    TIMING_TYPE swap' (a scalar set in ns, or the rise and fall entries exchanged; one
    line per edit) or
    '# pincap: PIN FACTOR' / '# pincap: PIN drop' (the pin's capacitance attributes scaled
    or removed) or '# leakage: WHEN FACTOR' / '# leakage: cell FACTOR' (one state's
    leakage_power or cell_leakage_power scaled), and '# expect: TEXT' (a problem the
    constraint, pin capacitance or leakage check must name; PASS: it must pass; with '# check: libparse', text of libparse's verdict)."""
    hdr = {}
    for line in open(case):
        m = re.match(r"#\s*(\w+):\s*(.*\S)", line)
        if m:
            hdr[m.group(1)] = m.group(2)
            if m.group(1) == "constraint":          # the one edit that may repeat
                hdr.setdefault("constraints", []).append(m.group(2))
    if "cell" not in hdr:
        raise Fail("%s has no '# cell:' line" % case)
    text = open(libpath).read()
    for cn, body, s, e in groups(text, "cell"):
        if cn == "vb__" + hdr["cell"]:
            break
    else:
        raise Fail("%s has no cell vb__%s" % (libpath, hdr["cell"]))
    kind = [k for k in ("constraint", "pincap", "leakage") if k in hdr]
    if kind:
        if "expect" not in hdr:
            raise Fail("%s has no '# expect:' line" % case)
        if kind[0] == "constraint":
            nbody = body
            for spec in hdr["constraints"]:
                nbody = edit_constraint(nbody, spec)
        else:
            nbody = {"pincap": edit_pincap, "leakage": edit_leakage}[kind[0]](body, hdr[kind[0]])
    else:
        for k in ("table", "factor"):
            if k not in hdr:
                raise Fail("%s has no '# %s:' line" % (case, k))
        nbody = scale_table(hdr["cell"], body, hdr["table"], float(hdr["factor"]))
    ntext = text[:s] + text[s:e].replace(body, nbody, 1) + text[e:]
    if ntext == text:
        raise Fail("the damage changed nothing")
    os.makedirs(work, exist_ok=True)
    dlib = os.path.join(work, "damaged.lib")
    with open(dlib, "w") as f:
        f.write(ntext)
    name = os.path.splitext(os.path.basename(case))[0]
    if hdr.get("check") == "libparse":
        r = subprocess.run([os.path.join(build, "venv", "bin", "python"),
                            os.path.join(ROOT, "char", "libparse.py"), dlib],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
        verdict = (r.stdout.strip().splitlines() or ["FAIL libparse: no output (%s)" % r.stderr.strip()])[-1]
        if verdict.startswith("FAIL") and hdr["expect"] in verdict:
            return "PASS libdamage %s: libparse caught it (%s)" % (name, verdict[5:])
        return "FAIL libdamage %s: libparse did not name '%s' (%s)" % (name, hdr["expect"], verdict)
    if kind:
        verdict = {"constraint": check_constraints, "pincap": check_pincaps,
                   "leakage": check_leakage}[kind[0]](dlib, corner, build, work)
        probs = [l[9:] for l in open(os.path.join(work, "report.txt")).read().splitlines()
                 if l.startswith("problem: ")]
        if hdr["expect"] == "PASS":
            ok = verdict.startswith("PASS")
            return "%s libdamage %s: %s (%s)" % ("PASS" if ok else "FAIL", name,
                                                 "passes as it must" if ok else "must pass", verdict)
        if verdict.startswith("FAIL") and any(hdr["expect"] in p for p in probs):
            return "PASS libdamage %s: the %s check caught it (%s)" % (
                name, {"constraint": "constraint", "pincap": "pin capacitance", "leakage": "leakage"}[kind[0]],
                [p for p in probs if hdr["expect"] in p][0])
        return "FAIL libdamage %s: not caught as '%s' (%s)" % (name, hdr["expect"], verdict)
    verdict = check(dlib, corner, build, work)
    if hdr.get("expect") == "PASS":
        ok = verdict.startswith("PASS")
        return "%s libdamage %s: %s (%s)" % ("PASS" if ok else "FAIL", name,
                                             "passes as it must" if ok else "must pass", verdict)
    if verdict.startswith("FAIL") and ("%s %s table" % (hdr["cell"], hdr["table"])) in verdict:
        return "PASS libdamage %s: resim caught it (%s)" % (name, verdict[5:])
    return "FAIL libdamage %s: resim did not name %s %s (%s)" % (name, hdr["cell"], hdr["table"], verdict)


def scale_table(cell, body, name, fac):
    """BODY with table NAME of the cell's resim arc (its timing group, or for rise_power
    and fall_power the internal_power group of its output and related pin) scaled by FAC."""
    arc = pick_arc(cell, body)
    if arc is None:
        raise Fail("vb__%s has no arc" % cell)
    tb = arc[4]
    if name.endswith("_power"):
        tb = [ib for pn, pb, _, _ in groups(body, "pin") if pn == arc[2]
              for _, ib, _, _ in groups(pb, "internal_power") if attr(ib, "related_pin") == arc[1]]
        if not tb:
            raise Fail("vb__%s's %s has no internal_power related to %s" % (cell, arc[2], arc[1]))
        tb = tb[0]
    tabs = groups(tb, name)
    if not tabs:
        raise Fail("vb__%s's arc has no %s" % (cell, name))
    _, b, ts, te = tabs[0]
    vi = b.index("values")
    nb = b[:vi] + re.sub(r"-?[0-9.]+(?:[eE][-+]?\d+)?",
                         lambda m: "%.4g" % (float(m.group(0)) * fac), b[vi + 6:]).join(["values", ""])
    ntb = tb[:ts] + tb[ts:te].replace(b, nb, 1) + tb[te:]
    return body.replace(tb, ntb, 1)


def edit_leakage(body, spec):
    """BODY with the leakage_power value of state WHEN ('WHEN FACTOR'), or
    cell_leakage_power ('cell FACTOR'), scaled."""
    w = spec.split()
    if len(w) != 2:
        raise Fail("leakage edit '%s': want 'WHEN FACTOR' or 'cell FACTOR'" % spec)
    scale = lambda m: m.group(1) + "%.4g" % (float(m.group(2)) * float(w[1]))
    if w[0] == "cell":
        return re.sub(r"(\bcell_leakage_power\s*:\s*)([-0-9.eE+]+)", scale, body, count=1)
    for _, lb, ls, le in groups(body, "leakage_power"):
        if attr(lb, "when") == w[0]:
            nb = re.sub(r"(\bvalue\s*:\s*)([-0-9.eE+]+)", scale, lb, count=1)
            return body[:ls] + body[ls:le].replace(lb, nb, 1) + body[le:]
    raise Fail("no leakage_power when %s" % w[0])


def edit_pincap(body, spec):
    """BODY with pin PIN's capacitance attributes scaled ('PIN FACTOR') or removed ('PIN drop')."""
    w = spec.split()
    for pn, pb, ps, pe in groups(body, "pin"):
        if pn != w[0]:
            continue
        if w[1:] == ["drop"]:
            nb = re.sub(r"\n\s*(rise_|fall_)?capacitance\s*:[^;]*;", "", pb)
        elif len(w) == 2:
            nb = re.sub(r"(\b(?:rise_|fall_)?capacitance\s*:\s*)([-0-9.eE+]+)",
                        lambda m: m.group(1) + "%.4g" % (float(m.group(2)) * float(w[1])), pb)
        else:
            raise Fail("pincap edit '%s': want 'PIN FACTOR' or 'PIN drop'" % spec)
        return body[:ps] + body[ps:pe].replace(pb, nb, 1) + body[pe:]
    raise Fail("no pin %s" % w[0])


def edit_constraint(body, spec):
    """BODY with 'TIMING_TYPE ENTRY = VALUE' (ns) set or 'TIMING_TYPE swap' applied."""
    w = spec.split()
    for _, tb, _, _ in groups(body, "timing"):
        if attr(tb, "timing_type") != w[0]:
            continue
        vals = {}
        for ent in ("rise_constraint", "fall_constraint"):
            g = groups(tb, ent)
            if g:
                vals[ent] = re.search(r"values\s*\(\s*\"([^\"]*)\"", g[0][1]).group(1)
        if w[1:] == ["swap"] and len(vals) == 2:
            new = {"rise_constraint": vals["fall_constraint"], "fall_constraint": vals["rise_constraint"]}
        elif len(w) == 4 and w[2] == "=" and w[1] in vals:
            new = {w[1]: "%g" % float(w[3])}
        else:
            raise Fail("constraint edit '%s': want 'TYPE ENTRY = VALUE' or 'TYPE swap' on "
                       "entries %s" % (spec, sorted(vals)))
        ntb = tb
        for ent, v in new.items():
            g = groups(ntb, ent)[0]
            nb = re.sub(r'(values\s*\(\s*")[^"]*(")', lambda m: m.group(1) + v + m.group(2), g[1], count=1)
            ntb = ntb[:g[2]] + ntb[g[2]:g[3]].replace(g[1], nb, 1) + ntb[g[3]:]
        return body.replace(tb, ntb, 1)
    raise Fail("no timing group of type %s" % w[0])


def main(argv):
    try:
        if len(argv) == 6 and argv[0] == "--damage":
            print(damage(*argv[1:]))
        elif len(argv) == 5 and argv[0] == "--leakage":
            if not os.path.exists(argv[1]):
                raise Fail("no file %s" % argv[1])
            print(check_leakage(*argv[1:]))
        elif len(argv) == 5 and argv[0] == "--pincap":
            if not os.path.exists(argv[1]):
                raise Fail("no file %s" % argv[1])
            print(check_pincaps(*argv[1:]))
        elif len(argv) in (5, 6) and argv[0] == "--constraints":
            for f in argv[1:2] + argv[5:]:
                if not os.path.exists(f):
                    raise Fail("no file %s" % f)
            print(check_constraints(*argv[1:]))
        elif len(argv) == 4:
            if not os.path.exists(argv[0]):
                raise Fail("no Liberty file %s" % argv[0])
            print(check(*argv))
        else:
            print("FAIL resim: usage: resim.py [--damage CASE | --constraints] LIB CORNER BUILD "
                  "WORK [ROWS]")
    except Exception as e:       # the verdict line must be the last line, whatever happened
        print("FAIL resim %s: %s" % (argv[-3] if len(argv) >= 3 else "", e))


if __name__ == "__main__":
    main(sys.argv[1:])
