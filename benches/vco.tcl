# Oscillator bench
source [file join [file dirname [info script]] lib bench.tcl]

set corner [bench::corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set rundir $::env(SIGNOFF_DIR)
} else {
    set rundir [file join $bench::root build runs vco $corner]
}
bench::prepare $rundir $corner
set vdd [bench::vdd $corner]
set deck [file join [file dirname [info script]] vco_tune.sp]

# Settings
# tank load of the CML buffer (vcobuf) while it is not built: one capacitor a side
set cwire_buf 15f
set ftarget 3.692595
set vlo 0.30
set vhi [expr {$vdd - 0.35}]
set vmid [expr {($vlo + $vhi) / 2.0}]
set wlo 0.40
set whi 0.75
set dv 0.025

# Bits of a band as alter lines
proc bits_text {b v} {
    set t ""
    foreach s {3 2 1 0} { append t "alter vb$s dc = [expr {(($b >> $s) & 1) ? $v : 0}]\n" }
    return $t
}

# One transient a point
# Each point: band, vt, supply, stop time, start of the count, cycles counted, ramp (pwl list or "").
# The frequency comes from ncyc rising zero crossings of v(tp) - v(tn) after tmeas.
proc tran_text {k b vt v tstop tmeas ncyc ramp} {
    set thalf [expr {($tmeas + $tstop) / 2.0}]
    set t [bits_text $b $v]
    append t "alter vdd dc = $v\nalter vbb dc = $v\nalter vt dc = $vt\n"
    if {$ramp eq ""} { set ramp {0 0 1n 0} }
    append t "alter @vramp\[pwl\] = \[ $ramp \]\n"
    append t "tran 5p $tstop 0 5p\n"
    append t "let vd = v(tp) - v(tn)\n"
    append t "let itail = @n.xvco.xcore.xm8.nsg13_lv_pmos\[ids\]\n"
    append t "meas tran tper trig vd val=0 td=$tmeas rise=1 targ vd val=0 td=$tmeas rise=[expr {$ncyc + 1}]\n"
    append t "meas tran itavg avg itail from=$tmeas to=$tstop\n"
    append t "meas tran vmax max vd from=$tmeas to=$tstop\n"
    append t "meas tran vmin min vd from=$tmeas to=$tstop\n"
    append t "meas tran va1 max vd from=$tmeas to=$thalf\n"
    append t "meas tran va2 max vd from=$thalf to=$tstop\n"
    append t "let fghz = $ncyc / tper / 1e9\n"
    append t "let ima = itavg * 1e3\n"
    append t "let vpp = vmax - vmin\n"
    append t "let grow = va2 / va1\n"
    # print keeps numdgt's 10 digits (echo keeps 6: 10 kHz, too coarse for the tune step)
    append t "echo \"pt $k $b $vt\"\nprint fghz\nprint ima\nprint vpp\nprint grow\n"
    # a failed measure keeps its old value: clear them before the next point
    append t "destroy all\nlet tper = 0\nlet va1 = 1\nlet va2 = 0\n"
    return $t
}

# Run a deck text; returns the log
proc run_text {ctl tag} {
    global rundir deck cwire_buf
    return [bench::run $rundir $deck [list POINTS $ctl CWBUF $cwire_buf] {} vco_$tag]
}

# Run points
# pts: list of {band vt ?vdd? ?tstop tmeas ncyc? ?ramp?}; returns {band vt f_ghz i_ma vpp} a point.
proc run_points {pts tag} {
    global vdd
    set ctl "save all @n.xvco.xcore.xm8.nsg13_lv_pmos\[ids\]\n"
    set k 0
    foreach p $pts {
        lassign $p b vt v tstop tmeas ncyc ramp
        if {$v eq ""} { set v $vdd }
        if {$tstop eq ""} { lassign {8.5e-9 4e-9 12} tstop tmeas ncyc }
        append ctl [tran_text $k $b $vt $v $tstop $tmeas $ncyc $ramp]
        incr k
    }
    set log [run_text $ctl $tag]
    set out {}
    # the point's own lines: "pt k band vt", then fghz, ima, vpp, grow = value
    set text ""
    foreach l [split $log \n] { if {[regexp {^(pt |fghz|ima|vpp|grow)} $l]} { append text $l \n } }
    set groups [regexp -all -inline {pt (\d+) (\d+) (\S+)\s+fghz\s*=\s*(\S+)\s+ima\s*=\s*(\S+)\s+vpp\s*=\s*(\S+)\s+grow\s*=\s*(\S+)} $text]
    foreach {- k b vt f i vpp grow} $groups {
        if {![string is double -strict $f] || $f <= 0} { bench::die "$tag: no oscillation at band $b, vt $vt" }
        # a sustained oscillation: a real swing, not shrinking between the two halves of the count
        if {$vpp < 0.2 || $grow < 0.95} {
            bench::die "$tag: band $b, vt $vt: no sustained oscillation (swing $vpp Vpp, late/early $grow)"
        }
        lappend out [list $b $vt $f $i $vpp]
    }
    if {[llength $out] != [llength $pts]} {
        bench::die "$tag: [llength $out] of [llength $pts] points measured"
    }
    return $out
}

# Tune voltage for frequency f
# linear interpolation on a list of {vt f} sorted by vt (f rising with vt)
proc vt_for {curve f} {
    set prev {}
    foreach p $curve {
        lassign $p v ff
        if {$prev ne ""} {
            lassign $prev v0 f0
            if {($f - $f0) * ($f - $ff) <= 0 && $ff != $f0} {
                return [expr {$v0 + ($f - $f0) * ($v - $v0) / ($ff - $f0)}]
            }
        }
        set prev $p
    }
    return ""
}

# 1. Bands
# every band at both tune ends, 12 cycles a point
set pts {}
for {set b 0} {$b < 16} {incr b} {
    foreach vt [list $vlo $vhi] { lappend pts [list $b [format %.4f $vt]] }
}
set res [run_points $pts bands]
foreach r $res {
    lassign $r b vt f
    lappend curve($b) [list $vt $f]
}
set f_low 1e9
foreach p $curve(15) { set f_low [expr {min($f_low, [lindex $p 1])}] }
set f_high 0
foreach p $curve(0) { set f_high [expr {max($f_high, [lindex $p 1])}] }
for {set b 0} {$b < 16} {incr b} {
    set fmin($b) 1e9; set fmax($b) 0
    foreach p $curve($b) {
        set fmin($b) [expr {min($fmin($b), [lindex $p 1])}]
        set fmax($b) [expr {max($fmax($b), [lindex $p 1])}]
    }
}
# overlap of adjacent bands in band steps
# the pair's step: the mean of its steps at the two tune ends
set ovl 1e9
for {set b 0} {$b < 15} {incr b} {
    set c [expr {$b + 1}]
    set step [expr {($fmin($b) - $fmin($c) + $fmax($b) - $fmax($c)) / 2.0}]
    if {$step <= 0} { bench::die "bands $b and $c not in order (step $step GHz)" }
    set o [expr {($fmax($c) - $fmin($b)) / $step}]
    if {$o < $ovl} { set ovl $o; set ovlband $b }
}

# 2. Band in use
# the band holding ftarget nearest mid tune
set best ""
for {set b 0} {$b < 16} {incr b} {
    set v [vt_for $curve($b) $ftarget]
    if {$v eq ""} continue
    if {$best eq "" || abs($v - $vmid) < abs($bestv - $vmid)} { set best $b; set bestv $v }
}
if {$best eq ""} { bench::die "no band holds $ftarget GHz" }

# its tune curve in 25 mV steps
# over the window (the tune ends come from step 1), 30 cycles a point
set vts {}
for {set k 0} {$wlo + $dv * $k <= $whi + 1e-9} {incr k} { lappend vts [format %.4f [expr {$wlo + $dv * $k}]] }
set pts {}
foreach v $vts { lappend pts [list $best $v $vdd 14e-9 5e-9 30] }
set res2 [run_points $pts tune]
set fine {}
foreach r $res2 { lappend fine [list [lindex $r 1] [lindex $r 2]] }
foreach p $curve($best) {
    if {[lindex $p 0] < $wlo - 1e-6 || [lindex $p 0] > $whi + 1e-6} { lappend fine $p }
}
set fine [lsort -real -index 0 $fine]
set vtj [vt_for $fine $ftarget]
if {$vtj eq ""} { bench::die "band $best does not reach $ftarget GHz in 25 mV steps" }

# local gains, MHz/V
set kw {}
for {set k 0} {$k < [llength $fine] - 1} {incr k} {
    lassign [lindex $fine $k] v1 f1
    lassign [lindex $fine [expr {$k + 1}]] v2 f2
    set kv [expr {($f2 - $f1) / ($v2 - $v1) * 1e3}]
    if {$v1 >= $wlo - 1e-6 && $v2 <= $whi + 1e-6} { lappend kw $kv }
    if {$vtj >= $v1 && $vtj <= $v2} { set kvco $kv }
}
set kmin [tcl::mathfunc::min {*}$kw]
set kmax [tcl::mathfunc::max {*}$kw]
set kspread [expr {100.0 * ($kmax - $kmin) / ($kmax + $kmin)}]

# current and swing at the nearest point
set near [lindex $res2 0]
foreach r $res2 { if {abs([lindex $r 1] - $vtj) < abs([lindex $near 1] - $vtj)} { set near $r } }
set icore [lindex $near 3]
set vpp [lindex $near 4]
set v0 [format %.4f [lindex $near 1]]

# 3. Supply pushing
# vdd +- 25 mV at that tune point
set res3 [run_points [list [list $best $v0 [expr {$vdd - 0.025}] 14e-9 5e-9 30] \
                           [list $best $v0 [expr {$vdd + 0.025}] 14e-9 5e-9 30]] push]
set push [expr {([lindex $res3 1 2] - [lindex $res3 0 2]) / 0.05 * 1e3}]

# 4. Tune step
# 10 mV at 10 ns: the frequency over 18 cycles from 27.5 ns (about 20 ns after the step) against no step
# and against the new tune held from the start
set step {0 0 10n 0 10.01n 0.01}
set pts [list [list $best $v0 $vdd 33e-9 27.5e-9 18] \
              [list $best $v0 $vdd 33e-9 27.5e-9 18 $step] \
              [list $best [format %.4f [expr {$v0 + 0.01}]] $vdd 33e-9 27.5e-9 18]]
set res4 [run_points $pts step]
lassign [lmap r $res4 {lindex $r 2}] fa fb fc
if {$fc == $fa} { bench::die "tune step: no frequency change" }
set settle [expr {100.0 * ($fb - $fa) / ($fc - $fa)}]

# 5. Tune-line capacitance
# both halves' current on a 10 mV/ns ramp at 10-12 ns, averaged over whole tank periods
set ctl [bits_text $best $vdd]
append ctl "alter vt dc = $v0\nalter @vramp\[pwl\] = \[ 0 0 10n 0 12n 0.02 \]\n"
append ctl "tran 5p 12n 0 5p\nlet vd = v(tp) - v(tn)\n"
append ctl "meas tran ta when vd=0 rise=20\nmeas tran tb when vd=0 rise=36\n"
append ctl "meas tran tc when vd=0 rise=1 td=10.1n\nmeas tran td when vd=0 rise=7 td=10.1n\n"
append ctl "meas tran i_flat avg i(vt) from=\$&ta to=\$&tb\n"
append ctl "meas tran i_ramp avg i(vt) from=\$&tc to=\$&td\n"
append ctl "let ct = (i_flat - i_ramp) / 1e7 / 2\necho \"ct = \$&ct\"\n"
set ct [bench::meas [run_text $ctl ct] ct]
if {$ct eq "" || $ct <= 0} { bench::die "tune-line capacitance not measured or not positive ($ct)" }

# 6. Start-up margin
# op and AC at vt = vlo in bands 0, 5, 10 and 15 (the margin falls with the band code: the lowest
# band has the lowest Rp and the most bank loss); Y = 1/v(tp,tn) = G_tank - G_neg + jB,
# G_neg = (gm_n + gm_p)/2 of the pairs, margin = G_neg / (Re Y + G_neg) where Im Y = 0
proc startup_text {rq} {
    global vdd vlo
    set t "alter rq = $rq\nalter vt dc = $vlo\n"
    foreach b $::su_bands {
        append t [bits_text $b $vdd]
        append t "op\nlet gmn = @n.xvco.xcore.xm1.nsg13_lv_nmos\[gm\]\nlet gmp = @n.xvco.xcore.xm3.nsg13_lv_pmos\[gm\]\n"
        append t "let gneg = (gmn + gmp) / 2\nset gnv = \"\$&gneg\"\nac lin 201 2.6g 4.6g\nlet y = 1 / (v(tp) - v(tn))\n"
        append t "let yre = real(y)\nlet yim = imag(y)\nmeas ac f0 when yim=0 cross=1\nmeas ac gre find yre at=f0\n"
        append t "let gn = \$gnv\nlet m = gn / (gre + gn)\necho \"su $b \$&m\"\ndestroy all\nlet f0 = 0\nlet gre = -1e9\n"
    }
    return $t
}
set su_bands {0 5 10 15}
foreach {rq name} {1e-6 q10 0.927 q8} {
    set log [run_text [startup_text $rq] startup_$name]
    set worst 1e9; set n 0
    foreach line [split $log \n] {
        if {[regexp {^su\s+(\d+)\s+(\S+)} $line -> b m]} {
            if {![string is double -strict $m] || $m <= 0} { bench::die "start-up: band $b not measured" }
            incr n
            if {$m < $worst} { set worst $m; set wband($name) $b }
        }
    }
    if {$n != [llength $su_bands]} { bench::die "start-up: $n of [llength $su_bands] bands measured" }
    set su($name) $worst
}

# Table for the plots
set t "# vco tuning table, corner $corner, vdd $vdd V, Cwire_buf $cwire_buf a side\n# band vt_V f_GHz\n"
foreach r [concat $res $res2] {
    lassign $r b vt f
    dict set rows [format "%02d %.4f" $b $vt] $f
}
foreach key [lsort [dict keys $rows]] {
    lassign $key b vt
    append t [format "%2d %.4f %.6f\n" [scan $b %d] $vt [dict get $rows $key]]
}
bench::spit [file join $rundir vco_table.txt] $t

puts "f_low_ghz = [format %.4f $f_low]"
puts "f_high_ghz = [format %.4f $f_high]"
puts "overlap_steps = [format %.3f $ovl]"
puts "overlap_band = $ovlband"
puts "band_jitter = $best"
puts "vt_jitter = [format %.4f $vtj]"
puts "kvco_mhz_per_v = [format %.1f $kvco]"
puts "kvco_min_mhz_per_v = [format %.1f $kmin]"
puts "kvco_max_mhz_per_v = [format %.1f $kmax]"
puts "kvco_spread_pct = [format %.2f $kspread]"
puts "ct_pf = [format %.4f [expr {$ct * 1e12}]]"
puts "step_settle_pct = [format %.2f $settle]"
puts "pushing_mhz_per_v = [format %.1f $push]"
puts "startup_gmrp = [format %.3f $su(q10)]"
puts "startup_band = $wband(q10)"
puts "startup_gmrp_q8 = [format %.3f $su(q8)]"
puts "i_core_ma = [format %.3f $icore]"
puts "swing_vpp_diff = [format %.3f $vpp]"
bench::report_cpu
exit 0
