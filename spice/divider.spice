* Programmable divider
.subckt divider vdd vss ckp ckn p3 p2 p1 p0 fdiv fdiv_raw ib_s1 ib_s2 ib_s3 ib_c2c ib_rt ib_c2c2
* the three stage references joined: one 37.5 uA/unit bias for the four CML units (see above)
Vj2 ib_s2 ib_s1 0
Vj3 ib_s3 ib_s1 0
* stage 1: clocked by the VCO buffer, 1.8 mA (three units), loads p0
X1a vdd vss ckp ckn mo2p mo2n p0 o1p o1n mo1p mo1n ib_s1 div23_cml
X1b vdd vss ckp ckn mo2p mo2n p0 o1p o1n mo1p mo1n ib_s1 div23_cml
X1c vdd vss ckp ckn mo2p mo2n p0 o1p o1n mo1p mo1n ib_s1 div23_cml
* stage 2: 0.6 mA (one unit), clocked by stage 1, loads p1; its mi is stage 3's CMOS mo and its inverse
X2a vdd vss o1p o1n mo3 mo3b p1 o2p o2n mo2p mo2n ib_s1 div23_cml
* the inverse of stage 3's mo for stage 2's min (a CMOS level into the CML logic input)
Xi3 mo3b mo3 vdd vss sg13g2_inv_1
* stage 2 -> 3: CML to CMOS at fvco/4 (at most 1.03 GHz), 150 uA
Xc3 vdd vss o2p o2n ck3 ib_c2c cml2cmos
* stage 3: static CMOS 2/3 on ck3, loads p2. Stage 2 needs mo3 two o1 periods (4 VCO periods)
* after o2 rises: cml2cmos + one flip-flop + an inverter fit with room at slow
X3 vdd vss ck3 mo4 p2 o3 mo3 ck3 div23_cmos
* stage 4: static CMOS 2/3 clocked by stage 3's output, mi held high (the chain's end), loads p3;
* its output is fdiv_raw. Its p3 flip-flop samples on o3 falling: P may come half an o3 period
* (at least 4 VCO periods) later than on o3 rising, which at slow came 1.69 ns after fdiv_raw
Xi4 o3b o3 vdd vss sg13g2_inv_1
X4 vdd vss o3 vdd p3 fdiv_raw mo4 o3b div23_cmos
* retimer: stage 2's mo (CML) rises once a cycle, exactly 12 VCO periods after the edge that
* launches fdiv_raw, whatever P; it is CML all the way from the VCO (stage 1, stage 2: a short delay
* with a small corner spread), so it is sampled on the VCO clock directly, as a pair (its own
* crossing), on ckn rising (the bench sweeps the data against this clock to find the window)
Xrt vdd vss mo2p mo2n ckn ckp rtp rtn ib_rt retimer
* retimer -> PFD: CML to CMOS, 150 uA
Xc2 vdd vss rtp rtn fdiv ib_c2c2 cml2cmos
* planned routes (0.2 fF/um): VCO buffer to stage 1 and retimer 60 um each side, cell to cell 20 um
Cwire_ckp ckp vss 12f
Cwire_ckn ckn vss 12f
Cwire_o1p o1p vss 4f
Cwire_o1n o1n vss 4f
Cwire_o2p o2p vss 8f
Cwire_o2n o2n vss 8f
Cwire_ck3 ck3 vss 4f
Cwire_o3 o3 vss 4f
Cwire_mo2 mo2p vss 8f
Cwire_mo2n mo2n vss 8f
Cwire_mo3 mo3 vss 4f
Cwire_mo3b mo3b vss 4f
Cwire_mo4 mo4 vss 4f
Cwire_fraw fdiv_raw vss 10f
Cwire_rt rtp vss 4f
Cwire_rtn rtn vss 4f
.ends divider
