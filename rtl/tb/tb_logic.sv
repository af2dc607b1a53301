// Logic bench
`timescale 1ps/1fs
module tb_logic;
  localparam real TREF   = 1.0e6 / 150.0;   // ps
  localparam real N_CAL  = 24.0;            // channel of g0, the DAC gain at the reset trim
  localparam real TP     = 600.0;           // P after fdiv_raw at the divider
  localparam int  LOCK_CYCLES = 1536;       // the lock detector's clean cycles in a row
  localparam int  PSAMPLE = 8;
  localparam real CMP_LSB = 0.4;            // mV a comparator code
  localparam real DM_GAIN = 140.0;          // mV of DM for a gain error of 1 (1.4 mV per 1 %)
  localparam int  ICP_RESET = 4;

  // Band centres (GHz), B = 0 the highest
  real f_band [0:15] = '{3.9800, 3.9410, 3.9016, 3.8617, 3.8214, 3.7806, 3.7394, 3.6977,
                         3.6556, 3.6130, 3.5700, 3.5266, 3.4827, 3.4384, 3.3936, 3.3484};

  string scen = "sequence";
  real   g0 = 0.8, cmp_off = 2.5, gain_l = 1.0;
  real   lead = 11.335;                     // fdiv after fdiv_raw, VCO periods (tt; slow 10.953)
  real   trst = 470.0;                      // PFD reset, ps (tt; slow 640)
  real   tw = 995.0;                        // late sample: divider edge after ref rising at which it reads late, ps (late bench, tt)
  real   lock_hi = 2.6667, lock_lo = 2.6667;  // lock points (VCO periods at unity gain) of the holds and of the late offset
  bit    vco_dead = 0, q_toggle = 0;        // a dead fdiv clock; a comparator that toggles
  int    n_hold = 100000;                   // lock_det: cycles held in lock at each gain
  int    hold_mask = 7;                     // lock_det: gains held, 1.0 / 1.2 / 0.8 as bits 0 / 1 / 2
  bit    walks = 1;                         // lock_det: the walks and static offsets too
  int    trim_start = 52;                   // the logic's reset trim, read from it at the start
  int    icp_want = ICP_RESET;              // the icp register as written

  logic clk_ref = 0, vco = 0, fdiv_raw = 0, fdiv_ret = 0, rst_n;   // reset asserted at 1 ps (an edge)
  logic we = 0; logic [3:0] addr = 0; logic [7:0] wdata = 0; logic [7:0] rdata;
  logic cmp_q = 0, up = 0, dn = 0, late = 0;
  logic pd, force_vmid, short_in, steer, lock;
  logic [3:0] band, p; logic [6:0] trim; logic [4:0] cmp_trim; logic [2:0] icp; logic [5:0] code;

  pll_logic u_dut (
    .clk_ref_i(clk_ref), .clk_fdiv_i(fdiv_raw), .rst_ni(rst_n),
    .reg_we_i(we), .reg_addr_i(addr), .reg_wdata_i(wdata), .reg_rdata_o(rdata),
    .cmp_q_i(cmp_q), .up_i(up), .dn_i(dn), .late_i(late), .pd_o(pd), .force_o(force_vmid), .short_o(short_in),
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
      if (pd !== 1'b0 || vco_dead) begin
        wait (pd === 1'b0 && !vco_dead);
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
  always @(fdiv_raw) fdiv_ret <= #(lead * tvco) fdiv_raw;

  // ---------------------------------------------------------------- PFD
  bit pfd_resetting = 0, up_stuck = 0;
  always @(posedge clk_ref) up = 1;
  always @(posedge fdiv_ret) dn = 1;
  always @(up, dn) if (up && dn && !pfd_resetting) begin
    pfd_resetting = 1;
    #(trst);
    up = up_stuck; dn = 0; pfd_resetting = 0;
  end

  // ---------------------------------------------------------------- late sample
  // the pump level's flip-flop at the DAC window's end: UP still high with DN low means no
  // divider edge yet; +tw is where the late bench finds it flips, in divider-edge time
  always @(posedge clk_ref) begin
    #(tw);
    late = up && !dn;
  end

  // ---------------------------------------------------------------- comparator
  real v_dm = 0.0;
  int  seed = 7;
  // against the gain that cancels, which scales with Tvco, 1/N (4.8 % from 24.0 to 25.2), and
  // with the pump current, (35 + 2 icp)/43 of code 4's
  function automatic real dac_gain();
    return g0 * (0.5 + 1.5 * trim / 127.0) / (0.5 + 1.5 * trim_start / 127.0) * n_mean() / N_CAL
           * 43.0 / (35.0 + 2.0 * icp);
  endfunction
  always @(negedge clk_ref) begin
    real target, vin, noise;
    target = u_dut.pnc_on ? DM_GAIN * (1.0 - dac_gain()) : 0.0;
    v_dm   = v_dm + (target - v_dm) / 30.0;
    vin    = short_in ? 0.0 : v_dm;
    noise  = $dist_normal(seed, 0, 300) / 1000.0;
    if (q_toggle) cmp_q <= !cmp_q;
    else          cmp_q <= (vin + cmp_off + (int'(cmp_trim) - 16) * CMP_LSB + noise) > 0.0;
  end

  // ---------------------------------------------------------------- watches
  longint n_unknown = 0, n_icp = 0, n_watch = 0;
  always @(posedge clk_ref) if (n_watch >= 0 && ncyc > 2) begin
    #1;
    if ((^{pd, force_vmid, short_in, band, trim, cmp_trim, icp, p, code, steer, lock, rdata}) === 1'bx)
      n_unknown++;
    if (int'(icp) != icp_want) n_icp++;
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
  // the retimed edge L = 2.667 gain_l VCO periods after ref rising (plus place_offset ps):
  // circular mean of its position over 64 edges, then the oscillator held once by the
  // difference
  real place_offset = 0.0, lockpt = 2.6667;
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
    want = lockpt * gain_l * tvco + place_offset;
    d    = want - x;
    while (d < 0) d += TREF;
    while (d >= TREF) d -= TREF;
    hold = d;
    repeat (4) @(posedge clk_ref);
  endtask
  // the lock point follows the DAC gain when told to: L = 2.667 g VCO periods after ref rising,
  // the oscillator held (or advanced) by each change of L
  bit  track_lock = 0;
  real l_prev = 0.0;
  always @(posedge clk_ref) begin
    real l_now;
    l_now = lockpt * dac_gain() * tvco;
    if (!track_lock) l_prev = l_now;
    else if (l_now - l_prev > 0.05 || l_prev - l_now > 0.05) begin
      hold   = l_now - l_prev;
      l_prev = l_now;
    end
  end
  // the last reference cycle with a miss: DN high at ref rising or UP high at ref falling, or
  // the late sample high on a checked cycle (its path is a cycle longer: counted a cycle later)
  longint last_miss = 0;
  always @(posedge clk_ref) if (dn) last_miss = ncyc;
  always @(negedge clk_ref) if (up) last_miss = ncyc;
  always @(posedge clk_ref) begin
    #(tw + 1);
    if (late && !steer) last_miss = ncyc + 1;   // judged on steer 0 (Phi < 0)
  end

  // lock LOCK_CYCLES clean cycles after the last miss (+ 2 for the synchronizer, + 1 to see
  // it), never sooner, and within LOCK_CYCLES + 300 cycles of the placement
  task automatic lock_budget(input string name, output bit ok);
    int n; longint d; n = -1; d = -1;
    for (int i = 0; i < LOCK_CYCLES + 300; i++) begin
      @(posedge clk_ref); #2;
      if (lock) begin n = i; d = ncyc - last_miss; break; end
    end
    ok = (n >= 0 && d >= LOCK_CYCLES && d <= LOCK_CYCLES + 4);
    report(ok, $sformatf("%s: lock_o %0d cycles after the placement, %0d after the last cycle with DN high at ref rising, UP at ref falling or a late miss (%0d to %0d wanted; gain %.2f, lock point %.4f, N = %.4f, reset %.0f ps)",
                         name, n, d, LOCK_CYCLES, LOCK_CYCLES + 4, gain_l, lockpt, n_mean(), trst));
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
    bit ok; longint t0, t1, t_placed; int trim0, first_dir, n_short_other, n_pnc_early, lock_n;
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
    t_placed = ncyc;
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
    // fast gear: where the trim goes in its first 160 cycles (10 steps of its coarse start at
    // 16 cycles a step), or by its end if that comes first
    trim0 = trim; first_dir = 0; t0 = ncyc;
    while (state() == 5 && ncyc - t0 < 9000) begin
      @(posedge clk_ref); #2;
      if (ncyc - t0 <= 160 && state() == 5) first_dir = int'(trim) - trim0;
    end
    t1 = ncyc;
    // lock (placed at the start of the settle timer): LOCK_CYCLES after the placement at least
    while (ncyc - t_placed < LOCK_CYCLES + 8) @(posedge clk_ref);
    #2;
    reg_read(4'h6, st);
    report(st[0] == 1 && lock == 1, $sformatf("lock_in_sequence %s: lock_o %0d, status lock %0d %0d cycles after the placement (the fast gear ended %0d cycles after it)",
                                              tag, lock, st[0], ncyc - t_placed, t1 - t_placed));
    report(check_lms_up ? first_dir >= 3 : first_dir <= -3,
      $sformatf("lms_sign %s: DAC gain %.2f at trim %0d: the fast gear moves the trim by %0d in %0d cycles (%0s wanted: q = 1, vta > vtb, means the DAC is too weak)",
                tag, g0, trim0, first_dir, t1 - t0 < 160 ? t1 - t0 : 160, check_lms_up ? "up" : "down"));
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

  // ---------------------------------------------------------------- a commit after calibration
  // design review, DR29: the DAC gain that cancels moves 4.8 % from 24.0 to 25.2; the commit
  // re-enters the fast gear with the accumulator kept, and the status reads calibrated only
  // once the fast gear has converged again
  task automatic commit_case(input string tag, input int want_dir);
    bit ok; logic [7:0] st; longint t0, tf, ts; logic [16:0] acc0, acc_fast;
    int trim0, trim_slow, n_cal, n_moved; real gsum; int gn;
    reg_write(4'h5, 8'h01);
    @(posedge clk_ref); #2;
    acc0 = u_dut.u_lms.acc_q; trim0 = trim;
    report(state() == 2 && force_vmid == 1 && lock == 0 && u_dut.calibrated == 0,
      $sformatf("commit_restart %s: after the commit: state %0d (2 = band search), force %0d, lock %0d, calibrated %0d",
                tag, state(), force_vmid, lock, u_dut.calibrated));
    t0 = ncyc;
    wait_state(3, 2000, ok);
    band_check({"band_search_after_commit ", tag}, t0);
    repeat (40) @(posedge clk_ref);
    place_lock();
    // up to the fast gear: the LMS held, never calibrated
    n_cal = 0; n_moved = 0;
    while (state() != 5 && ncyc - t0 < 4000) begin
      @(posedge clk_ref); #2;
      if (u_dut.calibrated) n_cal++;
      if (u_dut.u_lms.acc_q != acc0) n_moved++;
    end
    acc_fast = u_dut.u_lms.acc_q; tf = ncyc;
    while (state() == 5 && ncyc - tf < 9000) begin
      @(posedge clk_ref); #2;
      if (state() == 5 && u_dut.calibrated) n_cal++;
    end
    ts = ncyc; trim_slow = trim;
    report(state() == 5 || state() == 6 ? acc_fast == acc0 && n_moved == 0 : 0,
      $sformatf("commit_acc_kept %s: accumulator 0x%05h at the commit, 0x%05h as the fast gear starts (moved on %0d cycles between)",
                tag, acc0, acc_fast, n_moved));
    report(state() == 6 && ts - tf >= 128 && n_cal == 0 && !u_dut.fail
           && (want_dir > 0 ? int'(trim_slow) - trim0 >= 3 : trim0 - int'(trim_slow) >= 3),
      $sformatf("commit_fast_gear %s: the fast gear ran %0d cycles (%.1f us) and moved the trim %0d -> %0d (%0s wanted); calibrated on %0d cycles before the slow gear; state %0d, fail %0d",
                tag, ts - tf, (ts - tf) * TREF / 1e6, trim0, trim_slow, want_dir > 0 ? "up" : "down",
                n_cal, state(), u_dut.fail));
    // converged again: mean gain over 1000 slow-gear cycles
    gsum = 0; gn = 0;
    repeat (1000) begin @(posedge clk_ref); #2; gsum += dac_gain(); gn++; end
    reg_read(4'h6, st);
    report(st[0] && st[3] && !st[2] && st[7:4] == 6 && (gsum / gn - 1.0) ** 2 <= 0.02 ** 2,
      $sformatf("commit_recalibrated %s: mean DAC gain %.4f over the slow gear's first 1000 cycles (within 2 %%; the gain that cancels moved %.1f %%), lock %0d, calibrated %0d, fail %0d",
                tag, gsum / gn, 100.0 * (n_mean() / (want_dir > 0 ? 25.2 : 24.0) - 1.0), st[0], st[3], st[2]));
  endtask

  // ---------------------------------------------------------------- an icp write after calibration
  // design review, DR45: one code moves Icp, and so the gain that cancels, 4.1-4.5 %; the write
  // restarts the fast gear with the accumulator kept, the status reads calibrated only once the
  // slow gear is back, the gain is within 3 % 50-60 us after the write, and lock holds while the
  // lock point follows the gain
  task automatic icp_case(input int code, input int want_dir);
    bit ok; logic [7:0] st; longint t0, tf, ts; logic [16:0] acc0, acc_fast;
    int trim0, trim_slow, n_cal, n_unlock, n_fail; real g_before, g_after, g_worst;
    string tag;
    tag = $sformatf("%0d_to_%0d", icp_want, code);
    g_before = dac_gain();
    @(negedge clk_ref); we = 1; addr = 4'h9; wdata = 8'(code);
    acc0 = u_dut.u_lms.acc_q; trim0 = trim;
    @(posedge clk_ref); #1 icp_want = code;
    @(negedge clk_ref); we = 0; addr = 4'h6;
    t0 = ncyc; g_after = dac_gain();
    // the fast gear within three cycles, calibrated low, the accumulator kept
    n_cal = 0; tf = -1; acc_fast = 0;
    for (int i = 0; i < 4; i++) begin
      @(posedge clk_ref); #2;
      if (state() == 5 && tf < 0) begin tf = ncyc; acc_fast = u_dut.u_lms.acc_q; end
    end
    report(tf >= 0 && !u_dut.calibrated && (acc_fast >= acc0 ? acc_fast - acc0 : acc0 - acc_fast) <= 1,
      $sformatf("icp_restart %s: icp %0d written after calibration: state %0d (5 = fast gear) %0d cycles after the write, calibrated %0d, accumulator 0x%05h at the write and 0x%05h in the fast gear (one slow step at most between); the gain against the one that cancels %.4f -> %.4f",
                tag, code, state(), tf - t0, u_dut.calibrated, acc0, acc_fast, g_before, g_after));
    // the fast gear, then the slow gear; lock and no fail throughout
    n_unlock = 0; n_fail = 0; ts = -1; g_worst = 0.0;
    while (ncyc - t0 < longint'(60.0e6 / TREF)) begin
      @(posedge clk_ref); #2;
      if (!lock) n_unlock++;
      if (u_dut.fail) n_fail++;
      if (ts < 0 && state() == 6) begin ts = ncyc; trim_slow = trim; end
      if (ts < 0 && u_dut.calibrated) n_cal++;
      if (ncyc - t0 >= longint'(50.0e6 / TREF)) begin
        real e; e = dac_gain() - 1.0; if (e < 0) e = -e;
        if (e > g_worst) g_worst = e;
      end
    end
    report(ts >= 0 && n_cal == 0 && (want_dir > 0 ? trim_slow - trim0 >= 3 : trim0 - trim_slow >= 3),
      $sformatf("icp_fast_gear %s: the fast gear ran %0d cycles (%.1f us) and moved the trim %0d -> %0d (%0s wanted); calibrated on %0d cycles before the slow gear",
                tag, ts >= 0 ? ts - tf : -1, ts >= 0 ? (ts - tf) * TREF / 1e6 : -1.0, trim0, trim_slow, want_dir > 0 ? "up" : "down", n_cal));
    reg_read(4'h6, st);
    report(g_worst <= 0.03 && st[3] && !st[2] && st[7:4] == 6,
      $sformatf("icp_residual %s: largest DAC gain error %.2f %% 50-60 us after the write (3 %% allowed), status 0x%02h (calibrated %0d, fail %0d, state %0d)",
                tag, 100.0 * g_worst, st, st[3], st[2], st[7:4]));
    report(n_unlock == 0 && n_fail == 0,
      $sformatf("icp_lock_held %s: lock_o low on %0d and fail on %0d of the %0d cycles from the write to 60 us after it (the lock point following the gain)",
                tag, n_unlock, n_fail, ncyc - t0));
  endtask

  // ---------------------------------------------------------------- a fault clears on a commit
  // (design review, DR29): at once, then the sequence runs again and finds it again
  task automatic commit_clears(input string name, input logic [3:0] bit_want);
    bit ok; logic [7:0] st, fl; longint t0, n_claim;
    reg_write(4'h5, 8'h01);
    @(posedge clk_ref); #2;
    reg_read(4'h6, st); reg_read(4'hb, fl);
    report(!st[2] && fl == 8'h00 && st[7:4] == 2 && !u_dut.fail,
      $sformatf("%s_clears_on_commit: after a commit: status 0x%02h (fail %0d, state %0d), fault 0x%02h", name, st, st[2], st[7:4], fl));
    if (name == "fast_timeout") begin
      // the comparator works again: the sequence converges
      wait_state(3, 3000, ok);
      repeat (40) @(posedge clk_ref);
      place_lock();
      wait_state(6, 12000, ok);
      repeat (300) @(posedge clk_ref);
      reg_read(4'h6, st); reg_read(4'hb, fl);
      report(ok && st[3] && !st[2] && fl == 8'h00,
        $sformatf("%s_then_calibrated: status 0x%02h (calibrated %0d, fail %0d), fault 0x%02h", name, st, st[3], st[2], fl));
      return;
    end
    // the same fault again, and never lock or calibrated with it
    t0 = ncyc; n_claim = 0;
    while (ncyc - t0 < 12000 && !u_dut.fail) @(posedge clk_ref);
    #2;
    repeat (500) begin @(posedge clk_ref); #2; if (lock || u_dut.calibrated) n_claim++; end
    reg_read(4'h6, st); reg_read(4'hb, fl);
    report(u_dut.fail && fl[3:0] == bit_want && n_claim == 0 && !st[3],
      $sformatf("%s_found_again: %0d cycles after the commit: status 0x%02h, fault 0x%02h (0x%02h wanted), lock or calibrated on %0d of 500 cycles after",
                name, ncyc - t0, st, fl, bit_want, n_claim));
  endtask

  // ---------------------------------------------------------------- lock detector cases
  // held `cycles` cycles: lock_o low on how many
  task automatic lock_hold(input string name, input int cycles);
    bit ok; longint nlow;
    lock_budget($sformatf("%s_lock", name), ok);
    nlow = 0;
    repeat (cycles) begin @(posedge clk_ref); #2; if (!lock) nlow++; end
    report(ok && nlow == 0,
      $sformatf("%s: gain %.2f, lock point %.4f VCO periods, reset %.0f ps, lead %.3f, late sample at %.0f ps: lock_o low on %0d of %0d cycles in lock",
                name, gain_l, lockpt, trst, lead, tw, nlow, cycles));
    lockpt = 2.6667;
  endtask
  // out of lock first: the edge walks 400 ps a cycle for 20 cycles
  task automatic unlock();
    walk = 400.0; repeat (20) @(posedge clk_ref); walk = 0.0;
    repeat (4) @(posedge clk_ref);
  endtask
  // from lock, the divider edge walks w ps a cycle for `cycles` cycles: lock_o must fall and
  // never rise again
  task automatic lock_walk(input string name, input real w, input int cycles);
    bit ok; int n_fall; longint n_high;
    gain_l = 1.0; place_offset = 0.0;
    unlock(); place_lock();
    lock_budget($sformatf("%s_lock", name), ok);
    walk = w; n_fall = -1; n_high = 0;
    for (int i = 0; i < cycles; i++) begin
      @(posedge clk_ref); #2;
      if (n_fall < 0 && !lock) n_fall = i;
      if (n_fall >= 0 && lock) n_high++;
    end
    walk = 0.0;
    report(ok && n_fall >= 0 && n_high == 0,
      $sformatf("%s: the divider edge walking %+.1f ps a cycle (%0d cycles, %.1f slips of the whole cycle), reset %.0f ps: lock_o fell %0d cycles after the walk began, then high on %0d cycles",
                name, w, cycles, cycles * (w > 0 ? w : -w) / TREF, trst, n_fall, n_high));
  endtask
  // the loop held `off` ps off its lock point: lock_o high on how many cycles
  task automatic lock_offset(input string name, input real g, input real off, input int cycles);
    longint n_high;
    gain_l = g; place_offset = off;
    if (off > 0) lockpt = lock_lo;
    unlock(); place_lock();
    n_high = 0;
    repeat (cycles) begin @(posedge clk_ref); #2; if (lock) n_high++; end
    report(n_high == 0,
      $sformatf("%s: the loop held %+.0f ps off its lock point %.4f VCO periods (gain %.2f, reset %.0f ps, late sample at %.0f ps): lock_o high on %0d of %0d cycles",
                name, off, lockpt, g, trst, tw, n_high, cycles));
    place_offset = 0.0; lockpt = 2.6667;
  endtask

  // ---------------------------------------------------------------- scenarios
  int chans [0:2][0:1] = '{'{24, 157286}, '{24, 647286}, '{26, 471859}};
  initial begin
    bit ok; logic [7:0] st; longint t0; int n, nlow;
    void'($value$plusargs("scen=%s", scen));
    void'($value$plusargs("g0=%f", g0));
    void'($value$plusargs("cmp_off=%f", cmp_off));
    void'($value$plusargs("trst=%f", trst));
    void'($value$plusargs("tw=%f", tw));
    void'($value$plusargs("lock_hi=%f", lock_hi));
    void'($value$plusargs("lock_lo=%f", lock_lo));
    void'($value$plusargs("lead=%f", lead));
    void'($value$plusargs("hold=%d", n_hold));
    void'($value$plusargs("hold_mask=%d", hold_mask));
    void'($value$plusargs("walks=%d", walks));
    trim_start = u_dut.TRIM_RESET;
    $display("tb_logic: scenario %s, DAC gain %.2f at the reset trim %0d on N = %.1f, comparator offset %.2f mV, PFD reset %.0f ps, fdiv_raw lead %.3f VCO periods, late sample at %.0f ps, lock points %.4f (holds) and %.4f (late offset)",
             scen, g0, trim_start, N_CAL, cmp_off, trst, lead, tw, lock_hi, lock_lo);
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
      // second review, case 3, and DR29: the commit restarts at the band search and
      // re-enters the fast gear; 24.0 -> 25.2 -> 24.0
      commit_case("25.2", -1);
      reg_write(4'h1, 8'd24); reg_write(4'h2, 8'h00); reg_write(4'h3, 8'h00); reg_write(4'h4, 8'h00);
      commit_case("24.0", +1);
    end else if (scen == "icp") begin
      // design review, DR45: icp written after calibration, one code up, then two down
      run_sequence("24.0", g0 < 1.0);
      track_lock = 1;
      icp_case(5, +1);
      icp_case(3, -1);
      track_lock = 0;
    end else if (scen == "strong") begin
      repeat (5) @(posedge clk_ref);                           // the register block out of reset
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
      commit_clears("lms_fail", 4'b0100);
    end else if (scen == "cmp_fail") begin
      wait_state(5, 4000, ok);
      repeat (300) @(posedge clk_ref);
      reg_read(4'h6, st);
      report(ok && (cmp_trim == 0 || cmp_trim == 31) && st[2] && !st[0] && !st[3] && !lock,
        $sformatf("cmp_fail: offset %.1f mV beyond the trim: code %0d, status 0x%02h (fail %0d, lock %0d, calibrated %0d)",
                  cmp_off, cmp_trim, st, st[2], st[0], st[3]));
      commit_clears("cmp_fail", 4'b0010);
    end else if (scen == "timeout") begin
      // the fast gear never turns (the comparator toggles every cycle): its time-out is a
      // fault, never calibrated (design review, DR29)
      logic [7:0] fl; longint n_cal;
      wait_state(5, 4000, ok);
      q_toggle = 1;
      t0 = ncyc; n_cal = 0;
      while (state() == 5 && ncyc - t0 < 9000) begin
        @(posedge clk_ref); #2;
        if (u_dut.calibrated) n_cal++;
      end
      n = int'(ncyc - t0);
      repeat (500) begin @(posedge clk_ref); #2; if (u_dut.calibrated || lock) n_cal++; end
      reg_read(4'h6, st); reg_read(4'hb, fl);
      report(ok && n >= 8185 && n <= 8200 && st[2] && !st[3] && !st[0] && fl == 8'h08 && n_cal == 0,
        $sformatf("fast_timeout: the fast gear gave up after %0d cycles (8192 planned): status 0x%02h (fail %0d, calibrated %0d, lock %0d), fault 0x%02h (0x08 wanted), calibrated or lock on %0d cycles",
                  n, st, st[2], st[3], st[0], fl, n_cal));
      q_toggle = 0;
      commit_clears("fast_timeout", 4'b1000);
    end else if (scen == "dead_fdiv") begin
      // no fdiv clock (design review, pending logic_timeout): the band search gives up with
      // fault bit 0, never hangs
      logic [7:0] fl; longint t_band;
      vco_dead = 1;
      repeat (5) @(posedge clk_ref);                           // the register block out of reset
      reg_write(4'h1, 8'd25); reg_write(4'h2, 8'h33); reg_write(4'h3, 8'h33); reg_write(4'h4, 8'h03);
      reg_write(4'h5, 8'h01);                                  // during bias: a new word to hand over
      wait_state(2, 400, ok);
      t_band = ncyc;
      wait_state(8, 2000, ok);
      reg_read(4'h6, st); reg_read(4'hb, fl);
      report(ok && st[2] && !st[1] && !st[0] && !st[3] && fl == 8'h01 && force_vmid && u_dut.chan_busy,
        $sformatf("dead_fdiv_handshake: no fdiv clock during the channel word's handshake: stopped %0d cycles after the band search began (state %0d), status 0x%02h, fault 0x%02h (0x01 wanted), force %0d, handshake still open %0d",
                  ncyc - t_band, state(), st, fl, force_vmid, u_dut.chan_busy));
      // the clock back and a commit: the sequence runs to the end
      vco_dead = 0;
      reg_write(4'h5, 8'h01);
      t_band = ncyc;
      wait_state(3, 3000, ok);
      band_check("dead_fdiv_retry", t_band);
      repeat (40) @(posedge clk_ref);
      place_lock();
      wait_state(6, 12000, ok);
      repeat (LOCK_CYCLES) @(posedge clk_ref);
      reg_read(4'h6, st); reg_read(4'hb, fl);
      report(ok && st[0] && st[3] && !st[2] && fl == 8'h00,
        $sformatf("dead_fdiv_recovers: the clock back and a commit: status 0x%02h (lock %0d, calibrated %0d, fail %0d), fault 0x%02h",
                  st, st[0], st[3], st[2], fl));
      // the clock dies inside a count window
      reg_write(4'h5, 8'h01);
      wait_state(2, 10, ok);
      t_band = ncyc;
      while (int'(u_dut.u_band.state_q) != 2 && ncyc - t_band < 2000) @(posedge clk_ref);
      repeat (100) @(posedge clk_ref);
      vco_dead = 1;
      t0 = ncyc;
      wait_state(8, 2000, ok);
      reg_read(4'h6, st); reg_read(4'hb, fl);
      report(ok && st[2] && !st[0] && !st[3] && fl == 8'h01 && force_vmid,
        $sformatf("dead_fdiv_window: the fdiv clock dead from 100 cycles into a count window: stopped %0d cycles later (state %0d), status 0x%02h, fault 0x%02h, force %0d",
                  ncyc - t0, state(), st, fl, force_vmid));
      vco_dead = 0;
    end else if (scen == "lock_det") begin
      // design review, DR30 and DR37, at the reset width and lead of +trst and +lead
      repeat (5) @(posedge clk_ref);
      reg_write(4'h2, 8'h76); reg_write(4'h3, 8'he0); reg_write(4'h4, 8'h09);
      reg_write(4'h5, 8'h01);
      reg_write(4'h0, 8'h05);                                  // preset, dither
      repeat (20) @(posedge clk_ref);
      if (walks) begin
        // a slow slip both ways, 0.1 % (6.7 ps a cycle) and 0.03 % (2 ps a cycle)
        lock_walk("lock_det_walk_6p7_late", 6.7, 4000);
        lock_walk("lock_det_walk_6p7_early", -6.7, 4000);
        lock_walk("lock_det_walk_2p0_late", 2.0, 9000);
        lock_walk("lock_det_walk_2p0_early", -2.0, 9000);
        // a static offset of 0.5 ns either way stays unlocked (late: at the earliest lock point)
        for (int k = 0; k < 3; k++)
          lock_offset($sformatf("lock_det_static_early_g%.1f", 0.8 + 0.2 * k), 0.8 + 0.2 * k, -500.0, 6000);
        lock_offset("lock_det_static_late_g1.0", 1.0, 500.0, 6000);
      end
      // lock held over 10^5 cycles at the gain's extremes
      for (int k = 0; k < 3; k++) begin
        if (!hold_mask[k]) continue;
        gain_l = (k == 0) ? 1.0 : (k == 1) ? 1.2 : 0.8;
        lockpt = lock_hi;
        unlock(); place_lock();
        lock_hold($sformatf("lock_det_hold_g%.1f", gain_l), n_hold);
      end
    end else begin
      report(0, $sformatf("scenario %s unknown", scen));
    end
    report(n_unknown == 0 && n_watch > 1000,
      $sformatf("reset_x %s: no unknown (X/Z) output on %0d reference edges after the reset: %0d unknown", scen, n_watch, n_unknown));
    // the icp register's code on every edge: the reset code, or in scenario icp the codes written
    if (scen == "icp")
      report(n_icp == 0 && n_watch > 1000,
        $sformatf("icp_code_written %s: icp_o = the code written (4, 5, then 3) on every edge: %0d others", scen, n_icp));
    else
      report(n_icp == 0 && n_watch > 1000,
        $sformatf("icp_reset_code %s: icp_o = %0d (the reset code) on every edge: %0d others", scen, ICP_RESET, n_icp));
    $display("tb done: %0d passed, %0d failed", passes, fails);
    $finish;
  end
endmodule
