// Processing element of the billiard-ball model cellular automaton, one 2x2 block update.
module bbmca_pe (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    output wire s,
    output wire a_next,
    output wire b_next,
    output wire c_next,
    output wire d_next,
    output wire a_pass,
    output wire b_pass,
    output wire c_pass,
    output wire d_pass
);

  // UPDATE
  assign s = (a | c) & (b | d);
  assign a_next = (s & a) | (~s & ~a & (c | (b & d)));
  assign b_next = (s & b) | (~s & ~b & (d | (a & c)));
  assign c_next = (s & c) | (~s & ~c & (a | (b & d)));
  assign d_next = (s & d) | (~s & ~d & (b | (a & c)));

  // PASS-THROUGH
  // Library cells are instantiated here, because synthesis would fold each pair into a wire and
  // chooses neither the larger inverters, the tie cell, scrl_aoi22_1 nor scrl_nand2dr_1. a, c and d
  // pass through gates whose other inputs are tied, so that the block uses every cell of the library.
  // scrl_nand2dr_1 takes (c_n, c) on A and A_N and (one, zero) on B and B_N, both legal pairs, and
  // scrl_aoi22_1 reads both of its outputs, with c_rail masked by B2 = zero.
  wire a_n, b_n, c_n, d_n, c_rail, c_rail_n, one, zero;
  scrl_inv_2     pass_a_n    (.A(a), .Y(a_n));
  scrl_inv_4     pass_b_n    (.A(b), .Y(b_n));
  scrl_inv_1     pass_c_n    (.A(c), .Y(c_n));
  scrl_inv_1     pass_d_n    (.A(d), .Y(d_n));
  scrl_tie_1     pass_tie    (.HI(one), .LO(zero));
  scrl_nand2_1   pass_a      (.A(a_n), .B(one), .Y(a_pass));
  scrl_inv_1     pass_b      (.A(b_n), .Y(b_pass));
  scrl_nand2dr_1 pass_c_rail (.A(c_n), .A_N(c), .B(one), .B_N(zero), .Y(c_rail), .Y_N(c_rail_n));
  scrl_aoi22_1   pass_c      (.A1(c_rail_n), .A2(one), .B1(c_rail), .B2(zero), .Y(c_pass));
  scrl_nor2_1    pass_d      (.A(d_n), .B(zero), .Y(d_pass));

endmodule
