* Split loop filter
.subckt lf outa outb vta vtb force vmid vss vdd
* half A: pump node outa, varactor A on vta
Xa outa vta vss c1a lf_half
* half B: pump node outb, varactor B on vtb
Xb outb vtb vss c1b lf_half
* DM leak across the C1 plates, rppd w=1u l=44.1u = 11.4k (257 ohm/um + 70 ohm heads): Rl/2 * 35.1 pF = 0.20 us
XRl c1a c1b vss rppd w=1e-6 l=44.1e-6 m=1 b=0
* force inverter: forceb for the PMOS of the transmission gates; minimum size, slow edges are fine
XMfp forceb force vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMfn forceb force vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* transmission gates pump node -> vmid: w=4u keeps Ron (about 1.5k at vmid 0.575 V, slow) small
* against 2R = 9.4k, so force settles with about (2R + Ron)*C1/2 = 0.36 us; l=0.2u cuts the off
* leakage into the pump nodes (a mismatch of it is a DM offset through Rl/2)
XMna outa force vmid vss sg13_lv_nmos w=4u l=0.2u ng=2 m=1
XMpa outa forceb vmid vdd sg13_lv_pmos w=4u l=0.2u ng=2 m=1
XMnb outb force vmid vss sg13_lv_nmos w=4u l=0.2u ng=2 m=1
XMpb outb forceb vmid vdd sg13_lv_pmos w=4u l=0.2u ng=2 m=1
.ends lf
