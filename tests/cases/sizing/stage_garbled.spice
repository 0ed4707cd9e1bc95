* spot_cp_stage with one capacitor value garbled, for the sizing tests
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
Cw0 x1 x2 2.1e-15
Cw1 x1 fp 4.2e-14
Cw2 x1 untied_substrate 1.25e-14
Cw3 fn x2 4.2e-14
Cw4 x2 VSS 9.5e-15x
Cw5 x2 untied_substrate 5e-16
Cw6 fp untied_substrate 9.9e-15
Cw7 fn untied_substrate 9.9e-15
Cw8 vp w 6.1e-15
Cw9 vn untied_substrate 3.2e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends spot_cp_stage
