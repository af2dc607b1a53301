// Channel word crossing
module chan_sync #(
  parameter int          W          = 28,
  parameter logic [W-1:0] RESET_WORD = '0
) (
  input  logic         clk_ref_i,
  input  logic         rst_ref_ni,
  input  logic         clk_fdiv_i,
  input  logic         rst_fdiv_ni,
  input  logic [W-1:0] word_i,      // wanted word, reference domain
  output logic         busy_o,      // reference domain: word_i not yet in the fdiv domain
  output logic [W-1:0] word_o       // fdiv domain
);
  typedef enum logic [1:0] {Idle, Drop, Raise} hs_state_e;

  hs_state_e    state_q;
  logic         enable_q;
  logic [W-1:0] word_q;
  logic         enable_fdiv, ack_ref;

  // Reference side
  always_ff @(posedge clk_ref_i or negedge rst_ref_ni) begin
    if (!rst_ref_ni) begin
      state_q  <= Idle;
      enable_q <= 1'b1;
      word_q   <= RESET_WORD;
    end else begin
      unique case (state_q)
        Idle: if (word_i != word_q) begin
          enable_q <= 1'b0;
          state_q  <= Drop;
        end
        Drop: if (!ack_ref) begin
          word_q   <= word_i;
          enable_q <= 1'b1;
          state_q  <= Raise;
        end
        Raise: if (ack_ref) state_q <= Idle;
        default: state_q <= Idle;
      endcase
    end
  end

  assign busy_o = (state_q != Idle) || (word_i != word_q);

  // Enable into the fdiv domain
  sync2 #(.RESET_VALUE(1'b1)) u_sync_enable (
    .clk_i(clk_fdiv_i), .rst_ni(rst_fdiv_ni), .d_i(enable_q), .q_o(enable_fdiv));

  // Its echo back
  sync2 #(.RESET_VALUE(1'b1)) u_sync_ack (
    .clk_i(clk_ref_i), .rst_ni(rst_ref_ni), .d_i(enable_fdiv), .q_o(ack_ref));

  // Fdiv side: load while enabled
  always_ff @(posedge clk_fdiv_i or negedge rst_fdiv_ni) begin
    if (!rst_fdiv_ni) begin
      word_o <= RESET_WORD;
    end else if (enable_fdiv) begin
      word_o <= word_q;
    end
  end
endmodule
