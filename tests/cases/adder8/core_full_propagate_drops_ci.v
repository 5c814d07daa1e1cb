module adder8_core (a, b, ci, s, co);
  input [7:0] a;
  input [7:0] b;
  input ci;
  output [7:0] s;
  output co;

  // wrong only where the carry in would ripple through all eight bits
  assign {co, s} = (a ^ b) == 8'hff ? 9'(a) + 9'(b) : 9'(a) + 9'(b) + 9'(ci);
endmodule
