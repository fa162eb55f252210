"""Touchstone version 1 two-port files (.s2p), as ngspice's wrs2p writes them.

    !2-port S-parameter file
    # Hz S RI R 50
    !freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22
     1.000000e+09  -2.03e-05  0.0  7.08e-01  0.0  7.08e-01  0.0  -2.03e-05  0.0

One row per frequency, nine numbers: the frequency, then S11 S21 S12 S22 (the
version 1 two-port order), each as a pair in the format of the option line:
RI (real, imaginary), MA (magnitude, angle in degrees) or DB (20 log10 of the
magnitude, angle in degrees). Units Hz, kHz, MHz, GHz. '!' starts a comment.
A UTF-8 byte-order mark before the text is skipped.

The S rows may be followed by a noise-parameter block, which starts at the
first row whose frequency is at or below the last S frequency; its rows have
five numbers whatever the option line's format:

    frequency (the option line's unit)  NFmin (dB)  |Gamma_opt|  angle of Gamma_opt (deg)  Rn / z0

read() returns it as Network.noise (a NoiseParams, Rn in ohm), None without one.

read() refuses, with TouchstoneError, anything it can't take whole: an empty
file, a character that is not ASCII (named by its line), a Touchstone 2.0 file
(only version 1 is read), no option line, parameters other than S, a reference
impedance other than the one expected, a row of the wrong length or with a
non-number, NaN or infinity, a last row with no line end (a file cut mid-row),
frequencies that do not strictly increase, and a sweep that does not cover the
band the caller asks for (a file cut mid-sweep). In a noise block it refuses
besides: NFmin below 0 dB, |Gamma_opt| above 1 (or negative), Rn below 0, and
S rows after the block. |Gamma_opt| of 1 is legal: a series resistor's Gamma_opt
is an open (NFmin 0 dB, Rn = R); up to GOPT_TOL over 1 counts as 1, the rounding
of the printed digits.
"""

import numpy as np

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")
GOPT_TOL = 1e-6   # |Gamma_opt| up to 1 + GOPT_TOL is 1: the writer's 7 digits round at 5e-7


class TouchstoneError(ValueError):
    """A Touchstone file that can't be read whole."""


class NoiseParams:
    """Two-port noise parameters over frequency, each an array of M points:
    f (Hz), nfmin_db (minimum noise figure, dB), gopt (complex source reflection
    that gives it, in the network's z0) and rn (noise resistance, ohm).

        F = Fmin + (4 Rn / z0) |Gs - Gopt|^2 / ((1 - |Gs|^2) |1 + Gopt|^2)
    """

    def __init__(self, f, nfmin_db, gopt, rn):
        self.f = np.atleast_1d(np.asarray(f, dtype=float))
        self.nfmin_db = np.atleast_1d(np.asarray(nfmin_db, dtype=float))
        self.gopt = np.atleast_1d(np.asarray(gopt, dtype=complex))
        self.rn = np.atleast_1d(np.asarray(rn, dtype=float))
        self.check()

    def check(self):
        """Raise TouchstoneError unless the parameters are whole and physical."""
        m = len(self.f)
        if m == 0 or any(a.shape != (m,) for a in (self.nfmin_db, self.gopt, self.rn)):
            raise TouchstoneError("noise parameters: f, nfmin_db, gopt and rn must be "
                                  "1-D arrays of one length, not empty")
        if not all(np.all(np.isfinite(a)) for a in (self.f, self.nfmin_db, self.gopt, self.rn)):
            raise TouchstoneError("noise parameters: NaN or infinity")
        if np.any(np.diff(self.f) <= 0) or self.f[0] < 0:
            raise TouchstoneError("noise parameters: frequencies must not be negative and must "
                                  "strictly increase")
        if np.any(self.nfmin_db < 0):
            raise TouchstoneError("noise parameters: NFmin below 0 dB")
        if np.any(abs(self.gopt) > 1 + GOPT_TOL):
            raise TouchstoneError("noise parameters: |Gamma_opt| above 1")
        if np.any(self.rn < 0):
            raise TouchstoneError("noise parameters: Rn below 0 ohm")

    def factor(self, gs, z0):
        """Noise factor F (a ratio, not dB) at each point, from a source of reflection gs in z0:
        F = Fmin + (4 Rn / z0) |Gs - Gopt|^2 / ((1 - |Gs|^2) |1 + Gopt|^2).
        Refuses |Gs| of 1 or more (a source with no available power) and a Gamma_opt
        that is a short (|1 + Gopt| = 0: the formula has no value there)."""
        gs = np.asarray(gs, dtype=complex)
        if np.any(abs(gs) >= 1):
            raise TouchstoneError("noise factor: |Gamma_s| of 1 or more")
        if np.any(abs(1 + self.gopt) < GOPT_TOL):
            raise TouchstoneError("noise factor: Gamma_opt is a short (-1)")
        fmin = 10 ** (self.nfmin_db / 10)
        return fmin + (4 * self.rn / z0) * abs(gs - self.gopt) ** 2 / (
            (1 - abs(gs) ** 2) * abs(1 + self.gopt) ** 2)


class Network:
    """A measured or simulated two-port: f in Hz (N,), s (N, 2, 2) with s[:, i, j] = S(i+1)(j+1);
    noise, a NoiseParams or None when the file has no noise block."""

    def __init__(self, f, s, z0=50.0, noise=None):
        self.f = np.asarray(f, dtype=float)
        self.s = np.asarray(s, dtype=complex)
        self.z0 = float(z0)
        self.noise = noise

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


BOM = b"\xef\xbb\xbf"


def _text(path):
    """The file's text, a UTF-8 byte-order mark at its start dropped; every other byte ASCII."""
    with open(path, "rb") as fh:
        raw = fh.read()
    if raw.startswith(BOM):
        raw = raw[len(BOM):]
    for pos, byte in enumerate(b"" if raw.isascii() else raw):
        if byte > 127:
            line = raw.count(b"\n", 0, pos) + 1
            column = pos - (raw.rfind(b"\n", 0, pos) + 1) + 1
            raise TouchstoneError(f"{path}:{line}: not ASCII (byte 0x{byte:02x} in column {column}); "
                                  f"a Touchstone file is ASCII text")
    return raw.decode("ascii").replace("\r\n", "\n").replace("\r", "\n")


def _keyword(line, where):
    """Refuse a Touchstone 2.0 keyword line ('[Version] 2.0', '[Number of Ports] 2', ...)."""
    keyword = line[1:].split("]", 1)[0].strip()
    if keyword.lower() == "version":
        version = line.split("]", 1)[1].strip() if "]" in line else ""
        raise TouchstoneError(f"{where}: a Touchstone {version or '2.0'} file ({line!r}); "
                              f"only version 1 is read")
    raise TouchstoneError(f"{where}: the Touchstone 2.0 keyword [{keyword}]; only version 1 is read")


def _numbers(fields, where):
    try:
        numbers = [float(x) for x in fields]
    except ValueError:
        bad = next(x for x in fields if not _is_number(x))
        raise TouchstoneError(f"{where}: {bad!r} is not a number")
    if not all(np.isfinite(numbers)):
        raise TouchstoneError(f"{where}: NaN or infinity in a row")
    return numbers


def _check_noise_row(numbers, previous, where):
    """Refuse a noise row that is not physical or does not follow the one before it."""
    f, nfmin, mag, _, rn = numbers
    if previous is not None and f <= previous:
        raise TouchstoneError(f"{where}: noise frequency {f:g} does not increase over {previous:g}")
    if nfmin < 0:
        raise TouchstoneError(f"{where}: NFmin {nfmin:g} dB is below 0 dB")
    if mag < 0:
        raise TouchstoneError(f"{where}: |Gamma_opt| {mag:g} is negative, not a magnitude")
    if mag > 1 + GOPT_TOL:
        raise TouchstoneError(f"{where}: |Gamma_opt| {mag:g} is above 1")
    if rn < 0:
        raise TouchstoneError(f"{where}: Rn/z0 {rn:g} is below 0")


def read(path, fmin=None, fmax=None, z0=50.0):
    """Read a two-port Touchstone v1 file; return a Network with f in Hz.

    fmin, fmax (Hz): the band the caller needs; the S sweep must reach both.
    z0: the reference impedance the file must state.
    """
    text = _text(path)
    if not text.strip():
        raise TouchstoneError(f"{path}: empty file")
    lines = text.split("\n")
    ends_with_newline = lines[-1] == ""
    if ends_with_newline:
        lines = lines[:-1]
    option = None
    rows = []    # S rows, 9 numbers
    noise = []   # noise rows, 5 numbers
    for n, raw in enumerate(lines, start=1):
        where = f"{path}:{n}"
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("["):
            _keyword(line, where)
        if line.startswith("#"):
            if option is not None:
                raise TouchstoneError(f"{where}: a second option line")
            option = _parse_option_line(line, where)
            continue
        if option is None:
            raise TouchstoneError(f"{where}: data before the option line ('# Hz S RI R 50')")
        fields = line.split()
        if n == len(lines) and not ends_with_newline:
            raise TouchstoneError(f"{where}: {len(fields)} numbers in a row with no line end; "
                                  f"the file was cut mid-row")
        if noise:
            if len(fields) == 9:
                raise TouchstoneError(f"{where}: an S row (9 numbers) after the noise block, "
                                      f"which must come last")
            if len(fields) != 5:
                raise TouchstoneError(f"{where}: {len(fields)} numbers in a noise row, "
                                      f"a noise row has 5")
        elif len(fields) not in (9, 5):
            raise TouchstoneError(f"{where}: {len(fields)} numbers in a row, a two-port row has 9")
        numbers = _numbers(fields, where)
        if len(fields) == 9:
            rows.append(numbers)
            continue
        if not noise:  # 5 numbers: the start of the noise block only below the last S frequency
            if not rows:
                raise TouchstoneError(f"{where}: 5 numbers in a row before any S row; "
                                      f"a two-port row has 9")
            if numbers[0] > rows[-1][0]:
                raise TouchstoneError(f"{where}: 5 numbers in a row, a two-port row has 9 (a noise "
                                      f"block starts at or below the last S frequency, "
                                      f"{rows[-1][0]:g}, not at {numbers[0]:g})")
        _check_noise_row(numbers, noise[-1][0] if noise else None, where)
        noise.append(numbers)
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
                              f"over {data[bad[0], 0]:g} (two sweeps in one file?)")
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
    params = None
    if noise:
        nd = np.array(noise)
        try:
            params = NoiseParams(nd[:, 0] * scale, nd[:, 1],
                                 nd[:, 2] * np.exp(1j * np.deg2rad(nd[:, 3])), nd[:, 4] * file_z0)
        except TouchstoneError as e:
            raise TouchstoneError(f"{path}: {e}")
    return Network(f, s, file_z0, params)


def _is_number(x):
    try:
        float(x)
        return True
    except ValueError:
        return False


def write(path, f, s, z0=50.0, title="", noise=None):
    """Write a two-port Touchstone v1 file in RI format, Hz, as ngspice's wrs2p does.

    noise: a NoiseParams, written after the S rows as the version 1 noise block
    (Rn normalised to z0); its first frequency must be at or below the last S
    frequency, which is how a reader finds where the block starts.
    """
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.shape != (len(f), 2, 2):
        raise TouchstoneError(f"write: S of shape {s.shape} for {len(f)} frequencies")
    if noise is not None:
        noise.check()
        if len(f) == 0 or noise.f[0] > f[-1]:
            raise TouchstoneError("write: the noise block must start at or below the last S "
                                  "frequency, or a reader takes it for S rows")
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
    if noise is not None:
        out.append("!freq           NFmin(dB)      |Gopt|         ang(Gopt)      Rn/z0")
        for k in range(len(noise.f)):
            vals = [noise.f[k], noise.nfmin_db[k], abs(noise.gopt[k]),
                    np.degrees(np.angle(noise.gopt[k])), noise.rn[k] / z0]
            out.append("  ".join(f"{v: .6e}" for v in vals))
    with open(path, "w", encoding="ascii") as fh:
        fh.write("\n".join(out) + "\n")
