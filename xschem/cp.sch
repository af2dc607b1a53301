v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pump} -400 -680 0 0 0.4 0.4 {}
T {Source and sink run all the time: between pulses each one flows into the dump node xd, which a buffer holds at the mean of the outputs, so the drains never collapse to the rails and a pulse moves no stored charge. The steering happens in the output switches, gated by up and dn with sa and sb, so a steer change moves nothing. Each mirror input is a diode through a replica of its cascode, so the diode sits at the output source's drain voltage and the 43:5 ratio holds at every corner. The mirror gates (pg, ng) and the cascode gates (vcp, vcn) each take an rppd and a MOS capacitance (poles 0.1-0.2 MHz); the kick holds sit on the output side of each filter.} -400 -620 0 0 0.25 0.25 {}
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
C {ipin.sym} -400 -160 0 0 {name=p13 lab=icp2}
C {ipin.sym} -400 -140 0 0 {name=p14 lab=icp1}
C {ipin.sym} -400 -120 0 0 {name=p15 lab=icp0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=20u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibp}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=p1}
T {M1: mirror input for the 50 uA of ibp: five units of M10 (10 uA each); 20u/1u units for a large area (low flicker) and a W/L that needs about 0.11 V of drain voltage} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1C l=0.2u w=30u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=p1}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=ibp}
T {M1C: replica of the cascode M13 (five of its 43 fingers, gate vcp): holds M1 at the drain voltage of M10, so UP is 43/5 of ibp at every corner; ibp is taken at its drain, the diode closed through it} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=ibp}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=vcnd}
T {M3: half a source unit: about 5 uA into the vcn diode M4} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=vcnd}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vcnd}
C {lab_pin.sym} 920 30 0 0 {name=l16 lab=vss}
T {M4: vcn diode: long and narrow, so vcn sits high enough that the sink keeps 0.14-0.25 V (fast to slow) and its cascode holds down to an output of 0.30 V} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=ibn}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vcpd}
C {lab_pin.sym} 1220 30 0 0 {name=l20 lab=vss}
T {M5: half a sink unit: about 5 uA from the vcp diode M6} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M6 l=0.8u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=vcpd}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l24 lab=vcpd}
T {M6: vcp diode, 1.4u/0.8u at 5 uA: vcp sits where the 0.5u/0.2u diode (the cascode L at six times its current density) put it, 0.08 V below a 1u diode at the 12u fingers' density, so the mirror's drain keeps 0.14 V at slow (1.00 V against 1.14 V; 5 mV and 12 mV less at tt and fast) and the UP current falls 1.1 % from an output of 0.40 V to 0.80 V at slow (1.8 % to 0.85 V); 11 times the 0.5u/0.2u diode's area, because its flicker on vcp reaches the pump through the mirror's drain above the pg pole, where the replica no longer cancels it: 138 fs of the UP line at slow from the small diode, 44 fs from this one (noise deck, per-device)} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M10 l=1u w=20u ng=1 m=35 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l28 lab=ps}
T {M10: 35 units of M1 always on, 43 with M10C at the reset icp code 4: 430 uA at DC (43/5 of 50 uA). While UP is on the cascode drain pcd rises with the pump node and its charge goes to xd when UP ends, so the pulse delivers less (see M11A): the pump bench's calibration reads 351 / 308 / 383 uA at tt / slow / fast from the bias block's pump reference (337 / 349 / 321 from ideal 50 uA with 60u UP switches; 351 / 340 / 342 with the 35-unit pump, 287 / 301 / 266 with 39 units and 12u cascode devices); its 860 um2 keep the flicker low and add about 9 pF to the pg filter} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M13 l=0.2u w=258u ng=43 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=vcp}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=ps}
C {lab_pin.sym} 2120 30 0 0 {name=l32 lab=pcd}
T {M13: one cascode for both halves, gate fixed at vcp; 43 fingers of 6u/0.2u, one a unit of M10. Its drain capacitance costs pulse charge (M10): 39 separate 12u/0.2u devices lost about 60 uA of 390 into their own drains while the pump node rose; fingers share their drains and 6u fingers halve the width, and vcp follows M6 so the headroom stays (M6)} 2140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M2 l=1u w=5u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l33 lab=ibn}
C {lab_pin.sym} 2420 0 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 2420 -30 0 0 {name=l35 lab=n1}
C {lab_pin.sym} 2420 30 0 0 {name=l36 lab=vss}
T {M2: mirror input for the 50 uA of ibn: five units of M20 (10 uA each); 5u/1u units, the W/L of a sink near 0.15-0.25 V of drain voltage} 2440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=M2C l=0.3u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 0 0 0 {name=l37 lab=vcn}
C {lab_pin.sym} 2720 0 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 2720 -30 0 0 {name=l39 lab=ibn}
C {lab_pin.sym} 2720 30 0 0 {name=l40 lab=n1}
T {M2C: replica of the cascode M23 (five of its 43 fingers, gate vcn): holds M2 at the drain voltage of M20, so DN is 43/5 of ibn at every corner} 2740 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M11A l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l41 lab=upna}
C {lab_pin.sym} 20 300 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 20 270 0 0 {name=l43 lab=pcd}
C {lab_pin.sym} 20 330 0 0 {name=l44 lab=outa}
T {M11A: UP switch to half A, 15u/0.13u: small, so that near the lock point it runs near saturation with its gate at 0 and the cascode drain pcd follows the pump node only 0.19 / 0.24 / 0.32 V a volt at slow / tt / fast (0.26 / 0.38 / 0.54 at 60u). While UP is on, pcd charged by that rise is charge the pulse loses (it goes to xd when UP ends), and the strong switch at fast let pcd follow the node most: at 60u the pulse delivered 78.5 / 81.4 / 74.6 % of the DC UP current at tt / slow / fast (calibrated Icp against pump_dc at the lock voltage), at 15u 82.3 / 83.4 / 79.9 %; 12u and 10u gain little more at fast (0.30, 0.29) and cost the stack at the window top at slow (UP 2.6 and 4.2 % low at 0.75 V, 1.6 % at 15u, 0.7 % at 60u). At 15u the switch drops about 0.15 V at 0.75 V at slow, so the cascode keeps about 0.10 V there (UP - DN within 1.4 % over the window, pump_dc)} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M11B l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l45 lab=upnb}
C {lab_pin.sym} 320 300 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 320 270 0 0 {name=l47 lab=pcd}
C {lab_pin.sym} 320 330 0 0 {name=l48 lab=outb}
T {M11B: UP switch to half B, the twin of M11A} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M20 l=1u w=5u ng=1 m=35 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l49 lab=ng}
C {lab_pin.sym} 620 300 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 620 270 0 0 {name=l51 lab=ns}
C {lab_pin.sym} 620 330 0 0 {name=l52 lab=vss}
T {M20: 35 units of M2 always on, the twin of M10} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M23 l=0.3u w=172u ng=43 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l53 lab=vcn}
C {lab_pin.sym} 920 300 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 920 270 0 0 {name=l55 lab=ncd}
C {lab_pin.sym} 920 330 0 0 {name=l56 lab=ns}
T {M23: one cascode for both halves, gate fixed at vcn; l=0.3u for output resistance, 43 fingers of 4u (shared drains on ncd) for headroom down to an output of 0.30 V; with 1.5u units and 10u switches the pump gain at the window top at slow fell 25 % below the middle} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M21A l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l57 lab=dna}
C {lab_pin.sym} 1220 300 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l59 lab=outa}
C {lab_pin.sym} 1220 330 0 0 {name=l60 lab=ncd}
T {M21A: DN switch to half A, 30u (the width M11A had at 60u): NMOS with twice the PMOS mobility; at 10u it turned on too weakly at the window top at slow (pump gain 25 % low there)} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M21B l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l61 lab=dnb_b}
C {lab_pin.sym} 1520 300 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1520 270 0 0 {name=l63 lab=outb}
C {lab_pin.sym} 1520 330 0 0 {name=l64 lab=ncd}
T {M21B: DN switch to half B, the twin of M21A} 1540 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1800 300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1740 280 0 0 {name=l65 lab=up}
C {lab_pin.sym} 1740 320 0 0 {name=l66 lab=sa}
C {lab_pin.sym} 1860 300 0 0 {name=l67 lab=upna0}
T {x1: UP to A only while sa; the steer alone never toggles the switch} 1840 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2100 300 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2040 280 0 0 {name=l68 lab=up}
C {lab_pin.sym} 2040 320 0 0 {name=l69 lab=sb}
C {lab_pin.sym} 2160 300 0 0 {name=l70 lab=upnb0}
T {x2: UP to B only while sb} 2140 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 0 600 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 580 0 0 {name=l71 lab=dn}
C {lab_pin.sym} -60 620 0 0 {name=l72 lab=sa}
C {lab_pin.sym} 60 600 0 0 {name=l73 lab=dna0}
T {x3: DN to A: dn and sa. An AND, so the DN switch turns on through one PMOS as fast as the UP switch through its NAND, and from dn, one PFD inverter after dnb like up: the reset's DN charge came 14 % short with a NOR from dnb} 40 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 300 600 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 580 0 0 {name=l74 lab=dn}
C {lab_pin.sym} 240 620 0 0 {name=l75 lab=sb}
C {lab_pin.sym} 360 600 0 0 {name=l76 lab=dnb0}
T {x4: DN to B: dn and sb, the twin of x3} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l77 lab=vcp}
C {lab_pin.sym} 600 630 0 0 {name=l78 lab=vdd}
T {C1: kick hold on the output side of the vcp filter: holds vcp against the wide cascode's gate-drain kick at each pulse edge} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l79 lab=vcn}
C {lab_pin.sym} 900 630 0 0 {name=l80 lab=vss}
T {C2: kick hold on the output side of the vcn filter, the same for the sink's cascode} 940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C3 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l81 lab=xd}
C {lab_pin.sym} 1200 630 0 0 {name=l82 lab=vss}
T {C3: holds xd while the sink draws Icp from it through an UP pulse (about 0.1 V) and sets the buffer's one pole} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M12 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l83 lab=updump}
C {lab_pin.sym} 1820 600 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1820 570 0 0 {name=l85 lab=pcd}
C {lab_pin.sym} 1820 630 0 0 {name=l86 lab=xd}
T {M12: UP dump to xd, the twin of M11A (15u), so the cascode sees the same drop whether it feeds the output or the dump, and pcd sits at the same level in both} 1840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M22 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 600 0 0 {name=l87 lab=dndump}
C {lab_pin.sym} 2120 600 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 2120 570 0 0 {name=l89 lab=xd}
C {lab_pin.sym} 2120 630 0 0 {name=l90 lab=ncd}
T {M22: DN dump to xd, the twin of M21A} 2140 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 900 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 880 0 0 {name=l91 lab=upna0}
C {lab_pin.sym} -60 920 0 0 {name=l92 lab=upnb0}
C {lab_pin.sym} 60 900 0 0 {name=l93 lab=updump0}
T {x5: dump on while neither UP switch is; it follows them by one gate (the same buffers after it), so the source is never open} 40 830 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 300 900 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 880 0 0 {name=l94 lab=dna0}
C {lab_pin.sym} 240 920 0 0 {name=l95 lab=dnb0}
C {lab_pin.sym} 360 900 0 0 {name=l96 lab=dndump0}
T {x6: DN dump on while neither DN switch is, the twin of x5} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M30 l=1u w=5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l97 lab=ibn}
C {lab_pin.sym} 620 900 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 620 870 0 0 {name=l99 lab=tl}
C {lab_pin.sym} 620 930 0 0 {name=l100 lab=vss}
T {M30: buffer tail, 10 sink units of M2 (about 100 uA): it refills xd within the cycle after the sink drew Icp from it through an UP pulse} 640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=M31A l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 900 0 0 {name=l101 lab=outa}
C {lab_pin.sym} 920 900 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 920 870 0 0 {name=l103 lab=od}
C {lab_pin.sym} 920 930 0 0 {name=l104 lab=tl}
T {M31A: buffer input from half A; NMOS in weak inversion, so the tail keeps its headroom down to the bottom of the tune window} 940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M31B l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l105 lab=outb}
C {lab_pin.sym} 1220 900 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1220 870 0 0 {name=l107 lab=od}
C {lab_pin.sym} 1220 930 0 0 {name=l108 lab=tl}
T {M31B: the half B twin of M31A: the two halves together make the buffer follow the mean of outa and outb} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=M32 l=0.3u w=10u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 900 0 0 {name=l109 lab=xd}
C {lab_pin.sym} 1520 900 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1520 870 0 0 {name=l111 lab=xd}
C {lab_pin.sym} 1520 930 0 0 {name=l112 lab=tl}
T {M32: buffer feedback input, M31A and M31B together: unity gain from the mean output to xd} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=M33 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 900 0 0 {name=l113 lab=od}
C {lab_pin.sym} 1820 900 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1820 870 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1820 930 0 0 {name=l116 lab=od}
T {M33: buffer mirror diode; l=0.5u for matching with M34} 1840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=M34 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 900 0 0 {name=l117 lab=od}
C {lab_pin.sym} 2120 900 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 2120 870 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2120 930 0 0 {name=l120 lab=xd}
T {M34: buffer mirror output: sources up to the whole tail into xd} 2140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R1 w=0.5u l=51u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l121 lab=ibp}
C {lab_pin.sym} 0 1230 0 0 {name=l122 lab=pg}
T {R1: rppd w=0.5u l=51u, about 27 k: with CP and M10's gate (about 40 pF) the pg pole near 0.15 MHz, so the bias's and M1's noise above it stays out; no larger, since its own noise reaches pg below the pole (kT/C)} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=CP l=5u w=320u ng=16 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1200 0 0 {name=l123 lab=pg}
C {lab_pin.sym} 320 1200 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 320 1170 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 320 1230 0 0 {name=l126 lab=vdd}
T {CP: MOS capacitance on pg, two 1600 um2 PMOS in inversion (about 32 pF at tt, 30 at slow); 5u fingers keep its channel resistance, and so its own noise, low; it is also the kick hold of the source gate} 340 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=R2 w=0.5u l=51u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l127 lab=ibn}
C {lab_pin.sym} 600 1230 0 0 {name=l128 lab=ng}
T {R2: rppd w=0.5u l=51u, about 27 k: with CN the ng pole near 0.15 MHz, the twin of R1} 640 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=CN l=5u w=320u ng=16 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1200 0 0 {name=l129 lab=ng}
C {lab_pin.sym} 920 1200 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 920 1170 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 920 1230 0 0 {name=l132 lab=vss}
T {CN: MOS capacitance on ng, two 1600 um2 NMOS in inversion (about 37 pF at tt); the kick hold of the sink gate} 940 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=R3 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l133 lab=vcpd}
C {lab_pin.sym} 1200 1230 0 0 {name=l134 lab=vcp}
T {R3: rppd w=0.5u l=192u, about 100 k: with CPC the vcp pole near 0.2 MHz; without it the vcp diode's noise reached the source's drain above the pg pole, where the replica no longer cancels it (8e-21 A2/Hz at 0.1 MHz)} 1240 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=CPC l=5u w=180u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1200 0 0 {name=l135 lab=vcp}
C {lab_pin.sym} 1520 1200 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 1520 1170 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1520 1230 0 0 {name=l138 lab=vdd}
T {CPC: MOS capacitance on vcp, 900 um2 PMOS in inversion (about 9 pF)} 1540 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=R4 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l139 lab=vcnd}
C {lab_pin.sym} 1800 1230 0 0 {name=l140 lab=vcn}
T {R4: rppd w=0.5u l=192u, about 100 k: with CNC the vcn pole near 0.2 MHz, the twin of R3} 1840 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=CNC l=5u w=180u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1200 0 0 {name=l141 lab=vcn}
C {lab_pin.sym} 2120 1200 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 2120 1170 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2120 1230 0 0 {name=l144 lab=vss}
T {CNC: MOS capacitance on vcn, 900 um2 NMOS in inversion (about 10 pF)} 2140 1130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 1500 0 0 {name=x1a VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1500 0 0 {name=l145 lab=upna0}
C {lab_pin.sym} 40 1500 0 0 {name=l146 lab=upna1}
T {x1a: first inverter after x1, sized to drive x1b} 40 1430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 300 1500 0 0 {name=x1b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 1500 0 0 {name=l147 lab=upna1}
C {lab_pin.sym} 340 1500 0 0 {name=l148 lab=upna}
T {x1b: drives M11A (about 45 fF of gate at 15u, 180 fF at 60u): a 2-drive gate turned the 60u switch on in about 0.4 ns and lost 44 fC in the reset pulse at tt (84 at slow); kept at 8 so that the switch edges stay as sharp as they were} 340 1430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 600 1500 0 0 {name=x2a VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 1500 0 0 {name=l149 lab=upnb0}
C {lab_pin.sym} 640 1500 0 0 {name=l150 lab=upnb1}
T {x2a: first inverter after x2, sized to drive x2b} 640 1430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 900 1500 0 0 {name=x2b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 1500 0 0 {name=l151 lab=upnb1}
C {lab_pin.sym} 940 1500 0 0 {name=l152 lab=upnb}
T {x2b: drives M11B (about 45 fF of gate at 15u, 180 fF at 60u): a 2-drive gate turned the 60u switch on in about 0.4 ns and lost 44 fC in the reset pulse at tt (84 at slow); kept at 8 so that the switch edges stay as sharp as they were} 940 1430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 1500 0 0 {name=x5a VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1160 1500 0 0 {name=l153 lab=updump0}
C {lab_pin.sym} 1240 1500 0 0 {name=l154 lab=updump1}
T {x5a: first inverter after x5, sized to drive x5b} 1240 1430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1500 1500 0 0 {name=x5b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1460 1500 0 0 {name=l155 lab=updump1}
C {lab_pin.sym} 1540 1500 0 0 {name=l156 lab=updump}
T {x5b: drives M12 (about 45 fF of gate at 15u, 180 fF at 60u): a 2-drive gate turned the 60u switch on in about 0.4 ns and lost 44 fC in the reset pulse at tt (84 at slow); kept at 8 so that the switch edges stay as sharp as they were} 1540 1430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1800 1500 0 0 {name=x3a VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1760 1500 0 0 {name=l157 lab=dna0}
C {lab_pin.sym} 1840 1500 0 0 {name=l158 lab=dna1}
T {x3a: first inverter after x3, sized to drive x3b} 1840 1430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2100 1500 0 0 {name=x3b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2060 1500 0 0 {name=l159 lab=dna1}
C {lab_pin.sym} 2140 1500 0 0 {name=l160 lab=dna}
T {x3b: drives M21A (about 180 fF of gate): a 2-drive gate turned the 60u switch on in about 0.4 ns and lost 44 fC in the reset pulse at tt (84 at slow)} 2140 1430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2400 1500 0 0 {name=x4a VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2360 1500 0 0 {name=l161 lab=dnb0}
C {lab_pin.sym} 2440 1500 0 0 {name=l162 lab=dnb1}
T {x4a: first inverter after x4, sized to drive x4b} 2440 1430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2700 1500 0 0 {name=x4b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2660 1500 0 0 {name=l163 lab=dnb1}
C {lab_pin.sym} 2740 1500 0 0 {name=l164 lab=dnb_b}
T {x4b: drives M21B (about 180 fF of gate): a 2-drive gate turned the 60u switch on in about 0.4 ns and lost 44 fC in the reset pulse at tt (84 at slow)} 2740 1430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3000 1500 0 0 {name=x6a VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2960 1500 0 0 {name=l165 lab=dndump0}
C {lab_pin.sym} 3040 1500 0 0 {name=l166 lab=dndump1}
T {x6a: first inverter after x6, sized to drive x6b} 3040 1430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 3300 1500 0 0 {name=x6b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3260 1500 0 0 {name=l167 lab=dndump1}
C {lab_pin.sym} 3340 1500 0 0 {name=l168 lab=dndump}
T {x6b: drives M22 (about 180 fF of gate): a 2-drive gate turned the 60u switch on in about 0.4 ns and lost 44 fC in the reset pulse at tt (84 at slow)} 3340 1430 0 0 0.2 0.2 {}
T {Pump current code: icp[2:0] switches 2, 4 and 8 units of M10 and M20 onto ps and ns beside their 35 fixed units, so Icp follows (35 + 2 icp)/43 of its reset value: 0.81x at code 0, 1.14x at code 7, 4.7 % a step; the reset code 4 gives the 43 units of the loop's design. The code is static, so the switches only carry DC.} 0 1680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M10A l=1u w=20u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l169 lab=pg}
C {lab_pin.sym} 20 1800 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 20 1770 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 20 1830 0 0 {name=l172 lab=psw0}
T {M10A: 2 units of M1 for icp0, like M10's own} 40 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MS0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1800 0 0 {name=l173 lab=icpb0}
C {lab_pin.sym} 320 1800 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 320 1770 0 0 {name=l175 lab=psw0}
C {lab_pin.sym} 320 1830 0 0 {name=l176 lab=ps}
T {MS0: icp0's UP switch, 4u a unit: about 10 mV at the units' 8 uA at slow, so a switched unit's current stays within 0.1 % of a fixed one's} 340 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=M20A l=1u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1800 0 0 {name=l177 lab=ng}
C {lab_pin.sym} 620 1800 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 620 1770 0 0 {name=l179 lab=nsw0}
C {lab_pin.sym} 620 1830 0 0 {name=l180 lab=vss}
T {M20A: 2 units of M2 for icp0, the twin of M10A} 640 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1800 0 0 {name=l181 lab=icp0}
C {lab_pin.sym} 920 1800 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 920 1770 0 0 {name=l183 lab=ns}
C {lab_pin.sym} 920 1830 0 0 {name=l184 lab=nsw0}
T {MN0: icp0's DN switch, 1u a unit: about 6 mV at the units' 8 uA at slow} 940 1730 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 1800 0 0 {name=xi0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1160 1800 0 0 {name=l185 lab=icp0}
C {lab_pin.sym} 1240 1800 0 0 {name=l186 lab=icpb0}
T {xi0: icp0 inverted for the PMOS switch MS0; static, the smallest cell} 1240 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=M10B l=1u w=20u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1800 0 0 {name=l187 lab=pg}
C {lab_pin.sym} 1820 1800 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 1820 1770 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1820 1830 0 0 {name=l190 lab=psw1}
T {M10B: 4 units of M1 for icp1, like M10's own} 1840 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=MS1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1800 0 0 {name=l191 lab=icpb1}
C {lab_pin.sym} 2120 1800 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 2120 1770 0 0 {name=l193 lab=psw1}
C {lab_pin.sym} 2120 1830 0 0 {name=l194 lab=ps}
T {MS1: icp1's UP switch, 4u a unit: about 10 mV at the units' 8 uA at slow, so a switched unit's current stays within 0.1 % of a fixed one's} 2140 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=M20B l=1u w=5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1800 0 0 {name=l195 lab=ng}
C {lab_pin.sym} 2420 1800 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 2420 1770 0 0 {name=l197 lab=nsw1}
C {lab_pin.sym} 2420 1830 0 0 {name=l198 lab=vss}
T {M20B: 4 units of M2 for icp1, the twin of M10B} 2440 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1800 0 0 {name=MN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1800 0 0 {name=l199 lab=icp1}
C {lab_pin.sym} 2720 1800 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 2720 1770 0 0 {name=l201 lab=ns}
C {lab_pin.sym} 2720 1830 0 0 {name=l202 lab=nsw1}
T {MN1: icp1's DN switch, 1u a unit: about 6 mV at the units' 8 uA at slow} 2740 1730 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 1800 0 0 {name=xi1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2960 1800 0 0 {name=l203 lab=icp1}
C {lab_pin.sym} 3040 1800 0 0 {name=l204 lab=icpb1}
T {xi1: icp1 inverted for the PMOS switch MS1; static, the smallest cell} 3040 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1800 0 0 {name=M10C l=1u w=20u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 1800 0 0 {name=l205 lab=pg}
C {lab_pin.sym} 3620 1800 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 3620 1770 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 3620 1830 0 0 {name=l208 lab=psw2}
T {M10C: 8 units of M1 for icp2, like M10's own} 3640 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 1800 0 0 {name=MS2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 1800 0 0 {name=l209 lab=icpb2}
C {lab_pin.sym} 3920 1800 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 3920 1770 0 0 {name=l211 lab=psw2}
C {lab_pin.sym} 3920 1830 0 0 {name=l212 lab=ps}
T {MS2: icp2's UP switch, 4u a unit: about 10 mV at the units' 8 uA at slow, so a switched unit's current stays within 0.1 % of a fixed one's} 3940 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1800 0 0 {name=M20C l=1u w=5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 1800 0 0 {name=l213 lab=ng}
C {lab_pin.sym} 4220 1800 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 4220 1770 0 0 {name=l215 lab=nsw2}
C {lab_pin.sym} 4220 1830 0 0 {name=l216 lab=vss}
T {M20C: 8 units of M2 for icp2, the twin of M10C} 4240 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1800 0 0 {name=MN2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 1800 0 0 {name=l217 lab=icp2}
C {lab_pin.sym} 4520 1800 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 4520 1770 0 0 {name=l219 lab=ns}
C {lab_pin.sym} 4520 1830 0 0 {name=l220 lab=nsw2}
T {MN2: icp2's DN switch, 1u a unit: about 6 mV at the units' 8 uA at slow} 4540 1730 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4800 1800 0 0 {name=xi2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 4760 1800 0 0 {name=l221 lab=icp2}
C {lab_pin.sym} 4840 1800 0 0 {name=l222 lab=icpb2}
T {xi2: icp2 inverted for the PMOS switch MS2; static, the smallest cell} 4840 1730 0 0 0.2 0.2 {}
