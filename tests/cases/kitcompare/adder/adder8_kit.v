// final netlist (6_final.v) of the ORFS ihp-sg13g2 flow for a registered {co, s} = a_q + b_q + ci_q at 1.5 ns,
// made by make -C $FLOW_HOME DESIGN_CONFIG=config.mk with CORE_UTILIZATION = 40 and PLACE_DENSITY = 0.6
module adder8 (ci,
    clk,
    co,
    a,
    b,
    s);
 input ci;
 input clk;
 output co;
 input [7:0] a;
 input [7:0] b;
 output [7:0] s;

 wire _000_;
 wire _001_;
 wire _002_;
 wire _003_;
 wire _004_;
 wire _005_;
 wire _006_;
 wire _007_;
 wire _008_;
 wire _009_;
 wire _010_;
 wire _011_;
 wire _012_;
 wire _013_;
 wire _014_;
 wire _015_;
 wire _016_;
 wire _017_;
 wire _018_;
 wire _019_;
 wire _020_;
 wire _021_;
 wire _022_;
 wire _023_;
 wire _024_;
 wire _025_;
 wire _026_;
 wire _027_;
 wire _028_;
 wire _029_;
 wire _030_;
 wire _031_;
 wire _032_;
 wire _033_;
 wire _034_;
 wire _035_;
 wire _036_;
 wire _037_;
 wire _038_;
 wire _039_;
 wire _040_;
 wire _041_;
 wire _042_;
 wire _043_;
 wire _044_;
 wire _045_;
 wire _046_;
 wire _047_;
 wire _048_;
 wire _049_;
 wire _050_;
 wire _051_;
 wire _052_;
 wire _053_;
 wire _054_;
 wire _055_;
 wire _056_;
 wire _057_;
 wire _058_;
 wire _059_;
 wire _060_;
 wire _061_;
 wire _062_;
 wire _063_;
 wire _064_;
 wire _065_;
 wire _066_;
 wire net26;
 wire net27;
 wire net28;
 wire net29;
 wire net30;
 wire net31;
 wire net32;
 wire net33;
 wire \a_q[0] ;
 wire \a_q[1] ;
 wire \a_q[2] ;
 wire \a_q[3] ;
 wire \a_q[4] ;
 wire \a_q[5] ;
 wire \a_q[6] ;
 wire \a_q[7] ;
 wire net34;
 wire net35;
 wire net36;
 wire net37;
 wire net38;
 wire net39;
 wire net40;
 wire net41;
 wire \b_q[0] ;
 wire \b_q[1] ;
 wire \b_q[2] ;
 wire \b_q[3] ;
 wire \b_q[4] ;
 wire \b_q[5] ;
 wire \b_q[6] ;
 wire \b_q[7] ;
 wire carry;
 wire net42;
 wire ci_q;
 wire net43;
 wire net44;
 wire net45;
 wire net46;
 wire net47;
 wire net48;
 wire net49;
 wire net50;
 wire net51;
 wire \sum[0] ;
 wire \sum[1] ;
 wire \sum[2] ;
 wire \sum[3] ;
 wire \sum[4] ;
 wire \sum[5] ;
 wire \sum[6] ;
 wire \sum[7] ;
 wire net;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net13;
 wire net14;
 wire net15;
 wire net16;
 wire net17;
 wire net18;
 wire net19;
 wire net20;
 wire net21;
 wire net22;
 wire net23;
 wire net24;
 wire net25;
 wire clknet_0_clk;
 wire clknet_2_0__leaf_clk;
 wire clknet_2_1__leaf_clk;
 wire clknet_2_2__leaf_clk;
 wire clknet_2_3__leaf_clk;

 sg13g2_a22oi_1 _068_ (.Y(_001_),
    .B1(\a_q[7] ),
    .B2(\b_q[7] ),
    .A2(\b_q[6] ),
    .A1(\a_q[6] ));
 sg13g2_nand2_1 _069_ (.Y(_002_),
    .A(\a_q[3] ),
    .B(\b_q[3] ));
 sg13g2_nand2_1 _070_ (.Y(_003_),
    .A(\a_q[5] ),
    .B(\b_q[5] ));
 sg13g2_nand2_1 _071_ (.Y(_004_),
    .A(\a_q[4] ),
    .B(\b_q[4] ));
 sg13g2_nand3_1 _072_ (.B(_003_),
    .C(_004_),
    .A(_002_),
    .Y(_005_));
 sg13g2_o21ai_1 _073_ (.B1(ci_q),
    .Y(_006_),
    .A1(\a_q[0] ),
    .A2(\b_q[0] ));
 sg13g2_a22oi_1 _074_ (.Y(_007_),
    .B1(\a_q[0] ),
    .B2(\b_q[0] ),
    .A2(\b_q[1] ),
    .A1(\a_q[1] ));
 sg13g2_o21ai_1 _075_ (.B1(\a_q[2] ),
    .Y(_008_),
    .A1(\a_q[1] ),
    .A2(\b_q[1] ));
 sg13g2_a21o_1 _076_ (.A2(_007_),
    .A1(_006_),
    .B1(_008_),
    .X(_009_));
 sg13g2_nand2_1 _077_ (.Y(_010_),
    .A(\a_q[0] ),
    .B(\b_q[0] ));
 sg13g2_o21ai_1 _078_ (.B1(\b_q[2] ),
    .Y(_011_),
    .A1(\a_q[1] ),
    .A2(\b_q[1] ));
 sg13g2_a21o_1 _079_ (.A2(_006_),
    .A1(_010_),
    .B1(_011_),
    .X(_012_));
 sg13g2_and2_1 _080_ (.A(\a_q[1] ),
    .B(\b_q[1] ),
    .X(_013_));
 sg13g2_o21ai_1 _081_ (.B1(\b_q[2] ),
    .Y(_014_),
    .A1(\a_q[2] ),
    .A2(_013_));
 sg13g2_nand3_1 _082_ (.B(_012_),
    .C(_014_),
    .A(_009_),
    .Y(_015_));
 sg13g2_inv_1 _083_ (.Y(_016_),
    .A(\a_q[4] ));
 sg13g2_nor3_1 _084_ (.A(\b_q[4] ),
    .B(\a_q[3] ),
    .C(\b_q[3] ),
    .Y(_017_));
 sg13g2_o21ai_1 _085_ (.B1(\b_q[4] ),
    .Y(_018_),
    .A1(\a_q[3] ),
    .A2(\b_q[3] ));
 sg13g2_o21ai_1 _086_ (.B1(_018_),
    .Y(_019_),
    .A1(_016_),
    .A2(_017_));
 sg13g2_xnor2_1 _087_ (.Y(_020_),
    .A(\a_q[6] ),
    .B(\b_q[6] ));
 sg13g2_or2_1 _088_ (.X(_021_),
    .B(\b_q[5] ),
    .A(\a_q[5] ));
 sg13g2_nor2b_1 _089_ (.A(_020_),
    .B_N(_021_),
    .Y(_022_));
 sg13g2_nor2_1 _090_ (.A(_003_),
    .B(_020_),
    .Y(_023_));
 sg13g2_a21o_1 _091_ (.A2(_022_),
    .A1(_019_),
    .B1(_023_),
    .X(_024_));
 sg13g2_o21ai_1 _092_ (.B1(_024_),
    .Y(_025_),
    .A1(_005_),
    .A2(_015_));
 sg13g2_nor2_1 _093_ (.A(\a_q[7] ),
    .B(\b_q[7] ),
    .Y(_026_));
 sg13g2_a21oi_1 _094_ (.A1(_001_),
    .A2(_025_),
    .Y(carry),
    .B1(_026_));
 sg13g2_xor2_1 _095_ (.B(\b_q[7] ),
    .A(\a_q[7] ),
    .X(_027_));
 sg13g2_nand4_1 _096_ (.B(_009_),
    .C(_012_),
    .A(_002_),
    .Y(_028_),
    .D(_014_));
 sg13g2_nor2_1 _097_ (.A(\a_q[3] ),
    .B(\b_q[3] ),
    .Y(_029_));
 sg13g2_nor2_1 _098_ (.A(\a_q[6] ),
    .B(\b_q[6] ),
    .Y(_030_));
 sg13g2_xnor2_1 _099_ (.Y(_031_),
    .A(\a_q[5] ),
    .B(\b_q[5] ));
 sg13g2_nor2_1 _100_ (.A(\a_q[4] ),
    .B(\b_q[4] ),
    .Y(_032_));
 sg13g2_nor4_1 _101_ (.A(_029_),
    .B(_030_),
    .C(_031_),
    .D(_032_),
    .Y(_033_));
 sg13g2_a21o_1 _102_ (.A2(\b_q[4] ),
    .A1(\a_q[4] ),
    .B1(\b_q[5] ),
    .X(_034_));
 sg13g2_and3_1 _103_ (.X(_035_),
    .A(\b_q[5] ),
    .B(\a_q[4] ),
    .C(\b_q[4] ));
 sg13g2_a21oi_1 _104_ (.A1(\a_q[5] ),
    .A2(_034_),
    .Y(_036_),
    .B1(_035_));
 sg13g2_nor2_1 _105_ (.A(_030_),
    .B(_036_),
    .Y(_037_));
 sg13g2_a221oi_1 _106_ (.B2(_033_),
    .C1(_037_),
    .B1(_028_),
    .A1(\a_q[6] ),
    .Y(_038_),
    .A2(\b_q[6] ));
 sg13g2_xnor2_1 _107_ (.Y(\sum[7] ),
    .A(_027_),
    .B(_038_));
 sg13g2_or2_1 _108_ (.X(_039_),
    .B(\b_q[4] ),
    .A(\a_q[4] ));
 sg13g2_a21o_1 _109_ (.A2(_039_),
    .A1(\b_q[5] ),
    .B1(\a_q[5] ),
    .X(_040_));
 sg13g2_o21ai_1 _110_ (.B1(_040_),
    .Y(_041_),
    .A1(\b_q[5] ),
    .A2(_039_));
 sg13g2_nand2_1 _111_ (.Y(_042_),
    .A(_020_),
    .B(_036_));
 sg13g2_o21ai_1 _112_ (.B1(_042_),
    .Y(_043_),
    .A1(_020_),
    .A2(_041_));
 sg13g2_inv_1 _113_ (.Y(_044_),
    .A(_029_));
 sg13g2_or2_1 _114_ (.X(_045_),
    .B(_020_),
    .A(_005_));
 sg13g2_a21o_1 _115_ (.A2(_044_),
    .A1(_015_),
    .B1(_045_),
    .X(_046_));
 sg13g2_xor2_1 _116_ (.B(\b_q[4] ),
    .A(\a_q[4] ),
    .X(_047_));
 sg13g2_and2_1 _117_ (.A(_020_),
    .B(_047_),
    .X(_048_));
 sg13g2_nand4_1 _118_ (.B(_021_),
    .C(_028_),
    .A(_044_),
    .Y(_049_),
    .D(_048_));
 sg13g2_nand3_1 _119_ (.B(_046_),
    .C(_049_),
    .A(_043_),
    .Y(\sum[6] ));
 sg13g2_nor2_1 _120_ (.A(\a_q[1] ),
    .B(\b_q[1] ),
    .Y(_050_));
 sg13g2_a21o_1 _121_ (.A2(_006_),
    .A1(_010_),
    .B1(_050_),
    .X(_051_));
 sg13g2_nor2_1 _122_ (.A(\b_q[2] ),
    .B(_013_),
    .Y(_052_));
 sg13g2_a21o_1 _123_ (.A2(_007_),
    .A1(_006_),
    .B1(_011_),
    .X(_053_));
 sg13g2_inv_1 _124_ (.Y(_054_),
    .A(\a_q[2] ));
 sg13g2_nand2_1 _125_ (.Y(_055_),
    .A(\b_q[3] ),
    .B(_039_));
 sg13g2_a221oi_1 _126_ (.B2(_054_),
    .C1(_055_),
    .B1(_053_),
    .A1(_051_),
    .Y(_056_),
    .A2(_052_));
 sg13g2_nand2_1 _127_ (.Y(_057_),
    .A(\a_q[3] ),
    .B(_039_));
 sg13g2_a221oi_1 _128_ (.B2(_054_),
    .C1(_057_),
    .B1(_053_),
    .A1(_051_),
    .Y(_058_),
    .A2(_052_));
 sg13g2_o21ai_1 _129_ (.B1(_004_),
    .Y(_059_),
    .A1(_002_),
    .A2(_032_));
 sg13g2_nor3_1 _130_ (.A(_056_),
    .B(_058_),
    .C(_059_),
    .Y(_060_));
 sg13g2_xor2_1 _131_ (.B(_060_),
    .A(_031_),
    .X(\sum[5] ));
 sg13g2_nand2_1 _132_ (.Y(_061_),
    .A(_044_),
    .B(_028_));
 sg13g2_xnor2_1 _133_ (.Y(\sum[4] ),
    .A(_061_),
    .B(_047_));
 sg13g2_xnor2_1 _134_ (.Y(_062_),
    .A(\a_q[3] ),
    .B(\b_q[3] ));
 sg13g2_xnor2_1 _135_ (.Y(\sum[3] ),
    .A(_015_),
    .B(_062_));
 sg13g2_a21oi_1 _136_ (.A1(_006_),
    .A2(_007_),
    .Y(_063_),
    .B1(_050_));
 sg13g2_xnor2_1 _137_ (.Y(_064_),
    .A(\a_q[2] ),
    .B(\b_q[2] ));
 sg13g2_xnor2_1 _138_ (.Y(\sum[2] ),
    .A(_063_),
    .B(_064_));
 sg13g2_nand2_1 _139_ (.Y(_065_),
    .A(_010_),
    .B(_006_));
 sg13g2_xnor2_1 _140_ (.Y(_066_),
    .A(\a_q[1] ),
    .B(\b_q[1] ));
 sg13g2_xnor2_1 _141_ (.Y(\sum[1] ),
    .A(_065_),
    .B(_066_));
 sg13g2_xnor2_1 _142_ (.Y(_000_),
    .A(\b_q[0] ),
    .B(ci_q));
 sg13g2_xnor2_1 _143_ (.Y(\sum[0] ),
    .A(\a_q[0] ),
    .B(_000_));
 sg13g2_dfrbpq_1 \a_q[0]$_DFF_P_  (.RESET_B(net),
    .D(net26),
    .Q(\a_q[0] ),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_tiehi \a_q[0]$_DFF_P__1  (.L_HI(net));
 sg13g2_dfrbpq_1 \a_q[1]$_DFF_P_  (.RESET_B(net1),
    .D(net27),
    .Q(\a_q[1] ),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_tiehi \a_q[1]$_DFF_P__2  (.L_HI(net1));
 sg13g2_dfrbpq_1 \a_q[2]$_DFF_P_  (.RESET_B(net2),
    .D(net28),
    .Q(\a_q[2] ),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_tiehi \a_q[2]$_DFF_P__3  (.L_HI(net2));
 sg13g2_dfrbpq_1 \a_q[3]$_DFF_P_  (.RESET_B(net3),
    .D(net29),
    .Q(\a_q[3] ),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_tiehi \a_q[3]$_DFF_P__4  (.L_HI(net3));
 sg13g2_dfrbpq_1 \a_q[4]$_DFF_P_  (.RESET_B(net4),
    .D(net30),
    .Q(\a_q[4] ),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_tiehi \a_q[4]$_DFF_P__5  (.L_HI(net4));
 sg13g2_dfrbpq_1 \a_q[5]$_DFF_P_  (.RESET_B(net5),
    .D(net31),
    .Q(\a_q[5] ),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_tiehi \a_q[5]$_DFF_P__6  (.L_HI(net5));
 sg13g2_dfrbpq_1 \a_q[6]$_DFF_P_  (.RESET_B(net6),
    .D(net32),
    .Q(\a_q[6] ),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_tiehi \a_q[6]$_DFF_P__7  (.L_HI(net6));
 sg13g2_dfrbpq_1 \a_q[7]$_DFF_P_  (.RESET_B(net7),
    .D(net33),
    .Q(\a_q[7] ),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_tiehi \a_q[7]$_DFF_P__8  (.L_HI(net7));
 sg13g2_dfrbpq_1 \b_q[0]$_DFF_P_  (.RESET_B(net8),
    .D(net34),
    .Q(\b_q[0] ),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_tiehi \b_q[0]$_DFF_P__9  (.L_HI(net8));
 sg13g2_dfrbpq_1 \b_q[1]$_DFF_P_  (.RESET_B(net9),
    .D(net35),
    .Q(\b_q[1] ),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_tiehi \b_q[1]$_DFF_P__10  (.L_HI(net9));
 sg13g2_dfrbpq_1 \b_q[2]$_DFF_P_  (.RESET_B(net10),
    .D(net36),
    .Q(\b_q[2] ),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_tiehi \b_q[2]$_DFF_P__11  (.L_HI(net10));
 sg13g2_dfrbpq_1 \b_q[3]$_DFF_P_  (.RESET_B(net11),
    .D(net37),
    .Q(\b_q[3] ),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_tiehi \b_q[3]$_DFF_P__12  (.L_HI(net11));
 sg13g2_dfrbpq_1 \b_q[4]$_DFF_P_  (.RESET_B(net12),
    .D(net38),
    .Q(\b_q[4] ),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_tiehi \b_q[4]$_DFF_P__13  (.L_HI(net12));
 sg13g2_dfrbpq_1 \b_q[5]$_DFF_P_  (.RESET_B(net13),
    .D(net39),
    .Q(\b_q[5] ),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_tiehi \b_q[5]$_DFF_P__14  (.L_HI(net13));
 sg13g2_dfrbpq_1 \b_q[6]$_DFF_P_  (.RESET_B(net14),
    .D(net40),
    .Q(\b_q[6] ),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_tiehi \b_q[6]$_DFF_P__15  (.L_HI(net14));
 sg13g2_dfrbpq_1 \b_q[7]$_DFF_P_  (.RESET_B(net15),
    .D(net41),
    .Q(\b_q[7] ),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_tiehi \b_q[7]$_DFF_P__16  (.L_HI(net15));
 sg13g2_dfrbpq_1 \ci_q$_DFF_P_  (.RESET_B(net16),
    .D(net42),
    .Q(ci_q),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_tiehi \ci_q$_DFF_P__17  (.L_HI(net16));
 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_buf_4 clkbuf_2_0__f_clk (.X(clknet_2_0__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_2_1__f_clk (.X(clknet_2_1__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_2_2__f_clk (.X(clknet_2_2__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_2_3__f_clk (.X(clknet_2_3__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_inv_1 clkload0 (.A(clknet_2_1__leaf_clk));
 sg13g2_inv_1 clkload1 (.A(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 \co$_DFF_P_  (.RESET_B(net17),
    .D(carry),
    .Q(net43),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_tiehi \co$_DFF_P__18  (.L_HI(net17));
 sg13g2_buf_1 input27 (.A(a[0]),
    .X(net26));
 sg13g2_buf_1 input28 (.A(a[1]),
    .X(net27));
 sg13g2_buf_1 input29 (.A(a[2]),
    .X(net28));
 sg13g2_buf_1 input30 (.A(a[3]),
    .X(net29));
 sg13g2_buf_1 input31 (.A(a[4]),
    .X(net30));
 sg13g2_buf_1 input32 (.A(a[5]),
    .X(net31));
 sg13g2_buf_1 input33 (.A(a[6]),
    .X(net32));
 sg13g2_buf_1 input34 (.A(a[7]),
    .X(net33));
 sg13g2_buf_1 input35 (.A(b[0]),
    .X(net34));
 sg13g2_buf_1 input36 (.A(b[1]),
    .X(net35));
 sg13g2_buf_1 input37 (.A(b[2]),
    .X(net36));
 sg13g2_buf_1 input38 (.A(b[3]),
    .X(net37));
 sg13g2_buf_1 input39 (.A(b[4]),
    .X(net38));
 sg13g2_buf_1 input40 (.A(b[5]),
    .X(net39));
 sg13g2_buf_1 input41 (.A(b[6]),
    .X(net40));
 sg13g2_buf_1 input42 (.A(b[7]),
    .X(net41));
 sg13g2_buf_1 input43 (.A(ci),
    .X(net42));
 sg13g2_buf_1 output44 (.A(net43),
    .X(co));
 sg13g2_buf_1 output45 (.A(net44),
    .X(s[0]));
 sg13g2_buf_1 output46 (.A(net45),
    .X(s[1]));
 sg13g2_buf_1 output47 (.A(net46),
    .X(s[2]));
 sg13g2_buf_1 output48 (.A(net47),
    .X(s[3]));
 sg13g2_buf_1 output49 (.A(net48),
    .X(s[4]));
 sg13g2_buf_1 output50 (.A(net49),
    .X(s[5]));
 sg13g2_buf_1 output51 (.A(net50),
    .X(s[6]));
 sg13g2_buf_1 output52 (.A(net51),
    .X(s[7]));
 sg13g2_dfrbpq_1 \s[0]$_DFF_P_  (.RESET_B(net18),
    .D(\sum[0] ),
    .Q(net44),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_tiehi \s[0]$_DFF_P__19  (.L_HI(net18));
 sg13g2_dfrbpq_1 \s[1]$_DFF_P_  (.RESET_B(net19),
    .D(\sum[1] ),
    .Q(net45),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_tiehi \s[1]$_DFF_P__20  (.L_HI(net19));
 sg13g2_dfrbpq_1 \s[2]$_DFF_P_  (.RESET_B(net20),
    .D(\sum[2] ),
    .Q(net46),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_tiehi \s[2]$_DFF_P__21  (.L_HI(net20));
 sg13g2_dfrbpq_1 \s[3]$_DFF_P_  (.RESET_B(net21),
    .D(\sum[3] ),
    .Q(net47),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_tiehi \s[3]$_DFF_P__22  (.L_HI(net21));
 sg13g2_dfrbpq_1 \s[4]$_DFF_P_  (.RESET_B(net22),
    .D(\sum[4] ),
    .Q(net48),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_tiehi \s[4]$_DFF_P__23  (.L_HI(net22));
 sg13g2_dfrbpq_1 \s[5]$_DFF_P_  (.RESET_B(net23),
    .D(\sum[5] ),
    .Q(net49),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_tiehi \s[5]$_DFF_P__24  (.L_HI(net23));
 sg13g2_dfrbpq_1 \s[6]$_DFF_P_  (.RESET_B(net24),
    .D(\sum[6] ),
    .Q(net50),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_tiehi \s[6]$_DFF_P__25  (.L_HI(net24));
 sg13g2_dfrbpq_1 \s[7]$_DFF_P_  (.RESET_B(net25),
    .D(\sum[7] ),
    .Q(net51),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_tiehi \s[7]$_DFF_P__26  (.L_HI(net25));
endmodule
