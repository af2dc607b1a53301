v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=tp}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=tn}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=vt}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=vss}
T {vco_var: half of the tank varactor. Inversion-mode sg13_lv_nmos (rfmode=1), gate on the tank,} -600 -720 0 0 0.25 0.25 {}
T {source and drain on the tune line: vt up -> less channel -> less C -> higher frequency.} -600 -690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1 l=0.35u w=180u ng=180 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=tp}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vt}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vt}
T {M1: w=180u l=0.35u: 180 fingers of 1 um: the most C swing that keeps the band overlap > 1.3 steps at fast; l=0.35u: lower channel R than 0.5u (start-up), less fixed overlap C than 0.2u} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 200 0 0 {name=M2 l=0.35u w=180u ng=180 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=tn}
C {lab_pin.sym} 20 200 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=vt}
C {lab_pin.sym} 20 230 0 0 {name=l8 lab=vt}
T {M2: same as M1, the tn side} 60 180 0 0 0.2 0.2 {}
