`timescale 1ns/1ps

module chl_dlhq_x1 (D, GATE, Q);
  input D;
  input GATE;
  output Q;
  reg Q;

  always @*
    if (GATE)
      Q <= D;
endmodule
