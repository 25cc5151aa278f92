// cup_detff17_1 behavioural model

`timescale 1ns / 1ps

module cup_detff17_1 (CK, D, Q);
  input CK;
  input D;
  output reg Q;

  // Take D at each edge of CK
  always @(posedge CK or negedge CK) Q <= D;
endmodule
