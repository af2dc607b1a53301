# Running the benches

This page tells you how the project's benches run, so that you can run one by hand while you
design and read what it prints.

## A run folder

A bench is a plain ngspice deck that starts with two includes:

| include | what it holds | where it comes from |
|---|---|---|
| `header.spice` | the kit's models of the corner, `.temp`, `.param vdd` | `$SIGNOFF_HEADER` under signoff; by hand, the corner table of the specification (section 2) |
| `cells.spice` | the leaf netlists, the kit's standard cells, the hand-SPICE levels | `$SIGNOFF_NETLIST` under signoff; by hand, `build/netlist/*.spice` (`make netlist`) and `spice/*.spice` |

`benches/lib/bench.tcl` writes both, with a `.spiceinit` (one thread, the kit's OSDI models),
into a run folder (`bench::prepare DIR CORNER ?MISMATCH?`) and runs a deck there
(`bench::run DIR DECK ?SUBST? ?NEED? ?TAG?`): it fills `@KEY@` placeholders, writes the run's own
copy and log (`TAG.sp`, `TAG.log`), and ends the bench on any ngspice error or missing measure.
`bench::start` and `bench::finish` do the same in two steps, so that a bench can run two decks
side by side (each one ngspice thread with its own copy and log): the oscillator's points
(`bench::osc_points`, runs `TAG_1` and `TAG_2`), the model bench's charges and its ISF and
divider runs. Signoff writes its netlist as the run folder's `cells.spice`; the plumbing reads it
once.

## Commands

| command | what it does |
|---|---|
| `tclsh benches/lib/run_deck.tcl DECK ?CORNER? ?RUNDIR?` | runs one block deck (`benches/blocks/*.sp`) at one corner and prints its `name = value` lines; exit 1 on a simulation error; default folder `build/runs/DECK/CORNER` |
| `tclsh benches/lib/netlist.tcl SCH OUTDIR` | netlists one xschem leaf as a `.subckt` (`xschem -n -s -q -x`); `make netlist` runs it for every leaf |
| `tclsh benches/lib/results.tcl LOG...` | writes the results table from the logs of `make` (`build/runs/BENCH-CORNER.out`) into build/results.md, a table that says it is generated; it is not committed, since it holds one `make`'s runs |
| `tclsh tests/run.tcl` | the own tests, below; ends with `K passed, N failed`, exit 1 when any failed or could not run |

## Own tests

| test | what it checks |
|---|---|
| ports | every leaf netlist and hand-SPICE level has the ports of doc/interfaces.md, in order |
| floating | no leaf has an unlabelled net |
| reasons | every device of every leaf schematic has its size reason in a text beside it |
| twin | the loop's oscillator and divider twin counts its moduli exactly (tests/cases/vcodiv_twin.sp) |
| model | the model's linear loop against the closed form of the architecture's section 3 case (tests/cases/model_closed_form.txt), its filter step against the matrix exponential, its spur reading of a known line, the lock time of a settled record with a toggling trim and of one that wanders to its end (tests/cases/model_lock_record.txt, model_lock_wander.txt), the DAC's charge between its three maps against the pump node (tests/cases/model_ends.txt), and the linear part's file refused for the rows (tests/cases/model_linear.txt) (`tclsh tests/model_loop.tcl`, a few seconds) |
| rtl | the RTL bench (`tclsh rtl/tb/run.tcl`) passes |

## The signoff benches

Each is a command that signoff runs at tt, slow and fast (the logic bench once, the chain bench at slow at −40 °C), and that you
can run by hand at one corner; by hand each writes into `build/runs/BENCH/CORNER`.

| bench | command by hand | what it prints |
|---|---|---|
| vco | `tclsh benches/vco.tcl CORNER` | the band rows (f_low_ghz, f_high_ghz, overlap_steps), local Kvco over 0.40–0.75 V in 25 mV steps and its spread, the tune line's capacitance, start-up gm·Rp (Q 10 and Q 8), supply pushing, the frequency 20 ns after a 10 mV tune step |
| divider | `tclsh benches/divider.tcl CORNER ?DIR?` | wrong fdiv_raw and fdiv periods over a random modulus sequence 21–29 through vcobuf with the pll's loads (3.78 GHz with P at its latest, 3.60 GHz with P at its earliest, 4.1 GHz at slow), the retimer's window swept to failure and the data's margins to both ends, currents |
| chain | `tclsh benches/chain.tcl CORNER ?DIR?` | the divider chain as pll instances it (vcodiv with the coil, fed by the bias block, the PFD and the ADC tree as loads): the bank at vmid, then the band search's trial bands at vmid on their nint and each channel's band and tune through moduli 21–29; wrong fdiv_raw and fdiv periods (fails, rfails, each period in words), the highest frequency judged, how far each channel ran off its frequency, the divider's first reference, the chain's current. signoff runs it at slow with the temperature at −40 °C only (rows chain_counts, chain_counts_retimed) |
| ckout | `tclsh benches/lib/run_deck.tcl benches/blocks/ckout.sp CORNER` | duty and 20–80 % edges into the ADC tree (250 fF) at 3.78 GHz, on vcobuf with the pll's loads, cycle by cycle over one divider period (24 cycles) after the duty loop has settled |
| pump_dc | `tclsh benches/pump_dc.tcl CORNER` | cp alone at DC (its references from the bias leaf, as in the pll): UP and DN over the tune window and their largest difference (updn_abs_pct, the row pump_updn_balance), UP at each icp code 0–7 against the reset code 4 and its smallest and largest step (icp_step_pct_min, the row pump_icp_step and the planted icp_bits_reversed); seconds a corner |
| pump | `tclsh benches/pump.tcl CORNER` | the charge after a steer change, the charge against Φ from −2 to 2 (and in 0.25 steps at vt 0.75 V at slow and 0.40 V at fast, phi_quarter_nl_pct, design review DR39), the DAC's bow at the window's ends, the tune ripple at fref over the logic's codes, Kvco, ref_spur_dbc |
| steer | `tclsh benches/steer.tcl CORNER` | the pump level with the PFD's real timing: a short run places the divider edge so that a Φ = 0 cycle nets no charge, then steer changes A B B B A A A; each half's charge in the cycle after a change against the two after it (steer_change_fc; the row pump_steer_change and the planted steering slip); then codes 8, 31, 32, 31, 32 at Φ = 0: the net charge's step from code 31 to 32 in units of its mean step over codes 8 to 31 (dac_msb_step_lsb; the row dac_msb_step and the planted dac_bit_short) |
| model | `tclsh benches/model.tcl CORNER` | the blocks' figures measured on transistors, written as the model's parameter file (doc/model.md), then the model's rows: jitter_fs, frac_spur_dbc, bw_mhz and pm_deg for each loop channel, cal_residual_pct, lock_time_us |
| loop | `tclsh benches/loop.tcl CORNER` | the two-run loop (the README's "The loop"): phase_error_ps, step_error_pct, power_mw, count_errors, correction_ratio |
| logic | `tclsh benches/logic.tcl ?DIR?` | the RTL bench's failures and the logic's loops closed around the model (doc/model.md, "The logic bench"): failures |

A mismatch sample (signoff's `samples`, by hand `PUMP_SAMPLE=N` for the pump bench) runs the
kit's mismatch models with its seed; the pump and model benches then run only what their
sampled rows (ref_spur, jitter, frac_spur) need.

| variable | bench | default | what it does |
|---|---|---|---|
| `PUMP_SAMPLE` | pump | none | a mismatch sample with this seed, in `build/runs/pump/CORNER-sN` |
| `DIVIDER_REANALYSE` | divider | none | reads a finished run's waveforms again without simulating |
| `LOOP_TWINS`, `LOOP_TSTOP`, `LOOP_DIR` | loop | | see "The loop bench", below |
| `MODEL_PART` | model | full | `linear`: the oscillator, lock tune, Icp and unity trim by the calibration, the DAC and trim steps, the DN charge, the filter, the divider's delay and the trim's lag, up to a parameter file marked `linear_part = 1`; no noise, ISF, edge, comparator, steer or code-map runs and no model run. The loop bench's child runs so |

Every bench ends with `cpu_minutes = M`: the processor minutes of the bench's own process and of
every child it has waited for (its ngspice runs, the model, a child bench), user and system
together, read from /proc at its end (`bench::report_cpu`). CI's time is the machine's
processor minutes over its cores, so this is the figure to keep small.

### Processor minutes

Each bench's `cpu_minutes` in the clean-clone CI run of 973ba07, the last one (signoff's runs
side by side on the 8-core machine; the wall minutes are each run's folder from its first file
to its last, so they include the time the run waited for a processor).

| bench | runs | processor minutes a run | wall minutes a run | a third of its `minutes` | processor minutes in all |
|---|---|---|---|---|---|
| loop (its model child included) | tt, slow, fast | 53.17, 61.57, 54.31 | 37.5, **48.2**, 37.7 | 43.3 | 169.1 |
| model | tt, slow, fast | 21.25, 19.96, 21.75 | **30.5**, **29.4**, **31.7** | 20 | 63.0 |
| model | 8 mismatch samples at tt | 17.29–20.29 | 12.9–**30.7** | 20 | 148.9 |
| pump | tt, slow, fast | 12.18, 13.30, 15.34 | 17.6, 14.7, 16.9 | 20 | 40.8 |
| pump | 8 mismatch samples at tt | 7.05–7.46 | 7.1–8.5 | 20 | 57.8 |
| chain | slow at −40 °C | 38.12 | 13.0 | 30 | 38.1 |
| divider | tt, slow, fast | 6.47, 7.35, 6.38 | 8.8, 9.7, 8.4 | 20 | 20.2 |
| steer | tt, slow, fast | 3.75, 3.48, 3.88 | 4.9, 4.4, 5.7 | 6.7 | 11.1 |
| vco | tt, slow, fast | 3.80, 2.63, 3.03 | 4.2, 2.6, 3.5 | 10 | 9.5 |
| ckout | tt, slow, fast | 3.25, 2.91, 2.95 | 4.4, 3.3, 3.1 | 6.7 | 9.1 |
| logic | once | 4.38 | | 6.7 | 4.4 |
| pump_dc | tt, slow, fast | 0.06, 0.07, 0.09 | 0.1 | 3.3 | 0.2 |
| all the rows | 42 runs | | 72.9 (signoff's spec group) | | 572.2 |

The rows alone keep the eight cores busy (572 processor minutes in 73 minutes, 7.8 cores on
average), so no order of the runs brings them under an hour: the model bench's mismatch samples
and the loop bench together are 56 % of it. The loop bench at slow, the model bench on its
corners and its first two samples ran past a third of their `minutes` beside the other runs (in
bold; signoff/pending, ci_bench_time). The planted faults run after the rows (945 s), the own
tests before them (84 s), the drawn pump's sign-off beside them (53 s). The whole run took
90.4 minutes (signoff/pending, ci_bench_time).

## The loop bench

`tclsh benches/loop.tcl CORNER` runs the loop on the jitter channel (N = 24.6173, 3.692595 GHz)
at one corner, in `build/runs/loop/CORNER` by hand or in signoff's folder. It uses two or three
cores, more while the model bench's child runs (two model workers unless you set
`MODEL_WORKERS`); run one loop bench at a time, or two side by side at most. Its own ngspice
runs go at normal priority, and every other bench's (its model child's too) at nice 5
(`bench::nice`), because CI runs eight benches side by side and the loop's runs, one after
another, are its longest chain. It measures what it uses and goes through these steps:

1. **Oscillator fit.** The 16 bands at the tune window's middle, (vdd − 0.05)/2, and the band
   nearest the channel; that band's frequency in 25 mV steps over 0.30 V … vdd − 0.35 V; the tune
   preset where the curve meets the channel; the tune line's capacitance there
   (`benches/loop_vco.sp`, runs `vco_bands_*`, `vco_tune_*`, `vco_cap`).
2. **The model bench, as a child.** `benches/model.tcl CORNER` starts in the sub-folder `model/`
   and runs beside the steps that follow: it measures the blocks and writes the model's parameter
   file `model/params.txt`. Its printed lines go to `model/model.out`, never among the loop's own
   figures. Under signoff it reads the corner's header and signoff's netlist as signoff wrote it
   (the loop rewrites its own `cells.spice`, so the bench hands the child a copy,
   `model/signoff_netlist.spice`); it always measures the corner's own devices. A failed child
   stops the loop bench, and a stopped loop bench ends the child.
3. **Warm-up.** About 29 ns with every block in transistors, the force holding the pump nodes at
   the preset and the DAC trim at its middle (run `warmup`). You get the in-loop oscillator's
   frequency and the tune it runs at, both over the last 10 ns before the release; the retimed
   edge's delay after fdiv_raw; the divider's count. The force holds only the pump nodes, through
   the switches' resistance, so the pump's net current moves the tune (at tt, 0.5634 V held at
   0.5125 V): the tune is read, never assumed. The fit scaled to that oscillator gives the
   channel's tune.
4. **Calibration.** The pump bench's calibration (`benches/lib/cycles.tcl`) at the channel's tune:
   Icp, the trim for 12 DAC codes a VCO period, the DAC step at that trim and the lock point,
   where a Φ = 0 cycle nets no charge (runs `cal`, `cal2`).
5. **Two chains side by side**, each in its own folder:
   - the settling chain (this folder): a 60 ns run with the oscillator and divider as their twin
     (`spice/behav/vcodiv.spice`, `fit.spice`) places the reference (`settle_pre`); then the
     settling run, 2 µs, the reference 100 ps earlier at its end and 0.4 µs of the response
     (`settle`);
   - the cycles chain (`cycles/`): placed warm-ups (`warmup_placed_K`), each with the reference
     placed from the warm-up before it (Φ_k read from the logic's own codes), the force on for
     30 ns. Each starts from the same operating point, vmid at the channel's tune, and steps vmid
     to its hold at 50 ps: the divider's latches settle at the operating point, and one at
     another vmid can start the divider a whole number of VCO periods apart (at tt, 16 periods
     for 4 mV), while from one operating point a new hold moves its edges by picoseconds; the
     filter's C1 keeps the operating point's voltage through the warm-up, so after the release
     the tune stays near where the oscillator ran. Each warm-up reads the tune it runs at and
     its oscillator against the channel over the last 5 ns before the release (the first
     reference cycle's charge lifts the tune by up to 0.15 V and decays through the force
     switches in some 4 ns at tt), and the pump's mean charge in the cycles under the force after
     15 ns. The next warm-up's lock point is this one's less the mean charge over Icp·Tvco; its
     hold, the tune where the oscillator runs at the channel less this one's offset of the tune
     from its hold, with the offset that the charge left (1.5 kΩ a mean current) taken out; its
     reference, this warm-up's own edges at that lock point. A warm-up whose own edges place its
     reference more than half a VCO period from the one it ran with (the first, whose operating
     point is not the first warm-up's) ran misplaced and runs again at the same hold. The first
     warm-up within ±100 ppm of the channel and within a quarter VCO period of its own placement
     starts the cycles run, which repeats it (its operating point, hold and reference) and goes
     on for ten reference cycles on transistors, the reference 100 ps earlier after five
     (`cycles`). After eight placed warm-ups the bench prints `placed_warmup_ppm` and stops.
6. **The model's step.** Once the child has ended, the event-driven model
   (`python3 model/run.py model/params.txt --step step_model.txt --step-ps=-100 --preset
   BAND,TRIM --channel N`, log `step_model.log`) runs in preset like the deck: the bench's band
   and trim, comparator code 16, LMS off, the tune started where the model's oscillator runs at
   the channel, the reference 100 ps earlier 2 µs on; the output's delay against the same run
   without the step.
7. **Figures.** From the settling run, the phase error over its last 1 µs and the step response
   (`step_loop.txt`) against the model's, both averaged over four reference cycles on a 1 ns
   grid; from the cycles run, the supply power, each divider period against its modulus and the
   charge change after the step against Icp × 100 ps, less the charge the logic's own codes
   predict.

| figure | row | what it is |
|---|---|---|
| `phase_error_ps` | locks | the twin's phase node over the settling run's last 1 µs: largest deviation from its mean |
| `step_error_pct` | model_match | the largest difference between the settling run's step response and the event-driven model's in preset, as a share of the step |
| `power_mw` | power | the supply's mean power over the ten cycles |
| `count_errors` | cycles_count | divider periods of the cycles run off the modulus set |
| `correction_ratio` | cycles_correction | the charge's change after the step, less the codes' prediction, over Icp × 100 ps |
| `placed_warmup_ppm` | | the cycles run's oscillator against the channel under the force (its placed warm-up's; within ±100 or the bench stops) |
| `placed_warmups` | | the placed warm-ups it took (at most eight) |
| `placed_warmup_charge_fc` | | the pump's mean charge a reference cycle in that warm-up |
| `placed_warmup_offset_ps` | | that warm-up's reference against the one its own edges place |
| `late_high_cycles` | | the settling run's last 1 µs: reference cycles on which the pump level's late sample read no divider edge at the DAC window's end (any Φ) |
| `late_misses` | | the lock detector's late misses over the same 1 µs (late on a cycle with steer 0); 0 in lock |

The bench prints diagnostic figures after these (the tunes it read and held, Icp, the DAC step,
the lock points, the model's step, the run's minutes). It exits non-zero when a run fails, a
measure is missing, the logic's preset outputs differ from the deck's, the child or the model's
step fails or the hold misses ±100 ppm.

By hand you can change the run with these variables (signoff ignores them):

| variable | default | what it does |
|---|---|---|
| `LOOP_TWINS` | none | swaps more blocks for their behavioural twins (spice/behav/) in every run, a list of names |
| `LOOP_TSTOP` | 2 µs | the settling run's length before the step (its last 1 µs is judged) |
| `LOOP_DIR` | `build/runs/loop/CORNER` | the run folder; the child's folder is its `model/`, the cycles chain's its `cycles/` |

## Crossing corners

`tclsh benches/crossings.tcl ?JOBS?` runs every deck of `benches/blocks/` (the divider's long
sequences left out) at four corners beyond the specification's three — slow and cold
(ss, 1.14 V, −40 °C, wcs), fast and hot at low supply (ff, 1.14 V, 105 °C, bcs), and the
passives against the transistors (ss with bcs, ff with wcs) — JOBS at a time (default 4), and
prints one table of every figure with a FAILED line for each deck that did not run. It runs
outside CI.

## Notes from the benches' sources

What each file's opening comment said before the file was cut to its title; read it beside the file.

### benches/divider.tcl

```
Usage: tclsh benches/divider.tcl ?CORNER? ?RUNDIR? ?RUNS?  (under signoff: its corner and folder;
RUNS, by hand only, names a subset of the runs below)

The divider clocked through vcobuf from a tank-like source, with the pll's loads (deck
benches/divider.sp), in two or three runs of one corner:
  f378  3.78 GHz, a fixed pseudo-random modulus sequence 21-29 (every modulus, both extreme jumps),
        P at the divider's pins 1.5 ns after fdiv_raw (the logic's latest, through kit buffers)
  f360  3.60 GHz, a short sequence: the retimer's margins at the band's low end; P 0.5 ns after
        fdiv_raw (the logic's earliest)
  f410  4.10 GHz, modulus 24 (the top band's search frequency at slow), slow only; P the latest
A probe retimer on a copy of the clock samples data pulses shaped like stage 2's mo, swept from
160 ps before to 100 ps after a sampling edge (about 3.4 ps a step): its window is where it
captures on the edge that follows with its usual clock-to-output delay (within 10 ps); both ends
are found by failure.
Figures: fails, rfails (wrong fdiv_raw and fdiv periods, every run), margin_prev_ps and
margin_next_ps (the data's distance to the earlier and to the capturing sampling edge),
hold_margin_ps and setup_margin_ps (to the window's ends; these four the least of 3.60 and
3.78 GHz), i_divider_ma, chain_delay_ps, the P timing, ckout (a coarse look: the ckout bench
judges it at a 1 ps step).
```

### benches/chain.tcl

```
Usage: tclsh benches/chain.tcl ?CORNER? ?RUNDIR? ?BAND VT MODULUS...?  (under signoff: its corner,
temperature and folder; BAND VT MODULUS..., by hand only, runs one band and tune through the
moduli given in one run, with no bank run and no search)

The oscillator, buffer, divider and clock output as pll instances them (vcodiv), the coil on the
tank, fed by the bias block (its other outputs into diodes like their blocks' inputs), the PFD
on fdiv (reference held low), 5 fF on fdiv_raw, 250 fF on ckout; both tune lines on one level;
the tank started by a 1 mA, 200 ps kick; the state machines' clock is fdiv_raw from 1 ns on, so
that the operating point sees no digital edge. Deck benches/chain.sp, 5 ps steps:
  bank  every band for 2 ns at vmid (vdd/2 - 25 mV), P at 24, in two runs side by side (bands
        0-7, 8-15), each after a 6 ns warm-up: each band's frequency over its last 1.4 ns
  runs  the logic's band search (doc/logic.md, Band search) on those frequencies for N 25.2,
        24.6173 and 24.0 gives each channel's trial bands and its band; its tune is vmid plus the
        frequency still missing over 215 MHz/V (the middle of the oscillator's Kvco row). One
        state machine on fdiv_raw rising sets a divider period's modulus (P at the logic's latest,
        1.45 ns, through kit buffers), another its band and tune 0.1 ns after fdiv_raw, so that
        each period runs at its own band and tune: three warm periods, each trial band at vmid
        for one period on its channel's nint, then each channel through 21 29 22 28 23 27 24 26 25:
        four runs side by side (trials, ch1 N 25.2, ch2 N 24.6173, ch3 N 24.0), three warm
        periods each.
A period's count is the tank's phase (rising zero crossings, the fraction after the last one
taken on the period before it) between successive fdiv_raw edges, as the state machines saw
them; the retimed period the same between the fdiv edges after them. A period the run
did not reach counts as wrong. The bench stops when a channel ran more than 1 % off its frequency
(the tune guess missed).
Figures: fails, rfails, periods, f_max_ghz, chan_off_pct, i_ref_ua (ib2 into the divider),
i_chain_ma (the chain's and the bias block's supply), both on N 25.2's run.
```

### benches/logic.tcl

```
  tclsh benches/logic.tcl [RUN_FOLDER]      (from the project's root)

The RTL bench (rtl/tb/run.tcl: lint, synthesis, its cycle and edge benches, the d_cosim
smoke deck) and the logic's loops closed around the phase-domain model, the logic
co-simulated through Verilator (model/logic_cases.py on the plan's block figures): lock from
reset at 24.6173, channel changes 24.0 -> 25.2 -> 24.0 after calibration through the commit write, each with its gain error within 3 % 50-60 us after the commit, a +20 %
and a -20 % DAC gain start, and a DAC gain beyond the trim's reach that must end in a
reported failure with no calibration or lock claimed. Prints every FAIL line and
  failures = N
Before them, the ports by which the logic drives the circuits: in the cells' netlist
($SIGNOFF_NETLIST, or build/netlist/ by hand) the DAC trim, the comparator's offset trim,
the PFD, the pump's steer and a DAC bit against the widths of rtl/pll_logic.sv's ports.
Exit status 1 when a part could not run (missing tool or file, crash, no count line); a
failing check is counted, not an error.
```

### benches/vco.tcl

```
The vco level on transistors, the coil (coil_pi) beside it on tp/tn, vta = vtb moved together.
You run it by hand as `tclsh benches/vco.tcl ?CORNER?` (folder build/runs/vco/CORNER), or as the
signoff command bench `vco`. One ngspice run a step, one thread. It prints:
  f_low_ghz, f_high_ghz      lowest frequency of band 15, highest of band 0, over vt 0.30 V .. vdd - 0.35 V
  overlap_steps              smallest [f_max(B+1) - f_min(B)] in that pair's band step (mean of the two ends)
  band_jitter, vt_jitter     band holding 3.692595 GHz nearest mid tune, and its tune voltage (25 mV curve)
  kvco_mhz_per_v             local gain (25 mV step) at vt_jitter
  kvco_min/max_mhz_per_v     local gains (25 mV steps) over the window 0.40-0.75 V that the band search leaves
  kvco_spread_pct            (max - min) / (max + min) over that window
  ct_pf                      tune-line capacitance a half, at the 25 mV point nearest vt_jitter
  step_settle_pct            frequency change 20 ns after a 10 mV tune step, in % of its DC change (same point)
  pushing_mhz_per_v          frequency against vdd (+-25 mV), same point
  startup_gmrp               worst small-signal start-up margin gm*Rp, bands 0, 5, 10, 15 at vt 0.30 V
  startup_gmrp_q8            the same with the coil at Q 8
  i_core_ma, swing_vpp_diff  tail current and differential swing, same point
and writes vco_table.txt (band, vt, f_ghz) into the run folder for the plots.
```

### benches/divider.sp

```
benches/divider.tcl fills in the marked fields and reads the written waveforms.
The VCO clock comes from a tank-like source through vcobuf, loaded as in the pll (spice/vcodiv.spice):
the divider's stage-1 units and retimer, ckout into the ADC tree, the wires. P comes from a
state machine clocked by fdiv_raw rising, @PDELAY@ s after it, through kit buffers (the logic's
outputs). A probe retimer on a copy of the same clock samples swept data pulses: its window.
```

### benches/vco_tune.sp

```
benches/vco.tcl fills the control block: one group a point (set the bits, the tune and the supply,
then a transient, or an operating point and an AC sweep for the start-up margin).
Tank load of the CML buffer (vcobuf) until it exists: Cwire_buf on each side, value from the bench.
```

### benches/model/isf.sp

```
Two equal oscillators (core, varactors, bank, coil, real buffer and its loads) side by side in
one transient: b gets small differential charge kicks, a runs clean; b's phase against a's
after each kick gives the ISF at the kick's phase. benches/model.tcl fills the kicks.
```

### benches/model/noise.sp

```
.noise at bias points: the oscillator with its tank held at points of its cycle (coil out,
its loss added by the bench). Each output is a held node's current as a voltage (H sources,
1 V per A). benches/model.tcl fills the control block.
```

### benches/model/noise_cp.sp

```
The pump's and DAC's noise: pump a with UP on, pump b with DN on, the DAC at code 32 with its
window open, each output held at the lock voltage; .noise of each current and of the net
charge a cycle (UP over 2.67 Tvco plus the reset, DN over the reset, the DAC over its window).
Run twice side by side: fed from ideal 50 uA references, and from the bias block as in the pll;
the difference in the net charge is the bias block's line.
```

### benches/model/edge_pfd.sp, edge_div.sp

```
The edges' noise: every signal node of a path (reference to the UP switch's gate; the
retimer's output pair through fdiv to the DN switch's gate) held at its voltage at the instant
each node crosses, from pfd.sp's and div.sp's waveforms; a node's noise current over its
slewing current, over its time to the crossing, gives its share of the edge's jitter.
```

### benches/model/cmp.sp

```
The comparator with its latch in reset and its inputs at the lock voltage: the balance input at
each trim code 0-31 (the trim step, least squares) and the preamp's output noise over its DC
gain (the input noise).
```

### benches/model/pump.sp

```
Pump level b (cp, six DAC bits, trim, window, split filter, comparator) with its real filter,
the UP and DN pulses and the DAC code; for a twin run benches/model.tcl puts twin a beside it
(benches/model/pump_a.spice at @TWIN@: the same pump level with the pulses alone), both in one
transient on the same time steps, so that the integration error of the pulses cancels. At code
32, a's charge less b's is the DAC's charge; every other code's follows from b's own net charge
against code 32's, run on b alone (a third of a twin run's time), since a's node, with no DAC to
cancel its UP, runs up and bends a's charge where b's, like the loop's, stays near its start.
The charge probes v.xa.vqa and v.xb.vqa count what reaches half A.
benches/model.tcl fills the control block: one group a charge (alter codes, pulses, tune, tran).
It runs each of the map's codes twice: with its own UP, for the map's bow, and with code 32's UP,
where b's change from code 32 is the DAC's alone on a smooth node curve, for the bits' pattern.
```

### benches/blocks/bias.sp

```
beta multiplier, start-up from pd falling (X1) and from vdd ramping (X2).
Loads: each ibK into a diode-connected NMOS (2u/0.26u, about 0.55 V, as the blocks end it), ibp0 from
a diode-connected PMOS to vdd. Figures: ib_ua at every output, ib_min_ua/ib_max_ua, ibp0_ua,
i_core_ma (bias vdd pin minus the 12 sourced outputs), i_pd_ua (vdd pin while pd = 1), startup_ok.
Design notes (failure: cause -> fix):
 ib 42 uA at tt with R = 11 um: the first estimate of uCox was high -> R = 9.8 um (I ~ 1/R^2).
```

### benches/blocks/ckout.sp

```
vcobuf carries the pll's loads (spice/vcodiv.spice): the divider (modulus 24) and 30 fF of wire a
side; tank amplitude 0.42 V a side (the oscillator's 1.7 V peak-to-peak differential).
Figures over cycles 44-68 (one divider period, after the duty loop has settled): duty_min_pct,
duty_max_pct, rise_ps and fall_ps (20-80 %, the slowest), i_ma (ckout vdd pin only), delay_ps (tank
crossing to ck at vdd/2).
Design notes (failure: cause -> fix):
 duty 44 % from a single AC-coupled inverter chain on ip: the CML output is not symmetric about its
   mean (55.6 % high) and a self-biased inverter has gain of only about 1.3 at 3.7 GHz -> resistor
   preamp (differential crossing) ahead of the self-biased inverter.
 cross-coupled inverters between the ip and in chains latched: the coupled nodes did not swing to
   the rails -> dropped.
 summing an ip path and an in path (transfer gate for the missing inversion) failed at slow: the
   transfer gate attenuates at mid-rail and the in path drifted off its trip point -> single path.
 edges 50 ps and dead chain at slow: taper too steep (fan-out 3.6 onto the driver) -> gentle taper
   1, 1.5, 2, 2.3, 2.6 and a 38u/84u driver.
 duty 45-47 % at slow: the chain's mean drifts by corner and each stage multiplies it -> a duty
   loop (ep low-passed, 100 kOhm and 150 fF, back into ap through 100 kOhm) beside the self-bias;
   M3an 17 um for the rise.
```

### benches/blocks/late.sp

```
The PFD and the pump level, the reference and the divider edge through the pump bench's kit
inverter chains, the filter forced to vmid; the divider edge starts 0.80 ns after the reference
and walks 10 ps a cycle later (72 cycles). Figures: late_th_ns, the divider offset (div0 after
ref0, as the pump bench's t_lock_ns) from which the pump level's late sample reads 1 (the middle
of the step where it first does); tw_ns, the window's width, and win_end_ns, its end after the
pump's ref rising (third cycle); late_clk_after_ref0_ns, the sample's clock edge; late_cells_ua,
the supply current of a copy of the sample's inverter, and2 and flip-flop on their own supply,
fed from the pump's win, up and dnb. About 6 minutes a corner.
```

### benches/blocks/pump_level.sp

```
cp + dac (6 bits, trim at unity) + dacwin + lf + cmp with the locked timing.
ref 150 MHz; per cycle n: UP from ref rise for Tw + phi[n]*Tvco (Tw 0.72 ns, Tvco 271 ps) plus
the PFD reset overlap (UP and DN both high for the last 150 ps); code = 32 + round(12 phi),
steer = (phi >= 0), both changed on the ref fall before. phi is a MASH 1-1-1 at N = 24.6173.
The pump and the DAC charge cancel in each cycle when the DAC gain is right, so the common mode
stays steady; its drift over 50 cycles is the charge imbalance. Prints the CM ripple and the DM.
```

### benches/blocks/vco_startup.sp

```
Small-signal, at the operating point (the vco bench runs the same in every band, at Q 10 and Q 8).
1 A differential AC into tp/tn: Y = 1/v(tp,tn) = G_tank + G_gds - G_neg + jB.
G_neg = (gm_n + gm_p)/2 of the cross-coupled pairs (from the op point); the margin is
G_neg / (Re Y + G_neg) at the zero of Im Y, worst case: lowest band (B = 15), vt = 0.30 V.
Tank load of the CML buffer until it exists: Cwire_buf 15 fF a side.
```

### benches/blocks/vcobuf.sp

```
Loads as in spice/vcodiv.spice: the divider (stage-1 units, retimer, its wires; modulus 24), ckout
into the ADC tree (250 fF), 30 fF of wire a side. Tank amplitude 0.42 V a side (the oscillator's
1.7 V peak-to-peak differential), 3.78 GHz (the band's top).
Figures: cin_ff and rin_kohm (large-signal, per side, at the tank amplitude amp: the load the tank
sees), cin_ss_ff and rin_ss_kohm (small signal at the crossing, per side), swing_v (single-ended, op), i_ma (vdd pin), delay_ps (tank crossing to output crossing).
Design notes (failure: cause -> fix):
 tail current 0.5 mA of 1.2 mA with the tank DC-coupled to the pair: tank common mode vdd/2 leaves
   the tail 40 mV -> AC coupling (cmim) and gate bias vb = 3/4 vdd from an rppd divider.
 swing 0.54 V at 0.6 V tank amplitude: tail node capacitance charges at the peaks -> accepted
   (every CML input takes a full CMOS pair); the 55 fF coupling cap keeps the gates below 1.4 V.
```

### rtl/tb/run.tcl

```
  tclsh rtl/tb/run.tcl [RUN_FOLDER]        (from the repository root; default build/runs/rtl)
Lints every module (Verilator -Wall), synthesises every module (Yosys read_slang + synth,
no latches) and maps pll_logic onto sg13g2_stdcell for its cell count, runs the Icarus
benches (tb_mash_pnc, the tb_edge sweep, the tb_logic scenarios) and the d_cosim smoke
deck (rtl/cosim/smoke.tcl), counts the PASS/FAIL lines, and ends with
  failures = N
  K passed, N failed
exit status 1 when N > 0. A tool that is missing, a build that fails, or a simulation that
ends without its "tb done" line counts as a failure. tb_mash_pnc (about 80 s) runs beside
the rest, one core each.
```

### rtl/cosim/smoke.sp

```
pll_logic_cosim in ngspice's d_cosim (Icarus, ivlng): do the outputs move, and do the preset's
band, trim and comparator code (+band=9 +trim=45 +cmp_trim=21) reach the output vector?
Plain ngspice, no kit. Run from the folder that holds pll_logic_cosim.vvp:
  iverilog -g2012 -o pll_logic_cosim.vvp rtl/cosim/pll_logic_cosim.sv rtl/*.sv
  ngspice -b smoke.sp          (.spiceinit there: set num_threads=1)
fdiv_raw: a 150.6 MHz pulse (a free-running divider near lock), ref: 150 MHz, rst_n
released at 20 ns. 2 us: about 300 fdiv cycles. The band must hold 9 from 2 ns on (the
outputs first move after the operating point and the co-simulation's 1 ns delay), and band,
trim and code read 9, 45 and 21 at the end.
```

### rtl/cosim/smoke.tcl

```
Compiles pll_logic_cosim (with every rtl/*.sv) for ivlng and runs rtl/cosim/smoke.sp in ngspice.
  tclsh rtl/cosim/smoke.tcl [RUN_FOLDER]     (default build/runs/rtl/smoke)
Prints "PASS cosim_smoke: ..." or "FAIL cosim_smoke: ..."; exit 1 on failure.
```
