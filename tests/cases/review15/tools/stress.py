# stress of a run folder over a window: stress.py FOLDER START_US [STOP_US]
import sys
from pathlib import Path
from spotbiaslib.study import discharge as d
from spotbiaslib.checks.stress import measure

folder = Path(sys.argv[1])
start = float(sys.argv[2]) * 1e-6
stop = float(sys.argv[3]) * 1e-6 if len(sys.argv) > 3 else None
d.merge_waves(folder)
print("\n".join(measure(folder / "run.sp", [folder / "cells.spice"], folder / d.ALL_WAVES,
                        Path("build/wells"), start=start, stop=stop)))
