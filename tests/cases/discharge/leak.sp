Off leakage of the discharge tie sizes, Vgs = 0 and Vds = 0.9 V
.include @HEADER@
* the stage netlist is read for its subcircuit only; the ties below are kit devices
.include @NETLIST@

vd1 d1 0 0.9
x1 d1 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1
vd2 d2 0 0.9
x2 d2 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
vd3 d3 0 0.9
x3 d3 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

.control
set num_threads=1
op
let tie_2x1_na = -i(vd1)*1e9
let tie_1x1_na = -i(vd2)*1e9
let tie_1x015_na = -i(vd3)*1e9
echo tie_2x1_na = $&tie_2x1_na
echo tie_1x1_na = $&tie_1x1_na
echo tie_1x015_na = $&tie_1x015_na
.endc
.end
