v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ckp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ckn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=mip}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=min}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=p}
C {opin.sym} -400 -260 0 0 {name=p8 lab=op}
C {opin.sym} -400 -240 0 0 {name=p9 lab=on}
C {opin.sym} -400 -220 0 0 {name=p10 lab=mop}
C {opin.sym} -400 -200 0 0 {name=p11 lab=mon}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=ibias}
T {2/3 cell, three CML flip-flops on ck rising: o+ = NOR(o,sw); mo+ = NOR(o,sw,not mi); sw+ = mo AND p. Each master takes its logic as parallel single-ended inputs against vref (mid-swing), so CML and full CMOS levels both work; min carries not mi, mip is not used} -400 -500 0 0 0.25 0.25 {}
T {One unit: 100 uA a latch, six latches (0.6 mA); a stage is one or more units in parallel (the divider level). Clock AC-coupled onto vbk; every latch has its own tail source} -400 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mb l=0.26u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 330 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {Mb: w=4.5u l=0.26u, diode for the reference; the divider joins ib_s1..3 over four units: 37.5 uA, tails 2.67x} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 260 300 0 0 {name=Rrf1 w=0.5u l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 270 0 0 {name=l5 lab=op}
C {lab_pin.sym} 260 330 0 0 {name=l6 lab=vref}
T {Rrf1: rhigh w=0.5u l=20e-6, 65 kOhm: vref = the common mode of the o pair, mid-swing at every corner; the single-ended logic inputs compare against it} 300 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 520 300 0 0 {name=Rrf2 w=0.5u l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 270 0 0 {name=l7 lab=on}
C {lab_pin.sym} 520 330 0 0 {name=l8 lab=vref}
T {Rrf2: rhigh w=0.5u l=20e-6} 560 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 0 {name=Mk1 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 800 330 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 760 300 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 800 300 0 0 {name=l12 lab=vss}
T {Mk1: w=2u l=0.26u, clock bias branch, ~17 uA (same density as the reference diode)} 820 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=Mk0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1060 330 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1020 300 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 1060 300 0 0 {name=l16 lab=vdd}
T {Mk0: w=1u l=0.5u, PMOS diode, turns the branch round} 1080 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=Mk3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1320 330 0 0 {name=l18 lab=vbk}
C {lab_pin.sym} 1280 300 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 1320 300 0 0 {name=l20 lab=vdd}
T {Mk3: w=1u l=0.5u, 1:1 into the clock-bias stack} 1340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 300 0 0 {name=Mk2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 270 0 0 {name=l21 lab=vbk}
C {lab_pin.sym} 1580 330 0 0 {name=l22 lab=ks}
C {lab_pin.sym} 1540 300 0 0 {name=l23 lab=vbk}
C {lab_pin.sym} 1580 300 0 0 {name=l24 lab=vss}
T {Mk2: w=0.5u l=0.13u, replica of a clock device at the same density: vbk = its Vgs + the drop on Rks} 1600 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 300 0 0 {name=Rks w=0.5u l=35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 270 0 0 {name=l25 lab=ks}
C {lab_pin.sym} 1820 330 0 0 {name=l26 lab=vss}
T {Rks: rppd w=0.5u l=35e-6, ~9 kOhm, ~0.15 V: the tails keep that much Vds (out of triode)} 1860 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=Cckp model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l27 lab=ckp}
C {lab_pin.sym} 0 550 0 0 {name=l28 lab=kp}
T {Cckp: w=6u l=6u, coupling cap (~54 fF in div23_cml, ~14 fF in the retimer), ~4x the clock gates it drives: ~80 % of the clock reaches them} 40 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 520 0 0 {name=Cckn model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 260 490 0 0 {name=l29 lab=ckn}
C {lab_pin.sym} 260 550 0 0 {name=l30 lab=kn}
T {Cckn: w=6u l=6u} 300 460 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 520 520 0 0 {name=Rkp w=0.5u l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 490 0 0 {name=l31 lab=vbk}
C {lab_pin.sym} 520 550 0 0 {name=l32 lab=kp}
T {Rkp: rhigh w=0.5u l=20e-6, 64 kOhm: high-pass far below the slowest clock} 560 460 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 780 520 0 0 {name=Rkn w=0.5u l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 490 0 0 {name=l33 lab=vbk}
C {lab_pin.sym} 780 550 0 0 {name=l34 lab=kn}
T {Rkn: rhigh w=0.5u l=20e-6} 820 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=Mpp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 550 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 1020 520 0 0 {name=l37 lab=p}
C {lab_pin.sym} 1060 520 0 0 {name=l38 lab=vdd}
T {Mpp: w=0.6u l=0.13u, p inverter (pb = not p for the sw master)} 1080 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 520 0 0 {name=Mpn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l39 lab=pb}
C {lab_pin.sym} 1320 550 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1280 520 0 0 {name=l41 lab=p}
C {lab_pin.sym} 1320 520 0 0 {name=l42 lab=vss}
T {Mpn: w=0.3u l=0.13u, p inverter} 1340 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=MA1t l=0.26u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 490 0 0 {name=l43 lab=A1_t}
C {lab_pin.sym} 1580 550 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1540 520 0 0 {name=l45 lab=ibias}
C {lab_pin.sym} 1580 520 0 0 {name=l46 lab=vss}
T {MA1t: w=12u l=0.26u, tail, 100 uA a latch (2.67x the unit diode), ~0.15 V of Vds} 1600 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 520 0 0 {name=MA1c1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 490 0 0 {name=l47 lab=A1_a}
C {lab_pin.sym} 1840 550 0 0 {name=l48 lab=A1_t}
C {lab_pin.sym} 1800 520 0 0 {name=l49 lab=kn}
C {lab_pin.sym} 1840 520 0 0 {name=l50 lab=vss}
T {MA1c1: w=1.5u l=0.13u, clock pair: 1.5u steers 100 uA with the ~0.2 V coupled clock} 1860 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MA1c2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l51 lab=A1_b}
C {lab_pin.sym} 20 770 0 0 {name=l52 lab=A1_t}
C {lab_pin.sym} -20 740 0 0 {name=l53 lab=kp}
C {lab_pin.sym} 20 740 0 0 {name=l54 lab=vss}
T {MA1c2: w=1.5u l=0.13u} 40 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 740 0 0 {name=MA1i1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 710 0 0 {name=l55 lab=a1nor}
C {lab_pin.sym} 280 770 0 0 {name=l56 lab=A1_a}
C {lab_pin.sym} 240 740 0 0 {name=l57 lab=op}
C {lab_pin.sym} 280 740 0 0 {name=l58 lab=vss}
T {MA1i1: w=1.5u l=0.13u, inputs 1.5u: gm for a gain > 2 at 0.4 V swing, small load on the driver} 300 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 740 0 0 {name=MA1i2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 710 0 0 {name=l59 lab=a1nor}
C {lab_pin.sym} 540 770 0 0 {name=l60 lab=A1_a}
C {lab_pin.sym} 500 740 0 0 {name=l61 lab=swp}
C {lab_pin.sym} 540 740 0 0 {name=l62 lab=vss}
T {MA1i2: w=1.5u l=0.13u, inputs 1.5u: gm for a gain > 2 at 0.4 V swing, small load on the driver} 560 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 740 0 0 {name=MA1r l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 710 0 0 {name=l63 lab=a1or}
C {lab_pin.sym} 800 770 0 0 {name=l64 lab=A1_a}
C {lab_pin.sym} 760 740 0 0 {name=l65 lab=vref}
C {lab_pin.sym} 800 740 0 0 {name=l66 lab=vss}
T {MA1r: w=3u l=0.13u, reference device, 2x an input: all inputs low (the asserting case) wins by a wide margin, one input high still wins 40:1} 820 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 740 0 0 {name=MA1h1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 710 0 0 {name=l67 lab=a1nor}
C {lab_pin.sym} 1060 770 0 0 {name=l68 lab=A1_b}
C {lab_pin.sym} 1020 740 0 0 {name=l69 lab=a1or}
C {lab_pin.sym} 1060 740 0 0 {name=l70 lab=vss}
T {MA1h1: w=2u l=0.13u, hold pair 2u: loop gain > 1 with margin at slow} 1080 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 740 0 0 {name=MA1h2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 710 0 0 {name=l71 lab=a1or}
C {lab_pin.sym} 1320 770 0 0 {name=l72 lab=A1_b}
C {lab_pin.sym} 1280 740 0 0 {name=l73 lab=a1nor}
C {lab_pin.sym} 1320 740 0 0 {name=l74 lab=vss}
T {MA1h2: w=2u l=0.13u} 1340 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 740 0 0 {name=RA1p w=0.5u l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 710 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1560 770 0 0 {name=l76 lab=a1or}
T {RA1p: rppd w=0.5u l=10e-6, rppd 5.2 kOhm: 100 uA x RL = 0.52 V full swing (0.3-0.45 V reached at 4 GHz); the high level sets vref} 1600 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 740 0 0 {name=RA1n w=0.5u l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 710 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1820 770 0 0 {name=l78 lab=a1nor}
T {RA1n: rppd w=0.5u l=10e-6} 1860 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MA2t l=0.26u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l79 lab=A2_t}
C {lab_pin.sym} 20 990 0 0 {name=l80 lab=vss}
C {lab_pin.sym} -20 960 0 0 {name=l81 lab=ibias}
C {lab_pin.sym} 20 960 0 0 {name=l82 lab=vss}
T {MA2t: w=12u l=0.26u} 40 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=MA2c1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 930 0 0 {name=l83 lab=A2_a}
C {lab_pin.sym} 280 990 0 0 {name=l84 lab=A2_t}
C {lab_pin.sym} 240 960 0 0 {name=l85 lab=kp}
C {lab_pin.sym} 280 960 0 0 {name=l86 lab=vss}
T {MA2c1: w=1.5u l=0.13u} 300 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=MA2c2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l87 lab=A2_b}
C {lab_pin.sym} 540 990 0 0 {name=l88 lab=A2_t}
C {lab_pin.sym} 500 960 0 0 {name=l89 lab=kn}
C {lab_pin.sym} 540 960 0 0 {name=l90 lab=vss}
T {MA2c2: w=1.5u l=0.13u} 560 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 960 0 0 {name=MA2i1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l91 lab=on}
C {lab_pin.sym} 800 990 0 0 {name=l92 lab=A2_a}
C {lab_pin.sym} 760 960 0 0 {name=l93 lab=a1nor}
C {lab_pin.sym} 800 960 0 0 {name=l94 lab=vss}
T {MA2i1: w=1.5u l=0.13u} 820 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 960 0 0 {name=MA2i2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 0 {name=l95 lab=op}
C {lab_pin.sym} 1060 990 0 0 {name=l96 lab=A2_a}
C {lab_pin.sym} 1020 960 0 0 {name=l97 lab=a1or}
C {lab_pin.sym} 1060 960 0 0 {name=l98 lab=vss}
T {MA2i2: w=1.5u l=0.13u} 1080 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 960 0 0 {name=MA2h1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 930 0 0 {name=l99 lab=on}
C {lab_pin.sym} 1320 990 0 0 {name=l100 lab=A2_b}
C {lab_pin.sym} 1280 960 0 0 {name=l101 lab=op}
C {lab_pin.sym} 1320 960 0 0 {name=l102 lab=vss}
T {MA2h1: w=2u l=0.13u} 1340 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 960 0 0 {name=MA2h2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 930 0 0 {name=l103 lab=op}
C {lab_pin.sym} 1580 990 0 0 {name=l104 lab=A2_b}
C {lab_pin.sym} 1540 960 0 0 {name=l105 lab=on}
C {lab_pin.sym} 1580 960 0 0 {name=l106 lab=vss}
T {MA2h2: w=2u l=0.13u} 1600 900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 960 0 0 {name=RA2p w=0.5u l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 930 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1820 990 0 0 {name=l108 lab=op}
T {RA2p: rppd w=0.5u l=10e-6} 1860 900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1180 0 0 {name=RA2n w=0.5u l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1150 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 0 1210 0 0 {name=l110 lab=on}
T {RA2n: rppd w=0.5u l=10e-6} 40 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1180 0 0 {name=MB1t l=0.26u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1150 0 0 {name=l111 lab=B1_t}
C {lab_pin.sym} 280 1210 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 240 1180 0 0 {name=l113 lab=ibias}
C {lab_pin.sym} 280 1180 0 0 {name=l114 lab=vss}
T {MB1t: w=12u l=0.26u} 300 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1180 0 0 {name=MB1c1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1150 0 0 {name=l115 lab=B1_a}
C {lab_pin.sym} 540 1210 0 0 {name=l116 lab=B1_t}
C {lab_pin.sym} 500 1180 0 0 {name=l117 lab=kn}
C {lab_pin.sym} 540 1180 0 0 {name=l118 lab=vss}
T {MB1c1: w=1.5u l=0.13u} 560 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1180 0 0 {name=MB1c2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1150 0 0 {name=l119 lab=B1_b}
C {lab_pin.sym} 800 1210 0 0 {name=l120 lab=B1_t}
C {lab_pin.sym} 760 1180 0 0 {name=l121 lab=kp}
C {lab_pin.sym} 800 1180 0 0 {name=l122 lab=vss}
T {MB1c2: w=1.5u l=0.13u} 820 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1180 0 0 {name=MB1i1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1150 0 0 {name=l123 lab=b1nor}
C {lab_pin.sym} 1060 1210 0 0 {name=l124 lab=B1_a}
C {lab_pin.sym} 1020 1180 0 0 {name=l125 lab=op}
C {lab_pin.sym} 1060 1180 0 0 {name=l126 lab=vss}
T {MB1i1: w=1.5u l=0.13u} 1080 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1180 0 0 {name=MB1i2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1150 0 0 {name=l127 lab=b1nor}
C {lab_pin.sym} 1320 1210 0 0 {name=l128 lab=B1_a}
C {lab_pin.sym} 1280 1180 0 0 {name=l129 lab=swp}
C {lab_pin.sym} 1320 1180 0 0 {name=l130 lab=vss}
T {MB1i2: w=1.5u l=0.13u} 1340 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1180 0 0 {name=MB1i3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1150 0 0 {name=l131 lab=b1nor}
C {lab_pin.sym} 1580 1210 0 0 {name=l132 lab=B1_a}
C {lab_pin.sym} 1540 1180 0 0 {name=l133 lab=min}
C {lab_pin.sym} 1580 1180 0 0 {name=l134 lab=vss}
T {MB1i3: w=1.5u l=0.13u} 1600 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1180 0 0 {name=MB1r l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1150 0 0 {name=l135 lab=b1or}
C {lab_pin.sym} 1840 1210 0 0 {name=l136 lab=B1_a}
C {lab_pin.sym} 1800 1180 0 0 {name=l137 lab=vref}
C {lab_pin.sym} 1840 1180 0 0 {name=l138 lab=vss}
T {MB1r: w=3u l=0.13u} 1860 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MB1h1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l139 lab=b1nor}
C {lab_pin.sym} 20 1430 0 0 {name=l140 lab=B1_b}
C {lab_pin.sym} -20 1400 0 0 {name=l141 lab=b1or}
C {lab_pin.sym} 20 1400 0 0 {name=l142 lab=vss}
T {MB1h1: w=2u l=0.13u} 40 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=MB1h2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l143 lab=b1or}
C {lab_pin.sym} 280 1430 0 0 {name=l144 lab=B1_b}
C {lab_pin.sym} 240 1400 0 0 {name=l145 lab=b1nor}
C {lab_pin.sym} 280 1400 0 0 {name=l146 lab=vss}
T {MB1h2: w=2u l=0.13u} 300 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 1400 0 0 {name=RB1p w=0.5u l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1370 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 520 1430 0 0 {name=l148 lab=b1or}
T {RB1p: rppd w=0.5u l=10e-6} 560 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 1400 0 0 {name=RB1n w=0.5u l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1370 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 780 1430 0 0 {name=l150 lab=b1nor}
T {RB1n: rppd w=0.5u l=10e-6} 820 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MB2t l=0.26u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l151 lab=B2_t}
C {lab_pin.sym} 1060 1430 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l153 lab=ibias}
C {lab_pin.sym} 1060 1400 0 0 {name=l154 lab=vss}
T {MB2t: w=12u l=0.26u} 1080 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MB2c1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l155 lab=B2_a}
C {lab_pin.sym} 1320 1430 0 0 {name=l156 lab=B2_t}
C {lab_pin.sym} 1280 1400 0 0 {name=l157 lab=kp}
C {lab_pin.sym} 1320 1400 0 0 {name=l158 lab=vss}
T {MB2c1: w=1.5u l=0.13u} 1340 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=MB2c2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 0 {name=l159 lab=B2_b}
C {lab_pin.sym} 1580 1430 0 0 {name=l160 lab=B2_t}
C {lab_pin.sym} 1540 1400 0 0 {name=l161 lab=kn}
C {lab_pin.sym} 1580 1400 0 0 {name=l162 lab=vss}
T {MB2c2: w=1.5u l=0.13u} 1600 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1400 0 0 {name=MB2i1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 0 {name=l163 lab=mon}
C {lab_pin.sym} 1840 1430 0 0 {name=l164 lab=B2_a}
C {lab_pin.sym} 1800 1400 0 0 {name=l165 lab=b1nor}
C {lab_pin.sym} 1840 1400 0 0 {name=l166 lab=vss}
T {MB2i1: w=1.5u l=0.13u} 1860 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=MB2i2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l167 lab=mop}
C {lab_pin.sym} 20 1650 0 0 {name=l168 lab=B2_a}
C {lab_pin.sym} -20 1620 0 0 {name=l169 lab=b1or}
C {lab_pin.sym} 20 1620 0 0 {name=l170 lab=vss}
T {MB2i2: w=1.5u l=0.13u} 40 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1620 0 0 {name=MB2h1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1590 0 0 {name=l171 lab=mon}
C {lab_pin.sym} 280 1650 0 0 {name=l172 lab=B2_b}
C {lab_pin.sym} 240 1620 0 0 {name=l173 lab=mop}
C {lab_pin.sym} 280 1620 0 0 {name=l174 lab=vss}
T {MB2h1: w=2u l=0.13u} 300 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1620 0 0 {name=MB2h2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1590 0 0 {name=l175 lab=mop}
C {lab_pin.sym} 540 1650 0 0 {name=l176 lab=B2_b}
C {lab_pin.sym} 500 1620 0 0 {name=l177 lab=mon}
C {lab_pin.sym} 540 1620 0 0 {name=l178 lab=vss}
T {MB2h2: w=2u l=0.13u} 560 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 1620 0 0 {name=RB2p w=0.5u l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1590 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 780 1650 0 0 {name=l180 lab=mop}
T {RB2p: rppd w=0.5u l=10e-6} 820 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 1620 0 0 {name=RB2n w=0.5u l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1590 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1040 1650 0 0 {name=l182 lab=mon}
T {RB2n: rppd w=0.5u l=10e-6} 1080 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1620 0 0 {name=MC1t l=0.26u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1590 0 0 {name=l183 lab=C1_t}
C {lab_pin.sym} 1320 1650 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 1280 1620 0 0 {name=l185 lab=ibias}
C {lab_pin.sym} 1320 1620 0 0 {name=l186 lab=vss}
T {MC1t: w=12u l=0.26u} 1340 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1620 0 0 {name=MC1c1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1590 0 0 {name=l187 lab=C1_a}
C {lab_pin.sym} 1580 1650 0 0 {name=l188 lab=C1_t}
C {lab_pin.sym} 1540 1620 0 0 {name=l189 lab=kn}
C {lab_pin.sym} 1580 1620 0 0 {name=l190 lab=vss}
T {MC1c1: w=1.5u l=0.13u} 1600 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1620 0 0 {name=MC1c2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1590 0 0 {name=l191 lab=C1_b}
C {lab_pin.sym} 1840 1650 0 0 {name=l192 lab=C1_t}
C {lab_pin.sym} 1800 1620 0 0 {name=l193 lab=kp}
C {lab_pin.sym} 1840 1620 0 0 {name=l194 lab=vss}
T {MC1c2: w=1.5u l=0.13u} 1860 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1840 0 0 {name=MC1i1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1810 0 0 {name=l195 lab=c1nor}
C {lab_pin.sym} 20 1870 0 0 {name=l196 lab=C1_a}
C {lab_pin.sym} -20 1840 0 0 {name=l197 lab=mon}
C {lab_pin.sym} 20 1840 0 0 {name=l198 lab=vss}
T {MC1i1: w=1.5u l=0.13u} 40 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1840 0 0 {name=MC1i2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1810 0 0 {name=l199 lab=c1nor}
C {lab_pin.sym} 280 1870 0 0 {name=l200 lab=C1_a}
C {lab_pin.sym} 240 1840 0 0 {name=l201 lab=pb}
C {lab_pin.sym} 280 1840 0 0 {name=l202 lab=vss}
T {MC1i2: w=1.5u l=0.13u} 300 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1840 0 0 {name=MC1r l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1810 0 0 {name=l203 lab=c1or}
C {lab_pin.sym} 540 1870 0 0 {name=l204 lab=C1_a}
C {lab_pin.sym} 500 1840 0 0 {name=l205 lab=vref}
C {lab_pin.sym} 540 1840 0 0 {name=l206 lab=vss}
T {MC1r: w=3u l=0.13u} 560 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1840 0 0 {name=MC1h1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1810 0 0 {name=l207 lab=c1nor}
C {lab_pin.sym} 800 1870 0 0 {name=l208 lab=C1_b}
C {lab_pin.sym} 760 1840 0 0 {name=l209 lab=c1or}
C {lab_pin.sym} 800 1840 0 0 {name=l210 lab=vss}
T {MC1h1: w=2u l=0.13u} 820 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1840 0 0 {name=MC1h2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1810 0 0 {name=l211 lab=c1or}
C {lab_pin.sym} 1060 1870 0 0 {name=l212 lab=C1_b}
C {lab_pin.sym} 1020 1840 0 0 {name=l213 lab=c1nor}
C {lab_pin.sym} 1060 1840 0 0 {name=l214 lab=vss}
T {MC1h2: w=2u l=0.13u} 1080 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 1840 0 0 {name=RC1p w=0.5u l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1810 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1300 1870 0 0 {name=l216 lab=c1or}
T {RC1p: rppd w=0.5u l=10e-6} 1340 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 1840 0 0 {name=RC1n w=0.5u l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1810 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1560 1870 0 0 {name=l218 lab=c1nor}
T {RC1n: rppd w=0.5u l=10e-6} 1600 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1840 0 0 {name=MC2t l=0.26u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1810 0 0 {name=l219 lab=C2_t}
C {lab_pin.sym} 1840 1870 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 1800 1840 0 0 {name=l221 lab=ibias}
C {lab_pin.sym} 1840 1840 0 0 {name=l222 lab=vss}
T {MC2t: w=12u l=0.26u} 1860 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2060 0 0 {name=MC2c1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l223 lab=C2_a}
C {lab_pin.sym} 20 2090 0 0 {name=l224 lab=C2_t}
C {lab_pin.sym} -20 2060 0 0 {name=l225 lab=kp}
C {lab_pin.sym} 20 2060 0 0 {name=l226 lab=vss}
T {MC2c1: w=1.5u l=0.13u} 40 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2060 0 0 {name=MC2c2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2030 0 0 {name=l227 lab=C2_b}
C {lab_pin.sym} 280 2090 0 0 {name=l228 lab=C2_t}
C {lab_pin.sym} 240 2060 0 0 {name=l229 lab=kn}
C {lab_pin.sym} 280 2060 0 0 {name=l230 lab=vss}
T {MC2c2: w=1.5u l=0.13u} 300 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2060 0 0 {name=MC2i1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2030 0 0 {name=l231 lab=swn}
C {lab_pin.sym} 540 2090 0 0 {name=l232 lab=C2_a}
C {lab_pin.sym} 500 2060 0 0 {name=l233 lab=c1nor}
C {lab_pin.sym} 540 2060 0 0 {name=l234 lab=vss}
T {MC2i1: w=1.5u l=0.13u} 560 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2060 0 0 {name=MC2i2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2030 0 0 {name=l235 lab=swp}
C {lab_pin.sym} 800 2090 0 0 {name=l236 lab=C2_a}
C {lab_pin.sym} 760 2060 0 0 {name=l237 lab=c1or}
C {lab_pin.sym} 800 2060 0 0 {name=l238 lab=vss}
T {MC2i2: w=1.5u l=0.13u} 820 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2060 0 0 {name=MC2h1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2030 0 0 {name=l239 lab=swn}
C {lab_pin.sym} 1060 2090 0 0 {name=l240 lab=C2_b}
C {lab_pin.sym} 1020 2060 0 0 {name=l241 lab=swp}
C {lab_pin.sym} 1060 2060 0 0 {name=l242 lab=vss}
T {MC2h1: w=2u l=0.13u} 1080 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2060 0 0 {name=MC2h2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2030 0 0 {name=l243 lab=swp}
C {lab_pin.sym} 1320 2090 0 0 {name=l244 lab=C2_b}
C {lab_pin.sym} 1280 2060 0 0 {name=l245 lab=swn}
C {lab_pin.sym} 1320 2060 0 0 {name=l246 lab=vss}
T {MC2h2: w=2u l=0.13u} 1340 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 2060 0 0 {name=RC2p w=0.5u l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 2030 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 1560 2090 0 0 {name=l248 lab=swp}
T {RC2p: rppd w=0.5u l=10e-6} 1600 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 2060 0 0 {name=RC2n w=0.5u l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 2030 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1820 2090 0 0 {name=l250 lab=swn}
T {RC2n: rppd w=0.5u l=10e-6} 1860 2000 0 0 0.15 0.15 {}
