* Constant-current threshold of a discharge tie (2/1) at tt, 100 nA per square (run: ngspice -b vt_tt.sp)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vd d 0 0.1
vg g 0 0
x1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.control
dc vg 0 1 0.001
meas dc vt when i(vd)=-2e-7
.endc
.end
