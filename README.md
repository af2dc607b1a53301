# bombus-tone

A 3.60–3.78 GHz fractional-N frequency synthesizer IP in IHP SG13G2 (1.2 V ± 5 %, −40 to 105 °C):
the sampling clock of a time-interleaved ADC. 150 MHz reference, third-order MASH 1-1-1
(N = 24.0 to 25.2, moduli 21 to 29), 4 MHz loop bandwidth, no off-chip filter. Its technique is
adaptive delta-sigma quantization-noise cancellation: a 6-bit current DAC, driven by the modulator's
accumulated error, removes the quantization charge of each pump pulse; the filter and the varactor
are split into two halves whose common mode tunes the oscillator and whose differential mode drives
a sign-LMS trim of the DAC gain.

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

## Results

Every figure names the run that printed it. Runs: **vco** = `tclsh benches/vco.tcl CORNER`
(the `vco` bench), **loop** = `tclsh benches/loop.tcl CORNER` (the `loop` bench), block benches =
`tclsh benches/lib/run_deck.tcl benches/blocks/NAME.sp CORNER`, **rtl** = `tclsh rtl/tb/run.tcl`.
The generated table of the last `make` is doc/results.md.

**State.** Every block is a first-cut transistor circuit, benched at tt, slow and fast; the
logic's modulator and noise-cancellation path are RTL with their bench. The loop bench runs the
loop in the specification's two parts (its section 2, Channels): a 2 µs settling run with the
oscillator and divider as one behavioural block fitted by the bench's own transistor runs at
that corner, every other block in transistors and the logic co-simulated; then ten reference
cycles with every block in transistors, started near lock (about 100 ps off at tt: signoff/pending, cycles_start). At this revision, by hand, the settling run locks within 20 ps at tt (14.0 ps) and fast (17.9 ps) and misses it at slow (21.4 ps), where the varactor's steep low end nearly doubles the loop gain; in the ten cycles the loop draws 17.2 mW at tt, its divider counts no period wrong, and its charge answers the 100 ps step with 0.77, 1.12 and 0.82 of Icp × 100 ps at tt, slow and fast. The model, the pump bench, the
rest of the logic, the flow and the layout are not built yet (the pending list names each).

| what | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| lowest band, lowest frequency (GHz) | 3.4667 | 3.3927 | 3.5215 | ≤ 3.60 | vco bench (`tclsh benches/vco.tcl CORNER`) |
| highest band, highest frequency (GHz) | 3.8806 | 3.8625 | 3.8909 | ≥ 3.78 | vco bench |
| smallest band overlap (band steps) | 1.764 | 2.451 | 1.359 | ≥ 1.0 | vco bench |
| Kvco at the jitter channel's band (MHz/V) | 109.4 | 77.6 | 108.5 | plan 150–250 | vco bench |
| VCO core current (mA) | 3.31 | 3.02 | 3.55 | budget 3.5 | vco bench |
| divider, wrong periods over 21/29 at 3.78 GHz | 0 | 0 | 0 | 0 (project row) | divider bench (`tclsh benches/lib/run_deck.tcl benches/blocks/div_alt.sp CORNER`; fast also by `signoff sim … divider --corner fast`) |
| retimer input after the earlier sampling edge (ps) | 32 | 57 | 16 | ≥ 30 (project row) | divider bench |
| divider + retimer current (mA) | 3.96 | 3.56 | 4.23 | budget 4.0 | divider bench |
| Icp, UP (µA, from charge over 2 ns at vmid) | 419 | 405 | 417 | plan 400 | charge bench (`benches/blocks/charge.sp`) |
| DAC step at vmid (fC per code) | 9.11 | 9.22 | 8.84 | Iu·Tw ≈ 9 | charge bench |
| trim ratio at t = 0 / 127 | 0.49 / 1.92 | 0.45 / 1.73 | 0.52 / 2.12 | 0.5–2.0 | charge bench |
| DAC window Tw (ns) | 0.731 | 0.812 | 0.647 | plan 0.72 | charge bench |
| filter: R, C1, C2 eff. (kΩ, pF, pF) | 4.67, 65.8, 4.21 | 5.21, 72.4, 4.62 | 4.17, 59.2, 3.79 | plan 4.7, 66, 3.4 | lf bench (`benches/blocks/lf.sp`) |
| filter DM time constant (µs) | 0.201 | | | plan 0.2 | lf bench |
| bias output (µA) | 49.7 | 54.0 | 47.2 | 50 | bias bench (`benches/blocks/bias.sp`) |
| ckout duty (%), 20–80 % edges (ps) into 250 fF | 50.1, 24.9 | 48.0, 34.3 | 49.5, 18.2 | 50 ± 3, ≤ 35 | ckout bench (`benches/blocks/ckout.sp`) |
| RTL bench (mash111, pnc, d_cosim smoke) | 17 passed, 0 failed | | | 0 failures | `tclsh rtl/tb/run.tcl` |

### The loop

The loop bench (`tclsh benches/loop.tcl CORNER`, about 40 to 43 minutes a corner) fits, then runs:

1. its own oscillator runs (the 16 bands at 0.45 V, the band nearest the channel in 25 mV steps
   over 0.30 V … vdd − 0.35 V, the tune line's capacitance at the preset) and pump runs (Icp, the
   DAC step, the trim for 12 codes a VCO period);
2. a 28 ns warm-up with every block in transistors and the tune held at the preset: the in-loop
   oscillator's frequency, the retimed edge's delay after fdiv_raw, the divider's count;
3. the settling run, 2 µs: the oscillator and divider as their twin (spice/behav/vcodiv.spice,
   the tune curve scaled to the warm-up's frequency), every other block in transistors, the logic
   co-simulated; phase error over the last 1 µs from the twin's phase node;
4. ten reference cycles with every block in transistors, the tune held where the oscillator runs
   at N·fref, the reference one lock offset ahead of the first retimed edge after a 20 ns
   warm-up, stepped 100 ps earlier after five cycles: power, the divider's counts, the charge's
   correction.

The co-simulated logic gets 16 extra fdiv clock pulses after its reset, so that the modulator and
the noise-cancellation path are past their pipeline's start at the divider's first edge; they
stand in for the sequencer's preset mode, which is not built yet.

| figure | tt | slow | fast | limit | row |
|---|---|---|---|---|---|
| settling run: largest phase error, last 1 µs (ps) | 14.032 | 21.429 | 17.886 | ≤ 20 | locks (every corner), locks_typical (tt) |
| settling run: rms phase error, last 1 µs (ps) | 6.509 | 10.481 | 6.496 | | |
| ten cycles: supply power (mW) | 17.195 | 15.042 | 19.137 | ≤ 90 at tt (stretch 60) | power |
| ten cycles: divider periods off the modulus set | 0 of 10 | 0 of 9 | 0 of 10 | 0 | cycles_count |
| ten cycles: charge change after the 100 ps step, over Icp × 100 ps | 0.769 | 1.115 | 0.819 | 0.5–2.0 | cycles_correction |
| Kvco at the tune preset, 25 mV step (MHz/V) | 168.80 | 317.20 | 177.60 | plan 180–250 | |
| tune-line capacitance a half, at the preset (pF) | 0.6568 | 0.7368 | 0.6658 | plan 0.55–1.0 | |
| Icp (µA); DAC step at the trim preset (fC) | 455.86; 10.2877 | 432.93; 9.7678 | 467.13; 10.5328 | plan 400; Icp·Tvco/12 | |
| band; trim preset | 7; 56 | 5; 50 | 8; 70 | | |
| tune: preset, settled, held in the cycles run (V) | 0.4741, 0.4748, 0.4744 | 0.4236, 0.3853, 0.3823 | 0.4179, 0.3988, 0.3978 | 0.30 … vdd − 0.35 | |
| DM at lock, vta − vtb (mV) | −7.473 | −3.650 | −6.453 | near 0 at unity trim | |
| fdiv after fdiv_raw (VCO periods) | 11.335 | 10.953 | 11.870 | | |
| P's latest move after fdiv_raw (ns) | 0.585 | 0.602 | 0.572 | ≤ 1.5 (divider bench) | |
| bench run time (minutes, three corners side by side) | 41.8 | 40.0 | 43.0 | architecture: 35 | |

Runs: `tclsh benches/loop.tcl CORNER` by hand, this revision, on an idle machine. Every figure of
the table is what those runs printed; CI's `signoff run` repeats them at every corner.

By hand only, three variables change the loop bench:

| variable | default | what it does |
|---|---|---|
| `LOOP_TWINS` | none | swaps more blocks for their behavioural twins (spice/behav/) in both runs |
| `LOOP_TSTOP` | 2 µs | sets the settling run's length (its last 1 µs is judged) |
| `LOOP_DIR` | `build/runs/loop/CORNER` | sets the run folder |

![tuning curves](doc/img/tuning.png) ![lock transient](doc/img/lock.png)

The tuning curves are the vco bench's at tt (`make`'s vco run); the lock transient is the loop
bench's settling run at tt (this revision, by hand), drawn by model/plots.py.

## Sign-off

The project needs the `signoff` tool (installed on the machine image, not in this repository).
From the root, `signoff run signoff/bombus_tone.toml` judges the synthesizer and
`signoff run signoff/bombus_tone_pump.toml` the drawn pump. **Only a last line of SIGNOFF PASS is
signed off.** Their limits are the specification's, locked in signoff/bombus_tone.limits.toml and
signoff/bombus_tone_pump.limits.toml (equal copies of the specification owner's). Everything not
met yet stands in signoff/pending with its reason, and `make test` prints that list.

## Two commands

    make          # netlists, the vco and loop benches at tt, doc/results.md, doc/img/
    make test     # own tests, signoff run on every configuration in signoff/, the pending list

`make` takes about 40 minutes (the loop bench at tt is most of it); `make test` is what CI runs
(`.ci/run`), with every bench at tt, slow and fast side by side.

Both need the machine's tools: ngspice 45 (with d_cosim and the IHP OSDI models), xschem, Icarus
Verilog, Verilator, Yosys, tclsh, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. `make`
also needs Python 3 with NumPy and Matplotlib for the plots (`python3 -m pip install -r
model/requirements.txt`); `.ci/run` installs what the tests use and stops with a clear error
where a tool or the kit is missing.

## Tree

| where | what |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each, with the reason for each size beside the device |
| `spice/` | hand-SPICE levels: `vco`, `divider`, `vcodiv` (oscillator, buffer, divider, clock output), `lf`, `pump`, `pll`, and the coil model `coil_pi` |
| `spice/behav/` | behavioural twins of the blocks (same ports): the reference for the model; `vcodiv` is the loop bench's fitted oscillator and divider |
| `rtl/` | SystemVerilog: `mash111`, `pnc`; `rtl/tb/` the RTL bench; `rtl/cosim/` the d_cosim wrapper |
| `benches/` | ngspice decks and their Tcl drivers: `vco.tcl`, `loop.tcl`; `benches/blocks/` one deck a block |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `tests/` | own tests (`tests/run.tcl`), planted faults (`tests/faults/`), inputs (`tests/cases/`: the twin's count deck, the PNC's channel sequence) |
| `doc/` | interfaces between the blocks (`interfaces.md`), the review table (`design_review.rst`), design failures (`failures.md`), the results table of `make` (`results.md`), the plots (`img/`) |
