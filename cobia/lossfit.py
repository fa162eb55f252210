"""Foster fit of conductor loss rising as sqrt(f), for spice/lumped.spice.

A series resistance that grows as the square root of frequency (skin effect)
has no SPICE element.  It is built here as r0 + sum_k (R_k || L_k), whose real
part is

    Re Z(f) = r0 + sum_k R_k (f/fc_k)^2 / (1 + (f/fc_k)^2),   L_k = R_k / (2 pi fc_k)

with the corners fc_k fixed and the R_k >= 0 found by non-negative least
squares against sqrt(f/245 GHz) from 1 to 400 GHz (relative error weighted),
then scaled so that Re Z(245 GHz) = 1 exactly.  lumped.spice multiplies the set
by the resistance that gives the stated Q at 245 GHz.

`python3 -m cobia.lossfit` prints the coefficients and the worst error; the
numbers in lumped.spice were typed from its output.
"""
import numpy as np

F0 = 245e9
CORNERS_HZ = (2e9, 10e9, 50e9, 250e9)


def _basis(f, corners):
    x = np.asarray(f)[:, None] / np.asarray(corners)[None, :]
    return np.column_stack([x**2 / (1 + x**2), np.ones(len(f))])


def fit(corners=CORNERS_HZ, fmin=1e9, fmax=400e9, n=300):
    """Return (r0, [R_k]) normalised to Re Z(F0) = 1, and the worst relative error."""
    f = np.logspace(np.log10(fmin), np.log10(fmax), n)
    target = np.sqrt(f / F0)
    a = _basis(f, corners) / target[:, None]
    b = np.ones_like(f)
    active = list(range(a.shape[1]))
    while True:  # Lawson-Hanson in its simplest form: drop the most negative term
        sol, *_ = np.linalg.lstsq(a[:, active], b, rcond=None)
        if (sol >= 0).all():
            break
        active.pop(int(np.argmin(sol)))
    coef = np.zeros(a.shape[1])
    coef[active] = sol
    scale = (_basis([F0], corners) @ coef)[0]
    coef = coef / scale
    re = _basis(f, corners) @ coef
    err = float(np.max(np.abs(re / target - 1)))
    return float(coef[-1]), [float(c) for c in coef[:-1]], err


def impedance(f, r0, rk, corners=CORNERS_HZ):
    """Complex impedance of the fitted network at frequencies f (Hz)."""
    f = np.asarray(f, dtype=float)
    z = np.full(f.shape, r0, dtype=complex)
    for r, fc in zip(rk, corners):
        jx = 1j * f / fc
        z += r * jx / (1 + jx)
    return z


if __name__ == "__main__":
    r0, rk, err = fit()
    print(f"r0 = {r0:.6f}")
    for r, fc in zip(rk, CORNERS_HZ):
        print(f"fc = {fc/1e9:g} GHz  R = {r:.6f}")
    print(f"worst relative error 1 to 400 GHz = {err:.4f}")
