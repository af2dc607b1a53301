# bombus-tone: block interfaces

The contract between the blocks of the architecture (the plan's section 2, "Blocks and ports"),
fixed here so that each block can be built and benched alone. Port order of every `.subckt` is the
order written below; a bus `x[k:0]` is flattened to ports `xk … x0`, most significant first.

## Tree

| where | what |
|---|---|
| `xschem/CELL.sch` | leaf cells, one a file; `make netlist` writes `build/netlist/CELL.spice` (a `.subckt CELL`) |
| `xschem/cpdac.sch` | the pump's drawn block, a schematic of leaves (`xschem/CELL.sym`); its netlist carries the leaves' subcircuits |
| `layout/cpdac.tcl`, `layout/parts/*.tcl` | the pump's drawn block in Magic: a part file of procs a leaf (`cpdac::draw_LEAF` draws it, `cpdac::pins_LEAF` gives its Metal3 pads), the top that sources them, places and wires the leaves; `make layout` writes `build/layout/cpdac.mag` and the leaves' `.mag` beside it, read back from `build/layout/cpdac.gds`, which `layout/extblock.py` gives the resistors' EXTBlock |
| `spice/LEVEL.spice` | hand-SPICE levels above the leaves (`vco`, `divider`, `lf`, `pump`, `pll`, `coil_pi`) |
| `spice/behav/*.spice` | behavioural twins of the blocks, same ports; the reference for the model |
| `benches/blocks/*.sp` | one plain ngspice deck a block bench; `tclsh benches/lib/run_deck.tcl DECK CORNER` runs one |
| `benches/*.tcl` | the signoff command benches (`vco`, `divider`, `pump`, `model`, `loop`, `logic`; doc/benches.md) |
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

`bias` (beta multiplier, start-up, `pd` high = off) delivers 50 µA reference currents at tt. The
pump's three (`ibp0`, `ib8`, `ib10`) come from its pump reference, a V_GS across rppd, so that they
track 1/rppd over corners (about 0.90× at slow, 1.12× at fast) and the pump's Icp·R holds. The
divider's six (`ib2` … `ib7`) each join a half from the beta multiplier, whose current falls as
it cools, and a half from the pump reference, whose current rises as it cools, so that they hold
40–62 µA over the corners and four crossings (49.9 / 48.7 / 52.0 µA at tt / slow / fast, 44.5 µA
with slow transistors at −40 °C and 1.14 V; `tclsh benches/lib/run_deck.tcl
benches/blocks/bias.sp CORNER`, ib2_ua). The others come from the beta multiplier:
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
| coil_pi | tp tn vss | L = 1.6 nH differential, series R for Q 10 at 3.69 GHz, 40 fF + 500 Ω to vss each side |
| vco_core | vdd vss tp tn ibias | complementary cross-coupled pairs, PMOS tail |
| vco_bank_bit | tp tn b vss | b = 1 (vdd) switches its cap_cmim pair onto the tank: lower frequency |
| vco_var | tp tn vt vdd vss | three slices of sg13_lv_nmos rfmode=1, source/drain on vt, gates coupled to the tank through cap_cmim and biased through rppd from taps at vdd, 0.92 vdd and 0.854 vdd (a ladder from vdd inside) |
| vco | vdd vss tp tn vta vtb b3 b2 b1 b0 ibias | band code B = b[3:0]; B = 0 is the highest band |
| vcobuf | vdd vss tp tn op on ibias | CML buffer, tank → divider, retimer, ckout |
| div23_cml | vdd vss ckp ckn mip min p op on mop mon ibias | 2/3 cell, a 0.6 mA unit (stage 1: three in parallel, stage 2: one); p = 1 (CMOS) divides by 3 when the modulus input is active; the logic inputs are single-ended against the cell's own mid-swing, so min carries not-mi (CML or CMOS) and mip is unused |
| cml2cmos | vdd vss ip in o ibias | CML pair in, CMOS out (o high when ip > in) |
| div23_cmos | vdd vss ck mi p o mo pck | static CMOS 2/3 cell, stages 3 and 4; p sampled on pck rising (stage 3: ck; stage 4: ck inverted, half a clock period more for a late P) |
| retimer | vdd vss dp dn ckp ckn op on ibias | CML flip-flop on ckp rising, sampling the CML pair dp/dn differentially (the divider feeds it stage 2's mo pair and clocks it with ckn); master 200 µA, slave 100 µA |
| divider | vdd vss ckp ckn p3 p2 p1 p0 fdiv fdiv_raw ib_s1 ib_s2 ib_s3 ib_c2c ib_rt ib_c2c2 | modulus 16 + P: stages 1–2 CML, 3–4 CMOS; fdiv_raw = stage-4 output (clocks the logic); fdiv = stage 2's mo retimed on the VCO clock (10.2–11.7 VCO periods after fdiv_raw from slow to fast, divider bench), CMOS, to the PFD. A P presented after fdiv_raw↑ k sets the period from edge k to edge k+1 (the logic's P_LATENCY = 0) |
| vcodiv | vdd vss tp tn vta vtb b3 b2 b1 b0 p3 p2 p1 p0 fdiv fdiv_raw ckout ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 | vco + vcobuf + divider + ckout: the part that runs at the VCO frequency; ib0 core, ib1 buffer, ib2–ib7 the divider's six references. Its behavioural twin (spice/behav/vcodiv.spice) is the loop bench's fitted oscillator and divider |
| pfd | vdd vss ref div up upb dn dnb | two sg13g2_dfrbp_1 and a NAND reset with ≈ 150 ps delay |
| dacwin | vdd vss ref ib win | win high for Tw ≈ 1.1 ns from ref↑ (1.11 ns at tt, 1.22 at slow, 0.98 at fast), a ramp on a cmim from the bias current |
| cp | vdd vss up upb dn dnb sa sb outa outb ibp ibn icp2 icp1 icp0 | icp[2:0] sets Icp to (35 + 2·icp)/43 of the reset code 4's (0.81× at 0, 1.14× at 7, 4.7 % a step; the logic's icp register, reset value 4); Icp ≈ 390 µA (UP 390, DN 386–391 µA at DC over the 0.40–0.75 V window at tt, pump output bench); sa = 1 sends the pulse to outa, sb = 1 to outb (sb = not sa); fixed cascode gates, the output switches gated by up·sa, up·sb, dn·sa, dn·sb, so a steer change alone switches nothing; between pulses source and sink run into a dump node that a buffer holds at the mean of outa and outb, so no drain collapses to a rail; up and dn drive it (dn one PFD inverter after dnb, like up), upb and dnb are unused; ≈ 0.55–0.6 mA from vdd |
| dac_bit | vdd vss d win sa sb outa outb vbn vcas | sinks m·Iu (Iu ≈ 8 µA at unity trim, tt) from the steered output while d and win are high: the sink sits under a cascode whose gate stays at vcas, so its own node stays put while the pump node moves; small switches steer the cascode's drain to outa, outb or a dump |
| dac_trim | vdd vss t6 t5 t4 t3 t2 t1 t0 iin vbn vcas | vbn sets Iu ≈ 8 µA × (42 + t)/84 at tt; vcas, from a replica of the unit's sink and cascode, holds the units' sink node at ≈ 0.17 V (the master sits under the same cascode); the input mirror's noise filter (≈ 0.17 MHz, near the pump's mirror poles) sits ahead of the trim's switches, so a trim step is not delayed by it |
| cpdac | vdd vss ref up upb dn dnb steer c5 c4 c3 c2 c1 c0 t6 t5 t4 t3 t2 t1 t0 outa outb ibp ibn ib_win ib_trim icp2 icp1 icp0 win | the pump's drawn block: cp, six dac_bit (m = 32 … 1 on c5 … c0), dac_trim, dacwin and the two kit inverters (sg13g2_inv_4) that make sb = not steer and sa = not sb, wired as in pump; ib_win is dacwin's ib, ib_trim dac_trim's iin; win is the DAC window (for the pump's lock detector); sa, sb, vbn and vcas stay inside |
| lf_half | in vt vss c1 | series 2R ≈ 9.4 kΩ + C1/2 ≈ 33 pF, C2/2 ≈ 1.3 pF, R3 ≈ 5.0 kΩ; C3 is the varactor's tune-line capacitance on vt (≈ 0.7 pF a half with its route: third pole ≈ 45 MHz); in = pump node, vt = to the varactor, c1 = the C1/2 top plate (for the DM leak) |
| lf | outa outb vta vtb force vmid vss vdd | two lf_half, DM leak τ ≈ 0.2 µs, force = 1 ties both to vmid (vdd for the switches' drivers) |
| cmp | vdd vss inp inn clk q o4 o3 o2 o1 o0 | samples inp − inn on clk↑ (the logic drives clk = not ref, i.e. ref↓), q = 1 when inp > inn; o[4:0] the offset trim code (CMOS, from the logic through kit buffers): code 16 = no trim, each code up adds ≈ 0.47 mV to inp − inn (tt; 0.55 slow, 0.41 fast), monotonic; the sequencer's search is in the cmp trim bench |
| bias | vdd vss pd ib0 … ib11 ibp0 | see above |
| ckout | vdd vss ip in ck | CML → CMOS into the ADC clock tree (250 fF) |
| pll | vdd vss ref pd force vmid b3 b2 b1 b0 t6 t5 t4 t3 t2 t1 t0 p3 p2 p1 p0 c5 c4 c3 c2 c1 c0 steer fdiv_raw q ckout tp tn vta vtb short o4 o3 o2 o1 o0 icp2 icp1 icp0 late | the whole analog top; the coil (coil_pi on tp, tn) and the logic stay outside; short, o[4:0], icp[2:0] and late as in pump |
| pump | vdd vss ref up upb dn dnb c5 c4 c3 c2 c1 c0 steer t6 t5 t4 t3 t2 t1 t0 force vmid clk_cmp vta vtb q ibp ibn ib_win ib_trim short o4 o3 o2 o1 o0 icp2 icp1 icp0 late | cp + six dac_bit + dac_trim + dacwin + lf + cmp, and the inverter that makes sa/sb from steer; short = 1 ties vta to vtb (for the comparator's offset trim at the lock common mode), o[4:0] is the comparator's offset code (16 = none), icp[2:0] the pump current code (reset 4); late is the lock detector's sample (to the logic's late_i): a kit flip-flop clocked at the DAC window's end takes UP and not DN, so late = 1 means no divider edge had come by then; it holds until the next window's end |

## Timing contract (one reference cycle)

- ref↑ at t = 0 opens the DAC window (Tw ≈ 1.1 ns) and starts the UP pulse; the retimed divider
  edge fdiv↑ at ≈ 2.67 Tvco + Φ[n]·Tvco ends it (Φ > 0: the edge is late).
- The DAC code `c[5:0]` = 32 + 12Φ[n] and the steer `steer` = (Φ[n] ≥ 0) are set on ref↓ of the
  cycle before and hold through the window. `steer` = 1 sends pump and DAC to half A (sa = steer,
  sb = not steer).
- The comparator samples vta − vtb on ref↓.

## Notes from the levels' sources

What each file's opening comment said before the file was cut to its title; read it beside the file.

### spice/coil_pi.spice

```
The kit has no inductor model: the drawn coil stays outside the blocks, as this pi model.
Ports: tp tn vss. L = 1.6 nH differential, chosen for start-up (gm*Rp >= 2 at slow in every band).
Series R for Q = 10 at 3.69 GHz: R = 2*pi*3.69e9*1.6e-9/10 = 3.71 Ohm, half a side (symmetric model).
Substrate: 40 fF oxide + 500 Ohm to vss on each side.
```

### spice/divider.spice

```
Modulus 16 + P (P = p3..p0, 16-31; the loop uses 21-29) on four 2/3 cells,
retimed in two steps. Chain: stage 1 (fastest) is clocked by the VCO buffer, each cell's
output o clocks the next, each cell's mo is the previous cell's mi, stage 4's mi is held high.
Stages 1 and 2 are CML (div23_cml), stages 3 and 4 static CMOS (div23_cmos, clocked at fvco/4 and
below). Cell logic (flip-flops on the cell's clock rising): o' = NOR(o,sw), mo' = NOR(o,sw,not mi),
sw' = mo AND p. Each stage loads its p once a cycle, at the VCO edge 12 (p3: stage 4 samples it
on o3 falling, 4 periods after o3 rises at edge 8, and uses it on o3 rising at edge 16 as
before), 12 (p2), 14 (p1) and 15 (p0) periods after the VCO edge that launches fdiv_raw rising
(plus swallows already made in that cycle); the swallows all fall after VCO edge 14, so the
first 14 periods of every cycle are a plain count: stage 2's output rises 4, 8 and 12 VCO periods after the launching edge.
P timing rule: a P presented after fdiv_raw rising edge k (0.5-1.5 ns later, the logic's window)
sets the length of the period from edge k to edge k+1.
Retiming: fdiv_raw (stage 4, CMOS: a long, corner-dependent delay) is not sampled. Stage 2's mo
rises once a cycle, 12 VCO periods after the VCO edge that launches fdiv_raw rising, for every
P (the swallows all come later in the cycle); the retimer samples it on the VCO clock. So fdiv
rises a fixed 12 + 1.5 VCO periods (+ the retimer and cml2cmos delay) after the launching
edge, between fdiv_raw edges k and k+1: fdiv edge k ends the period that fdiv_raw edge k starts
plus 12 Tvco, and the retimed period k equals fdiv_raw's period k.
Tail currents: the CML stages are one schematic sized as a unit (100 uA a latch, 0.6 mA);
stage 1 is three units in parallel (every pin shared), stage 2 one. ib_s1, ib_s2 and ib_s3 are
joined here, so the 150 uA divides over the four units' reference diodes: 37.5 uA a unit. (An
instance m = 3 does not do it: ngspice passes m to the transistors, not to the resistors.)
```

### spice/lf.spice

```
Two lf_half, the DM leak between them, the force-to-vmid switches; vdd (the last port) feeds the
force switches' inverter.
CM (both halves in parallel): R 4.7k, C1 66 pF, C2 2.6 pF of its own plus the varactors' tune-line
capacitance beyond R3/2 (about 1.4 pF at tt), third pole about 45 MHz.
DM: the leak Rl between the two halves' C1/2 top plates (lf_half port c1). DM half circuit at a
C1 plate: Rl/2 to the virtual ground, C1/2 in parallel with (2R + C2/2 + C3/2); its slow pole is
  tau_dm = (Rl/2)*(C1/2 + C2/2 + C3/2) = 5.70k*35.0p = 0.20 us      (the plan's value)
A leak between the pump nodes instead would add 2R*C1/2 = 0.31 us (0.51 us in all: the first cut).
Rl/2 = 5.70k also sets the DM gain: the mean DM current I_dm gives vta - vtb = I_dm * Rl
(0.57 mV per 1 % gain error).
```

### spice/vco.spice

```
The level above the leaves: core, two varactor halves, 4-bit band bank; the coil (coil_pi) sits
outside, on tp/tn. Ports: vdd vss tp tn vta vtb b3 b2 b1 b0 ibias. Band code B = b[3:0]; B = 0 is
the highest band. Figures: the oscillator bench (benches/vco.tcl) prints them at each corner.
Design notes (what you see -> cause -> fix):
- gates straight on the tank: Kvco 439 -> 25 MHz/V across 0.30-0.70 V (the gate follows the tank's
  common mode) -> gates through cap_cmim, DC from rppd taps (vco_var).
- the tank swing (~0.5 V a side) spreads each slice's C-V step over ~1 V of vt, so staggered taps
  move the Kvco curve little; the vdd taps shift it by ~+-0.06 V between slow and fast -> taps
  vdd, 0.92 vdd, 0.854 vdd, the lowest tap's slice 1.3x: Kvco 180-250 MHz/V and +-13 % over
  0.40-0.75 V at every corner; 0.8 % to spare at fast (bottom, 181.5) and 1.9 % at slow (top, 245.3).
- start-up gm*Rp 1.39 at slow with 1.2 nH and the old varactor (Q ~12 at l = 0.35u) -> coil 1.6 nH,
  varactor l = 0.2u (Q ~25): 2.1 at slow (1.9 at Q 8); fixed C 0.50 -> 0.10 pF for the same bands.
- supply pushing -330 to -460 MHz/V: the taps follow vdd (about 0.9 Kvco of it), the rest is the core.
```
