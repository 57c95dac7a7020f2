// ==============================================================================
//  guilloche_pump.sv  charge pump with 3-bit current code
// ==============================================================================

`timescale 1ns/1fs

module guilloche_pump
  import guilloche_fit_pkg::*;
(
  input  logic       up,
  input  logic       dn,
  input  logic       en,
  input  logic [2:0] icp,
  output real        current
);

  real up_current [8];
  real dn_current [8];
  real leak;

  initial begin
    for (int c = 0; c < 8; c++) begin
      up_current[c] = indexed("icp_up_c", c);
      dn_current[c] = indexed("icp_dn_c", c);
    end
    leak = value("cp_leak");
  end

  // Current into vctrl. The leakage flows whether or not the pump is enabled.
  assign current = leak + ((en === 1'b1 && !unknown(icp)) ?
                           ((up === 1'b1) ? up_current[icp] : 0.0) -
                           ((dn === 1'b1) ? dn_current[icp] : 0.0) : 0.0);

endmodule
