// ==============================================================================
//  ctrl_lock.sv  lock and loss-of-lock detector
// ==============================================================================

module ctrl_lock #(
  parameter int LOCK_CYCLES = 16,
  parameter int LOSS_CYCLES = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic win,
  output logic locked,
  output logic lost
);

  logic       win_seen;
  logic [4:0] run;

  ctrl_sync #(.WIDTH(1)) win_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (win),
    .q     (win_seen)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      locked <= 1'b0;
      lost   <= 1'b0;
      run    <= '0;
    end else begin
      lost <= 1'b0;
      if (!enable) begin
        locked <= 1'b0;
        run    <= '0;
      end else if (!locked) begin
        if (!win_seen)
          run <= '0;
        else if (run == 5'(LOCK_CYCLES - 1)) begin
          locked <= 1'b1;
          run    <= '0;
        end else
          run <= run + 1'b1;
      end else begin
        if (win_seen)
          run <= '0;
        else if (run == 5'(LOSS_CYCLES - 1)) begin
          locked <= 1'b0;
          lost   <= 1'b1;
          run    <= '0;
        end else
          run <= run + 1'b1;
      end
    end

endmodule
