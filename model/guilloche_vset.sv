// ==============================================================================
//  guilloche_vset.sv  set-voltage ladder tap selector
// ==============================================================================

`timescale 1ns/1fs

module guilloche_vset
  import guilloche_fit_pkg::*;
(
  input  logic [2:0] vsel,
  output real        tap
);

  real taps [6];

  initial begin
    taps[0] = 0.0;
    for (int k = 1; k <= 5; k++)
      taps[k] = indexed("tap", k);
  end

  // vsel 0 routes vctrl to the regulator, so the ladder output is unused there
  assign tap = (vsel >= 3'd1 && vsel <= 3'd5) ? taps[vsel] : taps[5];

  always @(vsel)
    if (!unknown(vsel) && vsel > 3'd5)
      fail("vset", $sformatf("vsel = %0d has no tap", vsel));

endmodule
