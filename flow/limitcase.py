#!/usr/bin/env python3
"""A limit damage case of the block (flow/damage.sh): a copy of the Liberty whose limit
sits just past, or just inside, the pin nearest it in an undamaged sign-off run.
     flow/limitcase.py LIMITS SPEC NETLIST LIB KIND SIDE OUT.lib
   LIMITS   limits.txt of the undamaged run (flow/sta.tcl: report_check_types, every pin)
   SPEC     flow/block.cfg: its vb slow pins are left out of the choice
   NETLIST  the routed Verilog the run timed (instance -> cell)
   KIND     max_slew (the Liberty's default_max_transition) or max_capacitance (the
            max_capacitance of the chosen pin's cell and pin)
   SIDE     past: the limit 1 % below the pin's value; inside: 1 % above it
Prints the chosen pin on its last line; stops with one line "limitcase.py: ..." on bad
input."""
import os, re, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec as specfile


def fail(m):
    sys.exit(f"limitcase.py: {m}")


if len(sys.argv) != 8:
    fail("usage: limitcase.py LIMITS SPEC NETLIST LIB KIND SIDE OUT.lib")
limits, spec_path, netlist, lib, kind, side, out = sys.argv[1:]
if kind not in ("max_slew", "max_capacitance"):
    fail(f"KIND must be max_slew or max_capacitance, not '{kind}'")
if side not in ("past", "inside"):
    fail(f"SIDE must be past or inside, not '{side}'")
for f in (limits, netlist, lib):
    if not os.path.isfile(f):
        fail(f"no file {f}")
try:
    slow = {(e[1], e[2]) for e in specfile.read(spec_path)["slow"] if e[0] == "vb"}
except specfile.SpecError as e:
    fail(str(e))

rows, sect = [], None
for line in open(limits):
    t = line.strip()
    if t in ("max slew", "max capacitance"):
        sect = t.replace(" ", "_")
        continue
    m = re.match(r"^(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+\((MET|VIOLATED)\)$", t)
    if m and sect == kind and (kind, m.group(1)) not in slow:
        rows.append((float(m.group(3)) / float(m.group(2)), m.group(1), float(m.group(3))))
if not rows:
    fail(f"no {kind} row in {limits}")
ratio, pin, value = max(rows)
if ratio >= 1:
    fail(f"{pin} is past its {kind} limit in the undamaged run")
new = value * (0.99 if side == "past" else 1.01)
text = open(lib).read()
if kind == "max_slew":
    if re.search(r"^\s*max_transition\s*:", text, re.M):
        fail(f"{lib} has pin max_transition entries; this case sets default_max_transition only")
    text, n = re.subn(r"(default_max_transition\s*:\s*)[\d.eE+-]+", rf"\g<1>{new:.6g}", text)
    if n != 1:
        fail(f"{n} default_max_transition entries in {lib}")
else:
    inst, pname = pin.split("/")
    m = re.search(rf"^\s*(\S+)\s+{re.escape(inst)}\s*\(", open(netlist).read(), re.M)
    if not m:
        fail(f"no instance {inst} in {netlist}")
    cell = m.group(1)
    c = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text)
    if not c:
        fail(f"no cell {cell} in {lib}")
    p = re.compile(rf"\bpin\s*\(\s*\"?{re.escape(pname)}\"?\s*\)").search(text, c.end())
    nxt = re.compile(r"\bcell\s*\(").search(text, c.end())
    if not p or (nxt and p.start() > nxt.start()):
        fail(f"no pin {pname} in cell {cell} of {lib}")
    end = re.compile(r"\b(pin|cell)\s*\(").search(text, p.end())
    q = re.compile(r"(max_capacitance\s*:\s*)[\d.eE+-]+").search(text, p.end())
    if not q or (end and q.start() > end.start()):
        fail(f"no max_capacitance on {cell} {pname} in {lib}")
    text = text[:q.start()] + f"{q.group(1)}{new:.6g}" + text[q.end():]
with open(out + ".tmp", "w") as f:
    f.write(text)
os.replace(out + ".tmp", out)
print(f"limitcase.py: {pin} {kind} {value:g}, limit set to {new:.6g} ({side})")
print(pin)
