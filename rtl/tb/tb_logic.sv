// Logic bench
`timescale 1ps/1fs
module tb_logic;
  localparam real TREF   = 1.0e6 / 150.0;   // ps
  localparam real LEAD   = 11.335;          // fdiv after fdiv_raw, VCO periods (tt)
  localparam real TP     = 600.0;           // P after fdiv_raw at the divider
  localparam real TRST   = 470.0;           // PFD reset
  localparam int  PSAMPLE = 8;
  localparam real CMP_LSB = 0.4;            // mV a comparator code
  localparam real DM_GAIN = 140.0;          // mV of DM for a gain error of 1 (1.4 mV per 1 %)
  localparam int  ICP_RESET = 4;

  // Band centres (GHz), B = 0 the highest
  real f_band [0:15] = '{3.9800, 3.9410, 3.9016, 3.8617, 3.8214, 3.7806, 3.7394, 3.6977,
                         3.6556, 3.6130, 3.5700, 3.5266, 3.4827, 3.4384, 3.3936, 3.3484};

  string scen = "sequence";
  real   g0 = 0.8, cmp_off = 2.5, gain_l = 1.0;

  logic clk_ref = 0, vco = 0, fdiv_raw = 0, fdiv_ret = 0, rst_n;   // reset asserted at 1 ps (an edge)
  logic we = 0; logic [3:0] addr = 0; logic [7:0] wdata = 0; logic [7:0] rdata;
  logic cmp_q = 0, up = 0, dn = 0;
  logic pd, force_vmid, short_in, steer, lock;
  logic [3:0] band, p; logic [6:0] trim; logic [4:0] cmp_trim; logic [2:0] icp; logic [5:0] code;

  pll_logic u_dut (
    .clk_ref_i(clk_ref), .clk_fdiv_i(fdiv_raw), .rst_ni(rst_n),
    .reg_we_i(we), .reg_addr_i(addr), .reg_wdata_i(wdata), .reg_rdata_o(rdata),
    .cmp_q_i(cmp_q), .up_i(up), .dn_i(dn), .pd_o(pd), .force_o(force_vmid), .short_o(short_in),
    .band_o(band), .trim_o(trim), .cmp_trim_o(cmp_trim), .icp_o(icp), .p_o(p), .code_o(code),
    .steer_o(steer), .lock_o(lock));

  int fails = 0, passes = 0;
  task automatic report(input bit ok, input string what);
    if (ok) begin passes++; $display("PASS %s", what); end
    else    begin fails++;  $display("FAIL %s", what); end
  endtask

  // ---------------------------------------------------------------- reference
  longint ncyc = 0;                 // reference cycles since the start
  always begin
    #(TREF / 2.0) clk_ref = 1; ncyc++;
    #(TREF / 2.0) clk_ref = 0;
  end

  // ---------------------------------------------------------------- channel in use
  function automatic real n_mean();
    return u_dut.u_regs.nint_q + (u_dut.u_regs.frac_q + (u_dut.u_regs.ctrl_q[2] ? 0.5 : 0.0)) / 1048576.0;
  endfunction

  // ---------------------------------------------------------------- oscillator
  // off with the bias down; band table with the tune forced; N f_ref with the loop closed,
  // walking `walk` ps a reference cycle when told to
  real walk = 0.0, hold = 0.0, th_cur = 0.0, anchor = 0.0, tvco = 270.0;
  longint kh = 0;
  function automatic real half_period();
    if (force_vmid) return 500.0 / f_band[band];
    return 0.5 * (TREF + walk) / n_mean();
  endfunction
  initial begin
    #10;
    forever begin
      real th;
      if (pd !== 1'b0) begin
        wait (pd === 1'b0);
        anchor = $realtime; kh = 0; th_cur = 0;
      end
      th = half_period();
      if (th != th_cur || hold != 0.0) begin
        anchor = $realtime + hold; kh = 0; th_cur = th; hold = 0.0;
      end
      kh++;
      #(anchor + kh * th_cur - $realtime) vco = ~vco;
      tvco = 2.0 * th_cur;
    end
  end

  // ---------------------------------------------------------------- divider
  logic [3:0] p_late = 8;
  int cnt = 0, mod_cur = 24;
  always @(p) p_late <= #(TP) p;
  always @(posedge vco) begin
    cnt = cnt + 1;
    if (cnt == PSAMPLE) mod_cur = 16 + p_late;
    if (cnt == 4) fdiv_raw = 0;
    if (cnt >= mod_cur) begin
      cnt = 0;
      fdiv_raw = 1;
    end
  end
  always @(fdiv_raw) fdiv_ret <= #(LEAD * tvco) fdiv_raw;

  // ---------------------------------------------------------------- PFD
  bit pfd_resetting = 0, up_stuck = 0;
  always @(posedge clk_ref) up = 1;
  always @(posedge fdiv_ret) dn = 1;
  always @(up, dn) if (up && dn && !pfd_resetting) begin
    pfd_resetting = 1;
    #(TRST);
    up = up_stuck; dn = 0; pfd_resetting = 0;
  end

  // ---------------------------------------------------------------- comparator
  real v_dm = 0.0;
  int  seed = 7;
  function automatic real dac_gain();
    return g0 * (0.5 + 1.5 * trim / 127.0) / (0.5 + 1.5 * 42 / 127.0);
  endfunction
  always @(negedge clk_ref) begin
    real target, vin, noise;
    target = u_dut.pnc_on ? DM_GAIN * (1.0 - dac_gain()) : 0.0;
    v_dm   = v_dm + (target - v_dm) / 30.0;
    vin    = short_in ? 0.0 : v_dm;
    noise  = $dist_normal(seed, 0, 300) / 1000.0;
    cmp_q  <= (vin + cmp_off + (int'(cmp_trim) - 16) * CMP_LSB + noise) > 0.0;
  end

  // ---------------------------------------------------------------- watches
  longint n_unknown = 0, n_icp = 0, n_watch = 0;
  always @(posedge clk_ref) if (n_watch >= 0 && ncyc > 2) begin
    #1;
    if ((^{pd, force_vmid, short_in, band, trim, cmp_trim, icp, p, code, steer, lock, rdata}) === 1'bx)
      n_unknown++;
    if (icp != ICP_RESET) n_icp++;
    n_watch++;
  end

  // reference cycle at which each sequencer state was last entered
  longint t_enter [0:15];
  int     last_state = -1;
  always @(posedge clk_ref) begin
    #1;
    if (int'(u_dut.u_seq.state_q) != last_state) begin
      last_state = int'(u_dut.u_seq.state_q);
      t_enter[last_state] = ncyc;
    end
  end

  // ---------------------------------------------------------------- register port
  task automatic reg_write(input logic [3:0] a, input logic [7:0] d);
    @(negedge clk_ref); we = 1; addr = a; wdata = d;
    @(negedge clk_ref); we = 0; addr = 4'h6;
  endtask
  task automatic reg_read(input logic [3:0] a, output logic [7:0] d);
    @(negedge clk_ref); addr = a; #1 d = rdata; addr = 4'h6;
  endtask
  function automatic int state();
    return int'(u_dut.u_seq.state_q);
  endfunction
  task automatic wait_state(input int s, input int max_cycles, output bit ok);
    ok = 0;
    for (int i = 0; i < max_cycles; i++) begin
      @(posedge clk_ref); #1;
      if (state() == s) begin ok = 1; break; end
    end
  endtask

  // ---------------------------------------------------------------- lock placement
  real tr_last = 0;
  always @(posedge clk_ref) tr_last = $realtime;
  // the retimed edge L = 2.667 gain_l VCO periods after ref rising: circular mean of its
  // position over 64 edges, then the oscillator held once by the difference
  task automatic place_lock();
    real sx, sy, x, ang, want, d; real tr;
    sx = 0; sy = 0;
    repeat (64) begin
      @(posedge fdiv_ret);
      x  = $realtime - tr_last;
      ang = 2.0 * 3.14159265358979 * x / TREF;
      sx += $cos(ang); sy += $sin(ang);
    end
    x    = $atan2(sy, sx) * TREF / (2.0 * 3.14159265358979);
    want = 2.6667 * gain_l * tvco;
    d    = want - x;
    while (d < 0) d += TREF;
    while (d >= TREF) d -= TREF;
    hold = d;
    repeat (4) @(posedge clk_ref);
  endtask
  // the last reference cycle with UP or DN high at ref falling
  longint last_miss = 0;
  always @(negedge clk_ref) if (up || dn) last_miss = ncyc;

  // lock 256 clean cycles after the last miss (+ 2 for the synchronizer, + 1 to see it), never sooner,
  // and within 300 cycles of the placement
  task automatic lock_budget(input string name, output bit ok);
    int n; longint d; n = -1; d = -1;
    for (int i = 0; i < 300; i++) begin
      @(posedge clk_ref); #2;
      if (lock) begin n = i; d = ncyc - last_miss; break; end
    end
    ok = (n >= 0 && d >= 256 && d <= 260);
    report(ok, $sformatf("%s: lock_o %0d cycles after the placement, %0d after the last cycle with UP or DN high at ref falling (256 to 260 wanted; gain %.2f, N = %.4f)",
                         name, n, d, gain_l, n_mean()));
  endtask

  // ---------------------------------------------------------------- band search check
  task automatic band_check(input string name, input longint t0);
    real ft, fb, fbest, dbest; int best; logic [7:0] st;
    ft = n_mean() * 0.15;                          // GHz (dither's half LSB is nothing here)
    best = 0; dbest = 1e9;
    for (int b = 0; b < 16; b++) if ((f_band[b] - ft) ** 2 < dbest) begin best = b; dbest = (f_band[b] - ft) ** 2; end
    fb = f_band[band]; fbest = f_band[best];
    reg_read(4'h6, st);
    // one count of the 256-cycle window is 1/256 of the frequency (14 MHz)
    report(((fb - ft) ** 2 <= (fbest - ft) ** 2 + 1e-12 || (fb > ft ? fb - ft : ft - fb) <= (fbest > ft ? fbest - ft : ft - fbest) + ft / 256.0)
           && st[1] && !st[2] && (ncyc - t0) * TREF <= 10.0e6,
      $sformatf("%s: N = %.4f (%.4f GHz): band %0d (%.4f GHz), nearest %0d (%.4f GHz); search %.2f us (9.5 us planned, 10 allowed); status done %0d fail %0d",
                name, n_mean(), ft, band, fb, best, fbest, (ncyc - t0) * TREF / 1.0e6, st[1], st[2]));
  endtask

  // ---------------------------------------------------------------- the full sequence
  // from reset: bias, band search, settle (PNC off), comparator trim, fast gear, slow gear
  task automatic run_sequence(input string tag, input bit check_lms_up);
    bit ok; longint t0, t1; int trim0, first_dir, n_short_other, n_pnc_early, lock_n;
    real gsum; int gn; int slow_moves; int tmin, tmax; logic [7:0] st;
    // bias
    wait_state(1, 10, ok);
    report(ok && pd == 0 && force_vmid == 1, $sformatf("seq_bias %s: bias on (pd %0d), tune forced (force %0d) after the reset", tag, pd, force_vmid));
    wait_state(2, 400, ok);
    #2;
    report(ok && (t_enter[2] - t_enter[1]) >= 149 && (t_enter[2] - t_enter[1]) <= 152,
      $sformatf("seq_bias_time %s: %0d reference cycles of bias before the band search (150 = 1 us)", tag, t_enter[2] - t_enter[1]));
    // band search
    t0 = ncyc;
    wait_state(3, 2000, ok);
    report(ok, $sformatf("seq_band_done %s: the band search ended (state %0d)", tag, state()));
    band_check({"band_search ", tag}, t0);
    // settle: loop closed, PNC still off
    t0 = ncyc;
    repeat (40) @(posedge clk_ref);
    place_lock();
    n_pnc_early = 0;
    while (state() == 3) begin
      @(posedge clk_ref); #2;
      if (code != 32 || steer != 1) n_pnc_early++;
      if (ncyc - t0 > 400) break;
    end
    report(state() == 4 && n_pnc_early == 0 && (ncyc - t0) >= 299 && (ncyc - t0) <= 302,
      $sformatf("seq_settle %s: loop closed %0d cycles before PNC (300 planned), code 32 / steer 1 until then (%0d other)",
                tag, ncyc - t0, n_pnc_early));
    // comparator trim
    t0 = ncyc;
    wait_state(5, 400, ok);
    begin
      real resid;
      resid = cmp_off + (int'(cmp_trim) - 16) * CMP_LSB;
      report(ok && (resid <= CMP_LSB && resid >= -CMP_LSB),
        $sformatf("cmp_trim %s: offset %.2f mV trimmed to %.2f mV with code %0d in %0d cycles (within one code, %.1f mV)",
                  tag, cmp_off, resid, cmp_trim, ncyc - t0, CMP_LSB));
    end
    // lock (placed at the start of the settle timer)
    reg_read(4'h6, st);
    report(st[0] == 1 && lock == 1, $sformatf("lock_in_sequence %s: lock_o %0d, status lock %0d after the comparator trim", tag, lock, st[0]));
    // fast gear: where the trim goes in its first 640 cycles (10 steps at 64 cycles a step)
    trim0 = trim; first_dir = 0; t0 = ncyc;
    while (state() == 5 && ncyc - t0 < 9000) begin
      @(posedge clk_ref); #2;
      if (ncyc - t0 == 640) first_dir = int'(trim) - trim0;
    end
    t1 = ncyc;
    report(check_lms_up ? first_dir >= 3 : first_dir <= -3,
      $sformatf("lms_sign %s: DAC gain %.2f at trim %0d: the fast gear moves the trim by %0d in 640 cycles (%0s wanted: q = 1, vta > vtb, means the DAC is too weak)",
                tag, g0, trim0, first_dir, check_lms_up ? "up" : "down"));
    report(state() == 6, $sformatf("lms_gears %s: fast gear for %0d cycles (%.1f us), then the slow gear (state %0d)",
                                   tag, t1 - t0, (t1 - t0) * TREF / 1e6, state()));
    // slow gear: trim within a few steps, its LSB dithering, the gain error small
    tmin = 999; tmax = -1; gsum = 0; gn = 0; slow_moves = 0;
    begin
      int tprev; tprev = trim;
      repeat (3000) begin
        @(posedge clk_ref); #2;
        if (trim != tprev) slow_moves++;
        tprev = trim;
        if (int'(trim) < tmin) tmin = int'(trim);
        if (int'(trim) > tmax) tmax = int'(trim);
        gsum += dac_gain(); gn++;
      end
    end
    report((gsum / gn - 1.0) ** 2 <= 0.02 ** 2 && tmax - tmin <= 4 && slow_moves > 0,
      $sformatf("lms_converged %s: mean DAC gain %.4f over 3000 slow-gear cycles (within 2 %%), trim %0d to %0d, %0d trim changes (DeltaSigma LSB)",
                tag, gsum / gn, tmin, tmax, slow_moves));
    reg_read(4'h6, st);
    report(st[3] == 1 && st[2] == 0 && st[7:4] == 6 && st[0] == 1,
      $sformatf("status %s: 0x%02h (lock %0d, done %0d, fail %0d, calibrated %0d, state %0d)", tag, st, st[0], st[1], st[2], st[3], st[7:4]));
  endtask

  // ---------------------------------------------------------------- scenarios
  int chans [0:2][0:1] = '{'{24, 157286}, '{24, 647286}, '{26, 471859}};
  initial begin
    bit ok; logic [7:0] st; longint t0; int n, nlow;
    void'($value$plusargs("scen=%s", scen));
    void'($value$plusargs("g0=%f", g0));
    void'($value$plusargs("cmp_off=%f", cmp_off));
    $display("tb_logic: scenario %s, DAC gain %.2f at trim 42, comparator offset %.2f mV", scen, g0, cmp_off);
    #1 rst_n = 0;
    #(3 * TREF) rst_n = 1;
    // reset: no unknown output from here on
    if (scen == "sequence") begin
      // 24.0 from reset (the register defaults), then the commit to 25.2
      run_sequence("24.0", g0 < 1.0);
      // writes without a commit change nothing
      begin
        logic [27:0] w0; w0 = u_dut.word_fdiv;
        reg_write(4'h1, 8'd25); reg_write(4'h2, 8'h33); reg_write(4'h3, 8'h33); reg_write(4'h4, 8'h03);
        repeat (20) @(posedge clk_ref);
        report(u_dut.word_fdiv == w0 && state() == 6,
          $sformatf("shadow: nint and frac written without a commit: channel word unchanged (%0d), state %0d", u_dut.word_fdiv == w0, state()));
      end
      // second review, case 3: the commit restarts at the band search
      reg_write(4'h5, 8'h01);
      @(posedge clk_ref); #2;
      report(state() == 2 && force_vmid == 1 && lock == 0,
        $sformatf("commit_restart: after the commit 24.0 -> 25.2: state %0d (2 = band search), force %0d, lock %0d", state(), force_vmid, lock));
      begin
        longint t0b; t0b = ncyc;
        wait_state(3, 2000, ok);
        band_check("band_search_after_commit 25.2", t0b);
      end
      repeat (40) @(posedge clk_ref);
      place_lock();
      wait_state(6, 12000, ok);
      repeat (300) @(posedge clk_ref);
      reg_read(4'h6, st);
      begin
        real g; g = dac_gain();
        report(ok && st[0] && st[3] && !st[2] && (g - 1.0) ** 2 <= 0.03 ** 2,
          $sformatf("commit_recalibrated: at 25.2 again in the slow gear (%0d), lock %0d, calibrated %0d, fail %0d, DAC gain %.3f", ok, st[0], st[3], st[2], g));
      end
    end else if (scen == "strong") begin
      reg_write(4'h2, 8'h76); reg_write(4'h3, 8'he0); reg_write(4'h4, 8'h09);  // frac 647286
      reg_write(4'h5, 8'h01);                                                  // during bias
      run_sequence("24.6173", g0 < 1.0);
    end else if (scen == "preset") begin
      repeat (5) @(posedge clk_ref);
      reg_write(4'h2, 8'h76); reg_write(4'h3, 8'he0); reg_write(4'h4, 8'h09);
      reg_write(4'h5, 8'h01);
      reg_write(4'h7, 8'd6); reg_write(4'h8, 8'd60); reg_write(4'ha, 8'd20);
      reg_write(4'h0, 8'h05);                                  // preset, dither
      repeat (2) @(posedge clk_ref); #2;
      begin
        int pmin, pmax, nsteer, t_start;
        report(state() == 7 && pd == 0 && force_vmid == 0 && short_in == 0 && band == 6 && trim == 60 && cmp_trim == 20,
          $sformatf("preset: two cycles after the write: state %0d, pd %0d, force %0d, short %0d, band %0d, trim %0d, cmp %0d (7, 0, 0, 0, 6, 60, 20 wanted)",
                    state(), pd, force_vmid, short_in, band, trim, cmp_trim));
        repeat (20) @(posedge clk_ref);
        place_lock();
        pmin = 99; pmax = -1; nsteer = 0; t_start = trim;
        repeat (2000) begin
          @(posedge clk_ref); #2;
          if (int'(p) < pmin) pmin = int'(p);
          if (int'(p) > pmax) pmax = int'(p);
          if (steer == 0) nsteer++;
        end
        report(pmin < 8 && pmax > 9 && nsteer > 200 && trim == t_start,
          $sformatf("preset_closed_loop: P %0d to %0d (fractional), steer 0 on %0d of 2000 cycles (PNC on), trim held at %0d (LMS frozen)",
                    pmin, pmax, nsteer, trim));
      end
      // ordinary lock at the gain extremes (design review, DR2)
      for (int k = 0; k < 3; k++) begin
        gain_l = (k == 0) ? 0.8 : (k == 1) ? 1.2 : 1.0;
        walk = 400.0; repeat (20) @(posedge clk_ref); walk = 0.0;   // out of lock first
        repeat (4) @(posedge clk_ref);
        place_lock();
        lock_budget($sformatf("lock_det_lock_g%.1f", gain_l), ok);
      end
      // the loop 0.5 ns off: the divider edge walks 0.5 ns a reference cycle
      walk = 500.0; n = -1; nlow = 0;
      for (int i = 0; i < 40; i++) begin @(posedge clk_ref); #2; if (!lock) begin n = i; break; end end
      repeat (3000) begin
        @(posedge clk_ref); #2;
        if (lock) nlow++;
      end
      walk = 0.0;
      report(n >= 0 && nlow == 0,
        $sformatf("lock_det_off: the loop 0.5 ns off (edge walking 0.5 ns a cycle): lock_o fell %0d cycles after the walk began, then high on %0d of 3000 cycles",
                  n, nlow));
      // one missed cycle clears it
      place_lock();
      lock_budget("lock_det_relock", ok);
      @(posedge clk_ref); up_stuck = 1; @(posedge clk_ref); #(TREF * 0.6); up_stuck = 0; up = 0;
      n = -1;
      for (int i = 0; i < 6; i++) begin @(posedge clk_ref); #2; if (!lock) begin n = i; break; end end
      report(n >= 0, $sformatf("lock_det_miss: one cycle with UP high at ref falling: lock_o low %0d cycles later", n));
      // LMS in preset: frozen, then running in the slow gear (q held at 1)
      begin
        int t_a;
        force cmp_q = 1'b1;
        t_a = trim;
        repeat (1500) @(posedge clk_ref);
        report(trim == t_a, $sformatf("preset_lms_frozen: q = 1 for 1500 cycles, trim %0d -> %0d", t_a, trim));
        reg_write(4'h0, 8'h07);                                // lms_run
        // slow gear: one acc step every 16 cycles, one trim step a 16384 cycles, so the
        // trim's mean over cycles 1077-2100 is t_a + 1588.5 / 16384 (the DeltaSigma LSB
        // carries the fraction)
        begin
          real tsum; int tlo, thi;
          tsum = 0.0; tlo = 999; thi = -1;
          for (int i = 1; i <= 2100; i++) begin
            @(posedge clk_ref); #2;
            if (i > 1076) begin
              tsum += trim;
              if (int'(trim) < tlo) tlo = int'(trim);
              if (int'(trim) > thi) thi = int'(trim);
            end
          end
          report((tsum / 1024.0 - t_a - 0.097) ** 2 <= 0.005 ** 2 && tlo >= t_a && thi <= t_a + 1,
            $sformatf("preset_lms_slow: q = 1 for 2100 cycles in the slow gear: trim from %0d, mean %.4f over cycles 1077-2100 (%.3f +- 0.005 wanted: one step a 16384 cycles), trim %0d to %0d",
                      t_a, tsum / 1024.0, t_a + 0.097, tlo, thi));
        end
        release cmp_q;
      end
      // leaving preset restarts the sequence
      reg_write(4'h0, 8'h04);
      repeat (2) @(posedge clk_ref); #2;
      report(state() == 0 || state() == 1, $sformatf("preset_leave: ctrl.preset cleared: state %0d (reset or bias)", state()));
      // a reset in the middle of a run
      repeat (50) @(posedge clk_ref);
      #(TREF / 3) rst_n = 0;
      repeat (3) @(posedge clk_ref);
      #(TREF / 3) rst_n = 1;
      repeat (10) @(posedge clk_ref); #2;
      report(state() == 1 && pd == 0 && force_vmid == 1 && code == 32 && steer == 1,
        $sformatf("reset_again: state %0d, pd %0d, force %0d, code %0d, steer %0d after a reset mid-run", state(), pd, force_vmid, code, steer));
    end else if (scen == "band") begin
      // channels where the answer is R + 1 (24.15), R (24.6173), and band 0 through the fifth
      // window (26.45, nint 26: above every trial band)
      for (int k = 0; k < 3; k++) begin
        longint t0b;
        reg_write(4'h1, 8'(chans[k][0]));
        reg_write(4'h2, 8'(chans[k][1])); reg_write(4'h3, 8'(chans[k][1] >> 8));
        reg_write(4'h4, 8'(chans[k][1] >> 16));
        reg_write(4'h5, 8'h01);
        wait_state(2, 400, ok);
        t0b = ncyc;
        wait_state(3, 3000, ok);
        band_check($sformatf("band_search_%0d", k), t0b);
      end
    end else if (scen == "lms_fail") begin
      // DAC far too weak: the trim runs to its top; no lock or calibration is claimed
      repeat (10) @(posedge clk_ref);
      reg_write(4'h8, 8'd112);                                 // starting trim, during bias
      wait_state(5, 4000, ok);
      n = 0; nlow = 0;
      t0 = ncyc;
      while (ncyc - t0 < 6000) begin
        @(posedge clk_ref); #2;
        if (u_dut.fail) n++;
        if (u_dut.fail && (lock || u_dut.calibrated)) nlow++;
      end
      reg_read(4'h6, st);
      report(n > 0 && nlow == 0 && trim == 127 && st[2] && !st[0] && !st[3],
        $sformatf("lms_fail: DAC gain %.2f: trim %0d, fail for %0d cycles, lock or calibrated claimed on %0d of them; status 0x%02h",
                  g0, trim, n, nlow, st));
    end else if (scen == "cmp_fail") begin
      wait_state(5, 4000, ok);
      repeat (300) @(posedge clk_ref);
      reg_read(4'h6, st);
      report(ok && (cmp_trim == 0 || cmp_trim == 31) && st[2] && !st[0] && !st[3] && !lock,
        $sformatf("cmp_fail: offset %.1f mV beyond the trim: code %0d, status 0x%02h (fail %0d, lock %0d, calibrated %0d)",
                  cmp_off, cmp_trim, st, st[2], st[0], st[3]));
    end else begin
      report(0, $sformatf("scenario %s unknown", scen));
    end
    report(n_unknown == 0 && n_watch > 1000,
      $sformatf("reset_x %s: no unknown (X/Z) output on %0d reference edges after the reset: %0d unknown", scen, n_watch, n_unknown));
    report(n_icp == 0 && n_watch > 1000,
      $sformatf("icp_reset_code %s: icp_o = %0d (the reset code) on every edge: %0d others", scen, ICP_RESET, n_icp));
    $display("tb done: %0d passed, %0d failed", passes, fails);
    $finish;
  end
endmodule
