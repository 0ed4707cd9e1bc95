# write a study deck and its cells into a folder without running it
# make_deck.py CASE CORNER FOLDER [STATIC_HIGH]
import sys
from pathlib import Path
from spotbiaslib.study import discharge as d

case, corner, folder = sys.argv[1:4]
if len(sys.argv) > 4:
    d.STATIC_HIGH = float(sys.argv[4])
cells = "build/signoff/stages.sim.cold_pos/spec/cold_pos/tt/cells.spice"
folder = Path(folder)
folder.mkdir(parents=True, exist_ok=True)
text = d.deck(case)
title, body = text.split("\n", 1)
(folder / "run.sp").write_text("\n".join([title, *d.header(d.corner_named(corner)), body]))
(folder / "cells.spice").write_text(d.with_network(Path(cells).read_text()))
(folder / ".spiceinit").write_text(d.SPICEINIT)
