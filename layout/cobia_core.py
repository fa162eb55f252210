#!/usr/bin/env python3
"""cobia_core: the drawn core of COBIA on IHP SG13G2, the inductances that
capacitance-only extraction leaves out with their Q at 245 GHz, and the
pin-to-pin distances that the lines outside the core must span.

    python3 layout/cobia_core.py                  write build/layout/cobia_core.gds
    python3 layout/cobia_core.py --params         print spice/cobia_drawn.spice
    python3 layout/cobia_core.py --report         each inductance's parts with their R and
                                                  Q at 245 GHz, each distance
    python3 layout/cobia_core.py --png FILE       also write a picture of the layout
                                                  (klayout's LayoutView, run under
                                                  $PYTHON_EXE; doc/cobia_core_layout.png)
    --spice DIR   read the schematic from DIR instead of spice/ (a trial of other sizes)

The devices and their sizes are read from the schematic (spice/cobia_core.spice,
cobia_stage.spice, cobia_bias.spice), so the layout follows a changed size:
each stage's transistor units (XQ1a.., XQ2a.., one npn13G2 instance each, all of
one Nx, in parallel on the stage's c, b and e; anything else is refused), the
plate counts of the banks, the coupling caps, the input DC
block, R_E, the mirror's units (XQDa.., XQD2a..) and each one's emitter resistor,
and which plate of the base bank
(cap_rfcmim's PLUS, its TopMetal1 top) the base takes.
Transistors, resistors and MOS come from the kit's KLayout PCells, made one at a
time by layout/pcell.py into build/layout/pcells/; everything else (MIM plates,
via stacks, sheets, rings, pins) is drawn here with gdstk.

Floorplan.  The RF pins are TopMetal2 shapes on the north edge, where the lines
start.  Each stage, west to east along that edge: the emitter's climb (pin e),
Q, the stage's units in one row in one orientation, with its collector climbing
straight up (pin c; the two climbs EC_GAP apart, as their side walls are the
emitter-collector capacitance, a feedback path round the CB stage), the coupling cap Cc (Co at stage 4) with pin ci on its top
plate's corner beside pin c and pin k on its bottom plate's climb, then the
stage's tap bank Cd (pin tap), then the next stage's emitter.  Under each Q its
base bank: a stack from the base strip up to the bank's plate metal (pin b; pin
bp faces it across a gap, where the lumped base inductance joins them), and the
plates spread west and east of that feed, under Cc too where the cap leaves room
(the column grid and a drop of the rows below Cc are chosen for the least summed
distance from the feed).  A bank has one PWell block and a ptap ring wherever it
fits, shared with the bank beside it; Cc has a block of its own (the substrate
is one node, gnd).  Q's units share their substrate ties: the kit's npn13G2 cell rings TRANS with a
pSD ring 0.9 um wide (its Activ, 0.5 um, without contacts) whose hole must hold
TRANS alone, so units whose rings coincide stand TRANS width + ring apart (5.8 um
at Nx = 1), each TRANS in its own hole, the least pitch the rules allow without
cutting the cell (the mirror's cells, a pSD space apart, stand 9.0 um apart).  The
units' emitter bars are one Metal2 bar with Metal3 over it on Via2, fed from its
west end by a link from the emitter climb; their base strips one Metal1 strip
with the base stack (Metal1 to the plate metal, pin b) under it the row long;
their collector strips one Metal1 strip widened north into the collector climb,
which spans the row from EC_GAP east of the emitter climb.  Each Rn is under its bank; the ladder (Metal2, pin iref on
the west edge) and a ground bar (Metal1, a pin gnd on the west edge) under them,
each bank's ring strapped to the bar; under the bar the bias.  The mirror's
units (QD's and QD2's, each its own npn13G2) stand in one row just under the bar,
between stages 2 and 3, parallel to the CB row and centred on its centroid, so
that a gradient along the row moves them as it moves the four stages on average;
the two groups interleaved common-centroid (four and four: ABBAABBA, A a QD
unit), so that it moves QD and QD2 alike.  Collectors on a Metal2 bar over the
row (iref, fed from its middle), QD's bases on a Metal3 bus under it (bd), QD2's
on a Metal4 bus (bd2), a substrate tie under both.  Under the row the emitter
resistors, one a row, west to east as their units: each starts under its unit,
where the unit's emitter drops to it on Metal2 in the gap east of the cell, and
runs west, its far end on a Metal2 drop to the resistors' own ground bar (Metal1
to Metal5, about a millivolt from end to end), which a Metal1 riser takes up to
the main one; each end's Metal1 strap as wide as the resistor (the kit's rsil
cell contacts each end with one bar across its width), its Via1 landing three
cuts.  A drop passes only rows of units west of its own, which end west of it,
and each unit's two drops add up to about the same length.  Under them RD and
RD2 (west), and MP's row where it was: the range switch, CB2, CG, RDEF (pin
range on the south edge).

Each gap from pin k(n-1) to pin e(n) holds a tap bank and no more (TLser is cut
to it), and no stage has room for another bank by its pins, so each stage's
emitter-stub short, Ce with R_E, is drawn at an end of the core, a bank like
the tap bank (ring shared with its neighbours, pin sgN on its pad on the north
edge) with R_E under it: its top end climbs into the bank's sheet, its bottom end
is ground, every strap and stack at both ends as wide as R_E (the kit's rsil
cell contacts each end with one bar across its width; the stage's emitter
current).  Stages 1 and 2 at the west end, beyond the input DC block Cin (a
cap_cmim drawn as Co is: pin ib on a pad across its top plate, pin ob on a stack
from its bottom plate next to pin e1); stages 3 and 4 east of tap 4, before the
output termination (Ct, Rt, pin ot) and Cdec with Rd (pin vcc on the north edge,
for the vcc rail to tap 4), which close the east end.

Ground.  The four emitter currents (about 33 mA) return through R_E, more than
the Metal1 ground bar can carry to its pin.  So each R_E's ground end stands on a
foot that climbs Metal1 to TopMetal2, and at each end of the core a TopMetal2
comb joins the feet: a bar across them and a strap from it up to the north edge
on the middle of each ring beside a Ce bank (between the pads; the east group's
last one beside Ct), each strap's end a pin gnd for the chip's ground plane.  A
strap from each foot rises into its bank's ring and Metal5 ground, and a riser
as wide as the foot goes down to the ground bar: one gnd net.

The base bank is drawn one of two ways, as the schematic's XCb says:
* XCb bp gnd gnd: the base takes the plates' top (TopMetal1, PLUS).  The stack
  climbs Metal1 to TopMetal1; the sheet is TopMetal1 over the bank's Metal5
  ground, which the ring's stack ties down.
* XCb gnd bp gnd: the base takes the plates' bottom (Metal5, MINUS).  The stack
  climbs only Metal1 to Metal5; the sheet is Metal5 between a TopMetal1 ground
  over the bank (the plates' tops) and a Metal4 ground under it, both down to
  the ring on posts.  The kit model is the same part turned round: its series
  inductance is the same, and its substrate branch (Cox, 2.3 fF a 7 um plate,
  to Csub and Rsub) hangs off the base's side: 37 fF for 16 plates beside the
  bank's 1.2 pF.
The second climbs 2 um less in the narrow base stack (the ground makes that
climb instead, on posts all round the bank), and its sheet returns its current
in two planes, one 0.54 um under it.

Inductances (H), printed as .param lines for spice/cobia.spice:
* z of every metal from the kit's back-end stack (cobia.lines: read_itf, heights).
* A vertical via stack is a solid rectangular bar of its footprint w x t, from
  the middle of its lower metal to the middle of its upper one (length l), with
  uniform current: its partial self-inductance is the mean, over pairs of
  points of the cross-section, of the exact mutual inductance of two parallel
  filaments of length l, M = mu0/2pi [l asinh(l/d) - sqrt(l^2 + d^2) + d]
  (Grover).  This is exact for the bar at any l/(w+t); for l >> w+t it is
  Grover's L = mu0 l/2pi [ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l] (a test holds
  the two together there).  A via array is sparser than the bar: the figure is
  a lower bound for the stack.
* A horizontal strip is a microstrip over the nearest plane under it (the bank's
  Metal5 sheet, Metal1, or the substrate's Activ where there is no metal): L' =
  Z0_air/c (cobia.lines.z0_air, Hammerstad and Jensen, thickness folded into the
  width: Z0 sqrt(eeff)/c, so eeff drops out) with each wall receded by half its
  skin depth at 245 GHz (Wheeler's incremental inductance: the metal's own
  inductance is counted).  A strip of several metals on one footprint (the
  emitter bar, Metal2 and Metal3) is one strip from the lowest one's bottom to the
  highest one's top.  A strip that feeds loads spread evenly along it counts a
  third of its loaded length; one that feeds n equal point loads (the emitter bar,
  the units' emitters) counts each gap between loads k and k + 1 at ((n - k)/n)^2.
  The emitter bar lies over the units and the substrate, with no metal of another
  net under it: its plane is the substrate's Activ.
* A sheet that feeds plates (a bank's TopMetal1 over its Metal5 ground, or its
  Metal5 between TopMetal1 and Metal4 grounds): the energy of the current in the
  drawn sheet, fed uniformly over the feed (the 0.4 um of the sheet's edge that
  faces pin b, or a pad's TopVia2), each plate taking an equal share over its
  Vmim cuts; each cell counts mu0 x its height over the ground sheets drawn over
  and under it (walls receded by half a skin depth; two planes in parallel; the
  substrate's Activ under a cell that no ground sheet covers).  The sheet is the
  drawn polygon, rasterised; the current is the potential flow found by
  conjugate gradients on a 0.4 and a 0.2 um grid, its squares extrapolated to
  zero cell (Richardson), its mean height from the finer grid.  Tests hold the
  squares to a strip fed at one end (a third of L/W), a uniform strip (L/W) and
  a half annulus ((1/pi) ln(R2/R1)).
* A Ce bank (cb_lsgN) is drawn and counted as a tap bank is: its pad's climb and
  its sheet.  R_E taps that sheet from under the bank through a stack, whose
  inductance (cb_lreN, about 1.5 pH) sits in series with R_E's 10 ohm, not in
  the stub's short: --report prints it, the netlist leaves it out.
* The input DC block Cin is counted as Co is: cb_lib its top plate's pad climb
  (as cb_lciN), cb_lob its bottom plate's tab and climb (as cb_lkN), cb_lcin the
  plate (as cb_lco).
* A bank's own inductance is the kit's cap_rfcmim model (capacitors_mod.lib):
  per plate, L_skin || R_skin + (L_plate + L_feed - L_skin) + L_feed, at
  245 GHz and at the wfeed that extraction writes (2 um); nb plates in
  parallel.  Co and Cin (cap_cmim) get the kit's RF-MIM plate fit, 0.353 pH/um
  x l + 0.49 pH (cb_lco, cb_lcin).
Not counted: the ground's own paths (the rings, posts, the TopMetal2 combs and
the Metal1 that ties them), as the netlist's ground is ideal.

Series resistance (ohm) at 245 GHz of each run above, and its Q = 2 pi 245 GHz
L / R, printed as .param lines beside the inductances (cb_lbankN has none: the
kit model carries its own loss).  Each part of a run takes the same geometry as
its inductance:
* A metal's sheet resistance at 245 GHz: the one-dimensional skin solution of
  a slab of thickness t and resistivity rho (RPSQ x t, the ITF), carrying a
  share a of its current on one face and 1 - a on the other,
  Rsq = Re{rho k [(a^2 + (1-a)^2) coth(k t) + 2 a (1-a) csch(k t)]},
  k = (1 + j)/delta.  It is the ITF's RPSQ where t << delta and rho/delta
  (a = 1) or rho/(2 delta) (a = 1/2) where t >> delta; at 245 GHz the skin
  depth is 0.19 um on TopMetal1 (t/delta 10: 5.2 x RPSQ on both faces), 0.21
  um on Metal2-Metal5 (t/delta 2.3: 1.15 x), 0.22 um on Metal1 (1.07 x).
* A via stack: each via level's cuts, as many as the drawing places in the
  footprint, in parallel at the ITF's RPV each (Via1-Via4 9 ohm, TopVia1 2.2,
  TopVia2 1.1); the levels in series.  Every cut is taken to carry an equal
  share, and the metals' own path up through the stack (rho t over the
  footprint, 1 to 2 % of the cuts') is left out: a lower bound, as the
  inductance is (at 245 GHz the current also crowds to the array's edge).
* A strip: squares (length / width, the same length the inductance takes: a
  third of the loaded length of a strip that feeds loads along it) times its
  metal's Rsq with the current on both faces (a = 1/2), uniform across its
  width; a strip of several metals, their Rsq in parallel.  The return current's loss in the plane under a strip is not counted:
  it spreads wider than the strip, and under most strips it is the substrate.
* A sheet: the squares of the same potential flow the inductance solves for,
  each cell at its own Rsq.  The sheet carries a cell's current on its face
  toward the ground sheets that cover it, split between two in proportion to
  1/height (their inductances in parallel), and on its lower face where none
  covers it (the substrate).  Each ground sheet returns its share f of a
  cell's current on its face toward the sheet: f^2 x its Rsq (a = 1), a part
  of its own in --report (the inductance counts that metal too: its wall
  recedes by half a skin depth).
* Co's plate (cb_lco): its TopMetal1, from the TopVia2 cuts of pin ci to the
  plate's Vmim cuts, and its Metal5, from the Vmim cuts to the tab's start,
  each a sheet of the same flow with its current on both faces (no ground
  sheet is drawn at Co).  The kit's cap_cmim has a fixed series R1 (55 mohm)
  of its own, about as much as this: with both, Co's plate loss is counted
  about twice (--report prints both).  Cin's (cb_lcin) the same way, from the
  TopVia2 cuts of pin ib.
Q is an upper figure: roughness, the dielectric's loss and the current's
crowding to the edges of strips and via arrays are not counted.

Distances (m), for the lines outside the core: Manhattan distance between pin
centres, the least length a line joining the two pins can have.
"""
import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cobia import lines  # noqa: E402

BUILD = ROOT / "build" / "layout"
MU0 = lines.MU0
C0 = lines.C0
F_RF = 245e9
UM = 1e-6


def kit():
    """The kit's folder, from $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set")
    return pathlib.Path(root) / "ihp-sg13g2"


# ---------------------------------------------------------------- back-end stack

def stack_vias():
    """{via: (lower metal, upper metal, area um^2, ohm per cut)} from the kit's ITF."""
    return read_vias((kit() / "libs.tech/parasitics/itf/sg13g2_typ.itf").read_text())


def cmim_series_r():
    """The fixed series resistance (ohm) of the kit's cap_cmim model (its R1)."""
    text = (kit() / "libs.tech/ngspice/models/capacitors_mod.lib").read_text()
    body = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends", text, flags=re.M | re.S | re.I).group(1)
    return spice_number(re.search(r"^R\w*\s+\S+\s+\S+\s+r=(\S+)", body, flags=re.M | re.I).group(1))


def stack_z():
    """{metal: (z_bottom, z_top, rho)}: um, um, ohm m, from the kit's ITF (cobia.lines)."""
    layers = lines.read_itf((kit() / "libs.tech/parasitics/itf/sg13g2_typ.itf").read_text())
    out = {}
    for name, (z, t, rpsq) in lines.heights(layers).items():
        out[name] = (z / UM, (z + t) / UM, (rpsq or 0.0) * t)
    return out


# ---------------------------------------------------------------- inductance

def filament_mutual(l, d):
    """Mutual inductance (H) of two parallel filaments of length l at distance d (m)."""
    return MU0 / (2 * math.pi) * (l * np.arcsinh(l / d) - np.sqrt(l * l + d * d) + d)


def bar_inductance(l, w, t, n=48):
    """Partial self-inductance (H) of a rectangular bar, length l, cross-section w x t (m).

    Mean of filament_mutual over pairs of points of the cross-section: the pair's
    offset (u, v) has density (w - u)(t - v) 4/(w t)^2 on [0, w] x [0, t]; u = w s^2,
    v = t r^2 removes the log singularity at u = v = 0 (Gauss-Legendre in s, r)."""
    x, wt = np.polynomial.legendre.leggauss(n)
    s = (x + 1) / 2
    ws = wt / 2
    S, R = np.meshgrid(s, s, indexing="ij")
    W = np.outer(ws, ws)
    u, v = w * S * S, t * R * R
    jac = 4 * w * t * S * R
    d = np.sqrt(u * u + v * v)
    dens = 4 * (w - u) * (t - v) / (w * w * t * t)
    return float(np.sum(W * jac * dens * filament_mutual(l, d)))


def grover_bar(l, w, t):
    """Grover's formula for a bar much longer than w + t (H)."""
    return MU0 * l / (2 * math.pi) * (math.log(2 * l / (w + t)) + 0.5 + 0.2235 * (w + t) / l)


def strip_lprime(w, h, t, ds=0.0, dg=0.0):
    """Inductance per length (H/m) of a microstrip, width w, height h over its plane,
    thickness t: Z0_air/c (cobia.lines.z0_air), each wall receded by half its skin
    depth (strip ds, plane dg), which counts the metals' own inductance (Wheeler)."""
    return lines.z0_air(w - ds, h + (ds + dg) / 2, max(t - ds, 0.0)) / C0


def rfcmim_plate_l(w, l, wfeed=2e-6, f=F_RF):
    """Series inductance (H) of one kit cap_rfcmim at f, from its model's equations."""
    wu, lu, wf = w / UM, l / UM, wfeed / UM
    lplate = (0.353158 * lu + 0.485684 * l / w) * 1e-12
    lfeed = (6.03468 + 0.0814268 * wu - 0.821243 * math.log(wf) / math.log(1.55)) * 1e-12
    lskin = 1.18545e-12 + 6.95462e-14 * lu
    rskin = 0.154618 + 0.00702016 * lu
    om = 2 * math.pi * f
    skin = lskin * rskin ** 2 / (rskin ** 2 + (om * lskin) ** 2)  # L_skin || R_skin
    return skin + max(lplate + lfeed - lskin, 0.0) + lfeed


def rfmim_plate_l(l):
    """The kit's RF-MIM plate fit (H) for a plate of length l (m): cap_cmim carries none."""
    return (0.353 * l / UM + 0.49) * 1e-12


def fed_strip_l(lprime, approach, loaded, loads=None):
    """A strip that runs `approach` to its first load, then feeds loads spread evenly
    over `loaded`: the current falls linearly there, which counts a third (of its
    energy and of its loss alike: lprime may be a resistance per length).  With
    `loads`, n equal loads at points, the first at the start of `loaded` and the last
    at its end: between load k and k + 1 the strip carries (n - k)/n of the current,
    so `loaded` counts sum_k ((n - k)/n)^2 / (n - 1) of itself, which falls to a third
    as n grows (a row of transistor units fed from one end)."""
    if loads is None:
        return lprime * (approach + loaded / 3)
    if loads < 2:
        return lprime * approach
    share = sum(((loads - k) / loads) ** 2 for k in range(1, loads)) / (loads - 1)
    return lprime * (approach + loaded * share)


# ---------------------------------------------------------------- resistance

def read_vias(text):
    """{via: (lower metal, upper metal, area um^2, ohm per cut)} from the ITF's VIA lines."""
    out = {}
    for m in re.finditer(r"^\s*VIA\s+(\w+)\s*\{([^}]*)\}", text, flags=re.M):
        f = dict(re.findall(r"(\w+)\s*=\s*([-+.\w]+)", m.group(2)))
        out[m.group(1)] = (f["FROM"], f["TO"], float(f["AREA"]), float(f["RPV"]))
    return out


def face_rsq(rho, t, a=0.5, f=F_RF):
    """Sheet resistance (ohm) at f of a slab of resistivity rho (ohm m), thickness t (m),
    with a share a of its current on one face and 1 - a on the other (a may be an
    array): the one-dimensional skin solution, k = (1 + j)/delta,
    Re{rho k [(a^2 + (1-a)^2) coth(k t) + 2 a (1-a) csch(k t)]}."""
    k = (1 + 1j) / lines.skin_depth(rho, f)
    a = np.asarray(a, dtype=float)
    z = rho * k * ((a * a + (1 - a) ** 2) / np.tanh(k * t) + 2 * a * (1 - a) / np.sinh(k * t))
    return np.real(z) if z.ndim else float(np.real(z))


def via_stack_r(levels):
    """A via stack (ohm): each level [(ohm per cut, cuts)] its cuts in parallel, the
    levels in series."""
    return sum(rpv / n for rpv, n in levels)


def face_shares(covers, heights, below):
    """Each cell's share of a sheet's current on its lower face, and each ground's
    share of the return: covers, a boolean array of the cells each ground sheet covers;
    heights, its height over or under the sheet; below, whether it lies under.  The
    grounds that cover a cell share its return in proportion to 1/height (their
    inductances in parallel), each on the sheet's face toward it; where none covers
    a cell, its current is on the lower face (the substrate) and no ground returns it.
    Returns (lower, [share of each ground])."""
    inv = [np.asarray(c, dtype=float) / h for c, h in zip(covers, heights)]
    total = sum(inv)
    some = total > 0
    safe = np.where(some, total, 1.0)
    shares = [np.where(some, i / safe, 0.0) for i in inv]
    lower = sum((s for s, b in zip(shares, below) if b), np.zeros_like(safe))
    return np.where(some, lower, 1.0), shares


def q_of(henry, ohm, f=F_RF):
    """Q = 2 pi f L / R."""
    return 2 * math.pi * f * henry / ohm


# ---------------------------------------------------------------- sheets

def sheet_energy(mask, src, tol=1e-9, maxit=40000):
    """Energy, in squares, of the current in a sheet of square cells (mask), fed by
    src (cell currents summing to zero): the potential flow, with no current across
    the sheet's edges.  Conjugate gradients on the cells' graph Laplacian, with
    Jacobi preconditioning.  Returns (energy, iterations, the cells' potential)."""
    m = mask.astype(float)
    gx = m[:, 1:] * m[:, :-1]
    gy = m[1:, :] * m[:-1, :]

    def lap(p):
        out = np.zeros_like(p)
        d = (p[:, 1:] - p[:, :-1]) * gx
        out[:, 1:] += d
        out[:, :-1] -= d
        d = (p[1:, :] - p[:-1, :]) * gy
        out[1:, :] += d
        out[:-1, :] -= d
        return out

    b = src * m
    if abs(b.sum()) > 1e-9 * np.abs(b).sum():
        raise ValueError("sheet sources do not sum to zero")
    diag = np.zeros_like(m)
    diag[:, 1:] += gx
    diag[:, :-1] += gx
    diag[1:, :] += gy
    diag[:-1, :] += gy
    dinv = np.where(diag > 0, 1.0 / np.maximum(diag, 1e-30), 0.0)
    x = np.zeros_like(m)
    r = b.copy()
    z = r * dinv
    p = z.copy()
    rz = float((r * z).sum())
    bn = math.sqrt(float((b * b).sum()))
    for it in range(1, maxit + 1):
        ap = lap(p)
        a = rz / float((p * ap).sum())
        x += a * p
        r -= a * ap
        if math.sqrt(float((r * r).sum())) < tol * bn:
            return float((x * b).sum()), it, x
        z = r * dinv
        rz, rz0 = float((r * z).sum()), rz
        p = z + (rz / rz0) * p
    raise RuntimeError("the sheet solution did not converge")


def sheet_flow(region, feed, sinks, g=0.4, layers=()):
    """The potential flow in a drawn sheet (union of gdstk polygons `region`) fed
    uniformly over the polygons `feed`, each polygon of `sinks` taking an equal share
    of the current uniformly over its area.  Two grids, g and g/2, their energies
    extrapolated to zero cell (the error falls as the cell).  Returns (squares, share,
    covers): share, each cell's part of the energy (and of the loss in a uniform sheet)
    on the finer grid, summing to one; covers, for each of `layers` (polygons), the
    finer grid's cells it covers."""
    e = [_sheet_on_grid(region, feed, sinks, gg, layers) for gg in (g, g / 2)]
    energy, cell, covers = e[1]
    return 2 * energy - e[0][0], cell / energy, covers


def mean_height(share, covers, heights, fallback):
    """The energy's mean height over its ground: each cell's 1/h summed over the
    planes that cover it, `fallback` where none does."""
    inv = sum((c / h for c, h in zip(covers, heights)), np.zeros_like(share))
    return float((share * np.where(inv > 0, 1.0 / np.maximum(inv, 1e-30), fallback)).sum())


def sheet_squares(region, feed, sinks, g=0.4, planes=None, fallback=1.0):
    """Squares of a drawn sheet (sheet_flow).  With `planes`, [(polygons, h)], also
    the squares times the energy's mean height over its ground (mean_height).
    Returns squares, or (squares, squares x mean height)."""
    squares, share, covers = sheet_flow(region, feed, sinks, g, [p for p, _ in planes or []])
    if planes is None:
        return squares
    return squares, squares * mean_height(share, covers, [h for _, h in planes], fallback)


def _raster(polys, X, Y):
    pts = np.column_stack([X.ravel(), Y.ravel()])
    return np.array(gdstk.inside(pts, polys), dtype=bool).reshape(X.shape)


def _sheet_on_grid(region, feed, sinks, g, layers):
    bb = np.array([p.bounding_box() for p in region])
    x0, y0 = bb[:, 0, 0].min(), bb[:, 0, 1].min()
    x1, y1 = bb[:, 1, 0].max(), bb[:, 1, 1].max()
    nx, ny = int(math.ceil((x1 - x0) / g)), int(math.ceil((y1 - y0) / g))
    X, Y = np.meshgrid(x0 + (np.arange(nx) + 0.5) * g, y0 + (np.arange(ny) + 0.5) * g)
    mask = _raster(region, X, Y)
    src = np.zeros(X.shape)
    f = _raster(feed, X, Y) & mask
    if not f.any():
        raise ValueError("the feed lies off the sheet")
    src[f] = 1.0 / f.sum()
    for sink in sinks:
        s = _raster([sink], X, Y) & mask
        if not s.any():
            raise ValueError("a plate lies off the sheet")
        src[s] -= 1.0 / len(sinks) / s.sum()
    energy, _, x = sheet_energy(mask, src)
    m = mask.astype(float)
    ex = (x[:, 1:] - x[:, :-1]) ** 2 * m[:, 1:] * m[:, :-1]
    ey = (x[1:, :] - x[:-1, :]) ** 2 * m[1:, :] * m[:-1, :]
    cell = np.zeros(X.shape)
    cell[:, 1:] += ex / 2
    cell[:, :-1] += ex / 2
    cell[1:, :] += ey / 2
    cell[:-1, :] += ey / 2
    covers = [_raster(shapes, X, Y) if shapes else np.zeros(X.shape, dtype=bool) for shapes in layers]
    return energy, cell, covers


# ---------------------------------------------------------------- schematic

def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def read_subckts(text):
    """{subckt: {"pins": [...], "defaults": {...}, "devices": {name: (nodes, model, params)}}}."""
    lines_ = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines_:
            lines_[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines_.append(line)
    subs, cur = {}, None
    for line in lines_:
        words = line.split()
        if words[0].lower() == ".subckt":
            plain = [w for w in words[2:] if "=" not in w]
            defaults = dict(re.findall(r"(\w+)=(\S+)", line))
            cur = subs[words[1]] = {"pins": plain, "defaults": defaults, "devices": {}}
        elif words[0].lower() == ".ends":
            cur = None
        elif cur is not None and words[0][0].upper() == "X":
            plain = [w for w in words[1:] if "=" not in w]
            cur["devices"][words[0]] = (plain[:-1], plain[-1], dict(re.findall(r"(\w+)=(\S+)", line)))
    return subs


def stage_units(core, n, stage_pins):
    """Stage n's transistor units in cobia_core: the npn13G2 instances XQ<n><letter>,
    [(name, Nx)] by name.  The layout draws them as one row of one cell, so every
    unit has the same Nx and joins the same collector, base and emitter: pins c<n>,
    the stage's base pin (stage_pins["b"]) and e<n>, its substrate on the core's
    ground.  Anything else is refused."""
    gnd = core["pins"][-1]
    found = []
    for name, (nodes, model, params) in core["devices"].items():
        if not re.fullmatch(rf"XQ{n}[a-z]", name):
            if re.fullmatch(rf"XQ{n}\w*", name, flags=re.I) and model.lower().startswith("npn"):
                raise ValueError(f"{name}: a stage {n} unit is named XQ{n} and one lower-case letter")
            continue
        if model != "npn13G2":
            raise ValueError(f"{name} is a {model}, not an npn13G2")
        if len(nodes) != 4:
            raise ValueError(f"{name}: {len(nodes)} nodes, an npn13G2 has c b e sub")
        want = [f"c{n}", stage_pins["b"], f"e{n}", gnd]
        if nodes != want:
            raise ValueError(f"{name} joins {' '.join(nodes)}: the layout draws the units of stage {n} "
                             f"in parallel on {' '.join(want)}")
        extra = set(params) - {"Nx"}
        if extra:
            raise ValueError(f"{name}: parameters {sorted(extra)} the layout does not draw")
        nx = params.get("Nx", "1")
        if not re.fullmatch(r"\d+", nx) or not 1 <= int(nx) <= 10:
            raise ValueError(f"{name}: Nx={nx}, the kit's npn13G2 takes Nx 1 to 10")
        found.append((name, int(nx)))
    if not found:
        raise ValueError(f"no transistor unit XQ{n}a.. for stage {n} in cobia_core")
    found.sort()
    if len({nx for _, nx in found}) != 1:
        raise ValueError(f"stage {n}'s units have Nx {[nx for _, nx in found]}: the layout draws one row of one cell")
    return found


def schematic(folder=None):
    """The core's pins and every device's sizes (um, counts), from spice/ (or folder)."""
    folder = pathlib.Path(folder) if folder else ROOT / "spice"
    subs = {}
    for name in ("cobia_stage", "cobia_bias", "cobia_core"):
        subs.update(read_subckts((folder / f"{name}.spice").read_text()))
    core, stage, bias = subs["cobia_core"], subs["cobia_stage"], subs["cobia_bias"]

    def size(params, key, env=None):
        value = params[key]
        if value.startswith("{"):
            value = (env or {})[value.strip("{}")]
        return spice_number(value)

    def um(params, key, env=None):
        return round(size(params, key, env) / UM, 4)

    cb_nodes = stage["devices"]["XCb"][0]
    if cb_nodes[:2] == ["bp", "gnd"]:
        base_on = "TopMetal1"
    elif cb_nodes[:2] == ["gnd", "bp"]:
        base_on = "Metal5"
    else:
        raise ValueError(f"XCb joins {cb_nodes}: the layout draws bp on one plate, gnd on the other")
    out = {"pins": core["pins"], "stages": [], "base_on": base_on}
    if any(m == "npn13G2" for _, m, _ in stage["devices"].values()):
        raise ValueError("cobia_stage holds an npn13G2: the layout draws each stage's transistor "
                         "from its units in cobia_core (XQ<n>a, XQ<n>b, ...)")
    for n in range(1, 5):
        nodes, model, params = core["devices"][f"X{n}"]
        assert model == "cobia_stage"
        env = dict(stage["defaults"])
        env.update(params)
        dev = stage["devices"]
        units = stage_units(core, n, dict(zip(stage["pins"], nodes)))
        out["stages"].append({
            "units": [name for name, _ in units],
            "unit_nx": units[0][1],
            "nx": sum(nx for _, nx in units),
            "nb": int(size(dev["XCb"][2], "m", env)),
            "nd": int(size(dev["XCd"][2], "m", env)),
            "cb": (um(dev["XCb"][2], "w", env), um(dev["XCb"][2], "l", env)),
            "cd": (um(dev["XCd"][2], "w", env), um(dev["XCd"][2], "l", env)),
            "rn": (um(dev["XRn"][2], "w", env), um(dev["XRn"][2], "l", env)),
            "ne": int(size(dev["XCe"][2], "m", env)),
            "ce": (um(dev["XCe"][2], "w", env), um(dev["XCe"][2], "l", env)),
            "re": (um(dev["XRE"][2], "w", env), um(dev["XRE"][2], "l", env)),
        })
    d = core["devices"]
    for n in (1, 2, 3):
        out["stages"][n - 1]["cc"] = (um(d[f"XCc{n}"][2], "w"), um(d[f"XCc{n}"][2], "l"))
    out["co"] = (um(d["XCo"][2], "w"), um(d["XCo"][2], "l"))
    out["cin"] = (um(d["XCin"][2], "w"), um(d["XCin"][2], "l"))
    out["rt"] = (um(d["XRt"][2], "w"), um(d["XRt"][2], "l"))
    out["ct"] = (um(d["XCt"][2], "w"), um(d["XCt"][2], "l"), int(size(d["XCt"][2], "m")))
    out["cdec"] = [(um(d[k][2], "w"), um(d[k][2], "l")) for k in ("XCdec1", "XCdec2")]
    out["rd"] = (um(d["XRd"][2], "w"), um(d["XRd"][2], "l"))
    b = bias["devices"]
    gnd = bias["pins"][-1]

    def units(pattern):
        """The mirror's units whose names match `pattern` (XQDa..: QD, XQD2a..: QD2), by
        name, each with its Nx and the rsil on its emitter (its other end on ground)."""
        out_ = []
        for name in sorted(k for k in b if re.fullmatch(pattern, k)):
            nodes, model, params = b[name]
            if model != "npn13G2":
                raise ValueError(f"{name} is a {model}, not an npn13G2")
            emitter = nodes[2]
            rs = [k for k, (n, m, _) in b.items() if m == "rsil" and sorted(n[:2]) == sorted([emitter, gnd])]
            if len(rs) != 1:
                raise ValueError(f"{name}: {len(rs)} rsil from its emitter {emitter} to {gnd}, the layout draws one")
            r = b[rs[0]][2]
            out_.append({"name": name, "nx": int(size(params, "Nx")), "base": nodes[1], "emitter": emitter,
                         "rname": rs[0], "re": (um(r, "w"), um(r, "l"))})
        if not out_:
            raise ValueError(f"no mirror unit matches {pattern}")
        return out_

    out["bias"] = {
        "qd": units(r"XQD[a-z]*"), "qd2": units(r"XQD2[a-z]*"),
        "rd": (um(b["XRD"][2], "w"), um(b["XRD"][2], "l")),
        "rd2": (um(b["XRD2"][2], "w"), um(b["XRD2"][2], "l")),
        "mp": (um(b["XMP"][2], "w"), um(b["XMP"][2], "l"), int(size(b["XMP"][2], "ng"))),
        "mn": (um(b["XMN"][2], "w"), um(b["XMN"][2], "l"), int(size(b["XMN"][2], "ng"))),
        "cb2": (um(b["XCB2"][2], "w"), um(b["XCB2"][2], "l")),
        "cg": (um(b["XCG"][2], "w"), um(b["XCG"][2], "l")),
        "rdef": (um(b["XRDEF"][2], "w"), um(b["XRDEF"][2], "l")),
    }
    return out


# ---------------------------------------------------------------- drawing

import gdstk  # noqa: E402  (python3; the PNG step alone runs klayout.db under $PYTHON_EXE)

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
         "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
         "NWell": (31, 0), "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
         "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0),
         "TopVia2": (133, 0), "TopMetal2": (134, 0), "PWellBlock": (46, 21), "Text": (63, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# via between METALS[i] and METALS[i+1]: (layer, size, space, enclosure below, enclosure above)
VIAS = [("Via1", 0.19, 0.29, 0.05, 0.05), ("Via2", 0.19, 0.29, 0.05, 0.05),
        ("Via3", 0.19, 0.29, 0.05, 0.05), ("Via4", 0.19, 0.29, 0.05, 0.05),
        ("TopVia1", 0.42, 0.42, 0.1, 0.42), ("TopVia2", 0.9, 1.06, 0.5, 0.5)]
MIN_W = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
         "TopMetal1": 1.64, "TopMetal2": 2.0}
# space between different nets on each metal, for wide ones (Mn.f, M1.f, TM1.b, TM2.b)
SPACE = {"Metal1": 0.6, "Metal2": 0.6, "Metal3": 0.6, "Metal4": 0.6, "Metal5": 0.6,
         "TopMetal1": 1.64, "TopMetal2": 2.0}
PLATE_PITCH = 7.6     # 7 um plates 0.6 um apart (MIM.b), their sheet bridged across each gap
MIM_GAP = 0.6         # MIM to MIM (MIM.b)
BLOCK_MARGIN = 0.6    # PWell block beyond the MIM: extraction needs the plate on the block
RING_GAP, RING_W = 0.3, 1.0   # ptap ring: its Activ 0.3 um off the block (PWB.f 0.24); wide
                              # enough for TopVia1 posts 0.6 um off a Metal5 sheet
TM1_INSET = 0.36      # TopMetal1 inside a plate's MIM edge, as the kit's cell draws it
M5_ENC = 0.6          # Metal5 round a MIM (MIM.c)
NET_GAP = M5_ENC + SPACE["Metal5"] + M5_ENC   # MIM to MIM across a net boundary (1.8 um)


def snap(v):
    return round(v / 0.005) * 0.005


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))

    w = property(lambda s: s.x1 - s.x0)
    h = property(lambda s: s.y1 - s.y0)
    cx = property(lambda s: (s.x0 + s.x1) / 2)
    cy = property(lambda s: (s.y0 + s.y1) / 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def poly(self):
        return gdstk.rectangle((self.x0, self.y0), (self.x1, self.y1))

    def hits(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def __repr__(self):
        return f"Box({self.x0:.3f}, {self.y0:.3f}, {self.x1:.3f}, {self.y1:.3f})"


def polys(items):
    """gdstk polygons from Boxes and polygons."""
    return [i.poly() if isinstance(i, Box) else i for i in items]


def union(items):
    return gdstk.boolean(polys(items), [], "or")


def minus(a, b):
    return gdstk.boolean(polys(a), polys(b), "not") if b else union(a)


def opening(items, d):
    """Parts narrower than 2 d taken away."""
    return offset(offset(items, -d), d)


def holed(items, pitch=25.0, hole=1.0):
    """Square holes on a grid through a wide sheet, so that no 30 um square of it is
    solid (Slt.c: wider metal needs slits)."""
    items = polys(items)
    if not items:
        return items
    bb = bbox(items)
    holes = []
    for x in np.arange(bb.x0 + pitch / 2, bb.x1, pitch):
        for y in np.arange(bb.y0 + pitch / 2, bb.y1, pitch):
            h = Box(snap(x), snap(y), snap(x) + hole, snap(y) + hole)
            g = h.grow(0.5)
            if all(gdstk.inside([(g.x0, g.y0), (g.x1, g.y0), (g.x0, g.y1), (g.x1, g.y1)], items)):
                holes.append(h)
    return minus(items, holes)


def offset(items, d):
    return gdstk.offset(polys(items), d, join="miter", use_union=True)


def rects_of(items):
    """Rectilinear polygons as rectangles: the grid of every vertex's x and y, its
    cells inside the polygon joined into runs along x, runs of the same span joined
    along y."""
    out = []
    for p in polys(items):
        xs = sorted({round(float(v), 4) for v in p.points[:, 0]})
        ys = sorted({round(float(v), 4) for v in p.points[:, 1]})
        cx = [(a + b) / 2 for a, b in zip(xs, xs[1:])]
        runs = []
        for y0, y1 in zip(ys, ys[1:]):
            inside_ = gdstk.inside([(x, (y0 + y1) / 2) for x in cx], p)
            i = 0
            while i < len(cx):
                if inside_[i]:
                    j = i
                    while j + 1 < len(cx) and inside_[j + 1]:
                        j += 1
                    runs.append([xs[i], y0, xs[j + 1], y1])
                    i = j + 1
                else:
                    i += 1
        runs.sort(key=lambda r: (r[0], r[2], r[1]))
        merged = []
        for r in runs:
            m = merged[-1] if merged else None
            if m and abs(m[0] - r[0]) < 1e-4 and abs(m[2] - r[2]) < 1e-4 and abs(m[3] - r[1]) < 1e-4:
                m[3] = r[3]
            else:
                merged.append(list(r))
        out += [Box(*r) for r in merged]
    return out


def bbox(items):
    bb = np.array([p.bounding_box() for p in polys(items)])
    return Box(bb[:, 0, 0].min(), bb[:, 0, 1].min(), bb[:, 1, 0].max(), bb[:, 1, 1].max())


class Layout:
    """The core's cell, with the runs whose inductance the script works out."""

    def __init__(self, name):
        self.lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell(name)
        self.z = stack_z()
        self.rpv = {v: r for v, (_, _, _, r) in stack_vias().items()}   # ohm per cut
        self.parts = {}     # .param name -> [(what, henry, ohm)]
        self.cuts = {}      # a stack's (lo, hi, footprint) -> [(via, cuts drawn)]
        self.pcells = {}
        self.pins = {}      # pin name -> Box
        self.gnd_pins = []  # the TopMetal2 gnd pins on the north edge (gnd_comb)

    # -- shapes
    def rect(self, layer, box, datatype=None):
        lay, dt = LAYER[layer]
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=lay,
                                      datatype=dt if datatype is None else datatype))

    def shape(self, layer, items, datatype=None):
        """Boxes and polygons on a layer."""
        lay, dt = LAYER[layer]
        for p in polys(items):
            q = p.copy()
            q.layer, q.datatype = lay, dt if datatype is None else datatype
            self.cell.add(q)

    def text(self, string, x, y):
        self.cell.add(gdstk.Label(string, (x, y), layer=LAYER["Text"][0], texttype=LAYER["Text"][1]))

    def pin(self, metal, box, name):
        """A port: the metal, its pin shape and a label on the pin datatype."""
        self.rect(metal, box)
        self.rect(metal, box, datatype=2)
        self.cell.add(gdstk.Label(name, (box.cx, box.cy), layer=LAYER[metal][0], texttype=2))
        self.pins[name] = box

    def array(self, layer, box, size, space):
        """Cuts of `size` at least `space` apart, centred in box; returns their count."""
        nx = int((box.w + space + 1e-9) // (size + space))
        ny = int((box.h + space + 1e-9) // (size + space))
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {layer} in {box.w:.3f} x {box.h:.3f}")
        x0 = snap(box.cx - (nx * size + (nx - 1) * space) / 2)
        y0 = snap(box.cy - (ny * size + (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = snap(x0 + i * (size + space)), snap(y0 + j * (size + space))
                self.rect(layer, Box(x, y, x + size, y + size))
        return nx * ny

    def array_in(self, layer, region, size, space, enc):
        """Cuts of `size`, `space` apart, `enc` inside the polygons `region`: a centred
        array in each rectangle of the region (split into rectangles), kept space/2
        off the edges that rectangles share, and none nearer than `space` to another.
        Returns their count."""
        region = polys(region)
        cuts = []
        for r in rects_of(region):
            margins = []
            for dx, dy, ends in ((-1, 0, [(r.x0, y) for y in (r.y0 + 0.01, r.cy, r.y1 - 0.01)]),
                                 (1, 0, [(r.x1, y) for y in (r.y0 + 0.01, r.cy, r.y1 - 0.01)]),
                                 (0, -1, [(x, r.y0) for x in (r.x0 + 0.01, r.cx, r.x1 - 0.01)]),
                                 (0, 1, [(x, r.y1) for x in (r.x0 + 0.01, r.cx, r.x1 - 0.01)])):
                shared = any(gdstk.inside([(x + 0.002 * dx, y + 0.002 * dy) for x, y in ends], region))
                margins.append(max(enc, space / 2) if shared else enc)
            b = Box(r.x0 + margins[0], r.y0 + margins[2], r.x1 - margins[1], r.y1 - margins[3])
            nx = int((b.w + space + 1e-9) // (size + space))
            ny = int((b.h + space + 1e-9) // (size + space))
            x0 = snap(b.cx - (nx * size + (nx - 1) * space) / 2)
            y0 = snap(b.cy - (ny * size + (ny - 1) * space) / 2)
            cuts += [(snap(x0 + i * (size + space)), snap(y0 + j * (size + space))) for i in range(nx) for j in range(ny)]
        kept, grid = [], {}
        cell = size + space
        for x, y in cuts:
            key = (int(x // cell), int(y // cell))
            near = [c for i in (-1, 0, 1) for j in (-1, 0, 1) for c in grid.get((key[0] + i, key[1] + j), [])]
            if all(max(abs(x - cx_) , abs(y - cy_)) >= cell - 1e-6 or
                   (abs(x - cx_) >= cell - 1e-6) or (abs(y - cy_) >= cell - 1e-6) for cx_, cy_ in near):
                kept.append((x, y))
                grid.setdefault(key, []).append((x, y))
        for x, y in kept:
            self.rect(layer, Box(x, y, x + size, y + size))
        return len(kept)

    def stack(self, box, lo, hi, metals_too=True):
        """Metal lo to metal hi on one footprint, every via array between."""
        i0, i1 = METALS.index(lo), METALS.index(hi)
        for i in range(i0, i1 + 1):
            if box.w < MIN_W[METALS[i]] - 1e-9 or box.h < MIN_W[METALS[i]] - 1e-9:
                raise ValueError(f"{METALS[i]} footprint {box.w:.2f} x {box.h:.2f} too small")
            if metals_too:
                self.rect(METALS[i], box)
        levels = []
        for i in range(i0, i1):
            via, size, space, enc_lo, enc_hi = VIAS[i]
            levels.append((via, self.array(via, box.grow(-max(enc_lo, enc_hi)), size, space)))
        self.cuts[(lo, hi, box.x0, box.y0, box.x1, box.y1)] = levels
        return levels

    def stack_in(self, region, lo, hi):
        """Metal lo to metal hi over polygons `region`, every via array between."""
        i0, i1 = METALS.index(lo), METALS.index(hi)
        for i in range(i0, i1 + 1):
            self.shape(METALS[i], region)
        for i in range(i0, i1):
            via, size, space, enc_lo, enc_hi = VIAS[i]
            self.array_in(via, region, size, space, max(enc_lo, enc_hi))

    # -- inductance and resistance bookkeeping
    def zmid(self, metal):
        lo, hi, _ = self.z[metal]
        return (lo + hi) / 2

    def add(self, name, what, henry, ohm):
        """A part of run `name`: its inductance and its resistance at 245 GHz (None
        for the kit model's part, which carries its own loss)."""
        self.parts.setdefault(name, []).append((what, henry, ohm))

    def climb(self, name, box, lo, hi):
        """A via stack: its inductance, a bar of its footprint between its metals'
        middles; its resistance, the cuts that stack() drew there, each level's in
        parallel (via_stack_r)."""
        key = (lo, hi, box.x0, box.y0, box.x1, box.y1)
        if key not in self.cuts:
            raise ValueError(f"no stack {lo}-{hi} drawn on {box}")
        levels = self.cuts[key]
        length = self.zmid(hi) - self.zmid(lo)
        henry = bar_inductance(length * UM, box.w * UM, box.h * UM)
        ohm = via_stack_r([(self.rpv[via], n) for via, n in levels])
        counts = "/".join(str(n) for _, n in levels)
        self.add(name, f"stack {lo}-{hi} {box.w:.2f} x {box.h:.2f} um, {length:.2f} um, cuts {counts}",
                 henry, ohm)

    def rsq(self, metal, a=0.5):
        """Sheet resistance (ohm) of `metal` at 245 GHz, a share a of its current on one
        face (face_rsq)."""
        lo, hi, rho = self.z[metal]
        return face_rsq(rho, (hi - lo) * UM, a)

    def skin(self, metal):
        """Skin depth (m) of a metal at 245 GHz, from its sheet resistance."""
        return lines.skin_depth(self.z[metal][2], F_RF) if self.z[metal][2] else 0.0

    def lprime(self, metal, ground, width):
        """L' (H/m) of a strip of `width` um on `metal` over `ground` (a metal or Activ)."""
        h = self.z[metal][0] - self.z[ground][1]
        t = self.z[metal][1] - self.z[metal][0]
        return strip_lprime(width * UM, h * UM, t * UM, self.skin(metal), self.skin(ground))

    def strip(self, name, metal, ground, width, length, what="run", top=None):
        """A strip `width` x `length` um: L' x length; its squares x Rsq on both faces.
        With `top`, the strip is every metal from `metal` up to `top` on one footprint,
        joined by via arrays (bar_lprime, bar_rsq)."""
        if top is None:
            henry = self.lprime(metal, ground, width) * length * UM
            ohm = self.rsq(metal) * length / width
            self.add(name, f"{what} {metal} over {ground} {width:.2f} um x {length:.2f} um", henry, ohm)
        else:
            henry = self.bar_lprime(metal, top, ground, width) * length * UM
            ohm = self.bar_rsq(metal, top) * length / width
            self.add(name, f"{what} {metal} to {top} over {ground} {width:.2f} um x {length:.2f} um", henry, ohm)

    def bar_lprime(self, lo, hi, ground, width):
        """L' (H/m) of a strip of `width` um made of every metal from lo to hi on one
        footprint (via arrays between): one strip from lo's bottom to hi's top, its
        walls receded by half lo's skin depth (the face toward the ground)."""
        h = self.z[lo][0] - self.z[ground][1]
        t = self.z[hi][1] - self.z[lo][0]
        return strip_lprime(width * UM, h * UM, t * UM, self.skin(lo), self.skin(ground))

    def bar_rsq(self, lo, hi):
        """Sheet resistance (ohm) at 245 GHz of the metals lo to hi in parallel, each
        with its current on both faces."""
        i0, i1 = METALS.index(lo), METALS.index(hi)
        return 1.0 / sum(1.0 / self.rsq(METALS[i]) for i in range(i0, i1 + 1))

    def height(self, metal, plane):
        """Height (m) of `metal` over or under `plane`, each wall receded by half its
        skin depth at 245 GHz."""
        if self.z[metal][0] > self.z[plane][0]:
            h = (self.z[metal][0] - self.z[plane][1]) * UM
        else:
            h = (self.z[plane][0] - self.z[metal][1]) * UM
        return h + (self.skin(metal) + self.skin(plane)) / 2

    def sheet(self, name, metal, grounds, region, feed, sinks, what):
        """A sheet on `metal` between the ground sheets `grounds`, [(layer, polygons)],
        fed over `feed`, into `sinks`: each cell of it counts mu0 x its height over the
        grounds that cover it (their heights in parallel where two do; the substrate's
        Activ where none does).  Its resistance: each cell at the sheet's Rsq with the
        current on the faces toward those grounds (face_shares), and each ground's
        share f of the return, f^2 x its Rsq on one face, as a part of its own."""
        heights = [self.height(metal, layer) for layer, _ in grounds]
        sq, share, covers = sheet_flow(region, feed, sinks, layers=[shapes for _, shapes in grounds])
        henry = MU0 * sq * mean_height(share, covers, heights, self.height(metal, "Activ"))
        # its loss: each cell's Rsq with the current on the faces toward its grounds,
        # and each ground's share of the return on its face toward the sheet
        lower, returns = face_shares(covers, heights, [self.z[layer][0] < self.z[metal][0] for layer, _ in grounds])
        ohm = sq * float((share * self.rsq(metal, lower)).sum())
        names = " and ".join(layer for layer, _ in grounds)
        self.add(name, f"{what}: {metal} sheet, ground {names}, {sq:.3f} squares", henry, ohm)
        for (layer, _), f in zip(grounds, returns):
            self.add(name, f"its return in the {layer} ground, on the face toward the sheet", 0.0,
                     sq * float((share * f * f).sum()) * self.rsq(layer, 1.0))
        return sq

    def plate(self, name, what, henry, sheets):
        """A plate whose inductance the kit gives (henry): its resistance from its
        sheets [(metal, region, feed, sinks)], each the squares of its flow x Rsq on both
        faces (no ground sheet drawn at it)."""
        squares = [(metal, sheet_squares(region, feed, sinks)) for metal, region, feed, sinks in sheets]
        ohm = sum(sq * self.rsq(metal) for metal, sq in squares)
        self.add(name, what + "; R from " + ", ".join(f"{metal} {sq:.3f} squares" for metal, sq in squares),
                 henry, ohm)

    def total(self, name):
        return sum(h for _, h, _ in self.parts.get(name, []))

    def resistance(self, name):
        """The run's resistance at 245 GHz (ohm)."""
        parts = self.parts.get(name, [])
        if not parts or any(r is None for _, _, r in parts):
            raise ValueError(f"{name}: no resistance (the kit model's part carries its own)")
        return sum(r for _, _, r in parts)

    def q(self, name):
        """The run's Q at 245 GHz."""
        return q_of(self.total(name), self.resistance(name))

    # -- kit PCells
    def pcell(self, kind, params, tag):
        """A kit PCell as a gdstk cell (made once into build/layout/pcells/TAG.gds)."""
        if tag in self.pcells:
            return self.pcells[tag]
        path = BUILD / "pcells" / f"{tag}.gds"
        stamp = path.with_suffix(".json")
        want = json.dumps([kind, params], sort_keys=True)
        if not path.exists() or not stamp.exists() or stamp.read_text() != want:
            path.parent.mkdir(parents=True, exist_ok=True)
            env = dict(os.environ, KLAYOUT_PATH=str(kit() / "libs.tech/klayout"))
            subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout/pcell.py"), "-rd", f"pcell={kind}",
                            "-rd", f"cell={tag}", "-rd", f"out={path}", "-rd", f"params={json.dumps(params)}"],
                           env=env, check=True, capture_output=True)
            if not path.exists():
                raise RuntimeError(f"klayout made no {path}")
            stamp.write_text(want)
        cell = gdstk.read_gds(str(path)).cells[0]
        self.lib.add(cell)
        self.pcells[tag] = cell
        return cell

    def place(self, cell, x, y, rotation=0.0, x_reflection=False):
        if abs(snap(x) - x) > 1e-6 or abs(snap(y) - y) > 1e-6:
            raise ValueError(f"{cell.name} placed off the 5 nm grid at ({x}, {y})")
        self.cell.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=x_reflection))


def shapes_of(cell, layer):
    lay, dt = LAYER[layer]
    return [Box(*p.bounding_box()[0], *p.bounding_box()[1]) for p in cell.polygons
            if p.layer == lay and p.datatype == dt]


def label_at(cell, text):
    for lab in cell.labels:
        if lab.text == text and (lab.layer, lab.texttype) == LAYER["Text"]:
            return lab.origin
    raise KeyError(text)


def inside(box, point):
    return box.x0 <= point[0] <= box.x1 and box.y0 <= point[1] <= box.y1


def npn_terminals(cell):
    """The npn13G2 cell's B and C Metal1 strips, E Metal2 bar, TRANS and outline."""
    m1 = shapes_of(cell, "Metal1")
    base = next(b for b in m1 if inside(b, label_at(cell, "B")))
    coll = next(b for b in m1 if inside(b, label_at(cell, "C")))
    emit = shapes_of(cell, "Metal2")[0]
    trans = [Box(*p.bounding_box()[0], *p.bounding_box()[1]) for p in cell.polygons if p.layer == 26][0]
    bb = cell.bounding_box()
    return {"b": base, "c": coll, "e": emit, "trans": trans, "outline": Box(*bb[0], *bb[1]),
            "activ": max(shapes_of(cell, "Activ"), key=lambda b: b.w * b.h)}


def vmim(L, mim):
    """Vmim cuts over a plate, as the kit's cell spreads them (0.78 um from its edges)."""
    L.array("Vmim", mim.grow(-0.78 + 0.29), 0.42, 0.58)


def closing(items, d):
    """Gaps narrower than 2 d filled, the outline kept."""
    return offset(offset(items, d), -d)


class Bank:
    """A bank of square cap_rfcmim plates under one PWell block, their signal sheet
    (TopMetal1 over a Metal5 ground, or Metal5 between TopMetal1 and Metal4 grounds)
    and a ptap ring wherever it fits.  `keep` holds, per layer, what the bank's shapes
    on that layer must stay clear of (other nets, already grown by their space);
    "ring" is what the ring's Activ must stay clear of."""

    def __init__(self, L, plates, signal, band, keep):
        self.L, self.plates, self.signal = L, plates, signal
        for m in plates:
            L.rect("MIM", m)
            vmim(L, m)
        self.block = closing([m.grow(BLOCK_MARGIN) for m in plates], 0.35)
        L.shape("PWellBlock", self.block)
        L.text("rfcmim", plates[0].cx, plates[0].cy)   # the DRC deck's rfcmim marker
        inner = offset(self.block, RING_GAP)
        outer = offset(self.block, RING_GAP + RING_W)
        ring = minus(minus(outer, inner), keep.get("ring", []))
        self.ring = [p for p in ring if p.area() > 2.0]
        self.outer = outer
        if signal == "TopMetal1":
            own = union([m.grow(-TM1_INSET) for m in plates] + ([band] if band else []))
        else:
            own = union([m.grow(M5_ENC) for m in plates] + ([band] if band else []))
        self.sheet = opening(minus(closing(own, 0.7), keep.get(signal, [])), MIN_W[signal] / 2 + 0.01)
        self.keep = keep

    def finish(self, extra=None):
        """The signal sheet and the ground sheets; `extra`: per metal, what else
        (grown by its space already) the ground must stay clear of.  The rings are
        drawn for all banks at once (rings())."""
        L = self.L
        extra = extra or {}
        L.shape(self.signal, self.sheet)
        above = [Box(-1e4, EDGE, 1e4, EDGE + 1e3)]    # nothing past the north edge
        cover = minus(union(self.outer + offset(self.sheet, 0.5)), above)
        if self.signal == "TopMetal1":
            # Metal5 under all, tied to the ring's stack
            self.gnd = {"Metal5": opening(minus(cover, self.keep.get("Metal5", []) + extra.get("Metal5", [])),
                                          0.11)}
        else:
            # TopMetal1 over all (past the ring, for its posts' TopVia1) and Metal4 under all
            cover1 = minus(union(offset(self.block, RING_GAP + RING_W + 0.35) + offset(self.sheet, 0.5)), above)
            self.gnd = {
                "TopMetal1": opening(minus(cover1, self.keep.get("TopMetal1", []) + extra.get("TopMetal1", [])),
                                     0.83),
                "Metal4": holed(opening(minus(cover, self.keep.get("Metal4", []) + extra.get("Metal4", [])),
                                        0.11))}
        for layer, shapes in self.gnd.items():
            L.shape(layer, shapes)
        return self


def rings(L, banks, extra):
    """Every bank's ptap ring at once (neighbours share theirs): Activ, pSD, Metal1 and
    contacts, a stack to Metal5 clear of every Metal5 sheet that is not ground and of
    `extra` (per metal), and TopVia1 wherever a TopMetal1 ground covers it."""
    ring = union([p for b in banks for p in b.ring])
    L.shape("Activ", ring)
    L.shape("Metal1", ring)
    L.shape("pSD", offset(ring, 0.03))
    L.array_in("Cont", ring, 0.16, 0.2, 0.07)
    m5 = [p for b in banks if b.signal == "Metal5" for p in offset(b.sheet, SPACE["Metal5"])]
    keep = m5 + [p for b in banks for p in b.keep.get("Metal4", []) + b.keep.get("Metal5", [])]
    keep += extra.get("Metal5", []) + extra.get("Metal4", [])
    stack = [p for p in opening(minus(ring, keep), 0.11) if p.area() > 1.0]
    L.stack_in(stack, "Metal1", "Metal5")
    tm1 = [p for b in banks for p in b.gnd.get("TopMetal1", [])]
    if tm1:
        L.array_in("TopVia1", gdstk.boolean(stack, offset(tm1, -0.32), "and"), 0.42, 0.42, 0.1)


def plates_grid(x_first, y_first, cols, rows, plate):
    return [Box(x_first + c * PLATE_PITCH, y_first - r * PLATE_PITCH - plate,
                x_first + c * PLATE_PITCH + plate, y_first - r * PLATE_PITCH) for r in range(rows) for c in range(cols)]


# ---------------------------------------------------------------- one stage

EDGE = 6.0          # the north edge: the collector's climb as tall as Q's cell allows
EMIT_W = 5.0        # emitter climb, east-west: its L falls only as a log of the footprint
EMIT_Y0 = -1.5      # the emitter climb's south end: clear of the bank's ring below
EC_GAP = 4.0        # emitter climb to collector climb: their side walls are the
                    # emitter-collector capacitance, a feedback path round the CB stage
COLL_Y0 = 1.0       # the collector climb starts this far north of the emitter bar (its
                    # Metal1 strip is widened to it), for the same reason
BASE_STACK_H = 2.0  # base stack, north-south: one TopVia1 row, TopMetal1's 1.64 um
CI_W = 5.0          # pin ci, east-west: over the cap's top plate from pin c's side
TAP_COLS = 2        # tap bank: two columns of plates under its pad


def side_gap(metal, run):
    """Space from a wide sheet to a shape beside it along `run` um (TM1.b; on Metal1 to
    Metal5 Mn.e, or Mn.f where the run passes 10 um)."""
    if metal == "TopMetal1":
        return 1.7
    return 0.3 if run < 9.5 else 0.65


def unit_cell(L, st):
    """The kit's npn13G2 cell of a stage's units, its terminals and the units' pitch.
    The cell's substrate tie is a pSD ring round TRANS (0.9 um wide, its Activ 0.5 um
    inside it, no contacts) whose hole must hold TRANS alone (npnG2.b, .c, .d); units
    placed TRANS width + ring width apart share that ring, each TRANS in its own hole,
    which is the least pitch the rules allow without cutting the kit's cell (5.8 um at
    Nx = 1, against 9.0 um for cells a pSD space apart as the mirror's)."""
    nx = st["unit_nx"]
    npn = L.pcell("npn13G2", {"Nx": nx, "le": "0.9u", "we": "0.07u"}, f"npn13G2_nx{nx}")
    t = npn_terminals(npn)
    ring = t["outline"].x1 - t["trans"].x1
    if abs((t["trans"].x0 - t["outline"].x0) - ring) > 1e-6:
        raise RuntimeError("the npn13G2 cell's ring is not the same on both sides: units cannot share it")
    return npn, t, snap(t["trans"].w + ring)


def row_terminals(t, pitch, count, x0=0.0):
    """Each unit's terminals and the row's (each box from the first unit's west edge
    to the last one's east edge), for `count` units from x0 on."""
    units = [{k: v.moved(x0 + i * pitch, 0) for k, v in t.items()} for i in range(count)]
    row_ = {k: Box(units[0][k].x0, units[0][k].y0, units[-1][k].x1, units[-1][k].y1) for k in t}
    return units, row_


def row(L, n, xq, st, sch):
    """Stage n's transistor at (xq, 0), one row of its units, west to east in one
    orientation; its emitter, base and collector climbs, its coupling cap and their
    pins.  Returns the geometry the banks need."""
    npn, t1, pitch = unit_cell(L, st)
    count = len(st["units"])
    units, t = row_terminals(t1, pitch, count, xq)
    for u in units:
        L.place(npn, u["outline"].x0 - t1["outline"].x0, 0)
    B, E, C = t["b"], t["e"], t["c"]
    base_on = sch["base_on"]
    g = {"t": t, "n": n, "units": units, "pitch": pitch}
    # base: a stack the row long under the units' base strips, Metal1 to the bank's
    # plate metal (pin b); its Metal1 joins the strips (the metals above start a
    # little south of them, away from the emitter bar: the base-emitter capacitance)
    fpb = Box(B.x0, E.y0 - 0.21 - BASE_STACK_H, B.x1, B.y0)
    L.rect("Metal1", Box(B.x0, fpb.y0, B.x1, E.y0 - 0.21))
    L.stack(fpb, "Metal1", base_on)
    L.pin(base_on, fpb, f"b{n}")
    L.climb(f"cb_lstk{n}", fpb, "Metal1", base_on)
    g["fpb"] = fpb
    gap = side_gap(base_on, fpb.w)      # pin b to pin bp
    g["y_bp"] = fpb.y0 - gap
    # emitter: the units' Metal2 bars joined into one bar, Metal3 over it on Via2 (the
    # pair lowers both L and R), out west on a link to a stack up to TopMetal2 (pin e)
    fpe = Box(B.x0 - 1.64 - EMIT_W, EMIT_Y0, B.x0 - 1.64, EDGE)
    link = Box(fpe.x1 - 0.1, E.y0 - 0.6, B.x0 - 0.26, E.y1 + 1.0)
    bar = Box(link.x1 - 0.1, E.y0, E.x1, E.y1)
    L.stack(fpe, "Metal2", "TopMetal2")
    for metal in ("Metal2", "Metal3"):
        L.rect(metal, link)
    # Via2 off fpe's own array by its space
    L.stack_in(union([Box(fpe.x1 + 0.25, link.y0, link.x1, link.y1), bar]), "Metal2", "Metal3")
    L.pin("TopMetal2", Box(fpe.x0, EDGE - 2.4, fpe.x1, EDGE), f"e{n}")
    first = units[0]["e"].cx
    L.add(f"cb_le{n}", f"emitter bar Metal2 to Metal3 over Activ {E.h:.2f} um, {first - link.x1:.2f} um to the "
          f"first unit, {count} units {pitch:.2f} um apart along {first - link.x1 + (count - 1) * pitch:.2f} um",
          fed_strip_l(L.bar_lprime("Metal2", "Metal3", "Activ", E.h), (first - link.x1) * UM,
                      (count - 1) * pitch * UM, count),
          fed_strip_l(L.bar_rsq("Metal2", "Metal3") / E.h, first - link.x1, (count - 1) * pitch, count))
    L.strip(f"cb_le{n}", "Metal2", "Activ", link.h, link.x1 - fpe.x1, "link to the stack", top="Metal3")
    L.strip(f"cb_le{n}", "Metal2", "Activ", fpe.h, fpe.w / 2, "into the stack's middle")
    L.climb(f"cb_le{n}", fpe, "Metal2", "TopMetal2")
    g["fpe"] = fpe
    # collector: the units' Metal1 strips joined and widened north to a stack the row
    # long up to TopMetal2 (pin c)
    cx0 = max(C.x0, fpe.x1 + EC_GAP)
    fpc = Box(cx0, E.y1 + COLL_Y0, max(C.x1, cx0 + 3.0), EDGE)
    L.rect("Metal1", Box(min(C.x0, fpc.x0), C.y0, max(C.x1, fpc.x1), fpc.y0 + 0.2))
    L.stack(fpc, "Metal1", "TopMetal2")
    L.pin("TopMetal2", Box(fpc.x0, EDGE - 2.4, fpc.x1, EDGE), f"c{n}")
    L.strip(f"cb_lc{n}", "Metal1", "Activ", fpc.w, fpc.y0 - C.cy, "collector strip to the stack")
    L.climb(f"cb_lc{n}", fpc, "Metal1", "TopMetal2")
    g["fpc"] = fpc
    # coupling cap east of Q, its top at the edge: pin ci on its top plate's corner,
    # pin k on a stack from its bottom plate
    rf = n < 4
    s = st["cc"][0] if rf else sch["co"][0]
    mx0 = max(t["trans"].x1 + 1.21 + 0.04 + BLOCK_MARGIN,    # npnG2.d: block to TRANS
              t["activ"].x1 + 0.31 + BLOCK_MARGIN, fpc.x1 + 1.28 + 0.5)
    mim = Box(mx0, EDGE - BLOCK_MARGIN - s, mx0 + s, EDGE - BLOCK_MARGIN)
    L.rect("MIM", mim)
    vmim(L, mim)
    top = mim.grow(-TM1_INSET)
    L.rect("TopMetal1", top)
    pad = Box(fpc.x1 + 2.0, EDGE - 2.4, max(fpc.x1 + 2.0 + CI_W, min(top.x0 + CI_W, top.x1)), EDGE)
    L.stack(pad, "TopMetal1", "TopMetal2")
    L.pin("TopMetal2", pad, f"ci{n}")
    L.climb(f"cb_lci{n}", pad, "TopMetal1", "TopMetal2")
    m5 = mim.grow(M5_ENC)
    L.rect("Metal5", m5)
    kx0 = max(pad.x1 + 2.0, top.x1 + 1.64)
    kstack = Box(kx0, max(mim.y0, EDGE - 10.0), kx0 + 4.0, EDGE)
    tab = Box(mim.x1, max(m5.y0, kstack.y0), kstack.x1, m5.y1)
    L.rect("Metal5", tab)
    L.stack(kstack, "Metal5", "TopMetal2")
    L.pin("TopMetal2", Box(kstack.x0, EDGE - 2.4, kstack.x1, EDGE), f"k{n}")
    L.strip(f"cb_lk{n}", "Metal5", "Activ", tab.h, kstack.cx - mim.x1, "tab from the plate")
    L.climb(f"cb_lk{n}", kstack, "Metal5", "TopMetal2")
    if rf:
        L.rect("PWellBlock", mim.grow(BLOCK_MARGIN))
        L.text("rfcmim", mim.cx, mim.cy)
    else:
        # its loss: TopMetal1 from pin ci's TopVia2 cuts over the plate, Metal5 from
        # the plate to the tab's start (where cb_lk's tab begins)
        L.plate("cb_lco", f"Co's plate, l = {s} um: 0.353 pH/um x l + 0.49 pH",
                rfmim_plate_l(s * UM),
                [("TopMetal1", union([top, pad]), [pad.grow(-0.5).poly()], [mim.grow(-0.49).poly()]),
                 ("Metal5", [Box(m5.x0, m5.y0, mim.x1, m5.y1).poly()],
                  [Box(mim.x1 - 0.4, tab.y0, mim.x1, tab.y1).poly()], [mim.grow(-0.49).poly()])])
    g.update(mim=mim, cc_block=mim.grow(BLOCK_MARGIN), top=top, pad=pad, m5=m5, kstack=kstack, tab=tab,
             rf=rf)
    # what the banks below must keep clear of, per layer
    stacks_m = [fpe, fpc, kstack, tab, m5]
    g["keep"] = {
        "ring": [t["outline"].grow(0.4), mim.grow(BLOCK_MARGIN + 0.31 + 0.3), fpb.grow(0.6),
                 fpe.grow(0.6), kstack.grow(0.6), tab.grow(0.6), m5.grow(0.6)],
        "Metal4": [b.grow(SPACE["Metal4"]) for b in (fpe, fpc)] + [fpb.grow(side_gap("Metal4", fpb.w))],
        "Metal5": [b.grow(SPACE["Metal5"]) for b in stacks_m]
        + [fpb.grow(gap if base_on == "Metal5" else SPACE["Metal5"])],
        "TopMetal1": [b.grow(SPACE["TopMetal1"]) for b in [fpe, fpc, kstack, top, pad]
                      + ([fpb] if base_on == "TopMetal1" else [])],
    }
    g["east"] = max(kstack.x1, mim.grow(BLOCK_MARGIN).x1 if rf else m5.x1)
    return g


def base_bank(L, g, st, signal, x_west, x_east):
    """Stage g's base bank under its Q: nb plates as near the feed (the edge that
    faces pin b) as the coupling cap and the bank to the west leave room for,
    on a column grid shifted to suit (the least summed distance to the feed).
    Returns the Bank (not yet finished) and its feed."""
    n, t, fpb = g["n"], g["t"], g["fpb"]
    nb, plate = st["nb"], st["cb"][0]
    y_ring = t["activ"].y0 - 0.6                      # the ring's top, under Q
    y_m0 = y_ring - RING_W - RING_GAP - BLOCK_MARGIN   # the first row's top
    xf = fpb.cx
    y_bp = g["y_bp"]
    reach = BLOCK_MARGIN + RING_GAP + RING_W
    cc = g["mim"].grow(NET_GAP + 0.05)
    others = [g["kstack"].grow(M5_ENC + SPACE["Metal5"] + 0.05), g["tab"].grow(M5_ENC + SPACE["Metal5"] + 0.05)]
    best = None
    drops = {0.0, max(0.0, y_m0 - (cc.y0 - 0.01))}
    for shift, drop in [(s, d) for s in np.arange(0.0, PLATE_PITCH, PLATE_PITCH / 8) for d in sorted(drops)]:
        slots = []
        for c in range(-5, 5):
            for r in range(0, 9):
                x0 = xf + 0.3 + c * PLATE_PITCH + shift - PLATE_PITCH / 2
                y1 = y_m0 - drop - r * PLATE_PITCH
                m = Box(x0, y1 - plate, x0 + plate, y1)
                if m.x0 - reach < x_west or m.x1 + reach > x_east or m.hits(cc) or any(m.hits(o) for o in others):
                    continue
                slots.append((math.hypot(m.cx - xf, m.cy - y_bp), m.x0, m))
        slots.sort(key=lambda s: (s[0], s[1]))
        chosen = [s[2] for s in slots[:nb]]
        score = sum(s[0] for s in slots[:nb])
        if len(chosen) == nb and (best is None or score < best[0] - 1e-9):
            best = (score, chosen)
    plates = sorted(best[1], key=lambda m: (-m.y1, m.x0))
    # the sheet: the plates' own, and a band from the feed edge down to the first
    # plate of every column
    ins = [m.grow(-TM1_INSET if signal == "TopMetal1" else M5_ENC) for m in plates]
    tops = {}
    for m, i in zip(plates, ins):
        tops[m.x0] = max(tops.get(m.x0, -1e9), i.y1)
    band = Box(min(i.x0 for i in ins), min(tops.values()) - 0.5, max(i.x1 for i in ins), y_bp)
    bank = Bank(L, plates, signal, band, g["keep"])
    feed = Box(fpb.x0, y_bp - 0.4, fpb.x1, y_bp)
    L.pin(signal, Box(fpb.x0, y_bp - (1.64 if signal == "TopMetal1" else 0.6), fpb.x1, y_bp), f"bp{n}")
    if not gdstk.inside([(feed.cx, feed.cy)], bank.sheet)[0]:
        raise RuntimeError(f"stage {n}: the base bank's sheet does not reach its feed")
    return bank, feed


def tap_bank(L, name, pin, x_ring, nplates, plate, keep):
    """A bank at the north edge (TopMetal1 sheet over Metal5, ring top on the edge),
    fed from a TopMetal2 pad at the edge over its middle.  Returns the Bank."""
    reach = BLOCK_MARGIN + RING_GAP + RING_W
    rows = -(-nplates // TAP_COLS)
    x_first = x_ring + reach
    y_first = EDGE - 0.03 - reach
    plates = plates_grid(x_first, y_first, TAP_COLS, rows, plate)[:nplates]
    sheet_w = TAP_COLS * PLATE_PITCH - MIM_GAP - 2 * TM1_INSET
    xc = x_first + (TAP_COLS * PLATE_PITCH - MIM_GAP) / 2
    pad = Box(xc - min(sheet_w, 10.0) / 2, EDGE - 2.4, xc + min(sheet_w, 10.0) / 2, EDGE)
    band = Box(x_first + TM1_INSET, y_first - TM1_INSET - 0.5, x_first + TM1_INSET + sheet_w, EDGE)
    bank = Bank(L, plates, "TopMetal1", band, keep)
    L.stack(pad, "TopMetal1", "TopMetal2")
    L.pin("TopMetal2", pad, pin)
    L.climb(name, pad, "TopMetal1", "TopMetal2")
    bank.name, bank.feed, bank.what = name, pad.grow(-0.5), f"{nplates} plates from the pad"
    return bank


def re_feed(L, n, st, bank):
    """R_E under its bank Ce.  Its top end climbs Metal1 to TopMetal1 (the bank's signal)
    on a stack as wide as R_E, and a tab as wide crosses the ring into the sheet, like
    rn_feed.  Its bottom end is ground: under its pad a foot as wide as R_E and the strap
    beside it climbs Metal1 to TopMetal2 (the TopMetal2 ground comb, gnd_comb, takes it
    to the north edge); from the foot a Metal1 to Metal5 strap beside R_E rises into the
    bank's ring and Metal5 ground, and a Metal1 riser as wide as the foot goes down to
    the ground bar.  The kit's rsil cell contacts each end with one bar across its
    width, so a strap as wide as R_E draws on all of it.  Each carries the stage's
    emitter current (7 to 9 mA) within the kit's process specification (11 years at
    105 C: Cont 0.3 mA, Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, Via1 to Via4 0.4 mA a
    cut, TopVia1 1.4 mA, TopVia2 10 mA, TopMetal2 16 mA/um): at w 9 to 12 um, 95 to
    160 cuts a level in the top stack and the foot, 20 to 34 TopVia1, 6 or 7 TopVia2,
    the strap 2.5 um on five metals (22 mA).  Returns the foot and what the ground
    sheets must keep clear of."""
    w, l = st["re"]
    low = min(bank.plates, key=lambda m: (m.y0, m.x0))
    ring_bottom = low.y0 - BLOCK_MARGIN - RING_GAP - RING_W
    x = snap(low.x0 + TM1_INSET + 0.5)
    stk = Box(x, ring_bottom - 0.6 - 2.5, x + w, ring_bottom - 0.6)
    a, b = resistor(L, "rsil", w, l, x, stk.y0 - 0.07 - l)
    L.rect("Metal1", Box(b.x0, b.y0, b.x1, stk.y0 + 0.3))
    L.stack(stk, "Metal1", "TopMetal1")
    L.rect("TopMetal1", Box(stk.x0, stk.y0, stk.x1, low.y0 + TM1_INSET + 1.0))
    L.climb(f"cb_lre{n}", stk, "Metal1", "TopMetal1")
    # ground: the strap beside R_E, 0.8 um off the top stack; the foot under the pad
    # and the strap, Metal1 to TopMetal2
    gs_x0, gs_x1 = stk.x1 + 0.8, stk.x1 + 0.8 + 2.5
    foot = Box(x, a.y0 - 2.5, gs_x1, a.y0)
    L.rect("Metal1", Box(a.x0, foot.y1 - 0.1, a.x1, a.y1))
    L.stack(foot, "Metal1", "TopMetal2")
    gs = Box(gs_x0, foot.y1 + 0.3, gs_x1, ring_bottom - 0.3)   # its cuts clear of the foot's
    L.stack(gs, "Metal1", "Metal5")
    for metal in METALS[:5]:
        L.rect(metal, Box(gs_x0, foot.y1 - 0.1, gs_x1, gs.y0 + 0.1))          # from the foot
        L.rect(metal, Box(gs_x0, gs.y1 - 0.1, gs_x1, ring_bottom + 0.5))      # into the ring
    extra = {"Metal5": [stk.grow(0.6)], "Metal4": [stk.grow(0.6)]}
    return foot, extra


GND_W = 3.0     # a TopMetal2 ground pin on the north edge, east-west; 2.2 um off the pads beside


def gnd_comb(L, feet, xs):
    """The core's TopMetal2 ground for a group of R_E feet: a bar across the feet (each
    a stack Metal1 to TopMetal2 under its R_E's ground end) and a strap from the bar up
    to the north edge at each x of xs (the seams beside the banks, between their pads),
    its end a gnd pin for the chip's ground.  Returns the straps."""
    x0 = min(xs) - GND_W / 2
    x1 = max(xs) + GND_W / 2
    y0, y1 = min(f.y0 for f in feet), max(f.y1 for f in feet)
    if not all(x0 <= f.x0 and f.x1 <= x1 for f in feet):
        raise RuntimeError("an R_E foot lies outside its ground comb")
    L.rect("TopMetal2", Box(x0, y0, x1, y1))
    straps = []
    for x in xs:
        strap = Box(x - GND_W / 2, y0, x + GND_W / 2, EDGE)
        L.rect("TopMetal2", strap)
        pin = Box(strap.x0, EDGE - 2.4, strap.x1, EDGE)
        L.rect("TopMetal2", pin, datatype=2)
        L.cell.add(gdstk.Label("gnd", (pin.cx, pin.cy), layer=LAYER["TopMetal2"][0], texttype=2))
        L.gnd_pins.append(pin)
        straps.append(strap)
    return straps


def cin_block(L, sch, fpe, west):
    """The input DC block Cin at the west end: a cap_cmim plate drawn as Co is (no PWell
    block, no ring of its own; PLUS its TopMetal1, MINUS its Metal5) at the north edge,
    west of pin ob beside pin e1 (fpe: stage 1's emitter climb; pin ob its TopMetal2
    space off it).  Pin ib on a pad across the top plate (TopMetal1 to TopMetal2), pin
    ob on a stack (Metal5 to TopMetal2) at the end of a Metal5 tab from the bottom plate.
    The other way round (pin ob on a pad at the end of a TopMetal1 tab from the top
    plate, pin ib on a stack west of the plate on a Metal5 tab) was drawn and counted:
    cb_lib 2.78 pH and cb_lob 3.64 pH, against 1.15 and 3.36 pH this way.  `west`: the
    x that its TopMetal1 must stay west of (stage 1's base bank's TopMetal1 ground).
    cb_lib and cb_lob count each pin's climb and tab up to the plate's edge, cb_lcin the
    plate: the kit's RF-MIM fit, its loss from the plate's two sheets (as cb_lco).
    Returns Cin's Metal5, pin ib's pad (what the bank west of it keeps its space off)
    and pin ob's stack (which the base bank's TopMetal1 ground must keep clear of)."""
    s, _ = sch["cin"]
    space = SPACE["TopMetal2"]
    ostk = Box(fpe.x0 - space - 4.0, EMIT_Y0, fpe.x0 - space, EDGE)
    mx1 = min(ostk.x0 - space + TM1_INSET, west + TM1_INSET)   # pad ib (TopMetal1, TopMetal2) its space off
    mim = Box(mx1 - s, EDGE - M5_ENC - s, mx1, EDGE - M5_ENC)
    L.rect("MIM", mim)
    vmim(L, mim)
    top = mim.grow(-TM1_INSET)
    L.rect("TopMetal1", top)
    m5 = mim.grow(M5_ENC)
    L.rect("Metal5", m5)
    plates = [mim.grow(-0.49).poly()]     # each sheet's current into the Vmim cuts
    pad = Box(top.x0, EDGE - 2.4, top.x1, EDGE)
    L.stack(pad, "TopMetal1", "TopMetal2")
    L.pin("TopMetal2", pad, "ib")
    L.climb("cb_lib", pad, "TopMetal1", "TopMetal2")
    tab = Box(mim.x1, max(m5.y0, ostk.y0), ostk.x1, m5.y1)
    L.rect("Metal5", tab)
    L.stack(ostk, "Metal5", "TopMetal2")
    L.pin("TopMetal2", Box(ostk.x0, EDGE - 2.4, ostk.x1, EDGE), "ob")
    L.strip("cb_lob", "Metal5", "Activ", tab.h, ostk.cx - mim.x1, "tab from the plate")
    L.climb("cb_lob", ostk, "Metal5", "TopMetal2")
    # the plate: its TopMetal1 from pin ib's TopVia2 cuts, its Metal5 to the tab's start
    tm1 = ("TopMetal1", union([top, pad]), [pad.grow(-0.5).poly()], plates)
    m5s = ("Metal5", [Box(m5.x0, m5.y0, mim.x1, m5.y1).poly()],
           [Box(mim.x1 - 0.4, tab.y0, mim.x1, tab.y1).poly()], plates)
    L.plate("cb_lcin", f"Cin's plate, l = {s} um: 0.353 pH/um x l + 0.49 pH", rfmim_plate_l(s * UM), [tm1, m5s])
    return m5, pad, ostk


# ---------------------------------------------------------------- resistors, MOS, plain caps

def resistor(L, kind, w, l, x, y, horizontal=False):
    """A kit rsil/rhigh PCell with its body from (x, y) along +y (or along -x when
    horizontal); returns the Metal1 pads of its two ends (a: at (x, y), b: far end)."""
    params = {"w": f"{w}u", "l": f"{l}u"} | ({"b": "0"} if kind == "rhigh" else {})
    cell = L.pcell(kind, params, f"{kind}_w{w}_l{l}")
    pads = sorted(shapes_of(cell, "Metal1"), key=lambda b: b.y0)
    if horizontal:
        L.place(cell, x, y, rotation=math.pi / 2)
        rot = [Box(x - p.y1, y + p.x0, x - p.y0, y + p.x1) for p in pads]
    else:
        L.place(cell, x, y)
        rot = [p.moved(x, y) for p in pads]
    return rot[0], rot[-1]


def plain_mim(L, mim):
    """A cap_cmim plate: MIM, Metal5 0.6 round it, TopMetal1 inset, Vmim."""
    L.rect("MIM", mim)
    vmim(L, mim)
    L.rect("Metal5", mim.grow(0.6))
    L.rect("TopMetal1", mim.grow(-TM1_INSET))


def top_tap(L, mim, side, length=3.0):
    """A TopMetal1 tab from a plate's top plate past its Metal5, with a landing
    1.9 um square at its end: returns the landing's box (for a TopVia1 down)."""
    t = mim.grow(-TM1_INSET)
    if side == "w":
        land = Box(mim.x0 - 0.6 - length - 1.9, t.cy - 0.95, mim.x0 - 0.6 - length, t.cy + 0.95)
        L.rect("TopMetal1", Box(land.x0, land.y0, t.x0 + 0.5, land.y1))
    elif side == "n":
        land = Box(t.cx - 0.95, mim.y1 + 0.6 + length, t.cx + 0.95, mim.y1 + 0.6 + length + 1.9)
        L.rect("TopMetal1", Box(land.x0, t.y1 - 0.5, land.x1, land.y1))
    elif side == "s":
        land = Box(t.cx - 0.95, mim.y0 - 0.6 - length - 1.9, t.cx + 0.95, mim.y0 - 0.6 - length)
        L.rect("TopMetal1", Box(land.x0, land.y0, land.x1, t.y0 + 0.5))
    else:
        raise ValueError(side)
    return land


def via1_pad(L, x, y, w=0.29, h=0.4):
    """A Metal1 landing with one Via1 and a Metal2 landing, centred at (x, y)."""
    L.rect("Metal1", Box(x - w / 2, y - h / 2, x + w / 2, y + h / 2))
    L.rect("Via1", Box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
    L.rect("Metal2", Box(x - 0.145, y - 0.2, x + 0.145, y + 0.2))


def gate_head(L, g0, g1, y_act, cx):
    """A poly bar over the gate ends (g0..g1 in x, above y_act) with one contact at cx,
    its Metal1 and a Via1 to Metal2.  Returns the Metal2 landing's centre."""
    L.rect("GatPoly", Box(min(g0, cx - 0.15), y_act + 0.18, max(g1, cx + 0.15), y_act + 0.48))
    L.rect("Cont", Box(cx - 0.08, y_act + 0.25, cx + 0.08, y_act + 0.41))
    L.rect("Metal1", Box(cx - 0.25, y_act + 0.2, cx + 0.25, y_act + 0.46))
    L.rect("Via1", Box(cx - 0.095, y_act + 0.235, cx + 0.095, y_act + 0.425))
    L.rect("Metal2", Box(cx - 0.25, y_act + 0.18, cx + 0.25, y_act + 0.48))
    return cx, y_act + 0.33


def mos(L, kind, w, l, ng, x, y):
    """A kit sg13_lv MOS PCell at (x, y), its Metal1 strips given Via1 landings
    (even strips low... see the returned dict), its gates joined by a contacted head.
    Returns {"strips": [(x, y0, y1)], "gates": [(x0, x1)], "ws": finger width,
    "gate": (x, y) of the gate's Metal2 landing}."""
    cell = L.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, f"{kind}_w{w}_l{l}_ng{ng}")
    L.place(cell, x, y)
    strips = sorted({(round(b.x0, 3), round(b.x1, 3), round(b.y0, 3), round(b.y1, 3))
                     for b in shapes_of(cell, "Metal1")})
    gates = sorted({(round(b.x0, 3), round(b.x1, 3)) for b in shapes_of(cell, "GatPoly")})
    ws = max(s[3] for s in strips)
    out = {"strips": [(x + (s[0] + s[1]) / 2, y + s[2], y + s[3]) for s in strips],
           "gates": [(x + g[0], x + g[1]) for g in gates], "ws": ws, "cell": cell}
    mid = gates[len(gates) // 2]
    out["gate"] = gate_head(L, x + gates[0][0], x + gates[-1][1], y + ws, x + (mid[0] + mid[1]) / 2)
    return out



# ---------------------------------------------------------------- the core

WEST_ROOM = 2.0       # base bank columns west of the feed that the floorplan leaves room for
EMIT_ROOM = 1.0       # the emitter climb off the previous tap bank's ring (its Metal5
                      # ground ends there; Metal5 space 0.6 for wide metal)
# Each stage's emitter-stub short Ce (with R_E under it) sits at an end of the core,
# so that no stage and no distance between stages changes: the gaps k(n-1) to e(n)
# hold one tap bank each and TLser is cut to them.  Stage 1's and 2's west of Cin
# (stage 2's next to it: its stub reaches farther), stage 3's and 4's east of tap 4
# (stage 3's next to it); each pin sgN is then 45 to 110 um from pin eN.
CE_WEST = (2, 1)
CE_EAST = (3, 4)
SIDE = 0.4          # ring to ring, block to block: Activ, pSD and PWell block spaces


def rn_feed(L, st, bank):
    """Rn under its bank's lowest plate: its top end climbs to the bank's signal metal
    and a tab crosses the ring into the sheet.  Returns its bottom pad and what the
    bank's ground must keep clear of."""
    w, l = st["rn"]
    low = min(bank.plates, key=lambda m: (m.y0, m.x0))
    ring_bottom = low.y0 - BLOCK_MARGIN - RING_GAP - RING_W
    stk = Box(low.cx - 0.95, ring_bottom - 0.6 - 1.9, low.cx + 0.95, ring_bottom - 0.6)
    xr = snap(low.cx - w / 2)
    a, b = resistor(L, "rsil", w, l, xr, stk.y0 - 0.07 - l)
    L.rect("Metal1", Box(b.x0, b.y0, b.x1, stk.y0 + 0.3))
    L.stack(stk, "Metal1", bank.signal)
    if bank.signal == "TopMetal1":
        tab = Box(stk.x0, stk.y0, stk.x1, low.y0 + TM1_INSET + 1.0)
    else:
        tab = Box(stk.x0, stk.y0, stk.x1, low.y0 - M5_ENC + 1.0)
    L.rect(bank.signal, tab)
    extra = {"Metal5": [stk.grow(0.6)] + ([tab.grow(0.6)] if bank.signal == "Metal5" else []),
             "Metal4": [stk.grow(0.6)]}
    return a, extra


def riser(L, bank, avoid_x, y_g):
    """A Metal1 strap from the bank's ring, under its lowest plate clear of avoid_x,
    down to the ground bar."""
    low_y = min(m.y0 for m in bank.plates)
    cands = sorted((m for m in bank.plates if abs(m.y0 - low_y) < 1e-6), key=lambda m: -m.x0)
    m = next((m for m in cands if all(abs(m.cx - x) > 4.0 for x in avoid_x)), cands[0])
    ring_bottom = low_y - BLOCK_MARGIN - RING_GAP - RING_W
    L.rect("Metal1", Box(m.cx - 1.0, y_g, m.cx + 1.0, ring_bottom + RING_W / 2))


def draw_core(sch):
    L = Layout("cobia_core")
    signal = sch["base_on"]
    stages = [dict(s) for s in sch["stages"]]
    geo, banks, taps = [], [], []
    x_west = 0.0
    for n, st in enumerate(stages, 1):
        # the units far enough east of the previous tap bank for WEST_ROOM columns of
        # its bank west of the feed, and the emitter climb (EMIT_W west of the row's
        # base strip) EMIT_ROOM east of that bank's ring
        _, t1, pitch = unit_cell(L, st)
        b_rel = row_terminals(t1, pitch, len(st["units"]))[1]["b"]
        reach = BLOCK_MARGIN + RING_GAP + RING_W
        xq = snap(max(x_west + reach + WEST_ROOM * PLATE_PITCH + 0.3 - b_rel.cx,
                      x_west + RING_W + EMIT_ROOM + 1.64 + EMIT_W - b_rel.x0))
        g = row(L, n, xq, st, sch)
        bank, feed = base_bank(L, g, st, signal, x_west, g["east"] + SIDE + 0.3)
        geo.append(g)
        banks.append((bank, feed))
        # the tap bank east of the coupling cap's climb and of the base bank
        ox1 = bbox(bank.outer).x1
        x_tap = max(ox1 - RING_W, g["east"] + SIDE + 0.3)
        if ox1 < x_tap < ox1 + SIDE:
            x_tap = ox1     # rings that nearly touch are made to abut
        keep = {"ring": [g["kstack"].grow(0.6), g["tab"].grow(0.6), g["m5"].grow(0.6)]
                + ([g["cc_block"].grow(0.3)] if g["rf"] else []),
                "Metal5": [g["kstack"].grow(0.6), g["tab"].grow(0.6), g["m5"].grow(0.6)],
                "TopMetal1": [g["kstack"].grow(1.64)]}
        tap = tap_bank(L, f"cb_ltap{n}", f"tap{n}", x_tap, st["nd"], st["cd"][0], keep)
        taps.append(tap)
        x_west = bbox(tap.outer).x1 - RING_W
    for (bank, feed), g, st in zip(banks, geo, stages):
        n = g["n"]
        bank.name, bank.feed, bank.what = f"cb_lgrid{n}", feed, f"{st['nb']} plates from the feed"
        L.add(f"cb_lbank{n}", f"kit model, {st['nb']} plates in parallel",
              rfcmim_plate_l(st["cb"][0] * UM, st["cb"][1] * UM) / st["nb"], None)
    # the emitter stubs' shorts east of tap 4 (CE_EAST, pins sgN on their pads), then
    # the output termination (pin ot) with Rt under it, then Cdec
    ces = {}
    for n in CE_EAST:
        st = stages[n - 1]
        ces[n] = tap_bank(L, f"cb_lsg{n}", f"sg{n}", x_west, st["ne"], st["ce"][0], {})
        ces[n].what = f"{st['ne']} plates from the pad"
        x_west = bbox(ces[n].outer).x1 - RING_W
    ctw, _, ctm = sch["ct"]
    ct = tap_bank(L, "cb_lot", "ot", x_west, ctm, ctw, {})
    ct_o = bbox(ct.outer)
    rw, rl = sch["rt"]
    low = min(ct.plates, key=lambda m: (m.y0, -m.x1))
    rt_stk = Box(low.x1 - 2.5, ct_o.y0 - 0.6 - 1.9, low.x1 - 0.6, ct_o.y0 - 0.6)
    ra, rb = resistor(L, "rsil", rw, rl, rt_stk.cx - rw / 2, rt_stk.y0 - 0.07 - rl)
    L.rect("Metal1", Box(rb.x0, rb.y0, rb.x1, rt_stk.y0 + 0.3))
    L.stack(rt_stk, "Metal1", "TopMetal1")
    L.rect("TopMetal1", Box(rt_stk.x0, rt_stk.y0, rt_stk.x1, low.y0 + TM1_INSET + 1.0))
    x_cdec = ct_o.x1 + SIDE + 0.6
    vcc = cdec(L, sch, x_cdec)
    # the input DC block west of stage 1, its TopMetal1 clear of the base bank's ground;
    # west of it the other stubs' shorts (CE_WEST, from Cin out), the ring of the first
    # its Metal5 space off Cin's Metal5 and the ground pin on that ring its TopMetal2
    # space off Cin's TopMetal2
    cin_m5, cin_tm2, ob_keep = cin_block(L, sch, geo[0]["fpe"],
                                         bbox(banks[0][0].outer).x0 - 0.35 - SPACE["TopMetal1"])
    reach = BLOCK_MARGIN + RING_GAP + RING_W
    x_east = min(cin_m5.x0 - SPACE["Metal5"], cin_tm2.x0 - SPACE["TopMetal2"] - GND_W / 2 - RING_W / 2)
    for n in CE_WEST:
        st = stages[n - 1]
        width = TAP_COLS * PLATE_PITCH - MIM_GAP + 2 * reach
        ces[n] = tap_bank(L, f"cb_lsg{n}", f"sg{n}", x_east - width, st["ne"], st["ce"][0], {})
        ces[n].what = f"{st['ne']} plates from the pad"
        x_east = bbox(ces[n].outer).x0 + RING_W
    # R_E under each Ce, each group's feet on a TopMetal2 ground comb with a pin on
    # the middle of each ring beside its banks (between their pads)
    re_gnd = {n: re_feed(L, n, stages[n - 1], ces[n]) for n in sorted(ces)}
    for group in (CE_WEST, CE_EAST):
        xs = sorted({x for n in group for x in (bbox(ces[n].outer).x0 + RING_W / 2,
                                                  bbox(ces[n].outer).x1 - RING_W / 2)})
        gnd_comb(L, [re_gnd[n][0] for n in group], xs)
    ces = [ces[n] for n in sorted(ces)]
    re_gnd = [re_gnd[n] for n in sorted(re_gnd)]
    # everything below the banks: Rn, the ladder, the ground bar
    feeds = [rn_feed(L, st, bank) for (bank, _), st in zip(banks, stages)]
    every = [b for b, _ in banks] + taps + [ct] + ces
    extra_all = {"Metal5": [rt_stk.grow(0.6)], "Metal4": [], "TopMetal1": [ob_keep.grow(SPACE["TopMetal1"])]}
    for _, extra in feeds + re_gnd:
        for k, v in extra.items():
            extra_all.setdefault(k, []).extend(v)
    for bank in every:
        extra = {k: list(v) for k, v in extra_all.items()}
        for layer in ("Metal5", "TopMetal1", "Metal4"):
            extra.setdefault(layer, []).extend(
                p for o in every if o is not bank and o.signal == layer for p in offset(o.sheet, SPACE[layer]))
        bank.finish(extra)
    rings(L, every, extra_all)
    # each sheet over the ground sheets as drawn
    for bank in every:
        L.sheet(bank.name, bank.signal, [(layer, shapes) for layer, shapes in bank.gnd.items()], bank.sheet,
                [bank.feed.poly()], [m.grow(-0.49).poly() for m in bank.plates], bank.what)
    y_lad = min([a.y0 for a, _ in feeds] + [foot.y0 for foot, _ in re_gnd] + [ra.y0, vcc["rd_bottom"]]) - 1.5
    y_g = y_lad - 2.5
    x_min = min([bbox(b.outer).x0 for b in every] + [cin_m5.x0]) - 3.0
    x_max = vcc["x1"] + 1.0
    for a, _ in feeds:
        via1_pad(L, a.cx, a.cy)
        L.rect("Metal2", Box(a.cx - 0.25, y_lad, a.cx + 0.25, a.cy))
    L.rect("Metal2", Box(x_min, y_lad - 0.5, max(a.cx for a, _ in feeds) + 0.25, y_lad + 0.5))
    L.pin("Metal2", Box(x_min, y_lad - 0.5, x_min + 1.5, y_lad + 0.5), "iref")
    L.rect("Metal1", Box(x_min, y_g - 1.0, x_max, y_g + 1.0))
    L.pin("Metal1", Box(x_min, y_g - 1.0, x_min + 2.0, y_g + 1.0), "gnd")
    for (bank, _), (a, _) in zip(banks, feeds):
        riser(L, bank, [a.cx], y_g)
    for tap in taps:
        riser(L, tap, [], y_g)
    for foot, _ in re_gnd:      # R_E's ground end: its riser, as wide as its foot
        L.rect("Metal1", Box(foot.x0, y_g, foot.x1, foot.y1))
    riser(L, ct, [rt_stk.cx], y_g)
    L.rect("Metal1", Box(ra.x0, y_g, ra.x1, ra.y1))
    L.rect("Metal1", Box(vcc["rd_gnd"].x0, y_g, vcc["rd_gnd"].x1, vcc["rd_gnd"].y1))
    # the bias under the ground bar, the mirror between stages 2 and 3
    # RD runs west from X + 19.75, its landing 2.23 um past its end
    rd_reach = sch["bias"]["rd"][1] - 19.75 + 0.33 + 0.4 + LAND + 1.0
    X = snap(max((geo[1]["t"]["outline"].x1 + geo[2]["t"]["outline"].x0) / 2 - 15.0, x_min + rd_reach))
    xc = sum(g["t"]["e"].cx for g in geo) / len(geo)       # the CB row's centroid (emitters' middles)
    bias(L, sch, X, xc, y_lad, y_g, x_max)
    return L, geo, [b for b, _ in banks], taps, ct, ces


def cdec(L, sch, x0):
    """Cdec: two cap_cmim plates side by side, their top (TopMetal1) vcc with pin vcc
    on the north edge at their west end, their Metal5 dd to Rd, whose other end is
    ground.  Returns the pin, the east end and Rd's ground pad."""
    sd = sch["cdec"][0][0]
    c1 = Box(x0 + M5_ENC, EDGE - 0.7 - sd, x0 + M5_ENC + sd, EDGE - 0.7)
    c2 = c1.moved(sd + MIM_GAP, 0)
    for m in (c1, c2):
        L.rect("MIM", m)
        vmim(L, m)
    L.rect("Metal5", Box(c1.x0 - M5_ENC, c1.y0 - M5_ENC, c2.x1 + M5_ENC, c1.y1 + M5_ENC))
    L.rect("TopMetal1", Box(c1.x0 + TM1_INSET, c1.y0 + TM1_INSET, c2.x1 - TM1_INSET, c1.y1 - TM1_INSET))
    pad = Box(c1.x0 + TM1_INSET, EDGE - 2.4, c1.x0 + TM1_INSET + 6.0, EDGE)
    L.rect("TopMetal1", pad)
    L.stack(pad, "TopMetal1", "TopMetal2")
    L.pin("TopMetal2", pad, "vcc")
    rdw, rdl = sch["rd"]
    x_rd = c2.cx
    dstk = Box(x_rd - 1.0, c1.y0 - M5_ENC - 0.6 - 1.0, x_rd + 1.0 + rdw, c1.y0 - M5_ENC + 1.0)
    da, db = resistor(L, "rsil", rdw, rdl, x_rd, dstk.y0 - 0.07 - rdl)
    L.rect("Metal1", Box(db.x0, db.y0, db.x1, dstk.y0 + 0.3))
    L.stack(Box(dstk.x0, dstk.y0, dstk.x1, dstk.y0 + 1.0), "Metal1", "Metal5")
    L.rect("Metal5", Box(dstk.x0, dstk.y0, dstk.x1, c1.y0))
    return {"pin": pad, "x1": c2.x1 + M5_ENC, "rd_gnd": da, "rd_bottom": da.y0}


MIRROR_GAP = 2.3     # the mirror's npn13G2 cells, pSD outline to outline
ROW_GAP = 0.7        # the emitter resistors' rows, rsil body to rsil body (EXTBlock 0.31 apart)
LAND = 1.5           # a Via1 landing at a resistor's end, along it: three cuts (0.4 mA each)


def mirror_order(na, nb):
    """The mirror's row, west to east: na units of QD and nb of QD2.  Common-centroid
    where the counts allow it (both even): a palindrome of pairs turned in turn, so
    that both groups' centroids fall on the row's middle (4 + 4: ABBAABBA, A = QD);
    else QD's units side by side and QD2's beside them."""
    if na % 2 or nb % 2:
        return ["qd"] * na + ["qd2"] * nb
    a, b, half, flip = na // 2, nb // 2, [], False
    while a or b:
        for key in (("qd2", "qd") if flip else ("qd", "qd2")):
            if key == "qd" and a:
                half.append(key)
                a -= 1
            elif key == "qd2" and b:
                half.append(key)
                b -= 1
        flip = not flip
    return half + half[::-1]


def end_strap(L, pad, w, x_land, y):
    """A horizontal resistor's end: Metal1 from its pad (the kit cell's contact bar runs
    across the whole width) to a Via1 landing centred at x_land, as wide as the
    resistor (y to y + w).  Returns the landing (Metal1 to Metal2)."""
    land = Box(x_land - LAND / 2, y, x_land + LAND / 2, y + w)
    L.rect("Metal1", Box(min(pad.x0, land.x0), y, max(pad.x1, land.x1), y + w))
    L.stack(land, "Metal1", "Metal2")
    return land


def bias(L, sch, X, xc, y_lad, y_g, x_max):
    """The mirror's units in a row just under the ground bar, centred at xc (the CB
    row's centroid); under them their emitter resistors, one a row, each starting under
    its unit, the far ends down to a ground bar of their own; under those RD and RD2
    west, and from x = X the range switch, CB2, CG and RDEF.  iref is the ladder."""
    bz = sch["bias"]
    yq = snap(y_g - 1.0 - 3.78 - 1.5)   # the mirror's cells clear of the ground bar
    units = {key: list(bz[key]) for key in ("qd", "qd2")}
    order = mirror_order(len(units["qd"]), len(units["qd2"]))
    row = [dict(units[key].pop(0), key=key) for key in order]
    cells = []
    for u in row:
        cell = L.pcell("npn13G2", {"Nx": u["nx"], "le": "0.9u", "we": "0.07u"}, f"npn13G2_nx{u['nx']}")
        cells.append((cell, npn_terminals(cell)))
    pitch = max(t["outline"].w for _, t in cells) + MIRROR_GAP
    for k, (u, (cell, t)) in enumerate(zip(row, cells)):
        xq = snap(xc + (k - (len(row) - 1) / 2) * pitch)
        L.place(cell, xq, yq)
        u["t"] = {name: v.moved(xq, yq) for name, v in t.items()}
        u["drop"] = snap(xq + pitch / 2)        # its emitter's drop, in the gap east of it
    x_iref, x_bd, x_bd2 = snap(xc - 0.4), X + 20.5, X + 22.5
    # substrate tie under the row, up to the ground bar at its east end
    tie = Box(row[0]["t"]["outline"].x0 - 0.55, yq - 5.7, row[-1]["drop"] + LAND / 2 + 1.6, yq - 4.7)
    L.rect("Activ", tie)
    L.rect("pSD", tie.grow(0.03))
    L.rect("Metal1", tie)
    L.array("Cont", tie.grow(-0.12), 0.16, 0.2)
    L.rect("Metal1", Box(tie.x1 - 1.0, tie.y0, tie.x1, y_g))
    # collectors: iref, a Metal2 bar over the row, fed from its middle by the iref line.
    # A unit's C and B stacks run beside its emitter bar (Metal2, 1.85 um wide) over
    # their whole width: a wide sheet's space off it (Mn.e)
    for u in row:
        C = u["t"]["c"]
        y_bottom = u["t"]["e"].y1 + side_gap("Metal2", C.w)
        L.stack(Box(C.x0, y_bottom, C.x1, yq + 2.6), "Metal1", "Metal2")
    L.rect("Metal2", Box(row[0]["t"]["c"].x0, yq + 1.45, row[-1]["t"]["c"].x1, yq + 2.6))
    L.rect("Metal2", Box(x_iref, yq + 1.45, x_iref + 0.8, y_lad + 0.5))
    # bases: QD's up to a Metal3 bus (bd), QD2's to a Metal4 bus (bd2), under the row
    for u in row:
        B = u["t"]["b"]
        y_top = u["t"]["e"].y0 - side_gap("Metal2", B.w)
        if u["key"] == "qd":
            L.stack(Box(B.x0, yq - 3.3, B.x1, y_top), "Metal1", "Metal3")
        else:
            L.stack(Box(B.x0, yq - 2.45, B.x1, y_top), "Metal1", "Metal4")
    bx0 = min(u["t"]["b"].x0 for u in row)
    bx1 = max(u["t"]["b"].x1 for u in row)
    L.rect("Metal3", Box(min(bx0, x_bd), yq - 3.3, max(bx1, x_bd + 0.8), yq - 2.7))
    L.rect("Metal4", Box(min(bx0, x_bd2), yq - 2.45, max(bx1, x_bd2 + 0.8), yq - 1.85))
    # emitters: each unit's Metal2 bar east to its drop, down to its own resistor's row;
    # the resistor runs west from under the drop, its far end on a Metal2 drop to the
    # resistors' ground bar.  The rows go west to east with the units, so that no drop
    # passes another row's end
    wmax = max(u["re"][0] for u in row)
    top = yq - 5.7 - 0.8
    verticals = []          # every Metal2 drop: none may come near another
    for k, u in enumerate(row):
        E = u["t"]["e"]
        rw, rl = u["re"]
        y = snap(top - (k + 1) * wmax - k * ROW_GAP)
        d = u["drop"]
        a, b = resistor(L, "rsil", rw, rl, snap(d - LAND / 2 - 0.4), y, horizontal=True)
        land = end_strap(L, a, rw, d, y)
        L.rect("Metal2", Box(E.x1 - 0.1, E.y0, land.x1, E.y1))
        drop = Box(land.x0, y, land.x1, E.y1)
        L.rect("Metal2", drop)
        g = snap(b.x0 - 0.4 - LAND / 2)
        u.update(y=y, drop_box=drop, gland=end_strap(L, b, rw, g, y))
        verticals.append(drop)
    y_bar = min(u["y"] for u in row) - 0.4 - 1.4
    for u in row:
        gl = u["gland"]
        up = Box(gl.x0, y_bar, gl.x1, gl.y1)
        L.rect("Metal2", up)
        verticals.append(up)
    for i, p in enumerate(verticals):
        for q in verticals[i + 1:]:
            if p.hits(q.grow(0.3)):
                raise RuntimeError(f"the mirror's Metal2 drops {p} and {q} meet")
    # the ground bar: Metal1 to Metal5 in parallel (0.013 ohm/um), so that the units'
    # currents (up to 2 mA), all flowing west to its riser, lift no unit's ground end
    # by more than about a millivolt (0.3 % of the emitter resistor's drop); the riser
    # Metal1, 4 um wide
    gx0 = min(u["gland"].x0 for u in row)
    gx1 = max(u["gland"].x1 for u in row)
    bar = Box(gx0 - 4.0, y_bar, gx1, y_bar + 1.4)
    L.stack(bar, "Metal1", "Metal5")
    L.rect("Metal1", Box(bar.x0, bar.y0, bar.x0 + 4.0, y_g))
    # ---- RD and RD2 west of the switch, under the resistors' ground bar; MP's row
    # where it was, so that CB2, CG and the range pin keep the south edge
    y_mp = yq - 23.5
    mpw, mpl, mpng = bz["mp"]
    ws = mpw / mpng
    y_sw = y_mp + 0.75 * ws                     # MP's source bar (sw)
    r2w, r2l = bz["rd2"]
    y2 = snap(y_sw - r2w / 2)
    if y2 + r2w > y_bar - 0.2 + 1e-6:
        raise RuntimeError("RD2 meets the emitter resistors' ground bar")
    sa, sb = resistor(L, "rsil", r2w, r2l, X + 27.0, y2, horizontal=True)
    s_land = end_strap(L, sa, r2w, snap(sa.x1 + 0.4 + LAND / 2), y2)
    s_iref = end_strap(L, sb, r2w, snap(sb.x0 - 0.4 - LAND / 2), y2)
    L.rect("Metal2", Box(s_iref.cx - 0.25, y2, s_iref.cx + 0.25, y_lad))
    rdw, rdl = bz["rd"]
    y1 = snap(y2 - 2.5)
    ra, rb = resistor(L, "rsil", rdw, rdl, x_bd - LAND / 2, y1, horizontal=True)
    r_bd = end_strap(L, ra, rdw, x_bd + 0.4, y1)       # under the bd line
    L.stack(Box(x_bd, r_bd.y0, x_bd + 0.8, r_bd.y1), "Metal2", "Metal3")
    L.rect("Metal3", Box(x_bd, r_bd.y0, x_bd + 0.8, yq - 2.7))
    r_iref = end_strap(L, rb, rdw, snap(rb.x0 - 0.4 - LAND / 2), y1)
    L.rect("Metal2", Box(r_iref.cx - 0.25, y1, r_iref.cx + 0.25, y_lad))
    L.rect("Metal2", Box(min(r_iref.cx, s_iref.cx) - 0.25, y_lad - 0.5, x_iref + 0.8, y_lad + 0.5))
    # MP: series switch; even strips sw (with its ntap), odd strips bd2
    mp = mos(L, "pmos", mpw, mpl, mpng, X + 30.0, y_mp)
    if abs(mp["ws"] - ws) > 1e-6:
        raise RuntimeError(f"MP's fingers are {mp['ws']} um, not w/ng")
    xs = [s[0] for s in mp["strips"]]
    for k, xk in enumerate(xs):
        via1_pad(L, xk, y_mp + (0.75 if k % 2 == 0 else 0.25) * ws)
    nt = L.pcell("ntap1", {"w": "1u", "l": "1u"}, "ntap1")
    xnt = max(xs) + 1.0
    L.place(nt, xnt, y_mp + 0.5 * ws - 0.5)
    L.rect("NWell", Box(X + 30.0 - 0.31, y_mp - 0.31, xnt + 1.31, y_mp + ws + 0.31))
    via1_pad(L, xnt + 0.5, y_mp + 0.5 * ws)
    L.rect("Metal2", Box(xnt + 0.3, y_mp + 0.5 * ws, xnt + 0.7, y_mp + 0.75 * ws))
    L.rect("Metal2", Box(xs[0] - 0.15, y_mp + 0.75 * ws - 0.25, xnt + 0.8, y_mp + 0.75 * ws + 0.25))
    L.rect("Metal2", Box(s_land.x1 - 0.1, y_sw - 0.25, xs[0] + 0.15, y_sw + 0.25))     # RD2 to sw
    # MN: pull-down on bd2; its source strip down to a ptap (gnd)
    mnw, mnl, mnng = bz["mn"]
    y_mn = y_mp + 0.25 * ws + 0.4
    x_mn = xnt + 4.0
    mn = mos(L, "nmos", mnw, mnl, mnng, x_mn, y_mn)
    (xs0, _, _), (xs1, _, _) = mn["strips"][0], mn["strips"][-1]
    L.rect("Metal1", Box(xs0 - 0.08, y_mn - 1.3, xs0 + 0.08, y_mn + mn["ws"]))
    L.rect("Metal1", Box(xs1 - 0.08, y_mn - 0.6, xs1 + 0.08, y_mn + mn["ws"]))
    via1_pad(L, xs1, y_mn - 0.4)
    pt = L.pcell("ptap1", {"w": "1u", "l": "1u"}, "ptap1")
    L.place(pt, xs0 - 0.5, y_mn - 2.3)
    L.rect("Metal2", Box(x_bd2 - 0.2, y_mp + 0.25 * ws - 0.25, xs1 + 0.15, y_mp + 0.25 * ws + 0.25))
    L.stack(Box(x_bd2, y_mp + 0.25 * ws - 0.3, x_bd2 + 0.8, y_mp + 0.25 * ws + 0.3), "Metal2", "Metal4")
    # range: Metal3 from both gates, east to CG and RDEF, and down to the south edge
    y_r = y_mp + ws + 1.4
    for gx, gy in (mp["gate"], mn["gate"]):
        L.stack(Box(gx - 0.3, gy - 0.3, gx + 0.3, gy + 0.3), "Metal2", "Metal3")
        L.rect("Metal3", Box(gx - 0.3, min(gy, y_r), gx + 0.3, max(gy, y_r) + 0.3))
    # CB2 on bd2 and CG on range, their bottoms on a south ground bar
    y_cb = y_mp - 6.0
    s2 = bz["cb2"][0]
    cb2 = Box(X + 26.0, y_cb - s2, X + 26.0 + s2, y_cb)
    plain_mim(L, cb2)
    land = top_tap(L, cb2, "w", length=cb2.x0 - 0.6 - (x_bd2 + 0.9) - 0.95)
    L.stack(land, "Metal4", "TopMetal1")
    L.rect("Metal4", Box(x_bd2, land.y0, x_bd2 + 0.8, yq - 1.85))
    sg = bz["cg"][0]
    cg = Box(cb2.x1 + 3.0, y_cb - sg, cb2.x1 + 3.0 + sg, y_cb)
    plain_mim(L, cg)
    cland = top_tap(L, cg, "n", length=y_r - cg.y1 - 0.6 - 1.9 + 0.6)
    L.stack(cland, "Metal3", "TopMetal1")
    L.rect("Metal3", Box(mp["gate"][0] - 0.3, y_r, cland.x1, y_r + 0.6))
    x_rp = (cb2.x1 + cg.x0) / 2
    y_sg = min(cb2.y0, cg.y0) - 0.6 - 3.0
    L.rect("Metal3", Box(x_rp - 0.3, y_sg - 2.5, x_rp + 0.3, y_r + 0.6))
    L.pin("Metal3", Box(x_rp - 0.3, y_sg - 2.5, x_rp + 0.3, y_sg - 1.5), "range")
    for m in (cb2, cg):
        L.rect("Metal5", Box(m.x0 - 0.6, y_sg - 1.0, m.x1 + 0.6, m.y0))
        L.stack(Box(m.x0 - 0.6, y_sg - 1.0, m.x1 + 0.6, y_sg + 1.0), "Metal1", "Metal5")
    # RDEF: range to ground, above the range line
    rfw, rfl = bz["rdef"]
    fa, fb = resistor(L, "rhigh", rfw, rfl, cg.x1 - 2.0, y_r + 2.5, horizontal=True)
    L.stack(Box(fb.cx - 0.3, fb.cy - 0.3, fb.cx + 0.3, fb.cy + 0.3), "Metal1", "Metal3")
    L.rect("Metal3", Box(fb.cx - 0.3, y_r, fb.cx + 0.3, fb.cy))
    # ground: MN's tie and RDEF east, a riser to the main bar, the south bar
    x_gr = cg.x1 + 3.0
    L.rect("Metal1", Box(xs0 - 0.5, y_mn - 2.3, x_gr + 1.0, y_mn - 1.3))
    L.rect("Metal1", Box(fa.x0 - 0.1, fa.y0, x_gr + 1.0, fa.y1))
    L.rect("Metal1", Box(x_gr - 1.0, y_sg - 1.0, x_gr + 1.0, y_g))
    L.rect("Metal1", Box(cb2.x0 - 0.6, y_sg - 1.0, x_gr + 1.0, y_sg + 1.0))


# ---------------------------------------------------------------- picture, params

PNG_SCRIPT = """
import sys
import klayout.db as db
import klayout.lay as lay
gds, png, lyp = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
hide = {(46, 21), (63, 0), (14, 0), (7, 0), (7, 21), (128, 0), (111, 0), (52, 0), (51, 0), (26, 0), (31, 0),
        (32, 0), (1, 20), (28, 0), (24, 0), (40, 0), (6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0),
        (129, 0), (133, 0)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = (props.source_layer, props.source_datatype) not in hide and props.source_datatype in (0, 21)
    view.set_layer_properties(it, props)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1400, 560)
"""


def picture(gds, png):
    """A PNG of the layout through klayout's LayoutView ($PYTHON_EXE has klayout)."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        sys.exit("PYTHON_EXE is not set: the picture needs its klayout module")
    lyp = kit() / "libs.tech/klayout/tech/sg13g2.lyp"
    subprocess.run([exe, "-c", PNG_SCRIPT, gds, png, str(lyp)], check=True)


PARAM_ROWS = [("cb_lstk", "base: the via stack from the units' base strip (Metal1) to pin bN"),
              ("cb_lgrid", "base bank: its sheet from pin bpN to the plates, beyond the kit model"),
              ("cb_lbank", "base bank: the kit model's inductance of its plates in parallel (the model carries it)"),
              ("cb_le", "emitter: the units' Metal2 and Metal3 bar, its climb to TopMetal2 at pin eN"),
              ("cb_lc", "collector: the units' Metal1 strip, its climb to TopMetal2 at pin cN"),
              ("cb_lci", "coupling cap's input plate to pin ciN"),
              ("cb_lk", "coupling cap's output plate to pin kN"),
              ("cb_ltap", "tap bank: from pin tapN to its plates"),
              ("cb_lsg", "emitter stub's short Ce: from pin sgN to its plates (R_E taps the same sheet)")]
# single runs: (name, what)
PARAM_ONE = [("cb_lco", "Co's plate (cap_cmim: the kit's RF-MIM fit, 0.353 pH/um x l + 0.49 pH)"),
             ("cb_lot", "the output termination's pin to its plates"),
             ("cb_lib", "the input DC block Cin: pin ib to its top plate"),
             ("cb_lob", "Cin's bottom plate to pin ob"),
             ("cb_lcin", "Cin's plate (cap_cmim: the kit's RF-MIM fit, 0.353 pH/um x l + 0.49 pH)")]

DISTANCES = [("cb_dser", "pin k(N-1) to pin eN: the line TLser", [(f"k{n - 1}", f"e{n}") for n in (2, 3, 4)], 2),
             ("cb_drail", "pin tapN to pin tap(N+1), and tap4 to pin vcc: the vcc rail's segments",
              [("tap1", "tap2"), ("tap2", "tap3"), ("tap3", "tap4"), ("tap4", "vcc")], 1),
             ("cb_dld", "pin cN to pin tapN: the load line", [(f"c{n}", f"tap{n}") for n in range(1, 5)], 1),
             ("cb_dci", "pin cN to pin ciN: the junction that XLI stands for",
              [(f"c{n}", f"ci{n}") for n in range(1, 5)], 1),
             ("cb_dsh", "pin eN to pin sgN: the emitter stub TLsh", [(f"e{n}", f"sg{n}") for n in range(1, 5)], 1),
             ("cb_dinb", "pin ob to pin e1: the junction that XLOB stands for", [("ob", "e1")], None)]


def distance_names(stem, pairs, first):
    """The .param names of a DISTANCES row: stem + index, or the stem alone (first None)."""
    return [stem] if first is None else [f"{stem}{first + k}" for k in range(len(pairs))]


def distances(L):
    """{name: (metres, pin a, pin b)}: Manhattan distance between pin centres."""
    out = {}
    for stem, _, pairs, first in DISTANCES:
        for name, (a, b) in zip(distance_names(stem, pairs, first), pairs):
            pa, pb = L.pins[a], L.pins[b]
            d = abs(pa.cx - pb.cx) + abs(pa.cy - pb.cy)
            out[name] = (d * UM, a, b)
    return out


def q_name(stem):
    """The Q's .param for an inductance's: cb_lstk -> cb_qlstk."""
    return "cb_q" + stem[3:]


def drawn_params(L, sch):
    """spice/cobia_drawn.spice: one .param per inductance (H), per Q at 245 GHz and per
    distance (m)."""
    out = ["* COBIA: inductances of the drawn core that capacitance-only extraction",
           "* leaves out, one .param each (H), carried by spice/cobia.spice as lumped",
           "* parts at the core's pins, and each one's Q at 245 GHz; and the distance",
           "* each line outside the core must span between its two pins (m).",
           "* GENERATED by `python3 layout/cobia_core.py --params > spice/cobia_drawn.spice`",
           "* from the drawing and the kit's back-end stack; do not edit (the method is",
           "* in the script's docstring, each part in `python3 layout/cobia_core.py --report`).",
           f"* The base takes the base bank's {sch['base_on']} plate (XCb in cobia_stage.spice).",
           "* n = 1..4:"]
    out += [f"*   {name}N  {what}" for name, what in PARAM_ROWS]
    out += [f"* {name}: {what}" for name, what in PARAM_ONE]
    for name, _ in PARAM_ROWS:
        out.append(".param " + " ".join(f"{name}{n} = {L.total(f'{name}{n}') * 1e12:.3f}p" for n in range(1, 5)))
    out.append(".param " + " ".join(f"{name} = {L.total(name) * 1e12:.3f}p" for name, _ in PARAM_ONE))
    out += ["* Q at 245 GHz of each run above, for the q of its lq: 2 pi 245 GHz L / R,",
            "* R from the drawing (each via level's cuts at the ITF's RPV in parallel; each",
            "* metal's squares at its sheet resistance, raised for skin effect).  None for",
            "* cb_lbankN: the kit model carries its own loss."]
    for name, _ in PARAM_ROWS:
        if name != "cb_lbank":
            out.append(".param " + " ".join(f"{q_name(name)}{n} = {L.q(f'{name}{n}'):.2f}" for n in range(1, 5)))
    out.append(".param " + " ".join(f"{q_name(name)} = {L.q(name):.2f}" for name, _ in PARAM_ONE))
    out.append("* Distances, Manhattan between pin centres (the least length of a line")
    out.append("* that joins the two pins):")
    for stem, what, _, first in DISTANCES:
        out.append(f"*   {stem}{'' if first is None else 'N'}  {what}")
    d = distances(L)
    for stem, _, pairs, first in DISTANCES:
        # rounded up: the least length a line may have
        out.append(".param " + " ".join(f"{name} = {math.ceil(d[name][0] / UM * 10 - 1e-6) / 10:.1f}u"
                                        for name in distance_names(stem, pairs, first)))
    return "\n".join(out) + "\n"


def report(L, sch):
    """Each inductance's parts with their resistance at 245 GHz, each run's Q, the
    fixed part of each base path, each distance."""
    out = ["each run: L (pH), R at 245 GHz (ohm), Q; then its parts' L and R"]
    for name in sorted(L.parts):
        parts = L.parts[name]
        if any(r is None for _, _, r in parts):
            out.append(f"{name:10s} {L.total(name) * 1e12:7.3f} pH   (the kit model carries its loss)")
        else:
            out.append(f"{name:10s} {L.total(name) * 1e12:7.3f} pH  {L.resistance(name):7.4f} ohm"
                       f"  Q {L.q(name):6.2f}")
        for what, h, r in parts:
            out.append(f"    {h * 1e12:7.3f}  " + ("        " if r is None else f"{r:7.4f}") + f"  {what}")
    out.append(f"(cb_lco, cb_lcin: the kit's cap_cmim carries a fixed {cmim_series_r():.4f} ohm of its own beside each)")
    out.append("")
    out.append(f"base on the bank's {sch['base_on']} plate; fixed part of the base path "
               "(cb_lstk + cb_lgrid + cb_lbank), pH:")
    for n in range(1, 5):
        parts = [L.total(f"{k}{n}") * 1e12 for k in ("cb_lstk", "cb_lgrid", "cb_lbank")]
        st = sch["stages"][n - 1]
        out.append(f"  stage {n} ({len(st['units'])} units of nx {st['unit_nx']}, nb {st['nb']}): {sum(parts):.3f} = "
                   + " + ".join(f"{p:.3f}" for p in parts))
    out.append("")
    out.append("distances, Manhattan between pin centres, um:")
    for name, (d, a, b) in distances(L).items():
        out.append(f"  {name:10s} {d / UM:7.2f}  {a} to {b}")
    return "\n".join(out) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", action="store_true", help="print spice/cobia_drawn.spice")
    ap.add_argument("--gds", default=str(BUILD / "cobia_core.gds"))
    ap.add_argument("--png", help="also write a picture of the layout")
    ap.add_argument("--report", action="store_true", help="print each inductance's parts with R and Q, and each distance")
    ap.add_argument("--spice", help="read the schematic from this folder instead of spice/")
    args = ap.parse_args()
    sch = schematic(args.spice)
    L = draw_core(sch)[0]
    pathlib.Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    L.lib.write_gds(args.gds)
    if args.params:
        sys.stdout.write(drawn_params(L, sch))
    if args.png:
        picture(args.gds, args.png)
    if args.report:
        sys.stdout.write(report(L, sch))


if __name__ == "__main__":
    main()
