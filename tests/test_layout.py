"""layout/cobia_core.py: the inductance and resistance formulas and the sheet solver
against known answers, the schematic's sizes as read, the drawing's pins, plates,
via cuts and distances, and the committed spice/cobia_drawn.spice against what the
script prints."""
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import cobia_core as cc  # noqa: E402
from cobia import lines  # noqa: E402

UM = 1e-6
MU0 = 4e-7 * math.pi
Box = cc.Box


def need_kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the layout needs the kit")


# ---- back-end stack

def test_stack_heights_are_cobia_lines():
    need_kit()
    z = cc.stack_z()
    # ITF: a conductor sits on the dielectric below it; heights sum the oxides
    assert z["Metal1"][:2] == pytest.approx((1.48, 1.90))
    assert z["TopMetal1"][:2] == pytest.approx((6.83, 8.83))
    assert z["TopMetal2"][:2] == pytest.approx((11.63, 14.63))
    # the kit's 2.5D view gives the same gaps: TopVia1 0.85 um, TopVia2 2.8 um
    assert z["TopMetal1"][0] - z["Metal5"][1] == pytest.approx(0.85)
    assert z["TopMetal2"][0] - z["TopMetal1"][1] == pytest.approx(2.80)
    # resistivity from the sheet resistance: TopMetal1 18 mohm/sq x 2 um
    assert z["TopMetal1"][2] == pytest.approx(0.018 * 2e-6)


# ---- inductance

def test_filament_mutual_known_value():
    # l = d = 1 m: mu0/2pi (asinh 1 - sqrt 2 + 1) = 2e-7 x 0.467160
    assert cc.filament_mutual(1.0, 1.0) == pytest.approx(2e-7 * 0.467160, rel=1e-5)


def test_long_bar_is_grovers():
    l, w, t = 1000 * UM, 1 * UM, 1 * UM
    # mu0 l / 2pi [ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l] = 1.4816 nH
    assert cc.grover_bar(l, w, t) == pytest.approx(1.4816e-9, rel=1e-4)
    assert cc.bar_inductance(l, w, t) == pytest.approx(1.4816e-9, rel=1e-3)


def test_bar_square_section_gmd():
    # a square's geometric mean distance is 0.44705 a (Maxwell)
    l, a = 1e4 * UM, 1 * UM
    exact = MU0 * l / (2 * math.pi) * (math.log(2 * l / (0.44705 * a)) - 1)
    assert cc.bar_inductance(l, a, a) == pytest.approx(exact, rel=1e-5)


def test_short_bar_values_and_symmetry():
    # a base stack: 6.14 um high on a 7.5 x 2 um footprint
    assert cc.bar_inductance(6.14 * UM, 7.5 * UM, 2 * UM) == pytest.approx(1.3884e-12, rel=1e-3)
    assert cc.bar_inductance(6.14 * UM, 2 * UM, 7.5 * UM) == pytest.approx(
        cc.bar_inductance(6.14 * UM, 7.5 * UM, 2 * UM), rel=1e-9)
    # a shorter bar has less
    assert cc.bar_inductance(4.04 * UM, 7.5 * UM, 2 * UM) < 0.55 * cc.bar_inductance(6.14 * UM, 7.5 * UM, 2 * UM)


def test_strip_lprime_is_cobia_lines_and_counts_the_skin():
    w, h, t = 7.5 * UM, 0.85 * UM, 2 * UM
    # without skin depth: the air line's Z0 over c (cobia.lines, Hammerstad and Jensen)
    assert cc.strip_lprime(w, h, t) == pytest.approx(lines.z0_air(w, h, t) / lines.C0, rel=1e-12)
    # each wall receded by half its skin depth: more inductance
    d = lines.skin_depth(3.6e-8, 245e9)
    assert cc.strip_lprime(w, h, t, d, d) > 1.1 * cc.strip_lprime(w, h, t)
    # a wide strip tends to the parallel plate, mu0 (h + d) / w
    wide = cc.strip_lprime(200 * UM, 1 * UM, 0.5 * UM, 0.2 * UM, 0.2 * UM)
    assert wide == pytest.approx(MU0 * 1.2 * UM / (200 * UM), rel=0.05)


def test_rfcmim_model_inductance():
    # 7 x 7 um, wfeed 2 um: L_plate 2.9578 + 2 x L_feed 5.3015 - L_skin 1.6723
    # + L_skin || R_skin at 245 GHz 0.0187 = 11.907 pH
    assert cc.rfcmim_plate_l(7 * UM, 7 * UM, 2 * UM) == pytest.approx(11.907e-12, abs=0.005e-12)
    # a wider feed has less
    assert cc.rfcmim_plate_l(7 * UM, 7 * UM, 4 * UM) < cc.rfcmim_plate_l(7 * UM, 7 * UM, 2 * UM) - 1e-12


def test_rf_mim_plate_fit():
    assert cc.rfmim_plate_l(5.4 * UM) == pytest.approx(2.3962e-12, rel=1e-4)


def test_fed_strip():
    assert cc.fed_strip_l(1e-7, 3 * UM, 30 * UM) == pytest.approx(1e-7 * 13 * UM)


# ---- resistance at 245 GHz

def test_itf_vias_are_read_and_are_the_drawn_cuts():
    need_kit()
    v = cc.stack_vias()
    assert v["Via1"] == ("Metal1", "Metal2", pytest.approx(0.0361), pytest.approx(9.0))
    assert v["TopVia1"][3] == pytest.approx(2.2) and v["TopVia2"][3] == pytest.approx(1.1)
    # each cut the script draws is the size the ITF's RPV is for
    for via, size, _, _, _ in cc.VIAS:
        assert size * size == pytest.approx(v[via][2], rel=1e-6), via
    assert cc.cmim_series_r() == pytest.approx(0.055)


def test_face_rsq_known_values():
    rho, f = 4.0e-8, 245e9
    d = lines.skin_depth(rho, f)
    # thin: the DC sheet resistance, however the current is shared
    assert cc.face_rsq(rho, 0.01 * d, 0.5, f) == pytest.approx(rho / (0.01 * d), rel=1e-4)
    assert cc.face_rsq(rho, 0.01 * d, 1.0, f) == pytest.approx(rho / (0.01 * d), rel=1e-4)
    # thick: a skin depth on each face that carries current
    assert cc.face_rsq(rho, 40 * d, 0.5, f) == pytest.approx(rho / (2 * d), rel=1e-6)
    assert cc.face_rsq(rho, 40 * d, 1.0, f) == pytest.approx(rho / d, rel=1e-6)
    assert cc.face_rsq(rho, 40 * d, 0.7, f) == pytest.approx(0.58 * rho / d, rel=1e-6)
    # t = 2 delta, worked by hand: Re{(1+j)/2 coth(1+j)} = 0.54282,
    # Re{(1+j) coth(2+2j)} = 0.94890
    assert cc.face_rsq(rho, 2 * d, 0.5, f) == pytest.approx(0.54282 * rho / d, rel=1e-4)
    assert cc.face_rsq(rho, 2 * d, 1.0, f) == pytest.approx(0.94890 * rho / d, rel=1e-4)
    # an array of shares gives each its own
    both = cc.face_rsq(rho, 2 * d, [0.5, 1.0], f)
    assert both[0] == pytest.approx(0.54282 * rho / d, rel=1e-4) and both[1] == pytest.approx(0.94890 * rho / d, rel=1e-4)


def test_metal_rsq_on_the_kits_stack():
    need_kit()
    L = cc.Layout("t")
    # TopMetal1 (2 um, 18 mohm/sq, delta 0.193 um): rho / (2 delta) on both faces
    assert L.rsq("TopMetal1") == pytest.approx(0.09329, rel=1e-3)
    assert L.rsq("TopMetal1", 1.0) == pytest.approx(0.18660, rel=1e-3)
    # Metal2 (0.49 um, 88 mohm/sq, t/delta 2.3): raised 15 %; Metal1 (t/delta 1.9) 7 %
    assert L.rsq("Metal2") == pytest.approx(0.10127, rel=1e-3)
    assert L.rsq("Metal1") == pytest.approx(0.11807, rel=1e-3)


def test_via_stack_counts_the_drawn_cuts():
    need_kit()
    L = cc.Layout("t")
    # the base stack's footprint: 16 x 4 cuts of 0.19 um at 0.48 um pitch, each level
    box = Box(0, 0, 7.5, 1.74)
    assert L.stack(box, "Metal1", "Metal5") == [("Via1", 64), ("Via2", 64), ("Via3", 64), ("Via4", 64)]
    assert cc.via_stack_r([(9.0, 64)] * 4) == pytest.approx(0.5625)
    L.climb("s", box, "Metal1", "Metal5")
    assert L.resistance("s") == pytest.approx(4 * 9.0 / 64)
    # a pad: 5 TopVia2 of 0.9 um at 1.96 um pitch in one row, 1.1 ohm each
    pad = Box(20, 0, 30, 2.4)
    assert L.stack(pad, "TopMetal1", "TopMetal2") == [("TopVia2", 5)]
    L.climb("p", pad, "TopMetal1", "TopMetal2")
    assert L.resistance("p") == pytest.approx(0.22)
    assert L.q("p") == pytest.approx(2 * math.pi * 245e9 * L.total("p") / 0.22)
    with pytest.raises(ValueError):
        L.climb("x", Box(40, 0, 45, 2.4), "TopMetal1", "TopMetal2")   # nothing drawn there


def test_strip_resistance_is_squares_at_the_skin_rsq():
    need_kit()
    L = cc.Layout("t")
    L.strip("a", "Metal2", "Metal1", 2.0, 10.0)      # 5 squares, both faces
    assert L.resistance("a") == pytest.approx(5 * 0.10127, rel=1e-3)
    L.strip("b", "Metal2", "Metal1", 10.0, 2.0)      # 0.2 squares
    assert L.resistance("b") == pytest.approx(0.2 * 0.10127, rel=1e-3)
    # a strip that feeds loads along it: approach + a third of the loaded length
    assert cc.fed_strip_l(0.1, 0.3, 7.5) == pytest.approx(0.1 * 2.8)


def test_face_shares_follow_one_over_height():
    import numpy as np
    above = np.array([True, True, False])
    below = np.array([True, False, False])
    lower, (fa, fb) = cc.face_shares([above, below], [1.05, 0.74], [False, True])
    # both cover: the lower face (toward the ground 0.74 under) takes 1.05 / 1.79
    assert lower[0] == pytest.approx(1.05 / 1.79) and fb[0] == pytest.approx(1.05 / 1.79)
    assert fa[0] == pytest.approx(0.74 / 1.79)
    # the upper ground alone: all on the upper face, all its return
    assert lower[1] == 0 and fa[1] == 1 and fb[1] == 0
    # none: the lower face (the substrate), no ground returns it
    assert lower[2] == 1 and fa[2] == 0 and fb[2] == 0


def test_sheet_resistance_over_one_and_two_grounds():
    need_kit()
    L = cc.Layout("t")
    strip = Box(0, -20, 4, 0)
    region, feed, sink = [strip.poly()], [Box(0, -0.4, 4, 0).poly()], [Box(0, -20, 4, -19.6).poly()]
    cover = [strip.grow(1).poly()]
    sq = L.sheet("a", "TopMetal1", [("Metal5", cover)], region, feed, sink, "one")
    assert sq == pytest.approx(19.2 / 4 + 2 * 0.4 / 4 / 3, rel=0.005)
    # the sheet's lower face and its ground's upper face carry it all
    assert L.resistance("a") == pytest.approx(sq * (L.rsq("TopMetal1", 1.0) + L.rsq("Metal5", 1.0)), rel=1e-6)
    assert L.resistance("a") == pytest.approx(4.8667 * (0.18660 + 0.19998), rel=0.01)
    # Metal5 between TopMetal1 (h1) and Metal4 (h2): the lower face takes h1 / (h1 + h2)
    L.sheet("b", "Metal5", [("TopMetal1", cover), ("Metal4", cover)], region, feed, sink, "two")
    h1, h2 = L.height("Metal5", "TopMetal1"), L.height("Metal5", "Metal4")
    a = h1 / (h1 + h2)
    expect = sq * (L.rsq("Metal5", a) + (1 - a) ** 2 * L.rsq("TopMetal1", 1.0) + a * a * L.rsq("Metal4", 1.0))
    assert L.resistance("b") == pytest.approx(expect, rel=1e-6)
    assert [r for _, _, r in L.parts["b"]][1:] == pytest.approx([sq * (1 - a) ** 2 * L.rsq("TopMetal1", 1.0),
                                                                 sq * a * a * L.rsq("Metal4", 1.0)], rel=1e-6)


def test_plate_resistance_is_its_sheets_on_both_faces():
    need_kit()
    L = cc.Layout("t")
    strip = [Box(0, -20, 4, 0).poly()]
    feed, sink = [Box(0, -0.4, 4, 0).poly()], [Box(0, -20, 4, -19.6).poly()]
    L.plate("p", "plate", 1e-12, [("TopMetal1", strip, feed, sink), ("Metal5", strip, feed, sink)])
    sq = 19.2 / 4 + 2 * 0.4 / 4 / 3
    assert L.resistance("p") == pytest.approx(sq * (0.09329 + 0.10127), rel=0.01)


# ---- sheets: squares of the current in a drawn sheet

def test_sheet_fed_at_one_end_into_loads_along_it_is_a_third():
    # 4 x 20 um, fed over its top 0.4 um, loads over the rest: the current falls
    # linearly, 19.6/4/3 squares, plus 0.4/4/3 over the feed where it rises
    sq = cc.sheet_squares([Box(0, -20, 4, 0).poly()], [Box(0, -0.4, 4, 0).poly()],
                          [Box(0, -20, 4, -0.4).poly()])
    assert sq == pytest.approx(20.0 / 4 / 3, rel=0.01)


def test_sheet_fed_at_one_end_into_the_other_is_length_over_width():
    sq = cc.sheet_squares([Box(0, -20, 4, 0).poly()], [Box(0, -0.4, 4, 0).poly()],
                          [Box(0, -20, 4, -19.6).poly()])
    assert sq == pytest.approx(19.2 / 4 + 2 * 0.4 / 4 / 3, rel=0.005)


def test_sheet_half_annulus_spreads_as_a_log():
    # radial current in half an annulus: (1/pi) ln(R2/R1), between the feed and sink rings
    r1, r2, d = 2.0, 20.0, 0.4
    arc = dict(initial_angle=0, final_angle=math.pi, tolerance=0.005)
    region = cc.gdstk.ellipse((0, 0), r2, inner_radius=r1, **arc)
    feed = cc.gdstk.ellipse((0, 0), r1 + d, inner_radius=r1, **arc)
    sink = cc.gdstk.ellipse((0, 0), r2, inner_radius=r2 - d, **arc)
    expect = (math.log((r2 - d) / (r1 + d)) + (d / r1) / 3 + (d / r2) / 3) / math.pi
    assert cc.sheet_squares([region], [feed], [sink]) == pytest.approx(expect, rel=0.02)


def test_sheet_feed_in_the_middle_beats_the_corner():
    region = [Box(0, -30, 30, 0).poly()]
    plates = [Box(1 + 7.5 * i, -7.5 * (j + 1) + 1, 7.5 * (i + 1) - 1, -7.5 * j - 1).poly()
              for i in range(4) for j in range(4)]
    mid = cc.sheet_squares(region, [Box(11.25, -0.4, 18.75, 0).poly()], plates)
    corner = cc.sheet_squares(region, [Box(22.5, -0.4, 30, 0).poly()], plates)
    assert mid < 0.8 * corner


def test_sheet_between_two_grounds_takes_their_heights_in_parallel():
    need_kit()
    L = cc.Layout("t")
    strip = Box(0, -20, 4, 0)
    region, feed, sink = [strip.poly()], [Box(0, -0.4, 4, 0).poly()], [Box(0, -20, 4, -19.6).poly()]
    cover = [strip.grow(1).poly()]
    sq = L.sheet("a", "Metal5", [("TopMetal1", cover)], region, feed, sink, "one")
    L.sheet("b", "Metal5", [("TopMetal1", cover), ("Metal4", cover)], region, feed, sink, "two")
    h1 = L.height("Metal5", "TopMetal1")
    h2 = L.height("Metal5", "Metal4")
    z = L.z
    assert h1 == pytest.approx((z["TopMetal1"][0] - z["Metal5"][1]) * UM + (L.skin("Metal5") + L.skin("TopMetal1")) / 2)
    assert L.total("a") == pytest.approx(MU0 * h1 * sq, rel=1e-6)
    assert L.total("b") == pytest.approx(MU0 * h1 * h2 / (h1 + h2) * sq, rel=1e-6)
    # half the strip with no ground over it counts the substrate's height there
    L.sheet("c", "Metal5", [("TopMetal1", [Box(-1, -21, 5, -10).poly()])], region, feed, sink, "half")
    ha = L.height("Metal5", "Activ")
    assert L.total("c") == pytest.approx(MU0 * (h1 + ha) / 2 * sq, rel=0.03)


# ---- geometry helpers

def test_rects_of_a_ring_and_cuts_inside_it():
    need_kit()
    ring = cc.minus(cc.offset([Box(0, 0, 20, 10)], 1.3), cc.offset([Box(0, 0, 20, 10)], 0.3))
    rects = cc.rects_of(ring)
    assert sum(r.w * r.h for r in rects) == pytest.approx(sum(p.area() for p in ring))
    L = cc.Layout("t")
    n = L.array_in("TopVia1", ring, 0.42, 0.42, 0.1)
    cuts = [cc.Box(*p.bounding_box()[0], *p.bounding_box()[1]) for p in L.cell.polygons]
    assert n == len(cuts) > 40
    for c in cuts:   # each inside the ring with its enclosure, none nearer than the space
        g = c.grow(0.1)
        assert all(cc.gdstk.inside([(g.x0, g.y0), (g.x1, g.y0), (g.x0, g.y1), (g.x1, g.y1)], ring))
    for i, a in enumerate(cuts):
        for b in cuts[i + 1:]:
            assert max(b.x0 - a.x1, a.x0 - b.x1, b.y0 - a.y1, a.y0 - b.y1) >= 0.42 - 1e-6


# ---- schematic

def test_schematic_sizes_are_read():
    s = cc.schematic()
    assert s["pins"][:10] == ["ib", "ob", "e1", "b1", "bp1", "c1", "ci1", "k1", "tap1", "sg1"]
    assert s["pins"][-4:] == ["vcc", "iref", "range", "gnd"]
    text = (ROOT / "spice" / "cobia_core.spice").read_text()
    for n, st in enumerate(s["stages"], 1):
        line = next(x for x in text.splitlines() if x.startswith(f"X{n} "))
        assert f"nb={st['nb']}" in line and f"nd={st['nd']}" in line
        # the transistor: its units XQ<n>a.., each an npn13G2 of its own on c, b, e
        units = re.findall(rf"^(XQ{n}[a-z]) c{n} b{n} e{n} gnd npn13G2 Nx=(\d+)\s*$", text, flags=re.M)
        assert units and st["units"] == [u for u, _ in units]
        assert {int(nx) for _, nx in units} == {st["unit_nx"]}
        assert st["nx"] == st["unit_nx"] * len(units)
        assert f"ne={st['ne']}" in line
        # R_E's width and length, through the stage's parameters
        assert f"rew={st['re'][0]:g}u" in line and f"rel={st['re'][1]:g}u" in line
        assert st["ce"] == (7.0, 7.0)
    assert s["bias"]["mp"] == (30.0, 0.13, 6)
    bias = (ROOT / "spice" / "cobia_bias.spice").read_text()
    # the mirror's units, QD's and QD2's, each with the rsil on its emitter to ground
    for key, stem in (("qd", "XQD"), ("qd2", "XQD2")):
        names = re.findall(rf"^({stem}[a-z]*) ", bias, flags=re.M)
        assert [u["name"] for u in s["bias"][key]] == sorted(names) and names, key
        for u in s["bias"][key]:
            line = re.search(rf"^{u['name']} (\S+) (\S+) (\S+) \S+ npn13G2 Nx=(\d+)", bias, flags=re.M)
            assert line and line.group(3) == u["emitter"] and int(line.group(4)) == u["nx"]
            w, l = u["re"]
            assert re.search(rf"^{u['rname']} {u['emitter']} gnd gnd rsil w={w:g}u l={l:g}u", bias, flags=re.M)
    assert len({u["rname"] for key in ("qd", "qd2") for u in s["bias"][key]}) == \
        len(s["bias"]["qd"]) + len(s["bias"]["qd2"])
    assert s["cin"] == (7.0, 7.0)
    assert s["base_on"] in ("TopMetal1", "Metal5")


def with_units(core, count, nx=1):
    """cobia_core's text with each stage's transistor as `count` units of Nx = nx."""
    core = re.sub(r"^XQ\d[a-z] .*\n", "", core, flags=re.M)
    units = "".join(f"XQ{n}{chr(97 + k)} c{n} b{n} e{n} gnd npn13G2 Nx={nx}\n"
                    for n in range(1, 5) for k in range(count))
    return re.sub(r"^(\.ends)", units + r"\1", core, count=1, flags=re.M)


def schematic_copy(d, bank_pins, count):
    """A copy of the schematic with the base bank's plates on bank_pins and `count`
    units of Nx = 1 in every stage."""
    for name in ("cobia_core", "cobia_stage", "cobia_bias"):
        shutil.copy(ROOT / "spice" / f"{name}.spice", d)
    stage = (d / "cobia_stage.spice").read_text()
    stage = re.sub(r"^XCb +\S+ +\S+ ", f"XCb {bank_pins} ", stage, flags=re.M)
    (d / "cobia_stage.spice").write_text(stage)
    (d / "cobia_core.spice").write_text(with_units((d / "cobia_core.spice").read_text(), count))
    return d


@pytest.fixture(scope="module")
def turned(tmp_path_factory):
    """A copy of the schematic whose base bank is turned round (gnd on its top plate)
    and whose stages have three units each."""
    return schematic_copy(tmp_path_factory.mktemp("turned"), "gnd bp", 3)


@pytest.fixture(scope="module")
def flat(tmp_path_factory):
    """A copy whose base bank has the base on its top plate (TopMetal1), three units a stage."""
    return schematic_copy(tmp_path_factory.mktemp("flat"), "bp gnd", 3)


def test_the_base_plate_and_units_follow_the_schematic(turned):
    s = cc.schematic(turned)
    assert s["base_on"] == "Metal5"
    assert [st["units"] for st in s["stages"]] == [[f"XQ{n}{k}" for k in "abc"] for n in range(1, 5)]
    assert {st["nx"] for st in s["stages"]} == {3}


def broken_copy(d, edit_core=None, edit_stage=None):
    for name in ("cobia_core", "cobia_stage", "cobia_bias"):
        shutil.copy(ROOT / "spice" / f"{name}.spice", d)
    for name, edit in (("cobia_core", edit_core), ("cobia_stage", edit_stage)):
        if edit:
            (d / f"{name}.spice").write_text(edit((d / f"{name}.spice").read_text()))
    return d


@pytest.mark.parametrize("edit_core, edit_stage, says", [
    (lambda t: t.replace("XQ2b c2 b2 e2 gnd npn13G2 Nx=1", "XQ2b c2 b2 e2 gnd npn13G2 Nx=2"), None, "Nx"),
    (lambda t: t.replace("XQ3c c3 b3 e3 gnd", "XQ3c c3 b3 e2 gnd"), None, "in parallel"),
    (lambda t: re.sub(r"^XQ4[a-z] .*\n", "", t, flags=re.M), None, "no transistor unit"),
    (lambda t: t.replace("XQ1a c1 b1 e1 gnd npn13G2 Nx=1", "XQ1a c1 b1 e1 gnd npn13G2 Nx=1 m=2"), None,
     "parameters"),
    (None, lambda t: t.replace("XRn vb bp gnd", "XQ c b e gnd npn13G2 Nx=4\nXRn vb bp gnd"), "cobia_stage holds"),
])
def test_units_the_layout_cannot_draw_are_refused(tmp_path, edit_core, edit_stage, says):
    d = broken_copy(tmp_path, edit_core, edit_stage)
    with pytest.raises(ValueError, match=says):
        cc.schematic(d)


def test_fed_strip_with_point_loads():
    # n point loads over `loaded` fed from one end: (n-1) gaps carrying (n-k)/n
    assert cc.fed_strip_l(1.0, 0.5, 3.0, 4) == pytest.approx(0.5 + 1.0 * (9 + 4 + 1) / 16)
    assert cc.fed_strip_l(1.0, 0.5, 3.0, 1) == pytest.approx(0.5)
    # many loads: the spread loads' third
    assert cc.fed_strip_l(1.0, 0.0, 3.0, 4000) == pytest.approx(1.0, rel=1e-3)


# ---- the drawing

@pytest.fixture(scope="module")
def drawn():
    need_kit()
    sch = cc.schematic()
    layout = cc.draw_core(sch)[0]
    return sch, layout


def pin_centres(layout):
    out = {}
    for lab in layout.cell.labels:
        if lab.texttype == 2:
            out[lab.text] = lab.origin
    return out


def test_every_pin_is_labelled_and_rf_pins_on_the_north_edge(drawn):
    sch, layout = drawn
    every = [lab for lab in layout.cell.labels if lab.texttype == 2]
    labels = {lab.text: lab for lab in every}
    assert set(labels) == set(sch["pins"])
    # one label a pin, but gnd: its bar's on the west edge and the TopMetal2 ground pins
    assert all(sum(1 for lab in every if lab.text == name) == 1 for name in labels if name != "gnd")
    (x0, y0), (x1, y1) = layout.cell.bounding_box()

    def pin_shapes(lab):
        return [p for p in layout.cell.polygons if p.datatype == 2 and p.contain(lab.origin)]

    for name in [f"{p}{n}" for p in ("e", "c", "ci", "k", "tap", "sg") for n in range(1, 5)] + ["ot", "vcc", "ib", "ob"]:
        assert any(abs(p.bounding_box()[1][1] - y1) < 1e-6 for p in pin_shapes(labels[name])), name
    assert any(abs(p.bounding_box()[0][0] - x0) < 1e-6 for p in pin_shapes(labels["iref"]))
    gnd = [lab for lab in every if lab.text == "gnd"]
    west = [lab for lab in gnd if any(abs(p.bounding_box()[0][0] - x0) < 1e-6 for p in pin_shapes(lab))]
    north = [lab for lab in gnd if all(abs(p.bounding_box()[1][1] - y1) < 1e-6 and p.layer == cc.LAYER["TopMetal2"][0]
                                       for p in pin_shapes(lab))]
    assert len(west) == 1 and len(north) == len(gnd) - 1 == 6


def test_rf_plates_sit_under_a_pwell_block(drawn):
    sch, layout = drawn
    mims = [p for p in layout.cell.polygons if (p.layer, p.datatype) == (36, 0)]
    blocks = [p for p in layout.cell.polygons if (p.layer, p.datatype) == (46, 21)]
    under = [m for m in mims if any(cc.gdstk.inside([m.points.mean(axis=0)], b)[0] for b in blocks)]
    # the banks Cb, Cd and Ce, Cc1 to Cc3, Ct
    rf = sum(st["nb"] + st["nd"] + st["ne"] for st in sch["stages"]) + 3 + sch["ct"][2]
    assert len(under) == rf
    assert len(mims) - len(under) == 1 + 1 + 2 + 2   # Co, Cin, Cdec x 2, CB2, CG


def test_new_devices_are_drawn_at_their_sizes(drawn):
    sch, layout = drawn
    # R_E of each stage and the mirror's RED, RED2: rsil cells of the schematic's sizes
    rsil = [r.cell.name for r in layout.cell.references if r.cell.name.startswith("rsil_")]
    for st in sch["stages"]:
        w, l = st["re"]
        assert f"rsil_w{w}_l{l}" in rsil
    # every rsil of the schematic, and no other: R_E and Rn of each stage, Rt, Rd, RD,
    # RD2 and each mirror unit's emitter resistor
    bz = sch["bias"]
    want = [st[k] for st in sch["stages"] for k in ("re", "rn")] + [sch["rt"], sch["rd"], bz["rd"], bz["rd2"]]
    want += [u["re"] for u in bz["qd"] + bz["qd2"]]
    assert sorted(rsil) == sorted(f"rsil_w{w}_l{l}" for w, l in want)
    # Cin: a cap_cmim plate of its size, no PWell block over it (as Co), its plate
    # inductance the kit's RF-MIM fit, as Co's
    mims = [p for p in layout.cell.polygons if (p.layer, p.datatype) == (36, 0)]
    blocks = [p for p in layout.cell.polygons if (p.layer, p.datatype) == (46, 21)]
    plain = [m for m in mims if not any(cc.gdstk.inside([m.points.mean(axis=0)], b)[0] for b in blocks)]
    size = sch["cin"][0]
    sizes = [(b[1][0] - b[0][0], b[1][1] - b[0][1]) for b in (m.bounding_box() for m in plain)]
    assert sum(1 for w, h in sizes if abs(w - size) < 1e-6 and abs(h - size) < 1e-6) == 1
    assert layout.total("cb_lcin") == pytest.approx(cc.rfmim_plate_l(size * UM), rel=1e-12)
    assert layout.total("cb_lcin") == pytest.approx((0.353 * size + 0.49) * 1e-12, rel=1e-12)
    assert "TopMetal1" in layout.parts["cb_lcin"][0][0] and "Metal5" in layout.parts["cb_lcin"][0][0]


def test_every_r_e_has_stacks_as_wide_as_it_at_both_ends(drawn):
    sch, layout = drawn
    stacks = [(lo, hi, cc.Box(x0, y0, x1, y1)) for lo, hi, x0, y0, x1, y1 in layout.cuts]
    tm2 = [cc.Box(*p.bounding_box()[0], *p.bounding_box()[1]) for p in layout.cell.polygons
           if (p.layer, p.datatype) == cc.LAYER["TopMetal2"]]
    feet = []
    for w, l in sorted({st["re"] for st in sch["stages"]}):
        for r in (r for r in layout.cell.references if r.cell.name == f"rsil_w{w}_l{l}"):
            (_, ry0), (_, ry1) = r.bounding_box()
            bars = [p.bounding_box() for p in r.cell.polygons if (p.layer, p.datatype) == cc.LAYER["Cont"]]
            # the kit's cell: one contact bar across each end
            assert len(bars) == 2 and all(b[1][0] - b[0][0] == pytest.approx(w - 0.14) for b in bars)
            x0, x1 = r.origin[0], r.origin[0] + w
            top = [b for lo, hi, b in stacks if (lo, hi) == ("Metal1", "TopMetal1")
                   and b.x0 <= x0 + 1e-6 and b.x1 >= x1 - 1e-6 and abs(b.y0 - ry1) < 1.0]
            foot = [b for lo, hi, b in stacks if (lo, hi) == ("Metal1", "TopMetal2")
                    and b.x0 <= x0 + 1e-6 and b.x1 >= x1 - 1e-6 and abs(b.y1 - ry0) < 0.5]
            assert len(top) == 1 and len(foot) == 1, (w, l)
            feet.append(foot[0])
    assert len(feet) == len(sch["stages"])
    # every foot on a TopMetal2 bar, and a TopMetal2 strap from a bar up to each gnd pin
    bars = [b for b in tm2 if any(b.x0 <= f.x0 and f.x1 <= b.x1 and b.y0 <= f.y0 and f.y1 <= b.y1 for f in feet)]
    assert all(any(b.x0 <= f.x0 and f.x1 <= b.x1 and b.y0 <= f.y0 and f.y1 <= b.y1 for b in bars) for f in feet)
    assert len(layout.gnd_pins) == 6
    for pin in layout.gnd_pins:
        assert any(abs(t.x0 - pin.x0) < 1e-6 and abs(t.x1 - pin.x1) < 1e-6 and t.y1 == pin.y1
                   and any(b.y0 <= t.y0 <= b.y1 for b in bars) for t in tm2), pin


def test_cb_units_are_the_schematics_each_row_at_the_shared_ring_pitch(drawn):
    sch, layout = drawn
    cb = sorted((r for r in layout.cell.references if r.cell.name.startswith("npn13G2") and abs(r.origin[1]) < 1e-6),
                key=lambda r: r.origin[0])
    assert len(cb) == sum(len(st["units"]) for st in sch["stages"])
    # one orientation, one row; stage by stage, west to east
    assert all(r.rotation == 0 and not r.x_reflection for r in cb)
    k = 0
    for st in sch["stages"]:
        row = cb[k:k + len(st["units"])]
        k += len(st["units"])
        assert {r.cell.name for r in row} == {f"npn13G2_nx{st['unit_nx']}"}
        # TRANS width + the substrate tie's ring: each unit's ring is its neighbour's
        gaps = {round(b.origin[0] - a.origin[0], 4) for a, b in zip(row, row[1:])}
        assert gaps == {5.8}
        (x0, _), (x1, _) = row[0].bounding_box()
        assert x1 - x0 == pytest.approx(6.7)
    # the emitters of a stage on one bar: the stage's e pin and every unit's Metal2 on
    # one Metal2 polygon
    m2 = [p for p in layout.cell.polygons if (p.layer, p.datatype) == cc.LAYER["Metal2"]]
    k = 0
    for n, st in enumerate(sch["stages"], 1):
        row = cb[k:k + len(st["units"])]
        k += len(st["units"])
        merged = cc.gdstk.boolean(m2, [], "or")
        centres = [(r.origin[0], r.origin[1]) for r in row]
        holding = [p for p in merged if all(cc.gdstk.inside([c], p)[0] for c in centres)]
        assert len(holding) == 1, n


def mirror_units(layout):
    """The mirror's npn13G2 references (under the CB row), west to east."""
    return sorted((r for r in layout.cell.references if r.cell.name.startswith("npn13G2") and r.origin[1] < -10),
                  key=lambda r: r.origin[0])


def test_mirror_units_are_the_schematics_in_one_common_centroid_row(drawn):
    sch, layout = drawn
    units = sch["bias"]["qd"] + sch["bias"]["qd2"]
    drawn_units = mirror_units(layout)
    assert len(drawn_units) == len(units) == 8
    assert sorted(r.cell.name for r in drawn_units) == sorted(f"npn13G2_nx{u['nx']}" for u in units)
    assert len({round(r.origin[1], 4) for r in drawn_units}) == 1
    # QD's units take their bases up to Metal3 (bd), QD2's to Metal4 (bd2)
    stacks = [(lo, hi, cc.Box(x0, y0, x1, y1)) for lo, hi, x0, y0, x1, y1 in layout.cuts]

    def group(r):
        x, y = r.origin
        tops = {hi for lo, hi, b in stacks if lo == "Metal1" and b.x0 <= x <= b.x1 and y - 4 < b.y0 < y}
        assert len(tops) == 1, r.origin
        return {"Metal3": "qd", "Metal4": "qd2"}[tops.pop()]

    keys = [group(r) for r in drawn_units]
    assert keys.count("qd") == len(sch["bias"]["qd"]) and keys.count("qd2") == len(sch["bias"]["qd2"])
    assert keys == cc.mirror_order(len(sch["bias"]["qd"]), len(sch["bias"]["qd2"]))
    assert "".join("A" if k == "qd" else "B" for k in keys) == "ABBAABBA"
    # both groups' centroids on the four stages' mean (each stage at its units' middle,
    # each unit at its emitter's)
    def centre(r):
        return r.origin[0] + cc.npn_terminals(r.cell)["e"].cx

    cb = sorted(centre(r) for r in layout.cell.references
                if r.cell.name.startswith("npn13G2") and abs(r.origin[1]) < 1e-6)
    counts = [len(st["units"]) for st in sch["stages"]]
    assert len(cb) == sum(counts)
    stages = [cb[sum(counts[:n]):sum(counts[:n + 1])] for n in range(4)]
    middle = sum(sum(xs) / len(xs) for xs in stages) / 4
    for key in ("qd", "qd2"):
        xs = [centre(r) for r, k in zip(drawn_units, keys) if k == key]
        assert sum(xs) / len(xs) == pytest.approx(middle, abs=0.01)


def test_each_unit_has_its_own_emitter_resistor_strapped_full_width(drawn):
    sch, layout = drawn
    units = mirror_units(layout)
    sizes = sorted(u["re"] for u in sch["bias"]["qd"] + sch["bias"]["qd2"])
    names = {f"rsil_w{w}_l{l}" for w, l in sizes}
    reds = [r for r in layout.cell.references if r.cell.name in names]
    assert sorted(r.cell.name for r in reds) == sorted(f"rsil_w{w}_l{l}" for w, l in sizes)
    m1 = [cc.Box(*p.bounding_box()[0], *p.bounding_box()[1]) for p in layout.cell.polygons
          if (p.layer, p.datatype) == cc.LAYER["Metal1"]]
    via1 = [cc.Box(*p.bounding_box()[0], *p.bounding_box()[1]) for p in layout.cell.polygons
            if (p.layer, p.datatype) == cc.LAYER["Via1"]]
    east = []
    for r in reds:
        w = float(re.search(r"_w([\d.]+)_", r.cell.name).group(1))
        body = cc.bbox(r.get_polygons(layer=128, datatype=0))
        assert body.h == pytest.approx(w)            # drawn along x, w across
        # the kit's cell: one contact bar across each end
        bars = [cc.bbox([p]) for p in r.get_polygons(layer=6, datatype=0)]
        assert len(bars) == 2 and all(b.h == pytest.approx(w - 0.14) for b in bars)
        pads = [cc.bbox([p]) for p in r.get_polygons(layer=8, datatype=0)]
        assert len(pads) == 2
        for pad in pads:
            # a strap over the pad, as wide as the resistor, on to a landing of two
            # Via1 cuts or more (the unit's 0.5 mA at 0.4 mA a cut)
            straps = [b for b in m1 if b.x0 <= pad.x0 + 1e-6 and b.x1 >= pad.x1 - 1e-6
                      and b.y0 == pytest.approx(body.y0) and b.y1 == pytest.approx(body.y1)]
            assert len(straps) == 1, (r.cell.name, pad)
            cuts = [v for v in via1 if straps[0].x0 <= v.x0 and v.x1 <= straps[0].x1
                    and straps[0].y0 <= v.y0 and v.y1 <= straps[0].y1]
            assert len(cuts) >= 2
        east.append(max(pads, key=lambda p: p.x0))
    # each resistor's near end in the gap east of its own unit, one a unit
    for k, u in enumerate(units):
        x1 = u.bounding_box()[1][0]
        x_next = units[k + 1].bounding_box()[0][0] if k + 1 < len(units) else x1 + 2 * cc.MIRROR_GAP
        assert sum(1 for p in east if x1 - 1.0 < p.x1 < x_next) == 1, k


def test_range_pin_on_the_south_edge(drawn):
    sch, layout = drawn
    (_, y0), _ = layout.cell.bounding_box()
    assert layout.pins["range"].y0 == pytest.approx(y0)


def test_stub_pins_reach_and_ob_is_by_e1(drawn):
    sch, layout = drawn
    d = cc.distances(layout)
    for n in range(1, 5):
        metres = d[f"cb_dsh{n}"][0]
        # within about 130 um of pin eN: stage 3's short lies east of tap 4, past
        # stage 4's row of units (127 um)
        assert 0 < metres < 130e-6, n
    assert d["cb_dinb"][0] < 10e-6


def test_distances_are_manhattan_between_pin_centres(drawn):
    sch, layout = drawn
    c = pin_centres(layout)
    d = cc.distances(layout)
    assert set(d) == {f"cb_dser{n}" for n in (2, 3, 4)} | {f"cb_drail{n}" for n in range(1, 5)} \
        | {f"cb_dld{n}" for n in range(1, 5)} | {f"cb_dci{n}" for n in range(1, 5)} \
        | {f"cb_dsh{n}" for n in range(1, 5)} | {"cb_dinb"}
    for name, (metres, a, b) in d.items():
        manhattan = abs(c[a][0] - c[b][0]) + abs(c[a][1] - c[b][1])
        assert metres == pytest.approx(manhattan * UM, abs=1e-9), name
    assert d["cb_dser2"][1:] == ("k1", "e2") and d["cb_drail4"][1:] == ("tap4", "vcc")
    assert d["cb_dsh3"][1:] == ("e3", "sg3") and d["cb_dinb"][1:] == ("ob", "e1")


def test_fixed_part_parts_are_there_and_positive(drawn):
    sch, layout = drawn
    for n in range(1, 5):
        for name in ("cb_lstk", "cb_lgrid", "cb_lbank", "cb_le", "cb_lc", "cb_lci", "cb_lk", "cb_ltap",
                     "cb_lsg", "cb_lre"):
            assert 0 < layout.total(f"{name}{n}") < 1e-10, f"{name}{n}"
        # the base bank's sheet: under a square's worth, over a tenth
        squares = float(re.search(r"([\d.]+) squares", layout.parts[f"cb_lgrid{n}"][0][0]).group(1))
        assert 0.1 < squares < 1.5


def test_every_stack_counts_the_cuts_drawn_in_its_footprint(drawn):
    sch, layout = drawn
    cuts = {}
    for p in layout.cell.polygons:
        (x0, y0), (x1, y1) = p.bounding_box()
        cuts.setdefault((p.layer, p.datatype), []).append(((x0 + x1) / 2, (y0 + y1) / 2))
    for (lo, hi, x0, y0, x1, y1), levels in layout.cuts.items():
        for via, n in levels:
            inside = [c for c in cuts[cc.LAYER[via]] if x0 < c[0] < x1 and y0 < c[1] < y1]
            assert len(inside) == n, (lo, hi, via)


def test_every_run_has_its_resistance_and_q(drawn):
    sch, layout = drawn
    runs = [f"{s}{n}" for s in ("cb_lstk", "cb_lgrid", "cb_le", "cb_lc", "cb_lci", "cb_lk", "cb_ltap", "cb_lsg",
                                 "cb_lre") for n in range(1, 5)] + ["cb_lco", "cb_lot", "cb_lib", "cb_lob", "cb_lcin"]
    for name in runs:
        r = layout.resistance(name)
        assert 0.01 < r < 2.0, name
        assert math.isfinite(layout.total(name)) and layout.total(name) > 0, name
        assert math.isfinite(layout.q(name)) and layout.q(name) > 0, name
        assert layout.q(name) == pytest.approx(2 * math.pi * 245e9 * layout.total(name) / r, rel=1e-12)
    # a stub's short is drawn and counted as a tap bank is: its pad's climb and its sheet
    for n in range(1, 5):
        parts = layout.parts[f"cb_lsg{n}"]
        assert "stack TopMetal1-TopMetal2" in parts[0][0] and "TopMetal1 sheet, ground Metal5" in parts[1][0]
    # the base stack: four levels of 9 ohm cuts, the same count at each level;
    # under four units' base strips (19.35 um) 160 a level (0.225 ohm), under three 112
    for n in range(1, 5):
        text = layout.parts[f"cb_lstk{n}"][0][0]
        cuts = [int(c) for c in re.search(r"cuts (\d+)/(\d+)/(\d+)/(\d+)", text).groups()]
        assert len(set(cuts)) == 1, text
        assert layout.resistance(f"cb_lstk{n}") == pytest.approx(4 * 9.0 / cuts[0])
        assert cuts[0] == {4: 160, 3: 112}[len(sch["stages"][n - 1]["units"])]
        with pytest.raises(ValueError):
            layout.resistance(f"cb_lbank{n}")      # the kit model carries its own loss
        # the emitter bar, Metal2 and Metal3 in parallel (0.0506 ohm a square): its
        # approach to the first unit, then (n-k)/n of the current in each gap
        what, _, ohm = layout.parts[f"cb_le{n}"][0]
        w, approach, count, pitch = (float(x) for x in re.search(
            r"Metal3 over Activ ([\d.]+) um, ([\d.]+) um to the first unit, (\d+) units ([\d.]+) um apart",
            what).groups())
        count = int(count)
        assert count == len(sch["stages"][n - 1]["units"]) and pitch == pytest.approx(5.8)
        share = sum(((count - k) / count) ** 2 for k in range(1, count))
        assert ohm == pytest.approx((approach + pitch * share) / w * 0.10127 / 2, rel=0.01)
        # the tap bank's TopMetal1 sheet over its Metal5 ground: one face each
        what, _, ohm = layout.parts[f"cb_ltap{n}"][1]
        squares = float(re.search(r"([\d.]+) squares", what).group(1))
        assert ohm == pytest.approx(squares * 0.18660, rel=0.01)
        assert layout.parts[f"cb_ltap{n}"][2][2] == pytest.approx(squares * 0.19998, rel=0.01)


def test_a_turned_bank_climbs_less_and_is_drawn_on_metal5(turned, flat):
    need_kit()
    sch = cc.schematic(turned)
    layout = cc.draw_core(sch)[0]
    flat = cc.draw_core(cc.schematic(flat))[0]
    for n in range(1, 5):
        b = [p for p in layout.cell.polygons if p.datatype == 2 and p.contain(pin_centres(layout)[f"b{n}"])]
        assert {p.layer for p in b} == {cc.LAYER["Metal5"][0]}
        assert "Metal1-Metal5" in layout.parts[f"cb_lstk{n}"][0][0]
        assert layout.total(f"cb_lgrid{n}") < flat.total(f"cb_lgrid{n}")
    assert "3 units of nx 1" in cc.report(layout, sch)


def test_committed_parameters_are_the_scripts():
    out = subprocess.run([sys.executable, str(ROOT / "layout" / "cobia_core.py"), "--params",
                          "--gds", str(ROOT / "build" / "layout" / "test_params.gds")],
                         capture_output=True, text=True, check=True).stdout
    assert out == (ROOT / "spice" / "cobia_drawn.spice").read_text()
    assert "GENERATED by `python3 layout/cobia_core.py --params" in out
    for stem in ("cb_dser2", "cb_drail4", "cb_dld1", "cb_dci4", "cb_dsh2", "cb_dinb", "cb_lgrid1", "cb_lsg3",
                 "cb_lco", "cb_lot", "cb_lib", "cb_lob", "cb_lcin"):
        assert re.search(rf"\b{stem} = [\d.]+[pu]\b", out), stem
    # a Q for every inductance but the kit model's
    for stem in ("cb_qlstk", "cb_qlgrid", "cb_qle", "cb_qlc", "cb_qlci", "cb_qlk", "cb_qltap", "cb_qlsg"):
        for n in range(1, 5):
            assert re.search(rf"\b{stem}{n} = [\d.]+(?=\s|$)", out), f"{stem}{n}"
    for stem in ("cb_qlco", "cb_qlot", "cb_qlib", "cb_qlob", "cb_qlcin"):
        assert re.search(rf"\b{stem} = [\d.]+(?=\s|$)", out), stem
    assert "cb_qlbank" not in out
    # R_E's own feed is in the report only: it is in series with R_E, not in the short
    assert "cb_lre" not in out and "PROVISIONAL" not in out
