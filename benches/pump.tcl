# Pump bench
source [file join [file dirname [info script]] lib bench.tcl]

# Corner, run folder, mismatch sample
set corner [bench::corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]]
set sample 0
if {[info exists ::env(PUMP_SAMPLE)]} { set sample $::env(PUMP_SAMPLE) }
if {[info exists ::env(SIGNOFF_DIR)]} {
    set rundir $::env(SIGNOFF_DIR)
} else {
    set sub [expr {$sample ? "$corner-s$sample" : $corner}]
    set rundir [file join $bench::root build runs pump $sub]
}
# a sample judges the reference spur alone: no steer, Phi or window segments
set sampled [expr {$sample > 0 || ([info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "")}]
bench::prepare $rundir $corner [expr {$sample > 0}]
# by hand, a mismatch sample is a seed
if {$sample && ![info exists ::env(SIGNOFF_HEADER)]} {
    set h [bench::slurp $rundir/header.spice]
    bench::spit $rundir/header.spice [string map [list ".option seed=1" ".option seed=$sample"] $h]
}
set vdd [bench::vdd $corner]
set here [file dirname [info script]]
set t_start [clock milliseconds]

# Timing of the jitter channel
set fref 150e6
set tck [expr {1e9 / $fref}]
set tvco [expr {$tck / 24.6173}]
set tref0 2.0
set vlock [format %.4f [expr {$vdd / 2.0 - 0.025}]]
set vwin {0.40 0.75}
# varactor tune-line capacitance a half (architecture, section 2: 0.55-1.0 pF; 0.66 at tt)
set cvar 0.66p
# largest time step: the pulses set their own, the quiet rest of a cycle needs no finer
set tmax 50p

# --- helpers ---
proc num {x} { return [format %.6g $x] }

# Stimulus text for a cycle list: each cycle {div_offset_ns code steer}
proc stimulus {cycles} {
    global tck tref0 vdd
    set div "0 0"
    set bits {steer c5 c4 c3 c2 c1 c0}
    foreach b $bits { set pw($b) "" }
    set k 0
    foreach cy $cycles {
        lassign $cy off code steer
        set t [expr {$tref0 + $k * $tck}]
        set tr [expr {$t + $off}]
        append div " [num [expr {$tr - 0.02}]]n 0 [num $tr]n $vdd [num [expr {$tr + 1.2}]]n $vdd [num [expr {$tr + 1.22}]]n 0"
        set val(steer) $steer
        for {set i 0} {$i < 6} {incr i} { set val(c$i) [expr {($code >> $i) & 1}] }
        set tc [expr {$t - $tck / 2.0}]
        foreach b $bits {
            set v [expr {$val($b) ? $vdd : 0}]
            if {$k == 0} {
                set pw($b) "0 $v"
            } else {
                append pw($b) " [num $tc]n $pw(last_$b) [num [expr {$tc + 0.03}]]n $v"
            }
            set pw(last_$b) $v
        }
        incr k
    }
    set logic ""
    foreach b $bits {
        append logic "V${b}0 ${b}0 0 pwl($pw($b))\nXb$b $b ${b}0 vdd 0 sg13g2_buf_1\n"
    }
    return [list $div $logic]
}

proc trim_text {t} {
    global vdd
    set s ""
    for {set i 6} {$i >= 0} {incr i -1} {
        append s "Vt$i t$i 0 [expr {(($t >> $i) & 1) ? $vdd : 0}]\n"
    }
    return $s
}

# Run the cycle deck; returns {times qa qb cm dm} lists and the log
proc run_cycles {tag cycles trim vstart} {
    global rundir here tck tref0 cvar tmax
    lassign [stimulus $cycles] div logic
    set tstop [expr {$tref0 + [llength $cycles] * $tck - 0.2}]
    set sub [list VLOCK $vstart TREF0 ${tref0}n DIVPWL $div LOGIC $logic TRIM [trim_text $trim] \
        CVAR $cvar TMAX $tmax TSTOP [num $tstop]n TAVG0 [num [expr {$tref0 + 2 * $tck}]]n TAG $tag]
    set log [bench::run $rundir $here/pump_cycles.sp $sub {i_pump_ma} $tag]
    set f [open $rundir/$tag.txt]
    set ts {}; set qa {}; set qb {}; set cm {}; set dm {}
    while {[gets $f line] >= 0} {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] < 8} continue
        lappend ts [lindex $w 0]; lappend qa [lindex $w 1]; lappend qb [lindex $w 3]
        lappend cm [lindex $w 5]; lappend dm [lindex $w 7]
    }
    close $f
    if {[llength $ts] < 100} { bench::die "$tag: no waveform in $tag.txt" }
    return [list $ts $qa $qb $cm $dm $log]
}

# Value of a running quantity at time t (linear between points)
proc at {ts ys t} {
    set lo 0; set hi [expr {[llength $ts] - 1}]
    if {$t <= [lindex $ts 0]} { return [lindex $ys 0] }
    if {$t >= [lindex $ts $hi]} { return [lindex $ys $hi] }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $ts $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $ts $lo]; set t1 [lindex $ts $hi]
    set y0 [lindex $ys $lo]; set y1 [lindex $ys $hi]
    if {$t1 == $t0} { return $y0 }
    return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
}

# Charge (fC) into A and B over cycle k: from just before its steer change to the next one
proc cycle_charge {wave k} {
    global tck tref0
    lassign $wave ts qa qb
    set t1 [expr {($tref0 + $k * $tck - $tck / 2.0 - 0.15) * 1e-9}]
    set t2 [expr {$t1 + $tck * 1e-9}]
    set a [expr {1e15 * ([at $ts $qa $t2] - [at $ts $qa $t1])}]
    set b [expr {1e15 * ([at $ts $qb $t2] - [at $ts $qb $t1])}]
    return [list $a $b [expr {$a + $b}]]
}

# Fundamental at fref of v over cycles k1 .. k2-1, a straight line removed (volts, amplitude)
proc fref_amplitude {wave col k1 k2} {
    global tck tref0 fref
    set ts [lindex $wave 0]; set vs [lindex $wave $col]
    set t1 [expr {($tref0 + $k1 * $tck) * 1e-9}]
    set t2 [expr {($tref0 + $k2 * $tck) * 1e-9}]
    # samples inside the span, trapezoid weights
    set tt {}; set vv {}
    foreach t $ts v $vs { if {$t >= $t1 && $t <= $t2} { lappend tt $t; lappend vv $v } }
    set n [llength $tt]
    if {$n < 50} { bench::die "ripple: only $n samples" }
    # least-squares line
    set sw 0; set st 0; set sv 0; set stt 0; set stv 0
    for {set i 1} {$i < $n} {incr i} {
        set dt [expr {[lindex $tt $i] - [lindex $tt [expr {$i-1}]]}]
        set tm [expr {([lindex $tt $i] + [lindex $tt [expr {$i-1}]]) / 2.0 - $t1}]
        set vm [expr {([lindex $vv $i] + [lindex $vv [expr {$i-1}]]) / 2.0}]
        set sw [expr {$sw + $dt}]; set st [expr {$st + $dt * $tm}]; set sv [expr {$sv + $dt * $vm}]
        set stt [expr {$stt + $dt * $tm * $tm}]; set stv [expr {$stv + $dt * $tm * $vm}]
    }
    set slope [expr {($sw * $stv - $st * $sv) / ($sw * $stt - $st * $st)}]
    set icpt [expr {($sv - $slope * $st) / $sw}]
    set w [expr {2 * acos(-1) * $fref}]
    set re 0; set im 0
    for {set i 1} {$i < $n} {incr i} {
        set dt [expr {[lindex $tt $i] - [lindex $tt [expr {$i-1}]]}]
        set tm [expr {([lindex $tt $i] + [lindex $tt [expr {$i-1}]]) / 2.0}]
        set vm [expr {([lindex $vv $i] + [lindex $vv [expr {$i-1}]]) / 2.0 - $icpt - $slope * ($tm - $t1)}]
        set re [expr {$re + $dt * $vm * cos($w * $tm)}]
        set im [expr {$im + $dt * $vm * sin($w * $tm)}]
    }
    set span [expr {$t2 - $t1}]
    return [expr {2.0 / $span * hypot($re, $im)}]
}

set figures {}
proc fig {name value} {
    global figures
    lappend figures $name $value
    puts [format "%s = %.6g" $name $value]
}

# Pump-level cycles
# div offset of a cycle: t_lock + Phi Tvco after ref (UP from ref to the divider edge)
proc cyc {phi code steer} {
    global tlock tvco
    return [list [expr {$tlock + $phi * $tvco}] $code $steer]
}

# --- 0. UP and DN currents at DC over the tune window ---
set pts ""
foreach v [list [lindex $vwin 0] $vlock [lindex $vwin 1]] tag {lo mid hi} {
    append pts "alter va dc = $v\nalter vup dc = $vdd\nalter vupb dc = 0\nalter vdn dc = 0\nalter vdnb dc = $vdd\nop\n"
    append pts "let iu = 1e6*i(va)\necho \"i_up_ua_$tag = \$&iu\"\n"
    append pts "alter vup dc = 0\nalter vupb dc = $vdd\nalter vdn dc = $vdd\nalter vdnb dc = 0\nop\n"
    append pts "let id = -1e6*i(va)\necho \"i_dn_ua_$tag = \$&id\"\n"
}
set log [bench::run $rundir $here/pump_dc.sp [list POINTS $pts] {i_up_ua_mid i_dn_ua_hi} dc]
set umax 0
foreach tag {lo mid hi} {
    set iu [bench::meas $log i_up_ua_$tag]
    set id [bench::meas $log i_dn_ua_$tag]
    fig i_up_ua_$tag $iu
    fig i_dn_ua_$tag $id
    set m [expr {100.0 * ($iu - $id) / $iu}]
    fig updn_mismatch_pct_$tag $m
    if {abs($m) > $umax} { set umax [expr {abs($m)}] }
}
fig updn_abs_pct $umax

# --- 1. Calibration at the trim's middle setting ---
set tlock [expr {2.67 * $tvco}]
set trim 42
set cal {}
lappend cal [cyc 0 32 1] [cyc 0 32 1] [cyc 0 32 1]
# one Tvco more UP, then a cycle to recover
lappend cal [cyc 0 32 1] [cyc 1 32 1] [cyc 0 32 1]
# Phi +1 and -1 with their codes (a first B cycle before it): nearly balanced cycles
lappend cal [cyc 1 44 1] [cyc 0 32 1] [cyc -1 20 0] [cyc -1 20 0] [cyc 0 32 1] [cyc 0 32 1]
set wave [run_cycles cal $cal $trim $vlock]
for {set k 3} {$k < [llength $cal]} {incr k} { set q($k) [lindex [cycle_charge $wave $k] 2] }
set q0 $q(3)
set qtvco [expr {$q(4) - $q(3)}]
set icp [expr {$qtvco / $tvco}]
fig icp_ua $icp
# DAC charge of 12 codes from the slope over Phi = -1 .. +1
set qdac12 [expr {$qtvco - ($q(6) - $q(9)) / 2.0}]
set g [expr {$qdac12 / $qtvco}]
fig dac_gain_trim42 $g
# trim for unity gain, first from the plan's Iu = 12.5 uA (0.5 + 1.5 t/127)
proc ratio {t} { return [expr {0.5 + 1.5 * $t / 127.0}] }
proc clamp {t} { return [expr {$t < 0 ? 0 : ($t > 127 ? 127 : $t)}] }
set trim1 [clamp [expr {int(round((([ratio 42] / $g) - 0.5) * 127 / 1.5))}]]
# lock point with that trim: net charge of a Phi = 0 cycle to zero
set d32 [expr {32.0 / 12.0 * $qdac12}]
set g1 [expr {$g * [ratio $trim1] / [ratio 42]}]
set tlock [expr {$tlock - ($q0 + $d32 - $d32 * $g1 / $g) / $icp}]

# --- 1b. The gain again at that trim, then a second step ---
set cal2 {}
lappend cal2 [cyc 0 32 1] [cyc 0 32 1] [cyc 1 44 1] [cyc 0 32 1] [cyc -1 20 0] [cyc -1 20 0] [cyc 0 32 1]
set wave [run_cycles cal2 $cal2 $trim1 $vlock]
for {set k 1} {$k < [llength $cal2]} {incr k} { set qc2($k) [lindex [cycle_charge $wave $k] 2] }
set gb [expr {1.0 - ($qc2(2) - $qc2(5)) / (2.0 * $qtvco)}]
fig dac_gain_trim1 $gb
# a second step with the plan's trim law, from trim1 and the gain measured there
set trim [clamp [expr {int(round((([ratio $trim1] / $gb) - 0.5) * 127 / 1.5))}]]
set gt [expr {$gb * [ratio $trim] / [ratio $trim1]}]
# lock point: the Phi = 0 cycles at trim1, moved by the code-32 charge's change
set q0b [expr {($qc2(1) + $qc2(3) + $qc2(6)) / 3.0}]
set tlock [expr {$tlock - ($q0b - $d32 * ($gt - $gb) / $g) / $icp}]
fig trim_code $trim
fig t_lock_ns $tlock

# --- 2. Cycles at the lock voltage ---
set seq {}
# warm-up, both halves
lappend seq [cyc 0 32 1] [cyc 0 32 0] [cyc 0 32 1] [cyc 0 32 0]
# steer changes at a fixed Phi: A B B B A A A
set k_st [llength $seq]
set phis {-1 -2 0 1 2}
set k_phi [llength $seq]
if {!$sampled} {
    foreach s {1 0 0 0 1 1 1} { lappend seq [cyc 1 44 $s] }
    # Phi from -2 to 2, code 32 + 12 Phi, each half's first cycle left out
    set k_phi [llength $seq]
    foreach p [concat -1 [lrange $phis 0 1] 0 [lrange $phis 2 end]] {
        lappend seq [cyc $p [expr {int(32 + 12 * $p)}] [expr {$p >= 0}]]
    }
}
set k_phis {}
foreach i {1 2 4 5 6} { lappend k_phis [expr {$k_phi + $i}] }
# the logic's codes (tests/cases/pump_codes.txt)
set k_mash [llength $seq]
set f [open [file join $bench::root tests cases pump_codes.txt]]
while {[gets $f line] >= 0} {
    if {[regexp {^\s*#} $line] || [string trim $line] eq ""} continue
    lassign $line n phi code steer
    lappend seq [cyc $phi $code $steer]
}
close $f
set n_mash [expr {[llength $seq] - $k_mash}]
set wave [run_cycles lock $seq $trim $vlock]
set ipump [bench::meas [lindex $wave 5] i_pump_ma]

# Bow of the net charge over Phi = -2, 0, +2 at the real dip, in % of the DAC's 48 codes
proc bow {qm q0 qp} {
    global qdac12
    return [expr {100.0 * ($q0 - ($qm + $qp) / 2.0) / (4.0 * $qdac12)}]
}

# steer change: each half's charge in the cycle after a change against the two after it
if {!$sampled} {
    set dmax 0
    foreach k [list [expr {$k_st + 1}] [expr {$k_st + 4}]] tag {b a} {
        set qc [cycle_charge $wave $k]
        set q1 [cycle_charge $wave [expr {$k + 1}]]
        set q2 [cycle_charge $wave [expr {$k + 2}]]
        foreach i {0 1} half {a b} {
            set d [expr {[lindex $qc $i] - ([lindex $q1 $i] + [lindex $q2 $i]) / 2.0}]
            fig steer_change_to_${tag}_q${half}_fc $d
            if {abs($d) > $dmax} { set dmax [expr {abs($d)}] }
        }
    }
    fig steer_change_fc $dmax

    # charge against Phi: a line through it, the rest
    set sx 0; set sy 0; set sxx 0; set sxy 0; set n 0
    foreach p $phis k $k_phis {
        set qp [lindex [cycle_charge $wave $k] 2]
        set qphi($p) $qp
        set sx [expr {$sx + $p}]; set sy [expr {$sy + $qp}]
        set sxx [expr {$sxx + $p * $p}]; set sxy [expr {$sxy + $p * $qp}]
        incr n
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set icpt [expr {($sy - $slope * $sx) / $n}]
    set nl 0
    foreach p $phis {
        set r [expr {$qphi($p) - $icpt - $slope * $p}]
        if {abs($r) > $nl} { set nl [expr {abs($r)}] }
        fig charge_phi_[string map {- m . p} $p]_fc $qphi($p)
    }
    fig charge_phi_slope_fc $slope
    fig gain_error_pct [expr {-100.0 * $slope / $qtvco}]
    fig charge_phi_nl_fc $nl

    set lin [bow $qphi(-2) $qphi(0) $qphi(2)]
    fig dac_lin_pct_mid $lin
    set linmax [expr {abs($lin)}]
    set gmid [expr {($qphi(2) - $qphi(-2)) / 4.0}]
}

# residual charge a cycle over the logic's codes, the first four left to settle
set rs 0; set rmax 0; set nr 0
for {set k [expr {$k_mash + 4}]} {$k < $k_mash + $n_mash} {incr k} {
    set qk [lindex [cycle_charge $wave $k] 2]
    set rs [expr {$rs + $qk * $qk}]
    if {abs($qk) > $rmax} { set rmax [expr {abs($qk)}] }
    incr nr
}
fig residual_rms_fc [expr {sqrt($rs / $nr)}]
fig residual_max_fc $rmax

# charge dipole of the mean cycle over the logic's codes: sum of (t - ref) dq, fC ns
proc dipole {wave k1 k2} {
    global tck tref0
    lassign $wave ts qa qb
    set m 0
    set tp [lindex $ts 0]; set qp [expr {[lindex $qa 0] + [lindex $qb 0]}]
    foreach t [lrange $ts 1 end] a [lrange $qa 1 end] b [lrange $qb 1 end] {
        set q [expr {$a + $b}]
        set tm [expr {($t + $tp) / 2.0 * 1e9}]
        set k [expr {int(floor(($tm - $tref0 + $tck / 2.0 + 0.15) / $tck))}]
        if {$k >= $k1 && $k < $k2} {
            set m [expr {$m + ($tm - $tref0 - $k * $tck) * ($q - $qp) * 1e15}]
        }
        set tp $t; set qp $q
    }
    return [expr {$m / ($k2 - $k1)}]
}
fig dipole_fc_ns [dipole $wave [expr {$k_mash + 4}] [expr {$k_mash + $n_mash}]]

# tune ripple at fref over the logic's codes (whole cycles, a line removed)
set acm [fref_amplitude $wave 3 [expr {$k_mash + 4}] [expr {$k_mash + $n_mash}]]
set adm [fref_amplitude $wave 4 [expr {$k_mash + 4}] [expr {$k_mash + $n_mash}]]
fig ripple_fref_cm_uv [expr {$acm * 1e6}]
fig ripple_fref_dm_uv [expr {$adm * 1e6}]
fig i_pump_ma $ipump

# --- 3. The tune window's ends ---
# Phi +2, 0 on A, then -2 on B after a first B cycle
foreach v $vwin tag {lo hi} {
    if {$sampled} { break }
    set s {}
    lappend s [cyc 0 32 1] [cyc 0 32 1] [cyc 2 56 1] [cyc 0 32 1] [cyc -2 8 0] [cyc -2 8 0]
    set w [run_cycles win_$tag $s $trim $v]
    set qp [lindex [cycle_charge $w 2] 2]
    set q0 [lindex [cycle_charge $w 3] 2]
    set qm [lindex [cycle_charge $w 5] 2]
    set lin [bow $qm $q0 $qp]
    fig dac_lin_pct_$tag $lin
    if {abs($lin) > $linmax} { set linmax [expr {abs($lin)}] }
    # net charge slope against the lock voltage's: the gain the trim must follow
    set gv [expr {100.0 * (($qp - $qm) / 4.0 - $gmid) / $qtvco}]
    fig gain_shift_pct_$tag $gv
}
if {!$sampled} { fig dac_lin_pct $linmax }

# --- 4. Oscillator gain at the lock voltage ---
proc kvco_points {pts} {
    global vdd
    set t ""
    foreach p $pts {
        lassign $p band v
        for {set i 0} {$i < 4} {incr i} {
            append t "alter vb$i dc = [expr {(($band >> $i) & 1) ? $vdd : 0}]\n"
        }
        append t "alter vt dc = $v\n"
        append t "tran 5p 11n 0 5p\n"
        append t "let vd = v(tp)-v(tn)\n"
        append t "meas tran tper trig vd val=0 td=6n rise=1 targ vd val=0 td=6n rise=17\n"
        append t "let fg = 16/tper/1e9\necho \"f_ghz = \$&fg\"\n"
    }
    return $t
}
proc kvco_run {tag pts} {
    global rundir here vlock
    set log [bench::run $rundir $here/pump_kvco.sp [list VLOCK $vlock POINTS [kvco_points $pts] NCYC 16] {f_ghz} $tag]
    set out {}
    foreach {- v} [regexp -all -line -inline {^f_ghz = ([-+0-9.eE]+)} $log] { lappend out $v }
    if {[llength $out] != [llength $pts]} { bench::die "$tag: [llength $out] of [llength $pts] frequencies" }
    return $out
}
# the band that holds the jitter channel nearest the lock voltage
set ftarget 3.692595
lassign [kvco_run kvco_band [list [list 7 $vlock] [list 8 $vlock]]] f7 f8
set step [expr {$f7 - $f8}]
if {$step <= 0} { bench::die "kvco: band 8 ($f8 GHz) not below band 7 ($f7 GHz)" }
set band [expr {7 + int(round(($f7 - $ftarget) / $step))}]
if {$band < 0} { set band 0 }
if {$band > 15} { set band 15 }
set dv 0.0125
lassign [kvco_run kvco_pair [list [list $band [expr {$vlock - $dv}]] [list $band [expr {$vlock + $dv}]]]] fa fb
set kvco [expr {($fb - $fa) * 1e9 / (2 * $dv)}]
fig kvco_band $band
fig kvco_mhz_per_v [expr {$kvco / 1e6}]

# --- 5. Reference spur ---
# FM by the tune ripple's fref part: sideband = Kvco A / (2 fref)
set beta [expr {abs($kvco) * $acm / (2.0 * $fref)}]
if {$beta <= 0} { bench::die "ref_spur: no ripple at fref" }
fig ref_spur_dbc [expr {20.0 * log10($beta)}]
fig bench_seconds [expr {([clock milliseconds] - $t_start) / 1000.0}]
