* Twin count test
* The behavioural oscillator and divider (its twin in cells.spice) at N fref: P = 8 (modulus 24), then P = 9 from
* 20 ns; fdiv 14.3 VCO periods after fdiv_raw. Run by tests/run.tcl.
.include header.spice
.include cells.spice
.func vcodiv_f(x) = 3.6926e9 + 200e6*(x - 0.5)
.param vcodiv_f0=3.6926e9 vcodiv_ct=0.7p vcodiv_dr=14.3
Vdd vdd 0 1.2
Vta vta 0 0.5
Vtb vtb 0 0.5
Vp3 p3 0 1.2
Vp2 p2 0 0
Vp1 p1 0 0
Vp0 p0 0 pwl(0 0 20n 0 20.03n 1.2)
X1 vdd 0 tp tn vta vtb 0 0 0 0 p3 p2 p1 p0 fdiv fdiv_raw ckout i0 i1 i2 i3 i4 i5 i6 i7 vcodiv
.options method=trap
.tran 1p 60n 0 5p
.control
set xtrtol=7
run
meas tran t1 when v(fdiv_raw)=0.6 rise=2
meas tran t2 when v(fdiv_raw)=0.6 rise=3
meas tran t5 when v(fdiv_raw)=0.6 rise=6
meas tran t6 when v(fdiv_raw)=0.6 rise=7
meas tran r5 when v(fdiv)=0.6 rise=1 from=$&t5
let n24 = (t2 - t1)*3.6926e9
let n25 = (t6 - t5)*3.6926e9
let dr = (r5 - t5)*3.6926e9
echo "n24 = $&n24"
echo "n25 = $&n25"
echo "dr = $&dr"
.endc
.end
