#!/usr/bin/env python3
"""The routed block's schematic for LVS: OpenROAD's `write_verilog -include_pwr_gnd`
   netlist as a SPICE .subckt, the cells' schematics netlists/<cell>.spice before it.
     flow/v2spice.py NETLIST.v NETLISTS_DIR OUT.spice
   Pins are connected by name through each cell's .subckt port list; a cell pin the
   Verilog leaves open gets a net of its own.  Cells whose netlist has no devices (tap,
   fill, tapbias, biasend) are left out: their ties are the wells and rails the other
   cells' VNB/VPB pins already name (the island's bodies on VNB/VPB, the rest on the
   rails), and the extraction shows whether the layout makes them.  Stops with one line on bad input."""
import os, re, sys

def fail(m):
    sys.exit(f"v2spice.py: {m}")

if len(sys.argv) != 4:
    fail("usage: v2spice.py NETLIST.v NETLISTS_DIR OUT.spice")
vfile, ndir, out = sys.argv[1:]
try:
    src = open(vfile).read()
except OSError as e:
    fail(str(e))
src = re.sub(r"//.*", "", src)
src = re.sub(r"/\*.*?\*/", "", src, flags=re.S)
m = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", src, re.S)
if not m:
    fail(f"no module in {vfile}")
top, body = m.group(1), m.group(3)

def name(tok):
    tok = tok.strip()
    return tok[1:].strip() if tok.startswith("\\") else tok

ports = []
for d, rng, names in re.findall(r"\b(input|output|inout)\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*([^;]+);", body):
    for n in names.split(","):
        n = name(n)
        if rng:
            a, b = map(int, re.findall(r"\d+", rng))
            ports += [f"{n}[{i}]" for i in range(min(a, b), max(a, b) + 1)]
        else:
            ports.append(n)
if re.search(r"\bassign\b", body):
    fail("the netlist has assign statements (not a plain cell netlist)")
# cell instances: MASTER INST ( .PIN(NET), ... );
insts = []
for mm in re.finditer(r"(\w+)\s+(\\\S+\s|\w+)\s*\((\s*\..*?)\)\s*;", body, re.S):
    master, inst, conns = mm.group(1), name(mm.group(2)), mm.group(3)
    if master in ("input", "output", "inout", "wire"):
        continue
    pins = {}
    for p, n in re.findall(r"\.(\w+)\s*\(\s*((?:\\\S+\s)|[^()]*?)\s*\)", conns):
        pins[p] = name(n)
    insts.append((master, inst, pins))
if not insts:
    fail(f"no cell instances in {vfile}")
subckts = {}
empty = set()
text = []
for master in sorted({i[0] for i in insts}):
    cell = master[4:] if master.startswith("vb__") else master
    f = os.path.join(ndir, cell + ".spice")
    if not os.path.isfile(f):
        fail(f"no schematic {f} for {master}")
    t = open(f).read()
    sm = re.search(rf"^\.subckt\s+{re.escape(master)}\s+([^\n]*)", t, re.M | re.I)
    if not sm:
        fail(f"{f} has no .subckt {master}")
    subckts[master] = [p for p in sm.group(1).split() if "=" not in p]
    body_ = t[sm.end():re.search(r"^\.ends", t[sm.end():], re.M | re.I).start() + sm.end()]
    if not re.search(r"^\s*[XxMm]", body_, re.M):
        empty.add(master)   # no devices (tap, fill, tapbias, biasend): not instantiated
        continue
    text.append(t.rstrip() + "\n")
lines = [f".subckt {top} " + " ".join(ports)]
nfloat = 0
nskip = 0
for master, inst, pins in insts:
    if master in empty:
        nskip += 1
        continue
    bad = set(pins) - set(subckts[master])
    if bad:
        fail(f"{inst}: {master} has no pin {sorted(bad)[0]}")
    nets = []
    for p in subckts[master]:
        n = pins.get(p, "")
        if not n:
            nfloat += 1
            n = f"_open_{inst}_{p}"
        nets.append(n)
    lines.append(f"X{inst} " + " ".join(nets) + f" {master}")
lines.append(f".ends {top}")
tmp = out + ".tmp"
with open(tmp, "w") as fh:
    fh.write(f"* {top}: from {os.path.basename(vfile)} by flow/v2spice.py\n")
    fh.write("".join(text) + "\n".join(lines) + "\n")
os.replace(tmp, out)
print(f"v2spice.py: {len(insts) - nskip} instances ({nskip} without devices left out), {len(subckts)} cells, {nfloat} open pins -> {out}")
