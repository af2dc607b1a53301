# Block deck runner
source [file join [file dirname [info script]] bench.tcl]
lassign $argv deck corner rundir mode
if {$deck eq ""} { bench::die "usage: tclsh benches/lib/run_deck.tcl DECK ?CORNER? ?RUNDIR? ?mismatch?" }
if {$mode ni {"" mismatch}} { bench::die "run_deck: the fourth word is mismatch or nothing, not $mode" }
set corner [bench::corner [expr {$corner eq "" ? "tt" : $corner}]]
if {[info exists ::env(SIGNOFF_DIR)]} { set rundir $::env(SIGNOFF_DIR) }
if {$rundir eq ""} { set rundir build/runs/[file rootname [file tail $deck]]/$corner }
# the kit's mismatch models (seed 1) where asked
bench::prepare $rundir $corner [expr {$mode eq "mismatch"}]
set log [bench::run $rundir $deck]
foreach line [split $log \n] {
    if {[regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*[-+0-9.eE]+\s*$} $line]} { puts [string trim $line] }
}
bench::report_cpu
