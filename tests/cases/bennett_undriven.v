// An inverter whose input net has no driver.
module bennett_undriven (
    input  wire a,
    output wire y,
    output wire z
);

  wire floating;

  scrl_inv_1 driven   (.A(a), .Y(y));
  scrl_inv_1 floating_in (.A(floating), .Y(z));

endmodule
