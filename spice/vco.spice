* LC oscillator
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
