* end cap vnw leakage
xcap vdd 0 vnw sera_endcap
vdd vdd 0 {vdd}
vnw vnw 0 {vdd}
.control
op
let i_vnw_na = -i(vnw) * 1e9
print i_vnw_na
.endc
.end
