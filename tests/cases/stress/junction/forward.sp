Kit nfet_01v8 with the diffusions of Mn21, drain forward-biased against its body
.include @HEADER@
.include @NETLIST@

* X0 of the extracted spot_cp_stage, gate on the drain so that the channel stays off
xmn21 d d 0 b sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57
vd d 0 0
vb b 0 0

.control
set num_threads=1
dc vd 0 -0.75 -0.05
meas dc body_a_0p5 find i(vd) at=-0.5
meas dc body_a_0p6 find i(vd) at=-0.6
meas dc body_a_0p7 find i(vd) at=-0.7
echo body_a_0p5 = $&body_a_0p5
echo body_a_0p6 = $&body_a_0p6
echo body_a_0p7 = $&body_a_0p7
.endc
.end
