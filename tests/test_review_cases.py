# -----------------------------------------------------------------------------
# test_review_cases.py   Review cases 1 to 3 as short decks
# -----------------------------------------------------------------------------
# Each case deck runs at 4.5 V, on the schematic at tt and 37 C where it needs
# models, and prints its figures. One test holds the figure that the case
# claims within a band. A requirement that the design does not meet yet is a
# listed miss, xfail and strict, so that its fix shows as an unexpected pass.
# Case 2 is met by the gain hold, on the pulse bench.

from pathlib import Path

import pytest

from urbane import pulse, spice, stimuli

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

PULSE_DECK     = ROOT / "benches" / "pulse.sp"
PULSE_SETTINGS = ROOT / "benches" / "pulse.toml"
STIMULI        = ROOT / "build" / "stimuli"
RUN   = dict(corner="tt", temp=37)

BALANCE_LIMIT   = 1.0
OVERSHOOT_LIMIT = 5.0

# The case's change in the first clock after the cathodic phase with CATH and
# ANOD low, and the SHORT clock, past the run, where the loader changes codes.
CASE_CHANGE  = 8
SHORT_CLOCK  = stimuli.CODE_CLOCK

# The case's phase ratio error, and the three-sigma ratio error at threshold
# code 1 at ss -40 C, 3 * 1.3 % * sqrt(1 + 1/4) for units of weight 1 and 4
# (section 4.2).
CASE_RATIO_ERROR = 0.03
SS_RATIO_ERROR   = 0.044


@pytest.fixture(scope="module")
def channel(rendered_folder):
    return rendered_folder / "channel.spice"


# -----------------------------------------------------------------------------
# Case 1, codes changed between the phases of one pulse pair
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def codes(channel, tmp_path_factory):
    figures = {}
    for change_clock in (CASE_CHANGE, SHORT_CLOCK):
        folder = tmp_path_factory.mktemp(f"review_codes_{change_clock}")
        figures[change_clock] = spice.run(
            CASES / "review_codes.sp", folder, includes=[channel], **RUN,
            params={"vdd": 4.5, "change_clock": change_clock},
            expect=("q_ca", "q_an", "residual", "imbalance"))
    return figures


def test_codes_cathodic_phase_at_full_scale(codes):
    assert codes[CASE_CHANGE]["q_ca"] == pytest.approx(4.4, rel=0.05)


def test_codes_anodic_phase_at_new_codes(codes):
    assert codes[CASE_CHANGE]["q_an"] == pytest.approx(0.2, rel=0.10)


def test_codes_case_residual(codes):
    figures = codes[CASE_CHANGE]
    assert figures["residual"] == pytest.approx(4.2, abs=0.2)
    assert figures["imbalance"] == pytest.approx(95.0, abs=2.0)


def test_codes_held_to_short_clock_balance(codes):
    assert abs(codes[SHORT_CLOCK]["imbalance"]) <= BALANCE_LIMIT


def test_codes_first_change_the_loader_allows_keeps_balance(codes):
    clocks = stimuli.schedule([stimuli.Setting(threshold=7, gain=15),
                               stimuli.Setting(threshold=1)], pairs=2, change_clock=CASE_CHANGE)
    first = next(k for k in range(1, len(clocks)) if clocks[k].setting != clocks[k - 1].setting)
    change = first - 1
    assert change == SHORT_CLOCK
    assert abs(codes[change]["imbalance"]) <= BALANCE_LIMIT


# -----------------------------------------------------------------------------
# Case 2, input current moving between the phases
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def moving(channel, tmp_path_factory):
    return spice.run(CASES / "review_input.sp", tmp_path_factory.mktemp("review_input"),
                     includes=[channel], **RUN, params={"vdd": 4.5},
                     expect=("amplitude", "step_200k", "step_50k", "imbalance_held",
                             "imbalance_200k", "imbalance_50k"))


def test_input_amplitude_at_mid_swing(moving):
    assert moving["amplitude"] == pytest.approx(29.0, rel=0.05)


def test_input_steps_between_phase_centres(moving):
    assert moving["step_200k"] == pytest.approx(0.052, rel=0.02)
    assert moving["step_50k"] == pytest.approx(0.21, rel=0.02)


def test_input_case_imbalance(moving):
    assert moving["imbalance_200k"] == pytest.approx(2.7, abs=0.3)
    assert moving["imbalance_50k"] == pytest.approx(11.0, abs=1.0)


def test_input_held_balance(moving):
    assert abs(moving["imbalance_held"]) <= BALANCE_LIMIT


# The deck above holds HOLD low, so the channel follows its input as the
# reviewed design did. The held channel runs the moving input on the pulse
# bench, rising and falling at both clock limits.
@pytest.fixture(scope="module")
def moving_held(channel, tmp_path_factory):
    runs = [r for r in stimuli.load(PULSE_SETTINGS) if r.group == "moving_input"]
    return runs, pulse.measure(runs, PULSE_DECK, STIMULI, PULSE_SETTINGS.relative_to(ROOT).as_posix(),
                               channel, tmp_path_factory.mktemp("moving_held"),
                               corner="tt", temp=37, params={"vdd": 4.5})


def test_input_held_moving_keeps_balance(moving_held):
    runs, results = moving_held
    assert {(r.timing.clock_hz, r.slope) for r in runs} == {
        (clock, slope) for clock in (50e3, 200e3) for slope in ("rising", "falling")}
    for run in runs:
        assert run.swing == pytest.approx(1e-6) and run.input_current == pytest.approx(1e-6)
        assert abs(results[run.name]["charge_error"]) <= BALANCE_LIMIT


# -----------------------------------------------------------------------------
# Case 3, residual left by one SHORT clock
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def residual(tmp_path_factory):
    figures = {}
    for ratio_error in (CASE_RATIO_ERROR, SS_RATIO_ERROR):
        folder = tmp_path_factory.mktemp("review_short")
        figures[ratio_error] = spice.run(
            CASES / "review_short.sp", folder,
            params={"vdd": 4.5, "ratio_error": ratio_error},
            expect=[f"{name}_{clocks}" for clocks in [*range(1, 9), stimuli.SHORT_LEAST]
                    for name in ("settled", "anodic_start", "cathodic_start")]
                   + ["removed", "settle_drift", "long_run_error", "short_least"])
    return figures


def test_short_settled_cycle_holds(residual):
    for figures in residual.values():
        assert figures["settle_drift"] <= 0.01
        assert abs(figures["long_run_error"]) <= 0.5


def test_short_case_figures(residual):
    figures = residual[CASE_RATIO_ERROR]
    assert figures["removed"] == pytest.approx(0.5, abs=0.1)
    assert figures["settled_1"] == pytest.approx(12.0, abs=1.5)
    assert figures["anodic_start_1"] == pytest.approx(40.0, abs=8.0)


def test_short_eight_clocks_meet_the_overshoot_limit(residual):
    for figures in residual.values():
        assert figures["anodic_start_8"] <= OVERSHOOT_LIMIT
        assert figures["cathodic_start_8"] <= OVERSHOOT_LIMIT


def test_short_least_length(residual):
    assert residual[CASE_RATIO_ERROR]["short_least"] == 5
    assert residual[SS_RATIO_ERROR]["short_least"] == 7


def test_short_one_clock_case_figures(residual):
    figures = residual[SS_RATIO_ERROR]
    assert figures["anodic_start_1"] == pytest.approx(65.6, abs=5.0)
    assert figures["cathodic_start_1"] > OVERSHOOT_LIMIT


@pytest.mark.parametrize("ratio_error", [CASE_RATIO_ERROR, SS_RATIO_ERROR])
def test_short_sequencer_length_meets_the_overshoot_limit(residual, ratio_error):
    figures = residual[ratio_error]
    assert stimuli.SHORT_LEAST >= figures["short_least"]
    assert figures[f"anodic_start_{stimuli.SHORT_LEAST}"] <= OVERSHOOT_LIMIT
    assert figures[f"cathodic_start_{stimuli.SHORT_LEAST}"] <= OVERSHOOT_LIMIT


@pytest.mark.parametrize("ratio_error", [CASE_RATIO_ERROR, SS_RATIO_ERROR])
def test_short_settled_residual_against_the_hand_formula(residual, ratio_error):
    """The cycle map's settled voltage at 64 SHORT clocks against the formula
    that sets the start of the pulse bench's residual runs."""
    charge = stimuli.ANODIC_CLOCKS * 5e-6 * stimuli.I_THRESHOLD
    hand = stimuli.settled_residual(ratio_error, charge, 5e-6) * 1e3
    assert residual[ratio_error][f"settled_{stimuli.SHORT_LEAST}"] == pytest.approx(hand, rel=0.10)
