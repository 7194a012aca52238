# -----------------------------------------------------------------------------
# test_stimuli.py   Token ring, loader, sequence limits and PWL writer
# -----------------------------------------------------------------------------
# The sequencer and the loader are models of architecture section 3, held here
# clock by clock. The PWL writer is held to the edge order and the limits
# table of the same section.

import math
import re
from pathlib import Path

import pytest

from urbane import stimuli
from urbane.stimuli import (CODE_CLOCK, CYCLE, SHORT_STATE, Setting, StimulusError,
                            Timing, TokenRing)

ROOT     = Path(__file__).resolve().parents[1]
SETTINGS = ROOT / "benches" / "pulse.toml"

PERIOD  = 5e-6
NOMINAL = Timing(200e3, 5e-9, (20e-9, 20e-9, 20e-9))

# power-up clock of channel clock 0 in the first cycle
FIRST_PAIR = stimuli.pair_start(0)


def crossing_times(changes):
    return [time for time, _ in changes]


def has(changes, time, level):
    return any(abs(t - time) < 1e-12 and v == level for t, v in changes)


# -----------------------------------------------------------------------------
# Token ring
# -----------------------------------------------------------------------------

def test_ring_runs_a_cycle_of_96_clocks():
    ring = TokenRing()
    ring.step()
    assert ring.tokens() == [0]
    seen = []
    for _ in range(CYCLE):
        seen.append(ring.channel_clock())
        ring.step()
    assert seen == list(range(CYCLE))
    assert ring.tokens() == [0]


def test_ring_lost_token_is_repaired_within_one_cycle():
    ring = TokenRing()
    ring.step()
    ring.bits = [0] * CYCLE
    steps = 0
    while len(ring.tokens()) != 1:
        ring.step()
        steps += 1
    assert steps <= CYCLE


@pytest.mark.parametrize("second", [1, 47, 95])
def test_ring_doubled_token_is_repaired_within_one_cycle(second):
    bits = [0] * CYCLE
    bits[0] = bits[second] = 1
    ring = TokenRing(bits)
    steps = 0
    while len(ring.tokens()) != 1:
        ring.step()
        steps += 1
    assert steps <= CYCLE
    clocks = []
    for _ in range(CYCLE):
        ring.step()
        clocks.append(ring.channel_clock())
    assert sorted(clocks) == list(range(CYCLE))


def test_ring_channel_rests_in_short_without_a_single_token():
    bits = [0] * CYCLE
    bits[3] = bits[40] = 1
    assert TokenRing(bits).channel_clock() is None
    assert stimuli.state(None) == SHORT_STATE


def test_state_table_holds_short_outside_the_slot():
    for clock in range(32, CYCLE):
        assert stimuli.state(clock) == SHORT_STATE
    for clock in range(32):
        assert "HOLD" in stimuli.state(clock)
        assert "SHORT" not in stimuli.state(clock)


# -----------------------------------------------------------------------------
# Loader
# -----------------------------------------------------------------------------

def loads(serial, clocks=None, idle=0):
    out = stimuli.run(serial, clocks or len(serial) + 2 * CYCLE, idle=idle)
    return out, [c.index for c in out if c.load]


def three(setting):
    return [setting, Setting(), Setting()]


def test_loader_takes_a_whole_frame():
    setting = Setting(threshold=5, gain=9, offset=3)
    out, load = loads(stimuli.frame(three(setting)))
    assert len(load) == 1
    assert out[-1].setting == setting


def test_loader_refuses_a_frame_without_64_leading_zeros():
    frame = stimuli.frame(three(Setting(threshold=7, gain=15, offset=7)))
    serial = [1] * 8 + frame[1:]
    out, load = loads(serial)
    assert load == []
    assert {c.setting for c in out} == {Setting()}


@pytest.mark.parametrize("idle", [0, 1])
@pytest.mark.parametrize("cut", [1, 5, 12, 30])
def test_loader_refuses_a_truncated_frame(idle, cut):
    """A cut into the stop sequence's last zeros, with the line idling low,
    leaves the frame whole, which then loads right."""
    setting = Setting(threshold=7, gain=15, offset=7)
    frame = stimuli.frame(three(setting))
    whole = all(bit == idle for bit in frame[-cut:])
    out, load = loads(frame[:-cut], clocks=len(frame) + 3 * CYCLE, idle=idle)
    if whole:
        assert len(load) == 1 and out[-1].setting == setting
    else:
        assert load == []
        assert {c.setting for c in out} == {Setting()}


def test_loader_keeps_its_codes_after_a_truncated_frame():
    first = Setting(threshold=3, gain=4, offset=1)
    second = stimuli.frame(three(Setting(threshold=7, gain=15, offset=7)))
    serial = stimuli.frame(three(first)) + [0] * CYCLE + second[:-12]
    for idle in (0, 1):
        out, load = loads(serial, idle=idle)
        assert len(load) == 1
        assert out[-1].setting == first


def test_loader_with_start_sequence_in_the_data_loads_that_data():
    settings = [Setting(offset=7, gain=5, threshold=3), Setting(offset=4, gain=0, threshold=0),
                Setting()]
    data = [bit for s in settings for bit in s.bits()]
    assert "11101010111" in "".join(map(str, data))
    loader = stimuli.Loader()
    for bit in stimuli.frame(settings):
        loader.shift(bit)
    assert loader.load_data()
    out, load = loads(stimuli.frame(settings))
    assert len(load) == 1
    assert out[-1].setting == settings[0]


def test_loader_idle_high_after_a_frame_loads_it_once():
    setting = Setting(threshold=1, gain=2, offset=3)
    out, load = loads(stimuli.frame(three(setting)), idle=1)
    assert len(load) == 1
    assert out[-1].setting == setting


def test_loader_refuses_a_serial_bit_that_is_not_a_level():
    with pytest.raises(StimulusError, match="not 0 or 1"):
        stimuli.Loader().shift(2)


def test_codes_are_zero_at_power_up():
    out = stimuli.run([], 3 * CYCLE)
    assert {c.setting for c in out} == {Setting()}


def test_frame_completed_in_clock_8_reaches_the_patient_at_clock_32():
    setting = Setting(threshold=6, gain=11, offset=2)
    bits = stimuli.frame(three(setting))
    pair = stimuli.pair_start(2)
    end = pair + 8
    serial = [0] * (end - len(bits) + 1) + bits
    out = stimuli.run(serial, pair + CYCLE)
    assert out[end].load
    for k in range(pair, pair + CODE_CLOCK):
        assert out[k].setting == Setting(), f"clock {k - pair}"
    assert out[pair + CODE_CLOCK].setting == setting
    assert out[pair + CODE_CLOCK].high == SHORT_STATE


# -----------------------------------------------------------------------------
# Sequence limits
# -----------------------------------------------------------------------------

def test_schedule_changes_codes_at_clock_32():
    settings = [Setting(threshold=7, gain=15), Setting(threshold=1)]
    clocks = stimuli.schedule(settings, pairs=2, change_clock=8)
    changes = [k for k in range(1, len(clocks)) if clocks[k].setting != clocks[k - 1].setting]
    assert changes == [1 + CODE_CLOCK]


def test_code_change_in_clock_8_is_refused():
    clocks = stimuli.schedule([Setting(threshold=7)], pairs=1)
    moved = list(clocks)
    for k in range(1 + 8, len(moved)):
        moved[k] = stimuli.Clock(moved[k].index, moved[k].channel, moved[k].high,
                                 Setting(threshold=1), moved[k].load)
    with pytest.raises(StimulusError, match="only at the start of clock 32"):
        stimuli.check_sequence(moved)


def sequence(short_clocks):
    """Two sequences from a ring of 32 + short_clocks clocks."""
    clocks, index = [], 0
    for _ in range(2):
        for clock in list(range(32)) + [None] * short_clocks:
            clocks.append(stimuli.Clock(index, clock, stimuli.state(clock), Setting(), False))
            index += 1
    return clocks


def test_64_short_clocks_between_sequences_pass():
    stimuli.check_sequence(sequence(64))


def test_63_short_clocks_between_sequences_are_refused():
    with pytest.raises(StimulusError, match="SHORT clocks between two sequences must be 64"):
        stimuli.check_sequence(sequence(63))


def test_hold_falling_inside_the_slot_is_refused():
    clocks = sequence(64)
    k = 10
    clocks[k] = stimuli.Clock(k, 10, clocks[k].high - {"HOLD"}, Setting(), False)
    with pytest.raises(StimulusError, match="HOLD falls at clock 10"):
        stimuli.check_sequence(clocks)


# -----------------------------------------------------------------------------
# Timing limits
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("timing, words", [
    (Timing(49.9e3, 5e-9, (20e-9,) * 3),   "clock frequency 49.9 kHz"),
    (Timing(200.1e3, 5e-9, (20e-9,) * 3),  "clock frequency 200.1 kHz"),
    (Timing(200e3, 4.9e-9, (20e-9,) * 3),  "rise and fall time 4.9 ns"),
    (Timing(200e3, 20.1e-9, (20e-9,) * 3), "rise and fall time 20.1 ns"),
    (Timing(200e3, 5e-9, (19.9e-9, 20e-9, 20e-9)), "new return to old return delay 19.9 ns"),
    (Timing(200e3, 5e-9, (50.1e-9, 20e-9, 20e-9)), "new return to old return delay 50.1 ns"),
    (Timing(200e3, 5e-9, (20e-9, 19.9e-9, 20e-9)), "old return to source switch delay 19.9"),
    (Timing(200e3, 5e-9, (20e-9, 50.1e-9, 20e-9)), "old return to source switch delay 50.1"),
    (Timing(200e3, 5e-9, (20e-9, 20e-9, 19.9e-9)), "overlap with DUM 19.9 ns"),
    (Timing(200e3, 5e-9, (20e-9, 20e-9, 50.1e-9)), "overlap with DUM 50.1 ns"),
])
def test_timing_just_outside_a_limit_is_refused(timing, words):
    with pytest.raises(StimulusError, match=words):
        stimuli.check_timing(timing)


@pytest.mark.parametrize("timing", [
    Timing(50e3, 20e-9, (50e-9,) * 3),
    Timing(200e3, 5e-9, (20e-9,) * 3),
])
def test_timing_at_the_limits_passes(timing):
    stimuli.check_timing(timing)


# -----------------------------------------------------------------------------
# Edge order
# -----------------------------------------------------------------------------

def pair_events(timing):
    clocks = stimuli.schedule([Setting(threshold=7, gain=15)], pairs=1)
    return stimuli.events(clocks, timing)


@pytest.mark.parametrize("delays", [(20e-9,) * 3, (50e-9,) * 3, (20e-9, 50e-9, 35e-9)])
@pytest.mark.parametrize("edge", [5e-9, 20e-9])
def test_drive_edges_follow_the_order_of_section_3(delays, edge):
    d_return, d_source, d_overlap = delays
    _, changes = pair_events(Timing(200e3, edge, delays))
    lead = 1
    for start, end, source, new, old in ((2, 7, "SRC2", "RET1", "RET2"),
                                         (11, 31, "SRC1", "RET2", "RET1")):
        at = (lead + start) * PERIOD
        assert has(changes[new], at, 1)
        assert has(changes[old], at + d_return, 0)
        assert has(changes[source], at + d_return + d_source, 1)
        assert has(changes["DUM"], at + d_return + d_source + d_overlap, 0)
        at = (lead + end) * PERIOD
        assert has(changes["DUM"], at + d_return + d_source, 1)
        assert has(changes[source], at + d_return + d_source + d_overlap, 0)


@pytest.mark.parametrize("delays", [(20e-9,) * 3, (50e-9,) * 3])
def test_electrode_on_time_equals_the_phase_clocks(delays):
    """From the source closing to DUM closing, and from DUM opening to the
    source opening, each phase lasts its clocks."""
    _, changes = pair_events(Timing(200e3, 5e-9, delays))
    for source, clocks in (("SRC2", stimuli.CATHODIC_CLOCKS),
                           ("SRC1", stimuli.ANODIC_CLOCKS)):
        closes, opens = crossing_times(changes[source])
        dum = [t for t, level in changes["DUM"] if closes - 1e-7 < t < opens + 1e-7]
        dum_opens, dum_closes = dum
        assert abs((dum_closes - closes) - clocks * PERIOD) < 1e-9
        assert abs((opens - dum_opens) - clocks * PERIOD) < 1e-9


def test_hold_and_short_switch_at_the_clock_0_and_32_edges():
    initial, changes = pair_events(NOMINAL)
    assert initial["HOLD"] == 0 and initial["SHORT"] == 1
    assert changes["HOLD"] == [(1 * PERIOD, 1), (33 * PERIOD, 0)]
    assert changes["SHORT"] == [(1 * PERIOD, 0), (33 * PERIOD, 1)]


def test_code_inputs_change_only_at_clock_32():
    clocks = stimuli.schedule([Setting(threshold=7, gain=15), Setting(threshold=1)], pairs=2)
    _, changes = stimuli.events(clocks, NOMINAL)
    for name in stimuli.CODE_INPUTS:
        for time, _ in changes[name]:
            assert time == pytest.approx((1 + CODE_CLOCK) * PERIOD)


# -----------------------------------------------------------------------------
# PWL files
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs():
    return stimuli.load(SETTINGS)


def test_pwl_header_says_generated_and_states_the_limits(runs):
    text = stimuli.render(runs[0], "benches/pulse.toml")
    assert "Generated by urbane.stimuli from benches/pulse.toml" in text
    for name, value in stimuli.LIMITS_TEXT:
        assert re.search(rf"\*\s+{re.escape(name)}\s+{re.escape(value)}", text)


def test_pwl_ramp_is_the_10_to_90_percent_edge(runs):
    run = next(r for r in runs if r.timing.edge_s == 20e-9)
    text = stimuli.render(run, "benches/pulse.toml")
    line = next(l for l in text.splitlines() if l.startswith("Vsrc2 "))
    words = line[line.index("PWL(") + 4:line.rindex(")")].split()
    times = [float(t) for t in words[0::2]]
    assert words[1::2][:3] == ["0", "0", "{vdd}"]
    rise = times[2] - times[1]
    assert rise * 0.8 == pytest.approx(20e-9, rel=1e-6)


def test_every_run_of_the_settings_renders(runs, tmp_path):
    written = stimuli.write(SETTINGS, tmp_path)
    assert len(written) == len(runs)


def write_settings(tmp_path, text):
    path = tmp_path / "settings.toml"
    path.write_text(text)
    return path


GOOD_RUN = """
[[run]]
name     = "one"
group    = "full_scale"
pairs    = 2
settings = [{threshold = 7, gain = 15}, {threshold = 1}]
"""

DEFAULTS = """
[defaults]
clock_khz = 200
edge_ns   = 5
delays_ns = [20, 20, 20]
input_ua  = 2.0
"""


def test_settings_file_that_is_missing_fails(tmp_path):
    with pytest.raises(StimulusError, match="no such settings file"):
        stimuli.load(tmp_path / "none.toml")


def test_settings_file_that_is_garbled_fails(tmp_path):
    path = write_settings(tmp_path, "[[run]\nname = one\n")
    with pytest.raises(StimulusError, match="not a TOML settings file"):
        stimuli.load(path)


@pytest.mark.parametrize("change, words", [
    ("clock_khz = 210",        "clock frequency 210 kHz"),
    ("edge_ns = 25",           "rise and fall time 25 ns"),
    ("delays_ns = [20, 60, 20]", "old return to source switch delay 60 ns"),
    ("change_clock = 40",      "transfers only at the next clock 32"),
])
def test_settings_outside_a_limit_fail_naming_it(tmp_path, change, words):
    path = write_settings(tmp_path, DEFAULTS + GOOD_RUN + change + "\n")
    with pytest.raises(StimulusError, match=words):
        stimuli.write(path, tmp_path / "out")


@pytest.mark.parametrize("change, words", [
    ('settings = [{threshold = 8}]', "threshold code 8 is outside 0 to 7"),
    ('settings = [{level = 1}]',     "unknown code 'level'"),
    ('group = "other"',              "group: 'other' is not one of"),
    ('delays_ns = [20, 20]',         "give 3 delays"),
])
def test_settings_with_bad_values_fail(tmp_path, change, words):
    text = DEFAULTS + GOOD_RUN.replace('settings = [{threshold = 7, gain = 15}, {threshold = 1}]', "") \
        .replace('group    = "full_scale"', "") + change + "\n"
    if "group" not in change:
        text += 'group = "full_scale"\n'
    if "settings" not in change:
        text += "settings = [{threshold = 7}]\n"
    path = write_settings(tmp_path, text)
    with pytest.raises(StimulusError, match=words):
        stimuli.load(path)


# -----------------------------------------------------------------------------
# Moving input
# -----------------------------------------------------------------------------

SWING_RUN = """
[[run]]
name     = "swing"
group    = "moving_input"
settings = [{threshold = 7, gain = 15}]
"""


@pytest.mark.parametrize("input_ua, swing_ua, words", [
    (1.0,  1.01, "from -0.01 to 2.01 uA, outside 0 to 2 uA"),
    (1.01, 1.0,  "from 0.01 to 2.01 uA, outside 0 to 2 uA"),
    (0.99, 1.0,  "from -0.01 to 1.99 uA, outside 0 to 2 uA"),
])
def test_swing_past_the_input_range_fails(tmp_path, input_ua, swing_ua, words):
    text = DEFAULTS + SWING_RUN + f"input_ua = {input_ua}\nswing_ua = {swing_ua}\nswing_hz = 100\n"
    with pytest.raises(StimulusError, match=words):
        stimuli.load(write_settings(tmp_path, text))


def test_full_swing_at_the_input_range_passes(tmp_path):
    text = DEFAULTS + SWING_RUN + "input_ua = 1.0\nswing_ua = 1.0\nswing_hz = 100\n"
    run = stimuli.load(write_settings(tmp_path, text))[0]
    assert (run.swing, run.swing_hz, run.slope) == (1e-6, 100.0, "rising")


@pytest.mark.parametrize("change, words", [
    ('slope = "up"',                 "slope: 'up' is not rising or falling"),
    ("swing_ua = -0.5",              "swing_ua: -0.5 is negative"),
    ("swing_ua = 0.5",               "a swing needs a frequency above zero"),
    ('swing_ua = 0.5\nswing_hz = "fast"', "swing_hz: 'fast' is not a number"),
])
def test_swing_with_bad_values_fails(tmp_path, change, words):
    text = DEFAULTS.replace("input_ua  = 2.0", "input_ua  = 1.0") + SWING_RUN + change + "\n"
    with pytest.raises(StimulusError, match=words):
        stimuli.load(write_settings(tmp_path, text))


def input_at(run, clock):
    """The pulse bench's sine at a time in clocks from time 0, by hand."""
    angle = 2 * math.pi * run.swing_hz * clock * run.timing.period \
        + math.radians(run.swing_phase())
    return run.input_current + run.swing * math.sin(angle), math.cos(angle)


@pytest.mark.parametrize("clock_khz", [50, 200])
@pytest.mark.parametrize("slope, sign", [("rising", 1), ("falling", -1)])
def test_swing_crosses_mid_swing_between_the_phase_centres(tmp_path, clock_khz, slope, sign):
    text = (DEFAULTS + SWING_RUN + f"clock_khz = {clock_khz}\ninput_ua = 1.0\n"
            f"swing_ua = 1.0\nswing_hz = 100\nslope = \"{slope}\"\n")
    run = stimuli.load(write_settings(tmp_path, text))[0]
    middle = 1 + (4.5 + 21) / 2
    value, cosine = input_at(run, middle)
    assert value == pytest.approx(1e-6, abs=1e-15)
    assert cosine == pytest.approx(sign)
    before, _ = input_at(run, middle - 16.5 / 2)
    after, _ = input_at(run, middle + 16.5 / 2)
    step = 2 * math.pi * 100 * 16.5 / (clock_khz * 1e3) * 1e-6
    assert (after - before) == pytest.approx(sign * step, rel=0.01)


def test_swing_is_written_into_the_stimulus(runs):
    run = next(r for r in runs if r.group == "moving_input" and r.slope == "falling")
    text = stimuli.render(run, "benches/pulse.toml")
    assert re.search(r"^\.param swing\s+= 1\.000000e-06$", text, re.M)
    assert re.search(rf"^\.param swing_phase\s+= {run.swing_phase():.6f}$", text, re.M)
    assert "falling at mid-swing" in text


def test_steady_input_writes_no_swing(runs):
    run = next(r for r in runs if r.group == "full_scale")
    text = stimuli.render(run, "benches/pulse.toml")
    assert re.search(r"^\.param swing\s+= 0\.000000e\+00$", text, re.M)


# -----------------------------------------------------------------------------
# Settled residual
# -----------------------------------------------------------------------------

def test_settled_residual_hand_value():
    """Code 1 at 4.4 % ratio error, 64 SHORT clocks at 200 kHz."""
    charge = 20 * PERIOD * 2e-6
    keep = 2.718281828 ** (-64 * PERIOD / (11880 * 100e-9))
    step = 0.044 * charge / 100e-9
    assert stimuli.settled_residual(0.044, charge, PERIOD) == \
        pytest.approx(keep * step / (1 - keep), rel=1e-6)
    assert step == pytest.approx(88e-6)
