* Model bench: retimer and fdiv buffer edge noise
* The divider's retimer and its CML-to-CMOS buffer as in the divider level, references ideal (as
* benches/model/div.sp), every signal node held by a source at the voltage it has when one path
* node crosses (from the div run's waveforms); the noise current into that node's
* source at 1 GHz and its DC current give the node's timing noise. Tails, mirror diodes and bias
* nodes stay free, so their noise reaches the held node.
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
Ib5 vdd ib_rt 50u
Ib6 vdd ib_c2c2 50u
* the divider's wiring: stage 2's mo pair in, clocked by ckn (retimer ports dp dn ckp ckn)
Xrt vdd 0 dp dn ckn ckp rtp rtn ib_rt retimer
Xc2 vdd 0 rtp rtn fdiv ib_c2c2 cml2cmos
Cl2 fdiv 0 30f
* noise analysis input (no path to the held nodes)
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

* held nodes
@HOLDS@
.options method=trap

.control
@POINTS@
.endc
.end
