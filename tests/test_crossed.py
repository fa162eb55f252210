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

# what wrnodev wrote at hot_high_tt (schematic): each device's rise, and nodes round it
NODES = """* Intermediate Transient Solution
* Circuit: * cobia junction temperatures
.ic v(vsup) = 1.575
.ic v(xdut.xch.xcore.x1.xq.s1) = 1.10443e-09
.ic v(xdut.xch.xcore.x1{sep}xq.t) = 40.1562
.ic v(xdut.xch.xcore.x2{sep}xq.t) = 40.8939
.ic v(xdut.xch.xcore.x3{sep}xq.t) = 40.8783
.ic v(xdut.xch.xcore.x4{sep}xq.t) = 40.9123
.ic v(xdut.xch.xcore.xb.xqd.t) = 19.9428
"""
RISES = [40.1562, 40.8939, 40.8783, 40.9123]
# the same run's pins: I_C, I_B (mA), V_CE, V_BE (V)
PINS = [dict(ic_ma=6.593, ib_ma=0.0228986, vce_v=1.4391, vbe_v=0.875914),
        dict(ic_ma=8.69065, ib_ma=0.0301506, vce_v=1.44038, vbe_v=0.874136),
        dict(ic_ma=8.68611, ib_ma=0.0301255, vce_v=1.44058, vbe_v=0.874091),
        dict(ic_ma=8.69072, ib_ma=0.0301531, vce_v=1.44102, vbe_v=0.874123)]


@pytest.mark.parametrize("sep", [".", "_"])
def test_rises_read_on_the_schematic_and_the_extracted_core(tmp_path, sep):
    path = tmp_path / "nodes.txt"
    path.write_text(NODES.format(sep=sep))
    assert crossed.read_rises(str(path)) == RISES


@pytest.mark.parametrize("change, says", [
    (lambda t: t.replace("x3.xq.t) = 40.8783\n", ""), "no thermal node for stage 3"),
    (lambda t: t + ".ic v(xdut.xch.xcore.x2_xq.t) = 41\n", "a second thermal node for stage 2"),
    (lambda t: t.replace("40.9123", "4O.9123"), "not a number"),
    (lambda t: t + ".ic v(xdut.xch.xcore.x5.xq.t) = 41\n", "past 4"),
])
def test_a_missing_or_garbled_rise_fails(tmp_path, change, says):
    path = tmp_path / "nodes.txt"
    path.write_text(change(NODES.format(sep=".")))
    with pytest.raises(CrossedError, match=says):
        crossed.read_rises(str(path))
    with pytest.raises(OSError):
        crossed.read_rises(str(tmp_path / "none.txt"))


def test_junction_temperature_is_ambient_plus_rise():
    got = dict(crossed.junction_figures(85.0, RISES, PINS))
    assert got["tj1_c"] == pytest.approx(125.1562)
    assert got["tj4_c"] == pytest.approx(125.9123)
    assert got["ic2_ma"] == 8.69065 and got["vce3_v"] == 1.44058
    # the card's rth: Nx 3 runs hotter a watt than Nx 4, by (4/3)^0.9
    assert crossed.rth(3) / crossed.rth(4) == pytest.approx((4 / 3) ** 0.9)
    assert crossed.rth(4) == 3260.0


@pytest.mark.parametrize("stage, scale", [(0, 1.1), (3, 0.9), (1, 2.0)])
def test_a_rise_that_is_not_the_devices_fails(stage, scale):
    rises = list(RISES)
    rises[stage] *= scale
    with pytest.raises(CrossedError, match=f"stage {stage + 1}: the thermal node"):
        crossed.junction_figures(85.0, rises, PINS)
    # stages 1 and 2 swapped: Nx 3's rise read against Nx 4's dissipation
    with pytest.raises(CrossedError, match="stage 1"):
        crossed.junction_figures(85.0, [RISES[1], RISES[0]] + RISES[2:],
                                 [PINS[1], PINS[0]] + PINS[2:])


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
    for n, nx in enumerate(crossed.NX, start=1):
        assert limits[f"tj{n}_card"] == (f"thermal.tj{n}_c", 125)
        assert limits[f"ic{n}_card"] == (f"thermal.ic{n}_ma", 3 * nx)
