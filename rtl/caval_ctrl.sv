// Caval code register

module caval_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    input  logic       we,
    input  logic [9:0] data,
    output logic [9:0] code,
    output logic       ready_sync
);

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
    end else if (we) begin
      code <= data;
    end
  end

endmodule
