* Analog top
* The blocks of the architecture, section 2; ports and their meaning in doc/interfaces.md.
* The coil (coil_pi on tp, tn) and the logic stay outside, in the deck.
.subckt pll vdd vss ref pd force vmid b3 b2 b1 b0 t6 t5 t4 t3 t2 t1 t0 p3 p2 p1 p0
+ c5 c4 c3 c2 c1 c0 steer fdiv_raw q ckout tp tn vta vtb short o4 o3 o2 o1 o0 icp2 icp1 icp0 late

* the bias: a beta multiplier feeds the blocks with 50 uA references, its pump reference
* (V_GS/R on rppd) the pump level (ibp0, ib8, ib10), and the two, half each, the divider
* (ib2-ib7) (doc/interfaces.md, Bias)
xbias vdd vss pd ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ibp0 bias
* oscillator, buffer, divider and clock output
xosc vdd vss tp tn vta vtb b3 b2 b1 b0 p3 p2 p1 p0 fdiv fdiv_raw ckout ib0 ib1 ib2 ib3 ib4 ib5
+ ib6 ib7 vcodiv
* phase-frequency detector of kit flip-flops
xpfd vdd vss ref fdiv up upb dn dnb pfd
* the comparator samples on ref falling: its clock is ref inverted (one kit inverter)
xcki clk_cmp ref vdd vss sg13g2_inv_1
* split pump, 6-bit DAC with its trim and window, split filter, comparator, and the lock
* detector's late sample (to the logic's late_i)
xpump vdd vss ref up upb dn dnb c5 c4 c3 c2 c1 c0 steer t6 t5 t4 t3 t2 t1 t0 force vmid
+ clk_cmp vta vtb q ibp0 ib8 ib9 ib10 short o4 o3 o2 o1 o0 icp2 icp1 icp0 late pump
* spare reference (ib11) ends in a dummy diode load so that the bias sees its full load
Rib11 ib11 vss 10k

* wire loads until drawn (0.2 fF/um of planned route)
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
