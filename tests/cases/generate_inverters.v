// Inverters from a generate loop.
module generate_inverters (input wire [1:0] a, output wire [1:0] y);
  genvar i;
  generate
    for (i = 0; i < 2; i = i + 1) begin : inv
      scrl_inv_1 u (.A(a[i]), .Y(y[i]));
    end
  endgenerate
endmodule
