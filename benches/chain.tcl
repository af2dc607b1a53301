# Divider chain bench

source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib phase.tcl]

lassign $argv corner rundir hold_band hold_vt
set hold_moduli [lrange $argv 4 end]
set corner [bench::corner [expr {$corner eq "" ? "tt" : $corner}]]
if {[info exists ::env(SIGNOFF_DIR)]} { set rundir $::env(SIGNOFF_DIR) }
if {$rundir eq ""} { set rundir build/runs/chain/$corner }
bench::prepare $rundir $corner
set vdd [bench::vdd $corner]

# The plan's figures
# reference, the loop's channels (highest first), the tune window's middle
set fref 150e6
set channels {25.2 24.6173 24.0}
set vmid [expr {$vdd / 2 - 0.025}]
# the tune guess's gain: the middle of the oscillator's 180-250 MHz/V row
set kvco 215e6
# every modulus 21-29 on each channel, with both extreme jumps
set moduli {21 29 22 28 23 27 24 26 25}
# the logic's latest P after fdiv_raw, less its kit buffers
set p_late 1.45e-9
# periods before the judged ones (the oscillator's start, the divider's first edges)
set warm 3
# the bank run: a warm-up, then each band for 2 ns
set bank_t0 6e-9
set bank_tb 2e-9

proc bits {v n} { split [format %0${n}b $v] "" }
proc lsum {l} { tcl::mathop::+ {*}$l }

# Phase of the tank in cycles at time t: rising crossings before it, and the fraction since the
# last one in the period before it (band and tune move just after an fdiv_raw edge, so the
# crossing after t may already run at the next frequency)
proc tank_phase {cr t} {
    set lo 1; set hi [expr {[llength $cr] - 1}]
    if {$t <= [lindex $cr 1] || $t >= [lindex $cr $hi]} { bench::die "time $t outside the tank's crossings" }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $cr $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    lassign [lrange $cr $lo-1 $lo] a b
    return [expr {$lo + ($t - $b) / ($b - $a)}]
}

# First time of a sorted list after t, or ""
proc after_t {list t} {
    foreach x $list { if {$x > $t} { return $x } }
    return ""
}

# --------------------------------------------------------------------------------------------
# The bank at vmid, P held at 24: two runs side by side, bands 0-7 and 8-15 in turn, each after
# a warm-up in its first band; returns each band's frequency
proc bank_start {tag bands} {
    global rundir vdd vmid bank_t0 bank_tb
    set drive "* P held at 24 (the search's nint for N 24.x)\n"
    foreach b [bits 8 4] k {3 2 1 0} { append drive "Vpl$k pl$k 0 [expr {$b * $vdd}]\n" }
    append drive "* bands $bands, $bank_tb s each after a warm-up\n"
    foreach k {3 2 1 0} bit [bits [lindex $bands 0] 4] { set pwl($k) "0 [expr {$bit * $vdd}]" }
    for {set i 1} {$i < [llength $bands]} {incr i} {
        set ts [expr {$bank_t0 + $i * $bank_tb}]
        foreach bit [bits [lindex $bands $i] 4] k {3 2 1 0} old [bits [lindex $bands $i-1] 4] {
            if {$bit != $old} {
                append pwl($k) " [format %.4e $ts] [expr {$old * $vdd}] [format %.4e [expr {$ts + 20e-12}]] [expr {$bit * $vdd}]"
            }
        }
    }
    foreach k {3 2 1 0} { append drive "Vb$k b$k 0 PWL($pwl($k))\n" }
    append drive "Vvt vt 0 $vmid\n"
    set tstop [expr {$bank_t0 + [llength $bands] * $bank_tb}]
    return [bench::start $rundir $bench::root/benches/chain.sp [dict create TAG $tag DRIVE $drive \
        TSTOP [format %.4e $tstop] TJ0 [format %.4e $bank_t0]] {i_chain} $tag]
}
proc bank_read {tag bands} {
    global rundir bank_t0 bank_tb
    set cr [phase::edges $rundir/${tag}_tank.txt 0.0]
    set out {}
    for {set i 0} {$i < [llength $bands]} {incr i} {
        set ta [expr {$bank_t0 + $i * $bank_tb + 0.6e-9}]
        set tb [expr {$bank_t0 + ($i + 1) * $bank_tb}]
        set w {}
        foreach t $cr { if {$t > $ta && $t < $tb} { lappend w $t } }
        if {[llength $w] < 3} { bench::die "band [lindex $bands $i]: [llength $w] tank crossings in its window" }
        lappend out [expr {([llength $w] - 1) / ([lindex $w end] - [lindex $w 0])}]
    }
    return $out
}
proc bank_run {} {
    global vmid
    set lo {0 1 2 3 4 5 6 7}; set hi {8 9 10 11 12 13 14 15}
    set ha [bank_start banka $lo]; set hb [bank_start bankb $hi]
    bench::finish $ha; bench::finish $hb
    set fvmid [concat [bank_read banka $lo] [bank_read bankb $hi]]
    puts "chain: bank at vmid [format %.3f $vmid] V (GHz, band 0 to 15): [lmap f $fvmid {format %.4f [expr {$f / 1e9}]}]"
    return $fvmid
}

# The band search on those frequencies (doc/logic.md, Band search): trials 8, then the kept bits
# plus 4, 2, 1; a band is kept when it runs above the target; a fifth window on band 0 when none
# was kept; the answer is the nearer of R and R + 1. Returns {trials band tune}.
proc search {n} {
    global fref fvmid vmid kvco vdd
    set target [expr {$n * $fref}]
    set r 0; set tried {}
    foreach bit {8 4 2 1} {
        set t [expr {$r | $bit}]
        lappend tried $t
        if {[lindex $fvmid $t] > $target} { set r $t }
    }
    if {$r == 0 && [lindex $fvmid 0] <= $target} { lappend tried 0 }
    set a $r
    if {$r < 15 && abs([lindex $fvmid [expr {$r + 1}]] - $target) < abs([lindex $fvmid $r] - $target)} {
        set a [expr {$r + 1}]
    }
    set vt [expr {$vmid + ($target - [lindex $fvmid $a]) / $kvco}]
    set vt [expr {min(max($vt, 0.30), $vdd - 0.35)}]
    puts "chain: N $n: trials $tried, band $a at [format %.4f $vt] V"
    return [list $tried $a $vt]
}

# --------------------------------------------------------------------------------------------
# The schedule: one state a divider period, each {modulus band tune-level words}
# the trial bands at vmid on their channel's nint, each trial once; then each channel's band and
# tune through every modulus. P moves at the logic's latest; band and tune move 0.1 ns after
# fdiv_raw, so that each period runs at its own band and tune from its start. Tune levels: 0
# vmid, 1-3 the channels' tunes. By hand, one band and tune through the moduli given.

# Four parts side by side, each its own run: the trials, then each channel.
set parts {}
if {$hold_band ne ""} {
    if {![llength $hold_moduli]} { bench::die "usage: tclsh benches/chain.tcl CORNER RUNDIR BAND VT MODULUS..." }
    set channels {}
    # the run's length from a frequency below any band's
    set fvmid [lrepeat 16 3.3e9]
    set tl [list $vmid $hold_vt $vmid $vmid]
    dict set parts run [lmap m $hold_moduli { list $m $hold_band 1 "band $hold_band at $hold_vt V" }]
} else {
    set fvmid [bank_run]
    set found [lmap n $channels {search $n}]
    set tl [list $vmid {*}[lmap x $found {lindex $x 2}]]
    set sched {}
    set seen {}
    foreach n $channels x $found {
        set nint [expr {int($n)}]
        foreach b [lindex $x 0] {
            if {[list $b $nint] in $seen} { continue }
            lappend seen [list $b $nint]
            lappend sched [list $nint $b 0 "trial band $b at vmid, N $n"]
        }
    }
    dict set parts trials $sched
    foreach n $channels x $found sel {1 2 3} {
        dict set parts ch$sel [lmap m $moduli { list $m [lindex $x 1] $sel "N $n, band [lindex $x 1]" }]
    }
}
# One part: warm states ahead, in its first judged state's band and tune, and one more state that
# closes the last period; its state files and drive. Returns {schedule substitutions}.
proc part {tag sched} {
    global warm rundir p_late tl vdd
    set first [lindex $sched 0]
    for {set k 0} {$k < $warm} {incr k} { set sched [linsert $sched 0 [lreplace $first 0 0 24]] }
    lappend sched [lindex $sched end]
    set nstates [llength $sched]
    # state files: P (the logic's latest), band and tune (early)
    set tp ""; set tb ""
    for {set k 0} {$k < $nstates} {incr k} {
        lassign [lindex $sched $k] m b s
        set nx [expr {min($k + 1, $nstates - 1)}]
        set pb [lmap x [bits [expr {$m - 16}] 4] {string cat $x s}]
        set bb [lmap x [concat [bits $b 4] [bits $s 2]] {string cat $x s}]
        foreach in {0 1} {
            append tp "$k [join $pb " "] $in -> $nx\n"
            append tb "$k [join $bb " "] $in -> $nx\n"
        }
    }
    bench::spit $rundir/${tag}_p.state $tp
    bench::spit $rundir/${tag}_b.state $tb
    set drive "* P: the logic's sequence on fdiv_raw rising, at its latest\n"
    append drive "Aseqp \[dzero\] dclk dzero \[dp3 dp2 dp1 dp0\] seqp\n"
    append drive ".model seqp d_state(clk_delay=$p_late reset_delay=1e-12 state_file=\"${tag}_p.state\" reset_state=0)\n"
    append drive "Apout \[dp3 dp2 dp1 dp0\] \[pl3 pl2 pl1 pl0\] pout\n"
    append drive "* band and tune select, 0.1 ns after fdiv_raw\n"
    append drive "Aseqb \[dzero\] dclk dzero \[db3 db2 db1 db0 ds1 ds0\] seqb\n"
    append drive ".model seqb d_state(clk_delay=1e-10 reset_delay=1e-12 state_file=\"${tag}_b.state\" reset_state=0)\n"
    append drive "About \[db3 db2 db1 db0 ds1 ds0\] \[b3 b2 b1 b0 s1 s0\] pout\n"
    append drive "* tune: vmid, or one of the channels' tunes\n"
    lassign $tl v0 v1 v2 v3
    set x1 "(v(s1)/$vdd)"; set x0 "(v(s0)/$vdd)"
    append drive "Bvt vt 0 V = $v0*(1-$x1)*(1-$x0) + $v1*(1-$x1)*$x0 + $v2*$x1*(1-$x0) + $v3*$x1*$x0\n"
    # run length: the warm-up, every state's modulus at its band's frequency, and room
    set tstop 6e-9
    foreach st $sched { set tstop [expr {$tstop + 1.03 * [lindex $st 0] / [fstate $st]}] }
    set tstop [expr {$tstop + 2e-9}]
    set tj0 [expr {6e-9 + $warm * 24 / [fstate $first]}]
    return [list $sched [dict create TAG $tag DRIVE $drive TSTOP [format %.4e $tstop] TJ0 [format %.4e $tj0]]]
}

# A state's frequency: its band's at vmid, moved by its tune at the guessed gain
proc fstate {st} {
    global fvmid tl vmid kvco
    lassign $st m b s
    return [expr {[lindex $fvmid $b] + ([lindex $tl $s] - $vmid) * $kvco}]
}

# the parts side by side, one ngspice each
set handles {}
dict for {tag sched} $parts {
    lassign [part $tag $sched] sched sub
    dict set full $tag $sched
    lappend handles [bench::start $rundir $bench::root/benches/chain.sp $sub {i_chain i_ref} $tag]
}
set logs [lmap h $handles {bench::finish $h}]

# --------------------------------------------------------------------------------------------
# Counts: period k runs from fdiv_raw edge k to k+1 and counts state k's modulus; the retimed
# period from the fdiv edge after each. The edges are those the state machines saw (fdiv_raw
# from 1 ns on). A period the run did not reach fails.

set fails 0; set rfails 0; set judged 0; set fmax 0
set lines {}
set fchan {}
dict for {tag sched} $full {
    set cr [phase::edges $rundir/${tag}_tank.txt 0.0]
    set raw [phase::edges $rundir/${tag}_fraw.txt [expr {$vdd / 2}]]
    set ret [phase::edges $rundir/${tag}_fdiv.txt [expr {$vdd / 2}]]
    for {set k $warm} {$k < [llength $sched] - 1} {incr k} {
        lassign [lindex $sched $k] m b s what
        incr judged
        if {$k >= [llength $raw]} {
            incr fails; incr rfails
            lappend lines "$what: modulus $m, not reached"
            continue
        }
        set ta [lindex $raw $k-1]; set tb [lindex $raw $k]
        set per [expr {[tank_phase $cr $tb] - [tank_phase $cr $ta]}]
        set f [expr {$per / ($tb - $ta)}]
        set fmax [expr {max($fmax, $f)}]
        if {$s > 0} { dict lappend fchan $s $f }
        if {abs($per - $m) > 0.3} { incr fails }
        set ra [after_t $ret [expr {$ta + 20e-12}]]
        set rb [after_t $ret [expr {$tb + 20e-12}]]
        if {$ra eq "" || $rb eq "" || $rb > [lindex $cr end]} {
            set rper none; incr rfails
        } else {
            set rper [format %.2f [expr {[tank_phase $cr $rb] - [tank_phase $cr $ra]}]]
            if {abs($rper - $m) > 0.3} { incr rfails }
        }
        lappend lines "$what: [format %.4f [expr {$f / 1e9}]] GHz, modulus $m, counted [format %.2f $per], retimed $rper"
    }
}
foreach l $lines { puts "chain: $l" }

# channels: the frequency reached against the channel's
set off 0
foreach n $channels s [lrange {1 2 3} 0 [llength $channels]-1] {
    if {![dict exists $fchan $s]} { continue }
    set fs [dict get $fchan $s]
    set o [expr {100 * ([lsum $fs] / [llength $fs] / ($n * $fref) - 1)}]
    puts "chain: N $n ran [format %+.3f $o] % off its channel"
    set off [expr {max($off, abs($o))}]
}
if {$off > 1.0} { bench::die "a channel ran [format %.2f $off] % off its frequency: the tune guess missed" }

puts "periods = $judged"
puts "fails = $fails"
puts "rfails = $rfails"
puts "f_max_ghz = [format %.4f [expr {$fmax / 1e9}]]"
puts "chan_off_pct = [format %.3f $off]"
# the references and the supply on the highest channel's run (the hold run by hand)
set log [lindex $logs [expr {[llength $logs] > 1}]]
puts "i_ref_ua = [format %.2f [expr {1e6 * [bench::meas $log i_ref]}]]"
puts "i_chain_ma = [format %.3f [expr {-1e3 * [bench::meas $log i_chain]}]]"
bench::report_cpu
