# Crossing corners

The specification's corners pair slow transistors with a hot die, low supply and worst-case
passives, and fast transistors with a cold die, high supply and best-case passives. A block can
also fail where those pairs cross. This page gives you the block decks at four crossing corners,
the figures that moved, and what is still open. It is a run outside CI (issue 6, part 8), but
for the divider chain on the bias block at slow_cold, which CI's sign-off runs (the rows
chain_counts and chain_counts_retimed).

## The run

`tclsh benches/crossings.tcl 2` runs every block deck of `benches/blocks/` (the divider's long
sequences aside: `div_fast.sp` stands for them) at each corner below, two decks side by side, one
ngspice thread each, in `build/runs/crossings/CORNER/DECK`, and prints one table line a figure.

| corner | transistors | supply (V) | temperature (°C) | passives (res, cap, hbt) |
|---|---|---|---|---|
| slow_cold | ss | 1.14 | −40 | wcs |
| fast_hot_low | ff | 1.14 | 105 | bcs |
| slow_bcs | ss | 1.14 | 105 | bcs |
| fast_wcs | ff | 1.26 | −40 | wcs |

Run: `tclsh benches/crossings.tcl 2` by hand on the revision before the ckout duty loop, 89
minutes on a machine loaded by other benches. The ckout decks of that run picked up netlists of
the ckout while it was being reworked; the ckout figures below are from a second run of its deck
alone on the final ckout (`tclsh benches/lib/run_deck.tcl benches/blocks/ckout.sp CORNER
build/runs/crossings/CORNER/ckout`, each corner). No other deck was run twice.

The bias deck's rows and the divider chain's are from a later revision, the one whose divider
references join the beta multiplier and the pump reference: `tclsh
benches/lib/run_deck.tcl benches/blocks/bias.sp CORNER` and `tclsh benches/chain.tcl CORNER` by
hand at each crossing. The chain bench feeds the
oscillator, buffer, divider and clock output from the bias block as the analog top does
(doc/benches.md).

## What moved

Each line gives the deck's figure at the four corners, in the order of the table above, and the
limit that the specification's corners hold it to, where there is one.

| block (deck) | figure | slow_cold | fast_hot_low | slow_bcs | fast_wcs | at the specification's corners |
|---|---|---|---|---|---|---|
| bias (bias.sp) | the beta multiplier's outputs, ib0 (µA) | 31.4 | 75.5 | 67.0 | 35.9 | the deck's own window 35–70 (its startup_ok is 0 at slow_cold and fast_hot_low for this alone) |
| bias (bias.sp) | the divider's references, ib2 (µA) | 44.5 | 58.6 | 61.5 | 40.4 | 49.9 / 48.7 / 52.0 at tt / slow / fast |
| oscillator (vco_startup.sp) | start-up gm·Rp, Q 10 | **1.52** | 3.07 | 2.26 | 3.61 | ≥ 2 at slow (the plan) |
| oscillator (vco_startup.sp) | core tail current (mA) | 0.69 | 3.26 | 1.82 | 3.17 | |
| vcobuf (vcobuf.sp) | swing a side (V) | 0.392 | 0.380 | 0.336 | 0.452 | |
| divider (div_fast.sp, 4.1 GHz, ideal clock) | wrong periods | 0 | **deck failed** | **deck failed** | 0 | 0 |
| divider (div_fast.sp) | current (mA) | 3.86 | — | — | 4.52 | budget 4.0 |
| divider chain on the bias block (chain bench) | wrong fdiv_raw / fdiv periods over the band search's trials at vmid and three channels through moduli 21–29 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 (chain_counts, at slow_cold) |
| divider chain (chain bench) | the highest frequency judged (GHz) | 3.805 | 3.779 | 3.783 | 3.822 | |
| comparator (cmp.sp) | decisions not resolved in time | **14** | 0 | 0 | 0 | 0 |
| comparator (cmp.sp) | decision time (ps) | 739 | 646 | 874 | 452 | |
| pump (cp_out.sp) | UP / DN at DC at 0.85 V (µA) | 345 / 349 | 383 / 432 | 357 / 403 | 382 / 378 | |
| pump (charge.sp) | UP/DN apart at the window's top (%) | −1.4 | **−13.0** | **−12.2** | −0.6 | ≤ 5 (pump_updn_balance) |
| DAC (charge.sp) | step at the window's middle against the plan (%) | −15.8 | +9.1 | −7.4 | +12.3 | within the trim's span (3.8–4.0 here) |
| DAC (charge.sp) | INL at code 32, window's middle (%) | 0.04 | −0.03 | 0.04 | 0.07 | |
| filter (lf.sp) | zero / second pole / third pole (MHz) | 0.43 / 7.83 / 42.3 | 0.63 / 10.7 / 50.3 | 0.63 / 10.7 / 50.3 | 0.43 / 7.83 / 42.3 | the passives' corners alone |
| pump level (pump_level.sp) | supply current (mA) | 1.43 | 1.83 | 1.61 | 1.80 | budget 1.5 (pending) |
| PFD (pfd.sp) | reset pulse (ps) | 621 | 418 | 638 | 330 | |
| ckout (ckout.sp, final design) | duty over a divider period (%) | **3.2–56.9** | 51.4–51.7 | **44.2–57.9** | 50.8–51.0 | 47–53 |
| ckout (ckout.sp, final design) | 20–80 % rise / fall (ps) | **279.9** / **39.0** | 23.2 / 24.6 | **35.7** / **36.0** | 17.5 / 18.3 | ≤ 35 |

The deck "failed" at fast_hot_low and slow_bcs means its measures ran out: fdiv_raw had fewer
rising edges than the 4.1 GHz sequence needs, so the divider miscounts there. Both corners have
best-case resistors at low supply and a hot die, which lowers the CML stages' swing. At fast the
bank tops out at 3.92 GHz, so 4.1 GHz is not a search frequency at fast_hot_low; at slow_bcs
(slow transistors, best-case capacitors) it may be.

## Open

Not mended in this revision; each stands in signoff/pending (crossings):

- the oscillator's start-up margin at slow and cold, 1.52 at Q 10: the core's tail falls to
  0.69 mA with the bias reference at 31 µA;
- the divider at 4.1 GHz on ideal references with best-case resistors at low supply and hot
  (fast_hot_low, slow_bcs; div_fast.sp); on the bias block the chain counts right at every
  channel and search trial there, the highest at 3.78 GHz;
- the comparator at slow and cold: 14 decisions not resolved in time;
- the pump's UP and DN 12–13 % apart at the window's top where the transistors and the passives
  cross (fast_hot_low, slow_bcs);
- the clock output at slow and cold (duty 3.2–56.9 %, rise 280 ps: the chain barely switches)
  and with slow transistors and best-case passives (44.2–57.9 %, 35.7 / 36.0 ps);
- the beta multiplier's spread, 31–76 µA, which the oscillator, the buffer, the comparator and
  the clock output follow (the divider's references, half from it and half from the pump
  reference, hold 40–62 µA);
- the loop's bandwidth fails its row (3.0–5.0 MHz at every corner) at two crossings: above
  5 MHz with slow transistors at 1.14 V and −40 °C, and below 3 MHz with fast transistors at
  1.14 V and 105 °C. The filter's poles move with the passives alone (the table); the pump's
  current, which follows its reference's V_GS over rppd, and the oscillator's gain move with the
  transistors and the temperature.
