# -----------------------------------------------------------------------------
# limits.py   Rows of the locked specification limits, for tests
# -----------------------------------------------------------------------------

import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "channel.limits.toml"


def row_limit(name, figure, bound="max"):
    """The bound of the one row called name, which must take figure."""
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == name]
    assert len(rows) == 1, f"{LIMITS.name} needs one {name} row"
    assert rows[0]["figure"] == figure
    return rows[0][bound]
