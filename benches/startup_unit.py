"""Stress of each window of the start-up unit case (see spotbiaslib.checks.stress)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spotbiaslib.checks.stress import StressError, measure  # noqa: E402

WINDOWS = [("cold", 0.0, 100e-6), ("to_neg", 100e-6, 200e-6), ("to_pos", 200e-6, 300e-6)]

folder = Path(os.environ["SIGNOFF_DIR"])
try:
    for name, start, stop in WINDOWS:
        print("\n".join(measure(folder / "run.sp", [folder / "cells.spice"],
                                folder / "startup_unit.txt", "build/wells", start, stop, name)))
except StressError as error:
    print(f"startup_unit: {error}", file=sys.stderr)
    sys.exit(1)
