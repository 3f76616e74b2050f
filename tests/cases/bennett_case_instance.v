// Instance G2 beside net g2, names that differ only by case.
module bennett_case_instance (
    input  wire a,
    output wire y
);

  wire g2;

  scrl_inv_1 G2     (.A(a), .Y(g2));
  scrl_inv_1 second (.A(g2), .Y(y));

endmodule
