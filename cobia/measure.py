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


def post_main(prog, verb, default_file, measure, errors, argv=None):
    """A bench's post step: `python3 -m PROG VERB [FILE]`, FILE defaulting to
    default_file in $SIGNOFF_DIR.  measure(path) returns (figures, words): figures
    printed as 'name = number', words (a line, or None) before them.  Exits 1, saying
    why, on a wrong call or any of errors."""
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] != verb or len(argv) > 2:
        print(f"usage: python3 -m {prog} {verb} [FILE]", file=sys.stderr)
        return 1
    if len(argv) == 2:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), default_file)
    try:
        figures, words = measure(path)
    except errors as e:
        print(f"{prog} {verb}: {path}: {e}", file=sys.stderr)
        return 1
    if words:
        print(words)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    # TouchstoneError and RfError are ValueErrors
    return post_main("cobia.measure", "sp", DEFAULT_FILE, lambda path: (measure_sp(path), None),
                     (ValueError, OSError), argv)


if __name__ == "__main__":
    sys.exit(main())
