* Oscillator and divider twin
.subckt vcodiv vdd vss tp tn vta vtb b3 b2 b1 b0 p3 p2 p1 p0 fdiv fdiv_raw ckout
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 w=0.25 c0=2
* count helpers: smooth step, wrap to 0..64, the two output pulses, VCO periods since
* t = 0, the modulus
.func hs(x) = 0.5*(1 + tanh(x/w))
.func wrap(x) = x - 64*floor(x/64)
.func rawp(u, m) = hs(u) - hs(u - 8) + hs(u - m)
.func retp(u) = hs(u - vcodiv_dr) - hs(u - vcodiv_dr - 4)
.func cyc() = vcodiv_f0*(time + 1e-9*v(q)) + c0
.func modulus() = 16 + 8*(v(p3) > 0.5*v(vdd)) + 4*(v(p2) > 0.5*v(vdd)) + 2*(v(p1) > 0.5*v(vdd)) + (v(p0) > 0.5*v(vdd))

* Tune lines
* the varactor halves' measured capacitance
Cta vta vss {vcodiv_ct}
Ctb vtb vss {vcodiv_ct}

* Output phase
* q: lead of the output phase on f0 t, in ns on 1 pF; each half tunes half the varactor
Bq vss q I = (time > 0)*1e-3*(0.5*(vcodiv_f(v(vta)) + vcodiv_f(v(vtb)))/vcodiv_f0 - 1)
Cq q vss 1p
Rq q vss 1e12

* Count registers
* x, y hold the last and next edge's count mod 64 (integers, rounded when read);
* z selects the base; the other register tracks base + modulus
Bx vss xh I = v(zx)*10m*(wrap(nint(v(yh)) + modulus()) - v(xh))
Cx xh vss 1p
Rx xh vss 1e12
By vss yh I = v(zy)*10m*(wrap(nint(v(xh)) + modulus()) - v(yh))
Cy yh vss 1p
Ry yh vss 1e12

* Outputs
Braw fraw_i vss V = v(vdd)*((1 - v(z))*rawp(wrap(cyc() - nint(v(xh))), modulus())
+ + v(z)*rawp(wrap(cyc() - nint(v(yh))), modulus()))
Bret fdiv_i vss V = v(vdd)*((1 - v(z))*retp(wrap(cyc() - nint(v(xh)))) + v(z)*retp(wrap(cyc() - nint(v(yh)))))

* output drivers: kit buffers, as the divider's CMOS outputs
Xraw fdiv_raw fraw_i vdd vss sg13g2_buf_1
Xret fdiv fdiv_i vdd vss sg13g2_buf_1

* Select toggle
* z flips 200 ps after each fdiv_raw edge, before P moves (0.5 ns); the register that was base
* starts tracking 100 ps after that
Araw [fdiv_raw] [draw] vcodiv_in
.model vcodiv_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
* one threshold: a 0-U-1 crossing does not clock the flip-flop
Atog dzb draw dnull dnull dz dzb vcodiv_ff
.model vcodiv_ff d_dff(clk_delay=200e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
Anull dnull vcodiv_zero
.model vcodiv_zero d_pulldown(load=1e-12)
Adly dz dzd vcodiv_dly
.model vcodiv_dly d_buffer(rise_delay=100e-12 fall_delay=100e-12)
Azo [dz dzd] [z zd] vcodiv_out
.model vcodiv_out dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)
* x tracks while z and zd are high, y while both are low
Bzx zx vss V = v(z)*v(zd)
Bzy zy vss V = (1 - v(z))*(1 - v(zd))

* Bias pins and tank
* each reference pin sinks 50 uA like its block's diode; the tank pins rest at vss
Rib0 ib0 vss 10k
Rib1 ib1 vss 10k
Rib2 ib2 vss 10k
Rib3 ib3 vss 10k
Rib4 ib4 vss 10k
Rib5 ib5 vss 10k
Rib6 ib6 vss 10k
Rib7 ib7 vss 10k
Rtp tp vss 1k
Rtn tn vss 1k
Rck ckout vss 1meg
.ends vcodiv
