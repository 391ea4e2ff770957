// Caval code register bench

`timescale 1ns / 1ps

module caval_ctrl_tb;

  localparam real HALF = 12.5;
  localparam real SETTLE = 2.0;
  localparam int SHOWN = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic ready = 1'b0;
  logic we = 1'b0;
  logic [9:0] data = '0;
  wire [9:0] code;
  wire ready_sync;

  caval_ctrl dut (.clk, .rst_n, .ready, .we, .data, .code, .ready_sync);

  // Store ones in every flop with the clears held off, as the flops may wake, and let
  // the inputs' clears act only on release. An edge-triggered model misses a clear that
  // is already low when a value is stored.
`ifdef NETLIST
  `include "wake_netlist.svh"
`else
  task automatic wake_ones();
    force dut.rst_n = 1'b1;
    force dut.ready = 1'b1;
    force dut.ready_meta = 1'b1;
    force dut.ready_sync = 1'b1;
    force dut.code = '1;
    #0.1;
    release dut.ready_meta;
    release dut.ready_sync;
    release dut.code;
  endtask

  task automatic release_clears();
    release dut.rst_n;
    release dut.ready;
  endtask
`endif

  // reference model
  logic model_meta = 1'b1;
  logic model_sync = 1'b1;
  logic [9:0] model_code = '1;

  task automatic model_clear();
    if (!rst_n || !ready) begin
      model_meta = 1'b0;
      model_sync = 1'b0;
      model_code = '0;
    end
  endtask

  task automatic model_edge();
    if (model_sync && we) model_code = data;
    model_sync = model_meta;
    model_meta = 1'b1;
    model_clear();
  endtask

  // comparison
  int failures = 0;
  int checks = 0;

  task automatic report(input string what, input string signal, input logic [9:0] seen,
                        input logic [9:0] expected);
    failures++;
    if (failures <= SHOWN)
      $display("%0.3f ns, %s: %s is %b, model %b", $realtime, what, signal, seen, expected);
  endtask

  task automatic check(input string what);
    checks++;
    if (code !== model_code) report(what, "code", code, model_code);
    if (ready_sync !== model_sync) report(what, "ready_sync", {9'b0, ready_sync}, {9'b0, model_sync});
  endtask

  // stimulus helpers
  int seed = 1789;

  function automatic int below(input int n);
    return int'({1'b0, $random(seed)} % n);
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * below(1001) / 1000.0;
  endfunction

  typedef enum {NONE, RESET, BIAS} source_t;

  task automatic toggle(input source_t source);
    if (source == RESET) rst_n = !rst_n;
    if (source == BIAS) ready = !ready;
    model_clear();
  endtask

  // Move an input at a phase within one period, then check once it has settled.
  // Releases keep at least SETTLE from the rising edge, where the first synchroniser
  // flop may resolve either way. A drop may fall on the edge itself.
  task automatic period(input logic next_we, input logic [9:0] next_data,
                        input source_t source = NONE, input real phase = 0.0);
    clk = 1'b0;
    we = next_we;
    data = next_data;
    if (source != NONE && phase < HALF) begin
      #(phase);
      toggle(source);
      #(SETTLE) check("asynchronous input");
      #(HALF - phase - SETTLE);
    end else begin
      #(HALF);
    end

    clk = 1'b1;
    model_edge();
    if (source != NONE && phase == HALF) toggle(source);
    #(SETTLE) check("rising edge");

    if (source != NONE && phase > HALF) begin
      #(phase - HALF - SETTLE);
      toggle(source);
      #(SETTLE) check("asynchronous input");
      #(2 * HALF - phase - SETTLE);
    end else begin
      #(HALF - SETTLE);
    end
  endtask

  // Hold the clock low, optionally moving an input once on the way.
  task automatic idle(input real length, input source_t source = NONE);
    clk = 1'b0;
    we = below(2);
    data = below(1024);
    if (source != NONE) begin
      #(length / 2);
      toggle(source);
      #(SETTLE);
      check("asynchronous input, clock idle");
      #(length / 2 - SETTLE);
    end else begin
      #(length);
    end
    check("clock idle");
  endtask

  function automatic real random_phase();
    case (below(3))
      0: return uniform(0.0, HALF - 2 * SETTLE);
      1: return uniform(HALF + SETTLE, 2 * HALF - SETTLE);
      default: return HALF;
    endcase
  endfunction

  // Drop a high input now and then, and raise a low one more often.
  function automatic source_t random_source();
    source_t source = below(2) ? RESET : BIAS;
    logic level = source == RESET ? rst_n : ready;
    return below(level ? 12 : 2) == 0 ? source : NONE;
  endfunction

  initial begin
    source_t source;
    real phase;
    int length;
    int mode;

    // wake every flop at one while ready is low
    wake_ones();
    #0.3;
    check("flops woken at one");
    release_clears();
    model_clear();
    #(SETTLE) check("power-on clear");

    idle(80.0, BIAS);
    period(1'b1, 10'd512);
    period(1'b1, 10'd512);
    period(1'b1, 10'd512);
    idle(200.0);

    // confirm the write that follows ready_sync, whatever the model says
    if (code !== 10'd512) begin
      failures++;
      $display("power-on: code %0d after the write that follows ready_sync", code);
    end

    // pulse the reset from a high phase to a low phase
    period(1'b0, 10'd0, RESET, HALF + 4.0);
    period(1'b1, 10'd1023, RESET, 3.7);
    period(1'b1, 10'd1023);
    period(1'b1, 10'd1023);
    period(1'b0, 10'd0);

    // write as ready rises, then hold we high and low
    idle(120.0, BIAS);
    idle(60.0, BIAS);
    period(1'b1, 10'd341);
    period(1'b1, 10'd682);
    period(1'b1, 10'd85);
    period(1'b1, 10'd938);
    period(1'b1, 10'd1);
    repeat (5) period(1'b0, 10'd1023);
    idle(300.0);

    // run random bursts between idle gaps
    repeat (400) begin
      source = random_source();
      idle(uniform(40.0, 400.0), source);
      mode = below(3);
      length = 1 + below(8);
      repeat (length) begin
        source = random_source();
        phase = random_phase();
        if (phase == HALF && source != NONE && (source == RESET ? !rst_n : !ready))
          phase = uniform(0.0, HALF - 2 * SETTLE);
        case (mode)
          0: period(below(2), below(1024), source, phase);
          1: period(1'b1, below(1024), source, phase);
          default: period(1'b0, below(1024), source, phase);
        endcase
      end
    end

    $display("checks: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
