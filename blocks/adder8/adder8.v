// operands and result registered around the adder core; the registers load every cycle and need no reset
module adder8 (clk, a, b, ci, s, co);
  input clk;
  input [7:0] a;
  input [7:0] b;
  input ci;
  output [7:0] s;
  output co;

  reg [7:0] a_q;
  reg [7:0] b_q;
  reg ci_q;
  reg [7:0] s_q;
  reg co_q;
  wire [7:0] sum;
  wire carry;

  always @(posedge clk) begin
    a_q <= a;
    b_q <= b;
    ci_q <= ci;
    s_q <= sum;
    co_q <= carry;
  end

  adder8_core core (.a(a_q), .b(b_q), .ci(ci_q), .s(sum), .co(carry));

  assign s = s_q;
  assign co = co_q;
endmodule
