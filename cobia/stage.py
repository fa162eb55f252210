"""One COBIA common-base stage as a two-port: U, MAG, K and NFmin against LB_total.

    python3 -m cobia.stage bench              one corner: the sign-off's command bench 'stage'
    python3 -m cobia.stage bound --out doc/   every corner through 'signoff sim'; writes
                                              OUT/stage_bound.md and OUT/stage_bound.csv

The stage, in the connection the circuit uses: its transistor as the circuit has it,
the units of stage 2 in spice/cobia_core.spice (XQ2a.., their count and Nx), each its
own npn13G2 instance on one set of nodes, with the emitter as port 1 and the collector
as port 2; the base to its RF ground through LB_total, an lq of spice/lumped.spice
(Q = 10 at 245 GHz); the substrate on that RF ground (ground). It sits at the circuit's
DC: the emitter's DC return through the stage's own R_E (the kit's rsil, its width and
length read from the schematic's X2 of spice/cobia_core.spice, its width scaled with
the fixture's emitters, so R_E x Nx is the circuit's), so that V_CE is the circuit's
(about 0.2 V under {vdd} in the high range), the collector at {vdd} of the corner (the
bond wire's 17 mV drop is left out), base at the V_B that gives the stage current (a DC
sweep of V_B finds it, self-heating on). dT is the hottest unit's self-heating.

Fixture parts of the bench, not of the IP: an ideal DC source holds the base's bias
(so it is an ideal RF ground), 1 H ideal chokes feed the emitter (to ground) and the
collector (from {vdd}), and 1 uF ideal DC blocks join the ports (-j0.16 mohm at
1 GHz): nothing of the fixture loads RF from 1 to 400 GHz. (A port's source is an
ideal source at DC: a port at its node's DC level beside a choke would close a loop
of ideal sources, whose current the operating point leaves undefined.)

Each run is an `sp lin 400 1e9 400e9 1` (S and noise), at each bias of BIASES:
  bare        the stage alone, LB_total as lq Q = 10, at each LB_total of
              LB_GRID_PH                                          printed and CSV
  ideal_lb    the same with a lossless LB_total (lq, Q = 1e6)     CSV
  stageN_qQ   the stage embedded in the lines of stage N at line Q (tline, Q 20 as
              the first circuit had it and the Q that spice/lumped.spice states):
              the emitter shunt line TLshN (emitter to ground) and the collector
              load line TLloadN (collector to an ideal RF short), lengths cb_shN and
              cb_ldN read from spice/cobia.spice when the bench runs        CSV
  ce          the same device in common emitter with the substrate on the
              emitter's ground (the first device tables' connection)  U printed, CSV
ideal_lb and stageN_qQ at each LB_total of LB_BASE_PH. Figures at 245 GHz: Mason's U,
MAG where the stage is unconditionally stable and MSG = |S21/S12| elsewhere (k_245 <= 1
says which), K, NFmin; and the least K over 1 to 400 GHz.

bench prints the bare stage's figures as 'name = number' lines, named BIAS_lbLL_FIGURE
(lb2p8 is 2.8 pH), and BIAS_ce_u_db; writes stage_<corner>.csv in SIGNOFF_DIR; exits 1
if ngspice fails or a figure can't be measured.

bound runs the bench at each corner of the sign-off configuration, two at a time, and
writes the four-stage bound: four times the stage's MAG in dB with the LB_total that
keeps K(245 GHz) > 1 at fast_cold with LB_total x 1.4 (lossless lines), the sum of the
four stages' MAG embedded in their own lines at each line Q, and Friis's noise figure
over the stages' NFmin and MAG.
"""

import argparse
import csv
import datetime
import glob
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

from cobia import netlist, rf, tables
from cobia.tables import TableError, read_columns, run_ngspice, vbe_for_currents

F_SP = (400, 1e9, 400e9)                 # sp grid: points, start, stop (1 GHz steps)
F0 = 245e9                               # Hz, COBIA's centre
BAND = (1e9, 400e9)                      # where the least K is sought
VB_SWEEP = (0.70, 1.35, 0.002)           # V: start, stop, step of the DC search (R_E lifts V_B)
IC_TOLERANCE = 0.02                      # each run's I_C within 2 % of its target
LB_STABLE_SCALE = 1.4                    # fast_cold is held stable at LB_total x 1.4
Q_LB, Q_LB_IDEAL = 10, 1e6               # base inductance Q at 245 GHz: stated, lossless
Q_LINE_FIRST = 20                        # line Q at 245 GHz of the first circuit's budget
Z0_LINE = 50                             # ohm, the emitter shunt and collector load lines
TLINE_HALF_MAX_M = 140e-6                # each line is two tline halves of at most 140 um
STAGES = 4
STAGE_READ = 2                           # the stage of cobia_core whose device is built
NX_MAX = 10                              # the card's largest Nx
CONFIG = "signoff/cobia.toml"
LIMITS = "signoff/cobia.limits.toml"
BENCH = "stage"
CORNER_STABLE = "fast_cold"
CORNER_NF = "slow_hot"

# name: (size, I_C in A); size is the fixture's device against the circuit's stage (1:
# its units as listed; 1.5: half as many units again, R_E as wide). high and low: the
# first circuit's currents a stage (power bench, tt); *_pmax: the current at which the
# typical power rows (60 and 32 mW) would be reached, scaled from that run (52.4 mW at
# 8.3 mA, 28.0 mW at 4.2 mA with the mirror's share held); high_nx6: six units of Nx 1
# at the high range's current density, 1.5 x the current.
BIASES = {
    "high": (1, 8.3e-3),
    "low": (1, 4.2e-3),
    "high_pmax": (1, 9.5e-3),
    "low_pmax": (1, 4.85e-3),
    "high_nx6": (1.5, 12.45e-3),
}
RANGES = {"high": ["high", "high_pmax", "high_nx6"], "low": ["low", "low_pmax"]}
LB_BASE_PH = (0, 1, 2, 3, 4, 6, 8)
LB_GRID_PH = tuple(sorted(set(LB_BASE_PH) | {round(LB_STABLE_SCALE * x, 6)
                                             for x in LB_BASE_PH[1:-1]}))
COLUMNS = ["corner", "variant", "bias", "nx", "units", "ic_ma", "vbe_v", "vce_v", "dt_k", "lb_ph",
           "q_lb", "sh_um", "ld_um", "q_line", "u_db", "mag_db", "is_mag", "k_245", "k_min",
           "k_min_ghz", "nfmin_db"]


class StageError(RuntimeError):
    """A stage figure that can't be made: a failed run or an unreadable result."""


# --- Decks ----------------------------------------------------------------------

ROOT_SPICE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice")


CORE = os.path.join(ROOT_SPICE, "cobia_core.spice")


def _read(path):
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as e:
        raise StageError(f"{path}: {e}")


UNIT_LINE = re.compile(r"XQ(\d+)([a-z]+)(\s.*)?$", re.I)


def cb_units(path):
    """Every CB stage's units in spice/cobia_core.spice: {stage n: {letter: Nx}}, from the
    npn13G2 instances XQn<letter> (lower-case letters, file order), each as
    'XQn<letter> c b e sub npn13G2 Nx=..'; also {stage n: {(c, b, e, sub), ..}}, the
    node sets its units sit on. A unit's line that can't be read, a unit with no
    readable Nx (a whole 1 to NX_MAX), a name twice, or no unit at all fail with
    StageError."""
    text = _read(path)
    units, nodes = {}, {}
    for line in text.splitlines():
        m = UNIT_LINE.match(line.strip())
        if not m:
            continue
        n, letter, fields = int(m.group(1)), m.group(2).lower(), line.split()
        name = fields[0]
        if len(fields) < 6 or fields[5].lower() != "npn13g2":
            raise StageError(f"{path}: {name} is not 'name c b e sub npn13G2 Nx=..': "
                             f"{line.strip()!r}")
        params = dict((k.lower(), v) for k, v in
                      re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(fields[6:])))
        try:
            nx = netlist.number(params["nx"])
        except (KeyError, netlist.NetlistError) as e:
            raise StageError(f"{path}: {name} lacks a readable Nx ({e})")
        if nx != int(nx) or not 1 <= nx <= NX_MAX:
            raise StageError(f"{path}: {name} has Nx = {nx:g}, not a whole 1 to {NX_MAX}")
        if letter in units.get(n, {}):
            raise StageError(f"{path}: {name} twice")
        units.setdefault(n, {})[letter] = int(nx)
        nodes.setdefault(n, set()).add(tuple(x.lower() for x in fields[1:5]))
    if not units:
        raise StageError(f"{path}: no CB unit XQn<letter>")
    return units, nodes


def stage_units(path, n=STAGE_READ):
    """(count, Nx) of stage n's transistor in spice/cobia_core.spice: its units, the
    npn13G2 instances XQn<letter> (cb_units), each its own instance, all of one Nx and
    on one set of nodes; else StageError."""
    units, nodes = cb_units(path)
    if n not in units:
        raise StageError(f"{path}: no unit XQ{n}<letter> of stage {n}'s transistor")
    if len(set(units[n].values())) != 1:
        raise StageError(f"{path}: stage {n}'s units have unequal Nx: {units[n]}")
    if len(nodes[n]) != 1:
        raise StageError(f"{path}: stage {n}'s units are not on one set of nodes: "
                         f"{sorted(nodes[n])}")
    return len(units[n]), next(iter(units[n].values()))


def emitter_resistor(path, n=STAGE_READ):
    """(width, length) of R_E in um, rew and rel of stage n's instance Xn of cobia_stage
    in spice/cobia_core.spice: the stage bench's R_E is the circuit's."""
    text = _read(path)
    m = re.search(rf"^X{n}\s.*\bcobia_stage\b(.*)$", text, re.M | re.I)
    if not m:
        raise StageError(f"{path}: no stage instance X{n} of cobia_stage")
    params = dict((k.lower(), v) for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", m.group(1)))
    try:
        rew, rel = (netlist.number(params[k]) for k in ("rew", "rel"))
    except (KeyError, netlist.NetlistError) as e:
        raise StageError(f"{path}: X{n} lacks a readable rew or rel ({e})")
    if rew <= 0 or rel <= 0:
        raise StageError(f"{path}: X{n}'s rew and rel must be positive")
    return rew * 1e6, rel * 1e6


def circuit_stage(path=CORE):
    """The device the circuit has in stage STAGE_READ: its units and R_E (um)."""
    count, nx = stage_units(path)
    rew, rel = emitter_resistor(path)
    return {"units": count, "unit_nx": nx, "re_w_um": rew, "re_l_um": rel}


def fixture(stage, size):
    """The bench's device of `size` x the circuit's stage: size x its units (a whole
    number), of its Nx, and R_E as many times as wide (R_E x Nx held)."""
    units = stage["units"] * size
    if abs(units - round(units)) > 1e-9 or round(units) < 1:
        raise StageError(f"{size:g} x {stage['units']} units is not a whole number of units")
    units = int(round(units))
    if units > 26:
        raise StageError(f"{units} units: more than the letters a to z name")
    return {"units": units, "unit_nx": stage["unit_nx"], "nx": units * stage["unit_nx"],
            "re_w_um": round(stage["re_w_um"] * size, 6), "re_l_um": stage["re_l_um"]}


def unit_names(device):
    """The fixture's units: xqa, xqb, ..."""
    return [f"xq{chr(ord('a') + k)}" for k in range(device["units"])]


def transistor_lines(device):
    """The fixture's transistor: each unit its own npn13G2 instance, as in the circuit."""
    lines = [f"* the transistor as the circuit has it: {device['units']} units of npn13G2 "
             f"Nx = {device['unit_nx']},",
             "* each its own instance (its own area draw and thermal node) on one set of nodes"]
    lines += [f"{q} c b e 0 npn13G2 Nx={device['unit_nx']}" for q in unit_names(device)]
    return "\n".join(lines) + "\n"


def emitter_resistor_line(device):
    """The rest of the fixture's R_E instance after its first node: the circuit's rsil,
    to ground, its width the circuit's scaled with the fixture's emitters."""
    return f"0 0 rsil w={device['re_w_um']:g}e-6 l={device['re_l_um']:g}e-6 b=0"


def lb_tag(lb_ph):
    """Name part of an LB_total: 2.8 pH -> 'lb2p8', 0 -> 'lb0p0'."""
    return "lb" + f"{lb_ph:.1f}".replace(".", "p")


def _deck_head(title, header, netlist_path, lumped, device):
    return f"""\
* {title}
.include {header}
.include {netlist_path}
.include {lumped}
.param vbset = 0.9 lbt = 0 qb = {Q_LB} lsh = 100u lld = 100u qline = {Q_LINE_FIRST}
* fixture, of the bench only: the base's bias from an ideal source (its RF
* ground), 1 H chokes to the emitter and the collector (open from 1 GHz up)
vbb g 0 dc {{vbset}}
lfe e ere 1
lfc c vc 1
vcc vc 0 dc {{vdd}}
* the stage's DC emitter degeneration R_E, as the circuit has it (rsil, 3 um an
* emitter wide); its RF short is the choke's far end, so only its DC counts
xre ere {emitter_resistor_line(device)}
* the stage: base to its RF ground through LB_total, substrate on ground
xlb b g lq l={{lbt}} q={{qb}}
{transistor_lines(device)}\
* ports at the emitter and the collector through 1 uF DC blocks
cb1 e p1 1u
cb2 c p2 1u
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
"""


def ce_deck_head(title, header, netlist_path, lumped, device):
    """The same device in common emitter with the substrate on the emitter's ground
    (base port 1, collector port 2), at the same DC (the same R_E in the emitter's DC
    return, shorted for RF by a fixture capacitor); the tables' first connection."""
    return f"""\
* {title}
.include {header}
.include {netlist_path}
.include {lumped}
.param vbset = 0.9 lbt = 0 qb = {Q_LB} lsh = 100u lld = 100u qline = {Q_LINE_FIRST}
* fixture, of the bench only: 1 H chokes feed the base and the collector
vbb g 0 dc {{vbset}}
lfb b g 1
lfc c vc 1
vcc vc 0 dc {{vdd}}
* the emitter's DC return through R_E as in the CB connection, an RF ground
* through a 1 uF fixture capacitor; the substrate on ground
xre e {emitter_resistor_line(device)}
cse e 0 1u
{transistor_lines(device)}\
* ports at the base and the collector through 1 uF DC blocks
cb1 b p1 1u
cb2 c p2 1u
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
"""


def _line(name, a, b, length_param):
    """A line as two tline halves (each resolved to 400 GHz up to 140 um)."""
    return (f"{name}a {a} {name}m 0 tline z0={Z0_LINE} len={{{length_param}/2}} q={{qline}}\n"
            f"{name}b {name}m {b} 0 tline z0={Z0_LINE} len={{{length_param}/2}} q={{qline}}\n")


def embedded_lines():
    """The stage's own lines, each shorted at its far end by a 1 uF fixture cap (an RF
    short that carries no DC, so the lines close no loop with the chokes): the emitter
    shunt line to ground and the collector load line to its RF short."""
    return ("* the stage's lines; their far-end RF shorts are fixture caps\n"
            + _line("xsh", "e", "esh", "lsh") + "csh esh 0 1u\n"
            + _line("xld", "c", "cld", "lld") + "cld cld 0 1u\n")


def dc_deck(head, out):
    """A DC sweep of V_B at LB_total = 0 of the head's device; writes OUT: V_B, V_BE, I_C."""
    start, stop, step = VB_SWEEP
    return head + f"""\
.control
set wr_singlescale
dc vbb {start} {stop} {step}
let vbe = v(b) - v(e)
let ic = -i(vcc)
wrdata {out} vbe ic
.endc
.end
"""


def hottest_rise(device):
    """Control lines that set dt to the hottest unit's rise (K), the largest of the units'
    thermal nodes, as max(a, b) = (a + b + |a - b|) / 2 taken one unit at a time."""
    names = unit_names(device)
    lines = [f"let dt = v({names[0]}.t)"]
    lines += [f"let dt = (dt + v({q}.t) + abs(dt - v({q}.t))) / 2" for q in names[1:]]
    return "\n".join(lines) + "\n"


def sp_deck(head, runs, device):
    """One op and one sp a run, every run on the head's device; appends op.txt (V_BE,
    V_CE, I_C, the hottest unit's dT) and sp.txt (f, S11, S12, S21, S22, NFmin, each as
    re im)."""
    n, f1, f2 = F_SP
    body = ""
    for r in runs:
        if (r["units"], r["nx"]) != (device["units"], device["nx"]):
            raise StageError(f"a run of {r['units']} units in a deck of {device['units']}")
        body += f"""\
alterparam vbset = {r['vb']:.6f}
alterparam lbt = {r['lb_ph']:g}p
alterparam qb = {r['q_lb']:g}
alterparam lsh = {r['sh_um']:g}u
alterparam lld = {r['ld_um']:g}u
alterparam qline = {r['q_line']:g}
reset
op
let vbe = v(b) - v(e)
let vce = v(c) - v(e)
let ic = -i(vcc)
{hottest_rise(device)}\
wrdata op.txt vbe vce ic dt
sp lin {n} {f1} {f2} 1
wrdata sp.txt S_1_1 S_1_2 S_2_1 S_2_2 NFmin
"""
    return head + ".control\nset wr_singlescale\nset appendwrite\n" + body + ".endc\n.end\n"


# --- Runs -----------------------------------------------------------------------

def line_lengths(path):
    """cb_shN and cb_ldN of spice/cobia.spice, in um, for N = 1..STAGES."""
    with open(path) as fh:
        params = netlist.read_params(fh.read())
    out = {}
    for n in range(1, STAGES + 1):
        for key in (f"cb_sh{n}", f"cb_ld{n}"):
            if key not in params:
                raise StageError(f"{path}: no .param {key}")
            length = params[key]
            if not 0 < length <= 2 * TLINE_HALF_MAX_M:
                raise StageError(f"{path}: {key} = {length * 1e6:g} um, outside 0 .. "
                                 f"{2 * TLINE_HALF_MAX_M * 1e6:g} um")
            out[key] = length * 1e6
    return out


def tline_default(path, key):
    """A default of the tline in spice/lumped.spice: q is the line Q the project states,
    eeff the effective permittivity that turns a length into a phase."""
    with open(path) as fh:
        for line in fh:
            if re.match(r"\.subckt\s+tline\b", line.strip(), re.I):
                m = re.search(rf"\b{key}\s*=\s*(\S+)", line)
                if m:
                    return netlist.number(m.group(1))
    raise StageError(f"{path}: no .subckt tline with a default {key}")


def embedded(n, q_line):
    """Variant name of stage n in its own lines at line Q q_line: 'stage2_q20'."""
    return f"stage{n}_q{q_line:g}"


def devices(stage):
    """The fixture's device of each bias: {bias: fixture(stage, size)}."""
    return {bias: fixture(stage, size) for bias, (size, _) in BIASES.items()}


def plan_runs(vb, lengths, line_qs, devs):
    """Every run of the bench: bare at each bias and LB_total of LB_GRID_PH; ideal_lb and
    each stage in its lines (at each line Q) at each LB_total of LB_BASE_PH; ce at each bias.
    vb: V_B of each bias to run (a bias not in it is left out); devs: each bias's device
    (devices())."""
    runs = []
    bare = {"sh_um": 100, "ld_um": 100, "q_line": 0}
    for bias, (_, ic) in BIASES.items():
        if bias not in vb:
            continue
        common = {"bias": bias, "nx": devs[bias]["nx"], "units": devs[bias]["units"],
                  "ic_target": ic, "vb": vb[bias]}
        runs.append(dict(common, **bare, variant="ce", lb_ph=0, q_lb=Q_LB))
        for lb in LB_GRID_PH:
            runs.append(dict(common, **bare, variant="bare", lb_ph=lb, q_lb=Q_LB))
        for lb in LB_BASE_PH:
            runs.append(dict(common, **bare, variant="ideal_lb", lb_ph=lb, q_lb=Q_LB_IDEAL))
            for q in line_qs:
                for n in range(1, STAGES + 1):
                    runs.append(dict(common, variant=embedded(n, q), lb_ph=lb, q_lb=Q_LB,
                                     sh_um=lengths[f"cb_sh{n}"], ld_um=lengths[f"cb_ld{n}"],
                                     q_line=q))
    return runs


def two_port(block):
    """S (N x 2 x 2) and NFmin (dB) from sp.txt rows: f, then re im of S11 S12 S21 S22 NFmin."""
    f = block[:, 0]
    c = block[:, 1::2] + 1j * block[:, 2::2]
    s = np.stack([np.stack([c[:, 0], c[:, 1]], -1), np.stack([c[:, 2], c[:, 3]], -1)], -2)
    if np.any(c[:, 4].imag != 0) or not np.all(np.isfinite(c[:, 4].real)):
        raise StageError("NFmin is not a finite real number of dB")
    return f, s, c[:, 4].real


def db(x, what):
    """10 log10 x of a power ratio; a ratio that is not finite and positive has no dB."""
    x = float(x)
    if not (math.isfinite(x) and x > 0):
        raise StageError(f"{what} = {x:g} has no value in dB")
    return 10 * math.log10(x)


def figures(f, s, nfmin):
    """The stage's figures at F0 and its least K over BAND."""
    n, f1, f2 = F_SP
    if len(f) != n or not np.allclose(f, np.linspace(f1, f2, n), rtol=1e-9, atol=0):
        raise StageError(f"an sp run of {len(f)} points, not the {n}-point grid")
    i = int(np.argmin(abs(f - F0)))
    gain, is_mag = rf.max_gain(s[i])
    k_min, k_min_f = rf.worst_min(f, rf.rollett_k(s), *BAND)
    return {
        "u_db": db(rf.mason_u_from_s(s[i]), "U"),
        "mag_db": db(gain, "MAG" if is_mag else "MSG"),
        "is_mag": int(bool(is_mag)),
        "k_245": float(rf.rollett_k(s[i])),
        "k_min": k_min,
        "k_min_ghz": k_min_f / 1e9,
        "nfmin_db": float(nfmin[i]),
    }


def results(runs, op, sp, corner):
    """CSV rows from the runs' op.txt and sp.txt arrays."""
    n = F_SP[0]
    if len(op) != len(runs) or len(sp) != n * len(runs):
        raise StageError(f"expected {len(runs)} operating points and {n * len(runs)} sp rows, "
                         f"got {len(op)} and {len(sp)}")
    rows = []
    for k, r in enumerate(runs):
        _, vbe, vce, ic, dt = op[k]
        if abs(ic / r["ic_target"] - 1) > IC_TOLERANCE:
            raise StageError(f"{r['bias']}: I_C {ic * 1e3:.3f} mA against "
                             f"{r['ic_target'] * 1e3:.3f} mA")
        f, s, nfmin = two_port(sp[k * n:(k + 1) * n])
        rows.append(dict(
            corner=corner, variant=r["variant"], bias=r["bias"], nx=r["nx"], units=r["units"],
            ic_ma=ic * 1e3,
            vbe_v=vbe, vce_v=vce, dt_k=dt, lb_ph=r["lb_ph"], q_lb=r["q_lb"],
            sh_um=r["sh_um"] if r["q_line"] else 0, ld_um=r["ld_um"] if r["q_line"] else 0,
            q_line=r["q_line"],
            **figures(f, s, nfmin)))
    return rows


def printed(rows):
    """'name = number' lines of the bare stage."""
    lines = []
    for bias in BIASES:
        part = [r for r in rows if r["variant"] == "bare" and r["bias"] == bias]
        ce = [r for r in rows if r["variant"] == "ce" and r["bias"] == bias]
        lines.append(f"{bias}_ic_ma = {part[0]['ic_ma']:.4g}")
        lines.append(f"{bias}_dt_k = {part[0]['dt_k']:.4g}")
        lines.append(f"{bias}_ce_u_db = {ce[0]['u_db']:.4g}")
        for r in part:
            name = f"{bias}_{lb_tag(r['lb_ph'])}"
            for fig in ("u_db", "mag_db", "k_245", "k_min", "nfmin_db"):
                lines.append(f"{name}_{fig} = {r[fig]:.4g}")
    return lines


def bench():
    """One corner, as the sign-off's command bench. Returns the exit status."""
    corner, header, netlist_path = tables.signoff_env(StageError)
    lumped = os.path.abspath(os.path.join("spice", "lumped.spice"))
    lengths = line_lengths(os.path.join("spice", "cobia.spice"))
    stated_q, eeff = tline_default(lumped, "q"), tline_default(lumped, "eeff")
    line_qs = sorted({Q_LINE_FIRST, stated_q})
    stage = circuit_stage()
    devs = devices(stage)
    tables.enter_run_dir()

    rows = []
    for units in sorted({d["units"] for d in devs.values()}):
        # one set of decks a device: its units are instances, not a parameter
        names = [b for b in BIASES if devs[b]["units"] == units]
        device = devs[names[0]]
        head = _deck_head(f"one COBIA CB stage as a two-port, {units} units", header,
                          netlist_path, lumped, device)
        dc = f"dc_u{units}.txt"
        run_ngspice(f"stage_dc_u{units}.sp", dc_deck(head, dc), [dc])
        dc = read_columns(dc, 3)
        targets = np.array([BIASES[b][1] for b in names])
        order = np.argsort(targets)
        vbes = vbe_for_currents(dc[:, 0], dc[:, 2], targets[order])   # V_B set, I_C
        vb = {names[j]: v for j, v in zip(order, vbes)}
        ce_head = ce_deck_head("npn13G2 in common emitter, substrate on the emitter's ground, "
                               f"{units} units", header, netlist_path, lumped, device)
        decks = [(f"stage_bare_u{units}.sp", head, ("bare", "ideal_lb")),
                 (f"stage_embedded_u{units}.sp", head + embedded_lines(),
                  tuple(embedded(n, q) for n in range(1, STAGES + 1) for q in line_qs)),
                 (f"stage_ce_u{units}.sp", ce_head, ("ce",))]
        for deck, text, variants in decks:
            runs = [r for r in plan_runs(vb, lengths, line_qs, devs) if r["variant"] in variants]
            run_ngspice(deck, sp_deck(text, runs, device), ["op.txt", "sp.txt"])
            rows += results(runs, read_columns("op.txt", 5), read_columns("sp.txt", 11), corner)
    out = f"stage_{corner}.csv"
    write_csv(out, rows, [f"one CB stage, corner {corner}; made by: python3 -m cobia.stage bench",
                          f"the device: stage {STAGE_READ}'s {stage['units']} units of npn13G2 "
                          f"Nx = {stage['unit_nx']} and R_E {stage['re_w_um']:g} x "
                          f"{stage['re_l_um']:g} um from spice/cobia_core.spice",
                          "line lengths (um) from spice/cobia.spice: " +
                          " ".join(f"{k} = {v:g}" for k, v in lengths.items()),
                          f"stated line Q from spice/lumped.spice: {stated_q:g}",
                          f"line eeff from spice/lumped.spice: {eeff:g}"])
    print(f"table written: {os.path.join(os.getcwd(), out)}", file=sys.stderr)
    for line in printed(rows):
        print(line)
    return 0


# --- CSV ------------------------------------------------------------------------

def write_csv(path, rows, comments):
    tables.write_csv(path, rows, comments, COLUMNS, 6)


def read_csv(path):
    """Rows of a stage CSV, and its comment lines."""
    with open(path, newline="") as fh:
        text = fh.read().splitlines()
    comments = [ln[2:] for ln in text if ln.startswith("# ")]
    reader = csv.reader(ln for ln in text if not ln.startswith("#"))
    head = next(reader, None)
    if head != COLUMNS:
        raise StageError(f"{path}: columns {head}, expected {COLUMNS}")
    rows = []
    for rec in reader:
        if len(rec) != len(COLUMNS):
            raise StageError(f"{path}: a row of {len(rec)} fields")
        r = {"corner": rec[0], "variant": rec[1], "bias": rec[2]}
        try:
            r.update({c: float(v) for c, v in zip(COLUMNS[3:], rec[3:])})
        except ValueError:
            raise StageError(f"{path}: a non-number in {rec}")
        rows.append(r)
    if not rows:
        raise StageError(f"{path}: no rows")
    return rows, comments


# --- The four-stage bound ---------------------------------------------------------

def pick(rows, corner, variant, bias, lb_ph):
    """The one row of corner, variant, bias and LB_total."""
    found = [r for r in rows if (r["corner"], r["variant"], r["bias"]) == (corner, variant, bias)
             and abs(r["lb_ph"] - lb_ph) < 1e-6]
    if len(found) != 1:
        raise StageError(f"{len(found)} rows of {corner} {variant} {bias} at {lb_ph} pH, "
                         "expected one")
    return found[0]


def stable_lb(rows, bias, corner=CORNER_STABLE, scale=LB_STABLE_SCALE):
    """Largest LB_total (pH) on LB_BASE_PH whose x scale still has K(245 GHz) > 1 at corner.

    Only values whose scaled LB_total was simulated count. None if even LB_total = 0 fails.
    """
    best = None
    for lb in LB_BASE_PH:
        scaled = round(scale * lb, 6)
        if not any(abs(scaled - g) < 1e-6 for g in LB_GRID_PH):
            continue
        if pick(rows, corner, "bare", bias, scaled)["k_245"] > 1:
            best = lb if best is None else max(best, lb)
    return best


def friis_db(nf_db, gain_db):
    """Noise figure of a cascade: F = F1 + (F2 - 1)/G1 + (F3 - 1)/(G1 G2) + ...,
    each stage's F from nf_db and available gain G from gain_db (the last G unused)."""
    if len(nf_db) != len(gain_db) or not nf_db:
        raise StageError("Friis: one noise figure and one gain a stage")
    total, g = 0.0, 1.0
    for k, (nf, gdb) in enumerate(zip(nf_db, gain_db)):
        f = 10 ** (nf / 10)
        total += f if k == 0 else (f - 1) / g
        g *= 10 ** (gdb / 10)
    return 10 * math.log10(total)


def line_qs_of(rows):
    """The line Qs at which the stages were embedded, from the rows' variants."""
    qs = sorted({r["q_line"] for r in rows if r["q_line"]})
    if not qs:
        raise StageError("no embedded stage in the rows")
    return qs


def bound(rows, corners):
    """The bound rows: per corner and bias, at the LB_total kept stable at fast_cold x 1.4.

    Lossless: STAGES x the bare stage's MAG in dB. With passives at line Q q: the sum of
    the embedded stages' MAG in dB. NF: Friis over NFmin with MAG as available gain."""
    out = []
    for bias in BIASES:
        lb = stable_lb(rows, bias)
        for c in corners:
            if lb is None:
                out.append({"corner": c, "bias": bias, "lb_ph": None})
                continue
            bare = pick(rows, c, "bare", bias, lb)
            ideal = pick(rows, c, "ideal_lb", bias, lb)
            zero = pick(rows, c, "bare", bias, 0)
            b = {
                "corner": c, "bias": bias, "nx": bare["nx"], "units": bare["units"],
                "ic_ma": bare["ic_ma"], "lb_ph": lb,
                "stage_mag_db": bare["mag_db"], "stage_is_mag": bare["is_mag"],
                "stage_k_245": bare["k_245"], "stage_mag0_db": zero["mag_db"],
                "stage_ideal_mag_db": ideal["mag_db"], "stage_nfmin_db": bare["nfmin_db"],
                "lossless_db": STAGES * bare["mag_db"],
                "lossless_lb0_db": STAGES * zero["mag_db"],
                "lossless_ideal_lb_db": STAGES * ideal["mag_db"],
                "nf_lossless_db": friis_db([bare["nfmin_db"]] * STAGES, [bare["mag_db"]] * STAGES),
            }
            for q in line_qs_of(rows):
                emb = [pick(rows, c, embedded(n, q), bias, lb) for n in range(1, STAGES + 1)]
                b[f"passives_q{q:g}_db"] = sum(r["mag_db"] for r in emb)
                b[f"passives_q{q:g}_all_mag"] = int(all(r["is_mag"] for r in emb))
                b[f"nf_passives_q{q:g}_db"] = friis_db([r["nfmin_db"] for r in emb],
                                                      [r["mag_db"] for r in emb])
            out.append(b)
    return out


def spec_limits(path=LIMITS):
    """The limits of s21_high, s21_low and nf_high, as the sign-off's limits file has them."""
    with open(path, "rb") as fh:
        specs = {s["name"]: s for s in tomllib.load(fh).get("spec", [])}
    need = {"s21_high": "min", "s21_low": "min", "nf_high": "max"}
    try:
        return {name: float(specs[name][key]) for name, key in need.items()}
    except KeyError as e:
        raise StageError(f"{path}: no {e} in the rows s21_high, s21_low, nf_high")


# --- The record ------------------------------------------------------------------

def _md_table(head, body):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in body]
    return lines


def _g(x, nd=2):
    return "-" if x is None else f"{x:.{nd}f}"


def tables_u_db(trows, corner, ic_ma):
    """U(245 GHz) of the device tables at corner, interpolated in log I_C."""
    part = [r for r in trows if r["corner"] == corner]
    if not part:
        raise StageError(f"the device tables have no {corner}")
    ic = np.array([r["ic_ma"] for r in part])
    if not ic[0] <= ic_ma <= ic[-1] or np.any(np.diff(ic) <= 0):
        raise StageError(f"the device tables at {corner} do not span {ic_ma:g} mA")
    return float(np.interp(math.log(ic_ma), np.log(ic), [r["u245_db"] for r in part]))


def connection_rows(rows, trows, corners):
    """U of the ce and the bare (LB_total 0) runs, and of the tables, per corner and bias."""
    out = []
    for c in corners:
        for b in BIASES:
            ce, cb = pick(rows, c, "ce", b, 0), pick(rows, c, "bare", b, 0)
            tab = tables_u_db(trows, c, cb["ic_ma"]) if cb["nx"] == tables.NX else None
            out.append({"corner": c, "bias": b, "ce": ce["u_db"], "cb": cb["u_db"],
                        "tables": tab})
    return out


def device_text(rows, bias):
    """'4 units of Nx 1' for a bias, from its rows (one device a bias)."""
    got = {(r["units"], r["nx"]) for r in rows if r["bias"] == bias}
    if len(got) != 1:
        raise StageError(f"{bias}: rows of {len(got)} devices, expected one")
    units, nx = got.pop()
    return f"{units:g} units of Nx {nx / units:g}"


def record(rows, brows, corners, notes, limits, command, crows):
    """doc/stage_bound.md as a list of lines. notes: 'lengths' and 'stated_q' of the runs."""
    when = datetime.date.today().isoformat()
    qs, stated = line_qs_of(rows), notes["stated_q"]
    lines = [
        "# One CB stage and the four-stage bound, every corner",
        "",
        f"Made by `{command}` (`make bound`, {when}), which runs "
        f"`signoff sim {CONFIG} {BENCH} --corner C` for C in {', '.join(corners)} and merges "
        "the runs. Schematic-level stage bench (cobia.stage, ngspice with the kit's models; "
        "no layout). Every variant, bias and LB_total: the runs' stage_CORNER.csv; the bound: "
        "stage_bound.csv beside this file.",
        "",
        f"The stage: its transistor as stage {STAGE_READ} of spice/cobia_core.spice has it, "
        "units of npn13G2 each its own instance, in common base, emitter port 1, collector "
        "port 2, base to its RF "
        f"ground through LB_total (lq, Q = {Q_LB} at 245 GHz; `ideal` is Q = {Q_LB_IDEAL:g}), "
        "substrate on that ground; the emitter's DC return through the circuit's R_E, "
        "collector at the corner's vdd, self-heating on (dT: the hottest unit's rise); the "
        "same current a stage at every corner: " + ", ".join(
            f"{b} {ic * 1e3:g} mA ({device_text(rows, b)})" for b, (_, ic) in BIASES.items())
        + ". high and low are the first circuit's currents; high_pmax and low_pmax are about "
        "where the typical power rows (60 and 32 mW) would be reached; high_nx6 is 1.5 x the "
        "high range's current and units, at its density.",
        "",
        "With passives: each stage n embedded in its emitter shunt line TLsh n (emitter to "
        "ground) and its collector load line TLload n (collector to an ideal RF short), both "
        f"tline z0 = {Z0_LINE} ohm, eeff {notes['eeff']:g}, at line Q "
        + " and ".join(f"{q:g}" for q in qs)
        + f" ({stated:g} is the Q spice/lumped.spice stated when the bench ran; "
        f"{Q_LINE_FIRST} the first circuit's), with LB_total as lq Q = {Q_LB}. Line lengths "
        f"as spice/cobia.spice had them when the bench ran: "
        f"{notes['lengths']}. Not included: the in-core runs (cb_le, cb_lc and the rest, from the drawing), the "
        "coupling caps and series lines TLser, the banks' and taps' own loss, the input and "
        "output matches, the vcc rail. A bound on S21: for stable stages a cascade's gain "
        "is at most the product of its stages' MAG.",
        "",
        "## The stage at 245 GHz",
        "",
        "MAG (dB) of the bare stage against LB_total; a value with * is MSG = |S21/S12| "
        "(K(245 GHz) <= 1 or |Delta| >= 1 there).",
        "",
    ]
    body = []
    for c in corners:
        for b in BIASES:
            cells = []
            for lb in LB_BASE_PH:
                r = pick(rows, c, "bare", b, lb)
                cells.append(_g(r["mag_db"]) + ("" if r["is_mag"] else "*"))
            body.append([c, b] + cells)
    lines += _md_table(["corner", "bias"] + [f"{lb} pH" for lb in LB_BASE_PH], body)
    lines += ["", "K at 245 GHz of the bare stage against LB_total (pH; with the 1.4 x points).",
              ""]
    body = [[c, b] + [_g(pick(rows, c, "bare", b, lb)["k_245"]) for lb in LB_GRID_PH]
            for c in corners for b in BIASES]
    lines += _md_table(["corner", "bias"] + [f"{lb:g}" for lb in LB_GRID_PH], body)
    lines += ["", "U, least K (1 to 400 GHz) and NFmin of the bare stage, at LB_total 0 "
              "and 3 pH; dT is the device's self-heating.", ""]
    body = []
    for c in corners:
        for b in BIASES:
            r0, r3 = pick(rows, c, "bare", b, 0), pick(rows, c, "bare", b, 3)
            body.append([c, b, _g(r0["ic_ma"]), _g(r0["dt_k"], 1), _g(r0["u_db"]), _g(r3["u_db"]),
                         _g(r0["k_min"]), _g(r3["k_min"]), _g(r0["nfmin_db"]), _g(r3["nfmin_db"])])
    lines += _md_table(["corner", "bias", "I_C mA", "dT K", "U 0 pH", "U 3 pH",
                        "least K 0 pH", "least K 3 pH", "NFmin 0 pH", "NFmin 3 pH"], body)
    low = [r["k_min_ghz"] for r in rows if r["variant"] == "bare" and r["lb_ph"] <= 4]
    emb = [r["k_min"] for r in rows if r["q_line"] and r["lb_ph"] == 0]
    lines += ["", f"The bare stage's least K lies below the band ({min(low):g} to "
              f"{max(low):g} GHz for LB_total up to 4 pH), where a common-base device between "
              "50 ohm ports is potentially unstable; in the circuit the emitter shunt line and "
              "the collector load line short both ports there: embedded in them (LB_total 0) "
              f"its least K over 1 to 400 GHz is {min(emb):.2f} or more at every corner."]
    lines += ["", "## Common base against the first tables' common emitter", "",
              "U at 245 GHz (dB) of one device at the same bias: `ce` is common emitter "
              "with the substrate on the emitter's ground, the connection of the first device "
              "tables; `cb` is the bare stage at LB_total = 0 (common base, substrate on the "
              "base's RF ground); `tables` is doc/npn13g2_tables.csv, now made in common base "
              "(at V_CE 1.5 V at every corner, where the bench has the corner's vdd), at the "
              f"same I_C, of one Nx = {tables.NX} device (given where the stage has as many "
              "emitters).", ""]
    lines += _md_table(["corner", "bias", "U ce", "U cb", "ce - cb", "U tables (cb)"],
                       [[r["corner"], r["bias"], _g(r["ce"]), _g(r["cb"]),
                         _g(r["ce"] - r["cb"]), _g(r["tables"])] for r in crows])
    lines += ["", "## The four-stage bound", "",
              f"LB_total is the largest of {', '.join(map(str, LB_BASE_PH))} pH whose x "
              f"{LB_STABLE_SCALE} keeps the bare stage's K(245 GHz) > 1 at {CORNER_STABLE} "
              "(checked up to 6 pH), for each bias. Lossless: 4 x the stage's MAG (LB_total "
              "Q 10; a lossless embedding leaves MAG unchanged); also at LB_total = 0 and with "
              "an ideal LB_total. Q n: the sum of the four embedded stages' MAG with lines of "
              "Q n. NF: Friis over the stages' NFmin with each stage's MAG as its available "
              "gain (a lower bound: no match gives more gain or less noise). dB throughout; * "
              "marks a bound that holds an MSG.", ""]
    head = ["corner", "bias", "LB_total pH", "K(245)", "stage MAG", "4 x MAG at 0 pH",
            "4 x MAG", "4 x MAG ideal LB"] + [f"Q {q:g}" for q in qs] + [
            "stage NFmin", "NF lossless"] + [f"NF Q {q:g}" for q in qs]
    body = []
    for b in brows:
        if b["lb_ph"] is None:
            body.append([b["corner"], b["bias"], "none"] + ["-"] * (len(head) - 3))
            continue
        star = "" if b["stage_is_mag"] else "*"
        body.append(
            [b["corner"], b["bias"], f"{b['lb_ph']:g}", _g(b["stage_k_245"]),
             _g(b["stage_mag_db"]) + star, _g(b["lossless_lb0_db"]), _g(b["lossless_db"]) + star,
             _g(b["lossless_ideal_lb_db"])]
            + [_g(b[f"passives_q{q:g}_db"]) + ("" if b[f"passives_q{q:g}_all_mag"] else "*")
               for q in qs]
            + [_g(b["stage_nfmin_db"]), _g(b["nf_lossless_db"])]
            + [_g(b[f"nf_passives_q{q:g}_db"]) for q in qs])
    lines += _md_table(head, body)
    lines += ["", "## Analysis", ""] + analysis(rows, brows, corners, limits, crows, stated)
    return lines


def _by(brows, corner, bias):
    for b in brows:
        if b["corner"] == corner and b["bias"] == bias:
            return b
    raise StageError(f"no bound row of {corner} {bias}")


def _out_of_reach(brows, corners, biases, key, limit):
    """Corners where every bias's bound under key lies below limit."""
    return [c for c in corners
            if all(_by(brows, c, b)["lb_ph"] is not None and _by(brows, c, b)[key] < limit
                   for b in biases)]


def analysis(rows, brows, corners, limits, crows, stated):
    """The analysis, from the figures: a paragraph a subject."""
    gap = [r["ce"] - r["cb"] for r in crows if r["bias"] == "high"]
    qs = line_qs_of(rows)
    text = [
        f"Device tables. They were made in common emitter with the substrate on the "
        f"emitter's ground; at the high range's current that read U {min(gap):.2f} to "
        f"{max(gap):.2f} dB a stage above the common-base stage that COBIA runs, at every "
        "corner. They are now made in common base, substrate on the base's RF ground."]
    for rng, row in (("high", "s21_high"), ("low", "s21_low")):
        limit = limits[row]
        within = [b for b in RANGES[rng] if not b.endswith("nx6")]
        keys = ["lossless_db"] + [f"passives_q{q:g}_db" for q in qs]
        names = ["lossless"] + [f"lines at Q {q:g}" for q in qs]
        figs = "; ".join(
            f"{c}: " + ", ".join(f"{b} " + " / ".join(_g(_by(brows, c, b).get(k)) for k in keys)
                                 for b in within)
            for c in corners)
        reach = []
        for k, name in zip(keys, names):
            out = _out_of_reach(brows, corners, within, k, limit)
            best = {c: max(_by(brows, c, b)[k] for b in within) for c in corners if c not in out}
            close = [f"{c} ({best[c] - limit:.2f} dB)" for c in best if best[c] - limit < 1]
            reach.append(f"{name}: {', '.join(out) or 'no corner'}"
                         + (f", with under 1 dB to spare at {', '.join(close)}"
                            if close else ""))
        text.append(
            f"{row} (>= {limit:g} dB). Four-stage bounds (dB, " + " / ".join(names)
            + f") at the range's current and at the power rows' ceiling: {figs}. Out of reach "
            "of four stages within the power rows, " + "; ".join(reach) + ".")
    nx6 = [f"{c} {_g(_by(brows, c, 'high_nx6')['lossless_db'])} dB" for c in corners
           if _by(brows, c, "high_nx6")["lb_ph"] is not None]
    text.append(
        "Current. The bound holds each range's current at every corner; the power rows are "
        "judged at tt only, so a bias that raised the current at slow_hot alone would move "
        "it: Nx = 6 at 1.5 x the high range's current (about 75 mW, over the 60 mW row at "
        "tt) gives a lossless bound of " + (", ".join(nx6) or "none") + ".")
    if CORNER_NF in corners:
        b = _by(brows, CORNER_NF, "high")
        if b["lb_ph"] is not None:
            limit = limits["nf_high"]
            with_lines = ", ".join(f"{_g(b[f'nf_passives_q{q:g}_db'])} dB with lines at Q {q:g}"
                                   for q in qs)
            nf_stated = b[f"nf_passives_q{stated:g}_db"]
            verdict = (f"out of reach with the stated Q ({stated:g})" if nf_stated > limit
                       else f"{limit - nf_stated:.2f} dB of room with the stated Q ({stated:g})")
            text.append(
                f"Noise at {CORNER_NF}, high range. Friis over four stages' NFmin "
                f"({_g(b['stage_nfmin_db'])} dB a bare stage) and MAG gives at least "
                f"{_g(b['nf_lossless_db'])} dB with lossless lines, {with_lines}, against "
                f"nf_high <= {limit:g} dB: {verdict}; "
                f"{limit - b['nf_lossless_db']:.2f} dB of room with lossless lines. The input "
                "match's loss adds to each whole, since it comes before any gain.")
        text.append(slow_hot_lb(rows, limits))
    return "\n\n".join(text).split("\n")


def slow_hot_lb(rows, limits, bias="high_pmax"):
    """What the base inductance could buy at slow_hot, against what fast_cold allows."""
    limit = limits["s21_high"]
    grid = [pick(rows, CORNER_NF, "bare", bias, lb) for lb in LB_BASE_PH]
    stable = [r for r in grid if r["is_mag"]]
    if not stable:
        return f"Base inductance. At {CORNER_NF} the stage ({bias}) has no MAG at any LB_total."
    best = max(stable, key=lambda r: r["mag_db"])
    unstable = [lb for lb in LB_BASE_PH if any(abs(LB_STABLE_SCALE * lb - g) < 1e-6
                                               for g in LB_GRID_PH)
                and pick(rows, CORNER_STABLE, "bare", bias, LB_STABLE_SCALE * lb)["k_245"] <= 1]
    need = [r["lb_ph"] for r in grid if r["is_mag"] and STAGES * r["mag_db"] >= limit]
    falls = f"from {min(unstable):g} pH on" if unstable else "at no LB_total tried"
    return (f"Base inductance. At {CORNER_NF} the stage's MAG ({bias}) grows with LB_total "
            f"to {best['mag_db']:.2f} dB at {best['lb_ph']:g} pH ({STAGES * best['mag_db']:.2f} "
            f"dB for four, lossless); four stages reach {limit:g} dB lossless "
            + (f"from {min(need):g} pH" if need else "at no LB_total tried")
            + f", while K(245 GHz) at {CORNER_STABLE} with LB_total x {LB_STABLE_SCALE} is 1 "
            f"or less {falls}: the base inductance that would buy the gain at {CORNER_NF} is "
            f"the one that makes {CORNER_STABLE} unstable, unless the bias follows the corner.")


def write_bound_csv(path, brows, comments):
    keys = ["corner", "bias", "nx", "units", "ic_ma", "lb_ph", "stage_k_245", "stage_mag_db",
            "stage_is_mag", "stage_mag0_db", "stage_ideal_mag_db", "stage_nfmin_db",
            "lossless_lb0_db", "lossless_db", "lossless_ideal_lb_db", "nf_lossless_db"]
    keys += sorted({k for b in brows for k in b if k.startswith(("passives_", "nf_passives_"))})
    tables.write_csv(path, [{k: b.get(k) for k in keys} for b in brows], comments, keys, 6)


# --- bound: every corner ------------------------------------------------------------

def run_corners(corners, parallel=2):
    """signoff sim of the stage bench at each corner, `parallel` at a time."""
    try:
        return tables.run_corners(corners, BENCH, parallel, tail=3)
    except TableError as err:
        raise StageError(str(err)) from err


def find_csv(corner, out):
    found = glob.glob(os.path.join(out, "**", f"stage_{corner}.csv"), recursive=True)
    if len(found) != 1:
        raise StageError(f"{len(found)} files stage_{corner}.csv under {out}, expected one")
    return found[0]


def run_notes(comments_by_corner):
    """The line lengths and stated line Q that every corner's run names; they must agree."""
    out = {}
    for key, lead in (("lengths", "line lengths (um) from spice/cobia.spice: "),
                      ("stated_q", "stated line Q from spice/lumped.spice: "),
                      ("eeff", "line eeff from spice/lumped.spice: ")):
        named = [[x[len(lead):] for x in comments if x.startswith(lead)]
                 for comments in comments_by_corner]
        if any(len(n) != 1 for n in named):
            raise StageError(f"a corner's run does not name its {key} once")
        seen = {n[0] for n in named}
        if len(seen) != 1:
            raise StageError(f"the corners' runs name {len(seen)} different {key}: "
                             + " | ".join(sorted(seen)))
        out[key] = seen.pop()
    out["stated_q"], out["eeff"] = float(out["stated_q"]), float(out["eeff"])
    return out


def collect(out_dir, command, tables_csv):
    corners = tables.config_corners(tables.LOCKED)
    if CORNER_STABLE not in corners:
        raise StageError(f"the configuration has no {CORNER_STABLE} corner")
    outs = run_corners(corners)
    rows, comments = [], []
    for c in corners:
        part, notes = read_csv(find_csv(c, outs[c]))
        if any(r["corner"] != c for r in part):
            raise StageError(f"the table of {c} holds rows of another corner")
        rows += part
        comments.append(notes)
    notes = run_notes(comments)
    brows = bound(rows, corners)
    crows = connection_rows(rows, tables.read_csv(tables_csv), corners)
    os.makedirs(out_dir, exist_ok=True)
    csv_path = os.path.join(out_dir, "stage_bound.csv")
    write_bound_csv(csv_path, brows, [
        f"made by: {command} (schematic-level stage bench, no layout)",
        f"line lengths (um) from spice/cobia.spice: {notes['lengths']}",
        f"stated line Q from spice/lumped.spice: {notes['stated_q']:g}",
        f"line eeff from spice/lumped.spice: {notes['eeff']:g}",
        "dB figures at 245 GHz; lb_ph is the LB_total kept stable at fast_cold x 1.4"])
    md_path = os.path.join(out_dir, "stage_bound.md")
    with open(md_path, "w") as fh:
        fh.write("\n".join(record(rows, brows, corners, notes, spec_limits(), command,
                                  crows)) + "\n")
    print(f"wrote {md_path}\nwrote {csv_path}")
    return 0


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m cobia.stage", description=__doc__.split("\n")[0])
    sub = p.add_subparsers(dest="cmd", required=True)
    sub.add_parser("bench", help="one corner, as the sign-off's command bench")
    c = sub.add_parser("bound", help="every corner through signoff sim, and the bound")
    c.add_argument("--out", required=True, help="folder for stage_bound.md and .csv")
    a = p.parse_args(argv)
    try:
        if a.cmd == "bench":
            return bench()
        return collect(a.out, f"python3 -m cobia.stage bound --out {a.out}",
                       os.path.join(a.out, "npn13g2_tables.csv"))
    except (StageError, TableError, netlist.NetlistError, rf.RfError, OSError) as e:
        print(f"cobia.stage {a.cmd}: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
