* DAC compliance bench
* Design review DR5: the DAC sink's current against its output voltage (DC).
* dac_trim at t = 42 and one dac_bit of weight 32 held on (d = win = sa = 1) into a source vo.
* Prints the current at vo = 0.15 (vt - 0.15 at the bottom of the tune range), 0.30, 0.45,
* vmid 0.575, vdd - 0.35, each relative to vmid, and the unit current there.
.include header.spice
.include cells.spice
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
iit vbs iin 50u
vt6 t6 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 0
vh h 0 {vdd}
vl l 0 0
xtr vdd 0 t6 t5 t4 t3 t2 t1 t0 iin vbn vcas dac_trim
xb vdd 0 h h h l o ob vbn vcas dac_bit m=32
vo o 0 0.575
vob ob 0 0.575
.control
op
let vddn = v(vdd)
let vtopn = vddn - 0.35
set vtop = "$&vtopn"
dc vo 0.1 1.0 0.005
let io = -i(vo)
meas dc i15 find io at=0.15
meas dc i30 find io at=0.30
meas dc i45 find io at=0.45
meas dc imid find io at=0.575
meas dc itop find io at=$vtop
let r15 = i15/imid
let r30 = i30/imid
let r45 = i45/imid
let rtop = itop/imid
let iu = imid/32*1e6
echo "iu_ua_vmid = $&iu"
echo "i_rel_v015 = $&r15"
echo "i_rel_v030 = $&r30"
echo "i_rel_v045 = $&r45"
echo "i_rel_vtop = $&rtop"
.endc
.end
