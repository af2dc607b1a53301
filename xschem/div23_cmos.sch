v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=mi}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=p}
C {opin.sym} -400 -300 0 0 {name=p6 lab=o}
C {opin.sym} -400 -280 0 0 {name=p7 lab=mo}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=pck}
T {same logic as div23_cml in kit cells, flip-flops on ck rising: o' = NOR(o,sw); mo' = NOR(o,sw,not mi); sw' = mo AND p (built as sw = AND(mo one clock late, p sampled), so p meets a bare flip-flop). p is sampled on pck rising: ck itself, or ck inverted where P comes late (stage 4: half a clock period more for P, and sw still settles in the half period left)} -400 -500 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_2.sym} 0 300 0 0 {name=xf1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 280 0 0 {name=l1 lab=ck}
C {lab_pin.sym} -90 300 0 0 {name=l2 lab=d1}
C {lab_pin.sym} -90 320 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 90 280 0 0 {name=l4 lab=o}
C {lab_pin.sym} 90 300 0 0 {name=l5 lab=net_o_n}
T {xf1: o flip-flop, drive 2 (dfrbp_2): in stage 4 it drives fdiv_raw (the logic clock tree), and the P deadline after fdiv_raw shrinks by its delay; reset unused (tied high), the cell starts from any state} 0 240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 260 300 0 0 {name=xf2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 170 280 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 170 300 0 0 {name=l7 lab=d2}
C {lab_pin.sym} 170 320 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 350 280 0 0 {name=l9 lab=mo}
C {lab_pin.sym} 350 300 0 0 {name=l10 lab=net_mo_n}
T {xf2: mo flip-flop} 260 240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 520 300 0 0 {name=xf3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 430 280 0 0 {name=l11 lab=pck}
C {lab_pin.sym} 430 300 0 0 {name=l12 lab=p}
C {lab_pin.sym} 430 320 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 610 280 0 0 {name=l14 lab=ps}
C {lab_pin.sym} 610 300 0 0 {name=l15 lab=net_ps_n}
T {xf3: p flip-flop on pck: p is sampled straight on the clock edge (no gate before it), so P may arrive one and2 delay later than with sw' = mo AND p gated before the flip-flop} 520 240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 780 300 0 0 {name=xg1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 720 280 0 0 {name=l16 lab=o}
C {lab_pin.sym} 720 320 0 0 {name=l17 lab=sw}
C {lab_pin.sym} 840 300 0 0 {name=l18 lab=d1}
T {xg1: o' = NOR(o, sw)} 780 240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 300 0 0 {name=xg2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1000 300 0 0 {name=l19 lab=mi}
C {lab_pin.sym} 1080 300 0 0 {name=l20 lab=mib}
T {xg2: not mi} 1040 240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1300 300 0 0 {name=xg3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1240 260 0 0 {name=l21 lab=o}
C {lab_pin.sym} 1240 300 0 0 {name=l22 lab=sw}
C {lab_pin.sym} 1240 340 0 0 {name=l23 lab=mib}
C {lab_pin.sym} 1360 300 0 0 {name=l24 lab=d2}
T {xg3: mo' = NOR(o, sw, not mi)} 1300 240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1560 300 0 0 {name=xg4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1500 280 0 0 {name=l25 lab=mod}
C {lab_pin.sym} 1500 320 0 0 {name=l26 lab=ps}
C {lab_pin.sym} 1620 300 0 0 {name=l27 lab=sw}
T {xg4: sw = (mo one clock late) AND (p sampled): the same sw' = mo AND p, with the gate after the flip-flops} 1560 240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 520 0 0 {name=xf4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 500 0 0 {name=l28 lab=ck}
C {lab_pin.sym} -90 520 0 0 {name=l29 lab=mo}
C {lab_pin.sym} -90 540 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 90 500 0 0 {name=l31 lab=mod}
C {lab_pin.sym} 90 520 0 0 {name=l32 lab=net_mod_n}
T {xf4: mo delayed one clock (the other input of the swallow gate)} 0 460 0 0 0.15 0.15 {}
