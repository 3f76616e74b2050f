// Three-output test block whose constants come from a tie cell, one through gates and one straight out.
module gatesim_tie (
    input  wire a,
    output wire y,
    output wire z,
    output wire w
);

  assign y = ~a;
  assign z = 1'b1;
  assign w = 1'b0;

endmodule
