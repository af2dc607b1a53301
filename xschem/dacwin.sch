v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dacwin: win = ref and not(ramp crossed): n1 discharged by a 1:1 copy of ib (50 uA) into a cmim,} -400 -620 0 0 0.3 0.3 {}
T {Tw = C dV / I + gate delays = 1.11 ns at tt (1.22 slow, 0.98 fast); the bias current and a cmim set it, not gate delays alone.} -400 -590 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ref}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ib}
C {opin.sym} -400 -320 0 0 {name=p5 lab=win}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
T {M1: w=2u l=0.5u m=2, ib diode, 50 uA} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=vss}
T {M2: w=2u l=0.5u m=2, starving source, a copy of ib: sets the ramp of n1} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=ref}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=s1}
T {M3: w=1u l=0.13u, starved pull-down switch} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=ref}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l16 lab=n1}
T {M4: w=2u l=0.13u, fast reset of n1 while ref low} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=7.1u l=7.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=vss}
T {C1: 7.1ux7.1u, timing cap: Tw = C dV / I, cmim for a stable C; 7.1u for Tw = 1.1 ns: the UP of Phi = +2 outlasts it by about 0.2 ns, so the pump node closes within about 50 mV of its start, and UP ending inside it lifts the node about 70 mV (DR26, DR39)} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1460 0 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 1540 0 0 0 {name=l20 lab=n2}
T {x1: inv_1, threshold of the ramp} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1760 0 0 0 {name=l21 lab=ref}
C {lab_pin.sym} 1840 0 0 0 {name=l22 lab=refb}
T {x2: inv_1, ref complement} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2100 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2040 -20 0 0 {name=l23 lab=refb}
C {lab_pin.sym} 2040 20 0 0 {name=l24 lab=n2}
C {lab_pin.sym} 2160 0 0 0 {name=l25 lab=w0}
T {x3: nor2_1, w0 = ref and not n2} 2140 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 300 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 300 0 0 {name=l26 lab=w0}
C {lab_pin.sym} 40 300 0 0 {name=l27 lab=w1}
T {x4: inv_2, buffer, taper 8} 40 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 300 300 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 300 0 0 {name=l28 lab=w1}
C {lab_pin.sym} 340 300 0 0 {name=l29 lab=win}
T {x5: inv_16, drives 63 dac units (~0.3 pF): edges ~40 ps} 340 230 0 0 0.2 0.2 {}
