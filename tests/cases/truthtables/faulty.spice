* adders with one fault each: the mirror's sum ignores its carry in, the half adder's carry sits between the rails
.subckt sera_fa_mirror_1 A B CI S CO VDD VSS VNW VPW
bs S VSS v = v(VDD) * (u(v(A) - v(VDD)/2) + u(v(B) - v(VDD)/2) - 2 * u(v(A) - v(VDD)/2) * u(v(B) - v(VDD)/2))
bc CO VSS v = v(VDD) * (u(v(A) - v(VDD)/2) * u(v(B) - v(VDD)/2) + u(v(A) - v(VDD)/2) * u(v(CI) - v(VDD)/2) + u(v(B) - v(VDD)/2) * u(v(CI) - v(VDD)/2) - 2 * u(v(A) - v(VDD)/2) * u(v(B) - v(VDD)/2) * u(v(CI) - v(VDD)/2))
.ends
.subckt sera_ha_1 A B S CO VDD VSS VNW VPW
bs S VSS v = v(VDD) * (u(v(A) - v(VDD)/2) + u(v(B) - v(VDD)/2) - 2 * u(v(A) - v(VDD)/2) * u(v(B) - v(VDD)/2))
bc CO VSS v = v(VDD) * (0.5 + 0.5 * u(v(A) - v(VDD)/2) * u(v(B) - v(VDD)/2))
.ends
