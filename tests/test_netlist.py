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
         "T0 T1 T2 G0 G1 G2 G3 O0 O1 O2 HOLD").split()


@pytest.fixture(scope="module")
def rendered(rendered_folder):
    return {name: (rendered_folder / f"{name}.spice").read_text()
            for name in ("channel", "dac_array")}


BLOCKS = ("select_drivers", "code_select", "cascode_bias", "gain_hold", "output_stage")


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends {name}", text, re.M | re.S)
    assert match, name
    return match.group(1).split(), [l for l in match.group(2).splitlines()
                                    if l.strip() and not l.startswith("*")]


def blocks(text):
    """Device lines of every block of the channel but the unit array."""
    return [line for name in BLOCKS for line in subckt(text, name)[1]]


def test_channel_ports_in_architecture_order(rendered):
    ports, _ = subckt(rendered["channel"], "channel")
    assert ports == PORTS


def test_array_ports(rendered):
    ports, _ = subckt(rendered["dac_array"], "dac_array")
    assert ports[:6] == ["VDD", "VSS", "ITH", "IOFS", "IIN", "VG"]
    assert ports[6:] == [f"D{b.name.upper()}" for b in DESIGN.branches]


def test_no_multiplier_on_any_instance(rendered):
    for text in rendered.values():
        for line in text.splitlines():
            assert not re.search(r"\bm\s*=", line, re.I), line


def test_units_are_repeated_instances(rendered):
    _, body = subckt(rendered["dac_array"], "dac_array")
    unit = DESIGN.groups["threshold_units"]
    drains = {}
    for line in body:
        fields = line.split()
        assert fields[5] == f"sky130_fd_pr__{unit.device}"
        assert fields[6:] == [f"w={unit.w:g}", f"l={unit.l:g}"]
        drains[fields[1]] = drains.get(fields[1], 0) + 1
    for branch in DESIGN.branches:
        assert drains[f"D{branch.name.upper()}"] == branch.weight
    assert drains["VSS"] == DESIGN.ring_units
    assert sum(drains.values()) == DESIGN.active_units + DESIGN.ring_units


def test_every_group_count_is_drawn(rendered):
    body = blocks(rendered["channel"])
    devices = [l for l in body if "sky130_fd_pr__" in l]
    selects = [l for l in devices if re.match(r"X\w+_sel\d+_(phase|code) ", l)]
    cascodes = [l for l in devices if re.match(r"X\w+_cascode ", l)]
    inverters = [l for l in devices if l.startswith("Xinv_")]
    assert len(selects) == DESIGN.groups["select_switches"].count
    assert len(cascodes) == DESIGN.groups["cascodes"].count
    pullups = [l for l in devices if re.match(r"X\w+_pullup_(cath|anod) ", l)]
    assert len(inverters) == 2 * DESIGN.groups["inverter_pmos"].count
    assert len(pullups) == DESIGN.groups["pullup_switches"].count


def test_cascode_and_select_scale_with_weight(rendered):
    body = blocks(rendered["channel"])
    for name, prefix in (("cascodes", "cascode"), ("select_switches", "sel0_phase")):
        group = DESIGN.groups[name]
        for branch in DESIGN.branches:
            if branch.dac == "offset":
                continue
            line = next(l for l in body if l.startswith(f"X{branch.name}_{prefix} "))
            assert line.split()[-2:] == [f"w={group.w * branch.weight:g}", f"l={group.l:g}"], line


def test_code_shift_wiring(rendered):
    body = blocks(rendered["channel"])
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
    body = blocks(rendered["channel"])
    cascodes = [l.split() for l in body if re.match(r"X\w+_cascode ", l)]
    assert cascodes and all(fields[1] == "src" and fields[2] == "vcp" for fields in cascodes)
    into_src = [l.split() for l in body if "src" in l.split()[1:4]]
    kinds = {fields[0] for fields in into_src if not re.match(r"X\w+_cascode$", fields[0])}
    assert kinds == {"Xsource1", "Xsource2", "Xdummy_switch", "Xdummy_comp_s"}


def test_every_dac_drain_pulls_up_between_phases(rendered):
    body = [l.split() for l in blocks(rendered["channel"])]
    for branch in DESIGN.branches:
        if branch.dac == "offset":
            continue
        upper = next(f for f in body if f[0] == f"X{branch.name}_pullup_cath")
        lower = next(f for f in body if f[0] == f"X{branch.name}_pullup_anod")
        assert upper[1:4] == [f"d{branch.name}", "CATH", f"{branch.name}_up"]
        assert lower[1:4] == [f"{branch.name}_up", "ANOD", "VDD"]
        assert upper[5] == lower[5] == "sky130_fd_pr__pfet_g5v0d10v5"


# -----------------------------------------------------------------------------
# Gain hold
# -----------------------------------------------------------------------------

def test_gain_units_on_the_buffered_line(rendered):
    _, body = subckt(rendered["dac_array"], "dac_array")
    gates = {}
    for line in body:
        fields = line.split()
        gates.setdefault(fields[1], set()).add(fields[2])
    for branch in DESIGN.branches:
        want = {"threshold": "ITH", "gain": "VG", "offset": "IOFS"}[branch.dac]
        assert gates[f"D{branch.name.upper()}"] == {want}
    assert gates["IIN"] == {"IIN"}


def test_hold_switch_samples_the_input_diode(rendered):
    body = blocks(rendered["channel"])
    fields = {l.split()[0]: l.split() for l in body}
    assert fields["Xhold_switch"][1:5] == ["held", "HOLD", "IIN", "vg"]
    assert fields["Xhold_comp"][1:5] == ["held", "HOLD_b", "held", "vg"]
    assert "sky130_fd_pr__pfet_g5v0d10v5" in fields["Xhold_switch"]
    caps = [f for name, f in fields.items() if name.startswith("Xhold_cap_")]
    assert len(caps) == DESIGN.groups["hold_capacitor"].count
    assert all(f[1:4] == ["held", "VDD", "sky130_fd_pr__cap_mim_m3_1"] for f in caps)


def test_buffer_is_a_follower_onto_the_gain_line(rendered):
    body = blocks(rendered["channel"])
    fields = {l.split()[0]: l.split() for l in body}
    assert fields["Xbuffer_in_held"][1:4] == ["buffer_m", "held", "buffer_t"]
    assert fields["Xbuffer_in_line"][1:4] == ["vg", "vg", "buffer_t"]
    assert fields["Xbuffer_load_m"][1:3] == ["buffer_m", "buffer_m"]
    assert fields["Xbuffer_load_o"][1:3] == ["vg", "buffer_m"]
    _, top = subckt(rendered["channel"], "channel")
    array = next(l.split() for l in top if l.startswith("xarray "))
    assert array[6] == "vg"
    tails = [f for name, f in fields.items() if name.startswith("Xbuffer_tail_")]
    assert len(tails) == DESIGN.groups["buffer_tail"].count


def test_no_net_shares_a_port_name_in_other_case(rendered):
    """SPICE folds case, so a net hold inside the channel would be port HOLD."""
    for name in (*BLOCKS, "channel"):
        ports, body = subckt(rendered["channel"], name)
        for line in body:
            nets = line.split()[1:-1] if line.startswith("x") else line.split()[1:]
            for net in nets:
                if "=" in net or net.startswith("sky130_fd_pr__"):
                    continue
                folded = [p for p in ports if p.lower() == net.lower()]
                assert not folded or folded == [net], line


def test_blocks_join_the_nets_of_their_port_names(rendered):
    """Each block port carries the name of the channel net it joins, which
    the layout's labels follow."""
    _, top = subckt(rendered["channel"], "channel")
    instances = {l.split()[-1]: l.split()[1:-1] for l in top}
    assert set(instances) == {*BLOCKS, "dac_array"}
    for name in BLOCKS:
        ports, _ = subckt(rendered["channel"], name)
        assert instances[name] == ports, name
