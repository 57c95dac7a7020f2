// ==============================================================================
//  ctrl_watchdog.sv  reference dropout watchdog
// ==============================================================================

module ctrl_watchdog #(
  parameter int LIMIT = 12
) (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic rst_n,
  input  logic cnt_clk,
  input  logic fb,
  input  logic armed,
  input  logic clear,
  output logic hold,
  output logic hold_seen
);

  // ----------------------------------------------------------------------------
  //  Reference edge count
  // ----------------------------------------------------------------------------

  logic [1:0] ref_gray;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      ref_gray <= 2'b00;
    else
      ref_gray <= {ref_gray[0], ~ref_gray[1]};

  // ----------------------------------------------------------------------------
  //  cnt_clk domain
  // ----------------------------------------------------------------------------
  // Runs whenever the ring does, so it also guards the count windows while
  // the divider is held. LIMIT must exceed the cnt_clk cycles of one ref
  // period at the fastest band and tap.

  logic       cnt_rst_n;
  logic [1:0] cnt_seen;
  logic [1:0] cnt_last;
  logic       cnt_clear;
  logic [4:0] gap;
  logic       hold_cnt;

  ctrl_reset cnt_reset (
    .clk        (cnt_clk),
    .rst_n      (rst_n),
    .rst_sync_n (cnt_rst_n)
  );

  ctrl_sync #(.WIDTH(3)) cnt_sync (
    .clk   (cnt_clk),
    .rst_n (cnt_rst_n),
    .d     ({clear, ref_gray}),
    .q     ({cnt_clear, cnt_seen})
  );

  always_ff @(posedge cnt_clk or negedge cnt_rst_n)
    if (!cnt_rst_n) begin
      cnt_last <= 2'b00;
      gap      <= '0;
      hold_cnt <= 1'b0;
    end else begin
      cnt_last <= cnt_seen;
      if (cnt_seen != cnt_last)
        gap <= '0;
      else if (gap != 5'd31)
        gap <= gap + 1'b1;
      if (cnt_clear)
        hold_cnt <= 1'b0;
      else if (gap >= 5'(LIMIT))
        hold_cnt <= 1'b1;
    end

  // ----------------------------------------------------------------------------
  //  fb domain
  // ----------------------------------------------------------------------------
  // Armed only in lock, where the falling edge of fb sits half a period from
  // every ref edge, so ref_gray is sampled directly without a second flop.
  // This meets the two-period limit on lock at N = 8, where cnt_clk gives only
  // two cycles a period.

  logic       arm_meta;
  logic       arm;
  logic [1:0] fb_seen;
  logic       hold_fb;
  logic       fb_clear_n;

  assign fb_clear_n = ref_rst_n & ~clear;

  always_ff @(negedge fb or negedge armed)
    if (!armed) begin
      arm_meta <= 1'b0;
      arm      <= 1'b0;
    end else begin
      arm_meta <= 1'b1;
      arm      <= arm_meta;
    end

  always_ff @(negedge fb or negedge ref_rst_n)
    if (!ref_rst_n)
      fb_seen <= 2'b00;
    else
      fb_seen <= ref_gray;

  always_ff @(negedge fb or negedge fb_clear_n)
    if (!fb_clear_n)
      hold_fb <= 1'b0;
    else if (arm && ref_gray == fb_seen)
      hold_fb <= 1'b1;

  // ----------------------------------------------------------------------------
  //  Outputs
  // ----------------------------------------------------------------------------

  assign hold = hold_cnt | hold_fb;

  ctrl_sync #(.WIDTH(1)) ref_sync (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (hold),
    .q     (hold_seen)
  );

endmodule
