* Clock output twin
.subckt ckout vdd vss ip in ck
Bck ck vss V = 0.5*v(vdd)*(1 + tanh((v(ip)-v(in))/0.02))
.ends ckout
