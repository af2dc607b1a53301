v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pump} -400 -680 0 0 0.4 0.4 {}
T {Source and sink run all the time: between pulses each one flows into the dump node xd, which a buffer holds at the tune voltage, so the drains never collapse to the rails and a pulse moves no stored charge. The steering happens in the output switches, gated by up and dn, so a steer change moves nothing.} -400 -620 0 0 0.25 0.25 {}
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
T {M1: diode for the 50 uA of ibp, two units of the source; low Vov for headroom} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.5u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=ibn}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=ibn}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=vss}
T {M2: diode for the 50 uA of ibn, two units of the sink} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=ibp}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=vcn}
T {M3: one source unit: 25 uA into the vcn diode} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=2u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=vcn}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vcn}
C {lab_pin.sym} 920 30 0 0 {name=l16 lab=vss}
T {M4: sets vcn so that the sink keeps about 0.2 V across it and its cascode holds down to an output of 0.35 V} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=ibn}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vcp}
C {lab_pin.sym} 1220 30 0 0 {name=l20 lab=vss}
T {M5: one sink unit: 25 uA from the vcp diode} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=vcp}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l24 lab=vcp}
T {M6: sets vcp so that the source keeps about 0.17 V across it and its cascode holds up to an output of 0.85 V; at 1.5u the source kept 0.25 V and the cascode left saturation at the top of the window} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M10 l=0.5u w=5u ng=1 m=35 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=ibp}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l28 lab=ps}
T {M10: 35 half units of M1: 390 uA, equal to the sink's 17 units within 1 % at DC (the pump output bench's iup_dc, idn_dc)} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M13 l=0.2u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=vcp}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=ps}
C {lab_pin.sym} 2120 30 0 0 {name=l32 lab=pcd}
T {M13: one cascode for both halves, gate fixed at vcp: nothing in the bias moves when the steer changes; wide for a low Vdsat, and no wider, since its drain charge follows the output through the pulse} 2140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M11A l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=upna}
C {lab_pin.sym} 20 300 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=pcd}
C {lab_pin.sym} 20 330 0 0 {name=l36 lab=outa}
T {M11A: UP switch to half A: about 50 mV at 400 uA, so the source keeps its headroom at the top of the tune window} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M11B l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l37 lab=upnb}
C {lab_pin.sym} 320 300 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 320 270 0 0 {name=l39 lab=pcd}
C {lab_pin.sym} 320 330 0 0 {name=l40 lab=outb}
T {M11B: UP switch to half B, the twin of M11A} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M20 l=0.5u w=5u ng=1 m=17 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l41 lab=ibn}
C {lab_pin.sym} 620 300 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 620 270 0 0 {name=l43 lab=ns}
C {lab_pin.sym} 620 330 0 0 {name=l44 lab=vss}
T {M20: 17 units of M2's half: DN equals UP within 1 % at DC over the tune window (the pump output bench's idn_dc)} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M23 l=0.3u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l45 lab=vcn}
C {lab_pin.sym} 920 300 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 920 270 0 0 {name=l47 lab=ncd}
C {lab_pin.sym} 920 330 0 0 {name=l48 lab=ns}
T {M23: one cascode for both halves, gate fixed at vcn; wide for headroom down to an output of 0.35 V, l=0.3u for output resistance} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M21A l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l49 lab=dna}
C {lab_pin.sym} 1220 300 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l51 lab=outa}
C {lab_pin.sym} 1220 330 0 0 {name=l52 lab=ncd}
T {M21A: DN switch to half A: NMOS with twice the PMOS mobility, half the width of M11A} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M21B l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l53 lab=dnb_b}
C {lab_pin.sym} 1520 300 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1520 270 0 0 {name=l55 lab=outb}
C {lab_pin.sym} 1520 330 0 0 {name=l56 lab=ncd}
T {M21B: DN switch to half B, the twin of M21A} 1540 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1800 300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1740 280 0 0 {name=l57 lab=up}
C {lab_pin.sym} 1740 320 0 0 {name=l58 lab=sa}
C {lab_pin.sym} 1860 300 0 0 {name=l59 lab=upna}
T {x1: UP to A only while sa; the steer alone never toggles the switch} 1840 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2100 300 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2040 280 0 0 {name=l60 lab=up}
C {lab_pin.sym} 2040 320 0 0 {name=l61 lab=sb}
C {lab_pin.sym} 2160 300 0 0 {name=l62 lab=upnb}
T {x2: UP to B only while sb} 2140 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 0 600 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 580 0 0 {name=l63 lab=dn}
C {lab_pin.sym} -60 620 0 0 {name=l64 lab=sa}
C {lab_pin.sym} 60 600 0 0 {name=l65 lab=dna}
T {x3: DN to A: dn and sa. An AND, so the DN switch turns on through one PMOS as fast as the UP switch through its NAND, and from dn, one PFD inverter after dnb like up: the reset's DN charge came 14 % short with a NOR from dnb} 40 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 300 600 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 580 0 0 {name=l66 lab=dn}
C {lab_pin.sym} 240 620 0 0 {name=l67 lab=sb}
C {lab_pin.sym} 360 600 0 0 {name=l68 lab=dnb_b}
T {x4: DN to B: dn and sb, the twin of x3} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l69 lab=vcp}
C {lab_pin.sym} 600 630 0 0 {name=l70 lab=vdd}
T {C1: holds vcp against the wide cascode's gate-drain kick at each pulse edge} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l71 lab=vcn}
C {lab_pin.sym} 900 630 0 0 {name=l72 lab=vss}
T {C2: holds vcn against the same kick} 940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M12 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l80 lab=updump}
C {lab_pin.sym} 1820 600 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1820 570 0 0 {name=l82 lab=pcd}
C {lab_pin.sym} 1820 630 0 0 {name=l83 lab=xd}
T {M12: UP dump to xd, the twin of M11A, so the cascode sees the same drop whether it feeds the output or the dump} 1840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M22 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 600 0 0 {name=l84 lab=dndump}
C {lab_pin.sym} 2120 600 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 2120 570 0 0 {name=l86 lab=xd}
C {lab_pin.sym} 2120 630 0 0 {name=l87 lab=ncd}
T {M22: DN dump to xd, the twin of M21A} 2140 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 900 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 880 0 0 {name=l88 lab=upna}
C {lab_pin.sym} -60 920 0 0 {name=l89 lab=upnb}
C {lab_pin.sym} 60 900 0 0 {name=l90 lab=updump}
T {x5: dump on while neither UP switch is; it follows them by one gate, so the source is never open} 40 830 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 300 900 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 880 0 0 {name=l91 lab=dna}
C {lab_pin.sym} 240 920 0 0 {name=l92 lab=dnb_b}
C {lab_pin.sym} 360 900 0 0 {name=l93 lab=dndump}
T {x6: DN dump on while neither DN switch is, the twin of x5} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M30 l=0.5u w=5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l94 lab=ibn}
C {lab_pin.sym} 620 900 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 620 870 0 0 {name=l96 lab=tl}
C {lab_pin.sym} 620 930 0 0 {name=l97 lab=vss}
T {M30: buffer tail, 4 units of M2's half (100 uA): it refills xd within the cycle after the sink drew Icp from it through an UP pulse} 640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=M31A l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 900 0 0 {name=l98 lab=outa}
C {lab_pin.sym} 920 900 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 920 870 0 0 {name=l100 lab=od}
C {lab_pin.sym} 920 930 0 0 {name=l101 lab=tl}
T {M31A: buffer input from half A; NMOS in weak inversion, so the tail keeps its headroom down to the bottom of the tune window} 940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M31B l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l102 lab=outb}
C {lab_pin.sym} 1220 900 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1220 870 0 0 {name=l104 lab=od}
C {lab_pin.sym} 1220 930 0 0 {name=l105 lab=tl}
T {M31B: the half B twin of M31A: the two halves together make the buffer follow the mean of outa and outb} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=M32 l=0.3u w=10u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 900 0 0 {name=l106 lab=xd}
C {lab_pin.sym} 1520 900 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1520 870 0 0 {name=l108 lab=xd}
C {lab_pin.sym} 1520 930 0 0 {name=l109 lab=tl}
T {M32: buffer feedback input, M31A and M31B together: unity gain from the mean output to xd} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=M33 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 900 0 0 {name=l110 lab=od}
C {lab_pin.sym} 1820 900 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1820 870 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 1820 930 0 0 {name=l113 lab=od}
T {M33: buffer mirror diode; l=0.5u for matching with M34} 1840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=M34 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 900 0 0 {name=l114 lab=od}
C {lab_pin.sym} 2120 900 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2120 870 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 2120 930 0 0 {name=l117 lab=xd}
T {M34: buffer mirror output: sources up to the whole tail into xd} 2140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C3 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l118 lab=xd}
C {lab_pin.sym} 1200 630 0 0 {name=l119 lab=vss}
T {C3: holds xd while the sink draws Icp from it through an UP pulse (about 0.1 V) and sets the buffer's one pole} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=C4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l120 lab=ibp}
C {lab_pin.sym} 1500 630 0 0 {name=l121 lab=vdd}
T {C4: holds ibp against the kick of the source's drain when the UP switch opens before the dump closes} 1540 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=C5 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l122 lab=ibn}
C {lab_pin.sym} 1500 1230 0 0 {name=l123 lab=vss}
T {C5: holds ibn the same way for the sink} 1540 1130 0 0 0.2 0.2 {}
