"""Touchstone version 1 two-port files (.s2p), as ngspice's wrs2p writes them.

    !2-port S-parameter file
    # Hz S RI R 50
    !freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22
     1.000000e+09  -2.03e-05  0.0  7.08e-01  0.0  7.08e-01  0.0  -2.03e-05  0.0

One row per frequency, nine numbers: the frequency, then S11 S21 S12 S22 (the
version 1 two-port order), each as a pair in the format of the option line:
RI (real, imaginary), MA (magnitude, angle in degrees) or DB (20 log10 of the
magnitude, angle in degrees). Units Hz, kHz, MHz, GHz. '!' starts a comment.

read() refuses, with TouchstoneError, anything it can't take whole: an empty
file, no option line, parameters other than S, a reference impedance other
than the one expected, a row of the wrong length or with a non-number, a last
row with no line end (a file cut mid-row), frequencies that do not strictly
increase, and a sweep that does not cover the band the caller asks for (a file
cut mid-sweep). Noise-parameter blocks are not read: they are refused.
"""

import numpy as np

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")


class TouchstoneError(ValueError):
    """A Touchstone file that can't be read whole."""


class Network:
    """A measured or simulated two-port: f in Hz (N,), s (N, 2, 2) with s[:, i, j] = S(i+1)(j+1)."""

    def __init__(self, f, s, z0=50.0):
        self.f = np.asarray(f, dtype=float)
        self.s = np.asarray(s, dtype=complex)
        self.z0 = float(z0)

    @property
    def s11(self):
        return self.s[:, 0, 0]

    @property
    def s12(self):
        return self.s[:, 0, 1]

    @property
    def s21(self):
        return self.s[:, 1, 0]

    @property
    def s22(self):
        return self.s[:, 1, 1]


def _pair_to_complex(a, b, fmt):
    if fmt == "ri":
        return complex(a, b)
    mag = a if fmt == "ma" else 10 ** (a / 20)
    return mag * np.exp(1j * np.deg2rad(b))


def _parse_option_line(line, where):
    tokens = line[1:].split()
    unit, param, fmt, z0 = "ghz", "s", "ma", 50.0  # the version 1 defaults
    i = 0
    while i < len(tokens):
        t = tokens[i].lower()
        if t in UNITS:
            unit = t
        elif t in ("s", "y", "z", "h", "g"):
            param = t
        elif t in FORMATS:
            fmt = t
        elif t == "r":
            if i + 1 >= len(tokens):
                raise TouchstoneError(f"{where}: option line has R without a value")
            try:
                z0 = float(tokens[i + 1])
            except ValueError:
                raise TouchstoneError(f"{where}: reference impedance {tokens[i + 1]!r} is not a number")
            i += 1
        else:
            raise TouchstoneError(f"{where}: unknown option {tokens[i]!r}")
        i += 1
    if param != "s":
        raise TouchstoneError(f"{where}: parameters {param.upper()} are not S")
    return UNITS[unit], fmt, z0


def read(path, fmin=None, fmax=None, z0=50.0):
    """Read a two-port Touchstone v1 file; return a Network with f in Hz.

    fmin, fmax (Hz): the band the caller needs; the sweep must reach both.
    z0: the reference impedance the file must state.
    """
    try:
        with open(path, "r", encoding="ascii") as fh:
            text = fh.read()
    except UnicodeDecodeError as e:
        raise TouchstoneError(f"{path}: not a text file ({e})")
    if not text.strip():
        raise TouchstoneError(f"{path}: empty file")
    lines = text.split("\n")
    ends_with_newline = lines[-1] == ""
    if ends_with_newline:
        lines = lines[:-1]
    option = None
    rows = []
    for n, raw in enumerate(lines, start=1):
        where = f"{path}:{n}"
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if option is not None:
                raise TouchstoneError(f"{where}: a second option line")
            option = _parse_option_line(line, where)
            continue
        if option is None:
            raise TouchstoneError(f"{where}: data before the option line ('# Hz S RI R 50')")
        fields = line.split()
        if len(fields) != 9:
            raise TouchstoneError(f"{where}: {len(fields)} numbers in a row, a two-port row has 9")
        try:
            numbers = [float(x) for x in fields]
        except ValueError:
            bad = next(x for x in fields if not _is_number(x))
            raise TouchstoneError(f"{where}: {bad!r} is not a number")
        if not all(np.isfinite(numbers)):
            raise TouchstoneError(f"{where}: NaN or infinity in a row")
        if n == len(lines) and not ends_with_newline:
            raise TouchstoneError(f"{where}: the last row has no line end; the file was cut mid-row")
        rows.append(numbers)
    if option is None:
        raise TouchstoneError(f"{path}: no option line ('# Hz S RI R 50')")
    if not rows:
        raise TouchstoneError(f"{path}: no data rows")
    scale, fmt, file_z0 = option
    if abs(file_z0 - z0) > 1e-9 * z0:
        raise TouchstoneError(f"{path}: reference impedance {file_z0:g} ohm, expected {z0:g} ohm")
    data = np.array(rows)
    f = data[:, 0] * scale
    bad = np.nonzero(np.diff(f) <= 0)[0]
    if len(bad):
        raise TouchstoneError(f"{path}: frequency {data[bad[0] + 1, 0]:g} does not increase "
                              f"over {data[bad[0], 0]:g} (a noise block or a mixed sweep)")
    pairs = [[_pair_to_complex(r[k], r[k + 1], fmt) for k in (1, 3, 5, 7)] for r in rows]
    p = np.array(pairs)  # columns S11 S21 S12 S22
    s = np.empty((len(f), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = p[:, 0], p[:, 1], p[:, 2], p[:, 3]
    tol = 1e-9 * max(abs(f[-1]), 1.0)
    if fmin is not None and f[0] > fmin + tol:
        raise TouchstoneError(f"{path}: the sweep starts at {f[0]:g} Hz, above the required {fmin:g} Hz")
    if fmax is not None and f[-1] < fmax - tol:
        raise TouchstoneError(f"{path}: the sweep stops at {f[-1]:g} Hz, short of the required "
                              f"{fmax:g} Hz (a file cut mid-sweep?)")
    return Network(f, s, file_z0)


def _is_number(x):
    try:
        float(x)
        return True
    except ValueError:
        return False


def write(path, f, s, z0=50.0, title=""):
    """Write a two-port Touchstone v1 file in RI format, Hz, as ngspice's wrs2p does."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.shape != (len(f), 2, 2):
        raise TouchstoneError(f"write: S of shape {s.shape} for {len(f)} frequencies")
    out = ["!2-port S-parameter file"]
    if title:
        out.append(f"!Title: {title}")
    out.append(f"# Hz S RI R {z0:g}")
    out.append("!freq           ReS11          ImS11          ReS21          ImS21"
               "          ReS12          ImS12          ReS22          ImS22")
    for k in range(len(f)):
        vals = [f[k]]
        for i, j in ((0, 0), (1, 0), (0, 1), (1, 1)):
            vals += [s[k, i, j].real, s[k, i, j].imag]
        out.append("  ".join(f"{v: .6e}" for v in vals))
    with open(path, "w", encoding="ascii") as fh:
        fh.write("\n".join(out) + "\n")
