* port lists of the even and odd slices, for the trim bench's port reader
.subckt sera_fa_even_1 A B CI S CON VDD VSS VNW VPW
.ends sera_fa_even_1
.subckt sera_fa_odd_1 A B CIN S CO VDD VSS VNW VPW
.ends sera_fa_odd_1
