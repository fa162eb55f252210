"""Design-rule checks on the lumped values of spice/cobia.spice.

Rules that no simulation shows (the simulator takes a negative inductor or
a negative line length without a word):

* Base inductance.  LBn = lb_scale x LB_total,n - (L_stack,n + L_grid,n +
  L_bank,n) must not be negative at the smallest lb_scale that the rows use
  (0.6): a negative inductor with a stated Q is also a negative resistance,
  and it would cancel inductance that the silicon keeps.  So LB_total,n is
  at least the drawn fixed part / 0.6.
* Drawn inductances (spice/cobia_drawn.spice, from the layout script) are
  not negative: each stage's runs, Co's and Cin's plates and runs, the output
  termination's.
* Lines.  No line length is negative, and no single tline instance exceeds
  the 140 um that its twelve sections resolve at 400 GHz (each emitter stub
  TLsh n is two instances of half its length in spice/cobia.spice).
* Floorplan.  A line that joins two pins of the drawn core is at least as
  long as the distance between them (cb_d*, from the layout script): TLser n
  from k(n-1) to e(n), TLload n from c(n) to tap(n), the emitter stub TLsh n
  from e(n) to sg(n) (its short, Ce with R_E), each vcc rail segment between
  its taps (the last one from tap 4 to the vcc pin).

`python3 -m cobia.netlist [spice/cobia.spice]` reads the file and the files
it .includes beside it, prints each value and exits 1 on a broken rule.
"""
import os
import re
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12}
LB_SCALES = (0.6, 1.0, 1.4)
TLINE_MAX_M = 140e-6
SH_INSTANCES = 2     # each emitter stub TLsh n: two tline halves in series (spice/cobia.spice)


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


def read_netlist(path):
    """The top-level .params of a netlist and of every file it .includes from its folder."""
    folder = os.path.dirname(path)
    with open(path) as fh:
        text = fh.read()
    params = {}
    for line in text.splitlines():
        m = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if m:
            params.update(read_netlist(os.path.join(folder, m.group(1).strip("'\""))))
    params.update(read_params(text))
    return params


def check(params, stages=4):
    """Return (rows, faults): each row (name, value in SI units), each fault a string."""
    rows, faults = [], []

    def get(name):
        if name not in params:
            raise NetlistError(f"missing .param {name}")
        return params[name]

    drawn = ("lstk", "lgrid", "lbank", "le", "lc", "lci", "lk", "ltap", "lsg")
    for n in range(1, stages + 1):
        for name in drawn:
            value = get(f"cb_{name}{n}")
            rows.append((f"{name}{n} (drawn)", value))
            if value < 0:
                faults.append(f"cb_{name}{n} = {value*1e12:.3f} pH: a drawn inductance is negative")
    for name in ("cb_lco", "cb_lot", "cb_lib", "cb_lob", "cb_lcin"):
        if get(name) < 0:
            faults.append(f"{name} = {get(name)*1e12:.3f} pH: a drawn inductance is negative")
    for n in range(1, stages + 1):
        lbt = get(f"cb_lbt{n}")
        fixed = get(f"cb_lstk{n}") + get(f"cb_lgrid{n}") + get(f"cb_lbank{n}")
        rows.append((f"LB{n} fixed part", fixed))
        for scale in LB_SCALES:
            lbn = scale * lbt - fixed
            rows.append((f"LB{n} at lb_scale {scale}", lbn))
            if lbn < 0:
                faults.append(f"LB{n} = {lbn*1e12:.3f} pH at lb_scale {scale}: the fixed part "
                              f"({fixed*1e12:.2f} pH) exceeds {scale} x LB_total ({scale*lbt*1e12:.2f} pH)")
    lines = []          # (name, length, tline instances it is drawn as)
    for n in range(1, stages + 1):
        lines.append((f"TLsh{n}", get(f"cb_sh{n}"), SH_INSTANCES))
        lines.append((f"TLload{n}", get(f"cb_ld{n}"), 1))
    for n in range(2, stages + 1):
        lines.append((f"TLser{n}", get(f"cb_ser{n}"), 1))
    for n in range(1, stages + 1):
        lines.append((f"rail{n}", get(f"cb_rail{n}"), 1))
    for name in ("cb_inser", "cb_instub", "cb_outser", "cb_outstub"):
        lines.append((name[3:], get(name), 1))
    spans = [(f"TLser{n}", f"cb_ser{n}", f"cb_dser{n}") for n in range(2, stages + 1)]
    spans += [(f"TLload{n}", f"cb_ld{n}", f"cb_dld{n}") for n in range(1, stages + 1)]
    spans += [(f"TLsh{n}", f"cb_sh{n}", f"cb_dsh{n}") for n in range(1, stages + 1)]
    spans += [(f"rail{n}", f"cb_rail{n}", f"cb_drail{n}") for n in range(1, stages + 1)]
    for name, line, dist in spans:
        rows.append((f"{name} shortest (floorplan)", get(dist)))
        if get(line) < get(dist):
            faults.append(f"{name}: {get(line)*1e6:.1f} um is shorter than the "
                          f"{get(dist)*1e6:.1f} um between its pins in the drawn core")
    for name, length, instances in lines:
        rows.append((f"{name} lumped length", length))
        if length < 0:
            faults.append(f"{name}: negative length ({length*1e6:.1f} um)")
        if length / instances > TLINE_MAX_M:
            faults.append(f"{name}: {length*1e6:.1f} um in {instances} tline instance(s) is over "
                          f"the {TLINE_MAX_M*1e6:.0f} um that one instance resolves")
    return rows, faults


def main(argv):
    path = argv[1] if len(argv) > 1 else "spice/cobia.spice"
    try:
        rows, faults = check(read_netlist(path))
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
