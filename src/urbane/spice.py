# -----------------------------------------------------------------------------
# spice.py   Batch ngspice runs of the bench decks
# -----------------------------------------------------------------------------
# One run folder a run and one thread a run. A run fails on an ngspice error,
# a time-out, or a figure that the caller expects and the deck did not print.

import math
import os
import re
import subprocess
from pathlib import Path

from . import kit

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR  = re.compile(r"^\s*(error|Error|ERROR)\b|could not find|unknown subckt|"
                    r"singular matrix|Timestep too small", re.M)


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed less than was asked."""


def compose(deck, includes=(), corner=None, temp=None, params=None):
    """The text of a runnable deck: the bench with its header lines after
    the title, the way the sign-off command feeds it."""
    lines = Path(deck).read_text().splitlines()
    header = []
    for name, value in (params or {}).items():
        header.append(f".param {name}={value}")
    if corner is not None:
        header += kit.corner_lines(corner)
    if temp is not None:
        header += [f".temp {temp}", f".option temp={temp}"]
    for path in includes:
        header.append(f".include {Path(path).resolve()}")
    return "\n".join([lines[0]] + header + lines[1:]) + "\n"


def run(deck, folder, includes=(), corner=None, temp=None, params=None,
        expect=(), timeout=600):
    """Runs a deck in folder and returns its printed figures by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = compose(deck, includes, corner, temp, params)
    (folder / "run.sp").write_text(text)
    # Hold ngspice to one thread: its OpenMP build otherwise spins a second
    # thread that takes a core of its own.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    figures = parse(execute(folder, "run.sp", "run.out", timeout, deck))
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"{deck}: no figure {', '.join(missing)}, see {folder}/run.out")
    return figures


def execute(folder, name, log, timeout=600, label=None):
    """Runs the deck name in folder, writes its output to log, and returns
    its standard output; an exit, an error line or a time-out fails."""
    label = label or name
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{label}: ngspice ran past {timeout} s") from None
    output = done.stdout + done.stderr
    (Path(folder) / log).write_text(output)
    if done.returncode != 0:
        raise SpiceError(f"{label}: ngspice exited {done.returncode}, see {folder}/{log}")
    error = ERROR.search(output)
    if error:
        raise SpiceError(f"{label}: ngspice reported '{error.group(0).strip()}', "
                         f"see {folder}/{log}")
    return done.stdout


def parse(text):
    """Figures printed as name = value; a value that is no number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise SpiceError(f"figure {name}: {value!r} is not a number")
        figures[name] = number
    return figures
