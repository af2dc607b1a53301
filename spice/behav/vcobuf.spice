* VCO buffer twin
.subckt vcobuf vdd vss tp tn op on ibias
Bop op vss V = v(vdd) - 0.2 + 0.2*tanh((v(tp)-v(tn))/0.05)
Bon on vss V = v(vdd) - 0.2 - 0.2*tanh((v(tp)-v(tn))/0.05)
Rib ibias vss 10k
.ends vcobuf
