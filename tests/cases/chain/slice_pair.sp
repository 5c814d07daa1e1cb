* an odd and an even slice between a driving even slice and a loading odd slice
.include chain_header.spice
.include chain_cells.spice
vchain vdd 0 {vdd}
vdriver driver 0 {vdd}
vin nin 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0 3.5n 0 3.53n {vdd})
xin c0 nin driver 0 sg13g2_inv_1

* A = 1 and B = 0 in every bit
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

x0 a0 b0 c0 s0 c1 vdd 0 vdd 0 sera_fa_even_1
x1 a1 b1 c1 s1 c2 vdd 0 vdd 0 sera_fa_odd_1
x2 a2 b2 c2 s2 c3 vdd 0 vdd 0 sera_fa_even_1
x3 a3 b3 c3 s3 c4 vdd 0 vdd 0 sera_fa_odd_1
cs0 s0 0 2f
cs1 s1 0 2f
cs2 s2 0 2f
cs3 s3 0 2f
cc4 c4 0 2f

.control
tran 10p 6.5n
let half = v(vdd)[0] / 2
* carry in rising, then falling
meas tran odd_rise trig v(c1) val=$&half fall=1 targ v(c2) val=$&half rise=1
meas tran even_fall trig v(c2) val=$&half rise=1 targ v(c3) val=$&half fall=1
meas tran odd_fall trig v(c1) val=$&half rise=1 targ v(c2) val=$&half fall=1
meas tran even_rise trig v(c2) val=$&half fall=1 targ v(c3) val=$&half rise=1
print odd_rise even_fall odd_fall even_rise
.endc
.end
