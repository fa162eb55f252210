"""python3 -m cobia.measure sp, run as the sign-off runs it (a subprocess)."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def measure(*args, cwd=ROOT, signoff_dir=None):
    env = dict(os.environ, PYTHONPATH=ROOT)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "cobia.measure", *args], cwd=cwd, env=env,
                          capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


def test_good_amplifier():
    # tests/make_cases.py: K and mu least at 148 GHz, K = 4.358, mu = 0.96 / 0.408
    r = measure("sp", os.path.join(CASES, "amp.s2p"))
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    assert list(got) == ["k_min", "k_min_ghz", "mu_min", "mu_min_ghz"]
    assert got["k_min"] == pytest.approx(4.358, abs=2e-4)
    assert got["mu_min"] == pytest.approx(2.352941, abs=2e-5)
    assert got["k_min_ghz"] == 148 and got["mu_min_ghz"] == 148


def test_default_file_in_signoff_dir_or_current_folder(tmp_path):
    shutil.copy(os.path.join(CASES, "amp.s2p"), tmp_path / "cobia.s2p")
    r = measure("sp", signoff_dir=tmp_path)              # started in the project root
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["k_min"] == pytest.approx(4.358, abs=2e-4)
    r = measure("sp", cwd=tmp_path)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["mu_min"] == pytest.approx(2.352941, abs=2e-5)


@pytest.mark.parametrize("name, says", [
    ("amp_swapped.s2p", "ports swapped"),
    ("amp_stop300.s2p", "short of the required"),
    ("amp_truncated.s2p", "numbers in a row"),
    ("amp_garbled.s2p", "not a number"),
    ("amp_no_option.s2p", "option line"),
    ("no_such_file.s2p", "No such file"),
])
def test_bad_input_fails_with_no_figure(name, says):
    r = measure("sp", os.path.join(CASES, name))
    assert r.returncode == 1
    assert r.stdout == ""
    assert says in r.stderr


def test_usage_error():
    r = measure("noise")
    assert r.returncode == 1 and r.stdout == ""
