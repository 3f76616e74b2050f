// Two-bit carry lookahead with active-low carry outputs, its ports in the N and G names of a gate-level netlist.
module carry_lookahead (
    input  wire N0,  // carry in
    input  wire G0,  // generate and propagate of bit 0
    input  wire P0,
    input  wire G1,  // generate and propagate of bit 1
    input  wire P1,
    output wire N1,  // carry out of bit 0, low when asserted
    output wire N2,  // carry out of bit 1, low when asserted
    output wire N3   // group propagate, low when asserted
);

  wire carry1 = G0 | (P0 & N0);

  assign N1 = ~carry1;
  assign N2 = ~(G1 | (P1 & carry1));
  assign N3 = ~(P0 & P1);

endmodule
