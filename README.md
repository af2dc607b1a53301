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
side by side; the loop bench is the longest (34.8 minutes at tt by hand on the circuits of 79bc8b8 beside other
runs, 46.0 in its clean-clone CI run), the pump bench next (9 minutes by hand on 36505e6), the
pump DC bench a few seconds. Each bench writes into build/runs/, and its log is build/runs/BENCH-tt.out.

Run `make test` for the tests, as CI does (`.ci/run`): the own tests (tests/run.tcl, whose
sub-tests show their lines as they come), then `signoff run` on each configuration with every
bench at tt, slow and fast and the mismatch samples, then the pending list. It prints the
sign-off and the pending list even when an own test fails, and exits non-zero when anything
failed.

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
in the run column says where a run was made by hand; "CI 79bc8b8" is the clean-clone `.ci/run`
of 79bc8b8, this revision (below), and "CI 5745207" and "CI 675b401" the ones before it. 79bc8b8
holds this revision's pump level (with the lock detector's late sample), benches and logic,
5745207 its pump, DAC, model bench and model, 0f03aad its other circuits, 95a4f1e the window and
filter, e2d5931 the divider and clock path, which have not changed since. CI's `signoff run`
repeats every bench at every corner and on the mismatch samples.

**Where the design stands.** The oscillator, divider, clock path, logic and model of the
first two reviews are built and hold their rows at tt, slow and fast. This revision repairs
what the review of the second loop found in the pump, the DAC, the logic and the model:

- the DAC's sink sits under a cascode held at vcas (a replica in dac_trim), with its steer and
  dump switches above it, and its window is 1.1 ns; its units are four times larger in gate area
  (24u/4u) with a 1u/0.5u cascode, so they match within 0.77 % a unit at tt (2.97 % before);
- the pump's mirrors are replica-cascoded (43:5), their gates filtered (rppd and MOS
  capacitance, 0.1–0.2 MHz), and its cascodes are shared-drain fingers: UP and DN balance within
  1.6 % at every corner (6.0 % at slow before) and the bias block's noise line falls by half;
- the model bench feeds the pump and DAC from the bias block, measures every input of the jitter
  itself but the reference floor and the comparator's offset sigma, runs the sequencer's offset
  trim on draws for the comparator's residual, and reads each code's DAC charge from the pump's
  own net charge, where it read it against a twin pump with UP alone, whose node runs up and bent
  the map (the model's bow 7–13 fC before, 1.2–2.5 fC now);
- with all of it, the model's jitter falls from 2.8–3.2 ps to 0.66–0.87 ps and its fractional
  spur from −40…−43 to −55…−57 dBc, the calibration settles within 1.8–2.7 % and the bandwidth
  sits 5 % inside its row at every corner: all met at tt, slow and fast;
- the lock time follows the trim's lock-point move through the closed loop and is the worst of
  the nine loop channels: 9.5–10.0 µs at every corner (39.2 µs at slow before);
- every channel change re-enters the calibration's fast gear, the lock detector no longer reads
  a slipping loop as locked, and the band search gives up when the divider's clock is dead.
- the lock detector no longer reads a loop held 0.5 ns late as locked either: a kit flip-flop on
  the pump level samples, at the DAC window's end, whether the divider edge has come, and the
  logic counts a miss when it has not on a cycle with Φ < 0 (doc/logic.md, lock detector; its
  margins need a gain within about 1.16× of unity before calibration at fast).
- the pump's current follows the logic's icp code: cp switches 2, 4 and 8 of its 43 mirror units
  on icp[2:0] (0.82× to 1.13× in steps of 4.1–4.5 %, the row pump_icp_step), and the reset code 4
  keeps the bandwidth 5 % inside its row at every corner;
- dac_trim's copies are long and narrow (0.5u/8u), its PMOS mirror at l=4u and its filter at 65 k,
  and the pump's vcp diode is 1.4u/0.8u: the pump's and DAC's noise lines together fall from
  557 / 639 / 573 fs to 408 / 511 / 399 fs at tt / slow / fast (goal 600);
- the model bench takes the DAC bits' pattern from the codes run at code 32's UP (its free bits
  had taken the own-UP map's turn, bit 0 6.4 % light on the nominal design), and the model
  passes each trim step through the DAC bias's measured lag (design review, DR40).

What still misses stands in signoff/pending with its best figure and its attempts: the
fractional spur on one of the eight mismatch samples (the DAC units' own spread), the net
charge's bow at the bottom of the tune window, the pump level's and the clock output's supply
current, the divider's current at fast, the clock output's duty at slow, and the logic's flow. Every loop row, the correction ratio with them, now holds.

| what | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| lowest / highest frequency of the bank (GHz) | 3.4134 / 4.0197 | 3.4264 / 4.1162 | 3.3979 / 3.9243 | ≤ 3.60 / ≥ 3.78 | vco (CI 675b401) |
| smallest band overlap (band steps) | 2.417 | 1.830 | 3.135 | ≥ 1.0 (plan ≥ 1.5 at slow) | vco, as above |
| local Kvco over 0.40–0.75 V, 25 mV steps (MHz/V) | 201.9–235.4 | 190.2–245.3 | 181.5–226.8 | 180–250 | vco, as above |
| its spread over the window (%) | 7.66 | 12.66 | 11.10 | ≤ 15 | vco, as above |
| start-up gm·Rp, worst band, Q 10 / Q 8 | 3.02 / 2.64 | 2.14 / 1.86 | 3.77 / 3.31 | ≥ 2 / ≥ 1.5 | vco, as above |
| f 20 ns after a 10 mV step, of its DC value (%) | 100.27 | 99.87 | 98.23 | 97–103 | vco, as above |
| supply pushing (MHz/V); core current (mA) | −377; 3.19 | −457; 2.89 | −331; 3.44 | measured; budget 3.5 | vco, as above |
| divider: wrong fdiv_raw / fdiv periods | 0 / 0 | 0 / 0 (4.1 GHz too) | 0 / 0 | 0 | divider (CI 675b401) |
| retimer: margin to the swept window's hold / setup end (ps) | 62.7 / 133.5 | 55.3 / 66.9 | 48.7 / 169.3 | ≥ 30 | divider (CI 675b401) |
| divider + retimer current; vcobuf current (mA) | 3.83; 1.21 | 3.41; 1.06 | 4.12; 1.30 | ≤ 4.0; ≤ 1.5 | divider (CI 675b401) |
| ckout duty over a divider period (%), 20–80 % rise / fall (ps) into 250 fF | 51.7–52.1, 24.0 / 24.7 | 46.0–51.1, 34.3 / 34.7 | 50.9–51.0, 17.5 / 18.3 | 47–53, ≤ 35 | ckout (CI 675b401) |
| ckout current, tree included (mA) | 4.013 | 3.341 | 4.486 | budget 4.0 at tt | ckout, as above |
| pump: Icp from its calibration (µA) | 336.9 | 348.6 | 320.9 | plan 400 | pump (CI 79bc8b8) |
| pump current at icp codes 0 and 7, of the reset code 4's; smallest and largest step (%) | 0.825, 1.127; 4.18–4.44 | 0.827, 1.124; 4.10–4.39 | 0.824, 1.128; 4.22–4.45 | step ≥ 3 (pump_icp_step) | pump_dc (CI 79bc8b8) |
| net charge against Φ in 0.25 steps, off a line (% of 48 codes) | | 0.74 at 0.75 V | 0.94 at 0.40 V | design review DR39 | pump (CI 79bc8b8) |
| UP/DN at DC, largest mismatch over the window (%) | 1.36 | 1.61 | 1.20 | ≤ 5 | pump_dc (CI 79bc8b8) |
| charge after a steer change (fC) | 0.159 | 0.208 | 0.151 | ≤ 1 | steer (CI 79bc8b8) |
| net charge's bow over Φ = −2, 0, +2 at vt 0.40 V (%) | 3.63 | 3.85 | 3.18 | ≤ 1 | pump (CI 79bc8b8) |
| reference spur (dBc) | −61.55 | −61.11 | −62.47 | ≤ −40 | pump (CI 79bc8b8) |
| DAC window Tw (ns) | 1.11 | 1.22 | 0.98 | ≈ 1.0, ±15 % | a dacwin deck by hand (95a4f1e) |
| pump level's supply current, comparator, trim and late sample with it (mA) | 1.593 | 1.487 | 1.726 | cp + DAC + window: budget 1.5 | pump (CI 79bc8b8) |
| jitter, jitter channel, after calibration (fs rms; model estimate) | 664.2 | 866.4 | 684.1 | ≤ 1500 | model (CI 79bc8b8) |
| its lines: pump noise, DAC noise, bias, DAC charge against code (fs) | 314, 259, 282, 265 | 422, 288, 501, 200 | 293, 270, 212, 379 | pump and DAC together ≤ 600 (goal) | model (CI 5745207) |
| largest fractional spur from 2.9 MHz (dBc; model estimate) | −55.16 | −57.40 | −55.88 | ≤ −45 | model (CI 79bc8b8) |
| −3 dB bandwidth over the nine loop channels (MHz; model estimate) | 3.70–4.18 | 3.78–4.69 | 3.20–3.63 | 3.0–5.0 | model (CI 5745207) |
| phase margin over the nine loop channels (°; model estimate) | 59.5–60.1 | 59.5–61.3 | 59.3–59.5 | ≥ 50 | model (CI 5745207) |
| calibration residual 50–60 µs after ±20 % (%; model estimate) | 2.68 | 1.78 | 2.69 | ≤ 3 | model (CI 79bc8b8) |
| lock time from reset, worst of the nine loop channels (µs; model estimate) | 9.68 | 9.96 | 9.51 | ≤ 20 | model (CI 79bc8b8) |
| the 8 mismatch samples at tt: jitter (fs); fractional spur (dBc); reference spur (dBc) | 680.3–1368.0; −55.54 to −38.82 (3 above −45); −63.19 to −51.11 | | | ≤ 1500; ≤ −45; ≤ −40 | model, pump (CI 79bc8b8) |
| logic: RTL bench; logic bench failures | 239 passed, 0 failed; 0 | | | 0 | rtl (`tclsh rtl/tb/run.tcl`), logic cases (`python3 model/logic_cases.py model/params_plan.txt`), both by hand on try-lockdet (1221968) |

The model's figures are estimates from device noise and the blocks' measured figures, with the
reference taken as a clean 150 MHz square wave with a −155 dBc/Hz floor (an assumption).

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
| settling run: largest phase error, last 1 µs (ps) | 9.101 | 14.604 | 7.118 | ≤ 20 | locks, locks_typical |
| settling run: rms phase error, last 1 µs (ps) | 3.830 | 6.488 | 3.314 |  |  |
| 100 ps step: largest difference from the event-driven model's step, share of the step (%) | 9.27 | 5.23 | 11.27 | ≤ 20 | model_match |
| ten cycles: supply power (mW) | 17.809 | 15.699 | 19.678 | ≤ 90 at tt (stretch 60) | power |
| ten cycles: divider periods off the modulus set | 0 | 0 | 0 | 0 | cycles_count |
| ten cycles: charge change after the 100 ps step, over Icp × 100 ps | 0.897 | 0.919 | 0.972 | 0.5–2.0 | cycles_correction |
| placed warm-up: oscillator off the channel under the force (ppm); warm-ups taken | +25, 2 | −10, 2 | −3, 3 | ±100; at most 8 |  |
| lock point: settling run, calibration, cycles run (VCO periods after the reference, less Φ) | 2.4370, 2.8202, 2.5940 | 2.3889, 2.8036, 2.8036 | 2.4085, 2.8259, 2.5277 |  |  |
| Icp (µA); DAC step at the trim (fC), from the pump calibration at the lock tune | 336.48, 7.5925 | 345.86, 7.7844 | 321.83, 7.2799 | plan 400; Icp·Tvco/12 |  |
| band; trim | 7, 47 | 9, 38 | 6, 57 |  |  |
| tune: channel, settled, held in the cycles run (V) | 0.5608, 0.5609, 0.5588 | 0.6765, 0.6769, 0.6765 | 0.6371, 0.6369, 0.6405 | 0.30 … vdd − 0.35 |  |
| DM at lock, vta − vtb (mV) | 5.807 | 13.176 | 4.720 | near 0 at the pump's unity trim |  |
| fdiv after fdiv_raw (VCO periods); P's latest move after fdiv_raw (ns) | 11.170, 0.584 | 10.357, 0.605 | 11.759, 0.572 | 0.47–1.54 (divider bench) |  |
| simulation time (minutes) | 46.0 | 42.3 | 52.0 | a third of 130 (ci_bench_time) |  |
| settling run, last 1 µs: cycles the late sample read late (any Φ); the lock detector's late misses | 6 of 150; 0 | 6; 0 | 16; 0 |  | none in lock (design review, DR30) |

Run: the clean-clone CI run of 79bc8b8, signoff's loop bench at tt, slow and fast beside the
other benches. Every loop row holds at every corner: the correction ratio, which missed at
1.96–2.91 in CI's run of 03dc8e3, reads 0.90–0.97, since the placed warm-ups keep the divider's
operating point and land within ±100 ppm (doc/failures.md, loop bench); the next warm-up's hold
now comes from the offset and resistance fitted on the ones before (two at tt, where three were
taken before).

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
| dac_trim | the 169 trim copies in a 13 × 13 block, point-symmetric, inside the 133 units of the input diode, dummy rows and columns; the PMOS mirror in one row about its centroid; the rppd filter in its ring | 250.0 × 109.7 |
| dacwin | the window's mirror in one row of ten fingers about its centroid, the kit gates, its timing MIM | 18.2 × 11.3 |
| cpdac | cp west, the DAC array east (the filter side), dac_trim over cp, the window and the steer inverters above the array | 422.2 × 318.9, 134 660 µm² (cpdac.area_um2) |

Run: `signoff run signoff/bombus_tone_pump.toml` by hand on 860dfa6 (DRC, LVS, extraction and
the fault passed, SIGNOFF OPEN on ref_spur_drawn), and the clean-clone CI run below. Its
extraction (`signoff extract signoff/bombus_tone_pump.toml cpdac` by hand on 860dfa6, the
capacitors of build/extracted/cpdac.spice summed by net pair) puts 355 fF of wiring on outa and
336 fF on outb, of which 56 fF lies between them and 102 / 93 fF to vss: the pump nodes' halves
differ by 19 fF (6 %), beside the filter's C2/2 of about 1.3 pF a half. The block is
not back in the loop yet: signoff/bombus_tone.toml still lists the leaves with their wire
loads, so the pump, model and loop benches above simulate the schematic, and the pump bench on
the block alone (ref_spur_drawn) is not built (signoff/pending, pump_layout).

## Sign-off

The project needs the `signoff` tool (installed on the machine image, not in this repository).
From the root, `signoff run signoff/bombus_tone.toml` judges the synthesizer and
`signoff run signoff/bombus_tone_pump.toml` the drawn pump. **Only a last line of SIGNOFF PASS is
signed off.** Their limits are the specification's, locked in signoff/bombus_tone.limits.toml and
signoff/bombus_tone_pump.limits.toml (equal copies of the specification owner's). Everything not
met yet stands in signoff/pending with its reason, and `make test` prints that list.

The clean-clone `.ci/run` of 79bc8b8 (this revision's circuits, benches, model and logic; the
commits after it change documents only) ended green, SIGNOFF OPEN with every failing item on the
pending list, in 105.0 minutes on the 8-core machine: 77 s of own tests and 6223 s for `signoff run
signoff/bombus_tone.toml` (its rows 4655 s, the nine planted faults 1566 s, every one caught). 41 of
its 50 rows are met: jitter 664.2–866.4 fs, frac_spur −57.40 to −55.16 dBc, calibration 1.78–2.68 %,
lock time 9.51–9.96 µs, pump_icp_step 4.10–4.22 %, the loop's rows (phase error ≤ 14.60 ps,
model_match ≤ 11.27 %, correction 0.897–0.972, power 17.81 mW at tt). The misses: the fractional
spur on three of the eight mismatch samples (−38.82 dBc at worst), the logic's flow (five rows),
the divider's current at fast, the clock output's duty at slow and the net charge's bow
(3.18–3.85 %). The run is over the 75 minutes that the issue asks for: it took 749 minutes of
processor time, so no order of its runs on 8 cores brings it under 94 (signoff/pending,
ci_bench_time). The results table above quotes this run for the pump, steer, model and loop rows,
and CI's runs of 5745207 and 675b401 for the rows this revision did not rerun or change.

## Tree

| where | what |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each, with the reason for each size beside the device; `cpdac.sch`, the drawn pump's schematic of leaves (through the `cpdac_LEAF` symbols, so its netlist holds them as `cpdac_cp` and so on beside the benches' leaves) |
| `spice/` | hand-SPICE levels: `vco`, `divider`, `vcodiv` (oscillator, buffer, divider, clock output), `lf`, `pump`, `pll`, and the coil model `coil_pi` |
| `spice/behav/` | behavioural twins of the blocks (same ports): the reference for the model; `vcodiv` is the loop bench's fitted oscillator and divider |
| `rtl/` | SystemVerilog, one module a file: `pll_logic` (top), `regs`, `seq`, `band_search`, `band_count`, `chan_sync`, `cmp_cal`, `lms`, `lock_det`, `mash111`, `pnc`, `sync2` (doc/logic.md); `rtl/tb/` the RTL bench; `rtl/cosim/` the d_cosim wrapper |
| `benches/` | ngspice decks and their Tcl drivers: `vco`, `divider`, `pump`, `steer`, `model`, `loop`, `logic`, `crossings` (doc/benches.md); `benches/lib/` the shared plumbing (`bench.tcl`) and the pump level's cycle tools and calibration (`cycles.tcl`); `benches/model/` the model bench's decks; `benches/blocks/` one deck a block |
| `model/` | the phase-domain model, NumPy and SciPy (doc/model.md), and the plots |
| `layout/` | the drawn pump: `cpdac.tcl`, the Magic script that draws, places and wires it, its parts a leaf (`parts/cp.tcl`, `dac.tcl`, `trim.tcl`, `win.tcl`), the EXTBlock step (`extblock.py`) and the layout plot (`plot.py`), both through KLayout's Python |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `tests/` | own tests (`tests/run.tcl`, `tests/model_loop.tcl`), planted faults (`tests/faults/`), inputs (`tests/cases/`) |
| `doc/` | interfaces between the blocks (`interfaces.md`), the benches (`benches.md`), the logic (`logic.md`), the model (`model.md`), the twins (`twins.md`), the review table (`design_review.rst`), design failures (`failures.md`), the crossing corners (`crossings.md`), the plots (`img/`) |
