* vcobuf block bench: tank-driven CML buffer with the pll's loads.
.include header.spice
.include cells.spice
.param fo=3.78e9 amp=0.42 vcm={vdd/2}
Vdd vdd 0 {vdd}
Vss vss 0 0
* ib1 of the bias block: 50 uA into the pin, from its own supply so the pin current is not counted twice
Vbs vbs 0 {vdd}
Ib vbs ibias 50u
* the tank, differential, common mode vdd/2
Vtp tp 0 DC {vcm} AC 0.5 SIN({vcm} {amp} {fo})
Vtn tn 0 DC {vcm} AC 0.5 180 SIN({vcm} {-amp} {fo})
X1 vdd vss tp tn op on ibias vcobuf
* the pll's loads: divider (P = 8), ckout and its tree, wires; each from its own supply
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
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
Xck vdd3 vss op on ckadc ckout
Ctree ckadc 0 250f
Cwire_ckp op 0 30f
Cwire_ckn on 0 30f
.control
set num_threads=1
option method=trap
* small-signal input capacitance at the crossing (both sides at vcm), per side
ac lin 1 3.78e9 3.78e9
let cin_ss = imag(-i(vtp))/(2*pi*3.78e9*0.5)
print cin_ss
let cin_ss_ff = cin_ss*1e15
echo "cin_ss_ff = $&cin_ss_ff"
let rin_ss = 0.5/real(-i(vtp))
let rin_ss_kohm = rin_ss*1e-3
echo "rin_ss_kohm = $&rin_ss_kohm"
* transient: 20 cycles, last 8 measured, 200 steps a cycle
tran 1.3228e-12 5.291e-9 0 1.3228e-12
linearize v(tp) v(tn) v(op) v(on) i(vtp) i(vdd)
let t0 = 12/3.78e9
let t1 = 20/3.78e9
let w = 2*pi*3.78e9
let sel = time ge t0
meas tran tpmax max v(tp) from=3.1746e-9 to=5.291e-9
meas tran tpmin min v(tp) from=3.1746e-9 to=5.291e-9
let ampl = (tpmax-tpmin)/2
let ii = -i(vtp)*sel
let c1 = mean(ii*cos(w*time))/mean(sel)*2/(ampl*w)
let cin_ff = c1*1e15
echo "cin_ff = $&cin_ff"
let g1 = mean(ii*sin(w*time))/mean(sel)*2/ampl
let rin_kohm = 1e-3/g1
echo "rin_kohm = $&rin_kohm"
meas tran vmax max v(op) from=3.1746e-9 to=5.291e-9
meas tran vmin min v(op) from=3.1746e-9 to=5.291e-9
let swing_v = vmax - vmin
echo "swing_v = $&swing_v"
echo "vhigh_v = $&vmax"
echo "vlow_v = $&vmin"
meas tran iavg avg i(vdd) from=3.1746e-9 to=5.291e-9
let i_ma = -iavg*1e3
echo "i_ma = $&i_ma"
let vind = v(tp)-v(tn)
let voutd = v(op)-v(on)
meas tran tin when vind=0 rise=13
meas tran tout when voutd=0 rise=13
let delay_ps = (tout-tin)*1e12
if delay_ps < 0
  let delay_ps = delay_ps + 1e12/3.78e9
end
echo "delay_ps = $&delay_ps"
meas tran tinf when vind=0 fall=13
meas tran toutf when voutd=0 fall=13
let delayf_ps = (toutf-tinf)*1e12
if delayf_ps < 0
  let delayf_ps = delayf_ps + 1e12/3.78e9
end
echo "delay_fall_ps = $&delayf_ps"
.endc
.end
