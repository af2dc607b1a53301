* Model bench: PFD reset pulse
* Reference and divider edges through kit inverter chains into the PFD, loaded by the pump's
* switches and their wires; the divider edge lags by @LAG@ (the lock offset).
.include header.spice
.include cells.spice

Vdd  vdd 0 {vdd}
* the pump on its own supply
Vddp vddp 0 {vdd}
Vrefi refi 0 pulse(0 {vdd} 1n 20p 20p 3.3133n 6.66667n)
Xri1 refb refi vdd 0 sg13g2_inv_1
Xri2 ref refb vdd 0 sg13g2_inv_4
Vdivi divi 0 pulse(0 {vdd} {1n + @LAG@} 20p 20p 3.3133n 6.66667n)
Xdi1 divb divi vdd 0 sg13g2_inv_1
Xdi2 div divb vdd 0 sg13g2_inv_4
Xpfd vdd 0 ref div up upb dn dnb pfd
* the pump's switches, outputs held at the lock tune voltage
Iibp ibp 0 dc 50u
Iibn vddp ibn dc 50u
Vsa sa 0 {vdd}
Vsb sb 0 0
Va outa 0 @VT@
Vb outb 0 @VT@
* pump current: the reset icp code 4
Xcp vddp 0 up upb dn dnb sa sb outa outb ibp ibn vddp 0 0 cp
* PFD-to-pump wires, 50 um each (the pll's Cwire_up ... Cwire_dnb)
Cwu up 0 10f
Cwub upb 0 10f
Cwd dn 0 10f
Cwdb dnb 0 10f
.options method=trap reltol=1e-4

.control
tran 2p 11n 0 10p
* the signal nodes for the edge noise (benches/model/edge_pfd.sp)
set wr_singlescale
wrdata pfd_nodes.txt @NODES@
let vh = @VH@
* the second cycle: ref at 7.67 ns
* (counted from 7 ns: a sample may wake with up high)
meas tran tr when v(ref)=vh rise=1 td=7n
meas tran ur when v(up)=vh rise=1 td=7n
meas tran uf when v(up)=vh fall=1 td=7n
meas tran dr when v(dn)=vh rise=1 td=7n
meas tran df when v(dn)=vh fall=1 td=7n
let t_up = uf - ur
let t_reset = df - dr
let d_up = ur - tr
let d_dn = dr - tr
echo "t_up = $&t_up"
echo "t_reset = $&t_reset"
echo "d_up = $&d_up"
echo "d_dn = $&d_dn"
.endc
.end
