// ==============================================================================
//  guilloche_lock_window.sv  ref and fb coincidence window
// ==============================================================================

`timescale 1ns/1fs

module guilloche_lock_window
  import guilloche_fit_pkg::*;
(
  input  logic ref_clk,
  input  logic fb,
  output logic win
);

  real  half;
  real  ref_time = -1.0e6;
  real  fb_time  = -2.0e6;
  logic ref_late = 1'b0;
  logic fb_late  = 1'b0;
  logic state    = 1'b0;

  initial half = value("win_half") * 1.0e9;

  always @(posedge ref_clk) ref_time = $realtime;
  always @(posedge fb)      fb_time  = $realtime;

  // Judge each edge once its partner has had win_half to arrive
  always @(ref_clk) ref_late <= #(half) ref_clk;
  always @(fb)      fb_late  <= #(half) fb;

  always @(posedge ref_late or posedge fb_late)
    state = (ref_time - fb_time <= half) && (fb_time - ref_time <= half);

  assign win = state;

endmodule
