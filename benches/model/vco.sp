* Model bench: oscillator points
* benches/model.tcl fills the control block: one group a (band, tune) point; the real CML buffer
* and its loads on the tank, as in the pll
.include header.spice
.include cells.spice

Vdd  vdd 0 {vdd}
* 50 uA references for the core and the buffer (ib0, ib1 of the bias block)
Ib0  vdd ib0 dc 50u
Ib1  vdd ib1 dc 50u
* tune: vta = vtb, a ramp under it for the tune line's capacitance
Vt   vt  vtr 0.575
Vramp vtr 0 pwl(0 0 10n 0 12n 0)
Vb3  b3  0 0
Vb2  b2  0 0
Vb1  b1  0 0
Vb0  b0  0 0
Xvco vdd 0 tp tn vt vt b3 b2 b1 b0 ib0 vco
Xcoil tp tn 0 coil_pi
Xbuf vdd 0 tp tn ckp ckn ib1 vcobuf
* the buffer's load in the pll: divider stage 1, retimer and ckout inputs, wire
Cckp ckp 0 40f
Cckn ckn 0 40f
* start-up kick: 1 pC, the tank near its swing in a few cycles
Ikick tp tn pulse(0 5m 0.1n 20p 20p 0.2n)
.options method=trap

.control
@POINTS@
.endc
.end
