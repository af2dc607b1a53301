* Pump twin
.subckt pump vdd vss ref up upb dn dnb c5 c4 c3 c2 c1 c0 steer t6 t5 t4 t3 t2 t1 t0 force vmid
+ clk_cmp vta vtb q ibp ibn ib_win ib_trim short o4 o3 o2 o1 o0 icp2 icp1 icp0 late icp=400u iu=12.5u tw=0.72n
* window: ref AND NOT ref delayed by Tw
Awin_in [ref] [dref] win_adc
.model win_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1e-12 fall_delay=1e-12)
Adel dref drefd win_del
.model win_del d_buffer(rise_delay={tw} fall_delay={tw})
Ainv drefd drefdb win_inv
.model win_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Aand [dref drefdb] dwin win_and
.model win_and d_and(rise_delay=1e-12 fall_delay=1e-12)
Awin_out [dwin] [win] win_dac
.model win_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)
* late: UP high with DN low at the window's end, held to the next window's end
Alate_in [up dn] [dup ddn] win_adc
Alate_dnb ddn ddnb win_inv
Alate_and [dup ddnb] dlud win_and
Alate_ck dwin dwinb win_inv
Alate_ff dlud dwinb null null dlate null late_ff
.model late_ff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
Alate_out [dlate] [late] win_dac
Bcode code vss V = 32*(v(c5)>0.6)+16*(v(c4)>0.6)+8*(v(c3)>0.6)+4*(v(c2)>0.6)+2*(v(c1)>0.6)+(v(c0)>0.6)
Btrim trim vss V = 64*(v(t6)>0.6)+32*(v(t5)>0.6)+16*(v(t4)>0.6)+8*(v(t3)>0.6)+4*(v(t2)>0.6)+2*(v(t1)>0.6)+(v(t0)>0.6)
* pump current code: (35 + 2 icp)/43 of icp at the reset code 4
Bscale scale vss V = (35+2*(4*(v(icp2)>0.6)+2*(v(icp1)>0.6)+(v(icp0)>0.6)))/43
Bupa vdd outa I = icp*v(scale)*(v(up)>0.6)*(v(steer)>0.6)
Bupb vdd outb I = icp*v(scale)*(v(up)>0.6)*(v(steer)<0.6)
Bdna outa vss I = icp*v(scale)*(v(dn)>0.6)*(v(steer)>0.6)
Bdnb outb vss I = icp*v(scale)*(v(dn)>0.6)*(v(steer)<0.6)
Bdaca outa vss I = iu*(42+v(trim))/84*v(code)*(v(win)>0.6)*(v(steer)>0.6)
Bdacb outb vss I = iu*(42+v(trim))/84*v(code)*(v(win)>0.6)*(v(steer)<0.6)
C2a outa vss 1.7p
R1a outa n1a 9.4k
C1a n1a vss 33p
R3a outa vta 2k
C3a vta vss 2.4p
C2b outb vss 1.7p
R1b outb n1b 9.4k
C1b n1b vss 33p
R3b outb vtb 2k
C3b vtb vss 2.4p
Rleak n1a n1b 11.4k
* force = 1: 100 ohm switches tie every filter node to vmid
Bfa1 outa vmid I = (v(force)>0.6)*(v(outa)-v(vmid))/100
Bfa2 n1a vmid I = (v(force)>0.6)*(v(n1a)-v(vmid))/100
Bfa3 vta vmid I = (v(force)>0.6)*(v(vta)-v(vmid))/100
Bfb1 outb vmid I = (v(force)>0.6)*(v(outb)-v(vmid))/100
Bfb2 n1b vmid I = (v(force)>0.6)*(v(n1b)-v(vmid))/100
Bfb3 vtb vmid I = (v(force)>0.6)*(v(vtb)-v(vmid))/100
* short = 1 ties vta to vtb (about 1.5 kOhm)
Bshort vta vtb I = (v(short)>0.6)*(v(vta)-v(vtb))/1.5k
Bq q vss V = v(vdd)*(v(vta)>v(vtb))
.ends pump
