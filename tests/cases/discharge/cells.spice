* three cells with the nets the discharge network connects to, for the network writer's tests
.subckt spot_cp_startup VSTART fpp fnp fpn fnn VSS
X0 xn1 xn2 VSTART pw sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends
.subckt spot_cp_stage vin vout vpol fp fn wprev w VSS
X0 x2 x1 vn vn sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X1 vp vpol vin vn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends
.subckt spot_cp_stage_bypass vin vout vpol fp fn wprev w VSS bgate
X0 x2 x1 vn vn sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X1 vout bgate vin vn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends
