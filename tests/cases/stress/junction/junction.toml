include = "signoff/primitives.limits.toml"
name = "junction"

# the forward-biased drain junction of one kit nfet, at the kit's models of each corner:
#   signoff sim tests/cases/stress/junction/junction.toml forward --corner tt
[library]
cells = ["spot_cp_stage"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

[[bench]]
name = "forward"
cell = "spot_cp_stage"
command = "sh -c 'sed -e \"s#@HEADER@#$SIGNOFF_HEADER#\" -e \"s#@NETLIST@#$SIGNOFF_NETLIST#\" tests/cases/stress/junction/forward.sp > $SIGNOFF_DIR/forward.sp && cd $SIGNOFF_DIR && ngspice -b forward.sp'"
as_printed = ["body_a_0p5", "body_a_0p6", "body_a_0p7"]
