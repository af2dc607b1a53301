* Late sample bench
.include header.spice
.include cells.spice
.option method=trap reltol=1e-4
.param tck=6.66667n d0=0.80n dstep=10p
Vdd vdd 0 {vdd}
* force on: the filter held at vmid, so the walk's growing UP moves no tune
Vforce force 0 {vdd}
Vmid vmid 0 {vdd/2-0.025}

* Reference through a kit inverter chain
Vref0 ref0 0 pulse(0 {vdd} 6.66667n 20p 20p 3.3133n {tck})
Xr1 ref1 ref0 vdd 0 sg13g2_inv_1
Xr2 ref ref1 vdd 0 sg13g2_inv_4
Xck clk_cmp ref vdd 0 sg13g2_inv_1
* Divider edge through the same chain, d0 after the reference, dstep later each cycle
Vdiv0 div0 0 pulse(0 {vdd} {6.66667n+d0} 20p 20p 1.5n {tck+dstep})
Xd1 div1 div0 vdd 0 sg13g2_inv_1
Xd2 div div1 vdd 0 sg13g2_inv_4
Cwire_div div 0 20f
Xpfd vdd 0 ref div up upb dn dnb pfd
Cwire_up up 0 10f
Cwire_upb upb 0 10f
Cwire_dn dn 0 10f
Cwire_dnb dnb 0 10f

* Bias references, 50 uA each
Iibn 0 ibn 50u
Iibw 0 ib_win 50u
Iibt 0 ib_trim 50u
Iibp ibp 0 50u
* code 32, steer 1, trim 42, comparator code 16, icp 4
Vc5 c5 0 {vdd}
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vst steer 0 {vdd}
Vt6 t6 0 0
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 {vdd}
Vt2 t2 0 0
Vt1 t1 0 {vdd}
Vt0 t0 0 0
Xp vdd 0 ref up upb dn dnb c5 c4 c3 c2 c1 c0 steer t6 t5 t4 t3 t2 t1 t0 force vmid clk_cmp
+ vta vtb q ibp ibn ib_win ib_trim 0 vdd 0 0 0 0 vdd 0 0 late pump
Cvara vta 0 0.66p
Cvarb vtb 0 0.66p

* A copy of the late sample's three cells on their own supply, for their current
Vddl vddl 0 {vdd}
Bwin winc 0 V = v(xp.win)
Xcwb winbc winc vddl 0 sg13g2_inv_1
Xcud ludc up dnb vddl 0 sg13g2_and2_1
Xcff latec winbc ludc vddl vddl 0 sg13g2_dfrbpq_1
Cwire_latec latec 0 20f

.control
tran 5p 480n 0 20p
let vh = v(vdd)[0] / 2
set vhs = "$&vh"
* the first cycle whose sample reads late: its index after the reference's first edge
meas tran t_late when v(late)=$vhs rise=1
meas tran t_r1 when v(ref)=$vhs rise=1
let k_late = floor((t_late - t_r1) / 6.66667e-9)
let late_th = 0.80e-9 + (k_late - 0.5) * 10e-12
let late_th_ns = late_th * 1e9
echo "late_th_ns = $&late_th_ns"
* the window (its width Tw, and its end after the pump's ref rising) and the flop's clock edge
* after ref0, in the third cycle
meas tran t_r3 when v(ref)=$vhs rise=3
meas tran t_wr3 when v(xp.win)=$vhs rise=3
meas tran t_w3 when v(xp.win)=$vhs fall=3
meas tran t_c3 when v(xp.winb)=$vhs rise=3
meas tran t_r03 when v(ref0)=$vhs rise=3
let tw_ns = (t_w3 - t_wr3) * 1e9
let win_end_ns = (t_w3 - t_r3) * 1e9
let clk_ns = (t_c3 - t_r03) * 1e9
echo "tw_ns = $&tw_ns"
echo "win_end_ns = $&win_end_ns"
echo "late_clk_after_ref0_ns = $&clk_ns"
* the copy's current over 40 cycles
meas tran i_l avg i(vddl) from=20n to=286.67n
let late_ua = -i_l * 1e6
echo "late_cells_ua = $&late_ua"
rusage time
.endc
.end
