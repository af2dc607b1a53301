* ckout block bench: tank -> vcobuf -> ckout -> ADC clock tree (250 fF) at 3.7 GHz.
* Figures: duty_pct, rise_ps, fall_ps (20-80 %), i_ma (ckout vdd pin only), delay_ps (tank crossing to ck at vdd/2).
* Design notes (failure: cause -> fix):
*  duty 44 % from a single AC-coupled inverter chain on ip: the CML output is not symmetric about its
*    mean (55.6 % high) and a self-biased inverter has gain of only about 1.3 at 3.7 GHz -> resistor
*    preamp (differential crossing) ahead of the self-biased inverter.
*  cross-coupled inverters between the ip and in chains latched: the coupled nodes did not swing to
*    the rails -> dropped.
*  summing an ip path and an in path (transfer gate for the missing inversion) failed at slow: the
*    transfer gate attenuates at mid-rail and the in path drifted off its trip point -> single path.
*  edges 50 ps and dead chain at slow: taper too steep (fan-out 3.6 onto the driver) -> gentle taper
*    1, 1.5, 2, 2.3, 2.6 and a 38u/84u driver.
.include header.spice
.include cells.spice
.param fo=3.7e9 amp=0.3 vcm={vdd/2}
Vdd vdd 0 {vdd}
Vdc vddc 0 {vdd}
Vss vss 0 0
Vbs vbs 0 {vdd}
Ib vbs ibias 50u
Vtp tp 0 SIN({vcm} {amp} {fo})
Vtn tn 0 SIN({vcm} {-amp} {fo})
Xb vdd vss tp tn op on ibias vcobuf
* the rest of vcobuf's load: divider stage-1 clock, retimer clock, wire
Cp op 0 20f
Cn on 0 20f
X1 vddc vss op on ck ckout
Ctree ck 0 250f
.control
set num_threads=1
option method=trap
tran 1e-12 8.4e-9 0 1e-12
* measure over cycles 20..30 (5.405 ns .. 8.108 ns)
let vsup = v(vdd)[0]
let v20 = 0.2*vsup
let v80 = 0.8*vsup
let v50 = 0.5*vsup
meas tran tr1 when v(ck)=$&v20 rise=1 td=5.4054e-9
meas tran tr2 when v(ck)=$&v80 rise=1 td=$&tr1
meas tran tf1 when v(ck)=$&v80 fall=1 td=5.4054e-9
meas tran tf2 when v(ck)=$&v20 fall=1 td=$&tf1
let rise_ps = (tr2-tr1)*1e12
let fall_ps = (tf2-tf1)*1e12
meas tran tu1 when v(ck)=$&v50 rise=1 td=5.4054e-9
meas tran tu2 when v(ck)=$&v50 rise=9 td=5.4054e-9
meas tran td1 when v(ck)=$&v50 fall=1 td=5.4054e-9
let per = (tu2-tu1)/8
let th = td1 - tu1
if th < 0
  let th = th + per
end
let duty_pct = 100*th/per
meas tran iavg avg i(vdc) from=5.4054e-9 to=8.1081e-9
let i_ma = -iavg*1e3
let vdif = v(tp)-v(tn)
meas tran tin when vdif=0 rise=1 td=5.4054e-9
let delay_ps = (tu1-tin)*1e12
if delay_ps < 0
  let delay_ps = delay_ps + per*1e12
end
let freq_ghz = 1e-9/per
echo "duty_pct = $&duty_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "i_ma = $&i_ma"
echo "delay_ps = $&delay_ps"
echo "freq_ghz = $&freq_ghz"
.endc
.end
