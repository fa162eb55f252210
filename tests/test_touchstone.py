"""cobia.touchstone against files in tests/cases/ (see tests/make_cases.py) and small inline ones."""

import os

import numpy as np
import pytest

from cobia import touchstone
from cobia.touchstone import TouchstoneError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
BAND = dict(fmin=1e9, fmax=400e9)


def case(name):
    return os.path.join(CASES, name)


def test_ngspice_wrs2p_file():
    net = touchstone.read(case("att_ngspice.s2p"), **BAND)
    assert len(net.f) == 20 and net.f[0] == 1e9 and net.f[-1] == 400e9 and net.z0 == 50
    assert np.allclose(net.s21, 0.5011867) and np.allclose(net.s12, 0.5011867)
    assert np.all(abs(net.s11) < 1e-6) and np.all(abs(net.s22) < 1e-6)


def test_column_order_s11_s21_s12_s22():
    net = touchstone.read(case("amp.s2p"), **BAND)
    assert net.f[7] == 148e9
    assert abs(net.s21[7]) == pytest.approx(2.0, rel=1e-6)
    assert abs(net.s12[7]) == pytest.approx(0.05, rel=1e-6)
    assert net.s11[7] == pytest.approx(0.2) and net.s22[7] == pytest.approx(0.3)


def test_write_then_read(tmp_path):
    f = np.array([1e9, 100e9, 400e9])
    s = np.array([[[0.1 + 0.2j, 0.01j], [2 - 1j, -0.3]],
                  [[-0.4, 0.02 - 0.01j], [1.5j, 0.25 + 0.1j]],
                  [[0.5j, -0.03], [-1.2 + 0.3j, 0.7]]])
    path = tmp_path / "rt.s2p"
    touchstone.write(path, f, s, title="round trip")
    net = touchstone.read(path, **BAND)
    assert np.array_equal(net.f, f)
    assert np.allclose(net.s, s, rtol=0, atol=1e-6)
    assert "# Hz S RI R 50" in path.read_text()


@pytest.mark.parametrize("name", ["amp_ma.s2p", "amp_db.s2p"])
def test_ma_and_db_formats_and_units(name):
    ri = touchstone.read(case("amp.s2p"), **BAND)
    net = touchstone.read(case(name), **BAND)
    assert np.allclose(net.f, ri.f, rtol=1e-12)
    assert np.allclose(net.s, ri.s, rtol=0, atol=2e-6)


def test_truncated_row_refused():
    with pytest.raises(TouchstoneError, match="numbers in a row"):
        touchstone.read(case("amp_truncated.s2p"), **BAND)


def test_sweep_stopping_short_refused():
    with pytest.raises(TouchstoneError, match="short of the required"):
        touchstone.read(case("amp_stop300.s2p"), **BAND)
    assert touchstone.read(case("amp_stop300.s2p"), fmin=1e9, fmax=295e9).f[-1] == 295e9


def test_band_starting_late_refused():
    with pytest.raises(TouchstoneError, match="starts at"):
        touchstone.read(case("amp.s2p"), fmin=0.5e9, fmax=400e9)


def test_garbled_number_refused():
    with pytest.raises(TouchstoneError, match="not a number"):
        touchstone.read(case("amp_garbled.s2p"), **BAND)


def test_missing_option_line_refused():
    with pytest.raises(TouchstoneError, match="option line"):
        touchstone.read(case("amp_no_option.s2p"), **BAND)


ROW = " 1.0e+09 0.1 0 2 0 0.01 0 0.2 0\n"
ROW2 = " 2.0e+09 0.1 0 2 0 0.01 0 0.2 0\n"


@pytest.mark.parametrize("text, says", [
    ("", "empty"),
    ("! only a comment\n", "empty|no option|no data"),
    ("# Hz S RI R 50\n", "no data"),
    ("# Hz S RI R 75\n" + ROW + ROW2, "reference impedance 75"),
    ("# Hz Y RI R 50\n" + ROW + ROW2, "not S"),
    ("# Hz S RI R 50\n" + ROW2 + ROW, "does not increase"),
    ("# Hz S RI R 50\n" + ROW + ROW, "does not increase"),
    ("# Hz S RI R 50\n" + ROW + " 2.0e+09 0.1 0 2 0 0.01 0 0.2\n", "8 numbers"),
    # 9 numbers, but no line end: the last number may be cut short (0.25 -> 0.2)
    ("# Hz S RI R 50\n" + ROW + " 2.0e+09 0.1 0 2 0 0.01 0 0.2 0.2", "cut mid-row"),
    ("# Hz S RI R 50\n" + ROW + " 2.0e+09 0.1 0 2 0 nan 0 0.2 0\n", "NaN"),
    ("# Hz S RI R 50\n# Hz S RI R 50\n" + ROW, "second option line"),
])
def test_bad_files_refused(tmp_path, text, says):
    path = tmp_path / "bad.s2p"
    path.write_text(text)
    with pytest.raises(TouchstoneError, match=says):
        touchstone.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        touchstone.read(tmp_path / "none.s2p")
