* Divider twin
.subckt divider vdd vss ckp ckn p3 p2 p1 p0 fdiv fdiv_raw ib_s1 ib_s2 ib_s3 ib_c2c ib_rt ib_c2c2
Bck ck vss V = 0.6 + 10*(v(ckp)-v(ckn))
Ain [ck p3 p2 p1 p0] [dck dp3 dp2 dp1 dp0] div_in
.model div_in adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1e-12 fall_delay=1e-12)
Ast [dp3 dp2 dp1 dp0] dck drst [draw dret] div_st
.model div_st d_state(clk_delay=30e-12 reset_delay=30e-12 state_file="divider.state" reset_state=0)
Arst drst div_zero
.model div_zero d_pulldown(load=1e-12)
Aout [draw dret] [fdiv_raw fdiv] div_out
.model div_out dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)
Rib1 ib_s1 vss 10k
Rib2 ib_s2 vss 10k
Rib3 ib_s3 vss 10k
Rib4 ib_c2c vss 10k
Rib5 ib_rt vss 10k
Rib6 ib_c2c2 vss 10k
.ends divider
