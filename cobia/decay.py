"""The kick bench's decay figure: the damping of the least damped mode.

    python3 -m cobia.decay kick [FILE]

kick: reads the kicked responses that the kick bench (benches/kick.sp) wrote with
wrdata, FILE defaulting to kick.txt in $SIGNOFF_DIR when that is set (a bench's
run folder), else in the current folder: a header line (time, then the five
watched nodes c1 c2 c3 c4 rfout) and one row of numbers a time point.  The
deck's four kicks start at ta = 0.25 ns + (m - 1) x 2.5 ns; the run ends at
10.25 ns.  For each kick:

  1. each node's response is its voltage less its value just before the kick,
     on the deck's own 0.5 ps grid, from ta + 5 ps (the 1.2 ps pulse is over)
     for 200 ps, through a linear-phase low-pass (500 GHz, 41 taps), which keeps
     every mode and drops the solver's rings near its 1 THz Nyquist frequency.
     Its floor is its peak-to-peak over ta + 2.0 to 2.5 ns (ring_ratio's last
     window).  A response counts when its peak-to-peak in the window is at
     least WELL_ABOVE (100) times its floor, or when its floor is the larger (a
     growing ring); at tt, lb_scale 1.4, the twenty stand 62 to 49,000 times
     over their floors, and only c1 after the first kick is left out;
  2. the counted responses, each scaled to its peak, are fitted together by a
     sum of damped complex exponentials, one set of poles for all (the
     circuit's modes are the same in every response; Hua and Sarkar's matrix
     pencil on the stacked Hankel matrices): the model order is the number of
     singular values above 1e-3 of the largest;
  3. each pole z of the fit is a mode of the circuit as the solver integrated
     it.  Trapezoidal integration at a fixed step h maps a circuit's mode s to
     z = (1 + s h/2) / (1 - s h/2); the inverse, s = (2/h)(z - 1)/(z + 1),
     gives the circuit's own mode (read straight from ln z / h, zeta would read
     9 % low at 245 GHz).  Its damping ratio is zeta = -Re s / |s|, its
     frequency Im s / 2 pi;
  4. a mode counts when it oscillates (from two cycles in the window, and at
     least 10 GHz, to F_HIGH, 450 GHz: above the transistors' fmax no mode has
     gain, and trapezoidal integration leaves the lumped lines' own section
     resonances, several THz, undamped) and its amplitude is at least 1 % of
     the peak of some response (a smaller term is the fit's own).

The modes of the four kicks are then merged where their frequencies agree
within 3 % (one mode seen after several kicks), each with its least zeta.
Prints zeta_min (the least zeta of any counted mode; negative for a growing
one), zeta_min_ghz (its frequency), zeta_min_tau_ps (its decay time constant
1/(-Re s), ps; printed only when it decays), zeta_e1 .. zeta_e4 (the least
after each kick), zeta_2nd, zeta_2nd_ghz, zeta_3rd, zeta_3rd_ghz (the next two
distinct modes), and a line naming the response where the least damped mode is
strongest.  The least damped mode need not be the one that base inductance
moves: at fast_cold a mode near 128 GHz, strongest at c4 and rfout, reads
zeta 0.047 at lb_scale 1.4, 2.0 and 2.6 alike, while the mode near 300 GHz
reads 0.066, 0.047 and 0.034 (K -3.6 at 2.6); the listed modes show both.

H. Hua and T. K. Sarkar, "Matrix pencil method for estimating parameters of
exponentially damped/undamped sinusoids in noise", IEEE Transactions on
Acoustics, Speech and Signal Processing, vol. 38, no. 5, May 1990.

On any error (a missing or garbled file, a transient cut short, a response
whose fit misses it by more than FIT_TOL, no counted mode at all): the reason on
stderr, exit status 1, and no figure printed.
"""

import os
import sys

# one thread for the linear algebra: the machine's cores are the simulations'
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402  (after the thread count is set)

from cobia import measure  # noqa: E402

DEFAULT_FILE = "kick.txt"
NODES = ["c1", "c2", "c3", "c4", "rfout"]
HEADER = ["time", "v(xdut.xch.c1)", "v(xdut.xch.c2)", "v(xdut.xch.c3)", "v(xdut.xch.c4)",
          "v(rfout)"]
KICKS = [0.25e-9 + m * 2.5e-9 for m in range(4)]   # s, each kick's start (benches/kick.sp)
T_END = 10.25e-9                # s, the transient's end
STEP = 0.5e-12                  # s, the deck's time step, and the fit's grid
START = 5e-12                   # s after a kick: the fit's window starts
WINDOW = 200e-12                # s, the fit's window
BASE = (-20e-12, -1e-12)        # s about a kick: the node's value before it
FLOOR = (2.0e-9, 2.5e-9)        # s after a kick: the floor's window (ring_ratio's last)
WELL_ABOVE = 100.0              # a response counts when its pp is this x its floor's
TAPS = 41                       # the low-pass filter's length
F_CUT = 500e9                   # Hz, its cut-off
SV_REL = 1e-3                   # model order: singular values above this x the largest
F_LOW = 10e9                    # Hz, the lowest counted mode (and two cycles in the window)
F_HIGH = 450e9                  # Hz, the highest counted mode
AMP_MIN = 0.01                  # a counted mode's amplitude in some response, x its peak
FIT_TOL = 0.02                  # the fit's RMS error in any response, x its peak
SAME_MODE = 0.03                # modes of two kicks within this share in frequency are one
LISTED = 3                      # the least damped distinct modes printed


class DecayError(ValueError):
    """A decay figure that can't be measured from the data given."""


# --- The fit ---------------------------------------------------------------------

def lowpass(y, h=STEP):
    """y through a linear-phase FIR low-pass (windowed sinc, Blackman, TAPS long, cut-off
    F_CUT), its valid part only: TAPS - 1 samples shorter.  A sum of modes stays a sum of
    the same modes; the rings near the solver's Nyquist frequency (1 THz) fall away."""
    n = np.arange(TAPS) - (TAPS - 1) / 2
    taps = 2 * F_CUT * h * np.sinc(2 * F_CUT * h * n) * np.blackman(TAPS)
    return np.convolve(np.asarray(y, dtype=float), taps / taps.sum(), mode="valid")


def pencil(channels, h, sv_rel=SV_REL):
    """Fit each row y_c of channels by y_c[k] = sum_i R[i, c] z_i^k (k = 0 .. N-1,
    sampled every h): the multichannel matrix pencil, one set of poles for every row
    (the circuit's modes are the same in every response).  Returns (z, R, fit)."""
    ys = np.atleast_2d(np.asarray(channels, dtype=float))
    n = ys.shape[1]
    if n < 12 or not np.all(np.isfinite(ys)):
        raise DecayError(f"{n} samples, or NaN: nothing to fit")
    ell = n // 3                                     # pencil parameter, N/3
    hankel = np.vstack([np.lib.stride_tricks.sliding_window_view(y, ell + 1) for y in ys])
    _, sv, vh = np.linalg.svd(hankel, full_matrices=False)
    if sv[0] == 0:
        raise DecayError("a response that is zero throughout")
    order = int(np.sum(sv > sv_rel * sv[0]))
    v = vh[:order].conj().T
    z = np.linalg.eigvals(np.linalg.pinv(v[:-1]) @ v[1:])
    vander = z[None, :] ** np.arange(n)[:, None]
    r = np.linalg.lstsq(vander, ys.T.astype(complex), rcond=None)[0]
    return z, r, (vander @ r).real.T


def circuit_modes(z, h):
    """The circuit's modes s from the poles z of a trapezoidal solution at step h."""
    z = np.asarray(z, dtype=complex)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (2 / h) * (z - 1) / (z + 1)


def modes(channels, h, sv_rel=SV_REL):
    """The oscillating modes that count in one or more responses (rows of channels,
    sampled every h from the window's start), fitted together: a list of (zeta, f in
    Hz, amplitude as a share of the peak in the response where it is largest, s, that
    response's row), the least damped first.  Raises DecayError where the fit misses
    a response by more than FIT_TOL of its peak."""
    ys = np.atleast_2d(np.asarray(channels, dtype=float))
    if not np.all(np.isfinite(ys)):
        raise DecayError("NaN or infinity: nothing to fit")
    peaks = np.max(np.abs(ys), axis=1)
    if not np.all(peaks > 0):
        raise DecayError("a response that is zero throughout")
    ys = ys / peaks[:, None]
    z, r, fit = pencil(ys, h, sv_rel)
    err = np.sqrt(np.mean((fit - ys) ** 2, axis=1))
    if not np.all(err <= FIT_TOL):
        raise DecayError(f"the fit misses a response by {np.max(err):.2g} of its peak")
    s = circuit_modes(z, h)
    f_low = max(F_LOW, 2 / (ys.shape[1] * h))
    out = []
    for s_i, r_i in zip(s, r):
        if not np.isfinite(s_i):
            continue
        f = s_i.imag / (2 * np.pi)
        amp = 2 * np.abs(r_i)                        # with its conjugate
        if f_low <= f <= F_HIGH and np.max(amp) >= AMP_MIN:
            out.append((-s_i.real / abs(s_i), f, float(np.max(amp)), s_i, int(np.argmax(amp))))
    return sorted(out, key=lambda m: m[0])


def distinct(found, same=SAME_MODE):
    """Modes [(zeta, f, ...)] merged where their frequencies lie within `same` of each
    other (one mode seen after several kicks): the least damped of each, least first."""
    out = []
    for m in sorted(found, key=lambda m: m[0]):
        if all(abs(m[1] - o[1]) > same * o[1] for o in out):
            out.append(m)
    return out


# --- The kick bench's file -----------------------------------------------------------

def read_kick(path):
    """(t, v) from the kick bench's wrdata file: v of shape (N, 5), one column a node."""
    if not os.path.exists(path):
        raise DecayError(f"{path}: missing (the kick bench wrote no such file)")
    with open(path) as fh:
        lines = fh.read().splitlines()
    if not lines or lines[0].split() != HEADER:
        got = lines[0].split() if lines else []
        raise DecayError(f"{path}: header {got}, not {HEADER}")
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(x) for x in line.split()]
        except ValueError:
            raise DecayError(f"{path}:{n}: not a row of numbers: {line.strip()!r}") from None
        if len(row) != len(HEADER):
            raise DecayError(f"{path}:{n}: {len(row)} columns, not {len(HEADER)}")
        rows.append(row)
    if len(rows) < 3:
        raise DecayError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DecayError(f"{path}: NaN or infinity")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise DecayError(f"{path}: time does not increase")
    if t[-1] < T_END * (1 - 1e-6):
        raise DecayError(f"{path}: the transient stopped at {t[-1]:.4g} s, before {T_END:.4g} s")
    return t, data[:, 1:]


def response(t, v, ta):
    """One node's response to the kick at ta: (y, floor).  y is its voltage less its
    value before the kick, on the fit's grid from ta + START, filtered (lowpass), WINDOW
    long; floor is its peak-to-peak over FLOOR after the kick."""
    def at(a, b):
        return (t >= ta + a) & (t <= ta + b)

    base = v[at(*BASE)]
    tail = v[at(*FLOOR)]
    if len(base) < 2 or len(tail) < 2:
        raise DecayError(f"no samples before the kick at {ta:.4g} s or in its floor window")
    n = int(round(WINDOW / STEP)) + TAPS - 1
    grid = ta + START + STEP * np.arange(n)
    return lowpass(np.interp(grid, t, v) - np.mean(base)), float(np.ptp(tail))


def kick_modes(t, v, ta):
    """The counted modes of the responses to one kick (as modes(), the row an index
    into NODES).  A response that decays into its floor without standing WELL_ABOVE it
    is left out (one that grows past its first window is kept)."""
    rows, used = [], []
    for j in range(len(NODES)):
        y, floor = response(t, v[:, j], ta)
        pp = np.ptp(y)
        if floor < pp < WELL_ABOVE * floor or pp == 0:
            continue
        rows.append(y)
        used.append(j)
    if not rows:
        raise DecayError(f"no response to the kick at {ta:.4g} s stands {WELL_ABOVE:g} "
                         "times over its floor")
    return [m[:4] + (used[m[4]],) for m in modes(np.array(rows), STEP)]


def measure_kick(path):
    """The decay figures of one kick run: a list of (name, value), and a line of words."""
    t, v = read_kick(path)
    found, least = [], []
    for m, ta in enumerate(KICKS, start=1):
        try:
            got = kick_modes(t, v, ta)
        except DecayError as e:
            raise DecayError(f"kick e{m}: {e}") from None
        if not got:
            raise DecayError(f"kick e{m}: no oscillating mode in any response")
        found += [g + (m,) for g in got]
        least.append(got[0][0])
    listed = distinct(found)[:LISTED]
    zeta, f, _, s, node, kick = listed[0]
    out = [("zeta_min", zeta), ("zeta_min_ghz", f / 1e9)]
    if s.real < 0:
        out.append(("zeta_min_tau_ps", -1e12 / s.real))
    out += [(f"zeta_e{k}", z) for k, z in enumerate(least, start=1)]
    for name, mode in zip(("zeta_2nd", "zeta_3rd"), listed[1:]):
        out += [(name, mode[0]), (name + "_ghz", mode[1] / 1e9)]
    words = (f"decay: the least damped mode, {f / 1e9:.4g} GHz, strongest in "
             f"{NODES[node]}'s response to kick e{kick}")
    return out, words


def main(argv=None):
    return measure.post_main("cobia.decay", "kick", DEFAULT_FILE, measure_kick,
                             (DecayError, OSError, np.linalg.LinAlgError), argv)


if __name__ == "__main__":
    sys.exit(main())
