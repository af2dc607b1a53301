* Oscillator start-up margin
.include header.spice
.include cells.spice
.param cwbuf=15f
Vdd   vdd  0 {vdd}
Vss   vss  0 0
Vbb   vbb  0 {vdd}
Ib    vbb  ibias dc 50u
Vt    vt   0 0.30
Vb    bb   0 {vdd}
Xvco  vdd vss tp tn vt vt bb bb bb bb ibias vco
Xcoil tp tn vss coil_pi
Cwire_buf_p tp vss {cwbuf}
Cwire_buf_n tn vss {cwbuf}
Iac   tn tp dc 0 ac 1
.control
op
let gmn = @n.xvco.xcore.xm1.nsg13_lv_nmos[gm]
let gmp = @n.xvco.xcore.xm3.nsg13_lv_pmos[gm]
let gneg = (gmn + gmp) / 2
let itail = @n.xvco.xcore.xm8.nsg13_lv_pmos[ids]
ac lin 401 2.6g 4.6g
let y = 1 / (v(tp) - v(tn))
let yre = real(y)
let yim = imag(y)
meas ac f0 when yim=0 cross=1
meas ac gre find yre at=f0
let gneg = op1.gneg
let itail = op1.itail
let gtk = gre + gneg
let startup_margin = gneg / gtk
let f0_ghz = f0 / 1e9
let gneg_ms = gneg * 1e3
let gtank_ms = gtk * 1e3
let itail_dc_ma = itail * 1e3
echo "startup_margin = $&startup_margin"
echo "f0_ghz = $&f0_ghz"
echo "gneg_ms = $&gneg_ms"
echo "gtank_ms = $&gtank_ms"
echo "itail_dc_ma = $&itail_dc_ma"
.endc
.end
