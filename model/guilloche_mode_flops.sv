// ==============================================================================
//  guilloche_mode_flops.sv  mode word flops on ring A
// ==============================================================================

`timescale 1ns/1fs

module guilloche_mode_flops (
  input  logic       a0,
  input  logic       preset,
  input  logic [3:0] d,
  input  bit         dead,
  input  int         runt_bit,
  output logic [3:0] mode
);

  localparam real CLK_TO_Q = 0.015;
  localparam real RUNT     = 0.004;

  logic [3:0] q    = 4'b0000;
  logic [3:0] runt = 4'b0000;

  // d is {d0, b2, c0, c2}, taken at the rising edge of a0
  always @(posedge a0 or posedge preset)
    if (preset)
      q <= 4'b0000;
    else
      q <= #(CLK_TO_Q) d;

  // Runt toward vdd a few ps wide just after the clock edge
  always @(posedge a0)
    if (runt_bit >= 0 && runt_bit < 4 && !preset) begin
      #(CLK_TO_Q);
      runt[runt_bit] = 1'b1;
      #(RUNT);
      runt = 4'b0000;
    end

  assign mode = dead ? 4'b0000 : (q | runt);

endmodule
