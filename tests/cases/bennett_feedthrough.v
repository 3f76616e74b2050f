// An output wired straight to an input.
module bennett_feedthrough (
    input  wire a,
    output wire y,
    output wire f
);

  scrl_inv_1 g0 (.A(a), .Y(y));
  assign f = a;

endmodule
