// Noise-cancellation path
module pnc #(
  parameter int W         = 20,
  parameter int P_LATENCY = 0      // 0, 1 or 2 (see above); 3 or more does not elaborate
) (
  input  logic              clk_fdiv_i,   // fdiv_raw rising edge
  input  logic              rst_fdiv_ni,  // fdiv domain's reset (synchronised)
  input  logic              clk_ref_i,    // reference
  input  logic              rst_ni,       // the chip's reset, for the two reference registers
  input  logic              pnc_en_i,     // fdiv domain: 0: c = 32, steer = 1 every cycle
  input  logic              int_mode_i,   // fdiv domain: P = nint - 16 (band search)
  input  logic              out_en_i,     // reference domain: 0: outputs c = 32, steer = 1
  input  logic signed [3:0] y_i,          // from mash111, aligned with e3_i and nint_i
  input  logic [4:0]        nint_i,
  input  logic [W-1:0]      e3_i,
  output logic [3:0]        p_o,          // modulus - 16 (5 ... 13), to the four 2/3 cells
  output logic [5:0]        code_o,       // DAC code, reference domain
  output logic              steer_o,      // 1: pump and DAC to half A, reference domain
  output logic [5:0]        code_fdiv_o,  // the same two in the fdiv domain (bench)
  output logic              steer_fdiv_o
);
  localparam int PIPE = 3;
  localparam int NP   = PIPE - P_LATENCY;   // registers on the y path, the last one is p
  localparam int FB   = 10;                 // fractional bits of w
  localparam int WW   = FB + 6;             // w, u: sign + 5 integer + FB fractional

  logic [W-1:0]          e3_h1;
  logic signed [W+1:0]   b_r;                    // 2 e3[n-1] - e3[n-2], a cycle ahead
  logic signed [W+1:0]   phi_r;                  // Phi * 2^20, in (-2^21, 2^21)
  logic signed [W+5:0]   phi12;                  // 12 Phi * 2^20
  logic signed [WW-1:0]  w_r;                    // 12 Phi * 2^FB, floored
  logic                  s_r;
  logic signed [FB+1:0]  eps1, eps2;             // eps * 2^FB, in (-2^(FB-1), 2^(FB-1)]
  logic signed [WW+1:0]  u, ur;
  logic signed [WW+1-FB:0] q;                    // round(u)
  logic signed [FB+1:0]  eps;
  logic signed [6:0]     qc;
  logic [3:0]            p_p    [0:NP-1];        // P = nint + y - 16, delay line

  assign phi12 = ($signed({{4{phi_r[W+1]}}, phi_r}) <<< 3) + ($signed({{4{phi_r[W+1]}}, phi_r}) <<< 2);

  // Error-feedback requantizer (the only loop: one 3-input adder, then bit slices).
  assign u   = $signed({{2{w_r[WW-1]}}, w_r}) - ($signed({{(WW-FB){eps1[FB+1]}}, eps1}) <<< 1)
             + $signed({{(WW-FB){eps2[FB+1]}}, eps2});
  assign ur  = u + $signed((WW+2)'(1) <<< (FB-1));    // u + 1/2
  assign q   = (WW+2-FB)'(ur >>> FB);                 // floor(u + 1/2)
  assign eps = $signed((FB+2)'(1) <<< (FB-1))       // 1/2 ...
             - $signed({2'b00, ur[FB-1:0]});          // ... - frac(u + 1/2)
  assign qc  = (q > 24) ? 7'sd24 : (q < -24) ? -7'sd24 : q[6:0];

  always_ff @(posedge clk_fdiv_i or negedge rst_fdiv_ni) begin
    if (!rst_fdiv_ni) begin
      e3_h1 <= '0; b_r <= '0;
      phi_r <= '0; w_r <= '0; s_r <= 1'b1;
      eps1  <= '0; eps2 <= '0;
      code_fdiv_o <= 6'd32; steer_fdiv_o <= 1'b1;
    end else begin
      e3_h1 <= e3_i;
      // Phi[n] = (2 e3[n-1] - e3[n-2]) - e3[n]: the first part one cycle ahead, so that
      // each cycle holds one 22-bit adder
      b_r   <= $signed({1'b0, e3_i, 1'b0}) - $signed({2'b00, e3_h1});
      phi_r <= b_r - $signed({2'b00, e3_i});
      w_r   <= WW'(phi12 >>> (W - FB));
      s_r   <= ~phi_r[W+1];
      eps1  <= eps;
      eps2  <= eps1;
      code_fdiv_o  <= pnc_en_i ? 6'(7'sd32 + qc) : 6'd32;
      steer_fdiv_o <= pnc_en_i ? s_r : 1'b1;
    end
  end

  // Modulus path: P = nint + y - 16 (5 ... 13) formed at once and delayed NP registers, so
  // that P leads the code by P_LATENCY cycles and leaves a register (no glitch to the cells).
  // In integer mode P = nint - 16 (y left out).
  always_ff @(posedge clk_fdiv_i or negedge rst_fdiv_ni) begin
    if (!rst_fdiv_ni) begin
      for (int i = 0; i < NP; i++) p_p[i] <= 4'd8;   // modulus 24 in reset
    end else begin
      p_p[0] <= int_mode_i ? 4'(nint_i - 5'd16)
                           : 4'($signed({1'b0, nint_i}) + $signed({{2{y_i[3]}}, y_i}) - 6'sd16);
      for (int i = 1; i < NP; i++) p_p[i] <= p_p[i-1];
    end
  end
  assign p_o = p_p[NP-1];

  // Crossing: captured on ref rising of cycle n-1
  logic [6:0] xing_d, xing_q;
  assign xing_d = {steer_fdiv_o, code_fdiv_o};
  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) xing_q <= {1'b1, 6'd32};
    else         xing_q <= xing_d;
  end

  // To the DAC on ref falling of cycle n-1 (reference data only)
  always_ff @(negedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_o <= 6'd32; steer_o <= 1'b1;
    end else if (out_en_i) begin
      code_o <= xing_q[5:0]; steer_o <= xing_q[6];
    end else begin
      code_o <= 6'd32; steer_o <= 1'b1;
    end
  end
endmodule
