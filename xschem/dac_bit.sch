v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_bit: ONE UNIT (m = 1), the pump instantiates it with m = 1, 2, 4, 8, 16, 32 (all devices scale, identical units).} -400 -620 0 0 0.3 0.3 {}
T {Sink always on at vbn under a cascode whose gate sits at vcas (dac_trim's replica) for good: the sink's node x stays near 0.17 V} -400 -590 0 0 0.3 0.3 {}
T {while the pump node moves, and vcas feeds no gate charge. The cascode's drain y is steered to outa (d.win.sa), outb (d.win.sb)} -400 -560 0 0 0.3 0.3 {}
T {or the dump diode by three small switches: only y (about 1.3 fF) follows the pump node, against 5.2 fF of x before (DR26).} -400 -530 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=d}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=win}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=sa}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=sb}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=outa}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=outb}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=vbn}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
T {M1: w=24u l=4u, ng=2 halves the drain area; unit sink Iu about 8 uA at unity trim (tt), slave of the dac_trim master (same w, l, and the same Vds under the same cascode); 96 um2 of gate for 0.4 mV of threshold mismatch, 0.5 % of Iu (6u/1u gave 2.0 %); W/L 6 keeps it near weak inversion; about 0.7 pF on vbn a unit} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=vcas}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=y}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=x}
T {M6: w=1u l=0.5u, cascode, gate at vcas always: its threshold mismatch moves x, and x the sink's current, so 0.5 um2 (5.5 mV, 0.4 % of Iu; 0.3u/0.13u gave 20 mV, 2.2 %); the longer gate also holds x against the pump node (Iu 0.7 % from 0.40 to 0.75 V, 1.6 % before); still narrow for little y} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=ga}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=outa}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=y}
T {M2: w=0.3u l=0.13u, steer to A, narrow: less y charge; about 50 mV drop at Iu with its source near 0.35 V} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=gb}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=outb}
C {lab_pin.sym} 920 30 0 0 {name=l16 lab=y}
T {M3: w=0.3u l=0.13u, steer to B} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=gd}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=z}
C {lab_pin.sym} 1220 30 0 0 {name=l20 lab=y}
T {M4: w=0.3u l=0.13u, dump outside the window: the sink stays on, vbn and vcas see no gate charge} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M5 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=z}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l24 lab=z}
T {M5: w=1.5u l=0.3u, dump diode: parks y at about 0.65 V, inside the pump node's range, so little y charge moves at the window's edges} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=d}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l28 lab=enb}
T {M10: w=0.6u l=0.13u, NAND d.win -> enb} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=win}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 30 0 0 {name=l32 lab=enb}
T {M11: w=0.6u l=0.13u, NAND} 2140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=win}
C {lab_pin.sym} 20 300 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=enb}
C {lab_pin.sym} 20 330 0 0 {name=l36 lab=e1}
T {M12: w=0.6u l=0.13u, NAND, win next to the output: the window edge never waits on the stack node} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l37 lab=d}
C {lab_pin.sym} 320 300 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 320 270 0 0 {name=l39 lab=e1}
C {lab_pin.sym} 320 330 0 0 {name=l40 lab=vss}
T {M13: w=0.6u l=0.13u, NAND, d at the bottom: with d high, e1 sits at vss between windows, so every window starts from the same state} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l41 lab=sb}
C {lab_pin.sym} 620 300 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 620 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 330 0 0 {name=l44 lab=o0}
T {M20: w=0.6u l=0.13u, NOR ga = d.win.sa, the steer at the top: while steered here o0 is held at vdd, so ga always rises from the same state} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 920 300 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 920 270 0 0 {name=l47 lab=o0}
C {lab_pin.sym} 920 330 0 0 {name=l48 lab=ga}
T {M21: w=0.6u l=0.13u, NOR, enb next to the output: the window edge} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 1220 300 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l51 lab=ga}
C {lab_pin.sym} 1220 330 0 0 {name=l52 lab=vss}
T {M22: w=0.4u l=0.13u, NOR pull-down} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M23 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l53 lab=sb}
C {lab_pin.sym} 1520 300 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1520 270 0 0 {name=l55 lab=ga}
C {lab_pin.sym} 1520 330 0 0 {name=l56 lab=vss}
T {M23: w=0.4u l=0.13u, NOR pull-down} 1540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l57 lab=sa}
C {lab_pin.sym} 1820 300 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1820 270 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 330 0 0 {name=l60 lab=o1}
T {M30: w=0.6u l=0.13u, NOR gb = d.win.sb, the steer at the top, as M20} 1840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 300 0 0 {name=l61 lab=enb}
C {lab_pin.sym} 2120 300 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 2120 270 0 0 {name=l63 lab=o1}
C {lab_pin.sym} 2120 330 0 0 {name=l64 lab=gb}
T {M31: w=0.6u l=0.13u, NOR, enb next to the output, as M21} 2140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M32 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=enb}
C {lab_pin.sym} 20 600 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=gb}
C {lab_pin.sym} 20 630 0 0 {name=l68 lab=vss}
T {M32: w=0.4u l=0.13u, NOR pull-down} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M33 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l69 lab=sa}
C {lab_pin.sym} 320 600 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 320 570 0 0 {name=l71 lab=gb}
C {lab_pin.sym} 320 630 0 0 {name=l72 lab=vss}
T {M33: w=0.4u l=0.13u, NOR pull-down} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l73 lab=enb}
C {lab_pin.sym} 620 600 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 620 570 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=l76 lab=eb2}
T {M40: w=0.6u l=0.13u, dump gate: two inverters, overlap the NOR edge} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M41 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l77 lab=enb}
C {lab_pin.sym} 920 600 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 920 570 0 0 {name=l79 lab=eb2}
C {lab_pin.sym} 920 630 0 0 {name=l80 lab=vss}
T {M41: w=0.4u l=0.13u, inverter} 940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l81 lab=eb2}
C {lab_pin.sym} 1220 600 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1220 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 630 0 0 {name=l84 lab=gd}
T {M42: w=0.6u l=0.13u, inverter} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M43 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l85 lab=eb2}
C {lab_pin.sym} 1520 600 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1520 570 0 0 {name=l87 lab=gd}
C {lab_pin.sym} 1520 630 0 0 {name=l88 lab=vss}
T {M43: w=0.4u l=0.13u, inverter} 1540 530 0 0 0.2 0.2 {}
