#!/usr/bin/env python3
"""The stated port order of a cell's schematic .subckt line, from its Verilog model
(verilog/<cell>.v): every pin that is not an output (inputs, supplies, inout switch
terminals) in alphabetical order, then the outputs in alphabetical order, as the kit's
sky130_fd_sc_hd netlists order theirs (A B VGND VNB VPB VPWR Y).  A SPICE user connects
by position, so the schematic must follow it.
  verify/portorder.py CELL [PINS...]   prints the order on one line (of PINS only, when
                                       given: a pin the layout merges, as the tap's VPWR
                                       into VPB, is not a port of its schematic)
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def order(cell):
    path = os.path.join(ROOT, "verilog", cell + ".v")
    if not os.path.exists(path):
        raise SystemExit("portorder.py: no model verilog/%s.v" % cell)
    text = re.sub(r"//[^\n]*", "", open(path).read())
    pins = {}
    for m in re.finditer(r"\b(input|output|inout)\b\s*(?:wire\s+)?(\[[^\]]*\]\s*)?([^;]+);", text):
        for name in m.group(3).split(","):
            pins[name.strip()] = m.group(1)
    if not pins:
        raise SystemExit("portorder.py: verilog/%s.v declares no pins" % cell)
    return sorted(p for p, d in pins.items() if d != "output") + \
        sorted(p for p, d in pins.items() if d == "output")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: verify/portorder.py CELL [PINS...]")
    want = order(sys.argv[1])
    given = sys.argv[2:]
    extra = [p for p in given if p not in want]
    if extra:
        raise SystemExit("portorder.py: %s not a pin of verilog/%s.v" % (" ".join(extra), sys.argv[1]))
    print(" ".join(p for p in want if not given or p in given))
