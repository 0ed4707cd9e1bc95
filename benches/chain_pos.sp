Pump chain, positive mode: four stages into 10 pF, ideal clocks and an ideal VSTART in place of the start-up cell

* supplies; the start-up cell is not built yet, so VSTART is an ideal source
vss vss 0 0
vstart vstart 0 {-vdrv}

* clocks at 1 MHz with 15 ns edges
vfp12 fp12 0 pulse(0 {vdrv} 0 15n 15n 485n 1u)
vfn12 fn12 0 pulse({vdrv} 0 0 15n 15n 485n 1u)
vfp34 fp34 0 pulse(0 {vdrv} 0 15n 15n 485n 1u)
vfn34 fn34 0 pulse({vdrv} 0 0 15n 15n 485n 1u)

* load: 100 cycles unloaded, then 100 nA for 60 cycles; the control block repeats these times
iload vout 0 pwl(0 0 100u 0 100.01u 100n)
cload vout 0 10p

* chain: vin, vout, vpol, fp, fn, wprev, w, VSS, bgate
xs1 vss vout1 vstart fp12 fn12 vss w1 vss spot_cp_stage
xs2 vout1 vout2 vss fp12 fn12 w1 w2 vss spot_cp_stage
xs3 vout2 vout3 vout1 fp34 fn34 w2 w3 vss w1 spot_cp_stage_bypass
xs4 vout3 vout vout2 fp34 fn34 w3 w4 vss w2 spot_cp_stage_bypass

* The chain starts from the predicted state at three quarters of the swing (VDRV = 0.675 V,
* beta = 0.07, the levels of spotbiaslib.sizing.chain.ic_lines) and must pump itself up. An
* unloaded output started at its final level holds it with no stage working, so a chain that
* cannot reach its level would pass. fp starts low, so x1 sits at vn and x2 at vp.
.ic v(vout1)=0.6308 v(w1)=0.6308 v(xs1.vp)=0.6308 v(xs1.vn)=0.0000 v(xs1.x1)=0.0000 v(xs1.x2)=0.6308
.ic v(vout2)=1.2617 v(w2)=1.2617 v(xs2.vp)=1.2617 v(xs2.vn)=0.6308 v(xs2.x1)=0.6308 v(xs2.x2)=1.2617
.ic v(vout3)=1.8925 v(w3)=1.8925 v(xs3.vp)=1.8925 v(xs3.vn)=1.2617 v(xs3.x1)=1.2617 v(xs3.x2)=1.8925
.ic v(w4)=2.5234 v(xs4.vp)=2.5234 v(xs4.vn)=1.8925 v(xs4.x1)=1.8925 v(xs4.x2)=2.5234 v(vout)=2.5234

.control
set wr_singlescale
set wr_vecnames
tran 10n 160u

meas tran ripple pp v(vout) from=158u to=160u
let ripple_mv = 1000*ripple
print ripple_mv

set nets = ( vss vstart vout1 vout2 vout3 vout w1 w2 w3 w4 fp12 fn12 fp34 fn34 )
set stages = ( xs1 xs2 xs3 xs4 )
set inner = ( vp vn x1 x2 )
set ends = ( 100u 160u )
set windows = ( unloaded loaded )
.endc
.include $ROOT/benches/steady_windows.inc
.end
