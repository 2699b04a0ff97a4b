#!/usr/bin/env python3
"""reports/cells.md: verify/area.py's size table, then per cell at tt, 25 C, 1.8 V its FO4
delay, energy per transition and leakage, with sky130_fd_sc_hd__inv_1 and __nand2_1
simulated by the same bench in the same ngspice run; the lvt cells again at 0.4 V beside
the same two kit cells.  Every netlist, ours and the kit's, is the flat R+C extraction
of its own layout with the one set-up (tcl/pex.tcl, sim/sim.py pex): ours from the
build, the kit's from its GDS (sim.KIT_HD: hd_inv_1, hd_nand2_1), read by sim.Netlist.

  char/report.py BUILD KIT_LEF OUT

Bench, one copy per cell: an ideal ramp drives a copy of the cell (shaping stage), which
drives the cell under test; its output carries four copies of the same input pin (FO4).
dfrtp_1: CLK -> Q, CLK shaped by vb__inv_1, four vb__inv_1 loads.  Delay 50 % -> 50 %,
mean of the output rise and fall; energy = VPWR energy of the cell under test over one
rise and one fall, halved; leakage = (VPWR + VPB current) x VDD in a DC operating
point with the input low and one with it high, averaged.  Cells without a logic arc get leakage only.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "char"))
import importlib.util  # noqa: E402
_spec = importlib.util.spec_from_file_location("vbchar", os.path.join(ROOT, "char", "char.py"))
ch = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ch)
vbsim = ch.vbsim

# the kit's cells beside ours: sim.py's names of their extractions (sim.KIT_HD)
KIT = ("hd_inv_1", "hd_nand2_1")
KIT_FUNC = {"hd_inv_1": ("Y", "!A"), "hd_nand2_1": ("Y", "!(A&B)")}
TERNARY = ("sti_1", "pti_1", "nti_1", "sti_lvt_1")
# tag: (VDD, half period W, cells); the ternary cells (weak long-channel devices, delays of
# ns) get a bench of their own with a longer period, beside the same kit cells.
SUPPLY = {"1v80": (1.8, 2e-9, None), "1v80t": (1.8, 100e-9, TERNARY),
          "0v40": (0.4, 400e-6, ("inv_lvt_1", "nand2_lvt_1"))}


def run(build, tag):
    vdd, W, only = SUPPLY[tag]
    if only is None:
        only = [c for c in vbsim.cells_list() if c not in TERNARY]
    cfg = ch.cells_cfg()
    nets = {}
    for cell in KIT + tuple(vbsim.cells_list()):
        if cell not in KIT and only and cell not in only:
            continue
        nets[cell] = vbsim.Netlist(vbsim.pex_path(build, cell), cell, vbsim.subckt_of(cell))
    if "inv_1" not in nets:
        nets["inv_1"] = vbsim.Netlist(vbsim.pex_path(build, "inv_1"), "inv_1", "vb__inv_1")
    corner = {"name": "tt_025C_" + tag[:4], "model": "tt", "temp": 25, "vdd": vdd, "vpb": vdd, "vnb": 0}
    deck = ch.header(corner, "reports/cells.md bench, tt 25 C %g V" % vdd)
    deck += [n.text for n in nets.values()]
    tr = W / 100
    t1, t2 = W, 2 * W
    deck.append("VIN in 0 PULSE(0 %g %g %g %g %g %g)" % (vdd, tr, tr, tr, W - tr, 4 * W))
    order = [k for k in KIT] + [c for c in vbsim.cells_list() if c in nets and (not only or c in only)]
    rows = []
    positive = set()
    pw = {"VGND": "0", "VPB": "vdd", "VNB": "0"}
    for n, cell in enumerate(order):
        net = nets[cell]
        c = cfg.get(cell, {"kind": "comb", "funcs": [KIT_FUNC.get(cell)]})
        if cell in KIT:
            c = {"kind": "comb", "funcs": [KIT_FUNC[cell]]}
        if c["kind"] == "comb":
            o, f = c["funcs"][0]
            ins = ch.fvars(f)
            p = ins[0]
            side, sense = ch.sensitize(f, ins, p)
            if sense[1] == "positive_unate":
                positive.add(n)
            base = dict(pw)
            base.update({q: "vdd" if v else "0" for q, v in side.items()})
            deck.append(net.inst("XS%d" % n, dict(base, VPWR="vdd", **{p: "in", o: "a%d" % n}), "s%d" % n))
            deck += ["VM%d vdd m%d 0" % (n, n), "VB%d vdd b%d 0" % (n, n)]
            deck.append(net.inst("XU%d" % n, dict(base, VPWR="m%d" % n, VPB="b%d" % n,
                                                  **{p: "a%d" % n, o: "y%d" % n}), "u%d" % n))
            for j in range(4):
                deck.append(net.inst("XF%d_%d" % (n, j), dict(base, VPWR="vdd", **{p: "y%d" % n}), "f%d_%d" % (n, j)))
            rows.append((cell, "A->%s" % o if p == "A" else "%s->%s" % (p, o), n))
        elif c["kind"] == "ff":
            inv = nets["inv_1"]
            deck.append(inv.inst("XS%d" % n, dict(pw, VPWR="vdd", A="in", Y="a%d" % n), "s%d" % n))
            deck += ["VM%d vdd m%d 0" % (n, n), "VB%d vdd b%d 0" % (n, n)]
            deck.append("VR%d r%d 0 PWL(0 0 %g 0 %g %g)" % (n, n, tr / 2, tr, vdd))
            deck.append("VD%d d%d 0 PWL(0 %g %g %g %g 0)" % (n, n, vdd, W + W / 2, vdd, W + W / 2 + tr))
            # CLK = !in: rises at the input's fall (t ~ W) and again at 4 W; use the first
            deck.append(net.inst("XU%d" % n, dict(pw, VPWR="m%d" % n, VPB="b%d" % n, CLK="a%d" % n, D="d%d" % n,
                                                  RESET_B="r%d" % n, Q="y%d" % n), "u%d" % n))
            for j in range(4):
                deck.append(inv.inst("XF%d_%d" % (n, j), dict(pw, VPWR="vdd", A="y%d" % n), "f%d_%d" % (n, j)))
            rows.append((cell, "CLK->Q", n))
        else:
            deck += ["VM%d vdd m%d 0" % (n, n), "VB%d vdd b%d 0" % (n, n)]
            nodes, taken = {}, set()
            for p in ("VPWR", "VGND", "VPB", "VNB"):
                if p in net.alias and net.alias[p] not in taken:
                    taken.add(net.alias[p])
                    nodes[p] = {"VPWR": "m%d" % n, "VGND": "0", "VPB": "b%d" % n, "VNB": "0"}[p]
            deck.append(net.inst("XU%d" % n, nodes, "u%d" % n))
            rows.append((cell, None, n))
    meas = []
    for cell, arc, n in rows:
        if arc is None:
            continue
        if arc == "CLK->Q":
            meas += [("dr_%d" % n, "TRIG v(a%d) VAL=%g RISE=1 TARG v(y%d) VAL=%g RISE=1" % (n, vdd / 2, n, vdd / 2))]
        else:
            er, ef = ("RISE", "FALL") if n in positive else ("FALL", "RISE")
            meas += [("dr_%d" % n, "TRIG v(a%d) VAL=%g %s=1 TARG v(y%d) VAL=%g RISE=1" % (n, vdd / 2, er, n, vdd / 2)),
                     ("df_%d" % n, "TRIG v(a%d) VAL=%g %s=1 TARG v(y%d) VAL=%g FALL=1" % (n, vdd / 2, ef, n, vdd / 2))]
        meas += [("e_%d" % n, "INTEG i(VM%d) FROM=0 TO=%g" % (n, t2))]
    ctl = [".control"]
    # leakage: DC operating points with the input low, then high (the VPWR and VPB
    # currents of each cell under test: the off drains' junction current to the nwell
    # flows through VPB; VNB is at 0 V); then the transient
    for lv, val in ((1, 0), (2, vdd)):
        ctl.append("alter @VIN[pulse] = [ %g %g %g %g %g %g %g ]" % (val, val, tr, tr, tr, W - tr, 4 * W))
        ctl.append("op")
        for _, _, n in rows:
            ctl += ["let lk = i(VM%d) + i(VB%d)" % (n, n), "echo RV l%d_%d=$&lk" % (lv, n)]
        ctl.append("destroy all")
    ctl.append("alter @VIN[pulse] = [ 0 %g %g %g %g %g %g ]" % (vdd, tr, tr, tr, W - tr, 4 * W))
    ctl += ["save " + " ".join(sorted(set(
        x for _, spec in meas for x in re.findall(r"[vi]\([A-Za-z0-9_]+\)", spec)))),
            "tran %g %g" % (t2 / 2000, t2)]
    for nm, spec in meas:
        ctl += ["meas tran %s %s" % (nm, spec), "echo RV %s=$&%s" % (nm, nm)]
    ctl += ["quit", ".endc"]
    work = os.path.join(build, "report", tag)
    log = ch.run_spice(deck + ctl, work, "bench")
    got = {}
    for d in ch.values(log, "RV"):
        got.update(d)
    out = []
    for cell, arc, n in rows:
        g = lambda k: got.get("%s_%d" % (k, n))
        lk = (abs(g("l1")) + abs(g("l2"))) / 2 * vdd if g("l1") is not None and g("l2") is not None else None
        if arc is None:
            out.append((cell, "-", None, None, None, lk))
            continue
        if arc == "CLK->Q":
            d = g("dr")
            e = g("e") * vdd if g("e") is not None else None
        else:
            d = (g("dr") + g("df")) / 2 if g("dr") is not None and g("df") is not None else None
            e = g("e") * vdd / 2 if g("e") is not None else None
        out.append((cell, arc, d, e, (g("dr"), g("df")), lk))
    return out


def fmt(x, scale, digits=3):
    return "-" if x is None else "%.*g" % (digits, x * scale)


def table(rows, vdd):
    L = ["| cell | arc | FO4 delay, mean (ps) | rise / fall (ps) | energy per transition (fJ) | leakage (pW) |",
         "|---|---|---|---|---|---|"]
    for cell, arc, d, e, rf, lk in rows:
        name = vbsim.KIT_HD[cell] + " (kit)" if cell in KIT else cell
        rfs = "-" if not rf or rf[0] is None else "%s / %s" % (fmt(rf[0], 1e12), fmt(rf[1], 1e12))
        L.append("| %s | %s | %s | %s | %s | %s |" % (name, arc or "-", fmt(d, 1e12), rfs, fmt(e, 1e15), fmt(lk, 1e12)))
    return "\n".join(L) + "\n"


def main(argv):
    if len(argv) != 3:
        ch.die("usage: report.py BUILD KIT_LEF OUT")
    build, kitlef, out = argv
    tmp = out + ".area.tmp"
    r = subprocess.run(["python3", os.path.join(ROOT, "verify", "area.py"), os.path.join(build, "mag"), kitlef, tmp],
                       cwd=ROOT, capture_output=True, text=True)
    if r.returncode:
        ch.die((r.stderr or r.stdout).strip())
    text = open(tmp).read()
    os.remove(tmp)
    try:
        hi = run(build, "1v80")
        slow = run(build, "1v80t")
        hi = [r for r in hi if r[0] in KIT] + sorted(
            [r for r in hi + slow if r[0] not in KIT], key=lambda r: vbsim.cells_list().index(r[0]))
        lo = run(build, "0v40")
    except (ch.Bad, vbsim.Bad, vbsim.Fail) as e:
        ch.die(str(e))
    text += ("\n## Speed, energy, leakage at tt, 25 C, 1.8 V\n\n"
             "Generated by `make reports` (char/report.py): one ngspice run on our cells and the kit's "
             "sky130_fd_sc_hd__inv_1 / __nand2_1, same bench. Both sides are extracted the same way: "
             "flat, Magic's default extraction options with coupling, R+C (C only for a cell without "
             "devices), the one set-up tcl/pex.tcl, each from its "
             "own layout (ours from the build, the kit's from its GDS, "
             "libs.ref/sky130_fd_sc_hd/gds). FO4: the cell "
             "driven by a copy of itself from an ideal ramp, loaded by four copies of the same input "
             "(dfrtp_1: CLK -> Q, CLK through vb__inv_1, four vb__inv_1 loads); delay 50 % -> 50 %. "
             "Energy: VPWR energy of the cell under test over one rise and one fall, halved. Leakage: "
             "(VPWR + VPB current) x VDD at a DC operating point (VPB carries the off drains' junction current "
             "to the nwell; in a plain row the tap cells tie it to VPWR), mean of the bench input low and "
             "high (ternary cells: "
             "binary levels only). Cells without a logic arc: leakage only.\n\n")
    text += table(hi, 1.8)
    text += ("\n## Near-threshold cells at tt, 25 C, 0.4 V\n\nSame bench, same run for the four rows; "
             "the same extractions (ours and the kit's, R+C, tcl/pex.tcl).\n\n")
    text += table(lo, 0.4)
    with open(out + ".tmp", "w") as f:
        f.write(text)
    os.replace(out + ".tmp", out)


if __name__ == "__main__":
    main(sys.argv[1:])
