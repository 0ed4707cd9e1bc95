# stress of the network devices alone over a window: netstress.py FOLDER START_US [STOP_US]
import sys
from pathlib import Path
from spotbiaslib.study import discharge as d
from spotbiaslib.checks import stress as s
from spotbiaslib.sizing import discharge as sizing

folder = Path(sys.argv[1])
start = float(sys.argv[2]) * 1e-6
stop = float(sys.argv[3]) * 1e-6 if len(sys.argv) > 3 else None
d.merge_waves(folder)
design = s.flatten(folder / "run.sp", [folder / "cells.spice"], Path("build/wells"))
names = {device.name for device in sizing.stage_network()[0] + sizing.startup_network()[0]}
network = [mos for mos in design.transistors if mos.name[1:] in names]
junctions = [j for j in design.junctions if any(f" of X{name} " in j.name + " " for name in names)]
waves = s.named_waveforms(folder / d.ALL_WAVES, start, stop)
pair = s.worst_pair(waves, network)
forward = s.worst_forward(waves, junctions)
print(f"network devices {len(network)}, junctions {len(junctions)}")
print(pair.line("network_pair"), f"{pair.value:.4f}")
print(forward.line("network_forward"), f"{forward.value:.4f}")
