// Net n1 beside port N1, names that differ only by case.
module bennett_case_net (
    input  wire N1,
    input  wire b,
    output wire y
);

  wire n1;

  scrl_nand2_1 first  (.A(N1), .B(b), .Y(n1));
  scrl_inv_1   second (.A(n1), .Y(y));

endmodule
