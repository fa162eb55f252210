"""The design rules of cobia.netlist on the product netlist and on planted cases."""
import pathlib

import pytest

from cobia import netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]


def product():
    return netlist.read_params((ROOT / "spice" / "cobia.spice").read_text())


def test_product_netlist_keeps_every_rule():
    rows, faults = netlist.check(product())
    assert faults == []
    # every stage, every scale, every line is counted
    assert sum(1 for name, _ in rows if name.startswith("LB")) == 12


def test_numbers_with_suffixes():
    assert netlist.number("3.5p") == pytest.approx(3.5e-12)
    assert netlist.number("60u") == pytest.approx(60e-6)
    assert netlist.number("2meg") == pytest.approx(2e6)
    with pytest.raises(netlist.NetlistError):
        netlist.number("3.5q!")


def test_negative_base_inductance_is_a_fault():
    # LB_total 3 pH, bank 1 pH and 10 um of route at 0.5 pH/um: LBn = -3 pH
    p = product()
    p["cb_lbt2"], p["cb_lbank"], p["cb_lroute"] = 3e-12, 1e-12, 5e-12
    _, faults = netlist.check(p)
    assert any(f.startswith("LB2 = -3.000 pH at lb_scale 1.0") for f in faults)
    # LB1 breaks too, since it shares the bank and route estimates
    assert any(f.startswith("LB1") for f in faults)


def test_base_inductance_negative_only_at_0p6_is_a_fault():
    p = product()
    p["cb_lbank"], p["cb_lroute"] = 1e-12, 0.0
    p["cb_lbt3"] = 1.5e-12          # 0.6 x 1.5 = 0.9 pH < 1 pH; 1.0 x 1.5 = 1.5 pH > 1 pH
    _, faults = netlist.check(p)
    lb3 = [f for f in faults if f.startswith("LB3")]
    assert len(lb3) == 1 and "lb_scale 0.6" in lb3[0]


def test_route_longer_than_its_line_is_a_fault():
    p = product()
    p["cb_re"] = p["cb_sh3"] + 1e-6
    _, faults = netlist.check(p)
    assert any(f.startswith("TLsh3:") and "route" in f for f in faults)


def test_line_too_long_for_one_instance_is_a_fault():
    p = product()
    p["cb_ld4"] = 200e-6
    _, faults = netlist.check(p)
    assert any(f.startswith("TLload4:") and "140 um" in f for f in faults)


def test_missing_value_fails():
    p = product()
    del p["cb_lbank"]
    with pytest.raises(netlist.NetlistError):
        netlist.check(p)


def test_expression_in_a_design_value_is_refused():
    with pytest.raises(netlist.NetlistError):
        netlist.read_params(".param cb_lbt1 = {2*cb_lbank}\n")


def test_params_inside_a_subckt_are_not_design_values():
    text = ".subckt x a b\n.param cb_lbt1 = 1p\n.ends x\n.param cb_lbt1 = 4p\n"
    assert netlist.read_params(text)["cb_lbt1"] == pytest.approx(4e-12)
