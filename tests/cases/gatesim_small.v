// Three-input test block whose two outputs sit on the second and third logic levels.
module gatesim_small (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y,
    output wire z
);

  assign y = a & b;
  assign z = ~((a & b) | c);

endmodule
