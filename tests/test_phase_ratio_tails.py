# -----------------------------------------------------------------------------
# test_phase_ratio_tails.py   Both phase-ratio tails measured on a low copy
# -----------------------------------------------------------------------------
# ratio_error is signed by design (design review finding S4), and the dnl
# bench of signoff/channel.toml takes it as printed. On a channel schematic
# rendered from patched templates with one cathodic unit added, whose ratio
# error lies near -1.1 %, both tails are negative: the sign-off must still
# measure the upper row and find the lower one below -1 %.

import re
import shutil
import subprocess
from pathlib import Path

import patched
import pytest

ROOT    = Path(__file__).resolve().parents[1]
PATCH   = ROOT / "tests" / "cases" / "cathodic_unit_added.patch"
SAMPLES = 8
ROW     = re.compile(r"^row (\w+), (met|missed) on the schematic: (\S+) %")


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    copy = tmp_path_factory.mktemp("tails")
    for folder in ("signoff", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    (copy / "build").mkdir()
    (copy / "build" / "venv").symlink_to(ROOT / "build" / "venv")
    patched.render(PATCH, copy / "build")
    done = subprocess.run(["signoff", "sim", "signoff/channel.toml", "dnl", "--corner",
                           "ss_cold", "--schematic", "--samples", str(SAMPLES)],
                          cwd=copy, capture_output=True, text=True, timeout=1800)
    if done.returncode != 0:
        pytest.fail(f"signoff sim exited {done.returncode}:\n{done.stdout}{done.stderr}")
    rows = {}
    for line in done.stdout.splitlines():
        match = ROW.match(line)
        if match:
            name, verdict, value = match.groups()
            rows[name] = (verdict, float(value))
    return rows, done.stdout


def test_upper_tail_is_measured_though_negative(printed):
    rows, text = printed
    assert "phase_ratio_3sigma" in rows, text
    verdict, value = rows["phase_ratio_3sigma"]
    assert value < 0
    assert verdict == "met"


def test_lower_tail_is_measured_and_missed(printed):
    rows, text = printed
    assert "phase_ratio_low_3sigma" in rows, text
    verdict, value = rows["phase_ratio_low_3sigma"]
    assert value < -1.0
    assert verdict == "missed"
