v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -560 0 0 {name=p3 lab=tp}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=tn}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=ibias}
T {vco_core: complementary cross-coupled pairs with a PMOS tail, the tank's fixed capacitor, and the bias mirror.} -600 -720 0 0 0.25 0.25 {}
T {ibias: 50 uA in -> M5 diode -> M6 (x4) -> M7 PMOS diode -> M8 tail (x17.5) = 3.5 mA.} -600 -690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=tn}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=tp}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
T {M1: w=56u min l: half the start-up gm with M3; the tank CM (~0.5 V) no longer sets the tuning (varactor gates AC-coupled); wider adds tank C, narrower loses start-up gm} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=tp}
C {lab_pin.sym} 20 200 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=tn}
C {lab_pin.sym} 20 230 0 0 {name=l8 lab=vss}
T {M2: same as M1} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M3 l=0.13u w=400u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=tn}
C {lab_pin.sym} 320 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=ptail}
C {lab_pin.sym} 320 30 0 0 {name=l12 lab=tp}
T {M3: w=400u min l: 7x the NMOS: |Vgs| ~0.5 V at the tail current, so the tail keeps 60-100 mV at 1.14 V; most of the start-up gm} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M4 l=0.13u w=400u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l13 lab=tp}
C {lab_pin.sym} 320 200 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 320 170 0 0 {name=l15 lab=ptail}
C {lab_pin.sym} 320 230 0 0 {name=l16 lab=tn}
T {M4: same as M3} 360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M5 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l20 lab=vss}
T {M5: 4u/1u: diode end of ib0, ~0.5 V at 50 uA; long l for matching} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M6 l=1u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} 620 200 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 620 170 0 0 {name=l23 lab=pg}
C {lab_pin.sym} 620 230 0 0 {name=l24 lab=vss}
T {M6: m=4 of M5: 200 uA into the PMOS diode} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M7 l=0.3u w=24u ng=12 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 920 0 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 920 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l28 lab=pg}
T {M7: m=2 of the tail unit: PMOS diode, 200 uA} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M8 l=0.3u w=24u ng=12 m=35 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 920 200 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 920 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 920 230 0 0 {name=l32 lab=ptail}
T {M8: m=35 of 24u/0.3u: tail 3.5 mA (17.5 x the 200 uA diode); wide and short for a small drop under the pair (at slow it is in triode and the pair sets ~3.0 mA)} 960 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l33 lab=tp}
C {lab_pin.sym} 1200 30 0 0 {name=l34 lab=tn}
T {C1: ~0.10 pF across the tank: places the top band at ~4.0 GHz at tt with the 1.6 nH coil} 1240 -20 0 0 0.2 0.2 {}
