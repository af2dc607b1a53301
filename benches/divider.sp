* Divider bench deck
.include header.spice
.include cells.spice
.param fvco=@FVCO@ amp=@AMP@
* supplies: divider, buffer, ckout, logic buffers, probe and PFD apart (each block's current)
Vdd vdd 0 {vdd}
Vdb vddb 0 {vdd}
Vdc vddc 0 {vdd}
Vdl vddl 0 {vdd}
Vdp vddp 0 {vdd}
Vbs vbs 0 {vdd}
* tank-like source: tp - tn rises through zero at n/fvco
Vtp tp 0 SIN({vdd/2} {amp} {fvco} 0 0 0)
Vtn tn 0 SIN({vdd/2} {amp} {fvco} 0 0 180)
* 50 uA references from the bias block, one a pin
Ib1 vbs ib1 50u
Ib2 vbs ib_s1 50u
Ib3 vbs ib_s2 50u
Ib4 vbs ib_s3 50u
Ib5 vbs ib_c2c 50u
Ib6 vbs ib_rt 50u
Ib7 vbs ib_c2c2 50u
Ib8 vbs ib_pr 50u
Ib9 vbs ib_pc 50u
* the part of vcodiv that runs at the VCO frequency, less the core
Xbuf vddb 0 tp tn ckp ckn ib1 vcobuf
Xdut vdd 0 ckp ckn p3 p2 p1 p0 fdiv fdiv_raw ib_s1 ib_s2 ib_s3 ib_c2c ib_rt ib_c2c2 divider
Xck vddc 0 ckp ckn ckadc ckout
* wire loads of spice/vcodiv.spice: buffer to the divider, retimer and ckout, 150 um a side
Cwire_ckp ckp 0 30f
Cwire_ckn ckn 0 30f
* ckout's load: the ADC clock tree
Ctree ckadc 0 250f
* fdiv: the PFD (ref held low) and its 100 um route (spice/pll.spice)
Xpfd vddp 0 0 fdiv up upb dn dnb pfd
Cwire_fdiv fdiv 0 20f
* fdiv_raw: the logic's clock input and route
Cl_fraw fdiv_raw 0 20f
* the logic, idealised: a state machine on fdiv_raw rising, state k's P after edge k
Aclk [fdiv_raw] [dclk] clkin
.model clkin adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Azero dzero zero0
.model zero0 d_pulldown(load=1e-15)
Aseq [dzero] dclk dzero [dp3 dp2 dp1 dp0] seq
.model seq d_state(clk_delay=@PDELAY@ reset_delay=1e-12 state_file="div_seq.state" reset_state=0)
Apout [dp3 dp2 dp1 dp0] [pl3 pl2 pl1 pl0] pout
.model pout dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
* the logic's outputs through kit buffers
Xb3 p3 pl3 vddl 0 sg13g2_buf_1
Xb2 p2 pl2 vddl 0 sg13g2_buf_1
Xb1 p1 pl1 vddl 0 sg13g2_buf_1
Xb0 p0 pl0 vddl 0 sg13g2_buf_1
* probe: the same retimer on a copy of the divider's clock (no load on it), swept data pulses
Ecp ckpe 0 ckp 0 1
Ecn ckne 0 ckn 0 1
Vprp prp 0 PWL(@PRP@)
Vprn prn 0 PWL(@PRN@)
Xpr vddp 0 prp prn ckne ckpe pop pon ib_pr retimer
* the probe's load: the divider's retimer load (cml2cmos, wires)
Xpc vddp 0 pop pon pfo ib_pc cml2cmos
Cpo pop 0 4f
Cpn pon 0 4f
Cpf pfo 0 10f
.options method=trap
.control
set xtrtol=7
tran 1p @TSTOP@ 0 @TMAX@
let smp = v(ckn) - v(ckp)
let ckd = v(ckp) - v(ckn)
let o1d = v(xdut.o1p) - v(xdut.o1n)
let mo2 = v(xdut.mo2p) - v(xdut.mo2n)
let rtd = v(xdut.rtp) - v(xdut.rtn)
let prd = v(prp) - v(prn)
let pod = v(pop) - v(pon)
wrdata @TAG@_smp.txt smp
wrdata @TAG@_ckd.txt ckd
wrdata @TAG@_o1d.txt o1d
wrdata @TAG@_mo2.txt mo2
wrdata @TAG@_mo2p.txt v(xdut.mo2p)
wrdata @TAG@_rtd.txt rtd
wrdata @TAG@_prd.txt prd
wrdata @TAG@_pod.txt pod
wrdata @TAG@_fraw.txt v(fdiv_raw)
wrdata @TAG@_fdiv.txt v(fdiv)
wrdata @TAG@_o3.txt v(xdut.o3)
wrdata @TAG@_p3.txt v(p3)
wrdata @TAG@_p0.txt v(p0)
wrdata @TAG@_ckadc.txt v(ckadc)
meas tran i_div avg i(vdd) from=@TJ0@ to=@TSTOP@
meas tran i_buf avg i(vdb) from=@TJ0@ to=@TSTOP@
meas tran i_ck avg i(vdc) from=@TJ0@ to=@TSTOP@
.endc
.end
