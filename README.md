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
(the `vco` bench), **loop** = `tclsh benches/loop.tcl tt` (the `loop` bench), block benches =
`tclsh benches/lib/run_deck.tcl benches/blocks/NAME.sp CORNER`, **rtl** = `tclsh rtl/tb/run.tcl`.
The generated table of the last `make` is docs/results.md.

**State.** Every block is a first-cut transistor circuit, benched at tt, slow and fast; the
logic's modulator and noise-cancellation path are RTL with their bench. The whole transistor
loop has not yet run to the end in CI: it needs about 2.5 h of ngspice a corner (about 930 PSP
devices at 3.7 GHz), against the architecture's budget of 20 minutes, and its bench is bounded to
30 minutes in CI, so the rows `locks`, `locks_typical` and `power` stay in signoff/pending. The
model, the pump bench, the rest of the logic, the flow and the layout are not built yet (the
pending list names each).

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

The loop, by hand at tt (`tclsh benches/loop.tcl tt`, with `LOOP_TWINS` and `LOOP_TSTOP` where
named):

| loop run | blocks | phase_error_ps (last 1 µs) | power_mw | what it shows |
|---|---|---|---|---|
| all behavioural twins, 1.8 µs, the bench as committed (`LOOP_TWINS="vco vcobuf divider pfd pump bias ckout"`) | twins of every block | 4.367 | 0.794 (twins draw nothing) | the bench, the logic co-simulation and the offset lock work: locked, rms 2.083 ps, −4.1 ppm over the judged 1 µs |
| transistors but the divider's twin, 1.4 µs (`LOOP_TWINS=divider`), an earlier bench with a 60 ns preset | VCO, buffer, PFD, pump, DAC, filter, comparator, bias, ckout in transistors | 114.252 (not settled: the window began 0.4 µs after the release; −95 ppm) | 12.772 | the transistor pump, DAC and PFD close the loop; the tune's mean over the judged window is 0.5062 V against the preset's 0.4710 V, so the window began before the loop had settled (plot below); sim_minutes 77.0 |

The whole transistor loop at tt (every block in transistors) has not run to its end. Its first
short run (75 ns, an earlier bench) printed the divider dividing by 24.4 on average (the
modulator's pipeline still filling) and the oscillator at 3.69199 GHz at the tune preset; 10 ns of
the whole loop took 70 s of ngspice analysis time (a profiling run of the same deck).

![tuning curves](docs/img/tuning.png) ![lock transient](docs/img/lock.png)

The tuning curves are the vco bench's at tt (`make`'s vco run); the lock transient is the loop
run by hand with the divider's twin, named above.


## Sign-off

The project needs the `signoff` tool (installed on the machine image, not in this repository):
`signoff run signoff/bombus_tone.toml` from the root. **Only a last line of SIGNOFF PASS is signed
off.** Its limits are the specification's, locked in signoff/bombus_tone.limits.toml (an equal copy
of the specification owner's). Everything not met yet stands in signoff/pending with its reason,
and `make test` prints that list.

## Two commands

    make          # netlists, the vco and loop benches at tt, docs/results.md, docs/img/
    make test     # own tests, signoff run signoff/bombus_tone.toml, the pending list

`make` runs the whole transistor loop at tt, which takes hours (see above). `make test` is
what CI runs (`.ci/run`); there the loop bench is bounded to 30 minutes a corner.

Both need the machine's tools: ngspice 45 (with d_cosim and the IHP OSDI models), xschem, Icarus
Verilog, Verilator, Yosys, tclsh, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. `make`
also needs Python 3 with NumPy and Matplotlib for the plots; `.ci/run` installs what the tests use
and stops with a clear error where a tool or the kit is missing.

## Tree

| where | what |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each, with the reason for each size beside the device |
| `spice/` | hand-SPICE levels: `vco`, `divider`, `lf`, `pump`, `pll`, and the coil model `coil_pi` |
| `spice/behav/` | behavioural twins of the blocks (same ports): the reference for the model |
| `rtl/` | SystemVerilog: `mash111`, `pnc`; `rtl/tb/` the RTL bench; `rtl/cosim/` the d_cosim wrapper |
| `benches/` | ngspice decks and their Tcl drivers: `vco.tcl`, `loop.tcl`; `benches/blocks/` one deck a block |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `tests/` | own tests (`tests/run.tcl`), planted faults (`tests/faults/`), inputs (`tests/cases/`) |
| `docs/` | interfaces between the blocks, the review table, design failures, the results table |
