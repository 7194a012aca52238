# -----------------------------------------------------------------------------
# test_spice.py   Figure parsing and failed runs of ngspice decks
# -----------------------------------------------------------------------------

import pytest

from urbane import spice

# ln(0) * 0 prints -NAN, with no error line and exit status 0
NOT_A_NUMBER = """\
* not a number
Vone one 0 1
Rone one 0 1k
.control
op
let zero = 0
let figure = ln(zero) * 0
echo "figure = $&figure"
.endc
.end
"""

UNKNOWN_VECTOR = """\
* unknown vector
Vone one 0 1
Rone one 0 1k
.control
op
let figure = v(nowhere)
echo "other = 1"
.endc
.end
"""


def deck(folder, text):
    path = folder / "deck.sp"
    path.write_text(text)
    return path


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------

def test_parse_reads_figures_and_passes_other_lines():
    text = "No. of Data Rows : 16\nthr_dnl = 0.0545642\n  ratio_error = -0.392959\nNote: done\n"
    assert spice.parse(text) == {"thr_dnl": 0.0545642, "ratio_error": -0.392959}


@pytest.mark.parametrize("line", ["thr_dnl = abc", "ian_fs = 44uA", "ica_fs = 1,76"])
def test_parse_fails_on_a_garbled_figure(line):
    with pytest.raises(spice.SpiceError, match="is not a number"):
        spice.parse(line)


@pytest.mark.parametrize("value", ["-NAN", "NAN", "INF", "-INF"])
def test_parse_fails_on_ngspice_nan_and_inf(value):
    with pytest.raises(spice.SpiceError, match="is not a number"):
        spice.parse(f"thr_dnl = {value}")


# -----------------------------------------------------------------------------
# Failed runs
# -----------------------------------------------------------------------------

def test_run_fails_on_a_figure_that_is_no_number(tmp_path):
    with pytest.raises(spice.SpiceError, match="is not a number"):
        spice.run(deck(tmp_path, NOT_A_NUMBER), tmp_path, expect=["figure"])


def test_run_fails_on_an_ngspice_error_with_exit_zero(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice reported"):
        spice.run(deck(tmp_path, UNKNOWN_VECTOR), tmp_path, expect=["other"])


def test_run_holds_ngspice_to_one_thread(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\n"
                    "echo \"half = $&v(b)\"\n.endc\n.end\n")
    found = spice.run(deck, tmp_path / "run", expect=("half",))
    assert found["half"] == pytest.approx(0.5)
    assert (tmp_path / "run" / ".spiceinit").read_text() == "set num_threads=1\n"
