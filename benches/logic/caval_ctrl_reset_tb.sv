// Caval code register and trim reset test

`timescale 1ns / 1ps

module caval_ctrl_reset_tb;

  localparam real HALF = 12.5;
  localparam real SETTLE = 2.0;
  localparam logic [6:0] TRIM_LO_RESET = 7'd62;
  localparam logic [6:0] TRIM_HI_RESET = 7'd49;

  logic clk;
  logic rst_n;
  logic ready;
  logic we;
  logic [1:0] addr;
  logic [9:0] data;
  wire [9:0] code;
  wire [6:0] trim_lo;
  wire [6:0] trim_hi;
  wire ready_sync;

  caval_ctrl dut (.clk, .rst_n, .ready, .we, .addr, .data, .code, .trim_lo, .trim_hi, .ready_sync);

  int unknowns = 0;
  int failures = 0;

  task automatic count(input string what);
    int bits = $countbits({code, trim_lo, trim_hi, ready_sync}, 1'bx, 1'bz);
    if (bits != 0)
      $display("%0.3f ns, %s: code %b, trim_lo %b, trim_hi %b, ready_sync %b", $realtime, what, code,
               trim_lo, trim_hi, ready_sync);
    unknowns += bits;
  endtask

  // Count a known output away from its reset value as a failure. Its unknown bits count as unknowns.
  task automatic at_reset(input string what);
    count(what);
    if ((code !== 10'd0 && $countbits(code, 1'bx, 1'bz) == 0)
        || (trim_lo !== TRIM_LO_RESET && $countbits(trim_lo, 1'bx, 1'bz) == 0)
        || (trim_hi !== TRIM_HI_RESET && $countbits(trim_hi, 1'bx, 1'bz) == 0)
        || ready_sync === 1'b1) begin
      failures++;
      $display("%0.3f ns, %s: code %0d, trim_lo %0d, trim_hi %0d, ready_sync %b, not the reset values",
               $realtime, what, code, trim_lo, trim_hi, ready_sync);
    end
  endtask

  task automatic cycle(input logic next_we, input logic [1:0] next_addr, input logic [9:0] next_data);
    clk = 1'b0;
    we = next_we;
    addr = next_addr;
    data = next_data;
    #(HALF) clk = 1'b1;
    #(SETTLE) count("after a rising edge");
    #(HALF - SETTLE);
  endtask

  // Drive every input after time zero, so that the reset's edge reaches the flops.
  initial begin
    #1.0;
    clk = 1'b0;
    rst_n = 1'b0;
    ready = 1'b1;
    we = 1'b0;
    addr = 2'd0;
    data = 10'd0;
    #(SETTLE) at_reset("reset held");
    #100.0 at_reset("reset held");

    rst_n = 1'b1;
    #(SETTLE) at_reset("reset released");
    #50.0 at_reset("reset released");

    // write every address while ready_sync rises and once it is high
    cycle(1'b1, 2'd1, 10'd85);
    cycle(1'b1, 2'd2, 10'd42);
    cycle(1'b0, 2'd0, 10'd0);
    cycle(1'b1, 2'd0, 10'd693);
    cycle(1'b1, 2'd1, 10'd19);
    cycle(1'b1, 2'd2, 10'd101);
    cycle(1'b1, 2'd3, 10'd1023);
    repeat (2) cycle(1'b0, 2'd0, 10'd0);
    #100.0 count("clock idle");

    $display("reset_unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
