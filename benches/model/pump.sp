* Model bench: pump and DAC charge
.include header.spice
.include cells.spice

Vdd  vdd 0 {vdd}
* reference: one edge, through a kit inverter chain to each pump (the pll's ref line)
Vrefi refi 0 pulse(0 {vdd} 1n 20p 20p 3.313n 100n)
Xrb1 refbb refi vdd 0 sg13g2_inv_1
Xrb2 refb refbb vdd 0 sg13g2_inv_4
* UP and DN: altered a charge, parked past the run when unused
Vup  up  0 pulse(0 {vdd} 200n 20p 20p 1n 400n)
Vupb upb 0 pulse({vdd} 0 200n 20p 20p 1n 400n)
Vdn  dn  0 pulse(0 {vdd} 200n 20p 20p 1n 400n)
Vdnb dnb 0 pulse({vdd} 0 200n 20p 20p 1n 400n)
* steer = 1: pump and DAC into half A
Vst  steer 0 {vdd}
* b's code; a's code stays 0
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vc00 c00 0 0
Vt6 t6 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
* filter released, comparator clock still (its kickback does not pass the charge probe)
Vforce force 0 0
Vmid vmid 0 0.575
Vclk clk_cmp 0 0
* comparator trim at its middle (16), the tune lines not shorted
Vshort short 0 0
Vo4 o4 0 {vdd}
Vo3 o3 0 0
Vo2 o2 0 0
Vo1 o1 0 0
Vo0 o0 0 0
* each pump's references from its own bias leaf, as in the pll (pd low): ibp0 to ibp, ib8 to ibn,
* ib9 to the window's ib, ib10 to the DAC trim's iin; the other outputs end in diode loads
Vpd pd 0 0
* the bias leaves on their own supply source, so that i(vdd) stays the pumps'
Vddb vddb 0 {vdd}
xbiasb vddb 0 pd ib0b ib1b ib2b ib3b ib4b ib5b ib6b ib7b ibnb ibwb ibtb ib11b ibpb bias
XMl0b ib0b ib0b 0 0 sg13_lv_nmos w=2u l=0.26u
XMl1b ib1b ib1b 0 0 sg13_lv_nmos w=2u l=0.26u
XMl2b ib2b ib2b 0 0 sg13_lv_nmos w=2u l=0.26u
XMl3b ib3b ib3b 0 0 sg13_lv_nmos w=2u l=0.26u
XMl4b ib4b ib4b 0 0 sg13_lv_nmos w=2u l=0.26u
XMl5b ib5b ib5b 0 0 sg13_lv_nmos w=2u l=0.26u
XMl6b ib6b ib6b 0 0 sg13_lv_nmos w=2u l=0.26u
XMl7b ib7b ib7b 0 0 sg13_lv_nmos w=2u l=0.26u
XMl11b ib11b ib11b 0 0 sg13_lv_nmos w=2u l=0.26u
* pump current: the reset icp code 4 (icp2 icp1 icp0 = 1 0 0)
Xb vdd 0 refb up upb dn dnb c5 c4 c3 c2 c1 c0 steer t6 t5 t4 t3 t2 t1 t0 force vmid
+ clk_cmp vtab vtbb qb ibpb ibnb ibwb ibtb short o4 o3 o2 o1 o0 vdd 0 0 lateb pump
* the tune lines held at vtune through 1 MOhm (70 us with the filter: still over a charge)
Vtune vtune 0 0.575
* twin a (benches/model/pump_a.spice) where the run needs the pulses' charge alone
@TWIN@
Rtab vtab vtune 1meg
Rtbb vtbb vtune 1meg
.options method=trap reltol=1e-4 chgtol=1e-16

.control
@POINTS@
.endc
.end
