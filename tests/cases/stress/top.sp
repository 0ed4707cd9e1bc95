Stress test deck: the two-leaf chain and a lone leaf
vdd vdd 0 1.75
vin a 0 0
xo a b vdd 0 outer
xl a c vdd gnd leaf
.control
tran 1n 1u
.endc
* an instance after the control block is not a top-level instance
xz a c vdd 0 leaf
.end
