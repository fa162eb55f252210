"""Writes the Touchstone test inputs in tests/cases/. Run from the project root:

    python3 tests/make_cases.py

The files are committed; rerun this only to change them. att_ngspice.s2p is
written by ngspice itself (wrs2p), so it needs ngspice on PATH. The amplifier
files are written here with their own formatting, not by cobia.touchstone, so
that the reader is tested against an independent writer.

amp.s2p, the stable amplifier that the measure tests expect, 1 to 400 GHz in
21 GHz steps (20 rows):
    S11 = 0.2, S22 = 0.3 (real)
    S21 = 2 exp(-j w tau), S12 = s12(f) exp(+j w tau), tau = 1 ps, so S12 S21 is real
    s12(f) = 0.05 (1 - |f - 148 GHz| / 400 GHz): greatest, 0.05, at 148 GHz
K and mu both fall as |S12| grows, so both are least at 148 GHz:
    Delta = 0.2 x 0.3 - 0.05 x 2 = -0.04
    K  = (1 - 0.04 - 0.09 + 0.0016) / (2 x 0.1) = 4.358
    mu = (1 - 0.04) / (|0.3 - 0.2 x (-0.04)| + 0.1) = 0.96 / 0.408 = 2.352941
"""

import math
import os
import subprocess
import tempfile

HERE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
F_GHZ = [1 + 21 * k for k in range(20)]          # 1, 22, ..., 400
HEAD = "!freq           ReS11          ImS11          ReS21          ImS21          ReS12          ImS12          ReS22          ImS22"


def amp(f_ghz):
    """(S11, S21, S12, S22) of the stable amplifier at f_ghz."""
    ph = 2 * math.pi * f_ghz * 1e9 * 1e-12
    s12 = 0.05 * (1 - abs(f_ghz - 148) / 400)
    return (complex(0.2, 0), 2 * complex(math.cos(ph), -math.sin(ph)),
            s12 * complex(math.cos(ph), math.sin(ph)), complex(0.3, 0))


def ri_rows(params, f_list, swap=False):
    rows = []
    for f in f_list:
        s11, s21, s12, s22 = params(f)
        if swap:  # ports exchanged: S11 <-> S22, S21 <-> S12
            s11, s21, s12, s22 = s22, s12, s21, s11
        vals = [f * 1e9] + [x for z in (s11, s21, s12, s22) for x in (z.real, z.imag)]
        rows.append("  ".join(f"{v: .6e}" for v in vals))
    return rows


def write(name, lines, end="\n"):
    with open(os.path.join(HERE, name), "w") as fh:
        fh.write("\n".join(lines) + end)


def polar_rows(params, f_list, fmt, scale):
    rows = []
    for f in f_list:
        vals = [f * 1e9 / scale]
        for z in params(f):
            mag = abs(z) if fmt == "MA" else 20 * math.log10(abs(z))
            vals += [mag, math.degrees(math.atan2(z.imag, z.real))]
        rows.append(" ".join(f"{v:.9g}" for v in vals))
    return rows


def main():
    os.makedirs(HERE, exist_ok=True)
    head = ["!2-port S-parameter file", "!Title: * stable amplifier, written by tests/make_cases.py",
            "# Hz S RI R 50", HEAD]
    good = ri_rows(amp, F_GHZ)
    write("amp.s2p", head + good)
    write("amp_swapped.s2p", head + ri_rows(amp, F_GHZ, swap=True))
    write("amp_stop300.s2p", head + ri_rows(amp, [f for f in F_GHZ if f <= 300]))
    cut = good[-1][: len(good[-1]) // 2].rstrip()    # last row cut mid-row, no line end
    write("amp_truncated.s2p", head + good[:-1] + [cut], end="")
    garbled = list(good)
    garbled[5] = garbled[5].replace("e+00", "e+0O", 1)  # a letter O in an exponent
    write("amp_garbled.s2p", head + garbled)
    write("amp_no_option.s2p", [h for h in head if not h.startswith("#")] + good)
    write("amp_ma.s2p", ["! the amplifier of amp.s2p in MA, GHz; written by tests/make_cases.py", "# GHz S MA R 50"]
          + polar_rows(amp, F_GHZ, "MA", 1e9))
    write("amp_db.s2p", ["! the amplifier of amp.s2p in DB, MHz; written by tests/make_cases.py", "# MHz S DB R 50"]
          + polar_rows(amp, F_GHZ, "DB", 1e6))
    deck = """* att
* 6.02 dB matched pi attenuator, 50 ohm: shunt 150.476, series 37.352 ohm
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
r1 p1 0 150.476
r2 p1 p2 37.352
r3 p2 0 150.476
.control
sp lin 20 1e9 400e9
let Rbase = 50
wrs2p att_ngspice.s2p
.endc
.end
"""
    with tempfile.TemporaryDirectory() as tmp:
        with open(os.path.join(tmp, "att.sp"), "w") as fh:
            fh.write(deck)
        subprocess.run(["ngspice", "-b", "att.sp"], cwd=tmp, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        with open(os.path.join(tmp, "att_ngspice.s2p")) as src:
            text = "! written by tests/make_cases.py through ngspice's wrs2p\n" + src.read()
    with open(os.path.join(HERE, "att_ngspice.s2p"), "w") as fh:
        fh.write(text)


if __name__ == "__main__":
    main()
