`timescale 1ns/1ps

module chl_ckmux2_x1 (A0, A1, S, X);
  input A0;
  input A1;
  input S;
  output X;

  assign X = S ? A1 : A0;
endmodule
