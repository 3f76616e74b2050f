// Three-input test block on two dual-rail NANDs, whose outputs are read singly, in pairs and straight out.
module gatesim_dual_rail (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire x,
    output wire y,
    output wire z,
    output wire w
);

  assign x = a & b & c;
  assign y = ~(a & b & c);
  assign z = ~(a & b);
  assign w = a & b;

endmodule
