// Inverters for the inverter, fill, inverter choice: one at level 1, three at level 2, two at level 3.
module bennett_pairs (
    input  wire a,
    input  wire b,
    output wire y1,
    output wire y2
);

  wire a_n, ab_n, first, second, third;

  scrl_inv_1   g7  (.A(a), .Y(a_n));
  scrl_nand2_1 g1  (.A(a), .B(b), .Y(ab_n));
  scrl_inv_1   g10 (.A(a_n), .Y(first));
  scrl_inv_1   g2  (.A(ab_n), .Y(second));
  scrl_inv_1   g11 (.A(ab_n), .Y(third));
  scrl_inv_1   g0  (.A(first), .Y(y1));
  scrl_inv_1   g5  (.A(second), .Y(y2));

endmodule
