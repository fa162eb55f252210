"""cobia.datasheet on made-up runs in tests/cases/datasheet/ (written by hand); no simulation.

cfg.toml includes cfg.limits.toml (corners hot and cold; rows s21_high, k_high and
ring_high at lb_scale 1.0 and 1.4, nf_high, power_high at hot alone) and adds a corner
warm and a row vce_peak.  run/ is an extracted run: k_high is 3.0 then 1.5 at hot and
0.5 then 2.0 at cold (least second, then first); ring_high is 0.01 then 0.05 at hot and
0.125 then 0.02 at cold (greatest second, then first); warm has vce_peak alone.
schematic/ ran sp and model (no kick, no power) and has no nf_high at cold.
"""

import os
import shutil

import numpy as np
import pytest

from cobia import datasheet
from cobia.datasheet import BEGIN, END, DatasheetError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
CFG = "tests/cases/datasheet/cfg.toml"
RUN = os.path.join(CASES, "run")
SCH = os.path.join(CASES, "schematic")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # signoff's include paths are the project root's
    monkeypatch.chdir(ROOT)


def config():
    return datasheet.read_config(CFG)


def test_config_follows_its_include():
    corners, rows = config()
    assert [c["name"] for c in corners] == ["hot", "cold", "warm"]
    assert [r["name"] for r in rows] == ["s21_high", "k_high", "ring_high", "nf_high", "power_high", "vce_peak"]
    assert [r["own"] for r in rows] == [False] * 5 + [True]


def test_worsts_least_and_greatest_in_both_orders():
    corners, rows = config()
    values = datasheet.read_values(os.path.join(RUN, "spec", "values.csv"), corners, rows, "extracted")
    w = datasheet.worsts(rows, values)
    assert w["k_high"]["hot"] == (1.5, "lb_scale=1.4 range_high=1", 2)
    assert w["k_high"]["cold"] == (0.5, "lb_scale=1.0 range_high=1", 2)
    assert w["ring_high"]["hot"] == (0.05, "lb_scale=1.4 range_high=1", 2)
    assert w["ring_high"]["cold"] == (0.125, "lb_scale=1.0 range_high=1", 2)
    assert w["vce_peak"]["cold"] == (1.375, "lb_scale=1.0 range_high=0", 2)
    assert w["s21_high"] == {"hot": (8.5, "lb_scale=1.0 range_high=1", 1),
                             "cold": (4.25, "lb_scale=1.0 range_high=1", 1)}
    assert "warm" not in w["k_high"]
    assert w["power_high"] == {"hot": (51.5, "lb_scale=1.0 range_high=1", 1)}


def test_values_of_the_other_netlist_or_garbled_fail(tmp_path):
    corners, rows = config()
    with pytest.raises(DatasheetError, match="'schematic' netlist, not the extracted one"):
        datasheet.read_values(os.path.join(SCH, "spec", "values.csv"), corners, rows, "extracted")
    lines = open(os.path.join(RUN, "spec", "values.csv"), encoding="utf-8").read().splitlines(True)
    bad = tmp_path / "values.csv"
    bad.write_text("".join(lines[:5] + ["k_high,cold lb_scale=1.4 range_high=1,2.O,,configured\n"]
                           + lines[6:]), encoding="utf-8")
    # the line number is the file's own
    with pytest.raises(DatasheetError, match=r"values.csv:6: value '2.O' is not a number"):
        datasheet.read_values(str(bad), corners, rows, "extracted")
    bad.write_text("".join(lines[:3] + ["k_high,mild lb_scale=1.0 range_high=1,3.0,,configured\n"]
                           + lines[4:]), encoding="utf-8")
    with pytest.raises(DatasheetError, match=r"values.csv:4: corner 'mild' in the run of cold, hot, warm"):
        datasheet.read_values(str(bad), corners, rows, "extracted")


def test_statuses_are_signoffs_words():
    corners, rows = config()
    st = datasheet.read_statuses(os.path.join(RUN, "spec", "table.md"), corners, rows)
    assert st["k_high"] == ("missed", "0.5", "cold")
    assert st["power_high"] == ("met", "51.5", "hot")
    sch = datasheet.read_statuses(os.path.join(SCH, "spec", "table.md"), corners, rows)
    assert sorted(sch) == ["k_high", "nf_high", "s21_high"]


def test_row_table_cells():
    corners, rows = config()
    data = datasheet.collect(CFG, RUN, SCH)
    lines = datasheet.row_table(corners, rows, data["ext"], data["sch"], data["statuses"],
                                data["sch_statuses"], data["models"])
    assert lines[0] == "| row | limit | points | hot | cold | warm | status (extracted; signoff's) |"
    cells = {c[0]: c[1:] for c in ([x.strip() for x in s.strip("|").split("|")] for s in lines[2:])}
    assert cells["s21_high (dB)"] == ["at least 6 dB", "1", "8.5 (8.25) / -12.5 (-12.75)",
                                      "4.25 (4) / -14.25 (-14.5)", "no figure / no figure",
                                      "missed (worst 4.25 at cold)"]
    assert cells["k_high"][1:5] == ["2 (lb_scale 1.0, 1.4)", "1.5 / 80.5", "0.5 / 50.25",
                                    "no figure / no figure"]
    assert cells["ring_high"][2:4] == ["0.05 / not run", "0.125 / not run"]
    assert cells["nf_high (dB)"][2:4] == ["12.5 (12.75) / 18.5 (19)", "16 (16.5) / no figure"]
    assert cells["power_high (mW)"][2:] == ["51.5 / not run", "", "", "met"]
    assert cells["vce_peak (V), project's"][1:] == ["2 (range_high 1, 0)", "1.5 / not run", "1.375 / not run",
                                                    "1.4375 / not run", "met"]


def test_judged_text_says_what_runs_where():
    corners, rows = config()
    names = [c["name"] for c in corners]
    assert datasheet.judged_text(rows, names) == "every corner but power_high at hot alone"
    # mismatch rows without corners of their own are judged at tt alone, never "every corner"
    rows = [{"name": "s21"}, {"name": "p_high", "corners": ["tt"]}, {"name": "s21_mm", "samples": 16},
            {"name": "p_low", "corners": ["tt"]}, {"name": "mu_mm", "samples": 16},
            {"name": "hc", "corners": ["hot", "cold"]}]
    assert datasheet.judged_text(rows, ["tt", "hot", "cold"]) == (
        "every corner but p_high and p_low at tt alone; s21_mm and mu_mm at tt alone, each over "
        "its 16 mismatch samples (fixed seeds); hc at hot, cold alone")
    assert datasheet.judged_text(rows[:1], ["tt", "hot"]) == "every corner"


def test_marker_replacement_keeps_the_rest_byte_for_byte(tmp_path):
    text = f"# Title\r\nhand-written, caf\u00e9 \t \r\n{BEGIN}\r\nold\r\nlines\r\n{END}\r\nafter  \r\n\r\n"
    got = datasheet.replace_generated(text, "new\ntable\n")
    assert got == f"# Title\r\nhand-written, caf\u00e9 \t \r\n{BEGIN}\r\nnew\r\ntable\r\n{END}\r\nafter  \r\n\r\n"
    text = f"a\n{BEGIN}\n{END}\nb"
    assert datasheet.replace_generated(text, "x") == f"a\n{BEGIN}\nx\n{END}\nb"
    with pytest.raises(DatasheetError, match="stands 0 times"):
        datasheet.replace_generated(f"a\n{BEGIN}\nb\n", "x")
    with pytest.raises(DatasheetError, match="stands 0 times"):
        datasheet.replace_generated("no markers\n", "x")
    with pytest.raises(DatasheetError, match="stands 2 times"):
        datasheet.replace_generated(f"{BEGIN}\n{END}\n{BEGIN}\n{END}\n", "x")
    with pytest.raises(DatasheetError, match="stands 2 times"):
        datasheet.replace_generated(f"{BEGIN}\n{END}\n{END}\n", "x")
    with pytest.raises(DatasheetError, match="before the begin"):
        datasheet.replace_generated(f"{END}\n{BEGIN}\n", "x")
    # a missing file is made with a title and the markers
    md = tmp_path / "datasheet.md"
    datasheet.update_doc(str(md), "table\n")
    assert md.read_text(encoding="utf-8") == f"{datasheet.TITLE}\n\n{BEGIN}\ntable\n{END}\n"
    md.write_text("prose only\n", encoding="utf-8")
    with pytest.raises(DatasheetError, match="datasheet.md: the marker"):
        datasheet.update_doc(str(md), "table\n")
    assert md.read_text(encoding="utf-8") == "prose only\n"


def test_power_log_parse():
    got = datasheet.read_power(RUN, "hot")
    assert got["1"] == {"p_mw": 51.5, "ic1_ma": 6.5, "ic2_ma": 8.75, "ic3_ma": 8.625, "ic4_ma": 8.875,
                        "p_mw_open": 27.5}
    assert got["0"]["p_mw"] == 27.25 and got["0"]["ic4_ma"] == 4.4375
    with pytest.raises(DatasheetError, match=r"run_no_ic3.log: no 'ic3_ma = number' line"):
        datasheet.printed(os.path.join(CASES, "run_no_ic3.log"), datasheet.POWER_NAMES)


def test_a_missing_run_folder_fails_with_its_name():
    with pytest.raises(DatasheetError, match=r"spec/power/cold_lb_scale_1.0_range_high_1: no such run folder"):
        datasheet.read_power(RUN, "cold")
    with pytest.raises(DatasheetError, match=r"spec/sp/cold_lb_scale_1.4_range_high_1: no such run folder"):
        datasheet.read_s2p(RUN, "cold", "1.4", "1")
    with pytest.raises(DatasheetError, match=r"nowhere/report.json: missing"):
        datasheet.collect(CFG, os.path.join(CASES, "nowhere"), SCH)


def test_nf_read_and_a_garbled_line_fails():
    f, nf = datasheet.read_nf(os.path.join(RUN, "spec", "sp", "hot_lb_scale_1.0_range_high_1", "nf.txt"))
    assert np.array_equal(f, [1e9, 245e9, 400e9]) and np.array_equal(nf, [93.5, 12.5, 25.25])
    with pytest.raises(DatasheetError, match=r"nf_garbled.txt:2: not a row of numbers"):
        datasheet.read_nf(os.path.join(CASES, "nf_garbled.txt"))


def test_sweep_csv(tmp_path):
    rows, notes = datasheet.read_sweep(os.path.join(CASES, "lb_sweep.csv"))
    assert len(rows) == 9 and notes[0].startswith("A made-up")
    assert rows[2] == {"corner": "hot", "range": "high", "L_ph": 5.0, "s21_db": 11.0, "k_min": 0.75,
                       "mu_min": 0.96875}
    lines = datasheet.sweep_table(rows)
    assert lines[0].startswith("| corner | range | L_ph swept (pH) |") and lines[0].endswith("no figure |")
    assert lines[2] == "| hot | high | 1 to 5 | 3 | 8.5 to 11 | 0.75 (5) | 0.96875 (5) | none |"
    # range_high for range, and a figure that the run did not give: counted, not taken
    rows, _ = datasheet.read_sweep(os.path.join(CASES, "lb_sweep_range_high.csv"))
    assert [(r["range"], r["k_min"]) for r in rows] == [("high", 30.25), ("high", None), ("low", 60.5)]
    assert datasheet.sweep_table(rows)[2] == ("| hot | high | 1 to 3 | 2 | 8.5 to 9.75 | 30.25 (1) | "
                                              "1.0312 (3) | k_min 1 | 1 |")
    with pytest.raises(DatasheetError, match="run `make sweep` first"):
        datasheet.read_sweep(str(tmp_path / "lb_sweep.csv"))
    bad = tmp_path / "no_mu.csv"
    bad.write_text("corner,range,L_ph,s21_db,k_min\nhot,high,1,8.5,30\n", encoding="utf-8")
    with pytest.raises(DatasheetError, match="no column mu_min"):
        datasheet.read_sweep(str(bad))


def test_main_without_the_sweep_fails_and_writes_no_doc(tmp_path, capsys):
    shutil.copy(os.path.join(ROOT, "doc", "cobia_core_layout.png"), tmp_path)
    rc = datasheet.main(["--config", CFG, "--extracted", RUN, "--schematic", SCH,
                         "--sweep", str(tmp_path / "lb_sweep.csv"), "--doc", str(tmp_path)])
    err = capsys.readouterr().err
    assert rc == 1
    assert "run `make sweep` first" in err
    assert "datasheet.md not written" in err
    assert not (tmp_path / "datasheet.md").exists()


def test_worst_of_a_window_row_is_the_least_margin_in_both_orders():
    """A row with min and max (a window): the worst is the value nearest an edge, or
    the one furthest outside; the order of the points does not matter."""
    row = [{"name": "ivdd_high_window", "min": 28.0, "max": 42.0}]
    for pts in ([(30.0, "a"), (41.0, "b")], [(41.0, "b"), (30.0, "a")]):
        values = {"tt": {("ivdd_high_window", at): v for v, at in pts}}
        assert datasheet.worsts(row, values)["ivdd_high_window"]["tt"] == (41.0, "b", 2)
    for pts in ([(27.0, "low"), (41.5, "high")], [(41.5, "high"), (27.0, "low")]):
        values = {"tt": {("ivdd_high_window", at): v for v, at in pts}}
        assert datasheet.worsts(row, values)["ivdd_high_window"]["tt"] == (27.0, "low", 2)
    with pytest.raises(DatasheetError, match="neither min nor max"):
        datasheet.worsts([{"name": "odd"}], {"tt": {("odd", "a"): 1.0}})
