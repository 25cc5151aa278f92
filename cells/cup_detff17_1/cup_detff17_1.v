// cup_detff17_1 behavioural model
// Written by python3 -m cupwell.verilog from lib/cupwell_typ_1p20V_25C.lib, do not edit.
// Delays at a 0.1 ns CK slew and 0.01 pF, setup and hold at the entry
// nearest a 0.1 ns slew of D and CK.

`timescale 1ns / 1ps

module cup_detff17_1 (CK, D, Q);
  input CK;
  input D;
  output reg Q;

  // Take D at each edge of CK
  always @(posedge CK or negedge CK) Q <= D;

  specify
    (posedge CK => (Q +: D)) = (0.226, 0.351);
    (negedge CK => (Q +: D)) = (0.317, 0.354);
    $setuphold(posedge CK, posedge D, 0.290, 0.060);
    $setuphold(posedge CK, negedge D, 0.110, 0.010);
    $setuphold(negedge CK, posedge D, 0.250, 0.020);
    $setuphold(negedge CK, negedge D, 0.060, -0.030);
  endspecify
endmodule
