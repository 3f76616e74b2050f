// Majority of five inputs.
module majority5 (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    input  wire e,
    output wire y
);

  wire [2:0] count = a + b + c + d + e;

  assign y = count >= 3;

endmodule
