* two fingers of one device as magic writes them, and two devices of one gate in series
.subckt fingers A B Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=0.13u
X1 VSS A Y VSS sg13_lv_nmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=0.13u
X2 Y B n1 VDD sg13_lv_pmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=0.13u
X3 n1 B VDD VDD sg13_lv_pmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=0.13u
C0 Y VSS 1.0e-15
Rfloat0 untied_substrate 0 1e15
.ends fingers
