* run at ss, 1.8 V, -40 C
.include @HEADER@
.option seed=1 
.temp -40
.param vdd=1.8
.param vdrv=0.9
.include cells.spice
vss vss 0 0
.global dkb dkbb dkn dknb dkp dkpb dks dksb
* B with the clock, every key in antiphase: all ties open
bdkb dkb 0 v=0
bdkbb dkbb 0 v={vdd}
bdkp dkp 0 v={vdd}
bdkpb dkpb 0 v=0
bdkn dkn 0 v={vdd}
bdknb dknb 0 v=0
bdks dks 0 v={vdd}
bdksb dksb 0 v=0
vsq sq 0 pulse(0 1 0 1.5e-08 1.5e-08 4.85e-07 1e-06)
vswing_negative_unit swing_negative_unit 0 pwl(0u 0 0u 0 40u 1)
vidle_negative_unit idle_negative_unit 0 pwl(0u 1)
vswing_positive_unit swing_positive_unit 0 pwl(0u 0)
vidle_positive_unit idle_positive_unit 0 pwl(0u 0)
vswing_34 swing_34 0 pwl(0u 0 40u 0 190u 1)
vidle_34 idle_34 0 pwl(0u 0)
vswing_12 swing_12 0 pwl(0u 0 60u 0 210u 1)
vidle_12 idle_12 0 pwl(0u 0)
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
xsu vstart fpp fnp fpn fnn vss spot_cp_startup
xs1 vss vout1 vstart fp12 fn12 vss w1 vss spot_cp_stage
xs2 vout1 vout2 vss fp12 fn12 w1 w2 vss spot_cp_stage
xs3 vout2 vout3 vout1 fp34 fn34 w2 w3 vss w1 spot_cp_stage_bypass
xs4 vout3 vout vout2 fp34 fn34 w3 w4 vss w2 spot_cp_stage_bypass
cload vout 0 1e-11
.ic v(vout)=0 v(vout1)=0 v(vout2)=0 v(vout3)=0 v(vstart)=0 v(w1)=0
.ic v(w2)=0 v(w3)=0 v(w4)=0 v(xs1.vn)=0 v(xs1.vp)=0 v(xs1.x1)=0
.ic v(xs1.x2)=0 v(xs2.vn)=0 v(xs2.vp)=0 v(xs2.x1)=0 v(xs2.x2)=0 v(xs3.vn)=0
.ic v(xs3.vp)=0 v(xs3.x1)=0 v(xs3.x2)=0 v(xs4.vn)=0 v(xs4.vp)=0 v(xs4.x1)=0
.ic v(xs4.x2)=0 v(xsu.pw)=0 v(xsu.ws)=0 v(xsu.xn1)=0 v(xsu.xn2)=0 v(xsu.xp1)=0
.ic v(xsu.xp2)=0
.ic v(xs1.kb1)=0 v(xs1.kb2)=1.2 v(xs1.kp1)=1.2 v(xs1.kp2)=0 v(xs1.kn1)=1.2 v(xs1.kn2)=0
.ic v(xs1.gp)=0 v(xs1.gn)=0 v(xs1.gp1)=0 v(xs1.gp2)=0 v(xs1.gn1)=0 v(xs1.gn2)=0
.ic v(xs2.kb1)=0 v(xs2.kb2)=1.2 v(xs2.kp1)=1.2 v(xs2.kp2)=0 v(xs2.kn1)=1.2 v(xs2.kn2)=0
.ic v(xs2.gp)=0 v(xs2.gn)=0 v(xs2.gp1)=0 v(xs2.gp2)=0 v(xs2.gn1)=0 v(xs2.gn2)=0
.ic v(xs3.kb1)=0 v(xs3.kb2)=1.2 v(xs3.kp1)=1.2 v(xs3.kp2)=0 v(xs3.kn1)=1.2 v(xs3.kn2)=0
.ic v(xs3.gp)=0 v(xs3.gn)=0 v(xs3.gp1)=0 v(xs3.gp2)=0 v(xs3.gn1)=0 v(xs3.gn2)=0
.ic v(xs4.kb1)=0 v(xs4.kb2)=1.2 v(xs4.kp1)=1.2 v(xs4.kp2)=0 v(xs4.kn1)=1.2 v(xs4.kn2)=0
.ic v(xs4.gp)=0 v(xs4.gn)=0 v(xs4.gp1)=0 v(xs4.gp2)=0 v(xs4.gn1)=0 v(xs4.gn2)=0
.ic v(xsu.sb1)=0 v(xsu.sb2)=1.2 v(xsu.ss1)=1.2 v(xsu.ss2)=0 v(xsu.gs)=0 v(xsu.gs1)=0
.ic v(xsu.gs2)=0
.options method=gear maxstep=5e-09
.control
set wr_singlescale
set wr_vecnames
tran 5e-09 0.00036
wrdata discharge_chain.txt vout vout1 vout2 vout3 vss vstart w1 w2 w3 w4 xs1.vp xs1.vn xs1.x1 xs1.x2 xs2.vp xs2.vn xs2.x1 xs2.x2 xs3.vp xs3.vn xs3.x1 xs3.x2 xs4.vp xs4.vn xs4.x1 xs4.x2
wrdata discharge_startup.txt xsu.xp1 xsu.xp2 xsu.xn1 xsu.xn2 xsu.ws xsu.pw xsu.mn xsu.mp xsu.sb1 xsu.sb2 xsu.ss1 xsu.ss2 xsu.gs xsu.gs1 xsu.gs2
wrdata discharge_stage1.txt xs1.kb1 xs1.kb2 xs1.kp1 xs1.kp2 xs1.kn1 xs1.kn2 xs1.gp xs1.gn xs1.gp1 xs1.gp2 xs1.gn1 xs1.gn2
wrdata discharge_stage2.txt xs2.kb1 xs2.kb2 xs2.kp1 xs2.kp2 xs2.kn1 xs2.kn2 xs2.gp xs2.gn xs2.gp1 xs2.gp2 xs2.gn1 xs2.gn2
wrdata discharge_stage3.txt xs3.kb1 xs3.kb2 xs3.kp1 xs3.kp2 xs3.kn1 xs3.kn2 xs3.gp xs3.gn xs3.gp1 xs3.gp2 xs3.gn1 xs3.gn2
wrdata discharge_stage4.txt xs4.kb1 xs4.kb2 xs4.kp1 xs4.kp2 xs4.kn1 xs4.kn2 xs4.gp xs4.gn xs4.gp1 xs4.gp2 xs4.gn1 xs4.gn2
.endc
.param vdd=1.8
.param vdrv=0.9
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
