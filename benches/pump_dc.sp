* Pump bench: UP and DN currents at DC
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Iibp ibp 0 50u
Iibn 0 ibn 50u
* UP on, DN off, half A selected
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vsa sa 0 {vdd}
Vsb sb 0 0
Va outa 0 0.575
Vb outb 0 0.575
* pump current code: the reset code 4 unless altered
Vi2 icp2 0 {vdd}
Vi1 icp1 0 0
Vi0 icp0 0 0
Xcp vdd 0 up upb dn dnb sa sb outa outb ibp ibn icp2 icp1 icp0 cp
.control
* each tune voltage: UP alone, then DN alone
@POINTS@
.endc
.end
