* ckout block bench: tank -> vcobuf -> ckout -> ADC clock tree (250 fF) at 3.78 GHz (the band's top).
.include header.spice
.include cells.spice
.param fo=3.78e9 amp=0.42 vcm={vdd/2}
Vdd vdd 0 {vdd}
Vdc vddc 0 {vdd}
Vss vss 0 0
Vbs vbs 0 {vdd}
Ib vbs ibias 50u
Vtp tp 0 SIN({vcm} {amp} {fo})
Vtn tn 0 SIN({vcm} {-amp} {fo})
Xb vdd vss tp tn op on ibias vcobuf
* the rest of vcobuf's load: the divider (P = 8) from its own supply, the wires
Vdd2 vdd2 0 {vdd}
Ibd1 vbs ib_s1 50u
Ibd2 vbs ib_s2 50u
Ibd3 vbs ib_s3 50u
Ibd4 vbs ib_c2c 50u
Ibd5 vbs ib_rt 50u
Ibd6 vbs ib_c2c2 50u
Vp3 p3 0 {vdd}
Vp2 p2 0 0
Vp1 p1 0 0
Vp0 p0 0 0
Xdiv vdd2 vss op on p3 p2 p1 p0 fdiv fdiv_raw ib_s1 ib_s2 ib_s3 ib_c2c ib_rt ib_c2c2 divider
Cwire_ckp op 0 30f
Cwire_ckn on 0 30f
X1 vddc vss op on ck ckout
Ctree ck 0 250f
.control
set num_threads=1
option method=trap
* 70 cycles at a 1 ps step: the duty loop settles in about 40
let tv = 1/3.78e9
let tstop = 70*tv
tran 1e-12 $&tstop 0 1e-12
let vsup = v(vdd)[0]
let v20 = 0.2*vsup
let v80 = 0.8*vsup
let v50 = 0.5*vsup
let dmin = 1
let dmax = 0
let rmax = 0
let fmax = 0
* cycle by cycle over one divider period (24 cycles) from cycle 44, the
* divider's load kick on vcobuf among them
let k = 0
while k < 24
  let t0 = (44 + k)*tv
  meas tran tu when v(ck)=$&v50 rise=1 td=$&t0
  meas tran tu2 when v(ck)=$&v50 rise=2 td=$&t0
  meas tran td when v(ck)=$&v50 fall=1 td=$&tu
  let d = (td - tu)/(tu2 - tu)
  if d < dmin
    let dmin = d
  end
  if d > dmax
    let dmax = d
  end
  let tq = tu - 0.4*tv
  meas tran tr1 when v(ck)=$&v20 rise=1 td=$&tq
  meas tran tr2 when v(ck)=$&v80 rise=1 td=$&tr1
  meas tran tf1 when v(ck)=$&v80 fall=1 td=$&tu
  meas tran tf2 when v(ck)=$&v20 fall=1 td=$&tf1
  if tr2 - tr1 > rmax
    let rmax = tr2 - tr1
  end
  if tf2 - tf1 > fmax
    let fmax = tf2 - tf1
  end
  let k = k + 1
end
let duty_min_pct = 100*dmin
let duty_max_pct = 100*dmax
let rise_ps = rmax*1e12
let fall_ps = fmax*1e12
let ta = 44*tv
let tb = 68*tv
meas tran iavg avg i(vdc) from=$&ta to=$&tb
let i_ma = -iavg*1e3
let vdif = v(tp)-v(tn)
meas tran tin when vdif=0 rise=1 td=$&ta
meas tran tu1 when v(ck)=$&v50 rise=1 td=$&ta
let delay_ps = (tu1-tin)*1e12
if delay_ps < 0
  let delay_ps = delay_ps + tv*1e12
end
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "i_ma = $&i_ma"
echo "delay_ps = $&delay_ps"
.endc
.end
