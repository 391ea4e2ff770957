// Caval code register reset test

`timescale 1ns / 1ps

module caval_ctrl_reset_tb;

  localparam real HALF = 12.5;
  localparam real SETTLE = 2.0;

  logic clk;
  logic rst_n;
  logic ready;
  logic we;
  logic [9:0] data;
  wire [9:0] code;
  wire ready_sync;

  caval_ctrl dut (.clk, .rst_n, .ready, .we, .data, .code, .ready_sync);

  int unknowns = 0;

  task automatic count(input string what);
    int bits = $countbits({code, ready_sync}, 1'bx, 1'bz);
    if (bits != 0) $display("%0.3f ns, %s: code %b, ready_sync %b", $realtime, what, code, ready_sync);
    unknowns += bits;
  endtask

  task automatic cycle(input logic next_we, input logic [9:0] next_data);
    clk = 1'b0;
    we = next_we;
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
    data = 10'd0;
    #(SETTLE) count("reset held");
    #100.0 count("reset held");

    rst_n = 1'b1;
    #(SETTLE) count("reset released");
    #50.0;
    repeat (3) cycle(1'b0, 10'd0);
    cycle(1'b1, 10'd693);
    repeat (2) cycle(1'b0, 10'd0);
    #100.0 count("clock idle");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
