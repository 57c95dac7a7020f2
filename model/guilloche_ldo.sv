// ==============================================================================
//  guilloche_ldo.sv  ring regulator with first-order lag
// ==============================================================================

`timescale 1ns/1fs

module guilloche_ldo
  import guilloche_fit_pkg::*;
(
  input  logic       en,
  input  logic [2:0] vsel,
  input  real        vctrl,
  input  real        tap,
  input  logic       tick,
  output real        vreg,
  output real        slope,
  output real        updated
);

  real gain;
  real offset;
  real tau;
  real vin;
  real target;
  real last       = 0.0;
  real state      = 0.0;
  real vreg_slope = 0.0;

  initial begin
    gain   = value("ldo_gain");
    offset = value("ldo_offset");
    tau    = value("ldo_tau") * 1.0e9;
    if (tau <= 0.0)
      $fatal(1, "ldo: ldo_tau must be positive");
  end

  // ----------------------------------------------------------------------------
  //  Lag
  // ----------------------------------------------------------------------------
  // vctrl moves smoothly between updates, so its target is taken as a ramp
  // from the last value to the new one (first-order hold). A switch of the
  // input or of the enable is a step, taken at the end of the interval.

  bit  source_filter = 1'b0;
  bit  source_on     = 1'b0;
  real ramp_target;
  real decay;
  real span;

  always @(tick or vctrl or tap or en or vsel) begin
    vin = (vsel == 3'd0) ? vctrl : tap;
    ramp_target = (en === 1'b1) ? gain * vin + offset : 0.0;
    span = $realtime - last;
    if (span > 0.0 && tau > 0.0) begin
      decay = $exp(-span / tau);
      if (source_filter == (vsel == 3'd0) && source_on == (en === 1'b1))
        state = ramp_target + (state - target) * decay -
                (ramp_target - target) * tau / span * (1.0 - decay);
      else
        state = target + (state - target) * decay;
    end
    last          = $realtime;
    target        = ramp_target;
    source_filter = (vsel == 3'd0);
    source_on     = (en === 1'b1);
    vreg_slope    = tau > 0.0 ? (target - state) / tau : 0.0;
  end


  assign vreg    = state;
  assign slope   = vreg_slope;
  assign updated = last;

endmodule
