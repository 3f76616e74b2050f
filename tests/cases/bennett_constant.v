// A NAND gate with one input tied high.
module bennett_constant (
    input  wire a,
    output wire y
);

  scrl_nand2_1 tied (.A(a), .B(1'b1), .Y(y));

endmodule
