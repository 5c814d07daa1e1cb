* even slice S delay against the load on its carry output
xlight a b ci s_light con_light vdd 0 vdd 0 sera_fa_even_1
xheavy a b ci s_heavy con_heavy vdd 0 vdd 0 sera_fa_even_1
vdd vdd 0 {vdd}
vb b 0 {vdd}
vci ci 0 0
va a 0 pulse(0 {vdd} 100p 20p 20p 3n 6n)
cs_light s_light 0 1f
ccon_light con_light 0 1f
cs_heavy s_heavy 0 1f
ccon_heavy con_heavy 0 100f
.tran 1p 3n
.control
run
let half = v(vdd)[0] / 2
meas tran light trig v(a) val=$&half rise=1 targ v(s_light) val=$&half fall=1
meas tran heavy trig v(a) val=$&half rise=1 targ v(s_heavy) val=$&half fall=1
let s_delay_light_ps = light * 1e12
let s_delay_heavy_ps = heavy * 1e12
let s_delay_added_ps = (heavy - light) * 1e12
print s_delay_light_ps s_delay_heavy_ps s_delay_added_ps
.endc
.end
