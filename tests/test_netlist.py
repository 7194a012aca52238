# -----------------------------------------------------------------------------
# test_netlist.py   Rendered channel and unit-array netlists
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from urbane import sizing

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = sizing.load(ROOT / "designs" / "channel.toml")

PORTS = ("VDD VSS ITH IOFS IIN E1 E2 CATH ANOD SRC1 SRC2 RET1 RET2 DUM SHORT "
         "T0 T1 T2 G0 G1 G2 G3 O0 O1 O2").split()


@pytest.fixture(scope="module")
def rendered(rendered_folder):
    return {name: (rendered_folder / f"{name}.spice").read_text()
            for name in ("channel", "dac_array")}


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends {name}", text, re.M | re.S)
    assert match, name
    return match.group(1).split(), [l for l in match.group(2).splitlines()
                                    if l.strip() and not l.startswith("*")]


def test_channel_ports_in_architecture_order(rendered):
    ports, _ = subckt(rendered["channel"], "channel")
    assert ports == PORTS


def test_array_ports(rendered):
    ports, _ = subckt(rendered["dac_array"], "dac_array")
    assert ports[:5] == ["VDD", "VSS", "ITH", "IOFS", "IIN"]
    assert ports[5:] == [f"D{b.name.upper()}" for b in DESIGN.branches]


def test_no_multiplier_on_any_instance(rendered):
    for text in rendered.values():
        for line in text.splitlines():
            assert not re.search(r"\bm\s*=", line, re.I), line


def test_units_are_repeated_instances(rendered):
    _, body = subckt(rendered["dac_array"], "dac_array")
    drains = {}
    for line in body:
        fields = line.split()
        assert fields[5] == "sky130_fd_pr__pfet_g5v0d10v5"
        assert fields[6:] == ["w=6", "l=6"]
        drains[fields[1]] = drains.get(fields[1], 0) + 1
    for branch in DESIGN.branches:
        assert drains[f"D{branch.name.upper()}"] == branch.weight
    assert drains["VSS"] == DESIGN.ring_units
    assert sum(drains.values()) == DESIGN.active_units + DESIGN.ring_units


def test_every_group_count_is_drawn(rendered):
    _, body = subckt(rendered["channel"], "channel")
    devices = [l for l in body if "sky130_fd_pr__" in l]
    selects = [l for l in devices if re.match(r"X\w+_sel\d+_(phase|code) ", l)]
    cascodes = [l for l in devices if re.match(r"X\w+_cascode ", l)]
    inverters = [l for l in devices if l.startswith("Xinv_")]
    assert len(selects) == DESIGN.groups["select_switches"].count
    assert len(cascodes) == DESIGN.groups["cascodes"].count
    assert len(inverters) == 2 * DESIGN.groups["inverter_pmos"].count


def test_cascode_and_select_scale_with_weight(rendered):
    _, body = subckt(rendered["channel"], "channel")
    for branch in DESIGN.branches:
        if branch.dac == "offset":
            continue
        cascode = next(l for l in body if l.startswith(f"X{branch.name}_cascode "))
        assert f"w={2.0 * branch.weight:g}" in cascode
        select = next(l for l in body if l.startswith(f"X{branch.name}_sel0_phase "))
        assert f"w={1.0 * branch.weight:g}" in select


def test_code_shift_wiring(rendered):
    _, body = subckt(rendered["channel"], "channel")
    gates = {}
    for line in body:
        match = re.match(r"X(\w+)_sel(\d+)_(phase|code) \S+ (\S+)", line)
        if match:
            gates.setdefault((match.group(1), match.group(2)), []).append(match.group(4))
    assert sorted(gates[("t4", "0")]) == ["ANOD_b", "T2_b"]
    assert sorted(gates[("t4", "1")]) == ["CATH_b", "T0_b"]
    assert sorted(gates[("g32", "0")]) == ["CATH_b", "G3_b"]
    assert ("g32", "1") not in gates


def test_dac_sources_straight_into_src(rendered):
    _, body = subckt(rendered["channel"], "channel")
    cascodes = [l.split() for l in body if re.match(r"X\w+_cascode ", l)]
    assert cascodes and all(fields[1] == "src" and fields[2] == "vcp" for fields in cascodes)
    into_src = [l.split() for l in body if "src" in l.split()[1:4]]
    kinds = {fields[0] for fields in into_src if not re.match(r"X\w+_cascode$", fields[0])}
    assert kinds == {"Xsource1", "Xsource2", "Xdummy_switch", "Xdummy_comp_s"}
