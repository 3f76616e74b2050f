// Placed netlist of gatesim_dual_rail, one row per logic level.
module gatesim_dual_rail (a,
    b,
    c,
    x,
    y,
    z,
    w,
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
 output x;
 output y;
 output z;
 output w;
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
 wire n3;

 scrl_tap_1 TAP_1 (.PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g0 (.A(a),
    .Y(n0),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g1 (.A(b),
    .Y(n1),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g2 (.A(c),
    .Y(n2),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_2 (.PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2dr_1 g3 (.A(a),
    .A_N(n0),
    .B(b),
    .B_N(n1),
    .Y(n3),
    .Y_N(w),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_3 (.PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 g4 (.A(w),
    .Y(z),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2dr_1 g5 (.A(w),
    .A_N(n3),
    .B(c),
    .B_N(n2),
    .Y(y),
    .Y_N(x),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_fill_1 FILLER_3_0 (.PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
endmodule
