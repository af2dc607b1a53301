// Comparator offset trim
module cmp_cal #(
  parameter int   VOTES    = 15,     // odd
  parameter int   SETTLE   = 4,
  parameter logic POLARITY = 1'b1
) (
  input  logic       clk_i,           // reference
  input  logic       rst_ni,
  input  logic       start_i,         // one cycle
  input  logic       q_i,             // comparator decision, synchronised
  output logic [4:0] code_o,
  output logic       done_o,
  output logic       fail_o
);
  typedef enum logic [1:0] {Idle, Settle, Vote, Done} cc_state_e;

  cc_state_e  state_q;
  logic [4:0] result_q, code_q;
  logic [2:0] bit_q;
  logic [5:0] timer_q;
  logic [5:0] ones_q;
  logic       majority, keep;

  assign majority = (ones_q + 6'(q_i)) > 6'(VOTES / 2);
  assign keep     = majority ^ POLARITY;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= Idle;
      result_q <= '0;
      code_q   <= 5'd16;
      bit_q    <= 3'd4;
      timer_q  <= '0;
      ones_q   <= '0;
    end else begin
      unique case (state_q)
        Idle: ;
        Settle: begin
          if (timer_q == 6'(SETTLE - 1)) begin
            timer_q <= '0;
            ones_q  <= '0;
            state_q <= Vote;
          end else begin
            timer_q <= timer_q + 6'd1;
          end
        end
        // Majority over VOTES decisions
        Vote: begin
          if (timer_q == 6'(VOTES - 1)) begin
            timer_q <= '0;
            if (keep) result_q <= code_q;
            if (bit_q == 3'd0) begin
              code_q  <= keep ? code_q : result_q;
              state_q <= Done;
            end else begin
              bit_q   <= bit_q - 3'd1;
              code_q  <= (keep ? code_q : result_q) | (5'd1 << (bit_q - 3'd1));
              state_q <= Settle;
            end
          end else begin
            timer_q <= timer_q + 6'd1;
            ones_q  <= ones_q + 6'(q_i);
          end
        end
        Done: ;
        default: state_q <= Idle;
      endcase
      if (start_i) begin
        state_q  <= Settle;
        result_q <= '0;
        code_q   <= 5'd16;
        bit_q    <= 3'd4;
        timer_q  <= '0;
        ones_q   <= '0;
      end
    end
  end

  assign code_o = code_q;
  assign done_o = (state_q == Done);
  assign fail_o = (state_q == Done) && (code_q == 5'd0 || code_q == 5'd31);
endmodule
