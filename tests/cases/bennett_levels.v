// Gates whose levels the tests know, with deeper drivers on each pin in turn.
module bennett_levels (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y1,
    output wire y2,
    output wire y3,
    output wire y4
);

  wire a_n, a_nn, a_nnn, deep_a, deep_b;

  // Every pin of the last five gates is driven by a gate, each at a different level.
  scrl_inv_1   chain_1     (.A(a), .Y(a_n));
  scrl_inv_1   chain_2     (.A(a_n), .Y(a_nn));
  scrl_inv_1   chain_3     (.A(a_nn), .Y(a_nnn));
  scrl_nand2_1 inputs_only (.A(b), .B(c), .Y(y1));
  scrl_nand2_1 deep_on_a   (.A(a_nnn), .B(y1), .Y(deep_a));
  scrl_nand2_1 deep_on_b   (.A(y1), .B(a_nn), .Y(deep_b));
  scrl_aoi21_1 deep_first  (.A1(deep_a), .A2(a_n), .B1(deep_b), .Y(y2));
  scrl_aoi21_1 deep_middle (.A1(y1), .A2(deep_b), .B1(a_nn), .Y(y3));
  scrl_aoi21_1 deep_last   (.A1(a_n), .A2(a_nn), .B1(deep_a), .Y(y4));

endmodule
