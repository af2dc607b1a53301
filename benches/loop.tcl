# loop.tcl -- the `loop` bench: the whole transistor loop of bombus-tone at one corner.
#
#   1. Oscillator: the band that holds the jitter channel, its tune voltage and Kvco
#      (benches/loop_vco.sp, the real buffer on the tank).
#   2. Pump: Icp and the DAC step; the trim code that makes 12 DAC codes one VCO period of
#      pump charge (benches/loop_pump.sp).
#   3. Logic: rtl/ compiled with Icarus for d_cosim.
#   4. The loop (benches/loop.sp): band and trim preset, tune forced to the measured voltage and
#      released, PNC on. Two short runs first: one measures the oscillator inside the loop
#      while the tune is forced and corrects the preset; one finds the first retimed divider
#      edge after the release. The reference is placed 2.67 VCO periods ahead of it (the offset lock of the
#      architecture, section 1), so that the loop starts near its locked phase. One extra
#      reference edge at 50 ps, before the divider's first edge, starts the PFD ref-first.
#   5. Figures: phase_error_ps (largest output phase error against the ideal N*fref phase over
#      the last 1 us, settled mean removed) and power_mw (supply, last 1 us), with what the loop
#      used.
# Under signoff: $SIGNOFF_DIR, $SIGNOFF_HEADER, $SIGNOFF_NETLIST. By hand:
#    tclsh benches/loop.tcl ?corner?        (run folder build/runs/loop/CORNER)
# By hand only: LOOP_TWINS="vco pfd ..." swaps blocks for their behavioural twins (spice/behav/),
# LOOP_TSTOP sets the run length, LOOP_DIR the run folder.

source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib phase.tcl]

set corner [bench::corner [lindex $argv 0]]
set by_hand [expr {![info exists ::env(SIGNOFF_DIR)]}]
set rundir [expr {$by_hand ? "build/runs/loop/$corner" : $::env(SIGNOFF_DIR)}]
if {$by_hand && [info exists ::env(LOOP_DIR)]} { set rundir $::env(LOOP_DIR) }
set rundir [file normalize $rundir]
set vdd [bench::vdd $corner]
set t_start [clock seconds]

# --- the channel: the specification's jitter channel N = 24.6173 ---
set fref 150e6
set tref [expr {1.0 / $fref}]
set nint 24
set frac [expr {round(0.6173 * 2**20)}]
set N [expr {$nint + $frac / double(2**20)}]
set fout [expr {$N * $fref}]
set tvco [expr {1.0 / $fout}]

# --- run length (simulated time, a count): settle, then the last 1 us is judged ---
set tstop 1.8e-6
if {$by_hand && [info exists ::env(LOOP_TSTOP)]} { set tstop $::env(LOOP_TSTOP) }
set twin [expr {$tstop - 1.0e-6}]
set tforce 150e-9

bench::prepare $rundir $corner
set twins {}
if {$by_hand && [info exists ::env(LOOP_TWINS)]} {
    set twins $::env(LOOP_TWINS)
    bench::use_twins $rundir $twins
}
puts "loop: corner $corner, vdd $vdd, N = $N ($nint + $frac/2^20), f = [format %.6f [expr {$fout/1e9}]] GHz"
if {[llength $twins]} { puts "loop: behavioural twins: $twins" }

# --------------------------------------------------------------------------------------------
# 1. Oscillator preset
proc bits {name value n vdd} {
    set sub {}
    for {set b 0} {$b < $n} {incr b} { lappend sub $name$b [expr {($value >> $b) & 1 ? $vdd : 0}] }
    return $sub
}

proc vco_points {rundir vdd points} {
    # points: list of {band vt}; returns the frequencies (Hz), one run for all
    set ctl ""
    set i 0
    foreach pt $points {
        lassign $pt band vt
        foreach {name v} [bits vb $band 4 $vdd] { append ctl "alter $name dc = $v\n" }
        append ctl "alter vt dc = $vt\n"
        append ctl "tran 5p 14n 0 5p\n"
        append ctl "let vd = v(tp) - v(tn)\n"
        append ctl "meas tran ta when vd=0 rise=20\n"
        append ctl "meas tran tb when vd=0 rise=40\n"
        append ctl "let f$i = 20/(tb - ta)\n"
        append ctl "echo \"f$i = \$&f$i\"\n"
        append ctl "destroy all\n"
        incr i
    }
    set log [bench::run $rundir benches/loop_vco.sp [list POINTS $ctl]]
    set fs {}
    for {set j 0} {$j < $i} {incr j} {
        set f [bench::meas $log f$j]
        if {$f eq ""} { bench::die "loop_vco: no frequency at point $j ([lindex $points $j])" }
        lappend fs $f
    }
    return $fs
}

# All 16 bands at one tune voltage in one run (B = 0 is the highest band); the band nearest
# the channel there, then Kvco and the channel's tune voltage from two points around it.
# The search voltage sits in the varactor's steep part (the oscillator's tuning curves).
set vsearch 0.45
set pts {}
for {set b 0} {$b < 16} {incr b} { lappend pts [list $b $vsearch] }
set fsearch [vco_points $rundir $vdd $pts]
set band -1; set berr 1e99
for {set b 0} {$b < 16} {incr b} {
    set e [expr {abs([lindex $fsearch $b] - $fout)}]
    if {$e < $berr} { set berr $e; set band $b }
}
set dv 0.05
lassign [vco_points $rundir $vdd [list [list $band [expr {$vsearch - $dv}]] [list $band [expr {$vsearch + $dv}]]]] flo fhi
set kvco [expr {($fhi - $flo) / (2 * $dv)}]
if {$kvco <= 0} { bench::die "loop: Kvco not positive ($kvco Hz/V) in band $band" }
set vpre [expr {$vsearch + ($fout - [lindex $fsearch $band]) / $kvco}]
if {$vpre < 0.30 || $vpre > $vdd - 0.35} {
    bench::die "loop: no band holds [expr {$fout/1e9}] GHz inside the tune range (band $band, vt $vpre V)"
}
puts "loop: band $band, f([format %.2f $vsearch] V) = [format %.4f [expr {[lindex $fsearch $band]/1e9}]] GHz, Kvco [format %.1f [expr {$kvco/1e6}]] MHz/V, tune preset [format %.4f $vpre] V"

# --------------------------------------------------------------------------------------------
# 2. Pump preset: Icp and the DAC step; the trim for 12 codes = one VCO period of charge
proc pump_charge {rundir vdd vpre trim code upw} {
    set sub [list VPRE $vpre CODE $code UPW $upw {*}[bits T $trim 7 $vdd] {*}[bits C $code 6 $vdd]]
    set log [bench::run $rundir benches/loop_pump.sp $sub {qa qb}]
    return [list [bench::meas $log qa] [bench::meas $log qb]]
}
set t_meas 42
set upw 1.0e-9
lassign [pump_charge $rundir $vdd $vpre $t_meas 8 $upw] q8 -
lassign [pump_charge $rundir $vdd $vpre $t_meas 56 $upw] q56 -
# net charge into half A: q = Icp*upw - code*q_u
set q_u [expr {($q8 - $q56) / 48.0}]
set icp [expr {($q8 + 8 * $q_u) / $upw}]
if {$q_u <= 0 || $icp <= 0} { bench::die "loop: pump measurement makes no sense (q_u $q_u, Icp $icp)" }
# Iu scales as (0.5 + 1.5 t/127): the t with 12 q_u(t) = Icp * Tvco
set r_meas [expr {0.5 + 1.5 * $t_meas / 127.0}]
set r_want [expr {$r_meas * $icp * $tvco / (12.0 * $q_u)}]
set trim [expr {round(($r_want - 0.5) * 127 / 1.5)}]
if {$trim < 0 || $trim > 127} { bench::die "loop: trim $trim outside 0..127 (wanted ratio $r_want)" }
puts "loop: Icp [format %.1f [expr {$icp*1e6}]] uA, DAC step [format %.3f [expr {$q_u*1e15}]] fC at trim $t_meas, trim preset $trim"

# --------------------------------------------------------------------------------------------
# 3. Logic for d_cosim
set cosim [bench::build_logic $rundir $nint $frac]

# --------------------------------------------------------------------------------------------
# 4. The loop
proc loop_sub {tref0 tstop} {
    global vdd tforce vpre twin cosim band trim
    return [list VDD $vdd VTH [expr {$vdd/2}] TREF0 $tref0 TFORCE $tforce VPRE $vpre TRST 1n \
        TSTOP $tstop TMAX 10p TWIN [expr {min($twin, $tstop/2)}] COSIM $cosim \
        {*}[bits B $band 4 $vdd] {*}[bits T $trim 7 $vdd]]
}
# first short run: the oscillator's frequency inside the loop while the tune is forced, over the
# last 60 ns of the force (the bias has started, the swing has settled; the buffer, divider and
# bias of the loop load the tank, not the preset bench's), and the tune preset corrected by it;
# second short run: the first retimed divider edge after the release
set tpre [expr {$tforce + 15e-9}]
bench::run $rundir benches/loop.sp [loop_sub 1n $tpre] {tdiv}
set xs [phase::crossings $rundir/tank.txt [expr {$tforce - 60e-9}] $tforce]
if {[llength $xs] < 50} { bench::die "loop: the oscillator did not run in the first short run" }
set f_in [expr {([llength $xs] - 1) / ([lindex $xs end] - [lindex $xs 0])}]
# the divider must divide by the channel's N on average; a miscounting divider cannot lock
set fdiv_in [bench::meas [bench::slurp $rundir/loop.log] fdiv_mean]
set n_in [expr {$f_in / $fdiv_in}]
puts "loop: the divider divides by [format %.3f $n_in] on average (N = [format %.4f $N]) while the tune is forced"
if {abs($n_in - $N) > 1.5} { bench::die "loop: the divider divides by $n_in, not $N: the loop cannot lock" }
set vpre [expr {$vpre + ($fout - $f_in) / $kvco}]
puts "loop: in the loop at the preset the oscillator runs at [format %.5f [expr {$f_in/1e9}]] GHz; tune preset now [format %.4f $vpre] V"
set log [bench::run $rundir benches/loop.sp [loop_sub 1n $tpre] {tdiv}]
set tdiv [bench::meas $log tdiv]
set tref0 [expr {$tdiv - 2.67 * $tvco}]
set tref0 [expr {$tref0 - floor(($tref0 - 1.0e-9) / $tref) * $tref}]
puts "loop: first retimed divider edge after the preset at [format %.3f [expr {$tdiv*1e9}]] ns; reference from [format %.3f [expr {$tref0*1e9}]] ns"
set log [bench::run $rundir benches/loop.sp [loop_sub $tref0 $tstop] {i_avg vcm_end}]
set minutes [expr {([clock seconds] - $t_start) / 60.0}]

# --------------------------------------------------------------------------------------------
# 5. Figures
set pe [phase::error $rundir/tank.txt $twin $tstop $tvco]
set power_mw [expr {-[bench::meas $log i_avg] * $vdd * 1e3}]
puts "phase_error_ps = [format %.3f [dict get $pe max_ps]]"
puts "power_mw = [format %.3f $power_mw]"
puts "phase_error_rms_ps = [format %.3f [dict get $pe rms_ps]]"
puts "freq_offset_ppm = [format %.4f [dict get $pe fit_ppm]]"
puts "kvco_mhz_per_v = [format %.2f [expr {$kvco/1e6}]]"
puts "icp_ua = [format %.2f [expr {$icp*1e6}]]"
puts "dac_step_fc = [format %.4f [expr {$q_u*1e15}]]"
puts "band = $band"
puts "trim = $trim"
puts "vt_preset_v = [format %.4f $vpre]"
puts "vt_locked_v = [format %.4f [bench::meas $log vcm_end]]"
puts "vt_dm_mv = [format %.3f [expr {1e3*[bench::meas $log vdm_end]}]]"
puts "sim_minutes = [format %.1f $minutes]"
