# -----------------------------------------------------------------------------
# test_typical_reported_worst.py   Planted worst-corner fault held to failing
# -----------------------------------------------------------------------------
# Copies src/urbane and tests/test_figures.py to a temporary folder, applies
# tests/faults/typical_reported_worst.patch there and runs the copied tests
# of min and max rows on the copy's sources. Each must fail with the patch
# and pass without it.

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
PATCH   = ROOT / "tests" / "faults" / "typical_reported_worst.patch"
TESTS   = ROOT / "tests" / "test_figures.py"
SELECT  = "min_row or max_row"
OUTCOME = re.compile(r"^(PASSED|FAILED|ERROR|SKIPPED|XFAIL|XPASS) tests/test_figures\.py::(\S+)")


def copy(folder):
    shutil.copytree(ROOT / "src" / "urbane", folder / "src" / "urbane",
                    ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "tests").mkdir()
    shutil.copy2(TESTS, folder / "tests" / TESTS.name)
    return folder


def apply(folder):
    program = shutil.which("patch")
    if program is None:
        pytest.fail("patch is not on PATH")
    done = subprocess.run([program, "-p1", "--batch", "--forward", "--fuzz=0",
                           "--reject-file=-", "-i", str(PATCH)],
                          cwd=folder, capture_output=True, text=True, timeout=60)
    if done.returncode != 0:
        pytest.fail(f"{PATCH.name} does not apply:\n{done.stdout}{done.stderr}")


def environment(folder):
    values = dict(os.environ, PYTHONPATH=str(folder / "src"), PYTHONDONTWRITEBYTECODE="1")
    values.pop("PYTEST_ADDOPTS", None)
    return values


def outcomes(folder):
    """Outcome of every selected test of the copy, by test name."""
    source = subprocess.run([sys.executable, "-c",
                             "import urbane.figures; print(urbane.figures.__file__)"],
                            cwd=folder, env=environment(folder), capture_output=True,
                            text=True, timeout=60)
    assert source.returncode == 0, source.stderr
    assert Path(source.stdout.strip()) == folder / "src" / "urbane" / "figures.py"
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rA",
                           "-p", "no:cacheprovider", "--rootdir", str(folder),
                           "-k", SELECT, f"tests/{TESTS.name}"],
                          cwd=folder, env=environment(folder), capture_output=True,
                          text=True, timeout=300)
    found = {}
    for line in done.stdout.splitlines():
        match = OUTCOME.match(line)
        if match:
            found[match[2]] = match[1]
    names = " ".join(found)
    assert "min_row" in names and "max_row" in names, f"{done.stdout}{done.stderr}"
    return done, found


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug: planted fault "
                                        "typical_reported_worst")


def test_clean_copy_passes_min_and_max_tests(tmp_path):
    done, found = outcomes(copy(tmp_path))
    failing = sorted(name for name, outcome in found.items() if outcome != "PASSED")
    assert not failing, f"{failing}\n{done.stdout}{done.stderr}"
    assert done.returncode == 0, f"{done.stdout}{done.stderr}"


def test_fault_fails_min_and_max_tests(tmp_path):
    folder = copy(tmp_path)
    apply(folder)
    done, found = outcomes(folder)
    passing = sorted(name for name, outcome in found.items() if outcome != "FAILED")
    assert not passing, f"{passing} do not fail with the fault\n{done.stdout}"
    assert done.returncode == 1, f"{done.stdout}{done.stderr}"
