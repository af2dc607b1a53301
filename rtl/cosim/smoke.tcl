# Co-simulation smoke test
set root [file normalize [file join [file dirname [info script]] .. ..]]
set run  [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build runs rtl smoke]}]]
file mkdir $run
cd $run
set fh [open .spiceinit w]; puts $fh "set num_threads=1"; close $fh
file copy -force [file join $root rtl cosim smoke.sp] smoke.sp
set src [list [file join $root rtl cosim pll_logic_cosim.sv] {*}[lsort [glob [file join $root rtl *.sv]]]]
if {[catch {exec iverilog -g2012 -o pll_logic_cosim.vvp {*}$src 2>@1} out]} {
    puts "FAIL cosim_smoke: iverilog: $out"; exit 1
}
set rc [catch {exec ngspice -b smoke.sp > smoke.log 2>@1} out]
set fh [open smoke.log]; set log [read $fh]; close $fh
set n {}
foreach v {n_p0 n_c0 n_steer band_held band_end trim_end cmp_end icp_end late_none late_misses} {
    if {[regexp "$v = (\\S+)" $log -> x]} { lappend n "$v = [expr {int($x)}]" } else { lappend n "$v missing" }
}
if {$rc == 0 && [string match "*smoke: outputs move: PASS*" $log]} {
    puts "PASS cosim_smoke: d_cosim (ivlng) outputs move in 2 us, the preset's settings held, the late sample's misses on its checked cycles only: [join $n {, }]"
    exit 0
}
puts "FAIL cosim_smoke: ngspice rc $rc, [join $n {, }] (see [file join $run smoke.log])"
exit 1
