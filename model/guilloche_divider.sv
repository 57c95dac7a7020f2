// ==============================================================================
//  guilloche_divider.sv  2/3 chain divider and count prescaler
// ==============================================================================

`timescale 1ns/1fs

module guilloche_divider
  import guilloche_fit_pkg::*;
(
  input  logic       fin,
  input  logic [2:0] p,
  input  logic       rst,
  output logic       fb,
  output logic       cnt_clk,
  output logic [1:0] cnt_q
);

  real delay;
  int  first;

  int   remaining = 0;
  int   high_left = 0;
  logic fb_state  = 1'b0;
  logic fb_late   = 1'b0;
  logic q0        = 1'b0;
  logic q1        = 1'b0;

  initial begin
    delay = value("div_delay") * 1.0e9;
    first = int'(value("div_first_cycles"));
    if (first < 1)
      $fatal(1, "divider: div_first_cycles = %0d must be 1 or more", first);
    remaining = first;
  end

  // ----------------------------------------------------------------------------
  //  2/3 chain
  // ----------------------------------------------------------------------------
  // The chain takes the modulus when a period starts, and fb stays high for
  // half of it.

  always @(posedge fin or posedge rst)
    if (rst) begin
      remaining = first;
      high_left = 0;
      fb_state = 1'b0;
    end else begin
      if (high_left > 0) begin
        high_left--;
        if (high_left == 0)
          fb_state = 1'b0;
      end
      remaining--;
      if (remaining == 0) begin
        remaining = 8 + p;
        high_left = (8 + p) / 2;
        fb_state = 1'b1;
      end
    end

  // The reset gates the delayed output, so a rise still in flight when the
  // reset arrives never reaches fb.
  always @(fb_state) fb_late <= #(delay) fb_state;

  assign fb = fb_late & ~rst;

  // ----------------------------------------------------------------------------
  //  Count prescaler
  // ----------------------------------------------------------------------------
  // A Johnson pair with no reset, so (q1, q0) steps 00, 01, 11, 10 and
  // cnt_clk is the complement of q0.

  always @(posedge fin) begin
    q0 <= #(delay) ~q1;
    q1 <= #(delay) q0;
  end

  assign cnt_q   = {q1, q0};
  assign cnt_clk = ~q0;

endmodule
