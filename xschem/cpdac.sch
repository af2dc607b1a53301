v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cpdac: the pump's drawn block: cp, six binary DAC bits, dac_trim, dacwin and the two steer inverters, wired as in the pump level} -1000 -300 0 0 0.3 0.3 {}
T {every net runs on its own horizontal bus below the cells; a pin drops to it from its own stub} -1000 -260 0 0 0.3 0.3 {}
T {the leaves enter through the cpdac_LEAF symbols (the leaf's symbol and schematic): the netlist holds them as cpdac_LEAF, so the benches' decks, which read every build/netlist file, never see a .subckt twice (ngspice stops on a repeated .subckt called with m)} -1000 -220 0 0 0.3 0.3 {}
T {Xsb: sg13g2_inv_4, sb = not steer; the logic's steer line sees one gate} 0 -140 0 0 0.2 0.2 {}
T {Xsa: sg13g2_inv_4, sa = not sb: both steer lines from x4 drivers, sharp equal edges into the 64 steered cells} 300 -140 0 0 0.2 0.2 {}
T {Xcp: the split cascode pump, about 390 uA into outa (sa) or outb (sb)} 700 -140 0 0 0.2 0.2 {}
T {Xwin: DAC window, win high for about 1.1 ns from ref rising} 1300 -140 0 0 0.2 0.2 {}
T {Xtrim: DAC unit bias, vbn sets Iu = 8 uA x (42 + t)/84, vcas holds the units' cascode gates} 1900 -140 0 0 0.2 0.2 {}
T {Xd5: DAC bit c5, m = 32 units of Iu (binary weight)} 2500 -140 0 0 0.2 0.2 {}
T {Xd4: DAC bit c4, m = 16 units of Iu (binary weight)} 3100 -140 0 0 0.2 0.2 {}
T {Xd3: DAC bit c3, m = 8 units of Iu (binary weight)} 3700 -140 0 0 0.2 0.2 {}
T {Xd2: DAC bit c2, m = 4 units of Iu (binary weight)} 4300 -140 0 0 0.2 0.2 {}
T {Xd1: DAC bit c1, m = 2 units of Iu (binary weight)} 4900 -140 0 0 0.2 0.2 {}
T {Xd0: DAC bit c0, m = 1 units of Iu (binary weight)} 5500 -140 0 0 0.2 0.2 {}
C {iopin.sym} -1000 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1000 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -1000 40 0 0 {name=p3 lab=ref}
C {ipin.sym} -1000 60 0 0 {name=p4 lab=up}
C {ipin.sym} -1000 80 0 0 {name=p5 lab=upb}
C {ipin.sym} -1000 100 0 0 {name=p6 lab=dn}
C {ipin.sym} -1000 120 0 0 {name=p7 lab=dnb}
C {ipin.sym} -1000 140 0 0 {name=p8 lab=steer}
C {ipin.sym} -1000 160 0 0 {name=p9 lab=c5}
C {ipin.sym} -1000 180 0 0 {name=p10 lab=c4}
C {ipin.sym} -1000 200 0 0 {name=p11 lab=c3}
C {ipin.sym} -1000 220 0 0 {name=p12 lab=c2}
C {ipin.sym} -1000 240 0 0 {name=p13 lab=c1}
C {ipin.sym} -1000 260 0 0 {name=p14 lab=c0}
C {ipin.sym} -1000 280 0 0 {name=p15 lab=t6}
C {ipin.sym} -1000 300 0 0 {name=p16 lab=t5}
C {ipin.sym} -1000 320 0 0 {name=p17 lab=t4}
C {ipin.sym} -1000 340 0 0 {name=p18 lab=t3}
C {ipin.sym} -1000 360 0 0 {name=p19 lab=t2}
C {ipin.sym} -1000 380 0 0 {name=p20 lab=t1}
C {ipin.sym} -1000 400 0 0 {name=p21 lab=t0}
C {iopin.sym} -1000 420 0 0 {name=p22 lab=outa}
C {iopin.sym} -1000 440 0 0 {name=p23 lab=outb}
C {iopin.sym} -1000 460 0 0 {name=p24 lab=ibp}
C {iopin.sym} -1000 480 0 0 {name=p25 lab=ibn}
C {iopin.sym} -1000 500 0 0 {name=p26 lab=ib_win}
C {iopin.sym} -1000 520 0 0 {name=p27 lab=ib_trim}
C {ipin.sym} -1000 540 0 0 {name=p28 lab=icp2}
C {ipin.sym} -1000 560 0 0 {name=p29 lab=icp1}
C {ipin.sym} -1000 580 0 0 {name=p30 lab=icp0}
C {opin.sym} -1000 600 0 0 {name=p31 lab=win}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 0 0 0 {name=Xsb VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 0 0 0 {name=Xsa VDD=vdd VSS=vss prefix=sg13g2_ }
C {xschem/cpdac_cp.sym} 700 0 0 0 {name=Xcp}
C {xschem/cpdac_dacwin.sym} 1300 0 0 0 {name=Xwin}
C {xschem/cpdac_dac_trim.sym} 1900 0 0 0 {name=Xtrim}
C {xschem/cpdac_dac_bit.sym} 2500 0 0 0 {name=Xd5 m=32}
C {xschem/cpdac_dac_bit.sym} 3100 0 0 0 {name=Xd4 m=16}
C {xschem/cpdac_dac_bit.sym} 3700 0 0 0 {name=Xd3 m=8}
C {xschem/cpdac_dac_bit.sym} 4300 0 0 0 {name=Xd2 m=4}
C {xschem/cpdac_dac_bit.sym} 4900 0 0 0 {name=Xd1 m=2}
C {xschem/cpdac_dac_bit.sym} 5500 0 0 0 {name=Xd0 m=1}
C {lab_pin.sym} 50 1620 0 0 {name=l_sb sig_type=std_logic lab=sb}
C {lab_pin.sym} 350 1640 0 0 {name=l_sa sig_type=std_logic lab=sa}
C {lab_pin.sym} 2060 1660 0 0 {name=l_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2070 1680 0 0 {name=l_vcas sig_type=std_logic lab=vcas}
N -1000 0 -990 0 {lab=vdd}
N -990 0 -990 1000 {lab=vdd}
N -1000 20 -980 20 {lab=vss}
N -980 20 -980 1020 {lab=vss}
N -1000 40 -970 40 {lab=ref}
N -970 40 -970 1040 {lab=ref}
N -1000 60 -960 60 {lab=up}
N -960 60 -960 1060 {lab=up}
N -1000 80 -950 80 {lab=upb}
N -950 80 -950 1080 {lab=upb}
N -1000 100 -940 100 {lab=dn}
N -940 100 -940 1100 {lab=dn}
N -1000 120 -930 120 {lab=dnb}
N -930 120 -930 1120 {lab=dnb}
N -1000 140 -920 140 {lab=steer}
N -920 140 -920 1140 {lab=steer}
N -1000 160 -910 160 {lab=c5}
N -910 160 -910 1160 {lab=c5}
N -1000 180 -900 180 {lab=c4}
N -900 180 -900 1180 {lab=c4}
N -1000 200 -890 200 {lab=c3}
N -890 200 -890 1200 {lab=c3}
N -1000 220 -880 220 {lab=c2}
N -880 220 -880 1220 {lab=c2}
N -1000 240 -870 240 {lab=c1}
N -870 240 -870 1240 {lab=c1}
N -1000 260 -860 260 {lab=c0}
N -860 260 -860 1260 {lab=c0}
N -1000 280 -850 280 {lab=t6}
N -850 280 -850 1280 {lab=t6}
N -1000 300 -840 300 {lab=t5}
N -840 300 -840 1300 {lab=t5}
N -1000 320 -830 320 {lab=t4}
N -830 320 -830 1320 {lab=t4}
N -1000 340 -820 340 {lab=t3}
N -820 340 -820 1340 {lab=t3}
N -1000 360 -810 360 {lab=t2}
N -810 360 -810 1360 {lab=t2}
N -1000 380 -800 380 {lab=t1}
N -800 380 -800 1380 {lab=t1}
N -1000 400 -790 400 {lab=t0}
N -790 400 -790 1400 {lab=t0}
N -1000 420 -780 420 {lab=outa}
N -780 420 -780 1420 {lab=outa}
N -1000 440 -770 440 {lab=outb}
N -770 440 -770 1440 {lab=outb}
N -1000 460 -760 460 {lab=ibp}
N -760 460 -760 1460 {lab=ibp}
N -1000 480 -750 480 {lab=ibn}
N -750 480 -750 1480 {lab=ibn}
N -1000 500 -740 500 {lab=ib_win}
N -740 500 -740 1500 {lab=ib_win}
N -1000 520 -730 520 {lab=ib_trim}
N -730 520 -730 1520 {lab=ib_trim}
N -1000 540 -720 540 {lab=icp2}
N -720 540 -720 1540 {lab=icp2}
N -1000 560 -710 560 {lab=icp1}
N -710 560 -710 1560 {lab=icp1}
N -1000 580 -700 580 {lab=icp0}
N -700 580 -700 1580 {lab=icp0}
N -1000 600 -690 600 {lab=win}
N -690 600 -690 1600 {lab=win}
N -40 0 -50 0 {lab=steer}
N -50 0 -50 1140 {lab=steer}
N 40 0 50 0 {lab=sb}
N 50 0 50 1620 {lab=sb}
N 260 0 250 0 {lab=sb}
N 250 0 250 1620 {lab=sb}
N 340 0 350 0 {lab=sa}
N 350 0 350 1640 {lab=sa}
N 580 0 570 0 {lab=up}
N 570 0 570 1060 {lab=up}
N 580 20 560 20 {lab=upb}
N 560 20 560 1080 {lab=upb}
N 580 40 550 40 {lab=dn}
N 550 40 550 1100 {lab=dn}
N 580 60 540 60 {lab=dnb}
N 540 60 540 1120 {lab=dnb}
N 580 80 530 80 {lab=sa}
N 530 80 530 1640 {lab=sa}
N 580 100 520 100 {lab=sb}
N 520 100 520 1620 {lab=sb}
N 580 120 510 120 {lab=icp2}
N 510 120 510 1540 {lab=icp2}
N 580 140 500 140 {lab=icp1}
N 500 140 500 1560 {lab=icp1}
N 580 160 490 160 {lab=icp0}
N 490 160 490 1580 {lab=icp0}
N 820 0 830 0 {lab=vdd}
N 830 0 830 1000 {lab=vdd}
N 820 20 840 20 {lab=vss}
N 840 20 840 1020 {lab=vss}
N 820 40 850 40 {lab=outa}
N 850 40 850 1420 {lab=outa}
N 820 60 860 60 {lab=outb}
N 860 60 860 1440 {lab=outb}
N 820 80 870 80 {lab=ibp}
N 870 80 870 1460 {lab=ibp}
N 820 100 880 100 {lab=ibn}
N 880 100 880 1480 {lab=ibn}
N 1180 0 1170 0 {lab=ref}
N 1170 0 1170 1040 {lab=ref}
N 1420 0 1430 0 {lab=vdd}
N 1430 0 1430 1000 {lab=vdd}
N 1420 20 1440 20 {lab=vss}
N 1440 20 1440 1020 {lab=vss}
N 1420 40 1450 40 {lab=ib_win}
N 1450 40 1450 1500 {lab=ib_win}
N 1420 60 1460 60 {lab=win}
N 1460 60 1460 1600 {lab=win}
N 1780 0 1770 0 {lab=t6}
N 1770 0 1770 1280 {lab=t6}
N 1780 20 1760 20 {lab=t5}
N 1760 20 1760 1300 {lab=t5}
N 1780 40 1750 40 {lab=t4}
N 1750 40 1750 1320 {lab=t4}
N 1780 60 1740 60 {lab=t3}
N 1740 60 1740 1340 {lab=t3}
N 1780 80 1730 80 {lab=t2}
N 1730 80 1730 1360 {lab=t2}
N 1780 100 1720 100 {lab=t1}
N 1720 100 1720 1380 {lab=t1}
N 1780 120 1710 120 {lab=t0}
N 1710 120 1710 1400 {lab=t0}
N 2020 0 2030 0 {lab=vdd}
N 2030 0 2030 1000 {lab=vdd}
N 2020 20 2040 20 {lab=vss}
N 2040 20 2040 1020 {lab=vss}
N 2020 40 2050 40 {lab=ib_trim}
N 2050 40 2050 1520 {lab=ib_trim}
N 2020 60 2060 60 {lab=vbn}
N 2060 60 2060 1660 {lab=vbn}
N 2020 80 2070 80 {lab=vcas}
N 2070 80 2070 1680 {lab=vcas}
N 2380 0 2370 0 {lab=c5}
N 2370 0 2370 1160 {lab=c5}
N 2380 20 2360 20 {lab=win}
N 2360 20 2360 1600 {lab=win}
N 2380 40 2350 40 {lab=sa}
N 2350 40 2350 1640 {lab=sa}
N 2380 60 2340 60 {lab=sb}
N 2340 60 2340 1620 {lab=sb}
N 2380 80 2330 80 {lab=vbn}
N 2330 80 2330 1660 {lab=vbn}
N 2380 100 2320 100 {lab=vcas}
N 2320 100 2320 1680 {lab=vcas}
N 2620 0 2630 0 {lab=vdd}
N 2630 0 2630 1000 {lab=vdd}
N 2620 20 2640 20 {lab=vss}
N 2640 20 2640 1020 {lab=vss}
N 2620 40 2650 40 {lab=outa}
N 2650 40 2650 1420 {lab=outa}
N 2620 60 2660 60 {lab=outb}
N 2660 60 2660 1440 {lab=outb}
N 2980 0 2970 0 {lab=c4}
N 2970 0 2970 1180 {lab=c4}
N 2980 20 2960 20 {lab=win}
N 2960 20 2960 1600 {lab=win}
N 2980 40 2950 40 {lab=sa}
N 2950 40 2950 1640 {lab=sa}
N 2980 60 2940 60 {lab=sb}
N 2940 60 2940 1620 {lab=sb}
N 2980 80 2930 80 {lab=vbn}
N 2930 80 2930 1660 {lab=vbn}
N 2980 100 2920 100 {lab=vcas}
N 2920 100 2920 1680 {lab=vcas}
N 3220 0 3230 0 {lab=vdd}
N 3230 0 3230 1000 {lab=vdd}
N 3220 20 3240 20 {lab=vss}
N 3240 20 3240 1020 {lab=vss}
N 3220 40 3250 40 {lab=outa}
N 3250 40 3250 1420 {lab=outa}
N 3220 60 3260 60 {lab=outb}
N 3260 60 3260 1440 {lab=outb}
N 3580 0 3570 0 {lab=c3}
N 3570 0 3570 1200 {lab=c3}
N 3580 20 3560 20 {lab=win}
N 3560 20 3560 1600 {lab=win}
N 3580 40 3550 40 {lab=sa}
N 3550 40 3550 1640 {lab=sa}
N 3580 60 3540 60 {lab=sb}
N 3540 60 3540 1620 {lab=sb}
N 3580 80 3530 80 {lab=vbn}
N 3530 80 3530 1660 {lab=vbn}
N 3580 100 3520 100 {lab=vcas}
N 3520 100 3520 1680 {lab=vcas}
N 3820 0 3830 0 {lab=vdd}
N 3830 0 3830 1000 {lab=vdd}
N 3820 20 3840 20 {lab=vss}
N 3840 20 3840 1020 {lab=vss}
N 3820 40 3850 40 {lab=outa}
N 3850 40 3850 1420 {lab=outa}
N 3820 60 3860 60 {lab=outb}
N 3860 60 3860 1440 {lab=outb}
N 4180 0 4170 0 {lab=c2}
N 4170 0 4170 1220 {lab=c2}
N 4180 20 4160 20 {lab=win}
N 4160 20 4160 1600 {lab=win}
N 4180 40 4150 40 {lab=sa}
N 4150 40 4150 1640 {lab=sa}
N 4180 60 4140 60 {lab=sb}
N 4140 60 4140 1620 {lab=sb}
N 4180 80 4130 80 {lab=vbn}
N 4130 80 4130 1660 {lab=vbn}
N 4180 100 4120 100 {lab=vcas}
N 4120 100 4120 1680 {lab=vcas}
N 4420 0 4430 0 {lab=vdd}
N 4430 0 4430 1000 {lab=vdd}
N 4420 20 4440 20 {lab=vss}
N 4440 20 4440 1020 {lab=vss}
N 4420 40 4450 40 {lab=outa}
N 4450 40 4450 1420 {lab=outa}
N 4420 60 4460 60 {lab=outb}
N 4460 60 4460 1440 {lab=outb}
N 4780 0 4770 0 {lab=c1}
N 4770 0 4770 1240 {lab=c1}
N 4780 20 4760 20 {lab=win}
N 4760 20 4760 1600 {lab=win}
N 4780 40 4750 40 {lab=sa}
N 4750 40 4750 1640 {lab=sa}
N 4780 60 4740 60 {lab=sb}
N 4740 60 4740 1620 {lab=sb}
N 4780 80 4730 80 {lab=vbn}
N 4730 80 4730 1660 {lab=vbn}
N 4780 100 4720 100 {lab=vcas}
N 4720 100 4720 1680 {lab=vcas}
N 5020 0 5030 0 {lab=vdd}
N 5030 0 5030 1000 {lab=vdd}
N 5020 20 5040 20 {lab=vss}
N 5040 20 5040 1020 {lab=vss}
N 5020 40 5050 40 {lab=outa}
N 5050 40 5050 1420 {lab=outa}
N 5020 60 5060 60 {lab=outb}
N 5060 60 5060 1440 {lab=outb}
N 5380 0 5370 0 {lab=c0}
N 5370 0 5370 1260 {lab=c0}
N 5380 20 5360 20 {lab=win}
N 5360 20 5360 1600 {lab=win}
N 5380 40 5350 40 {lab=sa}
N 5350 40 5350 1640 {lab=sa}
N 5380 60 5340 60 {lab=sb}
N 5340 60 5340 1620 {lab=sb}
N 5380 80 5330 80 {lab=vbn}
N 5330 80 5330 1660 {lab=vbn}
N 5380 100 5320 100 {lab=vcas}
N 5320 100 5320 1680 {lab=vcas}
N 5620 0 5630 0 {lab=vdd}
N 5630 0 5630 1000 {lab=vdd}
N 5620 20 5640 20 {lab=vss}
N 5640 20 5640 1020 {lab=vss}
N 5620 40 5650 40 {lab=outa}
N 5650 40 5650 1420 {lab=outa}
N 5620 60 5660 60 {lab=outb}
N 5660 60 5660 1440 {lab=outb}
N -990 1000 5630 1000 {lab=vdd}
N -980 1020 5640 1020 {lab=vss}
N -970 1040 1170 1040 {lab=ref}
N -960 1060 570 1060 {lab=up}
N -950 1080 560 1080 {lab=upb}
N -940 1100 550 1100 {lab=dn}
N -930 1120 540 1120 {lab=dnb}
N -920 1140 -50 1140 {lab=steer}
N -910 1160 2370 1160 {lab=c5}
N -900 1180 2970 1180 {lab=c4}
N -890 1200 3570 1200 {lab=c3}
N -880 1220 4170 1220 {lab=c2}
N -870 1240 4770 1240 {lab=c1}
N -860 1260 5370 1260 {lab=c0}
N -850 1280 1770 1280 {lab=t6}
N -840 1300 1760 1300 {lab=t5}
N -830 1320 1750 1320 {lab=t4}
N -820 1340 1740 1340 {lab=t3}
N -810 1360 1730 1360 {lab=t2}
N -800 1380 1720 1380 {lab=t1}
N -790 1400 1710 1400 {lab=t0}
N -780 1420 5650 1420 {lab=outa}
N -770 1440 5660 1440 {lab=outb}
N -760 1460 870 1460 {lab=ibp}
N -750 1480 880 1480 {lab=ibn}
N -740 1500 1450 1500 {lab=ib_win}
N -730 1520 2050 1520 {lab=ib_trim}
N -720 1540 510 1540 {lab=icp2}
N -710 1560 500 1560 {lab=icp1}
N -700 1580 490 1580 {lab=icp0}
N -690 1600 5360 1600 {lab=win}
N 50 1620 5340 1620 {lab=sb}
N 350 1640 5350 1640 {lab=sa}
N 2060 1660 5330 1660 {lab=vbn}
N 2070 1680 5320 1680 {lab=vcas}
