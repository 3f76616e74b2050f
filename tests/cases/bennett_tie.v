// Gates after a tie cell, which has outputs and no inputs.
module bennett_tie (
    input  wire a,
    output wire y,
    output wire z
);

  wire high, low, low_n;

  scrl_tie_1   tie       (.HI(high), .LO(low));
  scrl_inv_1   after_tie (.A(low), .Y(low_n));
  scrl_nand2_1 mixed     (.A(a), .B(low_n), .Y(y));
  scrl_nand2_1 tie_only  (.A(high), .B(low), .Y(z));

endmodule
