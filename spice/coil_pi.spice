* coil_pi -- the tank coil as a pi model (the kit has no inductor model; the drawn coil stays outside).
* Ports: tp tn vss. L = 1.2 nH differential; series R for Q = 10 at 3.69 GHz:
*   R = 2*pi*3.69e9*1.2e-9/10 = 2.78 Ohm, split half a side to keep the model symmetric.
* Substrate: 40 fF oxide + 500 Ohm substrate to vss on each side.
.subckt coil_pi tp tn vss
Rsp tp a 1.39
L1  a  b 1.2n
Rsn b  tn 1.39
Coxp tp sp 40f
Rsubp sp vss 500
Coxn tn sn 40f
Rsubn sn vss 500
.ends coil_pi
