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


# --- noise-parameter blocks (amp_noise*.s2p, typed by hand in tests/make_cases.py) ---

def test_noise_block_known_figures():
    net = touchstone.read(case("amp_noise.s2p"), **BAND)
    assert len(net.f) == 6 and net.f[3] == 245e9
    assert abs(net.s21[3]) == pytest.approx(1.85) and np.angle(net.s21[3], deg=True) == pytest.approx(120)
    nz = net.noise
    assert np.array_equal(nz.f, [200e9, 245e9, 300e9])
    assert np.array_equal(nz.nfmin_db, [5.5, 6.5, 7.8])
    # Gamma_opt 0.45 at +120 deg = -0.225 + 0.389711j (a sign slip puts it at -120)
    assert nz.gopt[1] == pytest.approx(-0.225 + 0.3897114j, abs=1e-6)
    # Rn = (Rn/z0) x 50: 0.35, 0.4, 0.48 -> 17.5, 20, 24 ohm
    assert nz.rn == pytest.approx([17.5, 20.0, 24.0], rel=1e-12)


def test_noise_rn_denormalised_by_the_files_z0():
    net = touchstone.read(case("amp_noise_r75.s2p"), z0=75.0, **BAND)
    assert net.z0 == 75 and net.noise.rn[1] == pytest.approx(30.0, rel=1e-12)   # 0.4 x 75


def test_no_noise_block_gives_none():
    assert touchstone.read(case("amp.s2p"), **BAND).noise is None


def test_noise_block_may_start_at_the_last_s_frequency(tmp_path):
    path = tmp_path / "at.s2p"
    path.write_text("# GHz S MA R 50\n" + ROW_MA + ROW2_MA + "2 3.0 0.3 -45 0.2\n")
    nz = touchstone.read(path).noise
    assert nz.f[0] == 2e9 and nz.gopt[0] == pytest.approx(0.3 * np.exp(-1j * np.pi / 4))
    assert nz.rn[0] == pytest.approx(10.0)


def test_noise_write_then_read(tmp_path):
    f = np.array([1e9, 100e9, 400e9])
    s = np.array([[[0.1, 0.01], [2, 0.2]]] * 3)
    noise = touchstone.NoiseParams([50e9, 245e9], [4.123456, 6.54321],
                                   [0.45 * np.exp(2.0944j), 0.123457 * np.exp(-0.5j)], [20.0, 33.3333])
    for z0 in (50.0, 75.0):
        path = tmp_path / f"rt{z0:g}.s2p"
        touchstone.write(path, f, s, z0=z0, noise=noise)
        text = path.read_text()
        assert "NFmin" in text and "Rn/z0" in text
        back = touchstone.read(path, z0=z0).noise
        assert np.array_equal(back.f, noise.f)
        assert back.nfmin_db == pytest.approx(noise.nfmin_db, rel=1e-6)
        assert abs(back.gopt) == pytest.approx(abs(noise.gopt), rel=1e-6)
        assert np.angle(back.gopt) == pytest.approx(np.angle(noise.gopt), rel=1e-6)
        assert back.rn == pytest.approx(noise.rn, rel=1e-6)
    assert f"{20 / 75: .6e}" in text               # Rn written normalised to the z0 written


def test_write_refuses_a_noise_block_a_reader_would_not_find(tmp_path):
    f = np.array([1e9, 100e9])
    s = np.array([[[0.1, 0.01], [2, 0.2]]] * 2)
    late = touchstone.NoiseParams([200e9], [5.0], [0.3], [20.0])   # above the last S frequency
    with pytest.raises(TouchstoneError, match="at or below the last S frequency"):
        touchstone.write(tmp_path / "late.s2p", f, s, noise=late)


@pytest.mark.parametrize("args, says", [
    (([1e9, 2e9], [5.0], [0.3, 0.3], [20.0, 20.0]), "one length"),
    (([2e9, 1e9], [5.0, 5.0], [0.3, 0.3], [20.0, 20.0]), "strictly increase"),
    (([1e9], [-0.1], [0.3], [20.0]), "below 0 dB"),
    (([1e9], [5.0], [1.01], [20.0]), "above 1"),
    (([1e9], [5.0], [0.3], [-1.0]), "below 0 ohm"),
    (([1e9], [np.nan], [0.3], [20.0]), "NaN"),
])
def test_noise_params_refuse_unphysical_figures(args, says):
    with pytest.raises(TouchstoneError, match=says):
        touchstone.NoiseParams(*args)


# --- Gamma_opt on the unit circle: a series resistor (series_r50_noise.s2p, typed by hand) ---

def test_series_resistor_noise_block():
    net = touchstone.read(case("series_r50_noise.s2p"), **BAND)
    assert np.array_equal(net.f, [1e9, 100e9, 245e9, 400e9])
    assert net.s11 == pytest.approx([1 / 3] * 4, abs=1e-7) and net.s21 == pytest.approx([2 / 3] * 4, abs=1e-7)
    nz = net.noise
    assert np.array_equal(nz.f, net.f) and np.array_equal(nz.nfmin_db, [0.0] * 4)
    assert np.array_equal(nz.gopt, [1.0] * 4)                 # an open: |Gamma_opt| = 1, legal
    assert nz.rn == pytest.approx([50.0] * 4, rel=1e-12)      # Rn = R
    # from a 50 ohm source (Gs = 0): F = 0 dB + 4 x 1 x |0 - 1|^2 / (1 x |1 + 1|^2) = 2,
    # the resistor's own F = 1 + R / z0, and 1 / G_A = (1 - |S22|^2) / |S21|^2 = (8/9) / (4/9)
    assert nz.factor(0, net.z0) == pytest.approx([2.0] * 4, rel=1e-12)
    assert nz.factor(0, net.z0) == pytest.approx((1 - abs(net.s22) ** 2) / abs(net.s21) ** 2, rel=1e-6)
    # from a 100 ohm source (Gs = 1/3): 1 + R / Rs = 1.5
    assert nz.factor(1 / 3, net.z0) == pytest.approx([1.5] * 4, rel=1e-12)


def test_noise_factor_known_answers():
    nz = touchstone.read(case("amp_noise.s2p"), **BAND).noise
    # at 245 GHz from 50 ohm: 10^0.65 + 4 x 0.4 x 0.45^2 / |0.775 + 0.389711j|^2
    #   = 4.466836 + 0.324 / 0.7525 = 4.897402
    assert nz.factor(0, 50.0)[1] == pytest.approx(4.897402, rel=1e-6)
    assert nz.factor(nz.gopt, 50.0) == pytest.approx(10 ** (nz.nfmin_db / 10), rel=1e-12)
    with pytest.raises(TouchstoneError, match="Gamma_s"):
        nz.factor(1.0, 50.0)
    with pytest.raises(TouchstoneError, match="short"):
        touchstone.NoiseParams([1e9], [1.0], [-1.0], [10.0]).factor(0, 50.0)


def test_noise_params_take_gamma_opt_of_one():
    for gopt in (1.0, 1j, -1.0, 1 + 0.9e-6):                 # on the circle, or within the rounding
        assert abs(touchstone.NoiseParams([1e9], [0.0], [gopt], [50.0]).gopt[0]) <= 1 + 1e-6
    with pytest.raises(TouchstoneError, match="above 1"):
        touchstone.NoiseParams([1e9], [0.0], [1.01], [50.0])


def test_garbled_noise_block_refused():
    with pytest.raises(TouchstoneError, match=r"amp_noise_garbled.s2p:12: 'O.40' is not a number"):
        touchstone.read(case("amp_noise_garbled.s2p"), **BAND)


def test_noise_block_cut_mid_row_refused():
    with pytest.raises(TouchstoneError, match=r"amp_noise_cut.s2p:13: 3 numbers .* cut mid-row"):
        touchstone.read(case("amp_noise_cut.s2p"), **BAND)


ROW_MA = "1 0.2 0 2 0 0.05 0 0.3 0\n"
ROW2_MA = "2 0.2 0 2 0 0.05 0 0.3 0\n"
NOISE1 = "1 3.0 0.3 45 0.2\n"
NOISE2 = "2 3.5 0.35 50 0.25\n"


@pytest.mark.parametrize("noise, says", [
    ("1 3.0 0.3 45\n", "4 numbers in a row"),                        # first noise row short
    (NOISE1 + "2 3.5 0.35 50\n", "4 numbers in a noise row, a noise row has 5"),
    (NOISE1 + "2 3.5 0.35 50 0.25 0\n", "6 numbers in a noise row"),
    (NOISE1 + NOISE1, "noise frequency 1 does not increase over 1"),
    (NOISE2 + NOISE1, "noise frequency 1 does not increase over 2"),
    ("1 -0.5 0.3 45 0.2\n", "NFmin -0.5 dB is below 0 dB"),
    ("1 3.0 1.01 45 0.2\n", r"\|Gamma_opt\| 1.01 is above 1"),
    ("1 3.0 1.00001 45 0.2\n", r"\|Gamma_opt\| 1.00001 is above 1"),       # past the rounding
    (NOISE1 + "2 3.5 1.2 50 0.25\n", r"\|Gamma_opt\| 1.2 is above 1"),
    ("1 3.0 -0.3 45 0.2\n", "negative, not a magnitude"),
    ("1 3.0 0.3 45 -0.2\n", "Rn/z0 -0.2 is below 0"),
    (NOISE1 + ROW2_MA, "an S row .* after the noise block"),
    (NOISE1 + "2 3.5 0.35 nan 0.25\n", "NaN"),
    (NOISE1 + "2 3.5 0.35 fifty 0.25\n", "'fifty' is not a number"),
    (NOISE1 + "2 3.5 0.35 50 0.2", "5 numbers in a row with no line end; the file was cut mid-row"),
])
def test_bad_noise_blocks_refused(tmp_path, noise, says):
    path = tmp_path / "bad.s2p"
    path.write_text("# GHz S MA R 50\n" + ROW_MA + ROW2_MA + noise)
    with pytest.raises(TouchstoneError, match=says):
        touchstone.read(path)


def test_five_numbers_above_the_last_s_frequency_are_no_noise_block(tmp_path):
    path = tmp_path / "bad.s2p"
    path.write_text("# GHz S MA R 50\n" + ROW_MA + ROW2_MA + "3 3.0 0.3 45 0.2\n")
    with pytest.raises(TouchstoneError, match="5 numbers in a row, a two-port row has 9"):
        touchstone.read(path)
    path.write_text("# GHz S MA R 50\n" + NOISE1 + ROW_MA)
    with pytest.raises(TouchstoneError, match="before any S row"):
        touchstone.read(path)


# --- byte-order mark, non-ASCII text, Touchstone 2.0 ---

def test_byte_order_mark_skipped():
    net = touchstone.read(case("amp_bom.s2p"), **BAND)
    ref = touchstone.read(case("amp.s2p"), **BAND)
    assert np.array_equal(net.f, ref.f) and np.array_equal(net.s, ref.s)


@pytest.mark.parametrize("data, says", [
    (b"\xef\xbb\xbf# GHz S MA R 50\n! 50 \xce\xa9\n" + ROW_MA.encode(), r":2: not ASCII \(byte 0xce in column 6\)"),
    (b"# GHz S MA R 50\n" + ROW_MA.encode() + b"! \xb5m\n", r":3: not ASCII \(byte 0xb5 in column 3\)"),
    (b"# GHz S MA R 50\n\xef\xbb\xbf" + ROW_MA.encode(), r":2: not ASCII \(byte 0xef in column 1\)"),
    (b"\x00\x01\xff\xfe", r":1: not ASCII \(byte 0xff in column 3\)"),
])
def test_non_ascii_refused_with_its_line(tmp_path, data, says):
    path = tmp_path / "bad.s2p"
    path.write_bytes(data)
    with pytest.raises(TouchstoneError, match=says):
        touchstone.read(path)


def test_touchstone_2_refused_as_such():
    with pytest.raises(TouchstoneError, match=r"amp_v2.s2p:2: a Touchstone 2.0 file .* only version 1 is read"):
        touchstone.read(case("amp_v2.s2p"), **BAND)


def test_touchstone_2_keyword_in_a_version_1_file_refused(tmp_path):
    path = tmp_path / "bad.s2p"
    path.write_text("# GHz S MA R 50\n[Number of Ports] 2\n" + ROW_MA + ROW2_MA)
    with pytest.raises(TouchstoneError, match=r":2: the Touchstone 2.0 keyword \[Number of Ports\]"):
        touchstone.read(path)


def test_crlf_line_ends_read_as_before(tmp_path):
    path = tmp_path / "crlf.s2p"
    path.write_bytes(open(case("amp_noise.s2p"), "rb").read().replace(b"\n", b"\r\n"))
    net = touchstone.read(path, **BAND)
    assert net.f[-1] == 400e9 and net.noise.rn[1] == pytest.approx(20.0)
