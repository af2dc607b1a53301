# Pump DC bench
source [file join [file dirname [info script]] lib bench.tcl]

# Corner and run folder
set corner [bench::corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set rundir $::env(SIGNOFF_DIR)
} else {
    set rundir [file join $bench::root build runs pump_dc $corner]
}
bench::prepare $rundir $corner
set vdd [bench::vdd $corner]
set here [file dirname [info script]]
set t_start [clock milliseconds]

# Tune window and lock voltage
# the pump bench's: its window ends and vdd / 2 less 25 mV
set vlock [format %.4f [expr {$vdd / 2.0 - 0.025}]]
set vwin {0.40 0.75}

proc fig {name value} { puts [format "%s = %.6g" $name $value] }

# UP and DN over the tune window
set pts ""
foreach v [list [lindex $vwin 0] $vlock [lindex $vwin 1]] tag {lo mid hi} {
    append pts "alter va dc = $v\nalter vup dc = $vdd\nalter vupb dc = 0\nalter vdn dc = 0\nalter vdnb dc = $vdd\nop\n"
    append pts "let iu = 1e6*i(va)\necho \"i_up_ua_$tag = \$&iu\"\n"
    append pts "alter vup dc = 0\nalter vupb dc = $vdd\nalter vdn dc = $vdd\nalter vdnb dc = 0\nop\n"
    append pts "let id = -1e6*i(va)\necho \"i_dn_ua_$tag = \$&id\"\n"
}
# UP at each icp code
# at the lock voltage, then back to the reset code 4
append pts "alter va dc = $vlock\nalter vup dc = $vdd\nalter vupb dc = 0\nalter vdn dc = 0\nalter vdnb dc = $vdd\n"
for {set k 0} {$k < 8} {incr k} {
    foreach b {2 1 0} { append pts "alter vi$b dc = [expr {(($k >> $b) & 1) * $vdd}]\n" }
    append pts "op\nlet iu = 1e6*i(va)\necho \"i_up_ua_code$k = \$&iu\"\n"
}
append pts "alter vi2 dc = $vdd\nalter vi1 dc = 0\nalter vi0 dc = 0\n"
set log [bench::run $rundir $here/pump_dc.sp [list POINTS $pts] {i_up_ua_mid i_dn_ua_hi i_up_ua_code7} dc]

# UP against DN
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

# Steps of the icp code
# against the reset code's current
set i4 [bench::meas $log i_up_ua_code4]
set steps {}
for {set k 0} {$k < 8} {incr k} {
    set ik [bench::meas $log i_up_ua_code$k]
    fig icp_code${k}_rel [expr {$ik / $i4}]
    if {$k > 0} { lappend steps [expr {100.0 * ($ik - $iprev) / $i4}] }
    set iprev $ik
}
fig icp_step_pct_min [tcl::mathfunc::min {*}$steps]
fig icp_step_pct_max [tcl::mathfunc::max {*}$steps]
fig bench_seconds [expr {([clock milliseconds] - $t_start) / 1000.0}]
bench::report_cpu
