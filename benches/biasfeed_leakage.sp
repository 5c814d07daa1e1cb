* bias feed vpw and vnw leakage over the trim range
xfeed vdd 0 vnw vpw sera_biasfeed
vdd vdd 0 {vdd}
vnw vnw 0 {vdd}
vpw vpw 0 0
.control
dc vpw 0 0.3 0.05
let i_vpw_na = vecmax(abs(i(vpw))) * 1e9
let i_vnw_na = vecmax(abs(i(vnw))) * 1e9
print i_vpw_na i_vnw_na
.endc
.end
