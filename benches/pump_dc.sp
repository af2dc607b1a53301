* Pump bench: UP and DN currents at DC
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
* bias references from the bias leaf, as in the pll (pd low): ibp0 to ibp, ib8 to ibn; the other
* outputs end in diode loads
Vpd pd 0 0
* the bias on its own supply source, so that i(vdd) stays the pump level's
Vddb vddb 0 {vdd}
xbias vddb 0 pd ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ibn ib9 ib10 ib11 ibp bias
XMl0 ib0 ib0 0 0 sg13_lv_nmos w=2u l=0.26u
XMl1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=0.26u
XMl2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=0.26u
XMl3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=0.26u
XMl4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=0.26u
XMl5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=0.26u
XMl6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=0.26u
XMl7 ib7 ib7 0 0 sg13_lv_nmos w=2u l=0.26u
XMl9 ib9 ib9 0 0 sg13_lv_nmos w=2u l=0.26u
XMl10 ib10 ib10 0 0 sg13_lv_nmos w=2u l=0.26u
XMl11 ib11 ib11 0 0 sg13_lv_nmos w=2u l=0.26u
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
