# Logic bench

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches lib bench.tcl]
if {$argc > 0} {
    set run [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set run $env(SIGNOFF_DIR)
} else {
    set run [file join $root build runs logic]
}
file mkdir $run
set broken 0
set failures 0

# Run a command; its output into LOG; return {exit_ok output}
proc run_part {log args} {
    set rc [catch {exec {*}$args 2>@1} out]
    set fh [open $log w]; puts $fh $out; close $fh
    return [list [expr {$rc == 0}] $out]
}

# Echo FAIL lines; return the count after NAME =, or -1
proc count_of {out name} {
    set n -1
    foreach line [split $out \n] {
        if {[string match "FAIL *" $line]} { puts $line }
        if {[regexp "^$name = (\\d+)\\s*$" $line -> v]} { set n $v }
    }
    return $n
}

# Ports the logic drives, against the cells
proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc check {name ok why} {
    global failures
    if {$ok} { puts "PASS $name" } else { incr failures; puts "FAIL $name: $why" }
}
if {[info exists env(SIGNOFF_NETLIST)]} {
    set cells [slurp $env(SIGNOFF_NETLIST)]
} else {
    set cells ""
    foreach c {dac_trim cmp pfd cp dac_bit} {
        set f [file join $root build netlist $c.spice]
        if {[file exists $f]} { append cells [slurp $f] }
    }
}
# SPICE continuation lines
regsub -all {\n\+} $cells " " cells
set sv [slurp [file join $root rtl pll_logic.sv]]
set ports [dict create]
foreach line [split $cells \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name plist]} {
        dict set ports [string tolower $name] [string tolower $plist]
    }
}
# Width of an output of pll_logic
proc width {sv port} {
    if {[regexp "output\\s+logic\\s+\\\[(\\d+):0\\\]\\s+$port" $sv -> msb]} { return [expr {$msb + 1}] }
    return -1
}
set missing {}
foreach c {dac_trim cmp pfd cp dac_bit} { if {![dict exists $ports $c]} { lappend missing $c } }
if {[llength $missing]} {
    puts "ERROR cells' netlist: no subcircuit [join $missing {, }]"
    set broken 1
} else {
    set n [llength [lsearch -all -regexp [dict get $ports dac_trim] {^t\d+$}]]
    check "trim_width: dac_trim t ports $n, trim_o [width $sv trim_o]" \
        [expr {$n == [width $sv trim_o]}] "widths differ"
    set n [llength [lsearch -all -regexp [dict get $ports cmp] {^o\d+$}]]
    check "cmp_trim_width: cmp o ports $n, cmp_trim_o [width $sv cmp_trim_o]" \
        [expr {$n == [width $sv cmp_trim_o]}] "widths differ"
    check "pfd_up_dn: pfd drives up and dn" \
        [expr {"up" in [dict get $ports pfd] && "dn" in [dict get $ports pfd]}] "no up or dn port"
    check "steer: cp takes sa and sb" \
        [expr {"sa" in [dict get $ports cp] && "sb" in [dict get $ports cp]}] "no sa or sb port"
    check "code: dac_bit takes d, code_o [width $sv code_o] bits" \
        [expr {"d" in [dict get $ports dac_bit] && [width $sv code_o] == 6}] "no d port or code width not 6"
}

# RTL bench
lassign [run_part [file join $run rtl_bench.log] tclsh rtl/tb/run.tcl [file join $run rtl]] ok out
set n [count_of $out failures]
if {$n < 0} {
    puts "ERROR rtl bench: no failures line (see [file join $run rtl_bench.log])"
    set broken 1
} else {
    puts "rtl_bench_failures = $n"
    incr failures $n
}

# Closed-loop cases with the model
lassign [run_part [file join $run cases.log] python3 model/logic_cases.py \
             model/params_plan.txt --out [file join $run cases]] ok out
set n [count_of $out cases_failed]
foreach line [split $out \n] {
    if {[string match "# *" $line] || [string match "PASS *" $line]} { puts $line }
}
if {!$ok || $n < 0} {
    puts "ERROR closed-loop cases did not finish (see [file join $run cases.log])"
    set broken 1
} else {
    puts "closed_loop_failures = $n"
    incr failures $n
}

puts "failures = $failures"
bench::report_cpu
exit $broken
