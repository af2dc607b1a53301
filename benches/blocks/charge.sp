* Pump and DAC charge bench
* cp + six dac_bit (m = 1..32) + dac_trim + dacwin.
* Ideal ref/up/dn pulses; each output into a source at vt through a series resistor (1 mOhm:
* stiff node; 9.4 kOhm: the filter's series branch) with the 1.7 pF pump-node shunt.
* Charge per pulse Q = integral of the source current + 1.7 pF times the node's change.
* Prints Icp, up/down mismatch, DAC charge against code and vt, DAC step, charge error against
* ideal (code x 8 uA x trim(42) x Tw), trim ratio, Tw, steering leakage, average current.
.include header.spice
.include cells.spice

.param tref=6.6667n
vdd vdd 0 {vdd}
* bias currents (the bias block's convention): ibp sinks 50 uA out of its pin, the others
* source 50 uA into theirs
* (the sourced ones from their own supply, so that i(vdd) is the cells' current alone)
vbsup vbs 0 {vdd}
iibp ibp 0 50u
iibn vbs ibn 50u
iiw vbs ibw 50u
iit vbs iin 50u
* digital inputs (DC, altered between runs); trim t = 42 = 0101010b
vsa sa 0 {vdd}
vsb sb 0 0
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vt6 t6 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 0
vref ref 0 pulse(0 {vdd} 1n 20p 20p {tref/2} {tref})
* up/upb and dn/dnb: altered per run; parked at 20 ns (past the window of interest) when unused
vup up 0 pulse(0 {vdd} 20n 20p 20p 1n 40n)
vupb upb 0 pulse({vdd} 0 20n 20p 20p 1n 40n)
vdn dn 0 pulse(0 {vdd} 20n 20p 20p 1n 40n)
vdnb dnb 0 pulse({vdd} 0 20n 20p 20p 1n 40n)
va vta 0 0.575
vb vtb 0 0.575
ra outa vta 1m
rb outb vtb 1m
ca outa 0 1.7p
cb outb 0 1.7p

* pump current: the reset icp code 4
xcp vdd 0 up upb dn dnb sa sb outa outb ibp ibn vdd 0 0 cp
xb5 vdd 0 c5 win sa sb outa outb vbn vcas dac_bit m=32
xb4 vdd 0 c4 win sa sb outa outb vbn vcas dac_bit m=16
xb3 vdd 0 c3 win sa sb outa outb vbn vcas dac_bit m=8
xb2 vdd 0 c2 win sa sb outa outb vbn vcas dac_bit m=4
xb1 vdd 0 c1 win sa sb outa outb vbn vcas dac_bit m=2
xb0 vdd 0 c0 win sa sb outa outb vbn vcas dac_bit m=1
xtr vdd 0 t6 t5 t4 t3 t2 t1 t0 iin vbn vcas dac_trim
xw vdd 0 ref ibw win dacwin

.options method=trap reltol=1e-4 abstol=1e-12 chgtol=1e-16
.control
* persistent numbers are kept as string variables (each tran makes a new plot)
op
let vddn = v(vdd)
set vddv = "$&vddn"
let vtopn = vddn - 0.35
set vtop = "$&vtopn"
set tags = ( lo mid hi )
set vtl = ( 0.30 0.575 $vtop )
let vbn0 = v(vbn)
echo "vbn_v = $&vbn0"
* ---------- window width (no code) ----------
tran 4p 7e-9
meas tran twr when v(win)=$vddv/2 rise=1
meas tran twf when v(win)=$vddv/2 fall=1
let twn = twf - twr
set tw = "$&twn"
let tw_ns = twn*1e9
echo "tw_ns = $&tw_ns"
* ---------- per vt: UP 2 ns, DN 2 ns, DAC codes 8/32/56 (trim 42), all to A ----------
foreach ks 1 2 3
  set tag = $tags[$ks]
  set vts = $vtl[$ks]
  alter va dc = $vts
  alter vb dc = $vts
  alter @vup[pulse] = [ 0 $vddv 1e-9 20e-12 20e-12 2e-9 40e-9 ]
  alter @vupb[pulse] = [ $vddv 0 1e-9 20e-12 20e-12 2e-9 40e-9 ]
  tran 4p 7e-9
  meas tran qia integ i(va) from=0 to=7e-9
  meas tran va0 find v(outa) at=0.5e-9
  meas tran va1 find v(outa) at=7e-9
  meas tran imid avg i(va) from=2.5e-9 to=2.9e-9
  let qupn = (qia + 1.7e-12*(va1-va0))
  set qup = "$&qupn"
  let icp = 1e6*qupn/2.02e-9
  let icpm = 1e6*imid
  echo "icp_ua_$tag = $&icp"
  echo "icp_mid_ua_$tag = $&icpm"
  meas tran vps find v(xcp.ps) at=2.7e-9
  meas tran vpc find v(xcp.pcd) at=2.7e-9
  echo "cp_ps_v_$tag = $&vps"
  echo "cp_pcd_v_$tag = $&vpc"
  alter @vup[pulse] = [ 0 $vddv 20e-9 20e-12 20e-12 2e-9 40e-9 ]
  alter @vupb[pulse] = [ $vddv 0 20e-9 20e-12 20e-12 2e-9 40e-9 ]
  alter @vdn[pulse] = [ 0 $vddv 1e-9 20e-12 20e-12 2e-9 40e-9 ]
  alter @vdnb[pulse] = [ $vddv 0 1e-9 20e-12 20e-12 2e-9 40e-9 ]
  tran 4p 7e-9
  meas tran qia integ i(va) from=0 to=7e-9
  meas tran va0 find v(outa) at=0.5e-9
  meas tran va1 find v(outa) at=7e-9
  meas tran imid avg i(va) from=2.5e-9 to=2.9e-9
  let qdnn = -(qia + 1.7e-12*(va1-va0))
  let idn = 1e6*qdnn/2.02e-9
  let idnm = -1e6*imid
  let mmp = 100*($qup - qdnn)/$qup
  echo "idn_ua_$tag = $&idn"
  echo "idn_mid_ua_$tag = $&idnm"
  meas tran vns find v(xcp.ns) at=2.7e-9
  meas tran vnc find v(xcp.ncd) at=2.7e-9
  echo "cp_ns_v_$tag = $&vns"
  echo "cp_ncd_v_$tag = $&vnc"
  echo "updn_mismatch_pct_$tag = $&mmp"
  alter @vdn[pulse] = [ 0 $vddv 20e-9 20e-12 20e-12 2e-9 40e-9 ]
  alter @vdnb[pulse] = [ $vddv 0 20e-9 20e-12 20e-12 2e-9 40e-9 ]
  alter vc3 dc = $vddv
  tran 4p 7e-9
  meas tran qia integ i(va) from=0 to=7e-9
  meas tran va0 find v(outa) at=0.5e-9
  meas tran va1 find v(outa) at=7e-9
  let q8n = -1e15*(qia + 1.7e-12*(va1-va0))
  set q8 = "$&q8n"
  echo "qdac_c8_fc_$tag = $&q8n"
  alter vc3 dc = 0
  alter vc5 dc = $vddv
  tran 4p 7e-9
  meas tran qia integ i(va) from=0 to=7e-9
  meas tran va0 find v(outa) at=0.5e-9
  meas tran va1 find v(outa) at=7e-9
  let q32n = -1e15*(qia + 1.7e-12*(va1-va0))
  set q32 = "$&q32n"
  echo "qdac_c32_fc_$tag = $&q32n"
  alter vc4 dc = $vddv
  alter vc3 dc = $vddv
  tran 4p 7e-9
  meas tran qia integ i(va) from=0 to=7e-9
  meas tran va0 find v(outa) at=0.5e-9
  meas tran va1 find v(outa) at=7e-9
  let q56n = -1e15*(qia + 1.7e-12*(va1-va0))
  echo "qdac_c56_fc_$tag = $&q56n"
  let dstep = (q56n-$q8)/48
  echo "dac_step_fc_$tag = $&dstep"
  let qideal = 8e-6*0.99606* $tw * 1e15
  let err8 = 100*($q8 / (8*qideal) - 1)
  let err32 = 100*($q32 / (32*qideal) - 1)
  let err56 = 100*(q56n/(56*qideal)-1)
  let inl32 = 100*($q32 - ($q8 + 24*dstep))/(32*dstep)
  echo "dac_err_pct_c8_$tag = $&err8"
  echo "dac_err_pct_c32_$tag = $&err32"
  echo "dac_err_pct_c56_$tag = $&err56"
  echo "dac_inl_pct_c32_$tag = $&inl32"
  alter vc5 dc = 0
  alter vc4 dc = 0
  alter vc3 dc = 0
end
alter va dc = 0.575
alter vb dc = 0.575
* ---------- trim: code 32 at vmid, t = 42, 0, 127 ----------
alter vc5 dc = $vddv
tran 4p 7e-9
meas tran qia integ i(va) from=0 to=7e-9
meas tran va0 find v(outa) at=0.5e-9
meas tran va1 find v(outa) at=7e-9
let iu42 = -1e6*(qia + 1.7e-12*(va1-va0))/(32 * $tw )
set iu42s = "$&iu42"
alter vt5 dc = 0
alter vt3 dc = 0
alter vt1 dc = 0
tran 4p 7e-9
meas tran qia integ i(va) from=0 to=7e-9
meas tran va0 find v(outa) at=0.5e-9
meas tran va1 find v(outa) at=7e-9
let iu0 = -1e6*(qia + 1.7e-12*(va1-va0))/(32 * $tw )
set iu0s = "$&iu0"
foreach b vt6 vt5 vt4 vt3 vt2 vt1 vt0
  alter $b dc = $vddv
end
tran 4p 7e-9
meas tran qia integ i(va) from=0 to=7e-9
meas tran va0 find v(outa) at=0.5e-9
meas tran va1 find v(outa) at=7e-9
let iu127 = -1e6*(qia + 1.7e-12*(va1-va0))/(32 * $tw )
foreach b vt6 vt4 vt2 vt0
  alter $b dc = 0
end
let r0 = $iu0s / 8
let r42 = $iu42s / 8
let r127 = iu127/8
let span = iu127 / $iu0s
echo "iu_ua_t0 = $iu0s"
echo "iu_ua_t42 = $iu42s"
echo "iu_ua_t127 = $&iu127"
echo "trim_ratio_t0 = $&r0"
echo "trim_ratio_t42 = $&r42"
echo "trim_ratio_t127 = $&r127"
echo "trim_span = $&span"
* ---------- lock-like cycle: code 32, UP 2.67 Tvco + 150 ps reset, DN 150 ps at its end ----------
* UP starts 0.3 ns after ref (the PFD's ref-to-up delay), as the window does after dacwin's
alter @vup[pulse] = [ 0 $vddv 1.3e-9 20e-12 20e-12 0.874e-9 6.6667e-9 ]
alter @vupb[pulse] = [ $vddv 0 1.3e-9 20e-12 20e-12 0.874e-9 6.6667e-9 ]
alter @vdn[pulse] = [ 0 $vddv 2.024e-9 20e-12 20e-12 0.15e-9 6.6667e-9 ]
alter @vdnb[pulse] = [ $vddv 0 2.024e-9 20e-12 20e-12 0.15e-9 6.6667e-9 ]
tran 4p 21e-9
meas tran qia integ i(va) from=14.3333e-9 to=21e-9
meas tran va0 find v(outa) at=14.3333e-9
meas tran va1 find v(outa) at=21e-9
meas tran iavg avg i(vdd) from=14.3333e-9 to=21e-9
let qnet = 1e15*(qia + 1.7e-12*(va1-va0))
* the cells' supply current (ibp's 50 uA included: it leaves through the cp's own diode)
let ia = -1e3*iavg
echo "lock_qnet_fc = $&qnet"
echo "i_avg_ma = $&ia"
* ---------- widest pulse (phi = +2): UP 4.67 Tvco + reset, code 56, to A; charge into B ----------
alter vc4 dc = $vddv
alter vc3 dc = $vddv
alter @vup[pulse] = [ 0 $vddv 1.3e-9 20e-12 20e-12 1.416e-9 40e-9 ]
alter @vupb[pulse] = [ $vddv 0 1.3e-9 20e-12 20e-12 1.416e-9 40e-9 ]
alter @vdn[pulse] = [ 0 $vddv 2.566e-9 20e-12 20e-12 0.15e-9 40e-9 ]
alter @vdnb[pulse] = [ $vddv 0 2.566e-9 20e-12 20e-12 0.15e-9 40e-9 ]
foreach ks 1 2 3
  set tag = $tags[$ks]
  set vts = $vtl[$ks]
  alter va dc = $vts
  alter vb dc = $vts
  tran 4p 7e-9
  meas tran qib integ i(vb) from=0 to=7e-9
  meas tran vb0 find v(outb) at=0.5e-9
  meas tran vb1 find v(outb) at=7e-9
  meas tran qia integ i(va) from=0 to=7e-9
  meas tran va0 find v(outa) at=0.5e-9
  meas tran va1 find v(outa) at=7e-9
  let lk = 1e15*(qib + 1.7e-12*(vb1-vb0))
  let qs = 1e15*(qia + 1.7e-12*(va1-va0))
  set qss = "$&qs"
  echo "leak_b_fc_$tag = $&lk"
  echo "phi2_q_stiff_fc_$tag = $&qs"
  alter ra = 9.4e3
  tran 4p 7e-9
  meas tran qia integ i(va) from=0 to=7e-9
  meas tran va0 find v(outa) at=0.5e-9
  meas tran va1 find v(outa) at=7e-9
  meas tran vmin min v(outa) from=1e-9 to=3.5e-9
  meas tran vmax max v(outa) from=1e-9 to=3.5e-9
  let qd = 1e15*(qia + 1.7e-12*(va1-va0))
  let dip = $vts - vmin
  let rise = vmax - $vts
  let de = 100*(qd-$qss)/(56*8e-6*0.99606* $tw * 1e15)
  echo "phi2_q_dip_fc_$tag = $&qd"
  echo "phi2_dip_v_$tag = $&dip"
  echo "phi2_rise_v_$tag = $&rise"
  echo "phi2_dip_err_pct_$tag = $&de"
  alter ra = 1e-3
end
rusage time
.endc
.end
