// Modulator and cancellation bench
`timescale 1ns/1ps
module tb_mash_pnc;
  parameter int    P_LATENCY = 0;
  parameter string SEQ       = "tests/cases/pnc_channel_sequence.txt";
  localparam int   LAT_X = 3;               // mash111: channel word at edge t -> y_o after t+3
  localparam int   NP    = 3 - P_LATENCY;   // pnc: y_o after t -> p after t+NP
  localparam int   L     = LAT_X + NP;      // channel word at edge t -> p after t+L
  localparam real  TWO20 = 1048576.0;

  logic clk = 0, rst_n = 0, ref_clk = 0;
  logic [4:0]  nint = 5'd24;
  logic [19:0] frac = '0;
  logic        dither_en = 1'b1, pnc_en = 1'b1;
  logic signed [3:0] y; logic [4:0] nint_a; logic [19:0] e3; logic d_o;
  logic [3:0]  p; logic [5:0] c, c_fdiv; logic steer, steer_fdiv;

  mash111 u_mash (.clk_i(clk), .rst_ni(rst_n), .nint_i(nint), .frac_i(frac),
      .dither_en_i(dither_en), .y_o(y), .nint_o(nint_a), .e3_o(e3), .d_o);
  pnc #(.P_LATENCY(P_LATENCY)) u_pnc (.clk_fdiv_i(clk), .rst_fdiv_ni(rst_n), .clk_ref_i(ref_clk),
      .rst_ni(rst_n), .pnc_en_i(pnc_en), .int_mode_i(1'b0), .out_en_i(1'b1), .y_i(y),
      .nint_i(nint_a), .e3_i(e3), .p_o(p), .code_o(c), .steer_o(steer), .code_fdiv_o(c_fdiv),
      .steer_fdiv_o(steer_fdiv));

  always #2.5 clk = ~clk;
  always @(posedge clk) begin #1 ref_clk = 1; #1.5 ref_clk = 0; end   // crossing exercised only

  int fails = 0, passes = 0, badd = 0;
  task automatic report(input bit ok, input string what);
    if (ok) begin passes++; $display("PASS %s", what); end
    else    begin fails++;  $display("FAIL %s", what); end
  endtask

  // Phi in 2^-20 units as the pnc holds it.
  function automatic longint phi20(); return longint'(u_pnc.phi_r); endfunction

  // file name without its folders, for the messages
  function automatic string base_name(input string path);
    int k = -1;
    for (int i = 0; i < path.len(); i++) if (path[i] == "/") k = i;
    return path.substr(k + 1, path.len() - 1);
  endfunction

  // code range watch, every cycle of every phase
  longint cmin = 99, cmax = -99, ccount = 0;
  always @(posedge clk) if (rst_n) begin
    longint cf, cr;
    cf = longint'(c_fdiv); cr = longint'(c);      // both 0 ... 63, compared as signed
    if (cf < cmin) cmin = cf;
    if (cf > cmax) cmax = cf;
    if (cr < cmin) cmin = cr;
    if (cr > cmax) cmax = cr;
    ccount++;
  end

  // (1) mean modulus over n cycles on a held channel
  // M after edge t goes with the Phi in phi_r after edge t-NP+1 (NP-1 edges earlier).
  task automatic mean_check(input int ni, input int fr, input int n);
    longint sumM = 0; longint phi0, phi1; real mean, nom, err, bound, corr;
    longint ph [0:7];
    nint = 5'(ni); frac = 20'(fr);
    for (int k = 0; k < 2000; k++) begin @(posedge clk); #0.1; ph[k % 8] = phi20(); end
    phi0 = ph[(1999 - NP + 1) % 8];
    for (int k = 0; k < n; k++) begin
      @(posedge clk); #0.1;
      sumM += 16 + p;
      ph[(2000 + k) % 8] = phi20();
    end
    phi1 = ph[(2000 + n - 1 - NP + 1) % 8];
    nom   = ni + fr / TWO20;
    mean  = real'(sumM) / n;
    err   = mean - nom;
    bound = 1.0 / (2.0 * TWO20) + 4.0 / n;
    corr  = (real'(sumM) - (phi1 - phi0) / TWO20) / n - nom;   // end effect of Phi removed
    report(err <= bound && err >= -bound,
      $sformatf("mean_modulus N=%0d+%0d/2^20: mean-N = %.3e (bound 2^-21+4/n = %.3e, n = %0d); without Phi's end effect %.3f x 2^-21",
                ni, fr, err, bound, n, corr * 2.0 * TWO20));
  endtask

  // (2) Phase of the moduli against Phi, code against Phi, on every cycle
  // M after edge t = 16 + p[t] carries the word of edge t-L and d_o of edge t-NP; the Phi
  // that includes it is phi_r after edge t-NP+1; the code and steer after edge t+2 come
  // from phi_r after edge t.
  bit     mon_en = 0, mon_first;
  longint mon_sum, mon_cycles, mon_pmin, mon_pmax, mon_sum_bad, mon_code_bad, mon_steer_bad, mon_clamps;
  real    mon_err_max;
  int     ring_nint [0:7], ring_frac [0:7], ring_d [0:7];
  longint ring_phi [0:7];
  longint mon_t;
  task automatic mon_start();
    mon_first = 1; mon_cycles = 0; mon_pmin = 0; mon_pmax = 0; mon_sum_bad = 0;
    mon_code_bad = 0; mon_steer_bad = 0; mon_clamps = 0; mon_err_max = 0; mon_t = 0;
    mon_en = 1;
  endtask
  int word_nint, word_frac;
  always @(posedge clk) begin word_nint = nint; word_frac = frac; end
  always @(negedge clk) if (mon_en) begin
    longint ph, pt;
    ring_nint[mon_t % 8] = word_nint; ring_frac[mon_t % 8] = word_frac;
    ring_d[mon_t % 8] = d_o; ring_phi[mon_t % 8] = phi20();
    if (mon_t >= 8) begin
      ph = ring_phi[(mon_t - NP + 1) % 8];
      // running sum from the first checked cycle on
      if (mon_first) begin mon_sum = ph; mon_first = 0; end
      else begin
        mon_sum += (longint'(16 + p) - ring_nint[(mon_t - L) % 8]) * 1048576
                 - ring_frac[(mon_t - L) % 8] - ring_d[(mon_t - NP) % 8];
        if (ph != mon_sum) mon_sum_bad++;
      end
      if (mon_sum < mon_pmin) mon_pmin = mon_sum;
      if (mon_sum > mon_pmax) mon_pmax = mon_sum;
      // code and steer against the Phi two edges back
      pt = ring_phi[(mon_t - 2) % 8];
      begin
        real e;
        e = real'(c_fdiv) - 32.0 - 12.0 * pt / TWO20;
        if (e < 0) e = -e;
        if (e > mon_err_max) mon_err_max = e;
        if (e > 2.0 + 1.0 / 1024.0 + 1e-9) mon_code_bad++;
      end
      if (steer_fdiv != (pt >= 0)) mon_steer_bad++;
      mon_cycles++;
    end
    // clamp events (requantizer output beyond +-24)
    if (u_pnc.q > 24 || u_pnc.q < -24) mon_clamps++;
    mon_t++;
  end

  // the word changes half a cycle away from the edges that sample it
  task automatic held_run(input int ni, input int fr, input int n);
    @(negedge clk); nint = 5'(ni); frac = 20'(fr);
    repeat (n) @(posedge clk);
  endtask

  task automatic mon_report(input string name, input string what);
    mon_en = 0;
    report(mon_sum_bad == 0 && mon_pmin > -2 * 1048576 && mon_pmax < 2 * 1048576 && mon_cycles > 300000,
      $sformatf("%s: %s, %0d cycles: phase of the moduli = Phi on every cycle (%0d misses), in [%.5f, %.5f] (open bound +-2)",
                name, what, mon_cycles, mon_sum_bad, mon_pmin / TWO20, mon_pmax / TWO20));
    report(mon_code_bad == 0 && mon_steer_bad == 0 && mon_cycles > 300000,
      $sformatf("%s_code: |c - 32 - 12 Phi| <= 2 + 2^-10 on every cycle: max %.4f, %0d over; steer != (Phi >= 0) on %0d; %0d clamp events",
                name, mon_err_max, mon_code_bad, mon_steer_bad, mon_clamps));
  endtask

  // (3) fixed sequence, recorded then checked
  localparam int NMAX = 65536;
  int          nrec;
  int          rec_nint [0:NMAX-1];   // channel word applied at edge t
  int          rec_frac [0:NMAX-1];
  int          rec_p    [0:NMAX-1];   // p after edge t
  int          rec_d    [0:NMAX-1];   // d_o after edge t
  longint      rec_phi  [0:NMAX-1];   // phi_r after edge t

  initial begin
    int fd, cyc, ni, fr, r; string line;
    longint sum, bad, first_bad; int nseg;
    // ---------------- (3) fixed sequence from reset ----------------
    fd = $fopen(SEQ, "r");
    if (fd == 0) begin
      report(0, $sformatf("phi_equals_sum: cannot open %s", base_name(SEQ)));
    end else begin
      rst_n = 0; nint = 24; frac = 0;
      repeat (3) @(posedge clk);
      #1 rst_n = 1;
      nrec = 0; nseg = 0;
      while (!$feof(fd)) begin
        r = $fgets(line, fd);
        if (r == 0 || line.len() < 3 || line.substr(0, 0) == "#") continue;
        if ($sscanf(line, "%d %d %d", cyc, ni, fr) != 3) continue;
        nseg++;
        for (int k = 0; k < cyc && nrec < NMAX; k++) begin
          nint = 5'(ni); frac = 20'(fr);
          @(posedge clk);
          rec_nint[nrec] = ni; rec_frac[nrec] = fr;
          #0.1;
          rec_p[nrec] = p; rec_d[nrec] = d_o; rec_phi[nrec] = phi20();
          nrec++;
        end
      end
      $fclose(fd);
      // M after edge t = 16 + p[t] carries channel word of edge t-L and the dither bit
      // d_o of edge t-NP; the Phi that includes it sits in phi_r after edge t-NP+1.
      sum = 0; bad = 0; first_bad = -1;
      for (int t = 0; t < nrec; t++) begin
        longint nn, ff, dd;
        nn = (t - L >= 0) ? rec_nint[t - L] : 24;     // before the first edge: reset values
        ff = (t - L >= 0) ? rec_frac[t - L] : 0;
        dd = (t - NP >= 0) ? rec_d[t - NP] : 0;
        sum += (longint'(16 + rec_p[t]) - nn) * 1048576 - ff - dd;
        if (t - NP + 1 >= 0 && t - NP + 1 < nrec && rec_phi[t - NP + 1] != sum) begin
          bad++; if (first_bad < 0) first_bad = t;
        end
      end
      report(nseg > 0 && nrec > 10000 && bad == 0,
        $sformatf("phi_equals_sum: Phi = running sum of (M - nint - alpha - d) on %0d cycles, %0d segments of %s: %0d mismatches (first at cycle %0d, -1: none)",
                  nrec, nseg, base_name(SEQ), bad, first_bad));
    end

    // ---------------- (1) mean modulus ----------------
    mean_check(24, 20972,  100000);
    mean_check(24, 647286, 100000);
    mean_check(25, 188744, 100000);

    // ---------------- (2) phase and code on every cycle ----------------
    held_run(24, 647286, 100);
    mon_start();
    held_run(24, 647286, 1000000);
    mon_report("phi_bounded", "N=24.6173 with dither");
    held_run(24, 0, 100);
    mon_start();
    held_run(24, 0,      100000);
    held_run(25, 209715, 100000);
    held_run(24, 0,      100000);
    held_run(25, 188744, 100000);
    mon_report("phi_bounded_channel_change", "24.0 -> 25.2 -> 24.0 -> 25.18 mid-run");

    // ---------------- (5) codes ----------------
    report(ccount > 1000000 && cmin >= 8 && cmax <= 56,
      $sformatf("code_range: c in [%0d, %0d] over %0d cycles (8 ... 56)", cmin, cmax, ccount));

    // PNC disabled: c = 32, steer = 1
    begin
      pnc_en = 0; badd = 0;
      repeat (10) @(posedge clk);
      for (int k = 0; k < 1000; k++) begin
        @(posedge clk); #0.1;
        if (c_fdiv != 32 || steer_fdiv != 1 || c != 32 || steer != 1) badd++;
      end
      report(badd == 0, $sformatf("pnc_disabled: c = 32 and steer = 1 on 1000 cycles: %0d misses", badd));
    end
    $display("tb done: %0d passed, %0d failed", passes, fails);
    $finish;
  end
endmodule
