#!/usr/bin/env python3
"""The Verilog models' timing, taken from the Liberty file: each model of a cell with
timing arcs (verilog/<cell>.v) carries a specify block, between the marker lines below,
that this script writes from one Liberty file: each arc's cell_rise and cell_fall at the
tables' middle point, and a flop's setup, hold, recovery and removal checks.  A Verilog
path has one delay per edge, so the block holds one point of each table; STA reads the
whole tables.

  char/vtiming.py write LIB VDIR              rewrite the block of every model (make)
  char/vtiming.py check LIB VDIR              every block as LIB gives it (make test)
  char/vtiming.py damage CASE LIB VDIR WORK   one value of a copy of LIB changed
          (tests/cases/vtimingdamage/CASE.txt): check must fail naming that cell

Standard library only; the Liberty reader is char/resim.py's.  Last line PASS or FAIL
(write: nothing on success).
"""
import importlib.util
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("resim", os.path.join(ROOT, "char", "resim.py"))
rs = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rs)

BEGIN = "    // timing: from "
END = "    // end of timing"
MID = 2         # the tables' middle point (index_1, index_2)


class Fail(Exception):
    pass


def middle(tb, name):
    """Table NAME's value at the middle point, as the file writes it (4 digits)."""
    t = rs.table(tb, name)
    return None if t is None else "%g" % t[2][MID][MID]


def constraint(tb, name):
    v = rs.scalar(tb, name)
    return None if v is None else "%g" % round(v * 1e9, 12)


def blocks(text, libname, vector):
    """{cell: the lines of its timing block}, for every cell of the Liberty TEXT with a
    timing arc; VECTOR(cell, pin): the model declares that port a vector."""
    out = {}
    for cn, body, _, _ in rs.groups(text, "cell"):
        cell = cn[4:] if cn.startswith("vb__") else cn
        pins = {p: pb for p, pb, _, _ in rs.groups(body, "pin")}
        paths, checks, where = [], [], None
        for p, pb in pins.items():
            if rs.attr(pb, "direction") != "output":
                continue
            for _, tb, _, _ in rs.groups(pb, "timing"):
                rel, ttype = rs.attr(tb, "related_pin"), rs.attr(tb, "timing_type") or "combinational"
                sense = rs.attr(tb, "timing_sense")
                r, f = middle(tb, "cell_rise"), middle(tb, "cell_fall")
                if where is None and rs.table(tb, "cell_rise" if r else "cell_fall"):
                    i1, i2, _ = rs.table(tb, "cell_rise" if r else "cell_fall")
                    where = (i1[MID], i2[MID])
                if ttype == "rising_edge":
                    paths.append("(posedge %s => (%s +: %s)) = (%s, %s);" % (
                        rel, p, rs.attr(rs.groups(body, "ff")[0][1], "next_state"), r, f))
                elif ttype == "clear":
                    paths.append("(negedge %s => (%s +: %s)) = (%s, %s);" % (rel, p, rel, f, f))
                elif ttype == "combinational":
                    # a vector port (the ternary cells' two-bit levels): full connection
                    op = "*>" if vector(cell, p) or vector(cell, rel) else \
                        {"positive_unate": "+=>", "negative_unate": "-=>"}.get(sense, "=>")
                    paths.append("(%s %s %s) = (%s, %s);" % (rel, op, p, r, f))
                else:
                    raise Fail("%s: timing_type %s of %s is not written" % (cn, ttype, p))
        ffs = rs.groups(body, "ff")
        if ffs:
            clk = rs.attr(ffs[0][1], "clocked_on")
            for p, pb in pins.items():
                ent = {}
                for _, tb, _, _ in rs.groups(pb, "timing"):
                    if rs.attr(tb, "related_pin") == clk:
                        for e in ("rise", "fall"):
                            ent[(rs.attr(tb, "timing_type"), e)] = constraint(tb, e + "_constraint")
                for e, edge in (("rise", "posedge"), ("fall", "negedge")):
                    su, ho = ent.get(("setup_rising", e)), ent.get(("hold_rising", e))
                    if su is not None and ho is not None:
                        checks.append("$setuphold(posedge %s, %s %s, %s, %s);" % (clk, edge, p, su, ho))
                rc, rm = ent.get(("recovery_rising", "rise")), ent.get(("removal_rising", "rise"))
                if rc is not None and rm is not None:
                    checks.append("$recrem(posedge %s, posedge %s, %s, %s);" % (p, clk, rc, rm))
        if paths:
            out[cell] = [BEGIN + "%s by char/vtiming.py: each delay at the" % libname,
                         "    // tables' middle point (slew %g ns, load %g pF); STA reads the whole tables" % where,
                         "    specify"] + ["        " + x for x in paths + checks] + \
                        ["    endspecify", END]
    return out


def split(text, path):
    """(before, block lines or None, after) of a model's text around its timing block,
    the block's place (before endmodule) when it has none."""
    lines = text.split("\n")
    b = [n for n, l in enumerate(lines) if l.startswith(BEGIN)]
    e = [n for n, l in enumerate(lines) if l == END]
    if len(b) > 1 or len(e) > 1 or len(b) != len(e) or (b and e[0] < b[0]):
        raise Fail("%s: the timing markers are not one pair" % path)
    if b:
        return lines[:b[0]], lines[b[0]:e[0] + 1], lines[e[0] + 1:]
    em = [n for n, l in enumerate(lines) if l.startswith("endmodule")]
    if len(em) != 1:
        raise Fail("%s: not one endmodule" % path)
    return lines[:em[0]], None, lines[em[0]:]


def models(text, libpath, vdir):
    def vector(cell, pin):
        path = os.path.join(vdir, cell + ".v")
        return os.path.exists(path) and re.search(r"^\s*(input|output|inout)\s*\[[^\]]*\]\s*%s\s*;" % pin,
                                                   open(path).read(), re.M) is not None
    want = blocks(text, "lib/" + os.path.basename(libpath), vector)
    for cell in want:
        if not os.path.exists(os.path.join(vdir, cell + ".v")):
            raise Fail("no model %s/%s.v for %s's timing" % (vdir, cell, cell))
    return want


def write(libpath, vdir):
    want = models(open(libpath).read(), libpath, vdir)
    for cell, blk in sorted(want.items()):
        path = os.path.join(vdir, cell + ".v")
        old = open(path).read()
        a, _, c = split(old, path)
        new = "\n".join(a + blk + c)
        if new != old:                  # an unchanged model keeps its time stamp
            with open(path + ".tmp", "w") as f:
                f.write(new)
            os.replace(path + ".tmp", path)


def check(libpath, vdir):
    text = open(libpath).read()
    want = models(text, libpath, vdir)
    bad = []
    for name in sorted(os.listdir(vdir)):
        if not name.endswith(".v"):
            continue
        cell, path = name[:-2], os.path.join(vdir, name)
        _, got, _ = split(open(path).read(), path)
        if cell not in want:
            if got is not None:
                bad.append("%s has a timing block, but %s has no arc of vb__%s" % (path, libpath, cell))
            continue
        if got is None:
            bad.append("%s has no timing block (make writes it)" % path)
        elif got != want[cell]:
            diff = [g for g, w in zip(got, want[cell]) if g != w] or ["(a line more or less)"]
            bad.append("%s: the timing block differs from %s: %s (make writes it)" % (
                path, os.path.basename(libpath), diff[0].strip()))
    if bad:
        return "FAIL vtiming: %s%s" % (bad[0], " (+%d more)" % (len(bad) - 1) if len(bad) > 1 else "")
    return "PASS vtiming: the specify blocks of %d models are %s's middle-point delays and " \
           "constraints" % (len(want), os.path.basename(libpath))


def damage(case, libpath, vdir, work):
    """CASE: '# cell: CELL', '# table: NAME' (cell_rise or cell_fall of the cell's first
    arc) or '# constraint: TIMING_TYPE ENTRY = VALUE', and '# expect: TEXT'; the copy of
    LIB with that value changed must fail check() naming TEXT."""
    hdr = {}
    for line in open(case):
        m = re.match(r"#\s*(\w+):\s*(.*\S)", line)
        if m:
            hdr[m.group(1)] = m.group(2)
    name = os.path.splitext(os.path.basename(case))[0]
    for k in ("cell", "expect"):
        if k not in hdr:
            raise Fail("%s has no '# %s:' line" % (case, k))
    text = open(libpath).read()
    for cn, body, s, e in rs.groups(text, "cell"):
        if cn == "vb__" + hdr["cell"]:
            break
    else:
        raise Fail("%s has no cell vb__%s" % (libpath, hdr["cell"]))
    if "constraint" in hdr:
        nbody = rs.edit_constraint(body, hdr["constraint"])
    elif "table" in hdr:
        nbody = rs.scale_table(hdr["cell"], body, hdr["table"], float(hdr.get("factor", "1.01")), (MID, MID))
    else:
        raise Fail("%s has neither '# table:' nor '# constraint:'" % case)
    ntext = text[:s] + text[s:e].replace(body, nbody, 1) + text[e:]
    if ntext == text:
        raise Fail("the damage changed nothing")
    os.makedirs(work, exist_ok=True)
    dlib = os.path.join(work, os.path.basename(libpath))
    with open(dlib, "w") as f:
        f.write(ntext)
    v = check(dlib, vdir)
    if v.startswith("FAIL") and hdr["expect"] in v:
        return "PASS vtimingdamage %s: caught (%s)" % (name, v[5:])
    return "FAIL vtimingdamage %s: not caught as '%s' (%s)" % (name, hdr["expect"], v)


def main(argv):
    try:
        if len(argv) == 3 and argv[0] == "write":
            write(argv[1], argv[2])
            return 0
        if len(argv) == 3 and argv[0] == "check":
            print(check(argv[1], argv[2]))
        elif len(argv) == 5 and argv[0] == "damage":
            print(damage(*argv[1:]))
        else:
            print("FAIL vtiming: usage: vtiming.py write|check LIB VDIR | damage CASE LIB VDIR WORK")
    except (Fail, rs.Fail, OSError) as e:
        print("FAIL vtiming: %s" % e)
        return 1 if argv and argv[0] == "write" else 0
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
