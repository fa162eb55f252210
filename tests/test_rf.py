"""Known answers for cobia.rf, typed from hand calculations."""

import numpy as np
import pytest

from cobia import rf


def two_port(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


ATT = two_port(0, 0.5, 0.5, 0)            # matched 6 dB attenuator, S21 = 0.5
UNEQUAL = two_port(0.6, 0.1, 3, 0.4)      # potentially unstable: S11 0.6, S22 0.4, S21 3, S12 0.1
UNEQUAL_SWAPPED = two_port(0.4, 3, 0.1, 0.6)


def test_attenuator_k_and_mu():
    # K = (1 + 0.0625) / (2 x 0.25) = 2.125; mu = 1 / (0 + 0.25) = 4
    assert rf.rollett_k(ATT) == pytest.approx(2.125, rel=1e-12)
    assert rf.mu(ATT) == pytest.approx(4.0, rel=1e-12)
    assert rf.mu_prime(ATT) == pytest.approx(4.0, rel=1e-12)


def test_unequal_two_port():
    # Delta = 0.24 - 0.3 = -0.06 (a sign slip gives +0.54: K 1.286, mu 1.702)
    assert rf.delta(UNEQUAL) == pytest.approx(-0.06, abs=1e-12)
    assert rf.rollett_k(UNEQUAL) == pytest.approx(0.806, abs=5e-4)   # 0.4836 / 0.6
    assert rf.mu(UNEQUAL) == pytest.approx(0.870, abs=5e-4)          # 0.64 / 0.736
    assert rf.mu_prime(UNEQUAL) == pytest.approx(0.909, abs=5e-4)    # 0.84 / 0.924


def test_ports_exchanged_swaps_mu_and_mu_prime():
    assert rf.rollett_k(UNEQUAL_SWAPPED) == pytest.approx(0.806, abs=5e-4)
    assert rf.mu(UNEQUAL_SWAPPED) == pytest.approx(0.909, abs=5e-4)
    assert rf.mu_prime(UNEQUAL_SWAPPED) == pytest.approx(0.870, abs=5e-4)


def test_worst_min_in_both_orders_and_band_edges():
    f = np.array([1e9, 2e9, 3e9, 4e9])
    assert rf.worst_min(f, [0.5, 2.0, 1.0, 0.1], 1e9, 3e9) == (0.5, 1e9)   # 0.1 lies outside
    assert rf.worst_min(f, [0.1, 1.0, 2.0, 0.5], 2e9, 4e9) == (0.5, 4e9)   # 0.1 lies outside
    assert rf.worst_max(f, [3.0, 1.0, 2.0, 0.5], 1e9, 4e9) == (3.0, 1e9)
    assert rf.worst_max(f, [0.5, 1.0, 2.0, 3.0], 1e9, 4e9) == (3.0, 4e9)


def test_worst_min_refuses_nan_and_empty_band():
    f = np.array([1e9, 2e9, 3e9])
    with pytest.raises(rf.RfError):
        rf.worst_min(f, [1.0, np.nan, 2.0], 1e9, 3e9)
    with pytest.raises(rf.RfError):
        rf.worst_min(f, [1.0, 1.5, 2.0], 5e9, 6e9)


def test_k_worst_over_frequency_in_both_orders():
    f = [1e9, 2e9, 3e9]
    k, fk = rf.worst_min(f, rf.rollett_k(np.array([UNEQUAL, ATT, ATT])), 1e9, 3e9)
    assert (round(k, 3), fk) == (0.806, 1e9)
    k, fk = rf.worst_min(f, rf.rollett_k(np.array([ATT, ATT, UNEQUAL])), 1e9, 3e9)
    assert (round(k, 3), fk) == (0.806, 3e9)


def test_ft_of_one_pole():
    h0, fb = 100.0, 3e9                       # fT = h0 x fb = 300 GHz
    f = np.logspace(8, 12, 81)
    h21 = h0 / (1 + 1j * f / fb)
    assert rf.ft_from_h21(f, h21) == pytest.approx(300e9, rel=0.02)          # 0 dB crossing
    f50 = f[np.argmin(abs(f - 50e9))]
    assert rf.ft_from_h21(f, h21, f_on_slope=f50) == pytest.approx(300e9, rel=0.02)
    low = f <= 100e9                          # never reaches 0 dB: extrapolated
    assert rf.ft_from_h21(f[low], h21[low]) == pytest.approx(300e9, rel=0.02)
    with pytest.raises(rf.RfError):           # 1 GHz is below the pole, off the slope
        rf.ft_from_h21(f, h21, f_on_slope=f[np.argmin(abs(f - 1e9))])


def test_mason_u_known_case():
    # U = |Y21 - Y12|^2 / (4 (Re Y11 Re Y22 - Re Y12 Re Y21))
    #   = |0.102 - 0.049j|^2 / (4 (0.02 x 0.005 + 0.002 x 0.1)) = 0.012805 / 0.0012 = 10.6708
    y = two_port(0.02, -0.002 - 0.001j, 0.1 - 0.05j, 0.005 + 0.002j)
    assert rf.mason_u_from_y(y) == pytest.approx(10.670833, rel=1e-6)
    assert rf.mason_u_from_s(rf.y_to_s(y)) == pytest.approx(10.670833, rel=1e-6)
    assert rf.fmax_from_u(100e9, 4.0) == pytest.approx(200e9)


def test_conversions_known_answers():
    # a 100 ohm series resistor between 50 ohm ports: S11 = 100/200, S21 = 100/200
    ys = two_port(0.01, -0.01, -0.01, 0.01)
    assert np.allclose(rf.y_to_s(ys), two_port(0.5, 0.5, 0.5, 0.5))
    # a 100 ohm shunt resistor: S11 = -50/250 = -0.2, S21 = 200/250 = 0.8
    zp = two_port(100, 100, 100, 100)
    assert np.allclose(rf.z_to_s(zp), two_port(-0.2, 0.8, 0.8, -0.2))
    s = np.array([UNEQUAL, two_port(0.1 + 0.2j, 0.05j, 2 - 1j, -0.3)])
    assert np.allclose(rf.y_to_s(rf.s_to_y(s)), s)
    assert np.allclose(rf.z_to_s(rf.s_to_z(s)), s)
    assert np.allclose(rf.s_to_y(s), np.linalg.inv(rf.s_to_z(s)))
    assert rf.h21_from_y(two_port(0.001 + 0.01j, 0, 0.05, 0.002)) == pytest.approx(0.05 / (0.001 + 0.01j))


def lorentz(f, fc, hw_low, hw_high):
    """|S21|^2 = 4 / (1 + ((f - fc)/hw)^2), with a different half width on each side."""
    hw = np.where(f < fc, hw_low, hw_high)
    return np.sqrt(4 / (1 + ((f - fc) / hw) ** 2))


def test_bandwidth_unequal_sides():
    f = np.arange(100e9, 400.05e9, 0.1e9)
    lo, hi = rf.bandwidth_3db(f, lorentz(f, 245e9, 10e9, 30e9), 245e9)
    # half power at fc -/+ hw; 3 dB is 10^-0.3 = 0.501, a hair past half
    assert lo == pytest.approx(235e9, abs=0.1e9)
    assert hi == pytest.approx(275e9, abs=0.1e9)
    lo, hi = rf.bandwidth_3db(f, lorentz(f, 245e9, 30e9, 10e9), 240e9)
    assert lo == pytest.approx(215e9, abs=0.1e9)
    assert hi == pytest.approx(255e9, abs=0.1e9)


def test_bandwidth_refuses_a_curve_that_never_falls_3db():
    f = np.arange(100e9, 400.05e9, 1e9)
    with pytest.raises(rf.RfError):
        rf.bandwidth_3db(f, lorentz(f, 245e9, 500e9, 500e9), 245e9)
    with pytest.raises(rf.RfError):           # falls on the high side only
        rf.bandwidth_3db(f, lorentz(f, 245e9, 500e9, 20e9), 245e9)


def test_amplifier_with_ports_swapped_refused():
    f = np.array([240e9, 250e9])
    good = np.array([UNEQUAL, UNEQUAL])
    rf.check_amplifier(f, good, 245e9)
    with pytest.raises(rf.RfError, match="ports swapped"):
        rf.check_amplifier(f, np.array([UNEQUAL_SWAPPED, UNEQUAL_SWAPPED]), 245e9)


def test_ports_swapped_boundary():
    f = np.array([240e9, 250e9])
    rf.check_amplifier(f, np.array([two_port(0.1, 0.99, 1.0, 0.1)] * 2), 245e9)
    with pytest.raises(rf.RfError, match="ports swapped"):
        rf.check_amplifier(f, np.array([two_port(0.1, 1.01, 1.0, 0.1)] * 2), 245e9)
