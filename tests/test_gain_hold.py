# -----------------------------------------------------------------------------
# test_gain_hold.py   Gain hold hand figures and the gain_hold bench
# -----------------------------------------------------------------------------
# The droop and the sampling charge of doc/gain_hold.md, each by hand against
# one simulation at one point, and benches/gain_hold.sp on planted copies of
# the channel netlist: a leak onto the hold node either side of the held
# change limit, the buffer without its added tail, and an offset of either
# sign in the buffer's feedback.

import re
from pathlib import Path

import pytest

from urbane import kit, spice

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "gain_hold.sp"
RUN   = dict(corner="tt", temp=37)

VDD          = 4.5
HELD         = 3.5
GMIN         = 1e-12       # ngspice default, across each junction
EPSILON_OX   = 3.9 * 8.854e-12
JUNCTIONS    = 3           # switch source, compensation source and drain
HOLD_CLOCKS  = 16.5        # between the phase centres
SLOW_CLOCK   = 50e3
GAIN_UNITS   = 15
FULL_SCALE   = 44e-6       # anodic, threshold 7 and gain 15 at 2 uA

NUMBER = r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?"

LIMITS = {"held_change": 0.25, "gate_settling": 0.1, "sampling_error": 1.0}


# -----------------------------------------------------------------------------
# Kit constants
# -----------------------------------------------------------------------------

def model_bin(name, w, l):
    """Base values of the kit's tt model bin that holds a device of w by l (um)."""
    path = kit.root() / "libs.ref" / "sky130_fd_pr" / "spice" / f"sky130_fd_pr__{name}__tt.pm3.spice"
    chosen = []
    for block in path.read_text().split(".model ")[1:]:
        values = {key: float(value) for key, value in
                  re.findall(rf"\b(\w+)\s*=\s*\{{?\s*({NUMBER})", block)}
        if (values["lmin"] <= l * 1e-6 < values["lmax"]
                and values["wmin"] <= w * 1e-6 < values["wmax"]):
            chosen.append(values)
    assert len(chosen) == 1, f"{path}: {len(chosen)} bins hold w {w} l {l}"
    return chosen[0]


def threshold(values, w, l):
    """Binned vth0 (binunit 2, lengths in m) at the effective length and width."""
    assert values["binunit"] == 2
    length = l * 1e-6 - 2 * values["lint"]
    width = w * 1e-6 - 2 * values["wint"]
    return (values["vth0"] + values.get("lvth0", 0) / length + values.get("wvth0", 0) / width
            + values.get("pvth0", 0) / (length * width))


def mim_capacitance(design):
    """Hold capacitance from the kit's typical area and perimeter values (F)."""
    path = kit.root() / "libs.tech" / "ngspice" / "r+c" / "res_typical__cap_typical__lin.spice"
    text = path.read_text()
    area = float(re.search(rf"camimc\s*=\s*({NUMBER})", text).group(1))
    perimeter = float(re.search(rf"cpmimc\s*=\s*({NUMBER})", text).group(1))
    cap = design.groups["hold_capacitor"]
    return cap.count * (area * cap.w * cap.l + perimeter * 2 * (cap.w + cap.l))


def device_sizes(design):
    switch = design.groups["hold_switch"]
    compensation = design.groups["hold_compensation"]
    cap = design.groups["hold_capacitor"]
    return dict(switch_w=switch.w, switch_l=switch.l, compensation_w=compensation.w,
                compensation_l=compensation.l, cap_w=cap.w, cap_l=cap.l)


def with_capacitors(design, name, folder):
    """A copy of the case deck name with as many capacitors in each row as
    the sizing holds; the deck draws each row alike as Xrow_0 to Xrow_2."""
    count = design.groups["hold_capacitor"].count
    text = (CASES / name).read_text()
    row = re.compile(r"^(X\w+)_0(\s.*\bsky130_fd_pr__cap_mim_m3_1\b.*\n)\1_1\2\1_2\2", re.M)
    made, rows = row.subn(
        lambda m: "".join(f"{m.group(1)}_{k}{m.group(2)}" for k in range(count)), text)
    assert rows and text.count("sky130_fd_pr__cap_mim_m3_1") == 3 * rows, \
        f"{name}: capacitors outside rows of three alike"
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(made)
    return path


# -----------------------------------------------------------------------------
# Droop, hand against simulation
# -----------------------------------------------------------------------------

def hand_droop(design, reverse, time):
    """Hold node change (uV) from JUNCTIONS junctions at a reverse bias, each
    carrying GMIN, as the schematic devices have no drawn diffusion."""
    return JUNCTIONS * GMIN * reverse * time / mim_capacitance(design) * 1e6


@pytest.mark.parametrize("temp", [37, 125])
def test_droop_against_hand(design, tmp_path, temp):
    time = HOLD_CLOCKS / SLOW_CLOCK
    params = dict(vdd=VDD, held=HELD, well=VDD, hold_time=time, **device_sizes(design))
    deck = with_capacitors(design, "hold_droop.sp", tmp_path / "deck")
    figures = spice.run(deck, tmp_path, corner="tt", temp=temp,
                        params=params, expect=("droop",))
    assert figures["droop"] == pytest.approx(hand_droop(design, VDD - HELD, time), rel=0.05)


# -----------------------------------------------------------------------------
# Sampling charge, hand against simulation
# -----------------------------------------------------------------------------

def hand_step(design):
    """One side's step (uV): half the channel charge of the closed switch and
    the gate overlap of that side over the whole gate swing."""
    switch = design.groups["hold_switch"]
    values = model_bin("pfet_g5v0d10v5", switch.w, switch.l)
    oxide = EPSILON_OX / values["toxe"]
    length = switch.l * 1e-6 - 2 * values["dlc"]
    drive = HELD - abs(threshold(values, switch.w, switch.l))
    channel = switch.w * 1e-6 * length * oxide * drive
    overlap = values["cgso"] * switch.w * 1e-6 * VDD
    return (channel / 2 + overlap) / mim_capacitance(design) * 1e6


def test_sampling_charge_against_hand(design, tmp_path):
    params = dict(vdd=VDD, held=HELD, edge=5e-9, **device_sizes(design))
    deck = with_capacitors(design, "hold_sampling.sp", tmp_path / "deck")
    figures = spice.run(deck, tmp_path, **RUN, params=params,
                        expect=("step", "mismatch"))
    assert abs(figures["mismatch"]) <= 0.01 * figures["step"]
    assert figures["step"] == pytest.approx(hand_step(design), rel=0.2)


# -----------------------------------------------------------------------------
# Bench on planted copies
# -----------------------------------------------------------------------------

def planted(rendered_folder, folder, edit):
    """A copy of the channel netlist with one edit made in it."""
    text = (rendered_folder / "channel.spice").read_text()
    changed = edit(text)
    assert changed != text
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / "channel.spice"
    path.write_text(changed)
    return path


def bench(netlist, folder):
    return spice.run(BENCH, folder, includes=[netlist], **RUN, params={"vdd": VDD},
                     expect=tuple(LIMITS))


def leak(resistance):
    def edit(text):
        return text.replace("\nXhold_cap_0 ", f"\nRleak held VDD {resistance:.6e}\nXhold_cap_0 ", 1)
    return edit


def without_boost(text):
    return "\n".join(line for line in text.splitlines()
                     if not line.startswith("Xbuffer_boost")) + "\n"


def feedback_offset(volts):
    def edit(text):
        line = re.search(r"^Xbuffer_in_line\s+vg\s+vg\s", text, re.M)
        assert line
        return (text[:line.start()] + f"Voffset sensed vg {volts}\n"
                + text[line.start():].replace(" vg       vg ", " vg       sensed ", 1))
    return edit


@pytest.fixture(scope="module")
def clean(rendered_folder, tmp_path_factory):
    return bench(rendered_folder / "channel.spice", tmp_path_factory.mktemp("gain_hold"))


def test_clean_channel_meets_the_budget(clean):
    for name, limit in LIMITS.items():
        assert 0 <= clean[name] <= limit


@pytest.mark.parametrize("share", [1.1, 0.9])
def test_leak_either_side_of_the_held_change_limit(design, rendered_folder, tmp_path, clean, share):
    """A leak from VDD onto the hold node sized by hand for share of the limit
    at 50 nA and 50 kHz, where the gain term is least and the hold longest."""
    per_percent = clean["per_percent_50n_50k"] * 1e-6
    reverse = VDD - clean["gate_50n_50k"]
    drift = share * LIMITS["held_change"] * per_percent
    current = drift * mim_capacitance(design) / (HOLD_CLOCKS / SLOW_CLOCK)
    netlist = planted(rendered_folder, tmp_path, leak(reverse / current))
    figures = bench(netlist, tmp_path / "run")
    assert figures["held_change_50n_50k"] == pytest.approx(share * LIMITS["held_change"], rel=0.05)
    assert (figures["held_change"] > LIMITS["held_change"]) == (share > 1)


def test_buffer_without_added_tail_misses_the_settling_limit(rendered_folder, tmp_path, clean):
    netlist = planted(rendered_folder, tmp_path, without_boost)
    figures = bench(netlist, tmp_path / "run")
    assert figures["gate_settling"] > LIMITS["gate_settling"] > clean["gate_settling"]


def test_feedback_offset_of_both_signs(rendered_folder, tmp_path, clean):
    """|a + x| + |a - x| = 2 x while the clean offset a is within x, so the two
    runs' sum is the planted offset as a share of the anodic full scale."""
    volts = 2e-3
    total = 0.0
    for sign in (1, -1):
        netlist = planted(rendered_folder, tmp_path / f"netlist_{sign}", feedback_offset(sign * volts))
        total += bench(netlist, tmp_path / f"run_{sign}")["sampling_error_2u_200k"]
    per_percent = clean["per_percent_2u_200k"] * 1e-6
    hand = 2 * volts / per_percent * GAIN_UNITS * 2e-6 / FULL_SCALE
    assert total == pytest.approx(hand, rel=0.05)


def renamed_line(text):
    return re.sub(r"(?<=\s)vg(?=\s)", "gain_line", text)


def test_channel_without_a_gain_line_fails(rendered_folder, tmp_path):
    netlist = planted(rendered_folder, tmp_path, renamed_line)
    with pytest.raises(spice.SpiceError):
        bench(netlist, tmp_path / "run")
