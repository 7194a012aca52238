# -----------------------------------------------------------------------------
# limits.py   Specification rows of the sign-off files
# -----------------------------------------------------------------------------
# The one loader of the [[spec]] rows of signoff/channel.limits.toml and
# signoff/channel.toml (architecture section 7). A row is read-only and
# behaves as its table, so the picks of figures.py take it as they take a
# table, and it names its bench, its figure and its file.

import tomllib
from collections.abc import Mapping
from pathlib import Path

from . import figures

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "channel.limits.toml"
CONFIG = ROOT / "signoff" / "channel.toml"
FILES  = (LIMITS, CONFIG)


class LimitsError(ValueError):
    """A limits file that is missing or garbled, or a row that it lacks."""


# -----------------------------------------------------------------------------
# Row
# -----------------------------------------------------------------------------

class Row(Mapping):
    """One [[spec]] table with its bounds, bench and source file."""

    def __init__(self, table, source):
        self.table  = dict(table)
        self.source = Path(source).as_posix()
        self.name   = table["name"]
        self.figure = table["figure"]
        self.unit   = str(table.get("unit", ""))
        self.stretch = bool(table.get("stretch", False))
        self.low, self.high = figures.bounds(self.table)

    def __getitem__(self, key):
        return self.table[key]

    def __iter__(self):
        return iter(self.table)

    def __len__(self):
        return len(self.table)

    def __hash__(self):
        return hash((self.source, self.name))

    def __eq__(self, other):
        return isinstance(other, Row) and (self.source, self.table) == (other.source, other.table)

    def __repr__(self):
        return f"Row({self.name!r}, {self.source!r})"

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def measure(self):
        return self.figure.split(".", 1)[1]

    def limit(self):
        words = []
        if self.low is not None:
            words.append(f"at least {self.low:g}")
        if self.high is not None:
            words.append(f"at most {self.high:g}")
        return ", ".join(words)


# -----------------------------------------------------------------------------
# Loader
# -----------------------------------------------------------------------------

def _row(path, index, table):
    where = f"{path}: spec {index + 1}"
    if not isinstance(table, dict):
        raise LimitsError(f"{where}: not a table")
    for key in ("name", "figure"):
        if not isinstance(table.get(key), str) or not table[key]:
            raise LimitsError(f"{where}: no {key}")
    where = f"{path}: spec {table['name']}"
    bench, _, measure = table["figure"].partition(".")
    if not bench or not measure:
        raise LimitsError(f"{where}.figure: {table['figure']!r} is not bench.figure")
    try:
        return Row(table, path)
    except figures.FigureError as error:
        raise LimitsError(f"{path}: {error}") from None


def load(paths=FILES):
    """The [[spec]] rows of every file by name, in the files' order."""
    paths = [Path(p) for p in paths]
    if not paths:
        raise LimitsError("no limits file given")
    rows = {}
    for path in paths:
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise LimitsError(f"{path}: no such limits file") from None
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise LimitsError(f"{path}: not a TOML file ({error})") from None
        tables = data.get("spec", [])
        if not isinstance(tables, list):
            raise LimitsError(f"{path}: spec is not a list of rows")
        for index, table in enumerate(tables):
            row = _row(path, index, table)
            if row.name in rows:
                raise LimitsError(f"spec {row.name}: named twice, in {rows[row.name].source} "
                                  f"and {row.source}")
            rows[row.name] = row
    if not rows:
        raise LimitsError(f"{', '.join(map(str, paths))}: no spec rows")
    return rows


def need(rows, names):
    """The rows of the names given, in their order; a missing one fails."""
    missing = [name for name in names if name not in rows]
    if missing:
        raise LimitsError(f"no spec row {', '.join(missing)} in "
                          f"{', '.join(sorted({r.source for r in rows.values()}))}")
    return {name: rows[name] for name in names}
