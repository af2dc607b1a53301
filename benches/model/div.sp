* Model bench: divider delay
* The divider level clocked by a CML pair at the lock frequency, modulus 24 held: the delay from
* fdiv_raw rising (the logic's clock) to the retimed fdiv rising (the PFD's edge).
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
* vcobuf-like CML clock: vdd - 0.2 V +- 0.2 V
Vckp ckp 0 sin({vdd-0.2} 0.2 @FVCO@ 0 0 0)
Vckn ckn 0 sin({vdd-0.2} 0.2 @FVCO@ 0 0 180)
* 50 uA into each ibias-type pin (the bias block's outputs)
Ib1 vdd ib_s1 50u
Ib2 vdd ib_s2 50u
Ib3 vdd ib_s3 50u
Ib4 vdd ib_c2c 50u
Ib5 vdd ib_rt 50u
Ib6 vdd ib_c2c2 50u
* P = 8: modulus 24
Vp3 p3 0 {vdd}
Vp2 p2 0 0
Vp1 p1 0 0
Vp0 p0 0 0
Xdut vdd 0 ckp ckn p3 p2 p1 p0 fdiv fdiv_raw ib_s1 ib_s2 ib_s3 ib_c2c ib_rt ib_c2c2 divider
* loads: the logic's clock tree on fdiv_raw, the PFD and its wire on fdiv
Cl1 fdiv_raw 0 20f
Cl2 fdiv 0 30f
.options method=trap

.control
tran 5p @TSTOP@ 0 5p
* the retimer's and its buffer's signal nodes for the edge noise (benches/model/edge_div.sp)
set wr_singlescale
wrdata div_nodes.txt @NODES@
meas tran tr1 when v(fdiv_raw)=@VH@ rise=2
meas tran tr2 when v(fdiv_raw)=@VH@ rise=3
meas tran tf when v(fdiv)=@VH@ rise=1 from=$&tr1 to=$&tr2
let t_fdiv_delay = tf - tr1
let per = tr2 - tr1
echo "t_fdiv_delay = $&t_fdiv_delay"
echo "div_period = $&per"
.endc
.end
