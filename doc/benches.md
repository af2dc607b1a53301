# Running the benches

This page tells you how the project's benches run, so that you can run one by hand while you
design and read what it prints.

## A run folder

A bench is a plain ngspice deck that starts with two includes:

| include | what it holds | where it comes from |
|---|---|---|
| `header.spice` | the kit's models of the corner, `.temp`, `.param vdd` | `$SIGNOFF_HEADER` under signoff; by hand, the corner table of the specification (section 2) |
| `cells.spice` | the leaf netlists, the kit's standard cells, the hand-SPICE levels | `$SIGNOFF_NETLIST` under signoff; by hand, `build/netlist/*.spice` (`make netlist`) and `spice/*.spice` |

`benches/lib/bench.tcl` writes both, with a `.spiceinit` (one thread, the kit's OSDI models),
into a run folder (`bench::prepare DIR CORNER ?MISMATCH?`) and runs a deck there
(`bench::run DIR DECK ?SUBST? ?NEED? ?TAG?`): it fills `@KEY@` placeholders, writes the run's own
copy and log (`TAG.sp`, `TAG.log`), and ends the bench on any ngspice error or missing measure.
Signoff writes its netlist as the run folder's `cells.spice`; the plumbing reads it once.

## Commands

| command | what it does |
|---|---|
| `tclsh benches/lib/run_deck.tcl DECK ?CORNER? ?RUNDIR?` | runs one block deck (`benches/blocks/*.sp`) at one corner and prints its `name = value` lines; exit 1 on a simulation error; default folder `build/runs/DECK/CORNER` |
| `tclsh benches/lib/netlist.tcl SCH OUTDIR` | netlists one xschem leaf as a `.subckt` (`xschem -n -s -q -x`); `make netlist` runs it for every leaf |
| `tclsh benches/lib/results.tcl LOG...` | writes doc/results.md from the logs of `make` (`build/runs/BENCH-CORNER.out`); the table says it is generated |
| `tclsh tests/run.tcl` | the own tests, below; ends with `K passed, N failed`, exit 1 when any failed or could not run |

## Own tests

| test | what it checks |
|---|---|
| ports | every leaf netlist and hand-SPICE level has the ports of doc/interfaces.md, in order |
| floating | no leaf has an unlabelled net |
| reasons | every device of every leaf schematic has its size reason in a text beside it |
| twin | the loop's oscillator and divider twin counts its moduli exactly (tests/cases/vcodiv_twin.sp) |
| model | the model's linear loop against the closed form of the architecture's section 3 case (tests/cases/model_closed_form.txt), its filter step against the matrix exponential, its spur reading of a known line (`tclsh tests/model_loop.tcl`, a few seconds) |
| rtl | the RTL bench (`tclsh rtl/tb/run.tcl`) passes |
