"""cobia.decay: the matrix pencil on responses with known modes, and its inputs refused.

A synthetic response is sampled as the kick bench's solver gives it: a mode s
integrated by the trapezoidal rule at the step h moves by z = (1 + s h/2)/(1 - s h/2)
a step, so the fit must return s itself.
"""

import os

for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(_name, "1")   # one thread, as the module runs

import numpy as np  # noqa: E402
import pytest

from cobia import decay
from cobia.decay import DecayError

H = decay.STEP


def mode_s(zeta, f):
    """The mode s (1/s) of damping ratio zeta whose frequency Im s / 2 pi is f (Hz)."""
    wn = 2 * np.pi * f / np.sqrt(1 - zeta ** 2)
    return wn * (-zeta + 1j * np.sqrt(1 - zeta ** 2))


def ring(t, terms):
    """sum of a cos(Im s t + phase) e^(Re s t), sampled as trapezoidal integration at H
    gives it (t on the grid k H), for terms [(zeta, f, a, phase)]; zero before t = 0."""
    k = np.round(t / H)
    y = np.zeros(len(t))
    for zeta, f, a, phase in terms:
        s = mode_s(zeta, f)
        z = (1 + s * H / 2) / (1 - s * H / 2)
        y += np.where(k >= 0, a * np.real(np.exp(1j * phase) * z ** np.maximum(k, 0)), 0.0)
    return y


def test_trapezoidal_poles_map_back_to_the_circuits_modes():
    s = np.array([mode_s(0.05, 245e9), mode_s(-0.02, 100e9), -3e10 + 0j])
    z = (1 + s * H / 2) / (1 - s * H / 2)
    assert decay.circuit_modes(z, H) == pytest.approx(s, rel=1e-9)


@pytest.mark.parametrize("zeta, f", [(0.05, 245e9), (0.1, 122e9), (0.02, 380e9)])
def test_a_damped_sinusoid_returns_its_zeta(zeta, f):
    t = H * np.arange(600)
    got = decay.modes(ring(t, [(zeta, f, 1e-3, 0.7)]), H)
    assert got[0][0] == pytest.approx(zeta, rel=0.02)
    assert got[0][1] == pytest.approx(f, rel=0.01)
    assert len(got) == 1


@pytest.mark.parametrize("first, second", [((0.03, 120e9), (0.1, 270e9)),
                                           ((0.1, 270e9), (0.03, 120e9))])
def test_two_modes_in_either_order_give_the_less_damped_first(first, second):
    t = H * np.arange(800)
    y = ring(t, [(*first, 2e-3, 0.0), (*second, 1e-3, 1.1)])
    got = decay.modes(y, H)
    assert got[0][0] == pytest.approx(0.03, rel=0.02)
    assert got[0][1] == pytest.approx(120e9, rel=0.01)
    assert got[1][0] == pytest.approx(0.1, rel=0.02)


def test_responses_fitted_together_in_either_order():
    """One mode in each of two responses: both found with one set of poles, the less
    damped first, whichever row holds it; the row of each mode is the one it is in."""
    t = H * np.arange(400)
    a = ring(t, [(0.03, 120e9, 2e-3, 0.0)])
    b = ring(t, [(0.09, 270e9, 5e-4, 0.0)])
    for rows, where in (([a, b], 0), ([b, a], 1)):
        got = decay.modes(np.array(rows), H)
        assert [round(m[0], 3) for m in got] == [0.03, 0.09]
        assert got[0][4] == where and got[1][4] == 1 - where
        assert got[1][2] == pytest.approx(1.0, rel=0.01)   # its own response's peak


def test_lowpass_keeps_the_modes_and_drops_the_solvers_ring():
    t = H * np.arange(500)
    y = ring(t, [(0.05, 245e9, 1e-3, 0.2), (0.0005, 950e9, 1e-3, 0.0)])
    f = decay.lowpass(y)
    assert len(f) == len(y) - decay.TAPS + 1
    got = decay.modes(f, H)
    assert len(got) == 1 and got[0][0] == pytest.approx(0.05, rel=0.01)
    # the 950 GHz ring (1 mV) is down by more than 50 dB: what is left is the 245 GHz mode
    clean = decay.lowpass(ring(t, [(0.05, 245e9, 1e-3, 0.2)]))
    assert np.max(np.abs(f - clean)) < 1e-3 * 10 ** (-50 / 20)


def test_distinct_modes_merge_within_3_percent():
    found = [(0.05, 122e9), (0.048, 124e9), (0.07, 300e9), (0.065, 296e9), (0.09, 80e9)]
    assert decay.distinct(found) == [(0.048, 124e9), (0.065, 296e9), (0.09, 80e9)]
    # the same list in another order
    assert decay.distinct(found[::-1]) == [(0.048, 124e9), (0.065, 296e9), (0.09, 80e9)]


def test_a_growing_mode_gives_a_negative_zeta():
    t = H * np.arange(600)
    got = decay.modes(ring(t, [(-0.01, 230e9, 1e-4, 0.3), (0.08, 270e9, 1e-3, 0.0)]), H)
    assert got[0][0] == pytest.approx(-0.01, rel=0.05)
    assert got[0][1] == pytest.approx(230e9, rel=0.01)


def test_modes_out_of_band_or_too_small_do_not_count():
    t = H * np.arange(600)
    # an undamped 900 GHz ring (a line section's, left undamped by the solver) and
    # a 0.5 % term beside a 0.08 mode at 200 GHz
    y = ring(t, [(0.0005, 900e9, 1e-3, 0.0), (0.001, 150e9, 5e-6, 0.0),
                 (0.08, 200e9, 1e-3, 0.4)])
    got = decay.modes(y, H)
    assert len(got) == 1 and got[0][0] == pytest.approx(0.08, rel=0.02)


def test_a_response_that_is_no_sum_of_modes_fails():
    rng = np.random.default_rng(1)
    with pytest.raises(DecayError, match="misses a response"):
        decay.modes(rng.standard_normal(400), H, sv_rel=0.5)
    with pytest.raises(DecayError, match="nothing to fit"):
        decay.modes(np.array([1.0, np.nan] * 20), H)


# --- The kick bench's file --------------------------------------------------------

def write_kick(path, rings, t_end=decay.T_END, base=1.48):
    """A kick.txt as the bench writes it.  rings: {node index: [(zeta, f, a, phase)]},
    the same response after each kick (starting 1 ps after it), on a 1.48 V bias."""
    t = H * np.arange(int(round(t_end / H)) + 1)
    v = np.full((len(t), len(decay.NODES)), base)
    v[:, 4] = 0.0                                  # rfout sits at 0 V
    for j in range(len(decay.NODES)):
        for ta in decay.KICKS:
            # every node rings a little at 300 GHz; the asked modes on top
            v[:, j] += ring(t - ta - 1e-12, [(0.15, 300e9, 1e-3, 0.0)] + rings.get(j, []))
    rows = np.column_stack([t, v])
    with open(path, "w") as fh:
        fh.write(" " + " ".join(f"{h:<17}" for h in decay.HEADER) + "\n")
        for r in rows:
            fh.write(" " + " ".join(f"{x: .10e}" for x in r) + "\n")


@pytest.fixture(scope="module")
def two_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kick")
    a, b = folder / "a.txt", folder / "b.txt"
    write_kick(a, {1: [(0.03, 120e9, 2e-3, 0.0)], 3: [(0.07, 240e9, 2e-3, 0.5)]})
    write_kick(b, {1: [(0.07, 240e9, 2e-3, 0.5)], 3: [(0.03, 120e9, 2e-3, 0.0)]})
    return a, b


def test_kick_file_picks_the_least_damped_response_in_either_order(two_files):
    for path, node in zip(two_files, ("c2", "c4")):
        figures, words = decay.measure_kick(str(path))
        got = dict(figures)
        assert got["zeta_min"] == pytest.approx(0.03, rel=0.02)
        assert got["zeta_min_ghz"] == pytest.approx(120, rel=0.01)
        tau = 1e12 / (0.03 * 2 * np.pi * 120e9 / np.sqrt(1 - 0.03 ** 2))
        assert got["zeta_min_tau_ps"] == pytest.approx(tau, rel=0.02)
        for m in range(1, 5):
            assert got[f"zeta_e{m}"] == pytest.approx(0.03, rel=0.02)
        # then the 240 GHz mode, then the 300 GHz one that every node has
        assert got["zeta_2nd"] == pytest.approx(0.07, rel=0.02)
        assert got["zeta_2nd_ghz"] == pytest.approx(240, rel=0.01)
        assert got["zeta_3rd"] == pytest.approx(0.15, rel=0.02)
        assert f"strongest in {node}'s response" in words


def test_main_prints_figures(two_files, capsys):
    assert decay.main(["kick", str(two_files[0])]) == 0
    out = capsys.readouterr().out
    assert "zeta_min = 0.03" in out and "zeta_min_ghz = 12" in out


def test_missing_or_garbled_file_fails(tmp_path, two_files, capsys):
    assert decay.main(["kick", str(tmp_path / "none.txt")]) == 1
    assert "missing" in capsys.readouterr().err
    lines = two_files[0].read_text().splitlines()
    cases = {
        "header": ["time v(c1)"] + lines[1:],
        "not a row of numbers": lines[:500] + [lines[500].replace("e-", "x-", 1)] + lines[501:],
        "columns, not": lines[:700] + [lines[700].rsplit(" ", 1)[0]] + lines[701:],
        "stopped at": lines[:15000],
        "no data": lines[:2],
        "time does not increase": lines[:900] + [lines[899]] + lines[900:],
    }
    for says, text in cases.items():
        path = tmp_path / "bad.txt"
        path.write_text("\n".join(text) + "\n")
        with pytest.raises(DecayError, match=says):
            decay.measure_kick(str(path))
        assert decay.main(["kick", str(path)]) == 1
        assert capsys.readouterr().out == ""


def test_usage_fails():
    assert decay.main([]) == 1
    assert decay.main(["sp"]) == 1


def test_default_file_is_in_the_run_folder(tmp_path, two_files, monkeypatch):
    os.symlink(two_files[1], tmp_path / "kick.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert decay.main(["kick"]) == 0
