Pump chain, negative mode: stages 1 and 2 pump, 3 and 4 bypassed, into 10 pF, ideal clocks and an ideal VSTART in place of the start-up cell

* supplies; the start-up cell is not built yet, so VSTART is an ideal source
vss vss 0 0
vstart vstart 0 {vdrv}

* clocks at 1 MHz with 15 ns edges, those of stages 3 and 4 stopped low
vfp12 fp12 0 pulse(0 {vdrv} 0 15n 15n 485n 1u)
vfn12 fn12 0 pulse({vdrv} 0 0 15n 15n 485n 1u)
vfp34 fp34 0 0
vfn34 fn34 0 0

* 80 cycles with no load; the control block repeats the time
cload vout 0 10p

* chain: vin, vout, vpol, fp, fn, wprev, w, VSS, bgate
xs1 vss vout1 vstart fp12 fn12 vss w1 vss spot_cp_stage
xs2 vout1 vout2 vss fp12 fn12 w1 w2 vss spot_cp_stage
xs3 vout2 vout3 vout1 fp34 fn34 w2 w3 vss w1 spot_cp_stage_bypass
xs4 vout3 vout vout2 fp34 fn34 w3 w4 vss w2 spot_cp_stage_bypass

* The chain starts from the predicted state at half the swing (VDRV = 0.45 V, beta = 0.07, the
* levels of spotbiaslib.sizing.chain.ic_lines) and must pump itself down. Started at its final
* level, an unloaded chain whose clocks stop holds it and passes every row. fp starts low, so x1
* sits at vn and x2 at vp. The stage 4 p-well starts at 0 V instead of vin4, where the stage 4
* clocks left it, so that the window shows Mv pulling it down.
.ic v(vout1)=-0.4206 v(w1)=0.0000 v(xs1.vp)=0.0000 v(xs1.vn)=-0.4206 v(xs1.x1)=-0.4206 v(xs1.x2)=0.0000
.ic v(vout2)=-0.8411 v(w2)=0.0000 v(xs2.vp)=-0.4206 v(xs2.vn)=-0.8411 v(xs2.x1)=-0.8411 v(xs2.x2)=-0.4206
.ic v(vout3)=-0.8411 v(w3)=0.0000 v(xs3.vp)=-0.8411 v(xs3.vn)=-0.8411 v(xs3.x1)=-0.8411 v(xs3.x2)=-0.8411
.ic v(w4)=0.0000 v(xs4.vp)=-0.8411 v(xs4.vn)=0 v(xs4.x1)=-0.8411 v(xs4.x2)=-0.8411 v(vout)=-0.8411

.control
set wr_singlescale
set wr_vecnames
tran 10n 80u

set nets = ( vss vstart vout1 vout2 vout3 vout w1 w2 w3 w4 fp12 fn12 fp34 fn34 )
set stages = ( xs1 xs2 xs3 xs4 )
set inner = ( vp vn x1 x2 )
set ends = ( 80u )
set windows = ( unloaded )
.endc
.include $ROOT/benches/steady_windows.inc
.end
