* spacer vnw leakage
x1 vdd 0 vnw1 sera_spacer_1
x2 vdd 0 vnw2 sera_spacer_2
x4 vdd 0 vnw4 sera_spacer_4
vdd vdd 0 {vdd}
vnw1 vnw1 0 {vdd}
vnw2 vnw2 0 {vdd}
vnw4 vnw4 0 {vdd}
.control
op
let i_vnw1_na = -i(vnw1) * 1e9
let i_vnw2_na = -i(vnw2) * 1e9
let i_vnw4_na = -i(vnw4) * 1e9
print i_vnw1_na i_vnw2_na i_vnw4_na
.endc
.end
