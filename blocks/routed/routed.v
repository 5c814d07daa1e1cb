module sera_routed (a, b, ci, s, co, ma, mb, mci, ms, mco, m2a, m2b, m2ci, m2s, m2co, ha, hb, hs, hco, ia, iy,
  mta, mtb, mtci, mts, mtco, VDD, VSS, VNW, VPW);
  input [7:0] a;
  input [7:0] b;
  input ci;
  output [7:0] s;
  output co;
  input [3:0] ma;
  input [3:0] mb;
  input mci;
  output [3:0] ms;
  output mco;
  input m2a;
  input m2b;
  input m2ci;
  output m2s;
  output m2co;
  input ha;
  input hb;
  output hs;
  output hco;
  input ia;
  output iy;
  input mta;
  input mtb;
  input mtci;
  output mts;
  output mtco;
  inout VDD;
  inout VSS;
  inout VNW;
  inout VPW;

  // 8-bit adder of alternating slices: even bits pass CON, odd bits CO
  wire [6:0] c;

  sera_fa_even_1 add0 (.A(a[0]), .B(b[0]), .CI(ci), .S(s[0]), .CON(c[0]), .VDD(VDD), .VSS(VSS), .VNW(VNW), .VPW(VPW));
  sera_fa_odd_1 add1 (.A(a[1]), .B(b[1]), .CIN(c[0]), .S(s[1]), .CO(c[1]), .VDD(VDD), .VSS(VSS), .VNW(VNW), .VPW(VPW));
  sera_fa_even_1 add2 (.A(a[2]), .B(b[2]), .CI(c[1]), .S(s[2]), .CON(c[2]), .VDD(VDD), .VSS(VSS), .VNW(VNW), .VPW(VPW));
  sera_fa_odd_1 add3 (.A(a[3]), .B(b[3]), .CIN(c[2]), .S(s[3]), .CO(c[3]), .VDD(VDD), .VSS(VSS), .VNW(VNW), .VPW(VPW));
  sera_fa_even_1 add4 (.A(a[4]), .B(b[4]), .CI(c[3]), .S(s[4]), .CON(c[4]), .VDD(VDD), .VSS(VSS), .VNW(VNW), .VPW(VPW));
  sera_fa_odd_1 add5 (.A(a[5]), .B(b[5]), .CIN(c[4]), .S(s[5]), .CO(c[5]), .VDD(VDD), .VSS(VSS), .VNW(VNW), .VPW(VPW));
  sera_fa_even_1 add6 (.A(a[6]), .B(b[6]), .CI(c[5]), .S(s[6]), .CON(c[6]), .VDD(VDD), .VSS(VSS), .VNW(VNW), .VPW(VPW));
  sera_fa_odd_1 add7 (.A(a[7]), .B(b[7]), .CIN(c[6]), .S(s[7]), .CO(co), .VDD(VDD), .VSS(VSS), .VNW(VNW), .VPW(VPW));

  // 4-bit chain of mirror slices
  wire [2:0] mc;

  sera_fa_mirror_1 mirror0 (.A(ma[0]), .B(mb[0]), .CI(mci), .S(ms[0]), .CO(mc[0]), .VDD(VDD), .VSS(VSS), .VNW(VNW), .VPW(VPW));
  sera_fa_mirror_1 mirror1 (.A(ma[1]), .B(mb[1]), .CI(mc[0]), .S(ms[1]), .CO(mc[1]), .VDD(VDD), .VSS(VSS), .VNW(VNW), .VPW(VPW));
  sera_fa_mirror_1 mirror2 (.A(ma[2]), .B(mb[2]), .CI(mc[1]), .S(ms[2]), .CO(mc[2]), .VDD(VDD), .VSS(VSS), .VNW(VNW), .VPW(VPW));
  sera_fa_mirror_1 mirror3 (.A(ma[3]), .B(mb[3]), .CI(mc[2]), .S(ms[3]), .CO(mco), .VDD(VDD), .VSS(VSS), .VNW(VNW), .VPW(VPW));

  // one of each other row cell
  sera_fa_mirror_2 mirror_drive2 (.A(m2a), .B(m2b), .CI(m2ci), .S(m2s), .CO(m2co), .VDD(VDD), .VSS(VSS), .VNW(VNW), .VPW(VPW));
  sera_ha_1 half (.A(ha), .B(hb), .S(hs), .CO(hco), .VDD(VDD), .VSS(VSS), .VNW(VNW), .VPW(VPW));
  sera_inv_1 inverter (.A(ia), .Y(iy), .VDD(VDD), .VSS(VSS), .VNW(VNW), .VPW(VPW));
  sera_fa_minterm_1 minterm (.A(mta), .B(mtb), .CI(mtci), .S(mts), .CO(mtco), .VDD(VDD), .VSS(VSS), .VNW(VNW), .VPW(VPW));

  // one spacer of each width, fixed in place by flow.tcl
  sera_spacer_1 spacer1 (.VDD(VDD), .VSS(VSS), .VNW(VNW));
  sera_spacer_2 spacer2 (.VDD(VDD), .VSS(VSS), .VNW(VNW));
  sera_spacer_4 spacer4 (.VDD(VDD), .VSS(VSS), .VNW(VNW));

  // bias feed of the fed row, fixed in place by flow.tcl
  sera_biasfeed biasfeed (.VDD(VDD), .VSS(VSS), .VNW(VNW), .VPW(VPW));
endmodule

