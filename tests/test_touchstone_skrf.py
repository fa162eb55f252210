"""cobia.touchstone against an independent reader, scikit-rf (import skrf), on files with
noise blocks: the typed cases in tests/cases/ and a block file as cobia.model writes it.

S21 (magnitude and phase) and NFmin are compared at every frequency; Gamma_opt and Rn
besides. scikit-rf is in requirements.txt: when it is missing every comparison fails
(ModuleNotFoundError), none is skipped.
"""

import os

import numpy as np
import pytest

from cobia import model, touchstone

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
F = np.array([1e9, 100e9, 245e9, 400e9])

# skrf fills its noise figures with NaN at S frequencies outside the noise block, and
# warns as it divides them; only the noise frequencies are compared
pytestmark = pytest.mark.filterwarnings("ignore::RuntimeWarning:skrf.network")

# scikit-rf 2.3.0 forms Y_opt = 1 / (z0 (1 + Gopt) / (1 - Gopt)) in complex arithmetic,
# and 2 / (0 + 0j) is NaN, not infinity: for an open Gamma_opt (a series resistor's,
# series_r50_noise.s2p) its Y_opt, Gamma_opt and NFmin come back NaN (NFmin as -100 dB),
# where the file says 0 dB at 1 at 0 deg. cobia.touchstone is right: the resistor's F from
# a source Rs is 1 + R / Rs, which falls to 1 (0 dB) as the source opens.
SKRF_OPEN_GOPT = pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="scikit-rf gives NaN for an open Gamma_opt (1 + 0j): complex 2 / 0 in its Y_opt")


def skrf_network(path):
    import skrf   # a ModuleNotFoundError here fails the test: scikit-rf is required
    return skrf.Network(str(path))


def pi_attenuator_y():
    """The matched 6 dB pi (shunt 150 ohm, series 37.5 ohm, shunt 150 ohm) at F:
    S11 = S22 = 0, S21 = S12 = 0.5."""
    g, ys = 1 / 150, 1 / 37.5
    return np.array([[[g + ys, -ys], [-ys, g + ys]]] * len(F), dtype=complex)


def l_network_y():
    """20 ohm + 30 pH in series, then 200 ohm || 10 fF to ground: Y from its ABCD,
    [[1 + Z Yp, Z], [Yp, 1]], so that Gamma_opt, Rn and S21's phase move with f."""
    w = 2 * np.pi * F
    z, yp = 20 + 1j * w * 30e-12, 1 / 200 + 1j * w * 10e-15
    a, b, c, d = 1 + z * yp, z, yp, np.ones_like(z)
    return np.stack([np.stack([d / b, -(a * d - b * c) / b], -1),
                     np.stack([-1 / b, a / b], -1)], -2)


def block_file(tmp_path, y):
    """A block file as the model bench writes it, of a passive two-port Y at 290 K: its
    noise currents' correlation is Cy = 4 k T Re(Y) (Twiss)."""
    path = tmp_path / "cobia_block1_high_tt.s2p"
    cy = 4 * model.K_BOLTZMANN * model.T_STANDARD * y.real
    model.block_touchstone(str(path), F, y, cy, "a passive two-port at 290 K, for the tests")
    return path


@pytest.fixture(params=["amp_noise.s2p", "series_r50_noise.s2p",
                        "model_attenuator", "model_l_network"])
def noisy_file(request, tmp_path):
    if request.param == "model_attenuator":
        return block_file(tmp_path, pi_attenuator_y())
    if request.param == "model_l_network":
        return block_file(tmp_path, l_network_y())
    return os.path.join(CASES, request.param)


def both(path):
    """(cobia's Network, skrf's Network, index of each noise frequency on the S grid)."""
    ours, theirs = touchstone.read(path), skrf_network(path)
    assert np.array_equal(theirs.f, ours.f)
    assert np.array_equal(theirs.noise_freq.f, ours.noise.f)
    idx = np.searchsorted(ours.f, ours.noise.f)   # skrf gives noise figures on the S grid
    assert np.array_equal(ours.f[idx], ours.noise.f)
    return ours, theirs, idx


def test_s21_as_skrf_reads_it(noisy_file):
    ours, theirs, _ = both(noisy_file)
    s21 = theirs.s[:, 1, 0]
    assert abs(s21) == pytest.approx(abs(ours.s21), rel=1e-12)
    assert np.angle(s21 / ours.s21) == pytest.approx(np.zeros(len(ours.f)), abs=1e-12)
    assert theirs.s == pytest.approx(ours.s, rel=1e-12, abs=1e-15)    # and S11, S12, S22


def nfmin_agrees(path):
    ours, theirs, idx = both(path)
    assert theirs.nfmin_db[idx] == pytest.approx(ours.noise.nfmin_db, abs=1e-9)


def gopt_and_rn_agree(path):
    ours, theirs, idx = both(path)
    assert theirs.g_opt[idx] == pytest.approx(ours.noise.gopt, abs=1e-9)
    assert theirs.rn[idx] == pytest.approx(ours.noise.rn, rel=1e-9)


@pytest.mark.parametrize("name", ["amp_noise.s2p", pytest.param("series_r50_noise.s2p", marks=SKRF_OPEN_GOPT)])
def test_nfmin_of_the_cases_as_skrf_reads_it(name):
    nfmin_agrees(os.path.join(CASES, name))


@pytest.mark.parametrize("name", ["amp_noise.s2p", pytest.param("series_r50_noise.s2p", marks=SKRF_OPEN_GOPT)])
def test_gopt_and_rn_of_the_cases_as_skrf_reads_them(name):
    gopt_and_rn_agree(os.path.join(CASES, name))


@pytest.mark.parametrize("make_y", [pi_attenuator_y, l_network_y])
def test_model_block_file_noise_as_skrf_reads_it(tmp_path, make_y):
    path = block_file(tmp_path, make_y())
    nfmin_agrees(path)
    gopt_and_rn_agree(path)


def test_model_block_file_of_the_attenuator_known_answers(tmp_path):
    # a matched attenuator at T0 of loss L = 4 (S21 = 0.5): Fmin = L = 6.0206 dB at
    # Gamma_opt = 0; F(Gs) = 1 / G_A = 4 (1 - |Gs|^2 / 16) / (1 - |Gs|^2)
    #                       = 4 + 3.75 |Gs|^2 / (1 - |Gs|^2), so 4 Rn / z0 = 3.75: Rn = 46.875 ohm
    ours, theirs, _ = both(block_file(tmp_path, pi_attenuator_y()))
    for nfmin_db, rn in ((ours.noise.nfmin_db, ours.noise.rn), (theirs.nfmin_db, theirs.rn)):
        assert nfmin_db == pytest.approx([10 * np.log10(4)] * len(F), abs=1e-6)
        assert rn == pytest.approx([46.875] * len(F), rel=1e-6)
    assert abs(ours.noise.gopt) == pytest.approx(np.zeros(len(F)), abs=1e-9)
    assert ours.s21 == pytest.approx([0.5] * len(F), abs=1e-12)


def test_model_block_file_of_the_l_network_noise_is_its_loss(tmp_path):
    # any passive two-port at T0: F from a 50 ohm source is 1 / G_A = (1 - |S22|^2) / |S21|^2
    ours, _, _ = both(block_file(tmp_path, l_network_y()))
    assert ours.noise.factor(0, ours.z0) == pytest.approx((1 - abs(ours.s22) ** 2) / abs(ours.s21) ** 2,
                                                          rel=1e-5)
    assert len(set(np.round(abs(ours.noise.gopt), 6))) == len(F)   # Gamma_opt moves with f


def test_without_skrf_the_comparison_fails(monkeypatch):
    monkeypatch.setitem(__import__("sys").modules, "skrf", None)
    with pytest.raises(ImportError):
        skrf_network(os.path.join(CASES, "amp_noise.s2p"))
