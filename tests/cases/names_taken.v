// Ports that take the first and second choice of the synthesis script's generated names, but for case.
module names_taken (
    input  wire N0,
    input  wire N_1,
    input  wire G0,
    input  wire g_0,
    output wire y
);

  assign y = ~((N0 | N_1) & (G0 | ~g_0));

endmodule
