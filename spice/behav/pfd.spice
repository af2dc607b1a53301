* PFD twin
.subckt pfd vdd vss ref div up upb dn dnb
Aref [ref div] [dref ddiv] pfd_in
.model pfd_in adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1e-12 fall_delay=1e-12)
Aone one pfd_one
.model pfd_one d_pullup(load=1e-12)
Aup one dref nul1 rst dup dupb pfd_ff
Adn one ddiv nul3 rst ddn ddnb pfd_ff
.model pfd_ff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=20e-12 fall_delay=20e-12)
Anul1 nul1 pfd_zero
Anul3 nul3 pfd_zero
.model pfd_zero d_pulldown(load=1e-12)
Arst [dup ddn] rst pfd_and
.model pfd_and d_and(rise_delay=150e-12 fall_delay=20e-12)
Aout [dup dupb ddn ddnb] [up upb dn dnb] pfd_out
.model pfd_out dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)
.ends pfd
