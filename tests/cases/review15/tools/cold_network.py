# the cold start deck of signoff run on cells with the discharge network, key lines running
# cold_network.py SOURCE_RUN_SP FOLDER network|bare
import os
import re
import sys
from pathlib import Path
from spotbiaslib.study import discharge as d
from spotbiaslib.sizing import discharge as sizing

source, folder, kind = sys.argv[1:4]
folder = Path(folder)
folder.mkdir(parents=True, exist_ok=True)
text = Path(source).read_text()
cells = Path(os.environ.get("REVIEW_RUNS", "review15")) / "cells" / ("network_now.spice" if kind == "network" else "stages_now.spice")
(folder / "cells.spice").write_text(cells.read_text())
(folder / ".spiceinit").write_text(d.SPICEINIT)

keys = []
if kind == "network":
    keys = [".global " + " ".join(sorted(set(sizing.STAGE_LINES + sizing.STARTUP_LINES))),
            "* B with the clock, every key in antiphase: all ties open",
            "bdkb dkb 0 v={vdd}*v(sq)", "bdkbb dkbb 0 v={vdd}*(1-v(sq))"]
    for line in ("dkp", "dkn", "dks"):
        keys += [f"b{line} {line} 0 v={{vdd}}*(1-v(sq))", f"b{line}b {line}b 0 v={{vdd}}*v(sq)"]
text = text.replace("vss vss 0 0\n", "vss vss 0 0\n" + "\n".join(keys) + "\n", 1)
if kind == "network":
    names = d.stage_net_names() + d.startup_net_names()
    level = {net: (1.2 if net.split(".")[1] in d.HIGH else 0.0) for net in names}
    ic = [f".ic " + " ".join(f"v({net})={level[net]:g}" for net in names[i:i + 6]) for i in range(0, len(names), 6)]
    text = text.replace(".options method=gear", "\n".join(ic) + "\n.options method=gear", 1)
files = d.wave_files() if kind == "network" else d.wave_files()[:2]
if kind != "network":
    files = [(d.WAVES, files[0][1]), ("discharge_startup.txt", [n for n in files[1][1] if n.split(".")[1] in
             ("xp1", "xp2", "xn1", "xn2", "ws", "pw", "mn", "mp")])]
writes = "\n".join(f"wrdata {name} " + " ".join(nets) for name, nets in files)
text = re.sub(r"^wrdata cold\.txt .*\n^wrdata cold_startup\.txt .*$", writes, text, flags=re.M)
(folder / "run.sp").write_text(text)
