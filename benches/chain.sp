* Divider chain bench deck
.include header.spice
.include cells.spice
* supplies: the chain, the logic's buffers
Vdd vdd 0 {vdd}
Vdl vddl 0 {vdd}
* reference held low: the PFD is fdiv's load only
Vref ref 0 0
Vpd pd 0 0

* the bias block, as pll instances it
Xbias vdd 0 pd ib0 ib1 ibm2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ibp0 bias
* the divider's first reference through an ammeter
Vm2 ibm2 ib2 0
* oscillator, buffer, divider and clock output, as pll instances them
Xosc vdd 0 tp tn vt vt b3 b2 b1 b0 p3 p2 p1 p0 fdiv fdiv_raw ckout ib0 ib1 ib2 ib3 ib4 ib5
+ ib6 ib7 vcodiv
* coil outside the drawn blocks
Xcoil tp tn 0 coil_pi
* tank start-up kick: 1 mA for 200 ps
Ikick tp tn pulse(0 1m 0.1n 20p 20p 0.2n)

* loads as pll has them
* the ADC clock tree on ckout
Ctree ckout 0 250f
* the PFD on fdiv, with its 100 um route
Xpfd vdd 0 ref fdiv up upb dn dnb pfd
Cwire_fdiv fdiv 0 20f
* the logic's clock input on fdiv_raw
Cl_fraw fdiv_raw 0 5f
* the bias's other outputs into their blocks' input diodes
* cp's ibn and ibp, the window's ib, the trim's iin, the spare's 10k (pll)
XMd8 ib8 ib8 0 0 sg13_lv_nmos w=2u l=0.26u
XMd9 ib9 ib9 0 0 sg13_lv_nmos w=2u l=0.26u
XMd10 ib10 ib10 0 0 sg13_lv_nmos w=2u l=0.26u
Rib11 ib11 0 10k
XMdp ibp0 ibp0 vdd vdd sg13_lv_pmos w=8u l=0.26u

* the logic's clock: fdiv_raw rising, from 1 ns on (the operating point sees no digital edge);
* the bench counts its edges, a first one at 1 ns among them where fdiv_raw starts high
Ven en 0 PWL(0 0 1n 0 1.01n 1)
Bfk fclk 0 V = v(fdiv_raw) * v(en)
Aclk [fclk] [dclk] clkin
.model clkin adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Azero dzero zero0
.model zero0 d_pulldown(load=1e-15)
.model pout dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
* P through kit buffers, as the logic's outputs
Xb3 p3 pl3 vddl 0 sg13g2_buf_1
Xb2 p2 pl2 vddl 0 sg13g2_buf_1
Xb1 p1 pl1 vddl 0 sg13g2_buf_1
Xb0 p0 pl0 vddl 0 sg13g2_buf_1
* band, tune and P (pl3-pl0) of this run
@DRIVE@
.options method=trap
.control
set xtrtol=7
tran 5p @TSTOP@ 0 5p
let tank = v(tp) - v(tn)
wrdata @TAG@_tank.txt tank
wrdata @TAG@_fraw.txt v(fclk)
wrdata @TAG@_fdiv.txt v(fdiv)
meas tran i_chain avg i(vdd) from=@TJ0@ to=@TSTOP@
meas tran i_ref avg i(vm2) from=@TJ0@ to=@TSTOP@
.endc
.end
