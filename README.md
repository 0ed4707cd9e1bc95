# spotbiaslib

spotbiaslib is a Python library of gdstk layout generators for 1.8 V analog primitives on sky130A. Every cell is drawn from the kit's layer map and design rules, and each generator writes the GDS, its own SPICE subcircuit of the kit's `sky130_fd_pr` devices and its port list from one set of parameters. The library is proved on the block it ships, a four-stage switched-polarity charge pump with its start-up cell, current-starved ring oscillator, inverter driver and power-on reset (see `doc/chargepump.rst`).

The six primitive generators are built:

| Generator | Cell | Devices | Parameters | Ports |
|---|---|---|---|---|
| `nfet_iso` | `spot_nfet_iso_*` | nfet_01v8, nfet_01v8_lvt | w, l, fingers | d, g, s, b (p-well), w (deep n-well) |
| `pfet_ring` | `spot_pfet_ring_*` | pfet_01v8, pfet_01v8_lvt | w, l, fingers | d, g, s, b (n-well) |
| `mirror` | `spot_mirror_*` | the four MOS models | w, l, ratio, dummies | in, out, s, b, w (nfet) |
| `ccpair` | `spot_ccpair_*` | the four MOS models | w, l, fingers, pattern (ABBA or 2d), dummies | ga, gb, da, db, s, b, w (nfet) |
| `mim_array` | `spot_mim_array_*` | cap_mim_m3_1 | w, l, rows, columns, groups | t0, t1, b |
| `xhpo_ladder` | `spot_xhpo_ladder_*` | res_xhigh_po, five widths | width, length, segments, taps | a, b, t1 ..., sub |

Their design, cells and characterisation are in `doc/primitives.rst` (MOS), `doc/matched.rst` (mirror and pair), `doc/mim.rst` and `doc/ladder.rst`.

The first blocks of the pump are built from them: the stage cells `spot_cp_stage` (stages 1 and 2) and `spot_cp_stage_bypass` (stages 3 and 4, with the bypass devices Mb, Mh and Mv). Their ports are vin, vout, vpol, fp, fn, wprev, w and VSS, plus bgate on the bypass variant. The sizing module `spotbiaslib.sizing` holds the device table of a stage, writes each stage's schematic from it, reads β from the extracted stages and writes the four-stage chain netlist and one deck per corner. The start-up cell `spot_cp_startup` (ports VSTART, fpp, fnp, fpn, fnn and VSS) has its device table and schematic in `spotbiaslib.sizing.startup`. The cold start testbenches `cold_pos` and `cold_neg` run the start-up cell and the four extracted stages into 10 pF from a discharged chain, clocked by bench sources that follow the driver's cold start sequence; their decks are written by `python3 -m spotbiaslib.study.cold write benches`. The stage layout, the sizing, the chain testbenches and the unit cases are described in `doc/stage.rst`, `doc/sizing.rst`, `doc/chain.rst` and `doc/stage_units.rst`, and the pump as a whole in `doc/chargepump.rst`.

## Use

On a fresh machine, from the root of a clone:

```
make
make check
```

`make` first sets up the Python environment `build/venv` (it reuses the system's packages and installs from PyPI what is missing, with this package in editable mode). It then builds every GDS, SPICE netlist and ring record into `build/gds`, `build/spice` and `build/rings`, and the chain netlist and corner decks of the sizing module into `build/sizing`. `make check` runs the tests, the ring continuity check, the sign-off of both configurations and, from the values that sign-off leaves, the test of the sizing relations against the chain testbench. `make clean` removes `build/`, environment included.

`make` also writes the well junctions of each block to `build/wells/CELL.json`, which the stress command `python -m spotbiaslib.checks.stress` reads with an extracted netlist and a transient (see `doc/stress.rst`).

`make flip-study` runs the flip study, outside CI: the chain testbenches of each corner, then every case of `spotbiaslib.study.cases` at tt, ss_cold and ff_hot with `signoff sim signoff/flip.toml`, the three corners side by side. It writes `build/flip/report.md` and exits non-zero while a case misses a pass condition. The decks in `benches/flip` are written by `python3 -m spotbiaslib.study write benches/flip`.

`make discharge-study` runs the discharge study, outside CI: the discharge network of `spotbiaslib.sizing.discharge` written into the cells that `signoff sim` extracts, discharged from both outputs with and without 100 nA and flipped through zero, at tt, ss_cold and ff_hot (`DISCHARGE_JOBS` runs side by side, 2 by default). It prints the figures, writes `build/discharge/report.txt` and regenerates `doc/discharge_study.rst`. The network is not in the cell layouts yet.

After a sign-off run, `build/venv/bin/python -m spotbiaslib.sizing` prints the sizing table with β from the extracted stages.

A cell of your own size comes straight from Python, with the environment's interpreter:

```python
# build/venv/bin/python
from spotbiaslib.primitives import pfet_ring

cell = pfet_ring(model="pfet_01v8_lvt", w=2.0, l=0.5, fingers=2)
cell.write("build")   # build/gds, build/spice and build/rings, all named cell.name
```

A size the kit cannot build is refused with an error that names the rule or limit. Such sizes include w or l below the model's minimum, an off-grid value, fewer than one finger, an unknown model, and a diffusion past the latch-up reach of the ring's contacts.

## Tools

The project needs Python 3.11 with gdstk, numpy, scipy, klayout and pytest (all from PyPI, as named in the requirements; the klayout module serves the ring check), ngspice, Magic, netgen, KLayout, OpenVAF, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff run signoff/primitives.toml` (and `signoff/stages.toml` for the pump stages) runs the kit's DRC, LVS by Magic and netgen, Magic extraction, our benches on the extracted netlists at the three corners of the specification, and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| spotbiaslib/tech | layer map reader and design rules |
| spotbiaslib/primitives | generators |
| spotbiaslib/blocks | blocks built from the primitives (the pump stages and the start-up cell) |
| spotbiaslib/study | flip study: sequencer model, cases, decks, settle times and report; the cold start decks and their figures |
| spotbiaslib/sizing | stage device table and schematics, Dickson relations, β from extraction, chain netlist, corner decks, predicted nodes, doubler length sweep |
| spotbiaslib/checks | ring continuity check, Pelgrom hand value, steady-state stress of the pump chain, stress of a run from its extracted netlist, fall time of a wave |
| scripts | random draws of sizes, ring mutants, matched groups, MIM arrays and stage sizes (scores, not gates) |
| spotbiaslib/cells.py | the cells that `make` builds |
| benches | ngspice decks, the chain testbenches and their post scripts |
| signoff | configuration, copies of the locked specification, open list |
| tests | pytest, `tests/faults` (planted bugs), `tests/cases`, `tests/fixtures`, `tests/after_signoff` (run after a sign-off, on its values) |
| doc | design notes and the design review |
