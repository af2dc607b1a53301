* Loop bench: pump charge of one cycle
.include header.spice
.include cells.spice

Vdd  vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 1n 20p 20p 3.3133n 6.66667n)
Vup  up  0 pulse(0 {vdd} 1n 20p 20p @UPW@ 6.66667n)
Vupb upb 0 pulse({vdd} 0 1n 20p 20p @UPW@ 6.66667n)
Vdn  dn  0 0
Vdnb dnb 0 {vdd}
* steer = 1: everything to half A
Vsa  sa  0 {vdd}
Vsb  sb  0 0
Vouta outa 0 @VPRE@
Voutb outb 0 @VPRE@
* 50 uA references (bias outputs ib8, ib9, ib10 and the sink ibp0)
Iibn vdd ibn dc 50u
Iibw vdd ibw dc 50u
Iibt vdd ibt dc 50u
Iibp ibp 0 dc 50u
Vt6 t6 0 @T6@
Vt5 t5 0 @T5@
Vt4 t4 0 @T4@
Vt3 t3 0 @T3@
Vt2 t2 0 @T2@
Vt1 t1 0 @T1@
Vt0 t0 0 @T0@
Vc5 c5 0 @C5@
Vc4 c4 0 @C4@
Vc3 c3 0 @C3@
Vc2 c2 0 @C2@
Vc1 c1 0 @C1@
Vc0 c0 0 @C0@
Xcp  vdd 0 up upb dn dnb sa sb outa outb ibp ibn cp
Xwin vdd 0 ref ibw win dacwin
Xtrim vdd 0 t6 t5 t4 t3 t2 t1 t0 ibt vbn dac_trim
Xd5 vdd 0 c5 win sa sb outa outb vbn dac_bit m=32
Xd4 vdd 0 c4 win sa sb outa outb vbn dac_bit m=16
Xd3 vdd 0 c3 win sa sb outa outb vbn dac_bit m=8
Xd2 vdd 0 c2 win sa sb outa outb vbn dac_bit m=4
Xd1 vdd 0 c1 win sa sb outa outb vbn dac_bit m=2
Xd0 vdd 0 c0 win sa sb outa outb vbn dac_bit m=1
.options method=trap reltol=1e-4 chgtol=1e-16
.tran 2p 21n 0 5p
* the third cycle: ref rises at 14.33 ns
.meas tran qa integ i(vouta) from=14.0n to=20.5n
.meas tran qb integ i(voutb) from=14.0n to=20.5n
.end
