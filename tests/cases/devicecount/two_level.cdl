* two slice kinds, a pair of them and a top cell of two pairs
.SUBCKT slice_a A Y VDD VSS
MN1 n1 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2 m=1
MP1 n1 A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
MN2 Y n1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ENDS
.SUBCKT slice_b A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=1.0u
+ l=0.13u
.ENDS
.SUBCKT pair A Y VDD VSS
X1 A mid VDD VSS slice_a
X2 mid Y VDD VSS slice_b
.ENDS
.SUBCKT top A Y VDD VSS
Xfirst A link VDD VSS pair
Xsecond link Y VDD VSS pair
.ENDS
