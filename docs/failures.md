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
