v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=tp}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=tn}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=vt}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=vss}
T {vco_var: half of the tank varactor, three slices. Each side: the tank couples to a gate through Cc (cap_cmim);} -600 -800 0 0 0.25 0.25 {}
T {the gate's DC comes through Rb (rppd) from a tap: vdd, 0.92 vdd, 0.854 vdd. Source and drain on vt: vt up -> less channel -> less C -> higher f.} -600 -770 0 0 0.25 0.25 {}
T {The tank swing (~0.5 V a side) spreads each slice's C-V step over ~1 V of vt; the staggered taps place the flat middle on the tune window 0.40-0.75 V.} -600 -740 0 0 0.25 0.25 {}
T {Gate network doublet: the tune line sees Cv in series with (Cc || Rb + 2 Rtap); pole 1/(2 pi R (Cc+Cv)), zero 1/(2 pi R Cc), both above 20 MHz.} -600 -710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=g1p}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 0 0 0 {name=M1 l=0.2u w=27.4u ng=14 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=g1p}
C {lab_pin.sym} 320 -30 0 0 {name=l4 lab=vt}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=vt}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=0.5e-6 l=13.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=g1p}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C2 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l9 lab=tn}
C {lab_pin.sym} 0 430 0 0 {name=l10 lab=g1n}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 400 0 0 {name=M2 l=0.2u w=27.4u ng=14 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l11 lab=g1n}
C {lab_pin.sym} 320 370 0 0 {name=l12 lab=vt}
C {lab_pin.sym} 320 430 0 0 {name=l13 lab=vt}
C {lab_pin.sym} 320 400 0 0 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R2 w=0.5e-6 l=13.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l15 lab=g1n}
C {lab_pin.sym} 600 430 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C3 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=tp}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=g2p}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1500 0 0 0 {name=M3 l=0.2u w=27.4u ng=14 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l19 lab=g2p}
C {lab_pin.sym} 1520 -30 0 0 {name=l20 lab=vt}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=vt}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R3 w=0.5e-6 l=13.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l23 lab=g2p}
C {lab_pin.sym} 1800 30 0 0 {name=l24 lab=vg2}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=C4 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l25 lab=tn}
C {lab_pin.sym} 1200 430 0 0 {name=l26 lab=g2n}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1500 400 0 0 {name=M4 l=0.2u w=27.4u ng=14 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l27 lab=g2n}
C {lab_pin.sym} 1520 370 0 0 {name=l28 lab=vt}
C {lab_pin.sym} 1520 430 0 0 {name=l29 lab=vt}
C {lab_pin.sym} 1520 400 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=R4 w=0.5e-6 l=13.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l31 lab=g2n}
C {lab_pin.sym} 1800 430 0 0 {name=l32 lab=vg2}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C5 model=cap_cmim w=19.3e-6 l=19.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l33 lab=tp}
C {lab_pin.sym} 2400 30 0 0 {name=l34 lab=g3p}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2700 0 0 0 {name=M5 l=0.2u w=35.2u ng=18 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 2680 0 0 0 {name=l35 lab=g3p}
C {lab_pin.sym} 2720 -30 0 0 {name=l36 lab=vt}
C {lab_pin.sym} 2720 30 0 0 {name=l37 lab=vt}
C {lab_pin.sym} 2720 0 0 0 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=R5 w=0.5e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l39 lab=g3p}
C {lab_pin.sym} 3000 30 0 0 {name=l40 lab=vg3}
C {sg13g2_pr/cap_cmim.sym} 2400 400 0 0 {name=C6 model=cap_cmim w=19.3e-6 l=19.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l41 lab=tn}
C {lab_pin.sym} 2400 430 0 0 {name=l42 lab=g3n}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2700 400 0 0 {name=M6 l=0.2u w=35.2u ng=18 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 2680 400 0 0 {name=l43 lab=g3n}
C {lab_pin.sym} 2720 370 0 0 {name=l44 lab=vt}
C {lab_pin.sym} 2720 430 0 0 {name=l45 lab=vt}
C {lab_pin.sym} 2720 400 0 0 {name=l46 lab=vss}
C {sg13g2_pr/rppd.sym} 3000 400 0 0 {name=R6 w=0.5e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 370 0 0 {name=l47 lab=g3n}
C {lab_pin.sym} 3000 430 0 0 {name=l48 lab=vg3}
T {C1: ~0.44 pF, 5.6x the varactor's largest C (Cc >= 4 Cv): the gate sees 0.85 of the tank swing} 3800 -300 0 0 0.2 0.2 {}
T {C2, C3, C4: same as C1, slices 1 and 2, each side; C5, C6: ~0.56 pF, the same ratio to M5, M6} 3800 -260 0 0 0.2 0.2 {}
T {M1: w=27.4u l=0.2u, 14 fingers of ~2 um: with M3 and M5 Kvco ~215 MHz/V at 3.69 GHz; l=0.2u: Q ~25 against ~12 at 0.35u; 2 um fingers: the best Q of 1-5 um} 3800 -220 0 0 0.2 0.2 {}
T {M2, M3, M4: same as M1; M5, M6: 35.2u, the lowest tap's slice 1.3x the others: lifts the low end of the window, where the fast corner's Kvco falls} 3800 -180 0 0 0.2 0.2 {}
T {R1: ~6.9 kOhm: slice at vdd, R = Rb = 6.9k: pole 45 MHz, zero 53 MHz (Cc 0.44 pF, Cv 0.08 pF); the tank's loss 0.7/Rb a gate (+12 % of the coil's in all)} 3800 -140 0 0 0.2 0.2 {}
T {R3: same as R1; slice at vg2, R = Rb + 2 x 1.1k = 9.1k: pole 34 MHz, zero 40 MHz} 3800 -100 0 0 0.2 0.2 {}
T {R5: ~5.9 kOhm; slice at vg3, R = Rb + 2 x 1.87k = 9.6k: pole 25 MHz, zero 29 MHz (Cc 0.56 pF, Cv 0.10 pF)} 3800 -60 0 0 0.2 0.2 {}
T {R2, R4, R6: same as R1, R3, R5, the tn side} 3800 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R7 w=1e-6 l=4.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 0 930 0 0 {name=l50 lab=vg2}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=R8 w=1e-6 l=3.56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 0 {name=l51 lab=vg2}
C {lab_pin.sym} 300 930 0 0 {name=l52 lab=vg3}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=R9 w=1e-6 l=49.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 0 {name=l53 lab=vg3}
C {lab_pin.sym} 600 930 0 0 {name=l54 lab=vss}
T {R7, R8, R9: 1.2k, 0.99k, 12.8k: taps vg2 = 0.92 vdd, vg3 = 0.854 vdd from ratios (a vdd change moves the taps with it: supply pushing);} 0 1000 0 0 0.2 0.2 {}
T {15 kOhm in all (80 uA): low enough that the taps add only 1.1k and 1.9k to the gate networks' R} 0 1030 0 0 0.2 0.2 {}
