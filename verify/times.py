#!/usr/bin/env python3
"""Per-stage times of a run: every check's .time (verify/record.sh) and every build
step's .time (verify/timed.sh) under BUILD, grouped by stage (the folder that holds it).

    python3 verify/times.py BUILD [--md OUT]

A stage's "busy" is the sum of its steps' durations (CPU-ish seconds when steps run
one per core); "span" is from its first start to its last end.  The wall time is
from BUILD/test/.start (written when make reads the Makefile for `test`) to now."""
import os, sys, time

def main():
    if len(sys.argv) < 2 or not os.path.isdir(sys.argv[1]):
        sys.exit("error: times.py needs an existing build folder")
    b = sys.argv[1]
    md = sys.argv[sys.argv.index("--md") + 1] if "--md" in sys.argv else None
    stages = {}
    for top in ("time", "test"):
        root = os.path.join(b, top)
        for d, _, files in os.walk(root):
            for f in files:
                if not f.endswith(".time"):
                    continue
                try:
                    t0, t1 = map(float, open(os.path.join(d, f)).read().split())
                except ValueError:
                    continue
                st = os.path.relpath(d, os.path.join(b, top))
                st = ("build " + st) if top == "time" else st
                s = stages.setdefault(st, [0, 0.0, t0, t1])
                s[0] += 1; s[1] += t1 - t0; s[2] = min(s[2], t0); s[3] = max(s[3], t1)
    start = os.path.join(b, "test", ".start")
    wall = time.time() - float(open(start).read()) if os.path.exists(start) else None
    rows = sorted(stages.items(), key=lambda kv: -kv[1][1])
    busy = sum(v[1] for v in stages.values())
    lines = ["| stage | steps | busy (s) | span (s) |", "|---|---|---|---|"]
    lines += ["| %s | %d | %.0f | %.0f |" % (k, v[0], v[1], v[3] - v[2]) for k, v in rows]
    lines.append("| all | %d | %.0f | |" % (sum(v[0] for v in stages.values()), busy))
    head = "---- per-stage times (%s, %d cores) ----" % (b, os.cpu_count())
    print(head)
    print("\n".join(lines))
    if wall is not None:
        print("wall time of make test: %.0f s (%.1f min)" % (wall, wall / 60))
    if md:
        with open(md + ".tmp", "w") as f:
            f.write("\n".join(lines) + "\n")
            if wall is not None:
                f.write("\nwall %.0f s\n" % wall)
        os.replace(md + ".tmp", md)

main()
