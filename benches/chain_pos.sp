Pump chain, positive mode: four stages into 10 pF, ideal clocks and an ideal VSTART in place of the start-up cell

* stage swing of the starting state; beta of the schematic, the extracted cells sit a little lower
.param beta = 0.07
.param vstage = {vdrv/(1 + beta)}

* 30 cycles unloaded, then 100 nA drawn for 50 cycles; the control block repeats these times
vss vss 0 0
vstart vstart 0 {-vdrv}
vfp12 fp12 0 pulse(0 {vdrv} 0 15n 15n 485n 1u)
vfn12 fn12 0 pulse({vdrv} 0 0 15n 15n 485n 1u)
vfp34 fp34 0 pulse(0 {vdrv} 0 15n 15n 485n 1u)
vfn34 fn34 0 pulse({vdrv} 0 0 15n 15n 485n 1u)
iload vout 0 pwl(0 0 30u 0 30.01u 100n)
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
tran 10n 80u

meas tran ripple pp v(vout) from=78u to=80u
let ripple_mv = 1000*ripple
print ripple_mv

* last 9 cycles of each window, every chain and inner net, one file per window
set run = $curplot
set nets = ( vss vstart v1 v2 v3 vout w1 w2 w3 w4 fp12 fn12 fp34 fn34 )
set stages = ( xs1 xs2 xs3 xs4 )
set inner = ( vp vn x1 x2 )
set ends = ( 30u 80u )
set windows = ( unloaded loaded )
let window = 0
foreach stop $ends
  setplot $run
  let window = window + 1
  let lo = length(time) - floor(length(time)*mean(time ge $stop - 9u) + 0.5) - 1
  let hi = length(time) - floor(length(time)*mean(time gt $stop) + 0.5) - 1
  let cut_time = time[lo,hi]
  foreach net $nets
    let cut_$net = v($net)[lo,hi]
  end
  foreach stage $stages
    foreach node $inner
      let cut_{$stage}_$node = v({$stage}.$node)[lo,hi]
    end
  end
  set name = $windows[$&window]
  setplot new
  let time = {$run}.cut_time
  settype time time
  setscale time
  set written = ( )
  foreach net $nets
    let $net = {$run}.cut_$net
    set written = ( $written $net )
  end
  foreach stage $stages
    foreach node $inner
      let {$stage}.$node = {$run}.cut_{$stage}_$node
      set written = ( $written {$stage}.$node )
    end
  end
  wrdata steady_{$name}.txt $written
end
.endc
.end
