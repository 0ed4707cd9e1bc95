Flip study, vpol_glitch: VPOL glitches inside the fall's count and just after it
* written by python3 -m spotbiaslib.study write; the sources stand in for the driver and sequencer

vss vss 0 0

* phase and envelopes from the sequencer model
vsq sq 0 pulse(0 1 0 1.5e-08 1.5e-08 4.85e-07 1u)
vswing swing 0 pwl(0.000000u 1.0000 14.000000u 1.0000 134.000000u 0.0000 194.000000u 1.0000)
vupos upos 0 pwl(0.000000u 0.0000 134.000000u 0.0000 134.000001u 1.0000)
vuneg uneg 0 pwl(0.000000u 1.0000 134.000000u 1.0000 134.000001u 0.0000)
vpark park 0 pwl(0.000000u 0.0000 194.000000u 0.0000 214.000000u 1.0000)

* stages 3 and 4 run while VOUT is above 0 V, their swing slewing over ramp_34
cgate34 gate34 0 1p
bgate34 0 gate34 i=1p/1e-05*max(-1, min(1, 20*(0.5*(1+tanh(v(vout)/0.02))-v(gate34))))

* plates; the parked negative unit holds its plates at park, so that its flying
* capacitors keep the charge they run with
bfp12 fp12_drive 0 v={vdrv}*v(swing)*v(sq)
bfn12 fn12_drive 0 v={vdrv}*v(swing)*(1-v(sq))
bfp34 fp34_drive 0 v={vdrv}*v(swing)*v(gate34)*v(sq)
bfn34 fn34_drive 0 v={vdrv}*v(swing)*v(gate34)*(1-v(sq))
bfpp fpp_drive 0 v={vdrv}*v(swing)*v(upos)*v(sq)
bfnp fnp_drive 0 v={vdrv}*v(swing)*v(upos)*(1-v(sq))
bfpn fpn_drive 0 v={vdrv}*(v(park)+v(swing)*v(uneg)*(v(sq)-v(park)))
bfnn fnn_drive 0 v={vdrv}*(v(park)+v(swing)*v(uneg)*(1-v(sq)-v(park)))
rfp12 fp12_drive fp12 1000
rfn12 fn12_drive fn12 1000
rfp34 fp34_drive fp34 1000
rfn34 fn34_drive fn34 1000
rfpp fpp_drive fpp 1000
rfnp fnp_drive fnp 1000
rfpn fpn_drive fpn 1000
rfnn fnn_drive fnn 1000

* start-up cell and chain
xsu vstart fpp fnp fpn fnn vss spot_cp_startup
xs1 vss vout1 vstart fp12 fn12 vss w1 vss spot_cp_stage
xs2 vout1 vout2 vss fp12 fn12 w1 w2 vss spot_cp_stage
xs3 vout2 vout3 vout1 fp34 fn34 w2 w3 vss w1 spot_cp_stage_bypass
xs4 vout3 vout vout2 fp34 fn34 w3 w4 vss w2 spot_cp_stage_bypass

cload vout 0 1e-11

* start: predicted positive steady state at beta = 0.03
.ic v(gate34)=1.0000 v(vout)=3.4951 v(vout1)=0.8738 v(vout2)=1.7476 v(vout3)=2.6214 v(vstart)=-0.8738
.ic v(w1)=0.8738 v(w2)=1.7476 v(w3)=2.6214 v(w4)=3.4951 v(xs1.vn)=0.0000 v(xs1.vp)=0.8738
.ic v(xs1.x1)=0.0000 v(xs1.x2)=0.8738 v(xs2.vn)=0.8738 v(xs2.vp)=1.7476 v(xs2.x1)=0.8738 v(xs2.x2)=1.7476
.ic v(xs3.vn)=1.7476 v(xs3.vp)=2.6214 v(xs3.x1)=1.7476 v(xs3.x2)=2.6214 v(xs4.vn)=2.6214 v(xs4.vp)=3.4951
.ic v(xs4.x1)=2.6214 v(xs4.x2)=3.4951 v(xsu.mn)=0.0000 v(xsu.mp)=0.0000 v(xsu.pw)=-0.8738 v(xsu.ws)=0.0000
.ic v(xsu.xn1)=-0.8738 v(xsu.xn2)=0.0000 v(xsu.xp1)=0.0000 v(xsu.xp2)=0.0000

.options method=gear maxstep=5e-09
.control
set wr_singlescale
set wr_vecnames
tran 5e-09 0.00033
wrdata flip.txt vout vout1 vout2 vout3 vss vstart w1 w2 w3 w4 xs1.vp xs1.vn xs1.x1 xs1.x2 xs2.vp xs2.vn xs2.x1 xs2.x2 xs3.vp xs3.vn xs3.x1 xs3.x2 xs4.vp xs4.vn xs4.x1 xs4.x2
wrdata flip_startup.txt xsu.xp1 xsu.xp2 xsu.xn1 xsu.xn2 xsu.ws xsu.pw xsu.mn xsu.mp gate34 swing
.endc
.end
