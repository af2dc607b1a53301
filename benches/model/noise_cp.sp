* Model bench: pump and DAC noise
* Each source on as in a cycle at lock, its output held at the lock voltage: pump a with UP on,
* pump b with DN on, the DAC at code 32 with its window open and the unity trim. Their current
* noise, and the net charge's: each current times its on-time (UP @TUP@ s, DN @TDN@ s, window
* @TW@ s), where a common change of every reference cancels. References: @FEED@ (the bias block
* as in the pll, or ideal sources).
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
Vsa sa 0 {vdd}
Vsb sb 0 0
Von on 0 {vdd}
Voff off 0 0

* references
@REFS@

* pump a: UP on, DN off
* pump current: the reset icp code 4
Xcpa vdd 0 on off off on sa sb pa pa2 ibpa ibna vdd 0 0 cp
Vpa pa 0 dc @VT@ ac 1
Vpa2 pa2 0 @VT@
* pump b: DN on, UP off
Xcpb vdd 0 off on on off sa sb pb pb2 ibpb ibnb vdd 0 0 cp
Vpb pb 0 @VT@
Vpb2 pb2 0 @VT@

* DAC: code 32, window open, unity trim
Vt6 t6 0 @T6@
Vt5 t5 0 @T5@
Vt4 t4 0 @T4@
Vt3 t3 0 @T3@
Vt2 t2 0 @T2@
Vt1 t1 0 @T1@
Vt0 t0 0 @T0@
Vda da 0 @VT@
Vdb db 0 @VT@
Xtrim vdd 0 t6 t5 t4 t3 t2 t1 t0 ibt vbn vcas dac_trim
Xd5 vdd 0 on on sa sb da db vbn vcas dac_bit m=32
Xd4 vdd 0 off on sa sb da db vbn vcas dac_bit m=16
Xd3 vdd 0 off on sa sb da db vbn vcas dac_bit m=8
Xd2 vdd 0 off on sa sb da db vbn vcas dac_bit m=4
Xd1 vdd 0 off on sa sb da db vbn vcas dac_bit m=2
Xd0 vdd 0 off on sa sb da db vbn vcas dac_bit m=1
* the pump level's DAC bias lines (150 um each)
Cwire_vbn vbn 0 30f
Cwire_vcas vcas 0 30f

* outputs: each current (into the held output), the net charge
Hu xu 0 Vpa 1
Hn xn 0 Vpb 1
Hd xd 0 Vda 1
Hqa q1 0 Vpa @TUP@
Hqb q2 q1 Vpb @TDN@
Hqd q q2 Vda @TW@

.control
op
let idc_up = i(vpa)
let idc_dn = i(vpb)
let idc_dac = i(vda)
echo "idc_up = $&idc_up"
echo "idc_dn = $&idc_dn"
echo "idc_dac = $&idc_dac"
* 1 kHz .. 10 GHz, 4 points a decade
noise v(xu) vpa dec 4 1e3 1e10
setplot noise1
wrdata @FEED@_up.txt onoise_spectrum
noise v(xn) vpa dec 4 1e3 1e10
setplot noise3
wrdata @FEED@_dn.txt onoise_spectrum
noise v(xd) vpa dec 4 1e3 1e10
setplot noise5
wrdata @FEED@_dac.txt onoise_spectrum
noise v(q) vpa dec 4 1e3 1e10
setplot noise7
wrdata @FEED@_q.txt onoise_spectrum
.endc
.end
