Negative cold start from a discharged chain: the n-wells of stages 2 to 4 against ground
* benches/cold_neg.sp as written by spotbiaslib.study.cold, with the lowest level of each
* stage well printed; a well under -0.2 V forward-biases its deep n-well to the substrate

vss vss 0 0
vsq sq 0 pulse(0 1 0 1.5e-08 1.5e-08 4.85e-07 1e-06)

vswing_positive_unit swing_positive_unit 0 pwl(0u 0 0u 0 40u 1)
vidle_positive_unit idle_positive_unit 0 pwl(0u 0)
vswing_negative_unit swing_negative_unit 0 pwl(0u 0)
vidle_negative_unit idle_negative_unit 0 pwl(0u 0 60u 0 80u 1)
vswing_34 swing_34 0 pwl(0u 0)
vidle_34 idle_34 0 pwl(0u 0)
vswing_12 swing_12 0 pwl(0u 0 60u 0 210u 1)
vidle_12 idle_12 0 pwl(0u 0.7)

* plates through the driver's output resistance
bfp12 fp12_drive 0 v={vdrv}*(v(idle_12)+v(swing_12)*(v(sq)-v(idle_12)))
rfp12 fp12_drive fp12 1000
bfn12 fn12_drive 0 v={vdrv}*(v(idle_12)+v(swing_12)*((1-v(sq))-v(idle_12)))
rfn12 fn12_drive fn12 1000
bfp34 fp34_drive 0 v={vdrv}*(v(idle_34)+v(swing_34)*(v(sq)-v(idle_34)))
rfp34 fp34_drive fp34 1000
bfn34 fn34_drive 0 v={vdrv}*(v(idle_34)+v(swing_34)*((1-v(sq))-v(idle_34)))
rfn34 fn34_drive fn34 1000
bfpp fpp_drive 0 v={vdrv}*(v(idle_positive_unit)+v(swing_positive_unit)*(v(sq)-v(idle_positive_unit)))
rfpp fpp_drive fpp 1000
bfnp fnp_drive 0 v={vdrv}*(v(idle_positive_unit)+v(swing_positive_unit)*((1-v(sq))-v(idle_positive_unit)))
rfnp fnp_drive fnp 1000
bfpn fpn_drive 0 v={vdrv}*(v(idle_negative_unit)+v(swing_negative_unit)*(v(sq)-v(idle_negative_unit)))
rfpn fpn_drive fpn 1000
bfnn fnn_drive 0 v={vdrv}*(v(idle_negative_unit)+v(swing_negative_unit)*((1-v(sq))-v(idle_negative_unit)))
rfnn fnn_drive fnn 1000

* start-up cell and chain
xsu vstart fpp fnp fpn fnn vss spot_cp_startup
xs1 vss vout1 vstart fp12 fn12 vss w1 vss spot_cp_stage
xs2 vout1 vout2 vss fp12 fn12 w1 w2 vss spot_cp_stage
xs3 vout2 vout3 vout1 fp34 fn34 w2 w3 vss w1 spot_cp_stage_bypass
xs4 vout3 vout vout2 fp34 fn34 w3 w4 vss w2 spot_cp_stage_bypass

cload vout 0 1e-11

* start: discharged, plates at their idle level
.ic v(vout)=0 v(vout1)=0 v(vout2)=0 v(vout3)=0 v(vstart)=0 v(w1)=0
.ic v(w2)=0 v(w3)=0 v(w4)=0 v(xs1.vn)=0 v(xs1.vp)=0 v(xs1.x1)=0
.ic v(xs1.x2)=0 v(xs2.vn)=0 v(xs2.vp)=0 v(xs2.x1)=0 v(xs2.x2)=0 v(xs3.vn)=0
.ic v(xs3.vp)=0 v(xs3.x1)=0 v(xs3.x2)=0 v(xs4.vn)=0 v(xs4.vp)=0 v(xs4.x1)=0
.ic v(xs4.x2)=0 v(xsu.mn)=0 v(xsu.mp)=0 v(xsu.pw)=0 v(xsu.ws)=0 v(xsu.xn1)=0
.ic v(xsu.xn2)=0 v(xsu.xp1)=0 v(xsu.xp2)=0

.options method=gear maxstep=5e-09
.control
set wr_singlescale
set wr_vecnames
tran 5e-09 0.00036
meas tran w1_min_v min v(w1)
meas tran w2_min_v min v(w2)
meas tran w3_min_v min v(w3)
meas tran w4_min_v min v(w4)
meas tran w4_min_at_s min_at v(w4)
meas tran vout_end_v find v(vout) at=359.9u
.endc
.end
