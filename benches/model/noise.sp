* Model bench: oscillator noise sources
* The tank held at points of its cycle (benches/model/noise_cp.sp holds the pump and DAC).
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

.control
@POINTS@
.endc
.end
