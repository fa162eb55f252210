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
    """op, yb, yc arrays as ngspice writes them, for a unilateral device:
    Y11 = 1 mS + j w C, C = gm / (2 pi 300 GHz); Y21 = gm = 0.4 S; Y12 = 0; Y22 = 2 mS."""
    gm, g11, g22 = 0.4, 1e-3, 2e-3
    c = gm / (2 * np.pi * 300e9)
    y11 = g11 + 2j * np.pi * f * c
    op, yb, yc = [], [], []
    for k in range(npoints):
        op.append([0.9 + k * 0.01, 0.9 + k * 0.01, 1.5, 1e-3 * (k + 1), 1e-6, 1.0])
        for i, fi in enumerate(f):   # the sources' currents are -Y
            yb.append([fi, -y11[i].real, -y11[i].imag, -gm, 0.0])
            yc.append([fi, 0.0, 0.0, -g22, 0.0])
    return np.array(op), np.array(yb), np.array(yc)


def test_figures_from_runs_known_device():
    n, f1, f2 = tables.F_AC
    f = np.linspace(f1, f2, n)
    op, yb, yc = synthetic_runs(2, f)
    rows = tables.figures_from_runs(op, yb, yc, 2, n)
    # fT = gm / (2 pi C) = 300 GHz; U = gm^2 / (4 g11 g22) = 0.16 / 8e-6 = 20000 (43.01 dB)
    assert rows[0]["ft_ghz"] == pytest.approx(300, rel=1e-3)
    assert rows[1]["u245_db"] == pytest.approx(43.0103, abs=1e-3)
    assert rows[1]["fmax_ghz"] == pytest.approx(np.sqrt(20000) * 245, rel=1e-6)
    assert rows[1]["jc_ma_um2"] == pytest.approx(2.0 / (4 * 0.07 * 0.9))
    with pytest.raises(TableError, match="operating points"):
        tables.figures_from_runs(op[:1], yb, yc, 2, n)
    with pytest.raises(rf.RfError):  # the two runs exchanged: Y11 = 0, no h21
        tables.figures_from_runs(op, yc, yb, 2, n)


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
    assert tables.config_corners() == ["tt", "slow_hot", "slow_cold", "fast_cold"]


def test_matplotlib_only_imported_to_plot():
    code = "import sys, cobia.tables; print('matplotlib' in sys.modules)"
    r = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert r.stdout.strip() == "False", r.stderr
