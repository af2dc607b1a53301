* Oscillator twin
.subckt vco vdd vss tp tn vta vtb b3 b2 b1 b0 ibias fb0=3.98e9 fstep=38.7e6 kvco=200e6 vmid=0.575 amp=0.4
Bband nb vss V = 8*(v(b3)>0.6) + 4*(v(b2)>0.6) + 2*(v(b1)>0.6) + (v(b0)>0.6)
Bph vss ph I = (time > 0)*(fb0 - fstep*v(nb) + kvco*(0.5*(v(vta)+v(vtb)) - vmid))
Cph ph vss 1
* a leak so that the operating point holds ph at 0 (tau = 1e12 s)
Rph ph vss 1e12
Btp tpi vss V = 0.5*v(vdd) + amp*sin(6.283185307179586*v(ph))
Btn tni vss V = 0.5*v(vdd) - amp*sin(6.283185307179586*v(ph))
Rtp tpi tp 10
Rtn tni tn 10
* the ibias pin sinks its 50 uA like the transistor core's diode
Rib ibias vss 10k
.ends vco
