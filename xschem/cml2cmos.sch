v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ip}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=in}
C {opin.sym} -400 -320 0 0 {name=p5 lab=o}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=ibias}
T {symmetric OTA: pair, two PMOS mirrors and an NMOS mirror give a rail-to-rail node y, two inverters square it} -400 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mb l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 330 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {Mb: w=1u l=0.5u, diode for the 50 uA reference} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 300 0 0 {name=Mt l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 270 0 0 {name=l5 lab=t}
C {lab_pin.sym} 280 330 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 240 300 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 280 300 0 0 {name=l8 lab=vss}
T {Mt: w=3u l=0.5u, tail 150 uA: y slews 0.6 V in ~40 ps into 10 fF} 300 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l9 lab=a}
C {lab_pin.sym} 540 330 0 0 {name=l10 lab=t}
C {lab_pin.sym} 500 300 0 0 {name=l11 lab=ip}
C {lab_pin.sym} 540 300 0 0 {name=l12 lab=vss}
T {M1: w=3u l=0.13u, input pair, CML in at 1.0 V common mode} 560 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l13 lab=b}
C {lab_pin.sym} 800 330 0 0 {name=l14 lab=t}
C {lab_pin.sym} 760 300 0 0 {name=l15 lab=in}
C {lab_pin.sym} 800 300 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=Mpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 330 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1020 300 0 0 {name=l19 lab=a}
C {lab_pin.sym} 1060 300 0 0 {name=l20 lab=vdd}
T {Mpa: w=2u l=0.13u, PMOS diodes, low impedance for speed} 1080 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=Mpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1320 330 0 0 {name=l22 lab=b}
C {lab_pin.sym} 1280 300 0 0 {name=l23 lab=b}
C {lab_pin.sym} 1320 300 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=Mpa2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1580 330 0 0 {name=l26 lab=y}
C {lab_pin.sym} 1540 300 0 0 {name=l27 lab=a}
C {lab_pin.sym} 1580 300 0 0 {name=l28 lab=vdd}
T {Mpa2: w=2u l=0.13u, 1:1 mirror: pulls y up when ip > in} 1600 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 300 0 0 {name=Mpb2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1840 330 0 0 {name=l30 lab=z}
C {lab_pin.sym} 1800 300 0 0 {name=l31 lab=b}
C {lab_pin.sym} 1840 300 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=Mnz l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l33 lab=z}
C {lab_pin.sym} 20 550 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l35 lab=z}
C {lab_pin.sym} 20 520 0 0 {name=l36 lab=vss}
T {Mnz: w=1u l=0.13u, NMOS mirror: pulls y down when in > ip} 40 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=Mny l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l37 lab=y}
C {lab_pin.sym} 280 550 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 240 520 0 0 {name=l39 lab=z}
C {lab_pin.sym} 280 520 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=Mi1p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 540 550 0 0 {name=l42 lab=yb}
C {lab_pin.sym} 500 520 0 0 {name=l43 lab=y}
C {lab_pin.sym} 540 520 0 0 {name=l44 lab=vdd}
T {Mi1p: w=1.5u l=0.13u, first inverter, small load on y} 560 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 520 0 0 {name=Mi1n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l45 lab=yb}
C {lab_pin.sym} 800 550 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 760 520 0 0 {name=l47 lab=y}
C {lab_pin.sym} 800 520 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=Mi2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1060 550 0 0 {name=l50 lab=o}
C {lab_pin.sym} 1020 520 0 0 {name=l51 lab=yb}
C {lab_pin.sym} 1060 520 0 0 {name=l52 lab=vdd}
T {Mi2p: w=3u l=0.13u, output inverter drives the stage-4 clock or the PFD} 1080 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 520 0 0 {name=Mi2n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l53 lab=o}
C {lab_pin.sym} 1320 550 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1280 520 0 0 {name=l55 lab=yb}
C {lab_pin.sym} 1320 520 0 0 {name=l56 lab=vss}
T {M2: w=3u l=0.13u, the pair's other side, same as M1} 560 700 0 0 0.15 0.15 {}
T {Mpb: w=2u l=0.13u, PMOS diode of the other side, same as Mpa} 1080 700 0 0 0.15 0.15 {}
T {Mpb2: w=2u l=0.13u, 1:1 mirror into the NMOS mirror, same as Mpa2} 1600 700 0 0 0.15 0.15 {}
T {Mny: w=1u l=0.13u, NMOS mirror output, 1:1 with Mnz} 40 760 0 0 0.15 0.15 {}
T {Mi1n: w=0.75u l=0.13u, first inverter NMOS, half the PMOS for a mid-rail threshold} 560 760 0 0 0.15 0.15 {}
T {Mi2n: w=1.5u l=0.13u, output inverter NMOS, half the PMOS} 1080 760 0 0 0.15 0.15 {}
