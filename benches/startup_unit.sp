Start-up cell alone with VPOL toggled: the positive unit from cold, a flip to the negative unit, and back

* VPOL low first: the positive unit ramps up from cold while the parked negative unit's plates
* rise to VDRV under its clamps. VPOL high at 100 us, low again at 200 us. Each flip ramps the
* running unit down over 40 us, swaps the units and ramps the other up over 40 us.
vss vss 0 0
vsq sq 0 pulse(0 1 0 15n 15n 485n 1u)
venvp envp 0 pwl(0 0 40u 1 55u 1 95u 0 200u 0 240u 1)
venvn envn 0 pwl(0 0 95u 0 135u 1 155u 1 195u 0)
vpark park 0 pwl(0 0 40u 0 60u 1)

* plates through the driver's output resistance; each unit idles on the side of its VSS rail,
* so the positive unit swings up from 0 and the negative unit down from VDRV
bfpp fpp_drive 0 v={vdrv}*v(envp)*v(sq)
bfnp fnp_drive 0 v={vdrv}*v(envp)*(1-v(sq))
bfpn fpn_drive 0 v={vdrv}*(v(park)-v(envn)*(1-v(sq)))
bfnn fnn_drive 0 v={vdrv}*(v(park)-v(envn)*v(sq))
rfpp fpp_drive fpp 1k
rfnp fnp_drive fnp 1k
rfpn fpn_drive fpn 1k
rfnn fnn_drive fnn 1k

* the vpol gates of stage 1
xsu vstart fpp fnp fpn fnn vss spot_cp_startup
cvpol vstart 0 20f

.options method=gear maxstep=5n
.control
set wr_singlescale
set wr_vecnames
tran 5n 300u

* every x node against each well it sits in, forward positive; both p-wells are pw
let xp1_pwell = v(xsu.pw) - v(xsu.xp1)
let xp2_pwell = v(xsu.pw) - v(xsu.xp2)
let xp1_nwell = v(xsu.xp1) - v(xsu.ws)
let xp2_nwell = v(xsu.xp2) - v(xsu.ws)
let xn1_pwell = v(xsu.pw) - v(xsu.xn1)
let xn2_pwell = v(xsu.pw) - v(xsu.xn2)
let xn1_nwell = v(xsu.xn1) - v(xsu.ws)
let xn2_nwell = v(xsu.xn2) - v(xsu.ws)
let x_forward = xp1_pwell
foreach node xp1_pwell xp2_pwell xp1_nwell xp2_nwell xn1_pwell xn2_pwell xn1_nwell xn2_nwell
  meas tran cold_$node max $node from=0 to=100u
  meas tran to_neg_$node max $node from=100u to=200u
  meas tran to_pos_$node max $node from=200u to=300u
  let x_forward = (x_forward + $node + abs(x_forward - $node)) / 2
end

* the largest of them over the whole run
meas tran max_x_forward_v max x_forward from=0 to=300u
meas tran vstart_neg avg v(vstart) from=150u to=155u
meas tran vstart_pos avg v(vstart) from=295u to=300u
wrdata startup_unit.txt vstart vss xsu.xp1 xsu.xp2 xsu.xn1 xsu.xn2 xsu.ws xsu.pw xsu.mn xsu.mp
.endc
.end
