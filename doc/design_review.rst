bombus-tone: design review table
================================

This table gives you every finding of "bombus-tone: design review of the plan" (DR1–DR25, from
its opening table and its sections "Review of the first loop as built" and "Review of the changed
plan"), every case of the second review of the plan (R2-1 … R2-5), and the findings of its later
sections on the loops as built and as signed off (DR26–DR51), and later findings on the blocks at
the crossings, on the documents and on the drawn pump's layout (DR52–DR54). Each row tells you how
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

The runs named below, from the repository root (doc/benches.md tells what each prints):

- **vco bench**: ``tclsh benches/vco.tcl CORNER``
- **divider bench**: ``tclsh benches/divider.tcl CORNER``; **chain bench**: ``tclsh
  benches/chain.tcl CORNER``; **ckout bench**: ``tclsh
  benches/lib/run_deck.tcl benches/blocks/ckout.sp CORNER``
- **pump bench**: ``tclsh benches/pump.tcl CORNER``; **model bench**: ``tclsh benches/model.tcl
  CORNER``; **loop bench**: ``tclsh benches/loop.tcl CORNER``; **logic bench**: ``tclsh
  benches/logic.tcl``
- **block benches**: ``tclsh benches/lib/run_deck.tcl benches/blocks/NAME.sp CORNER``; the
  charge bench is ``charge.sp``, the cp bench ``cp_out.sp``, the DAC bits bench ``dac_bits.sp``,
  the lf bench ``lf.sp``, the bias bench ``bias.sp``, the cmp bench ``cmp.sp``, the cmp trim
  bench ``cmp_trim.sp`` (with the kit's mismatch libraries)
- **RTL bench**: ``tclsh rtl/tb/run.tcl``

All were run by hand at this revision, one corner a run, several side by side on a loaded
machine, unless the row says otherwise.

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
     - Crossover 2.3 MHz: lf_half 2R 9.4 kΩ, C1/2 33 pF, C2/2 1.3 pF, R3 5 kΩ with the varactor's tune line as C3 (xschem/lf_half.sch)
     - model bench: bandwidth and phase_margin at each loop channel, reset pump-current code
     - answered: −3 dB 3.60–4.08 / 3.50–4.36 / 3.10–3.52 MHz, PM 59.7–60.2 / 60.2–61.8 / 59.2–59.5° over the nine loop channels at tt / slow / fast (model bench, by hand, this revision)
   * - DR2
     - high
     - Lock detector threshold equals the widest UP pulse, so PNC may never start
     - UP and DN both low at ref↓ for 256 cycles; PNC enabled by the sequencer's settle timer
     - RTL bench (tb_logic): lock at gains 0.8, 1.0 and 1.2; an edge walking 0.5 ns a cycle stays unlocked for 3000 cycles; one miss clears it; planted fault lock_det_one_cycle (FAIL lock_det_off)
     - in part: RTL bench 171 passed, 0 failed; a loop held still 0.5 ns off reads as locked until its edge is ≈ 1.6 ns late (UP and DN both low at ref↓ cannot see a static offset), so the review's 0.5 ns case is tested as a walking edge (for the specification's owner)
   * - DR3
     - high
     - Trim range cannot cover Tw's spread plus the 20 % start error (residual ≈ 12 %, design
       review)
     - 7-bit trim over 0.5–2.0×; window delay current-starved (xschem/dac_trim.sch,
       xschem/dacwin.sch)
     - charge bench: trim ratio at t = 0 / 127; calibration row from ±20 % starts
     - in part: trim 0.502–1.948× at tt (charge bench); calibration residual from ±20 % starts 1.62 / 2.54 / 2.25 % at tt / slow / fast (model bench, limit 3, with the DAC taken as measured: bits and bow)
   * - DR4
     - high
     - Every trim step moves the offset lock point (≈ 2–3 ps rms, design review)
     - Slow gear: the accumulator steps every 16 reference cycles, trim[0] from a first-order ΔΣ of the dropped bits; the fast gear's turn needs half a trim step of return (rtl/lms.sv)
     - model: jitter_fs_trim with the LMS running; a planted fault without the slow gear
     - done: jitter_fs_trim 203 / 97 / 101 fs at tt / slow / fast (model bench by hand on ba87586; 56 fs on the plan's figures, 451 fs before the slow gear); the planted fault lms_no_slow_gear (the fast step on every cycle) raises the jitter from 1019 to 4174 fs at tt (the model's part on the by-hand tt parameter file), caught by the jitter row in signoff's faults
   * - DR5
     - medium
     - Pump-node dip takes the DAC sink out of compliance
     - C2/2 = 1.3 pF with the tune line as C3; the sink stays on and is steered, no switch on its gate
     - pump bench: the DAC's bow at the window's ends; model bench: UP and DAC charge against the tune voltage with the real filter
     - in part: the pump's UP holds in the pulse (the dump path: 363 → 346 µA over 0.40–0.75 V at tt, cp bench); with the DAC under its static cascode (DR26) the bow is 1.647 / 1.998 / 1.338 % at tt / slow / fast, all of it at vt 0.40 V (pump bench by hand on 95a4f1e; 5.43 / 4.88 / 5.82 % before); at the lock voltage the model bench's net charge over codes 8–56 bows 2.2–3.0 fC (ba87586, by hand) (pending: pump_dac_linearity, pump_repair)
   * - DR6
     - high
     - Band search leaves the target beyond a band's reach at slow
     - Fifth, nearest-of-two decision; bank with ≥ 1.5 steps of overlap at slow
     - vco bench (row band_overlap); model with the RTL: band search over 24.0–25.2
     - in part: overlap 2.417 / 1.830 / 3.135 band steps at tt / slow / fast (vco bench; ≥ 1.5 at slow met); band search with the fifth decision in the RTL (RTL bench: 24.15 picks R+1, 26.45 reaches band 0 through the fifth window); the model's band search at every corner ends in band 7 / 9 / 6 on the jitter channel (model bench)
   * - DR7
     - high
     - Φ as a running sum drifts (codes clip after ≈ 8 ms, design review)
     - Φ[n] = −(e3[n] − 2e3[n−1] + e3[n−2]) in rtl/pnc.sv
     - RTL bench: phi_equals_sum, phi_bounded (the moduli's phase equals Φ on every cycle), phi_bounded_channel_change
     - answered: RTL bench 171 passed, 0 failed; Φ within −1.979 … 1.980
   * - DR8
     - medium
     - Jitter budget missed the pump/DAC dipole and misstated the requantizer line
     - Budget for DR1's loop: dipole ≈ 220 fs, requantizer ≈ 140 fs, RSS ≈ 700 fs (design
       review)
     - model: jitter by source; the phase-noise-by-source plot
     - in part: the model prints jitter by source, dipole and requantizer among them (model bench); the plot by source is not drawn (pending: datasheet)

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
     - Gates through cmim, DC-biased through rppd from taps at vdd, 0.92 vdd and 0.854 vdd, three slices a half (xschem/vco_var.sch)
     - vco bench: local Kvco in ≤ 25 mV steps at every corner; model bandwidth and PM
     - answered: local Kvco 201.9–235.4 / 190.2–245.3 / 181.5–226.8 MHz/V over 0.40–0.75 V in 25 mV steps, spread 7.7 / 12.7 / 11.1 % at tt / slow / fast (vco bench); the margins to 180 at fast and 250 at slow are thin
   * - DR10
     - high
     - The varactor's tune-line capacitance moves the third pole (PM 28–50°, design review)
     - C3 is the varactor's tune-line capacitance (R3 5 kΩ, C2/2 1.3 pF, xschem/lf_half.sch)
     - loop bench prints the tune-line capacitance (ct_pf) and its settling run loads the filter
       with it; model's phase_margin row
     - answered: tune line 0.464 / 0.411 / 0.385 pF a half (vco bench); PM 59.7–60.2 / 60.2–61.8 / 59.2–59.5° at tt / slow / fast over the loop channels (model bench)
   * - DR11
     - high
     - A steer change disturbs the pump's cascode bias (≈ 4–6 ps rms, design review)
     - Fixed cascode gates; four output switches gated by up·sa, up·sb, dn·sa, dn·sb (xschem/cp.sch)
     - steer bench: charge after a steer change within 1 fC (row pump_steer_change); pump bench: the same in its lock run, charge against Φ from −2 to 2
     - answered: charge after a steer change 0.20 / 0.32 / 0.15 fC at tt / slow / fast (steer bench by hand, Φ = 0 with the cycle balanced), 0.43 / 0.71 / 0.61 fC in the pump bench's lock run at Φ = +1, ≈ 22 fC in the first loop; the planted fault (steering by the cascode gates again) gives 112.40 fC at tt on the steer bench (by hand, on a patched copy; planted fault cp_cascode_gate_steer)
   * - DR12
     - high
     - The fdiv-to-ref crossing samples near fdiv_raw (24.5 ps margin, design review)
     - Capture on ref↑ of the cycle before, outputs moved on ref↓ (rtl/pnc.sv)
     - RTL bench (tb_edge) clocked with the loop bench's measured fdiv delays, gain error 0.8–1.2; planted fault pnc_capture_on_ref_fall
     - answered: ≥ 1.575 ns after the last fdiv_raw edge and ≥ 2.492 ns before the next over 20 points (RTL bench); the planted fault is caught (FAIL xing_margin)
   * - DR13
     - high
     - Filter never resized for the measured gain (−3 dB 1.67–2.20 MHz, design review)
     - Filter and Icp set from the measured Kvco after DR9
     - model: bandwidth and phase_margin at every corner
     - answered: with Icp 355 / 342 / 346 µA (pump bench) the filter as built gives −3 dB 3.10–4.36 MHz over every corner and loop channel (model bench)
   * - DR14
     - medium
     - Pump-node dip costs charge where the loop locks, for Φ > 0 only (2.4–2.8 %, design
       review)
     - DAC charge linear within 1 % over the window the loop uses, at the real dip
     - pump bench: vt over that window with a Φ sweep
     - open: dac_lin_pct 5.43 / 4.88 / 5.82 % at tt / slow / fast (pump bench; row pump_dac_linearity ≤ 1 % pending)
   * - DR15
     - medium
     - Divider and clock-path benches miss the loop's conditions
     - Random moduli 21–29 through vcobuf with the pll's loads at 3.78 GHz, and the top band's
       search frequency at slow
     - divider bench (benches/divider.tcl); ckout and vcobuf benches with the loop's loads
     - answered for the divider: 0 wrong periods at every corner over random moduli 21–29 through vcobuf with the pll's loads at 3.78 and 3.60 GHz, and at 4.1 GHz at slow (divider bench); ckout, with a duty loop, meets its edges at every corner (34.3 / 34.7 ps at slow) and misses duty at slow only: 46.0 % for 2–3 cycles after each divider event over a whole divider period (ckout bench by hand; pending row ckout_duty_low)
   * - DR16
     - medium
     - Retimer margin measured at the wrong threshold and frequency
     - Differential sampling, a faster master latch; window from a clock-delay sweep to failure
     - divider bench: margins at 3.60 and 3.78 GHz at every corner
     - answered: the window swept to failure; the data's margins to its ends ≥ 49.0 ps (hold) and ≥ 66.9 ps (setup) at every corner, least of 3.60 and 3.78 GHz (divider bench)
   * - DR17
     - medium
     - Start-up margin low at slow (gm·Rp 1.39, design review); supply pushing unmeasured
     - Coil 1.6 nH, varactor l 0.2 µm (Q ≈ 25)
     - vco bench: start-up margin and pushing at every corner
     - answered: gm·Rp 3.02 / 2.14 / 3.77 at Q 10 and 2.64 / 1.86 / 3.31 at Q 8 (worst band 15); pushing −377 / −457 / −331 MHz/V at tt / slow / fast (vco bench)
   * - DR18
     - medium
     - RTL checks that cannot fail: phi_bounded, code_range
     - Count clamp events; check \|q − 12Φ\| ≤ 2
     - RTL bench
     - answered: clamp events counted (2 over 10^6 cycles), |c − 32 − 12Φ| ≤ 2 on every cycle (largest 1.978), the moduli's phase equals Φ (RTL bench)
   * - DR19
     - medium
     - CI benches run near their time bound (divider bench timed out at tt and fast, design
       review)
     - Each bench bounded by count, done in a third of its minutes on a loaded machine;
       ``set xtrtol=7`` with XSPICE devices
     - a clean-clone CI run on a loaded machine
     - done: `set xtrtol=7` in every deck with XSPICE devices, the steering row on a short steer bench, the model bench without the steer bench's decks, the RTL bench's scenarios side by side; in the clean-clone CI run of 03dc8e3 (8 cores, every bench side by side under signoff) each run took well under a third of its bound: loop 9.6–10.8 min (130), model 3.2–4.6 (60), pump 1.8–3.3 (60), divider 1.9–2.3 (60), vco 2.2–2.8 (30), logic 2.4 (20), ckout about 1 (20), steer 0.7–0.8 (20); the whole `.ci/run` 25.1 minutes
   * - DR25
     - high
     - Co-simulated logic's outputs arrive 1 ns later than the deck says (P 1.524 ns after
       fdiv_raw, design review)
     - Every XSPICE delay set in the deck; the logic's outputs through kit buffers
     - loop bench prints P's arrival after fdiv_raw; divider bench covers it with margin
     - answered: P 0.585 / 0.605 / 0.572 ns after fdiv_raw at tt / slow / fast (loop bench), inside the 0.47–1.54 ns that the divider bench proves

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
     - pump bench's Icp with the bias bench's reference; model's bandwidth row at every corner
     - in part: Icp·R·Kvco 1.14× / 0.91× of tt at slow / fast on the first cp (pump bench's Icp scaled by the bias bench's ibp0, lf bench's R, vco bench's Kvco); −3 dB 3.10–4.36 MHz at the reset code over every corner (model bench): the bandwidth row holds
   * - DR21
     - high
     - Neither loop run can start from reset
     - Preset mode in the logic; a warm-up, the reference one lock offset ahead of the first
       retimed edge, counting after it
     - RTL bench covers the preset; loop bench prints its warm-up
     - answered: preset mode built (band, trim, comparator code, loop closed, PNC on, LMS frozen; RTL bench scenario); every loop run co-simulates pll_logic in preset mode, its 16 warm pulses now make fdiv clock edges whatever the divider's level (XOR; an OR lost them while fdiv_raw was high, which had held the modulator at code 32 and modulus 24 for the first reference cycles), and the deck reads the logic's preset outputs (band, trim, comparator code, short) at each run's end; the analog blocks take band and trim from the deck's sources, because d_cosim's outputs first move after the operating point (loop bench, every corner; smoke deck)
   * - DR22
     - high
     - A low Kvco breaks the tune window (landing 0.37–0.78 V, design review)
     - Kvco ≥ 180 MHz/V over the window at every corner
     - vco bench: Kvco and overlap at every corner
     - answered: Kvco ≥ 181.5 MHz/V over the window at every corner (vco bench)
   * - DR23
     - medium
     - cycles_correction read on single cycles fails a good circuit
     - The codes' predicted charge subtracted; Icp from one VCO period more of UP (free of each pulse's edge charge)
     - loop bench
     - answered: the codes' predicted charge subtracted and the reference placed by warm-ups within ±100 ppm of the channel (DR33): correction_ratio 0.836 / 0.922 / 0.957 at tt / slow / fast (clean-clone CI run of 675b401; 2.734 / 4.778 / 2.340 before DR33's repair)
   * - DR24
     - medium
     - The varactor's gate network adds a doublet the DC slope misses (PM 58° → 51°, design
       review)
     - Cc 5.7× the varactor's largest C; the gate network's pole and zero 25–53 MHz (xschem/vco_var.sch)
     - vco bench step response; model_match
     - answered: f 20 ns after a 10 mV step 100.27 / 99.87 / 98.23 % of its DC value (vco bench; ±1 % numerical noise); model_match 6.5 % / 7.7 % / 11.4 % at tt / slow / fast (loop bench)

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
     - A 5-bit offset trim in the comparator (code 16 = none), run by the sequencer with vta and vtb shorted at the lock common mode; calibration row with the remaining 3σ offset
     - cmp trim bench (benches/blocks/cmp_trim.sp); model's calibration row
     - in part: the trim and its bench are built: residual 3σ 0.45 / 0.47 / 0.40 mV at tt / slow / fast (8 mismatch samples each), but always on one side of zero, so |mean| + 3σ is 0.6–0.8 mV, and the range covers ±4σ of 2.0 mV at slow only (cmp trim bench); the model bench runs the sequencer's SAR (majority of 15 decisions a bit) 4000 times on draws of the untrimmed offset with its measured balance at each code and the input noise: at slow the offset left is −0.272 mV mean, 0.175 mV sigma (−0.797 to +0.253 mV at 3σ), and the calibration row runs at both ends: 2.722 % (model bench by hand at slow on this revision); the untrimmed sigma stays the plan's 2 mV (pending: cmp_sigma)
   * - R2-2
     - high
     - Retimer margin at each corner, but a sampling edge between corners (first divider:
       2.61 → 3.88 periods from fast to tt, divider bench)
     - Retimer samples stage 2's mo: 0.56 / 0.62 / 0.72 periods at fast / tt / slow, one window
       (divider bench)
     - divider bench; rows retimer_window_hold, retimer_window_setup (swept window) and retimer_hold_margin, retimer_setup_margin
     - answered: ≥ 49.0 ps to the swept window's ends at every corner; margin_prev_ps 49.5 / 76.5 / 30.9 ps at tt / slow / fast (divider bench)
   * - R2-3
     - high
     - A channel change after lock starts no band search
     - A commit write that loads nint and frac together restarts the sequencer at band search
     - RTL bench case 24.0 → 25.2; logic bench on the model
     - answered: the commit restarts the band search, which picks band 5, and the logic recalibrates (RTL bench); on the model the loop relocks 10.2 µs after the commit (logic bench)
   * - R2-4
     - medium
     - frac_spur counted from 3 MHz up drops the main spur at exactly 3 MHz
     - Count spurs from 2.9 MHz up; the −45 dBc limit kept
     - model bench, row frac_spur
     - answered: the model counts spurs from 2.9 MHz up (doc/model.md); frac_spur −41.39 / −39.97 / −43.19 dBc at tt / slow / fast against −45 (model bench, the DAC taken as measured: bits and bow; pending: pump_repair)
   * - R2-5
     - high
     - A pump code chosen per corner passes bandwidth but cannot be chosen on a part
     - Every row at every corner runs with the reset icp code
     - RTL bench (icp_reset_code in every scenario); model rows at the reset code
     - in part: one reset icp code (4) that the logic never writes, checked in every RTL scenario; every model row runs with it; the pump has no icp input yet, so the code sets nothing in the circuit (pending: icp_reset_code)

Review of the second loop as built (DR26–DR41)
----------------------------------------------

The review's sections "Review of the second loop as built" (DR26–DR36) and its reader's findings
on the repairs (DR37–DR41). Figures marked "by hand" come from the runs named in the row, on the
revision or branch it names; CI's run repeats them at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 6 22 22 20 25

   * - id
     - severity
     - finding
     - fix
     - test or run that answers it
     - state
   * - DR26
     - high
     - The DAC loses the charge of its units' own node for Φ > 0 (a 5 % bow; 2.5–2.8 of the
       model's 2.8–3.2 ps, second review of the loop)
     - The sink under a cascode whose gate stays at vcas (a replica in dac_trim), the steer and
       dump switches above it; the window 1.1 ns (xschem/dac_bit.sch, dac_trim.sch, dacwin.sch).
       The plan's switched cascodes were built first and dropped (DR38)
     - pump bench Φ sweep at vt 0.40 V (the cause); row pump_dac_linearity; the model's
       mismatch line, jitter, frac_spur
     - in part: the cause shown (at tt on the old cells the charge is flat for Φ ≤ 0 and rises
       4.5–5.4 fC a half step above, ≈ 19 fC short at code 56); the bow 1.647 / 1.998 / 1.338 %
       at tt / slow / fast (5.43 / 4.88 / 5.82 before; pump bench), all of it at vt 0.40 V, where
       the switches' node still follows the dip (pending: pump_dac_linearity, pump_repair);
       the model bench read each code's DAC charge against a twin pump with UP alone, whose
       node runs up and bends its charge: read from the pump's own net charge (doc/failures.md,
       model bench, DAC map) the bow is a2 = −2.26 / −2.24 / −3.04 fC instead of −10.0 / −13.3 /
       −7.1, and jitter 1018.8 / 1326.3 / 1098.4 fs, frac_spur −55.27 / −52.83 / −54.75 dBc and
       calibration 1.958 / 2.712 / 2.432 % at tt / slow / fast are met (model bench by hand on
       ba87586; 1757 / 2469 / 1379 fs and −45.66 / −41.95 / −50.34 dBc at 0f03aad, 2838 / 3189 /
       2928 fs before the repair); on the 8 mismatch samples at tt frac_spur read −53.77 to
       −34.19 dBc, five above −45, the units' own mismatch; with larger units (24u/4u, 0.77 % a
       unit at tt against 2.97) −53.50 to −42.01 dBc, two above (branch try-dac), and with this
       revision's pump the model's bow is a2 = −2.12 / −1.22 / −2.45 fC, a3 = 1.69 / 1.05 / 2.55
       fC, jitter 864.0 / 1053.4 / 921.1 fs, frac_spur −55.35 / −51.99 / −53.94 dBc (model bench
       by hand on a7033c5), while the pump bench's bow at vt 0.40 V rose to 3.51 / 3.83 / 3.04 %;
       the model bench's free bits had taken the own-UP map's turn (the nominal's bit 0 6.4 %
       light): with the bits' pattern from the codes at code 32's UP the 8 samples read −58.08
       to −40.09 dBc, one above −45, its MSB 0.23 of a unit heavy (`signoff sim ... model
       --samples 8` on 589e01c); a third attempt (dac_bit's window pass gates, not kept) and the
       lock detector's cells that moved the draws: −55.54 to −38.82 dBc, three above −45, in the
       clean-clone CI run of 79bc8b8 (pending: frac_spur_mismatch, pump_dac_linearity)
   * - DR27
     - medium
     - The UP source runs out of headroom at the window's top (UP/DN 6 % apart at slow, 12–13 %
       at the crossings)
     - Wider switches and cascode, about 70 mV freed
     - pump_updn_balance at every corner and at the crossings
     - answered at tt, slow and fast: replica-cascoded 43:5 mirrors, the cascodes as 43
       shared-drain fingers of 6u (the 39 separate devices' drain lost about 60 µA of each pulse,
       doc/failures.md, cp), wider switches with their own drivers: UP/DN 1.29 / 1.56 / 1.23 % at
       tt / slow / fast (pump bench by hand on a7033c5; 1.00 / 6.00 / 3.06 % before), UP within
       1.0 % from 0.40 to 0.80 V at slow (cp alone, branch try-cp); the crossings not run with it
       (pending: crossings)
   * - DR28
     - high
     - The pump's and DAC's bias noise left out of the jitter (≈ 0.9 ps by hand)
     - The model bench's noise deck fed from the bias block; rppd and MOS capacitance on the
       mirror gates in cp and dac_trim
     - the model's cp, dac and bias lines at every corner
     - answered: the noise deck runs fed from the bias block and from ideal references, each
       source's spectrum folded over its own window; the bias line is counted (model bench);
       dac_trim's filter is built (0.15–0.18 MHz, ahead of the trim's switches), and the cp's
       mirror and cascode gates each take an rppd and a MOS capacitance (0.1–0.2 MHz). A
       per-device reading of the noise deck at slow put the DAC's line in dac_trim (its filter's
       kT/C through short copies, the unfiltered PMOS mirror, the vcas replica) and 14 % of the
       pump's in the vcp diode: with dac_trim's copies at 0.5u/8u, its PMOS mirror at l=4u, R1
       at 65 k and the vcp diode at 1.4u/0.8u the cp and dac lines are 421.9 and 287.9 fs at slow
       (model bench by hand on 171df45), 315 and 258 / 294 and 270 fs at tt / fast (branch
       try-noise, 5755406 and 96927a1): 408 / 511 / 399 fs together against the 600 fs goal
       (557 / 639 / 573 before); the bias line 501 fs at slow (518 before)
   * - DR29
     - high
     - A channel change leaves the calibration in its slow gear (≈ 4.8 % for ≈ 440 µs while
       status reads calibrated)
     - Each commit and each start of the fast gear restart the LMS with its accumulator kept; a
       commit clears every fault; the fast gear's time-out is a fault
     - RTL bench (commit_* checks, fast_timeout, the wanted gain scaled with 1/N); logic bench
       24.0 → 25.2 → 24.0 after calibration
     - answered on the plan's block figures: gain error 1.16 % and 1.57 % 50–60 µs after each
       commit (5.44 % with the logic before; `python3 model/logic_cases.py
       model/params_plan.txt`); the logic bench does not yet close its loops on a corner's
       measured figures
   * - DR30
     - medium
     - The lock detector reads a loop slipping 6.7 ps a cycle as locked
     - DN sampled on ref↑ and UP on ref↓, each through two registers, 1536 clean cycles in a row;
       for a loop held still late, the pump level's late sample (a kit flip-flop at the DAC
       window's end on UP and not DN: no divider edge yet), a miss on cycles with Φ < 0
     - RTL bench scenarios lock_det_tt and lock_det_slow, at the late bench's thresholds
       (`benches/blocks/late.sp`) and the loop bench's earliest and latest lock points;
       the loop bench's settling run counts the late misses in lock
     - answered at tt and slow: walks of ±6.7 and ±2 ps a cycle never lock, a loop 0.5 ns early
       and a loop held 0.5 ns late at the earliest lock point never lock (0 of 6000 cycles),
       lock holds at gains 0.8, 1.0, 1.2 at the latest lock point (RTL bench, by hand on
       try-lockdet); the late threshold sits 0.995 / 1.085 / 0.905 ns after the reference at
       tt / slow / fast (late bench, by hand), 80 / 182 ps after the latest judged edge in lock
       at gain 1.2 at tt / slow; at fast only up to gain ≈ 1.16 (−10 ps at 1.2, doc/logic.md,
       lock detector)
   * - DR31
     - high
     - The lock-time row adds the trim's ΔΣ bit without the loop (39.2 µs at slow)
     - The trim's lock-point move through the closed loop's step response; the row the worst of
       the nine loop channels; a channel not within 20 ps over its run's last 3 µs counts its
       run length
     - own test (a toggling-trim record reads 3.000 µs; the old row 6.000); lock_time at every
       corner
     - replaced by DR42: this fix read the phase error against the trim's moving lock point,
       which the specification does not define; the row now reads the output phase against the
       ideal N·fref phase less its settled mean. Its figures (9.51–9.96 µs in CI's run of
       79bc8b8) were that kinder reading; the closed-loop reading is still printed for the record
   * - DR32
     - high
     - model_match compares the transistors with the bench's own linear loop
     - The event-driven model's step on the corner's model-bench parameters, in preset
     - loop bench model_match at every corner
     - answered: the loop bench runs the model bench as its child and compares the settling
       run's step with the event-driven model's in preset (same band and trim, LMS off):
       step_error_pct 9.17 / 6.63 / 14.92 % at tt / slow / fast (`signoff sim
       signoff/bombus_tone.toml loop --corner tt,slow,fast` on 8323671; 7.00 / 7.52 % at tt /
       slow against the bench's own linear loop in CI's run of 03dc8e3)
   * - DR33
     - medium
     - The ten-cycle run is placed from a displaced warm-up (−3149 / −11540 / −859 ppm)
     - Read each warm-up's tune; hold the cycles run within ±100 ppm of the channel, stop past it
     - loop bench: the placed warm-up's ppm, then cycles_correction
     - answered: each placed warm-up starts from one operating point at the channel's tune and
       steps to its hold (a new operating point had moved the divider by whole VCO periods),
       reads its tune and frequency under the force, and the bench stops past eight: placed at
       −2 / −5 / −72 ppm, correction ratio 0.836 / 0.922 / 0.957 at tt / slow / fast (`signoff
       sim signoff/bombus_tone.toml loop --corner tt,slow,fast` on 8323671; 2.907 / 2.176 /
       1.956 in CI's run of 03dc8e3) (doc/failures.md, loop bench)
   * - DR34
     - high
     - Blocks stop working at the crossings of process and temperature
     - A flatter bias; each failing case a row at its crossing
     - the short benches at the crossings, as rows
     - open: issue "The blocks at the crossings of process and temperature" (pending: crossings)
   * - DR35
     - medium
     - The jitter's inputs hold assumed figures where benches measure them
     - The model bench measures the edges' noise (PFD, retimer, its buffer, the pump's gates),
       the comparator's trim step and noise, and the charge after a steer change in its own runs
     - the model bench's parameter file names a run for every figure but the reference floor
     - in part: every figure named with its run but the comparator's offset sigma (the plan's
       2 mV: a sigma needs mismatch samples; pending: cmp_sigma) and the reference floor; the
       charge after a steer change comes from the steer bench's decks run inside each model bench
       (0.021 / 0.121 / −0.030 fC at tt / slow / fast in CI's run of e8a9a78; taken from that run
       for a while, for CPU time, and measured again since the benches run 4–10 times faster on
       this machine); the logic bench still closes its loops on the plan's figures
   * - DR36
     - high
     - Bandwidth sits at its floor at fast and the reset icp code reaches no circuit
     - The pump's current follows the icp code; one reset value ≥ 5 % inside 3.0–5.0 MHz
     - bandwidth at every corner and loop channel
     - answered: cp switches 2, 4 and 8 of its 43 mirror units (35 fixed) on icp[2:0], so Icp
       is (35 + 2·icp)/43 of the reset code 4's; the pump bench prints each code's UP current and
       the row pump_icp_step holds its smallest step ≥ 3 % (4.24–4.46 % a step, 0.824× at code 0,
       1.128× at code 7, pump bench by hand at tt on 43e2fdb), with the planted fault
       icp_bits_reversed (a step of −25.1 % at tt by hand); the loop bench reads the logic's icp
       code back and stops unless it is the reset code 4. At the reset code the bandwidth is
       3.70–4.18 / 3.78–4.70 MHz at tt / slow over the nine loop channels (model bench by hand
       on 216ddeb, the tt run inside the loop bench), 3.21–3.64 MHz at fast on a7033c5, whose
       pump current is the same within 0.3 % (3.10 MHz at fast before)
   * - DR37
     - high
     - A lock detector that samples once a cycle is blind wherever it samples
     - As DR30: DN before ref↑, UP after the widest in-lock pulse (at ref↓, 3.33 ns, which the
       fref clock gives; the plan's 2.5 ns has no clock edge), 1536 cycles
     - RTL bench with the slow corner's reset width: walks never lock; gains 0.8, 1.0, 1.2 hold
       lock over 10⁵ cycles
     - answered (RTL bench); the late static offset as DR30, by the late sample
   * - DR38
     - medium
     - The cascode line feeds the DAC's gate charge in proportion to the code
     - The cascode's gate static at vcas, so vcas carries no gate charge (no buffer of ten times
       the load: an NMOS follower does not fit at 1.14 V)
     - DAC bits bench (vcas droop); a stiff-node deck
     - answered: switched cascodes on a one-unit replica with 12 pF gave 1.6 % off the line at
       code 32; the static gate 0.01 %, vcas dips 0.1–1.1 mV at codes 8–56 (DAC bits bench, tt)
   * - DR39
     - medium
     - The node's ±60 mV holds at one window length
     - Tw held within ≈ ±15 % over corners; DR27's budget with the longest window's lift
     - pump bench, Φ in 0.25 steps, at vt 0.75 V at slow and 0.40 V at the shortest window
     - in part: Tw 1.11 / 1.22 / 0.98 ns at tt / slow / fast (+10 / −11 %, dacwin deck); the
       pump bench's Φ in 0.25 steps: the net charge within 0.69 % of a line (of the DAC's 48
       codes) at vt 0.75 V at slow and 0.95 % at vt 0.40 V at fast (phi_quarter_nl_pct, pump
       bench by hand on 216ddeb with its Φ-step section); the crossings not run (pending:
       crossings)
   * - DR40
     - high
     - A filtered DAC bias lags the LMS's fast gear
     - The filter ahead of the trim's switches
     - model with the logic and the lag, ±20 % starts at every corner
     - answered at tt and slow: the filter is ahead of the switches (0.17 MHz on the copies'
       gates); with the
       larger units and a four-unit master a trim step reaches 90 % of its current in 147 / 207 /
       108 ns at tt / slow / fast, 99 % in 198 / 320 / 140 ns (benches/blocks/dac_trim_step.sp by
       hand, branch try-dac; 247 ns at tt before), against one step every 0.43 µs. The model
       bench runs that deck and the event model passes each trim step through a first-order lag
       of its 90 % time over ln 10 (trim_tau 64 ns at tt, 90 ns at slow): calibration 1.71 /
       2.64 % and lock time 9.69 / 9.99 µs at tt / slow (model bench by hand on 216ddeb), 1.74 /
       2.62 % and 9.69 / 9.99 µs without the lag (CI's run of 675b401); fast not run by hand
   * - DR41
     - high
     - One current scale cannot hold −3 dB in 3.3–4.6 MHz at slow and fast
     - The target ≥ 5 % inside 3.0–5.0 MHz at every corner and channel with one reset code
     - bandwidth at every corner and loop channel with the icp code driving the pump
     - answered with DR36 on the model bench's twin Icp, which DR43 found is not the loop's:
       read on the loop's own Icp the fast corner is under 3.0 MHz; see DR43 and DR47

Review of the loop as signed off (DR42–DR51)
--------------------------------------------

The review's section "Review of the loop as signed off (rows against their definitions)": a
reading of the loop's rows at e2cc229 against the specification's definitions (DR42–DR46), and
its reader's findings on the repairs (DR47–DR51). DR42 replaces DR31's fix. "By hand" figures
come from the runs the row names, on the branch or revision it names; CI's run repeats them at
every corner (the README's results table).

.. list-table::
   :header-rows: 1
   :widths: 5 6 22 22 20 25

   * - id
     - severity
     - finding
     - fix
     - test or run that answers it
     - state
   * - DR42
     - high
     - The lock-time row read the phase error against the trim's moving lock point: read as
       the specification defines it, 20.5–25.5 µs at fast on all nine loop channels
     - The row reads the output phase against the ideal N·fref phase less its settled mean,
       the mean taken over the last 2 µs of a run that lasts 60 µs past the LMS's start
       (model/rows.py, model/run.py); the fast gear starts with a coarse step (64 of 2^10 a
       cycle) until its first turn, then the present gear, and the reset trim is 52 (rtl/lms.sv,
       doc/logic.md)
     - lock_time at every corner, worst of the nine loop channels
     - answered: lock_time as defined 14.520 / 13.107 / 11.987 µs at tt / slow / fast, worst of
       the nine loop channels (clean-clone CI of 0ffce3c), where the row as defined read 16.91 /
       14.15 / 24.21 µs on c017523's model; 13.77 / 13.10 / 14.11 µs by hand with the new gears
       before the four counted turns (branch h2)
   * - DR43
     - high
     - The model's Icp came from twin a with UP alone, not from the loop's own calibration;
       with the loop's Icp the bandwidth leaves its row at fast
     - The model bench takes Icp and the unity trim from the calibration procedure that the
       pump and loop benches use (benches/lib/cycles.tcl, `calibration`), at its own lock
       tune with its measured tune-line capacitance; the pump's reference tracks 1/rppd (see
       DR47)
     - bandwidth and phase margin at every corner and loop channel; model_match
     - answered with DR47: Icp by the calibration 344.2 / 312.3 / 385.3 µA at tt / slow / fast,
       unity trims 47 / 44 / 52; bw_mhz 3.41–3.85 / 3.47–4.32 / 3.44–3.90 MHz and pm_deg
       59.9–60.3 / 60.3–61.8 / 59.5–59.5 over the nine loop channels, each 5 % inside its row
       (clean-clone CI of 0ffce3c; 2.88–3.25 MHz at fast before the pump reference, branch h3).
       model_match on the loop's own Icp misses at fast (22.67 %, pending)
   * - DR44
     - high
     - Jitter and the fractional spur saw the DAC's bow at mid-window only
     - The code map at 0.40 V and 0.75 V as well as vmid at the three corners (7 codes and the
       UP current on pump b's own node at each end), each cycle's charge interpolated by its
       pump node; jitter and frac_spur include the loop channel that lands lowest in the tune
       window (model/events.py, model/run.py, benches/model.tcl)
     - jitter and frac_spur at every corner, lowest-landing channel included
     - answered: jitter 1009.9 / 882.0 / 928.7 fs and frac_spur −52.22 / −55.20 / −54.75 dBc
       at tt / slow / fast, each the worst of the channel list with the lowest-landing channel
       (24.0 at 0.518 V, 25.18 at 0.471 V, 25.02 at 0.534 V; the jitter channel alone 616.7 /
       754.6 / 676.3 fs), clean-clone CI of 0ffce3c; the maps' three-point bow +7.72 / +2.64 /
       +0.62 fC at 0.40 V / vmid / 0.75 V at tt. A sample keeps its middle map (DR51)
   * - DR45
     - medium
     - An icp write after calibration left the DAC gain off while the status read calibrated
     - An icp write in the fast or slow gear restarts the fast gear as a commit does
       (rtl/seq.sv, rtl/regs.sv)
     - RTL bench: icp 4 → 5 → 3 after calibration, residual ≤ 3 % 50 µs after each, lock held
     - answered: icp_restart, icp_fast_gear, icp_residual and icp_lock_held pass (`tclsh
       rtl/tb/run.tcl`, 260 passed, branch h2)
   * - DR46
     - medium
     - A third of CI's processor time repeated other runs' work (the loop's model child, the
       slow-gear fault at three corners, pump a's unread runs); CI took 106 minutes
     - The loop's child runs the model bench's linear part alone (MODEL_PART=linear); the
       slow-gear fault is caught by the logic bench's slow_gear_trim_walk; the DAC bit fault
       by the steer bench's MSB step (dac_msb_step); pump a's runs at 0.30 V and vdd − 0.35 V
       gone; every bench prints cpu_minutes
     - a clean-clone CI within 60 minutes on 8 cores, each bench's processor minutes in
       doc/benches.md
     - not met: the clean-clone CI runs of 0ffce3c, 0298cd6 and 973ba07 took 81.7, 90.6 and
       90.4 minutes (signoff/pending, ci_bench_time); each bench's processor minutes from the run
       of 973ba07 in doc/benches.md, "Processor minutes"
   * - DR47
     - high
     - Two bandwidth budgets disagreed; Icp·R·Kvco/N must hold within 1.5× over corners and
       channels, margins included
     - One budget (architecture, section 3): the corner part out in circuit, a pump reference
       whose current tracks 1/rppd feeding the pump and the DAC unit, and the calibration's
       decks feed the pump from the bias block as the loop does
     - bandwidth at every corner and loop channel
     - answered: bandwidth 3.41–4.32 MHz over the three corners and nine loop channels, 5 %
       inside 3.0–5.0 (clean-clone CI of 0ffce3c)
   * - DR48
     - medium
     - A Kvco count at two forced tunes cannot set the icp code
     - No count: the corner part in circuit (DR47); the start trim a reset value (52) in the
       unity trims' spread, reached by the coarse gear from either side
     - bandwidth and lock_time at every corner and channel
     - in part, with DR42 and DR47
   * - DR49
     - high
     - A coarser fast gear overshoots and declares convergence early
     - The coarse step takes its direction once acc is a step from its start and ends at its
       first turn (two steps back); the present gear's first turn is not counted, two more
       are convergence, and the slow gear starts at their turning points' mean; the lock
       time's settled mean 60 µs past the LMS's start
     - calibration and lock_time at every corner
     - answered: calibration 1.746 / 2.922 / 1.009 % and lock_time 14.520 / 13.107 / 11.987 µs
       at tt / slow / fast (clean-clone CI of 0ffce3c, the slow gear from the mean of four
       counted turning points; doc/logic.md)
   * - DR50
     - medium
     - model_match on the loop bench's own parameters would stop checking the model behind
       the rows
     - The loop's child runs the model bench's own decks for the linear part (oscillator, lock
       tune, Icp and trim by the calibration, DAC and trim steps, DN charge, filter, delays)
       and stops at its parameter file, marked linear_part = 1, which the rows refuse
     - model_match at every corner; the child's minutes printed
     - answered: the linear file equals the full one on every linear name (branch h3, tt);
       6.9 processor-minutes against 16 or more for the whole bench
   * - DR51
     - medium
     - The code map at three tunes would cost more than CI has
     - Seven codes and one UP-current run at each end, at the three corners only; a mismatch
       sample keeps its own middle map and its dac_q_vt_slope
     - the model bench's minutes; CI time
     - answered: the model bench 20.13 / 18.63 / 21.05 processor-minutes at tt / slow / fast
       and 18.75–19.30 a mismatch sample (clean-clone CI of 0ffce3c), the maps' codes on pump b
       alone (29.33 / 26.99 / 31.20 before, CI of 860dfa6)

Later findings (DR52–DR54)
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 6 22 22 20 25

   * - id
     - severity
     - finding
     - fix
     - test or run that answers it
     - state
   * - DR52
     - high
     - On the bias block the divider miscounts from 3.66 GHz at ss, −40 °C, 1.14 V
     - Divider references: half beta multiplier, half pump reference
     - chain bench (chain_counts, chain_counts_retimed)
     - answered: 0 of 37 periods wrong, 11 before (chain bench, slow_cold)
   * - DR53
     - low
     - Documents claimed more than the circuit holds: drawn pump, divider at 4.1 GHz, lock
       detector's UP and DN, loop at the crossings
     - Each stated as it stands
     - README, doc/logic.md, doc/crossings.md, signoff/pending
     - answered
   * - DR54
     - medium
     - In the drawn pump the kit's latch-up rule LU.b, read part by part, fails in three places
       (bombus_tone_pump:drc:cpdac/LU.b): the middle of dac_trim's vbn decap (M30, five 10u/40u
       devices) lies up to 20.84 µm from a substrate tie; the kit's deck flags only a diffusion
       with no part in reach
     - A ptap strip over every second device of a decap stack whose channel middle lies beyond
       19.5 µm of its side rings
     - KLayout by hand: the kit's N+Activ in PWell less its ptaps grown by 20 µm, on
       build/layout/cpdac.gds; `signoff run signoff/bombus_tone_pump.toml --only drc,lvs,pex`
     - answered: no part beyond 20 µm (three before), the decap's within 10.8 µm; DRC, LVS and
       extraction passed (by hand on 33e6fe1)
