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

RESULTS_TABLE

## Sign-off

The project needs the `signoff` tool (installed on the machine image, not in this repository):
`signoff run signoff/bombus_tone.toml` from the root. **Only a last line of SIGNOFF PASS is signed
off.** Its limits are the specification's, locked in signoff/bombus_tone.limits.toml (an equal copy
of the specification owner's). Everything not met yet stands in signoff/pending with its reason,
and `make test` prints that list.

## Two commands

    make          # netlists, the vco and loop benches at tt, docs/results.md
    make test     # own tests, signoff run signoff/bombus_tone.toml, the pending list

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
