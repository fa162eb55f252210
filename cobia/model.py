"""The cascade model of COBIA: gain and noise of the four blocks, chained.

    python3 -m cobia.model bench        one corner, as the sign-off's command bench

The chain is cut where one block hands its signal to the next (spice/cobia.spice,
cobia_chain): block 1 is the input match and stage 1 (rfin to k1o), blocks 2 and 3
are stages 2 and 3 with their series lines (e2i to k2o, e3i to k3o), block 4 is
stage 4 with the output match (e4i to rfout).

bench (run by `signoff sim signoff/cobia.toml model --corner C`, which sets
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_TEMP,
SIGNOFF_RANGE_HIGH and SIGNOFF_LB_SCALE):

  1. model_chain.sp: cobia_chain with a 50 ohm port on each side of every cut,
     eight in all (rfin, k1o, e2i, k2o, e3i, k3o, e4i, rfout), at the same bias
     as the amplifier; `.sp lin 200 1e9 399e9 1` gives the eight-port Y and the
     noise correlation Cy, which wrdata writes one port row to a file;
  2. model_joined.sp: cobia, the same chain with every cut joined, between two
     ports on the same grid: the transistors' S21 and NF;
  The ports are DC-neutral.  A port whose node has a DC path in the circuit
  (rfin through the input stub, e2i..e4i through the series line to the
  emitter's R_E, rfout through the output stub) reaches it through an ideal
  1 uF series capacitor of the fixture (-j0.16 mohm at 1 GHz): without it the
  port's 50 ohm to 0 V lies across R_E (an emitter sits at 0.1 to 0.2 V) and
  stages 2 to 4 ran 10 % high in the eight-port run (tt: 9.69 mA against
  8.79 mA).  A block needs no operating point of its own and holds at every
  corner and sample; a port taking the node's DC voltage would need the
  joined run's first.  k1o..k3o lie behind the coupling caps and carry no DC;
  a series capacitor there would leave the node floating.  Each run prints
  its four collector currents (the current of XLCn, the collector's only DC
  path) and the bench fails unless each stage's agrees within 1 %.
  3. each block n is the two-port of its own ports in that run: Y_n and Cy_n,
     the 2 x 2 parts of the eight-port's Y and Cy (what ties one block to
     another other than its cut, the vcc rail and the bias ladder, is the
     eight-port's cross terms; the largest, as |S| at 245 GHz, is printed as
     isolation_db);
  4. Hillbrand and Russer's chain: each block's ABCD matrix A_n and its chain
     noise matrix C_A,n = T_n Cy_n T_n^H, with T_n = [[0, B_n], [1, D_n]];
     then, in order,
         A = A_1 A_2 A_3 A_4,
         C_A = C_A,1 + A_1 C_A,2 A_1^H + (A_1 A_2) C_A,3 (A_1 A_2)^H + ...;
     S21 = 2 / (A + B/z0 + C z0 + D) and, with a 50 ohm source Zs,
         F = 1 + z^H C_A z / (4 k T0 Re Zs),  z = [1, conj(Zs)]^T.

H. Hillbrand and P. H. Russer, "An efficient method for computer aided noise
analysis of linear amplifier networks", IEEE Transactions on Circuits and
Systems, vol. 23, no. 4, April 1976 (the correlation matrices and their
transformations, Tables I and II).

Noise convention: ngspice's Cy is the one-sided spectral density of the ports'
short-circuit noise currents, 4 k T Re(Y) for a passive network at temperature
T (A^2/Hz), and ngspice's NF takes the circuit's own temperature as T0; the model
does the same (T0 = SIGNOFF_TEMP), so nf_model_db compares with the sp bench's
nf_db. The Touchstone files' noise parameters are at the standard T0 = 290 K.

Prints ic1_chain_ma..ic4_chain_ma and ic1_joined_ma..ic4_joined_ma (each stage's
collector current in the eight-port run and in the joined one, mA), then, at
245 GHz, high or low range as the run sets:
    s21_model_db, s21_chain_db, s21_error_db (|model - chain|, dB),
    nf_model_db, nf_chain_db, nf_error_db (|model - chain|, dB),
    bw3db_ghz (the model's 3-dB band round 245 GHz),
    k_model_min, mu_model_min (the cascaded two-port, 1 to 400 GHz),
    isolation_db, and for each block n: blockn_s21_db, blockn_nf_db (at 290 K),
    blockn_mu_min (1 to 400 GHz).
Writes cobia_block<n>_<range>_<corner>.s2p in SIGNOFF_DIR: each block's S with its
noise block (Touchstone version 1), which any RF tool reads.
Exits 1, with the reason, when a simulation fails, a result can't be read, or the
eight-port run's bias is not the joined one's (a collector current off by more
than 1 %, or the supply current by more than 0.1 %).
"""

import os
import sys

import numpy as np

from cobia import rf, tables, touchstone
from cobia.tables import TableError

K_BOLTZMANN = 1.380649e-23      # J/K
T_STANDARD = 290.0              # K, the Touchstone noise parameters' T0
Z0 = 50.0                       # ohm, every port
F_CENTRE = 245e9                # Hz
# points, start, stop: every other point of the sp bench's grid, 1, 3, .. 399 GHz (245 GHz
# on it): the eight-port run with noise is the bench's cost, about 150 s at 400 points
SWEEP = (200, 1e9, 399e9)
BAND = (SWEEP[1], SWEEP[2])     # Hz: K and mu judged over the run's grid, 1 to 399 GHz
PORTS = ["rfin", "k1o", "e2i", "k2o", "e3i", "k3o", "e4i", "rfout"]
BLOCKS = [(0, 1), (2, 3), (4, 5), (6, 7)]   # each block's (input, output) port index
BLOCK_NAMES = ["input match and stage 1", "stage 2", "stage 3", "stage 4 and output match"]
# the ports whose node has a DC path in the circuit: each reaches it through DC_BLOCK
DC_PATH_PORTS = ["rfin", "e2i", "e3i", "e4i", "rfout"]
DC_BLOCK = "1u"                 # F, the fixture's series capacitor (-j0.16 mohm at 1 GHz)
STAGES = 4
BIAS_TOL = 0.01                 # each stage's I_C, eight-port run against the joined one
IVDD_TOL = 1e-3                 # the supply current, the same


class ModelError(ValueError):
    """A model figure that can't be made: a failed run or an unreadable result."""


# --- Two-port algebra (Hillbrand and Russer) -----------------------------------

def y_to_abcd(y):
    """ABCD of a two-port from Y: A = -Y22/Y21, B = -1/Y21, C = -det Y/Y21, D = -Y11/Y21."""
    y = np.asarray(y, dtype=complex)
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    if np.any(y21 == 0):
        raise ModelError("Y21 is zero: a block that passes no signal has no chain matrix")
    det = y11 * y22 - y12 * y21
    return np.stack([np.stack([-y22, -np.ones_like(y21)], -1),
                     np.stack([-det, -y11], -1)], -2) / y21[..., None, None]


def abcd_to_s(a, z0=Z0):
    """S of a two-port from ABCD, both ports at z0."""
    a = np.asarray(a, dtype=complex)
    A, B, C, D = a[..., 0, 0], a[..., 0, 1], a[..., 1, 0], a[..., 1, 1]
    den = A + B / z0 + C * z0 + D
    s = np.empty(a.shape, dtype=complex)
    s[..., 0, 0] = (A + B / z0 - C * z0 - D) / den
    s[..., 0, 1] = 2 * (A * D - B * C) / den
    s[..., 1, 0] = 2 / den
    s[..., 1, 1] = (-A + B / z0 - C * z0 + D) / den
    return s


def herm(m):
    """Conjugate transpose of the last two axes."""
    return np.conj(np.swapaxes(m, -1, -2))


def cy_to_ca(a, cy):
    """Chain noise matrix C_A = T Cy T^H, T = [[0, B], [1, D]] (Y to ABCD form)."""
    a = np.asarray(a, dtype=complex)
    t = np.zeros(a.shape, dtype=complex)
    t[..., 0, 1] = a[..., 0, 1]
    t[..., 1, 0] = 1.0
    t[..., 1, 1] = a[..., 1, 1]
    return t @ np.asarray(cy, dtype=complex) @ herm(t)


def cascade(blocks):
    """Chain blocks [(A_n, C_A,n), ...] in order: A = A_1 A_2 ..., C_A = C_A,1 + A_1 C_A,2 A_1^H + ..."""
    if not blocks:
        raise ModelError("no block to chain")
    a, ca = (np.asarray(m, dtype=complex) for m in blocks[0])
    for a_n, ca_n in blocks[1:]:
        ca = ca + a @ np.asarray(ca_n, dtype=complex) @ herm(a)
        a = a @ np.asarray(a_n, dtype=complex)
    return a, ca


def noise_factor(ca, t0, zs=Z0):
    """F = 1 + z^H C_A z / (4 k T0 Re Zs), z = [1, conj(Zs)]^T, from a source Zs at T0."""
    ca = np.asarray(ca, dtype=complex)
    zs = complex(zs)
    quad = (ca[..., 0, 0] + zs * ca[..., 1, 0] + np.conj(zs) * ca[..., 0, 1]
            + abs(zs) ** 2 * ca[..., 1, 1])
    return 1 + quad.real / (4 * K_BOLTZMANN * t0 * zs.real)


def noise_params(ca, t0):
    """Fmin, Yopt and Rn of a chain noise matrix, read at T0:

        C_A = 4 k T0 [[Rn, (Fmin - 1)/2 - Rn Yopt*], [(Fmin - 1)/2 - Rn Yopt, Rn |Yopt|^2]].

    Returns (fmin, yopt, rn) as arrays. Raises ModelError where C_A is not a
    noise matrix (Rn <= 0, or Gopt^2 below zero beyond rounding)."""
    ca = np.asarray(ca, dtype=complex)
    c11, c12, c22 = ca[..., 0, 0].real, ca[..., 0, 1], ca[..., 1, 1].real
    if np.any(c11 <= 0):
        raise ModelError("C_A11 <= 0: no noise voltage, Rn is not positive")
    b_opt = c12.imag / c11
    g2 = c22 / c11 - b_opt ** 2
    if np.any(g2 < -1e-9 * c22 / c11):
        raise ModelError("C_A is not positive semidefinite: Gopt^2 < 0")
    g_opt = np.sqrt(np.maximum(g2, 0.0))
    fmin = 1 + 2 * (c12.real + c11 * g_opt) / (4 * K_BOLTZMANN * t0)
    return fmin, g_opt + 1j * b_opt, c11 / (4 * K_BOLTZMANN * t0)


def ca_from_noise_params(fmin, yopt, rn, t0):
    """The inverse of noise_params: C_A of a two-port with Fmin, Yopt and Rn at T0."""
    fmin, yopt, rn = (np.asarray(x) for x in (fmin, yopt, rn))
    c12 = (fmin - 1) / 2 - rn * np.conj(yopt)
    ca = np.empty(np.shape(fmin) + (2, 2), dtype=complex)
    ca[..., 0, 0] = rn
    ca[..., 0, 1] = c12
    ca[..., 1, 0] = np.conj(c12)
    ca[..., 1, 1] = rn * abs(yopt) ** 2
    return 4 * K_BOLTZMANN * t0 * ca


def db10(x):
    return 10 * np.log10(x)


def db20(x):
    """20 log10 |x|; an exact zero (a block-diagonal n-port's coupling) is -inf dB."""
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(x))


# --- The bench's decks ----------------------------------------------------------

def _head(title, header, netlist_path, root):
    """The decks' common part: signoff's header (models, temperature, and the row's
    range_high and lb_scale) and netlist (cobia_core), the lumped parts and the
    amplifier, and the sp bench's pin drive."""
    inc = [os.path.join(root, p) for p in ("spice/lumped.spice", "spice/cobia_inmatch.spice",
                                           "spice/cobia_outmatch.spice", "spice/cobia.spice",
                                           "benches/drive.inc")]
    # the header last, as signoff places a deck's parameters: its .param lines
    # (range_high, lb_scale, and any design value a sweep sets) override the defaults
    return (f"* {title}\n.include {netlist_path}\n"
            + "".join(f".include {p}\n" for p in inc) + f".include {header}\n"
            + "* the sp bench's pin drive (benches/sp.sp)\n"
            "Vdd vsup 0 {vdd}\nIref vcc iref {iref_a}\nVrange rdrv 0 {range_high*vlogic}\n"
            "XDRV vsup vcc iref rdrv range cobia_drive\n")


def _control(body, chain_path):
    """The decks' control part: the operating point (supply current, each stage's
    collector current: XLCn's, in cobia_chain instance CHAIN_PATH), then sp and BODY."""
    points, start, stop = SWEEP
    ic = ""
    for n in range(1, STAGES + 1):
        # XLCn's inductor current flows from the collector pin cN towards vcc
        ic += (f"let ic{n}_ma = -l.{chain_path}.xlc{n}.l1#branch*1e3\n"
               f"echo \"ic{n}_ma = $&ic{n}_ma\"\n")
    return (".control\nset num_threads=1\nop\nlet ivdd = -i(vdd)\necho \"ivdd = $&ivdd\"\n"
            + ic + f"sp lin {points} {start:g} {stop:g} 1\n" + body + ".endc\n.end\n")


def nodeset(path, top=""):
    """The operating point's first guess, as every bench that takes one gives it: each
    emitter junction and stub end at 0.1 V (I_E x R_E is 0.1 to 0.2 V), each base and
    bank top and the ladder at 1.1 V, each collector, load-line end and vcc at 1.45 V.
    From zero, Newton has converged on false points (doc/failures.md); path is the
    chain's instance path, top the prefix of the pins vcc and iref."""
    guess = [f"v({top}vcc)=1.45", f"v({top}iref)=1.1"]
    for n in range(1, 5):
        guess += [f"v({path}.{node}{n})={v}" for node, v in
                  (("ej", 0.1), ("sg", 0.1), ("b", 1.1), ("bp", 1.1),
                   ("c", 1.45), ("cj", 1.45), ("tj", 1.45))]
    return ".nodeset " + " ".join(guess) + "\n"


def chain_deck(head):
    """cobia_chain with a port on each side of every cut; Y and Cy one port row a file.
    A port on a node with a DC path reaches it through the fixture's DC block CBk."""
    ports = ""
    for k, p in enumerate(PORTS, start=1):
        if p in DC_PATH_PORTS:
            ports += (f"V{k} p{k} 0 dc 0 ac 1 portnum {k} z0 {Z0:g}\n"
                      f"CB{k} p{k} {p} {DC_BLOCK}\n")
        else:
            ports += f"V{k} {p} 0 dc 0 ac 1 portnum {k} z0 {Z0:g}\n"
    n = len(PORTS)
    body = ""
    for i in range(1, n + 1):
        body += f"wrdata y_row{i}.txt " + " ".join(f"Y_{i}_{j}" for j in range(1, n + 1)) + "\n"
        body += f"wrdata cy_row{i}.txt " + " ".join(f"Cy_{i}_{j}" for j in range(1, n + 1)) + "\n"
    return (head + "* the chain, each cut opened onto two 50 ohm ports, each DC-neutral\n" + ports
            + "XCH rfin rfout vcc iref range 0 " + " ".join(PORTS[1:-1]) + " cobia_chain\n"
            + nodeset("xch") + _control(body, "xch"))


def joined_deck(head):
    """cobia (every cut joined) between two ports: the transistors' S and NF."""
    return (head + "* the amplifier as built: every cut joined\n"
            f"V1 rfin 0 dc 0 ac 1 portnum 1 z0 {Z0:g}\n"
            f"V2 rfout 0 dc 0 ac 1 portnum 2 z0 {Z0:g}\n"
            "XDUT rfin rfout vcc iref range 0 cobia\n"
            + nodeset("xdut.xch") + _control("wrdata joined.txt S_1_1 S_2_1 S_1_2 S_2_2 NF\n", "xdut.xch"))


# --- Reading the runs -------------------------------------------------------------

def read_wrdata(path, nvec):
    """(f, values) from an ngspice wrdata file of nvec complex vectors, each written as
    three columns (frequency, real, imaginary); values has shape (N, nvec)."""
    if not os.path.exists(path):
        raise ModelError(f"{path}: missing (ngspice wrote no such file)")
    try:
        data = tables.read_columns(path, 3 * nvec)
    except TableError as e:
        raise ModelError(str(e))
    f = data[:, 0]
    if len(f) < 3 or np.any(np.diff(f) <= 0):
        raise ModelError(f"{path}: frequencies do not increase over three points or more")
    for k in range(1, nvec):
        if not np.allclose(data[:, 3 * k], f, rtol=1e-9):
            raise ModelError(f"{path}: vector {k + 1} is on another frequency grid")
    vals = data[:, 1::3] + 1j * data[:, 2::3]
    if not np.all(np.isfinite(vals)):
        raise ModelError(f"{path}: NaN or infinity")
    return f, vals


def read_nport(folder, n=len(PORTS)):
    """(f, Y, Cy) of the chain run: Y and Cy of shape (N, n, n)."""
    y_rows, c_rows, f0 = [], [], None
    for i in range(1, n + 1):
        f, y = read_wrdata(os.path.join(folder, f"y_row{i}.txt"), n)
        fc, c = read_wrdata(os.path.join(folder, f"cy_row{i}.txt"), n)
        if f0 is None:
            f0 = f
        if len(f) != len(f0) or len(fc) != len(f0) or not np.allclose(f, f0) or not np.allclose(fc, f0):
            raise ModelError(f"port row {i}: another frequency grid than port row 1")
        y_rows.append(y)
        c_rows.append(c)
    return f0, np.stack(y_rows, axis=1), np.stack(c_rows, axis=1)


def read_joined(folder):
    """(f, S, nf_db) of the joined chain's run."""
    f, v = read_wrdata(os.path.join(folder, "joined.txt"), 5)
    s = np.empty((len(f), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = v[:, 0], v[:, 1], v[:, 2], v[:, 3]
    return f, s, v[:, 4].real


# --- The model ---------------------------------------------------------------------

def blocks_from_nport(y, cy, blocks=BLOCKS):
    """Each block's (Y_n, Cy_n): the 2 x 2 parts of the n-port on its own two ports."""
    out = []
    for p_in, p_out in blocks:
        idx = np.ix_(range(y.shape[0]), [p_in, p_out], [p_in, p_out])
        out.append((y[idx], cy[idx]))
    return out


def isolation(y, blocks=BLOCKS, z0=Z0):
    """The largest |S| between ports of different blocks, per frequency (the n-port's
    cross terms, which the chain of two-ports leaves out)."""
    n = y.shape[-1]
    eye = np.eye(n)
    s = (eye - z0 * y) @ np.linalg.inv(eye + z0 * y)
    owner = np.empty(n, dtype=int)
    for b, ports in enumerate(blocks):
        owner[list(ports)] = b
    cross = owner[:, None] != owner[None, :]
    return np.max(np.abs(s[:, cross]), axis=1)


def chain(block_ys, t0):
    """Chain the blocks [(Y_n, Cy_n)] in order: (A, C_A, S, F with a 50 ohm source at T0)."""
    parts = []
    for y, cy in block_ys:
        a = y_to_abcd(y)
        parts.append((a, cy_to_ca(a, cy)))
    a, ca = cascade(parts)
    return a, ca, abcd_to_s(a), noise_factor(ca, t0)


def block_touchstone(path, f, y, cy, title):
    """Write one block's S with its noise parameters (at 290 K) as Touchstone v1."""
    a = y_to_abcd(y)
    fmin, yopt, rn = noise_params(cy_to_ca(a, cy), T_STANDARD)
    gopt = (1 - Z0 * yopt) / (1 + Z0 * yopt)
    # a lossless block's Fmin may round a hair below 1: the file takes NFmin >= 0 dB
    nfmin_db = np.where((fmin < 1) & (fmin > 1 - 1e-9), 0.0, db10(fmin))
    noise = touchstone.NoiseParams(f, nfmin_db, gopt, rn)
    touchstone.write(path, f, rf.y_to_s(y), z0=Z0, title=title, noise=noise)


def figures(f, y, cy, fj, sj, nfj, t0):
    """The model's figures from the chain run (f, Y, Cy) and the joined run (fj, Sj, NFj)."""
    if len(f) != len(fj) or not np.allclose(f, fj):
        raise ModelError("the chain and the joined run are on different frequency grids")
    block_ys = blocks_from_nport(y, cy)
    _, _, s, fac = chain(block_ys, t0)

    def at(v):
        return rf.at_frequency(f, v, F_CENTRE)

    s21_model = float(db20(at(s[:, 1, 0])))
    s21_chain = float(db20(at(sj[:, 1, 0])))
    nf_model = float(db10(at(fac).real))
    nf_chain = float(at(nfj).real)
    out = [("s21_model_db", s21_model), ("s21_chain_db", s21_chain),
           ("s21_error_db", abs(s21_model - s21_chain)),
           ("nf_model_db", nf_model), ("nf_chain_db", nf_chain),
           ("nf_error_db", abs(nf_model - nf_chain))]
    try:
        lo, hi = rf.bandwidth_3db(f, s[:, 1, 0], F_CENTRE)
        out.append(("bw3db_ghz", (hi - lo) / 1e9))
    except rf.RfError as e:
        print(f"cobia.model: no 3-dB band: {e}", file=sys.stderr)   # not printed: a row fails
    out.append(("k_model_min", rf.worst_min(f, rf.rollett_k(s), *BAND)[0]))
    out.append(("mu_model_min", rf.worst_min(f, rf.mu(s), *BAND)[0]))
    out.append(("isolation_db", float(db20(at(isolation(y))))))
    for n, (yb, cyb) in enumerate(block_ys, start=1):
        sb = rf.y_to_s(yb)
        a = y_to_abcd(yb)
        out.append((f"block{n}_s21_db", float(db20(at(sb[:, 1, 0])))))
        out.append((f"block{n}_nf_db", float(db10(at(noise_factor(cy_to_ca(a, cyb), T_STANDARD))))))
        out.append((f"block{n}_mu_min", rf.worst_min(f, rf.mu(sb), *BAND)[0]))
    return out, block_ys


# --- The bias of the two runs ------------------------------------------------------

def bias_mismatch(chain, joined, tol=BIAS_TOL):
    """Why the eight-port run's bias is not the joined chain's, as a list of lines
    (empty when it is): chain and joined hold each stage's collector current
    (mA, stage 1 first).  A stage's currents agree when they differ by at most
    tol of the joined run's; a missing, non-numeric, non-finite or non-positive
    current is a reason too."""
    why = []
    for n in range(STAGES):
        got = []
        for run, values in (("eight-port", chain), ("joined", joined)):
            try:
                x = float(values[n])
            except (IndexError, KeyError, TypeError, ValueError):
                why.append(f"stage {n + 1}: no collector current from the {run} run")
                continue
            if not np.isfinite(x) or x <= 0:
                why.append(f"stage {n + 1}: the {run} run's collector current is {x:g} mA")
                continue
            got.append(x)
        if len(got) == 2:
            a, b = got
            if abs(a - b) > tol * b:
                why.append(f"stage {n + 1}: I_C {a:.4g} mA in the eight-port run against "
                           f"{b:.4g} mA joined ({100 * (a - b) / b:+.2f} %, more than "
                           f"{100 * tol:g} %)")
    if len(chain) > STAGES or len(joined) > STAGES:
        why.append(f"more than {STAGES} collector currents")
    return why


# --- The command bench -------------------------------------------------------------

def _env_number(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise ModelError(f"{name} is unset or not a number")


def bench():
    """One corner, as the sign-off's command bench. Returns the exit status."""
    corner, header, netlist_path = tables.signoff_env(ModelError)
    t0 = _env_number("SIGNOFF_TEMP") + 273.15
    range_high = int(_env_number("SIGNOFF_RANGE_HIGH"))
    lb_scale = _env_number("SIGNOFF_LB_SCALE")
    root = os.path.abspath(".")
    tables.enter_run_dir()

    head = _head("COBIA cascade model", header, netlist_path, root)
    ivdd, ic = {}, {}
    for name, deck, outs in (
            ("model_chain.sp", chain_deck(head),
             [f"{k}_row{i}.txt" for k in ("y", "cy") for i in range(1, len(PORTS) + 1)]),
            ("model_joined.sp", joined_deck(head), ["joined.txt"])):
        try:
            tables.run_ngspice(name, deck, outs)
        except TableError as e:
            raise ModelError(str(e))
        log = name[:-3] + ".log"
        ivdd[name] = _printed(log, "ivdd")
        ic[name] = [_printed(log, f"ic{n}_ma") for n in range(1, STAGES + 1)]
    ic_chain, ic_joined = ic["model_chain.sp"], ic["model_joined.sp"]
    for run, values in (("chain", ic_chain), ("joined", ic_joined)):
        for n, x in enumerate(values, start=1):
            print(f"ic{n}_{run}_ma = {x:.6g}")
    sys.stdout.flush()
    why = bias_mismatch(ic_chain, ic_joined)
    if why:
        raise ModelError("the ports moved the bias, so the blocks are not the amplifier's: "
                         + "; ".join(why))
    a, b = ivdd.values()
    if abs(a - b) > IVDD_TOL * abs(b):
        raise ModelError(f"the cut chain draws {a:.6g} A and the joined one {b:.6g} A: "
                         "the ports moved the bias, so the blocks are not the amplifier's")

    f, y, cy = read_nport(".")
    fj, sj, nfj = read_joined(".")
    out, block_ys = figures(f, y, cy, fj, sj, nfj, t0)
    rng = "high" if range_high else "low"
    for n, (yb, cyb) in enumerate(block_ys, start=1):
        name = f"cobia_block{n}_{rng}_{corner}.s2p"
        block_touchstone(name, f, yb, cyb,
                         f"COBIA block {n} ({BLOCK_NAMES[n - 1]}), {rng} range, corner {corner}, "
                         f"lb_scale {lb_scale:g}; made by: python3 -m cobia.model bench")
        touchstone.read(name, fmin=BAND[0], fmax=BAND[1], z0=Z0)   # reads back, or fails
    print(f"ivdd = {b:.6g}")
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


def _printed(log, name):
    """The value of an 'echo "name = value"' line in an ngspice log."""
    with open(log) as fh:
        for line in fh:
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip() == name:
                try:
                    return float(parts[1])
                except ValueError:
                    break
    raise ModelError(f"{log}: no '{name} = number' line")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["bench"]:
        print("usage: python3 -m cobia.model bench", file=sys.stderr)
        return 1
    try:
        return bench()
    except (ModelError, rf.RfError, touchstone.TouchstoneError, OSError) as e:
        print(f"cobia.model: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
