"""python3 -m spotbiaslib.study write FOLDER | reference CORNER | report FOLDER"""

import csv
import sys
from pathlib import Path

from spotbiaslib.study.cases import CASES, PLAN
from spotbiaslib.study.report import report
from spotbiaslib.study.deck import deck
from spotbiaslib.study.post import REFERENCE

CHAIN_RUNS = [Path("build") / "signoff" / f"stages.sim.{bench}" / "spec" / "values.csv"
              for bench in ("chain_pos", "chain_neg")]


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        (folder / f"{case.name}.sp").write_text(deck(case, PLAN))
        print(folder / f"{case.name}.sp")


def reference(corner):
    """The chain testbenches' values of one corner, kept for the study's settle times."""
    rows = []
    for path in CHAIN_RUNS:
        if not path.is_file():
            raise FileNotFoundError(f"{path} not found: run signoff sim signoff/stages.toml "
                                    f"{path.parts[-3].split('.')[-1]} --corner {corner}")
        with path.open() as handle:
            rows += [row for row in csv.DictReader(handle) if row["where"] == corner]
    if not rows:
        raise ValueError(f"no value at {corner} in {', '.join(map(str, CHAIN_RUNS))}")
    REFERENCE.mkdir(parents=True, exist_ok=True)
    with (REFERENCE / f"{corner}.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv):
    try:
        if len(argv) == 2 and argv[0] == "write":
            write(argv[1])
        elif len(argv) == 2 and argv[0] == "reference":
            reference(argv[1])
        elif len(argv) == 2 and argv[0] == "report":
            text, passed = report(argv[1])
            print(text)
            (Path(argv[1]) / "report.md").write_text(text + "\n")
            return 0 if passed else 1
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (OSError, ValueError, KeyError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
