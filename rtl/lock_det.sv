// Lock detector
module lock_det #(
  parameter int CYCLES = 1536
) (
  input  logic       clk_i,        // reference: DN sampled on its rising edge, UP on its falling edge
  input  logic       rst_ni,
  input  logic       up_i,
  input  logic       dn_i,
  input  logic       late_i,       // pump level: no divider edge yet at the DAC window's end
  input  logic       steer_i,      // steer of the cycle whose window is open: 0 when Phi < 0
  output logic       lock_o
);
  localparam int CW = $clog2(CYCLES + 1);

  // Where each output is sampled
  // In offset lock every pulse is UP first: ref rises, the retimed divider edge follows
  // 0.04-1.45 ns later, and both end one PFD reset (0.47 ns tt, 0.64 ns slow) after it, by
  // 2.11 ns at the latest. So DN high just before ref rising means a divider edge came
  // before the reference: the loop leads. UP high at ref falling (3.33 ns) means a pulse
  // wider than any in lock: the loop lags. Both are blind only while the divider edge sits
  // from ref rising to 3.33 ns less the reset (2.7-2.9 ns). A slip of s a cycle crosses
  // that zone in 2.9 ns / s cycles, so 1536 clean cycles in a row keep any slip of 1.9 ps a
  // cycle or more from reading as locked (design review, DR30 and DR37).
  logic dn_sync_q;              // ref rising
  logic up_meta_q, up_sync_q;   // ref falling

  sync2 #(.RESET_VALUE(1'b1)) u_sync_dn (.clk_i, .rst_ni, .d_i(dn_i), .q_o(dn_sync_q));

  // the falling-edge twin of sync2
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      up_meta_q <= 1'b1;
      up_sync_q <= 1'b1;
    end else begin
      up_meta_q <= up_i;
      up_sync_q <= up_meta_q;
    end
  end

  // The late sample, judged when Phi < 0
  // A loop held still and late keeps every pulse inside the blind zone. The pump level samples
  // UP and not DN at the DAC window's end: no divider edge yet. In lock the edge comes
  // (L + Phi) Tvco after ref rising, so on a cycle with Phi < 0 (steer 0) it has come by then,
  // and 0.5 ns later it has not (doc/logic.md, lock detector, gives the margins). With the
  // PNC's outputs off steer is 1: nothing is judged. The sample of cycle n is synchronised on
  // ref rising n+1 and n+2; its steer travels beside it.
  logic       late_sync_q, late_miss;
  logic [2:0] check_q;          // steer 0 of the cycle 0, 1 and 2 back

  sync2 #(.RESET_VALUE(1'b1)) u_sync_late (.clk_i, .rst_ni, .d_i(late_i), .q_o(late_sync_q));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) check_q <= '0;
    else         check_q <= {check_q[1:0], !steer_i};
  end

  assign late_miss = late_sync_q & check_q[2];

  // Clean cycles in a row, one miss clears
  logic          miss;
  logic [CW-1:0] clean_q;
  assign miss = dn_sync_q | up_sync_q | late_miss;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni)                     clean_q <= '0;
    else if (miss)                   clean_q <= '0;
    else if (clean_q != CW'(CYCLES)) clean_q <= clean_q + CW'(1);
  end

  assign lock_o = (clean_q == CW'(CYCLES));
endmodule
