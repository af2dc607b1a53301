# Steer bench
source [file join [file dirname [info script]] lib bench.tcl]

# Corner, run folder, part
# a second argument "change" runs the steer changes alone (the model bench's child)
set corner [bench::corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]]
set msb [expr {[lindex $argv 1] ne "change"}]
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
# Codes about the MSB
# Phi = 0 on half A: code 8, then 31 and 32 twice each
set k_msb [llength $seq]
if {$msb} { foreach c {8 31 32 31 32} { lappend seq [cyc 0 $c 1] } }
set wave [run_cycles steer $seq $trim $vlock]

# Charge after each change
dict for {n v} [steer_change $wave $k_st] { puts [format "%s = %.4f" $n $v] }

if {!$msb} { bench::report_cpu; exit 0 }

# Step from code 31 to 32
# a binary DAC steps one unit there: the MSB in, the five bits below it out; the unit is the
# mean step over codes 8 to 31 (the same UP each cycle, so the net charge falls by the DAC's)
set q {}
for {set k $k_msb} {$k < $k_msb + 5} {incr k} { lappend q [lindex [cycle_charge $wave $k] 2] }
lassign $q q8 q31a q32a q31b q32b
set q31 [expr {($q31a + $q31b) / 2.0}]
set lsb [expr {($q8 - $q31) / 23.0}]
if {$lsb <= 0} { bench::die "steer: no DAC step over codes 8 to 31 ([format %.2f $q8] and [format %.2f $q31] fC)" }
puts [format "steer: net charge at code 8 %.2f fC, 31 %.2f / %.2f, 32 %.2f / %.2f; unit %.3f fC" $q8 $q31a $q31b $q32a $q32b $lsb]
puts [format "dac_msb_step_lsb = %.4f" [expr {($q31 - ($q32a + $q32b) / 2.0) / $lsb}]]
bench::report_cpu
