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
 inout VSUB;
 inout VNW;

 wire a_n;
 wire b_n;
 wire c_n;
 wire c_rail;
 wire c_rail_n;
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
 wire n3;
 wire n4;
 wire n5;
 wire n6;
 wire n7;
 wire n8;
 wire n9;
 wire one;
 wire zero;

 scrl_tap_1 PHY_EDGE_ROW_0_Left_6 (.PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_0_Right_0 (.PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_1_Left_7 (.PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_1_Right_1 (.PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_2_Left_8 (.PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_2_Right_2 (.PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_3_Left_9 (.PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_3_Right_3 (.PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_4_Left_10 (.PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_4_Right_4 (.PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_5_Left_11 (.PC_P(PC_P_6),
    .PC_N(PC_N_6),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 PHY_EDGE_ROW_5_Right_5 (.PC_P(PC_P_6),
    .PC_N(PC_N_6),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_0_12 (.PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_0_13 (.PC_P(PC_P_1),
    .PC_N(PC_N_1),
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
 scrl_tap_1 TAP_TAPCELL_ROW_1_16 (.PC_P(PC_P_2),
    .PC_N(PC_N_2),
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
 scrl_tap_1 TAP_TAPCELL_ROW_3_21 (.PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_4_22 (.PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_4_23 (.PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_5_24 (.PC_P(PC_P_6),
    .PC_N(PC_N_6),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_5_25 (.PC_P(PC_P_6),
    .PC_N(PC_N_6),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_5_26 (.PC_P(PC_P_6),
    .PC_N(PC_N_6),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_5_27 (.PC_P(PC_P_6),
    .PC_N(PC_N_6),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g0 (.A(a),
    .Y(n12),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g1 (.A(c),
    .Y(n13),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nor2_1 g10 (.A(b),
    .B(d),
    .Y(n21),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nor2_1 g11 (.A(n15),
    .B(n21),
    .Y(s),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g12 (.A(b),
    .Y(n0),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nor2_1 g13 (.A(n0),
    .B(n19),
    .Y(n1),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g14 (.A(n21),
    .Y(n2),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g15 (.A(n2),
    .B(a),
    .Y(n3),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_oai21_1 g16 (.A1(a),
    .A2(n1),
    .B1(n3),
    .Y(n4),
    .PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nor2_1 g17 (.A(n2),
    .B(n13),
    .Y(n5),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_aoi21_1 g18 (.A1(n4),
    .A2(n13),
    .B1(n5),
    .Y(c_next),
    .PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g19 (.A(n14),
    .Y(n6),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nor2_1 g2 (.A(n12),
    .B(n13),
    .Y(n14),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nor2_1 g20 (.A(n6),
    .B(d),
    .Y(n7),
    .PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_oai21_1 g21 (.A1(n7),
    .A2(n20),
    .B1(n0),
    .Y(n8),
    .PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g22 (.A(n8),
    .B(n17),
    .Y(b_next),
    .PC_P(PC_P_6),
    .PC_N(PC_N_6),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g23 (.A(n1),
    .Y(n9),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nor2_1 g24 (.A(n9),
    .B(c),
    .Y(n10),
    .PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_oai21_1 g25 (.A1(n10),
    .A2(n5),
    .B1(n12),
    .Y(n11),
    .PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g26 (.A(n11),
    .B(n3),
    .Y(a_next),
    .PC_P(PC_P_6),
    .PC_N(PC_N_6),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nor2_1 g3 (.A(a),
    .B(c),
    .Y(n15),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g4 (.A(n15),
    .Y(n16),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g5 (.A(n16),
    .B(b),
    .Y(n17),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_oai21_1 g6 (.A1(b),
    .A2(n14),
    .B1(n17),
    .Y(n18),
    .PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g7 (.A(d),
    .Y(n19),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nor2_1 g8 (.A(n16),
    .B(n19),
    .Y(n20),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_aoi21_1 g9 (.A1(n18),
    .A2(n19),
    .B1(n20),
    .Y(d_next),
    .PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 pass_a (.A(a_n),
    .B(one),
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
 scrl_aoi22_1 pass_c (.A1(c_rail_n),
    .A2(one),
    .B1(c_rail),
    .B2(zero),
    .Y(c_pass),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 pass_c_n (.A(c),
    .Y(c_n),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2dr_1 pass_c_rail (.A(c_n),
    .A_N(c),
    .B(one),
    .B_N(zero),
    .Y(c_rail),
    .Y_N(c_rail_n),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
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
