// one registered full-adder bit in kit cells, laid out as the flow writes its final netlist
module adder1 (a,
    b,
    ci,
    clk,
    co,
    s);
 input [0:0] a;
 input [0:0] b;
 input ci;
 input clk;
 output co;
 output [0:0] s;

 wire net1;
 wire net2;
 wire net3;
 wire \a_q[0] ;
 wire \b_q[0] ;
 wire ci_q;
 wire p;
 wire p_b;
 wire g_n;
 wire t_n;
 wire \sum[0] ;
 wire carry;
 wire \s_q[0] ;
 wire co_q;
 wire co_net;
 wire clknet;
 wire tie0;
 wire tie1;
 wire tie2;
 wire tie3;
 wire tie4;
 wire spare;

 sg13g2_buf_4 clkbuf_0_clk (.A(clk),
    .X(clknet));
 sg13g2_inv_1 clkload0 (.A(clknet));
 sg13g2_buf_1 input1 (.A(a[0]),
    .X(net1));
 sg13g2_buf_1 input2 (.A(b[0]),
    .X(net2));
 sg13g2_buf_1 input3 (.A(ci),
    .X(net3));
 sg13g2_dfrbpq_1 \a_q[0]$_DFF_P_  (.CLK(clknet),
    .D(net1),
    .Q(\a_q[0] ),
    .RESET_B(tie0));
 sg13g2_dfrbpq_1 \b_q[0]$_DFF_P_  (.CLK(clknet),
    .D(net2),
    .Q(\b_q[0] ),
    .RESET_B(tie1));
 sg13g2_dfrbpq_1 ci_q$_DFF_P_ (.CLK(clknet),
    .D(net3),
    .Q(ci_q),
    .RESET_B(tie2));
 sg13g2_xor2_1 _1_ (.A(\a_q[0] ),
    .B(\b_q[0] ),
    .X(p));
 sg13g2_buf_1 rebuffer1 (.A(p),
    .X(p_b));
 sg13g2_xor2_1 _2_ (.A(p_b),
    .B(ci_q),
    .X(\sum[0] ));
 sg13g2_nand2_1 _3_ (.A(\a_q[0] ),
    .B(\b_q[0] ),
    .Y(g_n));
 sg13g2_nand2_1 _4_ (.A(p),
    .B(ci_q),
    .Y(t_n));
 sg13g2_nand2_1 _5_ (.A(g_n),
    .B(t_n),
    .Y(carry));
 sg13g2_antennanp ANTENNA_1 (.A(p));
 sg13g2_dfrbpq_1 \s_q[0]$_DFF_P_  (.CLK(clknet),
    .D(\sum[0] ),
    .Q(\s_q[0] ),
    .RESET_B(tie3));
 sg13g2_dfrbpq_1 co_q$_DFF_P_ (.CLK(clknet),
    .D(carry),
    .Q(co_q),
    .RESET_B(tie4));
 sg13g2_buf_1 output4 (.A(\s_q[0] ),
    .X(s[0]));
 sg13g2_buf_1 output5 (.A(co_q),
    .X(co_net));
 sg13g2_tiehi tie_0 (.L_HI(tie0));
 sg13g2_tiehi tie_1 (.L_HI(tie1));
 sg13g2_tiehi tie_2 (.L_HI(tie2));
 sg13g2_tiehi tie_3 (.L_HI(tie3));
 sg13g2_tiehi tie_4 (.L_HI(tie4));
 sg13g2_inv_1 spare1 (.A(tie4),
    .Y(spare));
 sg13g2_fill_1 FILLER_0_1 ();
 assign co = co_net;
endmodule
