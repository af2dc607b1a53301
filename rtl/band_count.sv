// Band counter
module band_count #(
  parameter int W = 10
) (
  input  logic         clk_fdiv_i,
  input  logic         rst_fdiv_ni,
  input  logic         window_i,    // reference domain
  output logic [W-1:0] count_o,     // quasi-static: read after echo_o has fallen
  output logic         echo_o       // fdiv domain: to a synchronizer on the reference side
);
  logic window_fdiv, counting_q;

  sync2 u_sync_window (
    .clk_i(clk_fdiv_i), .rst_ni(rst_fdiv_ni), .d_i(window_i), .q_o(window_fdiv));

  always_ff @(posedge clk_fdiv_i or negedge rst_fdiv_ni) begin
    if (!rst_fdiv_ni) begin
      counting_q <= 1'b0;
      count_o    <= '0;
    end else begin
      counting_q <= window_fdiv;
      // First clock of the window
      if (window_fdiv && !counting_q) begin
        count_o <= W'(1);
      // Count, saturating
      end else if (window_fdiv && count_o != '1) begin
        count_o <= count_o + W'(1);
      end
    end
  end

  assign echo_o = counting_q;
endmodule
