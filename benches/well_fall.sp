Pump stage 1 in negative mode: fall of its well w1 from a positive start

* Stage 1 of the chain, steered negative by an ideal VSTART at +vdrv. The 10 pF load stands in
* for the rest of the chain and starts at the predicted level, as do the inner nodes. w starts at
* the positive level that it keeps after a flip to negative.
.param beta = 0.1
.param vstage = {vdrv/(1 + beta)}
.param wstart = 0.82

vstart vpol 0 {vdrv}
vfp fp 0 pulse({vdrv} 0 0.49u 10n 10n 0.49u 1u)
vfn fn 0 pulse(0 {vdrv} 0.49u 10n 10n 0.49u 1u)
xs1 0 vout vpol fp fn 0 w 0 spot_cp_stage
cload vout 0 10p

* w1 also feeds the wprev of stage 2 and the bgate of stage 3. The island's junction to the
* substrate is only in an extracted netlist, so this stand-in is counted twice there.
cwell w 0 0.3p

.ic v(w)={wstart} v(vout)={-vstage} v(xs1.vp)=0 v(xs1.vn)={-vstage} v(xs1.x1)=0 v(xs1.x2)={-vstage}

.control
set num_threads=1
tran 5n 30u
wrdata well_fall.dat v(w)
.endc
.end
