module adder8_core (a, b, ci, s, co);
  input [7:0] a;
  input [7:0] b;
  input ci;
  output [7:0] s;
  output co;

  assign {co, s} = a + b + ci;
endmodule
