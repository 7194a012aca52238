# -----------------------------------------------------------------------------
# record.py   Writes the optimiser's record of the committed sizing
# -----------------------------------------------------------------------------
# Evaluates designs/channel.toml through every stage with 2 mismatch and 3
# final samples and all 8 pulse runs, with the floorplan model of
# urbane.floorplan, and writes the record to committed_record.json beside
# this file. The committed unit may miss the guard on 3 samples; the record
# is written whatever its verdict, once every stage has run.
#
#   taskset -c 6,7 build/venv/bin/python tests/cases/optimise/record.py

import json
import sys
import tempfile
from pathlib import Path

from urbane import optimise

HERE    = Path(__file__).resolve().parent
OUT     = HERE / "committed_record.json"
SAMPLES = 2
FINAL   = 3
WORKERS = 2


def main():
    params = optimise.committed_params()
    with tempfile.TemporaryDirectory(prefix="record_") as folder:
        evaluator = optimise.Evaluator(Path(folder) / "run", samples=SAMPLES,
                                       final_samples=FINAL, workers=WORKERS)
        record = evaluator.evaluate(params, finalists=False)
    if record["stage"] not in ("final", optimise.DONE):
        print(f"record.py: the committed sizing stopped at stage {record['stage']}: "
              f"{record['reason']}", file=sys.stderr)
        return 1
    OUT.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    print(OUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
