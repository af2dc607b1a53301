# Model bench
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib phase.tcl]

set here [file dirname [file normalize [info script]]]
set corner [bench::corner [lindex $argv 0]]
set by_hand [expr {![info exists ::env(SIGNOFF_DIR)]}]
set rundir [file normalize [expr {$by_hand ? "build/runs/model/$corner" : $::env(SIGNOFF_DIR)}]]
# a mismatch sample: signoff sets SIGNOFF_SEED, empty on a corner's own run
set mismatch [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
set vdd [bench::vdd $corner]
set t_start [clock milliseconds]
bench::prepare $rundir $corner $mismatch
set temp [expr {[info exists ::env(SIGNOFF_TEMP)] ? $::env(SIGNOFF_TEMP) : [lindex [dict get $bench::corners $corner] 2]}]

# Part
# full: every run and the model; linear (MODEL_PART=linear, the loop bench's child): the
# oscillator, lock tune, Icp and trim, DAC and trim steps, DN charge, filter and delays alone,
# up to the parameter file (design review, DR46, DR50)
set part [expr {[info exists ::env(MODEL_PART)] ? $::env(MODEL_PART) : "full"}]
if {$part ni {full linear}} { bench::die "model: MODEL_PART is '$part', not full or linear" }
set linear [expr {$part eq "linear"}]

# Channel and tune window
# the jitter channel N = 24.6173 (specification, section 2); tune 0.30 V to vdd - 0.35 V
set fref 150e6
set n_jitter 24.6173
set f_chan [expr {$n_jitter * $fref}]
set tvco [expr {1.0 / $f_chan}]
set vlo 0.30
set vhi [expr {$vdd - 0.35}]
set vmid [expr {($vlo + $vhi) / 2.0}]
puts "model: corner $corner, vdd $vdd, mismatch $mismatch, part $part, channel [format %.6f [expr {$f_chan/1e9}]] GHz, vmid [format %.4f $vmid] V"

# The charge after a steer change: the steer bench's decks (benches/steer.tcl: pump level,
# real filter, Phi = 0 at trim 42, A B B B A A A) in this run's own folder, beside the rest
# with this run's header (a sample's libraries and seed)
if {!$linear} {
    set steer_env [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $rundir/steer
    set ::env(SIGNOFF_HEADER) $rundir/header.spice
    set h_steer [open "|tclsh [file join [file dirname [file normalize [info script]]] steer.tcl] $corner change 2>@1" r]
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER} { unset ::env($v) }
    array set ::env $steer_env
}

# name = value lines of the parameter file, each with its source
set params {}
proc param {name value {why ""}} {
    global params
    if {$why ne ""} { lappend params "# $why" }
    lappend params "$name = $value"
}

proc bits {name value n vdd} {
    set sub {}
    for {set b 0} {$b < $n} {incr b} { lappend sub $name$b [expr {($value >> $b) & 1 ? $vdd : 0}] }
    return $sub
}

proc lap {what} {
    global t_start
    puts "model: $what ([format %.0f [expr {([clock milliseconds] - $t_start) / 1000.0}]] s)"
}

# ---------------------------------------------------------------------------------------------
# 1. Oscillator: bands at vmid, the band that holds the channel, its tune curve and gain,
# the tune line's capacitance (benches/model/vco.sp, the real buffer on the tank)
proc vco_points {points tag} {
    global rundir vdd here
    # 50 steps a cycle; 15 cycles after a 12-cycle start
    return [bench::osc_points $rundir $here/model/vco.sp $vdd $points $tag 8n 12 15]
}

# band frequencies at vmid
set pts {}
for {set b 0} {$b < 16} {incr b} { lappend pts [list $b $vmid] }
set band_f [vco_points $pts vco_bands]

# band in use: nearest at vmid (the band search's choice), its range must hold the channel
set band -1; set berr 1e99
for {set b 0} {$b < 16} {incr b} {
    set e [expr {abs([lindex $band_f $b] - $f_chan)}]
    if {$e < $berr} { set berr $e; set band $b }
}

# tune curve of that band in 25 mV steps
set vts {}
for {set k 0} {$vlo + 0.025 * $k <= $vhi + 1e-9} {incr k} { lappend vts [expr {$vlo + 0.025 * $k}] }
set pts {}
foreach v $vts { lappend pts [list $band $v] }
set fts [vco_points $pts vco_tune]

# local gain between neighbouring points, at their middle
set kv {}
for {set k 0} {$k < [llength $vts] - 1} {incr k} {
    set v1 [lindex $vts $k]; set v2 [lindex $vts $k+1]
    lappend kv [expr {($v1 + $v2) / 2}] [expr {([lindex $fts $k+1] - [lindex $fts $k]) / ($v2 - $v1)}]
}

# lock tune voltage: the channel on that curve
set vlock ""
for {set k 0} {$k < [llength $vts] - 1} {incr k} {
    set f1 [lindex $fts $k]; set f2 [lindex $fts $k+1]
    if {($f1 - $f_chan) * ($f2 - $f_chan) <= 0 && $f1 != $f2} {
        set v1 [lindex $vts $k]
        set vlock [expr {$v1 + ($f_chan - $f1) * 0.025 / ($f2 - $f1)}]
        set klock [expr {($f2 - $f1) / 0.025}]
        break
    }
}
if {$vlock eq ""} {
    bench::die "model: band $band ([format %.4f [expr {[lindex $fts 0]/1e9}]] to [format %.4f [expr {[lindex $fts end]/1e9}]] GHz) does not hold the channel"
}
if {$klock <= 0} { bench::die "model: Kvco not positive ($klock Hz/V) in band $band" }

# tune-line capacitance at the lock voltage: both halves' current on a 10 mV/ns ramp after the
# tank has settled, over whole tank periods so that its own current on the line averages out
set ctl "alter vt dc = $vlock\n"
foreach {name v} [bits vb $band 4 $vdd] { append ctl "alter $name dc = $v\n" }
append ctl "alter @vramp\[pwl\] = \[ 0 0 10n 0 12n 0.02 \]\n"
append ctl "tran 5p 12n 0 5p\n"
append ctl "let vd = v(tp) - v(tn)\n"
append ctl "meas tran ta when vd=0 rise=18\nmeas tran tb when vd=0 rise=34\n"
append ctl "meas tran tc when vd=0 rise=1 td=10.1n\nmeas tran td when vd=0 rise=6 td=10.1n\n"
append ctl "meas tran i_flat avg i(vt) from=\$&ta to=\$&tb\n"
append ctl "meas tran i_ramp avg i(vt) from=\$&tc to=\$&td\n"
append ctl "let ct = (i_flat - i_ramp) / 1e7 / 2\n"
append ctl "echo \"ct = \$&ct\"\n"
set log [bench::run $rundir $here/model/vco.sp [list POINTS $ctl] {ct} vco_cap]
set ct [bench::meas $log ct]
if {$ct <= 0} { bench::die "model: tune-line capacitance not positive ($ct F)" }
lap "oscillator: band $band, lock at [format %.4f $vlock] V, Kvco [format %.1f [expr {$klock/1e6}]] MHz/V there, tune line [format %.3f [expr {$ct*1e12}]] pF a half"

param f_vt_band $band "oscillator: band whose range holds the channel (vco_tune, $corner)"
set l {}
foreach v $vts f $fts { lappend l [format %.4f $v] [format %.6e $f] }
param f_vt [join $l] "frequency against tune voltage, 25 mV steps (vco_tune)"
set l {}
foreach {v k} $kv { lappend l [format %.4f $v] [format %.5e $k] }
param kvco_vt [join $l] "local gain between neighbouring points, at their middle (vco_tune)"
set l {}
foreach f $band_f { lappend l [format %.6e $f] }
param band_f [join $l] "bands 0 .. 15 at vmid (vco_bands)"
param ct [format %.5e $ct] "tune-line capacitance, one half, at the lock voltage [format %.4f $vlock] V (vco_cap)"

# the ISF run (section 8) from here on, side by side with the PFD, calibration and pump runs
set nkick 20
set mcyc 8
set ikick 10e-3
set tkick0 6e-9
# each kick 1 ps up, 1 ps flat, 1 ps down: q = 2 ps x i
set qkick [expr {2e-12 * $ikick}]
set kicks {}
set w "0 0"
for {set k 0} {$k < $nkick} {incr k} {
    set t [expr {$tkick0 + $k * ($mcyc + 1.0 / $nkick) * $tvco}]
    lappend kicks $t
    append w " [format %.6e $t] 0 [format %.6e [expr {$t + 1e-12}]] $ikick"
    append w " [format %.6e [expr {$t + 2e-12}]] $ikick [format %.6e [expr {$t + 3e-12}]] 0"
}
set tstop_isf [expr {[lindex $kicks end] + $mcyc * $tvco}]
set sub [list VT $vlock KICKS $w TSTEP 5p TSTOP [format %.6e $tstop_isf] \
    TAMP [format %.6e [expr {($tkick0 + $tstop_isf) / 2}]] {*}[bits B $band 4 $vdd]]
if {!$linear} { set h_isf [bench::start $rundir $here/model/isf.sp $sub {amp} isf] }

# the divider run (section 5) from here on, clocked at the channel
# the retimer's and its buffer's signal nodes: div.sp's names, then edge_div.sp's
set div_nodes {xdut.mo2p dp xdut.mo2n dn ckp ckp ckn ckn xdut.xrt.kp xrt.kp xdut.xrt.kn xrt.kn
    xdut.xrt.mp xrt.mp xdut.xrt.mn xrt.mn xdut.rtp rtp xdut.rtn rtn xdut.xc2.y xc2.y
    xdut.xc2.yb xc2.yb fdiv fdiv}
set h_div [bench::start $rundir $here/model/div.sp [list FVCO [format %.6e $f_chan] TSTOP 22n VH [expr {$vdd / 2}] \
    NODES [join [lmap {a b} $div_nodes {format v(%s) $a}]]] \
    {t_fdiv_delay div_period}]

# ---------------------------------------------------------------------------------------------
# Edge noise: a node's timing noise from its noise current at the instant it crosses. Every
# signal node of the edge's cells is held at its voltage of that instant (the transient's
# waveform); the held node's noise current S (1 GHz, white) charges it over tau, the time its
# slewing current I takes from its start to the crossing: sigma^2 = S tau / (2 I^2). A pair
# {p n} is one differential node: (i_p - i_n) / 2 and v_p - v_n.

# waveform file of wrdata (one scale): times and a list of columns
proc edge_waves {path n} {
    set ts {}
    for {set i 0} {$i < $n} {incr i} { set col($i) {} }
    foreach line [split [bench::slurp $path] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != $n + 1 || ![string is double -strict [lindex $w 0]]} continue
        lappend ts [lindex $w 0]
        for {set i 0} {$i < $n} {incr i} { lappend col($i) [lindex $w $i+1] }
    }
    if {[llength $ts] < 100} { bench::die "model: edge noise: no waveform in $path" }
    set cols {}
    for {set i 0} {$i < $n} {incr i} { lappend cols $col($i) }
    return [list $ts $cols]
}

# crossings of level by ys between t1 and t2
proc edge_crossings {ts ys level t1 t2} {
    set out {}
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set ta [lindex $ts $i-1]; set tb [lindex $ts $i]
        if {$tb < $t1 || $ta > $t2} continue
        set a [expr {[lindex $ys $i-1] - $level}]; set b [expr {[lindex $ys $i] - $level}]
        if {$a * $b < 0 || ($b == 0 && $a != 0)} { lappend out [expr {$ta + ($tb - $ta) * $a / ($a - $b)}] }
    }
    return $out
}

# Held deck: holds {deck_node wave_column ...}, path {name node_or_pair crossing_time level};
# returns its HOLDS and POINTS texts and {name tau} a path node
proc edge_deck {waves holds path} {
    lassign $waves ts cols
    set hl ""
    set i 0
    foreach {node c} $holds { append hl "Vh$i $node 0 dc 0\n"; set src($node) vh$i; incr i }
    set ctl ""
    set taus {}
    set k 0; set m 1
    foreach entry $path {
        lassign $entry name nodes tx level
        # the node's (or pair's) waveform, slope and start
        set ys {}
        if {[llength $nodes] == 2} {
            set cp [dict get $holds [lindex $nodes 0]]; set cn [dict get $holds [lindex $nodes 1]]
            foreach a [lindex $cols $cp] b [lindex $cols $cn] { lappend ys [expr {$a - $b}] }
        } else {
            set ys [lindex $cols [dict get $holds $nodes]]
        }
        set slope [expr {([bench::at $ts $ys [expr {$tx + 2e-12}]] - [bench::at $ts $ys [expr {$tx - 2e-12}]]) / 4e-12}]
        # start: the node's level 150 ps before it crosses (a rail, or the pair's other side)
        set v0 [bench::at $ts $ys [expr {$tx - 150e-12}]]
        if {$slope == 0} { bench::die "model: edge noise: $name does not slew at its crossing" }
        lappend taus [list $name [expr {abs(($level - $v0) / $slope)}]]
        foreach {node c} $holds {
            append ctl "alter $src($node) dc = [format %.6f [bench::at $ts [lindex $cols $c] $tx]]\n"
        }
        if {[llength $nodes] == 2} {
            lassign $nodes np nn
            append hl "He${k}a e${k}x 0 $src($np) 0.5\nHe${k}b e$k e${k}x $src($nn) -0.5\n"
            append ctl "op\nlet ei_$k = (i($src($np)) - i($src($nn))) / 2\n"
        } else {
            append hl "He$k e$k 0 $src($nodes) 1\n"
            append ctl "op\nlet ei_$k = i($src($nodes))\n"
        }
        append ctl "echo \"ei_$k = \$&ei_$k\"\n"
        append ctl "noise v(e$k) vnin lin 2 1e9 1.01e9\n"
        append ctl "let es_$k = noise${m}.onoise_spectrum\[0\]\necho \"es_$k = \$&es_$k\"\n"
        incr k; incr m 2
    }
    return [list $hl $ctl $taus]
}

# the figures from the held run's log: {name sigma tau current noise} a node, and the path's rss;
# k0 the path's first point in the run
proc edge_sigma {log taus {k0 0}} {
    set out {}; set sum 0.0
    set k $k0
    foreach nt $taus {
        lassign $nt name tau
        set i [bench::meas $log ei_$k]; set s [bench::meas $log es_$k]
        if {$i eq "" || $s eq ""} { bench::die "model: edge noise: no figures for $name" }
        set s [expr {$s * $s}]
        if {abs($i) < 1e-7} { bench::die "model: edge noise: $name held at its crossing draws [format %.3g $i] A" }
        set sig [expr {sqrt($s * $tau / 2.0) / abs($i)}]
        set sum [expr {$sum + $sig * $sig}]
        lappend out [list $name $sig $tau $i $s]
        incr k
    }
    return [list [expr {sqrt($sum)}] $out]
}

proc edge_report {tag res} {
    lassign $res tot nodes
    set l {}
    foreach n $nodes {
        lassign $n name sig tau i s
        lappend l "$name [format %.1f [expr {$sig*1e15}]] fs ([format %.0f [expr {$tau*1e12}]] ps, [format %.0f [expr {abs($i)*1e6}]] uA, [format %.2g $s] A2/Hz)"
    }
    puts "model: edge noise, $tag: [format %.1f [expr {$tot*1e15}]] fs rms: [join $l {; }]"
}

# ---------------------------------------------------------------------------------------------
# 2. PFD: the reset pulse with the divider edge at the lock offset (2.67 Tvco after ref)
set lag [expr {2.67 * $tvco}]
# the PFD's and the pump gates' signal nodes (stack nodes stay free), in pfd.sp's names
set pfd_nodes {ref div up upb dn dnb xpfd.qu xpfd.qun xpfd.qd xpfd.qdn xpfd.rn xpfd.rd0 xpfd.rd1
    xpfd.rd2 xpfd.rstb xcp.upna xcp.upnb xcp.dna xcp.dnb_b xcp.updump xcp.dndump xcp.x3.net1
    xcp.x4.net1}
foreach ff {x1 x2} {
    foreach n {clkneg clkpos db net6 net4 net5 net2 net1} { lappend pfd_nodes xpfd.$ff.$n }
}
set log [bench::run $rundir $here/model/pfd.sp [list LAG $lag VT $vlock VH [expr {$vdd / 2}] \
    NODES [join [lmap n $pfd_nodes {format v(%s) $n}]]] {t_up t_reset d_up d_dn}]
foreach m {t_up t_reset d_up d_dn} { set $m [bench::meas $log $m] }
if {$t_reset <= 0 || $d_up <= 0} { bench::die "model: PFD pulse makes no sense (reset $t_reset, ref to up $d_up)" }
lap "PFD: reset [format %.1f [expr {$t_reset*1e12}]] ps, UP [format %.1f [expr {$t_up*1e12}]] ps, ref to UP [format %.1f [expr {$d_up*1e12}]] ps"

if {!$linear} {
    # its edge noise (edge_pfd), side by side with the calibration: the reference's path to the UP
    # switch's gate and the divider's to the DN switch's, each node at its first crossing of vdd/2
    # after its input's edge of the second cycle (7 ns on)
    set waves [edge_waves $rundir/pfd_nodes.txt [llength $pfd_nodes]]
    set holds {}
    set i 0
    foreach n $pfd_nodes { lappend holds $n $i; incr i }
    set path {}
    foreach {tag in nodes} {
        ref ref {xpfd.x1.clkneg xpfd.x1.clkpos xpfd.x1.net5 xpfd.x1.net1 xpfd.qu upb up xcp.upna}
        div div {xpfd.x2.clkneg xpfd.x2.clkpos xpfd.x2.net5 xpfd.x2.net1 xpfd.qd dnb dn xcp.x3.net1 xcp.dna}
    } {
        set vh [expr {$vdd / 2}]
        set t_in [lindex [edge_crossings [lindex $waves 0] [lindex $waves 1 [dict get $holds $in]] $vh 7e-9 11e-9] 0]
        if {$t_in eq ""} { bench::die "model: edge noise: no $in edge after 7 ns" }
        set npath($tag) 0
        foreach n $nodes {
            set x [lindex [edge_crossings [lindex $waves 0] [lindex $waves 1 [dict get $holds $n]] $vh $t_in 11e-9] 0]
            if {$x eq ""} { bench::die "model: edge noise: $n does not cross after the $in edge" }
            lappend path [list $n $n $x $vh]
            incr npath($tag)
        }
    }
    lassign [edge_deck $waves $holds $path] hl ctl taus_pfd
    set h_edge_pfd [bench::start $rundir $here/model/edge_pfd.sp [list HOLDS $hl POINTS $ctl VT $vlock] {} edge_pfd]

    # comparator (cmp): the balance input at each trim code 0 .. 31 with the latch in reset, inputs
    # about the lock voltage; then at code 16's balance, the noise of op - on over its DC gain
    set ctl ""
    for {set c 0} {$c < 32} {incr c} {
        foreach {name v} [bits vo $c 5 $vdd] { append ctl "alter $name dc = $v\n" }
        append ctl "dc vr -16m 16m 0.1m\nlet a = v(xc.op) - v(xc.on)\nmeas dc zb_$c when a=0\n"
        if {$c == 16} { append ctl "set vbal = \"\$&zb_16\"\nlet da = deriv(a)\nmeas dc cmp_a0 find da when a=0\nset a0 = \"\$&cmp_a0\"\n" }
    }
    foreach {name v} [bits vo 16 5 $vdd] { append ctl "alter $name dc = $v\n" }
    append ctl "alter vr dc = \$vbal\n"
    append ctl "noise v(xc.op,xc.on) vr dec 10 1e3 1e10\n"
    append ctl "let vn = onoise_total / abs(\$a0)\necho \"cmp_vn = \$&vn\"\n"
    set h_cmp [bench::start $rundir $here/model/cmp.sp [list POINTS $ctl CM [format %.4f $vlock]] {cmp_a0 cmp_vn} cmp]
}
# DAC trim step: its lag (design review, DR40)
set h_tstep [bench::start $rundir $here/blocks/dac_trim_step.sp {} {settle90_ns} trim_step]

# ---------------------------------------------------------------------------------------------
# 3. Pump and DAC
# Icp and the unity trim
# the calibration's procedure at the lock tune with the tune line's measured capacitance, as the
# pump and loop benches run it (benches/lib/cycles.tcl; design review, DR43)
set ci [interp create]
$ci eval [list source [file join $bench::root benches lib cycles.tcl]]
set cal [$ci eval [list calibration $rundir $vdd $bench::nice $vlock [format %.4e $ct]]]
interp delete $ci
set icp [expr {[dict get $cal icp] * 1e-6}]
set trim [dict get $cal trim]
if {$icp <= 0} { bench::die "model: calibration's Icp not positive ($icp A)" }
if {$trim <= 0 || $trim >= 127} { bench::die "model: the calibration's trim $trim sits at the trim's end (gain [dict get $cal gt])" }
lap "calibration at [format %.4f $vlock] V (tune line [format %.3f [expr {$ct*1e12}]] pF): Icp [format %.1f [expr {$icp*1e6}]] uA, DAC gain [format %.4f [dict get $cal g]] at trim 42, unity trim $trim (gain [format %.4f [dict get $cal gt]])"

# UP of a cycle with quantization error phi: (2.67 + phi) Tvco + the reset, from ref + d_up
proc up_width {phi} {
    global tvco t_reset
    return [expr {(2.67 + $phi) * $tvco + $t_reset}]
}

# Control text of one charge: {tag vt trim code upw dnw}; the probes' integrals over 60 ns,
# twin a's only in a twin deck
proc charge_text {runs twin} {
    global vdd d_up
    set t0 [expr {1e-9 + $d_up}]
    set ctl ""
    foreach r $runs {
        lassign $r tag vt trim code upw dnw
        append ctl "alter vtune dc = $vt\n"
        foreach {name v} [bits vt $trim 7 $vdd] { append ctl "alter $name dc = $v\n" }
        foreach {name v} [bits vc $code 6 $vdd] { append ctl "alter $name dc = $v\n" }
        set tu [expr {$upw > 0 ? $t0 : 200e-9}]
        set td [expr {$dnw > 0 ? $t0 + $upw - $dnw : 200e-9}]
        set wu [expr {$upw > 0 ? $upw : 1e-9}]
        set wd [expr {$dnw > 0 ? $dnw : 1e-9}]
        append ctl "alter @vup\[pulse\] = \[ 0 $vdd $tu 20p 20p $wu 400n \]\n"
        append ctl "alter @vupb\[pulse\] = \[ $vdd 0 $tu 20p 20p $wu 400n \]\n"
        append ctl "alter @vdn\[pulse\] = \[ 0 $vdd $td 20p 20p $wd 400n \]\n"
        append ctl "alter @vdnb\[pulse\] = \[ $vdd 0 $td 20p 20p $wd 400n \]\n"
        # fine steps through the edges, up to 1 ns while the filter relaxes
        append ctl "tran 2p 60n 0 1n\n"
        if {$twin} { append ctl "meas tran qa_$tag integ i(v.xa.vqa) from=0 to=60n\n" }
        append ctl "meas tran qb_$tag integ i(v.xb.vqa) from=0 to=60n\n"
        append ctl "meas tran dip_$tag min v(xb.outa) from=1n to=6n\n"
        append ctl "meas tran twr when v(xb.win)=[expr {$vdd/2}] rise=1\n"
        append ctl "meas tran twf when v(xb.win)=[expr {$vdd/2}] fall=1\n"
        append ctl "let tw_$tag = twf - twr\n"
        append ctl "echo \"tw_$tag = \$&tw_$tag\"\n"
        append ctl "destroy all\n"
    }
    return $ctl
}

# Charges of the runs
# a twin run {tag vt trim code upw dnw 1}: a's charge (the pulses alone) and the DAC's (a's less
# b's: positive = sunk from the filter); a b run (last element 0): pump b alone, its own net
# charge, in a third of a twin run's time. Twin and b runs in decks of their own, n decks side
# by side, shared by their cost.
proc charges {runs tag n} {
    global rundir here
    set twins {}; set bs {}
    foreach r $runs { if {[lindex $r 6]} { lappend twins $r } else { lappend bs $r } }
    set ct [expr {3.0 * [llength $twins]}]
    set nt 0
    if {[llength $twins]} { set nt [expr {max(1, min($n - 1, round($n * $ct / ($ct + [llength $bs]))))}] }
    set hs {}
    set k 0
    foreach kind {1 0} group [list $twins $bs] m [list $nt [expr {$n - $nt}]] {
        for {set j 0} {$j < $m} {incr j} {
            set part {}; set need {}
            set i 0
            foreach r $group {
                if {$i % $m == $j} {
                    lappend part $r
                    if {$kind} { lappend need qa_[lindex $r 0] }
                    lappend need qb_[lindex $r 0]
                }
                incr i
            }
            if {![llength $part]} { continue }
            set twin [expr {$kind ? ".include [file join $here model pump_a.spice]" : "* pump b alone"}]
            lappend hs [bench::start $rundir $here/model/pump.sp [list TWIN $twin POINTS [charge_text $part $kind]] \
                $need ${tag}_[incr k]]
        }
    }
    set log ""
    foreach h $hs { append log [bench::finish $h] }
    set out {}
    foreach r $runs {
        set k [lindex $r 0]
        set qb [bench::meas $log qb_$k]
        dict set out b_$k $qb
        if {[lindex $r 6]} {
            set qa [bench::meas $log qa_$k]
            dict set out a_$k $qa
            dict set out d_$k [expr {$qa - $qb}]
        }
        dict set out dip_$k [bench::meas $log dip_$k]
        dict set out tw_$k [bench::meas $log tw_$k]
    }
    return $out
}

# The runs
# charge into half A through the real filter (benches/model/pump.sp), in one transient: pump b
# with the UP and DN pulses and the DAC code; in a twin run pump a beside it with the pulses alone
set t_a 42
set dtrim [expr {$trim <= 111 ? 16 : -16}]
set runs {}
# the DN pulse of the reset alone (code 0: b's charge is the pulse's)
lappend runs [list dn $vlock $t_a 0 0 $t_reset 0]
# code 32 at the unity trim and at trim + 16: the DAC step and the trim step
lappend runs [list k32 $vmid $trim 32 [up_width 0] 0 1] [list t16 $vmid [expr {$trim + $dtrim}] 32 [up_width 0] 0 1]
# the middle map: codes across 8 .. 56, each with its own UP (phi = (code - 32) / 12), as in the
# loop, 19, 26 and 54 holding the bow's ends; the same codes again with code 32's UP, where the
# node's curve is smooth, for the bits; code 32 with one VCO period more of UP for the UP current.
# All on pump b alone, against b's own code 32 (z32): the DAC charge is code 32's (twin k32)
# plus b's change, since twin a sees the same pulses at code 32's UP.
set codes {8 9 10 12 16 19 24 26 31 32 33 40 48 54 56}
# the window's ends at the three corners (a sample keeps its own middle map and the slope)
set ends [expr {$mismatch ? {} : {lo 0.40 hi 0.75}}]
set codes_end {8 14 20 32 44 50 56}
if {!$linear} {
    lappend runs [list z32 $vmid $trim 32 [up_width 0] 0 0]
    foreach c $codes { if {$c != 32} { lappend runs [list k$c $vmid $trim $c [up_width [expr {($c - 32) / 12.0}]] 0 0] } }
    foreach c $codes { if {$c != 32} { lappend runs [list f$c $vmid $trim $c [up_width 0] 0 0] } }
    lappend runs [list u $vmid $trim 32 [up_width 1] 0 0]
    foreach {e v} $ends {
        lappend runs [list ${e}_k32 $v $trim 32 [up_width 0] 0 1] [list ${e}_z32 $v $trim 32 [up_width 0] 0 0]
        foreach c $codes_end { if {$c != 32} { lappend runs [list ${e}_k$c $v $trim $c [up_width [expr {($c - 32) / 12.0}]] 0 0] } }
        lappend runs [list ${e}_u $v $trim 32 [up_width 1] 0 0]
    }
}
# a sample's charge slope against the node: codes 8 and 56 with the UP of phi = -2 and +2 within
# 0.1 V of vmid, trim 42
set vq [list [expr {$vmid - 0.1}] $vlock [expr {$vmid + 0.1}]]
set kq {m1 lock p1}
if {!$linear && $mismatch} {
    foreach v $vq k $kq { lappend runs [list c8_$k $v $t_a 8 [up_width -2] 0 1] [list c56_$k $v $t_a 56 [up_width 2] 0 1] }
}
set qb [charges $runs pump 4]

# DN charge of the reset pulse, code 32, the trim step, the window
set q_dn [expr {-[dict get $qb b_dn]}]
set idn [expr {$q_dn / $t_reset}]
set q32 [dict get $qb d_k32]
set trim_step [expr {([dict get $qb d_t16] / $q32 - 1.0) / $dtrim}]
set tw [dict get $qb tw_k32]
if {$idn <= 0 || $q32 <= 0 || $tw <= 0} {
    bench::die "model: pump measurement makes no sense (Idn $idn, DAC code 32 $q32, window $tw)"
}
lap "pump: DN [format %.1f [expr {$q_dn*1e15}]] fC in the reset ([format %.1f [expr {$idn*1e6}]] uA), DAC code 32 [format %.2f [expr {$q32*1e15}]] fC at trim $trim, window [format %.1f [expr {$tw*1e12}]] ps, step [format %.5f $trim_step] a trim code"

param icp [format %.5e $icp] "pump: the calibration's Icp at the lock tune [format %.4f $vlock] V with the tune line's [format %.3f [expr {$ct*1e12}]] pF a half: one VCO period more of UP at code 32 through the real filter, trim 42 (cal: benches/lib/cycles.tcl)"
param idn [format %.5e $idn] "DN charge of a reset-wide DN pulse over its width (pump)"
param t_reset [format %.5e $t_reset] "PFD: DN width with the divider edge 2.67 Tvco late, reference and divider through kit inverters (pfd)"
param tw [format %.5e $tw] "window: win above vdd/2 (pump)"
param trim_step [format %.6f $trim_step] "code 32 at trim [expr {$trim + $dtrim}] against $trim (pump)"
param trim_unity $trim "the calibration's trim for 12 DAC codes = Icp Tvco, in two steps (cal, cal2: benches/lib/cycles.tcl)"

# the pump's and DAC's noise (section 8) beside the filter run: UP, DN and the DAC as in a cycle
# at lock (UP for the lock's 2.67 Tvco and the reset, DN for the reset, the DAC at code 32 for
# its window), fed from ideal references and from the bias block (ibp0, ib8, ib11, ib10)
set t_nup [up_width 0]
set refs(ideal) "Iibpa ibpa 0 dc 50u\nIibna vdd ibna dc 50u\nIibpb ibpb 0 dc 50u\nIibnb vdd ibnb dc 50u\nIibt vdd ibt dc 50u"
set refs(bias) "* pump b's ibp from an ideal sink (the bias block has one ibp0)\nIibpb ibpb 0 dc 50u\nVpd pd 0 0\n* the other outputs into 0.6 V, about their blocks' diode level\nVrest rest 0 0.6\nXbias vdd 0 pd rest rest rest rest rest rest rest rest ibna rest ibt ibnb ibpa bias"
foreach feed [expr {$linear ? {} : {ideal bias}}] {
    set h_ncp($feed) [bench::start $rundir $here/model/noise_cp.sp [list REFS $refs($feed) FEED $feed \
        VT $vlock TUP [format %.5e $t_nup] TDN [format %.5e $t_reset] TW [format %.5e $tw] \
        {*}[bits T $trim 7 $vdd]] {idc_up idc_dn idc_dac} noise_cp_$feed]
}

# ---------------------------------------------------------------------------------------------
# 4. Loop filter: one half's elements at 1 MHz and the DM leak (benches/model/lf.sp)
set log [bench::run $rundir $here/model/lf.sp [list VMID $vmid] {v_leak half_r1 half_c1 half_r3 half_c3 half_c2}]
foreach m {v_leak half_r1 half_c1 half_r3 half_c3 half_c2} { set $m [bench::meas $log $m] }
set rl [expr {$v_leak / 10e-6 - 2 * $half_r1}]
param r [format %.5e [expr {$half_r1 / 2}]] "filter: one half's elements from its port admittances at 1 MHz, as common-mode values (lf)"
param c1 [format %.5e [expr {2 * $half_c1}]]
param c2 [format %.5e [expr {2 * $half_c2}]]
param r3 [format %.5e [expr {$half_r3 / 2}]]
param c3 [format %.5e [expr {2 * $half_c3}]]
param rl [format %.5e $rl] "DM leak: DC resistance between the pump nodes less the two series resistors (lf)"
lap "filter: R [format %.0f [expr {$half_r1/2}]], C1 [format %.2f [expr {2e12*$half_c1}]] pF, C2 [format %.3f [expr {2e12*$half_c2}]] pF, R3 [format %.0f [expr {$half_r3/2}]], C3 [format %.3f [expr {2e12*$half_c3}]] pF, leak [format %.0f $rl] ohm"

# ---------------------------------------------------------------------------------------------
# 5. Divider: fdiv_raw rising to the retimed fdiv rising, clocked at the channel
set log [bench::finish $h_div]
set t_fdiv_delay [bench::meas $log t_fdiv_delay]
set div_period [bench::meas $log div_period]
if {abs($div_period * $f_chan - 24) > 0.1} {
    bench::die "model: divider counted [format %.2f [expr {$div_period * $f_chan}]] periods for modulus 24"
}
lap "divider: fdiv [format %.1f [expr {$t_fdiv_delay*1e12}]] ps after fdiv_raw ([format %.2f [expr {$t_fdiv_delay * $f_chan}]] VCO periods)"
param t_fdiv_delay [format %.5e $t_fdiv_delay] "divider: fdiv_raw rising to fdiv rising, modulus 24, CML clock at the channel (div)"

# the trim's lag
set log [bench::finish $h_tstep]
set t90 [bench::meas $log settle90_ns]
if {$t90 eq "" || $t90 <= 0} { bench::die "model: trim step: no 90 % time" }
param trim_tau [format %.4e [expr {$t90 * 1e-9 / log(10)}]] "DAC current's lag after a trim step, first order: the 90 % time over ln 10 (trim_step: t = 66 -> 67, [format %.1f $t90] ns to 90 %)"
lap "trim step: 90 % in [format %.1f $t90] ns"

# ---------------------------------------------------------------------------------------------
# 6. The linear part's end
# the parameter file's head: the title, then the settings of the specification and the corner: the title, then the settings of the specification and the corner
proc settings {title} {
    global fref vdd vmid n_jitter temp
    set p0 [list "# Model bench: $title" \
        "# written by benches/model.tcl from its runs in this folder; each figure names its run" \
        "# settings: the specification's reference and jitter channel, the corner's supply and temperature, the tune window's middle"]
    lappend p0 "fref = $fref" "vdd = $vdd" "vmid = [format %.4f $vmid]" "n_jitter = $n_jitter" "temp = $temp"
    return $p0
}

# The linear part's file
# the DAC as six ideal binary bits of the measured step, no bow; model/run.py takes it for --step
if {$linear} {
    set q_u [expr {$q32 / 32.0}]
    param iu [format %.5e [expr {$q_u / $tw}]] "DAC: code 32's charge over 32 units and the window, at the unity trim (pump)"
    param dac_q_bits [join [lmap b {0 1 2 3 4 5} {format %.5e [expr {$q_u * (1 << $b)}]}]] "the linear part: six ideal binary bits of the DAC step, code 32's charge over 32 at the unity trim (pump)"
    param dac_q_bow "0 0 0" "the linear part: no bow"
    param linear_part 1 "the linear part alone (MODEL_PART=linear): no noise, ISF, edge, comparator, steer or code-map runs, no model run"
    set title "the linear part at corner $corner[expr {$mismatch ? ", mismatch seed $::env(SIGNOFF_SEED)" : ""}] (MODEL_PART=linear): oscillator, lock tune, Icp and trim by the calibration, DAC and trim steps, DN charge, filter, delays; the DAC as six ideal binary bits of the measured step, no bow"
    set pfile $rundir/params.txt
    bench::spit $pfile [join [concat [settings $title] $params] \n]\n
    lap "parameter file $pfile (the linear part)"
    bench::report_cpu
    exit 0
}

# ---------------------------------------------------------------------------------------------
# 7. The DAC's code maps: the middle one at vmid, and at the three corners the tune window's
# bottom and top (design review, DR44, DR51)
# least squares: rows of terms against values (normal equations, Gauss); a pivot under 1e-6 of
# its own diagonal leaves a term undetermined
proc lsq {rows ys} {
    set n [llength [lindex $rows 0]]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} { set m($i,$j) 0.0 }
    }
    foreach row $rows y $ys {
        for {set i 0} {$i < $n} {incr i} {
            set ri [lindex $row $i]
            for {set j 0} {$j < $n} {incr j} { set m($i,$j) [expr {$m($i,$j) + $ri * [lindex $row $j]}] }
            set m($i,$n) [expr {$m($i,$n) + $ri * $y}]
        }
    }
    for {set k 0} {$k < $n} {incr k} { set d($k) $m($k,$k) }
    for {set k 0} {$k < $n} {incr k} {
        if {$m($k,$k) <= 1e-6 * $d($k)} { bench::die "model: DAC codes leave term $k of the map undetermined" }
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $k} { continue }
            set f [expr {$m($i,$k) / $m($k,$k)}]
            for {set j $k} {$j <= $n} {incr j} { set m($i,$j) [expr {$m($i,$j) - $f * $m($k,$j)}] }
        }
    }
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [expr {$m($k,$n) / $m($k,$k)}] }
    return $out
}

# the fit's worst miss
proc lsq_miss {rows ys coef} {
    set miss 0.0
    foreach row $rows y $ys {
        set fit [tcl::mathop::+ {*}[lmap a $row k $coef {expr {$a * $k}}]]
        set miss [expr {max($miss, abs($y - $fit))}]
    }
    return $miss
}

# a code's terms: its six bits, then the bow's powers of x = (c - 32) / 24 (x^0, x^2 .. x^deg)
proc dac_row {c deg} {
    set row {}
    for {set b 0} {$b < 6} {incr b} { lappend row [expr {($c >> $b) & 1}] }
    set x [expr {($c - 32) / 24.0}]
    if {$deg >= 0} { lappend row 1.0 }
    for {set k 2} {$k <= $deg} {incr k} { lappend row [expr {$x ** $k}] }
    return $row
}

# The bits. With code 32's UP for every code the pump node's curve against the code is smooth
# (bits and a cubic meet the codes within about 0.01 fC), so the bits hold the units' own weights.
# With each code's own UP the curve turns where the UP's end passes the window's end; bits and a
# cubic fitted there took that turn into the bits (bit 0 6 % light at nominal, where the units
# are equal), a bit pattern that no unit carries.
# pump b's change from its code 32 (z32) at a map's tune; 0 at code 32
proc b_change {qb pre run c} {
    if {$c == 32} { return 0.0 }
    return [expr {[dict get $qb b_${pre}$run$c] - [dict get $qb b_${pre}z32]}]
}
# each code's DAC charge at code 32's UP: code 32's (a less b) less b's change
set qfix [lmap c $codes {expr {[dict get $qb d_k32] - [b_change $qb "" f $c]}}]
set rows_f [lmap c $codes {dac_row $c 3}]
set fit_f [lsq $rows_f $qfix]
set miss_f [lsq_miss $rows_f $qfix $fit_f]
set qpat [lrange $fit_f 0 5]

# UP current on pump b's own node at a map's tune
# the calibration's way: code 32 with one VCO period more of UP, against code 32 (runs PREu, PREz32)
proc up_current {qb pre} {
    global tvco
    return [expr {([dict get $qb b_${pre}u] - [dict get $qb b_${pre}z32]) / $tvco}]
}

# A map's codes from pump b's own net charge
# In the loop the DAC and its UP share one pump node, while twin a's node runs up with UP alone
# and bends its charge: q(c) = q(32) + Iup (w(c) - w(32)) - (b(c) - b(32)), q(32) = a(32) - b(32).
proc map_codes {qb pre codes iup} {
    set w32 [up_width 0]
    return [lmap c $codes {expr {[dict get $qb d_${pre}k32] + $iup * ([up_width [expr {($c - 32) / 12.0}]] - $w32) \
        - [b_change $qb $pre k $c]}}]
}

# A map's fit: the bits' pattern times one scale, and the bow a0 + a2 x^2 .. a5 x^5
# returns {scale {a0 a2 .. a5} miss}
proc map_fit {codes qs qpat} {
    set rows {}
    foreach c $codes {
        set r [dac_row $c 5]
        lappend rows [concat [tcl::mathop::+ {*}[lmap a [lrange $r 0 5] k $qpat {expr {$a * $k}}]] [lrange $r 6 end]]
    }
    set fit [lsq $rows $qs]
    return [list [lindex $fit 0] [lrange $fit 1 end] [lsq_miss $rows $qs $fit]]
}

# A map's charge at a code: bits times scale, and the bow
proc map_q {qbits bow c} {
    set r [dac_row $c 5]
    return [expr {[tcl::mathop::+ {*}[lmap a [lrange $r 0 5] k $qbits {expr {$a * $k}}]] \
        + [tcl::mathop::+ {*}[lmap a [lrange $r 6 end] k $bow {expr {$a * $k}}]]}]
}

# Three-point bow: code 32 against the mean of 8 and 56, fC and % of q(56) - q(8)
# the pump bench's reading of the net charge at Phi = -2, 0, 2 (dac_lin_pct), with the DAC's sign
proc bow3 {q8 q32 q56} {
    set b [expr {$q32 - ($q8 + $q56) / 2.0}]
    return [format "%+.2f fC (%+.2f %%)" [expr {$b*1e15}] [expr {100.0 * $b / ($q56 - $q8)}]]
}

# the middle map
set iup_mid [up_current $qb ""]
set qcodes [map_codes $qb "" $codes $iup_mid]
# the bench's earlier form for the record: free bits and a cubic on the own-UP codes
set rows_o [lmap c $codes {dac_row $c 3}]
set fit_o [lsq $rows_o $qcodes]
set miss_o [lsq_miss $rows_o $qcodes $fit_o]
# (at tt the fifth power met the codes within 0.7 fC, free bits and a cube within 0.9)
lassign [map_fit $codes $qcodes $qpat] scale qbow miss
set qbits [lmap k $qpat {expr {$scale * $k}}]
set iu [expr {[tcl::mathop::+ {*}$qbits] / 63.0 / $tw}]
# each bit against its weight in units of the six bits' mean, per cent
proc bit_pct {qs} {
    set u [expr {[tcl::mathop::+ {*}$qs] / 63.0}]
    set l {}
    for {set b 0} {$b < 6} {incr b} { lappend l [format %+.2f [expr {100.0 * ([lindex $qs $b] / (1 << $b) / $u - 1.0)}]] }
    return [join $l " "]
}
set q_of [dict create]
foreach c $codes q $qcodes { dict set q_of $c $q }
puts "model: DAC codes at trim $trim, vmid [format %.3f $vmid] V: [join [lmap c $codes q $qcodes {format "%d %.2f" $c [expr {$q*1e15}]}] {, }] fC"
puts "model: DAC codes at trim $trim with code 32's UP: [join [lmap c $codes q $qfix {format "%d %.2f" $c [expr {$q*1e15}]}] {, }] fC; bits and a cubic miss them by [format %.3f [expr {$miss_f*1e15}]] fC"
puts "model: DAC bits against their weight: [bit_pct $qbits] % (code 32's UP); the earlier form's (each code's own UP, bits free, a cubic): [bit_pct [lrange $fit_o 0 5]] %, missing the codes by [format %.2f [expr {$miss_o*1e15}]] fC"
lap "DAC map at vmid [format %.3f $vmid] V, trim $trim: UP on b's node [format %.1f [expr {$iup_mid*1e6}]] uA (the calibration's Icp [format %.1f [expr {$icp*1e6}]] at the lock tune), bits [join [lmap q $qbits {format %.3f [expr {$q*1e15}]}] {, }] fC (scale [format %.4f $scale]), bow a0 a2 .. a5 [join [lmap q $qbow {format %.3f [expr {$q*1e15}]}] {, }] fC, missing the codes by [format %.2f [expr {$miss*1e15}]] fC; three-point bow [bow3 [dict get $q_of 8] [dict get $q_of 32] [dict get $q_of 56]] measured, [bow3 [map_q $qbits $qbow 8] [map_q $qbits $qbow 32] [map_q $qbits $qbow 56]] fitted"

param iu [format %.5e $iu] "DAC: the six fitted bits' charge over 63 units and the window, at the unity trim (pump)"
param dac_q_bits [join [lmap q $qbits {format %.5e $q}]] "bit charges: their pattern fitted (least squares, with a cubic) to codes 8 .. 56 at code 32's UP, where the node's curve is smooth (DAC charge: code 32's a less b, less b's change from it; bits and cubic miss by [format %.3f [expr {$miss_f*1e15}]] fC), times the one scale that fits the map below (pump)"
param dac_q_bow [join [lmap q $qbow {format %.5e $q}]] "the map's smooth bow a0 a2 a3 a4 a5 (a0 + a2 x^2 + .. + a5 x^5, x = (code - 32) / 24), fitted with the bits' scale to codes 8 .. 56, each with its own UP pulse through the real filter from vmid: code 32's charge (the twin's UP alone less pump b's) plus the UP current on b's own node ([format %.1f [expr {$iup_mid*1e6}]] uA: code 32 with one VCO period more of UP, against code 32) times the code's extra UP, less pump b's extra net charge; it misses the codes by [format %.2f [expr {$miss*1e15}]] fC (pump)"

# The window's ends
# codes 8 .. 56 at 0.40 and 0.75 V, each with its own UP, read as the middle map; the bits'
# pattern from it, their scale and the bow fitted at each end
foreach {e v} $ends {
    set iup [up_current $qb ${e}_]
    set qe [map_codes $qb ${e}_ $codes_end $iup]
    lassign [map_fit $codes_end $qe $qpat] sc bw ms
    set qo [dict create]
    foreach c $codes_end q $qe { dict set qo $c $q }
    set dip [dict get $qb dip_${e}_k56]
    puts "model: DAC codes at trim $trim, [format %.3f $v] V: [join [lmap c $codes_end q $qe {format "%d %.2f" $c [expr {$q*1e15}]}] {, }] fC; lowest pump node at code 56 [format %.3f $dip] V"
    lap "DAC map at [format %.3f $v] V: UP on b's node [format %.1f [expr {$iup*1e6}]] uA, bits' scale [format %.4f [expr {$sc / $scale}]] of vmid's, bow a0 a2 .. a5 [join [lmap q $bw {format %.3f [expr {$q*1e15}]}] {, }] fC, missing the codes by [format %.2f [expr {$ms*1e15}]] fC; three-point bow [bow3 [dict get $qo 8] [dict get $qo 32] [dict get $qo 56]] measured, [bow3 [map_q $qbits $bw 8] [map_q $qbits $bw 32] [map_q $qbits $bw 56]] fitted (bits unscaled)"
    param dac_${e}_vt [format %.4f $v] "the tune window's [expr {$e eq "lo" ? "bottom" : "top"}]: the pump node's voltage of the map below (pump)"
    param dac_${e}_scale [format %.6f [expr {$sc / $scale}]] "its bits: dac_q_bits times this scale (the middle map's pattern)"
    param dac_${e}_bow [join [lmap q $bw {format %.5e $q}]] "its bow a0 a2 .. a5, fitted with the scale to codes [join $codes_end {, }], each with its own UP from [format %.2f $v] V, read as the middle map with the UP current on b's own node there ([format %.1f [expr {$iup*1e6}]] uA); it misses the codes by [format %.2f [expr {$ms*1e15}]] fC (pump)"
}

# A sample's slope against the node
# relative DAC charge per volt of the pump node, codes 8 and 56 within 0.1 V of vmid (least squares)
if {$mismatch} {
    foreach k $kq {
        set d8($k) [dict get $qb d_c8_$k]
        set d56($k) [dict get $qb d_c56_$k]
    }
    set xs {}; set ys {}
    foreach k $kq v $vq {
        foreach d [list $d8($k) $d56($k)] ref [list $d8(lock) $d56(lock)] {
            lappend xs [expr {$v - $vmid}]; lappend ys [expr {$d / $ref}]
        }
    }
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]; set sxy [expr {$sxy + $x*$y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set y0 [expr {($sy - $slope * $sx) / $n}]
    set dac_q_vt_slope [expr {$slope / $y0}]
    foreach k $kq v $vq {
        puts "model: at [format %.3f $v] V: DAC code 8 [format %.2f [expr {$d8($k)*1e15}]] fC, code 56 [format %.2f [expr {$d56($k)*1e15}]] fC, lowest pump node [format %.3f [dict get $qb dip_c56_$k]] V"
    }
    lap "DAC charge slope [format %.4f $dac_q_vt_slope] /V about vmid"
    param dac_q_vt_slope [format %.5f $dac_q_vt_slope] "codes 8 and 56 with their UP pulses at vmid - 0.1 V, the lock voltage and vmid + 0.1 V, trim $t_a (pump): a mismatch sample's map has no ends"
}
# ---------------------------------------------------------------------------------------------
# 8. Oscillator noise: the ISF from 20 small kicks in one transient, the device noise by .noise
# at 16 points of the cycle, the coil's loss from its pi model
set log [bench::finish $h_isf]
set amp [bench::meas $log amp]
# crossings paired by index: b moves by well under a period
set xa [phase::crossings $rundir/isf_a.txt 1e-9 [expr {$tstop_isf - $tvco}]]
set xb [phase::crossings $rundir/isf_b.txt 1e-9 [expr {$tstop_isf - $tvco}]]
if {abs([lindex $xa 0] - [lindex $xb 0]) > 0.25 * $tvco} { bench::die "model: ISF run: the two oscillators start apart" }
if {abs([llength $xa] - [llength $xb]) > 1 || [llength $xa] < 20} {
    bench::die "model: ISF run: [llength $xa] and [llength $xb] crossings in the two oscillators"
}
set nx [expr {min([llength $xa], [llength $xb])}]
set xa [lrange $xa 0 $nx-1]
set xb [lrange $xb 0 $nx-1]
# oscillator period from a's crossings over the run
set t_osc [expr {([lindex $xa end] - [lindex $xa 0]) / ([llength $xa] - 1)}]
set f_osc [expr {1.0 / $t_osc}]
# b's delay against a inside a window: mean time, mean delay and slope (a mismatch sample's two
# oscillators differ a little in frequency: the slope removes that drift)
proc delay_in {xa xb t1 t2} {
    set ts {}; set ds {}
    foreach a $xa b $xb { if {$a >= $t1 && $a < $t2} { lappend ts $a; lappend ds [expr {$b - $a}] } }
    set n [llength $ts]
    if {$n < 2} { bench::die "model: ISF run: under two crossings between $t1 and $t2" }
    set tm [expr {[tcl::mathop::+ {*}$ts] / $n}]
    set dm [expr {[tcl::mathop::+ {*}$ds] / $n}]
    set sxy 0.0; set sxx 0.0
    foreach x $ts y $ds { set sxy [expr {$sxy + ($x - $tm) * ($y - $dm)}]; set sxx [expr {$sxx + ($x - $tm)**2}] }
    return [list $tm $dm [expr {$sxy / $sxx}]]
}
set wins {}
set drift 0.0
foreach t $kicks {
    set w0 [delay_in $xa $xb [expr {$t - 3 * $tvco}] [expr {$t - 0.1 * $tvco}]]
    set w1 [delay_in $xa $xb [expr {$t + 5 * $tvco}] [expr {$t + ($mcyc - 0.2) * $tvco}]]
    lappend wins [list $w0 $w1]
    set drift [expr {$drift + ([lindex $w0 2] + [lindex $w1 2]) / (2.0 * $nkick)}]
}
# phase of each kick after a's last rising crossing; the phase step from b's delay
# (a delay is a phase lag), per equivalent differential charge (the kick takes q out of tp)
set isf {}
foreach t $kicks w $wins {
    lassign $w w0 w1
    set step [expr {[lindex $w1 1] - [lindex $w0 1] - $drift * ([lindex $w1 0] - [lindex $w0 0])}]
    set tc [lindex $xa 0]
    foreach a $xa { if {$a <= $t} { set tc $a } }
    set th [expr {fmod(($t + 2e-12 - $tc) / $t_osc, 1.0)}]
    lappend isf [list $th [expr {-2 * acos(-1) * $step / $t_osc / (-$qkick)}]]
}
set isf [lsort -real -index 0 $isf]

# periodic linear interpolation of the ISF at a phase (0..1)
proc isf_at {isf th} {
    set n [llength $isf]
    for {set i 0} {$i < $n} {incr i} {
        set j [expr {($i + 1) % $n}]
        lassign [lindex $isf $i] t1 g1
        lassign [lindex $isf $j] t2 g2
        if {$j == 0} { set t2 [expr {$t2 + 1.0}] }
        set x $th
        if {$x < $t1} { set x [expr {$x + 1.0}] }
        if {$x >= $t1 && $x <= $t2} { return [expr {$g1 + ($g2 - $g1) * ($x - $t1) / ($t2 - $t1)}] }
    }
    return [lindex $isf 0 1]
}

# the cycle's bias points: tank nodes over one period of a, 16 phases after a rising crossing
set npt 16
set tc0 [lindex $xa end-3]
set ths {}; set tss {}
for {set j 0} {$j < $npt} {incr j} {
    lappend ths [expr {($j + 0.5) / $npt}]
    lappend tss [expr {$tc0 + ($j + 0.5) / $npt * $t_osc}]
}
set vps [phase::at $rundir/isf_p.txt $tss]
set vns [phase::at $rundir/isf_n.txt $tss]

# .noise: the tank's differential current at 1 kHz .. 10 MHz and at the carrier; the pump's
# UP and the DAC at code 32 (noise1, noise3, ... hold the spectra)
set ctl ""
set k 1
set j 0
foreach vp $vps vn $vns {
    append ctl "alter vhp dc = $vp\nalter vhn dc = $vn\n"
    append ctl "noise v(xo) vhp dec 1 1e3 1e7\n"
    append ctl "let s_lf_$j = noise${k}.onoise_spectrum\[0\]\nlet s_w_$j = noise${k}.onoise_spectrum\[4\]\n"
    append ctl "echo \"osc_$j = \$&s_lf_$j \$&s_w_$j\"\n"
    incr k 2
    append ctl "noise v(xo) vhp lin 2 $f_osc [expr {1.01 * $f_osc}]\n"
    append ctl "let s_f0_$j = noise${k}.onoise_spectrum\[0\]\n"
    append ctl "echo \"osc0_$j = \$&s_f0_$j\"\n"
    incr k 2
    incr j
}
set sub [list POINTS $ctl VT $vlock {*}[bits B $band 4 $vdd]]
set log [bench::run $rundir $here/model/noise.sp $sub {} noise]
proc noise_line {log tag n} {
    if {![regexp -line "^$tag = (.*)$" $log -> vals] || [llength $vals] != $n} {
        bench::die "model: noise: no line $tag"
    }
    foreach v $vals { if {![string is double -strict $v]} { bench::die "model: noise: $tag: $vals" } }
    return $vals
}

# coil loss: series R and the substrate branches at the carrier, as parallel conductances
set coil [bench::slurp $bench::root/spice/coil_pi.spice]
foreach {name re} {rs {^Rsp\s+\S+\s+\S+\s+(\S+)} rn {^Rsn\s+\S+\s+\S+\s+(\S+)} l {^L1\s+\S+\s+\S+\s+(\S+)}
                   cox {^Coxp\s+\S+\s+\S+\s+(\S+)} rsub {^Rsubp\s+\S+\s+\S+\s+(\S+)}} {
    if {![regexp -line -nocase $re $coil -> v]} { bench::die "model: coil_pi: no $name" }
    set v [string map {f e-15 p e-12 n e-9 u e-6} [string tolower $v]]
    set coil_$name [expr {double($v)}]
}
set kt4 [expr {4 * 1.380649e-23 * ($temp + 273.15)}]
set w0 [expr {2 * acos(-1) * $f_osc}]
set g_coil [expr {($coil_rs + $coil_rn) / pow($w0 * $coil_l, 2)}]
set g_sub [expr {$coil_rsub * pow($w0 * $coil_cox, 2) / (1 + pow($w0 * $coil_rsub * $coil_cox, 2))}]
# differential: a conductance across the tank counts whole, one to ground on each side a quarter
set s_coil [expr {$kt4 * ($g_coil + 2 * $g_sub / 4.0)}]

# phase noise: white part mean(G^2 S) / (2 dw^2), flicker part (mean G sqrt(K))^2 / f / (2 dw^2),
# G the ISF per unit of differential charge (rad/C), S one-sided (A^2/Hz)
set sum_w 0.0; set sum_f 0.0; set sum_g2 0.0
for {set j 0} {$j < $npt} {incr j} {
    lassign [noise_line $log osc_$j 2] a_lf a_w
    set a_f0 [noise_line $log osc0_$j 1]
    set g [isf_at $isf [lindex $ths $j]]
    set s_w [expr {$a_f0 * $a_f0 + $s_coil}]
    set kf [expr {max(0.0, $a_lf * $a_lf - $a_w * $a_w) * 1e3}]
    set sum_w [expr {$sum_w + $g * $g * $s_w / $npt}]
    set sum_f [expr {$sum_f + $g * sqrt($kf) / $npt}]
}
set dw1m [expr {2 * acos(-1) * 1e6}]
set l_w [expr {$sum_w / (2 * $dw1m * $dw1m)}]
set l_f [expr {$sum_f * $sum_f / 1e6 / (2 * $dw1m * $dw1m)}]
set vco_l1m [expr {10 * log10($l_w)}]
set vco_fc [expr {$sum_f * $sum_f / $sum_w}]
# ISF normalised to the tank's largest charge: differential C from the coil at the carrier
set cd [expr {1.0 / ($w0 * $w0 * $coil_l)}]
set qmax [expr {$cd * $amp}]
set g2 0.0
foreach p $isf { set g2 [expr {$g2 + pow([lindex $p 1] * $qmax, 2)}] }
set isf_rms [expr {sqrt($g2 / [llength $isf])}]

# pump and DAC (noise_cp): each spectrum from its file (A2/Hz, the net charge's C2/Hz); the bias
# must have started (DC currents within a factor of two of the charge runs')
proc noise_spectrum {rundir name} {
    set fs {}; set ss {}
    foreach line [split [bench::slurp $rundir/$name.txt] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] < 2 || ![string is double -strict [lindex $w 0]]} continue
        if {![string is double -strict [lindex $w 1]]} { bench::die "model: noise: $name.txt: $line" }
        lappend fs [lindex $w 0]; lappend ss [expr {pow([lindex $w 1], 2)}]
    }
    if {[llength $fs] != 29} { bench::die "model: noise: $name.txt holds [llength $fs] points, not 29" }
    foreach s $ss { if {!($s >= 0.0 && $s < 1e-10)} { bench::die "model: noise: $name spectrum: $s" } }
    return [list $fs $ss]
}
foreach feed {ideal bias} {
    set log [bench::finish $h_ncp($feed)]
    foreach tag {up dn dac q} { lassign [noise_spectrum $rundir ${feed}_$tag] noise_f spec($feed,$tag) }
    foreach {tag want} [list up $icp dn $idn dac [expr {32 * $iu}]] {
        set idc($feed,$tag) [expr {abs([bench::meas $log idc_$tag])}]
        if {!($idc($feed,$tag) > 0.5 * $want && $idc($feed,$tag) < 2.0 * $want)} {
            bench::die "model: noise: $tag draws [format %.1f [expr {$idc($feed,$tag)*1e6}]] uA ($feed references) against [format %.1f [expr {$want*1e6}]] uA in the charge runs"
        }
    }
}
# the bias block's own part of the net charge: with it less with ideal references
set spec(bias) [lmap a $spec(bias,q) b $spec(ideal,q) {expr {max(0.0, $a - $b)}}]
# white-equivalent for the record (the bias block's feed): white at 10 MHz plus the flicker (K from
# 1 kHz) as equal power over 10 kHz .. 4 MHz; the model takes the spectra
proc white_equiv {s} {
    set sw [lindex $s 16]
    set kf [expr {max(0.0, [lindex $s 0] - $sw) * 1e3}]
    return [expr {$sw + $kf * log(4e6 / 1e4) / (4e6 - 1e4)}]
}
set s_icp [white_equiv $spec(bias,up)]
set s_dac [white_equiv $spec(bias,dac)]
lap "oscillator noise: ISF rms [format %.3f $isf_rms], L(1 MHz) [format %.1f $vco_l1m] dBc/Hz white + [format %.1f [expr {10*log10($l_f)}]] flicker, corner [format %.0f [expr {$vco_fc/1e3}]] kHz; pump [format %.3g $s_icp] A2/Hz, DAC [format %.3g $s_dac] A2/Hz white-equivalent"
foreach key {ideal,up ideal,dn ideal,dac bias,up bias,dn bias,dac ideal,q bias,q bias} {
    set l {}
    foreach i {0 4 8 12 16 20 24} { lappend l [format %.3g [lindex $spec($key) $i]] }
    set u [expr {[string match *q $key] || $key eq "bias" ? "C2/Hz" : "A2/Hz"}]
    set i [expr {[info exists idc($key)] ? " ([format %.1f [expr {$idc($key)*1e6}]] uA)" : ""}]
    puts "model: noise $key$i at 1k, 10k .. 10G: [join $l {, }] $u"
}

param isf_rms [format %.4f $isf_rms] "ISF from $nkick kicks of [format %.0f [expr {$qkick*1e15}]] fC, $mcyc cycles apart, against a clean twin (isf); q_max = C_diff x [format %.3f $amp] V"
param vco_l1m [format %.2f $vco_l1m] "1/f^2 part at 1 MHz: the ISF over the .noise of the tank held at $npt points of the cycle (at the carrier) and the coil's loss (noise)"
param vco_fc [format %.5e $vco_fc] "its 1/f^3 corner from the same points' noise at 1 kHz"
param s_icp [format %.5e $s_icp] "pump UP on from the bias block, output held at the lock voltage; white at 10 MHz plus its flicker as equal power over 10 kHz .. 4 MHz, for the record: the model takes the spectra (noise_cp bias)"
param s_dac [format %.5e $s_dac] "DAC code 32, window open, unity trim, from the bias block; the same reading (noise_cp bias)"
param noise_f [join [lmap f $noise_f {format %.4e $f}]] "pump and DAC noise, outputs held at the lock voltage: frequencies (noise_cp)"
param noise_up [join [lmap s $spec(ideal,up) {format %.4e $s}]] "pump UP on, DN off, its own devices (ideal references), A2/Hz (noise_cp ideal)"
param noise_dn [join [lmap s $spec(ideal,dn) {format %.4e $s}]] "pump DN on, UP off, its own devices (noise_cp ideal)"
param noise_dac [join [lmap s $spec(ideal,dac) {format %.4e $s}]] "DAC code 32, window open, unity trim, its own devices (noise_cp ideal)"
param noise_bias [join [lmap s $spec(bias) {format %.4e $s}]] "the bias block's part of the net charge (UP [format %.3e $t_nup] s, DN [format %.3e $t_reset] s, DAC [format %.3e $tw] s of each current), C2/Hz: fed from the bias block less fed from ideal references (noise_cp bias, noise_cp ideal)"

# ---------------------------------------------------------------------------------------------
# 9. The divider's edge noise
# its edge noise (edge_div): the retimer's output pair, then the buffer's y, yb and fdiv, each
# at its last crossing before fdiv's last rising edge (the pair at 0, the rest at vdd / 2)
set waves [edge_waves $rundir/div_nodes.txt [expr {[llength $div_nodes] / 2}]]
set holds {}
set i 0
foreach {a b} $div_nodes { lappend holds $b $i; incr i }
set vh [expr {$vdd / 2}]
set ts [lindex $waves 0]
set t_f [lindex [edge_crossings $ts [lindex $waves 1 [dict get $holds fdiv]] $vh 10e-9 22e-9] end]
if {$t_f eq ""} { bench::die "model: edge noise: no fdiv edge after 10 ns" }
set path {}
foreach {name nodes level} [list rt {rtp rtn} 0.0 xc2.y xc2.y $vh xc2.yb xc2.yb $vh fdiv fdiv $vh] {
    if {[llength $nodes] == 2} {
        set ys [lmap a [lindex $waves 1 [dict get $holds rtp]] b [lindex $waves 1 [dict get $holds rtn]] {expr {$a - $b}}]
    } else {
        set ys [lindex $waves 1 [dict get $holds $nodes]]
    }
    set x [lindex [edge_crossings $ts $ys $level [expr {$t_f - 1.5e-9}] [expr {$t_f + 1e-12}]] end]
    if {$x eq ""} { bench::die "model: edge noise: $name does not cross before fdiv" }
    lappend path [list $name $nodes $x $level]
}
lassign [edge_deck $waves $holds $path] hl ctl taus_div
set log [bench::run $rundir $here/model/edge_div.sp [list HOLDS $hl POINTS $ctl] {} edge_div]
set edge_div_rt [edge_sigma $log $taus_div]
edge_report "retimer to fdiv" $edge_div_rt

# ---------------------------------------------------------------------------------------------
# 10. The edges' noise, the comparator and the steer change (the runs started beside the others)
set log [bench::finish $h_edge_pfd]
set edge_ref [edge_sigma $log [lrange $taus_pfd 0 $npath(ref)-1] 0]
set edge_div_pfd [edge_sigma $log [lrange $taus_pfd $npath(ref) end] $npath(ref)]
edge_report "reference to the UP switch" $edge_ref
edge_report "divider edge to the DN switch" $edge_div_pfd
set s_ref [lindex $edge_ref 0]
set s_div [expr {hypot([lindex $edge_div_pfd 0], [lindex $edge_div_rt 0])}]
set div_jitter [expr {hypot($s_ref, $s_div)}]
lap "edge noise: reference to UP [format %.1f [expr {$s_ref*1e15}]] fs, retimer to DN [format %.1f [expr {$s_div*1e15}]] fs, a cycle's pulse [format %.1f [expr {$div_jitter*1e15}]] fs rms"

set log [bench::finish $h_cmp]
set zs {}
for {set c 0} {$c < 32} {incr c} {
    set z [bench::meas $log zb_$c]
    if {$z eq ""} { bench::die "model: comparator: no balance within 16 mV at trim code $c" }
    lappend zs $z
}
# step: least squares over the codes, a higher code adds to inp - inn (the balance input falls)
set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
set dmin 1e9
for {set c 0} {$c < 32} {incr c} {
    set z [lindex $zs $c]
    set sx [expr {$sx + $c}]; set sy [expr {$sy + $z}]; set sxx [expr {$sxx + $c * $c}]; set sxy [expr {$sxy + $c * $z}]
    if {$c} { set dmin [expr {min($dmin, [lindex $zs $c-1] - $z)}] }
}
set cmp_step [expr {-(32 * $sxy - $sx * $sy) / (32 * $sxx - $sx * $sx)}]
set cmp_vn [bench::meas $log cmp_vn]
set cmp_a0 [bench::meas $log cmp_a0]
if {$cmp_step <= 0 || $dmin <= 0} { bench::die "model: comparator trim not monotonic (step [format %.3g $cmp_step] V, least [format %.3g $dmin] V)" }
# offset left after the trim: the sequencer's SAR (cmp_cal: 5 bits from code 16, each bit a
# majority of CMP_VOTES decisions) on draws of the untrimmed offset u (cmp_sigma), the input
# noise on every decision; q = 1 where u - zs(code) + noise > 0, a bit kept where most are 0
if {![regexp {CMP_VOTES\s*=\s*(\d+)} [bench::slurp $bench::root/rtl/pll_logic.sv] -> cmp_votes]} {
    bench::die "model: no CMP_VOTES in rtl/pll_logic.sv"
}
set cmp_sigma 2.0e-3
proc gauss {} { return [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(6.283185307179586 * rand())}] }
proc cmp_sar {zs u vn votes} {
    set code 16; set result 0; set bit 4
    while 1 {
        set ones 0
        for {set i 0} {$i < $votes} {incr i} {
            if {$u - [lindex $zs $code] + $vn * [gauss] > 0} { incr ones }
        }
        set keep [expr {!($ones > $votes / 2)}]
        if {$keep} { set result $code }
        set base [expr {$keep ? $code : $result}]
        if {$bit == 0} { set code $base; break }
        incr bit -1
        set code [expr {$base | (1 << $bit)}]
    }
    return [expr {$u - [lindex $zs $code]}]
}
expr {srand(1)}
set n_sar 4000
set rs {}
for {set k 0} {$k < $n_sar} {incr k} { lappend rs [cmp_sar $zs [expr {$cmp_sigma * [gauss]}] $cmp_vn $cmp_votes] }
set r_mean [expr {[tcl::mathop::+ {*}$rs] / $n_sar}]
set r_sd [expr {sqrt([tcl::mathop::+ {*}[lmap r $rs {expr {($r - $r_mean) ** 2}}]] / ($n_sar - 1))}]
set cmp_resid [expr {3.0 * $r_sd}]
puts "model: comparator trim: offset left [format %+.3f [expr {$r_mean*1e3}]] mV mean, [format %.3f [expr {$r_sd*1e3}]] mV sigma over $n_sar draws (SAR, majority of $cmp_votes): [format %+.3f [expr {($r_mean - $cmp_resid)*1e3}]] to [format %+.3f [expr {($r_mean + $cmp_resid)*1e3}]] mV at 3 sigma (half a step and three noise sigma: [format %.3f [expr {($cmp_step / 2.0 + 3.0 * $cmp_vn)*1e3}]] mV)"
lap "comparator: trim step [format %.3f [expr {$cmp_step*1e3}]] mV a code (least [format %.3f [expr {$dmin*1e3}]]), range [format %.2f [expr {([lindex $zs 0] - [lindex $zs 31])*1e3}]] mV, balance at code 16 [format %.3f [expr {[lindex $zs 16]*1e3}]] mV, noise [format %.1f [expr {$cmp_vn*1e6}]] uV rms at the input (preamp gain [format %.1f $cmp_a0])"

set out [read $h_steer]
if {[catch {close $h_steer} err]} {
    bench::die "model: steer run failed: [lindex [split [string trim $out] \n] end] (see $rundir/steer)"
}
foreach n {steer_change_to_b_qb_fc steer_change_to_a_qa_fc steer_change_to_b_qa_fc steer_change_to_a_qb_fc} {
    if {![regexp -line "^$n = (\\S+)\$" $out -> st($n)] || ![string is double -strict $st($n)]} {
        bench::die "model: steer run printed no $n"
    }
}
# charge missing on the steered half in the cycle after a change: the mean of the two changes
set q_steer [expr {-($st(steer_change_to_b_qb_fc) + $st(steer_change_to_a_qa_fc)) / 2.0 * 1e-15}]
lap "steer change: steered half [format %+.3f $st(steer_change_to_b_qb_fc)] fC (to B), [format %+.3f $st(steer_change_to_a_qa_fc)] fC (to A), the other half [format %+.3f $st(steer_change_to_b_qa_fc)] / [format %+.3f $st(steer_change_to_a_qb_fc)] fC; q_steer [format %.3f [expr {$q_steer*1e15}]] fC"

param div_jitter [format %.4e $div_jitter] "edges: a cycle's UP-DN pulse, the reference's path to the UP switch and the retimer's to the DN switch as independent; each node's noise current held at its crossing over its slewing current (edge_pfd from pfd's waveforms, edge_div from div's)"
param edge_ref [format %.4e $s_ref] "reference: the PFD's clock buffers, slave, output, UP inverters and the pump's UP gate (edge_pfd)"
param edge_div [format %.4e $s_div] "divider: retimer output pair, its CML-to-CMOS buffer (edge_div), the PFD's divider side and the pump's DN gate (edge_pfd)"
param cmp_trim_step [format %.5e $cmp_step] "comparator: balance input against trim code 0 .. 31, least squares, latch in reset, inputs at the lock voltage (cmp)"
param cmp_noise [format %.5e $cmp_vn] "comparator: preamp output noise 1 kHz .. 10 GHz over its DC gain, at code 16's balance (cmp)"
param cmp_resid_3sigma [format %.5e $cmp_resid] "offset after the trim, three sigma about its mean: the sequencer's SAR (majority of $cmp_votes decisions a bit) on $n_sar draws of the untrimmed offset (cmp_sigma), with the balance at each trim code and the input noise on each decision (cmp)"
param cmp_resid_mean [format %.5e $r_mean] "offset after the trim, its mean over the same draws: the SAR stops on the last code whose decisions were mostly 0, so the offset left sits below zero (cmp)"
param cmp_sigma $cmp_sigma "comparator offset untrimmed, one sigma: the plan's figure (architecture, section 4), kept because a sigma needs the mismatch samples that one corner run does not hold (the comparator trim bench's)"
param q_steer [format %.5e $q_steer] "charge missing on the steered half in the cycle after a steer change, mean of the change to B and back to A (steer: the steer bench's decks in this run's folder steer/)"

# ---------------------------------------------------------------------------------------------
# 11. Parameter file and the model
set params [concat [settings "block figures at corner $corner[expr {$mismatch ? ", mismatch seed $::env(SIGNOFF_SEED)" : ""}]"] $params]
param ref_floor -155 "reference floor: the specification's assumption (section 2), the one figure no run here measures"
param seed [expr {$mismatch ? $::env(SIGNOFF_SEED) : 1}] "the model's own draws: the sample's seed"
set pfile $rundir/params.txt
bench::spit $pfile [join $params \n]\n
lap "parameter file $pfile"

set run_py $bench::root/model/run.py
if {![file exists $run_py]} { bench::die "model: no $run_py" }
set outdir $rundir/model_out
file mkdir $outdir
# a mismatch sample judges jitter and frac_spur alone
set only [expr {$mismatch ? "--sample" : ""}]
# two model workers
# unless MODEL_WORKERS says otherwise: CI runs eight benches side by side
if {![info exists ::env(MODEL_WORKERS)]} { set ::env(MODEL_WORKERS) 2 }
if {[catch {exec nice -n $bench::nice python3 $run_py $pfile --out $outdir {*}$only 2>@1} out]} {
    bench::spit $rundir/model.log $out
    bench::die "model: model/run.py failed (see $rundir/model.log): [lindex [split $out \n] end]"
}
bench::spit $rundir/model.log $out
lap "model run"

# the model's rows, as it printed them
set rows {jitter_fs frac_spur_dbc bw_mhz pm_deg cal_residual_pct lock_time_us}
set seen {}
foreach line [split $out \n] {
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
        if {$name in $rows} { puts "$name = $value"; lappend seen $name } else { puts "model: $name $value" }
    } elseif {[regexp {^#\s*(.*)$} $line -> text]} {
        puts "model: $text"
    }
}
if {$mismatch} { set rows {jitter_fs frac_spur_dbc} }
foreach r $rows {
    if {$r ni $seen} { bench::die "model: model/run.py printed no $r" }
}
bench::report_cpu
