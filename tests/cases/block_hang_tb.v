`timescale 1ns/1ps

module serial_adder_tb;
  reg clock = 1'b0;

  initial $display("tb words 1");
  always #5 clock = ~clock;
endmodule
