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

# Cycle deck and its tools (timing, stimulus, charges)
source [file join $here lib cycles.tcl]
set vlock [format %.4f [expr {$vdd / 2.0 - 0.025}]]
set vwin {0.40 0.75}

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

# --- 1. Calibration: the trim for unity gain and the lock point ---
set c [calibrate $vlock $cvar]
foreach k {icp qtvco qdac12 trim tlock} { set $k [dict get $c $k] }
fig icp_ua $icp
fig dac_gain_trim42 [dict get $c g]
fig dac_gain_trim1 [dict get $c gb]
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

# Least-squares line through (x, y): slope, intercept, the largest residual and its x
proc line_fit {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set icpt [expr {($sy - $slope * $sx) / $n}]
    set rmax 0.0; set xmax [lindex $xs 0]
    foreach x $xs y $ys {
        set r [expr {$y - $icpt - $slope * $x}]
        if {abs($r) > abs($rmax)} { set rmax $r; set xmax $x }
    }
    return [list $slope $icpt $rmax $xmax]
}

# Bow of the net charge over Phi = -2, 0, +2 at the real dip, in % of the DAC's 48 codes
proc bow {qm q0 qp} {
    global qdac12
    return [expr {100.0 * ($q0 - ($qm + $qp) / 2.0) / (4.0 * $qdac12)}]
}

# steer change: each half's charge in the cycle after a change against the two after it
if {!$sampled} {
    dict for {n v} [steer_change $wave $k_st] { fig $n $v }

    # charge against Phi: a line through it, the rest
    set qs {}
    foreach p $phis k $k_phis {
        set qp [lindex [cycle_charge $wave $k] 2]
        set qphi($p) $qp
        lappend qs $qp
        fig charge_phi_[string map {- m . p} $p]_fc $qp
    }
    lassign [line_fit $phis $qs] slope - r -
    set nl [expr {abs($r)}]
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

# --- 3b. Phi in quarter steps (design review, DR39) ---
# at the window's top at slow, its bottom at fast (the shortest window): the net charge against a
# line over Phi = -2 .. 2, in % of the DAC's 48 codes; -2 .. -0.25 on B, 0 .. 2 on A, each half's
# first cycle left out
set vq [dict create slow 0.75 fast 0.40]
if {!$sampled && [dict exists $vq $corner]} {
    set s [list [cyc 0 32 0] [cyc 0 32 1] [cyc -2 8 0]]
    set ks {}
    set ps {}
    for {set i -8} {$i <= 8} {incr i} {
        set p [expr {$i / 4.0}]
        if {$i == 0} { lappend s [cyc 0 32 1] }
        lappend ks [llength $s]
        lappend ps $p
        lappend s [cyc $p [expr {32 + 3 * $i}] [expr {$i >= 0}]]
    }
    set w [run_cycles phi_quarter $s $trim [dict get $vq $corner]]
    set qs [lmap k $ks {lindex [cycle_charge $w $k] 2}]
    lassign [line_fit $ps $qs] - - nl pnl
    fig phi_quarter_vt_v [dict get $vq $corner]
    fig phi_quarter_nl_pct [expr {100.0 * abs($nl) / (4.0 * $qdac12)}]
    fig phi_quarter_nl_phi $pnl
}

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
bench::report_cpu
