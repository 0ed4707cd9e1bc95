Static front end of one stage held with the key lines still, ff_hot
.include @HEADER@
.temp 125
.param vdd=1.8 vdrv=0.9
.subckt net vin vout vn vp x1 x2
XMckb1 kb1 kb2 vn vn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMckb2 kb2 kb1 vn vn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMckp1 kp1 kp2 vn vn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMckp2 kp2 kp1 vn vn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMckn1 kn1 kn2 vn vn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMckn2 kn2 kn1 vn vn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMtgp1 kp1 kb1 gp vn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMtgp2 kp2 kb2 gp vn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMdgp1 gp gp gp1 vn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMdgp2 gp1 gp1 gp2 vn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMdgp3 gp2 gp2 vn vn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMtgn1 kn1 kb1 gn vn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMtgn2 kn2 kb2 gn vn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMdgn1 gn gn gn1 vn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMdgn2 gn1 gn1 gn2 vn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMdgn3 gn2 gn2 vn vn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMzp1 vin gp vout vn sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XMzp2 x1 gp vn vn sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMzp3 x2 gp vn vn sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMzp4 vn gp vin vn sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XMzp5 vp gp vout vn sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XMzn1 vin gn vout vn sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XMzn2 x1 gn vn vn sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMzn3 x2 gn vn vn sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMzn4 vn gn vout vn sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XMzn5 vp gn vin vn sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XCkb1 kb1 dkb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCkb2 kb2 dkbb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCkp1 kp1 dkp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCkp2 kp2 dkpb sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCkn1 kn1 dkn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCkn2 kn2 dknb sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends
* stage 4 of the settled positive chain, well at 0 for clarity
vvn vn 0 0
vvin vin 0 0
vvout vout 0 0.9
vvp vp 0 0.9
vx1 x1 0 0
vx2 x2 0 0.9
.global dkb dkbb dkp dkpb dkn dknb
vdkb dkb 0 0
vdkbb dkbb 0 {vdd}
vdkp dkp 0 {vdd}
vdkpb dkpb 0 0
vdkn dkn 0 {vdd}
vdknb dknb 0 0
x1 vin vout vn vp x1 x2 net
.ic v(x1.kb2)=1.2 v(x1.kp1)=1.2 v(x1.kn1)=1.2 v(x1.kb1)=0 v(x1.kp2)=0 v(x1.kn2)=0 v(x1.gp)=0 v(x1.gn)=0
.options method=gear
.control
set wr_singlescale
set wr_vecnames
tran 1u 2m
wrdata decay.txt x1.kb2 x1.kb1 x1.kp1 x1.kp2 x1.gp x1.gn
.endc
.end
