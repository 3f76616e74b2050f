// SCRL inverter of two fingers, driving Y while its power-clock pair is energized and X otherwise.
`ifndef SCRL_INV_2_V
`define SCRL_INV_2_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module scrl_inv_2 (
    Y,
    A
`ifdef USE_POWER_PINS
    ,
    PC_P,
    PC_N,
    VNW,
    VSUB
`endif
);

  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout PC_P;
  inout PC_N;
  inout VNW;
  inout VSUB;

  wire energized = (PC_P === 1'b1) && (PC_N === 1'b0);
  assign Y = energized ? ~A : 1'bx;
`else
  assign Y = ~A;
`endif

  // SPECIFY, written by scrl.specify from lib/scrl__tt_027C_3v30.lib, cell_rise and cell_fall at slew 0.2 ns and load 0.01 pF
  specify
    (A => Y) = (0.1327, 0.1130);
  endspecify

endmodule
`endcelldefine

`default_nettype wire
`endif
