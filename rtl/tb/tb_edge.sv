// tb_edge -- mash111 + pnc clocked by a behavioural divider that counts VCO cycles, with a
// 150 MHz reference on the ideal N*Tvco grid. Check (4): the DAC code and steer that the
// pump window of reference cycle n sees come from the moduli that made divider edge n:
//   c[n] - 32 - 12 e[n] = const + requantization error, |error| <= 2 (+ 2^-10),
// with e[n] = (t_edge[n] - t_ref[n]) / Tvco measured, const fitted once (the lock point).
// Also (5) codes in 8 ... 56 and both outputs steady through the window.
//
// The divider: fdiv_raw rises when the VCO count reaches the period's modulus 16 + P; it
// samples P at VCO count PSAMPLE of each period (P has settled by then) and uses the sample
// of period j for period j + P_LATENCY, the same latency the pnc is built for.
`timescale 1ps/1fs
module tb_edge;
  parameter int  P_LATENCY = 0;
  parameter int  NEDGE     = 20000;         // edges checked after the reference starts
  localparam int PSAMPLE   = 8;             // VCO cycles after fdiv_raw rising: P sampled
  localparam int E0        = 200;           // edge at which the reference starts
  localparam int NINT      = 24;
  localparam int FRAC      = 647286;        // N = 24.6173, the jitter channel
  localparam real TREF     = 1.0e6 / 150.0; // ps
  localparam real NMEAN    = NINT + (FRAC + 0.5) / 1048576.0;   // dither adds 1/2 LSB on average
  localparam real TVCO     = TREF / NMEAN;
  localparam real TW       = 720.0;         // pump window from ref rising, ps
  localparam real TLEAD    = 1000.0;        // ref rising before the edge E0, ps
  localparam real TOL      = 2.0 + 0.02;    // requantizer bound + fit and truncation margin

  logic vco = 0, fdiv_raw = 0, ref_clk = 0, rst_n = 1;   // asserted at 1 ps (an edge)
  logic dither_en = 1, pnc_en = 1;
  logic signed [3:0] y; logic [4:0] nint_a; logic [19:0] e3; logic d_o;
  logic [3:0] p; logic [5:0] c, c_fdiv; logic steer, steer_fdiv;

  mash111 u_mash (.clk(fdiv_raw), .rst_n, .nint(5'(NINT)), .frac(20'(FRAC)), .dither_en,
      .y_o(y), .nint_o(nint_a), .e3_o(e3), .d_o);
  pnc #(.P_LATENCY(P_LATENCY)) u_pnc (.clk(fdiv_raw), .ref_clk, .rst_n, .pnc_en, .y_i(y),
      .nint_i(nint_a), .e3_i(e3), .p, .c, .steer, .c_fdiv, .steer_fdiv);

  int fails = 0, passes = 0;
  task automatic report(input bit ok, input string what);
    if (ok) begin passes++; $display("PASS %s", what); end
    else    begin fails++;  $display("FAIL %s", what); end
  endtask

  // VCO: edges at absolute multiples of Tvco/2 (no accumulated rounding).
  longint kh = 0;
  initial forever begin
    kh++;
    #((kh * TVCO / 2.0) - $realtime) vco = ~vco;
  end

  // Behavioural divider.
  int  cnt = 0, mod_cur = NINT, nedge = 0;
  int  ps [0:2] = '{NINT, NINT, NINT};
  real t_edge [0:E0+NEDGE+10];
  always @(posedge vco) begin
    cnt = cnt + 1;
    if (cnt == PSAMPLE) begin
      ps[2] = ps[1]; ps[1] = ps[0]; ps[0] = 16 + p;
      mod_cur = ps[P_LATENCY];
    end
    if (cnt == 4) fdiv_raw = 0;
    if (cnt == mod_cur) begin
      cnt = 0;
      if (nedge <= E0 + NEDGE + 10) t_edge[nedge] = $realtime;
      nedge++;
      fdiv_raw = 1;
    end
  end

  // Reference on the ideal grid: ref rising of cycle n at t_edge[E0] - TLEAD + (n - E0) Tref.
  real t_ref [0:E0+NEDGE+10];
  int  c_win [0:E0+NEDGE+10];
  int  s_win [0:E0+NEDGE+10];
  int  unsteady = 0;
  initial begin
    real t0; int c0, s0;
    #1 rst_n = 0;
    #(10 * TREF) rst_n = 1;
    wait (nedge > E0);
    t0 = t_edge[E0] - TLEAD + TREF;      // first reference cycle: E0 + 1
    for (int n = E0 + 1; n <= E0 + NEDGE; n++) begin
      t_ref[n] = t0 + (n - E0 - 1) * TREF;
      #(t_ref[n] - $realtime) ref_clk = 1;
      #1 c0 = c; s0 = steer;                     // window opens
      #(TW - 1) c_win[n] = c; s_win[n] = steer;  // window closes
      if (c0 != c_win[n] || s0 != s_win[n]) unsteady++;
      #(t_ref[n] + TREF / 2.0 - $realtime) ref_clk = 0;
    end
    check;
  end

  task automatic check;
    real e, r, off, rmax; int nbad, first_bad, sbad, cmin, cmax, m, nfit;
    string fb;
    // pairing: edge n belongs to reference cycle n; skip 8 cycles for the crossing to fill
    off = 0; nfit = 0;
    for (int n = E0 + 8; n <= E0 + NEDGE; n++) begin
      e = (t_edge[n] - t_ref[n]) / TVCO;
      off += c_win[n] - 32 - 12.0 * e; nfit++;
    end
    off = off / nfit;
    rmax = 0; nbad = 0; first_bad = -1; sbad = 0; cmin = 99; cmax = -99; fb = "";
    for (int n = E0 + 8; n <= E0 + NEDGE; n++) begin
      real phi;
      e   = (t_edge[n] - t_ref[n]) / TVCO;
      r   = c_win[n] - 32 - 12.0 * e - off;
      phi = e + off / 12.0;                    // the edge's quantization phase, measured
      if (r < 0) r = -r;
      if (r > rmax) rmax = r;
      if (r > TOL) begin
        nbad++;
        if (first_bad < 0) begin
          first_bad = n;
          fb = $sformatf(" (first: pulse %0d, code %0d, edge error %.3f Tvco)", n, c_win[n], phi);
        end
      end
      if ((phi > 0.01 && s_win[n] != 1) || (phi < -0.01 && s_win[n] != 0)) sbad++;
      if (c_win[n] < cmin) cmin = c_win[n];
      if (c_win[n] > cmax) cmax = c_win[n];
    end
    m = NEDGE - 7;
    report(nbad == 0 && sbad == 0 && unsteady == 0 && nedge > E0 + NEDGE,
      $sformatf("code_of_edge P_LATENCY=%0d: |c - 32 - 12 e| off the fit <= %.2f on %0d pulses: max %.3f, %0d over%s; steer wrong on %0d; changed in the window on %0d",
                P_LATENCY, TOL, m, rmax, nbad, fb, sbad, unsteady));
    report(cmin >= 8 && cmax <= 56,
      $sformatf("code_range_pulses P_LATENCY=%0d: c in [%0d, %0d] on %0d pulses", P_LATENCY, cmin, cmax, m));
    $display("tb done: %0d passed, %0d failed", passes, fails);
    $finish;
  endtask

endmodule
