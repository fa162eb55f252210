"""cobia.lines: microstrip Z0, eeff and Q against known answers."""
import math

import pytest

from cobia import lines

STACK = """
DIELECTRIC air {THICKNESS=5.0 ER=1.0 }
CONDUCTOR TopMetal2 {THICKNESS=3.0 WMIN=2.0 SMIN=2.0 RPSQ=0.011 }
DIELECTRIC oxTopMetal1 {THICKNESS=10.0 ER=4.1 }
CONDUCTOR Metal1 {THICKNESS=0.5 WMIN=0.16 SMIN=0.18 RPSQ=0.1 }
DIELECTRIC fox {THICKNESS=1.0 ER=3.95 }
"""


def test_hammerstad_air_line_w_over_h_1():
    # a strip as wide as it is high, in air: 126.5 ohm (Hammerstad and Jensen)
    assert lines.z0_air(1.0, 1.0) == pytest.approx(126.5, abs=0.5)


def test_hammerstad_50_ohm_on_alumina():
    # er 9.8, w/h = 0.95: the textbook 50 ohm line
    w, h = 0.95, 1.0
    z0 = lines.z0_air(w, h) / math.sqrt(lines.eeff(w, h, 9.8))
    assert z0 == pytest.approx(49.6, abs=1.0)


def test_width_and_height_are_not_interchangeable():
    assert lines.z0_air(2.0, 1.0) < 100 < lines.z0_air(1.0, 2.0)


def test_wide_line_q_tends_to_the_parallel_plate_figure():
    # w/h = 200: L' = mu0 h / w and R' = (Rs_strip + Rs_ground) / w, so Q = 2 h / (ds + dg)
    h, rho = 10e-6, 3e-8
    z0, ee, q, _ = lines.line(2000e-6, h, 0.0, 4.0, rho, rho)
    d = lines.skin_depth(rho, lines.F_CENTRE)
    assert q == pytest.approx(2 * h / (2 * d), rel=0.05)


def test_loss_grows_with_resistivity():
    a = lines.line(25e-6, 14e-6, 3e-6, 4.1, 3e-8, 4.6e-8)
    b = lines.line(25e-6, 14e-6, 3e-6, 4.1, 6e-8, 9.2e-8)
    # Rs goes as sqrt(rho): twice the resistivity is sqrt(2) times the loss
    assert b[3] / a[3] == pytest.approx(math.sqrt(2), rel=0.02)


def test_stack_heights_from_the_file():
    layers = lines.read_itf(STACK)
    hs = lines.heights(layers)
    # conductors sit on the dielectric below and add no height of their own
    assert hs["Metal1"][0] == pytest.approx(1.0e-6)
    assert hs["TopMetal2"][0] == pytest.approx(11.0e-6)
    h, _ = lines.stack_line(layers, w=20e-6)
    assert h == pytest.approx(9.5e-6)


def test_width_for_target_impedance():
    layers = lines.read_itf(STACK)
    w = lines.width_for(layers, 50.0)
    assert lines.stack_line(layers, w=w)[1][0] == pytest.approx(50.0, abs=0.01)


def test_missing_layer_fails():
    layers = lines.read_itf(STACK.replace("Metal1", "MetalX"))
    with pytest.raises(lines.StackError):
        lines.stack_line(layers)


def test_garbled_stack_fails():
    with pytest.raises(lines.StackError):
        lines.read_itf("this is not a stack file\n")
