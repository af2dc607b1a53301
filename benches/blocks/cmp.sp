* cmp bench: resolves +-0.5 mV at a 150 MHz clock at three input common modes (0.30 V, vmid,
* vdd-0.35 V); offset from a slow differential ramp (0.2 mV a sample); kickback charge into
* each input at the clock edges; supply current. With the kit's nominal models the offset is the
* systematic one; with the mismatch libraries (bench::prepare RUNDIR tt 1) every instance is one
* sample: 24 instances of the ramp test (8 at each common mode) gave sigma 2.0 mV. Every instance
* holds trim code 16 (no trim); the trim itself is benched in cmp_trim.sp.
.include header.spice
.include cells.spice
.param tck=6.6667n
.param vmidv={vdd/2-0.025}
Vdd vdd 0 {vdd}
Vdd2 vdd2 0 {vdd}
* trim code 16 from the logic through kit buffers
Vl4 l4 0 {vdd}
Vl0 l0 0 0
Xb4 o4 l4 vdd 0 sg13g2_buf_1
Xb3 o3 l0 vdd 0 sg13g2_buf_1
Xb2 o2 l0 vdd 0 sg13g2_buf_1
Xb1 o1 l0 vdd 0 sg13g2_buf_1
Xb0 o0 l0 vdd 0 sg13g2_buf_1
* clk = not ref: rises at 3.333 ns + k*tck (ref falls there)
Vck clk 0 pulse(0 {vdd} 3.3333n 30p 30p 3.3033n 6.6667n)
* toggling input: +0.5 mV for even samples, -0.5 mV for odd, changed while clk is low
Vt vd 0 pulse(-0.5m 0.5m 0.5n 0.1n 0.1n 6.5667n 13.3333n)
* offset ramp: -6 mV at 100 ns to +6 mV at 500 ns (0.2 mV a sample)
Vr vr 0 pwl(0 -6m 100n -6m 500n 6m)

* common modes
Vc1 c1 0 0.30
Vc2 c2 0 {vmidv}
Vc3 c3 0 {vdd-0.35}

* 1..3: toggle test at each CM (inp = cm + vd, inn = cm)
E1 p1 c1 vd 0 1
X1 vdd 0 p1 c1 clk q1 o4 o3 o2 o1 o0 cmp
* the vmid instance on its own supply (current) and its own input sources (kickback)
E2 p2x c2 vd 0 1
Vkp p2x p2 0
Vkn c2 n2 0
X2 vdd2 0 p2 n2 clk q2 o4 o3 o2 o1 o0 cmp
E3 p3 c3 vd 0 1
X3 vdd 0 p3 c3 clk q3 o4 o3 o2 o1 o0 cmp
* 4..6: offset ramps at each CM
E4 p4 c1 vr 0 1
X4 vdd 0 p4 c1 clk q4 o4 o3 o2 o1 o0 cmp
E5 p5 c2 vr 0 1
X5 vdd 0 p5 c2 clk q5 o4 o3 o2 o1 o0 cmp
E6 p6 c3 vr 0 1
X6 vdd 0 p6 c3 clk q6 o4 o3 o2 o1 o0 cmp

.control
tran 20p 520n
* toggle test: samples 1..14 (sample 0 is the start-up), read on a 20 ps grid
let nerr = 0
let k = 1
let qa = v(q1)
let qb = v(q2)
let qc = v(q3)
let tv = time
let ix = 0
while k < 15
  let tchk = 3.3333e-9 + k*6.6667e-9 + 2.5e-9
  let want = (k % 2) = 0
  while tv[ix] < tchk
    let ix = ix + 1
  end
  if ((qa[ix] > 0.6) ne want)
    let nerr = nerr + 1
  end
  if ((qb[ix] > 0.6) ne want)
    let nerr = nerr + 1
  end
  if ((qc[ix] > 0.6) ne want)
    let nerr = nerr + 1
  end
  let k = k + 1
end
echo "resolve_errors = $&nerr"
* decision time at 0.5 mV, vmid: clk rise of sample 2 to q rise
meas tran tq2 when v(q2)=0.6 rise=1 from=16n
let t_dec_ps = (tq2 - (3.3333e-9 + 2*6.6667e-9))*1e12
echo "decision_ps = $&t_dec_ps"
* kickback: charge through the ideal input sources over the evaluation edge and the reset edge
let t1 = 3.3333e-9 + 4*6.6667e-9
let t1e = t1 + 1.6e-9
meas tran qe_p integ i(vkp) from=$&t1 to=$&t1e
meas tran qe_n integ i(vkn) from=$&t1 to=$&t1e
let t2 = t1 + 3.3333e-9
let t2e = t2 + 1.6e-9
meas tran qr_p integ i(vkp) from=$&t2 to=$&t2e
meas tran qr_n integ i(vkn) from=$&t2 to=$&t2e
let kick = max(max(abs(qe_p),abs(qe_n)),max(abs(qr_p),abs(qr_n)))*1e15
echo "kickback_fc = $&kick"
* kickback difference (what reaches vta - vtb); both sources count current into the gates
let kickd = max(abs(qe_p-qe_n),abs(qr_p-qr_n))*1e15
echo "kickback_dm_fc = $&kickd"
* supply current of one comparator over 4 cycles
meas tran iavg avg i(vdd2) from=40n to=66.6668n
let i_ma = -iavg*1e3
echo "i_ma = $&i_ma"
* offsets: first q rise on the ramp; the ramp value at that sample is the input offset
let ts0 = 3.3333e-9
let kk = 4
while kk < 7
  if kk = 4
    meas tran tq when v(q4)=0.6 rise=1 from=100n
  end
  if kk = 5
    meas tran tq when v(q5)=0.6 rise=1 from=100n
  end
  if kk = 6
    meas tran tq when v(q6)=0.6 rise=1 from=100n
  end
  let ns = floor((tq - ts0)/6.6667e-9)
  let tsamp = ts0 + ns*6.6667e-9
  let vos = (-6e-3 + 12e-3*(tsamp-100e-9)/400e-9)*1e3 - 0.1
  if kk = 4
    echo "offset_low_mv = $&vos"
  end
  if kk = 5
    echo "offset_mv = $&vos"
  end
  if kk = 6
    echo "offset_high_mv = $&vos"
  end
  let kk = kk + 1
end
.endc
.end
