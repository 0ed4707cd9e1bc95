MIM arrays: capacitance from the AC current at 1 MHz

* The driven top plate sees 1 V AC; the bottom plate and every other top plate are AC ground,
* so a figure holds the group's units and all wiring capacitance of its top plate.
vu tu 0 dc 0 ac 1
xu tu 0 spot_mim_array_w22p195_l22p195_r1c1_g0

vp0 p0 0 dc 0 ac 1
xp0 p0 0 0 spot_mim_array_w22p195_l22p195_r2c2_g0110
vp1 p1 0 dc 0 ac 1
xp1 0 p1 0 spot_mim_array_w22p195_l22p195_r2c2_g0110

.control
ac lin 1 1e6 1e6
let c_unit = -imag(i(vu)) / (2 * pi * 1e6) * 1e12
let c_pair_t0 = -imag(i(vp0)) / (2 * pi * 1e6) * 1e12
let c_pair_t1 = -imag(i(vp1)) / (2 * pi * 1e6) * 1e12
print c_unit c_pair_t0 c_pair_t1
.endc
.end
