`timescale 1ns/1ps

// D changes 2 ns before most clock edges and once after the last, so Q
// must take it at rising and falling edges alike and never follow it between
module detff_edges_tb;
  reg D;
  reg CLK;
  wire Q;

  chl_detff_x1 dut (.D(D), .CLK(CLK), .Q(Q));

  always @(Q)
    $display("q %0t %b", $realtime, Q);

  always @(CLK)
    $display("clk %0t %b", $realtime, CLK);

  initial begin
    $timeformat(-12, 0, "", 0);
    D = 0;
    CLK = 0;
    #5 CLK = 1;
    #3 D = 1;
    #2 CLK = 0;
    #3 D = 0;
    #2 CLK = 1;
    #5 CLK = 0;
    #3 D = 1;
    #2 CLK = 1;
    #3 D = 0;
    #2 CLK = 0;
    #3 D = 1;
    #5 $display("end %0t", $realtime);
    $finish;
  end
endmodule
