"""cobia.tables without ngspice: bias search, Y-parameter figures, peaks, files."""

import os
import subprocess
import sys

import numpy as np
import pytest

from cobia import rf, tables
from cobia.tables import TableError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_vbe_for_currents_exponential():
    vbe = np.arange(0.6, 1.0, 0.002)
    ic = 1e-15 * np.exp(vbe / 0.026)
    got = tables.vbe_for_currents(vbe, ic, np.array([1e-3, 4e-3]))
    # V_BE = 0.026 ln(I_C / 1e-15) = 0.026 x 27.6310 and 0.026 x 29.0173
    assert got == pytest.approx([0.718407, 0.754450], abs=1e-6)
    with pytest.raises(TableError, match="short of"):
        tables.vbe_for_currents(vbe, ic, np.array([1e-3, 1e3]))
    with pytest.raises(TableError, match="monotonic"):
        tables.vbe_for_currents(vbe, ic[::-1], np.array([1e-3]))


def synthetic_runs(npoints, f):
    """op, ye, yc arrays as ngspice writes them, for a unilateral device in common base.

    In common emitter: Y11 = 1 mS + j w C, C = gm / (2 pi 300 GHz); Y21 = gm = 0.4 S;
    Y12 = 0; Y22 = 2 mS. In common base, typed from the indefinite admittance matrix:
    Y11 = 1 mS + j w C + gm + 2 mS, Y12 = -2 mS, Y21 = -(gm + 2 mS), Y22 = 2 mS."""
    gm, g11, g22 = 0.4, 1e-3, 2e-3
    c = gm / (2 * np.pi * 300e9)
    y11 = g11 + 2j * np.pi * f * c + gm + g22
    op, ye, yc = [], [], []
    for k in range(npoints):
        op.append([0.9 + k * 0.01, 0.9 + k * 0.01, 1.5, 1e-3 * (k + 1), 1e-6, 1.0])
        for i, fi in enumerate(f):   # the sources' currents are -Y
            ye.append([fi, -y11[i].real, -y11[i].imag, gm + g22, 0.0])
            yc.append([fi, g22, 0.0, -g22, 0.0])
    return np.array(op), np.array(ye), np.array(yc)


def test_figures_from_runs_known_device():
    n, f1, f2 = tables.F_AC
    f = np.linspace(f1, f2, n)
    op, ye, yc = synthetic_runs(2, f)
    rows = tables.figures_from_runs(op, ye, yc, 2, n)
    # fT = gm / (2 pi C) = 300 GHz; U = gm^2 / (4 g11 g22) = 0.16 / 8e-6 = 20000 (43.01 dB)
    assert rows[0]["ft_ghz"] == pytest.approx(300, rel=1e-3)
    assert rows[1]["u245_db"] == pytest.approx(43.0103, abs=1e-3)
    assert rows[1]["fmax_ghz"] == pytest.approx(np.sqrt(20000) * 245, rel=1e-6)
    assert rows[1]["jc_ma_um2"] == pytest.approx(2.0 / (4 * 0.07 * 0.9))
    with pytest.raises(TableError, match="operating points"):
        tables.figures_from_runs(op[:1], ye, yc, 2, n)
    with pytest.raises(rf.RfError):  # the two runs exchanged: U < 0, no fmax
        tables.figures_from_runs(op, yc, ye, 2, n)


# --- Common emitter and common base of one device (the CE computation, kept as a test)

GM, BETA, CPI, CMU, GO, RB = 0.32, 400.0, 145e-15, 10e-15, 2e-4, 8.0


def hybrid_pi_ce(f, rb=0.0):
    """Y of the hybrid-pi model in common emitter (base port 1, collector port 2):
    Y11 = g_pi + j w (C_pi + C_mu), Y12 = -j w C_mu, Y21 = gm - j w C_mu,
    Y22 = g_o + j w C_mu; then a base resistance rb in series with port 1 (Z adds)."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    y = np.empty((len(w), 2, 2), dtype=complex)
    y[:, 0, 0] = GM / BETA + 1j * w * (CPI + CMU)
    y[:, 0, 1] = -1j * w * CMU
    y[:, 1, 0] = GM - 1j * w * CMU
    y[:, 1, 1] = GO + 1j * w * CMU
    z = np.linalg.inv(y)
    z[:, 0, 0] += rb
    return np.linalg.inv(z)


def test_common_base_of_the_hybrid_pi_known_answers():
    f = np.array([1e3, 245e9])
    y_cb = rf.y_swap_common(hybrid_pi_ce(f))
    # Y11 = g_pi + gm + g_o + j w C_pi (the emitter's input, about 1/r_e);
    # Y12 = -g_o; Y21 = -(gm + g_o); Y22 = g_o + j w C_mu
    w = 2 * np.pi * f
    assert y_cb[:, 0, 0] == pytest.approx(GM / BETA + GM + GO + 1j * w * CPI, rel=1e-12)
    assert y_cb[:, 0, 1] == pytest.approx([-GO, -GO], rel=1e-9, abs=1e-15)
    assert y_cb[:, 1, 0] == pytest.approx([-(GM + GO)] * 2, rel=1e-12)
    assert y_cb[:, 1, 1] == pytest.approx(GO + 1j * w * CMU, rel=1e-12)
    # short-circuit current gain at 1 kHz: beta in CE, -alpha in CB
    # (alpha = (gm + g_o) / (g_pi + gm + g_o) = 0.3202 / 0.3210 = 0.997508)
    assert rf.h21_from_y(hybrid_pi_ce(f))[0] == pytest.approx(400, rel=1e-5)
    assert rf.h21_from_y(y_cb)[0] == pytest.approx(-0.997508, abs=1e-6)
    # MSG = |Y21 / Y12|: CB 0.3202 / 2e-4 = 1601 at any frequency; CE at 245 GHz
    # |gm - j w C_mu| / (w C_mu) = 0.320370 / 0.0153938 = 20.8116
    s_cb, s_ce = rf.y_to_s(y_cb), rf.y_to_s(hybrid_pi_ce(f))
    assert rf.msg(s_cb) == pytest.approx([1601, 1601], rel=1e-6)
    assert rf.msg(s_ce[1]) == pytest.approx(20.8116, rel=1e-4)
    # U = gm^2 / (4 g_pi g_o) = 0.1024 / 6.4e-7 = 160000 in both, with no rb
    assert rf.mason_u_from_y(y_cb) == pytest.approx([160000] * 2, rel=1e-9)
    assert rf.mason_u_from_y(hybrid_pi_ce(f)) == pytest.approx([160000] * 2, rel=1e-9)


def test_u_is_the_same_in_both_connections_and_the_swap_is_its_own_inverse():
    f = np.linspace(5e9, 400e9, 80)
    y_ce = hybrid_pi_ce(f, rb=RB)
    y_cb = rf.y_swap_common(y_ce)
    assert np.allclose(rf.y_swap_common(y_cb), y_ce, rtol=1e-12, atol=0)
    u_ce, u_cb = rf.mason_u_from_y(y_ce), rf.mason_u_from_y(y_cb)
    assert u_cb == pytest.approx(u_ce, rel=1e-9)
    assert u_ce[-1] < u_ce[0] / 100           # rb makes U fall with frequency
    # the stability figures are the connection's own: K differs
    k_ce, k_cb = rf.rollett_k(rf.y_to_s(y_ce)), rf.rollett_k(rf.y_to_s(y_cb))
    assert abs(k_ce[47] - k_cb[47]) > 0.1
    # a conversion with a slip (Y12' = +(Y12 + Y22)) breaks U
    bad = y_cb.copy()
    bad[:, 0, 1] = -bad[:, 0, 1]
    assert abs(rf.mason_u_from_y(bad)[47] / u_ce[47] - 1) > 0.1


def test_tables_take_ft_from_common_emitter_and_u_from_common_base():
    n, f1, f2 = tables.F_AC
    f = np.linspace(f1, f2, n)
    y_cb = rf.y_swap_common(hybrid_pi_ce(f, rb=RB))
    e = np.column_stack([f, -y_cb[:, 0, 0].real, -y_cb[:, 0, 0].imag,
                         -y_cb[:, 1, 0].real, -y_cb[:, 1, 0].imag])
    c = np.column_stack([f, -y_cb[:, 0, 1].real, -y_cb[:, 0, 1].imag,
                         -y_cb[:, 1, 1].real, -y_cb[:, 1, 1].imag])
    assert np.allclose(tables.y_from_runs(e, c), y_cb)
    op = np.array([[0, 0.9, 1.5, 8e-3, 20e-6, 40.0]])
    row = tables.figures_from_runs(op, e, c, 1, n)[0]
    # fT about gm / (2 pi (C_pi + C_mu)) = 328.6 GHz (rb and g_pi move it a little)
    assert row["ft_ghz"] == pytest.approx(328.6, rel=0.03)
    u = rf.mason_u_from_y(hybrid_pi_ce(np.array([245e9]), rb=RB))[0]
    assert row["u245_db"] == pytest.approx(10 * np.log10(u), abs=0.01)


def test_peaks_in_both_orders():
    def row(fmax, jc):
        return {"ft_ghz": 100.0, "fmax_ghz": fmax, "u245_db": 1.0, "jc_ma_um2": jc, "ic_ma": jc}
    pk, i = tables.peaks([row(400, 1), row(300, 2), row(350, 3)])
    assert (pk["fmax_peak_ghz"], pk["jc_peak_fmax_ma_um2"], i) == (400, 1, 0)
    pk, i = tables.peaks([row(350, 1), row(300, 2), row(400, 3)])
    assert (pk["fmax_peak_ghz"], pk["jc_peak_fmax_ma_um2"], i) == (400, 3, 2)


def test_read_columns_refuses_garbled(tmp_path):
    p = tmp_path / "op.txt"
    p.write_text(" 1.0 2.0 3.0\n 1.0 2.O 3.0\n")
    with pytest.raises(TableError, match="not a row of numbers"):
        tables.read_columns(p, 3)
    p.write_text(" 1.0 2.0 3.0\n 1.0 2.0\n")
    with pytest.raises(TableError, match="2 columns"):
        tables.read_columns(p, 3)
    p.write_text("")
    with pytest.raises(TableError, match="no data"):
        tables.read_columns(p, 3)


def test_csv_round_trip_and_missing_table(tmp_path):
    row = {c: 1.5 for c in tables.COLUMNS}
    row["corner"] = "tt"
    p = tmp_path / "t.csv"
    tables.write_csv(p, [row], ["made by: test"])
    assert tables.read_csv(p) == [row]
    p.write_text(p.read_text().replace("1.5", "x", 1))
    with pytest.raises(TableError, match="non-number"):
        tables.read_csv(p)
    with pytest.raises(TableError, match="expected one"):
        tables.find_table("tt", str(tmp_path))


def test_corners_are_the_signoff_configuration_s():
    os.chdir(ROOT)
    # the tables and the bound run at the specification's four locked corners
    assert tables.config_corners(tables.LOCKED) == ["tt", "slow_hot", "slow_cold", "fast_cold"]
    # the configuration adds the project's own crossing, and keeps all four
    every = tables.config_corners()
    assert set(every) == {"tt", "slow_hot", "slow_cold", "fast_cold", "fastdev_slowpas"}


def test_matplotlib_only_imported_to_plot():
    code = "import sys, cobia.tables; print('matplotlib' in sys.modules)"
    r = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert r.stdout.strip() == "False", r.stderr
