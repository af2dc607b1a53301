* DAC bit weight and linearity bench
* Design review DR5, DR11: cp, six dac_bit, dac_trim (t = 66), dacwin and the split filter,
* wired as the pump level, with probes on the DAC's and the cp's outputs, so that you read the
* DAC's own charge (vqd) apart from the change it causes in the UP charge (vqc).
* Each bit alone with the UP of Phi = 0; codes 8 .. 56 with the UP of their Phi = (code - 32)/12;
* at vt 0.40, 0.575 and 0.75 V (the tune window the loop uses); the pump node dips as in the loop.
* Then, pump nodes held at vmid: four windows of code 32 after a rest, each against the third
* (first_pulse_excess_fc: the DAC's sink charge more in the first), and the first window into B
* after a steer change against the third (steer_first_excess_fc). vcas_droop: the cascode line's
* dip as the window opens (DR38: the active units' gate charge).
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
* reference through kit inverters (the pll's ref line)
Vrefi refi 0 pulse(0 {vdd} 1n 20p 20p 3.313n 400n)
Xri1 refb refi vdd 0 sg13g2_inv_1
Xri2 ref refb vdd 0 sg13g2_inv_4
* UP and DN: altered a run, parked past the run when unused
Vup up 0 pulse(0 {vdd} 200n 20p 20p 1n 400n)
Vupb upb 0 pulse({vdd} 0 200n 20p 20p 1n 400n)
Vdn dn 0 pulse(0 {vdd} 200n 20p 20p 1n 400n)
Vdnb dnb 0 pulse({vdd} 0 200n 20p 20p 1n 400n)
* steer = 1: cp and DAC into half A
Vst steer 0 pulse({vdd} {vdd} 400n 20p 20p 1n 800n)
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
* trim t = 66 = 1000010b
Vt6 t6 0 {vdd}
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 {vdd}
Vt0 t0 0 0
Vforce force 0 0
Vmid vmid 0 0.575
* 50 uA references: ibp sinks out of its pin, the others source into theirs
Iibp ibp 0 dc 50u
Iibn vdd ibn dc 50u
Iibw vdd ibw dc 50u
Iibt vdd ibt dc 50u
* the pump level's parts, with charge probes
Xsb sb steer vdd 0 sg13g2_inv_4
Xsa sa sb vdd 0 sg13g2_inv_4
* pump current: the reset icp code 4
Xcp vdd 0 up upb dn dnb sa sb cpa cpb ibp ibn vdd 0 0 cp
Vqc cpa outa 0
Vqcb cpb outb 0
Xwin vdd 0 ref ibw win dacwin
Xtrim vdd 0 t6 t5 t4 t3 t2 t1 t0 ibt vbn vcas dac_trim
Xd5 vdd 0 c5 win sa sb da db vbn vcas dac_bit m=32
Xd4 vdd 0 c4 win sa sb da db vbn vcas dac_bit m=16
Xd3 vdd 0 c3 win sa sb da db vbn vcas dac_bit m=8
Xd2 vdd 0 c2 win sa sb da db vbn vcas dac_bit m=4
Xd1 vdd 0 c1 win sa sb da db vbn vcas dac_bit m=2
Xd0 vdd 0 c0 win sa sb da db vbn vcas dac_bit m=1
Vqd da outa 0
Vqdb db outb 0
Vqa outa outa_f 0
Vqb outb outb_f 0
Xlf outa_f outb_f vta vtb force vmid 0 vdd lf
* the pump level's wire loads
Cwire_outa outa 0 30f
Cwire_outb outb 0 30f
Cwire_win win 0 40f
Cwire_sa sa 0 40f
Cwire_sb sb 0 40f
Cwire_vbn vbn 0 30f
Cwire_vcas vcas 0 30f
* tune lines held at vtune through 1 MOhm
Vtune vtune 0 0.575
Rta vta vtune 1meg
Rtb vtb vtune 1meg
* pump node hold: open, 1 mOhm for the rest run (a stiff node, so the DAC's own memory shows)
Rhold outa vtune 1e12
Rholdb outb vtune 1e12
.options method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-16

.control
op
let vddn = v(vdd)
set vh = "$&vddn"
* UP width of Phi: 1.169 ns + 0.2708 ns a step of Phi (the model bench's lock timing)
set tags = ( lo mid hi )
set vts = ( 0.40 0.575 0.75 )
set bits = ( vc0 vc1 vc2 vc3 vc4 vc5 )
set wts = ( 1 2 4 8 16 32 )
foreach ks 1 2 3
  set tag = $tags[$ks]
  alter vtune dc = $vts[$ks]
  alter vmid dc = $vts[$ks]
* UP alone, Phi = 0
  alter @vup[pulse] = [ 0 $vh 1.3056e-9 20e-12 20e-12 1.1688e-9 400e-9 ]
  alter @vupb[pulse] = [ $vh 0 1.3056e-9 20e-12 20e-12 1.1688e-9 400e-9 ]
  tran 2p 30n 0 1n
  meas tran qd integ i(vqd) from=0 to=30n
  meas tran qc integ i(vqc) from=0 to=30n
  let qd0 = 1e15*qd
  let qc0 = 1e15*qc
  set qd0s = "$&qd0"
  set qc0s = "$&qc0"
  destroy all
* each bit alone
  foreach b vc0 vc1 vc2 vc3 vc4 vc5
    alter $b dc = $vh
    tran 2p 30n 0 1n
    meas tran qd integ i(vqd) from=0 to=30n
    meas tran qc integ i(vqc) from=0 to=30n
    let qdb = $qd0s - 1e15*qd
    let qcb = 1e15*qc - $qc0s
    echo "qdac_{$b}_fc_$tag = $&qdb"
    echo "dqcp_{$b}_fc_$tag = $&qcb"
    alter $b dc = 0
    destroy all
  end
* codes 8 .. 56 with their UP
  foreach code 8 20 32 44 56
    let phi = ($code - 32)/12
    let wup = 1.1688e-9 + 0.2708e-9*phi
    set ws = "$&wup"
    alter @vup[pulse] = [ 0 $vh 1.3056e-9 20e-12 20e-12 $ws 400e-9 ]
    alter @vupb[pulse] = [ $vh 0 1.3056e-9 20e-12 20e-12 $ws 400e-9 ]
    let c = $code
    foreach kb 6 5 4 3 2 1
      let w = $wts[$kb]
      if c >= w
        alter $bits[$kb] dc = $vh
        let c = c - w
      end
    end
    tran 2p 30n 0 1n
    meas tran qd integ i(vqd) from=0 to=30n
    meas tran qc integ i(vqc) from=0 to=30n
    meas tran qa integ i(vqa) from=0 to=30n
    meas tran vmn min v(outa) from=1n to=6n
    meas tran vc0 find v(vcas) at=1.2n
    meas tran vcmin min v(vcas) from=1.2n to=3n
    let qdc = -1e15*qd
    let qcc = 1e15*qc
    let qac = 1e15*qa
    let dip = $vts[$ks] - vmn
    echo "qdac_c{$code}_fc_$tag = $&qdc"
    echo "qcp_c{$code}_fc_$tag = $&qcc"
    echo "qnet_c{$code}_fc_$tag = $&qac"
    echo "dip_c{$code}_v_$tag = $&dip"
    let vdroop = 1e3*(vc0 - vcmin)
    echo "vcas_droop_c{$code}_mv_$tag = $&vdroop"
    foreach kb 1 2 3 4 5 6
      alter $bits[$kb] dc = 0
    end
    destroy all
  end
end
* first pulse after a rest: four windows of code 32, DAC alone, pump node held at vmid
alter vtune dc = 0.575
alter vmid dc = 0.575
alter rhold = 1e-3
alter rholdb = 1e-3
alter @vup[pulse] = [ 0 $vh 200e-9 20e-12 20e-12 1e-9 400e-9 ]
alter @vupb[pulse] = [ $vh 0 200e-9 20e-12 20e-12 1e-9 400e-9 ]
alter vc5 dc = $vh
alter @vrefi[pulse] = [ 0 $vh 1e-9 20e-12 20e-12 3.313e-9 6.6667e-9 ]
tran 2p 28n 0 0.5n
meas tran q1 integ i(vqd) from=0.5e-9 to=7.1667e-9
meas tran q2 integ i(vqd) from=7.1667e-9 to=13.8333e-9
meas tran q3 integ i(vqd) from=13.8333e-9 to=20.5e-9
meas tran q4 integ i(vqd) from=20.5e-9 to=27.1667e-9
let d1 = 1e15*(q3 - q1)
let d2 = 1e15*(q3 - q2)
let d4 = 1e15*(q3 - q4)
let qq3 = -1e15*q3
* window widths of the first and third pulse
meas tran wr1 when v(win)=0.6 rise=1
meas tran wf1 when v(win)=0.6 fall=1
meas tran wr3 when v(win)=0.6 rise=3
meas tran wf3 when v(win)=0.6 fall=3
let dtw = 1e12*((wf1 - wr1) - (wf3 - wr3))
echo "first_window_excess_ps = $&dtw"
echo "qdac_rest_c32_fc = $&qq3"
echo "first_pulse_excess_fc = $&d1"
echo "second_pulse_excess_fc = $&d2"
echo "fourth_pulse_excess_fc = $&d4"
* steer change: two windows into A, steer to B at ref fall, four windows into B
alter @vst[pulse] = [ $vh 0 11.5e-9 20e-12 20e-12 100e-9 200e-9 ]
tran 2p 42n 0 0.5n
meas tran p3 integ i(vqdb) from=13.8333e-9 to=20.5e-9
meas tran p5 integ i(vqdb) from=27.1667e-9 to=33.8333e-9
let ds = 1e15*(p5 - p3)
echo "steer_first_excess_fc = $&ds"
rusage time
.endc
.end
