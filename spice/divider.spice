* divider -- modulus 16 + P (P = p3..p0, 16-31; the loop uses 21-29) on four 2/3 cells,
* retimed in two steps. Chain: stage 1 (fastest) is clocked by the VCO buffer, each cell's
* output o clocks the next, each cell's mo is the previous cell's mi, stage 4's mi is held high.
* Stages 1 and 2 are CML (div23_cml), stages 3 and 4 static CMOS (div23_cmos, clocked at fvco/4 and
* below). Cell logic (flip-flops on the cell's clock rising): o' = NOR(o,sw), mo' = NOR(o,sw,not mi),
* sw' = mo AND p. Each stage loads its p once a cycle, at the VCO edge 12 (p3: stage 4 samples it
* on o3 falling, 4 periods after o3 rises at edge 8, and uses it on o3 rising at edge 16 as
* before), 12 (p2), 14 (p1) and 15 (p0) periods after the VCO edge that launches fdiv_raw rising
* (plus swallows already made in that cycle); the swallows all fall after VCO edge 14, so the
* first 14 periods of every cycle are a plain count: stage 2's output rises 4, 8 and 12 VCO periods after the launching edge.
* P timing rule: a P presented after fdiv_raw rising edge k (0.5-1.5 ns later, the logic's window)
* sets the length of the period from edge k to edge k+1.
* Retiming: fdiv_raw (stage 4, CMOS: a long, corner-dependent delay) is not sampled. Stage 2's mo
* rises once a cycle, 12 VCO periods after the VCO edge that launches fdiv_raw rising, for every
* P (the swallows all come later in the cycle); the retimer samples it on the VCO clock. So fdiv
* rises a fixed 12 + 1.5 VCO periods (+ the retimer and cml2cmos delay) after the launching
* edge, between fdiv_raw edges k and k+1: fdiv edge k ends the period that fdiv_raw edge k starts
* plus 12 Tvco, and the retimed period k equals fdiv_raw's period k.
* Tail currents: the CML stages are one schematic sized as a unit (100 uA a latch, 0.6 mA);
* stage 1 is three units in parallel (every pin shared), stage 2 one. ib_s1, ib_s2 and ib_s3 are
* joined here, so the 150 uA divides over the four units' reference diodes: 37.5 uA a unit. (An
* instance m = 3 does not do it: ngspice passes m to the transistors, not to the resistors.)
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
