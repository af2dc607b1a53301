v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lf_half: one half of the split loop filter. Both halves in parallel make the full filter (R 4.7k, C1 66p, C2 3.4p).} -400 -330 0 0 0.25 0.25 {}
T {in = pump node (C2/2 and the series 2R + C1/2), vt = varactor side of the R3/C3 pole, c1 = the C1/2 top plate (the DM leak of lf ties the two halves there).} -400 -300 0 0 0.25 0.25 {}
T {R1 w=1u l=36.3u: 2R = 9.4k (rppd 257 ohm/um at w=1u + 70 ohm heads), zero 1/(2pi 2R C1/2) = 0.51 MHz = fc/4.5} 160 -200 0 0 0.2 0.2 {}
T {C1 4 x 74u x 74u: C1/2 = 33 pF at 1.5 fF/um2 (+40 aF/um edge); the integrating cap, 0.022 mm2} 160 -20 0 0 0.2 0.2 {}
T {C2 33.6u x 33.6u: C2/2 = 1.70 pF (review DR5: holds the pump-node dip to 0.13 V); pole with R near 9 MHz with C3} -380 -20 0 0 0.2 0.2 {}
T {R3 w=1u l=46.4u: 12.0k; with C3 the third pole, 33 MHz = 14 fc. 12k, not less: a bigger C3 would add to C2 and pull the 10 MHz pole down} 500 -200 0 0 0.2 0.2 {}
T {C3 16.3u x 16.3u: 0.40 pF; below the loop poles it adds to C2/2 (C2 eff 2.1 pF a half), so kept small; the varactor adds its own} 500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 140 -160 0 0 {name=R1 w=1e-6 l=36.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 -190 0 0 {name=l1 lab=in}
C {lab_pin.sym} 140 -130 0 0 {name=l2 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 140 20 0 0 {name=C1 model=cap_cmim w=74e-6 l=74e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 140 -10 0 0 {name=l3 lab=c1}
C {lab_pin.sym} 140 50 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 20 0 0 {name=C2 model=cap_cmim w=33.6e-6 l=33.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -10 0 0 {name=l5 lab=in}
C {lab_pin.sym} -100 50 0 0 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} 460 -160 0 0 {name=R3 w=1e-6 l=46.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -190 0 0 {name=l7 lab=in}
C {lab_pin.sym} 460 -130 0 0 {name=l8 lab=vt}
C {sg13g2_pr/cap_cmim.sym} 460 20 0 0 {name=C3 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -10 0 0 {name=l9 lab=vt}
C {lab_pin.sym} 460 50 0 0 {name=l10 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=vt}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=vss}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=c1}
