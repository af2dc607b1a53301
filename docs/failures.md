# bombus-tone: design failures

Each failure met while building the blocks and the loop, with its cause and its fix. Newest last
within each block.

## Integration (benches, loop, logic co-simulation)

- **Two Icarus co-simulations in one ngspice run crash.** Cause: ngspice's ivlng loads one
  libvvp, which runs one simulation per process ("This VVP simulation has already run and can
  not be reused"); mixing an Icarus and a Verilator d_cosim in one run ended in a segmentation
  fault. Fix: one Icarus instance per run, holding all the logic (rtl/cosim/pll_logic_cosim.sv);
  the behavioural divider twin is a d_state machine, not a second co-simulation.
- **Control text landed in a deck's comment.** Cause: a placeholder (@POINTS@) written inside a
  comment line was substituted too, so the control lines after the first became netlist lines.
  Fix: placeholders only where they are meant to be filled.
- **Swapping a block for its twin deleted other blocks.** Cause: a Tcl regular expression whose
  first quantifier is greedy makes every later quantifier greedy, so `.subckt pump … .ends` ran to
  the file's last `.ends`. Fix: line-by-line removal of the one subcircuit.
- **The behavioural loop started with its tune at 0 V.** Cause: the pump twin had no force switches,
  so the preset never reached the filter. Fix: force switches in the twin, like the transistor `lf`.
- **The full transistor loop runs far over its 20-minute budget.** Cause: ngspice evaluates every
  PSP transistor at every time point, and the VCO sets the time points (≈ 3 ps apart); 20 ns of
  the loop with the oscillator, PFD, bias, buffer and ckout in transistors (≈ 150 devices) took
  20 s, of which the PFD's kit flip-flops alone took 9 s. The divider's first cut had ≈ 700
  devices; the whole loop, about 930, takes about 2.5 h a corner. Fix so far: a 1.8 µs run (the
  tune preset measured inside the loop, the reference phase placed from a short first run, the
  judged 1 µs), a 10 ps step limit and reltol 3e-3. Still open: signoff/pending (loop_runtime).
- **The loop bench's divider check stopped every run: "the divider divides by 10".** Cause: the
  check's two measures started at different times (the first edge after 40 ns against the sixth
  after 20 ns), a bench error, not the divider's. Fix: both from 40 ns. The looser tolerances that
  were being tried when it appeared (reltol 1e-2, abstol 1 nA, vntol 0.1 mV) were dropped with it
  and not tried again.
- **The behavioural loop settled later after the divider's retimed edge moved.** Cause: with fdiv
  13 VCO periods after fdiv_raw and the logic's 0.5 ns output delay, the loop's first 0.4 µs after
  the release still carried the acquisition (18.9 ps over 0.5–1.5 µs, by hand with every twin).
  Fix: a 1.8 µs run, so that the judged 1 µs starts 0.65 µs after the release.

## Oscillator (vco_core, vco_bank_bit, vco_var, vco, coil_pi; vco bench)

- **A 16u/32u pair passed only 0.9 mA.** Cause: the pair's two gate-source voltages used the
  supply, the PMOS tail sat in deep triode. Fix: wider pair, 24u/0.3u tail units.
- **Low bands at slow gave a false frequency.** Cause: the oscillation never sustained and the
  bench read the kick's decaying ring. Fix: pair 56u/400u; the bench rejects a small or decaying swing.
- **The upper tune range is flat.** Cause: the NMOS inversion varactor tunes only while the top
  of the tank swing minus vt exceeds Vth; Kvco is ≈ 290 MHz/V below 0.48 V, 30 MHz/V above
  0.58 V (tt). Tried: wider pair (lower common mode, less tuning), narrower pair (start-up
  1.16×), larger varactor (steeper low end only). Not fixed: the loop works at 0.40–0.50 V, where
  Kvco is 110–290 MHz/V; the band search and the Icp·R·Kvco budget must take the curve's shape.
- **Pair 72u/560u lost the bands' overlap at fast.** Fix: back to 56u/400u.
- **Varactor l = 0.2 µm lost range to overlap capacitance, l = 1 µm lowered Q.** Fix: l = 0.35 µm.
- **40 kΩ bank bias resistors drew 0.4 mA from the tank.** Fix: 110 kΩ.
- **Start-up margin 1.39× at slow against the plan's 2.5×.** Cause: 1.2 nH at Q 10 and 1.14 V
  leave no headroom for more gm. Not fixed: a larger coil is an architecture change.

## Buffer, output clock, bias (vcobuf, ckout, bias)

- **vcobuf's tail got 0.5 of 1.2 mA.** Cause: the DC-coupled tank common mode (vdd/2) left the
  tail 40 mV. Fix: AC-coupled pair, gates at 3/4 vdd.
- **ckout duty 44 %.** Cause: the CML output is not symmetric about its mean, and a self-biased
  inverter has a gain of ≈ 1.3 at 3.7 GHz. Fix: a resistor-loaded differential preamp first.
- **ckout's cross-coupled inverters latched; a two-path sum failed at slow.** Fix: one path.
- **ckout edges 50 ps and no switching at slow.** Cause: too steep a taper. Fix: fan-outs
  1 / 1.5 / 2 / 2.3 / 2.6 and a 38u/84u driver.
- **bias gave 42 µA.** Cause: a high first µCox estimate. Fix: resistor 11 → 9.8 µm.

## Pump path (pfd, dacwin, cp, dac_bit, dac_trim)

- **`dac_bit m=32` failed in ngspice.** Cause: an instance `m` is passed into nested kit cells,
  which take no parameters. Fix: the unit's logic in plain sg13_lv devices.
- **The plan's window switch on the sink gate.** Cause (estimate, not simulated): up to 56 unit
  gates charged from vbn each cycle, a code-dependent error. Fix: the sink stays on and is
  steered to outa, outb or a dump.
- **The dump to vdd ate 36 % of a unit's charge at vt = 0.30 V.** Fix: dump into a PMOS diode,
  drain parked at ≈ 0.43 V, narrow steering switches.
- **`win` rose in 0.6 ns.** Cause: inv_4 against 63 units. Fix: inv_2 then inv_16.
- **The pump sink in triode; then UP at 466 µA.** Fix: narrower cascode diode; 14 source units.
- **Trim span 3.6× instead of 4×.** Cause: units at a higher Vds than the master, weak-inversion
  current ∝ units^0.92. Fix: input diode 86 units, base 36.
- **3 % INL.** Cause: the sink drains kick vbn at the window edges. Fix: 20 pF MOS decap on vbn.
- **−41 fC at zero phase.** Cause: in the PFD's reset overlap, DN first charges its drain node.
  Fix: DN sink 13 units (320 µA DC), net −1.9 fC at tt.

## Filter, comparator, pump level (lf_half, lf, cmp, pump)

- **cmp did not resolve ±0.5 mV.** Cause: a NAND SR latch on the StrongARM nodes loaded them by
  its state (hysteresis). Fix: inverters, then a NOR SR latch.
- **cmp σ 2.7 mV.** Cause: small latch devices behind a preamp gain of 5.5. Fix: 2u/0.3u latch,
  8u/0.3u latch inputs, 60 kΩ loads (gain ≈ 8): σ 2.0 mV (24 mismatch samples).
- **Kit NAND instances named U1 were read as distributed RC lines.** Fix: XU1.
- **The second pole fell to 8 MHz with C3 = 0.6 pF.** Fix: C3 0.40 pF, R3 12 kΩ.
- **The DM time constant came out 0.50 µs, not 0.2 µs.** Cause: a leak between the pump nodes
  reaches C1/2 only through 2R (2R·C1/2 = 0.31 µs). Fix: lf_half got a port on the C1/2 plate
  and the leak sits across the C1 plates: τ 0.201 µs (benches/blocks/lf.sp, tt).

## Logic (mash111, pnc)

- **Φ path 0.02 ns late at 5.0 ns (slow library).** Cause: one three-input 22-bit add. Fix:
  2e3[n−1] − e3[n−2] formed a cycle ahead: slack +0.46 ns (pnc), +0.60 ns (mash111).
- **P could glitch into the 2/3 cells.** Cause: P left through an adder after its register.
  Fix: P formed before its delay line, leaving a register.
- **The RTL bench's divider produced no edges.** Cause: a reset low from time 0 has no negedge.
  Fix: reset asserted at 1 ps.
- **The code-range watch compared unsigned with signed.** Fix: converted to longint first.
- **The Verilator co-simulation hung ngspice.** Cause: `$value$plusargs` stops its d_cosim shim.
  Fix: plusargs Icarus-only; parameters under Verilator.

## Divider (div23_cml, cml2cmos, div23_cmos, retimer, divider)

- **An instance `m=5` on the CML cell left the stage stuck.** Cause: ngspice scaled the transistors
  but not the rppd loads. Fix: parallel unit instances.
- **Latches without a tail: the high level drooped with the clock's peak current, no p0 swallow at
  tt.** Fix: a tail source a latch, the clock AC-coupled onto a bias from a clock-device replica.
- **50 µA latches with 8 kΩ loads did not regenerate in half a clock period.** Fix: 100 µA a latch,
  5.2 kΩ, wider hold pair.
- **The logic inputs' reference sat 50–70 mV off mid-swing.** Fix: the reference is the common mode
  of the cell's own output pair.
- **Stage 3 in CML, clocked by stage 2's small ≈ 1 GHz swing, raced at slow.** Fix: stage 3 in
  CMOS behind a cml2cmos.
- **Stage 1 too slow at slow with two units; p3 missed at slow.** Fix: three units; p sampled by a
  bare flip-flop, a stronger flip-flop for o.
- **Retiming stage 4's output on stage 2's output took more than 4 VCO periods at slow.** Fix: the
  retimer samples stage 2's mo directly (a CML-only path), on ckn.
- **The first divider's chain delay crossed a whole VCO period between fast and tt** (2.61 to 3.88
  periods; second review, case 2). Fix: the short CML path above: 0.56–0.72 periods from fast to
  slow. Still open: 16 ps from the earlier sampling edge at fast (signoff/pending).
- **4.1 GHz at slow miscounts** (fdiv_raw periods 15.8/28.2; the band search's fastest band).
  Not fixed; not on the jitter channel.
