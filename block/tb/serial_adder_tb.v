`timescale 1ns/1ps

module serial_adder_tb;
  reg clk_func = 1'b0;
  reg clk_test = 1'b0;
  reg test_mode = 1'b0;
  reg enable = 1'b1;
  reg reset_n = 1'b0;
  reg a = 1'b0;
  reg b = 1'b0;
  wire [15:0] word;

  serial_adder dut (
    .clk_func(clk_func), .clk_test(clk_test), .test_mode(test_mode), .enable(enable),
    .reset_n(reset_n), .a(a), .b(b), .word(word)
  );

  // operands, the last TEST_WORDS of them on the test clock
  localparam integer WORDS = 14;
  localparam integer TEST_WORDS = 2;
  reg [15:0] left [0:WORDS-1];
  reg [15:0] right [0:WORDS-1];

  initial begin
    left[0]  = 16'h0000; right[0]  = 16'h0000;
    left[1]  = 16'h0001; right[1]  = 16'h0001;
    left[2]  = 16'h4000; right[2]  = 16'h4000;
    left[3]  = 16'h7fff; right[3]  = 16'h0001;
    left[4]  = 16'hffff; right[4]  = 16'h0001;
    left[5]  = 16'h0000; right[5]  = 16'h0000;
    left[6]  = 16'h8000; right[6]  = 16'h8000;
    left[7]  = 16'ha5a5; right[7]  = 16'h5a5a;
    left[8]  = 16'hffff; right[8]  = 16'hffff;
    left[9]  = 16'h1234; right[9]  = 16'h4321;
    left[10] = 16'hbeef; right[10] = 16'h1111;
    left[11] = 16'h0003; right[11] = 16'h0005;
    left[12] = 16'h00ff; right[12] = 16'h0001;
    left[13] = 16'h4001; right[13] = 16'h7fff;
  end

  // half periods of clk_func (10 ns) and clk_test (20 ns)
  localparam real FUNC_HALF = 5.0;
  localparam real TEST_HALF = 10.0;
  localparam real SETTLE = 2.0;

  // one bit slot: inputs change while the clock is low, then one pulse
  task slot(input bit_a, input bit_b, input use_test);
    real half;
    begin
      half = use_test ? TEST_HALF : FUNC_HALF;
      a = bit_a;
      b = bit_b;
      #(half);
      if (use_test) clk_test = 1'b1; else clk_func = 1'b1;
      #(half);
      if (use_test) clk_test = 1'b0; else clk_func = 1'b0;
    end
  endtask

  integer n;
  integer i;
  reg use_test;

  initial begin
    $display("tb words %0d", WORDS);

    // reset with the clock running, released while it is low
    repeat (3) slot(1'b0, 1'b0, 1'b0);
    reset_n = 1'b1;

    for (n = 0; n < WORDS; n = n + 1) begin
      use_test = (n >= WORDS - TEST_WORDS);

      // both clocks are low here, so the multiplexer can change over
      if (use_test && !test_mode) begin
        test_mode = 1'b1;
        #(TEST_HALF);
      end

      // The clock gate is shut for three pulses with both inputs high
      // before one word. A pulse that got through would shift the slots
      // and break that word's sum.
      if (n == 9) begin
        enable = 1'b0;
        repeat (3) slot(1'b1, 1'b1, use_test);
        enable = 1'b1;
      end

      for (i = 0; i < 16; i = i + 1)
        slot(left[n][i], right[n][i], use_test);

      // the hold latches took the word in the high phase just ended
      #(SETTLE);
      $display("tb word %0d %s %h %h %h", n, use_test ? "clk_test" : "clk_func", left[n], right[n], word);
    end

    $display("tb finished");
    $finish;
  end

  initial begin
    #100000;
    $display("tb timed out");
    $finish;
  end
endmodule
