#!/usr/bin/env python3
"""Measurement benches (issue 6): ternary VTCs under body bias, body effect, ring
oscillators; damage cases for them.

  sim/bench.py vtc CELL CORNER BUILD OUTDIR [PATCH]  DC VTC of the extracted ternary cell
                                                    at every bias step; OUTDIR/CELL-CORNER.csv
                                                    and .vtc; asserts the sim.cfg band at
                                                    VIN = VDD/2 (tt ss ff)
  sim/bench.py body CORNER OUTDIR [DATA]            constant-current Vth vs Vsb of the four
                                                    device types, body-effect fit
  sim/bench.py ring RING CORNER BUILD OUTDIR MODE [PATCH]
                                                    ring oscillator: MODE ci (0.4 V, zero and
                                                    +0.4 V bias, leakage) or full (also the
                                                    lowest working supply)
  sim/bench.py damage CASE BUILD                    tests/cases/sweepdamage/CASE.txt: the
                                                    bench must FAIL for the stated reason
  (reports and plots: sim/benchreport.py)

Every bench prints progress and ends with one line PASS ... or FAIL ....  Data files are
written only when complete (written to a temporary name, then renamed).
Standard library only.
"""
import math
import os
import re
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import sim  # noqa: E402  (shared helpers: Netlist, spice, header, config, ...)


VDD = 1.8
BIASES = [-0.8, -0.4, 0.0, 0.2, 0.4]   # symmetric: VNB = +b, VPB = VDD - b (b > 0 forward)
TERNARY = ["sti_1", "pti_1", "nti_1", "sti_lvt_1"]
ASSERT_CORNERS = ("tt", "ss", "ff")    # docs/bias.md bands are the tt/ss/ff spread
VSTEP = 0.005                          # VTC input step (V)
CORNERS = ("tt", "ss", "ff", "sf", "fs")


class Bad(Exception):
    pass


def die(msg):
    print("error: " + msg, file=sys.stderr)
    sys.exit(2)


def write_atomic(path, text):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    tmp = path + ".tmp%d" % os.getpid()
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def read_csv(path):
    with open(path) as f:
        rows = [l.rstrip("\n").split(",") for l in f if l.strip()]
    head = rows[0]
    return [dict(zip(head, r)) for r in rows[1:]]


def csv_text(head, rows):
    return "\n".join([",".join(head)] + [",".join(str(r[h]) for h in head) for r in rows]) + "\n"


def corner_lib(corner):
    try:
        return sim.check_corner(corner)
    except sim.Bad as e:
        raise Bad(str(e))


def patched(path, patch, work):
    """A copy of an extracted netlist with one line added before .ends (damage cases)."""
    if not patch:
        return path
    text = open(path).read()
    new = re.sub(r"^(\.ends)", patch + r"\n\1", text, count=1, flags=re.M | re.I)
    out = os.path.join(work, "damaged_" + os.path.basename(path))
    with open(out, "w") as f:
        f.write("* damaged: %s added\n" % patch + new)
    ext = os.path.splitext(path)[0] + ".ext"
    if os.path.exists(ext):
        shutil.copy(ext, os.path.splitext(out)[0] + ".ext")
    return out


def cross(xs, ys, level, falling=True):
    """First x where ys crosses LEVEL (falling or rising), linear interpolation; None."""
    for k in range(1, len(xs)):
        a, b = ys[k - 1] - level, ys[k] - level
        if (falling and a > 0 >= b) or (not falling and a < 0 <= b):
            return xs[k - 1] + (xs[k] - xs[k - 1]) * a / (a - b)
    return None


def wrcols(path):
    """wrdata file with a header: list of columns (first = scale)."""
    with open(path) as f:
        head = f.readline().split()
        cols = [[] for _ in head]
        for line in f:
            w = line.split()
            if len(w) == len(head):
                for c, x in zip(cols, w):
                    c.append(float(x))
    return head, cols


def say(msg):
    print(msg, flush=True)


# ---- 1. ternary VTCs ----------------------------------------------------------------
def expected_mid(cell, work):
    """The model's output level (0/1/2) for input level 1 (VDD/2)."""
    model = sim.model_path(cell)
    ins, outs, widths = sim.model_ports(model, cell)
    exp = sim.ternary_model(model, cell, ins, outs, widths, [{ins[0]: 1}], work)
    return ins[0], outs[0], exp[0][outs[0]]


def bench_vtc(cell, corner, build, outdir, patch=None):
    if cell not in TERNARY:
        raise Bad("unknown ternary cell '%s' (one of %s)" % (cell, " ".join(TERNARY)))
    lib = corner_lib(corner)
    work = os.path.join(outdir, "work", "vtc-%s-%s" % (cell, corner))
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    a, y, lvl = expected_mid(cell, work)
    cfg = sim.config(cell)
    band = {}
    for k, b in enumerate(cfg["bias"]):
        band[round(b, 3)] = (lvl, cfg["mid"][k] if lvl == 1 else None, cfg["lo"][k], cfg["hi"][k])
    src = sim.pex_path(build, cell)
    if not os.path.exists(src):
        raise sim.Fail("no extracted netlist %s (make %s/pex/%s.ok)" % (src, build, cell))
    dut = sim.Netlist(patched(src, patch, work), cell, "dut")
    load = sim.Netlist(sim.pex_path(build, "inv_1"), "inv_1", "vb__inv_1")
    deck = sim.header(lib, corner, "%s %s: DC VTC at every bias step" % (cell, corner))
    deck += [dut.text, load.text, "VIN in 0 0", "VL vl 0 %g" % VDD]
    probes = []
    for k, b in enumerate(BIASES):
        deck += ["VDD%d vdd%d 0 %g" % (k, k, VDD), "VNB%d vnb%d 0 %g" % (k, k, b),
                 "VPB%d vpb%d 0 %g" % (k, k, VDD - b)]
        deck.append(dut.inst("XDUT%d" % k, {a: "in", y: "y%d" % k, "VPWR": "vdd%d" % k,
                                            "VGND": "0", "VNB": "vnb%d" % k,
                                            "VPB": "vpb%d" % k}, "u%d" % k))
        deck.append(load.inst("XL%d" % k, {"A": "y%d" % k, "Y": "l%d" % k, "VPWR": "vl",
                                           "VGND": "0", "VNB": "0", "VPB": "vl"}, "l%d" % k))
        probes += ["v(y%d)" % k, "i(VDD%d)" % k]
    deck += [".control", "set wr_singlescale", "set wr_vecnames",
             "dc VIN 0 %g %g" % (VDD, VSTEP), "wrdata vtc.txt " + " ".join(probes),
             "quit", ".endc"]
    say("vtc %s %s: %d bias steps, VIN 0-%g V in %g V steps" % (cell, corner, len(BIASES), VDD, VSTEP))
    sim.spice(deck, work, "vtc", lib)
    head, cols = wrcols(os.path.join(work, "vtc.txt"))
    vin = cols[0]
    rows, fails, vtc = [], [], []
    n = len(vin)
    k09 = min(range(n), key=lambda i: abs(vin[i] - VDD / 2))
    for k, b in enumerate(BIASES):
        vo = cols[1 + 2 * k]
        ii = [abs(x) for x in cols[2 + 2 * k]]
        vth_hi = cross(vin, vo, sim.READ_2 * VDD)     # VOUT falls through 3/4 VDD (leaves level 2)
        vth_lo = cross(vin, vo, sim.READ_0 * VDD)     # VOUT falls through 1/4 VDD (reaches level 0)
        r = {"cell": cell, "corner": corner, "bias": "%+.1f" % b,
             "vout_0": "%.3f" % vo[0], "vout_mid": "%.3f" % vo[k09], "vout_vdd": "%.3f" % vo[-1],
             "vin_at_1v35": "%.3f" % vth_hi if vth_hi is not None else "none",
             "vin_at_0v45": "%.3f" % vth_lo if vth_lo is not None else "none",
             "idd_mid_uA": "%.4g" % (ii[k09] * 1e6), "band": "", "verdict": "report"}
        bb = band.get(round(b, 3))
        if bb and corner in ASSERT_CORNERS:
            lv, mid, lo, hi = bb
            v = vo[k09]
            if lv == 1:
                ok = mid[0] <= v <= mid[1]
                r["band"] = "%.2f-%.2f" % mid
            elif lv == 2:
                ok = v >= hi
                r["band"] = ">=%.2f" % hi
            else:
                ok = v <= lo
                r["band"] = "<=%.2f" % lo
            r["verdict"] = "ok" if ok else "OUT"
            if not ok:
                fails.append("bias %+.1f V: VOUT(%.2f V) = %.3f V outside %s"
                             % (b, VDD / 2, v, r["band"]))
        rows.append(r)
        say("  %s %s bias %+.1f V: VOUT %s / %s / %s V, thresholds %s / %s V, IDD %s uA %s %s" % (
            cell, corner, b, r["vout_0"], r["vout_mid"], r["vout_vdd"], r["vin_at_1v35"],
            r["vin_at_0v45"], r["idd_mid_uA"], r["band"], r["verdict"]))
        vtc.append(vo)
    head_csv = ["cell", "corner", "bias", "vout_0", "vout_mid", "vout_vdd", "vin_at_1v35",
                "vin_at_0v45", "idd_mid_uA", "band", "verdict"]
    vt = ["vin " + " ".join("%+.1f" % b for b in BIASES)]
    for i in range(n):
        vt.append("%.4f " % vin[i] + " ".join("%.4f" % c[i] for c in vtc))
    if not patch:
        write_atomic(os.path.join(outdir, "%s-%s.vtc" % (cell, corner)), "\n".join(vt) + "\n")
        write_atomic(os.path.join(outdir, "%s-%s.csv" % (cell, corner)), csv_text(head_csv, rows))
    nb = sum(1 for r in rows if r["band"])
    if fails:
        return "FAIL vtc %s %s: %s" % (cell, corner, "; ".join(fails))
    if corner in ASSERT_CORNERS:
        return "PASS vtc %s %s: VOUT(0.9 V) inside its stated band at %d bias steps (%s)" % (
            cell, corner, nb, ", ".join("%s %s" % (r["bias"], r["vout_mid"]) for r in rows if r["band"]))
    return "PASS vtc %s %s: measured at %d bias steps (no band stated at %s)" % (
        cell, corner, len(rows), corner)



# ---- 2. body effect -----------------------------------------------------------------
# Device types of the cells, at the cells' L (W 1 um): name, polarity, L.
DEVICES = [("nfet_01v8", "n", 0.15), ("pfet_01v8_hvt", "p", 0.15),
           ("nfet_01v8_lvt", "n", 0.35), ("pfet_01v8_lvt", "p", 0.35)]
ICRIT = 100e-9          # constant-current Vth: |Id| = 100 nA x W/L
VDS_LIN = 0.05          # |Vds| 50 mV
VSB = [round(-0.4 + 0.1 * k, 1) for k in range(15)]    # -0.4 (forward) .. +1.0 V (reverse)
PHI_RANGE = (0.41, 2.0)     # 2phiF search range (2phiF + Vsb must stay > 0 at Vsb = -0.4)
RMS_MAX = 0.010             # a fit with a larger rms residual has not converged (V)


def fit_body(pts):
    """Least squares of Vt = Vt0 + g (sqrt(2phiF + Vsb) - sqrt(2phiF)): linear in Vt0, g
    for fixed 2phiF; 2phiF by a grid and a golden-section refinement.  Returns
    (vt0, gamma, phi2, rms, converged, why)."""
    vsb = [p[0] for p in pts]
    vt = [p[1] for p in pts]
    n = len(pts)

    def solve(phi2):
        # a straight line vt = c0 + c1 x in x = sqrt(2phiF + Vsb) - sqrt(2phiF), centred
        x = [math.sqrt(phi2 + v) - math.sqrt(phi2) for v in vsb]
        mx, my = sum(x) / n, sum(vt) / n
        c1 = sum((a - mx) * (b - my) for a, b in zip(x, vt)) / sum((a - mx) ** 2 for a in x)
        c0 = my - c1 * mx
        rms = math.sqrt(sum((b - c0 - c1 * a) ** 2 for a, b in zip(x, vt)) / n)
        return rms, c0, c1

    grid = [PHI_RANGE[0] + (PHI_RANGE[1] - PHI_RANGE[0]) * k / 200 for k in range(201)]
    errs = [solve(p)[0] for p in grid]
    k = min(range(len(grid)), key=lambda i: errs[i])
    lo, hi = grid[max(k - 1, 0)], grid[min(k + 1, len(grid) - 1)]
    g = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        x1, x2 = hi - g * (hi - lo), lo + g * (hi - lo)
        if solve(x1)[0] < solve(x2)[0]:
            hi = x2
        else:
            lo = x1
    phi2 = (lo + hi) / 2
    rms, vt0, gam = solve(phi2)
    why = ""
    if k == 0 or k == len(grid) - 1:
        why = "2phiF at the end of its range (%.2f-%.2f V)" % PHI_RANGE
    elif gam <= 0:
        why = "gamma %.3f <= 0" % gam
    elif rms > RMS_MAX:
        why = "rms residual %.1f mV > %.0f mV" % (rms * 1e3, RMS_MAX * 1e3)
    return vt0, gam, phi2, rms, not why, why


def body_sim(corner, work):
    lib = corner_lib(corner)
    deck = sim.header(lib, corner, "body effect %s: constant-current Vth vs Vsb" % corner)
    deck += ["VG g 0 0", "VSB vsb 0 0", "VS vs 0 %g" % VDD,
             "Bgp gp 0 V=%g-V(g)" % VDD, "Bbn bn 0 V=-V(vsb)", "Bbp bp 0 V=%g+V(vsb)" % VDD]
    probes = []
    for k, (dev, pol, l) in enumerate(DEVICES):
        if pol == "n":
            deck += ["VD%d d%d 0 %g" % (k, k, VDS_LIN),
                     "XM%d d%d g 0 bn sky130_fd_pr__%s w=1 l=%g" % (k, k, dev, l)]
        else:
            deck += ["VD%d d%d 0 %g" % (k, k, VDD - VDS_LIN),
                     "XM%d d%d gp vs bp sky130_fd_pr__%s w=1 l=%g" % (k, k, dev, l)]
        probes.append("i(VD%d)" % k)
    deck += [".control", "set wr_singlescale", "set wr_vecnames",
             "dc VG 0 %g 0.002 VSB %g %g 0.1" % (VDD, VSB[0], VSB[-1]),
             "wrdata body.txt " + " ".join(probes), "quit", ".endc"]
    sim.spice(deck, work, "body", lib)
    head, cols = wrcols(os.path.join(work, "body.txt"))
    blocks, start = [], 0
    for i in range(1, len(cols[0]) + 1):
        if i == len(cols[0]) or cols[0][i] < cols[0][i - 1]:
            blocks.append((start, i))
            start = i
    if len(blocks) != len(VSB):
        raise sim.Fail("ngspice gave %d Vsb sweeps, want %d" % (len(blocks), len(VSB)))
    data = []
    for k, (dev, pol, l) in enumerate(DEVICES):
        ic = ICRIT * 1.0 / l
        for vsb, (s, e) in zip(VSB, blocks):
            vg = cols[0][s:e]
            li = [math.log(max(abs(x), 1e-30)) for x in cols[1 + k][s:e]]
            v = cross(vg, li, math.log(ic), falling=False)
            if v is None:
                raise sim.Fail("%s never reaches %.3g A at Vsb %+.1f V" % (dev, ic, vsb))
            data.append((dev, vsb, v))
    return data


def bench_body(corner, outdir, datafile=None):
    work = os.path.join(outdir, "work", "body-%s" % corner)
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    if datafile:
        data = []
        for line in open(datafile):
            w = line.split("#", 1)[0].split()
            if w:
                data.append((w[0], float(w[1]), float(w[2])))
    else:
        corner_lib(corner)
        say("body %s: %d devices x %d Vsb steps (%+.1f..%+.1f V), Vth at |Id| = %g nA x W/L, |Vds| %g V"
            % (corner, len(DEVICES), len(VSB), VSB[0], VSB[-1], ICRIT * 1e9, VDS_LIN))
        data = body_sim(corner, work)
    pts_rows, fit_rows, fails = [], [], []
    for dev in dict.fromkeys(d[0] for d in data):
        pts = [(v, t) for d, v, t in data if d == dev]
        vt0, gam, phi2, rms, ok, why = fit_body(pts)
        l = dict((d, l) for d, _, l in DEVICES).get(dev, 0)
        fit_rows.append({"device": dev, "corner": corner, "l": "%g" % l, "vt0": "%.3f" % vt0,
                         "gamma": "%.3f" % gam, "phi2": "%.3f" % phi2,
                         "rms_mV": "%.2f" % (rms * 1e3), "converged": "yes" if ok else "no"})
        for v, t in pts:
            pts_rows.append({"device": dev, "corner": corner, "vsb": "%+.1f" % v, "vth": "%.4f" % t})
        say("  %s %s: Vt0 %.3f V, gamma %.3f V^0.5, 2phiF %.3f V, rms %.2f mV%s"
            % (dev, corner, vt0, gam, phi2, rms * 1e3, "" if ok else " NOT CONVERGED: " + why))
        if not ok:
            fails.append("%s: %s" % (dev, why))
    if not datafile:
        write_atomic(os.path.join(outdir, "body-%s-points.csv" % corner),
                     csv_text(["device", "corner", "vsb", "vth"], pts_rows))
        write_atomic(os.path.join(outdir, "body-%s.csv" % corner),
                     csv_text(["device", "corner", "l", "vt0", "gamma", "phi2", "rms_mV", "converged"], fit_rows))
    if fails:
        return "FAIL body %s: fit did not converge: %s" % (corner, "; ".join(fails))
    return "PASS body %s: body-effect fit converged for %s (gamma %s)" % (
        corner, ", ".join(r["device"] for r in fit_rows), "/".join(r["gamma"] for r in fit_rows))



# ---- 4. ring oscillators ---------------------------------------------------------------
STAGES = 11            # every ring: 11 stages, no load but the next stage, no output buffer
NCYC = 5               # a supply "works" when >= NCYC full cycles are seen after the first
SWING_MIN = 0.8        # ... and the swing over them is >= 80 % of VDD
# lowest working supply: 0.35, 0.30, 0.25, 0.20 V, then 0.01 V steps; a failing coarse step
# is refined in 0.01 V steps from the last working one
VMIN_STEPS = [0.35, 0.30, 0.25] + [round(0.20 - 0.01 * k, 2) for k in range(0, 16)]
# ring name: (cell, switching input, tied-high input or None, output).  Every ring cell is
# its flat R+C extraction (sim.py pex, tcl/pex.tcl): ours from the build, the kit's hd
# cells (sim.KIT_HD) from the kit's GDS.
RINGS = {"inv_lvt_1": ("inv_lvt_1", "A", None, "Y"),
         "nand2_lvt_1": ("nand2_lvt_1", "B", "A", "Y"),
         "hd_inv_1": ("hd_inv_1", "A", None, "Y"),
         "hd_nand2_1": ("hd_nand2_1", "A", "B", "Y")}


def ring_cell(ring, build, work, patch=None):
    if ring not in RINGS:
        raise Bad("unknown ring '%s' (one of %s)" % (ring, " ".join(RINGS)))
    cell, a, tie, y = RINGS[ring]
    src = sim.pex_path(build, cell)
    if not os.path.exists(src):
        raise sim.Fail("no extracted netlist %s" % src)
    return sim.Netlist(patched(src, patch, work), cell, sim.subckt_of(cell)), a, tie, y


def ring_deck(lib, corner, ring, c, vdd, conds):
    """One ring per bias condition (vnb, vpb), each with its own supply source."""
    cellnet, a, tie, y = c
    deck = sim.header(lib, corner, "%s ring, %d stages, %g V" % (ring, STAGES, vdd))
    deck.append(cellnet.text)
    ics = []
    for j, (vnb, vpb) in enumerate(conds):
        deck += ["VDD%d vdd%d 0 %g" % (j, j, vdd), "VNB%d vnb%d 0 %g" % (j, j, vnb),
                 "VPB%d vpb%d 0 %g" % (j, j, vpb)]
        for k in range(STAGES):
            nodes = {a: "r%d_%d" % (j, k), y: "r%d_%d" % (j, (k + 1) % STAGES), "VPWR": "vdd%d" % j,
                     "VGND": "0", "VNB": "vnb%d" % j, "VPB": "vpb%d" % j}
            if tie:
                nodes[tie] = "vdd%d" % j
            deck.append(cellnet.inst("X%d_%d" % (j, k), nodes, "i%d_%d" % (j, k)))
            ics.append("v(r%d_%d)=%g" % (j, k, vdd if k % 2 == 0 else 0))
    deck.append(".ic " + " ".join(ics))
    return deck


def ring_measure(ts, v, i, vdd):
    """(ok, cycles, freq, swing, energy per cycle, why) from node r_0 and the supply current."""
    half = vdd / 2
    ups = []
    for k in range(1, len(ts)):
        if v[k - 1] < half <= v[k]:
            ups.append(ts[k - 1] + (ts[k] - ts[k - 1]) * (half - v[k - 1]) / (v[k] - v[k - 1]))
    if len(ups) < 3:
        tail = [x for t, x in zip(ts, v) if t >= ts[-1] / 2]
        return False, max(len(ups) - 1, 0), None, (max(tail) - min(tail)) if tail else 0, None, \
            "%d rising crossings" % len(ups)
    t0, t1 = ups[1], ups[-1]
    cyc = len(ups) - 2
    seg = [(t, x, c) for t, x, c in zip(ts, v, i) if t0 <= t <= t1]
    # swing: per cycle, the part of [0, VDD] the node covers (overshoot beyond a rail is
    # not counted); the worst cycle counts
    swing = vdd
    for ta, tb in zip(ups[1:], ups[2:]):
        xs = [x for t, x, _ in seg if ta <= t <= tb]
        swing = min(swing, min(max(xs), vdd) - max(min(xs), 0.0))
    q = 0.0
    for (ta, _, ia), (tb, _, ib) in zip(seg, seg[1:]):
        q -= 0.5 * (ia + ib) * (tb - ta)      # i(VDD) < 0 while the source delivers
    freq = cyc / (t1 - t0)
    ok = cyc >= NCYC and swing >= SWING_MIN * vdd
    why = "" if ok else ("%d cycles < %d" % (cyc, NCYC) if cyc < NCYC else
                         "swing %.0f %% of VDD < %.0f %%" % (100 * swing / vdd, 100 * SWING_MIN))
    return ok, cyc, freq, swing, vdd * q / cyc, why


def low_swing_oscillation(ts, v):
    """In the second half of the run the node crosses its own mid level (not VDD/2) rising
    at least three times: it oscillates, but with a small swing."""
    tail = [(t, x) for t, x in zip(ts, v) if t >= ts[-1] / 2]
    xs = [x for _, x in tail]
    mid = (max(xs) + min(xs)) / 2
    if max(xs) - min(xs) < 1e-3:
        return False
    return sum(1 for a, b in zip(xs, xs[1:]) if a < mid <= b) >= 3


def ring_run(lib, corner, ring, c, vdd, cond, work, tag, period_guess):
    """One ring (bias COND = (vnb, vpb)), tstop from the period guess (maximum step tstop /
    1000).  Shortened once to (NCYC + 3) x 1.2 periods when more than 2 (NCYC + 3) cycles
    fit, so the step stays near a hundredth of a period.  Lengthened when the ring runs with full swing but too few cycles fit, or when its
    node has not yet crossed VDD/2 three times (x10 each time) and does not oscillate with
    a small swing about another level.  Returns the measurement."""
    tstop = (NCYC + 3) * period_guess * 1.2
    sized = False
    for attempt in range(5):
        deck = ring_deck(lib, corner, ring, c, vdd, [cond])
        deck += [".control", "set wr_singlescale", "set wr_vecnames",
                 "tran %g %g 0 %g uic" % (tstop / 4000, tstop, tstop / 1000),
                 "wrdata %s.txt v(r0_0) i(VDD0)" % tag, "quit", ".endc"]
        sim.spice(deck, work, tag, lib)
        head, cols = wrcols(os.path.join(work, tag + ".txt"))
        r = ring_measure(cols[0], cols[1], cols[2], vdd)
        ok, cyc, freq, swing, e, why = r
        if freq and not sized and cyc > 2 * (NCYC + 3):
            # too many cycles for the time step (tstop / 1000): the step would set the
            # frequency and the swing; once more with tstop sized to the measured period
            tstop, sized = (NCYC + 3) * 1.2 / freq, True
            continue
        if ok:
            return r
        if freq and cyc < NCYC and swing >= SWING_MIN * vdd:
            tstop = (NCYC + 3) * 1.2 / freq          # running, but too slow for tstop
        elif not freq and attempt < 3:
            if low_swing_oscillation(cols[0], cols[1]):
                tail = [x for t, x in zip(cols[0], cols[1]) if t >= cols[0][-1] / 2]
                return (False, 0, None, max(tail) - min(tail), None,
                        "oscillates with a swing of %.0f %% of VDD, never across VDD/2"
                        % (100 * (max(tail) - min(tail)) / vdd))
            tstop *= 10                              # slow, or still starting: look longer
        else:
            return r
    return r


def ring_leak(lib, corner, c, vdds, work):
    """Static supply current of one cell, input low and input high, per supply."""
    cellnet, a, tie, y = c
    deck = sim.header(lib, corner, "leakage")
    deck.append(cellnet.text)
    names = []
    for vdd in vdds:
        for vin in (0, vdd):
            n = len(names)
            deck.append("VDD%d vdd%d 0 %g" % (n, n, vdd))
            deck.append("VIN%d in%d 0 %g" % (n, n, vin))
            nodes = {a: "in%d" % n, y: "o%d" % n, "VPWR": "vdd%d" % n, "VGND": "0",
                     "VNB": "0", "VPB": "vdd%d" % n}
            if tie:
                nodes[tie] = "vdd%d" % n
            deck.append(cellnet.inst("X%d" % n, nodes, "i%d" % n))
            names.append((vdd, vin))
    deck += [".control", "op", "echo RES " + " ".join("$&i(VDD%d)" % n for n in range(len(names))),
             "quit", ".endc"]
    log = sim.spice(deck, work, "leak", lib)
    m = re.search(r"^RES (.*)$", log, re.M)
    if not m:
        raise sim.Fail("ngspice printed no leakage result")
    vals = [abs(float(x)) for x in m.group(1).split()]
    return {(vdd, vin): x for (vdd, vin), x in zip(names, vals)}


def bench_ring(ring, corner, build, outdir, mode, patch=None):
    if mode not in ("ci", "full"):
        raise Bad("ring mode must be ci or full, not '%s'" % mode)
    if ring not in RINGS:
        raise Bad("unknown ring '%s' (one of %s)" % (ring, " ".join(RINGS)))
    lib = corner_lib(corner)
    work = os.path.join(outdir, "work", "ring-%s-%s-%s" % (ring, corner, mode))
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    c = ring_cell(ring, build, work, patch)
    rows = []
    vop = 0.4
    conds = [("zero", 0.0, vop)]
    if mode == "full":
        conds += [("fwd0.4", 0.4, vop - 0.4), ("fwd0.4n", 0.4, vop)]
    say("ring %s %s: %d stages at %g V, bias %s" % (ring, corner, STAGES, vop, ", ".join(x[0] for x in conds)))
    for name, vnb, vpb in conds:
        r = ring_run(lib, corner, ring, c, vop, (vnb, vpb), work, "v0.4_%s" % name, 2e-6)
        rows.append(ring_row(ring, corner, name, vop, vnb, vpb, r))
    # asserted at tt and ss (make test); other corners are measured and reported
    fails = ["%s at %g V: %s" % (r["bias"], vop, r["why"]) for r in rows if r["works"] != "yes"
             and r["bias"] == "zero"]
    if corner not in ("tt", "ss"):
        fails, note = [], "" if rows[0]["works"] == "yes" else " (does not work at %g V: %s; not asserted at %s)" % (
            vop, rows[0]["why"], corner)
    else:
        note = ""
    if mode == "full":
        say("ring %s %s: 1.8 V" % (ring, corner))
        r = ring_run(lib, corner, ring, c, 1.8, (0.0, 1.8), work, "v1.8", 1e-9)
        rows.append(ring_row(ring, corner, "zero", 1.8, 0.0, 1.8, r))
        guess = 1.0 / float(rows[0]["freq_Hz"]) if rows[0]["works"] == "yes" else 1e-5
        last, steps, n = None, list(VMIN_STEPS), 0
        while steps:
            vdd = steps.pop(0)
            n += 1
            m = ring_run(lib, corner, ring, c, vdd, (0.0, vdd), work, "v%g" % vdd, guess * 3)
            r = ring_row(ring, corner, "zero", vdd, 0.0, vdd, m)
            say("  [%d] %s %s %.2f V: %s" % (n, ring, corner, vdd,
                                            "works, %s Hz" % r["freq_Hz"] if r["works"] == "yes" else "fails (%s)" % r["why"]))
            rows.append(r)
            if r["works"] != "yes":
                # a failure on a coarse step: fill in 0.01 V steps from the last working one
                top = last if last is not None else 0.4
                steps = [round(top - 0.01 * k, 2) for k in range(1, int(round((top - vdd) * 100)))]
                if not steps:
                    break
                continue
            last = vdd
            guess = 1.0 / float(r["freq_Hz"])
        rows.append({"ring": ring, "corner": corner, "bias": "zero", "vdd": "vmin",
                     "vnb": "0", "vpb": "vdd", "works": "yes" if last else "no",
                     "cycles": "", "freq_Hz": "", "swing_pct": "", "energy_fJ": "",
                     "tpd_s": "", "why": "%.2f" % last if last else "none"})
    leak = ring_leak(lib, corner, c, (0.4, 1.8), work) if mode == "full" else {}
    for (vdd, vin), x in sorted(leak.items()):
        rows.append({"ring": ring, "corner": corner, "bias": "leak_in%s" % ("1" if vin else "0"),
                     "vdd": "%g" % vdd, "vnb": "0", "vpb": "vdd", "works": "", "cycles": "",
                     "freq_Hz": "", "swing_pct": "", "energy_fJ": "", "tpd_s": "",
                     "why": "%.4g" % x})
    if not patch:
        write_atomic(os.path.join(outdir, "ring-%s-%s-%s.csv" % (ring, corner, mode)),
                     csv_text(RING_HEAD, rows))
    r0 = rows[0]
    if fails:
        return "FAIL ring %s %s: %s" % (ring, corner, "; ".join(fails))
    extra = ""
    if mode == "full":
        extra = ", lowest working supply %s V" % rows[-5]["why"]
    if note:
        return "PASS ring %s %s: measured%s%s" % (ring, corner, note, extra)
    return "PASS ring %s %s: %d stages oscillate at %g V (%s Hz, swing %s %% >= %.0f %%, %s cycles >= %d)%s" % (
        ring, corner, STAGES, vop, r0["freq_Hz"], r0["swing_pct"], SWING_MIN * 100, r0["cycles"], NCYC, extra)


RING_HEAD = ["ring", "corner", "bias", "vdd", "vnb", "vpb", "works", "cycles", "freq_Hz",
             "swing_pct", "energy_fJ", "tpd_s", "why"]


def ring_row(ring, corner, name, vdd, vnb, vpb, r):
    ok, cyc, freq, swing, e, why = r
    return {"ring": ring, "corner": corner, "bias": name, "vdd": "%g" % vdd, "vnb": "%g" % vnb,
            "vpb": "%g" % vpb, "works": "yes" if ok else "no", "cycles": str(cyc),
            "freq_Hz": "%.4g" % freq if freq else "", "swing_pct": "%.1f" % (100 * swing / vdd),
            "energy_fJ": "%.4g" % (e * 1e15) if e else "",
            "tpd_s": "%.4g" % (1 / (2 * STAGES * freq)) if freq else "", "why": why}



# ---- damage cases ----------------------------------------------------------------------
def damage(case, build):
    """tests/cases/sweepdamage/CASE.txt: '# bench: vtc CELL CORNER | body CORNER | ring RING
    CORNER', '# patch: LINE' (added to the extracted subcircuit) or '# data: FILE' (body:
    Vth points instead of the simulation), '# expect: TEXT'.  PASS when the bench FAILs
    with TEXT in its verdict."""
    f = os.path.join(ROOT, "tests", "cases", "sweepdamage", case + ".txt")
    tell = lambda v, why: "%s sweepdamage %s: %s" % (v, case, why)
    if not os.path.exists(f):
        return tell("FAIL", "no case %s" % os.path.relpath(f, ROOT))
    h = {}
    for line in open(f):
        m = re.match(r"#\s*([\w-]+):\s*(.*\S)", line)
        if m:
            h.setdefault(m.group(1), m.group(2))
    for k in ("bench", "expect"):
        if k not in h:
            return tell("FAIL", "case lacks '# %s:'" % k)
    if "patch" not in h and "data" not in h:
        return tell("FAIL", "case names no damage (patch or data)")
    w = h["bench"].split()
    out = os.path.join(build, "sweep", "damage", case)
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    try:
        if w[0] == "vtc" and len(w) == 3:
            v = bench_vtc(w[1], w[2], build, out, h.get("patch"))
        elif w[0] == "ring" and len(w) == 3:
            v = bench_ring(w[1], w[2], build, out, "ci", h.get("patch"))
        elif w[0] == "body" and len(w) == 2 and "data" in h:
            v = bench_body(w[1], out, os.path.join(ROOT, "tests", "cases", "sweepdamage", h["data"]))
        else:
            return tell("FAIL", "bad '# bench: %s'" % h["bench"])
    except sim.Fail as e:
        v = "FAIL %s: %s" % (w[0], e)
    if v.startswith("FAIL"):
        if h["expect"] not in v:
            return tell("FAIL", "failed, but not with '%s' (%s)" % (h["expect"], v))
        return tell("PASS", "caught: " + v[5:])
    return tell("FAIL", "not caught (%s)" % v)


def main(argv):
    if len(argv) < 2:
        die(__doc__.strip().splitlines()[0])
    cmd, args = argv[1], argv[2:]
    try:
        if cmd == "vtc" and len(args) in (4, 5):
            print(bench_vtc(*args))
            return
        if cmd == "ring" and len(args) in (5, 6):
            print(bench_ring(*args))
            return
        if cmd == "damage" and len(args) == 2:
            print(damage(*args))
            return
        if cmd == "body" and len(args) in (2, 3):
            print(bench_body(*args))
            return
    except (Bad, sim.Bad) as e:
        die(str(e))
    except sim.Fail as e:
        print("FAIL %s: %s" % (cmd, e))
        return
    die("usage: see the top of sim/bench.py")


if __name__ == "__main__":
    main(sys.argv)
