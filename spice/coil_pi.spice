* Tank coil
* The kit has no inductor model: the drawn coil stays outside the blocks, as this pi model.
* Ports: tp tn vss. L = 1.6 nH differential, chosen for start-up (gm*Rp >= 2 at slow in every band).
* Series R for Q = 10 at 3.69 GHz: R = 2*pi*3.69e9*1.6e-9/10 = 3.71 Ohm, half a side (symmetric model).
* Substrate: 40 fF oxide + 500 Ohm to vss on each side.
.subckt coil_pi tp tn vss
Rsp tp a 1.855
L1  a  b 1.6n
Rsn b  tn 1.855
Coxp tp sp 40f
Rsubp sp vss 500
Coxn tn sn 40f
Rsubn sn vss 500
.ends coil_pi
