v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_trim: iin (50 uA) into 133 units; base 42 units + binary t[6:0] (1..64 units) summed, PMOS 4:1 into the master,} -400 -620 0 0 0.3 0.3 {}
T {four units of the dac_bit sink (same w, l) under four units' cascodes at vcas, fed 4 Iu: Iu = 8 uA x (42 + t)/84 = 8 uA x (0.5 + t/84) at tt (0.5x at t = 0, 2.01x at 127), so 0.5-2.0x spans the window's and Icp's corner spread and a 20 % start.} -400 -590 0 0 0.3 0.3 {}
T {Noise filter (rppd and MOS capacitance, about 0.17 MHz) on the input mirror's gate, ahead of the trim's switches: a trim step is never delayed by it.} -400 -560 0 0 0.3 0.3 {}
T {vcas: a replica of the unit's sink and cascode (the cascode as a diode over 12 sinks as a diode): x = vcas - Vgs(cascode) = Vgs(sink at 1/12 density), about 0.13 V.} -400 -530 0 0 0.3 0.3 {}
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
C {iopin.sym} -400 -180 0 0 {name=p12 lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=8u w=0.5u ng=1 m=133 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=iin}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=iin}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
T {M1: w=0.5u l=8u m=133, input diode, 133 units of the copies: one unit about 0.38 uA; W/L 1/16 for a low gm/I, so the filter's kT/C on gf moves the copies' current little (R1's part of the DAC line at slow: 300 fs with 1u/2u units, 121 fs with these); 133 keeps the code-32 current of the 1u/2u mirror at tt (266 against 268 uA), whose copies gained about 15 % from their higher drain voltage} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=0.5u l=124u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=iin}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=gf}
T {R1: w=0.5u l=124u, about 65 k: with M8 and the copies' gates a pole at 0.15-0.18 MHz on gf (slow to fast), the bias's and M1's noise filtered (DR28); ahead of the trim's switches, so a trim step is never delayed by it. The pole sits where the pump's mirror poles sit, so the bias core's noise, common to the pump's and the DAC's references, still cancels in the net charge: with 100 k (0.10-0.12 MHz) the model's bias line read 505 / 293 / 223 fs at slow / tt / fast, with 65 k 499 / 285 / 213 (514 / 290 / 196 with the 1u/2u copies, the same decks); the DAC's own line is the same with either (kT/C)} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M8 l=20u w=20u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=gf}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=vss}
T {M8: w=20u l=20u m=2, MOS capacitance on gf beside the copies' gates: with R1 the pole is at 0.17 MHz (AC at tt); twice its area took the DAC line at slow only 5 % lower} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=8u w=0.5u ng=1 m=42 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l11 lab=gf}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=b0}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=vss}
T {M2: w=0.5u l=8u m=42, base 42 units of M1's size: (42 + t)/84 = 0.5 + 1.5 t/127 within 0.3 %, the span 0.5-2.0 (the master's cascode makes the sum linear in units)} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=sum}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=b0}
T {M3: w=1u l=0.13u, always-on switch, matches the bit switches} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M10 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l19 lab=gf}
C {lab_pin.sym} 1520 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=d0}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=vss}
T {M10: w=0.5u l=8u, trim bit 0: 1 units} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l23 lab=t0}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=sum}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=d0}
T {M20: w=1u l=0.13u, bit switch} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M11 l=8u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l27 lab=gf}
C {lab_pin.sym} 2120 0 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 2120 30 0 0 {name=l30 lab=vss}
T {M11: w=0.5u l=8u m=2, trim bit 1: 2 units} 2140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l31 lab=t1}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=sum}
C {lab_pin.sym} 20 330 0 0 {name=l34 lab=d1}
T {M21: w=1u l=0.13u, bit switch} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M12 l=8u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l35 lab=gf}
C {lab_pin.sym} 320 300 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 320 270 0 0 {name=l37 lab=d2}
C {lab_pin.sym} 320 330 0 0 {name=l38 lab=vss}
T {M12: w=0.5u l=8u m=4, trim bit 2: 4 units} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l39 lab=t2}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=sum}
C {lab_pin.sym} 620 330 0 0 {name=l42 lab=d2}
T {M22: w=1u l=0.13u, bit switch} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M13 l=8u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l43 lab=gf}
C {lab_pin.sym} 920 300 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=d3}
C {lab_pin.sym} 920 330 0 0 {name=l46 lab=vss}
T {M13: w=0.5u l=8u m=8, trim bit 3: 8 units} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l47 lab=t3}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=sum}
C {lab_pin.sym} 1220 330 0 0 {name=l50 lab=d3}
T {M23: w=1u l=0.13u, bit switch} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M14 l=8u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l51 lab=gf}
C {lab_pin.sym} 1520 300 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1520 270 0 0 {name=l53 lab=d4}
C {lab_pin.sym} 1520 330 0 0 {name=l54 lab=vss}
T {M14: w=0.5u l=8u m=16, trim bit 4: 16 units} 1540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l55 lab=t4}
C {lab_pin.sym} 1820 300 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1820 270 0 0 {name=l57 lab=sum}
C {lab_pin.sym} 1820 330 0 0 {name=l58 lab=d4}
T {M24: w=1u l=0.13u, bit switch} 1840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M15 l=8u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 300 0 0 {name=l59 lab=gf}
C {lab_pin.sym} 2120 300 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 2120 270 0 0 {name=l61 lab=d5}
C {lab_pin.sym} 2120 330 0 0 {name=l62 lab=vss}
T {M15: w=0.5u l=8u m=32, trim bit 5: 32 units} 2140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l63 lab=t5}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=sum}
C {lab_pin.sym} 20 630 0 0 {name=l66 lab=d5}
T {M25: w=1u l=0.13u, bit switch} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M16 l=8u w=0.5u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l67 lab=gf}
C {lab_pin.sym} 320 600 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 320 570 0 0 {name=l69 lab=d6}
C {lab_pin.sym} 320 630 0 0 {name=l70 lab=vss}
T {M16: w=0.5u l=8u m=64, trim bit 6: 64 units} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l71 lab=t6}
C {lab_pin.sym} 620 600 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 620 570 0 0 {name=l73 lab=sum}
C {lab_pin.sym} 620 630 0 0 {name=l74 lab=d6}
T {M26: w=1u l=0.13u, bit switch} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M4 l=4u w=10u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l75 lab=sum}
C {lab_pin.sym} 920 600 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 920 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 920 630 0 0 {name=l78 lab=sum}
T {M4: w=10u l=4u m=4, PMOS diode, 4 Iu: 16-65 uA over the trim; l=4u for a low gm/I and a large area, since its noise reaches the master and the replica unfiltered (at l=1u it and M5 gave 159 and 121 fs of the DAC line at slow, at l=4u 99 and 71); sum keeps 0.35 V at t = 127 at slow} 940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M5 l=4u w=10u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l79 lab=sum}
C {lab_pin.sym} 1220 600 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1220 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1220 630 0 0 {name=l82 lab=vbn}
T {M5: w=10u l=4u m=4, 1:1 copy of M4 into the four-unit master: 4 Iu, Iu = 4-16 uA a unit; four times the master's gm, so vbn follows a trim step in 0.15 us (90 %) under the units' 43 pF} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M6 l=4u w=24u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l83 lab=vbn}
C {lab_pin.sym} 1520 600 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1520 570 0 0 {name=l85 lab=xm}
C {lab_pin.sym} 1520 630 0 0 {name=l86 lab=vss}
T {M6: w=24u l=4u m=4, master: four units of the dac_bit sink (same w, l, density); one unit's gm (0.13 mS) would take 0.6 us on the larger units' gates} 1540 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M7 l=0.5u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l87 lab=vcas}
C {lab_pin.sym} 1820 600 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1820 570 0 0 {name=l89 lab=vbn}
C {lab_pin.sym} 1820 630 0 0 {name=l90 lab=xm}
T {M7: w=1u l=0.5u m=4, four units' cascodes on the master: its Vds is the units' x, so Iu copies the master whatever x is (a 0.9 % trim step is a 0.9 % step in Iu)} 1840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M30 l=40u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 600 0 0 {name=l91 lab=vbn}
C {lab_pin.sym} 2120 600 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 2120 570 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2120 630 0 0 {name=l94 lab=vss}
T {M30: w=50u l=40u, decap on vbn, about 20 pF beside the units' 43 pF: holds vbn against the units' edges and lowers the pole of the master's noise; a trim step still settles 99 % in 0.2 us (DR40)} 2140 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M31 l=4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l95 lab=sum}
C {lab_pin.sym} 20 900 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l98 lab=vcas}
T {M31: w=10u l=4u, Iu into the replica (a copy of M5), so the replica follows the trim as the units do; l=4u as M4 (143 fs of the DAC line at slow at l=1u, 100 now)} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M32 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 900 0 0 {name=l99 lab=vcas}
C {lab_pin.sym} 320 900 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 320 870 0 0 {name=l101 lab=vcas}
C {lab_pin.sym} 320 930 0 0 {name=l102 lab=xr}
T {M32: w=1u l=0.5u, replica of the unit's cascode, as a diode: vcas = Vgs(cascode at Iu) + xr} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M33 l=4u w=24u ng=2 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l103 lab=xr}
C {lab_pin.sym} 620 900 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 620 870 0 0 {name=l105 lab=xr}
C {lab_pin.sym} 620 930 0 0 {name=l106 lab=vss}
T {M33: w=24u l=4u m=12, replica of the sink at 1/12 of its density, as a diode: xr = about 0.15 V and the units' x 0.13 V at a 0.40 V pump node; the long sink's lower threshold put x at 0.07 V with 24 (triode, Iu 3.7 % from 0.40 to 0.75 V), 12 gives 0.7 %} 640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=M34 l=20u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 900 0 0 {name=l107 lab=vcas}
C {lab_pin.sym} 920 900 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 920 870 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 920 930 0 0 {name=l110 lab=vss}
T {M34: w=20u l=20u, decap on vcas, about 10 pF in inversion: holds it against the cascodes' drain edges (under 1 mV at code 56) and filters the replica's noise (pole near 1 MHz); an rppd of 100 k before it (pole 0.16 MHz) took the replica's part of the DAC line at slow from 290 to 248 fs, but vcas, which follows the trim, then lagged a trim step: 90 % of it after 327 ns at slow, against 186 ns without (DR40)} 940 830 0 0 0.2 0.2 {}
