// Band search
module band_search #(
  parameter int WINDOW = 256,       // reference cycles a window (the comparison assumes 256)
  parameter int SETTLE = 16,        // reference cycles after a band switch
  parameter int STOP_MAX = 32,      // the counter's echo falls 4-6 cycles after the window
  parameter int CW     = 10         // count width
) (
  input  logic          clk_i,       // reference
  input  logic          rst_ni,
  input  logic          start_i,     // one cycle: start a search
  input  logic [4:0]    nint_i,      // channel, held through the search
  input  logic [19:0]   frac_i,
  input  logic [CW-1:0] count_i,     // band_count, fdiv domain, read after the echo falls
  input  logic          echo_i,      // band_count's echo, synchronised
  output logic          window_o,    // to band_count
  output logic [3:0]    band_o,      // band under test, then the answer
  output logic          busy_o,
  output logic          done_o,      // answer valid (until the next start)
  output logic          error_o      // a window saw no fdiv clock: the search gave up
);
  typedef enum logic [2:0] {Idle, Settle, Count, Stop, Decide, Done} bs_state_e;

  bs_state_e           state_q;
  logic [8:0]          timer_q;
  logic [3:0]          result_q;    // bits decided so far
  logic [2:0]          step_q;      // 3 ... 0: trial bit; 4: the fifth window (band 0)
  logic [3:0]          trial_q;
  logic                echo_seen_q;
  logic                have_keep_q, have_reject_q;
  logic                error_q, done_q;

  // Count against the channel
  // count = WINDOW f_vco / (nint f_ref), the channel wants WINDOW N / nint, so for
  // WINDOW = 256 "count above the channel" is count nint 2^12 > N 2^20 = {nint, frac}.
  localparam int PW = CW + 5 + 12;
  logic signed [PW:0] excess;      // count nint 2^12 - {nint, frac}
  logic [PW-1:0]      distance;    // its size
  logic [PW-1:0]      keep_distance_q, reject_distance_q;
  logic               above;

  assign excess   = $signed({1'b0, (PW'(count_i) * PW'(nint_i)) << 12}) - $signed({1'b0, PW'({nint_i, frac_i})});
  assign above    = excess > 0;
  assign distance = above ? excess[PW-1:0] : PW'(-excess);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= Idle;
      timer_q        <= '0;
      result_q       <= '0;
      step_q         <= 3'd3;
      trial_q        <= 4'd8;
      echo_seen_q    <= 1'b0;
      keep_distance_q   <= '0;
      reject_distance_q <= '0;
      have_keep_q    <= 1'b0;
      have_reject_q  <= 1'b0;
      error_q        <= 1'b0;
      done_q         <= 1'b0;
      window_o       <= 1'b0;
    end else begin
      unique case (state_q)
        Idle: ;
        // Band switched, let it settle
        Settle: begin
          if (timer_q == 9'(SETTLE - 1)) begin
            timer_q     <= '0;
            window_o    <= 1'b1;
            echo_seen_q <= 1'b0;
            state_q     <= Count;
          end else begin
            timer_q <= timer_q + 9'd1;
          end
        end
        // Window open
        Count: begin
          if (echo_i) echo_seen_q <= 1'b1;
          if (timer_q == 9'(WINDOW - 1)) begin
            timer_q  <= '0;
            window_o <= 1'b0;
            state_q  <= Stop;
          end else begin
            timer_q <= timer_q + 9'd1;
          end
        end
        // Synchronised stop: the count is still once the echo has fallen
        // no echo, or one that never falls (the fdiv clock died in the window), within
        // STOP_MAX cycles: the search gives up at once with error_o
        Stop: begin
          if (echo_i) echo_seen_q <= 1'b1;
          if (!echo_i && echo_seen_q) begin
            timer_q <= '0;
            state_q <= Decide;
          end else if (timer_q == 9'(STOP_MAX - 1)) begin
            timer_q <= '0;
            error_q <= 1'b1;
            done_q  <= 1'b1;
            state_q <= Done;
          end else begin
            timer_q <= timer_q + 9'd1;
          end
        end
        // One successive-approximation step
        // A trial band above the target keeps its bit (the answer is it or a lower band).
        // The search ends on R, above the target, with R + 1 at or below it: R is the last
        // kept trial, R + 1 the last rejected one, so both counts are at hand, except f(0)
        // when nothing was kept, which a fifth window measures.
        Decide: begin
          if (step_q == 3'd4) begin
            // the fifth window measured band 0 (band 1 was the last rejected trial)
            keep_distance_q <= distance;
            have_keep_q     <= 1'b1;
            state_q         <= Done;
            done_q       <= 1'b1;
          end else begin
            if (above) begin
              result_q        <= trial_q;
              keep_distance_q <= distance;
              have_keep_q     <= 1'b1;
            end else begin
              reject_distance_q <= distance;
              have_reject_q     <= 1'b1;
            end
            if (step_q != 3'd0) begin
              step_q  <= step_q - 3'd1;
              trial_q <= (above ? trial_q : result_q) | (4'd1 << (step_q - 3'd1));
              state_q <= Settle;
            end else if (!above && !have_keep_q) begin
              // no trial kept: band 0 is still to be measured
              step_q  <= 3'd4;
              trial_q <= 4'd0;
              state_q <= Settle;
            end else begin
              state_q <= Done;
              done_q  <= 1'b1;
            end
          end
        end
        Done: ;
        default: state_q <= Idle;
      endcase

      // Start (from any state)
      if (start_i) begin
        state_q       <= Settle;
        timer_q       <= '0;
        result_q      <= '0;
        step_q        <= 3'd3;
        trial_q       <= 4'd8;
        have_keep_q   <= 1'b0;
        have_reject_q <= 1'b0;
        error_q       <= 1'b0;
        done_q        <= 1'b0;
        window_o      <= 1'b0;
      end
    end
  end

  // Nearest of two, once the search has ended (R or R + 1)
  logic [3:0] answer;
  always_comb begin
    answer = result_q;
    if (have_keep_q && have_reject_q && reject_distance_q < keep_distance_q) answer = result_q + 4'd1;
  end
  assign band_o = (state_q == Done) ? answer : trial_q;

  assign busy_o  = (state_q != Idle) && (state_q != Done);
  assign done_o  = done_q && (state_q == Done);
  assign error_o = error_q;
endmodule
