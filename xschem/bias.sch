v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier (rppd) with start-up, pd = 1 off: PMOS outputs ib0, ib1, ib9 and ib11 source 50 uA at tt, and the divider's ib2-ib7 50 uA at tt, half from it and half from the pump reference (MQ2); and the pump reference (I = V_GS/R on rppd, below): ib8 and ib10 source, ibp0 sinks, 50 uA at tt, 0.87x at slow and 1.12x at fast} -400 -400 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 260 0 0 {name=MO2 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 290 0 0 {name=l27 lab=ib2}
C {lab_pin.sym} 1330 260 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 1370 230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1370 260 0 0 {name=l30 lab=vdd}
T {MO2: output ib2 (divider), its beta-multiplier half: a half copy of M3 (5u/1u, one finger at M3's density), 25 uA at tt} 1410 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MO3 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l31 lab=ib3}
C {lab_pin.sym} -20 520 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 20 490 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l34 lab=vdd}
T {MO3: output ib3 (divider), its beta-multiplier half: a half copy of M3 (5u/1u, one finger at M3's density), 25 uA at tt} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 520 0 0 {name=MO4 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 550 0 0 {name=l35 lab=ib4}
C {lab_pin.sym} 430 520 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 470 490 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 470 520 0 0 {name=l38 lab=vdd}
T {MO4: output ib4 (divider), its beta-multiplier half: a half copy of M3 (5u/1u, one finger at M3's density), 25 uA at tt} 510 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=MO5 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 550 0 0 {name=l39 lab=ib5}
C {lab_pin.sym} 880 520 0 0 {name=l40 lab=vbp}
C {lab_pin.sym} 920 490 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 920 520 0 0 {name=l42 lab=vdd}
T {MO5: output ib5 (divider), its beta-multiplier half: a half copy of M3 (5u/1u, one finger at M3's density), 25 uA at tt} 960 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 520 0 0 {name=MO6 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 550 0 0 {name=l43 lab=ib6}
C {lab_pin.sym} 1330 520 0 0 {name=l44 lab=vbp}
C {lab_pin.sym} 1370 490 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1370 520 0 0 {name=l46 lab=vdd}
T {MO6: output ib6 (divider), its beta-multiplier half: a half copy of M3 (5u/1u, one finger at M3's density), 25 uA at tt} 1410 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MO7 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l47 lab=ib7}
C {lab_pin.sym} -20 780 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} 20 750 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l50 lab=vdd}
T {MO7: output ib7 (divider), its beta-multiplier half: a half copy of M3 (5u/1u, one finger at M3's density), 25 uA at tt} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=MO9 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 810 0 0 {name=l55 lab=ib9}
C {lab_pin.sym} 880 780 0 0 {name=l56 lab=vbp}
C {lab_pin.sym} 920 750 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 920 780 0 0 {name=l58 lab=vdd}
T {MO9: output ib9: 1:1 copy of M3, sources 50 uA into a diode at 0.45-0.6 V} 960 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MO11 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l63 lab=ib11}
C {lab_pin.sym} -20 1040 0 0 {name=l64 lab=vbp}
C {lab_pin.sym} 20 1010 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l66 lab=vdd}
T {MO11: output ib11: 1:1 copy of M3, sources 50 uA into a diode at 0.45-0.6 V} 60 960 0 0 0.2 0.2 {}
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
T {MP2: pd = 1 pulls vbn to vss: core off} 1410 1220 0 0 0.2 0.2 {}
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
T {C1: cmim 10x10 um, about 150 fF: holds vbp against the drains on it (ten outputs and MR0)} 960 1480 0 0 0.2 0.2 {}
T {Pump reference (design review DR20, DR43, DR47, DR48; architecture, section 3). The pump level's references, ibp0 (cp ibp), ib8 (cp ibn) and ib10 (dac_trim iin, the DAC unit), follow 1/rppd, so that the calibrated Icp times the filter's rppd R holds over corners. MR1 sets rs to its V_GS at a current from the beta multiplier (MR0); the followers MR2 and MR3 hold R2 || R3 at rs and share its current 2:1: MR2's goes straight to the pump's ibp pin (no mirror in between), MR3's through the PMOS diode MR4 to the outputs MO8 and MO10. In the pump's own deck (pump_dc, cp as the load): ibp0 49.9 / 43.5 / 56.0 uA at tt / slow / fast, 0.870x / 1.121x against R_tt/R of 0.896x / 1.120x; the bias bench's ibp0 R reads 0.233 / 0.226 / 0.233 V (0.239 / 0.279 / 0.212 V from the beta multiplier before). Slow sits 3 % low on purpose: the pump's pulse delivers 1.3 % more of its DC current at slow and 3 % less at fast than at tt (cp, M11A), and the pump bench's calibrated Icp times R comes out 1649 / 1616 / 1607 uA kohm (-2.0 %, -2.6 %). The window (ib9) stays on the beta multiplier: on this reference the window would lengthen at slow and shorten at fast and spread the unity trim. No loop of its own: a self-biased V_GS/R source with its own start-up (MR1 fed from its own mirror) made the operating point of the pump decks fail in ngspice (gmin and source stepping both) in three sizings.} 0 1850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MR0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=lr1 lab=rd}
C {lab_pin.sym} -20 2000 0 0 {name=lr2 lab=vbp}
C {lab_pin.sym} 20 1970 0 0 {name=lr3 lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=lr4 lab=vdd}
T {MR0: MR1's bias, a 1/5 copy of the beta multiplier's M3 (about 10 uA; 9.9 / 10.8 / 9.4 uA at tt / slow / fast): MR1's V_GS moves by only n Ut ln of that spread, about 3 mV; vdd - rd of 0.58-0.70 V keeps it saturated} 60 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 2000 0 0 {name=MR1 l=2u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1970 0 0 {name=lr5 lab=rd}
C {lab_pin.sym} 430 2000 0 0 {name=lr6 lab=rs}
C {lab_pin.sym} 470 2030 0 0 {name=lr7 lab=vss}
C {lab_pin.sym} 470 2000 0 0 {name=lr8 lab=vss}
T {MR1: the V_GS device, 28u/2u (W/L 14) at about 10 uA (0.7 uA a square, weak inversion): there its V_GS at ss 105 C, tt 27 C and ff -40 C sits within 3 % (rs 0.231 / 0.238 / 0.239 V), below the density where slow and fast come out equal (about 1.2 uA a square), so that fast is 3 % higher than slow, the pulse share's spread (cp, M11A); L 2u: at 4u the operating point of the pump decks failed; 56 um2, so its V_GS mismatch is about 1 mV (0.4 %)} 510 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=MR2 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 0 {name=lr9 lab=ibpx}
C {lab_pin.sym} 880 2000 0 0 {name=lr10 lab=rd}
C {lab_pin.sym} 920 2030 0 0 {name=lr11 lab=rs}
C {lab_pin.sym} 920 2000 0 0 {name=lr12 lab=vss}
T {MR2: follower into the pump's ibp pin, 40u/2u, twice MR3: takes 2/3 of R2 || R3's current, 50 uA at tt; L 2u so the 2:1 share moves under 1.5 % over the pump node's 0.67-0.81 V (at 1u a 20 mV drop in its drain moved 2 % of it to MR3)} 960 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 2000 0 0 {name=MR2S l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1970 0 0 {name=lr13 lab=ibp0}
C {lab_pin.sym} 1330 2000 0 0 {name=lr14 lab=pdb}
C {lab_pin.sym} 1370 2030 0 0 {name=lr15 lab=ibpx}
C {lab_pin.sym} 1370 2000 0 0 {name=lr16 lab=vss}
T {MR2S: pd = 0 switch in MR2's drain (gate pdb), 20u/0.13u, a few mV at 50 uA: blocks MR2's leakage into ibp in power-down (0.49 uA at ff 105 C without it, 0.08 uA with it)} 1410 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2260 0 0 {name=MR3 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=lr17 lab=rg}
C {lab_pin.sym} -20 2260 0 0 {name=lr18 lab=rd}
C {lab_pin.sym} 20 2290 0 0 {name=lr19 lab=rs}
C {lab_pin.sym} 20 2260 0 0 {name=lr20 lab=vss}
T {MR3: follower into the PMOS diode MR4, 20u/2u, half of MR2: 25 uA at tt; rg - rs of 0.41-0.55 V keeps it saturated} 60 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 2260 0 0 {name=R2 w=1u l=24.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 2230 0 0 {name=lr21 lab=rs}
C {lab_pin.sym} 450 2290 0 0 {name=lr22 lab=vss}
T {R2: rppd w=1u l=24.3u (about 6.4 k), in parallel with R3 (3.2 k): 74 uA at rs = 0.238 V at tt; w=1u and long like the filter's rppd (lf_half, w=1u, l=19-36u), so it moves with the filter's R over corners (x1.116 / x0.893 at slow / fast)} 510 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2260 0 0 {name=R3 w=1u l=24.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2230 0 0 {name=lr23 lab=rs}
C {lab_pin.sym} 900 2290 0 0 {name=lr24 lab=vss}
T {R3: the twin of R2, in parallel with it} 960 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 2260 0 0 {name=MR4 l=2u w=10u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 2290 0 0 {name=lr25 lab=rg}
C {lab_pin.sym} 1330 2260 0 0 {name=lr26 lab=rg}
C {lab_pin.sym} 1370 2230 0 0 {name=lr27 lab=vdd}
C {lab_pin.sym} 1370 2260 0 0 {name=lr28 lab=vdd}
T {MR4: PMOS diode of MO8 and MO10, 5 units of 10u/2u at 25 uA (5 uA a unit, the outputs' density); vdd - rg 0.49-0.50 V} 1410 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2520 0 0 {name=MO8 l=2u w=9.45u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2550 0 0 {name=lr29 lab=ib8}
C {lab_pin.sym} -20 2520 0 0 {name=lr30 lab=rg}
C {lab_pin.sym} 20 2490 0 0 {name=lr31 lab=vdd}
C {lab_pin.sym} 20 2520 0 0 {name=lr32 lab=vdd}
T {MO8: output ib8 (cp ibn), 10 units of 9.45u/2u, twice MR4: about 49 uA at tt; 9.45u, not 10u, because the ibn diode's 0.34 V and MR2's higher drain left ib8 4 % above ibp0 and DN 3 % above UP: at 9.45u UP - DN stays within 1.4 % over the tune window at every corner (pump_dc)} 60 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 2520 0 0 {name=MO10 l=2u w=9.6u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 2550 0 0 {name=lr33 lab=ib10}
C {lab_pin.sym} 430 2520 0 0 {name=lr34 lab=rg}
C {lab_pin.sym} 470 2490 0 0 {name=lr35 lab=vdd}
C {lab_pin.sym} 470 2520 0 0 {name=lr36 lab=vdd}
T {MO10: output ib10 (dac_trim iin), 10 units of 9.6u/2u: equal to ibp0 within 1 % in the pump level, so the DAC's unit tracks the pump and the unity trim stays where it was (pump bench 47 / 38 / 56 at tt / slow / fast, 47 / 38 / 57 from ideal sources)} 510 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2520 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2490 0 0 {name=lr37 lab=rd}
C {lab_pin.sym} 900 2550 0 0 {name=lr38 lab=vss}
T {C2: cmim 26x26 um, about 1 pF on rd, the follower loop's dominant pole: after a 2 uA kick into rs ibp0 settles within 50 ns with no overshoot at tt, slow and fast} 960 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 2520 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 2550 0 0 {name=lr39 lab=rg}
C {lab_pin.sym} 1330 2520 0 0 {name=lr40 lab=pdb}
C {lab_pin.sym} 1370 2490 0 0 {name=lr41 lab=vdd}
C {lab_pin.sym} 1370 2520 0 0 {name=lr42 lab=vdd}
T {MP3: pd = 1 pulls rg to vdd: MO8 and MO10 off} 1410 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2780 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2750 0 0 {name=lr43 lab=rd}
C {lab_pin.sym} -20 2780 0 0 {name=lr44 lab=pd}
C {lab_pin.sym} 20 2810 0 0 {name=lr45 lab=vss}
C {lab_pin.sym} 20 2780 0 0 {name=lr46 lab=vss}
T {MP4: pd = 1 pulls rd to vss: MR2 and MR3 off} 60 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 2780 0 0 {name=MQ2 l=2u w=9.6u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 2810 0 0 {name=lq2a lab=ib2}
C {lab_pin.sym} 430 2780 0 0 {name=lq2b lab=rg}
C {lab_pin.sym} 470 2750 0 0 {name=lq2c lab=vdd}
C {lab_pin.sym} 470 2780 0 0 {name=lq2d lab=vdd}
T {MQ2: output ib2 (divider), its pump-reference half: 5 units at MR4's density (9.6u/2u, as MO10), 25 uA at tt. The divider's six references (ib2-ib7) each join a half from the beta multiplier, whose current falls as it cools (31 uA at ss, -40 C, 1.14 V, wcs; 75 uA at ff, 105 C, 1.14 V, bcs), and a half from the pump reference, V_GS/R, which rises as it cools (57 / 41 uA there): the sum holds 40-62 uA over the corners and four crossings (49.9 / 48.7 / 52.0 uA at tt / slow / fast, 44.5 at ss, -40 C, 1.14 V; bias bench), and its product with the CML loads' rppd, the stages' swing, within 13 % of tt's.} 510 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2780 0 0 {name=MQ3 l=2u w=9.6u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2810 0 0 {name=lq3a lab=ib3}
C {lab_pin.sym} 880 2780 0 0 {name=lq3b lab=rg}
C {lab_pin.sym} 920 2750 0 0 {name=lq3c lab=vdd}
C {lab_pin.sym} 920 2780 0 0 {name=lq3d lab=vdd}
T {MQ3: output ib3 (divider), its pump-reference half, as MQ2} 960 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 2780 0 0 {name=MQ4 l=2u w=9.6u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 2810 0 0 {name=lq4a lab=ib4}
C {lab_pin.sym} 1330 2780 0 0 {name=lq4b lab=rg}
C {lab_pin.sym} 1370 2750 0 0 {name=lq4c lab=vdd}
C {lab_pin.sym} 1370 2780 0 0 {name=lq4d lab=vdd}
T {MQ4: output ib4 (divider), its pump-reference half, as MQ2} 1410 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3040 0 0 {name=MQ5 l=2u w=9.6u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3070 0 0 {name=lq5a lab=ib5}
C {lab_pin.sym} -20 3040 0 0 {name=lq5b lab=rg}
C {lab_pin.sym} 20 3010 0 0 {name=lq5c lab=vdd}
C {lab_pin.sym} 20 3040 0 0 {name=lq5d lab=vdd}
T {MQ5: output ib5 (divider), its pump-reference half, as MQ2} 60 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 3040 0 0 {name=MQ6 l=2u w=9.6u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 3070 0 0 {name=lq6a lab=ib6}
C {lab_pin.sym} 430 3040 0 0 {name=lq6b lab=rg}
C {lab_pin.sym} 470 3010 0 0 {name=lq6c lab=vdd}
C {lab_pin.sym} 470 3040 0 0 {name=lq6d lab=vdd}
T {MQ6: output ib6 (divider), its pump-reference half, as MQ2} 510 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3040 0 0 {name=MQ7 l=2u w=9.6u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3070 0 0 {name=lq7a lab=ib7}
C {lab_pin.sym} 880 3040 0 0 {name=lq7b lab=rg}
C {lab_pin.sym} 920 3010 0 0 {name=lq7c lab=vdd}
C {lab_pin.sym} 920 3040 0 0 {name=lq7d lab=vdd}
T {MQ7: output ib7 (divider), its pump-reference half, as MQ2} 960 2960 0 0 0.2 0.2 {}
