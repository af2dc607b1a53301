* Model bench: twin pump a
* the pulses alone (code 0), its own reference chain, bias leaf and tune lines; included by
* pump.sp for the runs whose DAC charge is a less b
Xra1 refab refi vdd 0 sg13g2_inv_1
Xra2 refa refab vdd 0 sg13g2_inv_4
xbiasa vddb 0 pd ib0a ib1a ib2a ib3a ib4a ib5a ib6a ib7a ibna ibwa ibta ib11a ibpa bias
XMl0a ib0a ib0a 0 0 sg13_lv_nmos w=2u l=0.26u
XMl1a ib1a ib1a 0 0 sg13_lv_nmos w=2u l=0.26u
XMl2a ib2a ib2a 0 0 sg13_lv_nmos w=2u l=0.26u
XMl3a ib3a ib3a 0 0 sg13_lv_nmos w=2u l=0.26u
XMl4a ib4a ib4a 0 0 sg13_lv_nmos w=2u l=0.26u
XMl5a ib5a ib5a 0 0 sg13_lv_nmos w=2u l=0.26u
XMl6a ib6a ib6a 0 0 sg13_lv_nmos w=2u l=0.26u
XMl7a ib7a ib7a 0 0 sg13_lv_nmos w=2u l=0.26u
XMl11a ib11a ib11a 0 0 sg13_lv_nmos w=2u l=0.26u
Xa vdd 0 refa up upb dn dnb c00 c00 c00 c00 c00 c00 steer t6 t5 t4 t3 t2 t1 t0 force vmid
+ clk_cmp vtaa vtba qa ibpa ibna ibwa ibta short o4 o3 o2 o1 o0 vdd 0 0 latea pump
Rtaa vtaa vtune 1meg
Rtba vtba vtune 1meg
