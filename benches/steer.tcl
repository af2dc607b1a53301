# Steer bench
source [file join [file dirname [info script]] lib bench.tcl]

# Corner and run folder
set corner [bench::corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set rundir $::env(SIGNOFF_DIR)
} else {
    set rundir [file join $bench::root build runs steer $corner]
}
bench::prepare $rundir $corner
set vdd [bench::vdd $corner]
set here [file dirname [info script]]
source [file join $here lib cycles.tcl]

# Lock point
# trim at its middle, tune at the window's middle; the divider edge placed so that a Phi = 0
# cycle nets no charge (a short run: Phi = 0, then one Tvco more UP)
set vlock [format %.4f [expr {$vdd / 2.0 - 0.025}]]
set tlock [expr {2.67 * $tvco}]
set trim 42
set bal {}
lappend bal [cyc 0 32 1] [cyc 0 32 0] [cyc 0 32 1] [cyc 1 32 1] [cyc 0 32 1]
set wave [run_cycles bal $bal $trim $vlock]
set q0 [lindex [cycle_charge $wave 2] 2]
set icp [expr {([lindex [cycle_charge $wave 3] 2] - $q0) / $tvco}]
set tlock [expr {$tlock - $q0 / $icp}]
puts [format "steer: Phi = 0 cycle %.2f fC at 2.67 Tvco, Icp %.1f uA: divider %.1f ps after ref" \
    $q0 $icp [expr {$tlock * 1e3}]]

# Warm-up, then steer changes
# both halves twice, then A B B B A A A at Phi = 0 (code 32)
set seq {}
lappend seq [cyc 0 32 1] [cyc 0 32 0] [cyc 0 32 1] [cyc 0 32 0]
set k_st [llength $seq]
foreach s {1 0 0 0 1 1 1} { lappend seq [cyc 0 32 $s] }
set wave [run_cycles steer $seq $trim $vlock]

# Charge after each change
# each half's charge in the cycle after a change against the mean of the two after it
set dmax 0
foreach k [list [expr {$k_st + 1}] [expr {$k_st + 4}]] tag {b a} {
    set qc [cycle_charge $wave $k]
    set q1 [cycle_charge $wave [expr {$k + 1}]]
    set q2 [cycle_charge $wave [expr {$k + 2}]]
    foreach i {0 1} half {a b} {
        set d [expr {[lindex $qc $i] - ([lindex $q1 $i] + [lindex $q2 $i]) / 2.0}]
        puts [format "steer_change_to_%s_q%s_fc = %.4f" $tag $half $d]
        if {abs($d) > $dmax} { set dmax [expr {abs($d)}] }
    }
    puts [format "steer: to %s: cycle %d carries %.2f fC (A %.2f, B %.2f), the next two %.2f and %.2f" \
        $tag $k [lindex $qc 2] [lindex $qc 0] [lindex $qc 1] [lindex $q1 2] [lindex $q2 2]]
}
puts [format "steer_change_fc = %.4f" $dmax]
