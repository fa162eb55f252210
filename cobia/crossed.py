"""COBIA at the crossed corners: the page doc/crossed_corners.md.

    python3 -m cobia.crossed corners CONFIG
    python3 -m cobia.crossed doc CONFIG RUNS OUT [--command TEXT]
    python3 -m cobia.crossed thermal

corners: prints the names of CONFIG's [[corner]] entries, one a line.

thermal: the crossed configuration's command bench (run by `signoff sim`, which
sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER and
SIGNOFF_TEMP): each CB unit's junction temperature and current at the
operating point of the amplifier, pins driven as in the sp bench, RF ports
in 50 ohm.  Each stage's transistor is units, npn13G2 instances XQn<letter>
of spice/cobia_core.spice (the units are read from there).  The kit's npn13G2
is VBIC with self-heating: the voltage of its thermal node t is the unit's
rise over ambient (K).  ngspice's wrnodev writes every node, so each unit's
node is found by its name, xdut.xch.xcore.xq1a.t for XQ1a on the schematic;
on the extracted core signoff names a device by its schematic path, so the
same name is taken with '.' or '_' on either side of xqN<letter>
(xdut.xch.xcore_xq1a_t too).  Every unit of the schematic must have exactly
one node, and no other unit may.

What is read per stage is its collector current I_C (XLCn's: the collector's
only DC path), its base current and its V_CE and V_BE at the core's pins, which
its units share; per unit only the rise.  A unit's dissipation is its rise
over the card's rth = 3260 K/W x (4/Nx)^0.9 (at DC the thermal node is P x
rth), and the units' dissipations must add up to the stage's, I_C V_CE +
I_B V_BE, within 1 % (they do to 2e-5 at hot_high_tt), or the nodes
read are not that stage's units.  A unit's collector current is then the
stage's times the unit's share of the dissipation (its units share V_CE and
V_BE, so each carries current in proportion to the power it dissipates).
Prints, for each stage n and each of its units u (a, b, ..):
    tjn_c       the hottest unit's junction temperature, C (ambient plus rise)
    icn_ma      the stage's collector current, mA
    icn_unit_ma the largest unit's collector current, mA (the card's 3 mA x Nx
                holds a device: a unit)
    vcen_v      V_CE at the stage's pins, V
    tjnu_c      each unit's junction temperature, C
    icnu_ma     each unit's collector current, mA
Exits 1, with the reason, when the simulation fails or a figure can't be read.

doc: for each corner NAME of CONFIG, reads what
`signoff sim CONFIG ... --corner NAME --out RUNS/NAME` left in RUNS/NAME/spec/:
values.csv (every figure, at every point of each row's `at`) and table.md
(signoff's status of each row at that corner).  Writes OUT: the corners, a
table of each row's figures at each corner beside the row's limit, and the
rows that signoff did not report as met, in its own words.  Nothing here
holds a figure against its limit: the statuses are signoff's.

A garbled values.csv or table.md (a header, row, corner, unit or number that
differs from what CONFIG says) is an error: the reason on stderr,
exit status 1, and OUT not written.  A corner with no run is printed as
such, and the exit status is 1.
"""

import csv
import datetime
import os
import re
import subprocess
import sys
import tomllib

from cobia import model, stage

# the card's thermal resistance, K/W, of an Nx = 4 device (sg13g2_hbt_mod.lib:
# 3260 x (4/Nx)^0.9)
RTH4 = 3260.0
RISE_TOL = 0.01                 # the units' rises against the stage's dissipation x rth
STAGES = 4
CORE = os.path.join("spice", "cobia_core.spice")

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class CrossedError(ValueError):
    """An input that is missing, garbled or not what the configuration says."""


def read_config(path):
    """Return (corners, rows) of a signoff configuration: lists of dicts.

    Each corner gets 'why': the comment lines just above its [[corner]]."""
    with open(path, "rb") as f:
        cfg = tomllib.load(f)
    corners = cfg.get("corner", [])
    rows = cfg.get("spec", [])
    if not corners or not rows:
        raise CrossedError(f"{path}: no [[corner]] or no [[spec]]")
    whys = []
    comment = []
    with open(path, encoding="utf-8") as f:
        for line in f:
            s = line.strip()
            if s.startswith("#"):
                comment.append(s.lstrip("#").strip())
            elif s == "[[corner]]":
                whys.append(" ".join(comment))
                comment = []
            else:
                comment = []
    for corner, why in zip(corners, whys):
        corner["why"] = why
    return corners, rows


def _corner_names(corners):
    return {corners} if isinstance(corners, str) else set(corners)


def read_values(path, corners, rows):
    """values.csv of a run: {(corner, row, at): (value, netlist)}, in file order.

    corners: the corner a line may name (a run of one corner), or a list of them
    (a run of several)."""
    names = _corner_names(corners)
    units = {r["name"]: r.get("unit", "") for r in rows}
    out = {}
    with open(path, newline="", encoding="utf-8") as f:
        reader = csv.reader(f)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise CrossedError(f"{path}: header {header}, not {VALUES_HEADER}")
        for n, rec in enumerate(reader, start=2):
            if len(rec) != len(VALUES_HEADER):
                raise CrossedError(f"{path}:{n}: {len(rec)} fields, not {len(VALUES_HEADER)}")
            row, where, value, unit, netlist = rec
            if row not in units:
                raise CrossedError(f"{path}:{n}: row {row!r} is not in the configuration")
            head, _, at = where.partition(" ")
            if head not in names:
                raise CrossedError(f"{path}:{n}: corner {head!r} in the run of {', '.join(sorted(names))}")
            if unit != units[row]:
                raise CrossedError(f"{path}:{n}: unit {unit!r} where {row} has {units[row]!r}")
            try:
                x = float(value)
            except ValueError:
                raise CrossedError(f"{path}:{n}: value {value!r} is not a number") from None
            if (head, row, at) in out:
                raise CrossedError(f"{path}:{n}: {row} at {head} {at!r} twice")
            out[(head, row, at)] = (x, netlist)
    return out


def read_statuses(path, corners, rows, every_row=True):
    """table.md of a run: {row: (status, worst, corner of the worst, its at)}.

    corners as for read_values.  every_row: each row of ROWS must have a line (a run
    of every bench); else a row with no line is left out (a run of some benches)."""
    names = _corner_names(corners)
    by_text = {}
    for r in rows:
        by_text[r.get("about", r["name"])] = r["name"]
    out = {}
    with open(path, encoding="utf-8") as f:
        lines = [s.strip() for s in f if s.strip()]
    cells = [[c.strip() for c in s.strip("|").split("|")] for s in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER:
        raise CrossedError(f"{path}: not signoff's table (header {cells[0] if cells else None})")
    for n, c in enumerate(cells[2:], start=3):
        if len(c) != len(TABLE_HEADER):
            raise CrossedError(f"{path}:{n}: {len(c)} cells, not {len(TABLE_HEADER)}")
        text, _, worst, _, where, _, _, status = c
        if text not in by_text:
            raise CrossedError(f"{path}:{n}: row {text!r} is not in the configuration")
        head, _, at = where.partition(" ")
        if where and head not in names:
            raise CrossedError(f"{path}:{n}: corner of {where!r} in the run of {', '.join(sorted(names))}")
        if not status:
            raise CrossedError(f"{path}:{n}: no status")
        if by_text[text] in out:
            raise CrossedError(f"{path}:{n}: a second line for {by_text[text]}")
        out[by_text[text]] = (status, worst, head, at)
    missing = [r["name"] for r in rows if r["name"] not in out]
    if missing and every_row:
        raise CrossedError(f"{path}: no line for {', '.join(missing)}")
    return out


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def figure_table(corners, rows, runs):
    """Markdown lines: one line for each row and point, one column for each corner.

    runs: {corner name: {(row, at): (value, netlist)}} for the corners that ran."""
    names = [c["name"] for c in corners]
    head = ["row", "figure", "at", "limit"] + names
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in rows:
        ats = []
        for name in names:
            for (row, at) in runs.get(name, {}):
                if row == r["name"] and at not in ats:
                    ats.append(at)
        for at in ats or ["(none)"]:
            cells = [r["name"], r["figure"], at, limit_text(r)]
            for name in names:
                if name not in runs:
                    cells.append("not run")
                    continue
                got = runs[name].get((r["name"], at))
                if got is None:
                    cells.append("no figure")
                else:
                    value, netlist = got
                    cells.append(f"{value:.4g}" + ("" if netlist == "schematic" else f" ({netlist})"))
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def misses(corners, rows, statuses, runs):
    """Plain lines for each row at each corner that signoff did not report as met,
    with the row's figures there at each point of its `at`.

    statuses: {corner name: {row: (status, worst, where)}} for the corners that ran;
    runs: as for figure_table."""
    about = {r["name"]: r.get("about", "") for r in rows}
    units = {r["name"]: r.get("unit", "") for r in rows}
    out = []
    for c in corners:
        got = statuses.get(c["name"])
        if got is None:
            continue
        for r in rows:
            status, worst, where = got[r["name"]]
            if status.startswith("met"):
                continue
            line = f"- {c['name']}: {r['name']} ({about[r['name']]}), {limit_text(r)}: {status}"
            if worst:
                line += f"; worst {worst}{' ' + units[r['name']] if units[r['name']] else ''} at {where}"
            figs = [f"{v:.4g} at {at}" for (row, at), (v, _) in runs.get(c["name"], {}).items()
                    if row == r["name"]]
            if len(figs) > 1:
                line += f" (figures: {'; '.join(figs)})"
            out.append(line)
    return out


def render(config, corners, rows, runs, statuses, command, source):
    """The whole page as text."""
    netlists = sorted({nl for run in runs.values() for (_, nl) in run.values()})
    lines = [
        "# COBIA at crossed corners",
        "",
        "Made by `make crossed` (not in CI), which ran, for each crossing NAME below:",
        "",
        f"    {command}",
        "",
        f"then `python3 -m cobia.crossed doc` on the runs.  Source: {source}; "
        f"written {datetime.date.today().isoformat()}.",
        "",
        f"Every figure below is from those `signoff sim` runs, on the "
        f"{', '.join(netlists) if netlists else '(no)'} netlist of cobia_core, one run "
        "folder a corner.  The rows are the project's own in "
        f"{config}, written with the specification's limits and, for T_j and I_C "
        "of the CB stages (each stage's transistor is units, npn13G2 instances of their own), "
        "the npn13G2 model card's (125 C at the stage's hottest unit; 3 mA x Nx, Nx the "
        "emitters of the stage's units together); supply power is bound "
        "by the specification at the typical corner only and is shown here beside "
        "that limit.  The status of each row is signoff's (its table.md); this page "
        "judges nothing itself.",
        "",
        "## Crossings",
        "",
        "| corner | process | res | cap | hbt | temp (C) | vdd (V) | vlogic (V) | why |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for c in corners:
        params = c.get("params", {})
        lines.append(
            f"| {c['name']} | {c.get('process', '')} | {c.get('res', 'typ')} | "
            f"{c.get('cap', 'typ')} | {c.get('hbt', 'typ')} | {c.get('temp', '')} | "
            f"{c.get('vdd', '')} | {params.get('vlogic', '')} | {c.get('why', '')} |")
    lines += ["", f"## Figures ({', '.join(netlists) if netlists else 'none'})", ""]
    lines += figure_table(corners, rows, runs)
    lines += ["", "## What misses (signoff's status at each crossing)", ""]
    missed = misses(corners, rows, statuses, runs)
    not_run = [c["name"] for c in corners if c["name"] not in runs]
    lines += missed or ["- Nothing: signoff reported every row met at every crossing that ran."]
    if not_run:
        lines += ["", "## Not run", ""]
        lines += [f"- {name}: no run folder with spec/values.csv and spec/table.md" for name in not_run]
    return "\n".join(lines) + "\n"


def collect(config, runs_dir):
    """Read CONFIG and every corner's run under RUNS_DIR."""
    corners, rows = read_config(config)
    runs, statuses = {}, {}
    for c in corners:
        spec = os.path.join(runs_dir, c["name"], "spec")
        values = os.path.join(spec, "values.csv")
        table = os.path.join(spec, "table.md")
        if not (os.path.isfile(values) and os.path.isfile(table)):
            continue
        runs[c["name"]] = {(row, at): v for (_, row, at), v in read_values(values, c["name"], rows).items()}
        statuses[c["name"]] = {row: (status, worst, at) for row, (status, worst, _, at)
                                in read_statuses(table, c["name"], rows).items()}
    return corners, rows, runs, statuses


def git_source():
    try:
        out = subprocess.run(["git", "describe", "--always", "--dirty"],
                             capture_output=True, text=True, check=True)
        return "git " + out.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not a git checkout"


# --- The thermal bench -----------------------------------------------------------

def thermal_deck(head, stages=STAGES):
    """The amplifier at its operating point: each stage's pins and currents echoed,
    every node written by wrnodev to nodes.txt."""
    lines = [head + "* RF ports terminated in 50 ohm, as in the power bench",
             "Rin rfin 0 50", "Rout rfout 0 50", "XDUT rfin rfout vcc iref range 0 cobia",
             model.nodeset("xdut.xch").rstrip("\n"),
             ".control", "set num_threads=1", "op"]
    for n in range(1, stages + 1):
        # XLCn's current flows from the collector towards vcc, XLSn's from the base
        # to its bank: I_C and I_B are their negatives
        lines += [f"let ic{n}_ma = -l.xdut.xch.xlc{n}.l1#branch*1e3",
                  f"let ib{n}_ma = -l.xdut.xch.xls{n}.l1#branch*1e3",
                  f"let vce{n}_v = v(xdut.xch.c{n}) - v(xdut.xch.e{n})",
                  f"let vbe{n}_v = v(xdut.xch.b{n}) - v(xdut.xch.e{n})"]
        lines += [f'echo "{name}{n}_{unit} = $&{name}{n}_{unit}"' for name, unit in PINS]
    lines += ["wrnodev nodes.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# wrnodev's line for a CB unit's thermal node (XQ1a: xq1a), schematic or extracted
RISE_LINE = re.compile(r"\.ic v\(xdut\.xch\.xcore[._]xq(\d+)([a-z]+)[._]t\) = (\S+)", re.I)
PINS = [("ic", "ma"), ("ib", "ma"), ("vce", "v"), ("vbe", "v")]


def read_units(path):
    """{stage n: {letter: Nx}} of the schematic's CB units (cobia.stage.cb_units)."""
    try:
        units, _ = stage.cb_units(path)
    except stage.StageError as e:
        raise CrossedError(str(e)) from None
    if sorted(units) != list(range(1, len(units) + 1)):
        raise CrossedError(f"{path}: CB units of stages {sorted(units)}, not 1 to {len(units)}")
    return units


def read_rises(path, units):
    """Each CB unit's temperature rise (K) from ngspice's wrnodev file: the voltage of
    its thermal node t (RISE_LINE).  units: {stage n: {letter: Nx}} of the schematic.
    Returns {stage n: {letter: rise}}.  Raises CrossedError for a unit with no node,
    or two, a node of a unit that the schematic does not have, or a value that is not a
    number."""
    found = {}
    with open(path, encoding="utf-8") as f:
        for n, line in enumerate(f, start=1):
            m = RISE_LINE.fullmatch(line.strip())
            if not m:
                continue
            st, letter = int(m[1]), m[2].lower()
            name = f"xq{st}{letter}"
            if letter not in units.get(st, {}):
                raise CrossedError(f"{path}:{n}: a thermal node for {name}, which the "
                                   "schematic does not have")
            if letter in found.setdefault(st, {}):
                raise CrossedError(f"{path}:{n}: a second thermal node for {name}")
            try:
                found[st][letter] = float(m[3])
            except ValueError:
                raise CrossedError(f"{path}:{n}: {m[3]!r} is not a number") from None
    missing = [f"xq{st}{u}" for st in sorted(units) for u in units[st]
               if u not in found.get(st, {})]
    if missing:
        raise CrossedError(f"{path}: no thermal node for unit " + ", ".join(missing))
    return {st: {u: found[st][u] for u in units[st]} for st in sorted(units)}


def rth(nx):
    """The card's thermal resistance (K/W) of an npn13G2 of nx emitters."""
    return RTH4 * (4 / nx) ** 0.9


def junction_figures(t_amb, rises, pins, units):
    """[(name, value)] for each stage and unit from the ambient (C), the units' rises
    (K; read_rises), pins (per stage a dict of ic_ma, ib_ma, vce_v, vbe_v) and units
    ({stage n: {letter: Nx}}).  Raises CrossedError where the units' dissipations,
    rise / rth(Nx), do not add up to the stage's within RISE_TOL."""
    if sorted(rises) != sorted(units) or len(pins) != len(units):
        raise CrossedError(f"rises of stages {sorted(rises)}, pins of {len(pins)}, "
                           f"units of {sorted(units)}")
    out = []
    for n, p in zip(sorted(units), pins):
        watts = (p["ic_ma"] * p["vce_v"] + p["ib_ma"] * p["vbe_v"]) * 1e-3
        unit_w = {u: rises[n][u] / rth(nx) for u, nx in units[n].items()}
        total = sum(unit_w.values())
        if not abs(total - watts) <= RISE_TOL * abs(watts):
            raise CrossedError(
                f"stage {n}: the thermal nodes of its {len(unit_w)} units rise "
                + ", ".join(f"{rises[n][u]:.4g}" for u in unit_w)
                + f" K, {total * 1e3:.4g} mW at the card's rth; its pins dissipate "
                f"{watts * 1e3:.4g} mW: not this stage's units")
        tj = {u: t_amb + rises[n][u] for u in unit_w}
        ic = {u: p["ic_ma"] * w / total for u, w in unit_w.items()}
        out += [(f"tj{n}_c", max(tj.values())), (f"ic{n}_ma", p["ic_ma"]),
                (f"ic{n}_unit_ma", max(ic.values())), (f"vce{n}_v", p["vce_v"])]
        for u in unit_w:
            out += [(f"tj{n}{u}_c", tj[u]), (f"ic{n}{u}_ma", ic[u])]
    return out


def thermal_bench():
    """One corner, as the crossed configuration's command bench. Returns the exit status."""
    from cobia import model, tables
    corner, header, netlist = tables.signoff_env(CrossedError)
    try:
        t_amb = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise CrossedError("SIGNOFF_TEMP is unset or not a number") from None
    root = os.path.abspath(".")
    units = read_units(os.path.join(root, CORE))
    tables.enter_run_dir()
    head = model._head(f"COBIA junction temperatures, corner {corner}", header, netlist, root)
    try:
        tables.run_ngspice("thermal.sp", thermal_deck(head, len(units)), ["nodes.txt"])
    except tables.TableError as e:
        raise CrossedError(str(e)) from None
    pins = []
    for n in range(1, len(units) + 1):
        try:
            pins.append({f"{name}_{unit}": model._printed("thermal.log", f"{name}{n}_{unit}")
                         for name, unit in PINS})
        except model.ModelError as e:
            raise CrossedError(str(e)) from None
    for name, value in junction_figures(t_amb, read_rises("nodes.txt", units), pins, units):
        print(f"{name} = {value:.6g}")
    return 0


USAGE = ("usage: python3 -m cobia.crossed corners CONFIG\n"
         "       python3 -m cobia.crossed doc CONFIG RUNS OUT [--command TEXT]\n"
         "       python3 -m cobia.crossed thermal")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    command = "signoff sim CONFIG sp power --corner NAME --out RUNS/NAME"
    if "--command" in argv:
        i = argv.index("--command")
        if i + 1 >= len(argv):
            print(USAGE, file=sys.stderr)
            return 1
        command = argv[i + 1]
        del argv[i:i + 2]
    try:
        if argv == ["thermal"]:
            return thermal_bench()
        if len(argv) == 2 and argv[0] == "corners":
            corners, _ = read_config(argv[1])
            for c in corners:
                print(c["name"])
            return 0
        if len(argv) == 4 and argv[0] == "doc":
            config, runs_dir, out = argv[1:]
            corners, rows, runs, statuses = collect(config, runs_dir)
            text = render(config, corners, rows, runs, statuses, command, git_source())
            with open(out, "w", encoding="utf-8") as f:
                f.write(text)
            not_run = [c["name"] for c in corners if c["name"] not in runs]
            if not_run:
                print(f"cobia.crossed: no run at {', '.join(not_run)}", file=sys.stderr)
                return 1
            return 0
    except (OSError, ValueError, tomllib.TOMLDecodeError) as e:
        print(f"cobia.crossed: {e}", file=sys.stderr)
        return 1
    print(USAGE, file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
