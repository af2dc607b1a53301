// pll_logic_cosim -- d_cosim wrapper of the fdiv-domain logic (mash111 + pnc) for the analog
// loop in ngspice; not for synthesis. Icarus: iverilog -g2012 -o pll_logic_cosim.vvp
// rtl/cosim/pll_logic_cosim.sv rtl/mash111.sv rtl/pnc.sv, then in the deck
//   .model logic d_cosim simulation="ivlng" sim_args=["pll_logic_cosim.vvp" "+N=24.6173"]
//   alogic [rst_n ref fdiv_raw warm] [steer c5 c4 c3 c2 c1 c0 p3 p2 p1 p0] logic
// One input vector and one output vector (Verilator reorders ports; ivlng maps a vector's
// most significant bit to the first node of the bracket).
//   din  = {rst_n, ref, fdiv_raw, warm}   warm: extra fdiv clock pulses from the deck after the
//          reset, so that the MASH and PNC are past their pipeline's start when the divider's
//          first edge comes (stands in for the sequencer's preset mode, not built yet)
//   dout = {steer, c[5:0], p[3:0]}
// Run-time settings (sim_args after the .vvp file, as vvp plusargs):
//   +N=24.6173            channel as a number (nint = 24 or 25, frac = round((N - nint) 2^20))
//   +nint=24 +frac=647286 channel as the register words (override +N)
//   +pnc_en=1             0: c = 32 and steer = 1 every cycle
//   +dither=1             0: no LSB dither
// Compile time: -Ppll_logic_cosim.P_LATENCY=0|1|2 (see pnc: which divider period a P takes);
// NINT, FRAC, PNC_EN, DITHER give the defaults (Verilator: the only way, -GNINT=... to vlnggen).
// Default: N = 24.6173 (3.692595 GHz, the specification's jitter channel), PNC on, dither on.
`timescale 1ps/1ps
module pll_logic_cosim #(
  parameter int P_LATENCY = 0,
  parameter int NINT      = 24,       // defaults of the run-time settings below
  parameter int FRAC      = 647286,
  parameter int PNC_EN    = 1,
  parameter int DITHER    = 1
) (
  input  wire [3:0]  din,
  output wire [10:0] dout
);
  wire rst_n    = din[3];
  wire ref_clk  = din[2];
  wire fdiv_raw = din[1];
  wire warm     = din[0];

  // Warm start
  // the deck's short pulses on the fdiv clock while the divider's first edge is still far
  wire clk_fdiv = fdiv_raw | warm;

  reg  [4:0]  nint      = 5'(NINT);
  reg  [19:0] frac      = 20'(FRAC);
  reg         pnc_en    = (PNC_EN != 0);
  reg         dither_en = (DITHER != 0);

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
    if ($value$plusargs("nint=%d", v))   nint = v[4:0];
    if ($value$plusargs("frac=%d", v))   frac = v[19:0];
    if ($value$plusargs("pnc_en=%d", v)) pnc_en = (v != 0);
    if ($value$plusargs("dither=%d", v)) dither_en = (v != 0);
    $display("pll_logic_cosim: nint %0d frac %0d (N = %.7f), pnc_en %0d, dither %0d, P_LATENCY %0d",
             nint, frac, nint + frac / 1048576.0, pnc_en, dither_en, P_LATENCY);
  end
`endif

  wire signed [3:0] y;
  wire [4:0]  nint_a;
  wire [19:0] e3;
  wire        d_o;
  wire [3:0]  p;
  wire [5:0]  c, c_fdiv;
  wire        steer, steer_fdiv;

  mash111 u_mash (.clk(clk_fdiv), .rst_n(rst_n), .nint(nint), .frac(frac), .dither_en(dither_en),
                  .y_o(y), .nint_o(nint_a), .e3_o(e3), .d_o(d_o));
  pnc #(.P_LATENCY(P_LATENCY)) u_pnc (.clk(clk_fdiv), .ref_clk(ref_clk), .rst_n(rst_n),
                  .pnc_en(pnc_en), .y_i(y), .nint_i(nint_a), .e3_i(e3), .p(p), .c(c),
                  .steer(steer), .c_fdiv(c_fdiv), .steer_fdiv(steer_fdiv));

  assign dout = {steer, c, p};
endmodule
