Matched mirrors: ratio error Iout/(k Iin) - 1 at 0.5 uA per reference finger

* nfet mirrors, output held at 0.9 V
vdd vdd 0 {vdd}
in1 vdd inn1 2u
xn1 inn1 outn1 0 0 vdd spot_mirror_nfet01v8_w1p00_l2p00_ref4_out4_d1
von1 outn1 0 0.9
in4 vdd inn4 1u
xn4 inn4 outn4 0 0 vdd spot_mirror_nfet01v8_w1p00_l2p00_ref2_out8_d1
von4 outn4 0 0.9

* pfet mirrors, output held at vdd - 0.9 V
ip1 inp1 0 2u
xp1 inp1 outp1 vdd vdd spot_mirror_pfet01v8_w1p00_l2p00_ref4_out4_d1
vop1 outp1 0 {vdd - 0.9}
ip4 inp4 0 1u
xp4 inp4 outp4 vdd vdd spot_mirror_pfet01v8_w1p00_l2p00_ref2_out8_d1
vop4 outp4 0 {vdd - 0.9}

.control
op
let ratio_error_n1 = 100 * (-i(von1) / 2u - 1)
let ratio_error_n4 = 100 * (-i(von4) / (4 * 1u) - 1)
let ratio_error_p1 = 100 * (i(vop1) / 2u - 1)
let ratio_error_p4 = 100 * (i(vop4) / (4 * 1u) - 1)
let vgs_n4 = v(inn4)
let vsg_p4 = {vdd} - v(inp4)
print ratio_error_n1 ratio_error_n4 ratio_error_p1 ratio_error_p4 vgs_n4 vsg_p4
.endc
.end
