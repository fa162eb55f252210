"""The design rules of cobia.netlist on the product netlist and on planted cases."""
import pathlib
import re
import shutil

import pytest

from cobia import netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]


def product():
    return netlist.read_netlist(str(ROOT / "spice" / "cobia.spice"))


def test_product_netlist_keeps_every_rule():
    rows, faults = netlist.check(product())
    assert faults == []
    # every stage, every scale, every line is counted
    assert sum(1 for name, _ in rows if name.startswith("LB") and "lb_scale" in name) == 12


def test_drawn_values_come_from_the_include():
    p = product()
    # spice/cobia.spice holds none of these itself: they come from cobia_drawn.spice
    text = (ROOT / "spice" / "cobia.spice").read_text()
    assert ".param cb_lstk1" not in text
    assert p["cb_lstk1"] > 0 and p["cb_lbank4"] > 0


def test_numbers_with_suffixes():
    assert netlist.number("3.5p") == pytest.approx(3.5e-12)
    assert netlist.number("60u") == pytest.approx(60e-6)
    assert netlist.number("2meg") == pytest.approx(2e6)
    with pytest.raises(netlist.NetlistError):
        netlist.number("3.5q!")


def test_negative_base_inductance_is_a_fault():
    # LB_total 3 pH against a fixed part of 1 + 4 + 1 pH: LB2 = -3 pH at lb_scale 1.0
    p = product()
    p["cb_lbt2"], p["cb_lstk2"], p["cb_lgrid2"], p["cb_lbank2"] = 3e-12, 1e-12, 4e-12, 1e-12
    _, faults = netlist.check(p)
    assert any(f.startswith("LB2 = -3.000 pH at lb_scale 1.0") for f in faults)
    # the other stages keep their own fixed parts, so only stage 2 breaks
    assert not any(f.startswith("LB1") for f in faults)


def test_base_inductance_negative_only_at_0p6_is_a_fault():
    p = product()
    p["cb_lstk3"], p["cb_lgrid3"], p["cb_lbank3"] = 1e-12, 0.0, 0.0
    p["cb_lbt3"] = 1.5e-12          # 0.6 x 1.5 = 0.9 pH < 1 pH; 1.0 x 1.5 = 1.5 pH > 1 pH
    _, faults = netlist.check(p)
    lb3 = [f for f in faults if f.startswith("LB3")]
    assert len(lb3) == 1 and "lb_scale 0.6" in lb3[0]


def test_negative_drawn_inductance_is_a_fault():
    p = product()
    p["cb_le2"] = -0.1e-12
    _, faults = netlist.check(p)
    assert any(f.startswith("cb_le2 = -0.100 pH") for f in faults)
    # the stub's short and Cin's plate are drawn runs too
    for name in ("cb_lsg4", "cb_lcin"):
        p = product()
        p[name] = -0.1e-12
        _, faults = netlist.check(p)
        assert any(f.startswith(f"{name} = -0.100 pH") for f in faults), name


def test_negative_line_is_a_fault():
    p = product()
    p["cb_sh3"] = -1e-6
    _, faults = netlist.check(p)
    assert any(f.startswith("TLsh3:") and "negative" in f for f in faults)


def test_emitter_stub_shorter_than_its_pins_is_a_fault():
    # TLsh n runs from pin en to pin sgn: at least cb_dshN long
    p = product()
    p["cb_sh3"] = p["cb_dsh3"] - 1e-6
    _, faults = netlist.check(p)
    assert [f for f in faults if f.startswith("TLsh")] == [
        f"TLsh3: {p['cb_sh3']*1e6:.1f} um is shorter than the {p['cb_dsh3']*1e6:.1f} um "
        "between its pins in the drawn core"]


def test_a_copy_with_one_stub_too_short_fails(tmp_path):
    # the product netlist and its include, copied, with TLsh2 cut under its pins' distance
    for name in ("cobia.spice", "cobia_drawn.spice"):
        shutil.copy(ROOT / "spice" / name, tmp_path)
    p = product()
    short = (p["cb_dsh2"] - 2e-6) * 1e6
    top = tmp_path / "cobia.spice"
    text, n = re.subn(r"\bcb_sh2 = \S+", f"cb_sh2 = {short:.1f}u", top.read_text())
    assert n == 1
    top.write_text(text)
    assert netlist.main(["netlist", str(top)]) == 1
    assert netlist.main(["netlist", str(ROOT / "spice" / "cobia.spice")]) == 0


def test_line_too_long_for_one_instance_is_a_fault():
    p = product()
    p["cb_ld4"] = 200e-6
    _, faults = netlist.check(p)
    assert any(f.startswith("TLload4:") and "140 um" in f for f in faults)


def test_emitter_stub_is_judged_by_its_halves():
    # TLsh n is two tline instances of half its length: 200 um passes (100 um each),
    # 300 um fails (150 um each), where one instance of 200 um would have failed
    p = product()
    p["cb_sh3"] = 200e-6
    _, faults = netlist.check(p)
    assert not any(f.startswith("TLsh3:") for f in faults)
    p["cb_sh3"] = 300e-6
    _, faults = netlist.check(p)
    assert any(f.startswith("TLsh3:") and "in 2 tline" in f for f in faults)


def test_emitter_stubs_are_two_halves_in_the_netlist():
    text = (ROOT / "spice" / "cobia.spice").read_text()
    for n in range(1, 5):
        halves = re.findall(rf"^XSH{n}[ab]\s.*\btline\b.*len={{cb_sh{n}/2}}", text, re.M)
        assert len(halves) == netlist.SH_INSTANCES


def test_missing_value_fails():
    p = product()
    del p["cb_lgrid3"]
    with pytest.raises(netlist.NetlistError):
        netlist.check(p)


def test_missing_include_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".include nothere.spice\n.param cb_lbt1 = 1p\n")
    with pytest.raises(OSError):
        netlist.read_netlist(str(top))


def test_expression_in_a_design_value_is_refused():
    with pytest.raises(netlist.NetlistError):
        netlist.read_params(".param cb_lbt1 = {2*cb_lbank1}\n")


def test_params_inside_a_subckt_are_not_design_values():
    text = ".subckt x a b\n.param cb_lbt1 = 1p\n.ends x\n.param cb_lbt1 = 4p\n"
    assert netlist.read_params(text)["cb_lbt1"] == pytest.approx(4e-12)
