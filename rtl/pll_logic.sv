// Synthesizer logic
module pll_logic #(
  parameter int         P_LATENCY    = 0,
  parameter logic [2:0] ICP_RESET    = 3'd4,
  parameter logic [6:0] TRIM_RESET   = 7'd52,  // the LMS's start: the unity trims' middle
  parameter int         CMP_VOTES    = 15,
  parameter logic       CMP_POLARITY = 1'b1
) (
  input  logic       clk_ref_i,    // 150 MHz reference
  input  logic       clk_fdiv_i,   // fdiv_raw, the divider's stage-4 output
  input  logic       rst_ni,       // asynchronous, active low
  input  logic       reg_we_i,     // register port, reference domain
  input  logic [3:0] reg_addr_i,
  input  logic [7:0] reg_wdata_i,
  output logic [7:0] reg_rdata_o,
  input  logic       cmp_q_i,      // comparator: 1 when vta > vtb (it samples on ref falling)
  input  logic       up_i,         // PFD outputs, for the lock detector (DN on ref rising, UP on ref falling)
  input  logic       dn_i,
  input  logic       late_i,       // pump level: no divider edge yet at the DAC window's end
  output logic       pd_o,         // bias power-down
  output logic       force_o,      // tune lines to vmid (band search)
  output logic       short_o,      // vta-vtb shorted (comparator offset trim)
  output logic [3:0] band_o,       // B = 0 the highest band
  output logic [6:0] trim_o,       // DAC gain trim, 0.5-2.0x in 128 steps
  output logic [4:0] cmp_trim_o,   // comparator offset code, 16 = none
  output logic [2:0] icp_o,        // pump current code (one reset code)
  output logic [3:0] p_o,          // modulus - 16, to the four 2/3 cells
  output logic [5:0] code_o,       // DAC code, 32 + 12 Phi
  output logic       steer_o,      // 1: pump and DAC to half A
  output logic       lock_o        // lock detector
);
  localparam int WW = 28;   // {int_mode, pnc_en, dither, nint[4:0], frac[19:0]}
  localparam logic [WW-1:0] ResetWord = {1'b1, 1'b0, 1'b1, 5'd24, 20'd0};

  // Resets
  logic rst_ref_n, rst_fdiv_n;
  sync2 u_rst_ref  (.clk_i(clk_ref_i),  .rst_ni, .d_i(1'b1), .q_o(rst_ref_n));
  sync2 u_rst_fdiv (.clk_i(clk_fdiv_i), .rst_ni, .d_i(1'b1), .q_o(rst_fdiv_n));

  // Registers
  logic        preset, lms_run_preset, dither, pnc_off, lms_freeze, commit, icp_write;
  logic [4:0]  nint;
  logic [19:0] frac;
  logic [3:0]  band_preset;
  logic [6:0]  trim_start;
  logic [4:0]  cmp_preset;
  logic        band_done, fail, calibrated;
  logic [3:0]  state, fault;

  regs #(.ICP_RESET(ICP_RESET), .TRIM_RESET(TRIM_RESET)) u_regs (
    .clk_i(clk_ref_i), .rst_ni(rst_ref_n),
    .we_i(reg_we_i), .addr_i(reg_addr_i), .wdata_i(reg_wdata_i), .rdata_o(reg_rdata_o),
    .lock_i(lock_o), .band_done_i(band_done), .fail_i(fail), .calibrated_i(calibrated),
    .fault_i(fault),
    .state_i(state), .band_i(band_o), .trim_i(trim_o), .cmp_trim_i(cmp_trim_o),
    .preset_o(preset), .lms_run_o(lms_run_preset), .dither_o(dither), .pnc_off_o(pnc_off),
    .lms_freeze_o(lms_freeze), .nint_o(nint), .frac_o(frac), .commit_o(commit),
    .icp_write_o(icp_write), .band_o(band_preset), .trim_o(trim_start), .icp_o(icp_o), .cmp_trim_o(cmp_preset));

  // Sequencer
  logic chan_busy, cmp_done, cmp_fail, lms_converged, lms_fail, band_error;
  logic int_mode, pnc_on, loop_closed, band_start, cmp_start;
  logic lms_load, lms_restart, lms_run, lms_slow;
  logic [2:0] seq_fault;   // {fast gear time-out, comparator at an end, no fdiv clock}

  // Faults: each one clears on a commit (design review, DR29)
  assign fault = {seq_fault[2], lms_fail, seq_fault[1:0]};
  assign fail  = |fault;

  seq u_seq (
    .clk_i(clk_ref_i), .rst_ni(rst_ref_n),
    .preset_i(preset), .lms_run_i(lms_run_preset), .lms_freeze_i(lms_freeze),
    .pnc_off_i(pnc_off), .commit_i(commit), .icp_write_i(icp_write), .chan_busy_i(chan_busy),
    .band_done_i(band_done), .band_error_i(band_error), .cmp_done_i(cmp_done),
    .cmp_fail_i(cmp_fail), .lms_converged_i(lms_converged), .fail_i(fail), .state_o(state),
    .fault_o(seq_fault), .pd_o, .force_o, .short_o, .int_mode_o(int_mode),
    .pnc_on_o(pnc_on), .loop_closed_o(loop_closed), .band_start_o(band_start),
    .cmp_start_o(cmp_start), .lms_load_o(lms_load), .lms_restart_o(lms_restart),
    .lms_run_o(lms_run), .lms_slow_o(lms_slow), .calibrated_o(calibrated));

  // Channel word into the fdiv domain
  logic [WW-1:0] word_ref, word_fdiv;
  assign word_ref = {int_mode, pnc_on, dither, nint, frac};

  chan_sync #(.W(WW), .RESET_WORD(ResetWord)) u_chan (
    .clk_ref_i, .rst_ref_ni(rst_ref_n), .clk_fdiv_i, .rst_fdiv_ni(rst_fdiv_n),
    .word_i(word_ref), .busy_o(chan_busy), .word_o(word_fdiv));

  // Band search
  logic [9:0] band_count;
  logic       window, echo_fdiv, echo_ref;
  logic [3:0] band_found;
  logic       band_busy_unused;

  band_search u_band (
    .clk_i(clk_ref_i), .rst_ni(rst_ref_n), .start_i(band_start), .nint_i(nint),
    .frac_i(frac), .count_i(band_count), .echo_i(echo_ref), .window_o(window),
    .band_o(band_found), .busy_o(band_busy_unused), .done_o(band_done), .error_o(band_error));

  band_count u_count (
    .clk_fdiv_i, .rst_fdiv_ni(rst_fdiv_n), .window_i(window), .count_o(band_count),
    .echo_o(echo_fdiv));

  sync2 u_sync_echo (.clk_i(clk_ref_i), .rst_ni(rst_ref_n), .d_i(echo_fdiv), .q_o(echo_ref));

  // Modulator and cancellation path
  logic signed [3:0] y;
  logic [4:0]        nint_aligned;
  logic [19:0]       e3;
  logic              dither_bit_unused;
  logic [6:0]        code_fdiv_unused;

  mash111 u_mash (
    .clk_i(clk_fdiv_i), .rst_ni(rst_fdiv_n), .nint_i(word_fdiv[24:20]),
    .frac_i(word_fdiv[19:0]), .dither_en_i(word_fdiv[25]), .y_o(y), .nint_o(nint_aligned),
    .e3_o(e3), .d_o(dither_bit_unused));

  pnc #(.P_LATENCY(P_LATENCY)) u_pnc (
    .clk_fdiv_i, .rst_fdiv_ni(rst_fdiv_n), .clk_ref_i, .rst_ni,
    .pnc_en_i(word_fdiv[26]), .int_mode_i(word_fdiv[27]), .out_en_i(pnc_on),
    .y_i(y), .nint_i(nint_aligned), .e3_i(e3), .p_o, .code_o, .steer_o,
    .code_fdiv_o(code_fdiv_unused[5:0]), .steer_fdiv_o(code_fdiv_unused[6]));

  // Comparator decision
  logic cmp_q_sync;
  sync2 u_sync_cmp (.clk_i(clk_ref_i), .rst_ni(rst_ref_n), .d_i(cmp_q_i), .q_o(cmp_q_sync));

  // Comparator offset trim
  logic [4:0] cmp_code;
  cmp_cal #(.VOTES(CMP_VOTES), .POLARITY(CMP_POLARITY)) u_cmp_cal (
    .clk_i(clk_ref_i), .rst_ni(rst_ref_n), .start_i(cmp_start), .q_i(cmp_q_sync),
    .code_o(cmp_code), .done_o(cmp_done), .fail_o(cmp_fail));

  // DAC gain trim
  lms #(.START_RESET(TRIM_RESET)) u_lms (
    .clk_i(clk_ref_i), .rst_ni(rst_ref_n), .q_i(cmp_q_sync), .load_i(lms_load),
    .restart_i(lms_restart), .start_i(trim_start), .run_i(lms_run), .slow_i(lms_slow), .trim_o,
    .converged_o(lms_converged), .fail_o(lms_fail));

  // Lock detector
  logic lock_raw;
  lock_det u_lock (.clk_i(clk_ref_i), .rst_ni(rst_ref_n), .up_i, .dn_i, .late_i,
    .steer_i(steer_o), .lock_o(lock_raw));

  // Outputs
  assign band_o     = preset ? band_preset : band_found;
  assign cmp_trim_o = preset ? cmp_preset : cmp_code;
  // Lock is claimed only with the loop closed and no calibration failure
  assign lock_o     = lock_raw && loop_closed && !fail;
endmodule
