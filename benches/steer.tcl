# Steer bench
source [file join [file dirname [info script]] lib bench.tcl]

# Corner and run folder
set corner [bench::corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]]
set rundir [file join $bench::root build runs steer $corner]
if {[info exists ::env(SIGNOFF_DIR)]} { set rundir $::env(SIGNOFF_DIR) }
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
dict for {n v} [steer_change $wave $k_st] { puts [format "%s = %.4f" $n $v] }
