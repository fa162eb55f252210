"""The base-inductance sweep of COBIA: doc/lb_sweep.md, doc/lb_sweep.csv, doc/lb_sweep.png.

    python3 -m cobia.sweep run     the simulations; each signoff sim call's output in a .log
    python3 -m cobia.sweep doc     the logs into the three files in doc/
    (`make sweep` runs both; not in CI)

What is swept: LB_total,n, all the inductance from stage n's base to its bank's
RF ground (.param cb_lbt1..cb_lbt4 in spice/cobia.spice).  The lumped part is
LBn = lb_scale x LB_total,n - (cb_lstkN + cb_lgridN + cb_lbankN), the last three
drawn (spice/cobia_drawn.spice).  All four LB_total are set to one value L,
L = 1.0, 1.5, ..., 5.0 pH, lb_scale 1.0, both ranges, at every corner of
signoff/cobia.toml.  A point whose L is under a stage's drawn fixed part has a
negative LBn: not buildable with today's drawing, simulated as a what-if and
flagged "below the drawn base path".

run: for each L, one call (one at a time, six simulations at once)

    signoff sim signoff/cobia.toml sp model --samples 0 --at lb_scale=1.0
        --at range_high=1,0 --at cb_lbt1=L ... --at cb_lbt4=L
        --out build/signoff/sweep/lbt_<L> -j 6

Then the kick bench at every (corner, range, L) whose least K is under 2
(the model's k_model_min, or the sp bench's k_min where the model run failed),
the least K first, at most 20 points, one call for each:

    signoff sim signoff/cobia.toml kick --corner C --at lb_scale=1.0 --at range_high=R
        --at cb_lbt1=L ... --out build/signoff/sweep/kick_<C>_lbt_<L>_<range> -j 6

The kick bench prints more than the 30 figures that signoff puts on its line, so
its ring_ratio is read from the call's spec/values.csv (signoff's record of every
figure a row judges: ring_high and ring_low, both of this one run).

Each call's output goes to <its --out>.log (its stderr to .err): a first line
"# command: ...", signoff's output, a last line "# exit status: N".  signoff sim
exits 1 when a row is missed (the slow corners miss: normal here) and 2 or more
when it can't run.  run writes build/signoff/sweep/sweep.json (date, source, wall
time, each call and its exit status) and exits 1 if a call could not run.

doc: reads the logs and writes doc/lb_sweep.csv, then the page and the plot from
that CSV.  signoff prints one line for each bench and point,

    sp tt cb_lbt1=3e-12 ... lb_scale=1.0 range_high=1.0: ivdd=0.035295, s21_db=8.2756, ...

or, for a run that failed, its reason after the colon: that point is recorded
as a failure with the reason.  A figure printed as "none" (not a number) is
recorded as such.  A log that is missing, truncated (no "Not a sign-off." line
or no exit status), garbled (a line that can't be read, a point twice, a point
that is not this sweep's, a point missing) or made on any netlist but the
extracted core is an error: the reason on stderr, exit status 1, nothing written.
A call that could not run (exit 2 or more) puts its reason on each of its
points; the files are written and the exit status is 1.
"""

import argparse
import datetime
import glob
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

from cobia import crossed, netlist, tables

CONFIG = "signoff/cobia.toml"
LOCKED = "signoff/cobia.limits.toml"
NETLIST = "spice/cobia.spice"
GDS = "build/layout/cobia_core.gds"
RUNS = os.path.join("build", "signoff", "sweep")
META = "sweep.json"
DOC = "doc"
STAGES = 4
L_PH = [1.0 + 0.5 * k for k in range(9)]       # LB_total, pH: 1.0 to 5.0
RANGES = (1, 0)                                 # range_high: the high range first
LB_SCALE = 1.0
JOBS = 6                                        # simulations at once, of 8 cores
K_KICK = 2.0                                    # a kick where the least K is under this
KICK_MOST = 20                                  # kick runs at most
RING_MAX = 0.1                                  # the specification's ring_ratio limit
AGREE_DB = 1.0                                  # the specification's model agreement
EXTRACTED = "* cobia_core, extracted by Magic"  # signoff's title of the extracted core

# The figures each bench must print in a run that did not fail; the model's
# bw3db_ghz is absent when its S21 has no 3-dB band round 245 GHz, and the kick
# bench prints ring_ratio only when it could judge the ring (else "kick: why").
REQUIRED = {"sp": ["s21_db", "nf_db", "s11_max_db", "k_min", "mu_min"],
            "model": ["s21_model_db", "nf_model_db", "s21_error_db", "k_model_min", "mu_model_min"],
            "kick": []}
COLUMNS = ["corner", "range_high", "L_ph", "below_drawn_path", "lb_lumped_min_ph",
           "s21_db", "nf_db", "s11_max_db", "k_min", "mu_min",
           "s21_model_db", "nf_model_db", "s21_error_db", "bw3db_ghz", "k_model_min",
           "mu_model_min", "ring_ratio", "status"]
NUMBERS = [c for c in COLUMNS if c not in ("corner", "range_high", "below_drawn_path", "status")]
WHAT_IF = "below the drawn base path: what-if"


class SweepError(ValueError):
    """A log or a table that is missing, truncated, garbled or not this sweep's."""


# --- The points -------------------------------------------------------------------

def tag(l_ph):
    """The run folder's name for one L: 2.5 pH -> lbt_2p5."""
    return f"lbt_{l_ph:.1f}".replace(".", "p")


def kick_tag(l_ph, rng, corner):
    """The kick run folder's name for one point: kick_fast_cold_lbt_4p5_high."""
    return f"kick_{corner}_{tag(l_ph)}_{range_name(rng)}"


def range_name(rng):
    return "high" if rng else "low"


def corner_names():
    """The corners of signoff/cobia.toml: the specification's four, then the project's."""
    locked = tables.config_corners(LOCKED)
    return locked + [c for c in tables.config_corners(CONFIG) if c not in locked]


def fixed_parts_ph(params, stages=STAGES):
    """Each stage's drawn fixed part of LB_total (pH): via stack, bank bus, bank plates."""
    try:
        return [1e12 * (params[f"cb_lstk{n}"] + params[f"cb_lgrid{n}"] + params[f"cb_lbank{n}"])
                for n in range(1, stages + 1)]
    except KeyError as e:
        raise SweepError(f"{NETLIST} and its includes have no .param {e.args[0]}") from None


def chosen_ph(params, stages=STAGES):
    """The chosen LB_total of each stage (pH), cb_lbt1..cb_lbtN."""
    try:
        return [1e12 * params[f"cb_lbt{n}"] for n in range(1, stages + 1)]
    except KeyError as e:
        raise SweepError(f"{NETLIST} has no .param {e.args[0]}") from None


def lumped_min_ph(l_ph, fixed_ph, lb_scale=LB_SCALE):
    """The least lumped LBn = lb_scale x L - fixed part over the stages (pH)."""
    return lb_scale * l_ph - max(fixed_ph)


def below_drawn_path(l_ph, fixed_ph, lb_scale=LB_SCALE):
    """True where some stage's lumped LBn is negative: shorter than today's drawn path."""
    return lumped_min_ph(l_ph, fixed_ph, lb_scale) < 0


def chosen_marks(grid, chosen):
    """The grid values that stand for the chosen LB_total: those within the chosen
    values' span, or else the one nearest their mean."""
    inside = [g for g in grid if min(chosen) <= g <= max(chosen)]
    if inside:
        return inside
    mean = sum(chosen) / len(chosen)
    return [min(grid, key=lambda g: abs(g - mean))]


# --- The calls ----------------------------------------------------------------------

def at_args(l_ph, ranges):
    value = f"{l_ph:g}e-12"
    args = ["--at", f"lb_scale={LB_SCALE:.1f}", "--at", "range_high=" + ",".join(str(r) for r in ranges)]
    for n in range(1, STAGES + 1):
        args += ["--at", f"cb_lbt{n}={value}"]
    return args


def sweep_command(l_ph, runs=RUNS):
    return (["signoff", "sim", CONFIG, "sp", "model", "--samples", "0"] + at_args(l_ph, RANGES)
            + ["--out", os.path.join(runs, tag(l_ph)), "-j", str(JOBS)])


def kick_command(l_ph, rng, corner, runs=RUNS):
    return (["signoff", "sim", CONFIG, "kick", "--corner", corner] + at_args(l_ph, (rng,))
            + ["--out", os.path.join(runs, kick_tag(l_ph, rng, corner)), "-j", str(JOBS)])


def run_logged(cmd):
    """Run one signoff sim call; its output into <--out>.log, stderr into .err.
    Returns (exit status, seconds)."""
    out = cmd[cmd.index("--out") + 1]
    log, err = out + ".log", out + ".err"
    print("running: " + " ".join(cmd), flush=True)
    start = time.monotonic()
    with open(log, "w", encoding="utf-8") as fh, open(err, "w", encoding="utf-8") as fe:
        fh.write("# command: " + " ".join(cmd) + "\n")
        fh.flush()
        rc = subprocess.run(cmd, stdout=fh, stderr=fe, text=True).returncode
        fh.write(f"# exit status: {rc}\n")
    seconds = time.monotonic() - start
    print(f"  exit status {rc}, {seconds:.0f} s: {log}", flush=True)
    return rc, seconds


# --- Reading the logs -----------------------------------------------------------------

LABEL = re.compile(r"(?P<bench>[A-Za-z]\w*) (?P<corner>\w+)(?P<changes>(?: \w+=\S+)*): (?P<rest>.*)")
FIGURE = re.compile(r"([A-Za-z_]\w*)=(\S*)")


def clean(text):
    """A message without this machine's paths: the project's root and the kit's."""
    text = text.replace(os.getcwd() + "/", "")
    pdk = os.environ.get("PDK_ROOT")
    return text.replace(pdk, "$PDK_ROOT") if pdk else text


def parse_summary(text):
    """(figures, None) for signoff's 'name=value, ...' (a value 'none' is None), or
    (None, reason) for a failed run's reason.  signoff prints 30 figures at most and
    ends a longer list with ' and N more': figures holds the ones printed (the kick
    bench's ring_ratio is among those left out; it is read from values.csv).  A
    figure list that can't be read is an error: it starts as one and is not one."""
    text = re.sub(r" and \d+ more$", "", text) if re.match(r"[A-Za-z_]\w*=", text) else text
    items = text.split(", ")
    if not re.match(r"[A-Za-z_]\w*=", items[0]):
        if not text.strip():
            raise SweepError("an empty figure list")
        return None, clean(text.strip())
    figures = {}
    for item in items:
        m = FIGURE.fullmatch(item)
        if not m:
            raise SweepError(f"not 'name=number': {item!r}")
        name, value = m.groups()
        if name in figures:
            raise SweepError(f"{name} twice")
        if value == "none":
            figures[name] = None
            continue
        try:
            x = float(value)
        except ValueError:
            raise SweepError(f"{name}={value!r} is not a number") from None
        if not math.isfinite(x):
            raise SweepError(f"{name}={value} is not finite")
        figures[name] = x
    return figures, None


def parse_line(line, benches):
    """One printed point: a dict (bench, corner, changes, figures, fault, label), or
    None for a line that is no bench's.  A bench's line that can't be read is an error."""
    if not any(line.startswith(b + " ") for b in benches):
        return None
    m = LABEL.fullmatch(line.rstrip("\n"))
    if not m or m["bench"] not in benches:
        raise SweepError(f"not a figure line: {line.strip()!r}")
    changes = {}
    for word in m["changes"].split():
        name, _, value = word.partition("=")
        try:
            changes[name] = float(value)
        except ValueError:
            raise SweepError(f"{name}={value!r} is not a number in {line.strip()!r}") from None
    try:
        figures, fault = parse_summary(m["rest"])
    except SweepError as e:
        raise SweepError(f"{e} in {line.strip()!r}") from None
    label = line.split(": ", 1)[0]
    return {"bench": m["bench"], "corner": m["corner"], "changes": changes,
            "figures": figures, "fault": fault, "label": label}


def point_of(rec, l_ph):
    """The range of a printed point, after checking that it is this sweep's point at L."""
    ch = dict(rec["changes"])
    want = {f"cb_lbt{n}" for n in range(1, STAGES + 1)} | {"lb_scale", "range_high"}
    if set(ch) != want:
        raise SweepError(f"{rec['label']}: parameters {sorted(ch)}, not {sorted(want)}")
    for n in range(1, STAGES + 1):
        if not math.isclose(ch[f"cb_lbt{n}"], l_ph * 1e-12, rel_tol=1e-6):
            raise SweepError(f"{rec['label']}: cb_lbt{n} is not {l_ph:g} pH")
    if ch["lb_scale"] != LB_SCALE:
        raise SweepError(f"{rec['label']}: lb_scale is not {LB_SCALE}")
    if ch["range_high"] not in (0.0, 1.0):
        raise SweepError(f"{rec['label']}: range_high is not 0 or 1")
    return int(ch["range_high"])


def read_log(path, benches, corners, ranges, l_ph):
    """Every point of one call's log: {(bench, corner, range): record}, and its exit status.

    A record's fault is the run's failure (None where it printed figures).  A call
    that could not run (exit 2 or more) gives each expected point its reason."""
    if not os.path.isfile(path):
        raise SweepError(f"{path}: missing (run `python3 -m cobia.sweep run`)")
    with open(path, encoding="utf-8") as fh:
        lines = fh.read().splitlines()
    if not lines or not lines[0].startswith("# command: "):
        raise SweepError(f"{path}: no '# command:' first line: not a log of cobia.sweep run")
    m = re.fullmatch(r"# exit status: (-?\d+)", lines[-1]) if len(lines) > 1 else None
    if not m:
        raise SweepError(f"{path}: truncated: no '# exit status:' last line")
    rc = int(m[1])
    expected = [(b, c, r) for b in benches for c in corners for r in ranges]
    if rc not in (0, 1):
        said = [s for s in lines[1:-1] if s.strip()]
        err = path[:-4] + ".err"
        if not said and os.path.isfile(err):
            with open(err, encoding="utf-8") as fh:
                said = [s for s in fh.read().splitlines() if s.strip()]
        why = clean(said[-1].strip()) if said else "no output"
        fault = f"signoff sim could not run (exit {rc}): {why}"
        return {key: {"bench": key[0], "corner": key[1], "figures": None, "fault": fault,
                      "label": ""} for key in expected}, rc
    out, ended = {}, False
    for n, line in enumerate(lines[1:-1], start=2):
        if not line.strip() or line.startswith("row "):
            continue
        if line.startswith("Not a sign-off."):
            if "Schematic of" in line:
                raise SweepError(f"{path}:{n}: the runs were on the schematic: {line.strip()!r}")
            ended = True
            continue
        try:
            rec = parse_line(line, benches)
        except SweepError as e:
            raise SweepError(f"{path}:{n}: {e}") from None
        if rec is None:
            raise SweepError(f"{path}:{n}: a line of no bench: {line.strip()!r}")
        try:
            rng = point_of(rec, l_ph)
        except SweepError as e:
            raise SweepError(f"{path}:{n}: {e}") from None
        key = (rec["bench"], rec["corner"], rng)
        if key not in expected:
            raise SweepError(f"{path}:{n}: {rec['label']} is not a point of this call")
        if key in out:
            raise SweepError(f"{path}:{n}: {rec['label']} twice")
        if rec["figures"] is not None:
            lacking = [f for f in REQUIRED[rec["bench"]] if f not in rec["figures"]]
            if lacking:
                raise SweepError(f"{path}:{n}: {rec['label']} printed no {', '.join(lacking)}")
        out[key] = rec
    if not ended:
        raise SweepError(f"{path}: truncated: no 'Not a sign-off.' line")
    missing = [f"{b} {c} range_high={r}" for (b, c, r) in expected if (b, c, r) not in out]
    if missing:
        raise SweepError(f"{path}: no line for {', '.join(missing)}")
    return out, rc


def check_extracted(out_dir):
    """Every run of a call was on the extracted core: its cells.spice says so."""
    found = sorted(glob.glob(os.path.join(out_dir, "spec", "*", "*", "cells.spice")))
    if not found:
        raise SweepError(f"{out_dir}: no run folder with cells.spice: can't tell the netlist")
    for path in found:
        with open(path, encoding="utf-8") as fh:
            head = [fh.readline().strip() for _ in range(3)]
        if EXTRACTED not in head:
            raise SweepError(f"{path}: not the extracted core (no line {EXTRACTED!r})")
    return len(found)


def spec_rows():
    """The [[spec]] rows of signoff/cobia.toml and of the file it includes."""
    return crossed.read_config(LOCKED)[1] + crossed.read_config(CONFIG)[1]


def kick_ring(out_dir, corner, rng, l_ph, rows):
    """ring_ratio of one kick run, from the call's spec/values.csv (signoff's record of
    every figure that a row judges); None where the bench printed none.  The rows
    that judge kick.ring_ratio at this point must all hold the same figure."""
    path = os.path.join(out_dir, "spec", "values.csv")
    if not os.path.isfile(path):
        raise SweepError(f"{path}: missing")
    ring = {r["name"] for r in rows if r["figure"] == "kick.ring_ratio"}
    got = set()
    for (head, row, at), (value, _) in crossed.read_values(path, [corner], rows).items():
        if row not in ring:
            continue
        if head != corner:
            raise SweepError(f"{path}: {row} at corner {head}, not {corner}")
        rec = {"changes": {}, "label": f"{corner} {at}"}
        for word in at.split():
            name, _, v = word.partition("=")
            try:
                rec["changes"][name] = float(v)
            except ValueError:
                raise SweepError(f"{path}: {name}={v!r} is not a number") from None
        if point_of(rec, l_ph) != rng:
            raise SweepError(f"{path}: {row} at {at!r} is not range_high={rng}")
        got.add(value)
    if len(got) > 1:
        raise SweepError(f"{path}: ring_ratio {sorted(got)} for one run")
    return got.pop() if got else None


def kick_reason(runs, label):
    """Why the kick bench printed no ring_ratio: its own 'kick: ...' line in run.log."""
    folder = re.sub(r"[^\w.+-]", "_", label.split(" ", 1)[1]) if " " in label else ""
    logs = glob.glob(os.path.join(runs, "spec", "kick", folder, "run.log")) if folder else []
    for path in logs:
        with open(path, encoding="utf-8", errors="replace") as fh:
            for line in fh:
                if line.startswith("kick: "):
                    return line.strip()
    return "no reason found in its run.log"


# --- The points' rows ----------------------------------------------------------------

def k_for_kick(row):
    """The least K that picks the kick runs: the model's, else the sp bench's."""
    return row["k_model_min"] if row["k_model_min"] is not None else row["k_min"]


def kick_points(rows, k_limit=K_KICK, most=KICK_MOST):
    """(chosen, left out): the rows whose least K is under k_limit, the least K first
    (then corner, range, L, so that the order of the rows does not matter); at most
    `most` chosen."""
    cand = [r for r in rows if k_for_kick(r) is not None and k_for_kick(r) < k_limit]
    cand.sort(key=lambda r: (k_for_kick(r), r["corner"], -r["range_high"], r["L_ph"]))
    return cand[:most], cand[most:]


def figure(rec, name):
    if rec is None or rec["figures"] is None:
        return None
    return rec["figures"].get(name)


def make_rows(sweep, fixed_ph, corners, grid=L_PH):
    """CSV rows from {(corner, range, L): {"sp": record, "model": record}}."""
    rows = []
    for c in corners:
        for rng in RANGES:
            for l_ph in grid:
                got = sweep[(c, rng, l_ph)]
                sp, model = got["sp"], got["model"]
                row = {"corner": c, "range_high": rng, "L_ph": l_ph,
                       "below_drawn_path": "yes" if below_drawn_path(l_ph, fixed_ph) else "no",
                       "lb_lumped_min_ph": lumped_min_ph(l_ph, fixed_ph)}
                for name in ("s21_db", "nf_db", "s11_max_db", "k_min", "mu_min"):
                    row[name] = figure(sp, name)
                for name in ("s21_model_db", "nf_model_db", "s21_error_db", "bw3db_ghz",
                             "k_model_min", "mu_model_min"):
                    row[name] = figure(model, name)
                row["ring_ratio"] = None
                notes = [WHAT_IF] if row["below_drawn_path"] == "yes" else []
                for bench, rec in (("sp", sp), ("model", model)):
                    if rec["fault"] is not None:
                        notes.append(f"{bench} failed: {rec['fault']}")
                    else:
                        nones = [k for k, v in rec["figures"].items() if v is None]
                        if nones:
                            notes.append(f"{bench}: {', '.join(nones)} not a number")
                if model["fault"] is None and row["bw3db_ghz"] is None:
                    notes.append("model: no 3-dB band round 245 GHz")
                row["status"] = notes
                rows.append(row)
    return rows


def add_kicks(rows, kicks, left, runs_of):
    """Put each kick's ring_ratio or failure on its row.

    kicks: {(corner, range, L): (record, ring_ratio or None)}; left: the rows left
    out by the cap; runs_of(corner, range, L): the kick call's run folder, for the
    bench's own reason where it gave no ring_ratio."""
    by_key = {(r["corner"], r["range_high"], r["L_ph"]): r for r in rows}
    for key, (rec, ring) in kicks.items():
        row = by_key[key]
        if rec["fault"] is not None:
            row["status"].append(f"kick failed: {rec['fault']}")
        elif ring is None:
            why = kick_reason(runs_of(*key), rec["label"])
            row["status"].append(f"kick: no ring_ratio ({why})")
        else:
            row["ring_ratio"] = ring
    for r in left:
        r["status"].append(f"kick left out (at most {KICK_MOST} kick runs)")


def finish_status(rows):
    for r in rows:
        r["status"] = "; ".join(r["status"]) if r["status"] else "ok"


# --- The CSV ---------------------------------------------------------------------------

def read_sweep_csv(path):
    """Rows of doc/lb_sweep.csv, with numbers (an empty field is None)."""
    rows = []
    for n, rec in tables.csv_records(path, COLUMNS, SweepError):
        r = dict(zip(COLUMNS, rec))
        try:
            r["range_high"] = int(r["range_high"])
            for c in NUMBERS:
                r[c] = float(r[c]) if r[c] != "" else None
        except ValueError:
            raise SweepError(f"{path}: data row {n}: a field that is not a number") from None
        if r["range_high"] not in RANGES or r["L_ph"] is None:
            raise SweepError(f"{path}: data row {n}: no range or no L")
        if r["below_drawn_path"] not in ("yes", "no"):
            raise SweepError(f"{path}: data row {n}: below_drawn_path {r['below_drawn_path']!r}")
        if not r["status"]:
            raise SweepError(f"{path}: data row {n}: no status")
        rows.append(r)
    if not rows:
        raise SweepError(f"{path}: no rows")
    return rows


# --- The page ---------------------------------------------------------------------------

def fmt(x, digits=4):
    return "" if x is None else f"{x:.{digits}g}"


def short(status):
    """A status without the run folders that signoff names ('; see build/...')."""
    return re.sub(r"; see \S+", "", status)


def plural(n, word):
    return f"{n} {word}" + ("" if n == 1 else "s")


def corners_of(rows):
    return list(dict.fromkeys(r["corner"] for r in rows))


def series(rows, corner, rng, name, buildable=False):
    """(L, value) of one corner and range, L ascending, where the value exists."""
    return sorted((r["L_ph"], r[name]) for r in rows
                  if r["corner"] == corner and r["range_high"] == rng and r[name] is not None
                  and not (buildable and r["below_drawn_path"] == "yes"))


def slope(points):
    """Least-squares slope of (x, y) points; None for fewer than two."""
    if len(points) < 2:
        return None
    n = len(points)
    mx = sum(x for x, _ in points) / n
    my = sum(y for _, y in points) / n
    sxx = sum((x - mx) ** 2 for x, _ in points)
    return sum((x - mx) * (y - my) for x, y in points) / sxx


def crossing(points, limit=1.0):
    """Where a figure is below `limit` as L rises, and where it first went below: text."""
    below = [x for x, y in points if y < limit]
    if not points:
        return "no figure"
    if not below:
        return f"at least {limit:g} throughout"
    k = next(i for i, (_, y) in enumerate(points) if y < limit)
    text = f"below {limit:g} at {span_text(below)} ({fmt(points[k][1], 3)} at {points[k][0]:g} pH"
    if k:
        text += f"; {fmt(points[k - 1][1], 3)} at {points[k - 1][0]:g} pH"
    return text + ")"


def unstable(r):
    """The transistors' stability criteria that a row breaks (K < 1 or mu < 1 on the
    sp bench, ring_ratio over the limit), as words."""
    out = []
    if r["k_min"] is not None and r["k_min"] < 1:
        out.append(f"K {fmt(r['k_min'], 3)}")
    if r["mu_min"] is not None and r["mu_min"] < 1:
        out.append(f"mu {fmt(r['mu_min'], 4)}")
    if r["ring_ratio"] is not None and r["ring_ratio"] > RING_MAX:
        out.append(f"ring_ratio {fmt(r['ring_ratio'], 3)}")
    return out


def model_only_unstable(r):
    """The model's K below 1 where the transistors' K is at least 1."""
    return (r["k_model_min"] is not None and r["k_model_min"] < 1
            and r["k_min"] is not None and r["k_min"] >= 1)


def figure_table(rows, marks=()):
    """The figures, one line for each corner, range and L, in markdown."""
    head = ["corner", "range", "L (pH)", "least LBn (pH)", "S21 (dB)", "NF (dB)",
            "S11 max (dB)", "K", "mu", "model S21 (dB)", "model NF (dB)", "S21 error (dB)",
            "model BW (GHz)", "model K", "ring_ratio", "status"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in rows:
        l_text = f"{r['L_ph']:.1f}" + (" (chosen)" if r["L_ph"] in marks else "")
        if r["below_drawn_path"] == "yes":
            l_text += " what-if"
        cells = [r["corner"], range_name(r["range_high"]), l_text, f"{r['lb_lumped_min_ph']:.2f}",
                 fmt(r["s21_db"]), fmt(r["nf_db"]), fmt(r["s11_max_db"]), fmt(r["k_min"]),
                 fmt(r["mu_min"], 5), fmt(r["s21_model_db"]), fmt(r["nf_model_db"]),
                 fmt(r["s21_error_db"], 3), fmt(r["bw3db_ghz"], 3), fmt(r["k_model_min"]),
                 fmt(r["ring_ratio"], 3), short(r["status"]).replace("|", "/")]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def gain_table(rows, marks):
    """S21 at a few L, its slope over the buildable points, and where K falls below 1."""
    show = [L_PH[0], L_PH[2]] + list(marks) + [L_PH[-1]]
    show = sorted(dict.fromkeys(x for x in show if x in L_PH))
    head = (["corner", "range"] + [f"S21 at {x:g} pH (dB)" for x in show]
            + ["S21 slope, buildable points (dB/pH)", "K (sp) as L rises"])
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for c in corners_of(rows):
        for rng in RANGES:
            s21 = dict(series(rows, c, rng, "s21_db"))
            sl = slope(series(rows, c, rng, "s21_db", buildable=True))
            cells = [c, range_name(rng)] + [fmt(s21.get(x)) for x in show]
            cells += [fmt(sl, 3), crossing(series(rows, c, rng, "k_min"))]
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def span_text(values):
    """Consecutive grid values as '2.0 to 3.5 pH' pieces."""
    values = sorted(values)
    parts, start, prev = [], None, None
    for v in values:
        if start is None:
            start = prev = v
        elif abs(v - prev - 0.5) < 1e-9:
            prev = v
        else:
            parts.append((start, prev))
            start = prev = v
    if start is not None:
        parts.append((start, prev))
    return ", ".join(f"{a:.1f} pH" if a == b else f"{a:.1f} to {b:.1f} pH" for a, b in parts)


def by_point(rows, test):
    """'corner range: L spans' for the rows that pass test, one piece for each corner and range."""
    out = []
    for c in corners_of(rows):
        for rng in RANGES:
            ls = [r["L_ph"] for r in rows if r["corner"] == c and r["range_high"] == rng and test(r)]
            if ls:
                out.append(f"{c} {range_name(rng)}: {span_text(ls)}")
    return out


def summary_lines(rows):
    lines = []
    for c in ("tt", "fast_cold"):
        parts = []
        for rng in RANGES:
            pts = series(rows, c, rng, "s21_db", buildable=True)
            sl = slope(pts)
            if sl is None:
                parts.append(f"{range_name(rng)} range: no slope (fewer than two points)")
                continue
            parts.append(f"{range_name(rng)} range {sl:+.2f} dB/pH ({pts[0][1]:.2f} dB at "
                         f"{pts[0][0]:g} pH to {pts[-1][1]:.2f} dB at {pts[-1][0]:g} pH)")
        if any(r["corner"] == c for r in rows):
            lines.append(f"- S21 (sp, transistors) against L at {c}, buildable points: "
                         + "; ".join(parts) + ".")
    k_below = by_point(rows, lambda r: r["k_min"] is not None and r["k_min"] < 1)
    lines.append("- K (sp) below 1: " + ("; ".join(k_below) if k_below else
                                          "nowhere in the sweep") + ".")
    mu_below = by_point(rows, lambda r: r["mu_min"] is not None and r["mu_min"] < 1)
    lines.append("- mu (sp) below 1: " + ("; ".join(mu_below) if mu_below else
                                           "nowhere in the sweep") + ".")
    model_k = by_point(rows, lambda r: r["k_model_min"] is not None and r["k_model_min"] < 1)
    lines.append("- The model's K below 1: " + ("; ".join(model_k) if model_k else
                                                 "nowhere in the sweep") + "."
                 + (" The model's K is not a stability figure: it leaves out the paths between "
                    "blocks outside the cuts (chiefly the vcc rail, about -28 dB), which load the "
                    "chain near its gain peak at the fast corners, where the cascade's S21 runs "
                    "above the transistors' (its agreement row judges 245 GHz alone). Stability "
                    "here is the sp bench's K and mu and the kick bench's ring-down."
                    if model_k else ""))
    ran = [r for r in rows if r["ring_ratio"] is not None]
    over = [r for r in ran if r["ring_ratio"] > RING_MAX]
    chosen, left = kick_points(rows)
    lines.append(f"- Kick bench: {plural(len(chosen), 'point')} with least K under {K_KICK:g}"
                 + (f" ({len(left)} more left out)" if left else "")
                 + f"; {len(ran)} gave a ring_ratio, {len(over)} over {RING_MAX:g}"
                 + (f" ({'; '.join(by_point(rows, lambda r: r in over))})" if over else "")
                 + (f", worst {max(r['ring_ratio'] for r in ran):.3g}" if ran else "") + ".")
    agree = [r for r in rows if r["s21_error_db"] is not None]
    bad = [r for r in agree if r["s21_error_db"] > AGREE_DB]
    lines.append(f"- Model S21 within {AGREE_DB:g} dB of the transistors at {len(agree) - len(bad)} "
                 f"of the {len(agree)} points where the model ran.")
    failed = [r for r in rows if "failed" in r["status"] or "not a number" in r["status"]
              or "kick: no ring_ratio" in r["status"]]
    lines.append(f"- Failures: {plural(len(failed), 'point')} (listed at the end).")
    return lines


def what_if_text(rows):
    """What ngspice made of the points below the drawn base path, from their rows."""
    what = [r for r in rows if r["below_drawn_path"] == "yes"]
    if not what:
        return "No point of the sweep is below it."
    sp_ok = [r for r in what if r["s21_db"] is not None]
    nf_nan = [r for r in what if "sp: nf_db not a number" in r["status"]]
    model_ok = [r for r in what if r["s21_model_db"] is not None]
    reasons = sorted({part.split("; see ")[0].removeprefix("model failed: ")
                      for r in what for part in r["status"].split("; ")
                      if part.startswith("model failed: ")})
    text = (f"Of the {plural(len(what), 'such point')}, the sp bench gave S21 at {len(sp_ok)} "
            f"and NF at {len(what) - len(nf_nan)} (not a number at {len(nf_nan)}); the model "
            f"gave figures at {len(model_ok)}")
    if reasons:
        text += (f" (it failed at {len(what) - len(model_ok)} with: "
                 + "; ".join(f"\"{x}\"" for x in reasons) + ")")
    if nf_nan:
        text += (".  A negative lq is a negative resistance as well (its loss, 2 pi f L / Q, "
                 "scales with L), and ngspice's S-parameter noise analysis gives NaN for a "
                 "circuit with any negative resistor (a two-port of 10 and -5 ohm in series "
                 "does the same)")
    return text + "."


def render(rows, meta):
    """The page as text, from the CSV's rows and the run's facts:

    meta: date, source, wall_min, written, fixed_ph (each stage's drawn fixed part),
    chosen_ph (cb_lbt1..4), could_not_run (list of texts)."""
    fixed, chosen = meta["fixed_ph"], meta["chosen_ph"]
    marks = chosen_marks(L_PH, chosen)
    corners = corners_of(rows)
    chosen_text = ", ".join(f"{x:.2f}" for x in chosen)
    fixed_text = ", ".join(f"{x:.3f}" for x in fixed)
    kicked, left = kick_points(rows)
    lines = [
        "# COBIA: gain, noise and stability against the base inductance",
        "",
        f"Made by `make sweep` (not in CI): `python3 -m cobia.sweep run` (simulations run "
        f"{meta['date']}, source {meta['source']}, {meta['wall_min']:.0f} minutes wall time, "
        f"{JOBS} simulations at once), then `python3 -m cobia.sweep doc` (written {meta['written']}).  Every figure "
        "is from `signoff sim signoff/cobia.toml` on the **extracted core**: signoff/cobia.toml's "
        "layout key, cobia_core extracted from build/layout/cobia_core.gds (`make layout`); "
        "`doc` checks that every run's netlist is the extracted one.  The data: "
        "[lb_sweep.csv](lb_sweep.csv), one row for each corner, range and L.",
        "",
        "## Summary",
        "",
    ]
    lines += summary_lines(rows)
    lines += [
        "",
        "## What was swept, and why",
        "",
        "The base inductance is the technique: inductance from each grounded base to its "
        "bank's RF ground turns the stage's emitter resistance negative, which raises its "
        "gain and lowers its stability.  LB_total,n (`.param cb_lbt1..cb_lbt4` in "
        "spice/cobia.spice) is all of it in stage n: the drawn via stack, bank bus and bank "
        "plates (the fixed part, spice/cobia_drawn.spice) and the lumped LBn = lb_scale x "
        f"LB_total,n - the fixed part.  The sweep sets all four LB_total to one value L, "
        f"L = {L_PH[0]:.1f} to {L_PH[-1]:.1f} pH in 0.5 pH steps, lb_scale {LB_SCALE:.1f}, "
        f"both ranges (range_high 1 and 0), at every corner of signoff/cobia.toml "
        f"({', '.join(corners)}), to show how much gain each picohenry buys and where the "
        "chain stops being stable.",
        "",
        f"The chosen values are cb_lbt1..4 = {chosen_text} pH; the grid point "
        + ", ".join(f"{x:.1f}" for x in marks)
        + " pH stands for them (\"chosen\" in the table; the yellow band in the plot).  "
        f"The drawn fixed parts are {fixed_text} pH (stages 1 to 4).  At L under "
        f"{max(fixed):.3f} pH some LBn is negative: such points (\"{WHAT_IF}\"; "
        "grey in the plot) are not buildable with today's drawing and stand for a shorter "
        "drawn base path.  " + what_if_text(rows),
        "",
        "## How it was made, and which bench gives which figure",
        "",
        "For each L, one call (one at a time):",
        "",
        "    signoff sim signoff/cobia.toml sp model --samples 0 --at lb_scale=1.0 "
        "--at range_high=1,0 --at cb_lbt1=L --at cb_lbt2=L --at cb_lbt3=L --at cb_lbt4=L "
        "--out build/signoff/sweep/lbt_<L> -j 6",
        "",
        f"then the kick bench at each (corner, range, L) whose least K is under {K_KICK:g} "
        "(the model's k_model_min, or the sp bench's k_min where the model run failed), the "
        f"least K first, at most {KICK_MOST} runs, one call for each (its ring_ratio from the "
        "call's spec/values.csv):",
        "",
        "    signoff sim signoff/cobia.toml kick --corner C --at lb_scale=1.0 "
        "--at range_high=R --at cb_lbt1=L ... --at cb_lbt4=L "
        "--out build/signoff/sweep/kick_<C>_lbt_<L>_<range> -j 6",
        "",
        "- **sp** (benches/sp.sp), the transistors on the extracted core: S21, NF at 245 GHz, "
        "the largest S11 from 240 to 250 GHz, the least K and mu from 1 to 400 GHz.",
        "- **model** (cobia/model.py), the cascade of the four blocks' two-ports from one "
        "run of the cut chain on the extracted core: model S21 and NF at 245 GHz, the S21 "
        "error (|model - transistors|, the two from the same run), the model's 3-dB band "
        "round 245 GHz (empty where its S21 has none) and its least K from 1 to 400 GHz.",
        "- **kick** (benches/kick.sp), the transistors on the extracted core in the time "
        "domain: ring_ratio, the largest late-to-early peak-to-peak ratio after a kick into "
        f"each emitter.  A chain that settles reads at most {RING_MAX:g} (the specification's "
        "limit); a sustained ring reads about 1 or more.",
        "",
        "![S21 and least K against L](lb_sweep.png)",
        "",
        "The plot (lb_sweep.png, from the same runs): S21 against L for each corner, high "
        "range left and low range right (solid: sp, transistors; dashed: model); below, "
        "the least K (solid: sp; dashed: model) on a symmetric log scale (linear between -1 "
        "and 1) with K = 1 marked; a red ring marks a kick run over the limit.",
        "",
        "## S21 against L",
        "",
    ]
    lines += gain_table(rows, marks)
    lines += [
        "",
        "The slope is the least-squares fit over the buildable points (L at or above the "
        "drawn fixed part).",
        "",
        f"## The model against the transistors (|S21 error| at most {AGREE_DB:g} dB)",
        "",
    ]
    good = by_point(rows, lambda r: r["s21_error_db"] is not None and r["s21_error_db"] <= AGREE_DB)
    bad = by_point(rows, lambda r: r["s21_error_db"] is not None and r["s21_error_db"] > AGREE_DB)
    none = by_point(rows, lambda r: r["s21_error_db"] is None)
    lines += ["- Agrees: " + ("; ".join(good) if good else "nowhere") + ".",
              "- Does not agree: " + ("; ".join(bad) if bad else "nowhere") + "."]
    worst = [r for r in rows if r["s21_error_db"] is not None]
    if worst:
        w = max(worst, key=lambda r: r["s21_error_db"])
        lines.append(f"- Largest error: {w['s21_error_db']:.3g} dB at {w['corner']}, "
                     f"{range_name(w['range_high'])} range, {w['L_ph']:.1f} pH.")
    lines += ["- No model figure: " + ("; ".join(none) if none else "none") + ".",
              "",
              "## Stability",
              "",
              "The transistors are taken as unstable where the sp bench's K < 1 or mu < 1 "
              f"(1 to 400 GHz, at the ports) or a kick's ring_ratio is over {RING_MAX:g} "
              "(inside the chain, 50 ohm at both ports).  K < 1 at the ports says that some "
              "source or load would make the chain oscillate; the kick says whether it rings "
              "as terminated.",
              ""]
    shaky = [r for r in rows if unstable(r)]
    if shaky:
        for r in shaky:
            ring = ("" if r["ring_ratio"] is None or r["ring_ratio"] > RING_MAX
                    else f"; kick ring_ratio {fmt(r['ring_ratio'], 3)}: settles")
            lines.append(f"- {r['corner']}, {range_name(r['range_high'])} range, "
                         f"{r['L_ph']:.1f} pH: {', '.join(unstable(r))}{ring}"
                         + (" (what-if)" if r["below_drawn_path"] == "yes" else ""))
    else:
        lines.append("- Nowhere in the sweep.")
    lonely = [r for r in rows if model_only_unstable(r)]
    lines += ["", "The model's K (the cascaded two-ports, without the paths between blocks "
              "outside the cuts) below 1 where the transistors' K is at least 1:", ""]
    if lonely:
        for r in lonely:
            ring = "" if r["ring_ratio"] is None else f"; kick ring_ratio {fmt(r['ring_ratio'], 3)}"
            lines.append(f"- {r['corner']}, {range_name(r['range_high'])} range, {r['L_ph']:.1f} pH: "
                         f"model K {fmt(r['k_model_min'])}, sp K {fmt(r['k_min'])}{ring}")
    else:
        lines.append("- Nowhere in the sweep.")
    lines += ["", f"### Kick runs (least K under {K_KICK:g}; at most {KICK_MOST}, the least K first)", ""]
    if kicked:
        lines += ["| corner | range | L (pH) | least K (source) | ring_ratio | settles |",
                  "|---|---|---|---|---|---|"]
        for r in kicked:
            src = "model" if r["k_model_min"] is not None else "sp"
            ring = r["ring_ratio"]
            verdict = ("no figure: see the failures" if ring is None
                       else "yes" if ring <= RING_MAX else "no")
            lines.append(f"| {r['corner']} | {range_name(r['range_high'])} | {r['L_ph']:.1f} | "
                         f"{fmt(k_for_kick(r))} ({src}) | {fmt(ring, 3)} | {verdict} |")
    else:
        lines.append(f"- No point has a least K under {K_KICK:g}: no kick run.")
    if left:
        lines += ["", "Left out by the cap (least K):"]
        lines += [f"- {r['corner']}, {range_name(r['range_high'])} range, {r['L_ph']:.1f} pH "
                  f"(K {fmt(k_for_kick(r))})" for r in left]
    nok = by_point(rows, lambda r: k_for_kick(r) is None)
    if nok:
        lines += ["", "No K to judge a kick by (both sp and model failed): " + "; ".join(nok) + "."]
    lines += ["", "## Figures", "",
              "sp: S21, NF, S11 max, K, mu; model: model S21, NF, S21 error, BW, K; kick: "
              "ring_ratio.  All on the extracted core; an empty cell is a figure that the run "
              "did not give (the status says why).  least LBn is the most negative (or least) "
              "lumped LBn of the four stages.", ""]
    lines += figure_table(rows, marks)
    lines += ["", "## Failures", ""]
    fails = [r for r in rows if r["status"] not in ("ok", WHAT_IF)
             and any(w in r["status"] for w in ("failed", "not a number", "no ring_ratio"))]
    for text in meta.get("could_not_run", []):
        lines.append(f"- {text}")
    kinds = list(dict.fromkeys(short(r["status"]) for r in fails))
    for kind in kinds:
        lines.append(f"- {kind}: " + "; ".join(by_point(fails, lambda r: short(r["status"]) == kind))
                     + ".")
    if fails:
        lines += ["", "Each run's log is named in the status column of lb_sweep.csv."]
    if not fails and not meta.get("could_not_run"):
        lines.append("- None.")
    return "\n".join(lines) + "\n"


def plot(rows, path, meta):
    """S21 and least K against L, each corner, both ranges (about 900 x 700 px)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fixed, chosen = meta["fixed_ph"], meta["chosen_ph"]
    fig, axes = plt.subplots(2, 2, figsize=(9, 7), dpi=100, sharex=True)
    for col, rng in enumerate(RANGES):
        ax_s, ax_k = axes[0, col], axes[1, col]
        for k, c in enumerate(corners_of(rows)):
            colour = f"C{k}"
            for ax, sp_name, model_name in ((ax_s, "s21_db", "s21_model_db"),
                                            (ax_k, "k_min", "k_model_min")):
                pts = series(rows, c, rng, sp_name)
                if pts:
                    ax.plot(*zip(*pts), "o-", color=colour, ms=3, lw=1.2, label=c)
                pts = series(rows, c, rng, model_name)
                if pts:
                    ax.plot(*zip(*pts), "--", color=colour, lw=0.9)
            over = [(r["L_ph"], r["k_model_min"] if r["k_model_min"] is not None else r["k_min"])
                    for r in rows if r["corner"] == c and r["range_high"] == rng
                    and r["ring_ratio"] is not None and r["ring_ratio"] > RING_MAX]
            if over:
                ax_k.plot(*zip(*over), "o", mfc="none", mec="red", ms=9, mew=1.5)
        for ax in (ax_s, ax_k):
            ax.axvspan(L_PH[0] - 0.2, max(fixed), color="0.85", zorder=0)
            ax.axvspan(min(chosen), max(chosen), color="gold", alpha=0.35, zorder=0)
            ax.grid(True, alpha=0.3)
        ax_k.set_yscale("symlog", linthresh=1.0)
        ax_k.axhline(1.0, color="red", ls=":", lw=1.2)
        ax_k.text(L_PH[0] - 0.15, 1.15, "K = 1", color="red", ha="left", va="bottom", fontsize=8)
        ax_s.set_title(f"{range_name(rng)} range (range_high = {rng})", fontsize=10)
        ax_s.set_ylabel("S21 at 245 GHz (dB)")
        ax_k.set_ylabel("least K, 1 to 400 GHz (symlog)")
        ax_k.set_xlabel("LB_total, every stage (pH)")
        ax_k.set_xlim(L_PH[0] - 0.2, L_PH[-1] + 0.2)
    axes[0, 0].legend(fontsize=7, loc="best")
    fig.suptitle(f"COBIA, LB_total of every stage swept, lb_scale {LB_SCALE:.1f}, extracted core: "
                 f"sp, model and kick benches, run {meta['date']}. Made by `make sweep`\n"
                 "solid: sp (transistors); dashed: model (cascade); grey: below the drawn base "
                 f"path (what-if); yellow: the chosen LB_total; red ring: kick ring_ratio > {RING_MAX:g}",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


# --- The two commands -------------------------------------------------------------------

def read_sweep(runs, corners):
    """Every point of the sp and model calls: ({(corner, range, L): {bench: record}},
    [texts of calls that could not run])."""
    sweep, could_not = {}, []
    for l_ph in L_PH:
        log = os.path.join(runs, tag(l_ph) + ".log")
        recs, rc = read_log(log, ["sp", "model"], corners, RANGES, l_ph)
        if rc in (0, 1):
            check_extracted(os.path.join(runs, tag(l_ph)))
        else:
            could_not.append(f"{log}: {next(iter(recs.values()))['fault']}")
        for (bench, c, rng), rec in recs.items():
            sweep.setdefault((c, rng, l_ph), {})[bench] = rec
    return sweep, could_not


def points_and_kicks(runs, corners, fixed):
    sweep, could_not = read_sweep(runs, corners)
    rows = make_rows(sweep, fixed, corners)
    chosen, left = kick_points(rows)
    return rows, chosen, left, could_not


def run(runs=RUNS):
    if not os.path.isfile(GDS):
        raise SweepError(f"{GDS} is missing: `make layout` draws it")
    corners = corner_names()
    fixed = fixed_parts_ph(netlist.read_netlist(NETLIST))
    if os.path.isdir(runs):
        shutil.rmtree(runs)
    os.makedirs(runs)
    start = time.monotonic()
    calls = []
    for l_ph in L_PH:
        cmd = sweep_command(l_ph, runs)
        rc, sec = run_logged(cmd)
        calls.append({"command": " ".join(cmd), "exit": rc, "seconds": round(sec, 1)})
    _, chosen, left, _ = points_and_kicks(runs, corners, fixed)
    print(f"kick runs: {len(chosen)} points with least K under {K_KICK:g}"
          + (f", {len(left)} left out" if left else ""), flush=True)
    for r in chosen:
        cmd = kick_command(r["L_ph"], r["range_high"], r["corner"], runs)
        rc, sec = run_logged(cmd)
        calls.append({"command": " ".join(cmd), "exit": rc, "seconds": round(sec, 1)})
    meta = {"date": datetime.date.today().isoformat(), "source": crossed.git_source(),
            "wall_s": round(time.monotonic() - start, 1), "calls": calls}
    with open(os.path.join(runs, META), "w", encoding="utf-8") as fh:
        json.dump(meta, fh, indent=1)
    print(f"sweep: {meta['wall_s'] / 60:.1f} minutes; logs in {runs}", flush=True)
    bad = [c for c in calls if c["exit"] not in (0, 1)]
    for c in bad:
        print(f"cobia.sweep run: could not run (exit {c['exit']}): {c['command']}", file=sys.stderr)
    return 1 if bad else 0


def doc(runs=RUNS, out_dir=DOC):
    corners = corner_names()
    params = netlist.read_netlist(NETLIST)
    fixed, chosen_l = fixed_parts_ph(params), chosen_ph(params)
    rows, chosen, left, could_not = points_and_kicks(runs, corners, fixed)
    meta_path = os.path.join(runs, META)
    if not os.path.isfile(meta_path):
        raise SweepError(f"{meta_path}: missing (`python3 -m cobia.sweep run` did not finish)")
    with open(meta_path, encoding="utf-8") as fh:
        meta = json.load(fh)
    kicks, rows_of_spec = {}, spec_rows()
    for r in chosen:
        c, rng, l_ph = r["corner"], r["range_high"], r["L_ph"]
        out = os.path.join(runs, kick_tag(l_ph, rng, c))
        recs, rc = read_log(out + ".log", ["kick"], [c], (rng,), l_ph)
        rec = recs[("kick", c, rng)]
        ring = None
        if rc in (0, 1):
            check_extracted(out)
            if rec["fault"] is None:
                ring = kick_ring(out, c, rng, l_ph, rows_of_spec)
        else:
            could_not.append(f"{out}.log: {rec['fault']}")
        kicks[(c, rng, l_ph)] = (rec, ring)
    add_kicks(rows, kicks, left, lambda c, rng, l_ph: os.path.join(runs, kick_tag(l_ph, rng, c)))
    finish_status(rows)

    os.makedirs(out_dir, exist_ok=True)
    csv_path = os.path.join(out_dir, "lb_sweep.csv")
    tables.write_csv(csv_path, rows, [
        "made by: make sweep (python3 -m cobia.sweep run, then python3 -m cobia.sweep doc); "
        f"simulations run {meta['date']}, source {meta['source']}",
        f"LB_total of all four stages = L_ph, lb_scale {LB_SCALE:.1f}; signoff sim "
        "signoff/cobia.toml sp, model and kick on the extracted core",
        "sp (transistors): s21_db, nf_db, s11_max_db, k_min, mu_min; model (cascade): "
        "s21_model_db, nf_model_db, s21_error_db, bw3db_ghz, k_model_min, mu_model_min; "
        "kick (transistors): ring_ratio",
        "below_drawn_path = yes: some lumped LBn negative (lb_lumped_min_ph < 0), not buildable "
        "with today's drawing: a what-if; an empty field is a figure the run did not give",
    ], columns=COLUMNS)
    back = read_sweep_csv(csv_path)
    page = {"date": meta["date"], "source": meta["source"], "wall_min": meta["wall_s"] / 60,
            "written": datetime.date.today().isoformat(), "fixed_ph": fixed,
            "chosen_ph": chosen_l, "could_not_run": could_not}
    md_path = os.path.join(out_dir, "lb_sweep.md")
    with open(md_path, "w", encoding="utf-8") as fh:
        fh.write(render(back, page))
    png_path = os.path.join(out_dir, "lb_sweep.png")
    plot(back, png_path, page)
    for p in (csv_path, md_path, png_path):
        print(f"wrote {p}")
    for text in could_not:
        print(f"cobia.sweep doc: {text}", file=sys.stderr)
    return 1 if could_not else 0


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m cobia.sweep", description=__doc__.split("\n")[0])
    sub = p.add_subparsers(dest="cmd", required=True)
    sub.add_parser("run", help="the simulations, each call's output in a .log under " + RUNS)
    sub.add_parser("doc", help="the logs into doc/lb_sweep.csv, .md and .png")
    a = p.parse_args(argv)
    try:
        return run() if a.cmd == "run" else doc()
    except (SweepError, tables.TableError, netlist.NetlistError, OSError, ValueError) as e:
        print(f"cobia.sweep {a.cmd}: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
