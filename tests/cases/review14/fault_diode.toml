include = "signoff/primitives.limits.toml"
name = "review14-fault"

[library]
cells = [
  "spot_cp_stage",
  "spot_cp_stage_bypass",
  "spot_cp_startup",
]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

# the well fall case and its rows, as in signoff/stages.toml
[[bench]]
name = "well_fall"
deck = "benches/well_fall.sp"
post = "python3 -m spotbiaslib.checks.crossing $SIGNOFF_DIR/well_fall.dat --name w1 --level 0.05 --at 20e-6"
as_printed = ["w1_fall_us", "w1_20us_mv"]

[[spec]]
name = "char_stage_w1_fall"
figure = "well_fall.w1_fall_us"
max = 20
unit = "us"
about = "own characterisation: design review R2, stage 1 in negative mode brings its well w1 from 0.82 V to below 50 mV"
cell = "spot_cp_stage"

[[spec]]
name = "char_stage_w1_settled"
figure = "well_fall.w1_20us_mv"
min = -50
max = 50
unit = "mV"
about = "own characterisation: design review R2, w1 of stage 1 in negative mode 20 us after its positive start, within 50 mV of ground on either side"
cell = "spot_cp_stage"

# the first R2 fault of the cold start work, which this row does not catch (listed miss)
[[fault]]
name = "stage_well_diode_vout"
patch = "tests/cases/review14/stage_well_diode_vout.patch"
build = "make stages"
fails = "spec:char_stage_w1_settled"
