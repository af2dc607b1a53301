* DAC trim step bench
* Design review DR40: dac_trim with all six dac_bit on vbn and vcas (the pump level's loads), bit 5
* (32 units) held on into a source at 0.40 V (the window's bottom), the others dumped. One trim step,
* t = 66 -> 67 (the fast gear's step), 0.5 us into the run: vbn and the unit current Iu after it.
* Prints the step in Iu (against the DC current at t = 67), the fraction of it reached 0.1, 0.2 and
* 0.43 us after the step (one fast gear step), the last 90 % and 99 % crossings, and vbn's and vcas's
* moves over 2 us. Then the units' gate
* capacitance on vbn and the vbn and vcas poles (AC, the trim current's noise path).
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Iit vdd iin dc 50u
* trim t = 66 = 1000010b, t0 steps at 0.5 us
Vt6 t6 0 {vdd}
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 {vdd}
Vt0 t0 0 pulse(0 {vdd} 0.5u 1n 1n 10u 20u)
Vh h 0 {vdd}
Vl l 0 0
Xtrim vdd 0 t6 t5 t4 t3 t2 t1 t0 iin vbn vcas dac_trim
Xd5 vdd 0 h h h l da db vbn vcas dac_bit m=32
Xd4 vdd 0 l h h l da db vbn vcas dac_bit m=16
Xd3 vdd 0 l h h l da db vbn vcas dac_bit m=8
Xd2 vdd 0 l h h l da db vbn vcas dac_bit m=4
Xd1 vdd 0 l h h l da db vbn vcas dac_bit m=2
Xd0 vdd 0 l h h l da db vbn vcas dac_bit m=1
Cwire_vbn vbn 0 30f
Cwire_vcas vcas 0 30f
Vo da 0 0.40
Vob db 0 0.40
.options method=trap reltol=1e-5 abstol=1e-14
.control
* the settled current at t = 67 (DC)
op
let vddn = v(vdd)
set vh = "$&vddn"
alter @vt0[pulse] = [ $vh $vh 0.5e-6 1e-9 1e-9 10e-6 20e-6 ]
op
let iu1 = -i(vo)/32
set iu1s = "$&iu1"
alter @vt0[pulse] = [ 0 $vh 0.5e-6 1e-9 1e-9 10e-6 20e-6 ]
tran 2n 2.5u 0 2n
let iu = -i(vo)/32
meas tran ia find iu at=0.49u
let ib = $iu1s
let di = ib - ia
meas tran i10 find iu at=0.6u
meas tran i20 find iu at=0.7u
meas tran i43 find iu at=0.93u
let f10 = 100*(i10 - ia)/di
let f20 = 100*(i20 - ia)/di
let f43 = 100*(i43 - ia)/di
let l90 = ia + 0.9*di
let l99 = ia + 0.99*di
meas tran t90 when iu=l90 cross=last
meas tran t99 when iu=l99 cross=last
let ts90 = 1e9*(t90 - 0.5u)
let ts99 = 1e9*(t99 - 0.5u)
meas tran vba find v(vbn) at=0.49u
meas tran vbb find v(vbn) at=2.45u
meas tran vca find v(vcas) at=0.49u
meas tran vcb find v(vcas) at=2.45u
let iu_ua = 1e6*ia
let step_pct = 100*di/ia
let dvbn_mv = 1e3*(vbb - vba)
let dvcas_mv = 1e3*(vcb - vca)
echo "iu_ua = $&iu_ua"
echo "iu_step_pct = $&step_pct"
echo "settled_0p1us_pct = $&f10"
echo "settled_0p2us_pct = $&f20"
echo "settled_0p43us_pct = $&f43"
echo "settle90_ns = $&ts90"
echo "settle99_ns = $&ts99"
echo "vbn_v = $&vba"
echo "vbn_step_mv = $&dvbn_mv"
echo "vcas_v = $&vca"
echo "vcas_step_mv = $&dvcas_mv"
wrdata trim_step.txt v(vbn) v(vcas) iu
destroy all
* small-signal: the trim current into iin, vbn's and Iu's response (the noise path's poles)
alter iit ac = 1
ac dec 20 1k 100meg
let g = mag(i(vo))
let g0 = g[0]
let g3 = g0/sqrt(2)
meas ac f3_iu when g=g3 fall=1
let f3 = f3_iu/1e6
echo "iu_pole_mhz = $&f3"
rusage time
.endc
.end
