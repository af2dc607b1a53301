* loop -- the whole transistor loop of bombus-tone on one channel, logic co-simulated.
* Filled in by benches/loop.tcl: band, trim, tune preset, channel, run length.
* The reference is a clean 150 MHz square wave (the specification, section 2, assumes it).
.include header.spice
.include cells.spice

Vdd   vdd  0 {vdd}
* 150 MHz reference, 20 ps edges, the train from @TREF0@ (placed by benches/loop.tcl), and one
* extra edge at 50 ps, ahead of the divider's first edge, so that the PFD starts ref-first
Vref  ref  ref0 pulse(0 {vdd} @TREF0@ 20p 20p 3.3133n 6.66667n)
Vref0 ref0 0 pulse(0 {vdd} 50p 20p 20p 0.5n 1)
Vpd   pd   0 0
* force ties both filter halves to vmid until @TFORCE@: the tune preset
Vforce force 0 pwl(0 {vdd} @TFORCE@ {vdd} '@TFORCE@+0.1n' 0)
Vvmid vmid 0 @VPRE@
* band and trim presets (from the oscillator and pump measurements of this run)
Vb3 b3 0 @B3@
Vb2 b2 0 @B2@
Vb1 b1 0 @B1@
Vb0 b0 0 @B0@
Vt6 t6 0 @T6@
Vt5 t5 0 @T5@
Vt4 t4 0 @T4@
Vt3 t3 0 @T3@
Vt2 t2 0 @T2@
Vt1 t1 0 @T1@
Vt0 t0 0 @T0@
* logic reset, released after the oscillator has started
Vrst rst_n 0 pwl(0 0 @TRST@ 0 '@TRST@+0.1n' {vdd})

Xpll vdd 0 ref pd force vmid b3 b2 b1 b0 t6 t5 t4 t3 t2 t1 t0 p3 p2 p1 p0
+ c5 c4 c3 c2 c1 c0 steer fdiv_raw q ckout tp tn vta vtb pll
* the coil, outside the drawn blocks
Xcoil tp tn 0 coil_pi
* the ADC clock tree
Ctree ckout 0 250f
* start-up kick of the oscillator
Ikick tp tn pulse(0 1m 0.1n 20p 20p 0.2n)

* logic: MASH 1-1-1 and the noise-cancellation path (rtl/), co-simulated with Icarus
Alog_in [rst_n ref fdiv_raw] [d_rst d_ref d_fdiv] log_in
.model log_in adc_bridge(in_low=@VTH@ in_high=@VTH@ rise_delay=1e-12 fall_delay=1e-12)
@COSIM@
* the co-simulated logic has no delays: its outputs go through 0.5 ns buffers, standing for the
* clock-to-output and route of the synthesised logic (the RTL bench and the divider bench take
* P arriving 0.5 to 1.5 ns after fdiv_raw rises)
Alog_dly0 d_steer q_steer log_dly
Alog_dly1 d_c5 q_c5 log_dly
Alog_dly2 d_c4 q_c4 log_dly
Alog_dly3 d_c3 q_c3 log_dly
Alog_dly4 d_c2 q_c2 log_dly
Alog_dly5 d_c1 q_c1 log_dly
Alog_dly6 d_c0 q_c0 log_dly
Alog_dly7 d_p3 q_p3 log_dly
Alog_dly8 d_p2 q_p2 log_dly
Alog_dly9 d_p1 q_p1 log_dly
Alog_dly10 d_p0 q_p0 log_dly
.model log_dly d_buffer(rise_delay=0.5e-9 fall_delay=0.5e-9)
Alog_out [q_steer q_c5 q_c4 q_c3 q_c2 q_c1 q_c0 q_p3 q_p2 q_p1 q_p0]
+ [steer c5 c4 c3 c2 c1 c0 p3 p2 p1 p0] log_out
.model log_out dac_bridge(out_low=0 out_high=@VDD@ out_undef=@VTH@ t_rise=30e-12 t_fall=30e-12)

* trap; reltol 3e-3 and a 10 ps step limit still give about 52 time points a VCO period on
* average (the truncation-error control sets them), with a quarter fewer Newton iterations than
* the defaults
.options method=trap reltol=3e-3
.save v(tp) v(tn) v(vta) v(vtb) i(vdd) v(xpll.fdiv)
.tran 5p @TSTOP@ 0 @TMAX@

.control
run
let vd = v(tp) - v(tn)
wrdata tank.txt vd
let vcm = 0.5*(v(vta) + v(vtb))
let vdm = v(vta) - v(vtb)
wrdata tune.txt vcm vdm
meas tran tdiv when v(xpll.fdiv)=@VTH@ rise=1 from=@TFORCE@
meas tran tdiv_a when v(xpll.fdiv)=@VTH@ rise=1 from=40n
meas tran tdiv_b when v(xpll.fdiv)=@VTH@ rise=6 from=40n
let fdiv_mean = 5/(tdiv_b - tdiv_a)
echo "fdiv_mean = $&fdiv_mean"
meas tran i_avg avg i(vdd) from=@TWIN@ to=@TSTOP@
meas tran vcm_end avg vcm from=@TWIN@ to=@TSTOP@
meas tran vdm_end avg vdm from=@TWIN@ to=@TSTOP@
.endc
.end
