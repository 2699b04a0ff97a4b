"""The block's constraint file (flow/block.cfg) for flow/report.py and flow/stacheck.py.
   read(path) -> dict: clock_port, period, input_delay, output_delay, input_transition,
   output_load (floats but the port), rc {CORNER: nom|max|min}, slow [(libset, check,
   pin, why)].  Raises SpecError("PATH line N: ...") on anything it does not know, a
   missing or repeated entry or a value out of range; flow/spec.tcl reads the same file
   for flow/pnr.tcl and flow/sta.tcl, with the same rules."""
import re

SINGLE = ("clock", "input_delay", "output_delay", "input_transition", "output_load")


class SpecError(Exception):
    pass


def _num(v, lo, hi, what, where):
    try:
        x = float(v)
    except ValueError:
        x = None
    if x is None or not lo <= x <= hi:
        raise SpecError(f"{where}: {what} must be a number from {lo:g} to {hi:g}, not '{v}'")
    return x


def read(path):
    try:
        text = open(path).read()
    except OSError:
        raise SpecError(f"no constraint file {path}")
    s = {"rc": {}, "slow": []}
    for ln, line in enumerate(text.splitlines(), 1):
        w = line.split("#", 1)[0].split()
        if not w:
            continue
        k, n, at = w[0], len(w), f"{path} line {ln}"
        if k in SINGLE and (k in s or (k == "clock" and "period" in s)):
            raise SpecError(f"{at}: a second '{k}' entry")
        if k == "clock":
            if n != 3:
                raise SpecError(f"{at}: clock wants PORT PERIOD_NS")
            s["clock_port"] = w[1]
            s["period"] = _num(w[2], 0.001, 1e6, "the clock period (ns)", at)
        elif k in ("input_delay", "output_delay"):
            if n != 2:
                raise SpecError(f"{at}: {k} wants one fraction of the period")
            s[k] = _num(w[1], 0, 0.999, f"{k} (a fraction of the period)", at)
        elif k in ("input_transition", "output_load"):
            unit = "ns" if k == "input_transition" else "pF"
            if n != 2:
                raise SpecError(f"{at}: {k} wants one value in {unit}")
            s[k] = _num(w[1], 0, 1e3, f"{k} ({unit})", at)
        elif k == "rc":
            if n != 3:
                raise SpecError(f"{at}: rc wants CORNER RC")
            if w[2] not in ("nom", "max", "min"):
                raise SpecError(f"{at}: RC corner must be nom, max or min, not '{w[2]}'")
            if w[1] in s["rc"]:
                raise SpecError(f"{at}: a second rc entry for {w[1]}")
            s["rc"][w[1]] = w[2]
        elif k == "slow":
            if n < 5:
                raise SpecError(f"{at}: slow wants LIBSET CHECK PIN WHY")
            ls, chk, pin = w[1:4]
            if ls not in ("vb", "hd"):
                raise SpecError(f"{at}: LIBSET must be vb or hd, not '{ls}'")
            if chk not in ("max_slew", "max_capacitance"):
                raise SpecError(f"{at}: CHECK must be max_slew or max_capacitance, not '{chk}'")
            if not re.fullmatch(r"[^/]+/[^/]+", pin):
                raise SpecError(f"{at}: PIN must be INSTANCE/PIN, not '{pin}'")
            if any(e[:3] == (ls, chk, pin) for e in s["slow"]):
                raise SpecError(f"{at}: {ls} {chk} {pin} is listed twice")
            s["slow"].append((ls, chk, pin, " ".join(w[4:])))
        else:
            raise SpecError(f"{at}: unknown entry '{k}'")
        if k == "clock":
            s["clock"] = True
    for k in SINGLE:
        if k not in s:
            raise SpecError(f"{path}: no '{k}' entry")
    if not s["rc"]:
        raise SpecError(f"{path}: no 'rc' entry")
    del s["clock"]
    return s
