// ==============================================================================
//  ctrl_regs.sv  register block on ref
// ==============================================================================

// ------------------------------------------------------------------------------
//  Register map
// ------------------------------------------------------------------------------
//  addr  name       access  reset  bits
//  0x0   N          rw      12     [3:0] N, 8 to 13
//  0x1   CONTROL    rw      0x00   [0] restart (reads 0), [1] band override,
//                                  [2] pump override, [3] trim override
//  0x2   BAND_OVR   rw      0x00   [2:0] band code while overridden
//  0x3   ICP_OVR    rw      0x00   [2:0] pump code while overridden
//  0x4   CTRIM_OVR  rw      0x00   [2:0] trim code while overridden
//  0x5   MARGIN     rw      8      [7:0] drift margin, % of target
//  0x6   STATUS     r, w1c  0x00   [0] locked, [1] calibrating, [2] cal_fail,
//                                  [3] fallback, [4] refused N range,
//                                  [5] refused busy, [6] margin short,
//                                  [7] ref lost
//  0x7   MODE       r       0x00   [3:0] mode word last taken,
//                                  [5:4] failed mode checks,
//                                  [7:6] path into fallback (preset release,
//                                  recheck after search, gain step, in lock)
//  0x8   CODES      r       -      [2:0] band, [5:3] pump code in use
//  0x9   TRIM       r       -      [2:0] trim code, [5:3] vsel in use
//  0xA   PUMP_LOW   r       -      [2:0] interval 1, [5:3] interval 2 pump code
//  0xB   PUMP_HIGH  r       -      [2:0] interval 3, [5:3] interval 4 pump code
//  0xC   FAIL       r       0x00   [2:0] cal_fail reason, [7:3] sequencer state
//  0xD-F            r       0x00

module ctrl_regs #(
  parameter int N_RESET      = 12,
  parameter int MARGIN_RESET = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_wr,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,

  input  logic        calibrating,
  input  logic        locked,
  input  logic        cal_fail,
  input  logic        fallback,
  input  logic        margin_set,
  input  logic        ref_lost_set,
  input  logic [3:0]  word_taken,
  input  logic [1:0]  fail_count,
  input  logic [1:0]  fallback_path,
  input  logic [2:0]  band,
  input  logic [2:0]  icp,
  input  logic [2:0]  ctrim,
  input  logic [2:0]  vsel,
  input  logic [11:0] pump_codes,
  input  logic [2:0]  fail_reason,
  input  logic [4:0]  state_code,

  output logic [3:0]  n_value,
  output logic        n_write,
  output logic        restart,
  output logic        band_override,
  output logic        icp_override,
  output logic        ctrim_override,
  output logic [2:0]  band_value,
  output logic [2:0]  icp_value,
  output logic [2:0]  ctrim_value,
  output logic [7:0]  margin
);

  localparam logic [3:0] ADDR_N         = 4'h0;
  localparam logic [3:0] ADDR_CONTROL   = 4'h1;
  localparam logic [3:0] ADDR_BAND_OVR  = 4'h2;
  localparam logic [3:0] ADDR_ICP_OVR   = 4'h3;
  localparam logic [3:0] ADDR_CTRIM_OVR = 4'h4;
  localparam logic [3:0] ADDR_MARGIN    = 4'h5;
  localparam logic [3:0] ADDR_STATUS    = 4'h6;
  localparam logic [3:0] ADDR_MODE      = 4'h7;
  localparam logic [3:0] ADDR_CODES     = 4'h8;
  localparam logic [3:0] ADDR_TRIM      = 4'h9;
  localparam logic [3:0] ADDR_PUMP_LOW  = 4'hA;
  localparam logic [3:0] ADDR_PUMP_HIGH = 4'hB;
  localparam logic [3:0] ADDR_FAIL      = 4'hC;

  logic [3:0] sticky;
  logic       busy_write;
  logic       range_write;

  // Every write but a status clear is refused while calibrating
  assign busy_write  = reg_wr && calibrating && reg_addr != ADDR_STATUS;
  assign range_write = reg_wr && !calibrating && reg_addr == ADDR_N &&
                       (reg_wdata < 8'd8 || reg_wdata > 8'd13);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      n_value        <= 4'(N_RESET);
      n_write        <= 1'b0;
      restart        <= 1'b0;
      band_override  <= 1'b0;
      icp_override   <= 1'b0;
      ctrim_override <= 1'b0;
      band_value     <= '0;
      icp_value      <= '0;
      ctrim_value    <= '0;
      margin         <= 8'(MARGIN_RESET);
      sticky         <= '0;
    end else begin
      n_write <= 1'b0;
      restart <= 1'b0;

      // Sticky status
      if (reg_wr && reg_addr == ADDR_STATUS)
        sticky <= sticky & ~reg_wdata[7:4];
      if (range_write)
        sticky[0] <= 1'b1;
      if (busy_write)
        sticky[1] <= 1'b1;
      if (margin_set)
        sticky[2] <= 1'b1;
      if (ref_lost_set)
        sticky[3] <= 1'b1;

      // Writes
      if (reg_wr && !calibrating)
        case (reg_addr)
          ADDR_N:
            if (!range_write) begin
              n_value <= reg_wdata[3:0];
              n_write <= 1'b1;
            end
          ADDR_CONTROL: begin
            restart        <= reg_wdata[0];
            band_override  <= reg_wdata[1];
            icp_override   <= reg_wdata[2];
            ctrim_override <= reg_wdata[3];
          end
          ADDR_BAND_OVR:  band_value  <= reg_wdata[2:0];
          ADDR_ICP_OVR:   icp_value   <= reg_wdata[2:0];
          ADDR_CTRIM_OVR: ctrim_value <= reg_wdata[2:0];
          ADDR_MARGIN:    margin      <= reg_wdata;
          default: ;
        endcase
    end

  always_comb
    case (reg_addr)
      ADDR_N:         reg_rdata = {4'd0, n_value};
      ADDR_CONTROL:   reg_rdata = {4'd0, ctrim_override, icp_override, band_override, 1'b0};
      ADDR_BAND_OVR:  reg_rdata = {5'd0, band_value};
      ADDR_ICP_OVR:   reg_rdata = {5'd0, icp_value};
      ADDR_CTRIM_OVR: reg_rdata = {5'd0, ctrim_value};
      ADDR_MARGIN:    reg_rdata = margin;
      ADDR_STATUS:    reg_rdata = {sticky, fallback, cal_fail, calibrating, locked};
      ADDR_MODE:      reg_rdata = {fallback_path, fail_count, word_taken};
      ADDR_CODES:     reg_rdata = {2'd0, icp, band};
      ADDR_TRIM:      reg_rdata = {2'd0, vsel, ctrim};
      ADDR_PUMP_LOW:  reg_rdata = {2'd0, pump_codes[5:3], pump_codes[2:0]};
      ADDR_PUMP_HIGH: reg_rdata = {2'd0, pump_codes[11:9], pump_codes[8:6]};
      ADDR_FAIL:      reg_rdata = {state_code, fail_reason};
      default:        reg_rdata = 8'd0;
    endcase

endmodule
