# -----------------------------------------------------------------------------
# test_typical_reported_worst.py   Planted worst-corner fault held to failing
# -----------------------------------------------------------------------------
# Copies src/urbane and tests to a temporary folder, applies
# tests/faults/typical_reported_worst.patch there and runs the copied tests
# marked picks of every module that reports a worst, least or greatest. Each
# must fail with the patch and pass without it.

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "typical_reported_worst.patch"

# Modules that report a worst, least or greatest, by their test file
MODULES = {
    "figures":   "test_figures.py",
    "crossings": "test_crossings.py",
    "mc500":     "test_mc500.py",
    "pulse":     "test_pulse.py",
    "optimise":  "test_optimise.py",
    "remeasure": "test_remeasure.py",
    "vdd_feed":  "test_vdd_feed.py",
    "pelgrom":   "test_pelgrom.py",
}
OUTCOME = re.compile(r"^(PASSED|FAILED|ERROR|SKIPPED|XFAIL|XPASS) tests/(test_\w+\.py)::(\S+)")


def copy(folder):
    skip = shutil.ignore_patterns("__pycache__")
    shutil.copytree(ROOT / "src" / "urbane", folder / "src" / "urbane", ignore=skip)
    shutil.copytree(ROOT / "tests", folder / "tests", ignore=skip)
    for name in ("signoff", "benches", "designs"):
        shutil.copytree(ROOT / name, folder / name, ignore=skip)
    shutil.copy2(ROOT / "pyproject.toml", folder / "pyproject.toml")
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
    """Outcome of every test marked picks of the copy, by module and test."""
    source = subprocess.run([sys.executable, "-c",
                             "import urbane.figures; print(urbane.figures.__file__)"],
                            cwd=folder, env=environment(folder), capture_output=True,
                            text=True, timeout=60)
    assert source.returncode == 0, source.stderr
    assert Path(source.stdout.strip()) == folder / "src" / "urbane" / "figures.py"
    files = [f"tests/{name}" for name in MODULES.values()]
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rA",
                           "-p", "no:cacheprovider", "--rootdir", str(folder),
                           "-m", "picks", *files],
                          cwd=folder, env=environment(folder), capture_output=True,
                          text=True, timeout=600)
    found = {}
    for line in done.stdout.splitlines():
        match = OUTCOME.match(line)
        if match:
            found.setdefault(match[2], {})[match[3]] = match[1]
    missing = [module for module, name in MODULES.items() if not found.get(name)]
    assert not missing, f"no test marked picks of {missing}\n{done.stdout}{done.stderr}"
    return done, found


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug: planted fault "
                                        "typical_reported_worst")


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return outcomes(copy(tmp_path_factory.mktemp("clean")))


@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    folder = copy(tmp_path_factory.mktemp("faulted"))
    apply(folder)
    return outcomes(folder)


@pytest.mark.parametrize("module", list(MODULES))
def test_clean_copy_passes_the_picks(clean, module):
    done, found = clean
    failing = sorted(t for t, outcome in found[MODULES[module]].items() if outcome != "PASSED")
    assert not failing, f"{failing}\n{done.stdout[-3000:]}"


@pytest.mark.parametrize("module", list(MODULES))
def test_fault_fails_the_picks(faulted, module):
    done, found = faulted
    passing = sorted(t for t, outcome in found[MODULES[module]].items() if outcome != "FAILED")
    assert not passing, f"{passing} do not fail with the fault\n{done.stdout[-3000:]}"
