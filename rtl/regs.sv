// Register block
module regs #(
  parameter logic [2:0] ICP_RESET  = 3'd4,
  parameter logic [6:0] TRIM_RESET = 7'd52     // the unity trims' middle, 41-62 over corners
) (
  input  logic        clk_i,          // reference
  input  logic        rst_ni,
  input  logic        we_i,
  input  logic [3:0]  addr_i,
  input  logic [7:0]  wdata_i,
  output logic [7:0]  rdata_o,
  // status and values in use
  input  logic        lock_i,
  input  logic        band_done_i,
  input  logic        fail_i,
  input  logic        calibrated_i,
  input  logic [3:0]  fault_i,        // {fast gear time-out, LMS at an end, comparator at an end, no fdiv clock}
  input  logic [3:0]  state_i,
  input  logic [3:0]  band_i,
  input  logic [6:0]  trim_i,
  input  logic [4:0]  cmp_trim_i,
  // settings
  output logic        preset_o,
  output logic        lms_run_o,
  output logic        dither_o,
  output logic        pnc_off_o,
  output logic        lms_freeze_o,
  output logic [4:0]  nint_o,         // committed channel
  output logic [19:0] frac_o,
  output logic        commit_o,       // one cycle
  output logic        icp_write_o,    // one cycle after an icp write
  output logic [3:0]  band_o,         // preset values
  output logic [6:0]  trim_o,
  output logic [2:0]  icp_o,
  output logic [4:0]  cmp_trim_o
);
  localparam logic [3:0] AddrCtrl   = 4'h0;
  localparam logic [3:0] AddrNint   = 4'h1;
  localparam logic [3:0] AddrFrac0  = 4'h2;
  localparam logic [3:0] AddrFrac1  = 4'h3;
  localparam logic [3:0] AddrFrac2  = 4'h4;
  localparam logic [3:0] AddrCommit = 4'h5;
  localparam logic [3:0] AddrStatus = 4'h6;
  localparam logic [3:0] AddrBand   = 4'h7;
  localparam logic [3:0] AddrTrim   = 4'h8;
  localparam logic [3:0] AddrIcp    = 4'h9;
  localparam logic [3:0] AddrCmp    = 4'ha;
  localparam logic [3:0] AddrFault  = 4'hb;

  logic [4:0]  ctrl_q;
  logic [4:0]  nint_shadow_q, nint_q;
  logic [19:0] frac_shadow_q, frac_q;
  logic        commit_q, icp_write_q;
  logic [3:0]  band_q;
  logic [6:0]  trim_q;
  logic [2:0]  icp_q;
  logic [4:0]  cmp_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_q        <= 5'b00100;
      nint_shadow_q <= 5'd24;
      nint_q        <= 5'd24;
      frac_shadow_q <= '0;
      frac_q        <= '0;
      commit_q      <= 1'b0;
      icp_write_q   <= 1'b0;
      band_q        <= 4'd8;
      trim_q        <= TRIM_RESET;
      icp_q         <= ICP_RESET;
      cmp_q         <= 5'd16;
    end else begin
      commit_q    <= 1'b0;
      icp_write_q <= 1'b0;
      if (we_i) begin
        unique case (addr_i)
          AddrCtrl:   ctrl_q               <= wdata_i[4:0];
          AddrNint:   nint_shadow_q        <= wdata_i[4:0];
          AddrFrac0:  frac_shadow_q[7:0]   <= wdata_i;
          AddrFrac1:  frac_shadow_q[15:8]  <= wdata_i;
          AddrFrac2:  frac_shadow_q[19:16] <= wdata_i[3:0];
          // Commit: the channel moves as one word
          AddrCommit: begin
            nint_q   <= nint_shadow_q;
            frac_q   <= frac_shadow_q;
            commit_q <= 1'b1;
          end
          AddrBand:   band_q <= wdata_i[3:0];
          AddrTrim:   trim_q <= wdata_i[6:0];
          // Pump current: the pump follows at once, the LMS restarts (design review, DR45)
          AddrIcp: begin
            icp_q       <= wdata_i[2:0];
            icp_write_q <= 1'b1;
          end
          AddrCmp:    cmp_q  <= wdata_i[4:0];
          default: ;
        endcase
      end
    end
  end

  // Read mux
  always_comb begin
    unique case (addr_i)
      AddrCtrl:   rdata_o = {3'b000, ctrl_q};
      AddrNint:   rdata_o = {3'b000, nint_shadow_q};
      AddrFrac0:  rdata_o = frac_shadow_q[7:0];
      AddrFrac1:  rdata_o = frac_shadow_q[15:8];
      AddrFrac2:  rdata_o = {4'b0000, frac_shadow_q[19:16]};
      AddrStatus: rdata_o = {state_i, calibrated_i, fail_i, band_done_i, lock_i};
      AddrBand:   rdata_o = {4'b0000, band_i};
      AddrTrim:   rdata_o = {1'b0, trim_i};
      AddrIcp:    rdata_o = {5'b00000, icp_q};
      AddrCmp:    rdata_o = {3'b000, cmp_trim_i};
      AddrFault:  rdata_o = {4'b0000, fault_i};
      default:    rdata_o = 8'h00;
    endcase
  end

  assign preset_o     = ctrl_q[0];
  assign lms_run_o    = ctrl_q[1];
  assign dither_o     = ctrl_q[2];
  assign pnc_off_o    = ctrl_q[3];
  assign lms_freeze_o = ctrl_q[4];
  assign nint_o       = nint_q;
  assign frac_o       = frac_q;
  assign commit_o     = commit_q;
  assign icp_write_o  = icp_write_q;
  assign band_o       = band_q;
  assign trim_o       = trim_q;
  assign icp_o        = icp_q;
  assign cmp_trim_o   = cmp_q;
endmodule
