* Oscillator points
.include header.spice
.include cells.spice
.option method=trap

Vdd   vdd  0 {vdd}
Vss   vss  0 0
* ib0 of the bias block: 50 uA into the core's ibias pin, from its own supply
Vbb   vbb  0 {vdd}
Ib    vbb  ibias dc 50u
* vta = vtb moved together (common mode); a ramp or a step under the tune
Vt    vt   vtr 0.575
Vramp vtr  0 pwl(0 0 1n 0)
Vb3   b3   0 0
Vb2   b2   0 0
Vb1   b1   0 0
Vb0   b0   0 0
Xvco  vdd vss tp tn vt vt b3 b2 b1 b0 ibias vco
* coil; Rq adds series loss for the Q 8 start-up check (0.93 Ohm takes Q 10 to Q 8)
Rq    tp   tpc 1e-6
Xcoil tpc tn vss coil_pi
Cwire_buf_p tp vss @CWBUF@
Cwire_buf_n tn vss @CWBUF@
* start-up kick: a short differential current pulse (no .ic across the coil)
Ikick tp tn pulse(0 1m 0.1n 20p 20p 0.2n)
* 1 A differential AC for the start-up margin (no effect on a transient)
Iac   tn tp dc 0 ac 1

.control
@POINTS@
.endc
.end
