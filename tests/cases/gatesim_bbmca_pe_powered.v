// Routed bbmca_pe from the block flow, written by OpenROAD with its power nets, fills removed.
module bbmca_pe (a,
    a_next,
    a_pass,
    b,
    b_next,
    b_pass,
    c,
    c_next,
    c_pass,
    d,
    d_next,
    d_pass,
    s,
    PC_P_1,
    PC_N_1,
    PC_P_2,
    PC_N_2,
    PC_P_3,
    PC_N_3,
    PC_P_4,
    PC_N_4,
    PC_P_5,
    PC_N_5,
    PC_P_6,
    PC_N_6,
    PC_P_7,
    PC_N_7,
    VSUB,
    VNW);
 input a;
 output a_next;
 output a_pass;
 input b;
 output b_next;
 output b_pass;
 input c;
 output c_next;
 output c_pass;
 input d;
 output d_next;
 output d_pass;
 output s;
 inout PC_P_1;
 inout PC_N_1;
 inout PC_P_2;
 inout PC_N_2;
 inout PC_P_3;
 inout PC_N_3;
 inout PC_P_4;
 inout PC_N_4;
 inout PC_P_5;
 inout PC_N_5;
 inout PC_P_6;
 inout PC_N_6;
 inout PC_P_7;
 inout PC_N_7;
 inout VSUB;
 inout VNW;

 wire a_n;
 wire b_n;
 wire c_n;
 wire d_n;
 wire n0;
 wire n1;
 wire n10;
 wire n11;
 wire n12;
 wire n13;
 wire n14;
 wire n15;
 wire n16;
 wire n17;
 wire n18;
 wire n19;
 wire n2;
 wire n20;
 wire n21;
 wire n22;
 wire n23;
 wire n24;
 wire n25;
 wire n26;
 wire n27;
 wire n3;
 wire n4;
 wire n5;
 wire n6;
 wire n7;
 wire n8;
 wire n9;
 wire one;
 wire zero;

 scrl_tap_1 PHY_EDGE_ROW_0_Left_7 (.PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_0_Right_0 (.PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_1_Left_8 (.PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_1_Right_1 (.PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_2_Left_9 (.PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_2_Right_2 (.PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_3_Left_10 (.PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_3_Right_3 (.PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_4_Left_11 (.PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_4_Right_4 (.PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_5_Left_12 (.PC_P(PC_P_6),
    .PC_N(PC_N_6),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_5_Right_5 (.PC_P(PC_P_6),
    .PC_N(PC_N_6),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_6_Left_13 (.PC_P(PC_P_7),
    .PC_N(PC_N_7),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_6_Right_6 (.PC_P(PC_P_7),
    .PC_N(PC_N_7),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_0_14 (.PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_0_15 (.PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_0_16 (.PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_1_17 (.PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_2_18 (.PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_2_19 (.PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_3_20 (.PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_4_21 (.PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_4_22 (.PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_5_23 (.PC_P(PC_P_6),
    .PC_N(PC_N_6),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_6_24 (.PC_P(PC_P_7),
    .PC_N(PC_N_7),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_6_25 (.PC_P(PC_P_7),
    .PC_N(PC_N_7),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_6_26 (.PC_P(PC_P_7),
    .PC_N(PC_N_7),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g0 (.A(a),
    .Y(n18),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g1 (.A(c),
    .Y(n19),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g10 (.A(d),
    .Y(n0),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nor2_1 g11 (.A(n25),
    .B(n0),
    .Y(n1),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_aoi21_1 g12 (.A1(n27),
    .A2(n0),
    .B1(n1),
    .Y(d_next),
    .PC_P(PC_P_6),
    .PC_N(PC_N_6),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nor2_1 g13 (.A(b),
    .B(d),
    .Y(n2),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nor2_1 g14 (.A(n24),
    .B(n2),
    .Y(s),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nor2_1 g15 (.A(n22),
    .B(n0),
    .Y(n3),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g16 (.A(n3),
    .Y(n4),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g17 (.A(n4),
    .B(n18),
    .Y(n5),
    .PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g18 (.A(n2),
    .Y(n6),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g19 (.A(n6),
    .B(a),
    .Y(n7),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nor2_1 g2 (.A(n18),
    .B(n19),
    .Y(n20),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g20 (.A(n5),
    .B(n7),
    .Y(n8),
    .PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nor2_1 g21 (.A(n6),
    .B(n19),
    .Y(n9),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_aoi21_1 g22 (.A1(n8),
    .A2(n19),
    .B1(n9),
    .Y(c_next),
    .PC_P(PC_P_6),
    .PC_N(PC_N_6),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g23 (.A(n1),
    .Y(n10),
    .PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g24 (.A(n20),
    .B(n0),
    .Y(n11),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g25 (.A(n10),
    .B(n11),
    .Y(n12),
    .PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g26 (.A(n12),
    .B(n22),
    .Y(n13),
    .PC_P(PC_P_6),
    .PC_N(PC_N_6),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g27 (.A(n13),
    .B(n26),
    .Y(b_next),
    .PC_P(PC_P_7),
    .PC_N(PC_N_7),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g28 (.A(n9),
    .Y(n14),
    .PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g29 (.A(n3),
    .B(n19),
    .Y(n15),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g3 (.A(n20),
    .Y(n21),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g30 (.A(n14),
    .B(n15),
    .Y(n16),
    .PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g31 (.A(n16),
    .B(n18),
    .Y(n17),
    .PC_P(PC_P_6),
    .PC_N(PC_N_6),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g32 (.A(n17),
    .B(n7),
    .Y(a_next),
    .PC_P(PC_P_7),
    .PC_N(PC_N_7),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g4 (.A(b),
    .Y(n22),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g5 (.A(n21),
    .B(n22),
    .Y(n23),
    .PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nor2_1 g6 (.A(a),
    .B(c),
    .Y(n24),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g7 (.A(n24),
    .Y(n25),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g8 (.A(n25),
    .B(b),
    .Y(n26),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g9 (.A(n23),
    .B(n26),
    .Y(n27),
    .PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 pass_a (.A(a_n),
    .Y(a_pass),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_2 pass_a_n (.A(a),
    .Y(a_n),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 pass_b (.A(b_n),
    .Y(b_pass),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_4 pass_b_n (.A(b),
    .Y(b_n),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 pass_c (.A(c_n),
    .B(one),
    .Y(c_pass),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 pass_c_n (.A(c),
    .Y(c_n),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nor2_1 pass_d (.A(d_n),
    .B(zero),
    .Y(d_pass),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 pass_d_n (.A(d),
    .Y(d_n),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tie_1 pass_tie (.HI(one),
    .LO(zero),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
endmodule
