* Pump output bench
* cp alone, half A selected. DC: the output held by an ideal source from 0.30 to 0.85 V, UP
* alone, then DN alone. Pulses: each half loaded by its real filter (lf_half: C2/2 with 2R +
* C1/2) preset to the same voltage, released at 3 ns, then one pulse a reference cycle:
*   cycle 1 (6.67 ns)  lock pulse, warm-up: UP 1.2 ns, DN its last 0.45 ns
*   cycle 2 (13.33 ns) UP alone 1.2 ns, with the DAC's mid code (an ideal 400 uA sink on the
*                      filter side of the probe, Tw = 0.72 ns from the pulse's start), so the
*                      pump node moves as in the loop at phi = +1.8
*   cycle 3 (20.00 ns) DN alone 0.45 ns
*   cycle 4 (26.67 ns) reset alone: UP and DN together 0.45 ns (ideally no charge)
*   cycle 5 (33.33 ns) lock pulse again, with the DAC as in cycle 2
*   41 ns              steer change to half B, no pulse: its charge into both halves (q_steer)
* Each cycle's charge into half A is its whole 6.67 ns window, switch transients included.
* Prints per output voltage (tag v30 = 0.30 V, v48 = 0.475 V): iup_dc, idn_dc, iup_p, idn_p (µA, pulse
* charge over its length; idn_rst: DN in the lock pulse's reset, cycle 2 less cycle 5), q_rst
* (fC, cycle 4), q_lock and q_lock_net (fC: cycle 5 less 0.75/1.2 of cycle 2, the reset's net),
* q_b (fC into half B over the five cycles), the dump node's offset from half A before cycle 5
* (xd_err_mv), the steer change's charge into A and B (q_steer_a, q_steer_b, fC), and the supply current
* over cycle 5 (idd_ua) and idle (idd_idle_ua).
.include header.spice
.include cells.spice
.options reltol=1e-4 chgtol=1e-16 method=trap
Vdd vdd 0 {vdd}
* bias: 50 uA sunk from ibp, 50 uA sourced into ibn
Iibp ibp 0 50u
Iibn 0 ibn 50u
* half A selected until the steer change at 41 ns
Vsa sa 0 pwl(0 {vdd} 41n {vdd} 41.04n 0)
Vsb sb 0 pwl(0 0 41n 0 41.04n {vdd})
* PFD flip-flop outputs qu, qd: 0/1 sequences scaled to vdd, 30 ps edges
Equ qu 0 upn 0 {vdd}
Eqd qd 0 dnn 0 {vdd}
Vup upn 0 pwl(0 0 6.6667n 0 6.6967n 1 7.8667n 1 7.8967n 0
+ 13.3333n 0 13.3633n 1 14.5333n 1 14.5633n 0
+ 26.6667n 0 26.6967n 1 27.1167n 1 27.1467n 0
+ 33.3333n 0 33.3633n 1 34.5333n 1 34.5633n 0)
Vdn dnn 0 pwl(0 0 7.4167n 0 7.4467n 1 7.8667n 1 7.8967n 0
+ 20.0000n 0 20.0300n 1 20.4500n 1 20.4800n 0
+ 26.6667n 0 26.6967n 1 27.1167n 1 27.1467n 0
+ 34.0833n 0 34.1133n 1 34.5333n 1 34.5633n 0)
* the PFD's output inverters, so the switches see its real timing
Xiub upb qu vdd 0 sg13g2_inv_2
Xiu up upb vdd 0 sg13g2_inv_2
Xidb dnb qd vdd 0 sg13g2_inv_2
Xid dn dnb vdd 0 sg13g2_inv_2
* pump; charge probes into each half
* pump current: the reset icp code 4
Xcp vdd 0 up upb dn dnb sa sb outa outb ibp ibn vdd 0 0 cp
Vpa outa ina 0
Vpb outb inb 0
* DC: ideal output source (disconnected in the pulse runs)
Va dca 0 0.5
Vb dcb 0 0.5
Rda dca ina 1e12
Rdb dcb inb 1e12
* DAC stand-in: ideal mid-code sink during Tw in cycles 2 and 5
Idac ina 0 pwl(0 0 13.3333n 0 13.3633n 400u 14.0533n 400u 14.0833n 0
+ 33.3333n 0 33.3633n 400u 34.0533n 400u 34.0833n 0)
* real filter halves
Xlfa ina vta 0 c1a lf_half
Xlfb inb vtb 0 c1b lf_half
Cvta vta 0 1p
Cvtb vtb 0 1p
* preset: filter nodes tied to vset until 3 ns
Vset vset 0 0.5
Vrel rel 0 pwl(0 1 3n 1 3.01n 0)
.model swp sw vt=0.5 vh=0.1 ron=1 roff=1e12
S1 ina vset rel 0 swp
S2 c1a vset rel 0 swp
S3 vta vset rel 0 swp
S4 inb vset rel 0 swp
S5 c1b vset rel 0 swp
S6 vtb vset rel 0 swp
.control
set num_threads=1
foreach v 0.30 0.40 0.475 0.528 0.60 0.675 0.75 0.85
  let tagv = floor($v*100+0.5)
  set tag = v{$&tagv}
  * DC: output held at v (Rda 1 mOhm)
  alter Rda 1e-3
  alter Rdb 1e-3
  alter Va dc = $v
  alter Vb dc = $v
  alter Vup pwl = [ 0 1 1 1 ]
  alter Vdn pwl = [ 0 0 1 0 ]
  op
  let iupdc = i(Vpa)*1e6
  echo "iup_dc_$tag = $&iupdc"
  alter Vup pwl = [ 0 0 1 0 ]
  alter Vdn pwl = [ 0 1 1 1 ]
  op
  let idndc = -i(Vpa)*1e6
  echo "idn_dc_$tag = $&idndc"
  alter Vup pwl = [ 0 0 1 0 ]
  alter Vdn pwl = [ 0 0 1 0 ]
  op
  let iddidle = -i(Vdd)*1e6
  echo "idd_idle_ua_$tag = $&iddidle"
  * pulses: filter preset to v
  alter Rda 1e12
  alter Rdb 1e12
  alter Vset dc = $v
  alter Vup pwl = [ 0 0 6.6667n 0 6.6967n 1 7.8667n 1 7.8967n 0 13.3333n 0 13.3633n 1 14.5333n 1 14.5633n 0 26.6667n 0 26.6967n 1 27.1167n 1 27.1467n 0 33.3333n 0 33.3633n 1 34.5333n 1 34.5633n 0 ]
  alter Vdn pwl = [ 0 0 7.4167n 0 7.4467n 1 7.8667n 1 7.8967n 0 20.0000n 0 20.0300n 1 20.4500n 1 20.4800n 0 26.6667n 0 26.6967n 1 27.1167n 1 27.1467n 0 34.0833n 0 34.1133n 1 34.5333n 1 34.5633n 0 ]
  tran 2p 47n 0 5p
  meas tran qu integ i(Vpa) from=13.1333n to=19.8n
  meas tran qd integ i(Vpa) from=19.8n to=26.4667n
  meas tran qr integ i(Vpa) from=26.4667n to=33.1333n
  meas tran ql integ i(Vpa) from=33.1333n to=39.8n
  meas tran qb integ i(Vpb) from=6.4667n to=39.8n
  meas tran xda find v(xcp.xd) at=33.3n
  meas tran ina5 find v(ina) at=33.3n
  meas tran qsa integ i(Vpa) from=40.5n to=46.5n
  meas tran qsb integ i(Vpb) from=40.5n to=46.5n
  meas tran qdd integ i(Vdd) from=33.1333n to=39.8n
  let iupp = qu/1.2e-9*1e6
  let idnp = -qd/0.45e-9*1e6
  let idnr = (qu - ql)/0.45e-9*1e6
  let qrst = qr*1e15
  let qlock = ql*1e15
  let qlnet = (ql - 0.625*qu)*1e15
  let qbf = qb*1e15
  let idd = -qdd/6.6667e-9*1e6
  let xdmv = (xda - ina5)*1e3
  let qsta = qsa*1e15
  let qstb = qsb*1e15
  echo "q_steer_a_$tag = $&qsta"
  echo "q_steer_b_$tag = $&qstb"
  echo "xd_err_mv_$tag = $&xdmv"
  echo "iup_p_$tag = $&iupp"
  echo "idn_p_$tag = $&idnp"
  echo "q_rst_$tag = $&qrst"
  echo "idn_rst_$tag = $&idnr"
  echo "q_lock_$tag = $&qlock"
  echo "q_lock_net_$tag = $&qlnet"
  echo "q_b_$tag = $&qbf"
  echo "idd_ua_$tag = $&idd"
end
.endc
.end
