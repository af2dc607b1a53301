* Phase detector bench
* reset pulse width, up/dn widths for +-20 ps and +-500 ps
* offsets (dead-zone check), average supply current at 150 MHz. Loaded by the real pump (cp).
.include header.spice
.include cells.spice

.param tref=6.6667n
vdd vdd 0 {vdd}
vdp vddp 0 {vdd}
vref ref 0 pulse(0 {vdd} 1n 30p 30p {tref/2} {tref})
vdiv div 0 pulse(0 {vdd} 1n 30p 30p {tref/2} {tref})
xpfd vdd 0 ref div up upb dn dnb pfd
* load: the pump's switches (own supply so that i_ma is the PFD's alone)
iibp ibp 0 50u
iibn vddp ibn 50u
vsa sa 0 {vdd}
vsb sb 0 0
va outa 0 0.575
vb outb 0 0.575
* pump current: the reset icp code 4
xcp vddp 0 up upb dn dnb sa sb outa outb ibp ibn vddp 0 0 cp
.options method=trap reltol=1e-4
.control
op
let vddn = v(vdd)
set vddv = "$&vddn"
let vh = vddn/2
set vhs = "$&vh"
* offset 0: the reset pulse
tran 2p 16e-9
meas tran ur when v(up)=$vhs rise=2
meas tran uf when v(up)=$vhs fall=2
meas tran dr when v(dn)=$vhs rise=2
meas tran df when v(dn)=$vhs fall=2
meas tran iavg avg i(vdd) from=7.6667e-9 to=14.3333e-9
meas tran rnf when v(xpfd.rn)=$vhs fall=2
meas tran rsf when v(xpfd.rstb)=$vhs fall=2
meas tran rsr when v(xpfd.rstb)=$vhs rise=2
meas tran refr when v(ref)=$vhs rise=2
let dly = (rsf-rnf)*1e12
let rstw = (rsr-rsf)*1e12
let c2q = (ur-refr)*1e12
echo "reset_delay_ps = $&dly"
echo "reset_low_ps = $&rstw"
echo "ref_to_up_ps = $&c2q"
let rw = (uf-ur)*1e12
let rwd = (df-dr)*1e12
let ima = -iavg*1e3
echo "reset_ps = $&rw"
echo "reset_dn_ps = $&rwd"
echo "i_ma = $&ima"
* div late by +20 ps, +500 ps (UP wider), early by 20, 500 ps (DN wider)
set tags = ( p20 m20 p500 m500 )
set dls = ( 1.02e-9 0.98e-9 1.5e-9 0.5e-9 )
foreach ks 1 2 3 4
  set tag = $tags[$ks]
  set dl = $dls[$ks]
  alter @vdiv[pulse] = [ 0 $vddv $dl 30e-12 30e-12 3.3333e-9 6.6667e-9 ]
  tran 2p 16e-9
  meas tran ur when v(up)=$vhs rise=2
  meas tran uf when v(up)=$vhs fall=2
  meas tran dr when v(dn)=$vhs rise=2
  meas tran df when v(dn)=$vhs fall=2
  meas tran qa integ i(va) from=7.6667e-9 to=14.3333e-9
  let uw = (uf-ur)*1e12
  let dw = (df-dr)*1e12
  let dd = uw - dw
  let qn = qa*1e15
  echo "up_ps_$tag = $&uw"
  echo "dn_ps_$tag = $&dw"
  echo "updn_diff_ps_$tag = $&dd"
  echo "pump_q_fc_$tag = $&qn"
end
.endc
.end
