MOS primitives: threshold by constant current, |Vds| = 0.1 V

* Vth is the |Vgs| at which |Id| reaches 0.1 uA x W/L; the pfet gates mirror the nfet gate
vdd vdd 0 {vdd}
vgn gn 0 0
egp gp 0 vdd gn 1

vdn dn 0 0.1
xn1 dn gn 0 0 vdd spot_nfet_iso_01v8_w1p00_l0p15_f1
vdl dl 0 0.1
xn2 dl gn 0 0 vdd spot_nfet_iso_01v8lvt_w1p00_l0p15_f1
vdp dp 0 {vdd - 0.1}
xp1 dp gp vdd vdd spot_pfet_ring_01v8_w1p00_l0p15_f1
vpl pl 0 {vdd - 0.1}
xp2 pl gp vdd vdd spot_pfet_ring_01v8lvt_w1p00_l0p35_f1

* multi-finger and long cells
vdn4 dn4 0 0.1
xn3 dn4 gn 0 0 vdd spot_nfet_iso_01v8_w2p00_l0p50_f4
vdl2 dl2 0 0.1
xn4 dl2 gn 0 0 vdd spot_nfet_iso_01v8lvt_w1p00_l1p00_f2
vdp4 dp4 0 {vdd - 0.1}
xp3 dp4 gp vdd vdd spot_pfet_ring_01v8_w2p00_l0p50_f4
vpl2 pl2 0 {vdd - 0.1}
xp4 pl2 gp vdd vdd spot_pfet_ring_01v8lvt_w3p00_l1p00_f2

.control
dc vgn 0 1.8 0.002
meas dc vth_nfet_01v8 find v(gn) when i(vdn)=-0.6667e-6
meas dc vth_nfet_01v8_lvt find v(gn) when i(vdl)=-0.6667e-6
meas dc vth_pfet_01v8 find v(gn) when i(vdp)=0.6667e-6
meas dc vth_pfet_01v8_lvt find v(gn) when i(vpl)=0.2857e-6
meas dc vth_nfet_01v8_f4 find v(gn) when i(vdn4)=-1.6e-6
meas dc vth_nfet_01v8_lvt_f2 find v(gn) when i(vdl2)=-0.2e-6
meas dc vth_pfet_01v8_f4 find v(gn) when i(vdp4)=1.6e-6
meas dc vth_pfet_01v8_lvt_f2 find v(gn) when i(vpl2)=0.6e-6
let lvt_step_n = vth_nfet_01v8 - vth_nfet_01v8_lvt
let lvt_step_p = vth_pfet_01v8 - vth_pfet_01v8_lvt
print lvt_step_n lvt_step_p
.endc
.end
