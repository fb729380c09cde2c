`timescale 1ns/1ps

module chl_detff_x1 (D, CLK, Q);
  input D;
  input CLK;
  output Q;
  reg high;
  reg low;

  always @*
    if (CLK)
      high <= D;

  always @*
    if (!CLK)
      low <= D;

  assign Q = CLK ? low : high;
endmodule
