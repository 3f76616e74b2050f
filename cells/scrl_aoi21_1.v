// SCRL AND-OR-invert, driving Y while its power-clock pair is energized and X otherwise.
`ifndef SCRL_AOI21_1_V
`define SCRL_AOI21_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module scrl_aoi21_1 (
    Y,
    A1,
    A2,
    B1
`ifdef USE_POWER_PINS
    ,
    PC_P,
    PC_N,
    VNW,
    VSUB
`endif
);

  output Y;
  input A1;
  input A2;
  input B1;
`ifdef USE_POWER_PINS
  inout PC_P;
  inout PC_N;
  inout VNW;
  inout VSUB;

  wire energized = (PC_P === 1'b1) && (PC_N === 1'b0);
  assign Y = energized ? ~((A1 & A2) | B1) : 1'bx;
`else
  assign Y = ~((A1 & A2) | B1);
`endif

  // SPECIFY, written by scrl.specify from lib/scrl__tt_027C_3v30.lib, cell_rise and cell_fall at slew 0.2 ns and load 0.01 pF
  specify
    (A1 => Y) = (0.2934, 0.2399);
    (A2 => Y) = (0.2923, 0.2921);
    if (!A1 & !A2) (B1 => Y) = (0.3554, 0.1682);
    if (!A1 & A2) (B1 => Y) = (0.3669, 0.1369);
    if (A1 & !A2) (B1 => Y) = (0.3728, 0.1650);
  endspecify

endmodule
`endcelldefine

`default_nettype wire
`endif
