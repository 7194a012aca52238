# -----------------------------------------------------------------------------
# test_pulse.py   Pulse bench figures on a stand-in and on the schematic
# -----------------------------------------------------------------------------
# benches/pulse.sp runs on tests/cases/pulse_standin.sp, whose phase currents
# and spikes are set here, so every figure is held against a hand value. The
# choice of the worst run and edge is held on made-up figures.

from pathlib import Path

import pytest

from urbane import cli, limits, pulse, spice, stimuli

ROOT     = Path(__file__).resolve().parents[1]
DECK     = ROOT / "benches" / "pulse.sp"
SETTINGS = ROOT / "benches" / "pulse.toml"
STANDIN  = ROOT / "tests" / "cases" / "pulse_standin.sp"
SOURCE   = "benches/pulse.toml"

OVERSHOOT = limits.load()["overshoot"]
BALANCE   = limits.load()["charge_balance"]

LIMIT    = 5.0
PERIOD   = 5e-6
CATHODIC = 176.0
ANODIC   = 40.0
QUIET    = {"spike_e2": 0.0, "spike_e2_at": 1e-3, "spike_e1": 0.0, "spike_e1_at": 1e-3}

# power-up clock offset of the measured pair in a one-pair run
LEAD = 1


def edge_time(clock, after=0.0):
    return (LEAD + clock) * PERIOD + after


@pytest.fixture(scope="module")
def runs():
    return {r.name: r for r in stimuli.load(SETTINGS)}


@pytest.fixture(scope="module")
def stimulus_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stimuli")
    stimuli.write(SETTINGS, folder, source=SOURCE)
    return folder


@pytest.fixture(scope="module")
def standin(stimulus_folder, tmp_path_factory):
    def simulate(run="full_scale_e5_d20", cathodic=CATHODIC, anodic=ANODIC, **spikes):
        params = dict(QUIET, vdd=4.5, cathodic_amplitude=cathodic, anodic_amplitude=anodic)
        params.update(spikes)
        return spice.run(DECK, tmp_path_factory.mktemp("standin"),
                         includes=[STANDIN, stimulus_folder / f"{run}.pwl"],
                         params=params, expect=pulse.RUN_FIGURES)
    return simulate


# -----------------------------------------------------------------------------
# Charges against hand values
# -----------------------------------------------------------------------------

def test_standin_charges_are_the_hand_values(standin):
    figures = standin()
    q_ca = stimuli.CATHODIC_CLOCKS * PERIOD * CATHODIC * 1e-6 * 1e9
    q_an = stimuli.ANODIC_CLOCKS * PERIOD * ANODIC * 1e-6 * 1e9
    assert figures["q_ca"] == pytest.approx(q_ca, rel=0.005)
    assert figures["q_an"] == pytest.approx(q_an, rel=0.005)
    assert figures["charge_error"] == pytest.approx((q_ca - q_an) / q_ca * 100, abs=0.1)
    assert figures["i_ca"] == pytest.approx(CATHODIC, rel=0.001)
    assert figures["i_an"] == pytest.approx(ANODIC, rel=0.001)


@pytest.mark.parametrize("run", ["full_scale_e5_d50", "full_scale_e20_d20"])
def test_standin_charges_hold_at_the_other_limits(standin, run):
    figures = standin(run)
    assert figures["q_ca"] == pytest.approx(4.4, rel=0.005)
    assert figures["q_an"] == pytest.approx(4.0, rel=0.005)


def test_standin_clean_edges_show_no_overshoot(standin):
    figures = standin()
    for edge in pulse.EDGES:
        assert figures[edge] < 0.05, edge


# -----------------------------------------------------------------------------
# Overshoot
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("edge, node, clock, amplitude", [
    ("cathodic_start", "e2", 2, CATHODIC),
    ("anodic_start",   "e1", 11, ANODIC),
])
@pytest.mark.parametrize("share", [0.051, 0.049])
def test_excursion_either_side_of_the_limit(standin, edge, node, clock, amplitude, share):
    figures = standin(**{f"spike_{node}": share * amplitude,
                         f"spike_{node}_at": edge_time(clock, 200e-9)})
    assert figures[edge] == pytest.approx(share * 100, abs=0.02)
    assert (figures[edge] > LIMIT) == (share > LIMIT / 100)


@pytest.mark.parametrize("edge, node, clock, amplitude", [
    ("cathodic_end", "e2", 7, CATHODIC),
    ("anodic_end",   "e1", 31, ANODIC),
])
def test_spike_above_the_amplitude_at_a_phase_end_is_counted(standin, edge, node, clock,
                                                              amplitude):
    """The spike starts while the source still drives, so the load current
    rises above the amplitude before it falls; the load's 100 ns filters it."""
    figures = standin(**{f"spike_{node}": 0.4 * amplitude,
                         f"spike_{node}_at": edge_time(clock, 5e-9)})
    assert 5.0 < figures[edge] < 40.0


def test_run_without_an_edge_fails(runs, stimulus_folder, tmp_path):
    params = dict(QUIET, vdd=4.5, cathodic_amplitude=0.0, anodic_amplitude=ANODIC)
    with pytest.raises(pulse.PulseError, match="no figure"):
        pulse.measure([runs["full_scale_e5_d20"]], DECK, stimulus_folder, SOURCE, STANDIN,
                      tmp_path, params=params)


# -----------------------------------------------------------------------------
# Stimulus files
# -----------------------------------------------------------------------------

def test_missing_stimulus_fails(runs, tmp_path):
    with pytest.raises(pulse.PulseError, match="no stimulus file"):
        pulse.stimulus(runs["full_scale_e5_d20"], tmp_path, SOURCE)


def test_stale_stimulus_fails(runs, tmp_path):
    run = runs["full_scale_e5_d20"]
    other = runs["full_scale_e5_d50"]
    (tmp_path / f"{run.name}.pwl").write_text(stimuli.render(other, SOURCE))
    with pytest.raises(pulse.PulseError, match="stale"):
        pulse.stimulus(run, tmp_path, SOURCE)


# -----------------------------------------------------------------------------
# Worst run and edge, on made-up figures
# -----------------------------------------------------------------------------

def figures(charge_error=0.0, edges=(0.0, 0.0, 0.0, 0.0), i_ca=176.0, i_an=44.0):
    out = {"q_ca": 4.4, "q_an": 4.4, "charge_error": charge_error, "i_ca": i_ca,
           "i_an": i_an}
    out.update(zip(pulse.EDGES, edges))
    return out


def results(runs, **special):
    return {name: special.get(name, figures()) for name in runs}


@pytest.mark.picks
def test_worst_edge_first_or_last(runs):
    chosen = [runs["full_scale_e5_d20"]]
    first = {"full_scale_e5_d20": figures(edges=(3.0, 1.0, 1.0, 2.0))}
    last = {"full_scale_e5_d20": figures(edges=(2.0, 1.0, 1.0, 3.0))}
    assert pulse.worst_edge(chosen, first, OVERSHOOT).edge == "cathodic_start"
    assert pulse.worst_edge(chosen, last, OVERSHOOT).edge == "anodic_end"
    assert pulse.worst_edge(chosen, last, OVERSHOOT).value == 3.0


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.picks
def test_worse_of_two_runs_whichever_runs_first(runs, order):
    chosen = [runs["full_scale_e5_d20"], runs["full_scale_e20_d50"]][::order]
    made = results(runs, full_scale_e5_d20=figures(0.2, (1.0, 0, 0, 0)),
                   full_scale_e20_d50=figures(-0.4, (0, 0, 2.5, 0)))
    assert pulse.worst_magnitude(chosen, made, "charge_error", BALANCE).value == 0.4
    assert pulse.worst_magnitude(chosen, made, "charge_error", BALANCE).run == "full_scale_e20_d50"
    worst = pulse.worst_edge(chosen, made, OVERSHOOT)
    assert (worst.run, worst.edge, worst.value) == ("full_scale_e20_d50", "anodic_start", 2.5)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.picks
def test_summary_takes_the_worst_of_every_group(runs, order):
    ordered = list(runs.values())[::order]
    made = results(runs,
                   full_scale_e5_d50=figures(-0.3, (0.5, 0, 0, 0)),
                   threshold_code_1_e20_d20=figures(0.0, (0, 4.2, 0, 0)),
                   residual_plus=figures(0.0, (0, 0, 4.4, 0)),
                   code_change_minus=figures(0.7, (0, 0, 0, 1.5), i_ca=176.0 * 1.02))
    summary = pulse.summarise(ordered, made)
    assert summary["charge_error"].value == 0.3
    assert summary["overshoot"].value == 4.4
    assert summary["overshoot"].run == "residual_plus"
    assert summary["residual_overshoot"].value == 4.4
    assert summary["code_change_error"].value == 0.7
    assert summary["code_change_overshoot"].value == 1.5
    assert summary["code_change_amplitude"].value == pytest.approx(2.0)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.picks
def test_summary_takes_the_worst_moving_and_low_input(runs, order):
    ordered = list(runs.values())[::order]
    made = results(runs,
                   moving_input_200k_rising=figures(0.3),
                   moving_input_50k_falling=figures(-0.6, (0, 0, 2.0, 0)),
                   low_input_200k=figures(0.2, (0, 0, 5.1, 0)),
                   low_input_50k=figures(-0.9))
    summary = pulse.summarise(ordered, made)
    assert (summary["moving_input_error"].value, summary["moving_input_error"].run) == \
        (0.6, "moving_input_50k_falling")
    assert (summary["low_input_error"].value, summary["low_input_error"].run) == \
        (0.9, "low_input_50k")
    assert summary["low_input_overshoot"].value == 5.1
    assert summary["overshoot"].value == 0.0


def test_row_of_each_figure():
    rows = limits.load()
    assert pulse.row_of(rows, "charge_error").name == "charge_balance"
    assert pulse.row_of(rows, "moving_input_error").name == "moving_input_balance"
    assert pulse.row_of(rows, "low_input_overshoot").name == "overshoot"
    assert pulse.row_of(rows, "code_change_overshoot").name == "code_change_overshoot"


def test_runs_of_each_bench(runs):
    every = list(runs.values())
    found = {bench: {r.group for r in pulse.runs_of(every, bench)} for bench in pulse.BENCHES}
    assert found == {"pulse":        {"full_scale", "threshold_code_1", "residual"},
                     "pulse_change": {"code_change", "offset_change", "reference"},
                     "pulse_input":  {"moving_input", "low_input"}}
    assert sum(len(pulse.runs_of(every, bench)) for bench in pulse.BENCHES) == len(every)


def test_bench_without_a_group_or_unknown_fails(runs):
    chosen = [r for r in runs.values() if r.group != "reference"]
    with pytest.raises(pulse.PulseError, match="no run of group reference"):
        pulse.runs_of(chosen, "pulse_change")
    with pytest.raises(pulse.PulseError, match="no pulse bench pulse_other"):
        pulse.runs_of(list(runs.values()), "pulse_other")


def test_each_bench_summarises_its_own_figures(runs):
    made = results(runs)
    every = list(runs.values())
    names = {bench: set(pulse.summarise(pulse.runs_of(every, bench), made, benches=(bench,)))
             for bench in pulse.BENCHES}
    assert names["pulse"] == {"charge_error", "q_ca", "q_an", "overshoot", "residual_overshoot"}
    assert names["pulse_input"] == {"moving_input_error", "moving_input_overshoot",
                                    "low_input_error", "low_input_overshoot"}
    assert "code_change_amplitude" in names["pulse_change"]
    assert not names["pulse"] & names["pulse_change"]


def test_figure_without_a_row_fails():
    rows = {name: row for name, row in limits.load().items() if name != "overshoot"}
    with pytest.raises(pulse.PulseError, match="0 rows hold the pulse figure low_input_overshoot"):
        pulse.row_of(rows, "low_input_overshoot")
    with pytest.raises(pulse.PulseError, match="0 rows hold the pulse figure q_ca"):
        pulse.row_of(rows, "q_ca")


@pytest.mark.parametrize("group", ["moving_input", "low_input"])
def test_summary_without_an_input_group_fails(runs, group):
    chosen = [r for r in runs.values() if r.group != group]
    with pytest.raises(pulse.PulseError, match=f"no run of group {group}"):
        pulse.summarise(chosen, results(runs))


def test_summary_without_a_group_fails(runs):
    chosen = [r for r in runs.values() if r.group != "residual"]
    with pytest.raises(pulse.PulseError, match="no run of group residual"):
        pulse.summarise(chosen, results(runs))


def test_summary_with_a_missing_figure_fails(runs):
    made = results(runs)
    del made["code_change_plus"]["anodic_end"]
    with pytest.raises(pulse.PulseError, match="code_change_plus: no figure anodic_end"):
        pulse.summarise(list(runs.values()), made)


def test_report_names_the_run_of_each_figure(runs):
    made = results(runs, full_scale_e20_d20=figures(0.5))
    lines = pulse.report(list(runs.values()), made)
    assert "* charge_error from full_scale_e20_d20" in lines
    assert "charge_error = 0.5" in lines
    assert any(line.startswith("residual_plus_start_mv = ") for line in lines)


# -----------------------------------------------------------------------------
# Schematic, q_an against the hand value
# -----------------------------------------------------------------------------

def test_schematic_anodic_charge_at_full_scale(runs, stimulus_folder, rendered_folder,
                                               tmp_path):
    """Q = 20 / f_CLK * I_AN, 4.4 nC at 44 uA and 200 kHz."""
    run = runs["full_scale_e5_d20"]
    got = pulse.measure([run], DECK, stimulus_folder, SOURCE,
                        rendered_folder / "channel.spice", tmp_path, corner="tt",
                        temp=37, params={"vdd": 4.5})[run.name]
    assert got["q_an"] == pytest.approx(stimuli.ANODIC_CLOCKS * PERIOD * got["i_an"] * 1e-6
                                        * 1e9, rel=0.005)
    assert got["q_an"] == pytest.approx(4.4, rel=0.02)
    assert got["q_ca"] == pytest.approx(4.4, rel=0.02)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_pulse_command_without_models_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert cli.main(["pulse", "--header", ""]) == 1
    assert "no model header" in capsys.readouterr().err


def test_pulse_command_with_a_missing_stimulus_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    code = cli.main(["pulse", "--corner", "tt", "--stimuli", str(tmp_path),
                     "--folder", str(tmp_path / "runs")])
    assert code == 1
    assert "no stimulus file" in capsys.readouterr().err


def test_stimuli_command_with_a_missing_settings_file_fails(tmp_path, capsys):
    assert cli.main(["stimuli", "--settings", str(tmp_path / "none.toml"),
                     "--out", str(tmp_path)]) == 1
    assert "no such settings file" in capsys.readouterr().err
