// A dual-rail NAND with both of its outputs on one net.
module bennett_dual_rail_joined (
    input  wire a,
    input  wire a_n,
    input  wire b,
    input  wire b_n,
    output wire y
);

  scrl_nand2dr_1 pair (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(y), .Y_N(y));

endmodule
