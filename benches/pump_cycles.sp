* Pump bench: reference cycles with the locked timing
.include header.spice
.include cells.spice
.option method=trap
* charge to 0.1 fC on pulses of a few hundred fC
.option reltol=1e-4 chgtol=1e-16
.param vlock=@VLOCK@
Vdd vdd 0 {vdd}
* force off; vmid only biases the idle force switches
Vforce force 0 0
Vmid vmid 0 {vlock}

* Reference through a kit inverter chain
Vref0 ref0 0 pulse(0 {vdd} @TREF0@ 20p 20p 3.3133n 6.66667n)
Xr1 ref1 ref0 vdd 0 sg13g2_inv_1
Xr2 ref ref1 vdd 0 sg13g2_inv_4
* comparator clock: ref inverted, as in the pll
Xck clk_cmp ref vdd 0 sg13g2_inv_1

* Divider edge through the same chain
* ref + t_lock + Phi Tvco, from the bench's cycle list
Vdiv0 div0 0 pwl(@DIVPWL@)
Xd1 div1 div0 vdd 0 sg13g2_inv_1
Xd2 div div1 vdd 0 sg13g2_inv_4
Cwire_div div 0 20f
Xpfd vdd 0 ref div up upb dn dnb pfd
Cwire_up up 0 10f
Cwire_upb upb 0 10f
Cwire_dn dn 0 10f
Cwire_dnb dnb 0 10f

* Logic outputs through kit buffers
* code and steer change on ref falling of the cycle before
@LOGIC@

* Bias references from the bias leaf, as in the pll (pd low): ibp0 to the pump's ibp, ib8 to ibn,
* ib9 to the window's ib, ib10 to the DAC trim's iin; the other outputs end in diode loads
Vpd pd 0 0
* the bias on its own supply source, so that i(vdd) stays the pump level's
Vddb vddb 0 {vdd}
xbias vddb 0 pd ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ibn ib_win ib_trim ib11 ibp bias
XMl0 ib0 ib0 0 0 sg13_lv_nmos w=2u l=0.26u
XMl1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=0.26u
XMl2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=0.26u
XMl3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=0.26u
XMl4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=0.26u
XMl5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=0.26u
XMl6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=0.26u
XMl7 ib7 ib7 0 0 sg13_lv_nmos w=2u l=0.26u
XMl11 ib11 ib11 0 0 sg13_lv_nmos w=2u l=0.26u

* DAC trim from the bench's calibration
@TRIM@

* pump current: the reset icp code 4 (icp2 icp1 icp0 = 1 0 0)
Xp vdd 0 ref up upb dn dnb c5 c4 c3 c2 c1 c0 steer t6 t5 t4 t3 t2 t1 t0 force vmid clk_cmp
+ vta vtb q ibp ibn ib_win ib_trim short o4 o3 o2 o1 o0 vdd 0 0 late pump
* comparator trim at its middle code (16), short open
Vshort short 0 0
Vo4 o4 0 {vdd}
Vo3 o3 0 0
Vo2 o2 0 0
Vo1 o1 0 0
Vo0 o0 0 0
* varactor tune-line capacitance, measured by the oscillator bench (about 0.66 pF a half at tt)
Cvara vta 0 @CVAR@
Cvarb vtb 0 @CVAR@
* tune-line routes of the pll level, 150 um each
Cwire_vta vta 0 30f
Cwire_vtb vtb 0 30f

* Start in lock: every filter node at vlock
* the PFD reset (UP and DN low): its flip-flops can settle either way at the operating point,
* and a DN latched there dumps its current into half A until the first reference edge
.ic v(xp.outa)={vlock} v(xp.outb)={vlock} v(vta)={vlock} v(vtb)={vlock}
+ v(xp.xlf.c1a)={vlock} v(xp.xlf.c1b)={vlock} v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}

.control
tran 5p @TSTOP@ 0 @TMAX@
* Running charge into each half
let qa = integ(i(v.xp.vqa))
let qb = integ(i(v.xp.vqb))
let cm = (v(vta)+v(vtb))/2
let dm = v(vta)-v(vtb)
wrdata @TAG@.txt qa qb cm dm
meas tran i_avg avg i(vdd) from=@TAVG0@ to=@TSTOP@
let i_pump_ma = -i_avg*1e3
echo "i_pump_ma = $&i_pump_ma"
rusage time
.endc
.end
