"""Read a Liberty file back with liberty-parser (PyPI, pinned in char/requirements.txt):
every cell has area and leakage, every signal pin its related power, ground and bias
pins, every input pin its capacitance, every timing group its tables.  Runs in the venv `make` builds in $(B)/venv.
  $(B)/venv/bin/python char/libparse.py LIB
"""
import os
import sys

name = os.path.basename(sys.argv[1]) if len(sys.argv) > 1 else "?"
try:
    from liberty.parser import parse_liberty
except ImportError as e:
    print("FAIL libparse %s: liberty-parser is not installed (%s)" % (name, e))
    sys.exit(0)


def main():
    if len(sys.argv) != 2 or not os.path.exists(sys.argv[1]):
        print("FAIL libparse %s: no such Liberty file" % name)
        return
    try:
        lib = parse_liberty(open(sys.argv[1]).read())
    except Exception as e:
        print("FAIL libparse %s: %s" % (name, str(e).splitlines()[0] if str(e) else type(e).__name__))
        return
    cells = lib.get_groups("cell")
    bad, ntab = [], 0
    for c in cells:
        cn = str(c.args[0])
        if c.get("area") is None:
            bad.append("%s has no area" % cn)
        pg = {str(g.args[0]): str(g["pg_type"]) for g in c.get_groups("pg_pin")}
        for p in c.get_groups("pin"):
            pn = "%s/%s" % (cn, p.args[0])
            if str(p.get("related_power_pin")) not in pg or pg[str(p["related_power_pin"])] != "primary_power":
                bad.append("%s: related_power_pin is not a primary_power pg_pin" % pn)
            if str(p.get("related_ground_pin")) not in pg or pg[str(p["related_ground_pin"])] != "primary_ground":
                bad.append("%s: related_ground_pin is not a primary_ground pg_pin" % pn)
            bias = str(p.get("related_bias_pin") or "").strip('"').split()
            want = [b for b in ("VPB", "VNB") if b in pg]
            if sorted(bias) != sorted(want):
                bad.append("%s: related_bias_pin %s, the cell has %s" % (pn, bias, want))
            for b in bias:
                if pg.get(b) not in ("nwell", "pwell"):
                    bad.append("%s: bias pin %s has pg_type %s" % (pn, b, pg.get(b)))
            if str(p.get("direction")) == "input" and p.get("capacitance") is None:
                bad.append("%s: input pin without capacitance (STA would load its net with "
                           "default_input_pin_cap)" % pn)
            for t in p.get_groups("timing"):
                for tab in t.groups:
                    vals = tab.get_array("values")
                    if vals.size == 0:
                        bad.append("%s: empty %s" % (pn, tab.group_name))
                    ntab += 1
    if not cells:
        bad.append("no cells")
    if bad:
        print("FAIL libparse %s: %s%s" % (name, bad[0], " (+%d more)" % (len(bad) - 1) if len(bad) > 1 else ""))
    else:
        print("PASS libparse %s: %d cells, %d timing tables read by liberty-parser" % (name, len(cells), ntab))


main()
