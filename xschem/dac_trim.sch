v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_trim: iin (50 uA) into 86 units; base 36 units + binary t[6:0] (1..64 units) summed, PMOS 4:1 into the master,} -400 -620 0 0 0.3 0.3 {}
T {one unit of the dac_bit sink (same w, l): Iu = 12.5 uA x (0.5 + 1.5 t/127) at vt = vmid, tt.} -400 -590 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=t6}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=t5}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=t4}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=t3}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=t2}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=t1}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=t0}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=iin}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=1u ng=1 m=86 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=iin}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=iin}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
T {M1: w=1u l=2u m=86, input diode, 86 units: one unit = 0.58 uA; 86 (not 85) sets 1.0x at t=42, the units run at a higher Vds than the master} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=2u w=1u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=iin}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=b0}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=vss}
T {M2: w=1u l=2u m=36, base 36 units: Iu grows as units^0.92 (weak inversion), 36 gives the 4x span 0.5-2.0} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=sum}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=b0}
T {M3: w=1u l=0.13u, always-on switch, matches the bit switches} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M10 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=iin}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=d0}
C {lab_pin.sym} 920 30 0 0 {name=l16 lab=vss}
T {M10: w=1u l=2u, trim bit 0: 1 units} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=t0}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=sum}
C {lab_pin.sym} 1220 30 0 0 {name=l20 lab=d0}
T {M20: w=1u l=0.13u, bit switch} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M11 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=iin}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=d1}
C {lab_pin.sym} 1520 30 0 0 {name=l24 lab=vss}
T {M11: w=1u l=2u m=2, trim bit 1: 2 units} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=t1}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=sum}
C {lab_pin.sym} 1820 30 0 0 {name=l28 lab=d1}
T {M21: w=1u l=0.13u, bit switch} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M12 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=iin}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=d2}
C {lab_pin.sym} 2120 30 0 0 {name=l32 lab=vss}
T {M12: w=1u l=2u m=4, trim bit 2: 4 units} 2140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=t2}
C {lab_pin.sym} 20 300 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=sum}
C {lab_pin.sym} 20 330 0 0 {name=l36 lab=d2}
T {M22: w=1u l=0.13u, bit switch} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M13 l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l37 lab=iin}
C {lab_pin.sym} 320 300 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 320 270 0 0 {name=l39 lab=d3}
C {lab_pin.sym} 320 330 0 0 {name=l40 lab=vss}
T {M13: w=1u l=2u m=8, trim bit 3: 8 units} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l41 lab=t3}
C {lab_pin.sym} 620 300 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 620 270 0 0 {name=l43 lab=sum}
C {lab_pin.sym} 620 330 0 0 {name=l44 lab=d3}
T {M23: w=1u l=0.13u, bit switch} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M14 l=2u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l45 lab=iin}
C {lab_pin.sym} 920 300 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 920 270 0 0 {name=l47 lab=d4}
C {lab_pin.sym} 920 330 0 0 {name=l48 lab=vss}
T {M14: w=1u l=2u m=16, trim bit 4: 16 units} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l49 lab=t4}
C {lab_pin.sym} 1220 300 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l51 lab=sum}
C {lab_pin.sym} 1220 330 0 0 {name=l52 lab=d4}
T {M24: w=1u l=0.13u, bit switch} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M15 l=2u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l53 lab=iin}
C {lab_pin.sym} 1520 300 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1520 270 0 0 {name=l55 lab=d5}
C {lab_pin.sym} 1520 330 0 0 {name=l56 lab=vss}
T {M15: w=1u l=2u m=32, trim bit 5: 32 units} 1540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l57 lab=t5}
C {lab_pin.sym} 1820 300 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1820 270 0 0 {name=l59 lab=sum}
C {lab_pin.sym} 1820 330 0 0 {name=l60 lab=d5}
T {M25: w=1u l=0.13u, bit switch} 1840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M16 l=2u w=1u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 300 0 0 {name=l61 lab=iin}
C {lab_pin.sym} 2120 300 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2120 270 0 0 {name=l63 lab=d6}
C {lab_pin.sym} 2120 330 0 0 {name=l64 lab=vss}
T {M16: w=1u l=2u m=64, trim bit 6: 64 units} 2140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=t6}
C {lab_pin.sym} 20 600 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=sum}
C {lab_pin.sym} 20 630 0 0 {name=l68 lab=d6}
T {M26: w=1u l=0.13u, bit switch} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M4 l=1u w=10u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l69 lab=sum}
C {lab_pin.sym} 320 600 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 320 570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=l72 lab=sum}
T {M4: w=10u l=1u m=4, PMOS diode, 25-100 uA} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M5 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l73 lab=sum}
C {lab_pin.sym} 620 600 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 620 570 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=l76 lab=vbn}
T {M5: w=10u l=1u, 4:1 copy into the master: Iu = 6.25-25 uA} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M6 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l77 lab=vbn}
C {lab_pin.sym} 920 600 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 920 570 0 0 {name=l79 lab=vbn}
C {lab_pin.sym} 920 630 0 0 {name=l80 lab=vss}
T {M6: w=6u l=1u, master: one unit of the dac_bit sink (same w, l)} 940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M7 l=40u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l81 lab=vbn}
C {lab_pin.sym} 1220 600 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1220 570 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 630 0 0 {name=l84 lab=vss}
T {M7: w=50u l=40u, decap on vbn, ~20 pF: holds vbn against the Cgd kicks of 63 sink drains at the window edges} 1240 530 0 0 0.2 0.2 {}
