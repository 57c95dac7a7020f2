// ==============================================================================
//  guilloche_filter.sv  loop filter with C1 trim, clamp and precharge
// ==============================================================================

`timescale 1ns/1fs

module guilloche_filter
  import guilloche_fit_pkg::*;
(
  input  real        current,
  input  logic [2:0] ctrim,
  input  logic       pre,
  input  real        tap,
  input  logic       cp_en,
  input  logic       tick,
  output real        vctrl,
  output real        vint
);

  localparam real V_LOW  = 0.15;
  localparam real V_HIGH = 0.35;

  real r1 [8];
  real c1 [8];
  real c2 [8];
  real clamp;
  real pre_tau;

  real vc       = 0.0;
  real vi       = 0.0;
  real held     = 0.0;
  real last     = 0.0;
  bit  held_pre = 1'b0;
  real held_tap = 0.0;
  int  code     = 0;
  bit  outside  = 1'b0;

  initial begin
    for (int t = 0; t < 8; t++) begin
      r1[t] = indexed("r1_t", t);
      c1[t] = indexed("c1_t", t);
      c2[t] = indexed("c2_t", t);
    end
    clamp   = value("vctrl_clamp");
    pre_tau = value("pre_tau");
  end

  // ----------------------------------------------------------------------------
  //  Exact step under a constant pump current
  // ----------------------------------------------------------------------------
  // The charge on C1 and C2 grows linearly and the voltage across R1 settles
  // exponentially with R1 C1 C2 / (C1 + C2). The precharge then pulls both
  // nodes to the tap, and the clamp takes whatever lifts vctrl past its top.

  task automatic advance(real span);
    real total;
    real charge;
    real across;
    real settled;
    real tau;
    real pull;

    total   = c1[code] + c2[code];
    charge  = c2[code] * vc + c1[code] * vi + held * span;
    tau     = r1[code] * c1[code] * c2[code] / total;
    settled = held * r1[code] * c1[code] / total;
    across  = settled + (vc - vi - settled) * $exp(-span / tau);
    vc = (charge + c1[code] * across) / total;
    vi = (charge - c2[code] * across) / total;

    if (held_pre) begin
      pull = $exp(-span / pre_tau);
      vc = held_tap + (vc - held_tap) * pull;
      vi = held_tap + (vi - held_tap) * pull;
    end

    if (vc > clamp)
      vc = clamp;
  endtask

  always @(tick or current or ctrim or pre or tap) begin
    if ($realtime > last)
      advance(($realtime - last) * 1.0e-9);
    last     = $realtime;
    held     = current;
    held_pre = (pre === 1'b1);
    held_tap = tap;
    if (!unknown(ctrim))
      code = ctrim;
    vctrl = vc;
    vint  = vi;
  end

  // ----------------------------------------------------------------------------
  //  Window check
  // ----------------------------------------------------------------------------

  always @(tick)
    if (cp_en === 1'b1 && (vc < V_LOW || vc > V_HIGH)) begin
      if (!outside)
        fail("filter", $sformatf("vctrl = %0.4f V is outside %0.2f to %0.2f V with the pump on",
                                 vc, V_LOW, V_HIGH));
      outside = 1'b1;
    end else
      outside = 1'b0;

endmodule
