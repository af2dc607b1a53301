# bombus-tone: design failures

Each table below holds the failures met while building one group of blocks, newest last, with what you see, its cause, its fix and the run that showed it ("not recorded" where the source of the entry names none).

## Integration (benches, loop, logic co-simulation)

| block | what you see | cause | fix | run |
|---|---|---|---|---|
| logic co-simulation | Two Icarus co-simulations in one ngspice run crash; an Icarus and a Verilator d_cosim in one run end in a segmentation fault. | ngspice's ivlng loads one libvvp, which runs one simulation per process ("This VVP simulation has already run and can not be reused"). | One Icarus instance per run, holding all the logic (rtl/cosim/pll_logic_cosim.sv); the behavioural divider twin is a d_state machine, not a second co-simulation. | loop bench with behavioural twins |
| bench decks | Control text lands in a deck's comment: the control lines after the first become netlist lines. | A placeholder (@POINTS@) written inside a comment line is substituted too. | Placeholders only where they are meant to be filled. | the decks that take @POINTS@ (benches/vco_tune.sp, benches/loop_vco.sp); run not recorded |
| twin swap (bench::use_twins) | Swapping a block for its twin deletes other blocks. | A Tcl regular expression whose first quantifier is greedy makes every later quantifier greedy, so `.subckt pump … .ends` runs to the file's last `.ends`. | Line-by-line removal of the one subcircuit. | loop bench with `LOOP_TWINS` |
| pump twin | The behavioural loop starts with its tune at 0 V. | The pump twin has no force switches, so the preset never reaches the filter. | Force switches in the twin, like the transistor `lf`. | loop bench with `LOOP_TWINS` |
| whole transistor loop | The loop runs far over its 20-minute budget: about 2.5 h a corner for about 930 devices. | ngspice evaluates every PSP transistor at every time point, and the VCO sets the time points (≈ 3 ps apart): 20 ns with the oscillator, PFD, bias, buffer and ckout in transistors (≈ 150 devices) took 20 s, the PFD's kit flip-flops alone 9 s; the divider's first cut had ≈ 700 devices. | The specification's two runs: a 2 µs settling run with the oscillator and divider as a fitted twin (0.45 s of ngspice a simulated ns at a 50 ps step) and ten cycles on transistors alone (9 s a ns at 5 ps): 40 to 43 minutes a corner in all. | loop bench at tt, short runs by hand and a profiling run (10 ns of the whole loop: 70 s) |
| loop bench, divider check | Every run stops at "the divider divides by 10". | The check's two measures start at different times (the first edge after 40 ns against the sixth after 20 ns): a bench error, not the divider's. | Both from 40 ns. The looser tolerances on trial when it appeared (reltol 1e-2, abstol 1 nA, vntol 0.1 mV) were dropped with it and not tried again. | loop bench at tt |
| behavioural loop | The loop settles later after the divider's retimed edge moves: 18.9 ps over 0.5–1.5 µs. | With fdiv 13 VCO periods after fdiv_raw and the logic's 0.5 ns output delay, the loop's first 0.4 µs after the release still carries the acquisition. | A 1.8 µs run, so that the judged 1 µs starts 0.65 µs after the release. | loop bench at tt by hand, every block's twin |
| loop bench, cycles run | For four cycles the codes stay at 32 while D falls 0.62 VCO periods a cycle; the pump's charge falls from 203 to 3 fC. | The logic starts from reset three divider cycles before the judged cycles: the MASH's pipeline has not filled, so the modulator's quantization is not yet cancelled. | The co-simulation wrapper runs 16 fdiv cycles at once after the reset (`+warm=16`), standing in for the sequencer's preset mode. | `tclsh benches/loop.tcl tt`, cycles run, by hand before the warm start |
| loop bench, cycles run | Before the step the pump and DAC put 53 fC a cycle on average into the filter at tt: the cycles run starts about 116 ps off its lock. | In part: the reference is placed from the warm-up's retimed edges, but the warm-up ran its reference train in another phase, and the pump's pulses through the force switches moved the tune and so the edges. The rest is not found yet. | A second warm-up with the reference already in the placed phase moves the placement by 23 / 35 / 48 ps at tt / slow / fast; 45 fC a cycle (about 100 ps) remains at tt. Open (signoff/pending, cycles_start). | `tclsh benches/loop.tcl tt`, cycles run, by hand before and after the second warm-up |
| loop bench under signoff | At every corner the second warm-up stops: "Syntax error: letter [$]", a second `.subckt vcodiv` ignored. | signoff writes the netlist as the run folder's own cells.spice, which the bench's later preparations overwrite: each read the last one's text, the twin's include with it. | The netlist is read once and kept. | clean-clone `.ci/run`, `signoff run` loop bench |
| oscillator and divider twin | A period counts one modulus too many after P moves. | XSPICE's d_dff has output rise_delay and fall_delay (1 ns each by default) besides clk_delay, so the select flip-flop toggled 1.15 ns after its clock, after P had moved. | rise_delay and fall_delay of 1 ps. | `tests/cases/vcodiv_twin.sp` (own test `twin`) |
| oscillator and divider twin | The select flip-flop misses its clock. | With in_low below in_high, adc_bridge passes 0 → U → 1, which d_dff does not take as a rising edge. | One threshold. | the same |
| oscillator and divider twin | The retimed edge lands 5.5 ps rms off its count at a 50 ps step (18 ps at 100 ps). | A 13 ps tanh edge is sampled by the time step. | 68 ps edges into kit buffers: 2.2 ps rms at 50 ps. | settling run by hand, tt, 200 ns |
| loop bench, short runs | With force on, the tune drifts 60 mV in 50 ns, the DM to −115 mV. | With no reference train the PFD's DN stays on after each divider edge, and the pump sinks Icp against the force switches. | A reference train from 1 ns in every short run. | `tclsh benches/loop.tcl tt`, settle_pre |
| loop bench, tune-line capacitance | 1.27 pF a half, twice the review's 0.72 pF. | Averaged over whole nanoseconds, the tank's own current on the tune line outweighs the ramp's 13 µA. | Averages over whole tank periods: 0.657 pF. | `tclsh benches/loop.tcl tt`, vco_cap |

## Oscillator (vco_core, vco_bank_bit, vco_var, vco, coil_pi; vco bench)

| block | what you see | cause | fix | run |
|---|---|---|---|---|
| vco_core | A 16u/32u pair passes only 0.9 mA. | The pair's two gate-source voltages use the supply; the PMOS tail sits in deep triode. | Wider pair, 24u/0.3u tail units. | vco bench |
| vco_core | Low bands at slow give a false frequency. | The oscillation never sustains, and the bench reads the kick's decaying ring. | Pair 56u/400u; the bench rejects a small or decaying swing. | vco bench, slow |
| vco_var | The upper tune range is flat: Kvco ≈ 290 MHz/V below 0.48 V, 30 MHz/V above 0.58 V (tt). | The NMOS inversion varactor tunes only while the top of the tank swing minus vt exceeds Vth. | Tried: wider pair (lower common mode, less tuning), narrower pair (start-up 1.16×), larger varactor (steeper low end only). Not fixed: the loop works at 0.40–0.50 V, where Kvco is 110–290 MHz/V; the band search and the Icp·R·Kvco budget must take the curve's shape. | vco bench, tt |
| vco_core | Pair 72u/560u loses the bands' overlap at fast. | Not recorded. | Back to 56u/400u. | vco bench, fast |
| vco_var | Varactor l = 0.2 µm loses range; l = 1 µm lowers Q. | 0.2 µm: the overlap capacitance; 1 µm: more channel resistance. | l = 0.35 µm. | vco bench |
| vco_bank_bit | 40 kΩ bank bias resistors draw 0.4 mA from the tank. | The bias resistors load the tank. | 110 kΩ. | vco bench |
| vco_core, coil_pi | Start-up margin 1.39× at slow against the plan's 2.5×. | 1.2 nH at Q 10 and 1.14 V leave no headroom for more gm. | Not fixed: a larger coil is an architecture change. | start-up bench (benches/blocks/vco_startup.sp), slow |

## Buffer, output clock, bias (vcobuf, ckout, bias)

| block | what you see | cause | fix | run |
|---|---|---|---|---|
| vcobuf | The tail gets 0.5 of 1.2 mA. | The DC-coupled tank common mode (vdd/2) leaves the tail 40 mV. | AC-coupled pair, gates at 3/4 vdd. | vcobuf bench (benches/blocks/vcobuf.sp) |
| ckout | Duty 44 %. | The CML output is not symmetric about its mean, and a self-biased inverter has a gain of ≈ 1.3 at 3.7 GHz. | A resistor-loaded differential preamp first. | ckout bench (benches/blocks/ckout.sp) |
| ckout | Cross-coupled inverters latch; a two-path sum fails at slow. | The coupled nodes do not swing to the rails; in the sum, the transfer gate attenuates at mid-rail and the other path drifts off its trip point. | One path. | ckout bench; slow for the two-path sum |
| ckout | Edges 50 ps, and no switching at slow. | Too steep a taper. | Fan-outs 1 / 1.5 / 2 / 2.3 / 2.6 and a 38u/84u driver. | ckout bench |
| bias | Output 42 µA. | A high first µCox estimate. | Resistor 11 → 9.8 µm. | bias bench (benches/blocks/bias.sp), tt |

## Pump path (pfd, dacwin, cp, dac_bit, dac_trim)

| block | what you see | cause | fix | run |
|---|---|---|---|---|
| dac_bit | `dac_bit m=32` fails in ngspice. | An instance `m` is passed into nested kit cells, which take no parameters. | The unit's logic in plain sg13_lv devices. | charge bench (benches/blocks/charge.sp) |
| dac_bit | The plan's window switch on the sink gate. | Estimate, not simulated: up to 56 unit gates charged from vbn each cycle, a code-dependent error. | The sink stays on and is steered to outa, outb or a dump. | none: an estimate, not simulated |
| dac_bit | The dump to vdd eats 36 % of a unit's charge at vt = 0.30 V. | Not recorded. | Dump into a PMOS diode, drain parked at ≈ 0.43 V, narrow steering switches. | charge bench |
| dacwin | `win` rises in 0.6 ns. | inv_4 against 63 units. | inv_2, then inv_16. | charge bench |
| cp | The pump sink in triode; then UP at 466 µA. | Not recorded. | Narrower cascode diode; 14 source units. | charge bench |
| dac_trim | Trim span 3.6× instead of 4×. | Units at a higher Vds than the master; weak-inversion current ∝ units^0.92. | Input diode 86 units, base 36. | charge bench |
| dac_trim | 3 % INL. | The sink drains kick vbn at the window edges. | 20 pF MOS decap on vbn. | charge bench |
| pfd, cp | −41 fC at zero phase. | In the PFD's reset overlap, DN first charges its drain node. | DN sink 13 units (320 µA DC): net −1.9 fC at tt. | charge bench, tt |

## Filter, comparator, pump level (lf_half, lf, cmp, pump)

| block | what you see | cause | fix | run |
|---|---|---|---|---|
| cmp | cmp does not resolve ±0.5 mV. | A NAND SR latch on the StrongARM nodes loads them by its state (hysteresis). | Inverters, then a NOR SR latch. | cmp bench (benches/blocks/cmp.sp) |
| cmp | Offset σ 2.7 mV. | Small latch devices behind a preamp gain of 5.5. | 2u/0.3u latch, 8u/0.3u latch inputs, 60 kΩ loads (gain ≈ 8): σ 2.0 mV. | cmp bench with the kit's mismatch models, 24 samples by hand (deck not committed; one sample's measure failed) |
| cmp | Kit NAND instances named U1 are read as distributed RC lines. | ngspice reads an instance name that begins with U as a distributed RC line. | XU1. | cmp bench |
| lf_half | The second pole falls to 8 MHz with C3 = 0.6 pF. | Not recorded. | C3 0.40 pF, R3 12 kΩ. | lf bench (benches/blocks/lf.sp) |
| lf_half, lf | The DM time constant comes out 0.50 µs, not 0.2 µs. | A leak between the pump nodes reaches C1/2 only through 2R (2R·C1/2 = 0.31 µs). | lf_half has a port on the C1/2 plate and the leak sits across the C1 plates: τ 0.201 µs. | lf bench, tt |

## Logic (mash111, pnc)

| block | what you see | cause | fix | run |
|---|---|---|---|---|
| pnc, mash111 | Φ path 0.02 ns late at 5.0 ns (slow library). | One three-input 22-bit add. | 2e3[n−1] − e3[n−2] formed a cycle ahead: slack +0.46 ns (pnc), +0.60 ns (mash111). | OpenSTA on the kit's slow library (1.08 V, 125 °C), by hand; the flow bench is not built |
| pnc | P could glitch into the 2/3 cells. | P leaves through an adder after its register. | P formed before its delay line, leaving a register. | none: seen in the RTL's structure |
| RTL bench (tb_edge) | The RTL bench's divider produces no edges. | A reset low from time 0 has no negedge. | Reset asserted at 1 ps. | RTL bench (`tclsh rtl/tb/run.tcl`) |
| RTL bench | The code-range watch compares unsigned with signed. | A 6-bit unsigned code against a signed longint. | Converted to longint first. | RTL bench |
| pll_logic_cosim | The Verilator co-simulation hangs ngspice. | `$value$plusargs` stops its d_cosim shim. | Plusargs Icarus-only; parameters under Verilator. | d_cosim smoke deck (rtl/cosim/smoke.tcl) under Verilator |

## Divider (div23_cml, cml2cmos, div23_cmos, retimer, divider)

| block | what you see | cause | fix | run |
|---|---|---|---|---|
| div23_cml | An instance `m=5` on the CML cell leaves the stage stuck. | ngspice scales the transistors but not the rppd loads. | Parallel unit instances. | divider bench |
| div23_cml | The high level droops with the clock's peak current; no p0 swallow at tt. | Latches without a tail. | A tail source a latch, the clock AC-coupled onto a bias from a clock-device replica. | divider bench, tt |
| div23_cml | 50 µA latches with 8 kΩ loads do not regenerate in half a clock period. | Not recorded. | 100 µA a latch, 5.2 kΩ, wider hold pair. | divider bench |
| div23_cml | The logic inputs' reference sits 50–70 mV off mid-swing. | Not recorded. | The reference is the common mode of the cell's own output pair. | divider bench |
| div23_cml, div23_cmos | Stage 3 in CML races at slow. | Stage 2's small ≈ 1 GHz swing clocks it. | Stage 3 in CMOS behind a cml2cmos. | divider bench, slow |
| div23_cml | Stage 1 too slow at slow with two units; p3 missed at slow. | Not recorded. | Three units; p sampled by a bare flip-flop, a stronger flip-flop for o. | divider bench, slow |
| retimer | Retiming stage 4's output on stage 2's output takes more than 4 VCO periods at slow. | Not recorded. | The retimer samples stage 2's mo directly (a CML-only path), on ckn. | divider bench, slow |
| retimer, divider | The first divider's chain delay crosses a whole VCO period between fast and tt (2.61 to 3.88 periods; second review, case 2). | Not recorded. | The short CML path above: 0.56–0.72 periods from fast to slow. Still open: 16 ps from the earlier sampling edge at fast (signoff/pending). | divider bench (benches/blocks/div_alt.sp) at fast and tt; fast also `signoff sim … divider --corner fast` |
| divider | 4.1 GHz at slow miscounts (fdiv_raw periods 15.8/28.2; the band search's fastest band). | Not recorded. | Not fixed; not on the jitter channel. | div_fast deck (benches/blocks/div_fast.sp), slow |
