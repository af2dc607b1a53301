* LC oscillator
* The level above the leaves: core, two varactor halves, 4-bit band bank; the coil (coil_pi) sits
* outside, on tp/tn. Ports: vdd vss tp tn vta vtb b3 b2 b1 b0 ibias. Band code B = b[3:0]; B = 0 is
* the highest band. Figures: the oscillator bench (benches/vco.tcl) prints them at each corner.
* Design notes (what you see -> cause -> fix):
* - gates straight on the tank: Kvco 439 -> 25 MHz/V across 0.30-0.70 V (the gate follows the tank's
*   common mode) -> gates through cap_cmim, DC from rppd taps (vco_var).
* - the tank swing (~0.5 V a side) spreads each slice's C-V step over ~1 V of vt, so staggered taps
*   move the Kvco curve little; the vdd taps shift it by ~+-0.06 V between slow and fast -> taps
*   vdd, 0.92 vdd, 0.854 vdd, the lowest tap's slice 1.3x: Kvco 180-250 MHz/V and +-13 % over
*   0.40-0.75 V at every corner; 0.8 % to spare at fast (bottom, 181.5) and 1.9 % at slow (top, 245.3).
* - start-up gm*Rp 1.39 at slow with 1.2 nH and the old varactor (Q ~12 at l = 0.35u) -> coil 1.6 nH,
*   varactor l = 0.2u (Q ~25): 2.1 at slow (1.9 at Q 8); fixed C 0.50 -> 0.10 pF for the same bands.
* - supply pushing -330 to -460 MHz/V: the taps follow vdd (about 0.9 Kvco of it), the rest is the core.
.subckt vco vdd vss tp tn vta vtb b3 b2 b1 b0 ibias
* negative resistance, fixed tank C and the tail mirror from ib0 (50 uA in)
Xcore vdd vss tp tn ibias vco_core
* varactor half A, on the loop filter's half A tune line (gate taps from vdd)
Xvara tp tn vta vdd vss vco_var
* varactor half B, on half B
Xvarb tp tn vtb vdd vss vco_var
* band bank, binary weighted by m: b3 = 8 units ... b0 = 1 unit (one unit = one band step)
Xbank3 tp tn b3 vss vco_bank_bit m=8
Xbank2 tp tn b2 vss vco_bank_bit m=4
Xbank1 tp tn b1 vss vco_bank_bit m=2
Xbank0 tp tn b0 vss vco_bank_bit m=1
* tank route core - bank - varactors, ~50 um a side at 0.2 fF/um
Cwire_tp tp vss 10f
Cwire_tn tn vss 10f
.ends vco
