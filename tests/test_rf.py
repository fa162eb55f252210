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


# --- Mason's U where it is no figure: NaN ----------------------------------------

def line_abcd(z, theta_deg, alpha_l=0.0):
    """ABCD of a line of impedance z, electrical length theta, loss alpha_l (neper):
    A = D = cosh(gl), B = z sinh(gl), C = sinh(gl) / z, gl = alpha_l + j theta;
    lossless: A = cos(bl), B = j z sin(bl), C = j sin(bl) / z."""
    gl = alpha_l + 1j * np.deg2rad(theta_deg)
    return np.cosh(gl), z * np.sinh(gl), np.sinh(gl) / z, np.cosh(gl)


def abcd_to_s(a, b, c, d, z0=50.0):
    den = a + b / z0 + c * z0 + d
    return two_port((a + b / z0 - c * z0 - d) / den, 2 * (a * d - b * c) / den,
                    2 / den, (-a + b / z0 - c * z0 + d) / den)


def abcd_to_y(a, b, c, d):
    return two_port(d / b, -(a * d - b * c) / b, -1 / b, a / b)


@pytest.mark.parametrize("z, theta", [(75.0, 60.0), (30.0, 137.0)])
def test_mason_u_of_a_lossless_line_refused(z, theta):
    a, b, c, d = line_abcd(z, theta)
    assert a == pytest.approx(np.cos(np.deg2rad(theta)))          # the closed form above
    assert b == pytest.approx(1j * z * np.sin(np.deg2rad(theta)))
    s = abcd_to_s(a, b, c, d)
    assert abs(s[0, 0]) ** 2 + abs(s[1, 0]) ** 2 == pytest.approx(1.0, abs=1e-12)   # lossless
    assert np.isnan(rf.mason_u_from_s(s))
    assert np.isnan(rf.mason_u_from_y(rf.s_to_y(s)))
    assert np.isnan(rf.mason_u_from_y(abcd_to_y(a, b, c, d)))
    with pytest.raises(rf.RfError, match="finite"):
        rf.fmax_from_u(245e9, rf.mason_u_from_s(s))
    # over a sweep the line's point is NaN, and an amplifier's point beside it keeps its
    # U = |0.102|^2 / (4 x (1e-4 + 2e-4)) = 8.67, in both orders
    amp = rf.y_to_s(two_port(0.02, -0.002, 0.1, 0.005))
    u = rf.mason_u_from_s(np.array([amp, s]))
    assert u[0] == pytest.approx(0.010404 / 0.0012, rel=1e-9) and np.isnan(u[1])
    u = rf.mason_u_from_s(np.array([s, amp]))
    assert np.isnan(u[0]) and u[1] == pytest.approx(0.010404 / 0.0012, rel=1e-9)
    with pytest.raises(rf.RfError, match="NaN"):
        rf.worst_min([1e9, 2e9], u, 1e9, 2e9)


def test_mason_u_of_a_nearly_lossless_line_is_zero():
    # it does lose power, so it is a reciprocal lossy two-port: U = 0, not 0/0
    s = abcd_to_s(*line_abcd(75.0, 60.0, alpha_l=1e-6))
    assert 1 - abs(s[0, 0]) ** 2 - abs(s[1, 0]) ** 2 > 1e-7
    assert rf.mason_u_from_s(s) == 0.0
    # a loss of 1e-12 neper leaves Re Y at 1e-12 of |Y|, under U_RTOL: counted lossless
    assert np.isnan(rf.mason_u_from_s(abcd_to_s(*line_abcd(75.0, 60.0, alpha_l=1e-12))))


def test_mason_u_cancelling_denominator_refused():
    # Re Y11 Re Y22 = 0.03 x 0.007 = 2.1e-4 = Re Y12 Re Y21 = 0.003 x 0.07: the products
    # cancel to a rounding remainder of -2.7e-20, which a test for an exact zero lets
    # through as U = -6.5e16
    y = two_port(0.03, 0.003, 0.07 - 0.05j, 0.007 + 0.002j)
    assert y[0, 0].real * y[1, 1].real - y[0, 1].real * y[1, 0].real != 0
    assert np.isnan(rf.mason_u_from_y(y))
    # a millionth off: a figure, |0.067 - 0.05j|^2 / (4 x 2.1e-10) = 0.006989 / 8.4e-10
    y[1, 1] = 0.007 * (1 + 1e-6) + 0.002j
    assert rf.mason_u_from_y(y) == pytest.approx(0.006989 / 8.4e-10, rel=1e-6)


def test_mason_u_of_an_amplifier_unchanged():
    # the known case above, and the same amplifier with its ports exchanged
    # (Y11 <-> Y22, Y12 <-> Y21): U = 0.012805 / 0.0012 in both orders
    y = two_port(0.02, -0.002 - 0.001j, 0.1 - 0.05j, 0.005 + 0.002j)
    ys = two_port(0.005 + 0.002j, 0.1 - 0.05j, -0.002 - 0.001j, 0.02)
    assert rf.mason_u_from_y(np.array([y, ys])) == pytest.approx([10.670833] * 2, rel=1e-6)
    # nearly reciprocal but not within 1e-9: still a figure, 1e-12 / (4 x 1e-4) = 2.5e-9
    yr = two_port(0.02, -0.01j, 1e-6 - 0.01j, 0.005)
    assert rf.mason_u_from_y(yr) == pytest.approx(2.5e-9, rel=1e-9)


# --- Mason's U of reciprocal two-ports: 0 when lossy, NaN when lossless ----------

ATT_PI_Y = two_port(1 / 150 + 1 / 37.5, -1 / 37.5, -1 / 37.5, 1 / 150 + 1 / 37.5)  # 150 || 37.5 || 150 ohm pi
SERIES_R_Y = two_port(0.01, -0.01, -0.01, 0.01)                                   # 100 ohm in series
SERIES_X_S = two_port(1j / (1j + 2), 2 / (1j + 2), 2 / (1j + 2), 1j / (1j + 2))    # j50 ohm in series


def test_mason_u_of_a_matched_attenuator_is_zero():
    # the 6 dB pi (shunt 150 ohm, series 37.5 ohm) is ATT: S11 = 0, S21 = 0.5
    assert np.allclose(rf.y_to_s(ATT_PI_Y), ATT, rtol=0, atol=1e-15)
    # U = |y21 - y12|^2 / (4 (g11 g22 - g12 g21)) = 0 / (4 (0.0333^2 - 0.0267^2)) = 0
    assert rf.mason_u_from_y(ATT_PI_Y) == 0.0
    assert rf.mason_u_from_s(ATT) == 0.0
    # a series resistor: 0 / 0 as typed (g11 g22 = g12 g21 = 1e-4), reciprocal and lossy: 0
    assert rf.mason_u_from_y(SERIES_R_Y) == 0.0
    assert rf.mason_u_from_s(rf.y_to_s(SERIES_R_Y)) == 0.0


def test_mason_u_of_a_series_reactance_is_nan():
    # S11 = jX / (jX + 2 z0), S21 = 2 z0 / (jX + 2 z0), X = 50 ohm: Y = (1 / jX) [[1, -1], [-1, 1]]
    y = rf.s_to_y(SERIES_X_S)
    assert y == pytest.approx(two_port(-0.02j, 0.02j, 0.02j, -0.02j), abs=1e-15)
    assert np.isnan(rf.mason_u_from_s(SERIES_X_S))
    assert np.isnan(rf.mason_u_from_y(two_port(-0.02j, 0.02j, 0.02j, -0.02j)))
    # beside the lossy attenuator in a sweep, in both orders: each point keeps its own U
    u = rf.mason_u_from_s(np.array([ATT, SERIES_X_S]))
    assert u[0] == 0.0 and np.isnan(u[1])
    u = rf.mason_u_from_s(np.array([SERIES_X_S, ATT]))
    assert np.isnan(u[0]) and u[1] == 0.0


def test_mason_u_known_nonzero_cases():
    # a unilateral transconductor: U = gm^2 / (4 g1 g2) = 0.01 / (4 x 0.02 x 0.005) = 25
    y = two_port(0.02, 0, 0.1, 0.005)
    assert rf.mason_u_from_y(y) == pytest.approx(25.0, rel=1e-12)
    assert rf.mason_u_from_s(rf.y_to_s(y)) == pytest.approx(25.0, rel=1e-9)
    # an ideal gyrator, lossless but not reciprocal: |-g - g|^2 / (4 (0 + g^2)) = 1
    # (|y21 + y12|^2 would give 0, a swapped denominator sign -1)
    assert rf.mason_u_from_y(two_port(0, 0.02, -0.02, 0)) == pytest.approx(1.0, rel=1e-12)


def test_mason_u_negative_denominator():
    # g11 g22 - g12 g21 = 0.01 x 0.005 - 0.001 x 0.1 = -5e-5: potentially unstable, U < 0:
    # U = |0.1 - 0.001|^2 / (4 x -5e-5) = 0.009801 / -2e-4 = -49.005 (a swapped sign: +49.005)
    y = two_port(0.01 + 0.003j, 0.001, 0.1, 0.005 - 0.002j)
    ys = two_port(0.005 - 0.002j, 0.1, 0.001, 0.01 + 0.003j)            # ports exchanged
    assert rf.mason_u_from_y(np.array([y, ys])) == pytest.approx([-49.005] * 2, rel=1e-12)
    assert rf.mason_u_from_s(rf.y_to_s(np.array([ys, y]))) == pytest.approx([-49.005] * 2, rel=1e-9)


# --- Rollett K at a unilateral point ---------------------------------------------

@pytest.mark.parametrize("s11, s22, k", [
    (1.2, 0.5, -np.inf),      # (1 - 1.44)(1 - 0.25) < 0
    (0.5, 1.2, -np.inf),      # the same, ports exchanged
    (0.5, 0.3, np.inf),       # (0.75)(0.91) > 0
    (0.3, 0.5, np.inf),
])
def test_rollett_k_unilateral_limit_has_the_numerators_sign(s11, s22, k):
    for s12, s21 in ((0, 2), (2, 0)):
        assert rf.rollett_k(two_port(s11, s12, s21, s22)) == k
        # the limit: K at S12 S21 = 2e-9 has the same sign and is large
        near = rf.rollett_k(two_port(s11, s12 + 1e-9, s21 + 1e-9, s22))
        assert np.sign(near) == np.sign(k) and abs(near) > 1e7


def test_rollett_k_unilateral_both_ports_above_one():
    # (1 - 1.44)(1 - 1.69) > 0: K -> +inf, but |Delta| = 1.56 > 1 marks it unstable
    s = two_port(1.2, 0, 2, 1.3)
    assert rf.rollett_k(s) == np.inf and abs(rf.delta(s)) == pytest.approx(1.56)
    assert not rf.unconditionally_stable(s)


@pytest.mark.parametrize("s11, s22", [(1.0, 0.5), (0.5, 1.0), (1.0, 1.2)])
def test_rollett_k_unilateral_zero_numerator_is_nan(s11, s22):
    assert np.isnan(rf.rollett_k(two_port(s11, 0, 2, s22)))
    with pytest.raises(rf.RfError, match="NaN"):
        rf.worst_min([1e9, 2e9], rf.rollett_k(np.array([ATT, two_port(s11, 0, 2, s22)])), 1e9, 2e9)


def test_minus_inf_k_picked_as_the_worst_in_both_orders():
    f = [1e9, 2e9, 3e9]
    bad = two_port(1.2, 0, 2, 0.5)                      # K = -inf
    k = rf.rollett_k(np.array([bad, UNEQUAL, ATT]))
    assert rf.worst_min(f, k, 1e9, 3e9) == (-np.inf, 1e9)
    k = rf.rollett_k(np.array([ATT, UNEQUAL, bad]))
    assert rf.worst_min(f, k, 1e9, 3e9) == (-np.inf, 3e9)
    assert rf.worst_min(f, k, 1e9, 2e9) == (pytest.approx(0.806, abs=5e-4), 2e9)   # out of band


def test_worst_min_and_max_refuse_infinity_on_the_wrong_side():
    f = [1e9, 2e9]
    with pytest.raises(rf.RfError, match="no finite value"):
        rf.worst_min(f, [np.inf, np.inf], 1e9, 2e9)
    with pytest.raises(rf.RfError, match="infinite"):
        rf.worst_max(f, [1.0, np.inf], 1e9, 2e9)
    with pytest.raises(rf.RfError, match="infinite"):
        rf.worst_max(f, [np.inf, 1.0], 1e9, 2e9)
