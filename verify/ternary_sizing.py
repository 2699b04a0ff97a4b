#!/usr/bin/env python3
"""Schematic DC check of a ternary cell at VDD 1.8 V over corners and body bias.

    python3 verify/ternary_sizing.py CELL [WORKDIR]     (default build/ternary_sizing/CELL)

Simulates the schematic netlists/CELL.spice (no layout, no parasitics, as = ad = 0)
in ngspice with the kit's combined models at 27 C, gmin 1e-15, for corners tt ss ff sf
fs and symmetric body bias b = -0.8 -0.4 0 +0.2 +0.4 V (positive = forward: VNB = +b,
VPB = 1.8 - b).  Prints, per corner and bias, VOUT at VIN 0.9 V, the static supply
current there, and the input levels where VOUT crosses 1.35 V and 0.45 V (from a DC
sweep, 5 mV steps).  These are the sizing numbers quoted in the cell sources and in
docs/bias.md; the library's own numbers come from extracted layout (a later issue).
"""
import concurrent.futures as cf
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "sim"))
from sim import spiceinit  # noqa: E402  (the one .spiceinit writer: the kit's spinit, one thread)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
BIASES = [-0.8, -0.4, 0.0, 0.2, 0.4]


def die(msg):
    sys.stderr.write("ternary_sizing.py: %s\n" % msg)
    sys.exit(1)


def ports(path, top):
    for line in open(path):
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == top:
            return w[2:]
    die("%s has no .subckt %s" % (path, top))


def run(args):
    cell, work, lib, corner, b = args
    name = os.path.join(work, "%s_%s_%+.1f" % (cell, corner, b))
    sch = os.path.join(ROOT, "netlists", cell + ".spice")
    nodes = {"A": "in", "Y": "out", "VGND": "0", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr"}
    pins = ports(sch, "vb__" + cell)
    for p in pins:
        if p not in nodes:
            die("unexpected port %s of vb__%s" % (p, cell))
    deck = [
        "* %s %s bias %+.1f" % (cell, corner, b),
        ".lib %s %s" % (lib, corner),
        ".include %s" % sch,
        ".option gmin=1e-15",
        ".temp 27",
        "VDD vpwr 0 1.8",
        "VNB vnb 0 %g" % b,
        "VPB vpb 0 %g" % (1.8 - b),
        "VIN in 0 0.9",
        "X1 %s vb__%s" % (" ".join(nodes[p] for p in pins), cell),
        ".control",
        "op",
        "print v(out) i(VDD)",
        "dc VIN 0 1.8 0.005",
        "wrdata %s.dc v(out)" % name,
        ".endc",
        ".end",
    ]
    with open(name + ".sp", "w") as f:
        f.write("\n".join(deck) + "\n")
    r = subprocess.run(["ngspice", "-b", name + ".sp"], capture_output=True, text=True, cwd=work)
    v = i = None
    for line in r.stdout.splitlines():
        m = re.match(r"v\(out\) = (\S+)", line)
        if m:
            v = float(m.group(1))
        m = re.match(r"i\(vdd\) = (\S+)", line)
        if m:
            i = -float(m.group(1))
    if v is None or not os.path.exists(name + ".dc"):
        die("ngspice failed on %s.sp" % name)
    xs, ys = [], []
    for line in open(name + ".dc"):
        w = line.split()
        xs.append(float(w[0]))
        ys.append(float(w[1]))
    hi = next((x for x, y in zip(xs, ys) if y < 1.35), None)
    lo = next((x for x, y in zip(xs, ys) if y < 0.45), None)
    return corner, b, v, i, hi, lo


def main():
    if len(sys.argv) < 2:
        die("usage: ternary_sizing.py CELL [WORKDIR]")
    cell = sys.argv[1]
    # default: the build folder (VB_BUILD, as make's B), never a path of one machine
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    work = os.path.abspath(sys.argv[2] if len(sys.argv) > 2 else
                           os.path.join(root, os.environ.get("VB_BUILD", "build"), "ternary_sizing", cell))
    os.makedirs(work, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT") or die("PDK_ROOT is not set")
    lib = os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    spiceinit(work, lib)
    jobs = [(cell, work, lib, c, b) for c in CORNERS for b in BIASES]
    with cf.ThreadPoolExecutor(os.cpu_count() or 2) as ex:
        res = list(ex.map(run, jobs))
    f = lambda x: "  -  " if x is None else "%.2f" % x
    print("%s: VOUT at VIN 0.9 V [V] / supply current there [uA] / VIN where VOUT = 1.35 and 0.45 V" % cell)
    print("corner  " + "  ".join("%+.1f V%18s" % (b, "") for b in BIASES))
    for c in CORNERS:
        row = [r for r in res if r[0] == c]
        print("%-6s  " % c + "  ".join("%.3f %5.2f %s/%s" % (r[2], r[3] * 1e6, f(r[4]), f(r[5])) for r in row))


main()
