// MASH 1-1-1 modulator
module mash111 #(
  parameter int          W    = 20,
  parameter logic [16:0] SEED = 17'h1ACE5
) (
  input  logic         clk_i,      // fdiv_raw rising edge
  input  logic         rst_ni,     // asynchronous, active low
  input  logic [4:0]   nint_i,     // 24 or 25
  input  logic [W-1:0] frac_i,
  input  logic         dither_en_i,
  output logic signed [3:0] y_o,   // -3 ... +4
  output logic [4:0]   nint_o,     // nint aligned with y_o
  output logic [W-1:0] e3_o,       // third residue aligned with y_o
  output logic         d_o         // dither bit that y_o carries (for the bench's sum)
);
  // y_o after clock edge t + 3 carries the channel word sampled at edge t (LAT_X = 3).

  logic [16:0]  lfsr;
  logic         d;
  logic [W-1:0] acc1, acc2, acc3;
  logic         c1, c2, c3;
  logic         c1_d1, c1_d2, c2_d1, c2_d2, c3_d1, c3_d2;
  logic [4:0]   nint_p [0:3];
  logic         d_p    [0:3];

  assign d = dither_en_i & lfsr[0];

  // Stage 1: acc1 <- acc1 + frac + d (d as carry-in, the sum fits 21 bits).
  // Stage 2, 3: acc_k <- acc_k + acc_(k-1) of the previous cycle.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lfsr  <= SEED;
      acc1  <= '0; acc2 <= '0; acc3 <= '0;
      c1    <= 1'b0; c2 <= 1'b0; c3 <= 1'b0;
      c1_d1 <= 1'b0; c1_d2 <= 1'b0;
      c2_d1 <= 1'b0; c2_d2 <= 1'b0;
      c3_d1 <= 1'b0; c3_d2 <= 1'b0;
      y_o   <= '0;
      e3_o  <= '0;
      for (int i = 0; i < 4; i++) begin
        nint_p[i] <= 5'd24; d_p[i] <= 1'b0;
      end
    end else begin
      lfsr         <= {lfsr[15:0], lfsr[16] ^ lfsr[13]};
      {c1, acc1}   <= {1'b0, acc1} + {1'b0, frac_i} + {{W{1'b0}}, d};
      {c2, acc2}   <= {1'b0, acc2} + {1'b0, acc1};
      {c3, acc3}   <= {1'b0, acc3} + {1'b0, acc2};
      c1_d1 <= c1;    c1_d2 <= c1_d1;
      c2_d1 <= c2;    c2_d2 <= c2_d1;
      c3_d1 <= c3;    c3_d2 <= c3_d1;
      // y = z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3, registered.
      y_o   <= $signed({3'b000, c1_d2}) + $signed({3'b000, c2_d1}) - $signed({3'b000, c2_d2})
             + $signed({3'b000, c3})    - $signed({2'b00, c3_d1, 1'b0}) + $signed({3'b000, c3_d2});
      e3_o  <= acc3;   // e3 of the c3 that y_o takes now
      // The channel word and the dither bit travel with the carry they make.
      nint_p[0] <= nint_i;  d_p[0] <= d;
      for (int i = 1; i < 4; i++) begin
        nint_p[i] <= nint_p[i-1]; d_p[i] <= d_p[i-1];
      end
    end
  end

  assign nint_o = nint_p[3];
  assign d_o    = d_p[3];
endmodule
