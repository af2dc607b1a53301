# vco.tcl -- the oscillator bench (signoff command bench `vco`).
#
# Sweeps the 16 bands of the vco (transistors, coil_pi beside it on tp/tn) over the tune range
# vt = 0.30 V ... vdd - 0.35 V, vta = vtb moved together, one transient a (band, tune) point
# (benches/vco_tune.sp), and prints:
#   f_low_ghz       lowest frequency of the lowest band (B = 15) over the tune range
#   f_high_ghz      highest frequency of the highest band (B = 0)
#   overlap_steps   smallest overlap of two adjacent bands, [f_max(B+1) - f_min(B)], in that
#                   pair's band step [f(B, vmid) - f(B+1, vmid)]
#   band_jitter     band whose tune range holds 3.692595 GHz nearest mid tune
#   vt_jitter       tune voltage in that band giving 3.692595 GHz
#   kvco_mhz_per_v  common-mode gain there, slope over vt_jitter +- 0.05 V
#   i_core_ma       tail current (average over the cycle) at that point
#   swing_vpp_diff  differential peak-to-peak tank swing at that point
# and writes vco_table.txt (band, vt, f_ghz) into the run folder for the loop bench.
# Run by hand: tclsh benches/vco.tcl ?CORNER?  (folder build/runs/vco/CORNER)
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

# Tank load of the CML buffer (vcobuf) while it is not built: one capacitor a side.
set cwire_buf 15f
set ftarget 3.692595
set vlo 0.30
set vhi [expr {$vdd - 0.35}]
set vmid [expr {($vlo + $vhi) / 2.0}]
set tstop 13n
set tmeas 6n
set ncyc 20

# Control text for a list of {band vt} points: set the bits and the tune, one transient,
# frequency from ncyc rising zero crossings of v(tp)-v(tn) after tmeas.
proc points_text {pts} {
    global vdd tstop tmeas ncyc
    set thalf [expr {([string trimright $tmeas n] + [string trimright $tstop n]) / 2.0}]n
    set t "save all @n.xvco.xcore.xm8.nsg13_lv_pmos\[ids\]\n"
    set k 0
    foreach p $pts {
        lassign $p b vt
        foreach s {3 2 1 0} {
            append t "alter vb$s dc = [expr {(($b >> $s) & 1) ? $vdd : 0}]\n"
        }
        append t "alter vt dc = $vt\n"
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
        append t "echo \"pt $k $b $vt \$&fghz \$&ima \$&vpp \$&grow\"\n"
        append t "destroy all\n"
        incr k
    }
    return $t
}

# Run a list of points; returns a list of {band vt f_ghz i_ma vpp}.
proc run_points {pts tag} {
    global rundir deck cwire_buf
    set sub [list POINTS [points_text $pts] CWBUF $cwire_buf]
    set text [bench::slurp $deck]
    dict for {k v} $sub { set text [string map [list @$k@ $v] $text] }
    set d [file join $rundir vco_tune_$tag.sp]
    bench::spit $d $text
    set log [bench::run $rundir $d]
    set out {}
    foreach line [split $log \n] {
        if {[regexp {^pt\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> k b vt f i vpp grow]} {
            if {![string is double -strict $f] || $f <= 0} { bench::die "no oscillation at band $b, vt $vt" }
            # a sustained oscillation: a real swing, not shrinking between the two halves of the window
            if {$vpp < 0.2 || $grow < 0.95} {
                bench::die "band $b, vt $vt: no sustained oscillation (swing $vpp Vpp, late/early $grow)"
            }
            lappend out [list $b $vt $f $i $vpp]
        }
    }
    if {[llength $out] != [llength $pts]} {
        bench::die "$tag: [llength $out] of [llength $pts] points measured"
    }
    return $out
}

# Linear interpolation of vt for frequency f on a sorted list of {vt f} (f monotonic in vt).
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

# --- pass 1: every band at both tune ends and mid tune
set pts {}
for {set b 0} {$b < 16} {incr b} {
    foreach vt [list $vlo $vmid $vhi] { lappend pts [list $b [format %.4f $vt]] }
}
set res [run_points $pts sweep]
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
        if {abs([lindex $p 0] - $vmid) < 1e-3} { set fm($b) [lindex $p 1] }
    }
}
set ovl 1e9
for {set b 0} {$b < 15} {incr b} {
    set c [expr {$b + 1}]
    set step [expr {$fm($b) - $fm($c)}]
    if {$step <= 0} { bench::die "bands $b and $c not in order (step $step GHz)" }
    set o [expr {($fmax($c) - $fmin($b)) / $step}]
    if {$o < $ovl} { set ovl $o; set ovlband $b }
}

# --- band for the jitter point: holds ftarget, vt nearest mid tune
set best ""
for {set b 0} {$b < 16} {incr b} {
    set v [vt_for $curve($b) $ftarget]
    if {$v eq ""} continue
    if {$best eq "" || abs($v - $vmid) < abs($bestv - $vmid)} { set best $b; set bestv $v }
}
if {$best eq ""} { bench::die "no band holds $ftarget GHz" }

# --- pass 2: that band, around the estimated vt, for vt_jitter and Kvco
set dv 0.05
set vlist {}
foreach d [list -$dv 0 $dv] {
    set v [expr {min($vhi, max($vlo, $bestv + $d))}]
    lappend vlist [format %.4f $v]
}
set pts2 {}
foreach v [lsort -unique -real $vlist] { lappend pts2 [list $best $v] }
set res2 [run_points $pts2 jitter]
set fine $curve($best)
foreach r $res2 { lappend fine [list [lindex $r 1] [lindex $r 2]] }
set fine [lsort -real -index 0 -unique $fine]
set vtj [vt_for $fine $ftarget]
if {$vtj eq ""} { set vtj $bestv }
lassign [lindex $res2 0] - va fa
lassign [lindex $res2 end] - vb fb
set kvco [expr {($fb - $fa) / ($vb - $va) * 1e3}]
set mid [lindex $res2 [expr {[llength $res2] / 2}]]
set icore [lindex $mid 3]
set vpp [lindex $mid 4]

# --- table for the loop bench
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
puts "i_core_ma = [format %.3f $icore]"
puts "swing_vpp_diff = [format %.3f $vpp]"
exit 0
