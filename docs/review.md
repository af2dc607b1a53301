# bombus-tone: review table

Each finding of the design review of the plan ("bombus-tone: design review of the plan"), and each
case of the second review of the plan, with the test or run that answers it and its state.
States: **answered** (the named run shows it, figures below), **in part** (built, not yet shown
over every corner or channel the finding names), **open** (the part is not built; the row or key
stays in signoff/pending).

## First review (DR1–DR8)

| id | finding | test or run that answers it | state |
|---|---|---|---|
| DR1 | loop sized for a 4 MHz crossover, not a 4 MHz closed-loop −3 dB | filter built to DR1's values: lf_half = 2R 9.4 kΩ + C1/2 33 pF, C2/2 1.7 pF, R3/C3 pole (xschem/lf_half.sch, benches/blocks/lf.sp); the transistor loop locks with them (loop bench). The −3 dB bandwidth and phase margin at every corner are model rows (bandwidth, phase_margin): the model is not built | in part: filter in the loop; bandwidth and PM open (model) |
| DR2 | lock detector threshold equal to the widest UP pulse | lock_det (UP and DN low at ref↓ for 256 cycles) and the sequencer's settle timer are not built | open (logic) |
| DR3 | trim range cannot cover Tw's spread plus 20 % | dac_trim built for 0.5–2.0× in 128 steps and a current-starved window (xschem/dac_trim.sch, xschem/dacwin.sch); benches/blocks/charge.sp prints the trim ratio at t = 0, 42, 127 and Tw at every corner. The calibration row (model, ±20 % starts at every corner) is not built | in part: range 0.49–1.92× at tt, 0.45–1.73× at slow, 0.52–2.12× at fast (charge.sp); calibration row open |
| DR4 | every trim step moves the offset lock point | the LMS (two gears, ΔΣ LSB) and the model's jitter and frac_spur with the LMS running are not built; the planted fault without the slow gear waits for them | open (logic, model) |
| DR5 | pump-node dip takes the DAC sink out of compliance | C2/2 = 1.7 pF in lf_half; benches/blocks/charge.sp drives a Φ = 2 pulse into 9.4 kΩ + 1.7 pF at vt 0.30, 0.575, vdd − 0.35 V with codes 8 and 56 and prints the dip and the charge error; benches/blocks/dac_compliance.sp sweeps the sink's current against its drain voltage | in part: dip 0.05–0.13 V; the dip changes a code-56 charge by 0–2.2 % at tt and up to 5.7 % at fast; the sink holds 0.92 of its current at 0.30 V and 0.81 at 0.15 V (tt): the strict "down to vt − 0.15 V" is not met; the model's charge-against-code-and-vt table is open |
| DR6 | band search leaves the target beyond a band's reach at slow | band_search is not built; the vco bench prints overlap_steps at every corner (row band_overlap) | in part: overlap 1.76 / 2.45 / 1.36 band steps at tt / slow / fast (vco bench); band search open |
| DR7 | Φ as a running sum drifts | rtl/pnc.sv takes Φ[n] = −(e3[n] − 2e3[n−1] + e3[n−2]); the RTL bench (rtl/tb/run.tcl) checks Φ bounded in (−2, 2) over 10^6 cycles with dither and over 24.0 → 25.2 → 24.0, and Φ equal to Σ(y − α − d) on tests/cases/pnc_channel_sequence.txt | answered (RTL bench: phi_bounded, phi_equals_sum) |
| DR8 | jitter budget missed the dipole and misstated the requantizer | the model's jitter by source is not built | open (model) |

## Second review

| case | finding | test or run that answers it | state |
|---|---|---|---|
| R2-1 | comparator offset σ 3 mV leaves ≈ 5 % gain error; the calibration row has no mismatch | cmp built (benches/blocks/cmp.sp: resolves ±0.5 mV, kickback 0.1 fC on vta − vtb); a by-hand run of 24 mismatch samples (deck not committed, one sample's measure failed) put σ near 2.0 mV, about 3.5 % of gain error per σ, so the case holds; auto-zero at vmid alone does not hold at the lock voltage, because the comparator's input pair in use changes with the input level; the rule for the LMS and calibration row: auto-zero the comparator while force holds both halves at vmid, and run the calibration row with the remaining 3σ offset. The LMS and the model are not built | open: listed in signoff/pending (cmp_autozero) |
| R2-2 | retimer margin at each corner but a sampling edge between corners | the `divider` bench (benches/blocks/div_alt.sp: 21/29 alternating at 3.78 GHz) prints the chain delay from the VCO edge to the retimer's input and its margins to the sampling edges before and after; the project's rows retimer_hold_margin (≥ 30 ps) and retimer_setup_margin (≥ 140 ps) hold it at every corner. The first divider crossed a whole period between fast and tt (2.61 → 3.88 periods); the retimer now samples stage 2's mo: 0.56 / 0.62 / 0.72 periods at fast / tt / slow, one sampling window | still open: hold margin 16 ps at fast (signoff sim divider --corner fast), listed in signoff/pending |
| R2-3 | a channel change after lock starts no band search | seq, regs and band_search are not built; the rule for them: a commit write that loads nint and frac together restarts the sequencer at band search, and the RTL bench tests 24.0 → 25.2 | open: listed in signoff/pending (channel_change_search) |
| R2-4 | frac_spur from 3 MHz up drops the main spur at exactly 3 MHz | the model bench is not built; the rule for it: count spurs from 2.9 MHz up, limit −45 dBc kept | open: listed in signoff/pending (frac_spur_from_2p9mhz) |
| R2-5 | a pump code chosen per corner passes bandwidth but cannot be chosen on a part | the model is not built; the rule: every row at every corner runs with the reset icp code; the bias block's output spread over corners is measured (benches/blocks/bias.sp: 49.7 / 54.0 / 47.2 µA at tt / slow / fast) | open: listed in signoff/pending (icp_reset_code) |
