* Tank coil
.subckt coil_pi tp tn vss
Rsp tp a 1.855
L1  a  b 1.6n
Rsn b  tn 1.855
Coxp tp sp 40f
Rsubp sp vss 500
Coxn tn sn 40f
Rsubn sn vss 500
.ends coil_pi
