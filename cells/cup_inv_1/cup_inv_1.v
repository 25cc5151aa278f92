// cup_inv_1 behavioural model
// Written by python3 -m cupwell.verilog from lib/cupwell_typ_1p20V_25C.lib, do not edit.
// Delays at a 0.1 ns A slew and 0.01 pF.

`timescale 1ns / 1ps

module cup_inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.079, 0.074);
  endspecify
endmodule
