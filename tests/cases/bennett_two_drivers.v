// Two inverters driving the same net.
module bennett_two_drivers (
    input  wire a,
    input  wire b,
    output wire y
);

  scrl_inv_1 first  (.A(a), .Y(y));
  scrl_inv_1 second (.A(b), .Y(y));

endmodule
