Pump chain, positive mode: four stages into 10 pF, ideal clocks and an ideal VSTART in place of the start-up cell

* stage swing of the starting state; beta of the schematic, the extracted cells sit a little lower
.param beta = 0.07
.param vstage = {vdrv/(1 + beta)}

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
xs1 vss v1 vstart fp12 fn12 vss w1 vss spot_cp_stage
xs2 v1 v2 vss fp12 fn12 w1 w2 vss spot_cp_stage
xs3 v2 v3 v1 fp34 fn34 w2 w3 vss w1 spot_cp_stage_bypass
xs4 v3 vout v2 fp34 fn34 w3 w4 vss w2 spot_cp_stage_bypass

* predicted steady state; fp starts low, so x1 sits at vn and x2 at vp
.ic v(v1)={vstage} v(v2)={2*vstage} v(v3)={3*vstage} v(vout)={4*vstage}
.ic v(w1)={vstage} v(w2)={2*vstage} v(w3)={3*vstage} v(w4)={4*vstage}
.ic v(xs1.vp)={vstage} v(xs1.vn)=0 v(xs1.x1)=0 v(xs1.x2)={vstage}
.ic v(xs2.vp)={2*vstage} v(xs2.vn)={vstage} v(xs2.x1)={vstage} v(xs2.x2)={2*vstage}
.ic v(xs3.vp)={3*vstage} v(xs3.vn)={2*vstage} v(xs3.x1)={2*vstage} v(xs3.x2)={3*vstage}
.ic v(xs4.vp)={4*vstage} v(xs4.vn)={3*vstage} v(xs4.x1)={3*vstage} v(xs4.x2)={4*vstage}

.control
set wr_singlescale
set wr_vecnames
tran 10n 160u

meas tran ripple pp v(vout) from=158u to=160u
let ripple_mv = 1000*ripple
print ripple_mv

set nets = ( vss vstart v1 v2 v3 vout w1 w2 w3 w4 fp12 fn12 fp34 fn34 )
set stages = ( xs1 xs2 xs3 xs4 )
set inner = ( vp vn x1 x2 )
set ends = ( 100u 160u )
set windows = ( unloaded loaded )
.endc
.include $ROOT/benches/steady_windows.inc
.end
