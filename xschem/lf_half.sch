v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter half} -400 -380 0 0 0.4 0.4 {}
T {Both halves in parallel make the full filter: in = pump node, vt = varactor side of the third pole, c1 = the C1/2 top plate for the DM leak.} -400 -320 0 0 0.25 0.25 {}
T {Sized for Kvco 200 MHz/V, N 24.6, Icp 400 uA (architecture, section 3): fc = Icp R Kvco / (2 pi N) = 2.3 MHz,} -400 -300 0 0 0.2 0.2 {}
T {R = 2 pi N fc / (Icp Kvco), C1 = 4.5 / (2 pi fc R), C2 + C3 = 1 / (2 pi 4.5 fc R), R3 C3 = 1 / (2 pi 14 fc); for a measured K, scale R by 200/K and every C by K/200.} -400 -280 0 0 0.2 0.2 {}
T {R1: 2R of the full R 4.7 kOhm, sets the zero at fc/4.5 with C1/2} 160 -200 0 0 0.2 0.2 {}
T {C1: C1/2 of the integrating 66 pF, zero at fc/4.5} 160 -20 0 0 0.2 0.2 {}
T {C2: with the varactor's tune line (about 0.7 pF a half, beyond R3) makes C2/2 of 2.0 pF for the pole at 4.5 fc; the rest of the plan's 1.7 pF stays here, the pump node's dip} -380 -20 0 0 0.2 0.2 {}
T {R3: third pole with the varactor's own tune-line capacitance as C3 (no cmim of its own: design review, DR10): 45 MHz at 0.71 pF, 32 MHz at 1.0 pF, PM 57.5 deg at Kvco 200 MHz/V} 500 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 140 -160 0 0 {name=R1 w=1e-6 l=36.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 -190 0 0 {name=l1 lab=in}
C {lab_pin.sym} 140 -130 0 0 {name=l2 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 140 20 0 0 {name=C1 model=cap_cmim w=74e-6 l=74e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 140 -10 0 0 {name=l3 lab=c1}
C {lab_pin.sym} 140 50 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 20 0 0 {name=C2 model=cap_cmim w=29.4e-6 l=29.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -10 0 0 {name=l5 lab=in}
C {lab_pin.sym} -100 50 0 0 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} 460 -160 0 0 {name=R3 w=1e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -190 0 0 {name=l7 lab=in}
C {lab_pin.sym} 460 -130 0 0 {name=l8 lab=vt}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=vt}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=vss}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=c1}
