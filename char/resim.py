#!/usr/bin/env python3
"""Re-simulate one arc of every cell of a Liberty file on the extracted netlists, with a
bench of its own (a plain transient of one copy per cell, waveforms written out and the
50 % crossings found here, not by char/char.py's measurement loop), and compare with the
table at its middle point (index_1[2], index_2[2]): cell_rise and cell_fall of the
first unate arc of each cell (dfrtp_1: CLK -> Q), within 10 %.  And, with --constraints,
each flop's setup, hold, recovery and removal entries against what a bench of its own
finds at them (see "setup, hold, recovery and removal" below), plus known-answer rows
(ROWS files).

  char/resim.py LIB CORNER BUILD WORK [ROWS ...]
  char/resim.py --constraints LIB CORNER BUILD WORK [ROWS ...]
  char/resim.py --damage CASE LIB CORNER BUILD WORK [ROWS ...]   CASE: tests/cases/libdamage/*.txt;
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
# delays 10 %, transitions 15 %, internal power 15 %, or POWER_FLOOR x the load's C VDD^2
# where that is more (an internal energy near zero, the fall of an inverter, has no
# relative error to speak of; the benches differ by at most 0.7 % of C VDD^2 on an energy
# within a fifth of it, pti_1's fall at tt_025C_1v80_fbb0v40).  At the five table points
# the benches differ most on nand2_lvt_1 at the 0.4 V corners (slew 1000 ns, 0.03 pF: its
# rise 6.6 %, its fall energy 9.9 %) and on transitions by 1.5 %; each limit catches a
# factor of 2 and a swapped edge.
TOLS = {"cell_rise": TOL, "cell_fall": TOL, "rise_transition": 0.15, "fall_transition": 0.15,
        "rise_power": 0.15, "fall_power": 0.15}
POWER_FLOOR = 0.005
PT = 2          # the middle table point index (slew, load): pin capacitance, leakage
# the table points each arc is re-simulated at: the middle and the four corners (a fast
# input on the largest load: a window cut short; a slow one on the least: a fast output
# edge against a coarse step)
PTS = ((PT, PT), (0, 0), (0, 4), (4, 0), (4, 4))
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
    """RUN()'s result (JSON) for DECK: the same deck, measured by the same code (the
    functions that run and measure, and EXTRA, what else the measurement reads, are in
    the key; a limit is not), gives the same result, so a run already made (a damage case
    on a copy that changed another cell or entry, or a copy of this file with another
    limit) is read back from BUILD/resim-cache."""
    import inspect
    code = "".join(inspect.getsource(f) for f in (cached, bench, figures, integral, flop_runs,
                                                   cap_bench, leak_bench, load_sim))
    code += open(os.path.join(ROOT, "sim", "sim.py")).read()      # the runner
    key = hashlib.sha1(("\n".join(deck) + extra + code).encode()).hexdigest()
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
    """One transient, one copy per cell and table point (CELLS: {key: copy}); returns
    {key: {entry: value}}."""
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
    for k, (key, c) in enumerate(sorted(cells.items())):
        cell = c["cell"]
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
    got = cached(build, deck, repr((info["slew"], info["derate"])), measure)
    return {key: got[str(c["k"])] for key, c in cells.items()}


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
    """{copy number: {entry: value}} measured from the waveforms W of bench()'s run."""
    vdd = info["VPWR"]
    ts = w["time"]
    out = {}
    lo_th, hi_th = info["slew"]
    for key, c in cells.items():
        cell = c["cell"]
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
        out[str(c["k"])] = res
    return out


# ---- setup, hold, recovery and removal of a flop ---------------------------------------
# A bench of its own (not char/char.py's): one flop copy per timed edge and state, Q on
# LOAD, CLK and the timed pin ramps of the file's constraint slew, the waveforms written
# out and read here; the offset x of the edge's 50 % point after CLK's test edge is
# bisected in Python, one ngspice run per step.  STA reads an entry as a promise: an
# edge that meets it is taken (or kept out), and Q then follows CLK by the file's CLK ->
# Q table.  Near the capture boundary CLK -> Q grows without bound (at tt_025C_1v80 a D
# rise 35 ps after CLK is taken 0.50 ns after it, 0.36 ns with D early), so each test
# (TESTS) asks that the flop keep the promise:
#   setup: Q at D's old value before the test edge; the D edge before CLK must be taken,
#     Q switching no more than PUSH later than with D early;
#   hold: Q at D's new value (D went back to the old value before the clock, which must
#     take the old value); the D edge after CLK must be kept out, Q switching to the old
#     value no more than PUSH later than with the edge late;
#   recovery: the clear released before CLK, D at 1: as setup (Q must take the 1);
#   removal: the clear released after CLK: Q must stay within GLITCH x VDD of 0.
# The bench's boundary b of each test (the edge keeps the promise for x < b, setup and
# recovery, or x > b, hold and removal) is reported; the verdict simulates each entry's
# two limit points (limit_points()): at the entry the flop must keep the promise within
# CONS_TOL of the file's own CLK -> Q table (removal: Q within GLITCH x VDD of 0 with the
# release CONS_SOUND later; hold: with Q at D's old value before the edge, the edge must
# be kept out too), and
# max(CONS_TIGHT) nearer the clock it must break it by PUSH (GLITCH), or the entry gives
# away more than that (a factor of 2 or a swapped edge fails).  setup + hold >= 0 for
# each D edge, recovery + removal >= 0.
PUSH = 0.10           # char/char.py's definition of an entry: CLK -> Q at most 10 % longer
GLITCH = 0.10         # ... and a removal's Q within 10 % of VDD of 0
CONS_TOL = 0.15       # at the entry: CLK -> Q within 15 % of the file's table (the two
                      # benches' own difference: Q's load, the stimulus before the edge)
CONS_SOUND = 2e-12    # a removal entry may lie this much inside the bench's boundary: Q's
                      # glitch jumps from nothing to a capture within 0.02 ps (113.3 ps
                      # after CLK at tt_025C_1v80), so no tolerance on it is one in time
CONS_STEPS = 10       # halvings of the bracket [-2 R, R] (R = the slowest CLK -> Q at the
                      # least load): 3 R / 1024, 1.3 ps at tt_025C_1v80
CONS_TIGHT = (8e-12, 0.2)   # an entry at most max(8 ps, 20 % of |b|) short of the bench's b
CONS_PTS = 450        # transient step: the time unit / CONS_PTS (about 3 ps at tt_025C_1v80)
LOAD = 2e-15          # Q's load
# (kind, edge): (state of Q before the test edge, the side of CLK the timed edge is on,
# what the flop must keep)
TESTS = {("setup", "rise"): ("old", "before", "switch"), ("setup", "fall"): ("old", "before", "switch"),
         ("hold", "rise"): ("new", "after", "switch"), ("hold", "fall"): ("new", "after", "switch"),
         ("recovery", "release"): ("old", "before", "switch"),
         ("removal", "release"): ("old", "after", "still")}


def scalar(body, name):
    for _, b, _, _ in groups(body, name):
        m = re.search(r"values\s*\(\s*\"\s*([-0-9.eE+]+)\s*\"", b)
        if m:
            return float(m.group(1)) * 1e-9
    return None


def lookup(tab, x1, x2):
    """Bilinear interpolation of a table (index_1, index_2, values) at (X1, X2), as STA
    reads it (extrapolated from the last two points outside the range)."""
    i1, i2, vals = tab

    def seg(ix, x):
        k = max(0, min(len(ix) - 2, sum(1 for v in ix[1:-1] if v <= x)))
        return k, (x - ix[k]) / (ix[k + 1] - ix[k])
    a, fa = seg(i1, x1)
    b, fb = seg(i2, x2)
    lo = vals[a][b] + (vals[a][b + 1] - vals[a][b]) * fb
    hi = vals[a + 1][b] + (vals[a + 1][b + 1] - vals[a + 1][b]) * fb
    return lo + (hi - lo) * fa


def flops(text):
    """{cell: flop} for every cell with an ff group whose next_state is one pin and whose
    clock is a rising pin: pins, the clear pin and its active level, Q, the Liberty's
    setup/hold entries of the data pin ({(setup|hold, rise|fall): s}), recovery and
    removal of the clear pin ({(recovery|removal, release): s}), the CLK -> Q delays at
    the least load (for the bench's time unit) and the CLK -> Q tables ({rise|fall:
    table})."""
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
        f = {"clk": clk, "data": data, "clear": None, "entries": {}, "q": None, "dq": [], "tables": {}}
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
                        for e in ("rise", "fall"):
                            tab = table(tb, "cell_" + e)
                            if tab:             # at the least load, every slew
                                f["dq"] += [row[0] * 1e-9 for row in tab[2]]
                                f["tables"][e] = tab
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
        if f["q"] is None or len(f["tables"]) != 2:
            raise Fail("%s: no output with function %s and a CLK rising_edge arc with cell_rise "
                       "and cell_fall" % (cn, fvar))
        out[cell] = f
    return out


def cons_slew(text):
    m = re.search(r"scalars at slew ([0-9.eE+-]+) ns", text)
    if not m:
        raise Fail("the header states no slew for the constraint scalars")
    return float(m.group(1)) * 1e-9


def q_edge(edge, state):
    """The edge Q makes when the test keeps its promise: the timed edge's own (Q at D's
    old value before it), the other one (Q at D's new value: it takes the old); a
    released clear lets Q take D's 1."""
    if edge == "release":
        return "rise"
    return edge if state == "old" else {"rise": "fall", "fall": "rise"}[edge]


def flop_runs(cell, f, info, slew, build, work, offsets, strict=False):
    """One transient: copy k has the edge offsets[k] = (edge, x, state) with its 50 %
    point x after the CLK test edge's; state "old" or "new" is Q's value before the test
    edge (D's old or new value).  Returns per copy {"switched": Q ends nearer the level
    other than the one it had at the edge, "cross": Q's last 50 % crossing after the
    edge, less the edge (s, None if none), "peak": Q's largest distance after the edge
    from its level at the edge (V)}.  STRICT: Q must end within 0.1 VDD of a level (near
    a boundary Q may still be resolving when it is read, and either answer is right
    there)."""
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
        deck += ["CQ%d q%d 0 %g" % (k, k, LOAD), net.inst("X%d" % k, nodes, "x%d" % k)]
        probes.append("v(q%d)" % k)
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "tran %g %g" % (U / CONS_PTS, tend), "wrdata cons.txt " + " ".join(probes),
             "quit", ".endc"]

    def run():
        vbsim.spice(deck, work, "cons", lib)
        w = vbsim.read_wrdata(os.path.join(work, "cons.txt"))
        ts = w["time"]
        n0 = next(n for n, t in enumerate(ts) if t >= t0)
        out = []
        for k in range(len(offsets)):
            q = w["v(q%d)" % k]
            at = q[n0 - 1] + (q[n0] - q[n0 - 1]) * (t0 - ts[n0 - 1]) / (ts[n0] - ts[n0 - 1])
            cross = None
            for n in range(n0, len(ts)):
                a, b = q[n - 1] - vdd / 2, q[n] - vdd / 2
                if a * b <= 0 and a != b:
                    cross = ts[n - 1] + (ts[n] - ts[n - 1]) * a / (a - b) - t0
            out.append({"end": q[-1], "at": at, "cross": cross,
                        "peak": max(abs(v - at) for v in q[n0:])})
        return out
    res = cached(build, deck, "", run)
    for k, (edge, x, state) in enumerate(offsets):
        r = res[k]
        if strict and min(abs(r["end"]), abs(r["end"] - vdd)) > 0.1 * vdd:
            raise Fail("%s: %s at %+.4g ns: Q ends at %.3f V, neither level" % (
                cell, "D " + edge if edge != "release" else "clear released", x * 1e9, r["end"]))
        r["switched"] = abs(r["end"] - r["at"]) > vdd / 2
    return res


def keeps(test, r, ref, tol, vdd):
    """Whether the flop keeps TEST's promise in run R: Q switches with its last 50 %
    crossing at most TOL over REF ('switch'), or stays within TOL x VDD ('still')."""
    if TESTS[test][2] == "still":
        return r["peak"] <= tol * vdd
    return r["switched"] and r["cross"] is not None and r["cross"] <= (1 + tol) * ref


def offset(test, x):
    edge = test[1]
    return (edge, x, TESTS[test][0])


def boundaries(cell, f, info, slew, build, work, tests):
    """{test: (b, ref)}: the timed edge at x keeps the test's promise (PUSH, GLITCH) for
    x < b (setup, recovery) or x > b (hold, removal); ref: the bench's own CLK -> Q with
    the edge 2 R from the clock on the side that keeps it (CONS_STEPS halvings)."""
    vdd = info["VPWR"]
    R = max(f["dq"])
    sgn = {t: -1 if TESTS[t][1] == "before" else 1 for t in tests}
    ends = flop_runs(cell, f, info, slew, build, os.path.join(work, "ends"),
                     [offset(t, s * sgn[t] * R) for t in tests for s in (2, -1)], strict=True)
    ref, good, bad = {}, {}, {}
    for n, t in enumerate(tests):
        far, near = ends[2 * n], ends[2 * n + 1]
        ref[t] = far["cross"]
        if not keeps(t, far, ref[t], PUSH, vdd) or keeps(t, near, ref[t], PUSH, vdd):
            raise Fail("%s %s: the edge %.4g ns from CLK on the %s side does not keep the "
                       "promise, or %.4g ns on the other side still does" % (
                           cell, " ".join(t), 2 * R * 1e9, TESTS[t][1], R * 1e9))
        good[t], bad[t] = 2 * sgn[t] * R, -sgn[t] * R
    for n in range(CONS_STEPS):
        mid = {t: (good[t] + bad[t]) / 2 for t in tests}
        got = flop_runs(cell, f, info, slew, build, os.path.join(work, "step%d" % n),
                        [offset(t, mid[t]) for t in tests])
        for t, r in zip(tests, got):
            (good if keeps(t, r, ref[t], PUSH if TESTS[t][2] == "switch" else GLITCH, vdd) else bad)[t] = mid[t]
    return {t: ((good[t] + bad[t]) / 2, ref[t]) for t in tests}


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
    """Rows of a known-answer file for CORNER: [(edge, x s, state, expect)]; expect is
    'captured' or 'kept' (where Q ends), a CLK -> Q in ps or 'none' (Q has not crossed
    50 % within ROW_NONE of the edge)."""
    rows = []
    for n, line in enumerate(open(path), 1):
        w = line.split("#", 1)[0].split()
        if not w:
            continue
        ok = len(w) == 5 and w[1] in ("rise", "fall") and w[3] in ("old", "new")
        if ok and w[4] not in ("captured", "kept", "none"):
            try:
                ok = float(w[4]) > 0
            except ValueError:
                ok = False
        if not ok:
            raise Fail("%s line %d: want 'corner rise|fall x_ns old|new captured|kept|CLK->Q_ps|none'"
                       % (path, n))
        if w[0] == corner:
            e = w[4] if w[4] in ("captured", "kept", "none") else float(w[4]) * 1e-12
            rows.append((w[1], float(w[2]) * 1e-9, w[3], e))
    return rows


ROW_TOL = 0.02        # a known CLK -> Q within 2 % of the range the bench gives with the
ROW_DX = 0.5e-12      # edge ROW_DX either side of the row's x (near the boundary CLK -> Q
                      # is steeper than any two benches agree: at tt_025C_1v80 a D rise
                      # 38.0 ps after CLK is taken 0.83 ns after it, one 38.1 ps after not
                      # within 3 ns)
ROW_NONE = 3e-9       # 'none': no crossing within 3 ns of the edge


def limit_points(test, name, v, want, table_dq):
    """The two points that decide entry V of TEST against the bench's boundary WANT: the
    entry itself, where the flop must keep the test's promise within CONS_TOL of the
    file's CLK -> Q TABLE_DQ (removal: within GLITCH, CONS_SOUND further from the clock),
    and max(CONS_TIGHT) nearer the clock, where it must break it by PUSH (GLITCH).  Setup and recovery bound an edge before
    CLK (at x = -V), hold and removal one after it (at x = V); hold's entry point also
    runs with Q at D's old value before the edge, which must keep it out."""
    tight = max(CONS_TIGHT[0], CONS_TIGHT[1] * abs(want))
    before = TESTS[test][1] == "before"
    x = -v if before else v
    sound = CONS_SOUND if TESTS[test][2] == "still" else 0
    states = [TESTS[test][0]] + (["old"] if test[0] == "hold" else [])
    return [{"test": test, "name": name, "value": v, "bench": want, "side": side, "tight": tight,
             "dq": table_dq, "x": px, "offsets": [(test[1], px, st) for st in (states if side == "entry" else states[:1])]}
            for side, px in (("entry", x - sound if before else x + sound),
                             ("tight", x + tight if before else x - tight))]


def verdict(f, lm, got, vdd):
    """None, or the problem limit point LM shows in its runs GOT."""
    test, v, edge = lm["test"], lm["value"], lm["test"][1]
    what = ("a D %s" % edge if edge != "release" else "%s released" % f["clear"][0]) + \
        " at %+.1f ps after CLK" % (lm["x"] * 1e12)
    still = TESTS[test][2] == "still"
    r = got[0]
    if still:
        how = "moves Q by %.0f %% of VDD" % (r["peak"] / vdd * 100)
    elif not r["switched"]:
        how = "leaves Q where it was"
    else:
        how = "gives CLK -> Q %.1f ps, %+.1f %% on the file's %.1f ps" % (
            r["cross"] * 1e12, (r["cross"] / lm["dq"] - 1) * 100, lm["dq"] * 1e12)
    if lm["side"] == "entry":
        lim = GLITCH if still else CONS_TOL
        if not keeps(test, r, lm["dq"], lim, vdd):
            return "%s %+.1f ps: %s (%s) %s%s" % (
                lm["name"], v * 1e12, what, "%.0f ps after the entry" % (CONS_SOUND * 1e12) if still
                else "the entry", how, "" if not (still or r["switched"]) else
                ", over the limit of %d %%%s" % (lim * 100, " of VDD" if still else ""))
        if len(got) > 1 and got[1]["switched"]:
            return "%s %+.1f ps: %s (the entry) is captured with Q at the old value before it" % (
                lm["name"], v * 1e12, what)
        return None
    if keeps(test, r, lm["dq"], GLITCH if still else PUSH, vdd):
        return "%s %+.1f ps is more than %.1f ps short of the bench's %+.1f ps: %s still %s, within %d %%%s" % (
            lm["name"], v * 1e12, lm["tight"] * 1e12, lm["bench"] * 1e12, what, how,
            (GLITCH if still else PUSH) * 100, " of VDD" if still else "")
    return None


def check_constraints(libpath, corner, build, work, *rowfiles):
    text = open(libpath).read()
    info = lib_info(text)
    vdd = info["VPWR"]
    ffs = flops(text)
    if not ffs:
        raise Fail("no flop in %s" % libpath)
    slew = cons_slew(text)
    rows = [r for p in rowfiles for r in read_rows(p, corner)]
    bad, lines, summary = [], [], []
    for cell, f in sorted(ffs.items()):
        ent = f["entries"]
        tests = [t for t in TESTS if t[1] != "release" or f["clear"]]
        for t in tests:
            if t not in ent:
                bad.append("%s: no %s_rising entry for %s" % (cell, t[0], t[1]))
        if bad:
            continue
        dq = {e: lookup(f["tables"][e], slew * 1e9, LOAD * 1e12) * 1e-9 for e in ("rise", "fall")}
        b = boundaries(cell, f, info, slew, build, os.path.join(work, cell), tests)
        entries = []                # per entry: its two limit points
        for t in tests:
            x, ref = b[t]
            want = -x if TESTS[t][1] == "before" else x
            tdq = dq[q_edge(t[1], TESTS[t][0])]
            name = "%s %s %s_constraint" % (cell, t[0], t[1]) if t[1] != "release" else "%s %s" % (cell, t[0])
            lines.append("%s %s %s: entry %+.1f ps, the bench's %+.1f ps (%s, CLK -> Q %.1f ps with the "
                         "edge far, the file's %.1f ps)" % (
                             cell, corner, name.split(" ", 1)[1], ent[t] * 1e12, want * 1e12,
                             "Q within %d %% of VDD" % (GLITCH * 100) if TESTS[t][2] == "still"
                             else "CLK -> Q within %d %%" % (PUSH * 100),
                             (ref or 0) * 1e12, tdq * 1e12))
            summary.append("%s %s %s %+.1f ps (bench %+.1f)" % (cell, t[0], t[1], ent[t] * 1e12, want * 1e12))
            entries.append(limit_points(t, name, ent[t], want, tdq))
        for e, pair in (("rise", ("setup", "hold")), ("fall", ("setup", "hold")),
                        ("release", ("recovery", "removal"))):
            if (pair[0], e) in ent and (pair[1], e) in ent and ent[(pair[0], e)] + ent[(pair[1], e)] < 0:
                s = ent[(pair[0], e)] + ent[(pair[1], e)]
                bad.append(("%s D %s: setup + hold = %+.1f ps, a capture window of negative width" % (cell, e, s * 1e12))
                           if e != "release" else
                           "%s %s: recovery + removal = %+.1f ps, a window of negative width" % (
                               cell, f["clear"][0], s * 1e12))
        # the verdict: each entry's two limit points simulated, not the bisected boundary;
        # one run per entry, so a copy that changes one entry simulates that entry's alone
        for n, pair in enumerate(entries):
            got = flop_runs(cell, f, info, slew, build, os.path.join(work, cell, "limits%d" % n),
                            [o for lm in pair for o in lm["offsets"]])
            for lm in pair:
                mine, got = got[:len(lm["offsets"])], got[len(lm["offsets"]):]
                p = verdict(f, lm, mine, vdd)
                if p:
                    bad.append(p)
        if rows:
            # a capture row at its x; a CLK -> Q row ROW_DX either side of it
            xs = [[0] if isinstance(w, str) and w != "none" else [-ROW_DX, ROW_DX] for *_r, w in rows]
            got = flop_runs(cell, f, info, slew, build, os.path.join(work, cell, "rows"),
                            [(e, x + dx, st) for (e, x, st, _w), d in zip(rows, xs) for dx in d])
            for (e, x, st, want), dxs in zip(rows, xs):
                rs, got = got[:len(dxs)], got[len(dxs):]
                if want in ("captured", "kept"):
                    cap = rs[0]["switched"] == (st == "old")
                    ok = cap == (want == "captured")
                    seen = "captured" if cap else "kept"
                else:
                    ds = [r["cross"] if r["switched"] and r["cross"] <= ROW_NONE else None for r in rs]
                    seen = " / ".join("CLK -> Q %.1f ps" % (d * 1e12) if d is not None else "no CLK -> Q within 3 ns"
                                      for d in ds) + " (x -/+ %.1f ps)" % (ROW_DX * 1e12)
                    if want == "none":
                        ok = None in ds
                    else:
                        fin = [d for d in ds if d is not None]
                        ok = bool(fin) and (1 - ROW_TOL) * min(fin) <= want and \
                            (None in ds or want <= (1 + ROW_TOL) * max(fin))
                known = want if isinstance(want, str) else "CLK -> Q %.1f ps" % (want * 1e12)
                lines.append("%s %s row: D %s at %+.1f ps, Q before at the %s value: %s (known: %s)"
                             % (cell, corner, e, x * 1e12, st, seen, known))
                if not ok:
                    bad.append("%s row D %s at %+.1f ps: the bench gives %s, the known answer %s" % (
                        cell, e, x * 1e12, seen, known))
                # what the known answer says of the file's entries, with no bench: an edge
                # captured after CLK bounds hold from below, one kept out before CLK or taken
                # too late (CLK -> Q over the limit) setup
                tdq = dq[q_edge(e, st)]
                late = want == "none" or (not isinstance(want, str) and want > (1 + CONS_TOL) * tdq)
                if want == "captured" and not ent[("hold", e)] > x:
                    bad.append("%s hold %s_constraint %+.1f ps: a D %s at %+.1f ps after CLK is captured "
                               "(known answer)" % (cell, e, ent[("hold", e)] * 1e12, e, x * 1e12))
                if (want == "kept" or late) and st == "old" and not ent[("setup", e)] > -x:
                    bad.append("%s setup %s_constraint %+.1f ps: a D %s at %+.1f ps after CLK is %s "
                               "(known answer)" % (cell, e, ent[("setup", e)] * 1e12, e, x * 1e12,
                                                   "kept out" if want == "kept" else "taken late (%s)" % known))
    v = report(work, "constraints", corner, lines, bad)
    if v:
        return v
    return "PASS constraints %s: %s%s" % (corner, "; ".join(summary),
                                           ", %d known-answer rows" % len(rows) if rows else "")


def table_rows(text, corner, rowfiles):
    """Known-answer rows ('corner cell pin slew_ns load_pF entry value', ns or pJ) for
    CORNER, each held to the file's own table of that arc (the output pin's timing or
    internal_power group related to PIN) at that point, within the entry's tolerance
    (no power floor: a known answer is no figure near zero).  Returns (lines, problems)."""
    lines, bad = [], []
    cells = {cn[4:] if cn.startswith("vb__") else cn: body for cn, body, _, _ in groups(text, "cell")}
    for path in rowfiles:
        for n, line in enumerate(open(path), 1):
            w = line.split("#", 1)[0].split()
            if not w:
                continue
            if len(w) != 7 or w[5] not in ENTRIES:
                raise Fail("%s line %d: want 'corner cell pin slew_ns load_pF entry value'" % (path, n))
            if w[0] != corner:
                continue
            cell, pin, slew, load, name, known = w[1], w[2], float(w[3]), float(w[4]), w[5], float(w[6])
            if cell not in cells:
                raise Fail("%s line %d: the file has no cell %s" % (path, n, cell))
            group = "internal_power" if name.endswith("power") else "timing"
            tabs = [table(tb, name) for pn, pb, _, _ in groups(cells[cell], "pin")
                    if attr(pb, "direction") == "output"
                    for _, tb, _, _ in groups(pb, group) if attr(tb, "related_pin") == pin]
            tabs = [t for t in tabs if t]
            if not tabs:
                bad.append("%s %s->: no %s table" % (cell, pin, name))
                continue
            got = lookup(tabs[0], slew, load)
            err = abs(got - known) / abs(known)
            unit = "pJ" if name.endswith("power") else "ns"
            lines.append("%s %s %s->%s at slew %g ns, load %g pF: table %.4g %s, known answer %.4g %s "
                         "(%+.1f %%, limit %.0f %%)" % (cell, corner, pin, name, slew, load, got, unit,
                                                       known, unit, 100 * (got - known) / known,
                                                       100 * TOLS[name]))
            if err > TOLS[name]:
                bad.append("%s %s %s table %.4g %s at slew %g ns, load %g pF vs the known answer %.4g %s "
                           "(%.1f %%, limit %.0f %%)" % (cell, pin, name, got, unit, slew, load, known, unit,
                                                        100 * err, 100 * TOLS[name]))
    return lines, bad


LIMIT_TOL = 0.005    # the file's 4 significant digits


def limits(text):
    """Each output pin's max_capacitance, and default_max_transition, against the range
    the tables were characterized over (the largest load of the pin's own tables, the
    largest slew of the file's): STA extrapolates past a table, so a limit there is one
    the file cannot time, and a limit below it throws away what it can.  Returns (number
    of pins, problems)."""
    bad, n = [], 0
    dmt = re.search(r"default_max_transition\s*:\s*([-0-9.eE+]+)", text)
    slews = [max(float(x) for x in m.group(1).split(",")) for m in re.finditer(r"index_1\s*\(\s*\"([^\"]*)\"", text)]
    if not dmt:
        bad.append("no default_max_transition")
    elif slews and abs(float(dmt.group(1)) - max(slews)) > LIMIT_TOL * max(slews):
        bad.append("default_max_transition %s ns, but the tables reach %g ns" % (dmt.group(1), max(slews)))
    for cn, body, _, _ in groups(text, "cell"):
        for pn, pb, _, _ in groups(body, "pin"):
            if attr(pb, "direction") != "output":
                continue
            loads = [float(x) for _, tb, _, _ in groups(pb, "timing")
                     for m in re.finditer(r"index_2\s*\(\s*\"([^\"]*)\"", tb) for x in m.group(1).split(",")]
            if not loads:
                continue
            n += 1
            mc = attr(pb, "max_capacitance")
            if mc is None:
                bad.append("%s/%s has no max_capacitance (its tables reach %g pF)" % (cn, pn, max(loads)))
            elif abs(float(mc) - max(loads)) > LIMIT_TOL * max(loads):
                bad.append("%s/%s max_capacitance %s pF, but its tables reach %g pF" % (cn, pn, mc, max(loads)))
    return n, bad


def check(libpath, corner, build, work, *rowfiles):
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
        tabs = {}
        for name in ENTRIES[:4]:
            tabs[name] = table(tb, name)
            if tabs[name] is None:
                raise Fail("%s: no %s" % (cell, name))
        # the internal_power of the arc's output and related pin
        for pn, pb, _, _ in groups(body, "pin"):
            if pn == out:
                for _, ib, _, _ in groups(pb, "internal_power"):
                    if attr(ib, "related_pin") == rel:
                        for name in ENTRIES[4:]:
                            if table(ib, name) is not None:
                                tabs[name] = table(ib, name)
        side, positive = {}, True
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
                    side, positive = env, b > a
                    break
        for pi, pj in PTS:
            key = (cell, pi, pj)
            slew, load = r[0][pi] * 1e-9, r[1][pj] * 1e-12
            want[key] = {n: t[2][pi][pj] * (1e-12 if n.endswith("power") else 1e-9) for n, t in tabs.items()}
            c = {"cell": cell, "kind": kind, "rel": rel, "out": out, "slew": slew, "load": load,
                 "side": side, "positive": positive}
            dmax = max(want[key]["cell_rise"], want[key]["cell_fall"])
            ramp = slew / 0.6
            # a flop's clear is let go at t0 / 4: it must settle before the CLK edge at t0
            # (the current before the edge is the old state's)
            c["t0"] = ramp + (10 * dmax if kind == "ff" else 0)
            c["t1"] = c["t0"] + ramp + 20 * dmax + 2 * ramp
            c["tstop"] = c["t1"] + ramp + 20 * dmax + 2 * ramp
            c["quick"] = min(abs(want[key][n]) for n in ENTRIES[:4])
            cells[key] = c
    if not cells:
        raise Fail("no cell with a timing arc")
    got = {}
    for n, run in enumerate(runs(cells)):
        got.update(bench({key: cells[key] for key in run}, info, build, os.path.join(work, "run%d" % n)))
    bad, worst = [], (0, "")
    lines = []
    for key in sorted(cells):
        cell, c = key[0], cells[key]
        where = "slew %.4g ns, load %.4g pF" % (c["slew"] * 1e9, c["load"] * 1e12)
        for name in ENTRIES:
            if name not in want[key]:
                bad.append("%s %s->%s has no %s" % (cell, c["rel"], c["out"], name))
                continue
            t, s = want[key][name], got[key][name]
            unit, scale = ("pJ", 1e12) if name.endswith("power") else ("ns", 1e9)
            # the limit as a fraction of the bench's figure (power: never below the floor)
            lim = TOLS[name]
            if name.endswith("power"):
                lim = max(lim, POWER_FLOOR * c["load"] * info["VPWR"] ** 2 / abs(s) if s else 1)
            err = abs(s - t) / abs(s) if s else 1
            lines.append("%s %s %s->%s %s at %s: table %.4g %s, re-simulated %.4g %s (%+.1f %%, limit %.0f %%)" % (
                cell, corner, c["rel"], c["out"], name, where, t * scale, unit,
                s * scale, unit, 100 * (t - s) / s if s else 0, 100 * lim))
            if err / lim > worst[0]:
                worst = (err / lim, "%s %s at %s, %.1f %% of %.0f %%" % (cell, name, where, 100 * err, 100 * lim))
            if err > lim:
                bad.append("%s %s table %.4g %s vs %.4g %s re-simulated at %s (%.1f %%, limit %.1f %%)" % (
                    cell, name, t * scale, unit, s * scale, unit, where, 100 * err, 100 * lim))
    rl, rb = table_rows(text, corner, rowfiles)
    lines += rl
    bad += rb
    npins, lb = limits(text)
    lines.append("limits: default_max_transition and %d output pins' max_capacitance against "
                 "their tables' range" % npins)
    bad += lb
    v = report(work, "resim", corner, lines, bad)
    if v:
        return v
    return "PASS resim %s: %d cells at %d table points, delays of 2 edges within %d %%, transitions " \
           "within %d %%, internal power within %d %% (or %g %% of C VDD^2); nearest its limit: %s" % (
               corner, len(set(k[0] for k in cells)), len(PTS), TOL * 100, TOLS["rise_transition"] * 100,
               TOLS["rise_power"] * 100, POWER_FLOOR * 100, worst[1]) + \
        ("; %d known-answer rows" % len(rl) if rl else "") + \
        "; the limits of %d output pins at their tables' largest load" % npins


def damage(case, libpath, corner, build, work, *rowfiles):
    """tests/cases/libdamage/CASE.txt on a copy of LIB; '# cell:' and either
    '# table: NAME' + '# factor: F' [+ '# point: I J'] (that table of the cell's resim arc
    scaled, or its one value at index_1 I and index_2 J: resim must fail naming it, or
    what '# expect:' says, and no other cell) or '# constraint: TIMING_TYPE ENTRY = VALUE' / '# constraint:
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
        pt = [int(x) for x in hdr["point"].split()] if "point" in hdr else None
        if pt is not None and len(pt) != 2:
            raise Fail("%s: '# point:' wants two table indices" % case)
        nbody = scale_table(hdr["cell"], body, hdr["table"], float(hdr["factor"]), pt)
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
    verdict = check(dlib, corner, build, work, *rowfiles)
    if hdr.get("expect") == "PASS":
        ok = verdict.startswith("PASS")
        return "%s libdamage %s: %s (%s)" % ("PASS" if ok else "FAIL", name,
                                             "passes as it must" if ok else "must pass", verdict)
    # caught: the damaged table named, and no other cell (the others are as characterized)
    probs = [l[9:] for l in open(os.path.join(work, "report.txt")).read().splitlines()
             if l.startswith("problem: ")]
    others = [q for q in probs if not q.startswith(hdr["cell"] + " ")]
    named = any(hdr["expect"] in q for q in probs) if "expect" in hdr else \
        any(q.startswith("%s %s table" % (hdr["cell"], hdr["table"])) for q in probs)
    if verdict.startswith("FAIL") and named and not others:
        return "PASS libdamage %s: resim caught it (%s)" % (name, verdict[5:])
    if others:
        return "FAIL libdamage %s: resim names other cells too (%s)" % (name, others[0])
    return "FAIL libdamage %s: resim did not name %s (%s)" % (
        name, hdr.get("expect", "%s %s" % (hdr["cell"], hdr["table"])), verdict)


def scale_table(cell, body, name, fac, point=None):
    """BODY with table NAME of the cell's resim arc (its timing group, or for rise_power
    and fall_power the internal_power group of its output and related pin) scaled by FAC:
    every value, or the one at POINT (index_1, index_2)."""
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
    ncol = len(table(tb, name)[1])
    count = [0]

    def one(m):
        k, count[0] = count[0], count[0] + 1
        if point is not None and (k // ncol, k % ncol) != tuple(point):
            return m.group(0)
        return "%.4g" % (float(m.group(0)) * fac)
    nb = b[:vi] + re.sub(r"-?[0-9.]+(?:[eE][-+]?\d+)?", one, b[vi + 6:]).join(["values", ""])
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
        if len(argv) >= 6 and argv[0] == "--damage":
            print(damage(*argv[1:]))
        elif len(argv) == 5 and argv[0] == "--leakage":
            if not os.path.exists(argv[1]):
                raise Fail("no file %s" % argv[1])
            print(check_leakage(*argv[1:]))
        elif len(argv) == 5 and argv[0] == "--pincap":
            if not os.path.exists(argv[1]):
                raise Fail("no file %s" % argv[1])
            print(check_pincaps(*argv[1:]))
        elif len(argv) >= 5 and argv[0] == "--constraints":
            for f in argv[1:2] + argv[5:]:
                if not os.path.exists(f):
                    raise Fail("no file %s" % f)
            print(check_constraints(*argv[1:]))
        elif len(argv) >= 4 and not argv[0].startswith("--"):
            for f in argv[:1] + argv[4:]:
                if not os.path.exists(f):
                    raise Fail("no file %s" % f)
            print(check(*argv))
        else:
            print("FAIL resim: usage: resim.py [--damage CASE | --constraints] LIB CORNER BUILD "
                  "WORK [ROWS ...]")
    except Exception as e:       # the verdict line must be the last line, whatever happened
        print("FAIL resim %s: %s" % (argv[-3] if len(argv) >= 3 else "", e))


if __name__ == "__main__":
    main(sys.argv[1:])
