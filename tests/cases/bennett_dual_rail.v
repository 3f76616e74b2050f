// Gates after a dual-rail NAND, which reach it through Y, through Y_N or through both.
module bennett_dual_rail (
    input  wire a,
    input  wire b,
    output wire y,
    output wire z,
    output wire w,
    output wire w_n
);

  wire a_n, a_nn, b_n, nand_ab, and_ab, one, zero;

  // A comes a level later than the other inputs, so the pair sits on level 3.
  scrl_tie_1     tie       (.HI(one), .LO(zero));
  scrl_inv_1     invert_a  (.A(a), .Y(a_n));
  scrl_inv_1     invert_b  (.A(b), .Y(b_n));
  scrl_inv_1     again_a   (.A(a_n), .Y(a_nn));
  scrl_nand2dr_1 pair      (.A(a_nn), .A_N(a_n), .B(b), .B_N(b_n), .Y(nand_ab), .Y_N(and_ab));
  scrl_inv_1     after_y   (.A(nand_ab), .Y(y));
  scrl_inv_1     after_y_n (.A(and_ab), .Y(z));
  scrl_nand2dr_1 tied      (.A(and_ab), .A_N(nand_ab), .B(one), .B_N(zero), .Y(w), .Y_N(w_n));

endmodule
