* Model bench: oscillator impulse sensitivity
.include header.spice
.include cells.spice

.subckt osc vdd tp tn vt b3 b2 b1 b0
* 50 uA references for the core and the buffer (ib0, ib1 of the bias block)
Ib0  vdd ib0 dc 50u
Ib1  vdd ib1 dc 50u
Xvco vdd 0 tp tn vt vt b3 b2 b1 b0 ib0 vco
Xcoil tp tn 0 coil_pi
Xbuf vdd 0 tp tn ckp ckn ib1 vcobuf
* the buffer's load in the pll
Cckp ckp 0 40f
Cckn ckn 0 40f
.ends osc

Vdd  vdd 0 {vdd}
Vt   vt  0 @VT@
Vb3  b3  0 @B3@
Vb2  b2  0 @B2@
Vb1  b1  0 @B1@
Vb0  b0  0 @B0@
Xa vdd tpa tna vt b3 b2 b1 b0 osc
Xb vdd tpb tnb vt b3 b2 b1 b0 osc
* the same start-up kick on both (1 pC)
Ista tpa tna pulse(0 5m 0.1n 20p 20p 0.2n)
Istb tpb tnb pulse(0 5m 0.1n 20p 20p 0.2n)
* the measuring kicks on b (current out of tp into tn)
Ikick tpb tnb pwl(@KICKS@)
.options method=trap

.control
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
let vda = v(tpa) - v(tna)
let vdb = v(tpb) - v(tnb)
wrdata isf_a.txt vda
wrdata isf_b.txt vdb
wrdata isf_p.txt v(tpa)
wrdata isf_n.txt v(tna)
meas tran amp max vda from=@TAMP@ to=@TSTOP@
echo "amp = $&amp"
.endc
.end
