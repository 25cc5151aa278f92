// cup_tie behavioural model
// Written by python3 -m cupwell.verilog from lib/cupwell_typ_1p20V_25C.lib, do not edit.

`timescale 1ns / 1ps

module cup_tie (HI, LO);
  output HI;
  output LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
