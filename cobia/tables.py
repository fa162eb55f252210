"""Device tables of the npn13G2 HBT at COBIA's bias: fT, fmax and U(245 GHz) against J_C,
in the connection the circuit uses: common base, with the substrate on the base's RF ground.

    python3 -m cobia.tables bench             one corner, as the sign-off's command bench
    python3 -m cobia.tables collect --out doc/   every corner through 'signoff sim', merged

bench (run by 'signoff sim signoff/cobia.toml tables --corner C', which sets
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER):

  1. a DC sweep of V_BE at V_CE = 1.5 V finds the V_BE of each target collector
     current, I_C = 0.5 to 16 mA, four points an octave (Nx = 4);
  2. at each such V_BE, an operating point and two AC runs (5 to 400 GHz in 5 GHz
     steps): emitter driven with ac 1 and collector with ac 0, then the reverse;
     the base's DC source (ac 0) is its RF ground, and the substrate is on ground.
     The common-base Y-parameters are the sources' currents, negated:
     Y11 = -I(ve), Y21 = -I(vc) from the first run, Y12, Y22 from the second;
  3. Mason's U at 245 GHz of that two-port gives fmax = sqrt(U) x 245 GHz; fT is
     read from h21 = Y21/Y11 of the same three-terminal device in common emitter
     (rf.y_swap_common; the substrate stays on the base), |h21| x f at 50 GHz,
     checked on the -20 dB/decade slope.

U is the same in every connection of one three-terminal device, but npn13G2 has
a fourth terminal, the substrate: in common emitter with the substrate on the
emitter's ground (the first tables) U at 245 GHz read 0.7 to 0.8 dB higher than
in the connection COBIA uses, at every corner (doc/stage_bound.md). With the
substrate on the base, its capacitance to the collector counts as feedback in
the common-emitter h21, so fT reads about 13 % below the textbook figure with
the substrate on the emitter (the first tables' peak at tt: 358 GHz; these: 310).

The model has self-heating on (selft = 1): each point is at its own operating
point, with the device's temperature rise dT (its thermal node) in the table.
Writes npn13g2_<corner>.csv in SIGNOFF_DIR and prints the peaks as
'name = number' lines. Exits 1 if ngspice fails or any figure can't be measured.

collect: runs the bench at each corner of the sign-off configuration, two at a
time, each into build/signoff/cobia.tables.<corner>/, and merges the tables into
OUT/npn13g2_tables.csv and OUT/npn13g2_tables.png.
"""

import argparse
import csv
import glob
import os
import subprocess
import sys
import tomllib

import numpy as np

from cobia import rf

NX = 4                                  # emitter stripes of the tabled device
EMITTER_AREA_UM2 = NX * 0.07 * 0.9      # effective emitter area, Nx x 0.07 um x 0.9 um
VCE = 1.5                               # V, COBIA's supply across the device
IC_TARGETS = np.geomspace(0.5e-3, 16e-3, 21)   # A, four points an octave
VBE_SWEEP = (0.60, 1.10, 0.002)         # V: start, stop, step of the DC search
F_AC = (80, 5e9, 400e9)                 # AC grid: points, start, stop (5 GHz steps)
F_FT = 50e9                             # Hz, where fT = |h21| x f is read
F_U = 245e9                             # Hz, COBIA's centre: U and fmax = sqrt(U) x f
CONFIG = "signoff/cobia.toml"
LOCKED = "signoff/cobia.limits.toml"     # the specification's four corners
BENCH = "tables"
COLUMNS = ["corner", "vbe_v", "vce_v", "ic_ma", "jc_ma_um2", "ib_ua", "dt_k",
           "ft_ghz", "fmax_ghz", "u245_db"]


class TableError(RuntimeError):
    """A table that can't be made: a failed simulation or an unreadable result."""


# --- ngspice ------------------------------------------------------------------

def spiceinit(pdk_root):
    """.spiceinit for a deck run outside signoff's own: one thread, the kit's OSDI models."""
    osdi = sorted(glob.glob(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice",
                                         "osdi", "*.osdi")))
    if not osdi:
        raise TableError(f"no OSDI models under $PDK_ROOT/ihp-sg13g2 ({pdk_root})")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {p}" for p in osdi]
    return "\n".join(lines) + "\n"


def _deck_head(title, header, netlist):
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        "ve e 0 dc 0 ac 0",
        f"vb b 0 dc {VBE_SWEEP[0]} ac 0",
        f"vc c 0 dc {VCE} ac 0",
        f"xq c b e 0 npn13G2 Nx={NX}",
    ]) + "\n"


def dc_deck(header, netlist):
    """DC sweep of V_BE at V_CE; writes dc.txt: scale, V_BE, I_C."""
    start, stop, step = VBE_SWEEP
    return _deck_head("npn13G2 I_C(V_BE) at V_CE = 1.5 V", header, netlist) + f"""\
.control
set wr_singlescale
dc vb {start} {stop} {step}
let vbe = v(b)
let ic = -i(vc)
wrdata dc.txt vbe ic
.endc
.end
"""


def ac_deck(header, netlist, vbes):
    """At each V_BE: op (op.txt), then common-base Y from two AC runs (ye.txt, yc.txt)."""
    n, f1, f2 = F_AC
    values = " ".join(f"{v:.6f}" for v in vbes)
    return _deck_head("npn13G2 common-base Y-parameters", header, netlist) + f"""\
.control
set wr_singlescale
set appendwrite
foreach vbe_set {values}
  alter vb dc = $vbe_set
  alter @ve[acmag] = 0
  alter @vc[acmag] = 0
  op
  let vbe = v(b)
  let vce = v(c)
  let ic = -i(vc)
  let ib = -i(vb)
  let dt = v(xq.t)
  wrdata op.txt vbe vce ic ib dt
  alter @ve[acmag] = 1
  ac lin {n} {f1} {f2}
  wrdata ye.txt i(ve) i(vc)
  alter @ve[acmag] = 0
  alter @vc[acmag] = 1
  ac lin {n} {f1} {f2}
  wrdata yc.txt i(ve) i(vc)
end
.endc
.end
"""


def run_ngspice(deck_name, text, outputs):
    """Write and run a deck in the current folder; fail on any error or missing output."""
    for name in outputs:
        if os.path.exists(name):
            os.remove(name)
    with open(deck_name, "w") as fh:
        fh.write(text)
    log_name = deck_name[:-3] + ".log"
    with open(log_name, "w") as log:
        rc = subprocess.run(["ngspice", "-b", deck_name], stdout=log,
                            stderr=subprocess.STDOUT).returncode
    with open(log_name) as fh:
        log_text = fh.read()
    errors = [ln for ln in log_text.splitlines() if "error" in ln.lower()]
    if rc != 0 or errors:
        raise TableError(f"ngspice failed on {deck_name} (exit {rc}): "
                         + ("; ".join(errors[:3]) or f"see {log_name}"))
    for name in outputs:
        if not os.path.exists(name):
            raise TableError(f"ngspice wrote no {name} (see {log_name})")


def read_columns(path, ncols):
    """Rows of numbers from an ngspice wrdata file; each must have ncols numbers."""
    rows = []
    with open(path) as fh:
        for n, line in enumerate(fh, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(x) for x in fields]
            except ValueError:
                raise TableError(f"{path}:{n}: not a row of numbers: {line.strip()!r}")
            if len(row) != ncols:
                raise TableError(f"{path}:{n}: {len(row)} columns, expected {ncols}")
            rows.append(row)
    if not rows:
        raise TableError(f"{path}: no data")
    return np.array(rows)


# --- Bias search and figures -------------------------------------------------

def vbe_for_currents(vbe, ic, targets):
    """V_BE of each target I_C, interpolating log I_C against V_BE; all must lie in the sweep."""
    if np.any(np.diff(ic) <= 0):
        raise TableError("I_C does not rise monotonically with V_BE in the DC sweep")
    if targets[0] < ic[0] or targets[-1] > ic[-1]:
        raise TableError(f"the DC sweep spans I_C {ic[0] * 1e3:.3g} to {ic[-1] * 1e3:.3g} mA, "
                         f"short of {targets[0] * 1e3:.3g} to {targets[-1] * 1e3:.3g} mA")
    return np.interp(np.log(targets), np.log(ic), vbe)


def y_from_runs(e, c):
    """Common-base Y from the two AC runs' rows (f, re/im I(ve), re/im I(vc)).

    The ports' currents flow into the device, the sources' out of it: Y = -I."""
    y = np.empty((len(e), 2, 2), dtype=complex)
    y[:, 0, 0] = -(e[:, 1] + 1j * e[:, 2])   # Y11 = -I(ve), emitter driven
    y[:, 1, 0] = -(e[:, 3] + 1j * e[:, 4])   # Y21 = -I(vc), emitter driven
    y[:, 0, 1] = -(c[:, 1] + 1j * c[:, 2])   # Y12 = -I(ve), collector driven
    y[:, 1, 1] = -(c[:, 3] + 1j * c[:, 4])   # Y22 = -I(vc), collector driven
    return y


def figures_from_runs(op, ye, yc, npoints, nfreq):
    """Table rows (dicts) from op.txt, ye.txt, yc.txt arrays."""
    if len(op) != npoints or len(ye) != npoints * nfreq or len(yc) != npoints * nfreq:
        raise TableError(f"expected {npoints} operating points and {npoints * nfreq} AC rows each, "
                         f"got {len(op)}, {len(ye)}, {len(yc)}")
    rows = []
    for k in range(npoints):
        _, vbe, vce, ic, ib, dt = op[k]
        e = ye[k * nfreq:(k + 1) * nfreq]
        c = yc[k * nfreq:(k + 1) * nfreq]
        f = e[:, 0]
        if not np.array_equal(f, c[:, 0]):
            raise TableError("the two AC runs differ in frequency")
        y_cb = y_from_runs(e, c)
        ft = rf.ft_from_h21(f, rf.h21_from_y(rf.y_swap_common(y_cb)), f_on_slope=F_FT)
        u = rf.at_frequency(f, rf.mason_u_from_y(y_cb), F_U)
        fmax = rf.fmax_from_u(F_U, u)
        rows.append({
            "vbe_v": vbe, "vce_v": vce, "ic_ma": ic * 1e3,
            "jc_ma_um2": ic * 1e3 / EMITTER_AREA_UM2, "ib_ua": ib * 1e6, "dt_k": dt,
            "ft_ghz": ft / 1e9, "fmax_ghz": float(fmax) / 1e9,
            "u245_db": 10 * np.log10(u),
        })
    return rows


def peaks(rows):
    """Peak fT, fmax and U(245 GHz), and the J_C and I_C where fmax peaks."""
    i = max(range(len(rows)), key=lambda k: rows[k]["fmax_ghz"])
    return {
        "ft_peak_ghz": max(r["ft_ghz"] for r in rows),
        "fmax_peak_ghz": rows[i]["fmax_ghz"],
        "u245_peak_db": max(r["u245_db"] for r in rows),
        "jc_peak_fmax_ma_um2": rows[i]["jc_ma_um2"],
        "ic_peak_fmax_ma": rows[i]["ic_ma"],
        "jc_peak_ft_ma_um2": max(rows, key=lambda r: r["ft_ghz"])["jc_ma_um2"],
    }, i


def signoff_env(error=TableError):
    """A command bench's corner and the absolute paths of its header and netlist, from
    the variables signoff sets; raises `error` where one is unset."""
    need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "PDK_ROOT"]
    missing = [v for v in need if not os.environ.get(v)]
    if missing:
        raise error("not run by signoff: " + ", ".join(missing) + " unset")
    return (os.environ["SIGNOFF_CORNER"], os.path.abspath(os.environ["SIGNOFF_HEADER"]),
            os.path.abspath(os.environ["SIGNOFF_NETLIST"]))


def enter_run_dir():
    """Work in the run's own folder, with the kit's OSDI models in its .spiceinit."""
    init = spiceinit(os.environ["PDK_ROOT"])
    os.chdir(os.environ["SIGNOFF_DIR"])
    with open(".spiceinit", "w") as fh:
        fh.write(init)


def bench():
    """One corner, as the sign-off's command bench. Returns the exit status."""
    corner, header, netlist = signoff_env()
    enter_run_dir()

    run_ngspice("npn13g2_dc.sp", dc_deck(header, netlist), ["dc.txt"])
    dc = read_columns("dc.txt", 3)
    vbes = vbe_for_currents(dc[:, 1], dc[:, 2], IC_TARGETS)

    run_ngspice("npn13g2_ac.sp", ac_deck(header, netlist, vbes), ["op.txt", "ye.txt", "yc.txt"])
    rows = figures_from_runs(read_columns("op.txt", 6), read_columns("ye.txt", 5),
                             read_columns("yc.txt", 5), len(vbes), F_AC[0])
    for r in rows:
        r["corner"] = corner
    pk, i = peaks(rows)
    if i in (0, len(rows) - 1):
        print(f"note: fmax peaks at the sweep's end, I_C = {rows[i]['ic_ma']:.3g} mA: "
              "the figure is the sweep's greatest, not a true peak", file=sys.stderr)

    out = f"npn13g2_{corner}.csv"
    write_csv(out, rows, [f"npn13G2 Nx={NX} in common base, substrate on the base's RF ground, "
                          f"corner {corner}, V_CE = {VCE} V; made by: python3 -m cobia.tables bench"])
    print(f"table written: {os.path.join(os.getcwd(), out)}", file=sys.stderr)
    for name, value in pk.items():
        print(f"{name} = {value:.4g}")
    return 0


# --- CSV ------------------------------------------------------------------------

def write_csv(path, rows, comments, columns=COLUMNS, digits=5):
    """A CSV with '# ' comment lines, a header and one row a dict; numbers to `digits`,
    a missing value (None) as an empty field."""
    def fmt(value):
        if value is None:
            return ""
        return value if isinstance(value, str) else f"{value:.{digits}g}"
    with open(path, "w", newline="") as fh:
        for c in comments:
            fh.write(f"# {c}\n")
        w = csv.writer(fh, lineterminator="\n")
        w.writerow(columns)
        for r in rows:
            w.writerow([fmt(r[c]) for c in columns])


def csv_records(path, columns, error=TableError):
    """(n, fields) of each data row of a CSV written by write_csv: '#' lines skipped,
    the header must be COLUMNS and each row as long; raises `error` otherwise."""
    with open(path, newline="", encoding="utf-8") as fh:
        lines = [ln for ln in fh if not ln.startswith("#")]
    reader = csv.reader(lines)
    head = next(reader, None)
    if head != columns:
        raise error(f"{path}: columns {head}, expected {columns}")
    for n, rec in enumerate(reader, start=1):
        if len(rec) != len(columns):
            raise error(f"{path}: data row {n} has {len(rec)} fields, not {len(columns)}")
        yield n, rec


def read_csv(path):
    rows = []
    for _, rec in csv_records(path, COLUMNS):
        r = {"corner": rec[0]}
        try:
            r.update({c: float(v) for c, v in zip(COLUMNS[1:], rec[1:])})
        except ValueError:
            raise TableError(f"{path}: a non-number in {rec}")
        rows.append(r)
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


# --- collect --------------------------------------------------------------------

def config_corners(config=CONFIG):
    """Corner names of the sign-off configuration, following its includes."""
    names, todo, seen = [], [config], set()
    while todo:
        path = todo.pop(0)
        if path in seen:
            continue
        seen.add(path)
        with open(path, "rb") as fh:
            data = tomllib.load(fh)
        inc = data.get("include", [])
        todo += [inc] if isinstance(inc, str) else list(inc)
        names += [c["name"] for c in data.get("corner", [])]
    if not names:
        raise TableError(f"{config}: no corners")
    return names


def run_corners(corners, bench=BENCH, parallel=2, tail=None):
    """signoff sim of a bench at each corner, `parallel` at a time; return {corner: out folder}.

    Prints each run's output (its last `tail` lines where tail is given, all of a
    failed run's); raises TableError naming every corner whose run failed."""
    outs = {c: os.path.join("build", "signoff", f"cobia.{bench}.{c}") for c in corners}
    failed = []
    pending = list(corners)
    while pending:
        batch, pending = pending[:parallel], pending[parallel:]
        procs = []
        for c in batch:
            cmd = ["signoff", "sim", CONFIG, bench, "--corner", c, "--out", outs[c]]
            print("running: " + " ".join(cmd), flush=True)
            procs.append((c, subprocess.Popen(cmd, stdout=subprocess.PIPE,
                                              stderr=subprocess.STDOUT, text=True)))
        for c, p in procs:
            text, _ = p.communicate()
            shown = text if tail is None or p.returncode != 0 else "\n".join(text.splitlines()[-tail:]) + "\n"
            print(shown, end="", flush=True)
            if p.returncode != 0:
                failed.append(c)
    if failed:
        raise TableError("signoff sim failed at " + ", ".join(failed))
    return outs


def find_table(corner, out):
    pattern = os.path.join(out, "**", f"npn13g2_{corner}.csv")
    print(f"looking for {pattern}", flush=True)
    found = glob.glob(pattern, recursive=True)
    if len(found) != 1:
        raise TableError(f"{len(found)} files match {pattern}, expected one")
    return found[0]


def collect(out_dir):
    corners = config_corners(LOCKED)
    outs = run_corners(corners)
    rows, summary = [], []
    for c in corners:
        part = read_csv(find_table(c, outs[c]))
        if any(r["corner"] != c for r in part):
            raise TableError(f"the table of {c} holds rows of another corner")
        pk, i = peaks(part)
        edge = " (at the sweep's end)" if i in (0, len(part) - 1) else ""
        summary.append(
            f"peak {c}: fT {pk['ft_peak_ghz']:.0f} GHz, fmax {pk['fmax_peak_ghz']:.0f} GHz, "
            f"U(245 GHz) {pk['u245_peak_db']:.2f} dB; fmax peaks at J_C "
            f"{pk['jc_peak_fmax_ma_um2']:.1f} mA/um^2, I_C {pk['ic_peak_fmax_ma']:.2f} mA{edge}")
        rows += part
    os.makedirs(out_dir, exist_ok=True)
    comments = [
        "made by: make tables (python3 -m cobia.tables collect --out doc/)",
        f"npn13G2, Nx = {NX}, V_CE = {VCE} V, emitter area Nx x 0.07 um x 0.9 um = "
        f"{EMITTER_AREA_UM2:.3f} um^2; corners as the sign-off configuration sets them",
        "common base as COBIA runs it: emitter and collector driven, base and substrate "
        "on RF ground (schematic-level device, no layout)",
        "U = Mason's unilateral gain at 245 GHz of that two-port; fmax = sqrt(U) x 245 GHz; "
        "fT = |h21| x 50 GHz (on its -20 dB/decade slope) of the same three-terminal "
        "device in common emitter, substrate still on the base (its capacitance to the "
        "collector then counts as feedback: about 13 % below fT with the substrate on the "
        "emitter)",
        "self-heating on (selft = 1): each row at its own operating point; "
        "dt_k is the device's temperature rise over the corner's temperature",
    ] + summary
    csv_path = os.path.join(out_dir, "npn13g2_tables.csv")
    write_csv(csv_path, rows, comments)
    print(f"wrote {csv_path}")
    png_path = os.path.join(out_dir, "npn13g2_tables.png")
    plot(rows, corners, png_path)
    print(f"wrote {png_path}")
    for s in summary:
        print(s)
    return 0


def plot(rows, corners, path):
    """fT and fmax against J_C, and U(245 GHz) against J_C, one curve per corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.8), dpi=100)
    for k, c in enumerate(corners):
        part = [r for r in rows if r["corner"] == c]
        jc = [r["jc_ma_um2"] for r in part]
        colour = f"C{k}"
        ax1.plot(jc, [r["ft_ghz"] for r in part], "-", color=colour, label=f"fT {c}")
        ax1.plot(jc, [r["fmax_ghz"] for r in part], "--", color=colour, label=f"fmax {c}")
        ax2.plot(jc, [r["u245_db"] for r in part], "-", color=colour, label=c)
    for ax in (ax1, ax2):
        ax.set_xscale("log")
        ax.set_xticks([2, 5, 10, 20, 50])
        ax.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        ax.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        ax.set_xlabel("J_C (mA/um^2)")
        ax.grid(True, which="both", alpha=0.3)
    ax1.set_ylabel("fT, fmax (GHz)")
    ax1.set_title("fT = |h21| x 50 GHz, h21 in CE, substrate on the base (solid);\n"
                  "fmax = sqrt(U) x 245 GHz (dashed)", fontsize=9)
    ax2.set_ylabel("U at 245 GHz (dB)")
    ax2.set_title("Mason's U at 245 GHz, common base", fontsize=9)
    ax1.legend(fontsize=6, ncol=2)
    ax2.legend(fontsize=7)
    fig.suptitle(f"npn13G2, Nx = {NX}, V_CE = {VCE} V, common base, substrate on the base's "
                 "RF ground, self-heating on (schematic). Made by `make tables`", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m cobia.tables", description=__doc__.split("\n")[0])
    sub = p.add_subparsers(dest="cmd", required=True)
    sub.add_parser("bench", help="one corner, as the sign-off's command bench")
    c = sub.add_parser("collect", help="every corner through signoff sim, merged")
    c.add_argument("--out", required=True, help="folder for npn13g2_tables.csv and .png")
    a = p.parse_args(argv)
    try:
        return bench() if a.cmd == "bench" else collect(a.out)
    except (TableError, rf.RfError, OSError) as e:
        print(f"cobia.tables {a.cmd}: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
