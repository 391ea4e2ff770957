// Caval code register and trim bench

`timescale 1ns / 1ps

module caval_ctrl_tb;

  localparam real HALF = 12.5;
  localparam real SETTLE = 2.0;
  localparam int SHOWN = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic ready = 1'b0;
  logic we = 1'b0;
  logic [1:0] addr = '0;
  logic [9:0] data = '0;
  wire [9:0] code;
  wire [6:0] trim_lo;
  wire [6:0] trim_hi;
  wire ready_sync;

  caval_ctrl dut (.clk, .rst_n, .ready, .we, .addr, .data, .code, .trim_lo, .trim_hi, .ready_sync);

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
    force dut.trim_lo = '1;
    force dut.trim_hi = '1;
    #0.1;
    release dut.ready_meta;
    release dut.ready_sync;
    release dut.code;
    release dut.trim_lo;
    release dut.trim_hi;
  endtask

  task automatic release_clears();
    release dut.rst_n;
    release dut.ready;
  endtask
`endif

  // reference model
  localparam logic [6:0] TRIM_LO_RESET = 7'd62;
  localparam logic [6:0] TRIM_HI_RESET = 7'd49;

  logic model_meta = 1'b1;
  logic model_sync = 1'b1;
  logic [9:0] model_code = '1;
  logic [6:0] model_trim_lo = '1;
  logic [6:0] model_trim_hi = '1;

  task automatic model_clear();
    if (!rst_n || !ready) begin
      model_meta = 1'b0;
      model_sync = 1'b0;
      model_code = '0;
      model_trim_lo = TRIM_LO_RESET;
      model_trim_hi = TRIM_HI_RESET;
    end
  endtask

  task automatic model_edge();
    if (model_sync && we) begin
      case (addr)
        2'd0: model_code = data;
        2'd1: model_trim_lo = data[6:0];
        2'd2: model_trim_hi = data[6:0];
        default: ;
      endcase
    end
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
    if (trim_lo !== model_trim_lo) report(what, "trim_lo", {3'b0, trim_lo}, {3'b0, model_trim_lo});
    if (trim_hi !== model_trim_hi) report(what, "trim_hi", {3'b0, trim_hi}, {3'b0, model_trim_hi});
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
  task automatic period(input logic next_we, input logic [1:0] next_addr, input logic [9:0] next_data,
                        input source_t source = NONE, input real phase = 0.0);
    clk = 1'b0;
    we = next_we;
    addr = next_addr;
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
    addr = below(4);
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

  // Compare with fixed values, independently of the model.
  task automatic confirm(input string what, input logic [9:0] want_code, input logic [6:0] want_lo,
                         input logic [6:0] want_hi);
    if (code !== want_code || trim_lo !== want_lo || trim_hi !== want_hi) begin
      failures++;
      $display("%s: code %0d, trim_lo %0d, trim_hi %0d, expected %0d, %0d, %0d", what, code, trim_lo,
               trim_hi, want_code, want_lo, want_hi);
    end
  endtask

  initial begin
    source_t source;
    real phase;
    int length;
    int mode;
    logic [1:0] target;

    // wake every flop at one while ready is low
    wake_ones();
    #0.3;
    check("flops woken at one");
    release_clears();
    model_clear();
    #(SETTLE) check("power-on clear");
    confirm("power-on clear", 10'd0, TRIM_LO_RESET, TRIM_HI_RESET);

    idle(80.0, BIAS);
    period(1'b1, 2'd0, 10'd512);
    period(1'b1, 2'd0, 10'd512);
    period(1'b1, 2'd0, 10'd512);
    idle(200.0);
    confirm("power-on", 10'd512, TRIM_LO_RESET, TRIM_HI_RESET);

    // write both trim words with bits above data[6] set, then address 3, which stores nothing
    period(1'b1, 2'd1, 10'd1000);
    period(1'b1, 2'd2, 10'd917);
    period(1'b1, 2'd3, 10'd3);
    period(1'b0, 2'd1, 10'd5);
    idle(100.0);
    confirm("trim writes", 10'd512, 7'd104, 7'd21);

    // pulse the reset from a high phase to a low phase
    period(1'b0, 2'd0, 10'd0, RESET, HALF + 4.0);
    period(1'b1, 2'd0, 10'd1023, RESET, 3.7);
    period(1'b1, 2'd0, 10'd1023);
    period(1'b1, 2'd0, 10'd1023);
    period(1'b0, 2'd0, 10'd0);
    confirm("reset pulse", 10'd1023, TRIM_LO_RESET, TRIM_HI_RESET);

    // write every address as ready rises, then hold we high and low
    idle(120.0, BIAS);
    idle(60.0, BIAS);
    period(1'b1, 2'd1, 10'd341);
    period(1'b1, 2'd2, 10'd682);
    period(1'b1, 2'd1, 10'd85);
    period(1'b1, 2'd2, 10'd938);
    period(1'b1, 2'd0, 10'd1);
    period(1'b1, 2'd3, 10'd1022);
    repeat (5) period(1'b0, 2'd0, 10'd1023);
    idle(300.0);
    confirm("writes as ready rises", 10'd1, 7'd85, 7'd42);

    // run random bursts between idle gaps
    repeat (400) begin
      source = random_source();
      idle(uniform(40.0, 400.0), source);
      mode = below(3);
      length = 1 + below(8);
      target = below(4);
      repeat (length) begin
        source = random_source();
        phase = random_phase();
        if (phase == HALF && source != NONE && (source == RESET ? !rst_n : !ready))
          phase = uniform(0.0, HALF - 2 * SETTLE);
        case (mode)
          0: period(below(2), below(4), below(1024), source, phase);
          1: period(1'b1, target, below(1024), source, phase);
          default: period(1'b0, below(4), below(1024), source, phase);
        endcase
      end
    end

    $display("checks: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
