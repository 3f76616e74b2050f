// An output tied to a constant, which no gate drives.
module bennett_constant_output (
    input  wire a,
    output wire y,
    output wire one
);

  scrl_inv_1 g0 (.A(a), .Y(y));
  assign one = 1'b1;

endmodule
