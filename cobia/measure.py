"""Figures of COBIA's benches, printed as 'name = number' lines for the sign-off.

    python3 -m cobia.measure sp [FILE]

sp: reads the two-port S-parameters (Touchstone v1, 50 ohm) that the sp bench
wrote with ngspice's wrs2p; FILE defaults to cobia.s2p in $SIGNOFF_DIR when that
is set (a bench's run folder), else in the current folder. The sweep must cover
1 to 400 GHz; an amplifier whose |S12| exceeds |S21| at 245 GHz is taken as a
file with its ports swapped and refused. Prints

    k_min = least Rollett K over 1..400 GHz (inclusive)
    k_min_ghz = where it occurs
    mu_min = least Edwards-Sinsky mu over 1..400 GHz (inclusive)
    mu_min_ghz = where it occurs

On any error: the reason on stderr, exit status 1, and no figure printed.
"""

import os
import sys

from cobia import rf, touchstone

F_CENTRE = 245e9
BAND = (1e9, 400e9)
DEFAULT_FILE = "cobia.s2p"


def measure_sp(path):
    """Return the sp bench's figures as a list of (name, value)."""
    net = touchstone.read(path, fmin=BAND[0], fmax=BAND[1], z0=50.0)
    rf.check_amplifier(net.f, net.s, F_CENTRE)
    k_min, k_f = rf.worst_min(net.f, rf.rollett_k(net.s), *BAND)
    mu_min, mu_f = rf.worst_min(net.f, rf.mu(net.s), *BAND)
    return [("k_min", k_min), ("k_min_ghz", k_f / 1e9),
            ("mu_min", mu_min), ("mu_min_ghz", mu_f / 1e9)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] != "sp" or len(argv) > 2:
        print("usage: python3 -m cobia.measure sp [FILE]", file=sys.stderr)
        return 1
    if len(argv) == 2:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), DEFAULT_FILE)
    try:
        figures = measure_sp(path)
    except (ValueError, OSError) as e:  # TouchstoneError and RfError are ValueErrors
        print(f"cobia.measure sp: {path}: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
