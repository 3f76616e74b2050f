// SCRL dual-rail 2-input NAND, driving Y and Y_N while its power-clock pair is energized and X otherwise.
`ifndef SCRL_NAND2DR_1_V
`define SCRL_NAND2DR_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module scrl_nand2dr_1 (
    Y,
    Y_N,
    A,
    A_N,
    B,
    B_N
`ifdef USE_POWER_PINS
    ,
    PC_P,
    PC_N,
    VNW,
    VSUB
`endif
);

  output Y;
  output Y_N;
  input A;
  input A_N;
  input B;
  input B_N;
`ifdef USE_POWER_PINS
  inout PC_P;
  inout PC_N;
  inout VNW;
  inout VSUB;

  wire energized = (PC_P === 1'b1) && (PC_N === 1'b0);
  assign Y = energized ? ~(A & B) : 1'bx;
  assign Y_N = energized ? ~(A_N | B_N) : 1'bx;
`else
  assign Y = ~(A & B);
  assign Y_N = ~(A_N | B_N);
`endif

  // SPECIFY, written by scrl.specify from lib/scrl__tt_027C_3v30.lib, cell_rise and cell_fall at slew 0.2 ns and load 0.01 pF
  specify
    (A => Y) = (0.2011, 0.2494);
    (B => Y) = (0.2297, 0.2951);
    (A_N => Y_N) = (0.3007, 0.1804);
    (B_N => Y_N) = (0.3530, 0.2107);
  endspecify

endmodule
`endcelldefine

`default_nettype wire
`endif
