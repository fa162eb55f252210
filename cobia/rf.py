"""Two-port RF figures of COBIA: stability, gain, transit frequencies, bandwidth.

Conventions
-----------
A two-port matrix is a numpy array of shape (2, 2), or (N, 2, 2) for N
frequencies, indexed [i, j] for parameter (i+1, j+1):

    S[..., 0, 0] = S11   S[..., 0, 1] = S12
    S[..., 1, 0] = S21   S[..., 1, 1] = S22

Frequencies are in Hz. All ports share one real reference impedance z0
(50 ohm unless told). Every function raises RfError on input it cannot judge
(a NaN, an empty band, a curve that never reaches the asked level): a figure
that can't be measured is never returned as a number. Two functions work point
by point over arrays and give NaN there instead: rollett_k where K has no limit,
and mason_u_from_y (and _from_s) where U is 0/0; worst_min and fmax_from_u
refuse a NaN.
"""

import numpy as np


class RfError(ValueError):
    """A figure that can't be measured from the data given."""


def _as_2port(m):
    m = np.asarray(m, dtype=complex)
    if m.shape[-2:] != (2, 2):
        raise RfError(f"expected a 2-port matrix of shape (..., 2, 2), got {m.shape}")
    if not np.all(np.isfinite(m)):
        raise RfError("a 2-port matrix holds NaN or infinity")
    return m


def _parts(m):
    m = _as_2port(m)
    return m[..., 0, 0], m[..., 0, 1], m[..., 1, 0], m[..., 1, 1]


# --- Stability ---------------------------------------------------------------

def delta(s):
    """Determinant of S: Delta = S11 S22 - S12 S21."""
    s11, s12, s21, s22 = _parts(s)
    return s11 * s22 - s12 * s21


def rollett_k(s):
    """Rollett K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|).

    At a unilateral point (S12 S21 = 0) K is its limit there: Delta -> S11 S22, so
    the numerator -> (1 - |S11|^2) (1 - |S22|^2) and K -> that numerator's sign
    times infinity: +inf with both |S11| and |S22| below 1 (or both above, where
    |Delta| > 1 marks the point unstable), -inf with one of them above 1, the
    worst K there is. With |S11| or |S22| exactly 1 the limit depends on the way
    S12 S21 goes to zero: K is NaN there, which worst_min refuses.
    """
    s11, s12, s21, s22 = _parts(s)
    d = delta(s)
    num = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2
    den = 2 * abs(s12 * s21)
    sign = np.sign(1 - abs(s11) ** 2) * np.sign(1 - abs(s22) ** 2)
    limit = np.where(sign > 0, np.inf, np.where(sign < 0, -np.inf, np.nan))
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(den > 0, num / np.where(den > 0, den, 1), limit)


def mu(s):
    """Edwards-Sinsky mu (port 1) = (1 - |S11|^2) / (|S22 - conj(S11) Delta| + |S12 S21|).

    mu > 1 alone is necessary and sufficient for unconditional stability.
    """
    s11, s12, s21, s22 = _parts(s)
    d = delta(s)
    return (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * d) + abs(s12 * s21))


def mu_prime(s):
    """Edwards-Sinsky mu' (port 2) = (1 - |S22|^2) / (|S11 - conj(S22) Delta| + |S12 S21|)."""
    s11, s12, s21, s22 = _parts(s)
    d = delta(s)
    return (1 - abs(s22) ** 2) / (abs(s11 - np.conj(s22) * d) + abs(s12 * s21))


# --- Conversions (equal real reference impedance z0 at both ports) -------------

def _eye_like(m):
    return np.broadcast_to(np.eye(2, dtype=complex), m.shape)


def s_to_z(s, z0=50.0):
    """Z = z0 (I + S) (I - S)^-1."""
    s = _as_2port(s)
    i = _eye_like(s)
    return z0 * (i + s) @ np.linalg.inv(i - s)


def z_to_s(z, z0=50.0):
    """S = (Z - z0 I) (Z + z0 I)^-1."""
    z = _as_2port(z)
    i = _eye_like(z)
    return (z - z0 * i) @ np.linalg.inv(z + z0 * i)


def s_to_y(s, z0=50.0):
    """Y = (1/z0) (I - S) (I + S)^-1."""
    s = _as_2port(s)
    i = _eye_like(s)
    return (i - s) @ np.linalg.inv(i + s) / z0


def y_to_s(y, z0=50.0):
    """S = (I - z0 Y) (I + z0 Y)^-1."""
    y = _as_2port(y)
    i = _eye_like(y)
    return (i - z0 * y) @ np.linalg.inv(i + z0 * y)


# --- Gain and transit frequencies ---------------------------------------------

U_RTOL = 1e-9  # relative tolerance below which a part of U counts as zero


def mason_u_from_y(y):
    """Mason's unilateral gain U = |y21 - y12|^2 / (4 (g11 g22 - g12 g21)), g = Re y.

    Point by point over arrays. Where the quotient is no number, U is its limit
    or NaN:

    - a reciprocal two-port, |y21 - y12| zero within U_RTOL of max(|y21|, |y12|),
      that is not lossless (some g not zero within U_RTOL of the largest |y|):
      U = 0 exactly. No lossless reciprocal embedding makes it unilateral with
      gain; a matched attenuator is one, and a series resistor, whose
      denominator is 0 as well (g11 g22 = g12 g21 = g^2), is another.
    - a lossless reciprocal two-port (a line, a series reactance: every g zero
      within U_RTOL): U is 0/0, NaN. The conversion from S leaves rounding noise
      in both parts that would otherwise come out as a number.
    - a non-reciprocal two-port whose denominator is zero within U_RTOL of the
      larger of its two products |g11 g22|, |g12 g21| (the products cancel):
      NaN.

    NaN, not an error, so that one such point of a sweep spoils only the figures
    taken from it: fmax_from_u and worst_min refuse it, and so does any dB of it.
    A negative U (negative denominator) marks a two-port that can be unstable.
    """
    y = _as_2port(y)
    y11, y12, y21, y22 = _parts(y)
    g11, g12, g21, g22 = y11.real, y12.real, y21.real, y22.real
    num = abs(y21 - y12) ** 2
    den = 4 * (g11 * g22 - g12 * g21)
    y_max = np.max(abs(y), axis=(-2, -1))
    g_max = np.max(abs(y.real), axis=(-2, -1))
    reciprocal = abs(y21 - y12) <= U_RTOL * np.maximum(abs(y21), abs(y12))
    lossless = g_max <= U_RTOL * y_max
    no_den = abs(den) <= 4 * U_RTOL * np.maximum(abs(g11 * g22), abs(g12 * g21))
    with np.errstate(divide="ignore", invalid="ignore"):
        u = num / np.where(no_den, 1, den)
    return np.where(reciprocal, np.where(lossless, np.nan, 0.0), np.where(no_den, np.nan, u))


def mason_u_from_s(s, z0=50.0):
    """Mason's U from S, through Y = s_to_y(S) (U is invariant to the reference); NaN as there."""
    return mason_u_from_y(s_to_y(s, z0))


def msg(s):
    """Maximum stable gain MSG = |S21| / |S12|: the gain figure of a two-port with K < 1."""
    _, s12, s21, _ = _parts(s)
    if np.any(s12 == 0):
        raise RfError("MSG: S12 is zero (a unilateral two-port has no stability limit)")
    return abs(s21) / abs(s12)


def unconditionally_stable(s):
    """Rollett's condition: K > 1 and |Delta| < 1."""
    return (rollett_k(s) > 1) & (abs(delta(s)) < 1)


def mag(s):
    """Maximum available gain of an unconditionally stable two-port (both ports conjugate-matched).

        MAG = |S21 / S12| (K - sqrt(K^2 - 1))
            = 2 |S21|^2 / (N + sqrt(N^2 - 4 |S12 S21|^2)),  N = 1 - |S11|^2 - |S22|^2 + |Delta|^2

    The second form (N = 2 K |S12 S21|) holds at S12 = 0 too, where it is the unilateral
    |S21|^2 / ((1 - |S11|^2) (1 - |S22|^2)). Raises RfError where K <= 1 or |Delta| >= 1.
    """
    s11, s12, s21, s22 = _parts(s)
    if not np.all(unconditionally_stable(s)):
        raise RfError("MAG: the two-port is not unconditionally stable (K <= 1 or |Delta| >= 1)")
    n = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta(s)) ** 2
    return 2 * abs(s21) ** 2 / (n + np.sqrt(n ** 2 - 4 * abs(s12 * s21) ** 2))


def max_gain(s):
    """MAG where the two-port is unconditionally stable, MSG elsewhere; and which it is.

    Returns (gain, is_mag): is_mag is True where the gain is MAG (K > 1, |Delta| < 1),
    False where it is MSG = |S21 / S12|, a figure no stable match reaches unaided.
    """
    s = _as_2port(s)
    flat = s.reshape(-1, 2, 2)
    stable = unconditionally_stable(flat)
    gain = np.empty(len(flat))
    if np.any(stable):
        gain[stable] = mag(flat[stable])
    if np.any(~stable):
        gain[~stable] = msg(flat[~stable])
    shape = s.shape[:-2]
    return gain.reshape(shape), stable.reshape(shape)


def y_swap_common(y):
    """The Y two-port of the same three-terminal device with port 1's terminal and the
    common terminal exchanged: common emitter (port 1 base, port 2 collector, emitter
    common) <-> common base (port 1 emitter, port 2 collector, base common).

    From the indefinite admittance matrix, whose rows and columns sum to zero:
        Y11' = Y11 + Y12 + Y21 + Y22    Y12' = -(Y12 + Y22)
        Y21' = -(Y21 + Y22)             Y22' = Y22
    It is its own inverse. A fourth terminal (the substrate) goes with the common
    terminal of the connection it was simulated in, and stays on that terminal.
    """
    y11, y12, y21, y22 = _parts(y)
    out = np.empty(np.shape(y), dtype=complex)
    out[..., 0, 0] = y11 + y12 + y21 + y22
    out[..., 0, 1] = -(y12 + y22)
    out[..., 1, 0] = -(y21 + y22)
    out[..., 1, 1] = y22
    return out


def h21_from_y(y):
    """Short-circuit current gain h21 = Y21 / Y11."""
    y11, _, y21, _ = _parts(y)
    if np.any(y11 == 0):
        raise RfError("h21: Y11 is zero")
    return y21 / y11


def _slope_db_per_decade(f, mag, i):
    """Local slope of 20 log10 |mag| against log10 f at index i (centred where possible)."""
    lo, hi = max(i - 1, 0), min(i + 1, len(f) - 1)
    if lo == hi:
        raise RfError("one frequency point has no slope")
    return 20 * np.log10(mag[hi] / mag[lo]) / np.log10(f[hi] / f[lo])


def ft_from_h21(f, h21, f_on_slope=None, slope_tolerance_db=4.0):
    """Transit frequency fT from h21.

    With f_on_slope: fT = |h21(f)| x f at that frequency, which must lie on the
    -20 dB/decade slope (local slope within slope_tolerance_db of -20).
    Without it: the frequency where |h21| = 1 (0 dB), interpolated in log-log
    within the data; if |h21| stays above 1, the product |h21| x f at the highest
    frequency that lies on the -20 dB/decade slope (the 0 dB crossing
    extrapolated along that slope).
    """
    f = np.asarray(f, dtype=float)
    mag = np.abs(np.asarray(h21, dtype=complex))
    if f.ndim != 1 or f.shape != mag.shape or len(f) < 2:
        raise RfError("fT: need matching 1-D frequency and h21 arrays of two points or more")
    if not (np.all(np.isfinite(mag)) and np.all(np.diff(f) > 0) and f[0] > 0):
        raise RfError("fT: frequencies must be positive and increasing, h21 finite")
    if f_on_slope is not None:
        i = int(np.argmin(abs(f - f_on_slope)))
        if abs(f[i] - f_on_slope) > 1e-9 * f_on_slope:
            raise RfError(f"fT: {f_on_slope:g} Hz is not a frequency of the data")
        slope = _slope_db_per_decade(f, mag, i)
        if abs(slope + 20) > slope_tolerance_db:
            raise RfError(f"fT: h21 falls {slope:.1f} dB/decade at {f[i]:g} Hz, not -20")
        return mag[i] * f[i]
    below = np.nonzero(mag <= 1)[0]
    if len(below):
        j = below[0]
        if j == 0:
            raise RfError("fT: |h21| is at or below 1 at the lowest frequency")
        # log-log interpolation between j-1 (above 1) and j (at or below 1)
        lf = np.log(f[j - 1 : j + 1])
        lm = np.log(mag[j - 1 : j + 1])
        return float(np.exp(lf[0] + (0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])))
    for i in range(len(f) - 1, -1, -1):
        if abs(_slope_db_per_decade(f, mag, i) + 20) <= slope_tolerance_db:
            return float(mag[i] * f[i])
    raise RfError("fT: |h21| never reaches 1 and has no -20 dB/decade slope in the data")


def fmax_from_u(f, u):
    """Maximum oscillation frequency fmax = sqrt(U) x f (U falls 20 dB/decade)."""
    u = np.asarray(u, dtype=float)
    if np.any(~np.isfinite(u)) or np.any(u <= 0):
        raise RfError("fmax: U must be finite and positive")
    return np.sqrt(u) * np.asarray(f, dtype=float)


# --- Band figures --------------------------------------------------------------

def _band_index(f, fmin, fmax):
    f = np.asarray(f, dtype=float)
    tol = 1e-9 * max(abs(fmin), abs(fmax), 1.0)
    idx = np.nonzero((f >= fmin - tol) & (f <= fmax + tol))[0]
    if len(idx) == 0:
        raise RfError(f"no frequency point in {fmin:g} .. {fmax:g} Hz")
    return idx


def worst_min(f, values, fmin, fmax):
    """Least value over fmin..fmax inclusive, and the frequency where it occurs.

    Returns (value, frequency). -inf is a value, the worst there is (a Rollett K
    at a unilateral point with |S11| or |S22| above 1), and is returned. Raises
    RfError on NaN in the band, an empty band, or a least value of +inf (no
    finite value in the band).
    """
    f = np.asarray(f, dtype=float)
    v = np.asarray(values, dtype=float)
    if f.shape != v.shape:
        raise RfError("worst_min: frequency and value arrays differ in length")
    idx = _band_index(f, fmin, fmax)
    vb = v[idx]
    if np.any(np.isnan(vb)):
        raise RfError("worst_min: NaN in the band")
    k = idx[int(np.argmin(vb))]
    if v[k] == np.inf:
        raise RfError("worst_min: no finite value in the band")
    return float(v[k]), float(f[k])


def worst_max(f, values, fmin, fmax):
    """Greatest value over fmin..fmax inclusive, and the frequency where it occurs.

    Raises RfError on NaN in the band, an empty band, or an infinite greatest value.
    """
    value, freq = worst_min(f, -np.asarray(values, dtype=float), fmin, fmax)
    if not np.isfinite(value):
        raise RfError("worst_max: the greatest value in the band is infinite")
    return -value, freq


def _crossing(f, g_db, i_in, i_out, level):
    """Frequency where g_db crosses level between neighbouring points i_in and i_out."""
    g1, g2 = g_db[i_in], g_db[i_out]
    return float(f[i_in] + (level - g1) * (f[i_out] - f[i_in]) / (g2 - g1))


def bandwidth_3db(f, s21, f0):
    """3-dB bandwidth around the centre frequency f0.

    The peak is the local maximum of |S21|^2 reached by climbing from f0; the
    edges are where |S21|^2 first falls 3 dB below that peak on each side
    (linear interpolation in dB). Returns (f_low, f_high). Raises RfError when
    the curve does not fall 3 dB inside the data on either side, or when f0
    lies outside the band so found.
    """
    f = np.asarray(f, dtype=float)
    g = 20 * np.log10(np.abs(np.asarray(s21, dtype=complex)))
    if f.shape != g.shape or len(f) < 3 or np.any(~np.isfinite(g)):
        raise RfError("bandwidth: need matching finite arrays of three points or more")
    if not f[0] <= f0 <= f[-1]:
        raise RfError(f"bandwidth: centre {f0:g} Hz outside the data")
    i = int(np.argmin(abs(f - f0)))
    while True:  # climb to the local peak
        if i + 1 < len(g) and g[i + 1] > g[i]:
            i += 1
        elif i > 0 and g[i - 1] > g[i]:
            i -= 1
        else:
            break
    level = g[i] - 3.0
    hi = i
    while hi < len(g) and g[hi] >= level:
        hi += 1
    lo = i
    while lo >= 0 and g[lo] >= level:
        lo -= 1
    if hi == len(g) or lo < 0:
        raise RfError("bandwidth: |S21|^2 does not fall 3 dB below its peak inside the data")
    f_low = _crossing(f, g, lo + 1, lo, level)
    f_high = _crossing(f, g, hi - 1, hi, level)
    if not f_low <= f0 <= f_high:
        raise RfError(f"bandwidth: centre {f0:g} Hz lies outside the 3-dB band "
                      f"{f_low:g} .. {f_high:g} Hz of the nearest peak")
    return f_low, f_high


def at_frequency(f, values, f0):
    """Value at f0, interpolated linearly between the neighbouring points (complex allowed)."""
    f = np.asarray(f, dtype=float)
    v = np.asarray(values)
    if not f[0] <= f0 <= f[-1]:
        raise RfError(f"{f0:g} Hz lies outside the data {f[0]:g} .. {f[-1]:g} Hz")
    j = int(np.searchsorted(f, f0))
    if f[j] == f0:
        return v[j]
    t = (f0 - f[j - 1]) / (f[j] - f[j - 1])
    return v[j - 1] + t * (v[j] - v[j - 1])


def check_amplifier(f, s, f0):
    """Refuse an amplifier whose ports look swapped: |S12| > |S21| at f0."""
    s = _as_2port(s)
    s21 = abs(at_frequency(f, s[:, 1, 0], f0))
    s12 = abs(at_frequency(f, s[:, 0, 1], f0))
    if s12 > s21:
        raise RfError(f"ports swapped: |S12| = {s12:.4g} exceeds |S21| = {s21:.4g} "
                      f"at {f0 / 1e9:g} GHz")
