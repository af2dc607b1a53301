* Bias twin
.subckt bias vdd vss pd ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ibp0
I0 vdd ib0 50u
I1 vdd ib1 50u
I2 vdd ib2 50u
I3 vdd ib3 50u
I4 vdd ib4 50u
I5 vdd ib5 50u
I6 vdd ib6 50u
I7 vdd ib7 50u
I8 vdd ib8 50u
I9 vdd ib9 50u
I10 vdd ib10 50u
I11 vdd ib11 50u
Ip ibp0 vss 50u
.ends bias
