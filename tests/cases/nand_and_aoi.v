// A narrow block of one level with no two inverters on it.
module nand_and_aoi (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y,
    output wire z
);

  scrl_nand2_1 first (.A(a), .B(b), .Y(y));
  scrl_aoi21_1 second (.A1(a), .A2(b), .B1(c), .Y(z));

endmodule
