#!/usr/bin/env tclsh
# run.tcl -- the logic's RTL bench for mash111 and pnc.
#   tclsh rtl/tb/run.tcl [RUN_FOLDER]        (from the repository root; default build/runs/rtl)
# Lints (Verilator), checks synthesis (Yosys, read_slang), compiles and runs the two Icarus
# benches, runs the d_cosim smoke deck (rtl/cosim/smoke.tcl), counts the PASS/FAIL lines,
# and ends with
#   failures = N
#   K passed, N failed
# exit status 1 when N > 0. A tool that is missing, a build that fails, or a simulation that
# ends without its "tb done" line counts as a failure.

set root [file normalize [file join [file dirname [info script]] .. ..]]
set run  [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build runs rtl]}]
set run  [file normalize $run]
file mkdir $run
cd $run
set env(TMPDIR) /tmp

set rtl  [list [file join $root rtl mash111.sv] [file join $root rtl pnc.sv]]
set tb   [file join $root rtl tb]
set seq  [file join $root tests cases pnc_channel_sequence.txt]

set passed 0
set failed 0

proc fail {msg} { global failed; incr failed; puts "FAIL $msg" }
proc pass {msg} { global passed; incr passed; puts "PASS $msg" }

# run a command, return {ok output}; the output holds stdout and stderr
proc run_cmd {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    return [list [expr {$rc == 0}] $out]
}

# Count one simulation's PASS/FAIL lines; no "tb done" line is a failure.
proc sim {name vvp log} {
    global passed failed
    lassign [run_cmd vvp -n $vvp] ok out
    set fh [open $log w]; puts $fh $out; close $fh
    set done 0
    foreach line [split $out \n] {
        if {[string match "PASS *" $line]} { incr passed; puts $line }
        if {[string match "FAIL *" $line]} { incr failed; puts $line }
        if {[string match "tb done*" $line]} { set done 1 }
    }
    if {!$ok || !$done} { fail "$name: simulation did not finish (see $log)" }
}

# 1. lint
foreach top {mash111 pnc} {
    lassign [run_cmd verilator --lint-only -Wall -Wno-UNUSEDPARAM --top-module $top {*}$rtl] ok out
    if {$ok} { pass "lint $top: verilator -Wall clean" } else { fail "lint $top: [lindex [split $out \n] 0]" }
}

# 2. synthesis: generic cells, no latches
foreach top {mash111 pnc} {
    set script "read_slang [join $rtl] --top $top; synth -top $top; select -assert-none t:\$dlatch* t:\$_DLATCH*; stat"
    lassign [run_cmd yosys -q -l synth_$top.log -p $script] ok out
    if {$ok} { pass "synth $top: yosys read_slang + synth, no latches" } else { fail "synth $top: [lindex [split $out \n] 0]" }
}

# 3. cycle bench: checks (1), (2), (3), (5)
set vvp [file join $run tb_mash_pnc.vvp]
lassign [run_cmd iverilog -g2012 -Ptb_mash_pnc.P_LATENCY=0 -Ptb_mash_pnc.SEQ="$seq" -o $vvp {*}$rtl [file join $tb tb_mash_pnc.sv]] ok out
if {$ok} { sim tb_mash_pnc $vvp tb_mash_pnc.log } else { fail "build tb_mash_pnc: $out" }

# 4. divider bench: check (4) at both divider latencies
foreach lat {0 1} {
    set vvp [file join $run tb_edge_$lat.vvp]
    lassign [run_cmd iverilog -g2012 -Ptb_edge.P_LATENCY=$lat -o $vvp {*}$rtl [file join $tb tb_edge.sv]] ok out
    if {$ok} { sim tb_edge_$lat $vvp tb_edge_$lat.log } else { fail "build tb_edge P_LATENCY=$lat: $out" }
}

# 5. the d_cosim wrapper in ngspice (outputs move)
lassign [run_cmd tclsh [file join $root rtl cosim smoke.tcl] [file join $run smoke]] ok out
set line [lindex [lsearch -all -inline -regexp [split $out \n] {^(PASS|FAIL) cosim_smoke}] 0]
if {$ok && [string match "PASS *" $line]} { incr passed; puts $line } else { fail "cosim_smoke: [expr {$line eq {} ? $out : $line}]" }

puts "failures = $failed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
