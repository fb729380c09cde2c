module serial_adder_tb;
  wire word
endmodule
