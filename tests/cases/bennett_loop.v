// Two cross-coupled NAND gates, a latch with no place in a Bennett clocked block.
module bennett_loop (
    input  wire set_n,
    input  wire reset_n,
    output wire q,
    output wire q_n
);

  scrl_nand2_1 upper (.A(set_n), .B(q_n), .Y(q));
  scrl_nand2_1 lower (.A(reset_n), .B(q), .Y(q_n));

endmodule
