// pnc -- quantization-noise cancellation path: phase from e3, requantizer, DAC code and
// steer, modulus word P, and the crossing to the reference domain on ref falling.
//
// Phi[n] = -(e3[n] - 2 e3[n-1] + e3[n-2]) / 2^20 in VCO periods, bounded in (-2, +2) with no
// memory (architecture, section 1; design review, DR7). It is the running sum of
// (y - alpha - d), the quantization part of divider edge n's timing error (Phi > 0: late).
// Requantizer: w = 12 Phi (10 fractional bits), second-order error feedback
//   u = w - 2 eps[n-1] + eps[n-2],  q = round(u),  eps = q - u,  q = w + (1 - z^-1)^2 eps,
// so |q - w| <= 2 codes (plus 2^-10 from dropping the low bits of w); q clamps to -24 ... +24
// (that keeps the bound, since |w| < 24). Code c = 32 + q in 8 ... 56, steer s = (Phi >= 0).
//
// Alignment: Phi takes PIPE = 3 fdiv cycles from e3_i to the code register. The modulus
// word P = nint + y - 16 is delayed so that the code register holds Phi[m] P_LATENCY
// cycles after the P register first holds y[m]:
//   P_LATENCY = 0: the divider takes the P presented after fdiv_raw rising edge k for the
//                  period from edge k to edge k+1;
//   P_LATENCY = 1: ... for the period from edge k+1 to edge k+2 (one period later);
//   P_LATENCY = 2: two periods later.
// Either way the code register, updated on divider edge n-1, holds the Phi of edge n (made
// by the moduli up to the period n-1 -> n). The ref-falling register of cycle n-1 takes it
// (edge n-1 comes 0.7-1.3 ns after ref rising, ref falls at 3.33 ns) and holds it through
// the pump window of cycle n (ref rising + 0.72 ns).
module pnc #(
  parameter int W         = 20,
  parameter int P_LATENCY = 0      // 0, 1 or 2 (see above); 3 or more does not elaborate
) (
  input  logic              clk,       // fdiv_raw rising edge
  input  logic              ref_clk,   // reference; the crossing register takes its falling edge
  input  logic              rst_n,     // asynchronous, active low
  input  logic              pnc_en,    // 0: c = 32, steer = 1 every cycle
  input  logic signed [3:0] y_i,       // from mash111, aligned with e3_i and nint_i
  input  logic [4:0]        nint_i,
  input  logic [W-1:0]      e3_i,
  output logic [3:0]        p,         // modulus - 16 (5 ... 13), to the four 2/3 cells
  output logic [5:0]        c,         // DAC code, reference domain
  output logic              steer,     // 1: pump and DAC to half A, reference domain
  output logic [5:0]        c_fdiv,    // the same two in the fdiv domain (bench, lms)
  output logic              steer_fdiv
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

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      e3_h1 <= '0; b_r <= '0;
      phi_r <= '0; w_r <= '0; s_r <= 1'b1;
      eps1  <= '0; eps2 <= '0;
      c_fdiv <= 6'd32; steer_fdiv <= 1'b1;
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
      c_fdiv     <= pnc_en ? 6'(7'sd32 + qc) : 6'd32;
      steer_fdiv <= pnc_en ? s_r : 1'b1;
    end
  end

  // Modulus path: P = nint + y - 16 (5 ... 13) formed at once and delayed NP registers, so
  // that P leads the code by P_LATENCY cycles and leaves a register (no glitch to the cells).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < NP; i++) p_p[i] <= 4'd8;   // modulus 24 in reset
    end else begin
      p_p[0] <= 4'($signed({1'b0, nint_i}) + $signed({{2{y_i[3]}}, y_i}) - 6'sd16);
      for (int i = 1; i < NP; i++) p_p[i] <= p_p[i-1];
    end
  end
  assign p = p_p[NP-1];

  // Crossing to the reference domain on a fixed phase: ref falling of cycle n-1.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      c <= 6'd32; steer <= 1'b1;
    end else begin
      c <= c_fdiv; steer <= steer_fdiv;
    end
  end
endmodule
