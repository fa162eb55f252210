"""Q of the lumped models in spice/lumped.spice, from an ngspice run.

lq is stated at Q = 10 and tline at its default Q = 40, both at 245 GHz, with a series
loss rising as sqrt(f), so Q rises as sqrt(f) too: at 100 GHz Q is
sqrt(100/245) of its 245 GHz value.  The run prints the Q it measures.
"""
import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

DECK = """* Q of lq and tline
.include {lumped}
V1 a 0 dc 0 ac 1 portnum 1 z0 50
X1 a 0 lq l=3p q=10
* a 50 ohm line between 50 ohm ports: S21 = exp(-(alpha + j beta) len)
V2 b 0 dc 0 ac 1 portnum 2 z0 50
V3 c 0 dc 0 ac 1 portnum 3 z0 50
X2 b c 0 tline z0=50 len=86.87u
.control
set num_threads=1
sp lin 3 100e9 245e9 0
let qlq = imag(Z_1_1)/real(Z_1_1)
* beta / (2 alpha), with beta len = -phase(S21) (under 90 degrees here)
let qtl = -cph(S_3_2)/(2*(-ln(mag(S_3_2))))
let xtl = -cph(S_3_2)*180/pi
let q1 = qlq[0]
let q2 = qlq[2]
let q3 = qtl[2]
let x3 = xtl[2]
echo "qlq_100 = $&q1"
echo "qlq_245 = $&q2"
echo "qtl_245 = $&q3"
echo "deg_245 = $&x3"
.endc
.end
"""


def run_deck(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "q.sp"
    deck.write_text(DECK.format(lumped=ROOT / "spice" / "lumped.spice"))
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", out.stdout, re.M))
    if len(figures) != 4:
        pytest.fail(f"ngspice printed {sorted(figures)}; log:\n{out.stdout[-2000:]}{out.stderr[-2000:]}")
    return {k: float(v) for k, v in figures.items()}


def test_stated_q_at_245_ghz_and_sqrt_f_loss(tmp_path):
    f = run_deck(tmp_path)
    print(f"lq: Q(245 GHz) = {f['qlq_245']:.3f}, Q(100 GHz) = {f['qlq_100']:.3f}; "
          f"tline: Q(245 GHz) = {f['qtl_245']:.3f}, {f['deg_245']:.2f} degrees")
    assert f["qlq_245"] == pytest.approx(10.0, rel=0.02)
    # loss as sqrt(f): Q(100 GHz) = 10 x sqrt(100/245) = 6.39 (a flat R would give
    # 4.08; the Foster fit is within 5 % and its own reactance is trimmed at 245 GHz only)
    assert f["qlq_100"] == pytest.approx(10.0 * math.sqrt(100 / 245), rel=0.1)
    # the defaults: 86.87 um at eeff 3.1 is 45 degrees at 245 GHz, and
    # Q = beta / (2 alpha) = 40
    assert f["deg_245"] == pytest.approx(45.0, rel=0.02)
    assert f["qtl_245"] == pytest.approx(40.0, rel=0.05)
