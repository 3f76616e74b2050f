// SCRL OR-AND-invert, driving Y while its power-clock pair is energized and X otherwise.
`ifndef SCRL_OAI21_1_V
`define SCRL_OAI21_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module scrl_oai21_1 (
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
  assign Y = energized ? ~((A1 | A2) & B1) : 1'bx;
`else
  assign Y = ~((A1 | A2) & B1);
`endif
  // SPECIFY, written by scrl.specify from lib/scrl__tt_027C_3v30.lib, cell_rise and cell_fall at slew 0.2 ns and load 0.01 pF
  specify
    (A1 => Y) = (0.2912, 0.2373);
    (A2 => Y) = (0.3673, 0.2511);
    if (!A1 & A2) (B1 => Y) = (0.1756, 0.3313);
    if (A1 & !A2) (B1 => Y) = (0.1479, 0.2939);
    if (A1 & A2) (B1 => Y) = (0.1748, 0.2989);
  endspecify

endmodule
`endcelldefine

`default_nettype wire
`endif
