* one sg13g2_nor2_1 stage (B low) driven by one such stage and loaded by one
.include chain_header.spice
vchain vdd 0 {vdd}
vdriver driver 0 {vdd}
vin nin 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0 1.5n 0 1.53n {vdd})
xin n0 nin driver 0 sg13g2_inv_1
xdrive n1 n0 0 vdd 0 sg13g2_nor2_1
xstage n2 n1 0 vdd 0 sg13g2_nor2_1
xload n3 n2 0 vdd 0 sg13g2_nor2_1
.control
tran 5p 2.5n
let half = v(vdd)[0] / 2
meas tran stage_rise trig v(n1) val=$&half fall=1 targ v(n2) val=$&half rise=1
meas tran stage_fall trig v(n1) val=$&half rise=1 targ v(n2) val=$&half fall=1
print stage_rise stage_fall
.endc
.end
