* div_fast: moduli 24 and 21 alternating at 4.1 GHz (the fastest band), P 1.5 ns after fdiv_raw
.include header.spice
.include cells.spice
* failures = wrong periods (fdiv_raw and the retimed fdiv); i_divider_ma; clock load a side; chain delay (the
* launching VCO edge -> the retimer's d, stage 2's mo); retimer margins; the P deadline.
* P comes from a d_state sequence clocked by fdiv_raw rising, 1.5 ns after it (the logic's
* window is 0.5-1.5 ns); state k's P is presented after fdiv_raw edge k, and the bench expects it to
* set the period from edge k to edge k+1. Ideal CML clock (vdd - 0.2 V +- 0.2 V sine pair):
* ckp - ckn rises through zero at n/fvco.
.param fvco=4.1e+09 tv={1/fvco}
Vdd vdd 0 {vdd}
Vckp ckp 0 SIN({vdd-0.2} 0.2 {fvco} 0 0 0)
Vckn ckn 0 SIN({vdd-0.2} 0.2 {fvco} 0 0 180)
* 50 uA into each ibias-type pin (the bias block's outputs)
Ib1 vdd ib_s1 50u
Ib2 vdd ib_s2 50u
Ib3 vdd ib_s3 50u
Ib4 vdd ib_c2c 50u
Ib5 vdd ib_rt 50u
Ib6 vdd ib_c2c2 50u
Xdut vdd 0 ckp ckn p3 p2 p1 p0 fdiv fdiv_raw ib_s1 ib_s2 ib_s3 ib_c2c ib_rt ib_c2c2 divider
* loads: the logic's clock tree on fdiv_raw, the PFD on fdiv
Cl1 fdiv_raw 0 20f
Cl2 fdiv 0 10f
* the P sequence: a state machine on fdiv_raw rising (the logic, idealised)
Aclk [fdiv_raw] [dclk] clkin
.model clkin adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
Azero dzero zero0
.model zero0 d_pulldown(load=1e-15)
Aseq [dzero] dclk dzero [dp3 dp2 dp1 dp0] seq
.model seq d_state(clk_delay=1.5e-09 reset_delay=1e-12 state_file="div_fast.state" reset_state=0)
Apout [dp3 dp2 dp1 dp0] [p3 p2 p1 p0] pout
.model pout dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
.options method=trap
.control
echo "0 1s 0s 0s 0s 0 -> 1" > div_fast.state
echo "0 1s 0s 0s 0s 1 -> 1" >> div_fast.state
echo "1 0s 1s 0s 1s 0 -> 0" >> div_fast.state
echo "1 0s 1s 0s 1s 1 -> 0" >> div_fast.state
let kfirst = 4
let klast = 30
let tv = 1/4.1e+09
let tstop = (klast + 3) * 24 * tv
tran 2p $&tstop 0 4.88e-12
compose mods values 24 21
let nmod = 2
* the retimer samples on ckp rising (phase 0) or ckn rising (phase 0.5)
let ph = 0.5
let do1 = v(xdut.o1p)-v(xdut.o1n)
let dq1 = v(xdut.mo2p)-v(xdut.mo2n)
let drt = v(xdut.rtp)-v(xdut.rtn)
let rtmin = 1
let rtmax = 0
let vh = v(vdd)[0]/2
let fails = 0
let rfails = 0
let cdmin = 1
let cdmax = 0
let mprev = 1
let mnext = 1
let s1min = 1
let pwmin = 1
let rdmin = 1
let rdmax = 0
let k = kfirst
while k < klast
  meas tran ta when v(fdiv_raw)=$&vh rise=$&k
  let k1 = k + 1
  meas tran tb when v(fdiv_raw)=$&vh rise=$&k1
  let per = (tb - ta)/tv
  let kk = k - floor(k/nmod)*nmod
  let ex = mods[kk]
  if abs(per - ex) > 0.3
    let fails = fails + 1
  end
  echo "period_$&k = $&per"
  * retimed edges: the fdiv rising edge after each fdiv_raw edge
  let w0 = ta + 0.02e-9
  let w1 = ta + 4e-9
  meas tran ra when v(fdiv)=$&vh rise=1 from=$&w0 to=$&w1
  let w0 = tb + 0.02e-9
  let w1 = tb + 4e-9
  meas tran rb when v(fdiv)=$&vh rise=1 from=$&w0 to=$&w1
  let rper = (rb - ra)/tv
  if abs(rper - ex) > 0.3
    let rfails = rfails + 1
  end
  echo "rperiod_$&k = $&rper"
  * chain: mo2 (the retimer's d) rising after fdiv_raw edge k, walked back to its VCO edge
  let w0 = ta + 0.02e-9
  let w1 = ta + 4.5e-9
  meas tran tq when dq1=0 rise=1 from=$&w0 to=$&w1
  let w0 = tq - 0.4e-9
  meas tran t1 when do1=0 rise=last from=$&w0 to=$&tq
  let tl = floor(t1/tv + 0.02)*tv
  * fdiv_raw edge k to the retimer's d: 12 VCO periods less the CMOS chain
  let s1 = tq - ta
  if s1 < s1min
    let s1min = s1
  end
  * the P deadline: stage 4 loads p3 on the clock edge (o3 rising) after fdiv_raw rising
  let w0 = ta + 0.3e-9
  meas tran t3n when v(xdut.o3)=$&vh rise=1 from=$&w0 to=$&tb
  let pw = t3n - ta
  if pw < pwmin
    let pwmin = pw
  end
  * the retimer's output (its CML pair) after its d: shows which VCO edge captured it
  meas tran trt when drt=0 rise=1 from=$&tq to=$&w1
  let rt = trt - tl
  if rt < rtmin
    let rtmin = rt
  end
  if rt > rtmax
    let rtmax = rt
  end
  let cd = tq - tl
  let rd = ra - tl
  if cd < cdmin
    let cdmin = cd
  end
  if cd > cdmax
    let cdmax = cd
  end
  if rd < rdmin
    let rdmin = rd
  end
  if rd > rdmax
    let rdmax = rd
  end
  let x = cd/tv - ph
  let fr = x - floor(x)
  if fr*tv < mprev
    let mprev = fr*tv
  end
  if (1-fr)*tv < mnext
    let mnext = (1-fr)*tv
  end
  let k = k + 1
end
meas tran tq0 when v(fdiv_raw)=$&vh rise=$&kfirst
meas tran tq1 when v(fdiv_raw)=$&vh rise=$&klast
meas tran iavg avg i(vdd) from=$&tq0 to=$&tq1
meas tran ickp rms i(vckp) from=$&tq0 to=$&tq1
meas tran ickn rms i(vckn) from=$&tq0 to=$&tq1
echo "RESULTS"
let checked = klast - kfirst
print checked
print fails
print rfails
let i_divider_ma = -iavg*1000
print i_divider_ma
* the clock load a side: the rms clock current over the sine's rms (0.2 V amplitude)
let ck_load_p_ff = ickp/(2*pi/tv*0.2/sqrt(2))*1e15
let ck_load_n_ff = ickn/(2*pi/tv*0.2/sqrt(2))*1e15
print ck_load_p_ff ck_load_n_ff
let chain_delay_ps = (cdmin+cdmax)/2*1e12
let chain_delay_spread_ps = (cdmax-cdmin)*1e12
let chain_delay_periods = (cdmin+cdmax)/2/tv
print chain_delay_ps chain_delay_spread_ps chain_delay_periods
let margin_prev_ps = mprev*1e12
let margin_next_ps = mnext*1e12
print margin_prev_ps margin_next_ps
let fdiv_raw_to_d_ps = s1min*1e12
print fdiv_raw_to_d_ps
* P (p3) must settle through stage 4's and2 and the flip-flop's setup before this
let p3_edge_after_fdiv_raw_ps = pwmin*1e12
print p3_edge_after_fdiv_raw_ps
* the retimer's output, launching VCO edge -> its CML crossing (1/fvco apart between corners
* means another VCO edge captured)
let rt_delay_periods = (rtmin+rtmax)/2/tv
let rt_delay_spread_ps = (rtmax-rtmin)*1e12
print rt_delay_periods rt_delay_spread_ps
let retimed_delay_ps = (rdmin+rdmax)/2*1e12
let retimed_delay_spread_ps = (rdmax-rdmin)*1e12
let retimed_delay_periods = (rdmin+rdmax)/2/tv
print retimed_delay_ps retimed_delay_spread_ps retimed_delay_periods
.endc
.end
