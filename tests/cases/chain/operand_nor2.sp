* b0 to S0 through one sg13g2_nor2_1 with its other input low, b0 driven and loaded as in the bench's operand run
.include chain_header.spice
vchain vdd 0 {vdd}
vdriver driver 0 {vdd}
vin nin 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0 3.5n 0 3.53n {vdd})
xin b0 nin driver 0 sg13g2_inv_1
xsum s0 b0 0 vdd 0 sg13g2_nor2_1
xfirst n0 b0 vdd 0 sg13g2_inv_1
xsecond c1 n0 vdd 0 sg13g2_inv_1
cs0 s0 0 2f
cc1 c1 0 2f
.control
tran 2p 6.5n
let half = v(vdd)[0] / 2
meas tran operand_rise trig v(b0) val=$&half rise=1 targ v(s0) val=$&half fall=1
meas tran operand_fall trig v(b0) val=$&half fall=1 targ v(s0) val=$&half rise=1
print operand_rise operand_fall
.endc
.end
