bombus-tone: design review table
================================

This table gives you every finding of "bombus-tone: design review of the plan" (DR1–DR25, from
its opening table and its sections "Review of the first loop as built" and "Review of the changed
plan") and every case of the second review of the plan (R2-1 … R2-5). Each row tells you how
serious the finding is, what the plan or the project does about it, which bench, deck, row or RTL
check answers it, and how far that answer has come.

How to read a row
-----------------

- **severity**: *high* when the failing case breaks a binding row of the specification (the
  locked limits: bandwidth, phase_margin, jitter, frac_spur, calibration, lock_time, locks and
  the others); *medium* when it costs margin, breaks a project row or hides a fault from a bench
  without breaking a specification row by itself; *low* when it changes neither a row nor a
  bench's verdict.
- **state**: *answered* (the named run shows it), *in part* (built, not yet shown over every
  corner or channel the finding names), *open* (the part is not built, or built and not yet
  shown; the row or key stays in the pending list).
- **pending: KEY** names a line of the pending list, signoff/pending, which ``make test`` prints.
- Every figure names the run that printed it. Figures marked "design review" or "second
  review" are the review's own figures for the failing case, not runs of the benches below.

The runs named below, from the repository root:

- **vco bench**: ``tclsh benches/vco.tcl CORNER``
- **loop bench**: ``tclsh benches/loop.tcl tt`` (``LOOP_TWINS`` and ``LOOP_TSTOP`` by hand)
- **block benches**: ``tclsh benches/lib/run_deck.tcl benches/blocks/NAME.sp CORNER``; the
  charge bench is ``charge.sp``, the divider bench ``div_alt.sp``, the lf bench ``lf.sp``, the
  bias bench ``bias.sp``, the cmp bench ``cmp.sp``, the compliance bench ``dac_compliance.sp``
- **RTL bench**: ``tclsh rtl/tb/run.tcl``

The corner figures of these runs are collected in the Results section of the project's front
page, "bombus-tone".

First review (DR1–DR8)
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 6 22 22 20 25

   * - id
     - severity
     - finding
     - fix
     - test or run that answers it
     - state
   * - DR1
     - high
     - Loop sized for a 4 MHz crossover, not a 4 MHz closed-loop −3 dB (−3 dB 7.2 MHz, design
       review)
     - Crossover 2.3 MHz: lf_half = 2R 9.4 kΩ, C1/2 33 pF, C2/2 1.7 pF, R3/C3 pole
       (xschem/lf_half.sch)
     - lf bench; model rows bandwidth and phase_margin
     - in part: R 4.67 kΩ, C1 65.8 pF, C2 eff. 4.21 pF at tt (lf bench); bandwidth and PM open
       (pending: model)
   * - DR2
     - high
     - Lock detector threshold equals the widest UP pulse, so PNC may never start
     - UP and DN both low at ref↓ for 256 cycles; PNC enabled by the sequencer's settle timer
     - RTL bench and model: lock within lock_time; loop 0.5 ns off stays unlocked
       (pending: fault_lock_detect)
     - open: lock_det and seq not built (pending: logic)
   * - DR3
     - high
     - Trim range cannot cover Tw's spread plus the 20 % start error (residual ≈ 12 %, design
       review)
     - 7-bit trim over 0.5–2.0×; window delay current-starved (xschem/dac_trim.sch,
       xschem/dacwin.sch)
     - charge bench: trim ratio at t = 0 / 127; calibration row from ±20 % starts
     - in part: 0.49–1.92× at tt, 0.45–1.73× at slow, 0.52–2.12× at fast (charge bench);
       calibration row open (pending: model)
   * - DR4
     - high
     - Every trim step moves the offset lock point (≈ 2–3 ps rms, design review)
     - Slow gear after convergence, trim[0] from a first-order ΔΣ of the dropped bits
     - model: jitter and frac_spur with the LMS running; planted fault without the slow gear
     - open: LMS and model not built (pending: fault_no_slow_gear, fault_trim_lock_point)
   * - DR5
     - medium
     - Pump-node dip takes the DAC sink out of compliance
     - C2/2 = 1.7 pF in lf_half; the sink stays on and is steered, no switch on its gate
     - charge bench (Φ = 2 into 9.4 kΩ + 1.7 pF, codes 8 and 56); compliance bench
     - in part: dip 0.05–0.13 V, code-56 charge 0–2.2 % at tt, up to 5.7 % at fast (charge
       bench); sink 0.92 of its current at 0.30 V, 0.81 at 0.15 V, tt (compliance bench):
       "down to vt − 0.15 V" not met; model's charge table open
   * - DR6
     - high
     - Band search leaves the target beyond a band's reach at slow
     - Fifth, nearest-of-two decision; bank with ≥ 1.5 steps of overlap at slow
     - vco bench (row band_overlap); model with the RTL: band search over 24.0–25.2
     - in part: overlap 1.764 / 2.451 / 1.359 band steps at tt / slow / fast (vco bench);
       band search open (pending: logic)
   * - DR7
     - high
     - Φ as a running sum drifts (codes clip after ≈ 8 ms, design review)
     - Φ[n] = −(e3[n] − 2e3[n−1] + e3[n−2]) in rtl/pnc.sv
     - RTL bench: phi_bounded, phi_bounded_channel_change, phi_equals_sum
     - answered: 17 passed, 0 failed (RTL bench); phi_bounded itself cannot fail (DR18)
   * - DR8
     - medium
     - Jitter budget missed the pump/DAC dipole and misstated the requantizer line
     - Budget for DR1's loop: dipole ≈ 220 fs, requantizer ≈ 140 fs, RSS ≈ 700 fs (design
       review)
     - model: jitter by source; the phase-noise-by-source plot
     - open: model not built (pending: model, datasheet)

Review of the first loop as built (DR9–DR19, DR25)
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 6 22 22 20 25

   * - id
     - severity
     - finding
     - fix
     - test or run that answers it
     - state
   * - DR9
     - high
     - Varactor tunes where the tank's common mode puts it, not in the tune window
     - Gates through cmim, DC-biased, staggered slices; Kvco 180–250 MHz/V within ±15 %
     - vco bench: local Kvco in ≤ 25 mV steps at every corner; model bandwidth and PM
     - open: gate still on the tank (xschem/vco_var.sch); Kvco 109.4 / 77.6 / 108.5 MHz/V at
       tt / slow / fast (vco bench)
   * - DR10
     - high
     - The varactor's tune-line capacitance moves the third pole (PM 28–50°, design review)
     - C3 counts the measured tune-line capacitance; lf bench and model load the filter with it
     - loop bench prints the tune-line capacitance (ct_pf) and its settling run loads the filter
       with it; model's phase_margin row
     - in part: 0.657 / 0.737 / 0.666 pF a half at the preset, tt / slow / fast (loop bench);
       C3 not resized yet, model not built (pending: pump_repair, model)
   * - DR11
     - high
     - A steer change disturbs the pump's cascode bias (≈ 4–6 ps rms, design review)
     - Bias nodes still while steering; steer changes after the last pulse
     - pump bench: charge after a steer change within 1 fC; charge against Φ from −2 to 2
     - open: pump bench not built; the loop bench's cycles run shows the charge of each cycle
       against what the moduli and codes predict (−21 to +68 fC at tt) (pending: pump_repair,
       pump_bench)
   * - DR12
     - high
     - The fdiv-to-ref crossing samples near fdiv_raw (24.5 ps margin, design review)
     - Capture ≥ 1 ns from every fdiv_raw edge
     - RTL bench clocked with the divider bench's delay, lock offset over ±20 % gain error
     - open: no such RTL bench case
   * - DR13
     - high
     - Filter never resized for the measured gain (−3 dB 1.67–2.20 MHz, design review)
     - Filter and Icp set from the measured Kvco after DR9
     - model: bandwidth and phase_margin at every corner
     - open: R 4.67 kΩ, C1 65.8 pF, C2 eff. 4.21 pF at tt (lf bench), unchanged; waits for DR9
       and the model
   * - DR14
     - medium
     - Pump-node dip costs charge where the loop locks, for Φ > 0 only (2.4–2.8 %, design
       review)
     - DAC charge linear within 1 % over the window the loop uses, at the real dip
     - pump bench: vt over that window with a Φ sweep
     - open: pump bench not built (pending: pump_bench); code-56 charge moves up to 2.2 % at tt,
       5.7 % at fast (charge bench, DR5)
   * - DR15
     - medium
     - Divider and clock-path benches miss the loop's conditions
     - Random moduli 21–29 through vcobuf with the pll's loads at 3.78 GHz, and the top band's
       search frequency at slow
     - divider bench rows; ckout and vcobuf benches with the loop's loads
     - open: 0 wrong periods over 21/29 alternating at 3.78 GHz at every corner (divider bench),
       not through vcobuf; 4.1 GHz at slow miscounts ("bombus-tone: design failures", Divider)
   * - DR16
     - medium
     - Retimer margin measured at the wrong threshold and frequency
     - Differential sampling, a faster master latch; window from a clock-delay sweep to failure
     - divider bench: margins at 3.60 and 3.78 GHz at every corner
     - open: 32 / 57 / 16 ps at tt / slow / fast at 3.78 GHz only (divider bench); no
       3.60 GHz margin
   * - DR17
     - medium
     - Start-up margin low at slow (gm·Rp 1.39, design review); supply pushing unmeasured
     - Coil 1.2–2.0 nH, gm·Rp ≥ 2 at slow (≥ 1.5 at Q 8); pushing measured
     - vco bench: start-up margin and pushing at every corner
     - open: coil unchanged ("bombus-tone: design failures", Oscillator); no run prints pushing
   * - DR18
     - medium
     - RTL checks that cannot fail: phi_bounded, code_range
     - Count clamp events; check \|q − 12Φ\| ≤ 2
     - RTL bench
     - open: the RTL bench run (17 passed, 0 failed) has no clamp count and no \|q − 12Φ\|
       check
   * - DR19
     - medium
     - CI benches run near their time bound (divider bench timed out at tt and fast, design
       review)
     - Each bench bounded by count, done in a third of its minutes on a loaded machine;
       ``set xtrtol=7`` with XSPICE devices
     - a clean-clone CI run on a loaded machine
     - in part: ``set xtrtol=7`` in the loop deck; the loop bench in two runs takes 40 to 43
       minutes a corner by hand (its bound 120); the divider bench is not repaired yet (pending:
       loop_runtime, divider_repair)
   * - DR25
     - high
     - Co-simulated logic's outputs arrive 1 ns later than the deck says (P 1.524 ns after
       fdiv_raw, design review)
     - Every XSPICE delay set in the deck; the logic's outputs through kit buffers
     - loop bench prints P's arrival after fdiv_raw; divider bench covers it with margin
     - in part: d_cosim delay 10 ps, the logic's 0.5 ns written as its own delay, kit buffers on
       its 11 outputs; p_after_fdiv_raw_ns 0.585 / 0.602 / 0.572 ns at tt / slow / fast (loop bench), inside the
       divider bench's 1.5 ns; the divider bench's own sweep of P's arrival is not repaired yet
       (pending: divider_repair)

Review of the changed plan (DR20–DR24)
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 6 22 22 20 25

   * - id
     - severity
     - finding
     - fix
     - test or run that answers it
     - state
   * - DR20
     - high
     - Icp·R drifts with temperature at the one reset code (Icp·R·Kvco 0.77× at slow, design
       review)
     - Icp·R·Kvco within ±15 % at the reset code; a bias that tracks rppd if the corners miss it
     - bias bench prints Icp·R at every corner; model's bandwidth row
     - open: bias bench prints 49.7 / 54.0 / 47.2 µA at tt / slow / fast, not Icp·R (pending:
       fault_icp_r_kvco)
   * - DR21
     - high
     - Neither loop run can start from reset
     - Preset mode in the logic; a warm-up, the reference one lock offset ahead of the first
       retimed edge, counting after it
     - RTL bench covers the preset; loop bench prints its warm-up
     - in part: the loop bench's cycles run warms up 20 ns holding the tune, places the
       reference one lock offset ahead of the first retimed edge after it (a second warm-up in that
       phase) and counts after it; 16 extra fdiv clock pulses after the logic's reset stand in for
       the preset mode, which is not built (pending: preset_mode)
   * - DR22
     - high
     - A low Kvco breaks the tune window (landing 0.37–0.78 V, design review)
     - Kvco ≥ 180 MHz/V over the window at every corner
     - vco bench: Kvco and overlap at every corner
     - open: Kvco 109.4 / 77.6 / 108.5 MHz/V at tt / slow / fast (vco bench)
   * - DR23
     - medium
     - cycles_correction read on single cycles fails a good circuit
     - Subtract the charge the logic's own codes predict, or a run from the same state without
       the step
     - loop bench
     - in part: the cycles run subtracts the charge that the moduli and the codes predict;
       correction_ratio 0.769 / 1.115 / 0.819 at tt / slow / fast (loop bench); cycle residuals of −21 to +68 fC
       at tt (DR11) leave it noisy
   * - DR24
     - medium
     - The varactor's gate network adds a doublet the DC slope misses (PM 58° → 51°, design
       review)
     - Cc ≥ 4 Cv, doublet below 0.2 MHz or above 20 MHz; vco bench reads f after a 10 mV tune
       step
     - vco bench step response; model_match
     - open: the gate network is not built (DR9); no step response printed

Second review (R2-1 … R2-5)
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 6 22 22 20 25

   * - id
     - severity
     - finding
     - fix
     - test or run that answers it
     - state
   * - R2-1
     - high
     - Comparator offset σ 3 mV leaves ≈ 5 % gain error (second review); the calibration row
       has no mismatch
     - cmp resized; an offset trim run by the logic at force and at the lock voltage;
       calibration row with the remaining 3σ offset
     - cmp bench (resolves ±0.5 mV, kickback 0.1 fC); calibration row with the 3σ offset
     - open: σ ≈ 2.0 mV, ≈ 3.5 % gain error per σ (cmp bench, 24 mismatch samples by hand, deck
       not committed, one measure failed); auto-zero at vmid alone fails at the lock voltage
       (pending: cmp_autozero)
   * - R2-2
     - high
     - Retimer margin at each corner, but a sampling edge between corners (first divider:
       2.61 → 3.88 periods from fast to tt, divider bench)
     - Retimer samples stage 2's mo: 0.56 / 0.62 / 0.72 periods at fast / tt / slow, one window
       (divider bench)
     - divider bench; rows retimer_hold_margin ≥ 30 ps, retimer_setup_margin ≥ 140 ps
     - open: hold margin 16 ps at fast (divider bench; also ``signoff sim … divider --corner
       fast``) (pending: bombus_tone:spec:retimer_hold_margin)
   * - R2-3
     - high
     - A channel change after lock starts no band search
     - A commit write that loads nint and frac together restarts the sequencer at band search
     - RTL bench case 24.0 → 25.2
     - open: seq, regs and band_search not built (pending: channel_change_search)
   * - R2-4
     - medium
     - frac_spur counted from 3 MHz up drops the main spur at exactly 3 MHz
     - Count spurs from 2.9 MHz up; the −45 dBc limit kept
     - model bench, row frac_spur
     - open: model not built (pending: frac_spur_from_2p9mhz)
   * - R2-5
     - high
     - A pump code chosen per corner passes bandwidth but cannot be chosen on a part
     - Every row at every corner runs with the reset icp code
     - model rows at the reset code; bias bench for the spread over corners
     - open: bias 49.7 / 54.0 / 47.2 µA at tt / slow / fast (bias bench); model and regs not
       built (pending: icp_reset_code)
