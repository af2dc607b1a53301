# Pump cycles
if {![namespace exists bench]} { source [file join [file dirname [info script]] bench.tcl] }

# Timing of the jitter channel
set fref 150e6
set tck [expr {1e9 / $fref}]
set tvco [expr {$tck / 24.6173}]
set tref0 2.0
# varactor tune-line capacitance a half (architecture, section 2: 0.55-1.0 pF; 0.66 at tt)
set cvar 0.66p
# largest time step: the pulses set their own, the quiet rest of a cycle needs no finer
set tmax 50p

# number for the deck
proc num {x} { return [format %.6g $x] }

# Stimulus text for a cycle list: each cycle {div_offset_ns code steer}
proc stimulus {cycles} {
    global tck tref0 vdd
    set div "0 0"
    set bits {steer c5 c4 c3 c2 c1 c0}
    foreach b $bits { set pw($b) "" }
    set k 0
    foreach cy $cycles {
        lassign $cy off code steer
        set t [expr {$tref0 + $k * $tck}]
        set tr [expr {$t + $off}]
        append div " [num [expr {$tr - 0.02}]]n 0 [num $tr]n $vdd [num [expr {$tr + 1.2}]]n $vdd [num [expr {$tr + 1.22}]]n 0"
        set val(steer) $steer
        for {set i 0} {$i < 6} {incr i} { set val(c$i) [expr {($code >> $i) & 1}] }
        set tc [expr {$t - $tck / 2.0}]
        foreach b $bits {
            set v [expr {$val($b) ? $vdd : 0}]
            if {$k == 0} {
                set pw($b) "0 $v"
            } else {
                append pw($b) " [num $tc]n $pw(last_$b) [num [expr {$tc + 0.03}]]n $v"
            }
            set pw(last_$b) $v
        }
        incr k
    }
    set logic ""
    foreach b $bits {
        append logic "V${b}0 ${b}0 0 pwl($pw($b))\nXb$b $b ${b}0 vdd 0 sg13g2_buf_1\n"
    }
    return [list $div $logic]
}

proc trim_text {t} {
    global vdd
    set s ""
    for {set i 6} {$i >= 0} {incr i -1} {
        append s "Vt$i t$i 0 [expr {(($t >> $i) & 1) ? $vdd : 0}]\n"
    }
    return $s
}

# Run the cycle deck; returns {times qa qb cm dm} lists and the log
# cv: the tune line's capacitance a half (F), the global cvar unless given
proc run_cycles {tag cycles trim vstart {cv ""}} {
    global rundir here tck tref0 cvar tmax
    if {$cv eq ""} { set cv $cvar }
    lassign [stimulus $cycles] div logic
    set tstop [expr {$tref0 + [llength $cycles] * $tck - 0.2}]
    set sub [list VLOCK $vstart TREF0 ${tref0}n DIVPWL $div LOGIC $logic TRIM [trim_text $trim] \
        CVAR $cv TMAX $tmax TSTOP [num $tstop]n TAVG0 [num [expr {$tref0 + 2 * $tck}]]n TAG $tag]
    set log [bench::run $rundir $here/pump_cycles.sp $sub {i_pump_ma} $tag]
    set f [open $rundir/$tag.txt]
    set ts {}; set qa {}; set qb {}; set cm {}; set dm {}
    while {[gets $f line] >= 0} {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] < 8} continue
        lappend ts [lindex $w 0]; lappend qa [lindex $w 1]; lappend qb [lindex $w 3]
        lappend cm [lindex $w 5]; lappend dm [lindex $w 7]
    }
    close $f
    if {[llength $ts] < 100} { bench::die "$tag: no waveform in $tag.txt" }
    return [list $ts $qa $qb $cm $dm $log]
}

# Charge (fC) into A and B over cycle k: from just before its steer change to the next one
proc cycle_charge {wave k} {
    global tck tref0
    lassign $wave ts qa qb
    set t1 [expr {($tref0 + $k * $tck - $tck / 2.0 - 0.15) * 1e-9}]
    set t2 [expr {$t1 + $tck * 1e-9}]
    set a [expr {1e15 * ([bench::at $ts $qa $t2] - [bench::at $ts $qa $t1])}]
    set b [expr {1e15 * ([bench::at $ts $qb $t2] - [bench::at $ts $qb $t1])}]
    return [list $a $b [expr {$a + $b}]]
}

# Pump-level cycles
# div offset of a cycle: t_lock + Phi Tvco after ref (UP from ref to the divider edge)
proc cyc {phi code steer} {
    global tlock tvco
    return [list [expr {$tlock + $phi * $tvco}] $code $steer]
}

# Trim law of dac_trim: Iu over its value at t = 42, (42 + t)/84; and the trim of a ratio
proc ratio {t} { return [expr {(42.0 + $t) / 84.0}] }
proc trim_of {r} { return [clamp [expr {int(round(84.0 * $r - 42.0))}]] }
proc clamp {t} { return [expr {$t < 0 ? 0 : ($t > 127 ? 127 : $t)}] }

# Calibration at a tune voltage
# One procedure for the pump, model and loop benches (design review, DR43), on the pump level
# with the real filter and the tune line's capacitance cvar (F a half): Icp from one VCO period
# more of UP at code 32, the trim for 12 DAC codes = one VCO period of UP, the lock point (the
# global tlock, ns). Returns icp (uA), qtvco and qdac12 (fC at trim 42), g gb gt, trim1, trim, tlock.
proc calibrate {vlock cvar} {
    global tlock tvco
    # at the trim's middle
    set tlock [expr {2.67 * $tvco}]
    set cal {}
    lappend cal [cyc 0 32 1] [cyc 0 32 1] [cyc 0 32 1]
    # one Tvco more UP, then a cycle to recover
    lappend cal [cyc 0 32 1] [cyc 1 32 1] [cyc 0 32 1]
    # Phi +1 and -1 with their codes (a first B cycle before it): nearly balanced cycles
    lappend cal [cyc 1 44 1] [cyc 0 32 1] [cyc -1 20 0] [cyc -1 20 0] [cyc 0 32 1] [cyc 0 32 1]
    set wave [run_cycles cal $cal 42 $vlock $cvar]
    for {set k 3} {$k < [llength $cal]} {incr k} { set q($k) [lindex [cycle_charge $wave $k] 2] }
    set q0 $q(3)
    set qtvco [expr {$q(4) - $q(3)}]
    set icp [expr {$qtvco / $tvco}]
    # DAC charge of 12 codes from the slope over Phi = -1 .. +1
    set qdac12 [expr {$qtvco - ($q(6) - $q(9)) / 2.0}]
    set g [expr {$qdac12 / $qtvco}]
    # first step, from the trim law
    set trim1 [trim_of [expr {[ratio 42] / $g}]]
    # lock point with that trim: net charge of a Phi = 0 cycle to zero
    set d32 [expr {32.0 / 12.0 * $qdac12}]
    set g1 [expr {$g * [ratio $trim1] / [ratio 42]}]
    set tlock [expr {$tlock - ($q0 + $d32 - $d32 * $g1 / $g) / $icp}]

    # the gain again at that trim, then a second step
    set cal2 {}
    lappend cal2 [cyc 0 32 1] [cyc 0 32 1] [cyc 1 44 1] [cyc 0 32 1] [cyc -1 20 0] [cyc -1 20 0] [cyc 0 32 1]
    set wave [run_cycles cal2 $cal2 $trim1 $vlock $cvar]
    for {set k 1} {$k < [llength $cal2]} {incr k} { set qc2($k) [lindex [cycle_charge $wave $k] 2] }
    set gb [expr {1.0 - ($qc2(2) - $qc2(5)) / (2.0 * $qtvco)}]
    # the two readings agree within the trim law's and the node's few per cent (a start whose
    # operating point left the PFD's DN latch set reads 0.58 against 0.99 on a mismatch sample)
    if {abs($gb - $g1) > 0.05} {
        bench::die "calibration at $vlock V: the gain at trim $trim1 reads [format %.4f $gb], where trim 42's [format %.4f $g] predicts [format %.4f $g1] (cal.log, cal2.log)"
    }
    set trim [trim_of [expr {[ratio $trim1] / $gb}]]
    set gt [expr {$gb * [ratio $trim] / [ratio $trim1]}]
    # lock point: the Phi = 0 cycles at trim1, moved by the code-32 charge's change
    set q0b [expr {($qc2(1) + $qc2(3) + $qc2(6)) / 3.0}]
    set tlock [expr {$tlock - ($q0b - $d32 * ($gt - $gb) / $g) / $icp}]
    return [dict create icp $icp qtvco $qtvco qdac12 $qdac12 g $g gb $gb gt $gt \
        trim1 $trim1 trim $trim tlock $tlock]
}

# The calibration from a bench whose own globals differ (model, loop)
# Called in a child interpreter that has sourced this file alone: its globals, then calibrate.
proc calibration {dir supply nice vt cvar} {
    global rundir vdd here
    set rundir $dir
    set vdd $supply
    set here [file join $bench::root benches]
    set bench::nice $nice
    return [calibrate $vt $cvar]
}

# Charge after a steer change: each half's charge in the cycle after a change (to B at k_st + 1,
# back to A at k_st + 4) against the mean of the two cycles after it; a dict of fC figures
proc steer_change {wave k_st} {
    set out {}
    set dmax 0
    foreach k [list [expr {$k_st + 1}] [expr {$k_st + 4}]] tag {b a} {
        set qc [cycle_charge $wave $k]
        set q1 [cycle_charge $wave [expr {$k + 1}]]
        set q2 [cycle_charge $wave [expr {$k + 2}]]
        foreach i {0 1} half {a b} {
            set d [expr {[lindex $qc $i] - ([lindex $q1 $i] + [lindex $q2 $i]) / 2.0}]
            dict set out steer_change_to_${tag}_q${half}_fc $d
            if {abs($d) > $dmax} { set dmax [expr {abs($d)}] }
        }
    }
    dict set out steer_change_fc $dmax
    return $out
}
