// ==============================================================================
//  guilloche_pfd.sv  tri-state PFD with enable
// ==============================================================================

`timescale 1ns/1fs

module guilloche_pfd
  import guilloche_fit_pkg::*;
(
  input  logic ref_clk,
  input  logic fb,
  input  logic en,
  output logic up,
  output logic dn
);

  real delay;
  real overlap;

  logic ref_late   = 1'b0;
  logic fb_late    = 1'b0;
  logic clear      = 1'b0;
  real  up_mark    = -1.0;
  real  dn_mark    = -1.0;
  real  clear_mark = 0.0;

  initial begin
    delay   = value("pfd_delay") * 1.0e9;
    overlap = value("pfd_reset") * 1.0e9;
  end

  // Transport delay of both inputs
  always @(ref_clk) ref_late <= #(delay) ref_clk;
  always @(fb)      fb_late  <= #(delay) fb;

  // Each side is high while its last set is newer than the last clear, and a
  // clear wins a tie.
  always @(posedge ref_late) if (en === 1'b1) up_mark = $realtime;
  always @(posedge fb_late)  if (en === 1'b1) dn_mark = $realtime;
  always @(posedge clear or negedge en) clear_mark = $realtime;

  assign up = (en === 1'b1) && (up_mark > clear_mark);
  assign dn = (en === 1'b1) && (dn_mark > clear_mark);

  // Reset overlap once both are high
  always @(posedge up or posedge dn)
    if (up && dn) begin
      clear <= #(overlap) 1'b1;
      clear <= #(overlap + 0.001) 1'b0;
    end

endmodule
