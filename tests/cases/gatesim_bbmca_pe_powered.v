// Placed bbmca_pe from an early block flow run, written by OpenROAD with its power nets, fills removed.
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
    s);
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
 wire n3;
 wire n4;
 wire n5;
 wire n6;
 wire n7;
 wire n8;
 wire n9;
 wire PC_P_1;
 wire PC_N_1;
 wire PC_P_2;
 wire PC_N_2;
 wire PC_P_3;
 wire PC_N_3;
 wire PC_P_4;
 wire PC_N_4;
 wire PC_P_5;
 wire PC_N_5;
 wire PC_P_6;
 wire PC_N_6;
 wire PC_P_7;
 wire PC_N_7;
 wire VNW;
 wire VSUB;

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
 scrl_tap_1 TAP_TAPCELL_ROW_1_16 (.PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_2_17 (.PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_3_18 (.PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_4_19 (.PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_5_20 (.PC_P(PC_P_6),
    .PC_N(PC_N_6),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_6_21 (.PC_P(PC_P_7),
    .PC_N(PC_N_7),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_TAPCELL_ROW_6_22 (.PC_P(PC_P_7),
    .PC_N(PC_N_7),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g0 (.A(a),
    .Y(n16),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g1 (.A(c),
    .Y(n17),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g10 (.A(d),
    .Y(n25),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_aoi21_1 g11 (.A1(n22),
    .A2(n25),
    .B1(n19),
    .Y(s),
    .PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g12 (.A(n22),
    .B(n25),
    .Y(n0),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g13 (.A(n0),
    .Y(n1),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g14 (.A(n0),
    .B(a),
    .Y(n2),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g15 (.A(b),
    .B(d),
    .Y(n3),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g16 (.A(n3),
    .B(n16),
    .Y(n4),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_aoi21_1 g17 (.A1(n2),
    .A2(n4),
    .B1(c),
    .Y(n5),
    .PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_aoi21_1 g18 (.A1(c),
    .A2(n1),
    .B1(n5),
    .Y(c_next),
    .PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g19 (.A(n19),
    .B(d),
    .Y(n6),
    .PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g2 (.A(n16),
    .B(n17),
    .Y(n18),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g20 (.A(n21),
    .Y(n7),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g21 (.A(n7),
    .B(n25),
    .Y(n8),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g22 (.A(n6),
    .B(n8),
    .Y(n9),
    .PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g23 (.A(n9),
    .B(n22),
    .Y(n10),
    .PC_P(PC_P_6),
    .PC_N(PC_N_6),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g24 (.A(n10),
    .B(n20),
    .Y(b_next),
    .PC_P(PC_P_7),
    .PC_N(PC_N_7),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g25 (.A(n1),
    .B(c),
    .Y(n11),
    .PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g26 (.A(n3),
    .Y(n12),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g27 (.A(n12),
    .B(n17),
    .Y(n13),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g28 (.A(n11),
    .B(n13),
    .Y(n14),
    .PC_P(PC_P_5),
    .PC_N(PC_N_5),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g29 (.A(n14),
    .B(n16),
    .Y(n15),
    .PC_P(PC_P_6),
    .PC_N(PC_N_6),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g3 (.A(n18),
    .Y(n19),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g30 (.A(n15),
    .B(n2),
    .Y(a_next),
    .PC_P(PC_P_7),
    .PC_N(PC_N_7),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g4 (.A(n18),
    .B(b),
    .Y(n20),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g5 (.A(a),
    .B(c),
    .Y(n21),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g6 (.A(b),
    .Y(n22),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g7 (.A(n21),
    .B(n22),
    .Y(n23),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_aoi21_1 g8 (.A1(n20),
    .A2(n23),
    .B1(d),
    .Y(n24),
    .PC_P(PC_P_4),
    .PC_N(PC_N_4),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_aoi21_1 g9 (.A1(d),
    .A2(n19),
    .B1(n24),
    .Y(d_next),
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
 scrl_inv_1 pass_a_n (.A(a),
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
 scrl_inv_1 pass_b_n (.A(b),
    .Y(b_n),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 pass_c (.A(c_n),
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
 scrl_inv_1 pass_d (.A(d_n),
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
endmodule
