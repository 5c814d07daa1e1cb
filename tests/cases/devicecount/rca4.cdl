* four alternating slices of the library, bit 0 even
.SUBCKT rca4 A0 A1 A2 A3 B0 B1 B2 B3 CI S0 S1 S2 S3 CO VDD VSS VNW VPW
X0 A0 B0 CI S0 C1N VDD VSS VNW VPW sera_fa_even_1
X1 A1 B1 C1N S1 C2 VDD VSS VNW VPW sera_fa_odd_1
X2 A2 B2 C2 S2 C3N VDD VSS VNW VPW sera_fa_even_1
X3 A3 B3 C3N S3 CO VDD VSS VNW VPW sera_fa_odd_1
.ENDS
