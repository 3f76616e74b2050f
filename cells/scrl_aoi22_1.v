// SCRL two-by-two AND-OR-invert, driving Y while its power-clock pair is energized and X otherwise.
`ifndef SCRL_AOI22_1_V
`define SCRL_AOI22_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module scrl_aoi22_1 (
    Y,
    A1,
    A2,
    B1,
    B2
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
  input B2;
`ifdef USE_POWER_PINS
  inout PC_P;
  inout PC_N;
  inout VNW;
  inout VSUB;

  wire energized = (PC_P === 1'b1) && (PC_N === 1'b0);
  assign Y = energized ? ~((A1 & A2) | (B1 & B2)) : 1'bx;
`else
  assign Y = ~((A1 & A2) | (B1 & B2));
`endif
  // SPECIFY, written by scrl.specify from lib/scrl__tt_027C_3v30.lib, cell_rise and cell_fall at slew 0.2 ns and load 0.01 pF
  specify
    if (A2 & !B1 & !B2) (A1 => Y) = (0.3185, 0.2051);
    if (A2 & !B1 & B2) (A1 => Y) = (0.3714, 0.1993);
    if (A2 & B1 & !B2) (A1 => Y) = (0.2655, 0.2053);
    if (A1 & !B1 & !B2) (A2 => Y) = (0.2619, 0.2687);
    if (A1 & !B1 & B2) (A2 => Y) = (0.2936, 0.2532);
    if (A1 & B1 & !B2) (A2 => Y) = (0.2437, 0.2592);
    if (!A1 & !A2 & B2) (B1 => Y) = (0.2433, 0.2383);
    if (!A1 & A2 & B2) (B1 => Y) = (0.2927, 0.2405);
    if (A1 & !A2 & B2) (B1 => Y) = (0.2224, 0.2485);
    if (!A1 & !A2 & B1) (B2 => Y) = (0.2206, 0.2954);
    if (!A1 & A2 & B1) (B2 => Y) = (0.2517, 0.2864);
    if (A1 & !A2 & B1) (B2 => Y) = (0.2149, 0.2945);
  endspecify

endmodule
`endcelldefine

`default_nettype wire
`endif
