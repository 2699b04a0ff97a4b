#!/usr/bin/env python3
"""vibiasrings characterizer: a thin driver of ngspice on the extracted netlists
($(B)/pex/<cell>/vb__<cell>.spice, sim/sim.py pex), writing Liberty.

  char/char.py cell CELL CORNER BUILD     measure one cell at one corner
                                          -> BUILD/char/CORNER/CELL.json and CELL.lib
  char/char.py lib CORNER BUILD OUT       join the cell groups into one Liberty file
  char/char.py jobs                       print "CORNER CELL" for every job (make uses it)

One ngspice start per corner x group of cells for the tables (and one more per table
points run again with their fast edges refined), one for the leakage operating points,
one per bisection step of the flop's constraints: every arc is an independent copy of
the cell in one deck; slews and loads are stepped inside the same run with `alter` (no
re-parse, no model reload).  Standard library only.
"""
import json
import math
import os
import re
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sim"))
import importlib.util  # noqa: E402
_spec = importlib.util.spec_from_file_location("vbsim", os.path.join(ROOT, "sim", "sim.py"))
vbsim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(vbsim)

SLEW_STEPS = (1, 3, 8, 20, 50)         # x corner step: 20-80 % input slews
LOAD_STEPS = (1, 4, 10, 25, 60)        # x LOAD_UNIT x drive
LOAD_UNIT = 0.5e-15
LO_TH, HI_TH = 0.2, 0.8                # slew thresholds (fraction of VDD), as the kit
DIGITS = 4                             # significant digits written to Liberty
NPTS = 300                             # transient step: stop time / NPTS, at most
TMAX = 2                               # TMAX x the corner step x sqrt(slow)
BP_SPAN = 20                           # fine steps for BP_SPAN corner steps after an input edge
WIN = 40                               # settling window: WIN x step x slow x (1 + load / 5 fF x drive)


class Bad(Exception):
    pass


def die(msg):
    print("error: " + msg, file=sys.stderr)
    sys.exit(2)


# ---- configuration -------------------------------------------------------------------
def cells_cfg():
    cfg = {}
    order = vbsim.cells_list()
    for n, line in enumerate(open(os.path.join(ROOT, "char", "cells.cfg")), 1):
        w = line.split("#", 1)[0].split()
        if not w:
            continue
        cell, kind = w[0], (w[1] if len(w) > 1 else "")
        if kind not in ("comb", "ff", "tie", "phys"):
            raise Bad("char/cells.cfg line %d: kind of %s must be comb, ff, tie or phys" % (n, cell))
        c = {"kind": kind, "funcs": [], "drive": 1.0, "slow": 1.0, "schmitt": False, "ternary": False}
        for x in w[2:]:
            if x.startswith("drive="):
                c["drive"] = float(x[6:])
            elif x.startswith("slow="):
                c["slow"] = float(x[5:])
            elif x in ("schmitt", "ternary"):
                c[x] = True
            elif "=" in x and kind == "comb":
                for f in x.split(";"):
                    o, _, e = f.partition("=")
                    c["funcs"].append((o, e))
            else:
                raise Bad("char/cells.cfg line %d: unknown option '%s'" % (n, x))
        if kind == "comb" and not c["funcs"]:
            raise Bad("char/cells.cfg line %d: %s has no function" % (n, cell))
        cfg[cell] = c
    missing = [c for c in order if c not in cfg]
    if missing:
        raise Bad("char/cells.cfg has no line for %s" % " ".join(missing))
    return cfg


def corners_cfg():
    out = {}
    for n, line in enumerate(open(os.path.join(ROOT, "char", "corners.cfg")), 1):
        w = line.split("#", 1)[0].split()
        if not w:
            continue
        if len(w) < 8:
            raise Bad("char/corners.cfg line %d: want name model temp vdd vnb vpb-vdd step cells" % n)
        cells = vbsim.cells_list() if w[7:] == ["ROW"] else w[7:]
        for c in cells:
            if c not in vbsim.cells_list():
                raise Bad("char/corners.cfg line %d: unknown cell '%s'" % (n, c))
        out[w[0]] = {"name": w[0], "model": w[1], "temp": float(w[2]), "vdd": float(w[3]),
                     "vnb": float(w[4]), "vpb": float(w[3]) + float(w[5]),
                     "step": float(w[6]) * 1e-9, "cells": [c for c in vbsim.cells_list() if c in cells]}
    return out


def jobs():
    out = []
    for name, c in corners_cfg().items():
        for cell in c["cells"]:
            out.append((name, cell))
    return out


def lef_cells(build):
    """macro -> (width, height, [(pin, use)]) from the build's LEF (BUILD/lef, what
    `make lef` copies to lef/: make test reads build copies, never a committed view)."""
    path = os.path.join(build, "lef", "vibiasrings.lef")
    if not os.path.exists(path):
        raise Bad("no %s (make B=%s lef)" % (path, build))
    out, macro, pin = {}, None, None
    for line in open(path):
        w = line.split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro = w[1][4:] if w[1].startswith("vb__") else w[1]
            out[macro] = [0, 0, []]
        elif w[0] == "SIZE" and macro:
            out[macro][0], out[macro][1] = float(w[1]), float(w[3])
        elif w[0] == "PIN" and macro:
            pin = w[1]
            out[macro][2].append([pin, "SIGNAL", "INPUT"])
        elif w[0] == "USE" and pin and macro:
            out[macro][2][-1][1] = w[1]
        elif w[0] == "DIRECTION" and pin and macro:
            out[macro][2][-1][2] = w[1]
        elif w[0] == "END" and len(w) > 1 and w[1] == pin:
            pin = None
    return out


# ---- boolean functions ---------------------------------------------------------------
def fvars(expr):
    return sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expr)))


def feval(expr, env):
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    py = re.sub(r"[A-Za-z_][A-Za-z0-9_]*",
                lambda m: m.group(0) if m.group(0) in ("not", "and", "or") else str(int(env[m.group(0)])), py)
    return int(bool(eval(py)))


def sensitize(expr, pins, p):
    """(side-input values, (timing_sense, sense under those values)) for pin p of expr;
    the first sensitizing assignment, a positive one preferred."""
    others = [q for q in pins if q != p]
    found = []
    for code in range(2 ** len(others)):
        env = {q: (code >> (len(others) - 1 - i)) & 1 for i, q in enumerate(others)}
        a = feval(expr, dict(env, **{p: 0}))
        b = feval(expr, dict(env, **{p: 1}))
        if a != b:
            found.append((env, "positive_unate" if b > a else "negative_unate"))
    if not found:
        return None, None
    senses = set(s for _, s in found)
    sense = senses.pop() if len(senses) == 1 else "non_unate"
    env, s = ([f for f in found if f[1] == "positive_unate"] or found)[0]
    return env, (sense, s)


# ---- ngspice ---------------------------------------------------------------------------
def run_spice(deck, work, name):
    try:
        return vbsim.spice(deck, work, name, vbsim.pdk_lib())
    except vbsim.Fail as e:
        raise Bad(str(e))


def header(corner, title):
    lib = vbsim.pdk_lib()
    return ["* " + title, ".lib \"%s\" %s" % (lib, corner["model"]), ".temp %g" % corner["temp"],
            ".option gmin=1e-15", "VDD vdd 0 %g" % corner["vdd"], "VPBS vpb 0 %g" % corner["vpb"],
            "VNBS vnb 0 %g" % corner["vnb"]]


def values(log, tag):
    """Lines 'TAG a=1 b=2 ...' -> list of dicts; a blank value is None."""
    out = []
    for line in log.splitlines():
        w = line.split()
        if w and w[0] == tag:
            d = {}
            for x in w[1:]:
                k, _, v = x.partition("=")
                try:
                    d[k] = float(v)
                except ValueError:
                    d[k] = None
            out.append(d)
    return out


def axes(corner, c):
    slews = [corner["step"] * s for s in SLEW_STEPS]
    loads = [LOAD_UNIT * c["drive"] * l for l in LOAD_STEPS]
    return slews, loads


def window(corner, c, slew, load):
    """Time allowed for one output edge to settle."""
    tr = slew / (HI_TH - LO_TH)
    return WIN * corner["step"] * c.get("slow", 1.0) * (1 + load / (LOAD_UNIT * 10 * c["drive"])) + 2 * tr


def tstep(corner, c, tstop):
    """Transient step (and so its largest step): stop / NPTS, but never above TMAX x
    sqrt(slow) corner steps."""
    return min(tstop / NPTS, TMAX * corner["step"] * math.sqrt(c.get("slow", 1.0)))


NBP = 16        # breakpoint sources (VBP0 ...): ngspice's alter takes fewer than 1000 words
BP_EACH = 400   # breakpoints per source


def bp_sources():
    """The dummy PWL sources whose corners are a run's breakpoints (bp_alter())."""
    return [l for n in range(NBP) for l in ("VBP%d bp%d 0 PWL(0 0 1 0)" % (n, n), "RBP%d bp%d 0 1k" % (n, n))]


def bp_alter(spans, tstop):
    """alter lines for bp_sources(): a breakpoint every dt over each span (t_a, t_b, dt),
    the finest where spans overlap, so the edges the spans cover are resolved finely while
    the settling tails take the run's coarse step; no span, no breakpoint."""
    ts, t = [], max(0.0, min((a for a, _, _ in spans), default=tstop))
    while t < tstop:
        dts = [dt for a, b, dt in spans if a <= t < b]
        if dts:
            ts.append(t)
            t += min(dts)
        else:
            later = [a for a, _, _ in spans if a > t]
            if not later:
                break
            t = min(later)
    if len(ts) > NBP * BP_EACH:
        raise Bad("%d breakpoints, more than %d sources of %d take" % (len(ts), NBP, BP_EACH))
    out = []
    for n in range(NBP):
        chunk = ts[n * BP_EACH:(n + 1) * BP_EACH]
        pts = "".join("%.6g %g " % (t, (k % 2) * 1e-3) for k, t in enumerate(chunk)) or "0 0 "
        out.append("alter @VBP%d[pwl] = [ %s%.6g 0 ]" % (n, pts, tstop * 2))
    return out


def input_spans(corner, edges):
    """Breakpoint spans every half corner step from each input edge (t_a, t_b) to BP_SPAN
    steps after its end (cells with long windows: the coarse step would skip the edges)."""
    return [(a, b + BP_SPAN * corner["step"], corner["step"] / 2) for a, b in edges]


def edge_energy(vdd, q, i_old, i_new, before, after):
    """Internal energy of one edge: VDD x (the charge Q that VPWR delivers over a window
    from the settled old state to the settled new one, less each state's standing
    current over its part of the window: I_OLD for BEFORE, from the window's start to
    the input's 50 % point, I_NEW for AFTER, from there to the window's end).  A longer
    window adds nothing once both states have settled.  Each standing current is the
    mean over a settled stretch (ngspice AVG), never one sample: with the long steps of
    a slow cell's tail the metered current rings from step to step (sti_lvt_1 at
    tt_025C_0v90: +-200 nA about a mean of 9 nA), and one sample of it times a 1 us
    window is an error of 0.1 pJ."""
    return vdd * (q - i_old * before - i_new * after)


NSTEP = 8       # transient steps across each measured 20-80 % output edge, at least
REFINE = 2      # runs more than the first, at most, to reach NSTEP


def run_points(deck, save, point, steps, edges, work, what, corner):
    """One ngspice run of every table point (POINT(i, j, dt, spans): its control lines, dt
    its largest step, from STEPS, spans what bp_alter() refines), then runs again of the
    points with an output edge (EDGES(i, j, values): each edge's 50 % time and 20-80 %
    time) that spans fewer than NSTEP steps, with breakpoints every 1 / (2 NSTEP) of that
    edge around it, until none does (at most REFINE runs more).  A step too coarse for an
    output edge puts few points on it, and the crossings read between them stretch its
    transition: mux2_1's A1 fall at tt_025C_1v80, slew 0.5 ns and 0.5 fF, 0.0352 ns at a
    20 ps step, 0.0300 ns resolved.  Only the edge is refined: a finer step over a slow
    cell's whole window (nti_1's 20 ps fall beside its 4.5 ns rise) took 20 times the run.
    Returns {(i, j): values}."""
    spans = {p: [] for p in steps}
    todo, pts = sorted(steps), {}
    for n in range(REFINE + 1):
        ctl = [".control"] + save
        for i, j in todo:
            ctl += point(i, j, steps[(i, j)], spans[(i, j)])
        log = run_spice(deck + ctl + ["quit", ".endc"], work, "tables" if n == 0 else "tables%d" % n)
        got = {(int(pt["i"]), int(pt["j"])): pt for pt in values(log, "PT")}
        if sorted(got) != todo:
            raise Bad("%s %s: %d of %d table points" % (what, corner["name"], len(got), len(todo)))
        pts.update(got)
        redo = []
        for p in todo:
            new = []
            for c, w in edges(p[0], p[1], got[p]):
                if c is None or not w or w <= 0 or w >= NSTEP * steps[p]:
                    continue
                a, b = c - 1.5 * w, c + 1.5 * w
                if not any(sa <= a and b <= sb and dt <= w / NSTEP for sa, sb, dt in spans[p]):
                    # the coarse run's edge may lie a step off the resolved one
                    new.append((a - steps[p], b + steps[p], w / (2 * NSTEP)))
            if new:
                spans[p] += new
                redo.append(p)
        todo = redo
        if not todo:
            return pts
    raise Bad("%s %s: table points %s: an output edge spans fewer than %d steps after %d runs"
              % (what, corner["name"], todo, NSTEP, REFINE + 1))


def pin_order(cell, lef):
    return [p for p, use, _ in lef[cell][2] if use == "SIGNAL"]


def leak_meters(n):
    """The supplies of leakage copy n, each through its own 0 V meter: VPWR (VL<n>), VPB
    (VLB<n>) and VNB (VLN<n>).  A cell's leakage is the power all of them deliver: the
    off drains' junction current to the wells flows through VPB/VNB, in a plain row from
    VPWR/VGND through the tap cells, and is most of it (inv_1 with A high: 2.7 pW from
    VPB, 0.008 pW from VPWR)."""
    return ["VL%d vdd lvp%d 0" % (n, n), "VLB%d vpb lvb%d 0" % (n, n), "VLN%d vnb lvn%d 0" % (n, n)]


def leak_copy(net, ins, n):
    """Leakage copy n: every input from its own DC source (VLS<n>_<pin>), supplies metered."""
    nodes = {"VGND": "0", "VPB": "lvb%d" % n, "VNB": "lvn%d" % n, "VPWR": "lvp%d" % n}
    out = leak_meters(n)
    for p in ins:
        nodes[p] = "ls%d_%s" % (n, p.lower())
        out.append("VLS%d_%s ls%d_%s 0 0" % (n, p, n, p.lower()))
    return out + [net.inst("XLEAK%d" % n, nodes, "lk%d" % n)]


def static_copy(net, n):
    """Leakage copy n of a cell without inputs; pins Magic merged (the tap: VPWR = VPB)
    are driven once, as the first of VPWR VGND VPB VNB."""
    nodes, taken = {}, set()
    for p in ("VPWR", "VGND", "VPB", "VNB"):
        if p in net.alias and net.alias[p] not in taken:
            taken.add(net.alias[p])
            nodes[p] = {"VPWR": "lvp%d" % n, "VGND": "0", "VPB": "lvb%d" % n, "VNB": "lvn%d" % n}[p]
    return leak_meters(n) + [net.inst("XLEAK%d" % n, nodes, "lk%d" % n)]


def leak_ops(cells, states, vdd):
    """An operating point per input-state index; every cell's leakage copy takes its
    state of that index (or its last), and its three supply currents are echoed."""
    out = []
    for s in range(max(len(states[c]) for c in cells)):
        for n, cell in enumerate(cells):
            if s < len(states[cell]):
                out += ["alter VLS%d_%s dc = %g" % (n, p, v * vdd) for p, v in states[cell][s].items()]
        out.append("op")
        for n, cell in enumerate(cells):
            if s < len(states[cell]):
                out += ["let lk = i(VL%d)" % n, "let lkb = i(VLB%d)" % n, "let lkn = i(VLN%d)" % n,
                        "echo LEAK n=%d s=%d i=$&lk ib=$&lkb in=$&lkn" % (n, s)]
        out.append("destroy all")
    return out


def leak_values(log, cell, n, corner, states, vdd):
    """[(state, power)]: VPWR, VPB and VNB, each its voltage times the current it delivers."""
    got = {int(d["s"]): d for d in values(log, "LEAK") if d.get("s") is not None and d.get("n") == n}
    if len(got) != len(states) or any(got[s].get(k) is None for s in got for k in ("i", "ib", "in")):
        raise Bad("%s %s: no operating point for every input state" % (cell, corner["name"]))
    out = []
    for s in range(len(states)):
        d = got[s]
        p = vdd * d["i"] + corner["vpb"] * d["ib"] + corner["vnb"] * d["in"]
        if p < -1e-18:
            raise Bad("%s %s: state %s: the supplies take %.3g W back" % (cell, corner["name"], states[s], -p))
        out.append((states[s], max(p, 0.0)))
    return out


# ---- combinational cells ---------------------------------------------------------------
def char_group(cells, cfg, corner, build, work, lef):
    """Every combinational cell of CELLS (one settling factor `slow`, so one set of
    windows) and every static cell in one ngspice run: one copy per arc, one leakage
    copy per cell.  Returns {cell: result}."""
    vdd = corner["vdd"]
    comb = [x for x in cells if cfg[x]["kind"] == "comb"]
    static = [x for x in cells if cfg[x]["kind"] not in ("comb", "ff")]
    if len(set(cfg[x]["slow"] for x in comb)) > 1:
        raise Bad("group %s mixes settling factors (slow=)" % " ".join(comb))
    nets = {x: vbsim.Netlist(vbsim.pex_path(build, x), x, "vb__" + x) for x in cells}
    deck = header(corner, "%s %s: NLDM tables" % (" ".join(cells), corner["name"]))
    deck += [nets[x].text for x in cells]
    power = {"VGND": "0", "VPB": "vpb", "VNB": "vnb"}
    arcs, ins_of = [], {}
    for cell in comb:
        c = cfg[cell]
        outs = [o for o, _ in c["funcs"]]
        ins = [p for p in pin_order(cell, lef) if p not in outs]
        ins_of[cell] = ins
        for o, f in c["funcs"]:
            for p in ins:
                side, sense = sensitize(f, ins, p)
                if side is not None:
                    arcs.append({"cell": cell, "in": p, "out": o, "side": side,
                                 "sense": sense[0], "meas": sense[1]})
    for k, a in enumerate(arcs):
        nodes = dict(power, VPWR="vp%d" % k)
        nodes[a["in"]] = "in%d" % k
        nodes[a["out"]] = "out%d" % k
        for q, v in a["side"].items():
            nodes[q] = "vdd" if v else "0"
        deck.append("VM%d vdd vp%d 0" % (k, k))
        deck.append("VIN%d in%d 0 0" % (k, k))
        deck.append("CL%d out%d 0 1f" % (k, k))
        deck.append(nets[a["cell"]].inst("XA%d" % k, nodes, "a%d" % k))
    # leakage: one copy per cell, every input state of every cell in the same `op`s, in a
    # run of its own: in the tables' transients (the first run and each refined one) the
    # copies would only add devices to every step
    states, ldeck = {}, header(corner, "%s %s: leakage" % (" ".join(cells), corner["name"]))
    ldeck += [nets[x].text for x in cells]
    for n, cell in enumerate(cells):
        if cell in comb:
            ins = ins_of[cell]
            states[cell] = [{p: (s >> (len(ins) - 1 - i)) & 1 for i, p in enumerate(ins)}
                            for s in range(2 ** len(ins))]
            ldeck += leak_copy(nets[cell], ins, n)
        else:
            states[cell] = [{}]
            ldeck += static_copy(nets[cell], n)
    llog = run_spice(ldeck + [".control"] + leak_ops(cells, states, vdd) + ["quit", ".endc"], work, "leakage")
    deck += bp_sources()
    pts = {}
    if arcs:
        c0 = cfg[comb[0]]
        slews, _ = axes(corner, c0)
        h = vdd / 2
        save = ["save " + " ".join("v(in%d) v(out%d) i(VM%d) i(VIN%d)" % (k, k, k, k)
                                   for k in range(len(arcs)))]

        def times(i, j):
            tr = slews[i] / (HI_TH - LO_TH)
            W = window(corner, c0, slews[i], axes(corner, c0)[1][j])
            td = tr
            return tr, W, td, td + tr + W, td + 2 * tr + 2 * W

        def point(i, j, dt, spans):
            tr, W, td, t1, t2 = times(i, j)
            ctl = []
            for k, a in enumerate(arcs):
                ld = axes(corner, cfg[a["cell"]])[1][j]
                ctl.append("alter @VIN%d[pulse] = [ 0 %g %g %g %g %g %g ]" % (k, vdd, td, tr, tr, W, 4 * t2))
                ctl.append("alter CL%d = %g" % (k, ld))
            if c0["slow"] > 1:      # coarse step (long windows): refine the edges
                spans = spans + input_spans(corner, ((td, td + tr), (t1, t1 + tr)))
            ctl += bp_alter(spans, t2)
            ctl.append("tran %g %g 0 %g" % (dt, t2, dt))
            fields = []
            for k, a in enumerate(arcs):
                pos = a["meas"] == "positive_unate"
                e1, e2 = ("RISE", "FALL") if pos else ("FALL", "RISE")
                m = [("d1", "TRIG v(in%d) VAL=%g RISE=1 TARG v(out%d) VAL=%g %s=1" % (k, h, k, h, e1)),
                     ("d2", "TRIG v(in%d) VAL=%g FALL=1 TARG v(out%d) VAL=%g %s=1" % (k, h, k, h, e2))]
                for nm, e in (("t1", e1), ("t2", e2)):
                    a_, b_ = (LO_TH, HI_TH) if e == "RISE" else (HI_TH, LO_TH)
                    m.append((nm, "TRIG v(out%d) VAL=%g %s=1 TARG v(out%d) VAL=%g %s=1"
                              % (k, a_ * vdd, e, k, b_ * vdd, e)))
                m += [("e1", "INTEG i(VM%d) FROM=%g TO=%g" % (k, td, t1)),
                      ("e2", "INTEG i(VM%d) FROM=%g TO=%g" % (k, t1, t2)),
                      ("i0", "AVG i(VM%d) FROM=0 TO=%g" % (k, td)),
                      ("i1", "AVG i(VM%d) FROM=%g TO=%g" % (k, t1 - 0.1 * W, t1)),
                      ("i2", "AVG i(VM%d) FROM=%g TO=%g" % (k, t2 - 0.1 * W, t2)),
                      ("s1", "FIND v(out%d) AT=%g" % (k, t1 - 0.01 * W)),
                      ("s2", "FIND v(out%d) AT=%g" % (k, t2 - 0.01 * W)),
                      ("q1", "INTEG i(VIN%d) FROM=%g TO=%g" % (k, td, td + tr + 0.5 * W)),
                      ("q2", "INTEG i(VIN%d) FROM=%g TO=%g" % (k, t1, t1 + tr + 0.5 * W))]
                for nm, spec in m:
                    ctl.append("meas tran %s_%d %s" % (nm, k, spec))
                    fields.append("%s_%d=$&%s_%d" % (nm, k, nm, k))
            ctl.append("echo PT i=%d j=%d %s" % (i, j, " ".join(fields)))
            ctl.append("destroy all")
            return ctl

        pts = run_points(deck, save, point, {(i, j): tstep(corner, c0, times(i, j)[4]) for i in range(len(slews))
                                             for j in range(len(LOAD_STEPS))},
                         lambda i, j, pt: [(None if pt.get("d%d_%d" % (n, k)) is None else
                                            times(i, j)[n + 1] + times(i, j)[0] / 2 + pt["d%d_%d" % (n, k)],
                                            pt.get("t%d_%d" % (n, k))) for k in range(len(arcs)) for n in (1, 2)],
                         work, " ".join(comb), corner)
    out = {}
    for n, cell in enumerate(cells):
        leakage = leak_values(llog, cell, n, corner, states[cell], vdd)
        if cell in static:
            out[cell] = {"cell": cell, "kind": cfg[cell]["kind"], "corner": corner["name"], "leakage": leakage}
        else:
            sl_, ld_ = axes(corner, cfg[cell])
            out[cell] = {"cell": cell, "kind": "comb", "corner": corner["name"], "slews": sl_, "loads": ld_,
                         "arcs": [], "leakage": leakage, "pincap": {}}
    if not arcs:
        return out
    for k, a in enumerate(arcs):
        cell, c = a["cell"], cfg[a["cell"]]
        slews, loads = axes(corner, c)
        pos = a["meas"] == "positive_unate"
        T = {n: [[None] * len(loads) for _ in slews] for n in
             ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        cap = {}
        for (i, j), pt in sorted(pts.items()):
            g = lambda n: pt.get("%s_%d" % (n, k))
            for n in ("d1", "d2", "t1", "t2", "e1", "e2", "i0", "i1", "i2", "s1", "s2", "q1", "q2"):
                if g(n) is None:
                    raise Bad("%s %s: arc %s->%s, slew %g, load %g: measurement %s failed"
                              % (cell, corner["name"], a["in"], a["out"], slews[i], loads[j], n))
            ld = loads[j]
            W = window(corner, c, slews[i], ld)
            # settled: the output at the end of each window within 5 % of its rail
            for n, want in (("s1", 1 if pos else 0), ("s2", 0 if pos else 1)):
                if abs(g(n) - want * vdd) > 0.05 * vdd:
                    raise Bad("%s %s: arc %s->%s, slew %g, load %g: output not settled (%.3f V)"
                              % (cell, corner["name"], a["in"], a["out"], slews[i], ld, g(n)))
            tr = slews[i] / (HI_TH - LO_TH)
            # each window starts with the input edge and lasts tr + W
            E1 = edge_energy(vdd, g("e1"), g("i0"), g("i1"), tr / 2, tr / 2 + W)
            E2 = edge_energy(vdd, g("e2"), g("i1"), g("i2"), tr / 2, tr / 2 + W)
            r_, f_ = ("d1", "d2") if pos else ("d2", "d1")
            T["cell_rise"][i][j] = g(r_)
            T["cell_fall"][i][j] = g(f_)
            T["rise_transition"][i][j] = g("t1" if pos else "t2")
            T["fall_transition"][i][j] = g("t2" if pos else "t1")
            Er, Ef = (E1, E2) if pos else (E2, E1)
            # internal energy: the output rise less the energy the load takes (C VDD^2)
            T["rise_power"][i][j] = Er - ld * vdd * vdd
            T["fall_power"][i][j] = Ef
            if j == 0 and i == 2:
                cap = {"rise": abs(g("q1")) / vdd, "fall": abs(g("q2")) / vdd}
        out[cell]["arcs"].append(dict(a, tables=T))
        out[cell]["pincap"].setdefault(a["in"], cap)
    return out


# ---- the flop --------------------------------------------------------------------------
def ff_nodes(k, pre):
    return {"VGND": "0", "VPB": "vpb", "VNB": "vnb", "VPWR": "%svp%d" % (pre, k),
            "D": "%sd%d" % (pre, k), "CLK": "%sc%d" % (pre, k), "RESET_B": "%sr%d" % (pre, k),
            "Q": "%sq%d" % (pre, k)}


def pwl(pts):
    return "PWL(" + " ".join("%.6g %.6g" % p for p in pts) + ")"


def char_ff(cell, c, corner, build, work, lef):
    vdd, h = corner["vdd"], corner["vdd"] / 2
    net = vbsim.Netlist(vbsim.pex_path(build, cell), cell, "vb__" + cell)
    slews, loads = axes(corner, c)
    fast = corner["step"]        # edge of the signals that are not timed
    deck = header(corner, "%s %s: NLDM tables" % (cell, corner["name"])) + [net.text]
    # k=0: CLK -> Q (capture 1, then 0); k=1: RESET_B -> Q (clear after capturing 1)
    for k in range(2):
        deck += ["VM%d vdd vp%d 0" % (k, k), "VC%d c%d 0 0" % (k, k), "VD%d d%d 0 0" % (k, k),
                 "VR%d r%d 0 0" % (k, k), "CL%d q%d 0 1f" % (k, k),
                 net.inst("XA%d" % k, ff_nodes(k, ""), "a%d" % k)]
    states = [{"CLK": (s >> 2) & 1, "D": (s >> 1) & 1, "RESET_B": s & 1} for s in range(8)]
    ldeck = header(corner, "%s %s: leakage" % (cell, corner["name"])) + [net.text]
    ldeck += leak_copy(net, ["CLK", "D", "RESET_B"], 0)
    llog = run_spice(ldeck + [".control"] + leak_ops([cell], {cell: states}, vdd) + ["quit", ".endc"],
                     work, "leakage")
    deck += bp_sources()
    save = ["save v(c0) v(q0) v(r1) v(q1) i(VM0) i(VM1) i(VC0) i(VR1) i(VD0) i(VD1)"]

    def times(i, j):
        tr = slews[i] / (HI_TH - LO_TH)
        W = window(corner, c, slews[i], loads[j])
        T1 = W                         # first CLK edge starts (capture 1)
        T2 = T1 + tr + 2.5 * W         # second CLK edge starts (capture 0)
        return tr, W, T1, T2, T2 + tr + W

    def edges(i, j, pt):
        """Q's rise and fall after CLK and its fall after RESET_B: (50 % time, 20-80 % time)."""
        tr, _, T1, T2, _ = times(i, j)
        return [(None if pt.get(d) is None else t + tr / 2 + pt[d], pt.get(w))
                for d, w, t in (("dr", "tr", T1), ("df", "tf", T2), ("dc", "tc", T2))]

    def point(i, j, dt, spans):
        ld = loads[j]
        tr, W, T1, T2, tend = times(i, j)
        ctl = []
        # k0: RESET_B pulse at the start; CLK high for one window W after its first
        # edge (the flop settles: the Q rise's energy ends there); D 1 until CLK has
        # fallen, then 0
        ctl.append("alter @VR0[pwl] = [ 0 0 %g 0 %g %g ]" % (0.3 * W, 0.3 * W + fast, vdd))
        ctl.append("alter @VD0[pwl] = [ 0 %g %g %g %g 0 ]" % (vdd, T1 + tr + 1.5 * W, vdd, T1 + tr + 1.5 * W + fast))
        ctl.append("alter @VC0[pwl] = [ 0 0 %g 0 %g %g %g %g %g 0 %g 0 %g %g ]" % (
            T1, T1 + tr, vdd, T1 + tr + W, vdd, T1 + tr + W + fast, T2, T2 + tr, vdd))
        # k1: D rises (CLK low) at W / 4, one fast CLK edge captures it, RESET_B falls
        # at T2 with the slew
        ctl.append("alter @VD1[pwl] = [ 0 0 %g 0 %g %g ]" % (0.25 * W, 0.25 * W + fast, vdd))
        ctl.append("alter @VC1[pwl] = [ 0 0 %g 0 %g %g ]" % (T1, T1 + fast, vdd))
        ctl.append("alter @VR1[pwl] = [ 0 %g %g %g %g 0 ]" % (vdd, T2, vdd, T2 + tr))
        ctl += ["alter CL0 = %g" % ld, "alter CL1 = %g" % ld]
        ctl += bp_alter(spans, tend)
        ctl.append("tran %g %g 0 %g" % (dt, tend, dt))
        m = [("dr", "TRIG v(c0) VAL=%g RISE=1 TARG v(q0) VAL=%g RISE=1" % (h, h)),
             ("df", "TRIG v(c0) VAL=%g RISE=2 TARG v(q0) VAL=%g FALL=1" % (h, h)),
             ("tr", "TRIG v(q0) VAL=%g RISE=1 TARG v(q0) VAL=%g RISE=1" % (LO_TH * vdd, HI_TH * vdd)),
             ("tf", "TRIG v(q0) VAL=%g FALL=1 TARG v(q0) VAL=%g FALL=1" % (HI_TH * vdd, LO_TH * vdd)),
             # the Q rise's energy ends before CLK falls (at T1 + tr + W): the
             # falling clock's own energy is not the CLK -> Q arc's
             ("er", "INTEG i(VM0) FROM=%g TO=%g" % (T1, T1 + tr + 0.99 * W)),
             ("ef", "INTEG i(VM0) FROM=%g TO=%g" % (T2, tend)),
             ("i0r", "AVG i(VM0) FROM=%g TO=%g" % (T1 - 0.1 * W, T1)),
             ("ir", "AVG i(VM0) FROM=%g TO=%g" % (T1 + tr + 0.89 * W, T1 + tr + 0.99 * W)),
             ("i0f", "AVG i(VM0) FROM=%g TO=%g" % (T2 - 0.1 * W, T2)),
             ("if", "AVG i(VM0) FROM=%g TO=%g" % (tend - 0.1 * W, tend)),
             ("s1", "FIND v(q0) AT=%g" % (T1 + tr + 0.99 * W)),
             ("s2", "FIND v(q0) AT=%g" % (tend - 0.01 * W)),
             ("qc", "INTEG i(VC0) FROM=%g TO=%g" % (T1, T1 + tr + 0.5 * W)),
             ("dc", "TRIG v(r1) VAL=%g FALL=1 TARG v(q1) VAL=%g FALL=1" % (h, h)),
             ("tc", "TRIG v(q1) VAL=%g FALL=1 TARG v(q1) VAL=%g FALL=1" % (HI_TH * vdd, LO_TH * vdd)),
             ("ec", "INTEG i(VM1) FROM=%g TO=%g" % (T2, tend)),
             ("i0c", "AVG i(VM1) FROM=%g TO=%g" % (T2 - 0.1 * W, T2)),
             ("ic", "AVG i(VM1) FROM=%g TO=%g" % (tend - 0.1 * W, tend)),
             ("s3", "FIND v(q1) AT=%g" % (T2 - 0.01 * W)),
             ("s4", "FIND v(q1) AT=%g" % (tend - 0.01 * W)),
             ("qr", "INTEG i(VR1) FROM=%g TO=%g" % (T2, T2 + tr + 0.5 * W)),
             # D's charge with CLK low (the master latch open to D: the larger load;
             # with CLK high D sees about a fifth of it)
             ("qdr", "INTEG i(VD1) FROM=%g TO=%g" % (0.25 * W, 0.75 * W + fast)),
             ("qdf", "INTEG i(VD0) FROM=%g TO=%g" % (T1 + tr + 1.5 * W, T1 + tr + 2 * W + fast))]
        fields = []
        for nm, spec in m:
            ctl.append("meas tran %s %s" % (nm, spec))
            fields.append("%s=$&%s" % (nm, nm))
        ctl.append("echo PT i=%d j=%d %s" % (i, j, " ".join(fields)))
        ctl.append("destroy all")
        return ctl

    pts = run_points(deck, save, point, {(i, j): tstep(corner, c, times(i, j)[4])
                                          for i in range(len(slews)) for j in range(len(loads))},
                     edges, work, cell, corner)
    leakage = leak_values(llog, cell, 0, corner, states, vdd)
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    Tq = {n: [[None] * len(loads) for _ in slews] for n in names}
    Tc = {n: [[None] * len(loads) for _ in slews] for n in ("cell_fall", "fall_transition", "fall_power")}
    pincap = {}
    for (i, j), pt in sorted(pts.items()):
        for n, v in pt.items():
            if v is None:
                raise Bad("%s %s: slew %g, load %g: measurement %s failed"
                          % (cell, corner["name"], slews[i], loads[j], n))
        ld = loads[j]
        tr = slews[i] / (HI_TH - LO_TH)
        W = window(corner, c, slews[i], ld)
        for n, want in (("s1", 1), ("s2", 0), ("s3", 1), ("s4", 0)):
            if abs(pt[n] - want * vdd) > 0.05 * vdd:
                raise Bad("%s %s: slew %g, load %g: Q not settled (%s %.3f V)"
                          % (cell, corner["name"], slews[i], ld, n, pt[n]))
        Tq["cell_rise"][i][j], Tq["cell_fall"][i][j] = pt["dr"], pt["df"]
        Tq["rise_transition"][i][j], Tq["fall_transition"][i][j] = pt["tr"], pt["tf"]
        Tq["rise_power"][i][j] = edge_energy(vdd, pt["er"], pt["i0r"], pt["ir"], tr / 2, tr / 2 + 0.99 * W) \
            - ld * vdd * vdd
        Tq["fall_power"][i][j] = edge_energy(vdd, pt["ef"], pt["i0f"], pt["if"], tr / 2, tr / 2 + W)
        Tc["cell_fall"][i][j], Tc["fall_transition"][i][j] = pt["dc"], pt["tc"]
        Tc["fall_power"][i][j] = edge_energy(vdd, pt["ec"], pt["i0c"], pt["ic"], tr / 2, tr / 2 + W)
        if i == 2 and j == 0:
            pincap["CLK"] = {"rise": abs(pt["qc"]) / vdd, "fall": abs(pt["qc"]) / vdd}
            pincap["RESET_B"] = {"rise": abs(pt["qr"]) / vdd, "fall": abs(pt["qr"]) / vdd}
            pincap["D"] = {"rise": abs(pt["qdr"]) / vdd, "fall": abs(pt["qdf"]) / vdd}
    # CLK -> Q at the least load, every slew: the constraint runs' time unit
    dq = [Tq[n][i][0] for n in ("cell_rise", "cell_fall") for i in range(len(slews))]
    cons = constraints(cell, c, corner, net, work, pincap, dq)
    return {"cell": cell, "kind": "ff", "corner": corner["name"], "slews": slews, "loads": loads,
            "leakage": leakage, "pincap": pincap, "clkq": Tq, "clear": Tc, "constraints": cons}


CONS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal")
BISECT = 12     # halvings of 2 W: 0.7 ps at tt_025C_1v80 (7 left 22 ps, coarser than the
                # entries themselves)
READ_U = 3      # Q read 3 time units after the test edge (char/resim.py reads it there too)
CONS_NPTS = 450 # transient steps per time unit
PUSH = 0.10     # an entry's edge may lengthen CLK -> Q by this much over its value with the
                # edge far from the clock (the field's push-out criterion)
GLITCH = 0.10   # ... and a removal's release may move Q by this much of VDD


def constraints(cell, c, corner, net, work, pincap, dq):
    """Setup/hold on D, recovery/removal on RESET_B, against the CLK rising edge, at the
    third table slew (both pins) and the first load.  One copy of the flop per
    constraint, all in one ngspice run per step: first the offset +W (far from the clock:
    each copy's reference CLK -> Q; all must pass), then -W (all must fail), then BISECT
    halvings.  An entry is where the flop still keeps the promise its CLK -> Q table
    makes, not where it only just decides: a copy passes when Q ends within 10 % of VDD of
    the value the check wants, read READ_U time units U after the test edge's 50 % point
    (U = 3 x the slowest CLK -> Q at the least load DQ, or the slew if longer), and
    reaches it (its last 50 % crossing) no more than PUSH later than the reference (setup,
    hold, recovery; Q switches in each); removal passes when Q, cleared, stays within
    GLITCH x VDD of 0 throughout.  Near the capture boundary CLK -> Q grows without
    bound (at tt_025C_1v80 a D rise 35 ps after CLK is taken 0.50 ns after it, 0.36 ns
    with D early; 38.0 ps after, 0.82 ns; 38.1 ps after, not within 3 ns), so a boundary is no entry a path can be
    timed with.  The entry's edge is the D edge it bounds, as Liberty reads it
    (rise_constraint: D rising): setup_rise times a D rise before CLK (Q, at 0, must take
    the 1), hold_rise a D rise after CLK (Q, at 1, must take the 0 D had at the edge)."""
    vdd = corner["vdd"]
    slews, loads = axes(corner, c)
    sl = slews[2]
    tr = sl / (HI_TH - LO_TH)
    W = window(corner, c, sl, loads[0])
    fast = corner["step"]
    T0, T1 = W, 3 * W                 # CLK rising edges: prepare, test (ramps start there)
    tc = T1 + tr / 2                  # the test edge's 50 % point
    U = 3 * max(max(dq), sl)
    tread = tc + READ_U * U
    tend = tread + 0.01 * W
    # the step: U / CONS_NPTS (at tt_025C_0v90 a step of a settling window's 2 W / 300,
    # 0.47 ns, moved the hold boundary by 7 ps)
    dt = U / CONS_NPTS
    clk = pwl([(0, 0), (T0, 0), (T0 + tr, vdd), (T0 + tr + W * 0.8, vdd),
               (T0 + 2 * tr + W * 0.8, 0), (T1, 0), (T1 + tr, vdd)])
    rel = [(0, 0), (0.3 * W, 0), (0.3 * W + fast, vdd)]      # clear released at the start

    def copy(name, x):
        """(D points, RESET_B points, the value Q must end with) of one copy at offset x."""
        if name.startswith(("setup", "hold")):
            edge = 1 if name.endswith("rise") else 0     # D's value after the timed edge
            # v: the value D has at the clock edge, which Q must end with; Q holds 1 - v
            # before it (the prepare edge took it), so Q switches in every copy
            v = edge if name.startswith("setup") else 1 - edge
            if name.startswith("setup"):
                d = [(0, 1 - v), (tc - x - tr / 2, 1 - v), (tc - x + tr / 2, v)]
            else:
                d = [(0, 1 - v), (T0 + tr + 0.5 * W, 1 - v), (T0 + tr + 0.5 * W + fast, v),
                     (tc + x - tr / 2, v), (tc + x + tr / 2, 1 - v)]
            return [(t, lv * vdd) for t, lv in d], rel, v
        t = tc - x if name == "recovery" else tc + x
        return [(0, vdd), (tend, vdd)], [(0, 0), (t - tr / 2, 0), (t + tr / 2, vdd)], \
            1 if name == "recovery" else 0

    deck = header(corner, "%s %s: constraints" % (cell, corner["name"])) + [net.text, "VCLK clk 0 " + clk]
    for k in range(len(CONS)):
        nodes = ff_nodes(k, "")
        nodes["CLK"] = "clk"
        nodes["VPWR"] = "vdd"
        deck += ["CL%d q%d 0 %g" % (k, k, loads[0]), net.inst("XF%d" % k, nodes, "f%d" % k)]

    def step(xs, tag):
        """Per copy (Q at the read, Q's last 50 % crossing less tc or None, Q's largest
        distance from 0 after tc) for the offsets XS."""
        src = []
        for k, (name, x) in enumerate(zip(CONS, xs)):
            d, rb, _ = copy(name, x)
            src += ["VD%d d%d 0 %s" % (k, k, pwl(clean(d))), "VR%d r%d 0 %s" % (k, k, pwl(clean(rb)))]
        run = os.path.join(work, "constraints")
        ctl = [".control", "set wr_singlescale", "set wr_vecnames", "tran %g %g" % (dt, tend),
               "wrdata q.txt " + " ".join("v(q%d)" % k for k in range(len(CONS))), "quit", ".endc"]
        run_spice(deck + src + ctl, run, tag)
        w = vbsim.read_wrdata(os.path.join(run, "q.txt"))
        ts, out = w["time"], []
        for k in range(len(CONS)):
            q = w["v(q%d)" % k]
            after = [n for n, t in enumerate(ts) if t >= tc]
            cross = None
            for n in after[1:]:
                if (q[n - 1] - vdd / 2) * (q[n] - vdd / 2) <= 0 and q[n - 1] != q[n]:
                    cross = ts[n - 1] + (ts[n] - ts[n - 1]) * (vdd / 2 - q[n - 1]) / (q[n] - q[n - 1]) - tc
            out.append((q[-1], cross, max(abs(q[n]) for n in after)))
        return out

    def passes(k, got, ref):
        name, (qend, cross, peak) = CONS[k], got[k]
        want = copy(name, 0)[2]
        if name == "removal":
            return peak < GLITCH * vdd
        return abs(qend - want * vdd) < 0.1 * vdd and cross is not None and cross <= (1 + PUSH) * ref[k][1]

    far = step([W] * len(CONS), "far")
    ref = far
    hi, lo = [W] * len(CONS), [-W] * len(CONS)
    near = step(lo, "near")
    for k, name in enumerate(CONS):
        if not passes(k, far, ref):
            raise Bad("%s %s: %s fails at offset +%.3g s" % (cell, corner["name"], name, W))
        if passes(k, near, ref):
            raise Bad("%s %s: %s passes at offset -%.3g s" % (cell, corner["name"], name, W))
    for n in range(BISECT):
        mid = [(a + b) / 2 for a, b in zip(lo, hi)]
        got = step(mid, "step%d" % n)
        for k in range(len(CONS)):
            if passes(k, got, ref):
                hi[k] = mid[k]
            else:
                lo[k] = mid[k]
    return dict(zip(CONS, hi))


def clean(pts):
    out = []
    for t, v in sorted(pts):
        t = max(t, 0.0)
        if out and t <= out[-1][0]:
            t = out[-1][0] + 1e-15
        out.append((t, v))
    return out


# ---- Liberty ---------------------------------------------------------------------------
def num(x):
    if x == 0:
        return "0"
    return "%.*g" % (DIGITS, x)


def table(name, tmpl, slews, loads, T, tscale, indent):
    p = " " * indent
    rows = ", \\\n".join(p + "  \"" + ", ".join(num(v * tscale) for v in row) + "\"" for row in T)
    return [p + "%s (%s) {" % (name, tmpl),
            p + "  index_1 (\"%s\");" % ", ".join(num(s * 1e9) for s in slews),
            p + "  index_2 (\"%s\");" % ", ".join(num(l * 1e12) for l in loads),
            p + "  values ( \\", rows + " \\", p + "  );", p + "}"]


def when(st):
    return "&".join(("%s" if v else "!%s") % p for p, v in st.items())


def pg_lines(pins):
    out = []
    types = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    for p in ("VPWR", "VGND", "VPB", "VNB"):
        if p in pins:
            out += ["    pg_pin (%s) {" % p, "      voltage_name : %s;" % p,
                    "      pg_type : %s;" % types[p], "    }"]
    return out


def related(pins):
    out = ["      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
    bias = [p for p in ("VPB", "VNB") if p in pins]
    if bias:
        out.append("      related_bias_pin : \"%s\";" % " ".join(bias))
    return out


def cell_lib(res, c, corner, lef):
    cell = res["cell"]
    w, hgt, lpins = lef[cell]
    pins = [p for p, _, _ in lpins]
    L = ["  cell (vb__%s) {" % cell, "    area : %s;" % num(w * hgt)]
    if c["kind"] == "phys":
        L.append("    dont_use : true;")
    if c["ternary"]:
        L.append("    /* ternary cell: binary-compatible arcs only (inputs 0 / VDD); its 0.9 V level is not in Liberty */")
    if c["schmitt"]:
        L.append("    /* Schmitt cell: output %s follows the upper input threshold VT+, output %s the lower VT- */"
                 % (("fall", "rise") if c["funcs"][0][1].startswith("!") else ("rise", "fall")))
    lk = res["leakage"]
    L.append("    cell_leakage_power : %s;" % num(sum(v for _, v in lk) / len(lk) * 1e9))
    if len(lk) > 1:
        for st, v in lk:
            L += ["    leakage_power () {", "      when : \"%s\";" % when(st),
                  "      value : %s;" % num(v * 1e9), "    }"]
    L += pg_lines(pins)
    if c["kind"] == "ff":
        L += ["    ff (IQ, IQN) {", "      clocked_on : \"CLK\";", "      next_state : \"D\";",
              "      clear : \"!RESET_B\";", "    }"]
    if c["kind"] == "tie":
        for p, f in (("HI", "1"), ("LO", "0")):
            if p in pins:
                L += ["    pin (%s) {" % p, "      direction : output;", "      function : \"%s\";" % f]
                L += related(pins) + ["    }"]
    if c["kind"] == "comb":
        outs = [o for o, _ in c["funcs"]]
        for p in [q for q, use, d in lpins if use == "SIGNAL" and d == "INPUT"]:
            cp = res["pincap"].get(p)
            if cp is None:                 # STA would read the default, 0 pF
                raise Bad("%s %s: no capacitance measured for input %s" % (cell, corner["name"], p))
            L += ["    pin (%s) {" % p, "      direction : input;"] + related(pins)
            L += ["      capacitance : %s;" % num((cp["rise"] + cp["fall"]) / 2 * 1e12),
                  "      rise_capacitance : %s;" % num(cp["rise"] * 1e12),
                  "      fall_capacitance : %s;" % num(cp["fall"] * 1e12), "    }"]
        for o, f in c["funcs"]:
            L += ["    pin (%s) {" % o, "      direction : output;", "      function : \"%s\";" % f]
            L += related(pins)
            L.append("      max_capacitance : %s;" % num(res["loads"][-1] * 1e12))
            for a in [a for a in res["arcs"] if a["out"] == o]:
                T = a["tables"]
                L += ["      timing () {", "        related_pin : \"%s\";" % a["in"],
                      "        timing_sense : %s;" % a["sense"], "        timing_type : combinational;"]
                for n in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    L += table(n, "delay_5x5", res["slews"], res["loads"], T[n], 1e9, 8)
                L.append("      }")
            for a in [a for a in res["arcs"] if a["out"] == o]:
                T = a["tables"]
                L += ["      internal_power () {", "        related_pin : \"%s\";" % a["in"]]
                L += table("rise_power", "power_5x5", res["slews"], res["loads"], T["rise_power"], 1e12, 8)
                L += table("fall_power", "power_5x5", res["slews"], res["loads"], T["fall_power"], 1e12, 8)
                L.append("      }")
            L.append("    }")
    if c["kind"] == "ff":
        cons = res["constraints"]
        for p in ("CLK", "D", "RESET_B"):
            L += ["    pin (%s) {" % p, "      direction : input;"] + related(pins)
            if p == "CLK":
                L.append("      clock : true;")
            cp = res["pincap"].get(p)
            if cp is None:                 # STA would read the default, 0 pF
                raise Bad("%s %s: no capacitance measured for input %s" % (cell, corner["name"], p))
            L += ["      capacitance : %s;" % num((cp["rise"] + cp["fall"]) / 2 * 1e12)]
            if p == "D":
                for typ, a, b in (("setup_rising", "setup_rise", "setup_fall"), ("hold_rising", "hold_rise", "hold_fall")):
                    L += ["      timing () {", "        related_pin : \"CLK\";", "        timing_type : %s;" % typ,
                          "        rise_constraint (scalar) {", "          values (\"%s\");" % num(cons[a] * 1e9),
                          "        }", "        fall_constraint (scalar) {",
                          "          values (\"%s\");" % num(cons[b] * 1e9), "        }", "      }"]
            if p == "RESET_B":
                for typ, a in (("recovery_rising", "recovery"), ("removal_rising", "removal")):
                    L += ["      timing () {", "        related_pin : \"CLK\";", "        timing_type : %s;" % typ,
                          "        rise_constraint (scalar) {", "          values (\"%s\");" % num(cons[a] * 1e9),
                          "        }", "      }"]
            L.append("    }")
        Tq, Tc = res["clkq"], res["clear"]
        L += ["    pin (Q) {", "      direction : output;", "      function : \"IQ\";"] + related(pins)
        L.append("      max_capacitance : %s;" % num(res["loads"][-1] * 1e12))
        L += ["      timing () {", "        related_pin : \"CLK\";", "        timing_sense : non_unate;",
              "        timing_type : rising_edge;"]
        for n in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            L += table(n, "delay_5x5", res["slews"], res["loads"], Tq[n], 1e9, 8)
        L += ["      }", "      timing () {", "        related_pin : \"RESET_B\";",
              "        timing_sense : positive_unate;", "        timing_type : clear;"]
        for n in ("cell_fall", "fall_transition"):
            L += table(n, "delay_5x5", res["slews"], res["loads"], Tc[n], 1e9, 8)
        L += ["      }", "      internal_power () {", "        related_pin : \"CLK\";"]
        L += table("rise_power", "power_5x5", res["slews"], res["loads"], Tq["rise_power"], 1e12, 8)
        L += table("fall_power", "power_5x5", res["slews"], res["loads"], Tq["fall_power"], 1e12, 8)
        L += ["      }", "      internal_power () {", "        related_pin : \"RESET_B\";"]
        L += table("fall_power", "power_5x5", res["slews"], res["loads"], Tc["fall_power"], 1e12, 8)
        L += ["      }", "    }"]
    L.append("  }")
    return "\n".join(L) + "\n"


def lib_header(corner):
    name = corner["name"]
    vdd = corner["vdd"]
    slews, loads = axes(corner, {"drive": 1})
    H = """/* vibiasrings, corner %(name)s: model section %(model)s, %(temp)g C, VPWR %(vdd)g V,
   VGND 0 V, VPB %(vpb)g V, VNB %(vnb)g V.
   Generated by `make lib` (char/char.py, ngspice on Magic's flat R+C extraction of each
   cell); do not edit.  Slews 20-80 %% of VPWR, delays 50 %% to 50 %%, ideal-ramp inputs.
   Tables: index_1 input slew (ns), index_2 output load (pF); the load axis is scaled by
   each cell's drive (char/cells.cfg).
   internal_power: energy (pJ) drawn from VPWR per output transition, less each state's
   standing current (the old state's until the input's 50 %% point, the new state's
   after it, each the mean over a settled stretch) and less C_load * VDD^2 for an output
   rise (OpenSTA adds 1/2 C VDD^2 per transition as switching energy).  Each arc's input
   rises from the DC operating point and falls one settled window later (an edge's
   energy depends on the edge before it: inner nodes keep their charge).
   Leakage per input state (nW) from a DC operating point: the power VPWR, VPB and VNB
   deliver (each its voltage times its current: the body pins' junction current
   included); cell_leakage_power is their mean.
   Schmitt cells (vb__schmitt_inv_1, vb__schmitt_buf_1): one table per edge; the edge
   switched by a rising input follows the upper threshold VT+, the other the lower VT-.
   Ternary cells (vb__sti_1, vb__pti_1, vb__nti_1, vb__sti_lvt_1): binary-compatible arcs
   only (input at 0 V or VPWR); their 0.9 V middle level is not described here.
   dfrtp_1: setup/hold/recovery/removal are scalars at slew %(cs)s ns and the least
   load, bisected (%(bisect)d halvings from +/- one settling window).  An entry keeps
   the promise of the CLK -> Q table, not only the capture: setup, the latest D edge
   before CLK that Q takes no more than %(push)d %% later than with D early; hold, the
   earliest D edge after CLK that Q keeps out, taking the value D had at the clock no
   more than %(push)d %% late; recovery, as setup for RESET_B's release (Q takes D's 1);
   removal, the earliest release after CLK that leaves Q, cleared, within %(glitch)d %% of
   VDD of 0.  Q is read %(nread)d x the slowest CLK -> Q at the least load, or the slew
   if longer, after the CLK edge.  rise_constraint bounds a rising D, fall_constraint a
   falling D.
   Bias pins: VPB (pg_type nwell) and VNB (pg_type pwell) are related_bias_pin of every
   signal pin; they are driven apart from VPWR/VGND only through tapbias cells. */
library (vibiasrings__%(name)s) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  revision : 1.0;
  nom_process : 1.0;
  nom_temperature : %(temp)g;
  nom_voltage : %(vdd)g;
  operating_conditions (%(name)s) {
    process : 1.0;
    temperature : %(temp)g;
    voltage : %(vdd)g;
  }
  default_operating_conditions : %(name)s;
  voltage_map (VPWR, %(vdd)g);
  voltage_map (VGND, 0);
  voltage_map (VPB, %(vpb)g);
  voltage_map (VNB, %(vnb)g);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : %(maxtr)s;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("%(i1)s");
    index_2 ("%(i2)s");
  }
  power_lut_template (power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("%(i1)s");
    index_2 ("%(i2)s");
  }
""" % dict(name=name, model=corner["model"], temp=corner["temp"], vdd=vdd, vpb=corner["vpb"],
           vnb=corner["vnb"], cs=num(slews[2] * 1e9), bisect=BISECT, push=round(PUSH * 100), glitch=round(GLITCH * 100),
           nread=3 * READ_U, maxtr=num(slews[-1] * 1e9),
           i1=", ".join(num(s * 1e9) for s in slews), i2=", ".join(num(l * 1e12) for l in loads))
    return H


# ---- commands ---------------------------------------------------------------------------
def groups(cname):
    """[(group, [cells])] of a corner: one ngspice run each.  ff: the flop; sN: the
    combinational cells with slow=N (one set of settling windows); the cells without
    arcs join the group of the smallest N (or 'static' if there is none)."""
    cfg = cells_cfg()
    cells = corners_cfg()[cname]["cells"]
    out = {}
    for x in cells:
        k = cfg[x]["kind"]
        if k == "ff":
            out.setdefault("ff", []).append(x)
        elif k == "comb":
            out.setdefault("s%g" % cfg[x]["slow"], []).append(x)
    comb = sorted((g for g in out if g != "ff"), key=lambda g: float(g[1:]))
    static = [x for x in cells if cfg[x]["kind"] not in ("comb", "ff")]
    if static:
        out.setdefault(comb[0] if comb else "static", []).extend(static)
    order = comb + ["ff"] + ["static"]
    return [(g, out[g]) for g in order if g in out]


def all_groups():
    return [(cn, g, cells) for cn in corners_cfg() for g, cells in groups(cn)]


def cmd_group(cname, group, build):
    cfg = cells_cfg()
    cors = corners_cfg()
    if cname not in cors:
        raise Bad("unknown corner '%s' (char/corners.cfg has %s)" % (cname, " ".join(cors)))
    corner = cors[cname]
    gs = dict(groups(cname))
    if group not in gs:
        raise Bad("corner %s has no group '%s' (it has %s)" % (cname, group, " ".join(gs)))
    cells = gs[group]
    every = all_groups()
    n = [(a, b) for a, b, _ in every].index((cname, group)) + 1
    print("char [%d/%d] %s %s: %s" % (n, len(every), cname, group, " ".join(cells)), flush=True)
    lef = lef_cells(build)
    for cell in cells:
        if cell not in lef:
            raise Bad("%s/lef/vibiasrings.lef has no macro vb__%s" % (build, cell))
    outdir = os.path.join(build, "char", cname)
    work = os.path.join(outdir, group)
    os.makedirs(work, exist_ok=True)
    if group == "ff":
        res = {x: char_ff(x, cfg[x], corner, build, work, lef) for x in cells}
    else:
        res = char_group(cells, cfg, corner, build, work, lef)
    for cell in cells:
        text = cell_lib(res[cell], cfg[cell], corner, lef)
        for ext, data in ((".json", json.dumps(res[cell], indent=1)), (".lib", text)):
            tmp = os.path.join(outdir, cell + ext + ".tmp")
            with open(tmp, "w") as f:
                f.write(data)
            os.replace(tmp, os.path.join(outdir, cell + ext))


def cmd_lib(cname, build, out):
    cors = corners_cfg()
    if cname not in cors:
        raise Bad("unknown corner '%s' (char/corners.cfg has %s)" % (cname, " ".join(cors)))
    corner = cors[cname]
    parts = []
    for cell in corner["cells"]:
        p = os.path.join(build, "char", cname, cell + ".lib")
        if not os.path.exists(p):
            raise Bad("no %s (run make lib)" % p)
        parts.append(open(p).read())
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out + ".tmp", "w") as f:
        f.write(lib_header(corner) + "".join(parts) + "}\n")
    os.replace(out + ".tmp", out)
    print("lib %s: %d cells" % (out, len(parts)))


def main(argv):
    try:
        if len(argv) == 4 and argv[0] == "group":
            cmd_group(argv[1], argv[2], argv[3])
        elif len(argv) == 4 and argv[0] == "lib":
            cmd_lib(argv[1], argv[2], argv[3])
        elif len(argv) == 1 and argv[0] == "groups":
            for cn, g, cells in all_groups():
                print(cn, g, " ".join(cells))
        else:
            die("usage: char.py group CORNER GROUP BUILD | lib CORNER BUILD OUT | groups")
    except (Bad, vbsim.Bad, vbsim.Fail) as e:
        die(str(e))


if __name__ == "__main__":
    main(sys.argv[1:])
