#!/usr/bin/env python3
"""Blackbox Verilog modules for the LEF macros the Liberty lacks (e.g. ternary cells).
   flow/stubs.py LIBERTY LEF > stubs.v   (signal pins only, directions from the LEF)"""
import re, sys
if len(sys.argv) != 3:
    sys.exit("stubs.py: usage: stubs.py LIBERTY LEF")
try:
    lib = open(sys.argv[1]).read(); lef = open(sys.argv[2]).read()
except OSError as e:
    sys.exit(f"stubs.py: {e}")
have = set(re.findall(r'\bcell\s*\(\s*"?([\w]+)"?\s*\)', lib))
for m, body in re.findall(r'^MACRO (\S+)\n(.*?)^END \1', lef, re.S | re.M):
    if m in have:
        continue
    pins = re.findall(r'^  PIN (\S+)\n\s+DIRECTION (\w+) ;\n\s+USE (\w+)', body, re.M)
    sig = [(p, d) for p, d, use in pins if use == 'SIGNAL']
    if not sig:
        continue
    print(f"(* blackbox *) module {m} (" + ", ".join(p for p, _ in sig) + ");")
    for p, d in sig:
        print(f"  {'input' if d == 'INPUT' else 'output' if d == 'OUTPUT' else 'inout'} {p};")
    print("endmodule")
