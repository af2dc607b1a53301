// Lock detector
module lock_det #(
  parameter int CYCLES = 256
) (
  input  logic clk_i,        // reference; samples on its falling edge
  input  logic rst_ni,
  input  logic up_i,
  input  logic dn_i,
  output logic lock_o
);
  localparam int CW = $clog2(CYCLES + 1);

  logic          up_meta_q, dn_meta_q, busy_q;
  logic [CW-1:0] clean_q;

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      up_meta_q <= 1'b1;
      dn_meta_q <= 1'b1;
      busy_q    <= 1'b1;
      clean_q   <= '0;
    end else begin
      up_meta_q <= up_i;
      dn_meta_q <= dn_i;
      busy_q    <= up_meta_q | dn_meta_q;
      // Clean cycles in a row, one miss clears
      if (busy_q)                     clean_q <= '0;
      else if (clean_q != CW'(CYCLES)) clean_q <= clean_q + CW'(1);
    end
  end

  assign lock_o = (clean_q == CW'(CYCLES));
endmodule
