# bombus-tone

bombus-tone is a 3.60–3.78 GHz fractional-N frequency synthesizer IP in IHP SG13G2 (1.2 V ± 5 %,
−40 to 105 °C) that you place as the sampling clock of a time-interleaved ADC. You give it a
150 MHz reference and a channel word N from 24.0 to 25.2; it runs a third-order MASH 1-1-1
(moduli 21 to 29) with a 4 MHz loop bandwidth and needs no off-chip filter. Its technique is
adaptive delta-sigma quantization-noise cancellation: a 6-bit current DAC, driven by the
modulator's accumulated error, removes the quantization charge of each pump pulse; the filter and
the varactor are split into two halves whose common mode tunes the oscillator and whose
differential mode drives a sign-LMS trim of the DAC gain.

```
 ref 150 MHz ──┬──► PFD ──up,dn──► split cascode pump ─┬─ outa ─► filter half A ─► vta ─┐
               │     ▲             6-bit DAC (sink) ───┘─ outb ─► filter half B ─► vtb ─┤ varactors A, B
               │     │ fdiv        ▲ c[5:0], steer, trim[6:0]          vta − vtb ─► comparator (ref↓)
               │  retimer (CML, VCO clock)                                               │
               │     ▲                                 LC core + 4-bit cmim bank ◄───────┘ coil (pi, Q 10)
               │  2/3 ×3 CML ─ 2/3 CMOS ◄── P[3:0]      │ tank
               │     │ fdiv_raw                      vcobuf ──► divider, retimer
               ▼     ▼                                  └──► ckout (CML→CMOS) ──► ADC clock tree
         logic (SystemVerilog): MASH 1-1-1 · noise-cancellation path (Φ, requantizer, steer, ref↓ crossing)
```

## Two commands

    make          # netlists, every bench and the model at tt, build/results.md, doc/img/
    make test     # own tests, signoff run on every configuration in signoff/, the pending list

Run `make` for the main job: it netlists the leaf cells, runs every bench and the model at tt,
writes the results table to build/results.md and redraws the plots. `make -j4` runs the benches
side by side; the loop bench is the longest (37.5 minutes at tt in the clean-clone CI run of
973ba07, 53.2 processor minutes with its model child), the model bench next (21.3 processor
minutes at tt), the pump DC bench a few seconds. Each bench writes into build/runs/, and its log
is build/runs/BENCH-tt.out.

Run `make test` for the tests, as CI does (`.ci/run`): the own tests (tests/run.tcl, whose
sub-tests show their lines as they come), then `signoff run` on each configuration with every
bench at tt, slow and fast and the mismatch samples, then the pending list. It prints the
sign-off and the pending list even when an own test fails, and exits non-zero when anything
failed. The drawn pump's sign-off runs beside the synthesizer's, its lines in
build/test/bombus_tone_pump.log, printed when it ends.

`make layout` draws the pump's block (cpdac: cp, the DAC array, its trim, the window and the steer
inverters) in Magic (layout/cpdac.tcl) and writes build/layout/cpdac.gds, where
layout/extblock.py gives the rppd resistors the EXTBlock layer that Magic leaves out, and the
leaves' .mag read back from it; `make test` draws it first.

Both need the machine's tools: ngspice 45 (with d_cosim and the IHP OSDI models), xschem, Icarus
Verilog, Verilator, Yosys with read_slang, g++, tclsh, Magic, Netgen, KLayout with its Python
module (`$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. `make` and the model need Python 3 with NumPy, SciPy and Matplotlib (`python3 -m pip
install -r model/requirements.txt`); `.ci/run` installs what the tests use and stops with a clear
error where a tool or the kit is missing.

## Results

Each figure below names the run that printed it. The runs, from the root: **vco** = `tclsh
benches/vco.tcl CORNER`, **divider** = `tclsh benches/divider.tcl CORNER`, **ckout** = `tclsh
benches/lib/run_deck.tcl benches/blocks/ckout.sp CORNER`, **pump** = `tclsh benches/pump.tcl
CORNER`, **steer** = `tclsh benches/steer.tcl CORNER`, **model** = `tclsh benches/model.tcl
CORNER`, **loop** = `tclsh benches/loop.tcl CORNER`, **logic** = `tclsh benches/logic.tcl`,
**rtl** = `tclsh rtl/tb/run.tcl` (doc/benches.md tells you what each does and prints). A revision
in the run column says where a run was made by hand; "CI b8e8fdb" is the clean-clone `.ci/run`
of b8e8fdb, this revision's circuits, model and logic (the commits after it split the chain
bench's runs and change documents). CI's `signoff run` repeats every bench at every corner and on the mismatch
samples.

**Where the design stands.** The oscillator, divider, clock path, pump, DAC, logic and model
of the earlier reviews are built. This revision reads the loop's rows as the specification
defines them (design review, DR42–DR51) and repairs what those readings exposed:

- the lock time is the output phase against the ideal N·fref phase less its settled mean (taken
  60 µs past the LMS's start), worst of the nine loop channels: 14.52 / 13.11 / 11.99 µs at tt /
  slow / fast. The LMS's fast gear starts with a coarse step until its first turn, the reset trim
  is 52, and the slow gear starts at the mean of four counted turning points (doc/logic.md);
- the model bench takes Icp from the pump calibration that the pump and loop benches run
  (benches/lib/cycles.tcl) at its own lock tune: 344.2 / 312.3 / 385.3 µA, where the twin pump
  with UP alone had read 10 % high. With it and the pump reference that tracks 1/rppd, the
  bandwidth is 3.41–4.32 MHz and the phase margin 59.5–61.8° over the corners and channels, each
  5 % inside its row;
- the DAC's code map is measured at the tune window's bottom and top as well as its middle, and
  the jitter and fractional-spur rows include each corner's lowest-landing channel: jitter
  878–981 fs (the jitter channel alone 617–755 fs) and frac_spur −52.4 to −55.4 dBc;
- an icp write after calibration restarts the LMS's fast gear (RTL bench, icp_residual);
- the slow-gear fault is caught by the logic bench's own check of the trim, the loop bench's
  model child runs the model bench's linear part alone, the model bench runs its maps' codes on
  one pump instead of a twin pair (20 processor minutes a run where 27–31 were), and every bench
  prints its processor minutes (doc/benches.md, "Processor minutes");
- the divider's six references each join a half from the beta multiplier and a half from the
  pump reference, so that they hold 40–62 µA over the corners and four crossings where the beta
  multiplier alone gives 31–76 µA; fed by the bias block, the divider chain counts every
  modulus at the channels and the band search's trials with slow transistors at −40 °C and
  1.14 V (chain bench, rows chain_counts and chain_counts_retimed; doc/crossings.md);
- the split pump with its DAC cells is drawn in Magic, DRC clean and LVS matched, but fails in
  the loop: simulated from its extraction, its halves net different charges for the same pulse
  and code ("The drawn pump", below).

What still misses stands in signoff/pending with its best figure and its attempts: the ten
cycles' correction at slow (−0.878), the fractional spur on five of the eight mismatch samples, the net charge's bow at the
bottom of the tune window, the pump level's and the clock output's supply current, the
divider's current at fast, the clock output's duty at slow, the logic's flow, the drawn pump in
the loop, the blocks and the loop's bandwidth at the crossings (doc/crossings.md), and CI's time.

| what | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| lowest / highest frequency of the bank (GHz) | 3.4134 / 4.0197 | 3.4264 / 4.1162 | 3.3979 / 3.9243 | ≤ 3.60 / ≥ 3.78 | vco (CI b8e8fdb) |
| smallest band overlap (band steps) | 2.417 | 1.830 | 3.135 | ≥ 1.0 (plan ≥ 1.5 at slow) | vco, as above |
| local Kvco over 0.40–0.75 V, 25 mV steps (MHz/V) | 201.9–235.4 | 190.2–245.3 | 181.5–226.8 | 180–250 | vco, as above |
| its spread over the window (%) | 7.66 | 12.66 | 11.10 | ≤ 15 | vco, as above |
| start-up gm·Rp, worst band, Q 10 / Q 8 | 3.02 / 2.64 | 2.14 / 1.86 | 3.77 / 3.31 | ≥ 2 / ≥ 1.5 | vco, as above |
| f 20 ns after a 10 mV step, of its DC value (%) | 100.27 | 99.87 | 98.23 | 97–103 | vco, as above |
| supply pushing (MHz/V); core current (mA) | −377; 3.19 | −457; 2.89 | −331; 3.44 | measured; budget 3.5 | vco, as above |
| divider: wrong fdiv_raw / fdiv periods | 0 / 0 | 0 / 0 (at 4.1 GHz, modulus 24 only; moduli with p0 set miscount there) | 0 / 0 | 0 | divider (CI b8e8fdb); 4.1 GHz on the bias block: chain by hand |
| divider chain on the bias block: wrong fdiv_raw / fdiv periods over the band search's trials at vmid and N 25.2, 24.6173, 24.0 through moduli 21–29 | 0 / 0 | 0 / 0 at −40 °C; 0 / 0 at 105 °C | 0 / 0 | 0 | chain (see below) |
| retimer: margin to the swept window's hold / setup end (ps) | 62.7 / 133.5 | 55.3 / 66.9 | 48.7 / 169.3 | ≥ 30 | divider, as above |
| divider + retimer current; vcobuf current (mA) | 3.83; 1.21 | 3.41; 1.06 | **4.12**; 1.30 | ≤ 4.0; ≤ 1.5 | divider, as above |
| ckout duty over a divider period (%), 20–80 % rise / fall (ps) into 250 fF | 51.7–52.1, 24.0 / 24.7 | **46.0**–51.1, 34.3 / 34.7 | 50.9–51.0, 17.5 / 18.3 | 47–53, ≤ 35 | ckout (CI b8e8fdb) |
| ckout current, tree included (mA) | 4.013 | 3.341 | 4.486 | budget 4.0 at tt | ckout, as above |
| pump: Icp from its calibration (µA) | 351.0 | 310.6 | 381.9 | plan 400 | pump (CI b8e8fdb) |
| pump current at icp codes 0 and 7, of the reset code 4's; smallest and largest step (%) | 0.827, 1.124; 4.07–4.39 | 0.831, 1.120; 3.93–4.32 | 0.825, 1.126; 4.16–4.43 | step ≥ 3 (pump_icp_step) | pump_dc (CI b8e8fdb) |
| net charge against Φ in 0.25 steps, off a line (% of 48 codes) | | 0.49 at 0.75 V | 1.11 at 0.40 V | design review DR39 | pump (CI b8e8fdb) |
| UP/DN at DC, largest mismatch over the window (%) | 1.25 | 1.41 | 0.94 | ≤ 5 | pump_dc (CI b8e8fdb) |
| charge after a steer change (fC); the DAC's step at its MSB (units) | 0.298; 1.029 | 0.265; 0.960 | 0.326; 1.076 | ≤ 1; 0.5–1.5 | steer (CI b8e8fdb) |
| net charge's bow over Φ = −2, 0, +2 at vt 0.40 V (%) | **3.14** | **3.55** | **2.68** | ≤ 1 | pump (CI b8e8fdb) |
| reference spur (dBc) | −57.92 | −59.68 | −57.11 | ≤ −40 | pump (CI b8e8fdb) |
| DAC window Tw (ns) | 1.11 | 1.22 | 0.98 | ≈ 1.0, ±15 % | a dacwin deck by hand (95a4f1e) |
| pump level's supply current, comparator, trim and late sample with it (mA) | 1.565 | 1.352 | 1.821 | cp + DAC + window: budget 1.5 | pump (CI b8e8fdb) |
| jitter after calibration, worst of the channel list with the lowest-landing channel (fs rms; model estimate) | 980.8 (24.0) | 877.6 (25.18) | 930.8 (25.02) | ≤ 1500 | model (CI b8e8fdb) |
| the jitter channel 24.6173 alone (fs rms) | 616.7 | 754.7 | 671.6 | | model, as above |
| the lowest-landing channel's lines: pump, DAC noise, bias, DAC charge against code (fs) | 335, 268, 172, 737 | 413, 298, 214, 548 | 270, 253, 297, 707 | pump and DAC together ≤ 600 (goal) | model, as above |
| largest fractional spur from 2.9 MHz over the channel list (dBc; model estimate) | −52.36 | −55.40 | −54.59 | ≤ −45 | model, as above |
| −3 dB bandwidth over the nine loop channels (MHz; model estimate) | 3.41–3.85 | 3.47–4.32 | 3.44–3.90 | 3.0–5.0 | model, as above |
| phase margin over the nine loop channels (°; model estimate) | 59.9–60.3 | 60.3–61.8 | 59.5–59.5 | ≥ 50 | model, as above |
| calibration residual 50–60 µs after ±20 % (%; model estimate) | 1.82 | 2.93 | 1.00 | ≤ 3 | model, as above |
| lock time from reset, output phase within 20 ps of its settled mean, worst of the nine loop channels (µs; model estimate) | 14.52 | 13.11 | 11.99 | ≤ 20 | model, as above |
| the 8 mismatch samples at tt: jitter (fs); fractional spur (dBc); reference spur (dBc) | 641.0–1117.5; −56.27 to **−41.05** (5 above −45); −60.00 to −57.06 | | | ≤ 1500; ≤ −45; ≤ −40 | model, pump (CI b8e8fdb) |
| logic: RTL bench; logic bench failures | 260 passed, 0 failed; 0 | | | 0 | rtl and logic (CI b8e8fdb, the own tests and the logic bench) |

The model's figures are estimates from device noise and the blocks' measured figures, with the
reference taken as a clean 150 MHz square wave with a −155 dBc/Hz floor (an assumption).

The divider chain's row is the chain bench (doc/benches.md): the oscillator, buffer, divider
and clock output as the analog top instances them, fed by the bias block, at the band search's
trials at vmid and at each channel's band and tune through every modulus; CI's sign-off runs
it at slow with the die at −40 °C alone (the rows chain_counts and chain_counts_retimed). The
figures are `tclsh benches/chain.tcl CORNER` by hand on b8e8fdb's circuits (at −40 °C `tclsh
benches/chain.tcl slow_cold`), and at −40 °C CI's run of b8e8fdb read the same. At slow, band 0 at 0.75 V (4.09 GHz,
beyond the range), moduli 21, 25 and 29 count one short and 24 right (`tclsh benches/chain.tcl
slow DIR 0 0.75 21 29 21 29 24 25 24 25` by hand on b8e8fdb's circuits): a band search trial that
high would only read higher still.

### The loop

The loop bench (`tclsh benches/loop.tcl CORNER`) fits, then runs:

1. its own oscillator runs (the 16 bands at the tune window's middle, the band nearest the
   channel in 25 mV steps over 0.30 V … vdd − 0.35 V, the tune line's capacitance at the preset);
2. a 28 ns warm-up with every block in transistors, the tune held at the preset and the DAC trim
   at its middle: the in-loop oscillator's frequency, the retimed edge's delay after fdiv_raw, the
   divider's count; then the pump bench's calibration at the tune where that oscillator runs at
   the channel (the pump level with the real filter and the measured tune-line capacitance: Icp
   from one VCO period more of UP, the trim for 12 DAC codes a VCO period in two steps, the DAC
   step at that trim, and the lock point, where a Φ = 0 cycle nets no charge;
   benches/lib/cycles.tcl); beside them, the model bench as a child in the run's model/ folder;
3. two chains side by side, each in its own folder:
   - the settling run, 2 µs: the oscillator and divider as their twin (spice/behav/vcodiv.spice,
     the tune curve scaled to the warm-up's frequency), every other block in transistors; phase
     error over the last 1 µs from the twin's phase node; then the reference 100 ps earlier and
     0.4 µs of the response, against the event-driven model's step on the child's parameters,
     with the logic in preset like the deck (`model/run.py --step --preset BAND,TRIM`), both
     averaged over four reference cycles;
   - the cycles run: every block in transistors, placed by warm-ups that all start from one
     operating point at the channel's tune and step to their hold; each reads its tune,
     frequency and mean charge over the force's last 5 ns and sets the next one's hold, lock
     point and reference, until one runs within ±100 ppm of the channel (the bench stops past
     eight); then ten reference cycles after a 30 ns force, stepped 100 ps earlier after five:
     power, the divider's counts, the charge's correction.

In every run the logic is co-simulated in its preset mode (band, trim, comparator code, loop
closed, noise cancellation on); 16 short pulses on its fdiv clock after the reset fill the fdiv
domain's reset, channel word and modulator pipeline before the divider's first edge. The deck
drives band, trim and the pump current code (the reset code 4) to the analog blocks from its own
sources, because the co-simulation's outputs first move after the operating point; the bench
reads the logic's outputs for them at the end of each run and stops if they differ.

| figure | tt | slow | fast | limit | row |
|---|---|---|---|---|---|
| settling run: largest phase error, last 1 µs (ps) | 5.718 | 16.930 | 8.582 | ≤ 20 | locks, locks_typical |
| settling run: rms phase error, last 1 µs (ps) | 2.492 | 6.814 | 3.895 |  |  |
| 100 ps step: largest difference from the event-driven model's step, share of the step (%) | 4.18 | 5.47 | 18.81 | ≤ 20 | model_match |
| 100 ps step: peak of the transistor loop's response; of the model's | 1.151; 1.158 | 1.147; 1.138 | 1.276; 1.184 |  |  |
| ten cycles: supply power (mW) | 17.787 | 15.126 | 20.373 | ≤ 90 at tt (stretch 60) | power |
| ten cycles: divider periods off the modulus set | 0 | 0 | 0 | 0 | cycles_count |
| ten cycles: charge change after the 100 ps step, over Icp × 100 ps | 0.867 | **−0.878** | 0.934 | 0.5–2.0 | cycles_correction (pending) |
| placed warm-up: oscillator off the channel under the force (ppm); warm-ups taken | +23, 2 | +14, 5 | +13, 2 | ±100; at most 8 |  |
| lock point: settling run, calibration, cycles run (VCO periods after the reference, less Φ) | 2.6201, 2.8206, 2.8179 | 2.6024, 2.8040, 3.0801 | 2.7368, 2.8594, 2.8029 |  |  |
| Icp (µA); DAC step at the trim (fC), from the pump calibration at the lock tune | 349.26, 7.8890 | 306.67, 6.8853 | 384.10, 8.6878 | Icp·Tvco/12 |  |
| band; trim | 7, 47 | 9, 44 | 6, 52 |  |  |
| tune: channel, settled, held in the cycles run (V) | 0.5609, 0.5610, 0.5587 | 0.6805, 0.6809, 0.6288 | 0.6379, 0.6379, 0.6412 | 0.30 … vdd − 0.35 |  |
| DM at lock, vta − vtb (mV) | 0.553 | 2.671 | −1.497 | near 0 at the pump's unity trim |  |
| fdiv after fdiv_raw (VCO periods); P's latest move after fdiv_raw (ns) | 11.171, 0.582 | 10.380, 0.603 | 11.771, 0.570 | 0.47–1.54 (divider bench) |  |
| simulation time (minutes); processor minutes, the model child's with them | 51.9; 74.24 | 69.0; 87.62 | 53.2; 76.67 | ci_bench_time |  |
| settling run, last 1 µs: cycles the late sample read late (any Φ); the lock detector's late misses | 18 of 150; 0 | 18; 0 | 32; 0 |  | none in lock (design review, DR30) |

Run: the clean-clone CI run of b8e8fdb, signoff's loop bench at tt, slow and fast beside the
other benches. model_match at fast holds with 1.2 points to spare: the transistor loop still
rises faster than the model on the loop's own linear-part parameters and peaks higher (1.276
against 1.184; doc/failures.md, loop bench). One loop row misses and stands in signoff/pending
with its analysis and attempts:

- cycles_correction at slow: the placed warm-ups land within ±100 ppm, but at slow the tune under
  the force sits 40–52 mV above its hold, and their lock point (3.080 VCO periods) lies far from
  the free settling run's (2.602), so the ten cycles do not start in lock. Dropping the early
  reference edge and placing on the force's measured current were tried; neither was kept.

![tuning curves](doc/img/tuning.png) ![lock transient](doc/img/lock.png)

The tuning curves are the vco bench's measured points at tt (by hand at 0f03aad; the oscillator
has not changed since); the lock transient is the loop bench's settling run at tt, its 100 ps
reference step at 2 µs (`signoff sim signoff/bombus_tone.toml loop --corner tt,slow,fast` on
8323671); both drawn by model/plots.py.

### The drawn pump

The pump's block, cpdac, is drawn in Magic by one Tcl script, layout/cpdac.tcl, which sources
one part a leaf (layout/parts/) and places and wires them with straight Metal3 and Metal4
segments; `make layout` runs it. `signoff run signoff/bombus_tone_pump.toml` judges it as an
analog block: DRC in the kit's KLayout deck, LVS against xschem/cpdac.sch (1540 devices, 31
ports), capacitance extraction, and the planted slip dac_outa_via_missing (the DAC unit's
steer-to-A switch left off its outa track), which LVS catches.

![drawn pump](doc/img/cpdac_layout.png)

| leaf | what is drawn | size (µm) |
|---|---|---|
| cp | the source and sink mirrors' 43 units each about their masters in common centroid over two rows, dummies at the row ends, A and B mirrored about one axis, the kit gates as subcells, the three MIMs and the rppd gate filters | 218.5 × 182.3 |
| dac_array | 63 units of dac_bit (13.7 × 20.4) on an 8 × 8 grid, bit 5 on a checkerboard and bits 4 to 1 each symmetric about the centre, bit 0 in the centre pair, a ring of dummy sinks, a ptap guard ring; outa collected to the east and outb to the west on Metal2 trunks | 141.2 × 217.8 |
| dac_trim | the 169 trim copies in a 13 × 13 block, point-symmetric, inside the 133 units of the input diode, dummy rows and columns; the PMOS mirror in one row about its centroid; the rppd filter in its ring; the MOS decaps on gf, vbn and vcas in ptap rings, the vbn decap's 40 µm channels with a ptap strip over every second device, so that every part of its diffusion lies within 20 µm of a substrate tie (LU.b) | 250.0 × 109.7 |
| dacwin | the window's mirror in one row of ten fingers about its centroid, the kit gates, its timing MIM | 18.2 × 11.3 |
| cpdac | cp west, the DAC array east (the filter side), dac_trim over cp, the window and the steer inverters above the array | 422.2 × 318.9, 134 660 µm² (cpdac.area_um2) |

Run: `signoff run signoff/bombus_tone_pump.toml` by hand on 860dfa6 and in the clean-clone CI
run of 0ffce3c (DRC, LVS, extraction and the fault passed, SIGNOFF OPEN on ref_spur_drawn); its
DRC, LVS and extraction (`--only drc,lvs,pex`) by hand on 33e6fe1, all three passed. The kit's
deck flags under LU.b only a diffusion with no part within 20 µm of a tie; read part by part
(the kit's N+Activ in PWell less its ptaps grown by 20 µm, KLayout by hand on 33e6fe1's
build/layout/cpdac.gds), no part of cpdac lies beyond 20 µm of a tie, and none of dac_trim's
vbn decap beyond 10.8 µm. Its
extraction (`signoff extract signoff/bombus_tone_pump.toml cpdac` by hand on 860dfa6, the
capacitors of build/extracted/cpdac.spice summed by net pair) puts 355 fF of wiring on outa and
336 fF on outb, of which 56 fF lies between them and 102 / 93 fF to vss.

The drawn pump fails in the loop. Simulated from its extraction in the pump level (the leaves
cp, dac_bit, dac_trim and dacwin with their extracted capacitance, the rest of the pump level as
the schematic has it), its two halves net different charges for the same UP pulse and DAC code
at tt, slow and fast: a cycle steered to half A nets less than one steered to half B, where the
schematic with its wire loads nets the same on both. The sign-LMS takes that difference for a
DAC gain error, so with the drawn pump the calibration settles outside the specification's 3 %,
and the lock time, the jitter and the fractional spur fail with it. Where the halves part shows
in the block's extraction (`signoff extract signoff/bombus_tone_pump.toml cpdac` by hand on the
revision of the divider chain bench, capacitors summed by net pair): dac_bit's steer line sa runs
beside the units' cascode gate vcas and sb beside the window win, 193 fF between sa and vcas
against 6 fF between sb and vcas, and 192 fF between sb and win against 16 fF between sa and win,
so every steer change kicks the cascode gates one way or the other; and cp's routing puts its
nodes unevenly on the halves (ncd 23 / 5 fF to outa / outb, xd 21 / 40 fF). The rows above
still simulate the schematic
(signoff/bombus_tone.toml lists the leaves with their wire loads), and the pump bench on the
drawn block (ref_spur_drawn) is not built (signoff/pending, pump_layout).

## Sign-off

The project needs the `signoff` tool (installed on the machine image, not in this repository).
From the root, `signoff run signoff/bombus_tone.toml` judges the synthesizer and
`signoff run signoff/bombus_tone_pump.toml` the drawn pump. **Only a last line of SIGNOFF PASS is
signed off.** Their limits are the specification's, locked in signoff/bombus_tone.limits.toml and
signoff/bombus_tone_pump.limits.toml (equal copies of the specification owner's). Everything not
met yet stands in signoff/pending with its reason, and `make test` prints that list.

The clean-clone `.ci/run` of 973ba07 with an empty HOME took 90.4 minutes on the 8-core machine
with nothing else running: 84 s of own tests and 5317 s for `signoff run signoff/bombus_tone.toml`
(its rows 4371 s, the nine planted faults 945 s, all caught), with `signoff run
signoff/bombus_tone_pump.toml` (53 s: DRC, LVS, extraction and its planted layout slip, all
passed) beside it. Both ended SIGNOFF OPEN: 43 of the 53 rows are met, and every one that misses
is on the pending list: the ten cycles' correction at slow, the fractional spur on five of the
eight mismatch samples (−56.27 to −41.05 dBc), the logic's flow (five rows), the divider's
current at fast, the clock output's duty at slow and the net charge's bow (2.68–3.55 %); the
drawn pump's ref_spur_drawn is not built. The run is over the hour that the issue asks for: the
rows alone kept the eight cores busy (572 processor minutes in 73 minutes, doc/benches.md,
"Processor minutes"), so no order of its runs brings it under an hour (signoff/pending,
ci_bench_time).

## Tree

| where | what |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each, with the reason for each size beside the device; `cpdac.sch`, the drawn pump's schematic of leaves (through the `cpdac_LEAF` symbols, so its netlist holds them as `cpdac_cp` and so on beside the benches' leaves) |
| `spice/` | hand-SPICE levels: `vco`, `divider`, `vcodiv` (oscillator, buffer, divider, clock output), `lf`, `pump`, `pll`, and the coil model `coil_pi` |
| `spice/behav/` | behavioural twins of the blocks (same ports): the reference for the model; `vcodiv` is the loop bench's fitted oscillator and divider |
| `rtl/` | SystemVerilog, one module a file: `pll_logic` (top), `regs`, `seq`, `band_search`, `band_count`, `chan_sync`, `cmp_cal`, `lms`, `lock_det`, `mash111`, `pnc`, `sync2` (doc/logic.md); `rtl/tb/` the RTL bench; `rtl/cosim/` the d_cosim wrapper |
| `benches/` | ngspice decks and their Tcl drivers: `vco`, `divider`, `chain`, `pump`, `steer`, `model`, `loop`, `logic`, `crossings` (doc/benches.md); `benches/lib/` the shared plumbing (`bench.tcl`) and the pump level's cycle tools and calibration (`cycles.tcl`); `benches/model/` the model bench's decks; `benches/blocks/` one deck a block |
| `model/` | the phase-domain model, NumPy and SciPy (doc/model.md), and the plots |
| `layout/` | the drawn pump: `cpdac.tcl`, the Magic script that draws, places and wires it, its parts a leaf (`parts/cp.tcl`, `dac.tcl`, `trim.tcl`, `win.tcl`), the EXTBlock step (`extblock.py`) and the layout plot (`plot.py`), both through KLayout's Python |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `tests/` | own tests (`tests/run.tcl`, `tests/model_loop.tcl`), planted faults (`tests/faults/`), inputs (`tests/cases/`) |
| `doc/` | interfaces between the blocks (`interfaces.md`), the benches (`benches.md`), the logic (`logic.md`), the model (`model.md`), the twins (`twins.md`), the review table (`design_review.rst`), design failures (`failures.md`), the crossing corners (`crossings.md`), the plots (`img/`) |
