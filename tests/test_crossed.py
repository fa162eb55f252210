"""cobia.crossed on made-up runs in tests/cases/crossed/ (written by hand).

cfg.toml has corners hot, cold and mid and rows s21_high, k_high (at lb_scale
1.0 and 1.4) and power_high.  hot: K missed at lb_scale 1.4 (-3.125); cold:
S21 missed (4.5 dB) and no power figure ("not measured"); mid: no run folder.
Each figure differs between the corners, so a swapped column shows.
tests/cases/crossed_garbled/hot/spec/values.csv is cut off in its third line.
"""

import os
import shutil

import pytest

from cobia import crossed
from cobia.crossed import CrossedError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
RUNS = os.path.join(CASES, "crossed")
CFG = os.path.join(RUNS, "cfg.toml")


def cells(lines, row, at):
    """The corner cells (hot, cold, mid) of the table line for ROW at AT."""
    for s in lines:
        c = [x.strip() for x in s.strip("|").split("|")]
        if c[0] == row and c[2] == at:
            return c[4:]
    raise AssertionError(f"no line for {row} at {at}")


def test_table_puts_each_figure_under_its_corner():
    corners, rows, runs, _ = crossed.collect(CFG, RUNS)
    lines = crossed.figure_table(corners, rows, runs)
    assert lines[0].split("|")[5:8] == [" hot ", " cold ", " mid "]
    assert cells(lines, "s21_high", "lb_scale=1.0 range_high=1") == ["20.5", "4.5", "not run"]
    assert cells(lines, "k_high", "lb_scale=1.0 range_high=1") == ["30.25", "2.625", "not run"]
    assert cells(lines, "k_high", "lb_scale=1.4 range_high=1") == ["-3.125", "2.25", "not run"]
    assert cells(lines, "power_high", "lb_scale=1.0 range_high=1") == ["51.5", "no figure", "not run"]
    assert "| k_high | sp.k_min | lb_scale=1.4 range_high=1 | at least 1 |" in "\n".join(lines)
    assert "| power_high | power.p_mw | lb_scale=1.0 range_high=1 | at most 60 mW |" in "\n".join(lines)


def test_misses_are_signoffs_statuses_in_both_corners():
    corners, rows, runs, statuses = crossed.collect(CFG, RUNS)
    got = crossed.misses(corners, rows, statuses, runs)
    assert len(got) == 3
    assert got[0].startswith("- hot: k_high ") and "missed on the schematic; worst -3.125 at lb_scale=1.4" in got[0]
    assert got[0].endswith("(figures: 30.25 at lb_scale=1.0 range_high=1; -3.125 at lb_scale=1.4 range_high=1)")
    assert got[1].startswith("- cold: s21_high ") and "worst 4.5 dB at lb_scale=1.0" in got[1]
    assert got[2].startswith("- cold: power_high ") and got[2].endswith(": not measured")


def test_corner_order_follows_the_configuration(tmp_path):
    # the same runs, with the cold corner listed first: the columns follow
    text = open(CFG, encoding="utf-8").read()
    head, hot, cold, rest = (text[:text.index("# hot")], text[text.index("# hot"):text.index("# cold")],
                             text[text.index("# cold"):text.index("# mid")], text[text.index("# mid"):])
    cfg = tmp_path / "cfg.toml"
    cfg.write_text(head + cold + hot + rest, encoding="utf-8")
    corners, rows, runs, _ = crossed.collect(str(cfg), RUNS)
    assert [c["name"] for c in corners] == ["cold", "hot", "mid"]
    lines = crossed.figure_table(corners, rows, runs)
    assert cells(lines, "s21_high", "lb_scale=1.0 range_high=1") == ["4.5", "20.5", "not run"]


def test_doc_is_written_and_a_missing_corner_fails(tmp_path):
    out = tmp_path / "crossed.md"
    assert crossed.main(["doc", CFG, RUNS, str(out), "--command", "signoff sim X --corner NAME"]) == 1
    text = out.read_text(encoding="utf-8")
    assert "    signoff sim X --corner NAME" in text
    assert "on the schematic netlist" in text
    assert "| hot | ff | bcs | bcs | bcs | 85 | 1.425 | 1.08 | hot: the first corner. |" in text
    assert "- mid: no run folder" in text


def test_all_corners_run_exits_zero(tmp_path):
    cfg = tmp_path / "cfg.toml"
    text = open(CFG, encoding="utf-8").read()
    cfg.write_text(text[:text.index("# mid")] + text[text.index("[[spec]]"):], encoding="utf-8")
    assert crossed.main(["doc", str(cfg), RUNS, str(tmp_path / "crossed.md")]) == 0


def test_garbled_values_fail(tmp_path):
    garbled = os.path.join(CASES, "crossed_garbled")
    with pytest.raises(CrossedError, match="fields"):
        crossed.collect(CFG, garbled)
    out = tmp_path / "crossed.md"
    assert crossed.main(["doc", CFG, garbled, str(out)]) == 1
    assert not out.exists()


@pytest.mark.parametrize("old, new, says", [
    ("20.5,dB", "20.5 dB,dB", "not a number"),
    ("s21_high,hot", "s21_high,cold", "corner"),
    ("51.5,mW", "51.5,dB", "unit"),
    ("row,where,value,unit,netlist", "row,value,where,unit,netlist", "header"),
    ("power_high,", "nf_high,", "not in the configuration"),
])
def test_wrong_values_fail(tmp_path, old, new, says):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    path = runs / "hot" / "spec" / "values.csv"
    text = path.read_text(encoding="utf-8")
    assert old in text
    path.write_text(text.replace(old, new, 1), encoding="utf-8")
    with pytest.raises(CrossedError, match=says):
        crossed.collect(CFG, str(runs))


def test_table_md_missing_a_row_fails(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    path = runs / "cold" / "spec" / "table.md"
    lines = path.read_text(encoding="utf-8").splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n", encoding="utf-8")
    with pytest.raises(CrossedError, match="no line for power_high"):
        crossed.collect(CFG, str(runs))


def test_missing_file_fails():
    with pytest.raises(OSError):
        crossed.read_values(os.path.join(RUNS, "none.csv"), "hot", [])


# --- The thermal bench ----------------------------------------------------------------

CROSSED = os.path.join(os.path.dirname(CASES), "..", "signoff", "crossed", "cobia_crossed.toml")

SCHEMATIC = os.path.join(os.path.dirname(CASES), "..", "spice", "cobia_core.spice")

# what wrnodev wrote at hot_high_tt (schematic, each stage's transistor as units of
# Nx 1): each unit's rise, and nodes round them (the mirror's units among them)
NODES = """* Intermediate Transient Solution
* Circuit: * cobia junction temperatures, corner hot_high_tt
.ic v(vsup) = 1.575
.ic v(xdut.xch.xcore.xq1a.s1) = 1.10443e-09
""" + "".join(f".ic v(xdut.xch.xcore{{sep}}xq{n}{u}{{sep}}t) = {r}\n"
              for n, r, us in ((1, 32.4668, "abc"), (2, 32.218, "abcd"),
                               (3, 32.2125, "abcd"), (4, 32.2344, "abcd")) for u in us) + """\
.ic v(xdut.xch.xcore.xb.xqda.t) = 4.24994
.ic v(xdut.xch.xcore.xb.xqd2a.t) = 2.50025e-08
"""
UNITS = {1: dict.fromkeys("abc", 1), 2: dict.fromkeys("abcd", 1),
         3: dict.fromkeys("abcd", 1), 4: dict.fromkeys("abcd", 1)}
RISES = {1: dict.fromkeys("abc", 32.4668), 2: dict.fromkeys("abcd", 32.218),
         3: dict.fromkeys("abcd", 32.2125), 4: dict.fromkeys("abcd", 32.2344)}
# the same run's pins: I_C, I_B (mA), V_CE, V_BE (V)
PINS = [dict(ic_ma=6.4558, ib_ma=0.0213827, vce_v=1.32614, vbe_v=0.879346),
        dict(ic_ma=8.5288, ib_ma=0.0281043, vce_v=1.32819, vbe_v=0.878553),
        dict(ic_ma=8.52595, ib_ma=0.0280902, vce_v=1.32841, vbe_v=0.878521),
        dict(ic_ma=8.52881, ib_ma=0.0281066, vce_v=1.32886, vbe_v=0.878541)]


def test_units_are_read_from_the_schematic():
    assert crossed.read_units(SCHEMATIC) == UNITS


@pytest.mark.parametrize("sep", [".", "_"])
def test_rises_read_on_the_schematic_and_the_extracted_core(tmp_path, sep):
    path = tmp_path / "nodes.txt"
    path.write_text(NODES.format(sep=sep))
    assert crossed.read_rises(str(path), UNITS) == RISES
    # upper case, as a netlist may spell the instance
    path.write_text(NODES.format(sep=sep).replace("xq2b", "XQ2B"))
    assert crossed.read_rises(str(path), UNITS) == RISES


@pytest.mark.parametrize("change, says", [
    (lambda t: t.replace("xq3c.t) = 32.2125\n", ""), "no thermal node for unit xq3c"),
    (lambda t: t + ".ic v(xdut.xch.xcore.xq2b.t) = 41\n", "a second thermal node for xq2b"),
    (lambda t: t.replace("xq4d.t) = 32.2344", "xq4d.t) = 3Z.2344"), "not a number"),
    (lambda t: t + ".ic v(xdut.xch.xcore.xq5a.t) = 41\n", "xq5a, which the schematic"),
    (lambda t: t + ".ic v(xdut.xch.xcore.xq1d.t) = 41\n", "xq1d, which the schematic"),
    # a stage of one device, as the netlist was: no unit's node
    (lambda t: t.replace("xq1a.t)", "x1.xq.t)"), "no thermal node for unit xq1a"),
])
def test_a_missing_or_garbled_rise_fails(tmp_path, change, says):
    path = tmp_path / "nodes.txt"
    path.write_text(change(NODES.format(sep=".")))
    with pytest.raises(CrossedError, match=says):
        crossed.read_rises(str(path), UNITS)
    with pytest.raises(OSError):
        crossed.read_rises(str(tmp_path / "none.txt"), UNITS)


def test_garbled_or_missing_schematic_units_fail(tmp_path):
    p = tmp_path / "core.spice"
    p.write_text("XQ1a c1 b1 e1 gnd npn13G2 Nx=1\nXQ3a c3 b3 e3 gnd npn13G2 Nx=1\n")
    with pytest.raises(CrossedError, match=r"stages \[1, 3\]"):
        crossed.read_units(str(p))
    p.write_text("XQ1a c1 b1 e1 gnd npn13G2\n")
    with pytest.raises(CrossedError, match="Nx"):
        crossed.read_units(str(p))
    p.write_text("X1 b1 bp1 tap1 sg1 iref gnd cobia_stage\n")
    with pytest.raises(CrossedError, match="no CB unit"):
        crossed.read_units(str(p))


def test_junction_temperature_is_ambient_plus_rise():
    got = dict(crossed.junction_figures(85.0, RISES, PINS, UNITS))
    assert got["tj1_c"] == pytest.approx(117.4668) and got["tj1b_c"] == pytest.approx(117.4668)
    assert got["tj4_c"] == pytest.approx(117.2344) and got["tj4d_c"] == pytest.approx(117.2344)
    assert got["ic2_ma"] == 8.5288 and got["vce3_v"] == 1.32841
    # equal units share the stage's current: a third in stage 1, a quarter in stage 2
    assert got["ic1a_ma"] == pytest.approx(6.4558 / 3) and got["ic1_unit_ma"] == pytest.approx(6.4558 / 3)
    assert got["ic2d_ma"] == pytest.approx(8.5288 / 4)
    assert "tj1d_c" not in got and "tj2d_c" in got
    # the card's rth: Nx 1 runs hotter a watt than Nx 4, by 4^0.9
    assert crossed.rth(1) / crossed.rth(4) == pytest.approx(4 ** 0.9)
    assert crossed.rth(4) == 3260.0


@pytest.mark.parametrize("hot", ["a", "b", "d"])
def test_the_hottest_unit_and_its_current_in_any_place(hot):
    """Stage 2 with one unit 2 K hotter than the rest, wherever it sits: the stage's T_j
    and largest unit current are that unit's; its share is its dissipation's share."""
    rises = {n: dict(r) for n, r in RISES.items()}
    base = rises[2]["a"]
    for u in "abcd":
        rises[2][u] = base - 2.0 / 3 if u != hot else base + 2.0
    got = dict(crossed.junction_figures(85.0, rises, PINS, UNITS))
    assert got["tj2_c"] == pytest.approx(85.0 + base + 2.0)
    assert got[f"tj2{hot}_c"] == got["tj2_c"]
    share = (base + 2.0) / (4 * base)
    assert got["ic2_unit_ma"] == pytest.approx(8.5288 * share)
    assert got[f"ic2{hot}_ma"] == got["ic2_unit_ma"]
    assert sum(got[f"ic2{u}_ma"] for u in "abcd") == pytest.approx(8.5288)


@pytest.mark.parametrize("stage, unit, scale", [(0, "a", 1.1), (3, "d", 0.9), (1, "b", 2.0)])
def test_a_rise_that_is_not_the_units_fails(stage, unit, scale):
    rises = {n: dict(r) for n, r in RISES.items()}
    rises[stage + 1][unit] *= scale
    with pytest.raises(CrossedError, match=f"stage {stage + 1}: the thermal nodes of its"):
        crossed.junction_figures(85.0, rises, PINS, UNITS)


def test_stages_swapped_or_read_with_the_old_rth_fail():
    # stages 1 and 2 swapped: stage 2's four units read against stage 1's pins
    units = {1: UNITS[2], 2: UNITS[1], 3: UNITS[3], 4: UNITS[4]}
    rises = {1: RISES[2], 2: RISES[1], 3: RISES[3], 4: RISES[4]}
    with pytest.raises(CrossedError, match="stage 1"):
        crossed.junction_figures(85.0, rises, PINS, units)
    # each stage's units read as one device of the stage's Nx (rth 3 or 4, not 1)
    whole = {n: dict.fromkeys(u, len(u)) for n, u in UNITS.items()}
    with pytest.raises(CrossedError, match="stage 1"):
        crossed.junction_figures(85.0, RISES, PINS, whole)
    with pytest.raises(CrossedError, match="pins of 3"):
        crossed.junction_figures(85.0, RISES, PINS[:3], UNITS)


def test_thermal_deck_probes_each_stage():
    deck = crossed.thermal_deck("* head\n")
    for n in range(1, 5):
        assert f"let ic{n}_ma = -l.xdut.xch.xlc{n}.l1#branch*1e3\n" in deck
        assert f"let ib{n}_ma = -l.xdut.xch.xls{n}.l1#branch*1e3\n" in deck
        assert f'echo "vbe{n}_v = $&vbe{n}_v"\n' in deck
    assert "XDUT rfin rfout vcc iref range 0 cobia\n" in deck
    assert deck.index("op\n") < deck.index("wrnodev nodes.txt\n") < deck.index(".endc")


def test_thermal_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert crossed.main(["thermal"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_hot_and_high_corners_and_the_cards_rows():
    corners, rows = crossed.read_config(CROSSED)
    by_name = {c["name"]: c for c in corners}
    tt, ff = by_name["hot_high_tt"], by_name["hot_high_ff"]
    assert (tt["process"], tt["temp"], tt["vdd"], tt["params"]["vlogic"]) == ("tt", 85, 1.575, 1.32)
    assert "res" not in tt and "cap" not in tt and "hbt" not in tt
    assert (ff["process"], ff["temp"], ff["vdd"], ff["params"]["vlogic"]) == ("ff", 85, 1.575, 1.32)
    assert (ff["res"], ff["cap"], ff["hbt"]) == ("bcs", "bcs", "bcs")
    limits = {r["name"]: (r["figure"], r.get("max")) for r in rows}
    # each stage's largest unit's current against 3 mA x its emitters (every unit Nx 1)
    for n, units in crossed.read_units(SCHEMATIC).items():
        assert limits[f"tj{n}_card"] == (f"thermal.tj{n}_c", 125)
        assert set(units.values()) == {1}
        assert limits[f"ic{n}_card"] == (f"thermal.ic{n}_unit_ma", 3)
