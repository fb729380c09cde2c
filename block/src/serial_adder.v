module serial_adder (
    input  wire        clk_func,
    input  wire        clk_test,
    input  wire        test_mode,
    input  wire        enable,
    input  wire        reset_n,
    input  wire        a,
    input  wire        b,
    output wire [15:0] word
);
  wire clk_selected;
  wire clk;
  wire hold_gate;

  // clocking: functional or test clock, then the clock gate
  chl_ckmux2_x1 u_clock_mux (.A0(clk_func), .A1(clk_test), .S(test_mode), .X(clk_selected));
  chl_icg_x1 u_clock_gate (.CLK(clk_selected), .GATE(enable), .GCLK(clk));

  // bit slot within the word
  wire [3:0] slot;
  wire [3:0] slot_next = slot + 4'd1;
  wire first = (slot == 4'd0);
  wire last = (slot == 4'd15);
  slot_register #(.WIDTH(4)) u_slot (.clk(clk), .reset_n(reset_n), .d(slot_next), .q(slot));

  // adder; the first slot of a word takes no carry in
  wire carry;
  wire carry_in = carry & ~first;
  wire sum = a ^ b ^ carry_in;
  wire carry_out = (a & b) | (carry_in & (a ^ b));
  slot_register #(.WIDTH(1)) u_carry (.clk(clk), .reset_n(reset_n), .d(carry_out), .q(carry));

  // sum bits enter at the top
  wire [15:0] shift;
  word_register #(.WIDTH(16)) u_shift (.clk(clk), .d({sum, shift[15:1]}), .q(shift));

  // The hold latches open for the high phase of the slot after the last bit,
  // when the word register holds the whole word and stays still.
  chl_icg_x1 u_hold_gate (.CLK(clk), .GATE(last), .GCLK(hold_gate));
  genvar i;
  generate
    for (i = 0; i < 16; i = i + 1) begin : hold
      chl_dlhq_x1 u_latch (.D(shift[i]), .GATE(hold_gate), .Q(word[i]));
    end
  endgenerate
endmodule

// Registers of one slot. They are rising-edge flip-flops of the kit for
// now, and their bodies are where the dual-edge cells will go.
module slot_register #(parameter WIDTH = 1) (
    input  wire             clk,
    input  wire             reset_n,
    input  wire [WIDTH-1:0] d,
    output reg  [WIDTH-1:0] q
);
  always @(posedge clk or negedge reset_n)
    if (!reset_n)
      q <= {WIDTH{1'b0}};
    else
      q <= d;
endmodule

module word_register #(parameter WIDTH = 1) (
    input  wire             clk,
    input  wire [WIDTH-1:0] d,
    output reg  [WIDTH-1:0] q
);
  always @(posedge clk)
    q <= d;
endmodule
