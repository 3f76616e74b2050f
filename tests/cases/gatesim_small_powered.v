// Placed netlist of gatesim_small, one row per logic level.
module gatesim_small (a,
    b,
    c,
    y,
    z,
    PC_P_1,
    PC_N_1,
    PC_P_2,
    PC_N_2,
    PC_P_3,
    PC_N_3,
    VNW,
    VSUB);
 input a;
 input b;
 input c;
 output y;
 output z;
 inout PC_P_1;
 inout PC_N_1;
 inout PC_P_2;
 inout PC_N_2;
 inout PC_P_3;
 inout PC_N_3;
 inout VNW;
 inout VSUB;

 wire n0;
 wire n1;
 wire n2;

 scrl_tap_1 TAP_1 (.PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g0 (.A(a),
    .B(b),
    .Y(n0),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g1 (.A(c),
    .Y(n1),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_2 (.PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 g2 (.A(n0),
    .B(n1),
    .Y(n2),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g3 (.A(n0),
    .Y(y),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_3 (.PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g4 (.A(n2),
    .Y(z),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_fill_1 FILLER_3_0 (.PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
endmodule
