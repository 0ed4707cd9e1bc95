include = "signoff/primitives.limits.toml"
name = "review9-$run"

[vars]
run = "tt"

[library]
cells = [
  "spot_cp_stage",
  "spot_cp_stage_bypass",
  "spot_cp_startup",
]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

[[bench]]
name = "brownout_in_fall"
deck = "tests/cases/review9/brownout_in_fall.sp"
post = "env PYTHONPATH=. build/venv/bin/python tests/cases/review9/cases.py post brownout_in_fall"

# the study's own flip decks, held to the flip and stress rows of the specification
[[bench]]
name = "flip_neg"
deck = "benches/flip/flip_neg.sp"
post = "build/venv/bin/python -m spotbiaslib.study.post flip_neg"

[[bench]]
name = "flip_pos"
deck = "benches/flip/flip_pos.sp"
post = "build/venv/bin/python -m spotbiaslib.study.post flip_pos"

[[bench]]
name = "held_rise"
deck = "benches/flip/held_rise.sp"
post = "build/venv/bin/python -m spotbiaslib.study.post held_rise"

[[spec]]
name = "review9_fall_settle"
figure = "flip_neg.fall_settle_us"
max = 300
unit = "us"
about = "fall from the settled positive output, VOUT within 10% of its final value after the VPOL edge"

[[spec]]
name = "review9_fall_pair"
figure = "flip_neg.fall_max_pair_v"
max = 1.8
unit = "V"
about = "largest MOS terminal pair through the fall"

[[spec]]
name = "review9_fall_forward"
figure = "flip_neg.fall_max_forward_v"
max = 0.2
unit = "V"
about = "largest junction forward bias through the fall"

[[spec]]
name = "review9_rise_settle"
figure = "flip_pos.rise_settle_us"
max = 300
unit = "us"
about = "rise from the settled negative output, VOUT within 10% of its final value after the VPOL edge"

[[spec]]
name = "review9_rise_pair"
figure = "flip_pos.rise_max_pair_v"
max = 1.8
unit = "V"
about = "largest MOS terminal pair through the rise"

[[spec]]
name = "review9_rise_forward"
figure = "flip_pos.rise_max_forward_v"
max = 0.2
unit = "V"
about = "largest junction forward bias through the rise"

[[spec]]
name = "review9_held_rise_settle"
figure = "held_rise.rise_settle_us"
max = 300
unit = "us"
about = "a rise 6 us after a fall's VPOL edge, held by the fall's settling count, 100 nA drawn"

[[spec]]
name = "review9_held_rise_settled"
figure = "held_rise.rise_settled"
min = 1
about = "the held rise reaches its band before the end of the run"

[[spec]]
name = "review9_brownout_in_fall_pair"
figure = "brownout_in_fall.release_max_pair_v"
max = 1.8
unit = "V"
about = "largest MOS terminal pair after a release inside the fall's ramp-down"

[[bench]]
name = "flip_pos_loaded"
deck = "tests/cases/review9/flip_pos_loaded.sp"
post = "env PYTHONPATH=. build/venv/bin/python tests/cases/review9/cases.py post flip_pos_loaded"

[[spec]]
name = "review9_loaded_rise_settle"
figure = "flip_pos_loaded.rise_settle_us"
max = 300
unit = "us"
about = "rise from the settled negative output with 100 nA drawn, within 10% after the VPOL edge"

[[bench]]
name = "flip_pos_resistor"
deck = "tests/cases/review9/flip_pos_resistor.sp"
post = "env PYTHONPATH=. build/venv/bin/python tests/cases/review9/cases.py post flip_pos_resistor"

[[spec]]
name = "review9_resistor_rise_settle"
figure = "flip_pos_resistor.rise_settle_us"
max = 300
unit = "us"
about = "rise from the settled negative output into 33 Mohm, within 10% after the VPOL edge"

[[bench]]
name = "cold_pos"
deck = "benches/flip/cold_pos.sp"
post = "build/venv/bin/python -m spotbiaslib.study.post cold_pos"

[[spec]]
name = "review9_cold_forward"
figure = "cold_pos.start_max_forward_v"
max = 0.2
unit = "V"
about = "largest junction forward bias through a cold start, stages 3 and 4 joining when VOUT leaves 0 V"
