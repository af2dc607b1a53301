v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier (rppd), start-up, pd = 1 off; 12 PMOS outputs source 50 uA, ibp0 sinks 50 uA} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=pd}
C {opin.sym} -400 -240 0 0 {name=p4 lab=ib0}
C {opin.sym} -400 -220 0 0 {name=p5 lab=ib1}
C {opin.sym} -400 -200 0 0 {name=p6 lab=ib2}
C {opin.sym} -400 -180 0 0 {name=p7 lab=ib3}
C {opin.sym} -400 -160 0 0 {name=p8 lab=ib4}
C {opin.sym} -400 -140 0 0 {name=p9 lab=ib5}
C {opin.sym} -400 -120 0 0 {name=p10 lab=ib6}
C {opin.sym} -400 -100 0 0 {name=p11 lab=ib7}
C {opin.sym} -400 -80 0 0 {name=p12 lab=ib8}
C {opin.sym} -400 -60 0 0 {name=p13 lab=ib9}
C {opin.sym} -400 -40 0 0 {name=p14 lab=ib10}
C {opin.sym} -400 -20 0 0 {name=p15 lab=ib11}
C {opin.sym} -400 0 0 0 {name=p16 lab=ibp0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {M1: beta-multiplier diode, S = 4; L 1u for matching and output resistance} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=M2 l=1u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 430 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 470 30 0 0 {name=l7 lab=nr}
C {lab_pin.sym} 470 0 0 0 {name=l8 lab=vss}
T {M2: K = 4 copies of M1: I = 2(1-1/sqrt K)^2/(uCox S R^2)} 510 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=1u l=9.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l9 lab=nr}
C {lab_pin.sym} 900 30 0 0 {name=l10 lab=vss}
T {R1: rppd w=1u l=9.8u, about 2.6 k (0.13 V at 50 uA): sets 50 uA in each core branch at tt; I = 1/(2 uCox S R^2)} 960 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 0 0 0 {name=M3 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 30 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 1330 0 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 1370 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1370 0 0 0 {name=l14 lab=vdd}
T {M3: PMOS diode of the core mirror; 10u/1u: Vsg about 0.7 V at 50 uA, outputs stay saturated down to 0.6 V below vdd} 1410 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M4 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} -20 260 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l18 lab=vdd}
T {M4: mirror of M3 into M1 (1:1)} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 260 0 0 {name=MO0 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 290 0 0 {name=l19 lab=ib0}
C {lab_pin.sym} 430 260 0 0 {name=l20 lab=vbp}
C {lab_pin.sym} 470 230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 470 260 0 0 {name=l22 lab=vdd}
T {MO0: output ib0: 1:1 copy of M3, sources 50 uA into a diode at 0.45-0.6 V} 510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=MO1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l23 lab=ib1}
C {lab_pin.sym} 880 260 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 920 230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 920 260 0 0 {name=l26 lab=vdd}
T {MO1: output ib1: 1:1 copy of M3, sources 50 uA into a diode at 0.45-0.6 V} 960 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 260 0 0 {name=MO2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 290 0 0 {name=l27 lab=ib2}
C {lab_pin.sym} 1330 260 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 1370 230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1370 260 0 0 {name=l30 lab=vdd}
T {MO2: output ib2: 1:1 copy of M3, sources 50 uA into a diode at 0.45-0.6 V} 1410 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MO3 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l31 lab=ib3}
C {lab_pin.sym} -20 520 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 20 490 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l34 lab=vdd}
T {MO3: output ib3: 1:1 copy of M3, sources 50 uA into a diode at 0.45-0.6 V} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 520 0 0 {name=MO4 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 550 0 0 {name=l35 lab=ib4}
C {lab_pin.sym} 430 520 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 470 490 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 470 520 0 0 {name=l38 lab=vdd}
T {MO4: output ib4: 1:1 copy of M3, sources 50 uA into a diode at 0.45-0.6 V} 510 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=MO5 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 550 0 0 {name=l39 lab=ib5}
C {lab_pin.sym} 880 520 0 0 {name=l40 lab=vbp}
C {lab_pin.sym} 920 490 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 920 520 0 0 {name=l42 lab=vdd}
T {MO5: output ib5: 1:1 copy of M3, sources 50 uA into a diode at 0.45-0.6 V} 960 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 520 0 0 {name=MO6 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 550 0 0 {name=l43 lab=ib6}
C {lab_pin.sym} 1330 520 0 0 {name=l44 lab=vbp}
C {lab_pin.sym} 1370 490 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1370 520 0 0 {name=l46 lab=vdd}
T {MO6: output ib6: 1:1 copy of M3, sources 50 uA into a diode at 0.45-0.6 V} 1410 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MO7 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l47 lab=ib7}
C {lab_pin.sym} -20 780 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} 20 750 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l50 lab=vdd}
T {MO7: output ib7: 1:1 copy of M3, sources 50 uA into a diode at 0.45-0.6 V} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 780 0 0 {name=MO8 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 810 0 0 {name=l51 lab=ib8}
C {lab_pin.sym} 430 780 0 0 {name=l52 lab=vbp}
C {lab_pin.sym} 470 750 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 470 780 0 0 {name=l54 lab=vdd}
T {MO8: output ib8: 1:1 copy of M3, sources 50 uA into a diode at 0.45-0.6 V} 510 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=MO9 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 810 0 0 {name=l55 lab=ib9}
C {lab_pin.sym} 880 780 0 0 {name=l56 lab=vbp}
C {lab_pin.sym} 920 750 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 920 780 0 0 {name=l58 lab=vdd}
T {MO9: output ib9: 1:1 copy of M3, sources 50 uA into a diode at 0.45-0.6 V} 960 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 780 0 0 {name=MO10 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 810 0 0 {name=l59 lab=ib10}
C {lab_pin.sym} 1330 780 0 0 {name=l60 lab=vbp}
C {lab_pin.sym} 1370 750 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1370 780 0 0 {name=l62 lab=vdd}
T {MO10: output ib10: 1:1 copy of M3, sources 50 uA into a diode at 0.45-0.6 V} 1410 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MO11 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l63 lab=ib11}
C {lab_pin.sym} -20 1040 0 0 {name=l64 lab=vbp}
C {lab_pin.sym} 20 1010 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l66 lab=vdd}
T {MO11: output ib11: 1:1 copy of M3, sources 50 uA into a diode at 0.45-0.6 V} 60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1040 0 0 {name=MO12 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1010 0 0 {name=l67 lab=ibp0}
C {lab_pin.sym} 430 1040 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 470 1070 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 470 1040 0 0 {name=l70 lab=vss}
T {MO12: output ibp0: 1:1 copy of M1, sinks 50 uA from the pump PMOS diode} 510 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1040 0 0 {name=MS1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l71 lab=x}
C {lab_pin.sym} 880 1040 0 0 {name=l72 lab=pd}
C {lab_pin.sym} 920 1010 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 920 1040 0 0 {name=l74 lab=vdd}
T {MS1: start-up pull-up, long and weak (about 2 uA): raises x while the core is off} 960 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1040 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1010 0 0 {name=l75 lab=x}
C {lab_pin.sym} 1330 1040 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 1370 1070 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1370 1040 0 0 {name=l78 lab=vss}
T {MS2: start-up kill: once vbn is up it holds x low} 1410 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l79 lab=vbp}
C {lab_pin.sym} -20 1300 0 0 {name=l80 lab=x}
C {lab_pin.sym} 20 1330 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l82 lab=vss}
T {MS3: start-up kick: x high pulls vbp down and turns the mirror on} 60 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1300 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1270 0 0 {name=l83 lab=x}
C {lab_pin.sym} 430 1300 0 0 {name=l84 lab=pd}
C {lab_pin.sym} 470 1330 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 470 1300 0 0 {name=l86 lab=vss}
T {MS4: pd = 1 holds x low: no kick while powered down} 510 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1330 0 0 {name=l87 lab=vbp}
C {lab_pin.sym} 880 1300 0 0 {name=l88 lab=pdb}
C {lab_pin.sym} 920 1270 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 920 1300 0 0 {name=l90 lab=vdd}
T {MP1: pd = 1 pulls vbp to vdd: every PMOS output off} 960 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1300 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1270 0 0 {name=l91 lab=vbn}
C {lab_pin.sym} 1330 1300 0 0 {name=l92 lab=pd}
C {lab_pin.sym} 1370 1330 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1370 1300 0 0 {name=l94 lab=vss}
T {MP2: pd = 1 pulls vbn to vss: core and ibp0 off} 1410 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MI1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l95 lab=pdb}
C {lab_pin.sym} -20 1560 0 0 {name=l96 lab=pd}
C {lab_pin.sym} 20 1530 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 20 1560 0 0 {name=l98 lab=vdd}
T {MI1p: pd inverter, minimum size} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1560 0 0 {name=MI1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1530 0 0 {name=l99 lab=pdb}
C {lab_pin.sym} 430 1560 0 0 {name=l100 lab=pd}
C {lab_pin.sym} 470 1590 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 470 1560 0 0 {name=l102 lab=vss}
T {MI1n: pd inverter, NMOS half} 510 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1560 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1530 0 0 {name=l103 lab=vbp}
C {lab_pin.sym} 900 1590 0 0 {name=l104 lab=vdd}
T {C1: cmim 10x10 um, about 150 fF: holds vbp against the 13 output drains} 960 1480 0 0 0.2 0.2 {}
