v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=tp}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=tn}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=b}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=vss}
T {vco_bank_bit: one unit of the 4-bit band bank (the level weights it by m = 1, 2, 4, 8).} -600 -720 0 0 0.25 0.25 {}
T {b = 1: switch on, both caps across the tank (lower band). b = 0: switch off, plates biased at the tank CM by R1/R2.} -600 -690 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=5.85e-6 l=5.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ca}
T {C1: ~51 fF, the pair in series = one band step (~32 MHz at 3.69 GHz, tt, 1.6 nH coil): 16 bands span ~3.40-4.00 GHz at tt, 3.60-3.78 GHz at every corner with 1 % spare and the overlap >= 1.5 steps at slow} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2 model=cap_cmim w=5.85e-6 l=5.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=tn}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=cb}
T {C2: same as C1, the tn side} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=b}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=ca}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=cb}
T {M1: w=8u min l: Ron ~40 Ohm at vgs = vdd, Q ~25 with C1 at 3.7 GHz; off C ~8 fF} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l9 lab=b}
C {lab_pin.sym} 320 300 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 320 270 0 0 {name=l11 lab=ca}
C {lab_pin.sym} 320 330 0 0 {name=l12 lab=vss}
T {M2: 0.5u: pulls the plate to vss when on, so M1 sees the full vdd overdrive} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l13 lab=b}
C {lab_pin.sym} 320 500 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 320 470 0 0 {name=l15 lab=cb}
C {lab_pin.sym} 320 530 0 0 {name=l16 lab=vss}
T {M3: same as M2, the cb plate} 360 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=tp}
C {lab_pin.sym} 600 30 0 0 {name=l18 lab=ca}
T {R1: rhigh 40e-6: ~110 kOhm: off-state plate bias at the tank CM (junctions reverse-biased); on, only ~5 uA each to vss and no tank load} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 200 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l19 lab=tn}
C {lab_pin.sym} 600 230 0 0 {name=l20 lab=cb}
T {R2: same as R1} 640 180 0 0 0.2 0.2 {}
