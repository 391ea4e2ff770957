// Caval code register and trim words

module caval_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    input  logic       we,
    input  logic [1:0] addr,
    input  logic [9:0] data,
    output logic [9:0] code,
    output logic [6:0] trim_lo,
    output logic [6:0] trim_hi,
    output logic       ready_sync
);

  // register addresses
  localparam logic [1:0] ADDR_CODE = 2'd0;
  localparam logic [1:0] ADDR_TRIM_LO = 2'd1;
  localparam logic [1:0] ADDR_TRIM_HI = 2'd2;

  // trim words that leave the window untrimmed
  localparam logic [6:0] TRIM_LO_RESET = 7'd62;
  localparam logic [6:0] TRIM_HI_RESET = 7'd49;

  logic sync_clear_n;
  logic ready_meta;

  // Clear the synchroniser while reset is held or the bias is not ready. Both are
  // asynchronous to clk, so only their release is synchronised.
  assign sync_clear_n = rst_n & ready;

  // two-flop synchroniser for ready
  always_ff @(posedge clk or negedge sync_clear_n) begin
    if (!sync_clear_n) begin
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
    end else begin
      ready_meta <= 1'b1;
      ready_sync <= ready_meta;
    end
  end

  // code register, held at code 0 until ready_sync is high
  always_ff @(posedge clk or negedge ready_sync) begin
    if (!ready_sync) begin
      code <= '0;
    end else if (we && addr == ADDR_CODE) begin
      code <= data;
    end
  end

  // trim words, held at their reset words until ready_sync is high
  always_ff @(posedge clk or negedge ready_sync) begin
    if (!ready_sync) begin
      trim_lo <= TRIM_LO_RESET;
      trim_hi <= TRIM_HI_RESET;
    end else if (we) begin
      if (addr == ADDR_TRIM_LO) trim_lo <= data[6:0];
      if (addr == ADDR_TRIM_HI) trim_hi <= data[6:0];
    end
  end

endmodule
