# -----------------------------------------------------------------------------
# test_saturation.py   Cascode and VCP stack margin of the dnl bench
# -----------------------------------------------------------------------------
# The netlist reader and the picks run on hand-written inputs. The post script
# then runs on the channel schematic at tt beside a dnl run, and one cascode
# and the stack mirror are held against a deck that names them by hand.

import shutil
from pathlib import Path

import pytest

from urbane import pelgrom, saturation, spice

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "saturation"
DECK   = ROOT / "benches" / "dnl.sp"
LIMITS = ROOT / "signoff" / "channel.limits.toml"
P      = "sky130_fd_pr__pfet_g5v0d10v5"
N      = "sky130_fd_pr__nfet_g5v0d10v5"


def small_devices():
    cells = saturation.subcircuits((CASES / "cells.spice").read_text())
    nets = ["vdd", "vss", "ith", "da", "db", "code"]
    return saturation.flatten(cells, "channel", nets, "xdut")


def device(path, role="cascode", model=P):
    return saturation.Device(path, model, "d", "g", "s", role)


# -----------------------------------------------------------------------------
# Netlist reader
# -----------------------------------------------------------------------------

def test_flatten_names_devices_and_nets_as_ngspice_does():
    found = {d.path: d for d in small_devices()}
    assert len(found) == 9
    cascode = found["xdut.xselect.xb_cascode"]
    assert (cascode.drain, cascode.gate, cascode.source) == \
        ("xdut.xselect.b_c", "xdut.vcp", "xdut.src")
    assert found["xdut.xbias.xbias_copy"].source == "vdd"
    assert found["xdut.xbias.xbias_stack"].source == "xdut.xbias.bias_u"
    assert cascode.instance() == f"m.xdut.xselect.xb_cascode.m{P}"


def test_targets_are_the_cascodes_and_the_stack_current_source():
    picked = saturation.targets(small_devices(), "xdut.vcp", {"vdd", "vss"})
    roles = {d.path: d.role for d in picked}
    assert roles == {"xdut.xselect.xa_cascode":  "cascode",
                     "xdut.xselect.xb_cascode":  "cascode",
                     "xdut.xbias.xbias_mirror":  "stack"}


def test_stack_of_diodes_alone_fails():
    devices = [d for d in small_devices() if "mirror" not in d.path]
    with pytest.raises(saturation.SaturationError, match="diodes alone"):
        saturation.targets(devices, "xdut.vcp", {"vdd", "vss"})


def test_no_cascode_fails():
    devices = [d for d in small_devices() if "cascode" not in d.path]
    with pytest.raises(saturation.SaturationError, match="no device has its gate"):
        saturation.targets(devices, "xdut.vcp", {"vdd", "vss"})


def test_no_stack_fails():
    devices = [d for d in small_devices() if "xbias" not in d.path]
    with pytest.raises(saturation.SaturationError, match="source or drain"):
        saturation.targets(devices, "xdut.vcp", {"vdd", "vss"})


@pytest.mark.parametrize("text, message", [
    (".subckt channel a b\nX1 a b a b " + P + "\n", "no .ends"),
    ("+ w=1\n.subckt channel a\n.ends\n", "continuation"),
    (".ends\n", "no subcircuit open"),
], ids=["no ends", "continuation first", "ends alone"])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(saturation.SaturationError, match=message):
        saturation.subcircuits(text)


def test_wrong_node_count_fails():
    cells = saturation.subcircuits((CASES / "cells.spice").read_text())
    with pytest.raises(saturation.SaturationError, match="5 nodes for the 6 ports"):
        saturation.flatten(cells, "channel", ["vdd", "vss", "ith", "da", "db"], "xdut")


# -----------------------------------------------------------------------------
# Printed lines and picks
# -----------------------------------------------------------------------------

def lines(rows):
    return "\n".join(f"device {i} {phase} {vds} {vdsat} {current}"
                     for i, phase, vds, vdsat, current in rows)


def test_parse_reads_every_device_in_both_phases():
    devices = [device("a"), device("b", "stack")]
    text = lines([(0, "anodic", 1.0, 0.2, 2e-6), (0, "cathodic", 0.9, 0.25, -8e-6),
                  (1, "anodic", 1.5, 0.3, 1e-6), (1, "cathodic", 1.5, 0.3, 1e-6)])
    margins = saturation.parse(text, devices)
    assert [(m.device.path, m.phase) for m in margins] == \
        [("a", "anodic"), ("a", "cathodic"), ("b", "anodic"), ("b", "cathodic")]
    assert margins[1].value == pytest.approx(0.65)
    assert margins[1].current == pytest.approx(8e-6)


@pytest.mark.parametrize("rows, message", [
    ([(0, "anodic", 1.0, 0.2, 1e-6)], "no operating point of a cathodic"),
    ([(0, "anodic", 1.0, 0.2, 1e-6), (0, "cathodic", 1.0, "nan?", 1e-6)], "unparsed line"),
    ([(0, "anodic", 1.0, 0.2, 1e-6), (0, "anodic", 1.0, 0.2, 1e-6)], "printed twice"),
    ([(0, "anodic", 1.0, 0.2, 1e-6), (0, "cathodic", 1.0, 0.2, 1e-6),
      (3, "anodic", 1.0, 0.2, 1e-6)], "unexpected line"),
], ids=["missing", "garbled", "doubled", "unknown device"])
def test_parse_fails_on_missing_or_garbled_lines(rows, message):
    with pytest.raises(saturation.SaturationError, match=message):
        saturation.parse(lines(rows), [device("a")])


def margin(path, phase, value, current=8e-6, role="cascode"):
    return saturation.Margin(device(path, role), phase, value + 0.2, 0.2, current)


# conduction limit 0.1 uA, either side of it
@pytest.mark.parametrize("current, kept", [(0.101e-6, True), (0.099e-6, False)])
def test_cascode_counts_only_while_it_carries_current(current, kept):
    margins = [margin("a", "anodic", 0.9), margin("a", "cathodic", 0.8),
               margin("b", "anodic", 0.1, current), margin("b", "cathodic", 0.7)]
    found = saturation.judged(margins)
    assert (margins[2] in found) is kept


def test_stack_counts_without_current():
    margins = [margin("a", "anodic", 0.9), margin("a", "cathodic", 0.8),
               margin("s", "anodic", 0.3, 0.0, "stack")]
    assert margins[2] in saturation.judged(margins)


def test_phase_without_conducting_cascode_fails():
    margins = [margin("a", "anodic", 0.9), margin("a", "cathodic", 0.8, 1e-9)]
    with pytest.raises(saturation.SaturationError, match="cathodic phase"):
        saturation.judged(margins)


@pytest.mark.parametrize("values", [(0.5, 0.4), (0.4, 0.5)])
def test_least_found_first_or_last(values):
    margins = [margin("a", "anodic", values[0]), margin("b", "cathodic", values[1])]
    assert saturation.least(margins).value == pytest.approx(min(values))


# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------

def test_folder_without_run_fails(tmp_path):
    with pytest.raises(saturation.SaturationError, match="no run.sp"):
        saturation.read_run(tmp_path)


def test_run_without_netlist_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK.read_text())
    with pytest.raises(saturation.SaturationError, match="no included netlist"):
        saturation.read_run(tmp_path)


@pytest.mark.parametrize("source", ["Vphase", "Vgacode"])
def test_run_without_a_full_scale_source_fails(tmp_path, source):
    shutil.copyfile(CASES / "cells.spice", tmp_path / "cells.spice")
    deck = DECK.read_text().replace(f"\n{source} ", f"\n* {source} ")
    (tmp_path / "run.sp").write_text(".include cells.spice\n" + deck)
    with pytest.raises(saturation.SaturationError, match=f"no source {source.lower()}"):
        saturation.read_run(tmp_path)


# -----------------------------------------------------------------------------
# Channel schematic at tt
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(rendered_folder, tmp_path_factory):
    folder = tmp_path_factory.mktemp("saturation")
    corner = pelgrom.corners(LIMITS)["tt"]
    header = folder / "header.spice"
    header.write_text("\n".join(corner.header()) + "\n")
    includes = [header, rendered_folder / "channel.spice"]
    params = {"vdd": corner.vdd}
    dnl = folder / "dnl"
    spice.run(DECK, dnl, includes=includes, temp=corner.temp, params=params)
    margins = saturation.measure(dnl)
    named = spice.run(CASES / "margin_by_name.sp", folder / "named", includes=includes,
                      temp=corner.temp, params=params,
                      expect=("g4_vds", "g4_vdsat", "mirror_vds", "mirror_vdsat"))
    return margins, named, dnl


def by_path(margins, path, phase):
    found = [m for m in margins if m.device.path == path and m.phase == phase]
    assert len(found) == 1, f"{path} {phase}: {len(found)} margins"
    return found[0]


def test_cascode_margin_equals_the_named_deck(typical):
    margins, named, _ = typical
    g4 = by_path(margins, "xdut.xselect.xg4_cascode", "cathodic")
    assert g4.vds   == pytest.approx(named["g4_vds"], abs=1e-4)
    assert g4.vdsat == pytest.approx(named["g4_vdsat"], abs=1e-4)
    mirror = by_path(margins, "xdut.xbias.xbias_mirror", "cathodic")
    assert mirror.value == pytest.approx(named["mirror_vds"] - named["mirror_vdsat"], abs=1e-4)


# eleven cascodes and the stack's mirror; t1, t2, g1, g2 idle when cathodic
def test_channel_targets_and_conduction(typical):
    margins, _, _ = typical
    cathodic = {m.device.path for m in margins if m.phase == "cathodic"}
    anodic   = {m.device.path for m in margins if m.phase == "anodic"}
    assert "xdut.xselect.xt1_cascode" in anodic
    assert "xdut.xselect.xt1_cascode" not in cathodic
    assert "xdut.xselect.xg32_cascode" in cathodic
    assert "xdut.xselect.xg32_cascode" not in anodic
    stack = {m.device.path for m in margins if m.device.role == "stack"}
    assert stack == {"xdut.xbias.xbias_mirror"}


def test_margins_file_is_written(typical):
    margins, _, dnl = typical
    rows = (dnl / "margins.csv").read_text().splitlines()
    assert rows[0].startswith("device,role,phase")
    assert len(rows) == len(margins) + 1


def test_command_prints_the_least(typical, capsys):
    from urbane import cli
    margins, _, dnl = typical
    assert cli.main(["saturation", "--folder", str(dnl)]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed == f"cascode_margin = {saturation.least(margins).value:.6g}"


def test_command_without_folder_fails(monkeypatch, capsys):
    from urbane import cli
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cli.main(["saturation", "--folder", ""]) == 1
    assert "no run folder" in capsys.readouterr().err


# the small channel's devices have no models, so ngspice stops
def test_margin_run_that_fails_fails(tmp_path):
    shutil.copyfile(CASES / "cells.spice", tmp_path / "cells.spice")
    (tmp_path / "run.sp").write_text("\n".join([
        "* small channel without models", ".include cells.spice",
        "Vsupply vdd 0 4.5", "Vground vss 0 0", "Vphase phase 0 0", "Vthcode thcode 0 0",
        "Vgacode gacode 0 0", "Vofcode ofcode 0 0",
        "Xdut vdd vss ith da db code channel", ".control", "op", ".endc", ".end", ""]))
    with pytest.raises(saturation.SaturationError, match="ngspice"):
        saturation.measure(tmp_path)
    assert (tmp_path / "margin.out").is_file()


# ngspice folds names to lower case, but not the paths of included files
def test_netlist_in_a_folder_with_capitals_is_found(tmp_path):
    folder = tmp_path / "Run.Folder"
    folder.mkdir()
    shutil.copyfile(CASES / "cells.spice", folder / "Cells.spice")
    (folder / "run.sp").write_text(f".include {folder / 'Cells.spice'}\n" + DECK.read_text())
    circuit, (name, nodes), cells = saturation.read_run(folder)
    assert name == "xdut" and "channel" in cells
