* Loop bench: the loop on one channel
.include header.spice
.include cells.spice
@FIT@

Vdd   vdd  0 {vdd}
* 150 MHz reference, clean (the specification, section 2, assumes it)
Vref  ref  0 @REF@
Vpd   pd   0 0
* tune preset: force holds both filter halves at vmid
Vforce force 0 pwl(0 {vdd} @TFORCE@ {vdd} '@TFORCE@+0.1n' 0)
Vvmid vmid 0 @VPRE@
* band and trim presets: from sources, because the co-simulation's outputs first move after the
* operating point (the DAC trim's 20 pF bias would take some 100 ns to follow them); the logic's
* preset outputs are read below and must agree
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
* pump current: the reset icp code 4 (the logic's icp output, read below, must agree)
Vi2 i2 0 {vdd}
Vi1 i1 0 0
Vi0 i0 0 0
* logic reset, released after the oscillator has started
Vrst rst_n 0 pwl(0 0 @TRST@ 0 '@TRST@+0.1n' {vdd})
* warm start: 16 fdiv clock pulses after the reset, before the divider's first edge: the fdiv
* domain's reset, channel word and modulator pipeline are through before the run's cycles
Vwarm warm 0 pulse(0 {vdd} '@TRST@+0.3n' 10p 10p 40p 100p 16)

Xpll vdd 0 ref pd force vmid b3 b2 b1 b0 t6 t5 t4 t3 t2 t1 t0 p3 p2 p1 p0
+ c5 c4 c3 c2 c1 c0 steer fdiv_raw q ckout tp tn vta vtb 0 vdd 0 0 0 0 i2 i1 i0 late pll
* coil outside the drawn blocks
Xcoil tp tn 0 coil_pi
* ADC clock tree
Ctree ckout 0 250f
* oscillator start-up kick
Ikick tp tn pulse(0 1m 0.1n 20p 20p 0.2n)

* Logic
* the logic (rtl/) in its preset mode, co-simulated with Icarus: the MASH 1-1-1 and the
* noise-cancellation path, the preset's band, trim and comparator code, and the lock detector
* with the pump level's late sample
Alog_in [rst_n ref fdiv_raw warm late] [d_rst d_ref d_fdiv d_warm d_late] log_in
.model log_in adc_bridge(in_low=@VTH@ in_high=@VTH@ rise_delay=1e-12 fall_delay=1e-12)
@COSIM@
* clock-to-output and route of the synthesised logic: 0.5 ns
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
+ [l_steer l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_p3 l_p2 l_p1 l_p0] log_out
.model log_out dac_bridge(out_low=0 out_high=@VDD@ out_undef=@VTH@ t_rise=30e-12 t_fall=30e-12)
* the logic's output cells: kit buffers into the analog blocks
Xo_steer steer l_steer vdd 0 sg13g2_buf_1
Xo_c5 c5 l_c5 vdd 0 sg13g2_buf_1
Xo_c4 c4 l_c4 vdd 0 sg13g2_buf_1
Xo_c3 c3 l_c3 vdd 0 sg13g2_buf_1
Xo_c2 c2 l_c2 vdd 0 sg13g2_buf_1
Xo_c1 c1 l_c1 vdd 0 sg13g2_buf_1
Xo_c0 c0 l_c0 vdd 0 sg13g2_buf_1
Xo_p3 p3 l_p3 vdd 0 sg13g2_buf_1
Xo_p2 p2 l_p2 vdd 0 sg13g2_buf_1
Xo_p1 p1 l_p1 vdd 0 sg13g2_buf_1
Xo_p0 p0 l_p0 vdd 0 sg13g2_buf_1
* the preset's settings, read at the end of the run; the lock detector's late miss
Alog_set [d_lmiss d_i2 d_i1 d_i0 d_short d_o4 d_o3 d_o2 d_o1 d_o0 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_b3 d_b2 d_b1 d_b0]
+ [s_lmiss s_i2 s_i1 s_i0 s_short s_o4 s_o3 s_o2 s_o1 s_o0 s_t6 s_t5 s_t4 s_t3 s_t2 s_t1 s_t0 s_b3 s_b2 s_b1 s_b0] log_out

* trap; reltol 3e-3 keeps Newton's iterations down; 1 TOhm from every node to ground (1 pA at
* 1 V) lets the operating point of the latches and the tank converge at every tune and trim
.options method=trap reltol=3e-3 rshunt=1e12
.save @SAVE@
+ v(late) v(s_lmiss) v(s_short) v(s_o4) v(s_o3) v(s_o2) v(s_o1) v(s_o0) v(s_t6) v(s_t5) v(s_t4) v(s_t3) v(s_t2) v(s_t1)
+ v(s_t0) v(s_b3) v(s_b2) v(s_b1) v(s_b0) v(s_i2) v(s_i1) v(s_i0)
.tran 5p @TSTOP@ 0 @TMAX@

.control
set xtrtol=7
run
@CONTROL@
* the logic's preset settings as words at the run's end
let n_end = length(time) - 1
let w_band = 0
foreach sig s_b3 s_b2 s_b1 s_b0
  let w_band = 2 * w_band + (v($sig)[n_end] gt @VTH@)
end
let w_trim = 0
foreach sig s_t6 s_t5 s_t4 s_t3 s_t2 s_t1 s_t0
  let w_trim = 2 * w_trim + (v($sig)[n_end] gt @VTH@)
end
let w_cmp = 0
foreach sig s_o4 s_o3 s_o2 s_o1 s_o0
  let w_cmp = 2 * w_cmp + (v($sig)[n_end] gt @VTH@)
end
let w_short = v(s_short)[n_end] gt @VTH@
let w_icp = 0
foreach sig s_i2 s_i1 s_i0
  let w_icp = 2 * w_icp + (v($sig)[n_end] gt @VTH@)
end
echo "preset_band = $&w_band"
echo "preset_trim = $&w_trim"
echo "preset_cmp = $&w_cmp"
echo "preset_short = $&w_short"
echo "preset_icp = $&w_icp"
.endc
.end
