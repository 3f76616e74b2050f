// SCRL tie cell, driving HI to 1 and LO to 0 while its power-clock pair is energized and X otherwise.
`ifndef SCRL_TIE_1_V
`define SCRL_TIE_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module scrl_tie_1 (
    HI,
    LO
`ifdef USE_POWER_PINS
    ,
    PC_P,
    PC_N,
    VNW,
    VSUB
`endif
);

  output HI;
  output LO;
`ifdef USE_POWER_PINS
  inout PC_P;
  inout PC_N;
  inout VNW;
  inout VSUB;

  wire energized = (PC_P === 1'b1) && (PC_N === 1'b0);
  assign HI = energized ? 1'b1 : 1'bx;
  assign LO = energized ? 1'b0 : 1'bx;
`else
  assign HI = 1'b1;
  assign LO = 1'b0;
`endif

endmodule
`endcelldefine

`default_nettype wire
`endif
