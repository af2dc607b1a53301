* Comparator offset trim bench
* Eight comparators, inputs shorted at a lock common mode (cm), each trimmed by its own copy of
* the sequencer's search, run on the comparator's own decisions at 150 MHz, one decision per
* reference cycle. With the kit's mismatch libraries (bench::prepare RUNDIR CORNER 1) every
* instance is one sample; `.option seed=N` in the header picks the set.
* 1. Transient: the search, then the residual offset by a ramp with the chosen code held (0.05 mV
*    a sample, from five cycles after the last bit). The untrimmed offset (code 16) is the
*    residual less the DC shift from code 16 to the chosen code, both of the same sample.
* 2. DC: each code 0..31 forced, the preamp's balance input per sample: step, range, monotonicity.
* The search (the sequencer's, architecture, section 5): code 16 while the sequencer holds it in
* reset; then for bit 4 down to 0: the bit is set on ref rise, the next three decisions are not
* used (the fold diodes a1/a2 carry the trim with a 7 ns time constant), the fourth decides:
* q = 1 (inp + trim > inn) clears the bit. Four reference cycles a bit, twenty in all; the code is
* then held.
.include header.spice
.include cells.spice
.param cm=0.50
.param tck=6.6667n
Vdd vdd 0 {vdd}
* ref rises at k*tck; clk = not ref, the comparator samples on its rise
Vref ref 0 pulse(0 {vdd} 0 30p 30p 3.3033n 6.6667n)
Vck clk 0 pulse(0 {vdd} 3.3333n 30p 30p 3.3033n 6.6667n)
* inputs shorted for the search, then the residual ramp -0.15..+0.65 mV over 16 samples
Vr vr 0 pwl(0 0 173.33n 0 173.34n -0.15m 280.0n 0.65m)
Vc cm 0 {cm}
Ep p cm vr 0 1
* sequencer reset until 11 ns: the search runs over ref rises at 13.3 .. 140 ns
Vrst rst 0 pwl(0 {vdd} 11n {vdd} 11.03n 0)
* DC code forcing (bench plumbing): mode 1 forces f4..f0, mode 0 passes the logic
Vmode mode 0 0
Vf4 f4 0 0
Vf3 f3 0 0
Vf2 f2 0 0
Vf1 f1 0 0
Vf0 f0 0 0

* logic clock (ref rise) and reset into the digital domain
Aref [ref rst] [dref drst] a2d
.model a2d adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model d2a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30e-12 t_fall=30e-12)
* the search: state table written by .control (sar.state); 0.5 ns clock-to-code as the logic
.model sar d_state(clk_delay=0.5e-9 reset_delay=1e-12 state_file="sar.state" reset_state=528)
* sample 0
X0 vdd 0 p cm clk q0 o4_0 o3_0 o2_0 o1_0 o0_0 cmp
Aq0 [q0] [dq0] a2d
As0 [dq0] dref drst [d4_0 d3_0 d2_0 d1_0 d0_0] sar
Ao0 [d4_0 d3_0 d2_0 d1_0 d0_0] [g4_0 g3_0 g2_0 g1_0 g0_0] d2a
Bm4_0 l4_0 0 v = v(mode) > 0.5 ? v(f4) : v(g4_0)
Xb4_0 o4_0 l4_0 vdd 0 sg13g2_buf_1
Bm3_0 l3_0 0 v = v(mode) > 0.5 ? v(f3) : v(g3_0)
Xb3_0 o3_0 l3_0 vdd 0 sg13g2_buf_1
Bm2_0 l2_0 0 v = v(mode) > 0.5 ? v(f2) : v(g2_0)
Xb2_0 o2_0 l2_0 vdd 0 sg13g2_buf_1
Bm1_0 l1_0 0 v = v(mode) > 0.5 ? v(f1) : v(g1_0)
Xb1_0 o1_0 l1_0 vdd 0 sg13g2_buf_1
Bm0_0 l0_0 0 v = v(mode) > 0.5 ? v(f0) : v(g0_0)
Xb0_0 o0_0 l0_0 vdd 0 sg13g2_buf_1
* sample 1
X1 vdd 0 p cm clk q1 o4_1 o3_1 o2_1 o1_1 o0_1 cmp
Aq1 [q1] [dq1] a2d
As1 [dq1] dref drst [d4_1 d3_1 d2_1 d1_1 d0_1] sar
Ao1 [d4_1 d3_1 d2_1 d1_1 d0_1] [g4_1 g3_1 g2_1 g1_1 g0_1] d2a
Bm4_1 l4_1 0 v = v(mode) > 0.5 ? v(f4) : v(g4_1)
Xb4_1 o4_1 l4_1 vdd 0 sg13g2_buf_1
Bm3_1 l3_1 0 v = v(mode) > 0.5 ? v(f3) : v(g3_1)
Xb3_1 o3_1 l3_1 vdd 0 sg13g2_buf_1
Bm2_1 l2_1 0 v = v(mode) > 0.5 ? v(f2) : v(g2_1)
Xb2_1 o2_1 l2_1 vdd 0 sg13g2_buf_1
Bm1_1 l1_1 0 v = v(mode) > 0.5 ? v(f1) : v(g1_1)
Xb1_1 o1_1 l1_1 vdd 0 sg13g2_buf_1
Bm0_1 l0_1 0 v = v(mode) > 0.5 ? v(f0) : v(g0_1)
Xb0_1 o0_1 l0_1 vdd 0 sg13g2_buf_1
* sample 2
X2 vdd 0 p cm clk q2 o4_2 o3_2 o2_2 o1_2 o0_2 cmp
Aq2 [q2] [dq2] a2d
As2 [dq2] dref drst [d4_2 d3_2 d2_2 d1_2 d0_2] sar
Ao2 [d4_2 d3_2 d2_2 d1_2 d0_2] [g4_2 g3_2 g2_2 g1_2 g0_2] d2a
Bm4_2 l4_2 0 v = v(mode) > 0.5 ? v(f4) : v(g4_2)
Xb4_2 o4_2 l4_2 vdd 0 sg13g2_buf_1
Bm3_2 l3_2 0 v = v(mode) > 0.5 ? v(f3) : v(g3_2)
Xb3_2 o3_2 l3_2 vdd 0 sg13g2_buf_1
Bm2_2 l2_2 0 v = v(mode) > 0.5 ? v(f2) : v(g2_2)
Xb2_2 o2_2 l2_2 vdd 0 sg13g2_buf_1
Bm1_2 l1_2 0 v = v(mode) > 0.5 ? v(f1) : v(g1_2)
Xb1_2 o1_2 l1_2 vdd 0 sg13g2_buf_1
Bm0_2 l0_2 0 v = v(mode) > 0.5 ? v(f0) : v(g0_2)
Xb0_2 o0_2 l0_2 vdd 0 sg13g2_buf_1
* sample 3
X3 vdd 0 p cm clk q3 o4_3 o3_3 o2_3 o1_3 o0_3 cmp
Aq3 [q3] [dq3] a2d
As3 [dq3] dref drst [d4_3 d3_3 d2_3 d1_3 d0_3] sar
Ao3 [d4_3 d3_3 d2_3 d1_3 d0_3] [g4_3 g3_3 g2_3 g1_3 g0_3] d2a
Bm4_3 l4_3 0 v = v(mode) > 0.5 ? v(f4) : v(g4_3)
Xb4_3 o4_3 l4_3 vdd 0 sg13g2_buf_1
Bm3_3 l3_3 0 v = v(mode) > 0.5 ? v(f3) : v(g3_3)
Xb3_3 o3_3 l3_3 vdd 0 sg13g2_buf_1
Bm2_3 l2_3 0 v = v(mode) > 0.5 ? v(f2) : v(g2_3)
Xb2_3 o2_3 l2_3 vdd 0 sg13g2_buf_1
Bm1_3 l1_3 0 v = v(mode) > 0.5 ? v(f1) : v(g1_3)
Xb1_3 o1_3 l1_3 vdd 0 sg13g2_buf_1
Bm0_3 l0_3 0 v = v(mode) > 0.5 ? v(f0) : v(g0_3)
Xb0_3 o0_3 l0_3 vdd 0 sg13g2_buf_1
* sample 4
X4 vdd 0 p cm clk q4 o4_4 o3_4 o2_4 o1_4 o0_4 cmp
Aq4 [q4] [dq4] a2d
As4 [dq4] dref drst [d4_4 d3_4 d2_4 d1_4 d0_4] sar
Ao4 [d4_4 d3_4 d2_4 d1_4 d0_4] [g4_4 g3_4 g2_4 g1_4 g0_4] d2a
Bm4_4 l4_4 0 v = v(mode) > 0.5 ? v(f4) : v(g4_4)
Xb4_4 o4_4 l4_4 vdd 0 sg13g2_buf_1
Bm3_4 l3_4 0 v = v(mode) > 0.5 ? v(f3) : v(g3_4)
Xb3_4 o3_4 l3_4 vdd 0 sg13g2_buf_1
Bm2_4 l2_4 0 v = v(mode) > 0.5 ? v(f2) : v(g2_4)
Xb2_4 o2_4 l2_4 vdd 0 sg13g2_buf_1
Bm1_4 l1_4 0 v = v(mode) > 0.5 ? v(f1) : v(g1_4)
Xb1_4 o1_4 l1_4 vdd 0 sg13g2_buf_1
Bm0_4 l0_4 0 v = v(mode) > 0.5 ? v(f0) : v(g0_4)
Xb0_4 o0_4 l0_4 vdd 0 sg13g2_buf_1
* sample 5
X5 vdd 0 p cm clk q5 o4_5 o3_5 o2_5 o1_5 o0_5 cmp
Aq5 [q5] [dq5] a2d
As5 [dq5] dref drst [d4_5 d3_5 d2_5 d1_5 d0_5] sar
Ao5 [d4_5 d3_5 d2_5 d1_5 d0_5] [g4_5 g3_5 g2_5 g1_5 g0_5] d2a
Bm4_5 l4_5 0 v = v(mode) > 0.5 ? v(f4) : v(g4_5)
Xb4_5 o4_5 l4_5 vdd 0 sg13g2_buf_1
Bm3_5 l3_5 0 v = v(mode) > 0.5 ? v(f3) : v(g3_5)
Xb3_5 o3_5 l3_5 vdd 0 sg13g2_buf_1
Bm2_5 l2_5 0 v = v(mode) > 0.5 ? v(f2) : v(g2_5)
Xb2_5 o2_5 l2_5 vdd 0 sg13g2_buf_1
Bm1_5 l1_5 0 v = v(mode) > 0.5 ? v(f1) : v(g1_5)
Xb1_5 o1_5 l1_5 vdd 0 sg13g2_buf_1
Bm0_5 l0_5 0 v = v(mode) > 0.5 ? v(f0) : v(g0_5)
Xb0_5 o0_5 l0_5 vdd 0 sg13g2_buf_1
* sample 6
X6 vdd 0 p cm clk q6 o4_6 o3_6 o2_6 o1_6 o0_6 cmp
Aq6 [q6] [dq6] a2d
As6 [dq6] dref drst [d4_6 d3_6 d2_6 d1_6 d0_6] sar
Ao6 [d4_6 d3_6 d2_6 d1_6 d0_6] [g4_6 g3_6 g2_6 g1_6 g0_6] d2a
Bm4_6 l4_6 0 v = v(mode) > 0.5 ? v(f4) : v(g4_6)
Xb4_6 o4_6 l4_6 vdd 0 sg13g2_buf_1
Bm3_6 l3_6 0 v = v(mode) > 0.5 ? v(f3) : v(g3_6)
Xb3_6 o3_6 l3_6 vdd 0 sg13g2_buf_1
Bm2_6 l2_6 0 v = v(mode) > 0.5 ? v(f2) : v(g2_6)
Xb2_6 o2_6 l2_6 vdd 0 sg13g2_buf_1
Bm1_6 l1_6 0 v = v(mode) > 0.5 ? v(f1) : v(g1_6)
Xb1_6 o1_6 l1_6 vdd 0 sg13g2_buf_1
Bm0_6 l0_6 0 v = v(mode) > 0.5 ? v(f0) : v(g0_6)
Xb0_6 o0_6 l0_6 vdd 0 sg13g2_buf_1
* sample 7
X7 vdd 0 p cm clk q7 o4_7 o3_7 o2_7 o1_7 o0_7 cmp
Aq7 [q7] [dq7] a2d
As7 [dq7] dref drst [d4_7 d3_7 d2_7 d1_7 d0_7] sar
Ao7 [d4_7 d3_7 d2_7 d1_7 d0_7] [g4_7 g3_7 g2_7 g1_7 g0_7] d2a
Bm4_7 l4_7 0 v = v(mode) > 0.5 ? v(f4) : v(g4_7)
Xb4_7 o4_7 l4_7 vdd 0 sg13g2_buf_1
Bm3_7 l3_7 0 v = v(mode) > 0.5 ? v(f3) : v(g3_7)
Xb3_7 o3_7 l3_7 vdd 0 sg13g2_buf_1
Bm2_7 l2_7 0 v = v(mode) > 0.5 ? v(f2) : v(g2_7)
Xb2_7 o2_7 l2_7 vdd 0 sg13g2_buf_1
Bm1_7 l1_7 0 v = v(mode) > 0.5 ? v(f1) : v(g1_7)
Xb1_7 o1_7 l1_7 vdd 0 sg13g2_buf_1
Bm0_7 l0_7 0 v = v(mode) > 0.5 ? v(f0) : v(g0_7)
Xb0_7 o0_7 l0_7 vdd 0 sg13g2_buf_1

.options method=trap
.control
set xtrtol=7
* state table: state 32*code + 4*bit + 0..2 settles, + 3 decides; 32*code + 20 holds the code
echo "* sar.state: written by cmp_trim.sp" > sar.state
let c = 0
while c < 32
  set s4 = "0s"
  set s3 = "0s"
  set s2 = "0s"
  set s1 = "0s"
  set s0 = "0s"
  if floor(c/16) % 2 = 1
    set s4 = "1s"
  end
  if floor(c/8) % 2 = 1
    set s3 = "1s"
  end
  if floor(c/4) % 2 = 1
    set s2 = "1s"
  end
  if floor(c/2) % 2 = 1
    set s1 = "1s"
  end
  if c % 2 = 1
    set s0 = "1s"
  end
  * bit b on trial: c has bit b set and no lower bit
  let b = 0
  while b < 5
    let bw = 2^b
    if c % (2*bw) = bw
      let st = 32*c + 4*b
      let ph = 0
      while ph < 3
        let n0 = st + 1
        echo "$&st $s4 $s3 $s2 $s1 $s0 0 -> $&n0" >> sar.state
        echo "    1 -> $&n0" >> sar.state
        let st = st + 1
        let ph = ph + 1
      end
      if b > 0
        let n0 = 32*(c + bw/2) + 4*(b - 1)
        let n1 = 32*(c - bw/2) + 4*(b - 1)
      else
        let n0 = 32*c + 20
        let n1 = 32*(c - 1) + 20
      end
      echo "$&st $s4 $s3 $s2 $s1 $s0 0 -> $&n0" >> sar.state
      echo "    1 -> $&n1" >> sar.state
    end
    let b = b + 1
  end
  * the chosen code, held
  let st = 32*c + 20
  echo "$&st $s4 $s3 $s2 $s1 $s0 0 -> $&st" >> sar.state
  echo "    1 -> $&st" >> sar.state
  let c = c + 1
end
* 1. search and residual offset
tran 50p 283n
let tck = 6.6667e-9
meas tran tr0 when v(q0)=0.6 rise=1 from=174n to=280n
let kr = floor((tr0 - 3.3333e-9)/tck)
let vres0 = -0.15 + 0.8*(3.3333e-9 + kr*tck - 173.34e-9)/106.66e-9 - 0.025
meas tran c4_0 find v(o4_0) at=170n
meas tran c3_0 find v(o3_0) at=170n
meas tran c2_0 find v(o2_0) at=170n
meas tran c1_0 find v(o1_0) at=170n
meas tran c0_0 find v(o0_0) at=170n
let code0 = 16*(c4_0 gt 0.6) + 8*(c3_0 gt 0.6) + 4*(c2_0 gt 0.6) + 2*(c1_0 gt 0.6) + (c0_0 gt 0.6)
set code0 = "$&code0"
set res0 = "$&vres0"
set dmin0 = 99
set prev0 = 0
meas tran tr1 when v(q1)=0.6 rise=1 from=174n to=280n
let kr = floor((tr1 - 3.3333e-9)/tck)
let vres1 = -0.15 + 0.8*(3.3333e-9 + kr*tck - 173.34e-9)/106.66e-9 - 0.025
meas tran c4_1 find v(o4_1) at=170n
meas tran c3_1 find v(o3_1) at=170n
meas tran c2_1 find v(o2_1) at=170n
meas tran c1_1 find v(o1_1) at=170n
meas tran c0_1 find v(o0_1) at=170n
let code1 = 16*(c4_1 gt 0.6) + 8*(c3_1 gt 0.6) + 4*(c2_1 gt 0.6) + 2*(c1_1 gt 0.6) + (c0_1 gt 0.6)
set code1 = "$&code1"
set res1 = "$&vres1"
set dmin1 = 99
set prev1 = 0
meas tran tr2 when v(q2)=0.6 rise=1 from=174n to=280n
let kr = floor((tr2 - 3.3333e-9)/tck)
let vres2 = -0.15 + 0.8*(3.3333e-9 + kr*tck - 173.34e-9)/106.66e-9 - 0.025
meas tran c4_2 find v(o4_2) at=170n
meas tran c3_2 find v(o3_2) at=170n
meas tran c2_2 find v(o2_2) at=170n
meas tran c1_2 find v(o1_2) at=170n
meas tran c0_2 find v(o0_2) at=170n
let code2 = 16*(c4_2 gt 0.6) + 8*(c3_2 gt 0.6) + 4*(c2_2 gt 0.6) + 2*(c1_2 gt 0.6) + (c0_2 gt 0.6)
set code2 = "$&code2"
set res2 = "$&vres2"
set dmin2 = 99
set prev2 = 0
meas tran tr3 when v(q3)=0.6 rise=1 from=174n to=280n
let kr = floor((tr3 - 3.3333e-9)/tck)
let vres3 = -0.15 + 0.8*(3.3333e-9 + kr*tck - 173.34e-9)/106.66e-9 - 0.025
meas tran c4_3 find v(o4_3) at=170n
meas tran c3_3 find v(o3_3) at=170n
meas tran c2_3 find v(o2_3) at=170n
meas tran c1_3 find v(o1_3) at=170n
meas tran c0_3 find v(o0_3) at=170n
let code3 = 16*(c4_3 gt 0.6) + 8*(c3_3 gt 0.6) + 4*(c2_3 gt 0.6) + 2*(c1_3 gt 0.6) + (c0_3 gt 0.6)
set code3 = "$&code3"
set res3 = "$&vres3"
set dmin3 = 99
set prev3 = 0
meas tran tr4 when v(q4)=0.6 rise=1 from=174n to=280n
let kr = floor((tr4 - 3.3333e-9)/tck)
let vres4 = -0.15 + 0.8*(3.3333e-9 + kr*tck - 173.34e-9)/106.66e-9 - 0.025
meas tran c4_4 find v(o4_4) at=170n
meas tran c3_4 find v(o3_4) at=170n
meas tran c2_4 find v(o2_4) at=170n
meas tran c1_4 find v(o1_4) at=170n
meas tran c0_4 find v(o0_4) at=170n
let code4 = 16*(c4_4 gt 0.6) + 8*(c3_4 gt 0.6) + 4*(c2_4 gt 0.6) + 2*(c1_4 gt 0.6) + (c0_4 gt 0.6)
set code4 = "$&code4"
set res4 = "$&vres4"
set dmin4 = 99
set prev4 = 0
meas tran tr5 when v(q5)=0.6 rise=1 from=174n to=280n
let kr = floor((tr5 - 3.3333e-9)/tck)
let vres5 = -0.15 + 0.8*(3.3333e-9 + kr*tck - 173.34e-9)/106.66e-9 - 0.025
meas tran c4_5 find v(o4_5) at=170n
meas tran c3_5 find v(o3_5) at=170n
meas tran c2_5 find v(o2_5) at=170n
meas tran c1_5 find v(o1_5) at=170n
meas tran c0_5 find v(o0_5) at=170n
let code5 = 16*(c4_5 gt 0.6) + 8*(c3_5 gt 0.6) + 4*(c2_5 gt 0.6) + 2*(c1_5 gt 0.6) + (c0_5 gt 0.6)
set code5 = "$&code5"
set res5 = "$&vres5"
set dmin5 = 99
set prev5 = 0
meas tran tr6 when v(q6)=0.6 rise=1 from=174n to=280n
let kr = floor((tr6 - 3.3333e-9)/tck)
let vres6 = -0.15 + 0.8*(3.3333e-9 + kr*tck - 173.34e-9)/106.66e-9 - 0.025
meas tran c4_6 find v(o4_6) at=170n
meas tran c3_6 find v(o3_6) at=170n
meas tran c2_6 find v(o2_6) at=170n
meas tran c1_6 find v(o1_6) at=170n
meas tran c0_6 find v(o0_6) at=170n
let code6 = 16*(c4_6 gt 0.6) + 8*(c3_6 gt 0.6) + 4*(c2_6 gt 0.6) + 2*(c1_6 gt 0.6) + (c0_6 gt 0.6)
set code6 = "$&code6"
set res6 = "$&vres6"
set dmin6 = 99
set prev6 = 0
meas tran tr7 when v(q7)=0.6 rise=1 from=174n to=280n
let kr = floor((tr7 - 3.3333e-9)/tck)
let vres7 = -0.15 + 0.8*(3.3333e-9 + kr*tck - 173.34e-9)/106.66e-9 - 0.025
meas tran c4_7 find v(o4_7) at=170n
meas tran c3_7 find v(o3_7) at=170n
meas tran c2_7 find v(o2_7) at=170n
meas tran c1_7 find v(o1_7) at=170n
meas tran c0_7 find v(o0_7) at=170n
let code7 = 16*(c4_7 gt 0.6) + 8*(c3_7 gt 0.6) + 4*(c2_7 gt 0.6) + 2*(c1_7 gt 0.6) + (c0_7 gt 0.6)
set code7 = "$&code7"
set res7 = "$&vres7"
set dmin7 = 99
set prev7 = 0
* 2. trim transfer: preamp balance input against the forced code
* (the code counts in a variable: each dc makes a new plot)
alter Vmode dc = 1.2
set kc = 0
repeat 32
  let kc = $kc
  alter Vf4 dc = (floor(kc/16) % 2)*1.2
  alter Vf3 dc = (floor(kc/8) % 2)*1.2
  alter Vf2 dc = (floor(kc/4) % 2)*1.2
  alter Vf1 dc = (floor(kc/2) % 2)*1.2
  alter Vf0 dc = (kc % 2)*1.2
  dc vr -16m 16m 0.4m
  let kc = $kc
  let a = v(x0.op) - v(x0.on)
  meas dc z0 when a=0
  let m0 = z0*1e3
  if kc = $code0
    set vbc0 = "$&m0"
  end
  if kc = 16
    set vb160 = "$&m0"
  end
  if kc = 0
    set lo0 = "$&m0"
  else
    let d = $prev0 - m0
    if d < $dmin0
      set dmin0 = "$&d"
    end
  end
  if kc = 31
    set hi0 = "$&m0"
  end
  set prev0 = "$&m0"
  let a = v(x1.op) - v(x1.on)
  meas dc z1 when a=0
  let m1 = z1*1e3
  if kc = $code1
    set vbc1 = "$&m1"
  end
  if kc = 16
    set vb161 = "$&m1"
  end
  if kc = 0
    set lo1 = "$&m1"
  else
    let d = $prev1 - m1
    if d < $dmin1
      set dmin1 = "$&d"
    end
  end
  if kc = 31
    set hi1 = "$&m1"
  end
  set prev1 = "$&m1"
  let a = v(x2.op) - v(x2.on)
  meas dc z2 when a=0
  let m2 = z2*1e3
  if kc = $code2
    set vbc2 = "$&m2"
  end
  if kc = 16
    set vb162 = "$&m2"
  end
  if kc = 0
    set lo2 = "$&m2"
  else
    let d = $prev2 - m2
    if d < $dmin2
      set dmin2 = "$&d"
    end
  end
  if kc = 31
    set hi2 = "$&m2"
  end
  set prev2 = "$&m2"
  let a = v(x3.op) - v(x3.on)
  meas dc z3 when a=0
  let m3 = z3*1e3
  if kc = $code3
    set vbc3 = "$&m3"
  end
  if kc = 16
    set vb163 = "$&m3"
  end
  if kc = 0
    set lo3 = "$&m3"
  else
    let d = $prev3 - m3
    if d < $dmin3
      set dmin3 = "$&d"
    end
  end
  if kc = 31
    set hi3 = "$&m3"
  end
  set prev3 = "$&m3"
  let a = v(x4.op) - v(x4.on)
  meas dc z4 when a=0
  let m4 = z4*1e3
  if kc = $code4
    set vbc4 = "$&m4"
  end
  if kc = 16
    set vb164 = "$&m4"
  end
  if kc = 0
    set lo4 = "$&m4"
  else
    let d = $prev4 - m4
    if d < $dmin4
      set dmin4 = "$&d"
    end
  end
  if kc = 31
    set hi4 = "$&m4"
  end
  set prev4 = "$&m4"
  let a = v(x5.op) - v(x5.on)
  meas dc z5 when a=0
  let m5 = z5*1e3
  if kc = $code5
    set vbc5 = "$&m5"
  end
  if kc = 16
    set vb165 = "$&m5"
  end
  if kc = 0
    set lo5 = "$&m5"
  else
    let d = $prev5 - m5
    if d < $dmin5
      set dmin5 = "$&d"
    end
  end
  if kc = 31
    set hi5 = "$&m5"
  end
  set prev5 = "$&m5"
  let a = v(x6.op) - v(x6.on)
  meas dc z6 when a=0
  let m6 = z6*1e3
  if kc = $code6
    set vbc6 = "$&m6"
  end
  if kc = 16
    set vb166 = "$&m6"
  end
  if kc = 0
    set lo6 = "$&m6"
  else
    let d = $prev6 - m6
    if d < $dmin6
      set dmin6 = "$&d"
    end
  end
  if kc = 31
    set hi6 = "$&m6"
  end
  set prev6 = "$&m6"
  let a = v(x7.op) - v(x7.on)
  meas dc z7 when a=0
  let m7 = z7*1e3
  if kc = $code7
    set vbc7 = "$&m7"
  end
  if kc = 16
    set vb167 = "$&m7"
  end
  if kc = 0
    set lo7 = "$&m7"
  else
    let d = $prev7 - m7
    if d < $dmin7
      set dmin7 = "$&d"
    end
  end
  if kc = 31
    set hi7 = "$&m7"
  end
  set prev7 = "$&m7"
  echo "vbal_mv code $&kc $&m0 $&m1 $&m2 $&m3 $&m4 $&m5 $&m6 $&m7"
  let kn = kc + 1
  set kc = "$&kn"
end
alter Vmode dc = 0
* per sample: code, residual, untrimmed offset (residual less the trim's shift), step, range
let vu = vector(8)
let vres = vector(8)
let stp = vector(8)
let dmn = vector(8)
let vres[0] = $res0
let vu[0] = $res0 - ($vbc0 - $vb160)
let stp[0] = ($lo0 - $hi0)/31
let dmn[0] = $dmin0
let x = vu[0]
let y = stp[0]
echo "sample 0 code = $code0 residual_mv = $res0 untrimmed_mv = $&x step_mv = $&y range_mv = $hi0 .. $lo0 smallest_step_mv = $dmin0"
let vres[1] = $res1
let vu[1] = $res1 - ($vbc1 - $vb161)
let stp[1] = ($lo1 - $hi1)/31
let dmn[1] = $dmin1
let x = vu[1]
let y = stp[1]
echo "sample 1 code = $code1 residual_mv = $res1 untrimmed_mv = $&x step_mv = $&y range_mv = $hi1 .. $lo1 smallest_step_mv = $dmin1"
let vres[2] = $res2
let vu[2] = $res2 - ($vbc2 - $vb162)
let stp[2] = ($lo2 - $hi2)/31
let dmn[2] = $dmin2
let x = vu[2]
let y = stp[2]
echo "sample 2 code = $code2 residual_mv = $res2 untrimmed_mv = $&x step_mv = $&y range_mv = $hi2 .. $lo2 smallest_step_mv = $dmin2"
let vres[3] = $res3
let vu[3] = $res3 - ($vbc3 - $vb163)
let stp[3] = ($lo3 - $hi3)/31
let dmn[3] = $dmin3
let x = vu[3]
let y = stp[3]
echo "sample 3 code = $code3 residual_mv = $res3 untrimmed_mv = $&x step_mv = $&y range_mv = $hi3 .. $lo3 smallest_step_mv = $dmin3"
let vres[4] = $res4
let vu[4] = $res4 - ($vbc4 - $vb164)
let stp[4] = ($lo4 - $hi4)/31
let dmn[4] = $dmin4
let x = vu[4]
let y = stp[4]
echo "sample 4 code = $code4 residual_mv = $res4 untrimmed_mv = $&x step_mv = $&y range_mv = $hi4 .. $lo4 smallest_step_mv = $dmin4"
let vres[5] = $res5
let vu[5] = $res5 - ($vbc5 - $vb165)
let stp[5] = ($lo5 - $hi5)/31
let dmn[5] = $dmin5
let x = vu[5]
let y = stp[5]
echo "sample 5 code = $code5 residual_mv = $res5 untrimmed_mv = $&x step_mv = $&y range_mv = $hi5 .. $lo5 smallest_step_mv = $dmin5"
let vres[6] = $res6
let vu[6] = $res6 - ($vbc6 - $vb166)
let stp[6] = ($lo6 - $hi6)/31
let dmn[6] = $dmin6
let x = vu[6]
let y = stp[6]
echo "sample 6 code = $code6 residual_mv = $res6 untrimmed_mv = $&x step_mv = $&y range_mv = $hi6 .. $lo6 smallest_step_mv = $dmin6"
let vres[7] = $res7
let vu[7] = $res7 - ($vbc7 - $vb167)
let stp[7] = ($lo7 - $hi7)/31
let dmn[7] = $dmin7
let x = vu[7]
let y = stp[7]
echo "sample 7 code = $code7 residual_mv = $res7 untrimmed_mv = $&x step_mv = $&y range_mv = $hi7 .. $lo7 smallest_step_mv = $dmin7"
let mu = mean(vu)
let su = sqrt(mean((vu - mu)^2)*8/7)
let mres = mean(vres)
let sres = sqrt(mean((vres - mres)^2)*8/7)
let res3 = 3*sres
let resmax = vecmax(abs(vres))
let stepm = mean(stp)
let dmin = vecmin(dmn)
echo "untrimmed_mean_mv = $&mu"
echo "untrimmed_sigma_mv = $&su"
echo "residual_mean_mv = $&mres"
echo "residual_3sigma_mv = $&res3"
echo "residual_max_abs_mv = $&resmax"
echo "step_mv = $&stepm"
echo "smallest_step_mv = $&dmin"
.endc
.end
