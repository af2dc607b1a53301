* pll -- the whole analog top of bombus-tone (hand SPICE level).
* Blocks of the architecture, section 2, wired as its block diagram; the coil (coil_pi) and the
* logic stay outside: the deck puts the coil on tp/tn and drives p, c, steer from the logic.
* Ports: supplies; ref (150 MHz, CMOS); pd (bias off); force, vmid (filter preset);
* b[3:0] band; t[6:0] DAC trim; p[3:0] modulus - 16; c[5:0] DAC code; steer (1 = half A);
* fdiv_raw (stage-4 output, clocks the logic); q (comparator); ckout (to the ADC clock tree);
* tp, tn (tank); vta, vtb (tune halves).
.subckt pll vdd vss ref pd force vmid b3 b2 b1 b0 t6 t5 t4 t3 t2 t1 t0 p3 p2 p1 p0
+ c5 c4 c3 c2 c1 c0 steer fdiv_raw q ckout tp tn vta vtb

* one beta multiplier feeds every block with 50 uA references (docs/interfaces.md, Bias)
xbias vdd vss pd ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ibp0 bias
* the oscillator: core, 4-bit bank and the two varactor halves; tuned by the common mode of vta, vtb
xvco vdd vss tp tn vta vtb b3 b2 b1 b0 ib0 vco
* CML buffer isolating the tank; drives divider, retimer and ckout
xbuf vdd vss tp tn ckp ckn ib1 vcobuf
* four 2/3 cells and the retimer; fdiv is retimed on the VCO clock
xdiv vdd vss ckp ckn p3 p2 p1 p0 fdiv fdiv_raw ib2 ib3 ib4 ib5 ib6 ib7 divider
* phase-frequency detector of kit flip-flops
xpfd vdd vss ref fdiv up upb dn dnb pfd
* the comparator samples on ref falling: its clock is ref inverted (one kit inverter)
xcki clk_cmp ref vdd vss sg13g2_inv_1
* split pump, 6-bit DAC with its trim and window, split filter, comparator
xpump vdd vss ref up upb dn dnb c5 c4 c3 c2 c1 c0 steer t6 t5 t4 t3 t2 t1 t0 force vmid
+ clk_cmp vta vtb q ibp0 ib8 ib9 ib10 pump
* the ADC sampling clock
xck vdd vss ckp ckn ckout ckout
* spare reference (ib11) ends in a dummy diode load so that the bias sees its full load
Rib11 ib11 vss 10k

* wire loads until drawn (0.2 fF/um of planned route)
* tank to the buffer and the varactors: 60 um each side
Cwire_tp tp vss 12f
Cwire_tn tn vss 12f
* buffer to divider stage 1, retimer clock and ckout: 150 um each side
Cwire_ckp ckp vss 30f
Cwire_ckn ckn vss 30f
* retimed divider edge to the PFD: 100 um
Cwire_fdiv fdiv vss 20f
* PFD to the pump switches: 50 um each
Cwire_up up vss 10f
Cwire_upb upb vss 10f
Cwire_dn dn vss 10f
Cwire_dnb dnb vss 10f
* reference to PFD, window and comparator clock: 200 um
Cwire_ref ref vss 40f
* tune lines from the filter to the varactors: 150 um each
Cwire_vta vta vss 30f
Cwire_vtb vtb vss 30f
.ends pll
