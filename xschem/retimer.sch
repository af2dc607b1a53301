v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=dp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=dn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ckp}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=ckn}
C {opin.sym} -400 -280 0 0 {name=p7 lab=op}
C {opin.sym} -400 -260 0 0 {name=p8 lab=on}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=ibias}
T {CML flip-flop on ckp rising (master open while ckp low), sampling the CML pair dp/dn differentially. Master 200 uA with half the load resistance of the slave: the same swing at half the time constant. Slave 100 uA. Clock AC-coupled onto vbk. In the divider it samples stage 2's mo pair on the VCO clock} -400 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mb l=0.26u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 330 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {Mb: diode for the 50 uA reference; the tails are 2x (slave) and 4x (master)} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 0 {name=Mk1 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 800 330 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 760 300 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 800 300 0 0 {name=l12 lab=vss}
T {Mk1: clock bias branch, ~17 uA (same density as the reference diode)} 820 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=Mk0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1060 330 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1020 300 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 1060 300 0 0 {name=l16 lab=vdd}
T {Mk0: PMOS diode, turns the branch round} 1080 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=Mk3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1320 330 0 0 {name=l18 lab=vbk}
C {lab_pin.sym} 1280 300 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 1320 300 0 0 {name=l20 lab=vdd}
T {Mk3: 1:1 into the clock-bias stack} 1340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 300 0 0 {name=Mk2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 270 0 0 {name=l21 lab=vbk}
C {lab_pin.sym} 1580 330 0 0 {name=l22 lab=ks}
C {lab_pin.sym} 1540 300 0 0 {name=l23 lab=vbk}
C {lab_pin.sym} 1580 300 0 0 {name=l24 lab=vss}
T {Mk2: replica of a clock device at the same current density (master and slave alike): vbk = its Vgs + the drop on Rks} 1600 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 300 0 0 {name=Rks w=0.5u l=35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 270 0 0 {name=l25 lab=ks}
C {lab_pin.sym} 1820 330 0 0 {name=l26 lab=vss}
T {Rks: ~9 kOhm, ~0.15 V: the tails keep that much Vds (out of triode)} 1860 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=Cckp model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l27 lab=ckp}
C {lab_pin.sym} 0 550 0 0 {name=l28 lab=kp}
T {Cckp: coupling cap ~4x the clock gates it drives (master 3u and slave 1.5u clock devices): ~80 % of the clock reaches them} 40 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 520 0 0 {name=Cckn model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 260 490 0 0 {name=l29 lab=ckn}
C {lab_pin.sym} 260 550 0 0 {name=l30 lab=kn}
T {Cckn: matches Cckp} 300 460 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 520 520 0 0 {name=Rkp w=0.5u l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 490 0 0 {name=l31 lab=vbk}
C {lab_pin.sym} 520 550 0 0 {name=l32 lab=kp}
T {Rkp: 64 kOhm: high-pass far below the slowest clock (a 2.6 kOhm lead network moved the window 20 ps earlier, to the cost of the setup side at slow, 4.1 GHz)} 560 460 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 780 520 0 0 {name=Rkn w=0.5u l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 490 0 0 {name=l33 lab=vbk}
C {lab_pin.sym} 780 550 0 0 {name=l34 lab=kn}
T {Rkn: matches Rkp} 820 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MMt l=0.26u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l35 lab=M_t}
C {lab_pin.sym} 1060 550 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1020 520 0 0 {name=l37 lab=ibias}
C {lab_pin.sym} 1060 520 0 0 {name=l38 lab=vss}
T {MMt: master tail, 200 uA (4x the reference diode): a faster master, ~0.15 V of Vds} 1080 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 520 0 0 {name=MMc1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l39 lab=M_a}
C {lab_pin.sym} 1320 550 0 0 {name=l40 lab=M_t}
C {lab_pin.sym} 1280 520 0 0 {name=l41 lab=kn}
C {lab_pin.sym} 1320 520 0 0 {name=l42 lab=vss}
T {MMc1: master clock pair: twice the slave's width for twice its current, the replica's density} 1340 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=MMc2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 490 0 0 {name=l43 lab=M_b}
C {lab_pin.sym} 1580 550 0 0 {name=l44 lab=M_t}
C {lab_pin.sym} 1540 520 0 0 {name=l45 lab=kp}
C {lab_pin.sym} 1580 520 0 0 {name=l46 lab=vss}
T {MMc2: matches MMc1} 1600 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 520 0 0 {name=MMi1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 490 0 0 {name=l47 lab=mn}
C {lab_pin.sym} 1840 550 0 0 {name=l48 lab=M_a}
C {lab_pin.sym} 1800 520 0 0 {name=l49 lab=dp}
C {lab_pin.sym} 1840 520 0 0 {name=l50 lab=vss}
T {MMi1: differential input pair: steers 200 uA fully on stage 2's 0.5 V swing, a small load on stage 2's mo (which is also stage 1's modulus input: twice this width made stage 1 miss p0 at slow); no resistor before it (an RC there slowed the edge the master sees and shrank the window to 62 ps at slow)} 1860 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MMi2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l51 lab=mp}
C {lab_pin.sym} 20 770 0 0 {name=l52 lab=M_a}
C {lab_pin.sym} -20 740 0 0 {name=l53 lab=dn}
C {lab_pin.sym} 20 740 0 0 {name=l54 lab=vss}
T {MMi2: matches MMi1 (the pair's other side: a differential decision at the pair's own crossing)} 40 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 740 0 0 {name=MMh1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 710 0 0 {name=l55 lab=mn}
C {lab_pin.sym} 280 770 0 0 {name=l56 lab=M_b}
C {lab_pin.sym} 240 740 0 0 {name=l57 lab=mp}
C {lab_pin.sym} 280 740 0 0 {name=l58 lab=vss}
T {MMh1: master hold pair, loop gain > 1 at slow at the master's current} 300 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 740 0 0 {name=MMh2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 710 0 0 {name=l59 lab=mp}
C {lab_pin.sym} 540 770 0 0 {name=l60 lab=M_b}
C {lab_pin.sym} 500 740 0 0 {name=l61 lab=mn}
C {lab_pin.sym} 540 740 0 0 {name=l62 lab=vss}
T {MMh2: matches MMh1} 560 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 740 0 0 {name=RMp w=0.5u l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 710 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 780 770 0 0 {name=l64 lab=mp}
T {RMp: ~2.6 kOhm: 200 uA gives the slave's 0.52 V swing at half its RC (the master's speed)} 820 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 740 0 0 {name=RMn w=0.5u l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 710 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1040 770 0 0 {name=l66 lab=mn}
T {RMn: matches RMp} 1080 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 740 0 0 {name=MSt l=0.26u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 710 0 0 {name=l67 lab=S_t}
C {lab_pin.sym} 1320 770 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1280 740 0 0 {name=l69 lab=ibias}
C {lab_pin.sym} 1320 740 0 0 {name=l70 lab=vss}
T {MSt: slave tail, 100 uA (2x the reference diode), ~0.15 V of Vds} 1340 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 740 0 0 {name=MSc1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 710 0 0 {name=l71 lab=S_a}
C {lab_pin.sym} 1580 770 0 0 {name=l72 lab=S_t}
C {lab_pin.sym} 1540 740 0 0 {name=l73 lab=kp}
C {lab_pin.sym} 1580 740 0 0 {name=l74 lab=vss}
T {MSc1: slave clock pair, steers 100 uA with the ~0.2 V coupled clock} 1600 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 740 0 0 {name=MSc2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 710 0 0 {name=l75 lab=S_b}
C {lab_pin.sym} 1840 770 0 0 {name=l76 lab=S_t}
C {lab_pin.sym} 1800 740 0 0 {name=l77 lab=kn}
C {lab_pin.sym} 1840 740 0 0 {name=l78 lab=vss}
T {MSc2: matches MSc1} 1860 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MSi1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l79 lab=on}
C {lab_pin.sym} 20 990 0 0 {name=l80 lab=S_a}
C {lab_pin.sym} -20 960 0 0 {name=l81 lab=mp}
C {lab_pin.sym} 20 960 0 0 {name=l82 lab=vss}
T {MSi1: slave input pair, gain > 2 at the master's swing, a light load on the master} 40 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=MSi2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 930 0 0 {name=l83 lab=op}
C {lab_pin.sym} 280 990 0 0 {name=l84 lab=S_a}
C {lab_pin.sym} 240 960 0 0 {name=l85 lab=mn}
C {lab_pin.sym} 280 960 0 0 {name=l86 lab=vss}
T {MSi2: matches MSi1} 300 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=MSh1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l87 lab=on}
C {lab_pin.sym} 540 990 0 0 {name=l88 lab=S_b}
C {lab_pin.sym} 500 960 0 0 {name=l89 lab=op}
C {lab_pin.sym} 540 960 0 0 {name=l90 lab=vss}
T {MSh1: slave hold pair, loop gain > 1 with margin at slow} 560 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 960 0 0 {name=MSh2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l91 lab=op}
C {lab_pin.sym} 800 990 0 0 {name=l92 lab=S_b}
C {lab_pin.sym} 760 960 0 0 {name=l93 lab=on}
C {lab_pin.sym} 800 960 0 0 {name=l94 lab=vss}
T {MSh2: matches MSh1} 820 900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 960 0 0 {name=RSp w=0.5u l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 930 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1040 990 0 0 {name=l96 lab=op}
T {RSp: ~5.2 kOhm: 100 uA gives 0.52 V full swing into cml2cmos} 1080 900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 960 0 0 {name=RSn w=0.5u l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 930 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1300 990 0 0 {name=l98 lab=on}
T {RSn: matches RSp} 1340 900 0 0 0.15 0.15 {}
