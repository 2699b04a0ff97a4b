#!/usr/bin/env python3
"""Every cell of the Liberty is in the routed block (issue 8: the block uses them all).
     flow/cellsused.py LIBERTY ROUTED.v
   Last line: PASS cells-used N cells / FAIL cells-used: the ones missing."""
import re, sys
if len(sys.argv) != 3:
    sys.exit("cellsused.py: usage: cellsused.py LIBERTY ROUTED.v")
try:
    lib, net = open(sys.argv[1]).read(), open(sys.argv[2]).read()
except OSError as e:
    print(f"FAIL cells-used: {e}"); sys.exit(0)
cells = set(re.findall(r'\bcell\s*\(\s*"?(\w+)"?\s*\)', lib))
used = set(re.findall(r"^\s*(\w+)\s+\S+\s*\(", net, re.M))
miss = sorted(cells - used)
if not cells:
    print(f"FAIL cells-used: no cell in {sys.argv[1]}")
elif miss:
    print(f"FAIL cells-used: {len(miss)} of {len(cells)} Liberty cells not in the block: {' '.join(miss)}")
else:
    print(f"PASS cells-used: all {len(cells)} Liberty cells are in the routed block")
