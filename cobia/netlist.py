"""Design-rule checks on the lumped values of spice/cobia.spice.

Two rules that no simulation shows (the simulator takes a negative inductor
or a negative line length without a word):

* Base inductance.  LBn = lb_scale x LB_total,n - L_bank,n - L_route,n must
  not be negative at the smallest lb_scale that the rows use (0.6): a
  negative inductor with a stated Q is also a negative resistance, and it
  would cancel inductance that the silicon keeps.
* Routes inside the core.  Each lumped line that continues an in-core route
  is shortened by the route's length: TLsh by the emitter route, TLload by
  the collector route, TLser and the output series line by the coupling
  route.  The remainder must not be negative, and no single tline instance
  may exceed the 140 um that its twelve sections resolve at 400 GHz.

`python3 -m cobia.netlist [spice/cobia.spice]` prints each value and exits 1
on a broken rule.
"""
import re
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12}
LB_SCALES = (0.6, 1.0, 1.4)
TLINE_MAX_M = 140e-6


class NetlistError(Exception):
    """A value that can't be read, or a design rule that is broken."""


def number(text):
    """A SPICE number with its scale suffix: '3.5p' -> 3.5e-12."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-zA-Z]*",
                     text.strip().lower())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def read_params(text):
    """Every top-level `.param name = value` of a netlist, by name (lower case).

    Only plain numbers are read; an expression is refused, since the rules
    below are about the typed design values."""
    params = {}
    depth = 0
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        low = line.lower()
        if low.startswith(".subckt"):
            depth += 1
        elif low.startswith(".ends"):
            depth -= 1
        elif low.startswith(".param") and depth == 0:
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                params[name.lower()] = number(value)
    return params


def check(params, stages=4):
    """Return (rows, faults): each row (name, value in SI units), each fault a string."""
    rows, faults = [], []

    def get(name):
        if name not in params:
            raise NetlistError(f"missing .param {name}")
        return params[name]

    lbank, lroute = get("cb_lbank"), get("cb_lroute")
    re_, rc, rk = get("cb_re"), get("cb_rc"), get("cb_rk")
    for n in range(1, stages + 1):
        lbt = get(f"cb_lbt{n}")
        for scale in LB_SCALES:
            lbn = scale * lbt - lbank - lroute
            rows.append((f"LB{n} at lb_scale {scale}", lbn))
            if lbn < 0:
                faults.append(f"LB{n} = {lbn*1e12:.3f} pH at lb_scale {scale}: "
                              f"L_bank + L_route ({(lbank+lroute)*1e12:.2f} pH) exceed "
                              f"{scale} x LB_total ({scale*lbt*1e12:.2f} pH)")
    lines = []
    for n in range(1, stages + 1):
        lines.append((f"TLsh{n}", get(f"cb_sh{n}") - re_))
        lines.append((f"TLload{n}", get(f"cb_ld{n}") - rc))
    for n in range(2, stages + 1):
        lines.append((f"TLser{n}", get(f"cb_ser{n}") - rk))
    lines.append(("TLoutser", get("cb_outser") - rk))
    for name in ("cb_inser", "cb_instub", "cb_outstub", "cb_rail", "cb_re", "cb_rc", "cb_rk"):
        lines.append((name[3:], get(name)))
    for name, length in lines:
        rows.append((f"{name} lumped length", length))
        if length < 0:
            faults.append(f"{name}: the in-core route is longer than the line ({length*1e6:.1f} um left)")
        if length > TLINE_MAX_M:
            faults.append(f"{name}: {length*1e6:.1f} um is over the {TLINE_MAX_M*1e6:.0f} um "
                          "that one tline instance resolves")
    return rows, faults


def main(argv):
    path = argv[1] if len(argv) > 1 else "spice/cobia.spice"
    try:
        with open(path) as fh:
            rows, faults = check(read_params(fh.read()))
    except (OSError, NetlistError) as err:
        print(f"cobia.netlist: {err}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name}: {value:.4g}")
    for fault in faults:
        print(f"FAULT {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
