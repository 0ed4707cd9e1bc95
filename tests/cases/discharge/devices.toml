include = "signoff/primitives.limits.toml"
name = "discharge-devices"

# hand checks of the discharge network's ties at the kit's models of each corner:
#   signoff sim tests/cases/discharge/devices.toml leak --corner ff_hot
#   signoff sim tests/cases/discharge/devices.toml threshold --corner tt
[library]
cells = ["spot_cp_stage"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

[[bench]]
name = "leak"
cell = "spot_cp_stage"
command = "sh -c 'sed -e \"s#@HEADER@#$SIGNOFF_HEADER#\" -e \"s#@NETLIST@#$SIGNOFF_NETLIST#\" tests/cases/discharge/leak.sp > $SIGNOFF_DIR/leak.sp && cd $SIGNOFF_DIR && ngspice -b leak.sp'"
as_printed = ["tie_2x1_na", "tie_1x1_na", "tie_1x015_na"]

[[bench]]
name = "threshold"
cell = "spot_cp_stage"
command = "sh -c 'sed -e \"s#@HEADER@#$SIGNOFF_HEADER#\" -e \"s#@NETLIST@#$SIGNOFF_NETLIST#\" tests/cases/discharge/threshold.sp > $SIGNOFF_DIR/threshold.sp && cd $SIGNOFF_DIR && ngspice -b threshold.sp'"
as_printed = ["tie_vt"]
