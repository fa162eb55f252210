"""cobia.sweep without simulation, on made-up logs and a table in tests/cases/sweep/.

lbt_3p0.log: one call at L = 3 pH, corners tt and fast_cold, both ranges, sp and
model; the model run at tt, low range, failed; the sp run at tt, low range,
printed nf_db=none; fast_cold's model run in the high range has no 3-dB band.
lbt_3p0_cut.log is its first eight lines; lbt_3p0_garbled.log has s21_db=19.4B;
lbt_3p0_refused.log is a call that could not run (exit 2).
lb_sweep.csv: four rows written by hand (tt high at 1.5, 2 and 3 pH; fast_cold
low at 4 pH with K 0.625 and ring_ratio 0.35).
"""

import os

import pytest

from cobia import sweep
from cobia.sweep import SweepError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "sweep")
LOG = os.path.join(CASES, "lbt_3p0.log")
CORNERS = ["tt", "fast_cold"]
SP_LINE = ("sp tt cb_lbt1=3e-12 cb_lbt2=3e-12 cb_lbt3=3e-12 cb_lbt4=3e-12 lb_scale=1.0 "
           "range_high=1.0: ivdd=0.035295, s21_db=8.2756, nf_db=13.504, s11_max_db=-20.047, "
           "k_min=169.17, k_min_ghz=264, mu_min=1.0439, mu_min_ghz=81")
# the fixed parts of today's drawing, stages 1 to 4 (pH)
FIXED = [0.823 + 0.516 + 0.496, 0.718 + 0.535 + 0.496, 0.718 + 0.496 + 0.496, 0.718 + 0.489 + 0.496]


def read(path=LOG, l_ph=3.0):
    return sweep.read_log(path, ["sp", "model"], CORNERS, (1, 0), l_ph)


def test_figure_line_known_values():
    rec = sweep.parse_line(SP_LINE, ["sp", "model"])
    assert rec["bench"] == "sp" and rec["corner"] == "tt" and rec["fault"] is None
    assert rec["changes"] == {"cb_lbt1": 3e-12, "cb_lbt2": 3e-12, "cb_lbt3": 3e-12,
                              "cb_lbt4": 3e-12, "lb_scale": 1.0, "range_high": 1.0}
    f = rec["figures"]
    assert f["s21_db"] == 8.2756 and f["nf_db"] == 13.504 and f["s11_max_db"] == -20.047
    assert f["k_min"] == 169.17 and f["mu_min"] == 1.0439
    assert sweep.point_of(rec, 3.0) == 1
    with pytest.raises(SweepError, match="cb_lbt1 is not 1.5 pH"):
        sweep.point_of(rec, 1.5)
    assert sweep.parse_line("row s21_high, met: 8.2756 dB", ["sp", "model"]) is None


def test_log_every_point_and_the_failed_run():
    recs, rc = read()
    assert rc == 1 and len(recs) == 8
    assert recs[("sp", "fast_cold", 0)]["figures"]["k_min"] == -1.25
    assert recs[("sp", "fast_cold", 1)]["figures"]["k_min"] == 0.625
    assert recs[("sp", "tt", 0)]["figures"]["nf_db"] is None          # printed nf_db=none
    failed = recs[("model", "tt", 0)]
    assert failed["figures"] is None
    assert failed["fault"].startswith("the command of bench model exited with 1: cobia.model: "
                                      "./cy_row1.txt: NaN or infinity")
    assert recs[("model", "tt", 1)]["fault"] is None


def test_failed_run_is_recorded_in_the_row():
    recs, _ = read()
    sweep_pts = {}
    for (bench, c, rng), rec in recs.items():
        sweep_pts.setdefault((c, rng, 3.0), {})[bench] = rec
    rows = sweep.make_rows(sweep_pts, FIXED, CORNERS, grid=[3.0])
    sweep.finish_status(rows)
    by = {(r["corner"], r["range_high"]): r for r in rows}
    low = by[("tt", 0)]
    assert low["s21_model_db"] is None and low["k_min"] == 307.57
    assert "model failed: the command of bench model exited with 1" in low["status"]
    assert "; see runs/lbt_3p0/spec/model/tt/command.log" in low["status"]
    assert sweep.short(low["status"]) == ("sp: nf_db not a number; model failed: the command of "
                                          "bench model exited with 1: cobia.model: ./cy_row1.txt: "
                                          "NaN or infinity")
    assert "sp: nf_db not a number" in low["status"]
    assert by[("tt", 1)]["status"] == "ok" and by[("tt", 1)]["s21_error_db"] == 0.2244
    assert by[("fast_cold", 1)]["status"] == "model: no 3-dB band round 245 GHz"
    assert by[("fast_cold", 0)]["k_model_min"] == 1.5 and by[("fast_cold", 0)]["bw3db_ghz"] == 18.75


def test_refused_call_puts_its_reason_on_every_point():
    recs, rc = read(os.path.join(CASES, "lbt_3p0_refused.log"))
    assert rc == 2 and len(recs) == 8
    assert all(r["fault"] == "signoff sim could not run (exit 2): SIGNOFF ERROR: "
               "signoff/cobia.toml: no such file" for r in recs.values())


@pytest.mark.parametrize("name, match", [
    ("lbt_3p0_cut.log", "truncated: no '# exit status:'"),
    ("lbt_3p0_garbled.log", "s21_db='19.4B' is not a number"),
    ("no_such.log", "missing"),
])
def test_garbled_or_truncated_log_fails(name, match):
    with pytest.raises(SweepError, match=match):
        read(os.path.join(CASES, name))


def edited(tmp_path, change):
    lines = open(LOG, encoding="utf-8").read().splitlines()
    path = tmp_path / "edited.log"
    path.write_text("\n".join(change(lines)) + "\n", encoding="utf-8")
    return str(path)


def test_log_with_a_point_missing_twice_or_foreign_fails(tmp_path):
    with pytest.raises(SweepError, match="no line for model fast_cold range_high=0"):
        read(edited(tmp_path, lambda ls: ls[:8] + ls[9:]))
    with pytest.raises(SweepError, match="twice"):
        read(edited(tmp_path, lambda ls: ls[:2] + ls[1:]))
    with pytest.raises(SweepError, match="no 'Not a sign-off.' line"):
        read(edited(tmp_path, lambda ls: [s for s in ls if not s.startswith("Not a")]))
    with pytest.raises(SweepError, match="on the schematic"):
        read(edited(tmp_path, lambda ls: [s.replace("Configured netlists", "Schematic of cobia_core")
                                          for s in ls]))
    with pytest.raises(SweepError, match="a line of no bench"):
        read(edited(tmp_path, lambda ls: ls[:1] + ["Traceback (most recent call last):"] + ls[1:]))
    with pytest.raises(SweepError, match="cb_lbt1 is not 3.5 pH"):
        read(l_ph=3.5)
    with pytest.raises(SweepError, match="printed no k_min"):
        read(edited(tmp_path, lambda ls: [s.replace("k_min=169.17, ", "") for s in ls]))
    with pytest.raises(SweepError, match="not 'name=number'"):
        read(edited(tmp_path, lambda ls: [s.replace("s21_db=8.2756, ", "s21_db 8.2756, ") for s in ls]))


def test_extracted_core_is_checked(tmp_path):
    with pytest.raises(SweepError, match="no run folder"):
        sweep.check_extracted(str(tmp_path))
    run = tmp_path / "spec" / "sp" / "tt_point"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench sp\n* cobia_core, extracted by Magic\n")
    assert sweep.check_extracted(str(tmp_path)) == 1
    other = tmp_path / "spec" / "sp" / "fast_cold_point"
    other.mkdir()
    (other / "cells.spice").write_text("* The cells of bench sp\n* COBIA core (schematic)\n")
    with pytest.raises(SweepError, match="not the extracted core"):
        sweep.check_extracted(str(tmp_path))


def test_below_the_drawn_path():
    params = {}
    for n, (stk, grid) in enumerate([(0.823, 0.516), (0.718, 0.535), (0.718, 0.496), (0.718, 0.489)], 1):
        params.update({f"cb_lstk{n}": stk * 1e-12, f"cb_lgrid{n}": grid * 1e-12,
                       f"cb_lbank{n}": 0.496e-12})
    fixed = sweep.fixed_parts_ph(params)
    assert fixed == pytest.approx([1.835, 1.749, 1.710, 1.703])
    assert sweep.lumped_min_ph(1.5, fixed) == pytest.approx(-0.335)
    assert sweep.lumped_min_ph(3.0, fixed) == pytest.approx(1.165)
    assert sweep.below_drawn_path(1.5, fixed)
    assert sweep.below_drawn_path(1.8, fixed)            # stage 1 only: 1.8 < 1.835
    assert not sweep.below_drawn_path(2.0, fixed)
    assert not sweep.below_drawn_path(1.84, fixed)
    assert sweep.below_drawn_path(2.0, fixed, lb_scale=0.6)   # 1.2 pH in all
    with pytest.raises(SweepError, match="cb_lbank1"):
        sweep.fixed_parts_ph({k: v for k, v in params.items() if k != "cb_lbank1"})


def test_chosen_marks():
    assert sweep.chosen_marks(sweep.L_PH, [3.36, 3.00, 2.87, 2.99]) == [3.0]
    assert sweep.chosen_marks(sweep.L_PH, [3.6, 3.9]) == [3.5]      # none inside: the nearest mean


def kick_row(corner, rng, l_ph, k_model, k_sp):
    return {"corner": corner, "range_high": rng, "L_ph": l_ph, "k_model_min": k_model, "k_min": k_sp}


def test_kick_selection_least_k_first_in_both_orders():
    rows = [kick_row("tt", 1, 5.0, 50.0, 60.0),          # stable: never kicked
            kick_row("fast_cold", 1, 4.5, 1.5, 0.5),     # the model's K picks: 1.5
            kick_row("fast_cold", 1, 5.0, -0.75, 3.0),   # least
            kick_row("fast_cold", 0, 5.0, None, 1.25),   # model failed: sp's K 1.25
            kick_row("fastdev_slowpas", 1, 5.0, 2.0, 0.1),   # 2.0 is not under 2
            kick_row("slow_hot", 0, 1.0, None, None)]    # no K at all
    for order in (rows, rows[::-1]):
        chosen, left = sweep.kick_points(order)
        assert [(r["corner"], r["range_high"], r["L_ph"]) for r in chosen] == [
            ("fast_cold", 1, 5.0), ("fast_cold", 0, 5.0), ("fast_cold", 1, 4.5)]
        assert left == []
        chosen, left = sweep.kick_points(order, most=2)
        assert [r["L_ph"] for r in chosen] == [5.0, 5.0] and chosen[0]["range_high"] == 1
        assert [(r["corner"], r["L_ph"]) for r in left] == [("fast_cold", 4.5)]
    assert sweep.kick_command(4.5, 1, "fast_cold", "runs")[4:6] == ["--corner", "fast_cold"]
    assert sweep.kick_command(4.5, 0, "fast_cold", "runs")[-3:] == [
        "runs/kick_fast_cold_lbt_4p5_low", "-j", "6"]


def test_page_table_from_a_known_csv():
    rows = sweep.read_sweep_csv(os.path.join(CASES, "lb_sweep.csv"))
    lines = sweep.figure_table(rows, marks=[3.0])
    cells = [[c.strip() for c in s.strip("|").split("|")] for s in lines]
    assert cells[0][:5] == ["corner", "range", "L (pH)", "least LBn (pH)", "S21 (dB)"]
    assert len(cells) == 2 + 4
    what_if, _, chosen, cold = cells[2:]
    assert what_if[:7] == ["tt", "high", "1.5 what-if", "-0.34", "7.5", "", "-18.25"]
    assert what_if[-1].startswith("below the drawn base path: what-if; sp: nf_db not a number")
    assert chosen[2] == "3.0 (chosen)" and chosen[4] == "8.75" and chosen[7] == "120.5"
    assert cold[:3] == ["fast_cold", "low", "4.0"]
    assert cold[7] == "0.625" and cold[8] == "0.875" and cold[11] == "1.5" and cold[12] == "12.5" and cold[14] == "0.35"


def page(rows):
    meta = {"date": "2026-12-20", "source": "git abc", "wall_min": 21.0, "written": "2026-12-20",
            "fixed_ph": FIXED, "chosen_ph": [3.36, 3.00, 2.87, 2.99], "could_not_run": []}
    return sweep.render(rows, meta)


def test_page_summary_and_worst_in_both_orders():
    rows = sweep.read_sweep_csv(os.path.join(CASES, "lb_sweep.csv"))
    for order in (rows, rows[::-1]):
        text = page(order)
        # tt high, buildable points: 8.0 dB at 2 pH, 8.75 dB at 3 pH: +0.75 dB/pH
        assert "high range +0.75 dB/pH (8.00 dB at 2 pH to 8.75 dB at 3 pH)" in text
        assert "- K (sp) below 1: fast_cold low: 4.0 pH." in text
        assert "- fast_cold, low range, 4.0 pH: K 0.625, mu 0.875, ring_ratio 0.35\n" in text
        assert "- The model's K below 1: fast_cold low: 4.0 pH." in text
        assert "- Largest error: 1.5 dB at fast_cold, low range, 4.0 pH." in text
        assert "- Does not agree: fast_cold low: 4.0 pH." in text
        assert "- Agrees: tt high: 2.0 pH, 3.0 pH." in text
        assert "| fast_cold | low | 4.0 | 0.5 (model) | 0.35 | no |" in text
        assert ("Of the 1 such point, the sp bench gave S21 at 1 and NF at 0 (not a number at 1); "
                "the model gave figures at 0 (it failed at 1 with: \"cobia.model: ./cy_row1.txt: "
                "NaN or infinity\")") in text
        assert ("- below the drawn base path: what-if; sp: nf_db not a number; model failed: "
                "cobia.model: ./cy_row1.txt: NaN or infinity: tt high: 1.5 pH.") in text


def test_garbled_csv_fails(tmp_path):
    text = open(os.path.join(CASES, "lb_sweep.csv"), encoding="utf-8").read()
    bad = tmp_path / "bad.csv"
    bad.write_text(text.replace("tt,1,2,no,", "tt,1,2,maybe,"), encoding="utf-8")
    with pytest.raises(SweepError, match="below_drawn_path"):
        sweep.read_sweep_csv(str(bad))
    bad.write_text(text.replace(",150.25,", ",150.2x,"), encoding="utf-8")
    with pytest.raises(SweepError, match="not a number"):
        sweep.read_sweep_csv(str(bad))
    bad.write_text(text.rsplit("\n", 2)[0][:-10] + "\n", encoding="utf-8")
    with pytest.raises(SweepError, match="fields"):
        sweep.read_sweep_csv(str(bad))


def test_crossing_and_slope():
    pts = [(3.0, 2.5), (3.5, 1.25), (4.0, 0.75), (4.5, -0.5), (5.0, 1.5)]
    assert sweep.crossing(pts) == "below 1 at 4.0 to 4.5 pH (0.75 at 4 pH; 1.25 at 3.5 pH)"
    assert sweep.crossing([(1.0, 0.5), (1.5, 2.0)]) == "below 1 at 1.0 pH (0.5 at 1 pH)"
    assert sweep.crossing([(1.0, 1.0)]) == "at least 1 throughout"
    assert sweep.slope([(2.0, 8.0), (3.0, 9.5), (4.0, 11.0)]) == pytest.approx(1.5)
    assert sweep.slope([(2.0, 11.0), (3.0, 9.5), (4.0, 8.0)]) == pytest.approx(-1.5)
    assert sweep.slope([(2.0, 8.0)]) is None


KICK = "kick fast_cold cb_lbt1=5e-12 cb_lbt2=5e-12 cb_lbt3=5e-12 cb_lbt4=5e-12 lb_scale=1.0 range_high=1.0"
AT = "cb_lbt1=5e-12 cb_lbt2=5e-12 cb_lbt3=5e-12 cb_lbt4=5e-12 lb_scale=1.0 range_high=1.0"
ROWS = [{"name": "ring_high", "figure": "kick.ring_ratio", "unit": ""},
        {"name": "ring_low", "figure": "kick.ring_ratio", "unit": ""},
        {"name": "s21_high", "figure": "sp.s21_db", "unit": "dB"}]


def test_figure_list_cut_short_by_signoff():
    many = ", ".join(f"last_e1_c{k}=1.5e-07" for k in range(1, 30))
    rec = sweep.parse_line(f"{KICK}: ivdd_ma=38.986, {many}, first_e3_c3=0.0057 and 32 more", ["kick"])
    assert rec["fault"] is None and len(rec["figures"]) == 31
    assert rec["figures"]["ivdd_ma"] == 38.986 and rec["figures"]["first_e3_c3"] == 0.0057
    assert "ring_ratio" not in rec["figures"]
    # a failed run's reason that happens to end in the same words stays a reason
    rec = sweep.parse_line(f"{KICK}: ngspice: timestep too small and 2 more", ["kick"])
    assert rec["figures"] is None and rec["fault"] == "ngspice: timestep too small and 2 more"


def values_csv(tmp_path, lines):
    (tmp_path / "spec").mkdir(exist_ok=True)
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(s + "\n" for s in lines), encoding="utf-8")


def test_kick_ring_from_values_csv(tmp_path):
    values_csv(tmp_path, [f"ring_high,fast_cold {AT},0.125,,configured",
                          f"ring_low,fast_cold {AT},0.125,,configured",
                          f"s21_high,fast_cold {AT},19.5,dB,configured"])
    assert sweep.kick_ring(str(tmp_path), "fast_cold", 1, 5.0, ROWS) == 0.125
    with pytest.raises(SweepError, match="not range_high=0"):
        sweep.kick_ring(str(tmp_path), "fast_cold", 0, 5.0, ROWS)
    with pytest.raises(SweepError, match="cb_lbt1 is not 4.5 pH"):
        sweep.kick_ring(str(tmp_path), "fast_cold", 1, 4.5, ROWS)
    values_csv(tmp_path, [f"ring_high,fast_cold {AT},0.125,,configured",
                          f"ring_low,fast_cold {AT},0.25,,configured"])
    with pytest.raises(SweepError, match="for one run"):
        sweep.kick_ring(str(tmp_path), "fast_cold", 1, 5.0, ROWS)
    values_csv(tmp_path, [f"s21_high,fast_cold {AT},19.5,dB,configured"])
    assert sweep.kick_ring(str(tmp_path), "fast_cold", 1, 5.0, ROWS) is None
    values_csv(tmp_path, [f"ring_high,tt {AT},0.125,,configured"])
    with pytest.raises(ValueError, match="corner 'tt'"):
        sweep.kick_ring(str(tmp_path), "fast_cold", 1, 5.0, ROWS)
    values_csv(tmp_path, [f"ring_high,fast_cold {AT},0.12x,,configured"])
    with pytest.raises(ValueError, match="not a number"):
        sweep.kick_ring(str(tmp_path), "fast_cold", 1, 5.0, ROWS)
    with pytest.raises(SweepError, match="missing"):
        sweep.kick_ring(str(tmp_path / "none"), "fast_cold", 1, 5.0, ROWS)


def test_kick_ring_ratio_or_why_not_on_the_rows(tmp_path):
    log = tmp_path / "kick.log"
    log.write_text("# command: signoff sim cfg.toml kick\n"
                   f"{KICK}: ivdd_ma=41.5, settle_share=0.02\n"
                   "Not a sign-off. Configured netlists; runs in x\n# exit status: 1\n", encoding="utf-8")
    recs, rc = sweep.read_log(str(log), ["kick"], ["fast_cold"], (1,), 5.0)
    run = tmp_path / "spec" / "kick" / ("fast_cold " + AT).replace(" ", "_").replace("=", "_")
    run.mkdir(parents=True)
    (run / "run.log").write_text("settle_share = 0.02\nkick: the transient stopped at 3e-09 s, "
                                 "before 10.25 ns; no ring_ratio\n", encoding="utf-8")
    rows = [dict(corner=c, range_high=1, L_ph=5.0, ring_ratio=None, status=[]) for c in ("tt", "fast_cold")]
    left = [dict(corner="slow_hot", range_high=1, L_ph=5.0, ring_ratio=None, status=[])]
    kicks = {("fast_cold", 1, 5.0): (recs[("kick", "fast_cold", 1)], None),
             ("tt", 1, 5.0): ({"fault": None, "label": ""}, 0.125)}
    sweep.add_kicks(rows, kicks, left, lambda c, rng, l_ph: str(tmp_path))
    assert rows[0]["ring_ratio"] == 0.125 and rows[0]["status"] == []
    assert rows[1]["ring_ratio"] is None
    assert rows[1]["status"] == ["kick: no ring_ratio (kick: the transient stopped at 3e-09 s, "
                                 "before 10.25 ns; no ring_ratio)"]
    assert left[0]["status"] == ["kick left out (at most 20 kick runs)"]


def test_model_only_instability_is_told_apart():
    rows = sweep.read_sweep_csv(os.path.join(CASES, "lb_sweep.csv"))
    rows[2]["k_model_min"] = -0.5          # tt high 3 pH: the model says K < 1, sp K 120.5
    text = page(rows)
    assert "- tt, high range, 3.0 pH: model K -0.5, sp K 120.5\n" in text
    assert "- tt, high range, 3.0 pH: K" not in text
    assert sweep.unstable(rows[2]) == [] and sweep.model_only_unstable(rows[2])
    assert sweep.unstable(rows[3]) == ["K 0.625", "mu 0.875", "ring_ratio 0.35"]
    assert not sweep.model_only_unstable(rows[3])
