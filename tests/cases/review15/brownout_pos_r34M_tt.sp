Discharge study, from_pos_loaded: the chain from the settled positive output to zero
.include @HEADER@
.temp 27
.param vdd=1.8 vdrv=0.9
.include cells.spice
* written by python3 -m spotbiaslib.study.discharge; the sources stand in for the driver

vss vss 0 0
vsq sq 0 pulse(0 1 0 1.5e-08 1.5e-08 4.85e-07 1e-06)
vswing swing 0 pwl(0u 1)
vsupply supply 0 pwl(0u 1 20.0u 1 21.0u 0 220.0u 0 221.0u 1)

* plates: stages 3 and 4 stopped in negative mode, the idle unit parked
bfp12 fp12_drive 0 v={vdrv}*v(swing)*v(supply)*v(sq)
bfn12 fn12_drive 0 v={vdrv}*v(swing)*v(supply)*(1-v(sq))
bfp34 fp34_drive 0 v={vdrv}*v(swing)*v(supply)*v(sq)*1
bfn34 fn34_drive 0 v={vdrv}*v(swing)*v(supply)*(1-v(sq))*1
bfpp fpp_drive 0 v={vdrv}*v(swing)*v(supply)*v(sq)*0
bfnp fnp_drive 0 v={vdrv}*v(swing)*v(supply)*(1-v(sq))*0
bfpn fpn_drive 0 v={vdrv}*(0+v(swing)*v(supply)*1*(v(sq)-0))
bfnn fnn_drive 0 v={vdrv}*(0+v(swing)*v(supply)*1*(1-v(sq)-0))
rfp12 fp12_drive fp12 1000
rfn12 fn12_drive fn12 1000
rfp34 fp34_drive fp34 1000
rfn34 fn34_drive fn34 1000
rfpp fpp_drive fpp 1000
rfnp fnp_drive fnp 1000
rfpn fpn_drive fpn 1000
rfnn fnn_drive fnn 1000

* key lines at VDD swing: static while the chain is settled, then B with the
* clock and the others in antiphase while their ties are open
.global dkb dkbb dkn dknb dkp dkpb dks dksb
vkeys keys 0 0
bdkb dkb 0 v={vdd}*v(supply)*v(keys)*v(sq)
bdkbb dkbb 0 v={vdd}*v(supply)*(1-v(keys)*v(sq))
vdkp_phase dkp_phase 0 0
vdkp_swing dkp_swing 0 1
bdkp dkp 0 v={vdd}*v(supply)*v(dkp_swing)*(v(dkp_phase)*v(sq)+(1-v(dkp_phase))*(1-v(keys)*v(sq)))
bdkpb dkpb 0 v={vdd}*v(supply)*v(dkp_swing)*(v(dkp_phase)*(1-v(sq))+(1-v(dkp_phase))*v(keys)*v(sq))
vdkn_phase dkn_phase 0 0
vdkn_swing dkn_swing 0 1
bdkn dkn 0 v={vdd}*v(supply)*v(dkn_swing)*(v(dkn_phase)*v(sq)+(1-v(dkn_phase))*(1-v(keys)*v(sq)))
bdknb dknb 0 v={vdd}*v(supply)*v(dkn_swing)*(v(dkn_phase)*(1-v(sq))+(1-v(dkn_phase))*v(keys)*v(sq))
vdks_phase dks_phase 0 0
vdks_swing dks_swing 0 1
bdks dks 0 v={vdd}*v(supply)*v(dks_swing)*(v(dks_phase)*v(sq)+(1-v(dks_phase))*(1-v(keys)*v(sq)))
bdksb dksb 0 v={vdd}*v(supply)*v(dks_swing)*(v(dks_phase)*(1-v(sq))+(1-v(dks_phase))*v(keys)*v(sq))

* start-up cell and chain
xsu vstart fpp fnp fpn fnn vss spot_cp_startup
xs1 vss vout1 vstart fp12 fn12 vss w1 vss spot_cp_stage
xs2 vout1 vout2 vss fp12 fn12 w1 w2 vss spot_cp_stage
xs3 vout2 vout3 vout1 fp34 fn34 w2 w3 vss w1 spot_cp_stage_bypass
xs4 vout3 vout vout2 fp34 fn34 w3 w4 vss w2 spot_cp_stage_bypass

cload vout 0 1e-11
rload vout 0 34e6

* start: predicted positive steady state, network nodes at their well
.ic v(vout)=3.4951 v(vout1)=0.8738 v(vout2)=1.7476 v(vout3)=2.6214 v(vstart)=-0.8738 v(w1)=0.8738
.ic v(w2)=1.7476 v(w3)=2.6214 v(w4)=3.4951 v(xs1.gn)=0.0000 v(xs1.gn1)=0.0000 v(xs1.gn2)=0.0000
.ic v(xs1.gp)=0.0000 v(xs1.gp1)=0.0000 v(xs1.gp2)=0.0000 v(xs1.kb1)=0.0000 v(xs1.kb2)=1.2000 v(xs1.kn1)=1.2000
.ic v(xs1.kn2)=0.0000 v(xs1.kp1)=1.2000 v(xs1.kp2)=0.0000 v(xs1.vn)=0.0000 v(xs1.vp)=0.8738 v(xs1.x1)=0.0000
.ic v(xs1.x2)=0.8738 v(xs2.gn)=0.8738 v(xs2.gn1)=0.8738 v(xs2.gn2)=0.8738 v(xs2.gp)=0.8738 v(xs2.gp1)=0.8738
.ic v(xs2.gp2)=0.8738 v(xs2.kb1)=0.8738 v(xs2.kb2)=2.0738 v(xs2.kn1)=2.0738 v(xs2.kn2)=0.8738 v(xs2.kp1)=2.0738
.ic v(xs2.kp2)=0.8738 v(xs2.vn)=0.8738 v(xs2.vp)=1.7476 v(xs2.x1)=0.8738 v(xs2.x2)=1.7476 v(xs3.gn)=1.7476
.ic v(xs3.gn1)=1.7476 v(xs3.gn2)=1.7476 v(xs3.gp)=1.7476 v(xs3.gp1)=1.7476 v(xs3.gp2)=1.7476 v(xs3.kb1)=1.7476
.ic v(xs3.kb2)=2.9476 v(xs3.kn1)=2.9476 v(xs3.kn2)=1.7476 v(xs3.kp1)=2.9476 v(xs3.kp2)=1.7476 v(xs3.vn)=1.7476
.ic v(xs3.vp)=2.6214 v(xs3.x1)=1.7476 v(xs3.x2)=2.6214 v(xs4.gn)=2.6214 v(xs4.gn1)=2.6214 v(xs4.gn2)=2.6214
.ic v(xs4.gp)=2.6214 v(xs4.gp1)=2.6214 v(xs4.gp2)=2.6214 v(xs4.kb1)=2.6214 v(xs4.kb2)=3.8214 v(xs4.kn1)=3.8214
.ic v(xs4.kn2)=2.6214 v(xs4.kp1)=3.8214 v(xs4.kp2)=2.6214 v(xs4.vn)=2.6214 v(xs4.vp)=3.4951 v(xs4.x1)=2.6214
.ic v(xs4.x2)=3.4951 v(xsu.gs)=-0.8738 v(xsu.gs1)=-0.8738 v(xsu.gs2)=-0.8738 v(xsu.mn)=0.0000 v(xsu.mp)=0.0000
.ic v(xsu.pw)=-0.8738 v(xsu.sb1)=-0.8738 v(xsu.sb2)=0.3262 v(xsu.ss1)=0.3262 v(xsu.ss2)=-0.8738 v(xsu.ws)=0.0000
.ic v(xsu.xn1)=-0.8738 v(xsu.xn2)=0.0000 v(xsu.xp1)=0.0000 v(xsu.xp2)=0.0000

.options method=gear maxstep=5e-09
.control
set wr_singlescale
set wr_vecnames
tran 5e-09 0.00024
wrdata discharge_chain.txt vout vout1 vout2 vout3 vss vstart w1 w2 w3 w4 xs1.vp xs1.vn xs1.x1 xs1.x2 xs2.vp xs2.vn xs2.x1 xs2.x2 xs3.vp xs3.vn xs3.x1 xs3.x2 xs4.vp xs4.vn xs4.x1 xs4.x2
wrdata discharge_startup.txt xsu.xp1 xsu.xp2 xsu.xn1 xsu.xn2 xsu.ws xsu.pw xsu.mn xsu.mp xsu.sb1 xsu.sb2 xsu.ss1 xsu.ss2 xsu.gs xsu.gs1 xsu.gs2
wrdata discharge_stage1.txt xs1.kb1 xs1.kb2 xs1.kp1 xs1.kp2 xs1.kn1 xs1.kn2 xs1.gp xs1.gn xs1.gp1 xs1.gp2 xs1.gn1 xs1.gn2
wrdata discharge_stage2.txt xs2.kb1 xs2.kb2 xs2.kp1 xs2.kp2 xs2.kn1 xs2.kn2 xs2.gp xs2.gn xs2.gp1 xs2.gp2 xs2.gn1 xs2.gn2
wrdata discharge_stage3.txt xs3.kb1 xs3.kb2 xs3.kp1 xs3.kp2 xs3.kn1 xs3.kn2 xs3.gp xs3.gn xs3.gp1 xs3.gp2 xs3.gn1 xs3.gn2
wrdata discharge_stage4.txt xs4.kb1 xs4.kb2 xs4.kp1 xs4.kp2 xs4.kn1 xs4.kn2 xs4.gp xs4.gn xs4.gp1 xs4.gp2 xs4.gn1 xs4.gn2
.endc
.end
