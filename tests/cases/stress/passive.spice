* a cell of kit passives only
.subckt passive p n
XC1 p n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR1 p n sky130_fd_pr__res_xhigh_po_0p35 l=10
R1 p n 1k
.ends
