// ==============================================================================
//  guilloche_core_model.sv  real-number model of the analog core
// ==============================================================================

`timescale 1ns/1fs

module guilloche_core_model
  import guilloche_fit_pkg::*;
(
  input  logic        ref_clk,
  input  logic [2:0]  p,
  input  logic        div_rst,
  input  logic [2:0]  band,
  input  logic [2:0]  icp,
  input  logic [2:0]  ctrim,
  input  logic        ldo_en,
  input  logic        preset,
  input  logic        fallback,
  input  logic        cp_en,
  input  logic [2:0]  vsel,
  input  logic        pre,
  output logic        fb,
  output logic        cnt_clk,
  output logic [1:0]  cnt_q,
  output logic [3:0]  mode,
  output logic        win,
  output logic [11:0] ph
);

  // ----------------------------------------------------------------------------
  //  Test hooks and observables
  // ----------------------------------------------------------------------------

  // temp_c takes the fit value before any process runs, so a testbench can
  // set it at time zero.
  real temp_c      = value("temp_c");
  bit  wrong_mode  = 1'b0;
  bit  dead_ring   = 1'b0;
  int  runt_bit    = -1;
  int  fail_checks = 0;

  real vctrl;
  real vint;
  real vreg;
  real freq_hz;

  // Analog update step in ns. The filter is exact between pump events, and
  // the step only sets how often the regulator and the ring see vctrl.
  real  tick_ns = 0.05;
  logic tick    = 1'b0;

  initial
    if ($value$plusargs("tick_ps=%g", tick_ns))
      tick_ns = tick_ns * 1.0e-3;

  always #(tick_ns) tick = ~tick;

  // ----------------------------------------------------------------------------
  //  Mode of the coupled ring
  // ----------------------------------------------------------------------------
  // wrong_mode holds until the next preset. A release while fail_checks is
  // above zero comes up in the unwanted mode and uses one of them.

  bit   failed_release = 1'b0;
  bit   wrong;

  always @(posedge preset) begin
    wrong_mode     = 1'b0;
    failed_release = 1'b0;
  end

  always @(negedge preset)
    if (fail_checks > 0) begin
      fail_checks--;
      failed_release = 1'b1;
    end

  assign wrong = wrong_mode || failed_release;

  // ----------------------------------------------------------------------------
  //  Blocks
  // ----------------------------------------------------------------------------

  logic a0;
  logic up;
  logic dn;
  real  tap;
  real  current;
  real  vreg_slope;
  real  vreg_time;

  guilloche_vset vset (
    .vsel    (vsel),
    .tap     (tap)
  );

  guilloche_pump pump (
    .up      (up),
    .dn      (dn),
    .en      (cp_en),
    .icp     (icp),
    .current (current)
  );

  guilloche_filter filter (
    .current (current),
    .ctrim   (ctrim),
    .pre     (pre),
    .tap     (tap),
    .cp_en   (cp_en),
    .tick    (tick),
    .vctrl   (vctrl),
    .vint    (vint)
  );

  guilloche_ldo ldo (
    .en      (ldo_en),
    .vsel    (vsel),
    .vctrl   (vctrl),
    .tap     (tap),
    .tick    (tick),
    .vreg    (vreg),
    .slope   (vreg_slope),
    .updated (vreg_time)
  );

  guilloche_ring ring (
    .band    (band),
    .preset  (preset),
    .fallback(fallback),
    .vreg      (vreg),
    .vreg_slope(vreg_slope),
    .vreg_time (vreg_time),
    .temp_c  (temp_c),
    .wrong   (wrong),
    .dead    (dead_ring),
    .ph      (ph),
    .a0      (a0),
    .freq_hz (freq_hz)
  );

  guilloche_mode_flops flops (
    .a0      (a0),
    .preset  (preset),
    .d       ({ph[9], ph[3], ph[10], ph[2]}),
    .dead    (dead_ring),
    .runt_bit(runt_bit),
    .mode    (mode)
  );

  guilloche_divider divider (
    .fin     (a0),
    .p       (p),
    .rst     (div_rst),
    .fb      (fb),
    .cnt_clk (cnt_clk),
    .cnt_q   (cnt_q)
  );

  guilloche_pfd pfd (
    .ref_clk (ref_clk),
    .fb      (fb),
    .en      (cp_en),
    .up      (up),
    .dn      (dn)
  );

  guilloche_lock_window window (
    .ref_clk (ref_clk),
    .fb      (fb),
    .win     (win)
  );

  // ----------------------------------------------------------------------------
  //  Port checks
  // ----------------------------------------------------------------------------

  bit regulated = 1'b0;
  bit released  = 1'b0;

  always @(posedge ldo_en) regulated = 1'b1;
  always @(negedge preset) if (regulated) released = 1'b1;

  bit input_unknown  = 1'b0;
  bit output_unknown = 1'b0;

  // Each check reports once when it starts to fail
  always @(ref_clk or p or div_rst or band or icp or ctrim or ldo_en or preset or
           fallback or cp_en or vsel or pre)
    if (regulated && unknown({ref_clk, p, div_rst, band, icp, ctrim, ldo_en,
                              preset, fallback, cp_en, vsel, pre})) begin
      if (!input_unknown)
        fail("core", $sformatf("unknown input: p %b div_rst %b band %b icp %b ctrim %b ldo_en %b preset %b fallback %b cp_en %b vsel %b pre %b",
                               p, div_rst, band, icp, ctrim, ldo_en, preset, fallback, cp_en, vsel, pre));
      input_unknown = 1'b1;
    end else
      input_unknown = 1'b0;

  always @(p or div_rst)
    if (div_rst === 1'b0 && !unknown(p) && p > 3'd5)
      fail("core", $sformatf("p = %0d gives N = %0d, above 13", p, 8 + p));

  // The phases are checked at the clock edge only, to keep the check off the
  // ring's own time steps.
  always @(fb or cnt_clk or cnt_q or mode or win or posedge a0)
    if (released && unknown({fb, cnt_clk, cnt_q, mode, win, ph})) begin
      if (!output_unknown)
        fail("core", "unknown output after reset");
      output_unknown = 1'b1;
    end else
      output_unknown = 1'b0;

endmodule
