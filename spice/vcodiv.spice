* vcodiv -- oscillator and divider
* The tank, its buffer, the divider and the clock output: the part of the loop that runs at
* the VCO frequency (its twin, spice/behav/vcodiv.spice, stands for it in the loop's settling run).
.subckt vcodiv vdd vss tp tn vta vtb b3 b2 b1 b0 p3 p2 p1 p0 fdiv fdiv_raw ckout
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7
* core, 4-bit bank and the two varactor halves
xvco vdd vss tp tn vta vtb b3 b2 b1 b0 ib0 vco
* CML buffer isolating the tank
xbuf vdd vss tp tn ckp ckn ib1 vcobuf
* four 2/3 cells and the retimer
xdiv vdd vss ckp ckn p3 p2 p1 p0 fdiv fdiv_raw ib2 ib3 ib4 ib5 ib6 ib7 divider
* the ADC sampling clock
xck vdd vss ckp ckn ckout ckout
* wire loads until drawn (0.2 fF/um)
* tank to the buffer and the varactors: 60 um each side
Cwire_tp tp vss 12f
Cwire_tn tn vss 12f
* buffer to divider stage 1, retimer clock and ckout: 150 um each side
Cwire_ckp ckp vss 30f
Cwire_ckn ckn vss 30f
.ends vcodiv
