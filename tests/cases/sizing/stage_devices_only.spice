* spot_cp_stage without wiring capacitors, for the sizing tests
.subckt spot_cp_stage vin vout vpol fp fn wprev w VSS
X0 x1 x2 vn vn sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 x2 x1 vn vn sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 x1 x2 vp w sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X3 vp x2 x1 w sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.56 as=0.56 ps=4.56 w=2 l=0.5
X4 x2 x1 vp w sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X5 x2 x1 vp w sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.56 as=0.56 ps=4.56 w=2 l=0.5
X6 vp vpol vin vn sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X7 vout vpol vn vn sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X8 vout vpol vp w sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X9 vin vpol vn w sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X10 w wprev vp w sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X11 w vout wprev w sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X12 x1 fp sky130_fd_pr__cap_mim_m3_1 l=22.195 w=22.195
X13 x2 fn sky130_fd_pr__cap_mim_m3_1 l=22.195 w=22.195
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends spot_cp_stage
