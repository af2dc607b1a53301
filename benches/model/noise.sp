* Model bench: noise sources
.include header.spice
.include cells.spice

Vdd  vdd 0 {vdd}
* oscillator: tank held at (vhp, vhn); varactors at the lock voltage, band bits as in use
Ib0  vdd ib0 dc 50u
Ib1  vdd ib1 dc 50u
Vt   vt  0 @VT@
Vb3  b3  0 @B3@
Vb2  b2  0 @B2@
Vb1  b1  0 @B1@
Vb0  b0  0 @B0@
Vhp  tp 0 dc 0.6 ac 1
Vhn  tn 0 0.6
Xvco vdd 0 tp tn vt vt b3 b2 b1 b0 ib0 vco
Xbuf vdd 0 tp tn ckp ckn ib1 vcobuf
Cckp ckp 0 40f
Cckn ckn 0 40f
* differential current into the tank: (i(vhp) - i(vhn)) / 2
Hop xo1 0 Vhp 0.5
Hon xo xo1 Vhn -0.5

* pump: UP on into half A, held at the lock voltage
Iibp ibp 0 dc 50u
Iibn vdd ibn dc 50u
Vup  up  0 {vdd}
Vupb upb 0 0
Vdn  dn  0 0
Vdnb dnb 0 {vdd}
Vsa  sa  0 {vdd}
Vsb  sb  0 0
Vpa  pa 0 dc @VT@ ac 1
Vpb  pb 0 @VT@
Xcp vdd 0 up upb dn dnb sa sb pa pb ibp ibn cp
Hp xp 0 Vpa 1

* DAC: code 32, window open, unity trim, into half A at the lock voltage
Iibt vdd ibt dc 50u
Vwin win 0 {vdd}
Vd1 d1 0 {vdd}
Vd0 d0 0 0
Vt6 t6 0 @T6@
Vt5 t5 0 @T5@
Vt4 t4 0 @T4@
Vt3 t3 0 @T3@
Vt2 t2 0 @T2@
Vt1 t1 0 @T1@
Vt0 t0 0 @T0@
Vda da 0 dc @VT@ ac 1
Vdb db 0 @VT@
Xtrim vdd 0 t6 t5 t4 t3 t2 t1 t0 ibt vbn vcas dac_trim
Xd5 vdd 0 d1 win sa sb da db vbn vcas dac_bit m=32
Xd4 vdd 0 d0 win sa sb da db vbn vcas dac_bit m=16
Xd3 vdd 0 d0 win sa sb da db vbn vcas dac_bit m=8
Xd2 vdd 0 d0 win sa sb da db vbn vcas dac_bit m=4
Xd1 vdd 0 d0 win sa sb da db vbn vcas dac_bit m=2
Xd0 vdd 0 d0 win sa sb da db vbn vcas dac_bit m=1
Hd xd 0 Vda 1

.control
@POINTS@
.endc
.end
