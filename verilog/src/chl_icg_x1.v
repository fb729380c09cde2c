`timescale 1ns/1ps

module chl_icg_x1 (CLK, GATE, GCLK);
  input CLK;
  input GATE;
  output GCLK;
  reg enable;

  always @*
    if (!CLK)
      enable <= GATE;

  assign GCLK = CLK & enable;
endmodule
