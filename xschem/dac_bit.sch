v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_bit: ONE UNIT (m = 1), the pump instantiates it with m = 1, 2, 4, 8, 16, 32 (all devices scale, identical units).} -400 -620 0 0 0.3 0.3 {}
T {Sink always on at vbn; steered to outa (d.win.sa), outb (d.win.sb) or to the dump diode. No gate switching: the gate} -400 -590 0 0 0.3 0.3 {}
T {charge of up to 56 units would pull vbn (a diode node) and make the charge depend on the code.} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=d}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=win}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=sa}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=sb}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=outa}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=outb}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
T {M1: w=6u l=1u, ng=2 halves the drain area (x charge); unit sink Iu=12.5 uA, slave of the dac_trim master (same w, l); Vdsat < 0.1 V for the 0.15 V compliance} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=ga}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=outa}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=x}
T {M2: w=0.3u l=0.13u, steer to A, narrow: less x charge; ~35 mV drop at Iu, vout 0.15 V} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=gb}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=outb}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=x}
T {M3: w=0.3u l=0.13u, steer to B} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=gd}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=z}
C {lab_pin.sym} 920 30 0 0 {name=l16 lab=x}
T {M4: w=0.3u l=0.13u, dump outside the window: the sink stays on, vbn sees no gate charge} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=z}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l20 lab=z}
T {M5: dump diode: M4 parks x at about its in-window level (0.36-0.39 V at tt, the DAC bits bench), so little x charge moves at the window edges while M2 or M3 stays saturated} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=d}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l24 lab=enb}
T {M10: w=0.6u l=0.13u, NAND d.win -> enb} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=win}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l28 lab=enb}
T {M11: w=0.6u l=0.13u, NAND} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=win}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=enb}
C {lab_pin.sym} 2120 30 0 0 {name=l32 lab=e1}
T {M12: NAND, win next to the output: the window edge never waits on the stack node} 2140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=d}
C {lab_pin.sym} 20 300 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=e1}
C {lab_pin.sym} 20 330 0 0 {name=l36 lab=vss}
T {M13: NAND, d at the bottom: with d high, e1 sits at vss between windows, so every window starts from the same state (with win at the bottom, e1 charged to 0.85-1.03 V and the first window after a rest or a code change started late)} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l37 lab=sb}
C {lab_pin.sym} 320 300 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 320 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 320 330 0 0 {name=l40 lab=o0}
T {M20: NOR ga = d.win.sa, the steer at the top: while steered here o0 is held at vdd, so ga always rises from the same state (with enb at the top, o0 floated at 0.19-0.36 V and the first window after a rest started late)} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 620 300 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 620 270 0 0 {name=l43 lab=o0}
C {lab_pin.sym} 620 330 0 0 {name=l44 lab=ga}
T {M21: NOR, enb next to the output: the window edge} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 920 300 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 920 270 0 0 {name=l47 lab=ga}
C {lab_pin.sym} 920 330 0 0 {name=l48 lab=vss}
T {M22: w=0.4u l=0.13u, NOR} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M23 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l49 lab=sb}
C {lab_pin.sym} 1220 300 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l51 lab=ga}
C {lab_pin.sym} 1220 330 0 0 {name=l52 lab=vss}
T {M23: w=0.4u l=0.13u, NOR} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l53 lab=sa}
C {lab_pin.sym} 1520 300 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1520 270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1520 330 0 0 {name=l56 lab=o1}
T {M30: NOR gb = d.win.sb, the steer at the top, as M20} 1540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l57 lab=enb}
C {lab_pin.sym} 1820 300 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1820 270 0 0 {name=l59 lab=o1}
C {lab_pin.sym} 1820 330 0 0 {name=l60 lab=gb}
T {M31: NOR, enb next to the output, as M21} 1840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M32 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 300 0 0 {name=l61 lab=enb}
C {lab_pin.sym} 2120 300 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2120 270 0 0 {name=l63 lab=gb}
C {lab_pin.sym} 2120 330 0 0 {name=l64 lab=vss}
T {M32: w=0.4u l=0.13u, NOR} 2140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M33 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=sa}
C {lab_pin.sym} 20 600 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=gb}
C {lab_pin.sym} 20 630 0 0 {name=l68 lab=vss}
T {M33: w=0.4u l=0.13u, NOR} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l69 lab=enb}
C {lab_pin.sym} 320 600 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 320 570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=l72 lab=eb2}
T {M40: w=0.6u l=0.13u, dump gate: two inverters, overlap the NOR edge} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M41 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l73 lab=enb}
C {lab_pin.sym} 620 600 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 620 570 0 0 {name=l75 lab=eb2}
C {lab_pin.sym} 620 630 0 0 {name=l76 lab=vss}
T {M41: w=0.4u l=0.13u, inverter} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l77 lab=eb2}
C {lab_pin.sym} 920 600 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 920 570 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 920 630 0 0 {name=l80 lab=gd}
T {M42: w=0.6u l=0.13u, inverter} 940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M43 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l81 lab=eb2}
C {lab_pin.sym} 1220 600 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1220 570 0 0 {name=l83 lab=gd}
C {lab_pin.sym} 1220 630 0 0 {name=l84 lab=vss}
T {M43: w=0.4u l=0.13u, inverter} 1240 530 0 0 0.2 0.2 {}
