* vco_tune -- oscillation frequency at a list of (band, tune) points, one transient each.
* Filled in by benches/vco.tcl: the control block gets one group a point (alter the bits and vt, tran, meas).
* Tank load of the CML buffer (vcobuf) until it exists: Cwire_buf on each side, value from the bench.
.include header.spice
.include cells.spice
.option method=trap

Vdd   vdd  0 {vdd}
Vss   vss  0 0
* ib0 of the bias block: 50 uA sourced into the core's ibias pin, from its own supply so i(vdd) is the core alone
Vbb   vbb  0 {vdd}
Ib    vbb  ibias dc 50u
* vta = vtb moved together (common mode)
Vt    vt   0 0.575
Vb3   b3   0 0
Vb2   b2   0 0
Vb1   b1   0 0
Vb0   b0   0 0
Xvco  vdd vss tp tn vt vt b3 b2 b1 b0 ibias vco
Xcoil tp tn vss coil_pi
Cwire_buf_p tp vss @CWBUF@
Cwire_buf_n tn vss @CWBUF@
* start-up kick: a short differential current pulse (no .ic across the coil)
Ikick tp tn pulse(0 1m 0.1n 20p 20p 0.2n)

.control
* each point: set band bits and tune, one transient, frequency from 20 rising zero crossings
* of the differential tank voltage after start-up settles; average supply current; peak swing
@POINTS@
.endc
.end
