v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: two kit sg13g2_dfrbp_1 (D high, clocked by ref and div), NAND reset through four inv_1 (~130 ps at tt):} -400 -620 0 0 0.3 0.3 {}
T {the kit flip-flops need a delay in their reset. upb and dn drive the pump switches, up and dnb its dummies.} -400 -590 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=div}
C {opin.sym} -400 -320 0 0 {name=p5 lab=up}
C {opin.sym} -400 -300 0 0 {name=p6 lab=upb}
C {opin.sym} -400 -280 0 0 {name=p7 lab=dn}
C {opin.sym} -400 -260 0 0 {name=p8 lab=dnb}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 90 -20 0 0 {name=l4 lab=qu}
C {lab_pin.sym} 90 0 0 0 {name=l5 lab=qun}
T {x1: dfrbp_1, UP flip-flop, D tied high} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 -20 0 0 {name=l6 lab=div}
C {lab_pin.sym} 210 0 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 210 20 0 0 {name=l8 lab=rstb}
C {lab_pin.sym} 390 -20 0 0 {name=l9 lab=qd}
C {lab_pin.sym} 390 0 0 0 {name=l10 lab=qdn}
T {x2: dfrbp_1, DN flip-flop, D tied high} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 -20 0 0 {name=l11 lab=qu}
C {lab_pin.sym} 540 20 0 0 {name=l12 lab=qd}
C {lab_pin.sym} 660 0 0 0 {name=l13 lab=rn}
T {x3: nand2_1, both high: reset} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 0 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 0 0 0 {name=l14 lab=rn}
C {lab_pin.sym} 940 0 0 0 {name=l15 lab=rd0}
T {x10: inv_1, reset delay, kit note: a PFD of kit flip-flops needs a delay in its reset; chain sets ~150 ps} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 0 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1160 0 0 0 {name=l16 lab=rd0}
C {lab_pin.sym} 1240 0 0 0 {name=l17 lab=rd1}
T {x11: inv_1, reset delay, kit note: a PFD of kit flip-flops needs a delay in its reset; chain sets ~150 ps} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 0 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=rd1}
C {lab_pin.sym} 1540 0 0 0 {name=l19 lab=rd2}
T {x12: inv_1, reset delay, kit note: a PFD of kit flip-flops needs a delay in its reset; chain sets ~150 ps} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 0 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1760 0 0 0 {name=l20 lab=rd2}
C {lab_pin.sym} 1840 0 0 0 {name=l21 lab=rstb}
T {x13: inv_1, reset delay, kit note: a PFD of kit flip-flops needs a delay in its reset; chain sets ~150 ps} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2100 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2060 0 0 0 {name=l22 lab=qu}
C {lab_pin.sym} 2140 0 0 0 {name=l23 lab=upb}
T {x4: inv_2, drives the pump UP switch} 2140 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 300 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 300 0 0 {name=l24 lab=upb}
C {lab_pin.sym} 40 300 0 0 {name=l25 lab=up}
T {x5: inv_2, true UP for the dummy switch} 40 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 300 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 300 0 0 {name=l26 lab=qd}
C {lab_pin.sym} 340 300 0 0 {name=l27 lab=dnb}
T {x6: inv_2, complement for the DN dummy} 340 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 600 300 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 300 0 0 {name=l28 lab=dnb}
C {lab_pin.sym} 640 300 0 0 {name=l29 lab=dn}
T {x7: inv_2, drives the pump DN switch} 640 230 0 0 0.2 0.2 {}
