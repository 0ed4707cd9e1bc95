Common-centroid pairs: input offset Vga - Vgb, each side diode-connected at 10 uA

* nfet pairs, common source at ground
vdd vdd 0 {vdd}
ian1 vdd gan1 10u
ibn1 vdd gbn1 10u
xn1 gan1 gbn1 gan1 gbn1 0 0 vdd spot_ccpair_nfet01v8_w2p00_l1p00_f4_abba_d1
ian2 vdd gan2 10u
ibn2 vdd gbn2 10u
xn2 gan2 gbn2 gan2 gbn2 0 0 vdd spot_ccpair_nfet01v8_w2p00_l1p00_f4_2d_d1

* the nfet ABBA pair again at 40 uA a side, in strong inversion, for the comparison with
* the Pelgrom hand value
ian3 vdd gan3 40u
ibn3 vdd gbn3 40u
xn3 gan3 gbn3 gan3 gbn3 0 0 vdd spot_ccpair_nfet01v8_w2p00_l1p00_f4_abba_d1

* pfet pairs, common source at vdd
iap1 gap1 0 10u
ibp1 gbp1 0 10u
xp1 gap1 gbp1 gap1 gbp1 vdd vdd spot_ccpair_pfet01v8_w2p00_l1p00_f4_abba_d1
iap2 gap2 0 10u
ibp2 gbp2 0 10u
xp2 gap2 gbp2 gap2 gbp2 vdd vdd spot_ccpair_pfet01v8_w2p00_l1p00_f4_2d_d1

.control
op
let offset_n_abba = 1000 * (v(gan1) - v(gbn1))
let offset_n_2d = 1000 * (v(gan2) - v(gbn2))
let offset_n_abba_40u = 1000 * (v(gan3) - v(gbn3))
let offset_p_abba = 1000 * (v(gap1) - v(gbp1))
let offset_p_2d = 1000 * (v(gap2) - v(gbp2))
let vgs_n = v(gan1)
let vsg_p = {vdd} - v(gap1)
print offset_n_abba offset_n_2d offset_n_abba_40u offset_p_abba offset_p_2d vgs_n vsg_p
.endc
.end
