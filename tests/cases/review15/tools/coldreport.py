# cold start with the network: settle, whole stress and network stress from 1.5 us
import sys, itertools
from pathlib import Path
import numpy as np
from spotbiaslib.study import discharge as d
from spotbiaslib.study.cold import settle_time
from spotbiaslib.checks import stress as s
from spotbiaslib.sizing import discharge as sizing

folder = Path(sys.argv[1])
waves = d.merge_waves(folder)
vout = waves("vout")
print(folder.name, f"vout_end={vout[-1]:.4f} settle_us={settle_time(waves.time, vout) * 1e6:.2f}")
print("\n".join(s.measure(folder / "run.sp", [folder / "cells.spice"], folder / d.ALL_WAVES,
                          Path("build/wells"), start=1.5e-6)[-4:]))
design = s.flatten(folder / "run.sp", [folder / "cells.spice"], Path("build/wells"))
names = {x.name for x in sizing.stage_network()[0] + sizing.startup_network()[0]}
net = [m for m in design.transistors if m.name[1:] in names]
w = s.named_waveforms(folder / d.ALL_WAVES, 1.5e-6)
worst = np.zeros(len(w.time))
for m in net:
    for a, b in itertools.combinations(s.TERMINALS, 2):
        worst = np.maximum(worst, np.abs(w(m.nets[a]) - w(m.nets[b])))
t = w.time
over = worst > 1.8
if over.any():
    print(f"network pair over 1.8 V from {t[over][0] * 1e6:.1f} to {t[over][-1] * 1e6:.1f} us, "
          f"peak {worst.max():.3f} V")
else:
    print(f"network pair stays under 1.8 V, peak {worst.max():.3f} V")
for stage in (1, 2, 3, 4):
    vn = w(f"xs{stage}.vn")
    cycles = (t > 10e-6) & (t < 60e-6)
    print(f"stage {stage} vn from 10 to 60 us: {vn[cycles].min():+.3f} to {vn[cycles].max():+.3f}")
