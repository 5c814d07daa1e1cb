* behavioural adders with the ports of the study's cells; the supply sets the levels and the threshold
.subckt sera_fa_mirror_1 A B CI S CO VDD VSS VNW VPW
bs S VSS v = v(VDD) * (u(v(A) - v(VDD)/2) + u(v(B) - v(VDD)/2) + u(v(CI) - v(VDD)/2) - 2 * (u(v(A) - v(VDD)/2) * u(v(B) - v(VDD)/2) + u(v(A) - v(VDD)/2) * u(v(CI) - v(VDD)/2) + u(v(B) - v(VDD)/2) * u(v(CI) - v(VDD)/2)) + 4 * u(v(A) - v(VDD)/2) * u(v(B) - v(VDD)/2) * u(v(CI) - v(VDD)/2))
bc CO VSS v = v(VDD) * (u(v(A) - v(VDD)/2) * u(v(B) - v(VDD)/2) + u(v(A) - v(VDD)/2) * u(v(CI) - v(VDD)/2) + u(v(B) - v(VDD)/2) * u(v(CI) - v(VDD)/2) - 2 * u(v(A) - v(VDD)/2) * u(v(B) - v(VDD)/2) * u(v(CI) - v(VDD)/2))
.ends
.subckt sera_fa_even_1 A B CI S CON VDD VSS VNW VPW
x1 A B CI S CO VDD VSS VNW VPW sera_fa_mirror_1
bn CON VSS v = v(VDD) - v(CO)
.ends
.subckt sera_fa_odd_1 A B CIN S CO VDD VSS VNW VPW
bn CI VSS v = v(VDD) - v(CIN)
x1 A B CI S CO VDD VSS VNW VPW sera_fa_mirror_1
.ends
.subckt sera_ha_1 A B S CO VDD VSS VNW VPW
bs S VSS v = v(VDD) * (u(v(A) - v(VDD)/2) + u(v(B) - v(VDD)/2) - 2 * u(v(A) - v(VDD)/2) * u(v(B) - v(VDD)/2))
bc CO VSS v = v(VDD) * u(v(A) - v(VDD)/2) * u(v(B) - v(VDD)/2)
.ends
