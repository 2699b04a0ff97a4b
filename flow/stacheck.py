#!/usr/bin/env python3
"""What one STA run of the block used, read back from OpenSTA, against the block's
constraint file.
     flow/stacheck.py SPEC RUNDIR SPEFDIR NAME
   SPEC     flow/block.cfg
   RUNDIR   the run's VB_OUT (flow/sta.tcl): used.sdc (OpenSTA's write_sdc of the
            constraints it held), used.txt (its library, ports and each net's wire
            capacitance as OpenSTA held them)
   SPEFDIR  the folder of the block's vbblock.RC.spef, one per RC corner (flow/pnr.tcl)
Checks: one clock on SPEC's port with SPEC's period; on every input but the clock SPEC's
input delay (its fraction of the period), on every output SPEC's output delay and load,
on every input SPEC's transition; no other constraint; and each net's wire capacitance
equal (1e-4) to the SPEF of the RC corner SPEC pairs with the library's corner, and to no
other extracted corner.  Last line: PASS/FAIL sta-used NAME ..."""
import os, re, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec as specfile

# the SDC commands the STA script uses; any other constraint is one the spec does not state
KNOWN = {"current_design", "create_clock", "set_propagated_clock", "set_input_delay",
         "set_output_delay", "set_load", "set_input_transition"}
TOL = 1e-6          # write_sdc -digits 6: the last printed digit
CAP_REL = 1e-4      # OpenSTA's wire capacitance against the SPEF's *D_NET total


def main(a):
    if len(a) != 4:
        return "FAIL sta-used: usage: stacheck.py SPEC RUNDIR SPEFDIR NAME"
    spec_path, run, spefdir, name = a
    say = lambda v, m: f"{v} sta-used {name}: {m}"
    try:
        s = specfile.read(spec_path)
    except specfile.SpecError as e:
        return say("FAIL", str(e))
    for f in ("used.sdc", "used.txt"):
        if not os.path.isfile(os.path.join(run, f)):
            return say("FAIL", f"no file {os.path.join(run, f)} (the STA run wrote no read-back)")
    ports, wirecap, lib = {}, {}, None
    for line in open(os.path.join(run, "used.txt")):
        w = line.split()
        if w and w[0] == "library":
            lib = w[1]
        elif w and w[0] == "port":
            ports[w[1]] = w[2]
        elif w and w[0] == "wirecap":
            wirecap[w[1]] = float(w[2])
    if lib is None or not ports:
        return say("FAIL", f"{run}/used.txt names no library or no port")
    fails = []
    corner = lib.split("__")[-1]
    p = s["period"]

    # ---- constraints: OpenSTA's own write_sdc of what it held --------------------------
    clocks, ind, outd, load, tran = [], {}, {}, {}, {}
    # write_sdc continues a long command on the next line after a backslash
    sdc = re.sub(r"\\\n\s*", " ", open(os.path.join(run, "used.sdc")).read())
    for line in sdc.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        cmd = line.split()[0]
        if cmd not in KNOWN:
            fails.append(f"the run set '{cmd}', a constraint {spec_path} does not state")
            continue
        m = re.search(r"get_ports \{([^}]*)\}", line)
        port = m.group(1) if m else None
        v = re.match(r"\S+\s+(?:-pin_load\s+)?(-?[\d.eE+-]+)\s", line)
        if cmd == "create_clock":
            per = re.search(r"-period\s+([\d.eE+-]+)", line)
            clocks.append((port, float(per.group(1)) if per else None))
        elif cmd in ("set_input_delay", "set_output_delay", "set_load", "set_input_transition") and port and v:
            d = {"set_input_delay": ind, "set_output_delay": outd, "set_load": load,
                 "set_input_transition": tran}[cmd]
            if cmd == "set_load" and "-pin_load" not in line:
                fails.append(f"the run set a wire load on {port}, which {spec_path} does not state")
            d.setdefault(port, set()).add(float(v.group(1)))
    ins = sorted(n for n, d in ports.items() if d == "input")
    outs = sorted(n for n, d in ports.items() if d == "output")

    def same(x, y):
        return abs(x - y) <= TOL * max(1.0, abs(y))

    if len(clocks) != 1:
        fails.append(f"{len(clocks)} clocks, {spec_path} states one")
    elif clocks[0][0] != s["clock_port"] or clocks[0][1] is None or not same(clocks[0][1], p):
        fails.append(f"clock on {clocks[0][0]} with period {clocks[0][1]} ns, "
                     f"{spec_path} states {s['clock_port']} at {p:g} ns")

    def each(what, table, names, want, unit):
        off = {}                 # what the run set, where it differs -> the ports
        for n in names:
            got = table.get(n)
            if not got:
                off.setdefault("none", []).append(n)
            elif any(not same(g, want) for g in got):
                off.setdefault(" / ".join(f"{g:g}" for g in sorted(got)) + f" {unit}", []).append(n)
        for got, ps in off.items():
            fails.append(f"{what} on {', '.join(ps)} is {got}, {spec_path} states {want:g} {unit}")

    each("input delay", ind, [n for n in ins if n != s["clock_port"]], s["input_delay"] * p, "ns")
    if s["clock_port"] in ind:
        fails.append(f"an input delay on the clock port {s['clock_port']}")
    each("output delay", outd, outs, s["output_delay"] * p, "ns")
    each("output load", load, outs, s["output_load"], "pF")
    each("input transition", tran, ins, s["input_transition"], "ns")
    for d, what in ((ind, "input delay"), (outd, "output delay"), (load, "output load")):
        for n in sorted(set(d) - set(ins) - set(outs)):
            fails.append(f"{what} on {n}, a port {spec_path} gives none")

    # ---- parasitics: the SPEF whose values OpenSTA holds -------------------------------
    want = s["rc"].get(corner)
    if want is None:
        fails.append(f"library {lib}: {spec_path} pairs no RC corner with {corner}")
    match, held = [], None
    for rc in ("nom", "max", "min"):
        f = os.path.join(spefdir, f"vbblock.{rc}.spef")
        if not os.path.isfile(f):
            if rc == want:
                fails.append(f"no file {f}")
            continue
        names, tot = {}, {}
        for line in open(f):
            m = re.match(r"^\*(\d+)\s+(\S+)\s*$", line)
            if m:
                names["*" + m.group(1)] = m.group(2).replace("\\", "")
            m = re.match(r"^\*D_NET\s+(\S+)\s+(\S+)", line)
            if m:
                tot[names.get(m.group(1), m.group(1))] = float(m.group(2))
        off = [n for n, c in tot.items()
               if n not in wirecap or abs(wirecap[n] - c) > CAP_REL * max(c, 1e-6)]
        if tot and not off:
            match.append(rc)
        if rc == want:
            held = (len(tot), off)
    if want and held is not None and want not in match:
        n, off = held
        fails.append(f"parasitics: OpenSTA's wire capacitance of {len(off)} of {n} nets differs from "
                     f"vbblock.{want}.spef (RC {want}, which {spec_path} pairs with {corner}), e.g. {off[0]}; "
                     f"it holds the RC corner {' '.join(match) or 'of no extracted SPEF'}")
    elif want and want in match and len(match) > 1:
        fails.append(f"parasitics: the SPEFs of RC {' and '.join(match)} are equal; the RC corner cannot be told")
    if fails:
        return say("FAIL", "; ".join(fails))
    return say("PASS", f"clock {s['clock_port']} {p:g} ns, input delay {s['input_delay'] * p:g} ns on "
                       f"{len(ins) - 1} inputs, output delay {s['output_delay'] * p:g} ns and load "
                       f"{s['output_load']:g} pF on {len(outs)} outputs, input transition "
                       f"{s['input_transition']:g} ns, parasitics of RC {want} for {corner}, as {spec_path} states")


if __name__ == "__main__":
    print(main(sys.argv[1:]))
