* inverter leaf with a series nfet, and a two-leaf chain of it
.subckt leaf in out nwell VSS
XMn1 out in mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMp1 out in nwell nwell sky130_fd_pr__pfet_01v8_lvt
+ w=1 l=0.35
XMn2 mid in VSS VSS sky130_fd_pr__nfet_01v8 w = 1 l = 0.15
XC1 out VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Rleak mid VSS 1e9
.ends leaf

.subckt outer a b w VSS
xl1 a m w VSS leaf
xl2 m b w VSS leaf
.ends outer
