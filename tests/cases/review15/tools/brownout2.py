# brown-out on a study deck: the key lines and the plates fall with VDD; after the dip the key
# lines come back and the plates stay stopped, as the sequencer holds them
# brownout2.py CASE CORNER FOLDER DIP_START_US DIP_END_US END_US static|study [RLOAD] [FALL_US]
import os
import re
import sys
from pathlib import Path
from spotbiaslib.study import discharge as d

case, corner, folder = sys.argv[1:4]
dip, back, end = (float(value) for value in sys.argv[4:7])
timing = sys.argv[7]
rload = sys.argv[8] if len(sys.argv) > 8 and sys.argv[8] != "none" else None
fall = float(sys.argv[9]) if len(sys.argv) > 9 else 1.0
cells = str(Path(os.environ.get("REVIEW_RUNS", "review15")) / "cells" / "network_now.spice")
folder = Path(folder)
folder.mkdir(parents=True, exist_ok=True)
text = d.deck(case)
title, body = text.split("\n", 1)

supply = f"vsupply supply 0 pwl(0u 1 {dip}u 1 {dip + fall}u 0 {back}u 0 {back + fall}u 1)"
stopped = f"vrun run 0 pwl(0u 1 {dip}u 1 {dip + fall}u 0)"
body = re.sub(r"^(vswing swing 0 pwl\(.*\))$", r"\1\n" + supply + "\n" + stopped, body, flags=re.M)
for name in ("fp12", "fn12", "fp34", "fn34", "fpp", "fnp", "fpn", "fnn"):
    body = re.sub(rf"^(b{name} {name}_drive 0 v=)(.*)$",
                  lambda m: m.group(1) + m.group(2).replace("v(swing)", "v(swing)*v(run)"),
                  body, flags=re.M)
if timing == "static":
    body = re.sub(r"^vkeys keys 0 pwl\(.*\)$", "vkeys keys 0 0", body, flags=re.M)
    body = re.sub(r"^(vdk\w+_phase \w+ 0) pwl\(.*\)$", r"\1 0", body, flags=re.M)
    body = re.sub(r"^(vdk\w+_swing \w+ 0) pwl\(.*\)$", r"\1 1", body, flags=re.M)
body = re.sub(r"^(bdk\w+ \w+ 0 v=)\{vdd\}\*", r"\1{vdd}*v(supply)*", body, flags=re.M)
if rload:
    body = re.sub(r"^iload .*$", f"rload vout 0 {rload}", body, flags=re.M)
body = re.sub(r"^tran (\S+) \S+$", lambda m: f"tran {m.group(1)} {end * 1e-6:g}", body, flags=re.M)
(folder / "run.sp").write_text("\n".join([title, *d.header(d.corner_named(corner)), body]))
(folder / "cells.spice").write_text(Path(cells).read_text())
(folder / ".spiceinit").write_text(d.SPICEINIT)
