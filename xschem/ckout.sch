v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ckout: CML to CMOS into the ADC clock tree (250 fF): resistor preamp (differential crossing), AC-coupled self-biased inverter, taper to the driver, duty loop (the driver input low-passed back to the first inverter)} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ip}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=in}
C {opin.sym} -400 -220 0 0 {name=p5 lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=qn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ip}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=t}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {M1: preamp pair: CML in at 1.0 V common mode has the overdrive an inverter at its trip point lacks; gain about 2} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=M2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l5 lab=qp}
C {lab_pin.sym} 430 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 470 30 0 0 {name=l7 lab=t}
C {lab_pin.sym} 470 0 0 0 {name=l8 lab=vss}
T {M2: matches M1} 510 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R3 w=1u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l9 lab=t}
C {lab_pin.sym} 900 30 0 0 {name=l10 lab=vss}
T {R3: rppd 1.8 sq, about 0.5 k: self-biased tail from the 1.0 V input common mode, about 0.5 mA; swing 0.6 V a side at slow} 960 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 0 0 0 {name=R4 w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1350 30 0 0 {name=l12 lab=qn}
T {R4: rppd 7 sq, about 1.9 k load (qn unused, kept for a balanced pair)} 1410 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R5 w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=qp}
T {R5: rppd 7 sq, about 1.9 k load: 0.6-0.8 V swing, pole near 6 GHz} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 260 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 450 230 0 0 {name=l15 lab=qp}
C {lab_pin.sym} 450 290 0 0 {name=l16 lab=ap}
T {C1: cmim 8x8 um, about 100 fF: AC coupling, 10x the first inverter input} 510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=R1 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 230 0 0 {name=l17 lab=bp}
C {lab_pin.sym} 900 290 0 0 {name=l18 lab=ap}
T {R1: rppd 76 sq, about 20 kohm: self-bias of the first inverter at its trip point} 960 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 260 0 0 {name=M1ap l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 290 0 0 {name=l19 lab=bp}
C {lab_pin.sym} 1330 260 0 0 {name=l20 lab=ap}
C {lab_pin.sym} 1370 230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1370 260 0 0 {name=l22 lab=vdd}
T {M1ap: first inverter, self-biased at its trip point (class-A); fan-out 1 for gain} 1410 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M1an l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l23 lab=bp}
C {lab_pin.sym} -20 520 0 0 {name=l24 lab=ap}
C {lab_pin.sym} 20 550 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l26 lab=vss}
T {M1an: NMOS half of 1a} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 520 0 0 {name=M2ap l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 550 0 0 {name=l27 lab=cp}
C {lab_pin.sym} 430 520 0 0 {name=l28 lab=bp}
C {lab_pin.sym} 470 490 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 470 520 0 0 {name=l30 lab=vdd}
T {M2ap: gain stage, fan-out 1} 510 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=M2an l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l31 lab=cp}
C {lab_pin.sym} 880 520 0 0 {name=l32 lab=bp}
C {lab_pin.sym} 920 550 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 920 520 0 0 {name=l34 lab=vss}
T {M2an: NMOS half of 2a} 960 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 520 0 0 {name=M5ap l=0.13u w=6.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 550 0 0 {name=l35 lab=dp}
C {lab_pin.sym} 1330 520 0 0 {name=l36 lab=cp}
C {lab_pin.sym} 1370 490 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1370 520 0 0 {name=l38 lab=vdd}
T {M5ap: gain stage, fan-out 1.5: near rail at slow, 105 C} 1410 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M5an l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l39 lab=dp}
C {lab_pin.sym} -20 780 0 0 {name=l40 lab=cp}
C {lab_pin.sym} 20 810 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l42 lab=vss}
T {M5an: NMOS half of 5a} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 780 0 0 {name=M6ap l=0.13u w=13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 810 0 0 {name=l43 lab=fp}
C {lab_pin.sym} 430 780 0 0 {name=l44 lab=dp}
C {lab_pin.sym} 470 750 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 470 780 0 0 {name=l46 lab=vdd}
T {M6ap: fan-out 2} 510 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=M6an l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l47 lab=fp}
C {lab_pin.sym} 880 780 0 0 {name=l48 lab=dp}
C {lab_pin.sym} 920 810 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 920 780 0 0 {name=l50 lab=vss}
T {M6an: NMOS half of 6a} 960 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 780 0 0 {name=M3ap l=0.13u w=33u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 810 0 0 {name=l51 lab=ep}
C {lab_pin.sym} 1330 780 0 0 {name=l52 lab=fp}
C {lab_pin.sym} 1370 750 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1370 780 0 0 {name=l54 lab=vdd}
T {M3ap: fan-out 2.3; drives the driver at fan-out 2.6 (fast enough at slow, 105 C)} 1410 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M3an l=0.13u w=17u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l55 lab=ep}
C {lab_pin.sym} -20 1040 0 0 {name=l56 lab=fp}
C {lab_pin.sym} 20 1070 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l58 lab=vss}
T {M3an: NMOS half of 3a, stronger than the 2.2 ratio: ep falls faster, so ck rises within 35 ps at slow} 60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1040 0 0 {name=M4p l=0.13u w=84u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 1070 0 0 {name=l59 lab=ck}
C {lab_pin.sym} 430 1040 0 0 {name=l60 lab=ep}
C {lab_pin.sym} 470 1010 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 470 1040 0 0 {name=l62 lab=vdd}
T {M4p: driver: 250 fF in 35 ps (20-80 %) at slow, 105 C needs about 6 mA peak; Wp/Wn 2.2 for equal edges} 510 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=M4n l=0.13u w=38u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l63 lab=ck}
C {lab_pin.sym} 880 1040 0 0 {name=l64 lab=ep}
C {lab_pin.sym} 920 1070 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 920 1040 0 0 {name=l66 lab=vss}
T {M4n: NMOS half of 4} 960 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1350 1040 0 0 {name=R6 w=0.5u l=36.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 1010 0 0 {name=l67 lab=ep}
C {lab_pin.sym} 1350 1070 0 0 {name=l68 lab=sm}
T {R6: rhigh 74 sq, about 100 kohm: with C2 the duty loop's one slow pole (15 ns), so that it stays stable at slow, where the chain's mean gain is highest} 1410 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l69 lab=sm}
C {lab_pin.sym} 0 1330 0 0 {name=l70 lab=vss}
T {C2: cmim 10x10 um, about 150 fF: holds the driver input's mean (ripple under 10 mV)} 60 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 450 1300 0 0 {name=R7 w=0.5u l=36.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 1270 0 0 {name=l71 lab=sm}
C {lab_pin.sym} 450 1330 0 0 {name=l72 lab=ap}
T {R7: rhigh 74 sq, about 100 kohm, 5x R1: the loop's weight against the first inverter's own bias; 50 kohm rings at slow, 400 kohm corrects a third} 510 1220 0 0 0.2 0.2 {}
