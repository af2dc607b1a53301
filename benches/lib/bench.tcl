# Bench plumbing

namespace eval bench {
    # Priority of the ngspice runs
    # every bench yields to the loop bench's own runs, CI's longest chain (loop.tcl sets 0)
    variable nice 5
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable pdk  $::env(PDK_ROOT)/ihp-sg13g2
    # corner -> {process vdd temp passives}; the specification's corner table
    variable corners {
        tt   {tt 1.20  27 typ}
        slow {ss 1.14 105 wcs}
        fast {ff 1.26 -40 bcs}
        slow_cold     {ss 1.14 -40 wcs}
        fast_hot_low  {ff 1.14 105 bcs}
        slow_bcs      {ss 1.14 105 bcs}
        fast_wcs      {ff 1.26 -40 wcs}
    }
}

proc bench::die {msg} {
    puts stderr "bench: $msg"
    exit 1
}

# Processor minutes
# this process and every child it has waited for (ngspice runs, the model), user and system
proc bench::cpu_minutes {} {
    set f [open /proc/self/stat]; set s [read $f]; close $f
    set rest [string range $s [expr {[string last ")" $s] + 2}] end]
    lassign [lrange $rest 11 14] ut st cut cst
    return [expr {($ut + $st + $cut + $cst) / double([exec getconf CLK_TCK]) / 60.0}]
}

# The bench's own processor minutes as a figure
proc bench::report_cpu {} {
    puts "cpu_minutes = [format %.2f [bench::cpu_minutes]]"
}

# Value of a sampled quantity at time t (linear between points)
proc bench::at {ts ys t} {
    set lo 0; set hi [expr {[llength $ts] - 1}]
    if {$t <= [lindex $ts 0]} { return [lindex $ys 0] }
    if {$t >= [lindex $ts $hi]} { return [lindex $ys $hi] }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $ts $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    lassign [lrange $ts $lo $hi] t0 t1
    lassign [lrange $ys $lo $hi] y0 y1
    return [expr {$t1 == $t0 ? $y0 : $y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
}

proc bench::slurp {path} {
    if {![file readable $path]} { bench::die "missing file $path" }
    set f [open $path]; set t [read $f]; close $f
    return $t
}

proc bench::spit {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# The corner in force: SIGNOFF_CORNER under signoff, else the argument (default tt).
proc bench::corner {{fallback tt}} {
    if {[info exists ::env(SIGNOFF_CORNER)]} { return $::env(SIGNOFF_CORNER) }
    return $fallback
}

proc bench::vdd {corner} {
    variable corners
    if {[info exists ::env(SIGNOFF_VDD)]} { return $::env(SIGNOFF_VDD) }
    return [lindex [dict get $corners $corner] 1]
}

# Header text for a corner, in the form signoff writes it.
proc bench::header_text {corner {mismatch 0}} {
    variable corners
    variable pdk
    if {[info exists ::env(SIGNOFF_HEADER)]} { return [bench::slurp $::env(SIGNOFF_HEADER)] }
    if {![dict exists $corners $corner]} { bench::die "unknown corner $corner" }
    lassign [dict get $corners $corner] proc vdd temp pas
    set m [expr {$mismatch ? "_mismatch" : ""}]
    set dio [dict get {tt tt ss ss ff ff} $proc]
    set t "* $corner (made by benches/lib/bench.tcl)\n"
    append t ".lib $pdk/libs.tech/ngspice/models/cornerMOSlv.lib mos_${proc}$m\n"
    append t ".lib $pdk/libs.tech/ngspice/models/cornerMOShv.lib mos_${proc}$m\n"
    append t ".lib $pdk/libs.tech/ngspice/models/cornerRES.lib res_${pas}$m\n"
    append t ".lib $pdk/libs.tech/ngspice/models/cornerCAP.lib cap_${pas}$m\n"
    append t ".lib $pdk/libs.tech/ngspice/models/cornerHBT.lib hbt_${pas}$m\n"
    append t ".lib $pdk/libs.tech/ngspice/models/cornerDIO.lib dio_$dio\n"
    append t ".option seed=1\n.temp $temp\n.param vdd=$vdd\n"
    return $t
}

# Leaf netlists (xschem, via make) + kit standard cells + hand-SPICE levels.
proc bench::cells_text {} {
    variable root
    variable pdk
    variable signoff_cells
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        # read once: signoff writes it as the run folder's cells.spice, which prepare rewrites
        if {![info exists signoff_cells]} { set signoff_cells [bench::slurp $::env(SIGNOFF_NETLIST)] }
        set t $signoff_cells
    } else {
        set t "* leaf cells from build/netlist (make netlist)\n"
        set leaves [lsort [glob -nocomplain $root/build/netlist/*.spice]]
        if {![llength $leaves]} { bench::die "no leaf netlists: run make netlist" }
        foreach f $leaves { append t [bench::slurp $f] "\n" }
    }
    append t "\n* kit standard cells (the PFD's flip-flops)\n"
    append t ".include $pdk/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
    append t "\n* hand-SPICE levels\n"
    foreach f [lsort [glob -nocomplain $root/spice/*.spice]] {
        append t ".include $f\n"
    }
    return $t
}

# Make a run folder ready: header.spice, cells.spice, .spiceinit.
proc bench::prepare {rundir corner {mismatch 0}} {
    variable pdk
    file mkdir $rundir
    bench::spit $rundir/header.spice [bench::header_text $corner $mismatch]
    bench::spit $rundir/cells.spice  [bench::cells_text]
    set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    foreach o {psp103 psp103_nqs r3_cmc mosvar} {
        append init "osdi $pdk/libs.tech/ngspice/osdi/$o.osdi\n"
    }
    bench::spit $rundir/.spiceinit $init
}

# Copy a deck into the run folder (substituting @KEY@ from a dict) and run it.
# Returns the log text; a simulation error or a missing measure in `need` ends the bench.
# A tag names the run's own copy and log (TAG.sp, TAG.log) where one deck runs several times.
proc bench::run {rundir deck {subst {}} {need {}} {tag {}}} {
    return [bench::finish [bench::start $rundir $deck $subst $need $tag]]
}

# The same in two steps: start returns a handle at once, finish waits for the run and returns its
# log; runs started side by side each have their own deck and log.
proc bench::start {rundir deck {subst {}} {need {}} {tag {}}} {
    set text [bench::slurp $deck]
    dict for {k v} $subst { set text [string map [list @$k@ $v] $text] }
    if {[regexp {@[A-Z][A-Z0-9_]*@} $text key]} { bench::die "$deck: $key left unfilled" }
    set name [expr {$tag eq "" ? [file tail $deck] : "$tag.sp"}]
    bench::spit $rundir/$name $text
    set here [pwd]
    cd $rundir
    # stdout and stderr apart: ngspice's notes on stderr would otherwise land inside a
    # buffered stdout line ("es_11Note: ...")
    set ch [open "|nice -n $bench::nice ngspice -b $name > [file rootname $name].log 2> [file rootname $name].err" w]
    cd $here
    return [list $ch $rundir $deck $name $need]
}
proc bench::finish {handle} {
    lassign $handle ch rundir deck name need
    set rc [catch {close $ch} err]
    # the log, then its stderr lines after it
    set log [bench::slurp $rundir/[file rootname $name].log]
    append log \n [bench::slurp $rundir/[file rootname $name].err]
    if {[regexp -line {^(.*(Error|error:|ERROR|aborted|Timestep too small).*)$} $log -> line]} {
        bench::die "$deck: $line (see $rundir/[file rootname $name].log)"
    }
    if {$rc} { bench::die "$deck: ngspice failed: $err" }
    foreach m $need {
        if {[bench::meas $log $m] eq ""} { bench::die "$deck: measure $m missing" }
    }
    return $log
}

# Value of "name = number" in an ngspice log ("" if absent or failed).
proc bench::meas {log name} {
    if {[regexp -line -nocase "^\\s*$name\\s*=\\s*(\[-+0-9.eE\]+)" $log -> v]} { return $v }
    return ""
}

# The behavioural divider's state table (spice/behav/divider.spice): 32 states, inputs P[3:0].
proc bench::divider_state {rundir} {
    set t "* divider.state: modulus counter for spice/behav/divider.spice (written by bench.tcl)\n"
    for {set s 0} {$s < 32} {incr s} {
        set raw [expr {$s < 8}]
        set ret [expr {$s >= 13 && $s <= 20}]
        for {set p 0} {$p < 16} {incr p} {
            set nxt [expr {$s + 1 >= 16 + $p ? 0 : $s + 1}]
            set bits [join [split [format %04b $p] ""] " "]
            if {$p == 0} {
                append t "$s ${raw}s ${ret}s $bits -> $nxt\n"
            } else {
                append t "        $bits -> $nxt\n"
            }
        }
    }
    bench::spit $rundir/divider.state $t
}

# Swap blocks for their behavioural twins (spice/behav/NAME.spice) in a prepared run folder:
# the leaf's .subckt or the level's .include leaves cells.spice, the twin's .include comes in.
proc bench::use_twins {rundir names} {
    variable root
    set out {}
    set skip 0
    foreach line [split [bench::slurp $rundir/cells.spice] \n] {
        set w [string tolower [lindex [regexp -inline {^\S+\s+(\S+)} $line] 1]]
        if {[regexp -nocase {^\.subckt\s} $line] && $w in $names} { set skip 1 }
        if {!$skip} {
            set drop 0
            foreach n $names {
                if {[regexp -nocase "^\\.include .*/spice/$n\\.spice$" $line]} { set drop 1 }
            }
            if {$drop} { lappend out "* [file tail $line]: behavioural twin below" } else { lappend out $line }
        }
        if {$skip && [regexp -nocase {^\.ends} $line]} { set skip 0 }
    }
    foreach n $names {
        set twin $root/spice/behav/$n.spice
        if {![file exists $twin]} { bench::die "no behavioural twin $twin" }
        lappend out ".include $twin"
        if {$n eq "divider"} { bench::divider_state $rundir }
    }
    bench::spit $rundir/cells.spice [join $out \n]\n
}

# Compile the logic (rtl/) for ngspice's d_cosim with Icarus into the run folder (logic.vvp).
# The divider's P timing is P_LATENCY.
proc bench::build_logic {rundir {platency 0}} {
    variable root
    set srcs [concat [list $root/rtl/cosim/pll_logic_cosim.sv] [lsort [glob $root/rtl/*.sv]]]
    if {[catch {exec iverilog -g2012 -Ppll_logic_cosim.P_LATENCY=$platency \
            -o $rundir/logic.vvp {*}$srcs 2>@1} err]} {
        bench::die "iverilog: $err"
    }
}

# Deck lines of the co-simulated logic (rtl/cosim/pll_logic_cosim.sv), in its preset mode with
# the channel and the settings given: inputs {rst_n ref fdiv_raw warm late}, outputs {late_miss
# icp[2:0] short cmp_trim[4:0] trim[6:0] band[3:0] steer c[5:0] p[3:0]}
proc bench::logic_text {nint frac band trim cmp_trim {pnc 1}} {
    set args [list logic.vvp +nint=$nint +frac=$frac +pnc_en=$pnc +dither=1 +band=$band +trim=$trim \
        +cmp_trim=$cmp_trim]
    set m ".model logic d_cosim simulation=\"ivlng\" delay=10e-12 sim_args=\[[join [lmap a $args {format {"%s"} $a}] { }]\]\n"
    append m "Alogic \[d_rst d_ref d_fdiv d_warm d_late\] \[d_lmiss d_i2 d_i1 d_i0 d_short d_o4 d_o3 d_o2 d_o1 d_o0"
    append m " d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_b3 d_b2 d_b1 d_b0"
    append m " d_steer d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_p3 d_p2 d_p1 d_p0\] logic"
    return $m
}

# Oscillator frequency at (band, tune) points, one transient a point, the points shared by two
# runs of DECK side by side (its @POINTS@ takes the control text): ncyc periods counted after skip
# rising crossings of v(tp) - v(tn), a 5 ps step to tstop. Returns the frequencies; a point with
# none ends the bench.
proc bench::osc_points {rundir deck vdd points tag tstop skip ncyc} {
    set ctl {"" ""}
    set i 0
    foreach pt $points {
        lassign $pt band vt
        set c ""
        for {set b 0} {$b < 4} {incr b} {
            append c "alter vb$b dc = [expr {($band >> $b) & 1 ? $vdd : 0}]\n"
        }
        append c "alter vt dc = $vt\n"
        append c "tran 5p $tstop 0 5p\n"
        append c "let vd = v(tp) - v(tn)\n"
        append c "meas tran ta when vd=0 rise=$skip\n"
        append c "meas tran tb when vd=0 rise=[expr {$skip + $ncyc}]\n"
        append c "let f$i = $ncyc/(tb - ta)\n"
        append c "echo \"f$i = \$&f$i\"\n"
        append c "destroy all\n"
        lset ctl [expr {$i % 2}] "[lindex $ctl [expr {$i % 2}]]$c"
        incr i
    }
    set hs {}
    foreach c $ctl k {1 2} {
        if {$c ne ""} { lappend hs [bench::start $rundir $deck [list POINTS $c] {} ${tag}_$k] }
    }
    set log ""
    foreach h $hs { append log [bench::finish $h] }
    set fs {}
    for {set j 0} {$j < $i} {incr j} {
        set f [bench::meas $log f$j]
        if {$f eq ""} { bench::die "$deck: no frequency at point $j ([lindex $points $j])" }
        lappend fs $f
    }
    return $fs
}
