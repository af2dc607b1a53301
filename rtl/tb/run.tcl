# Logic bench

set root [file normalize [file join [file dirname [info script]] .. ..]]
set run  [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build runs rtl]}]
set run  [file normalize $run]
file mkdir $run
cd $run
set env(TMPDIR) /tmp

set rtl  [lsort [glob [file join $root rtl *.sv]]]
set tb   [file join $root rtl tb]
set seq  [file join $root tests cases pnc_channel_sequence.txt]
set pts  [file join $root tests cases logic_points.txt]
set mods {}
foreach f $rtl { lappend mods [file rootname [file tail $f]] }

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
proc count_sim {name ok out log} {
    global passed failed
    set fh [open $log w]; puts $fh $out; close $fh
    set done 0
    foreach line [split $out \n] {
        if {[string match "PASS *" $line]} { incr passed; puts $line }
        if {[string match "FAIL *" $line]} { incr failed; puts $line }
        if {[string match "tb done*" $line]} { set done 1 }
    }
    if {!$ok || !$done} { fail "$name: simulation did not finish (see $log)" }
}
proc sim {name vvp log args} {
    lassign [run_cmd vvp -n $vvp {*}$args] ok out
    count_sim $name $ok $out $log
}
# The same in two steps, so that independent runs go side by side
proc sim_start {vvp args} { return [open |[list vvp -n $vvp {*}$args 2>@1] r] }
proc sim_finish {name chan log} {
    set out [read $chan]
    set ok [expr {![catch {close $chan}]}]
    count_sim $name $ok $out $log
}

# 0. the long cycle bench, started first, read at the end
set vvp_mp [file join $run tb_mash_pnc.vvp]
lassign [run_cmd iverilog -g2012 -Ptb_mash_pnc.P_LATENCY=0 -Ptb_mash_pnc.SEQ="$seq" -o $vvp_mp \
    [file join $root rtl mash111.sv] [file join $root rtl pnc.sv] [file join $tb tb_mash_pnc.sv]] ok_mp out_mp
set chan_mp ""
if {$ok_mp} { set chan_mp [open "|vvp -n $vvp_mp 2>@1" r] }

# 1. lint
foreach top $mods {
    lassign [run_cmd verilator --lint-only -Wall --top-module $top {*}$rtl] ok out
    if {$ok} { pass "lint $top: verilator -Wall clean" } else { fail "lint $top: [lindex [split $out \n] 0]" }
}

# 2. synthesis: generic cells, no latches
foreach top $mods {
    set script "read_slang [join $rtl] --top $top; synth -top $top; select -assert-none t:\$dlatch* t:\$_DLATCH*; stat"
    lassign [run_cmd yosys -q -l synth_$top.log -p $script] ok out
    if {$ok} { pass "synth $top: yosys read_slang + synth, no latches" } else { fail "synth $top: [lindex [split $out \n] 0]" }
}
# pll_logic on the kit's cells (typical library): its count, for the record
set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
if {![info exists ::env(PDK_ROOT)] || ![file exists $lib]} {
    fail "synth_cells pll_logic: no sg13g2_stdcell library ($lib)"
} else {
    set script "read_slang [join $rtl] --top pll_logic; synth -top pll_logic -flatten; dfflibmap -liberty $lib; abc -liberty $lib; opt_clean; select -assert-none t:\$dlatch* t:\$_DLATCH*; stat -liberty $lib"
    lassign [run_cmd yosys -q -l synth_cells.log -p $script] ok out
    set fh [open synth_cells.log]; set log [read $fh]; close $fh
    if {$ok && [regexp {(\d+)\s+cells\n} $log -> ncell] && [regexp {Chip area for (?:top )?module '\\?pll_logic':\s+([0-9.]+)} $log -> area]} {
        pass "synth_cells pll_logic: $ncell sg13g2_stdcell cells, [format %.0f $area] um2 (typical library, no placement)"
    } else {
        fail "synth_cells pll_logic: mapping failed or no count (see synth_cells.log)"
    }
}

# 3. divider and crossing bench: lock offset over +-20 % gain error, the three corners' fdiv_raw
#    leads, three channels (tests/cases/logic_points.txt); P_LATENCY 1 at the typical point
foreach lat {0 1} {
    set vvp [file join $run tb_edge_$lat.vvp]
    lassign [run_cmd iverilog -g2012 -Ptb_edge.P_LATENCY=$lat -o $vvp \
        [file join $root rtl mash111.sv] [file join $root rtl pnc.sv] [file join $tb tb_edge.sv]] ok out
    if {!$ok} { fail "build tb_edge P_LATENCY=$lat: $out"; continue }
}
if {![file exists $pts]} {
    fail "tb_edge: no sweep points ($pts)"
} else {
    set fh [open $pts]; set lines [split [read $fh] \n]; close $fh
    set npt 0
    foreach line $lines {
        if {[regexp {^\s*#} $line] || [string trim $line] eq ""} continue
        if {[llength $line] != 6} { fail "tb_edge: unparsed point line: $line"; continue }
        lassign $line lat gain lead nint frac nedge
        incr npt
        set vvp [file join $run tb_edge_$lat.vvp]
        if {![file exists $vvp]} { fail "tb_edge P_LATENCY=$lat: not built"; continue }
        sim "tb_edge $line" $vvp tb_edge_$npt.log +gain=$gain +lead=$lead +nint=$nint +frac=$frac +nedge=$nedge
    }
    if {$npt < 10} { fail "tb_edge: only $npt sweep points" }
}

# 4. the logic in a behavioural loop, one scenario a run
set vvp [file join $run tb_logic.vvp]
lassign [run_cmd iverilog -g2012 -o $vvp {*}$rtl [file join $tb tb_logic.sv]] ok out
if {$ok} {
    set runs {}
    foreach sc {
        {sequence +g0=0.8 +cmp_off=2.5}
        {strong +g0=1.2 +cmp_off=-3.1}
        {icp +g0=1.1 +cmp_off=-1.2}
        {preset}
        {band}
        {lms_fail +g0=0.3}
        {cmp_fail +cmp_off=9}
        {timeout}
        {dead_fdiv}
        {lock_det_tt +trst=470 +lead=11.335 +tw=995 +lock_hi=2.8165 +lock_lo=2.4580 +hold=20000}
        {lock_det_slow +trst=640 +lead=10.953 +tw=1085 +lock_hi=2.7802 +lock_lo=2.3725 +hold_mask=0}
        {lock_det_slow_hold_g1.0 +trst=640 +lead=10.953 +tw=1085 +lock_hi=2.7802 +lock_lo=2.3725 +hold=100000 +walks=0 +hold_mask=1}
        {lock_det_slow_hold_g1.2 +trst=640 +lead=10.953 +tw=1085 +lock_hi=2.7802 +lock_lo=2.3725 +hold=100000 +walks=0 +hold_mask=2}
        {lock_det_slow_hold_g0.8 +trst=640 +lead=10.953 +tw=1085 +lock_hi=2.7802 +lock_lo=2.3725 +hold=100000 +walks=0 +hold_mask=4}
    } {
        set name [lindex $sc 0]
        # lock_det_*: scenario lock_det at a corner's PFD reset and lead (the slow corner's three
        # holds of 10^5 cycles as runs of their own, side by side)
        set scen [expr {[string match lock_det_* $name] ? "lock_det" : $name}]
        lappend runs $name [sim_start $vvp +scen=$scen {*}[lrange $sc 1 end]]
    }
    # scenarios side by side, read in order
    foreach {name chan} $runs { sim_finish "tb_logic $name" $chan tb_logic_$name.log }
} else {
    fail "build tb_logic: [lindex [split $out \n] 0]"
}

# 5. the d_cosim wrapper in ngspice (outputs move)
lassign [run_cmd tclsh [file join $root rtl cosim smoke.tcl] [file join $run smoke]] ok out
set line [lindex [lsearch -all -inline -regexp [split $out \n] {^(PASS|FAIL) cosim_smoke}] 0]
if {$ok && [string match "PASS *" $line]} { incr passed; puts $line } else { fail "cosim_smoke: [expr {$line eq {} ? $out : $line}]" }

# 6. the cycle bench's result
if {!$ok_mp} {
    fail "build tb_mash_pnc: [lindex [split $out_mp \n] 0]"
} else {
    set out [read $chan_mp]
    set ok [expr {![catch {close $chan_mp}]}]
    count_sim tb_mash_pnc $ok $out tb_mash_pnc.log
}

puts "failures = $failed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
