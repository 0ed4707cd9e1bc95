* Off leakage of the discharge tie sizes at ff and 125 C, Vgs = 0 and Vds = 0.9 V (run: ngspice -b leak.sp)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
vd d 0 0.9
x1 d 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1
x2 d2 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
vd2 d2 0 0.9
x3 d3 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
vd3 d3 0 0.9
.control
op
print i(vd)
print i(vd2)
print i(vd3)
.endc
.end
