Unloaded positive chain at ff and 125 C: drive current of the plates from the VDRV rail
* ideal clocks and VSTART as in benches/chain_pos.sp; no load, so every drive current is
* parasitic switching or leakage

vss vss 0 0
vstart vstart 0 {-vdrv}
vfp12 fp12 0 pulse(0 {vdrv} 0 15n 15n 485n 1u)
vfn12 fn12 0 pulse({vdrv} 0 0 15n 15n 485n 1u)
vfp34 fp34 0 pulse(0 {vdrv} 0 15n 15n 485n 1u)
vfn34 fn34 0 pulse({vdrv} 0 0 15n 15n 485n 1u)
cload vout 0 10p
vrail rail 0 {vdrv}

xs1 vss vout1 vstart fp12 fn12 vss w1 vss spot_cp_stage
xs2 vout1 vout2 vss fp12 fn12 w1 w2 vss spot_cp_stage
xs3 vout2 vout3 vout1 fp34 fn34 w2 w3 vss w1 spot_cp_stage_bypass
xs4 vout3 vout vout2 fp34 fn34 w3 w4 vss w2 spot_cp_stage_bypass

.ic v(vout1)=0.84 v(w1)=0.84 v(xs1.vp)=0.84 v(xs1.vn)=0 v(xs1.x1)=0 v(xs1.x2)=0.84
.ic v(vout2)=1.68 v(w2)=1.68 v(xs2.vp)=1.68 v(xs2.vn)=0.84 v(xs2.x1)=0.84 v(xs2.x2)=1.68
.ic v(vout3)=2.52 v(w3)=2.52 v(xs3.vp)=2.52 v(xs3.vn)=1.68 v(xs3.x1)=1.68 v(xs3.x2)=2.52
.ic v(w4)=3.36 v(xs4.vp)=3.36 v(xs4.vn)=2.52 v(xs4.x1)=2.52 v(xs4.x2)=3.36 v(vout)=3.36

.control
tran 10n 200u
let prail = -(v(fp12)*i(vfp12) + v(fn12)*i(vfn12) + v(fp34)*i(vfp34) + v(fn34)*i(vfn34))
meas tran pavg avg prail from=180u to=200u
meas tran vout_end avg v(vout) from=190u to=200u
meas tran rail_v avg v(rail) from=0 to=1u
let drive_ua = 1e6*pavg/rail_v
print drive_ua
.endc
.end
