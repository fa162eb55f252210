"""Microstrip lines on the kit's back-end stack: Z0, eeff and Q at 245 GHz.

    python3 -m cobia.lines [ITF]

The stack (layer thicknesses, sheet resistances, oxide permittivity) is read
from the kit's ITF file, $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/
sg13g2_typ.itf.  A line is a TopMetal2 strip over a Metal1 ground:

* Z0 and eeff: Hammerstad and Jensen's closed forms, with the strip's
  thickness folded into its width (Hammerstad's correction);
* conductor loss: Wheeler's incremental-inductance rule.  Each conductor wall
  recedes by half its skin depth; the series resistance per metre is
  R' = w (L'(receded) - L'), with L' = Z0(air) / c, and Q = L' / dL'.

Prints, for the widths that give 25, 50 and 60 ohm: width, Z0, eeff, Q and
dB/mm at 245 GHz.  Dielectric loss, roughness and radiation are not counted:
the Q is an upper figure, and the lines of spice/lumped.spice take a lower one.
"""
import math
import os
import re
import sys

C0 = 2.99792458e8
MU0 = 4e-7 * math.pi
ETA0 = MU0 * C0
F_CENTRE = 245e9


class StackError(ValueError):
    """An ITF file that lacks a layer or a figure the line needs."""


def read_itf(text):
    """Layers from the top down: (kind, name, {KEY: value}) for CONDUCTOR and DIELECTRIC."""
    layers = []
    for line in text.splitlines():
        m = re.match(r"\s*(CONDUCTOR|DIELECTRIC)\s+(\w+)\s*\{([^}]*)\}", line)
        if m:
            fields = dict(re.findall(r"(\w+)\s*=\s*([-+.\deE]+)", m.group(3)))
            layers.append((m.group(1), m.group(2), {k: float(v) for k, v in fields.items()}))
    if not layers:
        raise StackError("no CONDUCTOR or DIELECTRIC layer in the stack file")
    return layers


def heights(layers):
    """Bottom height (m), thickness (m) and sheet resistance of each conductor.

    The ITF lists the stack top down.  Read bottom up, each dielectric adds its
    thickness; a conductor sits on the dielectric below it and is embedded in
    the one above, so it adds none."""
    z = 0.0
    out = {}
    for kind, name, f in reversed(layers):
        if "THICKNESS" not in f:
            raise StackError(f"{name} has no THICKNESS")
        t = f["THICKNESS"] * 1e-6
        if kind == "CONDUCTOR":
            out[name] = (z, t, f.get("RPSQ"))
        else:
            z += t
    return out


def z0_air(w, h, t=0.0):
    """Hammerstad-Jensen Z0 (ohm) of a strip of width w, thickness t, height h, in air."""
    if w <= 0 or h <= 0 or t < 0:
        raise ValueError("width and height must be positive, thickness not negative")
    u = w / h
    if t > 0:
        th = t / h
        u += th / math.pi * math.log(1 + 4 * math.e / (th / math.tanh(math.sqrt(6.517 * u)) ** 2))
    f = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / u) ** 0.7528)
    return ETA0 / (2 * math.pi) * math.log(f / u + math.sqrt(1 + (2 / u) ** 2))


def eeff(w, h, er):
    """Hammerstad-Jensen effective permittivity (zero thickness)."""
    u = w / h
    a = 1 + math.log((u ** 4 + (u / 52) ** 2) / (u ** 4 + 0.432)) / 49 + math.log(1 + (u / 18.1) ** 3) / 18.7
    b = 0.564 * ((er - 0.9) / (er + 3)) ** 0.053
    return (er + 1) / 2 + (er - 1) / 2 * (1 + 10 / u) ** (-a * b)


def skin_depth(rho, f):
    return math.sqrt(rho / (math.pi * f * MU0))


def line(w, h, t, er, rho_strip, rho_ground, f=F_CENTRE):
    """(Z0, eeff, Q, dB per mm) of a microstrip at f, by Wheeler's incremental inductance."""
    ds, dg = skin_depth(rho_strip, f), skin_depth(rho_ground, f)
    lp = z0_air(w, h, t) / C0
    lp_receded = z0_air(w - ds, h + ds / 2 + dg / 2, max(t - ds, 0.0)) / C0
    dlp = lp_receded - lp
    if dlp <= 0:
        raise ValueError("the receded line is not more inductive: skin depth too large for the strip")
    ee = eeff(w, h, er)
    z0 = z0_air(w, h, t) / math.sqrt(ee)
    alpha = 2 * math.pi * f * dlp / (2 * z0)            # Np/m
    return z0, ee, lp / dlp, alpha * 20 / math.log(10) / 1e3


def stack_line(layers, strip="TopMetal2", ground="Metal1", w=25e-6, f=F_CENTRE):
    """A line on the stack: strip over ground, the oxide's permittivity between them."""
    hs = heights(layers)
    for name in (strip, ground):
        if name not in hs or hs[name][2] is None:
            raise StackError(f"no conductor {name} with a sheet resistance (RPSQ)")
    zs, ts, rs = hs[strip]
    zg, tg, rg = hs[ground]
    h = zs - (zg + tg)
    ers = [f["ER"] for kind, name, f in layers if kind == "DIELECTRIC" and name.startswith("ox") and "ER" in f]
    if not ers:
        raise StackError("no oxide permittivity (ER) in the stack")
    er = ers[0]
    return h, line(w, h, ts, er, rs * ts, rg * tg, f)


def width_for(layers, z0_target, **kw):
    """The strip width (m) that gives z0_target, by bisection between 1 and 200 um."""
    lo, hi = 1e-6, 200e-6
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        z0 = stack_line(layers, w=mid, **kw)[1][0]
        lo, hi = (mid, hi) if z0 > z0_target else (lo, mid)
    return math.sqrt(lo * hi)


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(
        os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")
    try:
        with open(path) as fh:
            layers = read_itf(fh.read())
        print("# TopMetal2 over Metal1, at 245 GHz (Hammerstad-Jensen, Wheeler's rule)")
        for target in (25, 50, 60):
            w = width_for(layers, target)
            h, (z0, ee, q, db_mm) = stack_line(layers, w=w)
            print(f"z0_{target}: w_um = {w*1e6:.2f}, h_um = {h*1e6:.2f}, z0 = {z0:.2f}, "
                  f"eeff = {ee:.3f}, q = {q:.1f}, db_per_mm = {db_mm:.3f}")
    except (OSError, ValueError) as err:
        print(f"cobia.lines: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
