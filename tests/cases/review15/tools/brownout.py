# brown-out from the settled chain: the key lines and the swing fall with VDD and come back
# brownout.py CASE CORNER FOLDER DIP_START_US DIP_END_US END_US [RLOAD]
import re
import sys
from pathlib import Path
from spotbiaslib.study import discharge as d

case, corner, folder = sys.argv[1:4]
dip, back, end = (float(value) for value in sys.argv[4:7])
rload = sys.argv[7] if len(sys.argv) > 7 else None
cells = "build/signoff/stages.sim.cold_pos/spec/cold_pos/tt/cells.spice"
folder = Path(folder)
folder.mkdir(parents=True, exist_ok=True)
text = d.deck(case)
title, body = text.split("\n", 1)

# supply envelope: falls in 1 us, back in 1 us
supply = f"vsupply supply 0 pwl(0u 1 {dip}u 1 {dip + 1}u 0 {back}u 0 {back + 1}u 1)"
body = body.replace("vswing swing 0 pwl(0u 1 30u 1 70u 0)",
                    "vswing swing 0 pwl(0u 1)\n" + supply)
for name in ("fp12", "fn12", "fp34", "fn34", "fpp", "fnp", "fpn", "fnn"):
    body = re.sub(rf"^(b{name} {name}_drive 0 v=)(.*)$",
                  lambda m: m.group(1) + m.group(2).replace("v(swing)", "v(swing)*v(supply)"),
                  body, flags=re.M)
# key lines stay static (the settled state) and follow the supply
body = re.sub(r"^vkeys keys 0 pwl\(.*\)$", "vkeys keys 0 0", body, flags=re.M)
body = re.sub(r"^(vdk\w+_phase \w+ 0) pwl\(.*\)$", r"\1 0", body, flags=re.M)
body = re.sub(r"^(vdk\w+_swing \w+ 0) pwl\(.*\)$", r"\1 1", body, flags=re.M)
body = re.sub(r"^(bdk\w+ \w+ 0 v=)\{vdd\}\*", r"\1{vdd}*v(supply)*", body, flags=re.M)
if rload:
    body = re.sub(r"^iload .*$", f"rload vout 0 {rload}", body, flags=re.M)
body = re.sub(r"^tran (\S+) \S+$", lambda m: f"tran {m.group(1)} {end * 1e-6:g}", body, flags=re.M)
(folder / "run.sp").write_text("\n".join([title, *d.header(d.corner_named(corner)), body]))
(folder / "cells.spice").write_text(d.with_network(Path(cells).read_text()))
(folder / ".spiceinit").write_text(d.SPICEINIT)
