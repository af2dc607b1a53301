v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: Icp = 400 uA UP (mid pulse), mirror of ibp (source, 7x); DN sink 6.5x of ibn, matched to UP in charge over the PFD reset; drain switches with half-size dummies;} -400 -620 0 0 0.3 0.3 {}
T {cascodes split A/B: a cascode gate sits at vcp/vcn when its side is selected (sa, sb), at its rail when not.} -400 -590 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=upb}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=dnb}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=sa}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=sb}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=outa}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=outb}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=ibp}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=ibn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=10u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibp}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=ibp}
T {M1: w=10u l=0.5u m=2, diode for ibp 50 uA (2 units of the source), low Vov for headroom} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.5u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=ibn}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=ibn}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=vss}
T {M2: w=5u l=0.5u m=2, diode for ibn 50 uA (2 units of the sink)} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=ibp}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=vcn}
T {M3: w=10u l=0.5u, 1 unit: 25 uA into the vcn diode} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=vcn}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vcn}
C {lab_pin.sym} 920 30 0 0 {name=l16 lab=vss}
T {M4: w=0.8u l=2u, vcn diode, low W/L: holds the sink drain ~0.2 V above its Vdsat} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=ibn}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vcp}
C {lab_pin.sym} 1220 30 0 0 {name=l20 lab=vss}
T {M5: w=5u l=0.5u, 1 unit: 25 uA from the vcp diode} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M6 l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=vcp}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l24 lab=vcp}
T {M6: w=1.5u l=1u, vcp diode, low W/L: source drain ~0.2 V below vdd} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M10 l=0.5u w=10u ng=2 m=14 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=ibp}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l28 lab=ps}
T {M10: w=10u l=0.5u m=14, source 14 units (7x ibp): 400 uA at mid pulse, the short-channel gain of its Vds included, l=0.5u for output resistance} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M11 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=upb}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=ps}
C {lab_pin.sym} 2120 30 0 0 {name=l32 lab=pc}
T {M11: w=20u l=0.13u, UP switch, drop ~30 mV at 400 uA} 2140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M12 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=up}
C {lab_pin.sym} 20 300 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=pc}
C {lab_pin.sym} 20 330 0 0 {name=l36 lab=pc}
T {M12: w=10u l=0.13u, half-size dummy on the complement: cancels the switch charge} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M13 l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l37 lab=gpa}
C {lab_pin.sym} 320 300 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 320 270 0 0 {name=l39 lab=pc}
C {lab_pin.sym} 320 330 0 0 {name=l40 lab=outa}
T {M13: w=40u l=0.2u, cascode A, gate vcp when sa else vdd} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M14 l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l41 lab=gpb}
C {lab_pin.sym} 620 300 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 620 270 0 0 {name=l43 lab=pc}
C {lab_pin.sym} 620 330 0 0 {name=l44 lab=outb}
T {M14: w=40u l=0.2u, cascode B, gate vcp when sb else vdd} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M20 l=0.5u w=5u ng=1 m=13 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l45 lab=ibn}
C {lab_pin.sym} 920 300 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 920 270 0 0 {name=l47 lab=ns}
C {lab_pin.sym} 920 330 0 0 {name=l48 lab=vss}
T {M20: w=5u l=0.5u m=13, sink 13 units (6.5x ibn, 320 uA DC): its start-up charge (ns from 0 V) tops it up, so that UP and DN charges match over the PFD reset} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M21 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l49 lab=dn}
C {lab_pin.sym} 1220 300 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l51 lab=nc}
C {lab_pin.sym} 1220 330 0 0 {name=l52 lab=ns}
T {M21: w=10u l=0.13u, DN switch, drop ~30 mV} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M22 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l53 lab=dnb}
C {lab_pin.sym} 1520 300 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1520 270 0 0 {name=l55 lab=nc}
C {lab_pin.sym} 1520 330 0 0 {name=l56 lab=nc}
T {M22: w=5u l=0.13u, half-size dummy on the complement} 1540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M23 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l57 lab=gna}
C {lab_pin.sym} 1820 300 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1820 270 0 0 {name=l59 lab=outa}
C {lab_pin.sym} 1820 330 0 0 {name=l60 lab=nc}
T {M23: w=40u l=0.2u, cascode A, gate vcn when sa else vss} 1840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M24 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 300 0 0 {name=l61 lab=gnb}
C {lab_pin.sym} 2120 300 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2120 270 0 0 {name=l63 lab=outb}
C {lab_pin.sym} 2120 330 0 0 {name=l64 lab=nc}
T {M24: w=40u l=0.2u, cascode B, gate vcn when sb else vss} 2140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=sa}
C {lab_pin.sym} 20 600 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=gpa}
C {lab_pin.sym} 20 630 0 0 {name=l68 lab=vcp}
T {M30: w=1u l=0.13u, gate mux: pass vcp} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l69 lab=sb}
C {lab_pin.sym} 320 600 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 320 570 0 0 {name=l71 lab=vcp}
C {lab_pin.sym} 320 630 0 0 {name=l72 lab=gpa}
T {M31: w=1u l=0.13u, gate mux: pass vcp} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l73 lab=sa}
C {lab_pin.sym} 620 600 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 620 570 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=l76 lab=gpa}
T {M32: w=1u l=0.13u, unselected: cascode off} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l77 lab=sa}
C {lab_pin.sym} 920 600 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 920 570 0 0 {name=l79 lab=gna}
C {lab_pin.sym} 920 630 0 0 {name=l80 lab=vcn}
T {M33: w=1u l=0.13u, gate mux: pass vcn} 940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l81 lab=sb}
C {lab_pin.sym} 1220 600 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1220 570 0 0 {name=l83 lab=vcn}
C {lab_pin.sym} 1220 630 0 0 {name=l84 lab=gna}
T {M34: w=1u l=0.13u, gate mux: pass vcn} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l85 lab=sb}
C {lab_pin.sym} 1520 600 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1520 570 0 0 {name=l87 lab=gna}
C {lab_pin.sym} 1520 630 0 0 {name=l88 lab=vss}
T {M35: w=1u l=0.13u, unselected: cascode off} 1540 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l89 lab=sb}
C {lab_pin.sym} 1820 600 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1820 570 0 0 {name=l91 lab=gpb}
C {lab_pin.sym} 1820 630 0 0 {name=l92 lab=vcp}
T {M40: w=1u l=0.13u, gate mux: pass vcp} 1840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 600 0 0 {name=l93 lab=sa}
C {lab_pin.sym} 2120 600 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 2120 570 0 0 {name=l95 lab=vcp}
C {lab_pin.sym} 2120 630 0 0 {name=l96 lab=gpb}
T {M41: w=1u l=0.13u, gate mux: pass vcp} 2140 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l97 lab=sb}
C {lab_pin.sym} 20 900 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 20 870 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l100 lab=gpb}
T {M42: w=1u l=0.13u, unselected: cascode off} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 900 0 0 {name=l101 lab=sb}
C {lab_pin.sym} 320 900 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 320 870 0 0 {name=l103 lab=gnb}
C {lab_pin.sym} 320 930 0 0 {name=l104 lab=vcn}
T {M43: w=1u l=0.13u, gate mux: pass vcn} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l105 lab=sa}
C {lab_pin.sym} 620 900 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 620 870 0 0 {name=l107 lab=vcn}
C {lab_pin.sym} 620 930 0 0 {name=l108 lab=gnb}
T {M44: w=1u l=0.13u, gate mux: pass vcn} 640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 900 0 0 {name=l109 lab=sa}
C {lab_pin.sym} 920 900 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 920 870 0 0 {name=l111 lab=gnb}
C {lab_pin.sym} 920 930 0 0 {name=l112 lab=vss}
T {M45: w=1u l=0.13u, unselected: cascode off} 940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l113 lab=vcp}
C {lab_pin.sym} 1200 930 0 0 {name=l114 lab=vdd}
T {C1: 10ux10u, holds vcp against the cascode gate kick} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 900 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l115 lab=vcn}
C {lab_pin.sym} 1500 930 0 0 {name=l116 lab=vss}
T {C2: 10ux10u, holds vcn} 1540 830 0 0 0.2 0.2 {}
