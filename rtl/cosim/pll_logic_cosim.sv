// Co-simulation wrapper of the logic
`timescale 1ps/1ps
module pll_logic_cosim #(
  parameter int P_LATENCY = 0,
  parameter int NINT      = 24,       // defaults of the run-time settings below
  parameter int FRAC      = 647286,
  parameter int PNC_EN    = 1,
  parameter int DITHER    = 1,
  parameter int BAND      = 8,
  parameter int TRIM      = 42,
  parameter int CMP_TRIM  = 16,
  parameter int LMS       = 0
) (
  input  wire [4:0]  din,
  output wire [31:0] dout
);
  wire rst_n    = din[4];
  wire ref_clk  = din[3];
  wire fdiv_raw = din[2];
  wire warm     = din[1];
  wire late     = din[0];   // the pump level's late sample

  // Warm start
  // the deck's short pulses on the fdiv clock while the divider's first edge is still far;
  // each makes one rising edge whatever fdiv_raw's level (an OR lost them while it was high)
  wire clk_fdiv = fdiv_raw ^ warm;

  reg  [4:0]  nint      = 5'(NINT);
  reg  [19:0] frac      = 20'(FRAC);
  reg         pnc_en    = (PNC_EN != 0);
  reg         dither_en = (DITHER != 0);
  reg  [3:0]  band      = 4'(BAND);
  reg  [6:0]  trim      = 7'(TRIM);
  reg  [4:0]  cmp_trim  = 5'(CMP_TRIM);
  reg         lms_run   = (LMS != 0);

  wire [7:0] rdata;
  wire       pd, force_vmid, short_in, steer, lock;
  wire [3:0] band_o, p;
  wire [6:0] trim_o;
  wire [4:0] cmp_trim_o;
  wire [2:0] icp;
  wire [5:0] code;

  pll_logic #(.P_LATENCY(P_LATENCY)) u_logic (
    .clk_ref_i(ref_clk), .clk_fdiv_i(clk_fdiv), .rst_ni(rst_n),
    .reg_we_i(1'b0), .reg_addr_i(4'h0), .reg_wdata_i(8'h00), .reg_rdata_o(rdata),
    .cmp_q_i(1'b0), .up_i(1'b0), .dn_i(1'b0), .late_i(late),
    .pd_o(pd), .force_o(force_vmid), .short_o(short_in), .band_o(band_o), .trim_o(trim_o),
    .cmp_trim_o(cmp_trim_o), .icp_o(icp), .p_o(p), .code_o(code), .steer_o(steer),
    .lock_o(lock));

`ifndef VERILATOR
  // Verilator's d_cosim shim hands the model no command line ($value$plusargs stops it):
  // there the settings are the parameters, e.g. ngspice vlnggen ... -GNINT=25 -GFRAC=209715.
  initial begin : settings
    real    n;
    integer v, fr;
    if ($value$plusargs("N=%f", n)) begin
      v  = (n >= 25.0) ? 25 : 24;
      fr = $rtoi((n - v) * 1048576.0 + 0.5);
      if (fr > 1048575) fr = 1048575;
      if (fr < 0) fr = 0;
      nint = v[4:0]; frac = fr[19:0];
    end
    if ($value$plusargs("nint=%d", v))     nint = v[4:0];
    if ($value$plusargs("frac=%d", v))     frac = v[19:0];
    if ($value$plusargs("pnc_en=%d", v))   pnc_en = (v != 0);
    if ($value$plusargs("dither=%d", v))   dither_en = (v != 0);
    if ($value$plusargs("band=%d", v))     band = v[3:0];
    if ($value$plusargs("trim=%d", v))     trim = v[6:0];
    if ($value$plusargs("cmp_trim=%d", v)) cmp_trim = v[4:0];
    if ($value$plusargs("lms=%d", v))      lms_run = (v != 0);
    $display("pll_logic_cosim: nint %0d frac %0d (N = %.7f), pnc_en %0d, dither %0d, band %0d, trim %0d, cmp_trim %0d, lms %0d, P_LATENCY %0d",
             nint, frac, nint + frac / 1048576.0, pnc_en, dither_en, band, trim, cmp_trim,
             lms_run, P_LATENCY);
  end
`endif

  // Preset registers
  // ctrl = {lms_freeze 0, pnc_off, dither, lms_run, preset 1}
  initial begin : preset
    force u_logic.u_regs.ctrl_q        = {1'b0, !pnc_en, dither_en, lms_run, 1'b1};
    force u_logic.u_regs.nint_shadow_q = nint;
    force u_logic.u_regs.nint_q        = nint;
    force u_logic.u_regs.frac_shadow_q = frac;
    force u_logic.u_regs.frac_q        = frac;
    force u_logic.u_regs.band_q        = band;
    force u_logic.u_regs.trim_q        = trim;
    force u_logic.u_regs.cmp_q         = cmp_trim;
    // the channel word {int_mode 0, pnc_en, dither, nint, frac} already across
    force u_logic.u_chan.word_q        = {1'b0, pnc_en, dither_en, nint, frac};
  end

  // Released with the reference domain's reset
  always @(posedge u_logic.rst_ref_n) begin
    release u_logic.u_regs.ctrl_q;
    release u_logic.u_regs.nint_shadow_q;
    release u_logic.u_regs.nint_q;
    release u_logic.u_regs.frac_shadow_q;
    release u_logic.u_regs.frac_q;
    release u_logic.u_regs.band_q;
    release u_logic.u_regs.trim_q;
    release u_logic.u_regs.cmp_q;
    release u_logic.u_chan.word_q;
  end

  // To the deck: the lock detector's late miss (a reference cycle long, cycle n's two cycles
  // late), the pump current code and the preset's settings, then the cycle's code and modulus;
  // 32 bits, the most that ivlng passes back (a 33rd stalls the run)
  wire late_miss = u_logic.u_lock.late_miss;
  assign dout = {late_miss, icp, short_in, cmp_trim_o, trim_o, band_o, steer, code, p};
endmodule
