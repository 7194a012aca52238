# -----------------------------------------------------------------------------
# test_guard_ring.py   Guard-ring layout check on fixtures and the channel
# -----------------------------------------------------------------------------
# Runs layout/guard_ring.py in klayout -b on the small layouts of
# tests/cases/guard_ring, on the channel that make layout builds and on a
# channel built in a copy of the project with
# tests/faults/guard_ring_removed.patch applied.

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parents[1]
CHECK     = ROOT / "layout" / "guard_ring.py"
CASES     = ROOT / "tests" / "cases" / "guard_ring"
GENERATOR = CASES / "make_fixtures.py"
PATCH     = ROOT / "tests" / "faults" / "guard_ring_removed.patch"
KIT_MAP   = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
             / "klayout" / "tech" / "sky130A.lyp")
VENV      = ROOT / "build" / "venv"


def klayout(*arguments, cwd=ROOT):
    program = shutil.which("klayout")
    if program is None:
        pytest.fail("klayout is not on PATH")
    return subprocess.run([program, "-b", *arguments], cwd=cwd, capture_output=True,
                          text=True, timeout=600)


def run_check(gds, *defines):
    defines = [argument for define in defines for argument in ("-rd", define)]
    return klayout("-r", str(CHECK), "-rd", f"gds={gds}", *defines)


def verdict(done):
    """The check's last line, after its exit code agrees with it."""
    lines = done.stdout.strip().splitlines()
    assert lines, f"no output, stderr:\n{done.stderr}"
    failures = [line for line in lines if line.startswith("guard_ring: FAIL")]
    if done.returncode == 0:
        assert lines[-1] == "guard_ring: PASS" and not failures, done.stdout
    else:
        assert failures == [lines[-1]], f"{done.stdout}{done.stderr}"
    return lines[-1]


def make_layout(folder, *arguments, environment=None):
    done = subprocess.run(["make", "layout", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=1800)
    if done.returncode != 0:
        pytest.fail(f"make layout fails in {folder}:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    return folder / "build" / "gds" / "channel.gds"


# -----------------------------------------------------------------------------
# Fixtures
# -----------------------------------------------------------------------------

def test_fixtures_are_those_of_their_generator(tmp_path):
    done = klayout("-r", str(GENERATOR), "-rd", f"out={tmp_path}")
    assert done.returncode == 0, f"{done.stdout}{done.stderr}"
    written   = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in CASES.glob("*.gds.txt"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_closed_ring_passes():
    done = run_check(CASES / "ring_closed.gds.txt")
    assert verdict(done) == "guard_ring: PASS"
    assert "protected output_stage, MOS gates 1, resistor bodies 1" in done.stdout
    assert "kept out dac_array gain_hold, MOS gates 1, capacitors 1" in done.stdout
    assert ("p+ tap ring (0.000, 0.000) to (10.000, 8.000) um on VSS around 2 protected "
            "devices") in done.stdout
    assert "n-well ring (-2.500, -2.500) to (12.500, 10.500) um with n-taps 1 on VDD" \
        in done.stdout


@pytest.mark.parametrize("fixture, reason", [
    ("ring_gap_0p28.gds.txt",
     "p+ tap ring around the MOS gate of output_stage at (3.800, 3.000) to (4.200, 5.000) "
     "um is open"),
    ("mirror_inside_ring.gds.txt",
     "1 kept-out devices inside the p+ tap ring at (0.000, 0.000) to (10.000, 8.000) um, "
     "the first a MOS gate of dac_array"),
    ("ring_not_tied_to_vss.gds.txt",
     "p+ tap ring at (0.000, 0.000) to (10.000, 8.000) um is not tied to VSS, its net "
     "carries no label"),
    ("nmos_outside_ring.gds.txt",
     "no p+ tap ring around the MOS gate of output_stage at (-6.200, 3.000) to "
     "(-5.800, 5.000) um"),
    ("psdm_layer_missing.gds.txt", "layout has no shapes on psdm.drawing (94/20)"),
])
def test_faulty_layout_fails(fixture, reason):
    assert verdict(run_check(CASES / fixture)) == f"guard_ring: FAIL {reason}"


def test_garbled_layout_fails():
    line = verdict(run_check(CASES / "ring_closed_garbled.gds.txt"))
    assert re.fullmatch(r"guard_ring: FAIL layout \S+ring_closed_garbled\.gds\.txt is not "
                        r"readable, Unexpected token .*line number=9.*", line), line


def test_missing_layout_fails(tmp_path):
    missing = tmp_path / "channel.gds"
    assert verdict(run_check(missing)) == f"guard_ring: FAIL layout {missing} not found"


def test_layer_missing_from_the_map_fails(tmp_path):
    text = KIT_MAP.read_text()
    entry = re.compile(r"<properties>(?:(?!</properties>).)*<name>mcon\.drawing - "
                       r"(?:(?!</properties>).)*</properties>", re.S)
    assert len(entry.findall(text)) == 1
    layer_map = tmp_path / "without_mcon.lyp"
    layer_map.write_text(entry.sub("", text))
    done = run_check(CASES / "ring_closed.gds.txt", f"lyp={layer_map}")
    assert verdict(done) == f"guard_ring: FAIL layer map {layer_map} has no layer mcon.drawing"


def test_missing_layer_map_fails(tmp_path):
    missing = tmp_path / "none.lyp"
    done = run_check(CASES / "ring_closed.gds.txt", f"lyp={missing}")
    assert verdict(done) == f"guard_ring: FAIL layer map {missing} not found"


# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

def test_channel_passes():
    done = run_check(make_layout(ROOT))
    assert verdict(done) == "guard_ring: PASS"
    assert "protected output_stage, MOS gates 9, resistor bodies 1" in done.stdout
    assert re.search(r"p\+ tap ring .* um on VSS around 10 protected devices", done.stdout)
    assert re.search(r"n-well ring .* um with n-taps 1 on VDD", done.stdout)


# Build the copy with the project's Python environment, which make must leave
# alone, and the copy's sources ahead of the editable install.
def test_channel_without_the_ring_fails(tmp_path):
    copy = tmp_path / ROOT.name
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(
        "build", ".git", ".pytest_cache", "__pycache__", "*.egg-info"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0",
                           "--reject-file=-", "-i", str(PATCH)],
                          cwd=copy, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"{PATCH.name} does not apply:\n{done.stdout}{done.stderr}")
    environment = dict(os.environ, PYTHONPATH=str(copy / "src"))
    channel = make_layout(copy, f"VENV={VENV}", "-o", str(VENV / "installed"),
                          environment=environment)
    line = verdict(run_check(channel))
    assert line.startswith("guard_ring: FAIL no p+ tap ring around the "), line
    assert "of output_stage" in line
