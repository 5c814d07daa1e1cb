// sera_rca8 as a hard macro; its supply and bias pins are joined by the flow (blocks/adder8/supplies.tcl)
module adder8_core (a, b, ci, s, co);
  input [7:0] a;
  input [7:0] b;
  input ci;
  output [7:0] s;
  output co;

  sera_rca8 array (.A(a), .B(b), .CI(ci), .S(s), .CO(co));
endmodule
