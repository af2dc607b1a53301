v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcobuf: AC-coupled CML buffer, tank to divider, retimer, ckout; tail 1.4 mA = 28 x ibias} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=tp}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=tn}
C {opin.sym} -400 -220 0 0 {name=p5 lab=op}
C {opin.sym} -400 -200 0 0 {name=p6 lab=on}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=ibias}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gp}
T {C1: cmim 6x6 um, about 55 fF: AC coupling; with the 12 fF pair gate a 0.8 divider: keeps the gate below 1.4 V at 0.6 V tank amplitude and Cin near 10 fF} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 0 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 450 -30 0 0 {name=l3 lab=tn}
C {lab_pin.sym} 450 30 0 0 {name=l4 lab=gn}
T {C2: matches C1} 510 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R3 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l5 lab=vb}
C {lab_pin.sym} 900 30 0 0 {name=l6 lab=gp}
T {R3: rppd 80 sq, about 20 kohm: gate bias from vb; 20 k per side adds only 1 % loss to the tank} 960 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 0 0 0 {name=R4 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 -30 0 0 {name=l7 lab=vb}
C {lab_pin.sym} 1350 30 0 0 {name=l8 lab=gn}
T {R4: matches R3} 1410 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R5 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 0 290 0 0 {name=l10 lab=vb}
T {R5: rppd 20 sq, about 5.3 k: with R6 sets vb = 3/4 vdd (0.9 V), 57 uA; tail keeps 0.2 V} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 260 0 0 {name=R6 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 230 0 0 {name=l11 lab=vb}
C {lab_pin.sym} 450 290 0 0 {name=l12 lab=vss}
T {R6: rppd 60 sq, about 16 k: lower leg of the vb divider} 510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 260 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l13 lab=vb}
C {lab_pin.sym} 900 290 0 0 {name=l14 lab=vss}
T {C3: cmim 10x10 um, about 150 fF: holds vb at AC ground} 960 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 260 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 230 0 0 {name=l15 lab=on}
C {lab_pin.sym} 1330 260 0 0 {name=l16 lab=gp}
C {lab_pin.sym} 1370 290 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 1370 260 0 0 {name=l18 lab=vss}
T {M1: pair 8u/0.13: switches fully from 0.3 V a side; gate cap about 12 fF} 1410 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l19 lab=op}
C {lab_pin.sym} -20 520 0 0 {name=l20 lab=gn}
C {lab_pin.sym} 20 550 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 20 520 0 0 {name=l22 lab=vss}
T {M2: pair, matches M1} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 520 0 0 {name=R1 w=1u l=1.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 490 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 450 550 0 0 {name=l24 lab=on}
T {R1: rppd 1.3 sq, about 400 ohm: 1.2 mA x 400 = 0.48 V low level, before the load's roll-off} 510 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=R2 w=1u l=1.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 490 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 900 550 0 0 {name=l26 lab=op}
T {R2: rppd, matches R1} 960 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 520 0 0 {name=M3 l=0.26u w=2u ng=1 m=28 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 490 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 1330 520 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} 1370 550 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1370 520 0 0 {name=l30 lab=vss}
T {M3: tail 28 x M4: 28 x 50 uA = 1.4 mA nominal (about 1.2 mA at 0.2 V headroom; the most the 1.5 mA budget leaves): the pll's loads (three stage-1 units, retimer, ckout, 42 fF of wire) take the swing down to 0.36 V at 1.0 mA; L 0.26 keeps the tail node cap small} 1410 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M4 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} -20 780 0 0 {name=l32 lab=ibias}
C {lab_pin.sym} 20 810 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l34 lab=vss}
T {M4: diode that ends the 50 uA from bias ib1 (pin about 0.5 V)} 60 700 0 0 0.2 0.2 {}
