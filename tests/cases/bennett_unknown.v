// An XOR gate that the library does not have.
module bennett_unknown (
    input  wire a,
    input  wire b,
    output wire y
);

  wire a_n;

  scrl_inv_1  invert (.A(a), .Y(a_n));
  scrl_xor2_1 mix    (.A(a_n), .B(b), .Y(y));

endmodule
