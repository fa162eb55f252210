"""cobia.stage and the gain figures it takes from cobia.rf: known answers, picks tried in
both orders, and garbled or missing ngspice output refused."""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from cobia import rf, stage
from cobia.stage import StageError
from cobia.tables import TableError, run_ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def two_port(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


ATT = two_port(0, 0.5, 0.5, 0)            # matched 6 dB attenuator
UNEQUAL = two_port(0.6, 0.1, 3, 0.4)      # K 0.806: potentially unstable
BILATERAL = two_port(0.3, 0.05, 2, 0.4)   # K 3.752, |Delta| 0.02
# K = (1 - 0.36 - 0.16 + |0.24 - 0.6j|^2) / (2 x 0.6) = 0.8976 / 1.2 = 0.748; MSG 15;
# U = |S21/S12 - 1|^2 / (2 K |S21/S12| - 2 Re(S21/S12)) = 226 / 22.44 = 10.071
POTENTIAL = two_port(0.6, 0.2j, 3, 0.4)


# --- MAG and MSG -----------------------------------------------------------------

def test_mag_of_a_matched_attenuator_is_its_gain():
    assert rf.mag(ATT) == pytest.approx(0.25, rel=1e-12)


def test_mag_of_a_unilateral_amplifier():
    # |S21|^2 / ((1 - |S11|^2)(1 - |S22|^2)) = 4 / (0.75 x 0.91) = 5.860806
    s = two_port(0.5, 0, 2, 0.3j)
    assert rf.mag(s) == pytest.approx(5.860806, rel=1e-6)
    assert rf.mag(two_port(0.5, 1e-7, 2, 0.3j)) == pytest.approx(5.860806, rel=1e-5)


def test_mag_of_a_bilateral_two_port():
    # Delta = 0.12 - 0.10 = 0.02; K = (1 - 0.09 - 0.16 + 0.0004) / (2 x 0.1) = 3.752;
    # MAG = |S21/S12| (K - sqrt(K^2 - 1)) = 40 x (3.752 - 3.616283) = 5.4287
    # (a sign slip in Delta, 0.22, gives K 3.992 and MAG 5.12)
    assert rf.rollett_k(BILATERAL) == pytest.approx(3.752, rel=1e-9)
    assert rf.mag(BILATERAL) == pytest.approx(5.4287, abs=2e-4)


def test_k_below_one_gives_msg():
    gain, is_mag = rf.max_gain(UNEQUAL)
    assert (float(gain), bool(is_mag)) == (pytest.approx(30.0), False)   # |3 / 0.1|
    with pytest.raises(rf.RfError, match="not unconditionally stable"):
        rf.mag(UNEQUAL)
    with pytest.raises(rf.RfError, match="S12 is zero"):
        rf.msg(two_port(0.5, 0, 2, 0.3))


def test_max_gain_picks_per_point_in_both_orders():
    g, m = rf.max_gain(np.array([ATT, UNEQUAL, BILATERAL]))
    assert g == pytest.approx([0.25, 30.0, 5.4287], abs=2e-4)
    assert list(m) == [True, False, True]
    g, m = rf.max_gain(np.array([UNEQUAL, BILATERAL, ATT]))
    assert g == pytest.approx([30.0, 5.4287, 0.25], abs=2e-4)
    assert list(m) == [False, True, True]


def test_k_above_one_with_delta_above_one_is_not_mag():
    # S11 = S22 = 1.2, S12 = S21 = 0.1: K = (1 - 2.88 + 2.0736) / 0.02 = 9.68 > 1, |Delta| 1.43
    s = two_port(1.2, 0.1, 0.1, 1.2)
    assert rf.rollett_k(s) > 1 and abs(rf.delta(s)) > 1
    gain, is_mag = rf.max_gain(s)
    assert not is_mag and float(gain) == pytest.approx(1.0)


# --- The stage's figures from sp output -----------------------------------------------

def grid():
    n, f1, f2 = stage.F_SP
    return np.linspace(f1, f2, n)


def sp_rows(s, nfmin_db=5.0, nfmin_im=0.0):
    """sp.txt rows: f, then re im of S11 S12 S21 S22 NFmin."""
    f = grid()
    s = np.broadcast_to(s, (len(f), 2, 2))
    cols = [f]
    for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)):
        cols += [s[:, i, j].real, s[:, i, j].imag]
    cols += [np.full(len(f), nfmin_db), np.full(len(f), nfmin_im)]
    return np.column_stack(cols)


def test_figures_at_245_ghz_and_least_k_in_both_orders():
    s = np.repeat(BILATERAL[None], len(grid()), axis=0)
    s[9] = UNEQUAL                                      # 10 GHz: K 0.806
    f, s2, nf = stage.two_port(sp_rows(s))
    fig = stage.figures(f, s2, nf)
    assert fig["mag_db"] == pytest.approx(10 * math.log10(5.4287), abs=2e-4)
    assert fig["is_mag"] == 1
    assert fig["k_245"] == pytest.approx(3.752)
    assert (round(fig["k_min"], 3), fig["k_min_ghz"]) == (0.806, 10.0)
    assert fig["u_db"] == pytest.approx(10 * math.log10(float(rf.mason_u_from_s(BILATERAL))))
    assert fig["nfmin_db"] == 5.0
    s = np.repeat(BILATERAL[None], len(grid()), axis=0)
    s[389] = UNEQUAL                                    # 390 GHz: K 0.806
    s[244] = POTENTIAL                                  # 245 GHz: MSG, K 0.748
    f, s2, nf = stage.two_port(sp_rows(s))
    fig = stage.figures(f, s2, nf)
    assert (fig["is_mag"], fig["mag_db"]) == (0, pytest.approx(10 * math.log10(15)))
    assert fig["u_db"] == pytest.approx(10 * math.log10(10.071), abs=1e-3)
    assert (round(fig["k_min"], 3), fig["k_min_ghz"]) == (0.748, 245.0)
    s[244] = BILATERAL
    f, s2, nf = stage.two_port(sp_rows(s))
    assert stage.figures(f, s2, nf)["k_min_ghz"] == 390.0
    s[244] = UNEQUAL                                    # U < 0 at 245 GHz: no dB
    f, s2, nf = stage.two_port(sp_rows(s))
    with pytest.raises(StageError, match="U = -"):
        stage.figures(f, s2, nf)
    f, s2, nf = stage.two_port(sp_rows(ATT))            # reciprocal: U = 0 has no dB
    with pytest.raises(StageError, match="U"):
        stage.figures(f, s2, nf)


def test_garbled_sp_output_is_refused():
    rows = sp_rows(ATT)
    with pytest.raises(StageError, match="NFmin"):
        stage.two_port(sp_rows(ATT, nfmin_im=0.1))
    bad = rows.copy()
    bad[5, 10 - 1] = np.nan                             # NFmin NaN
    with pytest.raises(StageError, match="NFmin"):
        stage.two_port(bad)
    f, s, nf = stage.two_port(rows[:-1])                # 399 points
    with pytest.raises(StageError, match="grid"):
        stage.figures(f, s, nf)
    bad = rows.copy()
    bad[100, 5] = np.inf                                # S21 infinite
    f, s, nf = stage.two_port(bad)
    with pytest.raises(rf.RfError):
        stage.figures(f, s, nf)


def run(variant="bare", bias="high", lb=0.0, nx=4, ic=8.3e-3, q_line=0):
    return {"variant": variant, "bias": bias, "nx": nx, "units": nx, "ic_target": ic, "vb": 0.9,
            "lb_ph": lb, "q_lb": 10, "sh_um": 100, "ld_um": 90, "q_line": q_line}


def test_results_check_counts_and_current():
    runs = [run(lb=0.0), run("stage2_q20", lb=1.0, q_line=20)]
    op = np.array([[0, 0.91, 1.5, 8.30e-3, 40.0], [0, 0.91, 1.5, 8.31e-3, 40.0]])
    sp = np.vstack([sp_rows(POTENTIAL), sp_rows(BILATERAL)])
    rows = stage.results(runs, op, sp, "tt")
    assert [r["lb_ph"] for r in rows] == [0.0, 1.0]
    assert (rows[0]["is_mag"], rows[0]["mag_db"]) == (0, pytest.approx(10 * math.log10(15)))
    assert rows[1]["mag_db"] == pytest.approx(10 * math.log10(5.4287), abs=1e-4)
    assert rows[0]["ic_ma"] == pytest.approx(8.30)
    assert (rows[0]["sh_um"], rows[1]["sh_um"], rows[1]["q_line"]) == (0, 100, 20)
    with pytest.raises(StageError, match="sp rows"):
        stage.results(runs, op, sp[:-1], "tt")
    with pytest.raises(StageError, match="operating points"):
        stage.results(runs, op[:1], sp, "tt")
    op[1, 3] = 8.6e-3                                   # 3.6 % off its target
    with pytest.raises(StageError, match="I_C"):
        stage.results(runs, op, sp, "tt")


def test_missing_or_failed_ngspice_output_raises(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: this check can't run")
    monkeypatch.chdir(tmp_path)
    quiet = "* writes nothing\nr1 a 0 1k\nv1 a 0 dc 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(TableError, match="wrote no sp.txt"):
        run_ngspice("quiet.sp", quiet, ["sp.txt"])
    broken = "* an unknown device\nr1 a 0 1k\nv1 a 0 dc 1\nxbad a 0 nosuchcell\n.end\n"
    with pytest.raises(TableError, match="ngspice failed"):
        run_ngspice("broken.sp", broken, [])


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for v in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(v, raising=False)
    with pytest.raises(StageError, match="not run by signoff"):
        stage.bench()
    r = subprocess.run(["python3", "-m", "cobia.stage", "bench"], cwd=ROOT,
                       capture_output=True, text=True,
                       env={k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")})
    assert r.returncode == 1 and r.stdout == ""


# --- Decks and inputs ---------------------------------------------------------------

def test_lb_names_and_grid():
    assert stage.lb_tag(2.8) == "lb2p8" and stage.lb_tag(0) == "lb0p0"
    assert stage.LB_GRID_PH == (0, 1, 1.4, 2, 2.8, 3, 4, 4.2, 5.6, 6, 8, 8.4)


STAGE4 = {"units": 4, "unit_nx": 1, "re_w_um": 12.0, "re_l_um": 37.3}


def test_decks_hold_the_connection_and_one_sp_a_run():
    device = stage.fixture(STAGE4, 1)
    head = stage._deck_head("t", "h.spice", "n.spice", "l.spice", device)
    units = [f"xq{u} c b e 0 npn13G2 Nx=1\n" for u in "abcd"]
    assert all(u in head for u in units) and "xqe " not in head and "xlb b g lq" in head
    assert "cb1 e p1 1u" in head and "cb2 c p2 1u" in head
    assert "lfe e ere 1" in head and "lfc c vc 1" in head and "vbb g 0 dc {vbset}" in head
    # the emitter's DC return through the circuit's R_E (3 um an emitter, 37.3 um long)
    assert "xre ere 0 0 rsil w=12e-6 l=37.3e-6 b=0" in head
    ce = stage.ce_deck_head("t", "h.spice", "n.spice", "l.spice", device)
    assert "cb1 b p1 1u" in ce and "xre e 0 0 rsil" in ce and "cse e 0 1u" in ce
    assert all(u in ce for u in units)
    runs = [run(lb=0.0), run("stage1_q50", lb=2.8, q_line=50)]
    deck = stage.sp_deck(head, runs, device)
    assert deck.count("sp lin 400 1000000000.0 400000000000.0 1") == 2
    assert "alterparam lbt = 2.8p" in deck and "alterparam qline = 50" in deck
    assert "alterparam nx" not in deck and deck.count("let dt = v(xqa.t)\n") == 2
    # a run of another device is not run on this one
    with pytest.raises(StageError, match="6 units in a deck of 4"):
        stage.sp_deck(head, [run(nx=6)], device)
    lines = stage.embedded_lines()
    assert "xsha e xshm 0 tline z0=50 len={lsh/2} q={qline}" in lines
    assert "xldb xldm cld 0 tline z0=50 len={lld/2} q={qline}" in lines
    assert "csh esh 0 1u" in lines and "cld cld 0 1u" in lines


def test_plan_holds_every_variant_once():
    vb = {b: 0.9 for b in stage.BIASES}
    lengths = {f"cb_{k}{n}": 100.0 for k in ("sh", "ld") for n in range(1, 5)}
    devs = stage.devices(STAGE4)
    runs = stage.plan_runs(vb, lengths, [20, 50], devs)
    keys = [(r["variant"], r["bias"], r["lb_ph"]) for r in runs]
    assert len(keys) == len(set(keys))
    nb, nl = len(stage.BIASES), len(stage.LB_BASE_PH)
    assert len(runs) == nb * (1 + len(stage.LB_GRID_PH) + nl * (1 + 2 * 4))
    assert {r["q_line"] for r in runs if r["variant"] == "stage3_q50"} == {50}
    assert {(r["units"], r["nx"]) for r in runs if r["bias"] == "high_nx6"} == {(6, 6)}
    assert {(r["units"], r["nx"]) for r in runs if r["bias"] != "high_nx6"} == {(4, 4)}
    # a bias with no V_B is left out: one device's decks at a time
    part = stage.plan_runs({"high_nx6": 0.9}, lengths, [20, 50], devs)
    assert {r["bias"] for r in part} == {"high_nx6"} and len(part) == len(runs) // nb


def test_tline_defaults(tmp_path):
    p = tmp_path / "l.spice"
    p.write_text("* lines\n.subckt tline a b g z0=50 len=50u eeff=3.1 q=50\n.ends\n")
    assert (stage.tline_default(p, "q"), stage.tline_default(p, "eeff")) == (50, 3.1)
    p.write_text("* lines\n.subckt tline a b g z0=50 len=50u\n.ends\n")
    with pytest.raises(StageError, match="default q"):
        stage.tline_default(p, "q")
    assert stage.tline_default(os.path.join(ROOT, "spice", "lumped.spice"), "q") > 0


def test_line_lengths_from_the_netlist(tmp_path):
    p = tmp_path / "c.spice"
    good = ".param cb_sh1 = 134u cb_sh2 = 93u cb_sh3 = 93u cb_sh4 = 110u\n" \
           ".param cb_ld1 = 94u cb_ld2 = 88u cb_ld3 = 86u cb_ld4 = 66u\n"
    p.write_text(good)
    got = stage.line_lengths(p)
    assert got["cb_sh1"] == pytest.approx(134) and got["cb_ld4"] == pytest.approx(66)
    p.write_text(good.replace(" cb_ld4 = 66u", ""))
    with pytest.raises(StageError, match="cb_ld4"):
        stage.line_lengths(p)
    p.write_text(good.replace("cb_sh2 = 93u", "cb_sh2 = 300u"))
    with pytest.raises(StageError, match="cb_sh2"):
        stage.line_lengths(p)


def test_product_netlist_has_the_stage_lines():
    got = stage.line_lengths(os.path.join(ROOT, "spice", "cobia.spice"))
    assert len(got) == 2 * stage.STAGES


# --- The bound ------------------------------------------------------------------------

def friis_by_hand(nf_db, g_db):
    f = [10 ** (x / 10) for x in nf_db]
    g = [10 ** (x / 10) for x in g_db]
    return f, g


def test_friis_known_answers_in_both_orders():
    # F = 2 + 1/2 + 1/4 + 1/8 = 2.875 (4.5864 dB): four stages of 3.0103 dB and 3.0103 dB
    assert stage.friis_db([3.0103] * 4, [3.0103] * 4) == pytest.approx(4.5864, abs=1e-3)
    # 3 dB then 6 dB with 10 dB first: 2 + 2.981/10 = 2.298 (3.614 dB);
    # the other order, 0 dB first: 3.981 + 1/1 = 4.981 (6.973 dB)
    assert stage.friis_db([3.0103, 6.0], [10.0, 0.0]) == pytest.approx(3.614, abs=1e-3)
    assert stage.friis_db([6.0, 3.0103], [0.0, 10.0]) == pytest.approx(6.973, abs=1e-3)
    with pytest.raises(StageError):
        stage.friis_db([3.0], [])


def brow(corner, variant, bias, lb, k=2.0, mag_db=1.0, nfmin_db=8.0, is_mag=1, q_line=0):
    return {"corner": corner, "variant": variant, "bias": bias, "nx": 4.0, "units": 4.0,
            "ic_ma": 8.3,
            "lb_ph": lb, "k_245": k, "mag_db": mag_db, "is_mag": is_mag,
            "nfmin_db": nfmin_db, "u_db": 2.0, "k_min": 0.2, "dt_k": 40.0, "q_line": q_line}


def fast_cold(k_by_lb, bias="high"):
    return [brow("fast_cold", "bare", bias, lb, k=k_by_lb(lb)) for lb in stage.LB_GRID_PH]


def test_stable_lb_in_both_orders():
    # K falls with LB_total: 1 at 4.5 pH, so x 1.4 keeps it above 1 up to LB 3 (4.2 pH)
    assert stage.stable_lb(fast_cold(lambda lb: 1.9 - 0.2 * lb), "high") == 3
    # K rises with LB_total: every LB whose x 1.4 is simulated passes, up to 6 pH (8.4)
    assert stage.stable_lb(fast_cold(lambda lb: 0.5 + 0.2 * lb), "high") == 6
    # a dip at 2.8 pH only: LB 2 fails, 3 passes; the largest passing is taken
    assert stage.stable_lb(fast_cold(lambda lb: 0.5 if lb == 2.8 else 0.9 if lb > 4.3
                                     else 1.5), "high") == 3
    assert stage.stable_lb(fast_cold(lambda lb: 0.9), "high") is None


def test_bound_sums_stages_and_counts_four():
    rows = []
    for bias in stage.BIASES:
        rows += fast_cold(lambda lb: 1.9 - 0.2 * lb, bias)   # LB_total 3 pH
        for lb in stage.LB_GRID_PH:
            rows.append(brow("tt", "bare", bias, lb, mag_db=1.0 + 0.1 * lb, nfmin_db=8.0))
        for lb in stage.LB_BASE_PH:
            rows.append(brow("tt", "ideal_lb", bias, lb, mag_db=1.2 + 0.1 * lb))
            rows.append(brow("fast_cold", "ideal_lb", bias, lb))
            for n in range(1, 5):
                for q in (20, 50):
                    rows.append(brow("tt", f"stage{n}_q{q}", bias, lb, q_line=q,
                                     mag_db=-0.5 * n * 20 / q + 0.1 * lb, nfmin_db=8.0 + n))
                    rows.append(brow("fast_cold", f"stage{n}_q{q}", bias, lb, q_line=q))
    b = [x for x in stage.bound(rows, ["tt", "fast_cold"]) if x["corner"] == "tt"
         and x["bias"] == "high"][0]
    assert b["lb_ph"] == 3
    assert b["lossless_db"] == pytest.approx(4 * 1.3)
    assert b["lossless_lb0_db"] == pytest.approx(4.0)
    assert b["lossless_ideal_lb_db"] == pytest.approx(4 * 1.5)
    assert b["passives_q20_db"] == pytest.approx(-5.0 + 1.2)     # -0.5 (1+2+3+4) + 4 x 0.3
    assert b["passives_q50_db"] == pytest.approx(-2.0 + 1.2)     # -0.2 (1+2+3+4) + 4 x 0.3
    f, g = friis_by_hand([9, 10, 11, 12], [-0.2, -0.7, -1.2, -1.7])
    want = 10 * math.log10(f[0] + (f[1] - 1) / g[0] + (f[2] - 1) / (g[0] * g[1])
                           + (f[3] - 1) / (g[0] * g[1] * g[2]))
    assert b["nf_passives_q20_db"] == pytest.approx(want, abs=1e-9)
    with pytest.raises(StageError, match="expected one"):
        stage.pick(rows + rows[:1], "fast_cold", "bare", "high", 0)


def test_stage_csv_round_trip_and_garbled(tmp_path):
    r = {c: 1.5 for c in stage.COLUMNS}
    r.update(corner="tt", variant="bare", bias="high")
    p = tmp_path / "s.csv"
    stage.write_csv(p, [r], ["line lengths (um) from spice/cobia.spice: cb_sh1 = 134"])
    rows, comments = stage.read_csv(p)
    assert rows == [r] and comments[0].startswith("line lengths")
    p.write_text(p.read_text().replace("1.5", "x", 1))
    with pytest.raises(StageError, match="non-number"):
        stage.read_csv(p)
    p.write_text("")
    with pytest.raises(StageError):
        stage.read_csv(p)
    with pytest.raises(StageError, match="expected one"):
        stage.find_csv("tt", str(tmp_path))


def test_spec_limits_read_from_the_locked_rows():
    assert stage.spec_limits(os.path.join(ROOT, "signoff", "cobia.limits.toml")) == {
        "s21_high": 6.0, "s21_low": 2.0, "nf_high": 15.0}


def test_record_of_a_whole_synthetic_run():
    corners = ["tt", "slow_hot", "slow_cold", "fast_cold"]
    mag = {"tt": 5.0, "slow_hot": 1.0, "slow_cold": 2.6, "fast_cold": 8.0}
    rows = []
    for c in corners:
        for bias in stage.BIASES:
            rows.append(dict(brow(c, "ce", bias, 0), u_db=mag[c] + 0.7, k_min_ghz=2.0))
            for lb in stage.LB_GRID_PH:
                k = 1.9 - 0.2 * lb if c == "fast_cold" else 2.5
                rows.append(dict(brow(c, "bare", bias, lb, k=k, mag_db=mag[c] + 0.05 * lb),
                                 k_min_ghz=10.0, u_db=mag[c]))
            for lb in stage.LB_BASE_PH:
                rows.append(brow(c, "ideal_lb", bias, lb, mag_db=mag[c] + 0.1))
                for n in range(1, 5):
                    for q in (20, 50):
                        rows.append(dict(brow(c, f"stage{n}_q{q}", bias, lb, q_line=q,
                                              mag_db=mag[c] - 20 / q), k_min=1.5))
    trows = [{"corner": c, "ic_ma": ic, "u245_db": mag[c]} for c in corners
             for ic in (1.0, 20.0)]
    brows = stage.bound(rows, corners)
    crows = stage.connection_rows(rows, trows, corners)
    limits = {"s21_high": 6.0, "s21_low": 2.0, "nf_high": 15.0}
    notes = {"lengths": "cb_sh1 = 134", "stated_q": 50.0, "eeff": 4.0}
    text = "\n".join(stage.record(rows, brows, corners, notes, limits, "make bound", crows))
    # slow_hot: LB_total 3 pH (K 1.9 - 0.2 x 4.2 = 1.06 at fast_cold), MAG 1.15 dB a stage
    b = [x for x in brows if (x["corner"], x["bias"]) == ("slow_hot", "high")][0]
    assert b["lb_ph"] == 3 and b["lossless_db"] == pytest.approx(4.6)
    assert b["passives_q20_db"] == pytest.approx(0.0) and b["passives_q50_db"] == pytest.approx(2.4)
    assert "Out of reach of four stages within the power rows, lossless: slow_hot;" in text
    assert "U 0.70 to 0.70 dB a stage above" in text
    assert "| slow_hot | high | 3 | 2.50 | 1.15 | 4.00 | 4.60 | 4.40 | 0.00 | 2.40 |" in text
    run = ["line lengths (um) from spice/cobia.spice: a",
           "stated line Q from spice/lumped.spice: 50", "line eeff from spice/lumped.spice: 4"]
    with pytest.raises(StageError, match="different lengths"):
        stage.run_notes([run, [run[0][:-1] + "b"] + run[1:]])
    with pytest.raises(StageError, match="eeff once"):
        stage.run_notes([run, run[:2]])
    assert stage.run_notes([run] * 2) == {"lengths": "a", "stated_q": 50.0, "eeff": 4.0}


def test_emitter_resistor_is_read_from_the_schematic(tmp_path):
    """R_E's width and length come from X2 of cobia_core.spice; a line without them
    fails."""
    good = tmp_path / "good.spice"
    good.write_text("X2 b2 bp2 tap2 sg2 iref gnd cobia_stage nb=24 rew=12u rel=37.3u\n")
    assert stage.emitter_resistor(str(good)) == pytest.approx((12.0, 37.3))
    three = tmp_path / "three.spice"
    three.write_text("X1 b1 bp1 tap1 sg1 iref gnd cobia_stage rew=9u rel=20u\n"
                     "X2 b2 bp2 tap2 sg2 iref gnd cobia_stage rew=12u rel=30u\n")
    assert stage.emitter_resistor(str(three)) == pytest.approx((12.0, 30.0))
    assert stage.emitter_resistor(str(three), 1) == pytest.approx((9.0, 20.0))
    bad = tmp_path / "bad.spice"
    bad.write_text("X2 b2 bp2 tap2 sg2 iref gnd cobia_stage rel=37.3u\n")
    with pytest.raises(stage.StageError, match="rew or rel"):
        stage.emitter_resistor(str(bad))
    bad.write_text("X2 b2 bp2 tap2 sg2 iref gnd cobia_stage rew=-12u rel=37.3u\n")
    with pytest.raises(stage.StageError, match="positive"):
        stage.emitter_resistor(str(bad))
    with pytest.raises(stage.StageError):
        stage.emitter_resistor(str(tmp_path / "missing.spice"))


CORE_UNITS = """\
X2 b2 bp2 tap2 sg2 iref gnd cobia_stage nb=24 rew=12u rel=37.3u
XQ1a c1 b1 e1 gnd npn13G2 Nx=1
XQ1b c1 b1 e1 gnd npn13G2 Nx=1
XQ1c c1 b1 e1 gnd npn13G2 Nx=1
XQ2a c2 b2 e2 gnd npn13G2 Nx=2
XQ2b c2 b2 e2 gnd npn13G2 Nx=2
XQ2c c2 b2 e2 gnd npn13G2 Nx=2
XQD2a iref bd2 ed2a gnd npn13G2 nx=1
"""


def test_stage_units_are_read_from_the_schematic(tmp_path):
    """Stage 2's units: their count and Nx, not stage 1's (3 of Nx 2 against 3 of
    Nx 1), not the mirror's XQD2a, in either order of the lines."""
    p = tmp_path / "core.spice"
    p.write_text(CORE_UNITS)
    assert stage.stage_units(str(p)) == (3, 2)
    assert stage.stage_units(str(p), 1) == (3, 1)
    lines = CORE_UNITS.splitlines()
    p.write_text("\n".join(lines[::-1]) + "\n")
    assert stage.stage_units(str(p)) == (3, 2)
    units, nodes = stage.cb_units(str(p))
    assert units == {1: {"c": 1, "b": 1, "a": 1}, 2: {"c": 2, "b": 2, "a": 2}}
    assert nodes[2] == {("c2", "b2", "e2", "gnd")}
    assert stage.circuit_stage(str(p)) == {"units": 3, "unit_nx": 2, "re_w_um": 12.0,
                                           "re_l_um": 37.3}
    # the product schematic: stage 2 is four units of Nx 1, R_E 12 x 37.3 um
    assert stage.circuit_stage() == STAGE4


@pytest.mark.parametrize("old, new, says", [
    ("XQ2b c2 b2 e2 gnd npn13G2 Nx=2", "XQ2b c2 b2 e2 gnd npn13G2", "lacks a readable Nx"),
    ("XQ2b c2 b2 e2 gnd npn13G2 Nx=2", "XQ2b c2 b2 e2 gnd npn13G2 Nx=two", "lacks a readable Nx"),
    ("XQ2b c2 b2 e2 gnd npn13G2 Nx=2", "XQ2b c2 b2 e2 gnd npn13G2 Nx=1.5", "not a whole"),
    ("XQ2b c2 b2 e2 gnd npn13G2 Nx=2", "XQ2b c2 b2 e2 gnd npn13G2 Nx=1", "unequal Nx"),
    ("XQ2b c2 b2 e2 gnd npn13G2 Nx=2", "XQ2b c2 b2 e2x gnd npn13G2 Nx=2", "one set of nodes"),
    ("XQ2b c2 b2 e2 gnd npn13G2 Nx=2", "XQ2b c2 b2 e2 gnd", "is not 'name c b e sub"),
    ("XQ2b c2 b2 e2 gnd npn13G2 Nx=2", "XQ2b c2 b2 e2 gnd pnpMPA Nx=2", "is not 'name c b e sub"),
    ("XQ2b c2 b2 e2 gnd npn13G2 Nx=2", "XQ2a c2 b2 e2 gnd npn13G2 Nx=2", "twice"),
    ("XQ2", "*XQ2", "no unit XQ2<letter>"),
])
def test_garbled_or_missing_units_fail(tmp_path, old, new, says):
    p = tmp_path / "core.spice"
    assert old in CORE_UNITS
    p.write_text(CORE_UNITS.replace(old, new))
    with pytest.raises(StageError, match=says):
        stage.stage_units(str(p))
    with pytest.raises(StageError):
        stage.stage_units(str(tmp_path / "missing.spice"))


def test_fixture_scales_the_circuits_units_and_r_e():
    assert stage.fixture(STAGE4, 1) == {"units": 4, "unit_nx": 1, "nx": 4, "re_w_um": 12.0,
                                        "re_l_um": 37.3}
    # high_nx6: 1.5 x four units is six, R_E 1.5 x as wide (R_E x Nx held)
    six = stage.fixture(STAGE4, 1.5)
    assert (six["units"], six["nx"], six["re_w_um"]) == (6, 6, 18.0)
    assert stage.unit_names(six) == ["xqa", "xqb", "xqc", "xqd", "xqe", "xqf"]
    two = stage.fixture(dict(STAGE4, units=2, unit_nx=2), 1.5)
    assert (two["units"], two["nx"]) == (3, 6)
    with pytest.raises(StageError, match="whole number of units"):
        stage.fixture(dict(STAGE4, units=3), 1.5)
    assert [d["units"] for d in stage.devices(STAGE4).values()] == [4, 4, 4, 4, 6]


@pytest.mark.parametrize("rises", [(3.0, 7.5, 5.0), (7.5, 3.0, 5.0), (5.0, 3.0, 7.5)])
def test_hottest_unit_is_taken_in_any_order(tmp_path, monkeypatch, rises):
    """The deck's dt is the largest of the units' thermal nodes, wherever it sits."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: this check can't run")
    monkeypatch.chdir(tmp_path)
    device = stage.fixture(dict(STAGE4, units=3), 1)
    deck = ("* units whose node t is a set voltage\n"
            ".subckt unit p r=1\nvt t 0 dc {r}\nrt t p 1k\nrp p 0 1k\n.ends\n"
            + "".join(f"{q} p{q} unit r={r}\n" for q, r in zip(stage.unit_names(device), rises))
            + ".control\nop\n" + stage.hottest_rise(device) + "wrdata dt.txt dt\n.endc\n.end\n")
    run_ngspice("hot.sp", deck, ["dt.txt"])
    assert float(open("dt.txt").read().split()[-1]) == pytest.approx(7.5)


def test_record_names_each_bias_device():
    rows = [brow("tt", "bare", "high", 0), dict(brow("tt", "bare", "high_nx6", 0), nx=6.0,
                                                units=6.0)]
    assert stage.device_text(rows, "high") == "4 units of Nx 1"
    assert stage.device_text(rows, "high_nx6") == "6 units of Nx 1"
    with pytest.raises(StageError, match="2 devices"):
        stage.device_text(rows + [dict(rows[0], units=2.0)], "high")
