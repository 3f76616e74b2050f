// Placed netlist of gatesim_tie, one row per logic level, with the tie cell in row 1.
module gatesim_tie (a,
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

 wire high;
 wire low_n;

 scrl_tap_1 TAP_1 (.PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tie_1 tie (.HI(high),
    .LO(w),
    .PC_P(PC_P_1),
    .PC_N(PC_N_1),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_2 (.PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_inv_1 after_tie (.A(w),
    .Y(low_n),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 tie_only (.A(high),
    .B(w),
    .Y(z),
    .PC_P(PC_P_2),
    .PC_N(PC_N_2),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_tap_1 TAP_3 (.PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
 scrl_nand2_1 mixed (.A(a),
    .B(low_n),
    .Y(y),
    .PC_P(PC_P_3),
    .PC_N(PC_N_3),
    .VNW(VNW),
    .VSUB(VSUB));
endmodule
