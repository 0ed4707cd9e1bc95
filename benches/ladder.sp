Ladder: end-to-end and tap resistance of the 10 MOhm res_xhigh_po ladder

* whole ladder from a to b
va a 0 {vdd}
xend a 0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 0
+ spot_xhpo_ladder_w0p35_l67p82_s20

* end a to tap t5, the rest of the ladder left open
vt ta 0 {vdd}
xtap ta tb u1 u2 u3 u4 0 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 0
+ spot_xhpo_ladder_w0p35_l67p82_s20

.control
op
let r_end = v(a) / -i(va) / 1e6
let r_tap5 = v(ta) / -i(vt) / 1e6
print r_end r_tap5
.endc
.end
