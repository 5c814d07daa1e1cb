`timescale 1ns/1ps

module adder8_tb;
  localparam int RANDOM_VECTORS = 1000;
  localparam int MOST_VECTORS = 2000;

  logic clk = 1'b0;
  logic [7:0] a = '0;
  logic [7:0] b = '0;
  logic ci = 1'b0;
  wire [7:0] s;
  wire co;

  adder8 dut (.clk(clk), .a(a), .b(b), .ci(ci), .s(s), .co(co));

  real period_ns = 4.0;
  string test = "check";
  int unsigned seed = 1;

  logic [16:0] vectors [$];
  int errors = 0;
  int cycles = 0;

  // xorshift32, so that every simulator and every gate run sees the same vectors
  function automatic int unsigned next_random(ref int unsigned state);
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction

  function automatic void add(logic [7:0] x, logic [7:0] y, logic carry_in);
    vectors.push_back({carry_in, y, x});
  endfunction

  function automatic logic [8:0] sum_of(logic [16:0] vector);
    return 9'(vector[7:0]) + 9'(vector[15:8]) + 9'(vector[16]);
  endfunction

  // a carry started at ci or generated at bit start, then propagated over length bits and killed,
  // each followed by the same operands without the start so that the chain also discharges
  function automatic void add_chain(int start, int length);
    logic [7:0] propagate;
    logic [7:0] x;
    logic [7:0] y;
    propagate = 8'(((9'(1) << length) - 9'(1)) << (start + 1));
    x = propagate & 8'h55;
    y = propagate & 8'haa;
    if (start < 0) begin
      add(x, y, 1'b1);
      add(x, y, 1'b0);
    end else begin
      add(x | 8'(1 << start), y | 8'(1 << start), 1'b0);
      add(x | 8'(1 << start), y, 1'b0);
    end
  endfunction

  initial begin
    int unsigned state;
    void'($value$plusargs("period_ns=%f", period_ns));
    void'($value$plusargs("test=%s", test));
    void'($value$plusargs("seed=%d", seed));

    // full carry propagate, both ways and back
    add(8'hff, 8'h00, 1'b1);
    add(8'hff, 8'h00, 1'b0);
    add(8'h00, 8'hff, 1'b1);
    add(8'h00, 8'hff, 1'b0);
    add(8'hff, 8'h01, 1'b0);
    add(8'hfe, 8'h01, 1'b0);
    add(8'hff, 8'hff, 1'b1);
    add(8'h00, 8'h00, 1'b0);

    // every propagate length from ci and from each bit
    for (int length = 0; length <= 8; length++) add_chain(-1, length);
    for (int start = 0; start < 8; start++)
      for (int length = 0; length <= 7 - start; length++) add_chain(start, length);

    state = 32'h2545f491 ^ seed;
    for (int count = 0; count < RANDOM_VECTORS; count++) begin
      int unsigned word;
      word = next_random(state);
      add(word[7:0], word[15:8], word[16]);
    end

    forever #(period_ns / 2) clk = ~clk;
  end

  // operands change and results are judged at the falling edge; a result shows two rising edges after its operands
  always @(negedge clk) begin
    if (cycles >= 2) begin
      if ({co, s} !== sum_of(vectors[cycles - 2])) begin
        errors++;
        if (errors <= 10) $display("cycle %0d: {co, s} = %b, expected %b", cycles, {co, s}, sum_of(vectors[cycles - 2]));
      end
    end
    if (cycles < vectors.size()) {ci, b, a} <= vectors[cycles];
    if (cycles == vectors.size() + 1) begin
      if (test == "workload") $display("FIGURE cycles %0d", cycles + 1);
      if (errors == 0) $display("BENCH PASS");
      else $display("BENCH FAIL: %0d wrong results", errors);
      $finish;
    end
    cycles++;
  end

  initial begin
    #(period_ns * (MOST_VECTORS + 20));
    $display("BENCH FAIL: watchdog after %0d cycles", cycles);
    $finish;
  end
endmodule
