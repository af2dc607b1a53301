* Pump bench: oscillator gain at the lock voltage
.include header.spice
.include cells.spice
.option method=trap
Vdd vdd 0 {vdd}
Vss vss 0 0
* ib0 of the bias block: 50 uA into the core
Ib vdd ibias dc 50u
* vta = vtb: the common mode tunes
Vt vt 0 @VLOCK@
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Xvco vdd vss tp tn vt vt b3 b2 b1 b0 ibias vco
Xcoil tp tn vss coil_pi
* vcobuf load, as in the oscillator bench
Cwire_buf_p tp vss 15f
Cwire_buf_n tn vss 15f
* start-up kick
Ikick tp tn pulse(0 1m 0.1n 20p 20p 0.2n)

.control
* one transient a point: band bits, tune, period over @NCYC@ cycles
@POINTS@
rusage time
.endc
.end
