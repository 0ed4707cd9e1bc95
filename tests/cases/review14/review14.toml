include = "signoff/primitives.limits.toml"
name = "review14-$run"

[vars]
run = "x"

[library]
cells = [
  "spot_cp_stage",
  "spot_cp_stage_bypass",
  "spot_cp_startup",
]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

# the change's own cold start decks, run here at the crossings
[[bench]]
name = "cold_pos"
deck = "benches/cold_pos.sp"
post = "build/venv/bin/python -m spotbiaslib.study.cold post cold_pos"

[[bench]]
name = "cold_neg"
deck = "benches/cold_neg.sp"
post = "build/venv/bin/python -m spotbiaslib.study.cold post cold_neg"

[[bench]]
name = "chain_supply"
deck = "tests/cases/review14/chain_supply.sp"

[[bench]]
name = "cold_neg_wells"
deck = "tests/cases/review14/cold_neg_wells.sp"
as_printed = ["w4_min_at_s"]

# the start-up cell alone, for its VSTART rows at the fast and hot crossing (--at vdrv=0.81)
[[bench]]
name = "startup_unit"
deck = "benches/startup_unit.sp"
post = "build/venv/bin/python benches/startup_unit.py"

[[spec]]
name = "review14_vstart_positive_mode"
figure = "startup_unit.vstart_neg"
max = -0.65
unit = "V"
about = "own characterisation: VSTART of the negative unit, as char_startup_vstart_positive_mode"
cell = "spot_cp_startup"

[[spec]]
name = "review14_vstart_negative_mode"
figure = "startup_unit.vstart_pos"
min = 0.65
unit = "V"
about = "own characterisation: VSTART of the positive unit, as char_startup_vstart_negative_mode"
cell = "spot_cp_startup"

# the negative cold start held to the bulk rule, well by well
[[spec]]
name = "review14_cold_neg_w4_above_ground"
figure = "cold_neg_wells.w4_min_v"
min = -0.2
unit = "V"
about = "own characterisation: lowest level of the stage 4 well through the negative cold start"

[[spec]]
name = "review14_cold_neg_w3_above_ground"
figure = "cold_neg_wells.w3_min_v"
min = -0.2
unit = "V"
about = "own characterisation: lowest level of the stage 3 well through the negative cold start"
