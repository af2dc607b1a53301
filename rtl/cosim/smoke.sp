* Co-simulation smoke deck

.param vdd=1.2 tref=6.6667n tdiv=6.64n

vref  ref      0 pulse(0 {vdd} 0    30p 30p {tref/2-30p} {tref})
vdiv  fdiv_raw 0 pulse(0 {vdd} 1n   30p 30p 1.5n        {tdiv})
vrst  rst_n    0 pwl(0 0 20n 0 20.03n {vdd})
vwarm warm     0 0
* the pump level's late sample: low to 1 us, then high (every checked cycle a miss)
vlate late     0 pwl(0 0 1u 0 1.00003u {vdd})

* analog -> digital: threshold vdd/2, 1 ps delays (the bridge's default is 1 ns)
.model a2d adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
aa2d [rst_n ref fdiv_raw warm late] [d_rst_n d_ref d_fdiv_raw d_warm d_late] a2d

* the logic: one input vector {rst_n, ref, fdiv_raw, warm, late}, one output vector {late_miss,
* icp[2:0], short, cmp_trim[4:0], trim[6:0], band[3:0], steer, c[5:0], p[3:0]}; preset band 9,
* trim 45, code 21
.model logic d_cosim simulation="ivlng" sim_args=["pll_logic_cosim.vvp" "+N=24.6173" "+pnc_en=1" "+dither=1" "+band=9" "+trim=45" "+cmp_trim=21"]
alogic [d_rst_n d_ref d_fdiv_raw d_warm d_late] [d_lmiss d_i2 d_i1 d_i0 d_short d_o4 d_o3 d_o2 d_o1 d_o0 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_b3 d_b2 d_b1 d_b0 d_steer d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_p3 d_p2 d_p1 d_p0] logic

* digital -> analog: 0 / 1.2 V, 30 ps edges
.model d2a dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=30p t_fall=30p)
ad2a [d_lmiss d_i2 d_i1 d_i0 d_short d_o4 d_o3 d_o2 d_o1 d_o0 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_b3 d_b2 d_b1 d_b0
+    d_steer d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_p3 d_p2 d_p1 d_p0]
+    [lmiss i2 i1 i0 short o4 o3 o2 o1 o0 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 steer c5 c4 c3 c2 c1 c0 p3 p2 p1 p0] d2a
rl1 steer 0 100k
rl2 c0 0 100k
rl3 p0 0 100k
rl4 c5 0 100k
rl5 p3 0 100k

.tran 10p 2u

.control
set num_threads=1
run
* count the level changes of p0 and c0 after the reset (t > 40 ns)
let t = time
let nt = length(t)
foreach sig p0 c0 steer
  let b = v($sig) gt 0.6
  let db = abs(b[1,nt-1] - b[0,nt-2])
  let tm = t[1,nt-1] gt 40n
  let n_$sig = mean(db * tm) * length(db)
end
print n_p0 n_c0 n_steer
* the preset's settings at the end as words, and the band held from 2 ns (the outputs first
* move after the operating point and the co-simulation's 1 ns delay)
let w1 = 0
let w2 = 0
let w3 = 0
let w4 = 0
foreach sig b3 b2 b1 b0
  let w1 = 2 * w1 + (v($sig)[nt-1] gt 0.6)
end
foreach sig t6 t5 t4 t3 t2 t1 t0
  let w2 = 2 * w2 + (v($sig)[nt-1] gt 0.6)
end
foreach sig o4 o3 o2 o1 o0
  let w3 = 2 * w3 + (v($sig)[nt-1] gt 0.6)
end
foreach sig i2 i1 i0
  let w4 = 2 * w4 + (v($sig)[nt-1] gt 0.6)
end
meas tran b3_min min v(b3) from=2n to=2u
meas tran b0_min min v(b0) from=2n to=2u
meas tran b2_max max v(b2) from=2n to=2u
meas tran b1_max max v(b1) from=2n to=2u
let band_held = (b3_min gt 0.6) * (b0_min gt 0.6) * (b2_max lt 0.6) * (b1_max lt 0.6)
let band_end = w1
let trim_end = w2
let cmp_end = w3
let icp_end = w4
print band_held band_end trim_end cmp_end icp_end
meas tran c5_avg avg v(c5) from=40n to=2u
meas tran p3_avg avg v(p3) from=40n to=2u
meas tran steer_avg avg v(steer) from=40n to=2u
* the late path: no miss while late is low; with late high, a miss on each cycle with steer 0
* (the sample two cycles old, so from 1.02 us)
meas tran miss_low avg v(lmiss) from=40n to=1u
meas tran miss_high avg v(lmiss) from=1.02u to=2u
let late_none = miss_low lt 0.001
let late_misses = miss_high / 1.2 * 0.98e-6 / 6.6667e-9
print late_none late_misses
if n_p0 > 20 & n_c0 > 20 & band_held = 1 & band_end = 9 & trim_end = 45 & cmp_end = 21 & icp_end = 4 & late_none = 1 & late_misses > 0.5
  echo "smoke: outputs move: PASS"
else
  echo "smoke: outputs stuck: FAIL"
end
.endc
.end
