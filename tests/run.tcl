# Own tests

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
fconfigure stdout -buffering line
set passed 0
set failed 0
proc result {name ok {why ""}} {
    global passed failed
    if {$ok} { incr passed; puts "PASS $name" } else { incr failed; puts "FAIL $name: $why" }
}
proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }

# Sub-test output, line by line
# Each line is shown as it comes; true when the command exits 0.
proc streamed {args} {
    set ch [open |[list {*}$args 2>@1] r]
    while {[gets $ch line] >= 0} { puts "  $line"; flush stdout }
    return [expr {![catch {close $ch}]}]
}

# --- port lists from doc/interfaces.md (the Blocks table) ---
set ports [dict create]
foreach line [split [slurp doc/interfaces.md] \n] {
    if {[regexp {^\| (\w+) \| ([a-z0-9_ …]+) \| } $line -> blk plist]} {
        if {[string first … $plist] >= 0} {
            # "ib0 … ib11": expand a numbered range
            regsub -all {(\w+?)(\d+) … \1(\d+)} $plist {\1RANGE\2-\3} plist
        }
        set out {}
        foreach p $plist {
            if {[regexp {^(\w+?)RANGE(\d+)-(\d+)$} $p -> base a b]} {
                for {set i $a} {$i <= $b} {incr i} { lappend out $base$i }
            } else { lappend out $p }
        }
        dict set ports $blk $out
    }
}
if {[dict size $ports] < 20} { result ports 0 "doc/interfaces.md: only [dict size $ports] blocks parsed" }

proc subckt_ports {text name} {
    # join continuation lines, then find ".subckt name ports..."
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" $line -> rest]} {
            set ps {}
            foreach w $rest { if {[string first = $w] < 0} { lappend ps $w } }
            return $ps
        }
    }
    return ""
}

set leaves [lsort [glob -nocomplain xschem/*.sch]]
foreach sch $leaves {
    set cell [file rootname [file tail $sch]]
    set net build/netlist/$cell.spice
    if {![file exists $net]} { result ports:$cell 0 "no netlist $net (make netlist)"; continue }
    if {![dict exists $ports $cell]} { result ports:$cell 0 "$cell is not in doc/interfaces.md"; continue }
    set got [subckt_ports [slurp $net] $cell]
    result ports:$cell [expr {$got eq [dict get $ports $cell]}] "netlist has ($got), interfaces.md ([dict get $ports $cell])"
    # floating nets: xschem names an unlabelled pin net1, net2, ...
    set body [slurp $net]
    result floating:$cell [expr {![regexp {\s(net\d+)\s} $body -> n]}] "unlabelled net in $net"
}
foreach lvl {vco vcodiv divider lf pump pll coil_pi} {
    set f spice/$lvl.spice
    if {![file exists $f]} { result ports:$lvl 0 "missing $f"; continue }
    if {![dict exists $ports $lvl]} { continue }
    set got [subckt_ports [slurp $f] $lvl]
    result ports:$lvl [expr {$got eq [dict get $ports $lvl]}] "$f has ($got), interfaces.md ([dict get $ports $lvl])"
}

# --- a size reason beside every device of every leaf ---
foreach sch $leaves {
    set cell [file rootname [file tail $sch]]
    set text [slurp $sch]
    set texts {}
    foreach {- t} [regexp -all -inline -line {^T \{([^\}]*)\}} $text] { append texts " $t" }
    set missing {}
    foreach {- sym attrs} [regexp -all -inline -line {^C \{(sg13g2_[^\}]*)\} \S+ \S+ \S+ \S+ \{(.*)$} $text] {
        if {[regexp {name=(\S+)} $attrs -> nm] && ![regexp "(^|\[^A-Za-z0-9_\])$nm\[^A-Za-z0-9_\]" "$texts "]} {
            lappend missing $nm
        }
    }
    result reasons:$cell [expr {![llength $missing]}] "no size reason beside: $missing"
}

# --- the loop's oscillator and divider twin counts its moduli ---
if {![info exists ::env(PDK_ROOT)]} {
    result twin 0 "PDK_ROOT is not set"
} else {
    source benches/lib/bench.tcl
    set dir [file normalize build/tests/twin]
    bench::prepare $dir tt
    bench::use_twins $dir vcodiv
    # a deck that fails ends the tests here (bench::run exits 1)
    set log [bench::run $dir tests/cases/vcodiv_twin.sp {} {n24 n25 dr}]
    foreach {m v} {n24 24 n25 25 dr 14.3} {
        set got [bench::meas $log $m]
        result twin:$m [expr {abs($got - $v) < 0.01}] "$m = $got, want $v"
    }
}

# --- the model's own check ---
if {![file exists tests/model_loop.tcl]} {
    result model 0 "tests/model_loop.tcl missing"
} else {
    result model [streamed tclsh tests/model_loop.tcl] "the model's own check failed"
}

# --- RTL bench ---
if {![file exists rtl/tb/run.tcl]} {
    result rtl 0 "rtl/tb/run.tcl missing"
} else {
    result rtl [streamed tclsh rtl/tb/run.tcl build/tests/rtl] "the RTL bench failed"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
