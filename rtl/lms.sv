// Sign-LMS trim of the DAC gain
module lms #(
  parameter int         REVERSALS   = 4,      // 1, 2 or 4: their mean is a shift
  parameter logic [6:0] START_RESET = 7'd52,
  parameter int         SLOW_SHIFT  = 4      // slow gear: one acc step every 2^SLOW_SHIFT cycles
) (
  input  logic       clk_i,         // reference
  input  logic       rst_ni,
  input  logic       q_i,           // comparator decision, synchronised
  input  logic       load_i,        // acc = start_i 2^10 (preset, or before the fast gear)
  input  logic       restart_i,     // commit, icp write, fast gear start: acc kept
  input  logic [6:0] start_i,
  input  logic       run_i,         // 0: frozen
  input  logic       slow_i,        // 1: slow gear
  output logic [6:0] trim_o,        // on ref falling
  output logic       converged_o,   // fast gear has turned REVERSALS times after its coarse start
  output logic       fail_o
);
  localparam int AW = 17;
  localparam logic [AW-1:0] AccMax = '1;
  localparam int FINE        = 16;    // fast gear: 64 cycles a trim step
  localparam int COARSE      = 64;    // its coarse start: 16 cycles a trim step
  localparam int TURN        = 512;   // a turn: half a trim step back
  localparam int COARSE_TURN = 2048;  // the coarse start's end: two trim steps back
  localparam int COARSE_DIR  = 1024;  // its direction: one trim step from where it began

  logic [AW-1:0] acc_q;
  logic [9:0]    dsm_q;           // DeltaSigma state
  logic          carry_q;
  logic          fail_q;
  logic          coarse_q;        // the fast gear's coarse start, until its first turn
  logic          first_q;         // the present gear's first leg, until its first turn
  logic          dir_q, moved_q;  // direction of the fast gear's run, taken
  logic [AW-1:0] peak_q;          // acc's furthest point in that direction
  logic [2:0]    reversals_q;
  logic [AW+1:0] ext_sum_q;       // the present gear's turning points, summed
  logic [6:0]    trim_next;
  logic [SLOW_SHIFT-1:0] slow_div_q;  // slow gear's step timer

  // Sign of the step
  // Differential charge a cycle = s[n] (CP - DAC charge), mean (1 - g) Icp Tvco Cov(s, Phi),
  // Cov(s, Phi) > 0: positive when the DAC gain g < 1. q = 1 (vta > vtb) means the DAC is
  // too weak, and the trim goes up (Iu = 8 µA (42 + t) / 84 at tt rises with t).
  // acc = trim 2^10 + fraction: fast gear +-64 a cycle until its first turn, then +-16 (a
  // 13-bit acc >> 6); slow gear +-1 every 2^SLOW_SHIFT cycles. It stops at both ends, where
  // fail_o rises when a step runs into an end (sticky until the next load or restart; a step
  // away from an end is no fail).
  logic [AW-1:0] step;
  logic [AW:0]   sum_up;
  logic [AW-1:0] acc_next;
  logic          at_end;
  assign step   = slow_i ? AW'(1) : coarse_q ? AW'(COARSE) : AW'(FINE);
  assign sum_up = {1'b0, acc_q} + {1'b0, step};
  always_comb begin
    if (q_i) acc_next = sum_up[AW] ? AccMax : sum_up[AW-1:0];
    else     acc_next = (acc_q < step) ? '0 : acc_q - step;
  end
  assign at_end = q_i ? (acc_next[AW-1:10] == 7'h7f) : (acc_next[AW-1:10] == 7'd0);
  logic step_now;
  assign step_now = !slow_i || slow_div_q == '0;

  // A turn: acc back from its furthest point by TURN, or by COARSE_TURN in the coarse start
  // The coarse step overshoots by its rate times the lags (DM path 0.2 µs, the DAC bias's
  // trim lag, the synchronisers: 2.5-2.8 steps), and the DM noise's runs move it about two
  // steps, so its end waits for two steps of retreat (design review, DR49).
  logic [AW-1:0] back, turn_len, span;
  assign back     = dir_q ? peak_q - acc_q : acc_q - peak_q;
  assign turn_len = coarse_q ? AW'(COARSE_TURN) : AW'(TURN);
  assign span     = (acc_q >= peak_q) ? acc_q - peak_q : peak_q - acc_q;

  // Turning points' sum and mean
  logic [AW+1:0] ext_sum_next;
  logic [AW-1:0] ext_mean;
  assign ext_sum_next = ext_sum_q + (AW+2)'(peak_q);
  assign ext_mean     = AW'(ext_sum_next >> $clog2(REVERSALS));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q       <= {START_RESET, 10'd0};
      slow_div_q  <= '0;
      dsm_q       <= '0;
      carry_q     <= 1'b0;
      fail_q      <= 1'b0;
      coarse_q    <= 1'b1;
      first_q     <= 1'b1;
      dir_q       <= 1'b0;
      moved_q     <= 1'b0;
      peak_q      <= '0;
      reversals_q <= '0;
      ext_sum_q   <= '0;
    end else if (load_i || restart_i) begin
      // A load puts acc at the start trim; a restart keeps it (design review, DR29, DR45)
      // the DAC gain that cancels moves 4.8 % from N = 24.0 to 25.2, and 4.1-4.5 % an icp
      // code: each commit, each icp write and the fast gear's start clear the turns, the
      // DeltaSigma and the fail, and start the coarse step again
      if (load_i) acc_q <= {start_i, 10'd0};
      peak_q      <= load_i ? {start_i, 10'd0} : acc_q;
      slow_div_q  <= '0;
      dsm_q       <= '0;
      carry_q     <= 1'b0;
      fail_q      <= 1'b0;
      coarse_q    <= 1'b1;
      first_q     <= 1'b1;
      moved_q     <= 1'b0;
      reversals_q <= '0;
      ext_sum_q   <= '0;
    end else if (run_i) begin
      // Slow gear's step every 2^SLOW_SHIFT cycles
      // The comparator sees the DM voltage with the loop's quantization charge on it
      // (about 4 mV rms against 1.65 mV a trim step), so each decision is a noisy sign: at
      // a step every cycle the acc's walk moved the trim's mean by 0.19 of a step rms, most
      // of it at 10-300 kHz, inside the loop bandwidth (design review, DR4). A step every
      // 16 cycles cuts the walk about fourfold, and the slow gear follows drift 16 times slower.
      slow_div_q <= slow_i ? slow_div_q + 1'b1 : '0;
      if (step_now) begin
        acc_q <= acc_next;
        if (at_end) fail_q <= 1'b1;
      end
      // First-order DeltaSigma of the dropped bits (slow gear)
      // its carry adds one LSB, so the trim's mean is acc / 2^10. First order and no dither:
      // the trim scales the whole DAC charge, so a toggling LSB also multiplies the code's
      // charge (c - 32) and folds Phi's noise near fref/2 into the band. A first order
      // toggles least, f (1 - f) of a step squared; a MASH 1-1 with a dither LSB toggles
      // 0.7 step rms at any f and raised the model's event jitter (561 to 694 fs).
      {carry_q, dsm_q} <= slow_i ? {1'b0, dsm_q} + {1'b0, acc_q[9:0]} : 11'd0;
      // Turns of the fast gear
      // The coarse start takes its direction once acc is a step from where it began (the DM
      // voltage starts from the short's zero, so the first decisions are noise), and its
      // first turn ends it; near the right trim its lags swing it about two steps either
      // way. The present gear goes on the way acc is going; its first turn still carries the
      // coarse overshoot, so the turns count from there: REVERSALS of them is convergence,
      // and acc starts the slow gear at their turning points' mean, which lies between a
      // high and a low one. Taken from acc_q, a cycle late.
      if (!slow_i) begin
        if (!moved_q) begin
          if (span >= AW'(COARSE_DIR)) begin
            moved_q <= 1'b1;
            dir_q   <= acc_q > peak_q;
            peak_q  <= acc_q;
          end
        end else if (dir_q ? acc_q > peak_q : acc_q < peak_q) begin
          peak_q  <= acc_q;
        end else if (back >= turn_len) begin
          dir_q  <= !dir_q;
          peak_q <= acc_q;
          if (coarse_q) coarse_q <= 1'b0;
          else if (first_q) first_q <= 1'b0;
          else if (reversals_q != 3'(REVERSALS)) begin
            reversals_q <= reversals_q + 3'd1;
            ext_sum_q   <= ext_sum_next;
            if (reversals_q == 3'(REVERSALS - 1)) acc_q <= ext_mean;
          end
        end
      end
    end
  end

  // Trim: integer part plus the DeltaSigma's carry, held at the top
  assign trim_next = (carry_q && acc_q[AW-1:10] != 7'h7f) ? acc_q[AW-1:10] + 7'd1 : acc_q[AW-1:10];

  // Out on the falling edge
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) trim_o <= START_RESET;
    else         trim_o <= trim_next;
  end

  assign converged_o = (reversals_q == 3'(REVERSALS));
  assign fail_o      = fail_q;
endmodule
