# Divider bench

source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib phase.tcl]

lassign $argv corner rundir only
set corner [bench::corner [expr {$corner eq "" ? "tt" : $corner}]]
if {[info exists ::env(SIGNOFF_DIR)]} { set rundir $::env(SIGNOFF_DIR) }
if {$rundir eq ""} { set rundir build/runs/divider/$corner }
bench::prepare $rundir $corner
set vdd [bench::vdd $corner]

# the logic's latest and earliest P, less its kit buffers (about 0.05-0.1 ns), so that P reaches
# the divider's pins 1.5 ns and 0.5 ns after fdiv_raw or beyond (the bench prints when it came)
set p_late 1.45e-9
set p_early 0.38e-9
# tank amplitude a side (the oscillator's 1.7 V peak-to-peak differential)
set amp 0.42
# probe data: stage 2's mo pair as measured at each corner (swing a side, the time constant of its
# edge: swing over the slope at the crossing); the bench checks the run's own mo against it
set probe_shape {tt {0.52 145e-12} slow {0.49 175e-12} fast {0.51 128e-12}}
# window: the probe's clock-to-output may move this much before a capture counts as failed
set cq_tol 10e-12

# the fixed modulus sequences; the first two periods settle, the rest are judged: at 3.78 GHz every
# modulus 21-29 in a scrambled order with both extreme jumps (21 -> 29 -> 21), at 3.60 GHz the jumps
set seq378 {24 24 21 29 21 27 23 26 22 28 24 25}
set seq360 {24 24 21 29 24}

# --------------------------------------------------------------------------------------------
# Tools

# crossings of a level, rising (dir 1) or falling (dir -1)
proc cross {rows level dir} {
    set out {}
    set tp ""; set vp ""
    foreach {t v} $rows {
        if {$tp ne "" && (($dir > 0 && $vp < $level && $v >= $level) ||
                          ($dir < 0 && $vp > $level && $v <= $level))} {
            lappend out [expr {$tp + ($t - $tp) * ($level - $vp) / ($v - $vp)}]
        }
        set tp $t; set vp $v
    }
    return $out
}
proc redges {rundir file {level 0.0}} { cross [phase::rows $rundir/$file] $level 1 }
proc fedges {rundir file {level 0.0}} { cross [phase::rows $rundir/$file] $level -1 }
# first time of a sorted list after t (or "")
proc after_t {list t} {
    foreach x $list { if {$x > $t} { return $x } }
    return ""
}
# last time of a sorted list before t (or "")
proc before_t {list t} {
    set r ""
    foreach x $list { if {$x < $t} { set r $x } else { break } }
    return $r
}
proc lmin {l} { tcl::mathfunc::min {*}$l }
proc lmax {l} { tcl::mathfunc::max {*}$l }
proc median {l} {
    set s [lsort -real $l]
    return [lindex $s [expr {[llength $s] / 2}]]
}
proc ps {x} { format %.1f [expr {$x * 1e12}] }

# P bits of a modulus (P = modulus - 16)
proc pbits {m} { split [format %04b [expr {$m - 16}]] "" }

# state file of the logic's sequence: state k holds the P of seq[k], then k+1
proc state_file {path seq} {
    set n [llength $seq]
    set t ""
    for {set k 0} {$k < $n} {incr k} {
        set b [lmap x [pbits [lindex $seq $k]] {string cat $x s}]
        set nx [expr {($k + 1) % $n}]
        append t "$k [join $b " "] 0 -> $nx\n"
        append t "$k [join $b " "] 1 -> $nx\n"
    }
    bench::spit $path $t
}

# probe data pulses, one every 4 VCO periods, high 2: single-pole edges of stage 2's mo (swing a
# side, time constant), their crossings swept from 160 ps before to 100 ps after the sampling edge
# that the buffer's nominal 30 ps puts at (k + 1/2) Tv + 30 ps
proc probe_pwl {t0 tstop tv swing tau vdd} {
    set n [expr {int(($tstop - $t0 - 3 * $tv) / (4 * $tv))}]
    set hi [expr {$vdd - 0.01}]
    set lo [expr {$hi - $swing}]
    set tend [expr {min(3 * $tau, 1.9 * $tv)}]
    set p "0 $lo"; set q "0 $hi"
    set v $lo
    for {set j 0} {$j < $n} {incr j} {
        set u [expr {-160e-12 + 260e-12 * $j / ($n - 1)}]
        set ta [expr {$t0 + 4 * $j * $tv + 0.5 * $tv + 30e-12 + $u - $tau * log(2)}]
        foreach {t1 target} [list $ta $hi [expr {$ta + 2 * $tv}] $lo] {
            set v0 $v
            for {set k 0} {$k <= 12} {incr k} {
                set dt [expr {$tend * $k / 12.0}]
                set v [expr {$target + ($v0 - $target) * exp(-$dt / $tau)}]
                append p " [format %.6e [expr {$t1 + $dt}]] [format %.4f $v]"
                append q " [format %.6e [expr {$t1 + $dt}]] [format %.4f [expr {$hi + $lo - $v}]]"
            }
        }
    }
    return [list $n $p $q]
}

# --------------------------------------------------------------------------------------------
# One run: returns a dict of its figures
proc run_one {tag fvco seq ncount pdelay} {
    global rundir vdd amp probe_shape corner cq_tol
    set tv [expr {1.0 / $fvco}]
    set mean [expr {[tcl::mathop::+ {*}$seq] / double([llength $seq])}]
    # two settling periods, then the judged ones, then room for the last retimed edge
    set tstop [expr {(2 + $ncount + 1.2) * $mean * $tv}]
    set tj0 [expr {2 * $mean * $tv}]
    lassign [dict get $probe_shape $corner] swing tau
    set t0 [expr {ceil(2e-9 / $tv) * $tv}]
    lassign [probe_pwl $t0 $tstop $tv $swing $tau $vdd] npulse prp prn
    state_file $rundir/div_seq.state $seq
    set sub [dict create TAG $tag FVCO $fvco AMP $amp PDELAY $pdelay TSTOP [format %.4e $tstop] \
                 TMAX 8e-12 TJ0 [format %.4e $tj0] PRP $prp PRN $prn]
    set t0 [clock milliseconds]
    if {[info exists ::env(DIVIDER_REANALYSE)]} {
        # by hand: read the waveforms that the last run wrote, simulate nothing
        set log [bench::slurp $rundir/$tag.log]
    } else {
        set log [bench::run $rundir $bench::root/benches/divider.sp $sub {i_div i_buf i_ck} $tag]
    }
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set r [dict create wall_s $wall]

    # counts: fdiv_raw period k (edge k to k+1) against seq[k mod n]; fdiv the same, retimed
    set n [llength $seq]
    set raw [redges $rundir ${tag}_fraw.txt [expr {$vdd / 2}]]
    set ret [redges $rundir ${tag}_fdiv.txt [expr {$vdd / 2}]]
    set p3r [concat [redges $rundir ${tag}_p3.txt [expr {$vdd / 2}]] [fedges $rundir ${tag}_p3.txt [expr {$vdd / 2}]]]
    set p0r [concat [redges $rundir ${tag}_p0.txt [expr {$vdd / 2}]] [fedges $rundir ${tag}_p0.txt [expr {$vdd / 2}]]]
    set pch [lsort -real [concat $p3r $p0r]]
    set o3 [redges $rundir ${tag}_o3.txt [expr {$vdd / 2}]]
    set o3f [fedges $rundir ${tag}_o3.txt [expr {$vdd / 2}]]
    if {[llength $raw] < 2 + $ncount} {
        bench::die "$tag: only [llength $raw] fdiv_raw edges, [expr {2 + $ncount}] needed"
    }
    set fails 0; set rfails 0; set pers {}; set rpers {}; set drs {}
    set parr {}; set pdead {}
    for {set k 2} {$k < 2 + $ncount} {incr k} {
        set ta [lindex $raw $k-1]; set tb [lindex $raw $k]
        set ex [lindex $seq [expr {$k % $n}]]
        set per [expr {($tb - $ta) / $tv}]
        lappend pers [format %.2f $per]
        if {abs($per - $ex) > 0.3} { incr fails }
        set ra [after_t $ret [expr {$ta + 20e-12}]]
        set rb [after_t $ret [expr {$tb + 20e-12}]]
        if {$ra eq "" || $rb eq ""} {
            incr rfails; lappend rpers none
        } else {
            set rper [expr {($rb - $ra) / $tv}]
            lappend rpers [format %.2f $rper]
            if {abs($rper - $ex) > 0.3} { incr rfails }
            lappend drs [expr {($ra - $ta) / $tv}]
        }
        # P: its first change after edge k, and stage 4's load of p3 (o3 falling after the first
        # o3 rising that follows fdiv_raw)
        set tp [after_t $pch $ta]
        if {$tp ne "" && $tp < $tb} { lappend parr [expr {$tp - $ta}] }
        set t3 [after_t $o3 [expr {$ta + 0.3e-9}]]
        if {$t3 ne ""} { set t3 [after_t $o3f $t3] }
        if {$t3 ne ""} { lappend pdead [expr {$t3 - $ta}] }
    }
    dict set r fails $fails
    dict set r rfails $rfails
    puts "divider: $tag periods   [join $pers " "]"
    puts "divider: $tag retimed   [join $rpers " "]"
    puts "divider: $tag expected  [lrange [concat $seq $seq $seq] 2 [expr {1 + $ncount}]]"
    if {[llength $drs]} { dict set r fdiv_after_raw_periods [format %.3f [expr {[tcl::mathop::+ {*}$drs] / [llength $drs]}]] }
    if {[llength $parr]} {
        dict set r p_after_min_ps [ps [lmin $parr]]
        dict set r p_after_max_ps [ps [lmax $parr]]
    }
    if {[llength $pdead]} { dict set r p3_deadline_ps [ps [lmin $pdead]] }

    # the retimer's data: stage 2's mo pair crossing; its sampling edges: ckn - ckp rising
    set smp [redges $rundir ${tag}_smp.txt]
    set ckd [redges $rundir ${tag}_ckd.txt]
    set o1 [redges $rundir ${tag}_o1d.txt]
    set mo [redges $rundir ${tag}_mo2.txt]
    set rt [redges $rundir ${tag}_rtd.txt]
    set xs {}; set cds {}; set cqs {}
    foreach tm $mo {
        if {$tm < $tj0} { continue }
        set e [after_t $smp $tm]
        if {$e eq ""} { continue }
        set t1 [before_t $o1 $tm]
        set tl [before_t $ckd $t1]
        lappend xs [expr {$e - $tm}]
        lappend cds [expr {$tm - $tl}]
        set to [after_t $rt $tm]
        if {$to ne ""} { lappend cqs [expr {$to - $e}] }
    }
    if {[llength $xs] < 2} { bench::die "$tag: only [llength $xs] stage-2 edges judged" }
    dict set r chain_delay_ps [ps [expr {([lmin $cds] + [lmax $cds]) / 2}]]
    dict set r chain_delay_spread_ps [ps [expr {[lmax $cds] - [lmin $cds]}]]
    dict set r rt_cq_ps [ps [median $cqs]]
    # data before the capturing edge (x) and after the earlier one (Tv - x)
    dict set r margin_next_ps [ps [lmin $xs]]
    dict set r margin_prev_ps [ps [expr {$tv - [lmax $xs]}]]

    # stage 2's mo shape against the probe's: swing, slope at the crossing
    set mrows [phase::rows $rundir/${tag}_mo2.txt]
    set vs {}
    foreach {t v} $mrows { if {$t > $tj0} { lappend vs $v } }
    set sw [expr {([lmax $vs] - [lmin $vs]) / 2}]
    set taus {}
    set tp ""; set vp ""
    foreach {t v} $mrows {
        if {$tp ne "" && $t > $tj0 && $vp < 0 && $v >= 0 && $t > $tp} {
            lappend taus [expr {$sw / (($v - $vp) / ($t - $tp))}]
        }
        set tp $t; set vp $v
    }
    dict set r mo_swing_v [format %.3f $sw]
    dict set r mo_tau_ps [ps [median $taus]]
    if {abs($sw / $swing - 1) > 0.2 || abs([median $taus] / $tau - 1) > 0.25} {
        lappend ::problems "$tag: stage 2's mo (swing $sw V, time constant [ps [median $taus]] ps) is off the probe's ($swing V, [ps $tau] ps): update probe_shape"
    }

    # the probe's window. Each pulse: its data crossing u after the nearest sampling edge E, the
    # edge that took it (c = 0: E, c = 1: the next one) and its clock-to-output there. A pulse
    # fails when that delay moves more than cq_tol from the usual one; the window runs from the
    # first good pulse taken by the next edge (hold end, u_h) to the last good one taken by E
    # (setup end, u_s) one period on.
    set pd [redges $rundir ${tag}_prd.txt]
    set po [redges $rundir ${tag}_pod.txt]
    set pu {}; set pdl {}
    foreach td $pd {
        set e1 [before_t $smp $td]; set e2 [after_t $smp $td]
        if {$e1 eq "" || $e2 eq ""} { continue }
        set e [expr {$td - $e1 < $e2 - $td ? $e1 : $e2}]
        set to [after_t $po [expr {$td - 0.5 * $tv}]]
        if {$to eq "" || $to > $td + 2.5 * $tv} { continue }
        lappend pu [expr {$td - $e}]
        lappend pdl [expr {$to - $e}]
    }
    if {[llength $pu] < 20} { bench::die "$tag: only [llength $pu] probe pulses" }
    set cq0 [median [lmap d $pdl {expr {fmod($d, $tv)}}]]
    set us {}; set uh {}
    foreach u $pu d $pdl {
        set c [expr {round(($d - $cq0) / $tv)}]
        set ok [expr {abs($d - $c * $tv - $cq0) <= $cq_tol}]
        if {$ok && $c == 0} { lappend us $u }
        if {$ok && $c == 1} { lappend uh $u }
        if {$c < 0 || $c > 1} { lappend ::problems "$tag: a probe pulse taken [expr {$c}] edges on" }
    }
    if {![llength $us] || ![llength $uh]} { bench::die "$tag: the probe sweep did not reach both ends" }
    set u_s [lmax $us]; set u_h [lmin $uh]
    if {[lmin $uh] < [lmax $us]} { lappend ::problems "$tag: the probe's edges interleave (no single window)" }
    # the real data, against the same edges
    set hm {}; set sm {}
    foreach tm $mo {
        if {$tm < $tj0} { continue }
        set e1 [before_t $smp $tm]; set e2 [after_t $smp $tm]
        set e [expr {$tm - $e1 < $e2 - $tm ? $e1 : $e2}]
        set u [expr {$tm - $e}]
        if {$u >= $u_h} {
            lappend hm [expr {$u - $u_h}]; lappend sm [expr {$u_s + $tv - $u}]
        } elseif {$u <= $u_s} {
            lappend hm [expr {$u - $u_h + $tv}]; lappend sm [expr {$u_s - $u}]
        } else {
            lappend hm [expr {$u - $u_h}]; lappend sm [expr {$u_s - $u}]
        }
    }
    dict set r probe_pulses [llength $pu]
    dict set r probe_step_ps [ps [expr {260e-12 / ($npulse - 1)}]]
    dict set r probe_cq_ps [ps $cq0]
    dict set r setup_ps [ps [expr {-$u_s}]]
    dict set r hold_ps [ps $u_h]
    dict set r window_ps [ps [expr {$u_s + $tv - $u_h}]]
    dict set r setup_margin_ps [ps [lmin $sm]]
    dict set r hold_margin_ps [ps [lmin $hm]]

    # ckout into the ADC tree: duty and 20-80 % edges
    set crows [phase::rows $rundir/${tag}_ckadc.txt]
    set cu [cross $crows [expr {$vdd / 2}] 1]; set cf [cross $crows [expr {$vdd / 2}] -1]
    set c20r [cross $crows [expr {0.2 * $vdd}] 1]; set c80r [cross $crows [expr {0.8 * $vdd}] 1]
    set c80f [cross $crows [expr {0.8 * $vdd}] -1]; set c20f [cross $crows [expr {0.2 * $vdd}] -1]
    set duty {}; set rise {}; set fall {}
    foreach u $cu {
        if {$u < $tj0} { continue }
        set d [after_t $cf $u]; set u2 [after_t $cu $u]
        if {$u2 eq "" || $d eq "" || $d > $u2} { continue }
        lappend duty [expr {($d - $u) / ($u2 - $u)}]
        set a [before_t $c20r $u]; set b [after_t $c80r $a]
        if {$a ne "" && $b ne ""} { lappend rise [expr {$b - $a}] }
        set a [before_t $c80f $d]; set b [after_t $c20f $a]
        if {$a ne "" && $b ne ""} { lappend fall [expr {$b - $a}] }
    }
    if {[llength $duty] && [llength $rise] && [llength $fall]} {
        dict set r ckout_duty_min_pct [format %.2f [expr {100 * [lmin $duty]}]]
        dict set r ckout_duty_max_pct [format %.2f [expr {100 * [lmax $duty]}]]
        dict set r ckout_rise_ps [ps [lmax $rise]]
        dict set r ckout_fall_ps [ps [lmax $fall]]
    } else {
        puts "divider: $tag: ckout does not swing from 20 % to 80 % of vdd"
    }

    # supply currents over the judged periods
    dict set r i_divider_ma [format %.3f [expr {-1e3 * [bench::meas $log i_div]}]]
    dict set r i_vcobuf_ma [format %.3f [expr {-1e3 * [bench::meas $log i_buf]}]]
    dict set r i_ckout_ma [format %.3f [expr {-1e3 * [bench::meas $log i_ck]}]]
    # a run's figures, in words
    dict for {k v} $r { puts "divider: $tag $k $v" }
    return $r
}

# --------------------------------------------------------------------------------------------
# The runs of this corner
set runs [list f378 3.78e9 $seq378 10 $p_late f360 3.60e9 $seq360 3 $p_early]
if {$corner eq "slow"} { lappend runs f410 4.1e9 {24} 3 $p_late }
set res {}
set problems {}
foreach {tag f seq nc pd} $runs {
    if {$only ne "" && $tag ni $only} { continue }
    dict set res $tag [run_one $tag $f $seq $nc $pd]
}
if {$only ne ""} { exit 0 }

# the figures: counts over every run, margins over 3.60 and 3.78 GHz, the rest at 3.78 GHz
proc over {res tags key fn} {
    set l {}
    foreach t $tags { if {[dict exists $res $t] && [dict exists [dict get $res $t] $key]} { lappend l [dict get $res $t $key] } }
    if {![llength $l]} { bench::die "no $key in $tags" }
    return [$fn $l]
}
proc lsum {l} { tcl::mathop::+ {*}$l }
set all [dict keys $res]
puts "fails = [over $res $all fails lsum]"
puts "rfails = [over $res $all rfails lsum]"
foreach k {margin_prev_ps margin_next_ps hold_margin_ps setup_margin_ps} {
    puts "$k = [over $res {f360 f378} $k lmin]"
}
foreach k {i_divider_ma i_vcobuf_ma i_ckout_ma chain_delay_ps chain_delay_spread_ps
           fdiv_after_raw_periods window_ps setup_ps hold_ps
           ckout_rise_ps ckout_fall_ps} {
    puts "$k = [dict get $res f378 $k]"
}
puts "ckout_duty_min_pct = [over $res {f360 f378} ckout_duty_min_pct lmin]"
puts "ckout_duty_max_pct = [over $res {f360 f378} ckout_duty_max_pct lmax]"
puts "p_late_after_fdiv_raw_ps = [over $res [lsearch -all -inline -not $all f360] p_after_min_ps lmin]"
puts "p_early_after_fdiv_raw_ps = [dict get $res f360 p_after_max_ps]"
puts "p3_deadline_ps = [over $res $all p3_deadline_ps lmin]"
# a probe unlike the real data measures no window: the bench fails
if {[llength $problems]} { bench::die [join $problems "; "] }
bench::report_cpu
