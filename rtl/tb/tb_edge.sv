// Divider and crossing bench
`timescale 1ps/1fs
module tb_edge;
  parameter int  P_LATENCY = 0;
  localparam int PSAMPLE   = 8;             // VCO cycles after fdiv_raw rising: P sampled
  localparam int E0        = 2000;          // edges before the reference starts
  localparam int EMAX      = 60000;
  localparam real TREF     = 1.0e6 / 150.0; // ps
  localparam real TW       = 720.0;         // DAC window from ref rising, ps
  localparam real TP       = 600.0;         // P after fdiv_raw at the divider, ps
  localparam real XW       = 1000.0;        // unknown window on both sides of fdiv_raw, ps
  localparam real TPULSE   = 2300.0;        // last pump pulse has ended, after ref rising
  localparam real TOL      = 2.0 + 0.02;    // requantizer bound + fit and truncation margin

  real gain = 1.0, lead = 11.335;
  int  nint = 24, frac = 647286, nedge = 10000;
  real nmean, tvco;

  logic vco = 0, fdiv_raw = 0, ref_clk = 0, rst_n = 1;   // reset asserted at 1 ps (an edge)
  logic dither_en = 1, pnc_en = 1;
  logic signed [3:0] y; logic [4:0] nint_a; logic [19:0] e3; logic d_o;
  logic [3:0] p, p_late; logic [5:0] c, c_fdiv; logic steer, steer_fdiv;
  logic [4:0] nint_w; logic [19:0] frac_w;

  mash111 u_mash (.clk_i(fdiv_raw), .rst_ni(rst_n), .nint_i(nint_w), .frac_i(frac_w),
      .dither_en_i(dither_en), .y_o(y), .nint_o(nint_a), .e3_o(e3), .d_o);
  pnc #(.P_LATENCY(P_LATENCY)) u_pnc (.clk_fdiv_i(fdiv_raw), .rst_fdiv_ni(rst_n),
      .clk_ref_i(ref_clk), .rst_ni(rst_n), .pnc_en_i(pnc_en), .int_mode_i(1'b0),
      .out_en_i(1'b1), .y_i(y), .nint_i(nint_a), .e3_i(e3), .p_o(p), .code_o(c),
      .steer_o(steer), .code_fdiv_o(c_fdiv), .steer_fdiv_o(steer_fdiv));

  int fails = 0, passes = 0;
  task automatic report(input bit ok, input string what);
    if (ok) begin passes++; $display("PASS %s", what); end
    else    begin fails++;  $display("FAIL %s", what); end
  endtask

  initial begin
    void'($value$plusargs("gain=%f", gain));
    void'($value$plusargs("lead=%f", lead));
    void'($value$plusargs("nint=%d", nint));
    void'($value$plusargs("frac=%d", frac));
    void'($value$plusargs("nedge=%d", nedge));
    if (nedge > EMAX - E0 - 20) nedge = EMAX - E0 - 20;
    nint_w = 5'(nint); frac_w = 20'(frac);
    nmean = nint + (frac + 0.5) / 1048576.0;   // the dither adds 1/2 LSB on average
    tvco  = TREF / nmean;
  end

  // VCO: edges at absolute multiples of Tvco/2 (no accumulated rounding)
  longint kh = 0;
  initial begin
    #2;
    forever begin
      kh++;
      #((kh * tvco / 2.0) - $realtime) vco = ~vco;
    end
  end

  // P at the divider, 0.60 ns after it leaves the logic
  always @(p) p_late <= #(TP) p;

  // Behavioural divider, and the unknown window around its edges
  int  cnt = 0, mod_cur = 24, nedge_seen = 0;
  int  ps [0:2] = '{24, 24, 24};
  real t_edge [0:EMAX];
  always @(posedge vco) begin
    cnt = cnt + 1;
    if (cnt == PSAMPLE) begin
      ps[2] = ps[1]; ps[1] = ps[0]; ps[0] = 16 + p_late;
      mod_cur = ps[P_LATENCY];
    end
    if (cnt == 4) fdiv_raw = 0;
    // 4 VCO periods (> 1 ns) before the edge: the code register reads X from 1 ns before it
    if (cnt == mod_cur - 4) fork
      begin #(4.0 * tvco - XW) force u_pnc.xing_d = 'x; end
    join_none
    if (cnt == mod_cur) begin
      cnt = 0;
      if (nedge_seen <= EMAX) t_edge[nedge_seen] = $realtime;
      nedge_seen++;
      fdiv_raw = 1;
      fork
        begin #(XW) release u_pnc.xing_d; end
      join_none
    end
  end

  // Reference on the ideal grid, fitted to the divider's first E0 edges
  real t_ref [0:EMAX];
  int  c_win [0:EMAX];
  int  s_win [0:EMAX];
  bit  x_win [0:EMAX];
  int  unsteady = 0, n_first, n_last;
  real grid0;
  initial begin
    real acc; int c0, s0;
    #1 rst_n = 0;
    #(10 * TREF) rst_n = 1;
    wait (nedge_seen > E0);
    // ideal raw edge k: grid0 + k N Tvco (Phi averages out over 1000 edges)
    acc = 0;
    for (int k = E0 - 1000; k < E0; k++) acc += t_edge[k] - k * nmean * tvco;
    grid0 = acc / 1000.0;
    // ref rising of cycle n: fdiv_raw edge n + (LEAD - L) Tvco on the grid
    n_first = nedge_seen + 2;
    n_last  = n_first + nedge - 1;
    for (int n = n_first; n <= n_last; n++)
      t_ref[n] = grid0 + n * nmean * tvco + (lead - 2.6667 * gain) * tvco;
    for (int n = n_first; n <= n_last; n++) begin
      #(t_ref[n] - $realtime) ref_clk = 1;
      #1 c0 = c; s0 = steer;                      // window opens
      x_win[n] = ((^{c, steer}) === 1'bx);
      #(TW - 1) c_win[n] = c; s_win[n] = steer;   // window closes
      if ((^{c, steer}) === 1'bx) x_win[n] = 1;
      if (c0 != c_win[n] || s0 != s_win[n]) unsteady++;
      #(t_ref[n] + TREF / 2.0 - $realtime) ref_clk = 0;
    end
    #(TREF / 2.0);
    check;
  end

  // Code and steer change times after the last ref rising
  real last_rise = -1.0e9, tchg_min = 1.0e9, tchg_max = -1.0e9;
  int  nchg = 0;
  always @(posedge ref_clk) last_rise = $realtime;
  always @(c or steer) if (rst_n && last_rise > 0) begin
    real d;
    d = $realtime - last_rise;
    if (d < tchg_min) tchg_min = d;
    if (d > tchg_max) tchg_max = d;
    nchg++;
  end

  task automatic check;
    real e, r, off, rmax, mb, ma; int nbad, first_bad, sbad, cmin, cmax, m, nfit, nx, j;
    string fb, point;
    point = $sformatf("P_LATENCY=%0d N=%.4f gain %.2f lead %.3f", P_LATENCY, nmean, gain, lead);
    // pairing: edge n belongs to reference cycle n; skip 8 cycles for the crossing to fill
    off = 0; nfit = 0; nx = 0;
    for (int n = n_first + 8; n <= n_last; n++) begin
      if (x_win[n]) begin nx++; continue; end
      e = (t_edge[n] - (grid0 + n * nmean * tvco)) / tvco;
      off += c_win[n] - 32 - 12.0 * e; nfit++;
    end
    if (nfit > 0) off = off / nfit;
    rmax = 0; nbad = 0; first_bad = -1; sbad = 0; cmin = 99; cmax = -99; fb = "";
    for (int n = n_first + 8; n <= n_last; n++) begin
      real phi;
      if (x_win[n]) continue;
      e   = (t_edge[n] - (grid0 + n * nmean * tvco)) / tvco;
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
    m = n_last - n_first - 7;
    // capture edge (ref rising) to the fdiv_raw edges before and after it
    mb = 1.0e9; ma = 1.0e9; j = 0;
    for (int n = n_first; n <= n_last; n++) begin
      while (j + 1 < nedge_seen && t_edge[j + 1] <= t_ref[n]) j++;
      if (t_ref[n] - t_edge[j] < mb) mb = t_ref[n] - t_edge[j];
      if (t_edge[j + 1] - t_ref[n] < ma) ma = t_edge[j + 1] - t_ref[n];
    end
    report(nbad == 0 && sbad == 0 && unsteady == 0 && nx == 0 && nfit > 1000,
      $sformatf("code_of_edge %s: |c - 32 - 12 e| off the fit <= %.2f on %0d pulses: max %.3f, %0d over%s; steer wrong on %0d; changed in the window on %0d; unknown in the window on %0d",
                point, TOL, m, rmax, nbad, fb, sbad, unsteady, nx));
    report(nx == 0 && mb >= XW && ma >= XW,
      $sformatf("xing_margin %s: code unknown within %.1f ns of every fdiv_raw edge: %0d unknown codes in the window; ref rising %.3f ns after the last fdiv_raw edge, %.3f ns before the next (at least)",
                point, XW / 1000.0, nx, mb / 1000.0, ma / 1000.0));
    report(nchg > 100 && tchg_min >= TPULSE && tchg_max <= TREF - 1000.0,
      $sformatf("code_timing %s: code and steer change %.3f to %.3f ns after ref rising on %0d changes (from %.1f ns to %.3f ns wanted)",
                point, tchg_min / 1000.0, tchg_max / 1000.0, nchg, TPULSE / 1000.0, (TREF - 1000.0) / 1000.0));
    report(cmin >= 8 && cmax <= 56,
      $sformatf("code_range_pulses %s: c in [%0d, %0d] on %0d pulses", point, cmin, cmax, m));
    $display("tb done: %0d passed, %0d failed", passes, fails);
    $finish;
  endtask
endmodule
