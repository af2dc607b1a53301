# bombus-tone: block interfaces

The contract between the blocks of the architecture (the plan's section 2, "Blocks and ports"),
fixed here so that each block can be built and benched alone. Port order of every `.subckt` is the
order written below; a bus `x[k:0]` is flattened to ports `xk … x0`, most significant first.

## Tree

| where | what |
|---|---|
| `xschem/CELL.sch` | leaf cells, one a file; `make netlist` writes `build/netlist/CELL.spice` (a `.subckt CELL`) |
| `spice/LEVEL.spice` | hand-SPICE levels above the leaves (`vco`, `divider`, `lf`, `pump`, `pll`, `coil_pi`) |
| `spice/behav/*.spice` | behavioural twins of the blocks, same ports; the reference for the model |
| `benches/blocks/*.sp` | one plain ngspice deck a block bench; `tclsh benches/lib/run_deck.tcl DECK CORNER` runs one |
| `benches/*.tcl` | the signoff command benches (`vco`, `loop`) |
| `rtl/*.sv` | synthesisable logic, one module a file; `rtl/tb/` its bench; `rtl/cosim/` the d_cosim wrapper |

Every deck begins with `.include header.spice` (models, `.temp`, `.param vdd`) and
`.include cells.spice` (leaves, kit standard cells, levels); `benches/lib/bench.tcl` writes both
into the run folder. Supplies are `{vdd}`; nothing else in a deck names a corner.

## Signal levels

| kind | levels |
|---|---|
| CMOS | 0 / vdd |
| CML | resistor-loaded from vdd: high ≈ vdd, low ≈ vdd − 0.4 V (0.4 V single-ended swing), all CML inputs accept it and also a full CMOS pair |
| tank | `tp`, `tn`: differential, common mode ≈ vdd/2 |
| tune | `vta`, `vtb`: 0.30 V to vdd − 0.35 V, `vmid` = the middle (0.575 V at tt) |

## Bias

`bias` (beta multiplier, start-up, `pd` high = off) delivers 50 µA reference currents:
- `ib0 … ib11`: each **sources** 50 µA into a block's `ibias`-type pin; the block terminates the pin
  in a diode-connected NMOS to vss (about 0.45–0.6 V) and mirrors it.
- `ibp0`: **sinks** 50 µA from the pump's `ibp` pin; the pump terminates it in a diode-connected PMOS to vdd.

| bias output | goes to |
|---|---|
| ib0 | vco_core ibias (tail, mirrored up to 3–4 mA) |
| ib1 | vcobuf ibias |
| ib2, ib3, ib4 | the divider's CML cells (joined inside the divider: stage 1 three units, stage 2 one unit) |
| ib5 | cml2cmos, stage 2 → 3 |
| ib6 | retimer |
| ib7 | cml2cmos, retimer → PFD |
| ib8 | cp ibn |
| ib9 | dacwin ib |
| ib10 | dac_trim iin |
| ib11 | spare (a bench's monitor) |
| ibp0 | cp ibp |

## Blocks

| block | ports | behaviour |
|---|---|---|
| coil_pi | tp tn vss | L ≈ 1.2 nH differential, series R for Q 10 at 3.69 GHz, 40 fF + 500 Ω to vss each side |
| vco_core | vdd vss tp tn ibias | complementary cross-coupled pairs, PMOS tail |
| vco_bank_bit | tp tn b vss | b = 1 (vdd) switches its cap_cmim pair onto the tank: lower frequency |
| vco_var | tp tn vt vss | sg13_lv_nmos rfmode=1, gates on the tank, source/drain on vt |
| vco | vdd vss tp tn vta vtb b3 b2 b1 b0 ibias | band code B = b[3:0]; B = 0 is the highest band |
| vcobuf | vdd vss tp tn op on ibias | CML buffer, tank → divider, retimer, ckout |
| div23_cml | vdd vss ckp ckn mip min p op on mop mon ibias | 2/3 cell, a 0.6 mA unit (stage 1: three in parallel, stage 2: one); p = 1 (CMOS) divides by 3 when the modulus input is active; the logic inputs are single-ended against the cell's own mid-swing, so min carries not-mi (CML or CMOS) and mip is unused |
| cml2cmos | vdd vss ip in o ibias | CML pair in, CMOS out (o high when ip > in) |
| div23_cmos | vdd vss ck mi p o mo | static CMOS 2/3 cell, stage 4 |
| retimer | vdd vss d ckp ckn op on ibias | CML flip-flop on ckp rising; d single-ended, CMOS or one side of a CML pair (the divider feeds it stage 2's mo and clocks it with ckn) |
| divider | vdd vss ckp ckn p3 p2 p1 p0 fdiv fdiv_raw ib_s1 ib_s2 ib_s3 ib_c2c ib_rt ib_c2c2 | modulus 16 + P: stages 1–2 CML, 3–4 CMOS; fdiv_raw = stage-4 output (clocks the logic); fdiv = stage 2's mo retimed on the VCO clock (13.5 VCO periods after the launching edge of fdiv_raw), CMOS, to the PFD. A P presented after fdiv_raw↑ k sets the period from edge k to edge k+1 (the logic's P_LATENCY = 0) |
| vcodiv | vdd vss tp tn vta vtb b3 b2 b1 b0 p3 p2 p1 p0 fdiv fdiv_raw ckout ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 | vco + vcobuf + divider + ckout: the part that runs at the VCO frequency; ib0 core, ib1 buffer, ib2–ib7 the divider's six references. Its behavioural twin (spice/behav/vcodiv.spice) is the loop bench's fitted oscillator and divider |
| pfd | vdd vss ref div up upb dn dnb | two sg13g2_dfrbp_1 and a NAND reset with ≈ 150 ps delay |
| dacwin | vdd vss ref ib win | win high for Tw ≈ 0.72 ns from ref↑ |
| cp | vdd vss up upb dn dnb sa sb outa outb ibp ibn | Icp = 400 µA; sa = 1 sends the pulse to outa, sb = 1 to outb (sb = not sa) |
| dac_bit | vdd vss d win sa sb outa outb vbn | sinks m·Iu (Iu = 12.5 µA at unity trim) from the steered output while d and win are high |
| dac_trim | vdd vss t6 t5 t4 t3 t2 t1 t0 iin vbn | vbn sets Iu = 12.5 µA × (0.5 + 1.5·t/127) |
| lf_half | in vt vss c1 | series 2R ≈ 9.4 kΩ + C1/2 ≈ 33 pF, C2/2 ≈ 1.7 pF, R3/C3 pole ≈ 33 MHz; in = pump node, vt = to the varactor, c1 = the C1/2 top plate (for the DM leak) |
| lf | outa outb vta vtb force vmid vss vdd | two lf_half, DM leak τ ≈ 0.2 µs, force = 1 ties both to vmid (vdd for the switches' drivers) |
| cmp | vdd vss inp inn clk q | samples inp − inn on clk↑ (the logic drives clk = not ref, i.e. ref↓), q = 1 when inp > inn |
| bias | vdd vss pd ib0 … ib11 ibp0 | see above |
| ckout | vdd vss ip in ck | CML → CMOS into the ADC clock tree (250 fF) |
| pll | vdd vss ref pd force vmid b3 b2 b1 b0 t6 t5 t4 t3 t2 t1 t0 p3 p2 p1 p0 c5 c4 c3 c2 c1 c0 steer fdiv_raw q ckout tp tn vta vtb | the whole analog top; the coil (coil_pi on tp, tn) and the logic stay outside |
| pump | vdd vss ref up upb dn dnb c5 c4 c3 c2 c1 c0 steer t6 t5 t4 t3 t2 t1 t0 force vmid clk_cmp vta vtb q ibp ibn ib_win ib_trim | cp + six dac_bit + dac_trim + dacwin + lf + cmp, and the inverter that makes sa/sb from steer |

## Timing contract (one reference cycle)

- ref↑ at t = 0 opens the DAC window (Tw ≈ 0.72 ns) and starts the UP pulse; the retimed divider
  edge fdiv↑ at ≈ 2.67 Tvco + Φ[n]·Tvco ends it (Φ > 0: the edge is late).
- The DAC code `c[5:0]` = 32 + 12Φ[n] and the steer `steer` = (Φ[n] ≥ 0) are set on ref↓ of the
  cycle before and hold through the window. `steer` = 1 sends pump and DAC to half A (sa = steer,
  sb = not steer).
- The comparator samples vta − vtb on ref↓.
