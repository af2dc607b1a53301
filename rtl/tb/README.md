# RTL bench

`tclsh rtl/tb/run.tcl [RUN_FOLDER]` from the repository root (default `build/runs/rtl`).
Fixed seeds (the LFSR seed is a parameter of mash111, the comparator noise a fixed
`$dist_normal` seed), limits by cycle count. It ends with `failures = N` and
`K passed, N failed`; exit status 1 when N > 0. It takes about 9 minutes: tb_mash_pnc
(about 80 s) runs beside the rest, one core each; tb_logic lock_det_slow (3·10^5 cycles in
lock) takes about 4 of them. doc/logic.md is the logic's user guide.

| check | bench | what |
|---|---|---|
| lint | Verilator `--lint-only -Wall` | every module of rtl/ clean |
| synth | Yosys `read_slang` + `synth` | every module synthesises, no latches |
| synth_cells | Yosys, `dfflibmap` + `abc` on sg13g2_stdcell (typical library) | pll_logic maps; its cell count and area, for the record |
| phi_equals_sum | tb_mash_pnc | Φ equals the running sum of (M − nint − α − d) from reset on every cycle of tests/cases/pnc_channel_sequence.txt (12 segments, 24.0 ↔ 25.2 jumps) |
| mean_modulus | tb_mash_pnc | mean of M over 10^5 cycles within 2^-21 + 4/n of N at 24.02, 24.6173, 25.18 |
| phi_bounded, phi_bounded_channel_change | tb_mash_pnc | over 10^6 cycles at 24.6173 and over 24.0 → 25.2 → 24.0 → 25.18: the phase that the moduli make (running sum of M − nint − α − d) moves with Φ on every cycle and stays in (−2, 2) |
| phi_bounded_code, phi_bounded_channel_change_code | tb_mash_pnc | \|c − 32 − 12Φ\| ≤ 2 + 2^-10 and steer = (Φ ≥ 0) on every cycle; clamp events (requantizer beyond ±24) counted and printed |
| code_range, pnc_disabled | tb_mash_pnc | c in 8 … 56; PNC off gives c = 32, steer = 1 |
| code_of_edge | tb_edge, 20 points | behavioural divider counting VCO cycles, fdiv_raw leading the retimed edge by the loop bench's measured 10.953 / 11.335 / 11.870 VCO periods (and 15.7: 13.5 periods plus 0.6 ns), P 0.60 ns after fdiv_raw, reference on the ideal grid with the lock offset 2.667·g VCO periods, g = 0.8 … 1.2, channels 24.02 … 25.2 (tests/cases/logic_points.txt): c − 32 − 12·e within ±2 (+0.02) of one fitted constant on every pulse, steer = sign of the measured Φ, both known and steady through the 0.72 ns window |
| xing_margin | tb_edge | the fdiv code register reads X from 1 ns before to 1 ns after every fdiv_raw edge (forced in the bench), so any capture there reaches the outputs as X; the distances from the capture edge to the fdiv_raw edges on both sides printed |
| code_timing | tb_edge | code and steer change only from 2.3 ns after ref rising to 1 ns before the next |
| code_range_pulses | tb_edge | c in 8 … 56 on the pulses |
| seq_*, band_search*, cmp_trim, lock_in_sequence, lms_*, status | tb_logic sequence (N 24.0, DAC gain 0.8, offset +2.5 mV) and strong (24.6173, 1.2, −3.1 mV) | from reset: bias 150 cycles, band search (behavioural oscillator, band centres as a table) ends on the nearest band within one count in ≤ 10 µs, loop closed 300 cycles with code 32 / steer 1, comparator offset within one code, lock, the LMS's sign (the trim moves at least 3 steps the right way in the fast gear's first 160 cycles, its coarse start at 16 cycles a step), fast then slow gear, mean gain within 2 % over 3000 slow-gear cycles with the ΔΣ LSB moving, status register |
| shadow, commit_restart, band_search_after_commit, commit_acc_kept, commit_fast_gear, commit_recalibrated | tb_logic sequence | writes without a commit change nothing; the commits 24.0 → 25.2 → 24.0 after calibration restart at the band search, which ends on the nearest band; the LMS's accumulator is the same as the fast gear starts; the fast gear runs anew (≥ 128 cycles, the trim ≥ 3 steps the right way), calibrated is never claimed before the slow gear, and the mean gain over the slow gear's first 1000 cycles is within 2 % (second review, case 3; design review, DR29). The bench's DAC gain that cancels scales with 1/N (4.8 % from 24.0 to 25.2) |
| icp_restart, icp_fast_gear, icp_residual, icp_lock_held | tb_logic icp (N 24.0, DAC gain 1.1 at the reset trim, offset −1.2 mV) | after calibration, icp written 4 → 5, then 5 → 3: the fast gear within a cycle of the write, calibrated low and the accumulator kept; the trim ≥ 3 steps the right way before the slow gear and calibrated never claimed before it; the largest gain error 50–60 µs after the write ≤ 3 %; lock_o high and no fail on every cycle from the write to 60 µs after it, the bench's lock point following the gain (design review, DR45). The bench's DAC gain that cancels scales with (35 + 2·icp)/43 |
| preset* | tb_logic preset | preset mode: closed-loop outputs and the preset band, trim, code two cycles after the write; fractional P, PNC on, LMS frozen, then the slow gear (+2 steps in 2100 cycles with q = 1); leaving preset restarts the sequence |
| lock_det_lock_g*, lock_det_relock, lock_det_off, lock_det_miss | tb_logic preset | lock 1536–1540 cycles after the last miss (DN high at ref rising, UP high at ref falling, or the late sample high on a cycle with steer 0) at gains 0.8, 1.0, 1.2; with the divider edge walking 0.5 ns a cycle lock falls and stays low for 3000 cycles; one missed cycle clears it (design review, DR2) |
| lock_det_walk_*, lock_det_static_early_*, lock_det_static_late_*, lock_det_hold_* | tb_logic lock_det_tt (PFD reset 0.47 ns, lead 11.335, late threshold 995 ps, lock points 2.458–2.817), lock_det_slow (0.64 ns, 10.953, 1085 ps, 2.373–2.780) | design review, DR30 and DR37: from lock, the divider edge walking +6.7, −6.7, +2, −2 ps a cycle: lock falls and never rises again (4000 or 9000 cycles); the loop held 0.5 ns early at gains 0.8, 1.0, 1.2, and 0.5 ns late at gain 1.0 from the earliest lock point: never locked in 6000 cycles; lock held at gains 1.0, 1.2, 0.8 at the latest lock point over 10^5 cycles each (slow; 2·10^4 at tt). The pump level's late sample is modelled as UP and not DN `+tw` ps after ref rising (the late bench's threshold); a late miss counts on cycles with steer 0 |
| fast_timeout, fast_timeout_clears_on_commit, fast_timeout_then_calibrated | tb_logic timeout | the comparator toggling every cycle through the fast gear: the time-out after 8192 cycles sets fault 0x08 and fail, never calibrated or lock; a commit clears it at once; the sequence then calibrates |
| dead_fdiv_handshake, dead_fdiv_retry, dead_fdiv_recovers, dead_fdiv_window | tb_logic dead_fdiv | no fdiv clock during the channel word's handshake: state Stopped, fault 0x01, fail, the tune forced, within 64 cycles; the clock back and a commit: band search, calibrated and locked; the clock dying in a count window: Stopped with fault 0x01 |
| band_search_0 … 2 | tb_logic band | the search at 24.15 (answer R + 1), 24.6173 (R) and 26.45 (nint 26: band 0 through the fifth window), each on the nearest band within one count and in ≤ 10 µs |
| lms_fail, cmp_fail, *_clears_on_commit, *_found_again | tb_logic | DAC gain 0.3 (trim runs to 127) and a 9 mV offset (beyond the trim): fail set, no lock or calibration claimed; a commit clears fail and the fault register at once; the sequence finds the same fault again and claims neither |
| reset_x, icp_reset_code, icp_code_written | tb_logic, every scenario | no X or Z on any output at any reference edge after the reset (asserted at 1 ps, released, and once mid-run); icp_o at its reset code throughout (second review, case 5), or in scenario icp at the code written |
| cosim_smoke | rtl/cosim/smoke.tcl | pll_logic_cosim in ngspice d_cosim (Icarus, ivlng): p0, c0 and steer change; with `late` low no late miss, with it high late misses (on cycles with steer 0) |

Planted faults in tests/faults/ (each a patch for a copy of the tree): pnc_one_cycle_slip
(FAIL code_of_edge), pnc_capture_on_ref_fall (FAIL xing_margin), lms_sign_inverted (FAIL
lms_sign), lock_det_one_cycle (FAIL lock_det_off), lock_det_late_ignored (FAIL
lock_det_static_late_g1.0).

## P_LATENCY (pnc parameter, default 0)

Which divider period takes the P that the logic presents after fdiv_raw↑ k:
0 = the period from edge k to edge k+1; 1 = from edge k+1 to edge k+2; 2 = one more.
The pnc delays P against the code so that the code register, updated on edge n−1, holds the
Φ of edge n for each setting; the transistor divider's measured latency picks the value (0).

## Design failures met

- Φ path missed 5.0 ns at the slow corner (−0.02 ns, OpenSTA on the slow 1.08 V 125 °C
  library): 2·e3[n−1] − e3[n] − e3[n−2] was one 3-input 22-bit add. Fix: 2·e3[n−1] − e3[n−2]
  is formed a cycle ahead, one adder a cycle (slack +0.46 ns, mash111 +0.60 ns).
- P left the logic through an adder after the register (nint + y − 16), so it could glitch
  into the 2/3 cells. Fix: P is formed before the delay line and leaves a register.
- The divider bench never produced an edge: a reset declared low at time 0 gives no negedge,
  so the asynchronous-reset registers stayed X and the modulus compare never matched. Fix:
  the bench asserts reset at 1 ps. tb_logic met it again through the fdiv domain's reset
  synchronizer, which sees no clock while the bias is down: the same fix.
- The code-range watch compared a 6-bit unsigned code with a signed longint (unsigned
  compare, the maximum stayed −99). Fix: the code is converted to longint first. tb_logic's
  trim and P watches met it again (int against a 7-bit or 4-bit logic): int'() first.
- The Verilator build of pll_logic_cosim (`ngspice vlnggen`) stopped ngspice with no CPU
  use: its d_cosim shim hands the model no command line, and `$value$plusargs` stops it.
  Fix: the plusargs block is Icarus-only (`ifndef VERILATOR`); under Verilator the settings
  are parameters (NINT, FRAC, PNC_EN, DITHER, BAND, TRIM, CMP_TRIM, LMS, P_LATENCY; `-G...`
  to vlnggen). vlnggen names its library after the first `.v` file only: with `.sv` sources
  it writes a hidden `.so`, so give it the wrapper as `.v`.
- The crossing sampled the fdiv code on ref falling, 0.15–1.6 ns from fdiv_raw edges over
  the lock offset's range (design review, DR12). Fix: captured on ref rising, moved to the
  outputs on ref falling (≥ 1.575 ns after, ≥ 2.492 ns before over 20 points, tb_edge).
- phi_bounded and code_range could not fail (design review, DR18): Φ's 22-bit register holds
  (−2, 2) by its width, and the clamp forces 8 … 56. Fix: the phase that the moduli make is
  checked against Φ on every cycle, |c − 32 − 12Φ| ≤ 2 on every cycle, clamps counted.
- band_search took 1346 generic cells, 37 % of the logic: three count·nint products and two
  distances, one for each stored count. Fix: one product a window, and the distance of the
  kept and of the rejected count stored instead of the counts (729 cells; pll_logic 3606 →
  2994 sg13g2 cells).
- Icarus 13's `$isunknown` on a concatenation of the code and steer returned 1 with both
  known: every window read as unknown. Fix: `(^{...}) === 1'bx`.
- The channel change in tb_mash_pnc raced the MASH: the bench changed nint and frac in the
  same time step as the clock edge that samples them, so its record and the MASH disagreed
  on 199 994 cycles once the monitor sampled on the other edge. Fix: the bench changes the
  word on the falling edge.
