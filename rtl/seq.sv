// Start-up sequencer
module seq #(
  parameter int BIAS_CYCLES   = 150,    // 1 µs
  parameter int HANDSHAKE_MAX = 64,     // the channel word's handshake, at most (0.43 µs)
  parameter int SETTLE_CYCLES = 300,    // 2 µs of closed loop before PNC
  parameter int FAST_MAX      = 8192    // the fast gear's longest run (55 µs)
) (
  input  logic       clk_i,             // reference
  input  logic       rst_ni,
  input  logic       preset_i,
  input  logic       lms_run_i,         // preset: LMS in the slow gear
  input  logic       lms_freeze_i,
  input  logic       pnc_off_i,
  input  logic       commit_i,
  input  logic       icp_write_i,       // the pump current code written
  input  logic       chan_busy_i,       // the fdiv domain's word not yet updated
  input  logic       band_done_i,
  input  logic       band_error_i,      // a window saw no fdiv clock
  input  logic       cmp_done_i,
  input  logic       cmp_fail_i,        // the comparator's code at an end
  input  logic       lms_converged_i,
  input  logic       fail_i,            // any fault, the LMS's included
  output logic [3:0] state_o,
  output logic [2:0] fault_o,           // {fast gear time-out, comparator trim, no fdiv clock}
  output logic       pd_o,
  output logic       force_o,
  output logic       short_o,
  output logic       int_mode_o,        // divider on nint (band search)
  output logic       pnc_on_o,
  output logic       loop_closed_o,
  output logic       band_start_o,
  output logic       cmp_start_o,
  output logic       lms_load_o,
  output logic       lms_restart_o,     // fast gear again, the accumulator kept
  output logic       lms_run_o,
  output logic       lms_slow_o,
  output logic       calibrated_o
);
  typedef enum logic [3:0] {
    Reset   = 4'd0,
    Bias    = 4'd1,
    Band    = 4'd2,
    Settle  = 4'd3,
    CmpTrim = 4'd4,
    Fast    = 4'd5,
    Slow    = 4'd6,
    Preset  = 4'd7,
    Stopped = 4'd8
  } seq_state_e;

  seq_state_e state_q;
  logic [12:0] timer_q;
  logic        started_q;
  logic        no_fdiv_q, cmp_fault_q, timeout_q;
  logic        commit_taken, icp_taken, cmp_end, fast_start;

  // A commit restarts at the band search from any state after bias (second review, case 3)
  assign commit_taken = commit_i && !preset_i && state_q != Reset && state_q != Bias;
  // An icp write after the fast gear has begun starts it again (design review, DR45)
  assign icp_taken    = icp_write_i && !commit_taken && !preset_i
                     && (state_q == Fast || state_q == Slow);
  assign cmp_end      = (state_q == CmpTrim) && started_q && cmp_done_i;
  assign fast_start   = cmp_end && !commit_taken && !preset_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= Reset;
      timer_q     <= '0;
      started_q   <= 1'b0;
      no_fdiv_q   <= 1'b0;
      cmp_fault_q <= 1'b0;
      timeout_q   <= 1'b0;
    end else begin
      timer_q   <= timer_q + 13'd1;
      started_q <= 1'b0;
      unique case (state_q)
        Reset: begin
          timer_q     <= '0;
          no_fdiv_q   <= 1'b0;
          cmp_fault_q <= 1'b0;
          timeout_q   <= 1'b0;
          state_q     <= Bias;
        end
        // Bias settles
        Bias: if (timer_q == 13'(BIAS_CYCLES - 1)) begin
          timer_q <= '0;
          state_q <= Band;
        end
        // Band search, once the integer modulus has reached the fdiv domain
        // a dead fdiv clock stops the handshake or leaves a window without counts: the
        // search gives up with fault no_fdiv and the sequencer stops, never hangs
        Band: begin
          started_q <= started_q || (!chan_busy_i);
          if (!started_q && chan_busy_i && timer_q == 13'(HANDSHAKE_MAX - 1)) begin
            no_fdiv_q <= 1'b1;
            state_q   <= Stopped;
          end else if (started_q && band_done_i) begin
            timer_q <= '0;
            if (band_error_i) begin
              no_fdiv_q <= 1'b1;
              state_q   <= Stopped;
            end else begin
              state_q   <= Settle;
            end
          end
        end
        // Loop closed, PNC off
        Settle: if (timer_q == 13'(SETTLE_CYCLES - 1)) begin
          timer_q <= '0;
          state_q <= CmpTrim;
        end
        // Comparator offset, inputs shorted
        CmpTrim: if (started_q || timer_q == 13'd0) begin
          started_q <= 1'b1;
          if (cmp_end) begin
            timer_q     <= '0;
            started_q   <= 1'b0;
            cmp_fault_q <= cmp_fail_i;
            state_q     <= Fast;
          end
        end
        // LMS fast gear until it has converged; a time-out is a fault, never calibrated
        Fast: if (lms_converged_i) begin
          timer_q <= '0;
          state_q <= Slow;
        end else if (timer_q == 13'(FAST_MAX - 1)) begin
          timer_q   <= '0;
          timeout_q <= 1'b1;
          state_q   <= Slow;
        end
        Slow: timer_q <= '0;
        Preset: begin
          timer_q <= '0;
          if (!preset_i) state_q <= Reset;
        end
        // Given up: tune at vmid, left by a commit, a preset or a reset
        Stopped: timer_q <= '0;
        default: state_q <= Reset;
      endcase
      if (preset_i && state_q != Preset) begin
        timer_q     <= '0;
        no_fdiv_q   <= 1'b0;
        cmp_fault_q <= 1'b0;
        timeout_q   <= 1'b0;
        state_q     <= Preset;
      end else if (commit_taken) begin
        // A commit clears every fault (design review, DR29)
        timer_q     <= '0;
        started_q   <= 1'b0;
        no_fdiv_q   <= 1'b0;
        cmp_fault_q <= 1'b0;
        timeout_q   <= 1'b0;
        state_q     <= Band;
      end else if (icp_taken) begin
        // The gain that cancels moved with Icp: the fast gear again, its time-out cleared
        timer_q     <= '0;
        timeout_q   <= 1'b0;
        state_q     <= Fast;
      end
    end
  end

  // Outputs of each state; preset's at once from the register bit
  logic band_state, closed_state;
  assign band_state   = (state_q == Band);
  assign closed_state = (state_q == Settle) || (state_q == CmpTrim) || (state_q == Fast)
                     || (state_q == Slow);

  assign state_o       = state_q;
  assign fault_o       = {timeout_q, cmp_fault_q, no_fdiv_q};
  assign pd_o          = !preset_i && (state_q == Reset);
  assign force_o       = !preset_i && (state_q == Reset || state_q == Bias || band_state
                                    || state_q == Stopped);
  assign short_o       = !preset_i && (state_q == CmpTrim);
  assign int_mode_o    = !preset_i && !closed_state;
  assign pnc_on_o      = !pnc_off_i && (preset_i || (closed_state && state_q != Settle));
  assign loop_closed_o = preset_i || closed_state;
  // Band search starts on the first cycle of Band with the word across
  assign band_start_o  = band_state && !started_q && !chan_busy_i;
  assign cmp_start_o   = (state_q == CmpTrim) && !started_q && timer_q == 13'd0;
  // LMS: loaded from the trim register at the end of bias (after reset: software has 1 µs
  // to write the starting trim) and on entering preset; restarted in the fast gear with its
  // accumulator kept on a commit, as the fast gear begins and on an icp write after that
  assign lms_load_o    = (state_q == Bias && timer_q == 13'(BIAS_CYCLES - 1))
                      || (preset_i && state_q != Preset);
  assign lms_restart_o = commit_taken || fast_start || icp_taken;
  assign lms_run_o     = !lms_freeze_i && !fail_i
                      && ((state_q == Fast) || (state_q == Slow) || (state_q == Preset && lms_run_i));
  assign lms_slow_o    = (state_q != Fast);
  assign calibrated_o  = (state_q == Slow) && !fail_i;
endmodule
