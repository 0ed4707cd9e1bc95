Constant-current threshold of a 2/1 discharge tie, 100 nA per square at Vds = 0.1 V
.include @HEADER@
* the stage netlist is read for its subcircuit only; the ties below are kit devices
.include @NETLIST@

vd d 0 0.1
vg g 0 0
x1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1

.control
set num_threads=1
dc vg 0 1 0.001
meas dc tie_vt when i(vd)=-2e-7
echo tie_vt = $&tie_vt
.endc
.end
