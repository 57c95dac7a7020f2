// ==============================================================================
//  ctrl_count.sv  VCO cycle count sampled on ref edges
// ==============================================================================

module ctrl_count #(
  parameter int EDGE_BITS = 10
) (
  input  logic                 ref_clk,
  input  logic                 ref_rst_n,
  input  logic                 rst_n,
  input  logic                 cnt_clk,
  input  logic [1:0]           cnt_q,
  output logic [EDGE_BITS+1:0] total
);

  localparam int W = EDGE_BITS;
  localparam logic [W+1:0] ONE = 1;
  localparam logic [W+1:0] TWO = 2;

  function automatic logic [W-1:0] to_gray(input logic [W-1:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [W-1:0] from_gray(input logic [W-1:0] value);
    logic [W-1:0] result;
    result[W-1] = value[W-1];
    for (int bit_index = W - 2; bit_index >= 0; bit_index--)
      result[bit_index] = result[bit_index+1] ^ value[bit_index];
    return result;
  endfunction

  // ----------------------------------------------------------------------------
  //  cnt_clk domain
  // ----------------------------------------------------------------------------
  // Edges are counted on both edges of cnt_clk, so at any instant one of the
  // two counters has been still for at least one VCO cycle. The release of the
  // reset at a rising edge fixes the rising count one below or equal to the
  // falling count, which the decode below relies on.

  logic         cnt_rst_n;
  logic [W-1:0] rise_binary;
  logic [W-1:0] rise_gray;
  logic [W-1:0] fall_binary;
  logic [W-1:0] fall_gray;

  ctrl_reset cnt_reset (
    .clk        (cnt_clk),
    .rst_n      (rst_n),
    .rst_sync_n (cnt_rst_n)
  );

  always_ff @(posedge cnt_clk or negedge cnt_rst_n)
    if (!cnt_rst_n) begin
      rise_binary <= '0;
      rise_gray   <= '0;
    end else begin
      rise_binary <= rise_binary + 1'b1;
      rise_gray   <= to_gray(rise_binary + 1'b1);
    end

  always_ff @(negedge cnt_clk or negedge cnt_rst_n)
    if (!cnt_rst_n) begin
      fall_binary <= '0;
      fall_gray   <= '0;
    end else begin
      fall_binary <= fall_binary + 1'b1;
      fall_gray   <= to_gray(fall_binary + 1'b1);
    end

  // ----------------------------------------------------------------------------
  //  ref domain
  // ----------------------------------------------------------------------------
  // Johnson state (q1, q0) = 00, 01, 11, 10 is phase 0 to 3, and cnt_clk
  // rises on entering phase 3 and falls on entering phase 1.

  logic [2*W+1:0] sample_meta;
  logic [2*W+1:0] sample;
  logic [W-1:0]   rise_count;
  logic [W-1:0]   fall_count;
  logic [1:0]     phase;
  logic [W+1:0]   now;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      sample_meta <= '0;
      sample      <= '0;
    end else begin
      sample_meta <= {rise_gray, fall_gray, cnt_q};
      sample      <= sample_meta;
    end

  assign total = now;

  always_comb begin
    rise_count = from_gray(sample[2*W+1:W+2]);
    fall_count = from_gray(sample[W+1:2]);
    case (sample[1:0])
      2'b00:   phase = 2'd0;
      2'b01:   phase = 2'd1;
      2'b11:   phase = 2'd2;
      default: phase = 2'd3;
    endcase
    case (phase)
      2'd0:    now = {rise_count, 2'b00} + ONE;
      2'd1:    now = {rise_count, 2'b00} + TWO;
      2'd2:    now = {fall_count, 2'b00} - ONE;
      default: now = {fall_count, 2'b00};
    endcase
  end

endmodule
