// Sign-LMS trim of the DAC gain
module lms #(
  parameter int         REVERSALS   = 4,
  parameter logic [6:0] START_RESET = 7'd42,
  parameter int         SLOW_SHIFT  = 4      // slow gear: one acc step every 2^SLOW_SHIFT cycles
) (
  input  logic       clk_i,         // reference
  input  logic       rst_ni,
  input  logic       q_i,           // comparator decision, synchronised
  input  logic       load_i,        // acc = start_i 2^10 (preset, or before the fast gear)
  input  logic       restart_i,     // a commit, or the fast gear's start: acc kept, the rest cleared
  input  logic [6:0] start_i,
  input  logic       run_i,         // 0: frozen
  input  logic       slow_i,        // 1: slow gear
  output logic [6:0] trim_o,        // on ref falling
  output logic       converged_o,   // fast gear has turned REVERSALS times
  output logic       fail_o
);
  localparam int AW = 17;
  localparam logic [AW-1:0] AccMax = '1;
  localparam int TURN = 512;       // a turn: half a trim step back

  logic [AW-1:0] acc_q;
  logic [9:0]    dsm_q;           // DeltaSigma state
  logic          carry_q;
  logic          fail_q;
  logic          dir_q, moved_q;  // direction of the fast gear's run, one step seen
  logic [AW-1:0] peak_q;          // acc's furthest point in that direction
  logic [2:0]    reversals_q;
  logic [6:0]    trim_next;
  logic [SLOW_SHIFT-1:0] slow_div_q;  // slow gear's step timer

  // Sign of the step
  // Differential charge a cycle = s[n] (CP - DAC charge), mean (1 - g) Icp Tvco Cov(s, Phi),
  // Cov(s, Phi) > 0: positive when the DAC gain g < 1. q = 1 (vta > vtb) means the DAC is
  // too weak, and the trim goes up (Iu = 8 µA (42 + t) / 84 at tt rises with t).
  // acc = trim 2^10 + fraction: fast gear +-16 a cycle (a 13-bit acc >> 6), slow gear +-1
  // every 2^SLOW_SHIFT cycles; it stops at both ends, where fail_o rises when a step runs
  // into an end (sticky until the next load or restart; a step away from an end is no fail).
  logic [AW-1:0] step;
  logic [AW:0]   sum_up;
  logic [AW-1:0] acc_next;
  logic          at_end;
  assign step   = slow_i ? AW'(1) : AW'(16);
  assign sum_up = {1'b0, acc_q} + {1'b0, step};
  always_comb begin
    if (q_i) acc_next = sum_up[AW] ? AccMax : sum_up[AW-1:0];
    else     acc_next = (acc_q < step) ? '0 : acc_q - step;
  end
  assign at_end = q_i ? (acc_next[AW-1:10] == 7'h7f) : (acc_next[AW-1:10] == 7'd0);
  logic step_now;
  assign step_now = !slow_i || slow_div_q == '0;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q       <= {START_RESET, 10'd0};
      slow_div_q  <= '0;
      dsm_q       <= '0;
      carry_q     <= 1'b0;
      fail_q      <= 1'b0;
      dir_q       <= 1'b0;
      moved_q     <= 1'b0;
      peak_q      <= '0;
      reversals_q <= '0;
    end else if (load_i || restart_i) begin
      // A load puts acc at the start trim; a restart keeps it (design review, DR29)
      // the DAC gain that cancels moves 4.8 % from N = 24.0 to 25.2: each commit, and the
      // fast gear's start, clear the turns, the DeltaSigma and the fail
      if (load_i) acc_q <= {start_i, 10'd0};
      slow_div_q  <= '0;
      dsm_q       <= '0;
      carry_q     <= 1'b0;
      fail_q      <= 1'b0;
      moved_q     <= 1'b0;
      reversals_q <= '0;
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
      // Turns of the fast gear: REVERSALS of them is convergence
      // a turn is the acc back half a trim step from its furthest point, so that a noisy
      // decision near a step's edge does not count as one (taken from acc_q, a cycle late)
      if (!slow_i) begin
        if (!moved_q) begin
          moved_q <= 1'b1;
          dir_q   <= q_i;
          peak_q  <= acc_q;
        end else if (dir_q ? acc_q > peak_q : acc_q < peak_q) begin
          peak_q  <= acc_q;
        end else if ((dir_q ? peak_q - acc_q : acc_q - peak_q) >= AW'(TURN)) begin
          dir_q   <= !dir_q;
          peak_q  <= acc_q;
          if (reversals_q != 3'(REVERSALS)) reversals_q <= reversals_q + 3'd1;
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
