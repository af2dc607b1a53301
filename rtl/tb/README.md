# RTL bench: mash111 and pnc

`tclsh rtl/tb/run.tcl [RUN_FOLDER]` from the repository root (default `build/runs/rtl`).
One core, fixed seeds (the LFSR seed is a parameter of mash111), limits by cycle count.
It ends with `failures = N` and `K passed, N failed`; exit status 1 when N > 0.

| check | bench | what |
|---|---|---|
| lint | Verilator `--lint-only -Wall` | both modules clean |
| synth | Yosys `read_slang` + `synth` | both modules synthesise, no latches |
| phi_equals_sum | tb_mash_pnc | Φ equals the running sum of (M − nint − α − d) on every cycle of tests/cases/pnc_channel_sequence.txt (12 segments, 24.0 ↔ 25.2 jumps) |
| mean_modulus | tb_mash_pnc | mean of M over 10^5 cycles within 2^-21 + 4/n of N at 24.02, 24.6173, 25.18 (4/n: Φ's end effect over a finite window; without it the offset is the dither's 2^-21) |
| phi_bounded | tb_mash_pnc | Φ in (−2, 2) over 10^6 cycles with dither, and over 24.0 → 25.2 → 24.0 |
| code_range | tb_mash_pnc, tb_edge | c in 8 … 56 |
| pnc_disabled | tb_mash_pnc | c = 32, steer = 1 |
| code_of_edge | tb_edge, P_LATENCY 0 and 1 | behavioural divider counting VCO cycles + reference on the ideal N·Tvco grid: c − 32 − 12·e stays within the requantizer's ±2 (+0.02) of one fitted constant (the lock point), e = measured edge error in VCO periods; steer = sign of the measured Φ; c and steer steady through the 0.72 ns window |
| cosim_smoke | rtl/cosim/smoke.tcl | pll_logic_cosim in ngspice d_cosim (Icarus, ivlng): p0, c0 and steer change |

## P_LATENCY (pnc parameter, default 0)

Which divider period takes the P that the logic presents after fdiv_raw↑ k:
0 = the period from edge k to edge k+1; 1 = from edge k+1 to edge k+2; 2 = one more.
The pnc delays P against the code so that the code register, updated on edge n−1, holds the
Φ of edge n for each setting; the transistor divider's measured latency picks the value.

## Design failures met

- Φ path missed 5.0 ns at the slow corner (−0.02 ns, OpenSTA on the slow 1.08 V 125 °C
  library): 2·e3[n−1] − e3[n] − e3[n−2] was one 3-input 22-bit add. Fix: 2·e3[n−1] − e3[n−2]
  is formed a cycle ahead, one adder a cycle (slack +0.46 ns, mash111 +0.60 ns).
- P left the logic through an adder after the register (nint + y − 16), so it could glitch
  into the 2/3 cells. Fix: P is formed before the delay line and leaves a register.
- The divider bench never produced an edge: a reset declared low at time 0 gives no negedge,
  so the asynchronous-reset registers stayed X and the modulus compare never matched. Fix:
  the bench asserts reset at 1 ps.
- The code-range watch compared a 6-bit unsigned code with a signed longint (unsigned
  compare, the maximum stayed −99). Fix: the code is converted to longint first.
- The Verilator build of pll_logic_cosim (`ngspice vlnggen`) stopped ngspice with no CPU
  use: its d_cosim shim hands the model no command line, and `$value$plusargs` stops it.
  Fix: the plusargs block is Icarus-only (`ifndef VERILATOR`); under Verilator the settings
  are parameters (NINT, FRAC, PNC_EN, DITHER, P_LATENCY; `-G...` to vlnggen). The smoke deck
  then gives the same counts with either simulator. vlnggen names its library after the first
  `.v` file only: with `.sv` sources it writes a hidden `.so`, so give it the wrapper as `.v`.
