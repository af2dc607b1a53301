v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp: complementary preamp (rail-to-rail: inp/inn sit anywhere in 0.30 V .. vdd-0.35 V) + StrongARM + inverters and a NOR SR latch.} -600 -700 0 0 0.25 0.25 {}
T {Offset: sigma 2.0 mV measured untrimmed (24 samples, mismatch libraries, 0.30 V to vdd-0.35 V); kickback 1 fC a side, 0.1 fC DM (cmp bench). After the sequencer's search at the lock common mode the offset left is one-sided, 0 to one step (cmp trim bench).} -600 -640 0 0 0.25 0.25 {}
T {q = 1 when inp > inn, sampled on clk rise, held through reset. About 53 uA at tt (preamp and its self-bias; the latch draws only on edges).} -600 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -500 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -500 0 0 {name=l1 lab=pb}
C {lab_pin.sym} -480 -500 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -480 -530 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -480 -470 0 0 {name=l4 lab=pb}
T {MB1 w=2u l=1u: bias diode, 5 uA set by RB; long L for mirror match} -460 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -480 -380 0 0 {name=RB w=0.5e-6 l=250e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -480 -410 0 0 {name=l5 lab=pb}
C {lab_pin.sym} -480 -350 0 0 {name=l6 lab=vss}
T {RB w=0.5e-6 l=250e-6: 130k: (vdd - Vsg)/RB = 5 uA reference} -460 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -500 0 0 {name=MB2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -500 0 0 {name=l7 lab=pb}
C {lab_pin.sym} -280 -500 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -280 -530 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -280 -470 0 0 {name=l10 lab=nb}
T {MB2 w=2u l=1u: 5 uA into the NMOS bias diode} -260 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -380 0 0 {name=MB3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -380 0 0 {name=l11 lab=nb}
C {lab_pin.sym} -280 -380 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -280 -410 0 0 {name=l13 lab=nb}
C {lab_pin.sym} -280 -350 0 0 {name=l14 lab=vss}
T {MB3 w=2u l=1u: NMOS bias diode for the NMOS tail} -260 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -500 0 0 {name=MTP l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -500 0 0 {name=l15 lab=pb}
C {lab_pin.sym} -80 -500 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} -80 -530 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -80 -470 0 0 {name=l18 lab=tp}
T {MTP w=2u l=1u m=2: PMOS pair tail 10 uA (2x MB1)} -60 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -200 0 0 {name=MTN l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -200 0 0 {name=l19 lab=nb}
C {lab_pin.sym} -80 -200 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -80 -230 0 0 {name=l21 lab=tn}
C {lab_pin.sym} -80 -170 0 0 {name=l22 lab=vss}
T {MTN w=2u l=1u m=2: NMOS pair tail 10 uA (2x MB3)} -60 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -420 0 0 {name=MP1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -420 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 120 -420 0 0 {name=l24 lab=tp}
C {lab_pin.sym} 120 -450 0 0 {name=l25 lab=tp}
C {lab_pin.sym} 120 -390 0 0 {name=l26 lab=a1}
T {MP1 w=8u l=1u: PMOS input, low CM; WL=8 um2: 1.1 mV sigma a pair (2.2 mV um)} 140 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -420 0 0 {name=MP2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -420 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 320 -420 0 0 {name=l28 lab=tp}
C {lab_pin.sym} 320 -450 0 0 {name=l29 lab=tp}
C {lab_pin.sym} 320 -390 0 0 {name=l30 lab=a2}
T {MP2 w=8u l=1u: PMOS input, matched to MP1} 340 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MA1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -300 0 0 {name=l31 lab=a1}
C {lab_pin.sym} 120 -300 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 120 -330 0 0 {name=l33 lab=a1}
C {lab_pin.sym} 120 -270 0 0 {name=l34 lab=vss}
T {MA1 w=4u l=4u: diode load of MP1; W/L=1 keeps its gm low, 16 um2 its mismatch (2.4 mV um pair / 4, x gm ratio)} 140 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MA2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l35 lab=a2}
C {lab_pin.sym} 320 -300 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 320 -330 0 0 {name=l37 lab=a2}
C {lab_pin.sym} 320 -270 0 0 {name=l38 lab=vss}
T {MA2 w=4u l=4u: diode load of MP2} 340 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MM1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l39 lab=a1}
C {lab_pin.sym} 520 -300 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 520 -330 0 0 {name=l41 lab=op}
C {lab_pin.sym} 520 -270 0 0 {name=l42 lab=vss}
T {MM1 w=4u l=4u: folds the MP1 current onto op (1:1)} 540 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MM2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l43 lab=a2}
C {lab_pin.sym} 720 -300 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 720 -330 0 0 {name=l45 lab=on}
C {lab_pin.sym} 720 -270 0 0 {name=l46 lab=vss}
T {MM2 w=4u l=4u: folds the MP2 current onto on (1:1)} 740 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=MN1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -150 0 0 {name=l47 lab=inp}
C {lab_pin.sym} 120 -150 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 120 -180 0 0 {name=l49 lab=on}
C {lab_pin.sym} 120 -120 0 0 {name=l50 lab=tn}
T {MN1 w=8u l=1u: NMOS input, high CM; WL=8 um2: 1.9 mV sigma a pair (3.9 mV um)} 140 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MN2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l51 lab=inn}
C {lab_pin.sym} 320 -150 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 320 -180 0 0 {name=l53 lab=op}
C {lab_pin.sym} 320 -120 0 0 {name=l54 lab=tn}
T {MN2 w=8u l=1u: NMOS input, matched to MN1} 340 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 -420 0 0 {name=RL1 w=1e-6 l=233.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -450 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 900 -390 0 0 {name=l56 lab=op}
T {RL1 w=1e-6 l=233.2e-6: 60k load (w=1u for matching): 10 uA gives 0.6 V, op/on at 0.6-0.9 V for the latch; gain about 8, so the latch offset shrinks 8x} 920 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 -420 0 0 {name=RL2 w=1e-6 l=233.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -450 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1100 -390 0 0 {name=l58 lab=on}
T {RL2 w=1e-6 l=233.2e-6: 60k load, matched to RL1} 1120 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MCK l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l59 lab=clk}
C {lab_pin.sym} 620 200 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 620 170 0 0 {name=l61 lab=ts}
C {lab_pin.sym} 620 230 0 0 {name=l62 lab=vss}
T {MCK w=4u l=0.13u: clocked tail, evaluates on clk high} 640 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MS1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l63 lab=op}
C {lab_pin.sym} 520 100 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 520 70 0 0 {name=l65 lab=d1}
C {lab_pin.sym} 520 130 0 0 {name=l66 lab=ts}
T {MS1 w=8u l=0.3u: latch input; WL 2.4 um2: 3.6 mV sigma a pair, /8 by the preamp} 540 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MS2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l67 lab=on}
C {lab_pin.sym} 720 100 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 720 70 0 0 {name=l69 lab=d2}
C {lab_pin.sym} 720 130 0 0 {name=l70 lab=ts}
T {MS2 w=8u l=0.3u: latch input, matched to MS1} 740 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MS3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l71 lab=x2}
C {lab_pin.sym} 520 0 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 520 -30 0 0 {name=l73 lab=x1}
C {lab_pin.sym} 520 30 0 0 {name=l74 lab=d1}
T {MS3 w=2u l=0.3u: cross-coupled NMOS; 0.6 um2: 7 mV sigma a pair before the preamp gain (1u x 0.13u gave 15 mV and dominated)} 540 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MS4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l75 lab=x1}
C {lab_pin.sym} 720 0 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 720 -30 0 0 {name=l77 lab=x2}
C {lab_pin.sym} 720 30 0 0 {name=l78 lab=d2}
T {MS4 w=2u l=0.3u: cross-coupled NMOS} 740 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MS5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l79 lab=x2}
C {lab_pin.sym} 520 -100 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 520 -130 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 520 -70 0 0 {name=l82 lab=x1}
T {MS5 w=2u l=0.3u: cross-coupled PMOS, 0.6 um2} 540 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MS6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l83 lab=x1}
C {lab_pin.sym} 720 -100 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 720 -130 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 720 -70 0 0 {name=l86 lab=x2}
T {MS6 w=2u l=0.3u: cross-coupled PMOS} 740 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l87 lab=clk}
C {lab_pin.sym} 920 0 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 920 -30 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l90 lab=x1}
T {MR1 w=1u l=0.13u: reset x1 high while clk low} 940 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l91 lab=clk}
C {lab_pin.sym} 1120 0 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1120 -30 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1120 30 0 0 {name=l94 lab=x2}
T {MR2 w=1u l=0.13u: reset x2 high} 1140 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=l95 lab=clk}
C {lab_pin.sym} 920 150 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 920 120 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 920 180 0 0 {name=l98 lab=d1}
T {MR3 w=0.5u l=0.13u: reset d1: no memory of the last decision} 940 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 150 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 150 0 0 {name=l99 lab=clk}
C {lab_pin.sym} 1120 150 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 1120 120 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1120 180 0 0 {name=l102 lab=d2}
T {MR4 w=0.5u l=0.13u: reset d2} 1140 130 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 -150 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1260 -150 0 0 {name=l103 lab=x1}
C {lab_pin.sym} 1340 -150 0 0 {name=l104 lab=s}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 100 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1260 100 0 0 {name=l105 lab=x2}
C {lab_pin.sym} 1340 100 0 0 {name=l106 lab=r}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1500 -100 0 0 {name=XU1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1440 -120 0 0 {name=l107 lab=r}
C {lab_pin.sym} 1440 -80 0 0 {name=l108 lab=qb}
C {lab_pin.sym} 1560 -100 0 0 {name=l109 lab=q}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1500 50 0 0 {name=XU2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1440 30 0 0 {name=l110 lab=s}
C {lab_pin.sym} 1440 70 0 0 {name=l111 lab=q}
C {lab_pin.sym} 1560 50 0 0 {name=l112 lab=qb}
T {XI1/XI2: kit inverters, equal fixed loads on x1/x2. XU1/XU2: NOR SR latch; s (x1 fell) sets q, r clears it; both low in reset: q held} 1260 -220 0 0 0.15 0.15 {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -700 -540 0 0 {name=p4 lab=inn}
C {ipin.sym} -700 -520 0 0 {name=p5 lab=clk}
C {opin.sym} -700 -500 0 0 {name=p6 lab=q}
T {Offset trim o[4:0] (code 16 = none): bit i steers 2^i units u out of the fold diode a1 when set, out of a2 when clear; one fixed unit on a2. MM1/MM2 copy that onto op/on, so I(op) - I(on) falls by 2(c - 16)u and the code adds (c - 16) x 0.47 mV to inp - inn at tt (0.55 slow, 0.41 fast: the units come from the preamp's bias, so the step follows its Id/gm).} -600 -610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 300 0 0 {name=MTB1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 300 0 0 {name=l113 lab=pb}
C {lab_pin.sym} -480 300 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} -480 270 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} -480 330 0 0 {name=l116 lab=nt}
T {MTB1 w=1u l=4u: 1/8 of MB1's 5 uA (0.63 uA) feeds the trim diode; 4 um2 for match} -460 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 450 0 0 {name=MTB2 l=4u w=1u ng=1 m=21 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 450 0 0 {name=l117 lab=nt}
C {lab_pin.sym} -480 450 0 0 {name=l118 lab=vss}
C {lab_pin.sym} -480 420 0 0 {name=l119 lab=nt}
C {lab_pin.sym} -480 480 0 0 {name=l120 lab=vss}
T {MTB2 m=21: trim diode of 21 units, so one unit u = 0.03 uA and one code (2u moved between the fold diodes) is 0.47 mV at the input at tt and 0.55 mV at slow, where 3 sigma of a half-step residual stays within 0.5 mV; 16 units gave 0.69 mV} -460 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 450 0 0 {name=MUH l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 450 0 0 {name=l121 lab=nt}
C {lab_pin.sym} -280 450 0 0 {name=l122 lab=vss}
C {lab_pin.sym} -280 420 0 0 {name=l123 lab=a2}
C {lab_pin.sym} -280 480 0 0 {name=l124 lab=vss}
T {MUH m=1: the fixed unit on a2 that makes code 16 zero} -260 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 450 0 0 {name=MU0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 450 0 0 {name=l125 lab=nt}
C {lab_pin.sym} -80 450 0 0 {name=l126 lab=vss}
C {lab_pin.sym} -80 420 0 0 {name=l127 lab=k0}
C {lab_pin.sym} -80 480 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 450 0 0 {name=MU1 l=4u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 450 0 0 {name=l129 lab=nt}
C {lab_pin.sym} 120 450 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 120 420 0 0 {name=l131 lab=k1}
C {lab_pin.sym} 120 480 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=MU2 l=4u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l133 lab=nt}
C {lab_pin.sym} 320 450 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 320 420 0 0 {name=l135 lab=k2}
C {lab_pin.sym} 320 480 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=MU3 l=4u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l137 lab=nt}
C {lab_pin.sym} 520 450 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 520 420 0 0 {name=l139 lab=k3}
C {lab_pin.sym} 520 480 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 450 0 0 {name=MU4 l=4u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 450 0 0 {name=l141 lab=nt}
C {lab_pin.sym} 720 450 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 720 420 0 0 {name=l143 lab=k4}
C {lab_pin.sym} 720 480 0 0 {name=l144 lab=vss}
T {MU0, MU1, MU2, MU3, MU4 (m = 1, 2, 4, 8, 16): binary units copied from MTB2, so the code is monotonic by construction (a unit's 4 um2 keeps its current within a few %)} -120 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 600 0 0 {name=MSS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 600 0 0 {name=l145 lab=o0}
C {lab_pin.sym} -80 600 0 0 {name=l146 lab=vss}
C {lab_pin.sym} -80 570 0 0 {name=l147 lab=a1}
C {lab_pin.sym} -80 630 0 0 {name=l148 lab=k0}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 700 0 0 {name=MSC0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 700 0 0 {name=l149 lab=ob0}
C {lab_pin.sym} -80 700 0 0 {name=l150 lab=vss}
C {lab_pin.sym} -80 670 0 0 {name=l151 lab=a2}
C {lab_pin.sym} -80 730 0 0 {name=l152 lab=k0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -100 800 0 0 {name=XT0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -140 800 0 0 {name=l153 lab=o0}
C {lab_pin.sym} -60 800 0 0 {name=l154 lab=ob0}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=MSS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 600 0 0 {name=l155 lab=o1}
C {lab_pin.sym} 120 600 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 120 570 0 0 {name=l157 lab=a1}
C {lab_pin.sym} 120 630 0 0 {name=l158 lab=k1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=MSC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 700 0 0 {name=l159 lab=ob1}
C {lab_pin.sym} 120 700 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 120 670 0 0 {name=l161 lab=a2}
C {lab_pin.sym} 120 730 0 0 {name=l162 lab=k1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 800 0 0 {name=XT1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 800 0 0 {name=l163 lab=o1}
C {lab_pin.sym} 140 800 0 0 {name=l164 lab=ob1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MSS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l165 lab=o2}
C {lab_pin.sym} 320 600 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 320 570 0 0 {name=l167 lab=a1}
C {lab_pin.sym} 320 630 0 0 {name=l168 lab=k2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MSC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 700 0 0 {name=l169 lab=ob2}
C {lab_pin.sym} 320 700 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 320 670 0 0 {name=l171 lab=a2}
C {lab_pin.sym} 320 730 0 0 {name=l172 lab=k2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 800 0 0 {name=XT2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 800 0 0 {name=l173 lab=o2}
C {lab_pin.sym} 340 800 0 0 {name=l174 lab=ob2}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MSS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l175 lab=o3}
C {lab_pin.sym} 520 600 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 520 570 0 0 {name=l177 lab=a1}
C {lab_pin.sym} 520 630 0 0 {name=l178 lab=k3}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=MSC3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 700 0 0 {name=l179 lab=ob3}
C {lab_pin.sym} 520 700 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 520 670 0 0 {name=l181 lab=a2}
C {lab_pin.sym} 520 730 0 0 {name=l182 lab=k3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 800 0 0 {name=XT3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 800 0 0 {name=l183 lab=o3}
C {lab_pin.sym} 540 800 0 0 {name=l184 lab=ob3}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MSS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 600 0 0 {name=l185 lab=o4}
C {lab_pin.sym} 720 600 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 720 570 0 0 {name=l187 lab=a1}
C {lab_pin.sym} 720 630 0 0 {name=l188 lab=k4}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=MSC4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 700 0 0 {name=l189 lab=ob4}
C {lab_pin.sym} 720 700 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 720 670 0 0 {name=l191 lab=a2}
C {lab_pin.sym} 720 730 0 0 {name=l192 lab=k4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 800 0 0 {name=XT4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 660 800 0 0 {name=l193 lab=o4}
C {lab_pin.sym} 740 800 0 0 {name=l194 lab=ob4}
T {MSS0, MSS1, MSS2, MSS3, MSS4 (set) and MSC0, MSC1, MSC2, MSC3, MSC4 (clear): minimum steering switches, in triode at the 0.4 V fold diodes (0.03-0.4 uA through them). The units sink from a1/a2, not from op/on: there the latch's kick pulled op below the switches' cascode level and their nodes' recharge left 2 mV of memory (comparator stuck). XT0, XT1, XT2, XT3, XT4: kit inverters make the clear-bit gates} -120 850 0 0 0.15 0.15 {}
C {ipin.sym} -700 -480 0 0 {name=p7 lab=o4}
C {ipin.sym} -700 -460 0 0 {name=p8 lab=o3}
C {ipin.sym} -700 -440 0 0 {name=p9 lab=o2}
C {ipin.sym} -700 -420 0 0 {name=p10 lab=o1}
C {ipin.sym} -700 -400 0 0 {name=p11 lab=o0}
