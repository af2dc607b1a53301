* Pump level
* Wire loads until drawn: 0.2 fF per um of planned route.
.subckt pump vdd vss ref up upb dn dnb c5 c4 c3 c2 c1 c0 steer t6 t5 t4 t3 t2 t1 t0 force vmid
+ clk_cmp vta vtb q ibp ibn ib_win ib_trim short o4 o3 o2 o1 o0 icp2 icp1 icp0 late
* steering: sa = steer, sb = not steer; both rebuilt by kit inverters (x4) so the logic's steer
* line sees one gate and the 64 steered cells get sharp, equal edges
Xsb sb steer vdd vss sg13g2_inv_4
Xsa sa sb vdd vss sg13g2_inv_4
* split cascode pump: 400 uA UP (and the PFD reset's short DN) into outa when sa, outb when sb;
* icp[2:0] sets its current, (35 + 2 icp)/43 of the reset code 4's
Xcp vdd vss up upb dn dnb sa sb outa outb ibp ibn icp2 icp1 icp0 cp
* DAC window: win high for Tw (about 1.1 ns) from ref rise
Xwin vdd vss ref ib_win win dacwin
* DAC unit bias: vbn sets Iu = 8 uA x (42 + t)/84 at tt; vcas holds the units' cascode gates
Xtrim vdd vss t6 t5 t4 t3 t2 t1 t0 ib_trim vbn vcas dac_trim
* six binary DAC bits, c0 = LSB; weight m = 1 .. 32 units of Iu; mid code 32 sinks Icp during Tw
Xd5 vdd vss c5 win sa sb outa outb vbn vcas dac_bit m=32
Xd4 vdd vss c4 win sa sb outa outb vbn vcas dac_bit m=16
Xd3 vdd vss c3 win sa sb outa outb vbn vcas dac_bit m=8
Xd2 vdd vss c2 win sa sb outa outb vbn vcas dac_bit m=4
Xd1 vdd vss c1 win sa sb outa outb vbn vcas dac_bit m=2
Xd0 vdd vss c0 win sa sb outa outb vbn vcas dac_bit m=1
* charge probes: pump and DAC current into each filter half
Vqa outa outa_f 0
Vqb outb outb_f 0
* split loop filter with the DM leak and the force-to-vmid switches (vdd is its last port)
Xlf outa_f outb_f vta vtb force vmid vss vdd lf
* comparator on vta - vtb, sampled on clk_cmp rise (ref fall): q = 1 when vta > vtb
* o[4:0]: its offset trim, code 16 = none
Xcmp vdd vss vta vtb clk_cmp q o4 o3 o2 o1 o0 cmp
* short = 1 ties vta to vtb for the comparator's offset trim at the lock common mode
* w=2u: about 1.5 kOhm, against the 0.2 us DM leak; l=0.2u: little off leakage
Xshi shortb short vdd vss sg13g2_inv_1
XMsn vta short vtb vss sg13_lv_nmos w=2u l=0.2u ng=1 m=1
XMsp vta shortb vtb vdd sg13_lv_pmos w=2u l=0.2u ng=1 m=1
* lock detector's late sample (design review, DR30): at the window's end, UP still high with
* DN low means the divider edge has not come yet; late holds it until the next window's end
* inv_1 on win: one gate more on the window line (about 2 fF against its 40 fF route)
Xlwb winb win vdd vss sg13g2_inv_1
* and2_1: UP and not DN, from the PFD's own dnb (no other load on up and dnb than one gate each)
Xlud lud up dnb vdd vss sg13g2_and2_1
* dfrbpq_1: the kit's smallest flip-flop (each has a reset pin; tied off); clocked once a cycle
Xlff late winb lud vdd vdd vss sg13g2_dfrbpq_1
* wire loads (planned routes)
* pump nodes: cp and the 6 DAC bits to the filter halves, 150 um each
Cwire_outa outa vss 30f
Cwire_outb outb vss 30f
* tune lines to the comparator, 100 um each (the varactor routes belong to the pll level)
Cwire_vta vta vss 20f
Cwire_vtb vtb vss 20f
* code lines from the logic edge to the DAC bits, 100 um each
Cwire_c5 c5 vss 20f
Cwire_c4 c4 vss 20f
Cwire_c3 c3 vss 20f
Cwire_c2 c2 vss 20f
Cwire_c1 c1 vss 20f
Cwire_c0 c0 vss 20f
* pump current code lines from the logic edge to cp, 100 um each
Cwire_icp2 icp2 vss 20f
Cwire_icp1 icp1 vss 20f
Cwire_icp0 icp0 vss 20f
* window line: dacwin to the six bits, 200 um
Cwire_win win vss 40f
* steer lines sa/sb: to the pump cascode muxes and the six bits, 200 um each
Cwire_sa sa vss 40f
Cwire_sb sb vss 40f
* DAC bias line vbn: dac_trim to the six bits, 150 um
Cwire_vbn vbn vss 30f
* DAC cascode line vcas: dac_trim to the six bits' gate drivers, 150 um
Cwire_vcas vcas vss 30f
* late line from the pump level to the logic edge, 100 um
Cwire_late late vss 20f
.ends pump
