#!/usr/bin/env python3
"""The extraction check of make test (issue 17): two gates on every simulated netlist.

  python3 verify/capcheck.py complete DESIGN BUILD [--macros "M1 M2 ..."]
  python3 verify/capcheck.py estimate DESIGN BUILD [--macros "M1 M2 ..."]
  python3 verify/capcheck.py damage CASE BUILD [--macros "..."]   (tests/cases/pexdamage/CASE.txt)

DESIGN: a cell of cells/cells.list, cells/array.list or cells/bd.list, a kit cell
(hd_inv_1, hd_nand2_1) or a test-structure macro named in --macros.  Each run prints one
line, PASS or FAIL, naming the worst net, its numbers and the limit, and writes its
table to BUILD/capcheck/<check>/<design>/table.txt.  Bad input (unknown design, missing
netlist or layout) stops with a one-line error.

pex-complete  every net's total capacitance (every capacitor on the net or any of its
              subnodes N, N.nK, N.tK; unlabelled a_x_y# -> a_x_y.tK; coupling counted at
              both ends) in the R+C netlist X.spice equals the C-only netlist X.c.spice of
              the same extraction within LIMIT_COMPLETE; a net missing from the R+C
              netlist or with nothing there is named as dropped.  Cells extracted C-only
              (no devices: no R+C netlist) are said to be so and skipped.
pex-estimate  every net's total in the C-only netlist lies within the band (BAND_LOW,
              BAND_HIGH) of the layout estimate of verify/capest.py (area, fringe and
              sidewall capacitance of the net's conductors with the coefficients of the
              kit's Magic tech file; device capacitance left out).  Nets are matched by
              label (cells: the layout's labels; macros: their NAME.pins, as the
              extraction puts back) and, for Magic's generated names <plane>_<x>_<y>#, by
              the net on that plane at that point.  A net of the netlist that is not in
              the layout, a layout net with capacitance that the netlist lacks, and two
              netlist nets that are one in the layout fail too.

The band: over the 1077 nets of every cell, the two kit cells and every macro,
extracted/estimate runs from -3.7 % (ring_inv_1 VGND) to +7.1 % (buf_8 VPB), median
+0.3 %, 95th percentile +3.5 %, but for two outputs where Magic 8.3.629 adds fringe
capacitance to the nwell under a diffusion of the net itself (an li1 edge that is a
contact's edge is not shielded by the diffusion below it): sti_1 Y +11.3 %, sti_lvt_1 Y
+16.7 %.  The old ground-only set-up (no coupling) comes out 21-52 % low on at least one
net of every cell but tap (inv_1: A -20 %, Y -28 %, VPB -36 %), so the lower edge -10 %
catches it with room on both sides; the upper edge +20 % holds the two outputs above.
No absolute floor: the smallest net (11 aF, hd_nand2_1's internal node) is within 2 %.
"""
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMIT_COMPLETE = 0.03
BAND_LOW, BAND_HIGH = -0.10, 0.20
MISSING_FLOOR = 0.001     # fF: a layout net with at least this much must be in the netlist
KIT = {"hd_inv_1": "sky130_fd_sc_hd__inv_1", "hd_nand2_1": "sky130_fd_sc_hd__nand2_1"}
KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
TECH = "sky130A/libs.tech/magic/sky130A.tech"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
UNIT = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}   # -> fF


class Bad(Exception):
    """Bad input: one-line error, exit 2."""


def band_text():
    return "band %d..+%d %%" % (round(BAND_LOW * 100), round(BAND_HIGH * 100))


def fmt(v):
    return ("%.4f" if abs(v) < 0.1 else "%.3f") % v


def listed(name):
    path = os.path.join(ROOT, "cells", name)
    out = []
    for line in open(path):
        w = line.split("#")[0].split()
        if w:
            out.append(w[0])
    return out


# ---- designs ----------------------------------------------------------------------------
class Design:
    """Where a design's layout and netlists are."""

    def __init__(self, name, build, macros):
        self.name = name
        pdk = os.environ.get("PDK_ROOT", "")
        if not pdk or not os.path.isdir(os.path.join(pdk, "sky130A")):
            raise Bad("PDK_ROOT is not set to a folder holding sky130A")
        self.tech = os.path.join(pdk, TECH)
        cells = listed("cells.list") + listed("array.list") + listed("bd.list")
        if name in KIT:
            self.top = KIT[name]
            self.gds = os.path.join(pdk, KIT_GDS)
            self.labels = "gds"
            stem = os.path.join(build, "pex", name, self.top)
        elif name in cells:
            self.top = "vb__" + name
            self.gds = os.path.join(build, "gds", self.top + ".gds")
            self.labels = "gds"
            stem = os.path.join(build, "pex", name, self.top)
        elif name in macros:
            self.top = name
            self.gds = os.path.join(build, "struct", name, name + ".gds")
            self.labels = os.path.join(build, "struct", name, name + ".pins")
            stem = os.path.join(build, "struct", name, "pex", name)
        else:
            raise Bad("unknown design '%s' (not in cells/cells.list, cells/array.list, cells/bd.list, "
                      "the kit cells %s, or the macros given)" % (name, " ".join(sorted(KIT))))
        self.rc = stem + ".spice"
        self.c = stem + ".c.spice"

    def netlists(self, rc=None, c=None):
        """(rc, c): the R+C and C-only netlists; rc None for a C-only extraction."""
        rc, c = rc or self.rc, c or self.c
        if not os.path.exists(rc):
            raise Bad("no netlist %s (extract %s first)" % (rc, self.name))
        if os.path.exists(c):
            return rc, c
        if Netlist(rc).devices:
            raise Bad("no C-only netlist %s beside the R+C netlist %s" % (c, rc))
        return None, rc

    def layout(self):
        for f in (self.gds,) + (() if self.labels == "gds" else (self.labels,)):
            if not os.path.exists(f):
                raise Bad("no layout %s (build %s first)" % (f, self.name))


# ---- netlists ------------------------------------------------------------------------------
def value(tok):
    t = tok.lower()
    if t.endswith("meg"):
        return float(t[:-3]) * 1e21
    if t[-1] in UNIT:
        return float(t[:-1]) * UNIT[t[-1]]
    return float(t) * 1e15


class Netlist:
    """Capacitors (node1, node2, fF), ports and device count of an extracted netlist."""

    def __init__(self, path):
        self.path = path
        self.caps, self.ports, self.devices = [], [], 0
        try:
            lines = open(path).read().split("\n")
        except OSError as e:
            raise Bad("cannot read %s (%s)" % (path, e.strerror))
        for line in lines:
            w = line.split()
            if not w or w[0].startswith("*"):
                continue
            k = w[0][0].lower()
            if w[0].lower() == ".subckt":
                self.ports = w[2:]
            elif k == "x":
                self.devices += 1
            elif k == "c":
                if len(w) < 4:
                    raise Bad("%s: capacitor line without a value: %s" % (path, line.strip()))
                try:
                    self.caps.append((w[1], w[2], value(w[3])))
                except ValueError:
                    raise Bad("%s: bad capacitor value %s" % (path, w[3]))

    def totals(self):
        t = {}
        for a, b, v in self.caps:
            t[a] = t.get(a, 0.0) + v
            t[b] = t.get(b, 0.0) + v
        return t


SUBNODE = re.compile(r"^(.*)\.[nt][0-9]+$")


def net_of(node, nets):
    """The net of the C-only netlist an R+C node belongs to (None: none)."""
    if node in nets:
        return node
    m = SUBNODE.match(node)
    if m:
        for n in (m.group(1), m.group(1) + "#"):
            if n in nets:
                return n
    return None


def write_table(work, header, rows):
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "table.txt"), "w") as f:
        f.write(header + "\n")
        for r in rows:
            f.write("  ".join(r) + "\n")


# ---- pex-complete ----------------------------------------------------------------------
def complete(name, rc, c, work):
    if rc is None:
        write_table(work, "# %s: extracted C-only (no devices), no R+C netlist" % name, [])
        return "PASS pex-complete %s: skipped, %s is extracted C-only (no devices): no RC netlist to compare" % (name, name)
    C = Netlist(c).totals()
    R = {}
    stray = {}
    for a, b, v in Netlist(rc).caps:
        for x in (a, b):
            n = net_of(x, C)
            if n is None:
                stray[x] = stray.get(x, 0.0) + v
            else:
                R[n] = R.get(n, 0.0) + v
    rows = []
    worst = None
    dropped = []
    for n in sorted(C, key=lambda n: -C[n]):
        r = R.get(n, 0.0)
        rel = r / C[n] - 1 if C[n] else (0.0 if not r else float("inf"))
        rows.append(("%-24s" % n, "%10.5f" % C[n], "%10.5f" % r, "%+9.3f %%" % (rel * 100)))
        if C[n] > 0 and r <= 0:
            dropped.append(n)
        elif worst is None or abs(rel) > abs(worst[1]):
            worst = (n, rel)
    write_table(work, "# %s  net  C-only(fF)  RC(fF)  RC/C-1   limit %d %%" % (name, round(LIMIT_COMPLETE * 100)), rows)
    lim = "(limit %d %%)" % round(LIMIT_COMPLETE * 100)
    if stray:
        x = max(stray, key=lambda k: stray[k])
        return "FAIL pex-complete %s: RC node %s (%s fF) belongs to no net of the C-only netlist %s" % (name, x, fmt(stray[x]), lim)
    if dropped:
        n = max(dropped, key=lambda k: C[k])
        more = " (%d more nets dropped)" % (len(dropped) - 1) if len(dropped) > 1 else ""
        return "FAIL pex-complete %s: net %s dropped from the RC netlist (C-only %s fF, RC 0)%s %s" % (name, n, fmt(C[n]), more, lim)
    if worst is None:
        return "FAIL pex-complete %s: no capacitance in %s" % (name, c)
    n, rel = worst
    word = "above" if rel >= 0 else "below"
    verdict = "FAIL" if abs(rel) > LIMIT_COMPLETE else "PASS"
    head = "net" if verdict == "FAIL" else "%d nets, worst" % len(C)
    return "%s pex-complete %s: %s %s RC %s fF is %.2f %% %s the C-only %s fF %s" % (
        verdict, name, head, n, fmt(R[n]), abs(rel) * 100, word, fmt(C[n]), lim)


# ---- pex-estimate ----------------------------------------------------------------------
def run_capest(design, names, work):
    os.makedirs(work, exist_ok=True)
    nf = os.path.join(work, "names.txt")
    out = os.path.join(work, "estimate.json")
    with open(nf, "w") as f:
        f.write("\n".join(sorted(names)) + "\n")
    if os.path.exists(out):
        os.remove(out)
    if not shutil.which("klayout"):
        raise Bad("klayout is not on PATH")
    cmd = ["klayout", "-b", "-r", os.path.join(ROOT, "verify", "capest.py"), "-rd", "gds=" + design.gds,
           "-rd", "top=" + design.top, "-rd", "tech=" + design.tech, "-rd", "labels=" + design.labels,
           "-rd", "names=" + nf, "-rd", "out=" + out]
    p = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, universal_newlines=True,
                       stdin=subprocess.DEVNULL)
    with open(os.path.join(work, "capest.log"), "w") as f:
        f.write(p.stdout)
    if p.returncode != 0 or not os.path.exists(out):
        last = [l for l in p.stdout.split("\n") if l.strip()]
        raise Bad("layout estimate of %s failed: %s" % (design.name, last[-1] if last else "no output"))
    return json.load(open(out))


def estimate(design, c, rc, work):
    design.layout()
    C = Netlist(c).totals()
    R = None
    if rc is not None:
        R = {}
        for a, b, v in Netlist(rc).caps:
            for x in (a, b):
                n = net_of(x, C)
                if n is not None:
                    R[n] = R.get(n, 0.0) + v
    est = run_capest(design, C.keys(), work)
    nets, names = est["nets"], est["names"]
    rows, worst = [], None
    outside = [0, 0]    # nets below, above the band
    for n in sorted(C, key=lambda n: -C[n]):
        i = names.get(n)
        if i is None:
            continue
        e = nets[str(i)]["total"]
        ratio = C[n] / e if e > 0 else float("inf")
        dev = (ratio - 1) / BAND_HIGH if ratio >= 1 else (1 - ratio) / -BAND_LOW
        parts = nets[str(i)]["parts"]
        rows.append(("%-24s" % n, "%10.5f" % C[n], "%10s" % ("%.5f" % R.get(n, 0.0) if R is not None else "-"),
                     "%10.5f" % e, "%+8.2f %%" % ((ratio - 1) * 100),
                     "%+9.3f %%" % ((R.get(n, 0.0) / C[n] - 1) * 100 if R is not None and C[n] else 0.0),
                     " ".join("%s=%.5f" % (k, parts[k]) for k in sorted(parts)),
                     "[%s]" % nets[str(i)]["place"]))
        if dev > 1:
            outside[ratio >= 1] += 1
        if worst is None or dev > worst[1]:
            worst = (n, dev, ratio, C[n], e)
    write_table(work, "# %s  net  C-only(fF)  RC(fF)  estimate(fF)  C/est-1  RC/C-1  estimate parts  "
                      "[lowest-leftmost shape]   %s" % (design.name, band_text()), rows)
    # nets the two sides do not agree on
    if est["unresolved"]:
        n = sorted(est["unresolved"], key=lambda k: -C[k])[0]
        return "FAIL pex-estimate %s: net %s (%s fF) of the C-only netlist is not in the layout: %s" % (
            design.name, n, fmt(C[n]), est["unresolved"][n])
    back = {}
    for n, i in names.items():
        back.setdefault(i, []).append(n)
    for i, ns in back.items():
        if len(ns) > 1:
            return "FAIL pex-estimate %s: nets %s of the C-only netlist are one net in the layout (%s)" % (
                design.name, " and ".join(sorted(ns)[:2]), nets[str(i)]["place"])
    for i, net in sorted(nets.items(), key=lambda kv: -kv[1]["total"]):
        if int(i) not in back and net["total"] >= MISSING_FLOOR:
            what = "/".join(net["labels"]) or net["place"]
            return "FAIL pex-estimate %s: the layout net %s (estimate %s fF) is missing from the C-only netlist" % (
                design.name, what, fmt(net["total"]))
    if worst is None:
        return "FAIL pex-estimate %s: no capacitance in %s" % (design.name, c)
    n, dev, ratio, cv, e = worst
    word = "above" if ratio >= 1 else "below"
    if dev > 1:
        return "FAIL pex-estimate %s: net %s %s fF is %.1f %% %s the layout estimate %s fF (%s); outside it: %d below, %d above, of %d nets" % (
            design.name, n, fmt(cv), abs(ratio - 1) * 100, word, fmt(e), band_text(), outside[0], outside[1], len(C))
    return "PASS pex-estimate %s: %d nets in the %s of the layout estimate; nearest an edge: %s %s fF, %.1f %% %s the estimate %s fF" % (
        design.name, len(C), band_text(), n, fmt(cv), abs(ratio - 1) * 100, word, fmt(e))


def gate(check, design, work, rc=None, c=None):
    rcp, cp = design.netlists(rc, c)
    if check == "pex-complete":
        return complete(design.name, rcp, cp, work)
    return estimate(design, cp, rcp, work)


# ---- damage cases --------------------------------------------------------------------
def read_case(name):
    path = os.path.join(ROOT, "tests", "cases", "pexdamage", name + ".txt")
    if not os.path.exists(path):
        raise Bad("no damage case %s" % path)
    head, acts = {}, []
    for line in open(path):
        s = line.rstrip("\n")
        m = re.match(r"^#\s*(design|check|expect|input):\s*(.*)$", s)
        if m and m.group(1) == "expect":
            head.setdefault("expect", []).append(m.group(2).strip())
        elif m:
            head[m.group(1)] = m.group(2).strip()
        elif s.strip() and not s.startswith("#"):
            acts.append(s.strip())
    for k in ("check", "expect"):
        if k not in head:
            raise Bad("%s: no '# %s:' line" % (path, k))
    if head["check"] not in ("pex-complete", "pex-estimate", "error"):
        raise Bad("%s: check must be pex-complete, pex-estimate or error, not '%s'" % (path, head["check"]))
    return head, acts


def setup_damage(design, act, work):
    """setup: FILE: OLD => NEW on copies of sim/pex.tcl and tcl/pex.tcl; Magic on the copy."""
    m = re.match(r"^setup:\s*(sim/pex\.tcl|tcl/pex\.tcl):\s*(.*?)\s*=>\s*(.*)$", act)
    if not m:
        raise Bad("bad setup line (setup: sim/pex.tcl|tcl/pex.tcl: OLD => NEW): %s" % act)
    if not design.top.startswith("vb__") or design.labels != "gds":
        raise Bad("set-up damage runs on our cells only, not %s" % design.name)
    for f in ("sim/pex.tcl", "tcl/pex.tcl"):
        os.makedirs(os.path.join(work, os.path.dirname(f)), exist_ok=True)
        shutil.copy(os.path.join(ROOT, f), os.path.join(work, f))
    target = os.path.join(work, m.group(1))
    text = open(target).read()
    if text.count(m.group(2)) != 1:
        raise Bad("setup: '%s' occurs %d times in %s, not once" % (m.group(2), text.count(m.group(2)), m.group(1)))
    open(target, "w").write(text.replace(m.group(2), m.group(3)))
    out = os.path.join(work, "out")
    os.makedirs(out, exist_ok=True)
    spice = os.path.join(out, design.top + ".spice")
    for f in (spice, spice[:-6] + ".c.spice"):
        if os.path.exists(f):
            os.remove(f)
    build = os.path.dirname(os.path.dirname(design.gds))
    env = dict(os.environ, VB_MAGDIR=os.path.join(build, "mag"), VB_TOP=design.top, VB_OUT=spice, VB_PEX="rc")
    pdk = os.environ["PDK_ROOT"]
    with open(os.path.join(work, "magic.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", os.path.join(pdk, MAGICRC),
                        os.path.join(work, "sim", "pex.tcl")], env=env, cwd=work, stdout=log,
                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if not os.path.exists(spice):
        raise Bad("the damaged set-up wrote no %s (see %s/magic.log)" % (spice, work))
    c = spice[:-6] + ".c.spice"
    return spice, (c if os.path.exists(c) else None)


def edit_netlist(src, dst, op, net, arg, C=None, est=None):
    """scale NET F: every capacitor on NET (or a subnode) times F; drop NET: removed;
    scale-to NET R: NET's capacitors scaled so that its total is R x its layout estimate."""
    nl = Netlist(src)
    nets = nl.totals()
    base = C if C is not None else nets
    if net not in base:
        raise Bad("edit: no net %s in %s" % (net, src))
    if op == "scale-to":
        if est is None or net not in est:
            raise Bad("edit: no layout estimate for %s" % net)
        tot = sum(v for a, b, v in nl.caps if net in (net_of(a, base), net_of(b, base)))
        f = arg * est[net] / tot
    else:
        f = arg
    out = []
    for line in open(src).read().split("\n"):
        w = line.split()
        if w and w[0][:1].lower() == "c" and len(w) >= 4 and net in (net_of(w[1], base), net_of(w[2], base)):
            if op == "drop":
                continue
            w[3] = "%.6gf" % (value(w[3]) * f)
            line = " ".join(w)
        out.append(line)
    os.makedirs(os.path.dirname(dst), exist_ok=True)
    open(dst, "w").write("\n".join(out))
    return f


def damage(case, build, macros):
    head, acts = read_case(case)
    work = os.path.join(build, "capcheck", "pex-damage", case)
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    check, expect = head["check"], head["expect"]
    if check == "error":
        # bad input: capcheck must stop with a one-line error naming the cause
        args = [a.replace("{build}", build).replace("{work}", work) for a in head.get("input", "").split()]
        p = subprocess.run([sys.executable, os.path.abspath(__file__)] + args + ["--macros", " ".join(macros)],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, universal_newlines=True)
        lines = [l for l in p.stdout.split("\n") if l.strip()]
        got = lines[-1] if lines else "(no output)"
        if p.returncode != 0 and len(lines) == 1 and all(x in got for x in expect):
            return "PASS pex-damage %s: stopped with: %s" % (case, got)
        return "FAIL pex-damage %s: expected a one-line error with '%s', got (exit %d): %s" % (
            case, "' and '".join(expect), p.returncode, " | ".join(lines) or got)
    if "design" not in head:
        raise Bad("damage case %s: no '# design:' line" % case)
    design = Design(head["design"], build, macros)
    rc, c = design.netlists()
    for act in acts:
        if act.startswith("setup:"):
            rc, c = setup_damage(design, act, work)
            if c is None:
                rc, c = None, rc
            continue
        m = re.match(r"^edit:\s*(scale|scale-to|drop)\s+(\S+)(?:\s+([0-9.eE+-]+))?\s+in\s+(rc|c)$", act)
        if not m:
            raise Bad("damage case %s: bad line: %s" % (case, act))
        op, net, arg, which = m.group(1), m.group(2), m.group(3), m.group(4)
        if op != "drop" and arg is None:
            raise Bad("damage case %s: %s needs a factor: %s" % (case, op, act))
        src = rc if which == "rc" else c
        if src is None:
            raise Bad("damage case %s: %s has no R+C netlist" % (case, design.name))
        dst = os.path.join(work, "edit", os.path.basename(src))
        est = None
        if op == "scale-to":
            names = Netlist(c).totals().keys()
            e = run_capest(design, names, os.path.join(work, "edit-estimate"))
            est = dict((n, e["nets"][str(i)]["total"]) for n, i in e["names"].items())
        edit_netlist(src, dst, op, net, float(arg) if arg else None, Netlist(c).totals() if which == "rc" else None, est)
        if which == "rc":
            rc = dst
        else:
            c = dst
    got = complete(design.name, rc, c, os.path.join(work, "gate")) if check == "pex-complete" \
        else estimate(design, c, rc, os.path.join(work, "gate"))
    if got.startswith("FAIL") and all(x in got for x in expect):
        return "PASS pex-damage %s: caught by %s: %s" % (case, check, got[5:])
    return "FAIL pex-damage %s: %s should fail with '%s', got: %s" % (case, check, "' and '".join(expect), got)


def main(argv):
    args, macros = [], []
    i = 0
    while i < len(argv):
        if argv[i] == "--macros":
            if i + 1 >= len(argv):
                raise Bad("--macros needs a list")
            macros = argv[i + 1].split()
            i += 2
        else:
            args.append(argv[i])
            i += 1
    if len(args) != 3 or args[0] not in ("complete", "estimate", "damage"):
        raise Bad("usage: capcheck.py complete|estimate|damage DESIGN|CASE BUILD [--macros \"...\"]")
    what, name, build = args
    build = os.path.abspath(build)
    if what == "damage":
        return damage(name, build, macros)
    check = "pex-" + what
    design = Design(name, build, macros)
    return gate(check, design, os.path.join(build, "capcheck", check, name))


if __name__ == "__main__":
    try:
        print(main(sys.argv[1:]))
    except Bad as e:
        print("capcheck: error: %s" % e)
        sys.exit(2)
