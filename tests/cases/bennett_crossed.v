// Two rows whose loads sit in the opposite order to their drivers' names.
module bennett_crossed (
    input  wire a,
    input  wire b,
    output wire y1,
    output wire y2
);

  wire a_n, b_n;

  scrl_inv_1 g1 (.A(a), .Y(a_n));
  scrl_inv_1 g2 (.A(b), .Y(b_n));
  scrl_inv_1 g3 (.A(b_n), .Y(y1));
  scrl_inv_1 g4 (.A(a_n), .Y(y2));

endmodule
