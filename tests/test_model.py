"""cobia.model: the Hillbrand-Russer chain against closed forms, and its inputs refused."""

import os

import numpy as np
import pytest

from cobia import model, rf
from cobia.model import ModelError

K = model.K_BOLTZMANN
T0 = 300.15                    # K: a block's temperature and the model's T0, as in ngspice
F = np.array([100e9, 245e9, 300e9])


def pi_attenuator_y(loss_db, z0=50.0):
    """Y of a matched resistive pi attenuator of loss_db (shunt R1, series R2, shunt R1)."""
    k = 10 ** (loss_db / 20)
    r1 = z0 * (k + 1) / (k - 1)
    r2 = z0 * (k * k - 1) / (2 * k)
    g1, g2 = 1 / r1, 1 / r2
    y = np.array([[g1 + g2, -g2], [-g2, g1 + g2]], dtype=complex)
    return np.broadcast_to(y, (len(F), 2, 2)).copy()


def passive_cy(y, t):
    """Cy of a passive block at temperature t: 4 k t Re(Y) (as ngspice's sp noise gives it)."""
    return 4 * K * t * y.real.astype(complex)


def line_y(z0, loss_db, beta_l):
    """Y of a uniform line, characteristic impedance z0 (real), loss_db matched loss and
    beta_l radians: from its ABCD, A = D = cosh(gl), B = z0 sinh(gl), C = sinh(gl)/z0."""
    gl = loss_db / 20 * np.log(10) + 1j * beta_l
    a, b = np.cosh(gl), z0 * np.sinh(gl)
    # Y = [[D/B, -(AD - BC)/B], [-1/B, A/B]], reciprocal: AD - BC = 1
    y = np.array([[a / b, -1 / b], [-1 / b, a / b]])
    return np.broadcast_to(y, (len(F), 2, 2)).copy()


def test_two_attenuators_gain_and_noise():
    """3 dB then 6 dB, matched, at T0: S21 = -9 dB and F = 9 dB (F of a passive = its loss)."""
    blocks = [(y, passive_cy(y, T0)) for y in (pi_attenuator_y(3.0), pi_attenuator_y(6.0))]
    _, _, s, fac = model.chain(blocks, T0)
    assert model.db20(s[:, 1, 0]) == pytest.approx(-9.0, abs=1e-6)
    assert model.db10(fac) == pytest.approx(9.0, abs=1e-6)
    assert np.all(abs(s[:, 0, 0]) < 1e-9)


def test_attenuator_read_at_another_t0():
    """A 6 dB pad at 358.15 K read with T0 = 290 K: F = 1 + (L - 1) 358.15/290."""
    y = pi_attenuator_y(6.0)
    a = model.y_to_abcd(y)
    fac = model.noise_factor(model.cy_to_ca(a, passive_cy(y, 358.15)), 290.0)
    loss = 10 ** 0.6
    assert fac == pytest.approx(1 + (loss - 1) * 358.15 / 290.0, rel=1e-9)


def test_matched_lossy_line_noise_equals_loss():
    y = line_y(50.0, 2.0, 1.1)
    _, _, s, fac = model.chain([(y, passive_cy(y, T0))], T0)
    assert model.db20(s[:, 1, 0]) == pytest.approx(-2.0, abs=1e-9)
    assert model.db10(fac) == pytest.approx(2.0, abs=1e-9)


def test_mismatched_line_noise_is_one_over_available_gain():
    """A 75 ohm lossy line in 50 ohm: F = 1/G_A = (1 - |S22|^2)/|S21|^2, which holds only
    with the correlation terms' signs right."""
    y = line_y(75.0, 1.5, 0.9)
    cy = passive_cy(y, T0)
    _, ca, s, fac = model.chain([(y, cy)], T0)
    # correlated (|C12| is 0.17 of sqrt(C11 C22) here): a real test of the signs
    assert np.all(abs(ca[:, 0, 1]) > 0.1 * np.sqrt(abs(ca[:, 0, 0] * ca[:, 1, 1])))
    expected = (1 - abs(s[:, 1, 1]) ** 2) / abs(s[:, 1, 0]) ** 2
    assert fac == pytest.approx(expected, rel=1e-9)
    # and two different mismatched lines in both orders: still 1/G_A of the whole
    y2 = line_y(30.0, 0.7, 2.3)
    for order in ([(y, cy), (y2, passive_cy(y2, T0))], [(y2, passive_cy(y2, T0)), (y, cy)]):
        _, _, s, fac = model.chain(order, T0)
        assert fac == pytest.approx((1 - abs(s[:, 1, 1]) ** 2) / abs(s[:, 1, 0]) ** 2, rel=1e-9)


def amplifier(gain_db, fmin_db, rn=20.0):
    """A matched unilateral amplifier block (S11 = S22 = S12 = 0) with Fmin at Yopt = 1/50 S:
    its (A, C_A), and its F from a 50 ohm source is Fmin."""
    s = np.zeros((len(F), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (gain_db / 20)
    a = model.y_to_abcd(rf.s_to_y(s))
    ca = model.ca_from_noise_params(np.full(len(F), 10 ** (fmin_db / 10)),
                                    np.full(len(F), 1 / 50 + 0j), np.full(len(F), rn), T0)
    return a, ca


def test_block_order_swapped_follows_friis():
    """Amplifier (10 dB, F 2 dB) and a 3 dB pad: pad first gives F = L F_amp; amplifier
    first gives F_amp + (L - 1)/G. The model must tell the two orders apart."""
    amp = amplifier(10.0, 2.0)
    y = pi_attenuator_y(3.0)
    ya = model.y_to_abcd(y)
    pad = (ya, model.cy_to_ca(ya, passive_cy(y, T0)))
    f_amp, loss, gain = 10 ** 0.2, 10 ** 0.3, 10.0
    a1, ca1 = model.cascade([pad, amp])
    a2, ca2 = model.cascade([amp, pad])
    assert model.noise_factor(ca1, T0) == pytest.approx(loss * f_amp, rel=1e-9)
    assert model.noise_factor(ca2, T0) == pytest.approx(f_amp + (loss - 1) / gain, rel=1e-9)
    assert model.db20(model.abcd_to_s(a1)[:, 1, 0]) == pytest.approx(7.0, abs=1e-9)
    assert model.db20(model.abcd_to_s(a2)[:, 1, 0]) == pytest.approx(7.0, abs=1e-9)


def test_noise_params_round_trip_and_fmin_at_optimum():
    fmin = np.array([1.5, 2.0, 3.1])
    yopt = np.array([0.02 - 0.005j, 0.013 + 0.007j, 0.031 + 0j])
    rn = np.array([12.0, 25.0, 40.0])
    ca = model.ca_from_noise_params(fmin, yopt, rn, T0)
    f2, y2, r2 = model.noise_params(ca, T0)
    assert f2 == pytest.approx(fmin, rel=1e-9)
    assert y2 == pytest.approx(yopt, rel=1e-9)
    assert r2 == pytest.approx(rn, rel=1e-9)
    for k in range(3):   # F at Zs = 1/Yopt is Fmin; off it, Fmin + Rn/Gs |Ys - Yopt|^2
        assert model.noise_factor(ca[k], T0, zs=1 / yopt[k]) == pytest.approx(fmin[k], rel=1e-9)
        assert model.noise_factor(ca[k], T0, zs=50) == pytest.approx(
            fmin[k] + rn[k] / 0.02 * abs(0.02 - yopt[k]) ** 2, rel=1e-9)


def test_noise_params_refuse_a_matrix_that_is_no_noise():
    with pytest.raises(ModelError, match="Rn"):
        model.noise_params(np.array([[[0, 0], [0, 1e-20]]], dtype=complex), T0)
    with pytest.raises(ModelError, match="semidefinite"):
        model.noise_params(np.array([[[1e-20, 0], [0, -1e-20]]], dtype=complex), T0)


def nport(blocks):
    """An 8-port Y and Cy that are block-diagonal in the model's port order."""
    y = np.zeros((len(F), 8, 8), dtype=complex)
    cy = np.zeros((len(F), 8, 8), dtype=complex)
    for (p, q), (yb, cb) in zip(model.BLOCKS, blocks):
        idx = np.ix_(range(len(F)), [p, q], [p, q])
        y[idx] = yb
        cy[idx] = cb
    return y, cy


def test_blocks_from_nport_and_isolation():
    ys = [pi_attenuator_y(d) for d in (1.0, 2.0, 3.0, 4.0)]
    blocks = [(y, passive_cy(y, T0)) for y in ys]
    y8, cy8 = nport(blocks)
    got = model.blocks_from_nport(y8, cy8)
    for (yb, cb), (yg, cg) in zip(blocks, got):
        assert np.array_equal(yb, yg) and np.array_equal(cb, cg)
    assert np.all(model.isolation(y8) == 0)
    y8[:, 1, 3] = y8[:, 3, 1] = -1e-3     # a 1 kohm leak from k1o to k2o
    assert np.all(model.isolation(y8) > 0.01)


def write_wrdata(path, f, vals):
    with open(path, "w") as fh:
        for k in range(len(f)):
            fh.write(" ".join(f"{f[k]:.8e} {v.real:.8e} {v.imag:.8e}" for v in vals[k]) + "\n")


def write_runs(folder, y8, cy8, s_joined, nf_db):
    for i in range(8):
        write_wrdata(os.path.join(folder, f"y_row{i + 1}.txt"), F, y8[:, i, :])
        write_wrdata(os.path.join(folder, f"cy_row{i + 1}.txt"), F, cy8[:, i, :])
    v = np.stack([s_joined[:, 0, 0], s_joined[:, 1, 0], s_joined[:, 0, 1], s_joined[:, 1, 1],
                  nf_db + 0j], axis=1)
    write_wrdata(os.path.join(folder, "joined.txt"), F, v)


def test_figures_from_files(tmp_path):
    """Four pads (1+2+3+4 dB) written as the bench's files: model S21 -10 dB, NF 10 dB; a
    joined run that reads S21 0.5 dB higher and NF 0.5 dB lower gives errors of 0.5 dB."""
    ys = [pi_attenuator_y(d) for d in (1.0, 2.0, 3.0, 4.0)]
    y8, cy8 = nport([(y, passive_cy(y, T0)) for y in ys])
    sj = np.zeros((len(F), 2, 2), dtype=complex)
    sj[:, 1, 0] = sj[:, 0, 1] = 10 ** (-9.5 / 20)
    write_runs(tmp_path, y8, cy8, sj, np.full(len(F), 9.5))
    f, y, cy = model.read_nport(tmp_path)
    fj, s, nf = model.read_joined(tmp_path)
    out = dict(model.figures(f, y, cy, fj, s, nf, T0)[0])
    assert out["s21_model_db"] == pytest.approx(-10.0, abs=1e-5)
    assert out["s21_chain_db"] == pytest.approx(-9.5, abs=1e-5)
    assert out["s21_error_db"] == pytest.approx(0.5, abs=1e-5)
    assert out["nf_model_db"] == pytest.approx(10.0, abs=1e-5)
    assert out["nf_chain_db"] == pytest.approx(9.5, abs=1e-5)
    assert out["nf_error_db"] == pytest.approx(0.5, abs=1e-5)
    assert out["block3_s21_db"] == pytest.approx(-3.0, abs=1e-5)
    assert out["block3_nf_db"] == pytest.approx(10 * np.log10(1 + (10 ** 0.3 - 1) * T0 / 290), abs=1e-5)
    # each error is a magnitude: a joined run 0.5 dB lower (S21) and higher (NF) gives the same
    sj[:, 1, 0] = 10 ** (-10.5 / 20)
    write_runs(tmp_path, y8, cy8, sj, np.full(len(F), 10.5))
    fj, s, nf = model.read_joined(tmp_path)
    out = dict(model.figures(f, y, cy, fj, s, nf, T0)[0])
    assert out["s21_error_db"] == pytest.approx(0.5, abs=1e-5)
    assert out["nf_error_db"] == pytest.approx(0.5, abs=1e-5)


def test_missing_or_garbled_block_file_fails(tmp_path):
    ys = [pi_attenuator_y(d) for d in (1.0, 2.0, 3.0, 4.0)]
    y8, cy8 = nport([(y, passive_cy(y, T0)) for y in ys])
    write_runs(tmp_path, y8, cy8, np.zeros((len(F), 2, 2)) + 0.1, np.full(len(F), 9.0))
    os.remove(tmp_path / "cy_row3.txt")
    with pytest.raises(ModelError, match="cy_row3.txt: missing"):
        model.read_nport(tmp_path)
    write_runs(tmp_path, y8, cy8, np.zeros((len(F), 2, 2)) + 0.1, np.full(len(F), 9.0))
    text = (tmp_path / "y_row5.txt").read_text().splitlines()
    text[1] = text[1].replace(text[1].split()[4], "1.2.3e-3", 1)
    (tmp_path / "y_row5.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ModelError, match="y_row5"):
        model.read_nport(tmp_path)
    write_runs(tmp_path, y8, cy8, np.zeros((len(F), 2, 2)) + 0.1, np.full(len(F), 9.0))
    text = (tmp_path / "y_row2.txt").read_text().splitlines()
    (tmp_path / "y_row2.txt").write_text("\n".join(text[:-1] + [text[-1].rsplit(" ", 3)[0]]) + "\n")
    with pytest.raises(ModelError, match="y_row2"):
        model.read_nport(tmp_path)
    (tmp_path / "joined.txt").write_text("")
    with pytest.raises(ModelError):
        model.read_joined(tmp_path)


def test_chain_deck_has_a_port_on_each_side_of_every_cut():
    deck = model.chain_deck("* head\n")
    # a port whose node has a DC path (rfin, e2i..e4i, rfout) reaches it through a DC
    # block; k1o..k3o (behind the coupling caps) directly
    for k, p in enumerate(model.PORTS, start=1):
        if p.startswith("k"):
            assert f"V{k} {p} 0 dc 0 ac 1 portnum {k} z0 50\n" in deck
        else:
            assert f"V{k} p{k} 0 dc 0 ac 1 portnum {k} z0 50\nCB{k} p{k} {p} 1u\n" in deck
    assert "XCH rfin rfout vcc iref range 0 k1o e2i k2o e3i k3o e4i cobia_chain" in deck
    for n in range(1, 5):
        assert f"let ic{n}_ma = -l.xch.xlc{n}.l1#branch*1e3\n" in deck
        assert f"let ic{n}_ma = -l.xdut.xch.xlc{n}.l1#branch*1e3\n" in model.joined_deck("* head\n")
    for i in range(1, 9):
        assert f"wrdata cy_row{i}.txt Cy_{i}_1 " in deck and f"Y_{i}_8\n" in deck
    assert "sp lin 200 1e+09 3.99e+11 1" in deck


def test_block_touchstone_reads_back_with_its_noise(tmp_path):
    """A block written with its noise block reads back: the same S, and noise parameters
    that give the block's own F from a 50 ohm source (at 290 K, the file's T0)."""
    y = line_y(75.0, 1.5, 0.9)
    cy = passive_cy(y, 290.0)
    path = tmp_path / "block.s2p"
    model.block_touchstone(path, F, y, cy, "a 75 ohm line")
    net = model.touchstone.read(path, z0=50.0)
    assert net.s == pytest.approx(rf.y_to_s(y), abs=1e-6)
    n = net.noise
    assert n is not None and np.allclose(n.f, F)
    gs = 0.0   # 50 ohm source
    fmin = 10 ** (n.nfmin_db / 10)
    fac = fmin + 4 * n.rn / 50 * abs(gs - n.gopt) ** 2 / ((1 - abs(gs) ** 2) * abs(1 + n.gopt) ** 2)
    expected = (1 - abs(rf.y_to_s(y)[:, 1, 1]) ** 2) / abs(rf.y_to_s(y)[:, 1, 0]) ** 2
    assert fac == pytest.approx(expected, rel=1e-5)


IC = [6.63, 8.79, 8.78, 8.79]      # mA, stage 1 first: the tt bias


def test_equal_collector_currents_agree():
    assert model.bias_mismatch(IC, list(IC)) == []
    # within 1 %, either way
    assert model.bias_mismatch([IC[0], IC[1] * 1.009, IC[2], IC[3]], IC) == []
    assert model.bias_mismatch(IC, [IC[0], IC[1], IC[2] * 1.009, IC[3]]) == []


@pytest.mark.parametrize("stage", [0, 3])
def test_one_current_off_by_1p5_percent_fails_in_either_order(stage):
    off = list(IC)
    off[stage] *= 1.015
    for chain, joined in ((off, IC), (IC, off)):
        why = model.bias_mismatch(chain, joined)
        assert len(why) == 1 and why[0].startswith(f"stage {stage + 1}: ")
    assert "+1.50 %" in model.bias_mismatch(off, IC)[0]


@pytest.mark.parametrize("bad", [None, float("nan"), "8.7x", 0.0, -8.79])
def test_a_missing_or_garbled_current_fails(bad):
    for chain, joined in (([IC[0], bad, IC[2], IC[3]], IC), (IC, [IC[0], bad, IC[2], IC[3]])):
        why = model.bias_mismatch(chain, joined)
        assert len(why) == 1 and why[0].startswith("stage 2: ")
    assert model.bias_mismatch(IC[:3], IC) == ["stage 4: no collector current from the eight-port run"]
    assert model.bias_mismatch(IC, IC + [8.8]) == ["more than 4 collector currents"]


def test_bench_reads_each_currents_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\nic1_ma = 6.63344\nic2_ma = 8.78463\n")
    assert model._printed(str(log), "ic2_ma") == pytest.approx(8.78463)
    with pytest.raises(ModelError, match="no 'ic3_ma = number' line"):
        model._printed(str(log), "ic3_ma")


def test_decks_give_the_operating_point_its_first_guess():
    """Both decks set every emitter junction and stub end to 0.1 V as Newton's first
    guess, on the instance path of each deck."""
    chain = model.chain_deck("* head\n")
    joined = model.joined_deck("* head\n")
    for n in range(1, 5):
        assert f"v(xch.ej{n})=0.1" in chain and f"v(xch.sg{n})=0.1" in chain
        assert f"v(xdut.xch.ej{n})=0.1" in joined and f"v(xdut.xch.sg{n})=0.1" in joined
        assert f"v(xch.b{n})=1.1" in chain and f"v(xdut.xch.c{n})=1.45" in joined
    assert "v(vcc)=1.45" in chain and "v(iref)=1.1" in joined
    # the benches give the same guess (a hand-written copy in each deck)
    for deck in ("sp.sp", "kick.sp", "rfin_short.sp"):
        text = open(os.path.join(os.path.dirname(__file__), "..", "benches", deck)).read()
        for n in range(1, 5):
            assert f"v(xdut.xch.ej{n})=0.1" in text and f"v(xdut.xch.tj{n})=1.45" in text
    assert chain.index(".nodeset") < chain.index(".control")
