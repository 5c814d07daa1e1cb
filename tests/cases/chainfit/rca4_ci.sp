* sera_rca4 carry in rising at 0.5 ns and falling at 2.3 ns, with A = 1111 and B = 0000, timed by .meas
.include chain_header.spice
.include chain_cells.spice
varray vdd 0 {vdd}
vwell vnw 0 {vdd}
vdriver driver 0 {vdd}
vci nci 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0 2.3n 0 2.33n {vdd})
xci ci nci driver 0 sg13g2_inv_1
va na 0 0
vb nb 0 {vdd}
xa0 a0 na driver 0 sg13g2_inv_1
xa1 a1 na driver 0 sg13g2_inv_1
xa2 a2 na driver 0 sg13g2_inv_1
xa3 a3 na driver 0 sg13g2_inv_1
xb0 b0 nb driver 0 sg13g2_inv_1
xb1 b1 nb driver 0 sg13g2_inv_1
xb2 b2 nb driver 0 sg13g2_inv_1
xb3 b3 nb driver 0 sg13g2_inv_1

xarray a0 a1 a2 a3 b0 b1 b2 b3 ci s0 s1 s2 s3 co vdd 0 vnw 0 0 0 0 sera_rca4
cs0 s0 0 2f
cs1 s1 0 2f
cs2 s2 0 2f
cs3 s3 0 2f
cco co 0 2f

.control
tran 1p 4.1n 0 1p
let half = v(vdd)[0] / 2
* s3 falls as the carry in rises, and rises as it falls
meas tran ci_rise trig v(ci) val=$&half rise=1 targ v(s3) val=$&half fall=1
meas tran ci_fall trig v(ci) val=$&half fall=1 targ v(s3) val=$&half rise=1
print ci_rise ci_fall
.endc
.end
