# Loop bench
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib phase.tcl]
# Its own runs first
# ahead of the other benches' (niced) and of its model child
set bench::nice 0

set corner [bench::corner [lindex $argv 0]]
set by_hand [expr {![info exists ::env(SIGNOFF_DIR)]}]
set rundir [expr {$by_hand ? "build/runs/loop/$corner" : $::env(SIGNOFF_DIR)}]
if {$by_hand && [info exists ::env(LOOP_DIR)]} { set rundir $::env(LOOP_DIR) }
set rundir [file normalize $rundir]
set vdd [bench::vdd $corner]
set vth [expr {$vdd / 2}]
set t_start [clock seconds]

# Channel
# the specification's jitter channel, N = 24.6173
set fref 150e6
set tref [expr {1.0 / $fref}]
set nint 24
set frac [expr {round(0.6173 * 2**20)}]
set N [expr {$nint + $frac / double(2**20)}]
set fout [expr {$N * $fref}]
set tvco [expr {1.0 / $fout}]

# Run lengths
# settling run: tune held to 50 ns, the last 1 us judged; cycles run: 30 ns warm-up (the first
# cycle's charge decays through the force switches in some 4 ns), 10 cycles
set tstop1 2.0e-6
if {$by_hand && [info exists ::env(LOOP_TSTOP)]} { set tstop1 $::env(LOOP_TSTOP) }
set twin1 [expr {$tstop1 - 1.0e-6}]
# then the 100 ps reference step, and its response for 0.4 us
set tresp 0.4e-6
set tforce1 50e-9
set tforce2 30e-9
set trst 1e-9
set ncyc 10
set tstep 100e-12

bench::prepare $rundir $corner
set twins {}
if {$by_hand && [info exists ::env(LOOP_TWINS)]} { set twins $::env(LOOP_TWINS) }
puts "loop: corner $corner, vdd $vdd, N = $N ($nint + $frac/2^20), f = [format %.6f [expr {$fout/1e9}]] GHz"

proc bits {name value n vdd} {
    set sub {}
    for {set b 0} {$b < $n} {incr b} { lappend sub $name$b [expr {($value >> $b) & 1 ? $vdd : 0}] }
    return $sub
}

# --------------------------------------------------------------------------------------------
# 1. Oscillator fit
# frequency at (band, tune) points, one transient each, the real buffer on the tank
proc vco_points {rundir vdd points tag} {
    return [bench::osc_points $rundir benches/loop_vco.sp $vdd $points $tag 14n 20 20]
}

# band: all 16 at the tune window's middle, as the band search; the nearest to the channel
set vsearch [expr {($vdd - 0.05) / 2.0}]
set pts {}
for {set b 0} {$b < 16} {incr b} { lappend pts [list $b $vsearch] }
set fsearch [vco_points $rundir $vdd $pts vco_bands]
set band -1; set berr 1e99
for {set b 0} {$b < 16} {incr b} {
    set e [expr {abs([lindex $fsearch $b] - $fout)}]
    if {$e < $berr} { set berr $e; set band $b }
}

# tune curve of that band in 25 mV steps over the tune range
set vlo 0.30
set vhi [expr {$vdd - 0.35}]
set vts {}
for {set k 0} {$vlo + 0.025 * $k <= $vhi + 1e-9} {incr k} { lappend vts [expr {$vlo + 0.025 * $k}] }
set pts {}
foreach v $vts { lappend pts [list $band $v] }
set fts [vco_points $rundir $vdd $pts vco_tune]

# The fitted tune curve: frequency at v (linear between the 25 mV points), and the tune where the
# curve times scale meets f with the index of its 25 mV step (the first step that holds f)
proc fit_f {v} {
    global vts fts
    set k [expr {min(max(int(floor(($v - [lindex $vts 0]) / 0.025)), 0), [llength $vts] - 2)}]
    set v1 [lindex $vts $k]; set f1 [lindex $fts $k]; set f2 [lindex $fts $k+1]
    return [expr {$f1 + ($f2 - $f1) * ($v - $v1) / ([lindex $vts $k+1] - $v1)}]
}
proc tune_step {f scale} {
    global vts fts
    for {set k 0} {$k < [llength $vts] - 1} {incr k} {
        set f1 [expr {[lindex $fts $k] * $scale}]; set f2 [expr {[lindex $fts $k+1] * $scale}]
        if {($f1 - $f) * ($f2 - $f) <= 0 && $f1 != $f2} {
            return [list [expr {[lindex $vts $k] + ($f - $f1) * 0.025 / ($f2 - $f1)}] $k]
        }
    }
    bench::die "loop: the fitted curve times [format %.5f $scale] does not reach [format %.6f [expr {$f/1e9}]] GHz between [lindex $vts 0] and [lindex $vts end] V"
}
proc tune_for {f scale} { return [lindex [tune_step $f $scale] 0] }

# tune preset: the channel's frequency on that curve
lassign [tune_step $fout 1.0] vpre k
set kvco [expr {([lindex $fts $k+1] - [lindex $fts $k]) / 0.025}]
if {$kvco <= 0} { bench::die "loop: Kvco not positive ($kvco Hz/V) in band $band" }
puts "loop: band $band, Kvco [format %.1f [expr {$kvco/1e6}]] MHz/V (25 mV step), tune preset [format %.4f $vpre] V"

# tune-line capacitance at the preset: both halves' current on a 10 mV/ns ramp
set ctl "alter vt dc = $vpre\n"
foreach {name v} [bits vb $band 4 $vdd] { append ctl "alter $name dc = $v\n" }
append ctl "alter @vramp\[pwl\] = \[ 0 0 10n 0 12n 0.02 \]\n"
append ctl "tran 5p 12n 0 5p\n"
# whole tank periods, so that the tank's own current on the line averages out
append ctl "let vd = v(tp) - v(tn)\n"
append ctl "meas tran ta when vd=0 rise=20\nmeas tran tb when vd=0 rise=36\n"
append ctl "meas tran tc when vd=0 rise=1 td=10.1n\nmeas tran td when vd=0 rise=7 td=10.1n\n"
append ctl "meas tran i_flat avg i(vt) from=\$&ta to=\$&tb\n"
append ctl "meas tran i_ramp avg i(vt) from=\$&tc to=\$&td\n"
append ctl "let ct = (i_flat - i_ramp) / 1e7 / 2\n"
append ctl "echo \"ct = \$&ct\"\n"
set log [bench::run $rundir benches/loop_vco.sp [list POINTS $ctl] {ct} vco_cap]
set ct [bench::meas $log ct]
if {$ct <= 0} { bench::die "loop: tune-line capacitance not positive ($ct F)" }
puts "loop: tune-line capacitance [format %.3f [expr {$ct*1e12}]] pF a half at the preset"

# --------------------------------------------------------------------------------------------
# 2. Logic for d_cosim
bench::build_logic $rundir

# --------------------------------------------------------------------------------------------
# The loop deck
# reference rising edges: a train back to 1 ns from t0
proc ref_edges {t0 tstop} {
    global tref
    set t0 [expr {$t0 - floor(($t0 - 1e-9) / $tref) * $tref}]
    set out {}
    for {set n 0} {$t0 + $n * $tref < $tstop} {incr n} { lappend out [expr {$t0 + $n * $tref}] }
    return $out
}

# reference: an early edge at 50 ps starts the PFD ref-first, then the train from t0; edges
# from t_shift on move by shift
proc ref_pwl {t0 tstop {t_shift 1e99} {shift 0.0}} {
    global vdd tref
    set w "pwl(0 0 50p 0 70p $vdd 570p $vdd 590p 0"
    foreach t [ref_edges $t0 $tstop] {
        set te [expr {$t >= $t_shift - 1e-12 ? $t + $shift : $t}]
        append w "\n+ [format %.6e $te] 0 [format %.6e [expr {$te + 20e-12}]] $vdd"
        append w " [format %.6e [expr {$te + $tref/2}]] $vdd [format %.6e [expr {$te + $tref/2 + 20e-12}]] 0"
    }
    return "$w)"
}

# the logic in its preset mode with the band and trim of the run; comparator code 16 (its middle)
proc loop_sub {fit ref tforce vmid tstop tmax save control} {
    global vdd vth band trim trst nint frac
    return [list FIT $fit REF $ref TFORCE $tforce VPRE $vmid TRST $trst TSTOP $tstop TMAX $tmax \
        VDD $vdd VTH $vth COSIM [bench::logic_text $nint $frac $band $trim 16] SAVE $save \
        CONTROL $control {*}[bits B $band 4 $vdd] {*}[bits T $trim 7 $vdd]]
}

# The force's vmid in a transistor warm-up: vop at the operating point, the hold from 50 ps on.
# The divider's latches settle at the operating point, and an operating point at another vmid
# can start the divider a whole number of VCO periods apart (at tt 16 periods for 4 mV); from one
# operating point a new hold moves its edges by picoseconds. The filter's C1 keeps the operating
# point's voltage through the warm-up (0.36 us through the switches), and after the release the
# tune moves towards it: the placed warm-ups take their operating point at the channel's tune.
set vop ""
proc hold_src {v} {
    global vop
    return "pwl(0 $vop 50p $vop 60p $v)"
}

# a run's end: the logic's preset settings against the deck's
proc loop_finish {h} {
    global band trim
    set log [bench::finish $h]
    foreach {name want} [list band $band trim $trim cmp 16 short 0 icp 4] {
        set got [bench::meas $log preset_$name]
        if {$got eq "" || $got != $want} {
            bench::die "loop: the logic's preset $name is '$got', the deck's $want ([lindex $h 3])"
        }
    }
    return $log
}

# edges and P of a run, from its wrdata files
proc run_edges {rundir} {
    global vth
    set raw [phase::edges $rundir/fraw.txt $vth]
    set ret [phase::edges $rundir/fdiv.txt $vth]
    # P in force at the end of each raw period: sampled 0.2 ns before the edge
    set ts {}
    foreach t $raw { lappend ts [expr {$t - 0.2e-9}] }
    set ps {}
    foreach b {3 2 1 0} { lappend ps [phase::at $rundir/p$b.txt $ts] }
    set mods {}
    foreach v3 [lindex $ps 0] v2 [lindex $ps 1] v1 [lindex $ps 2] v0 [lindex $ps 3] {
        lappend mods [expr {16 + 8*($v3 > $vth) + 4*($v2 > $vth) + 2*($v1 > $vth) + ($v0 > $vth)}]
    }
    return [list $raw $ret $mods]
}

# Count from reset: D_k, the VCO periods that raw edge k (the first after reset = 0) lies
# behind k N, from the moduli
proc count_from_reset {raw mods} {
    global trst N
    set k0 -1
    for {set i 0} {$i < [llength $raw]} {incr i} {
        if {[lindex $raw $i] > $trst + 0.5e-9} { set k0 $i; break }
    }
    if {$k0 < 0} { bench::die "loop: no fdiv_raw edge after the logic's reset" }
    set d 0.0
    set out {}
    for {set i $k0} {$i < [llength $raw]} {incr i} {
        lappend out [lindex $raw $i] $d
        # modulus of the period raw i -> raw i+1: P in force at its end (mods index i+1)
        if {$i + 1 < [llength $mods]} { set d [expr {$d + [lindex $mods $i+1] - $N}] }
    }
    return $out
}

# The codes' phase: the PNC sets code = 32 + 12 Phi_k for raw edge k, while D_k counts from an
# edge that the run's start picks, so Phi_k - D_k is the run's own constant. The reference edge
# r captures the code that the fdiv domain made at the last raw edge before r, for the raw edge
# after it; it shows after the next reference fall. Mean over the capture edges in caps.
proc code_offset {dir raw mods caps} {
    global tref vth
    set dk [count_from_reset $raw $mods]
    set ts {}
    foreach r $caps { lappend ts [expr {$r + $tref / 2 + 1.0e-9}] }
    set cb {}
    foreach b {5 4 3 2 1 0} { lappend cb [phase::at $dir/c$b.txt $ts] }
    set offs {}
    set codes {}
    set i 0
    foreach r $caps {
        set code 0
        foreach l $cb { set code [expr {2 * $code + ([lindex $l $i] > $vth)}] }
        incr i
        # the raw edge after the last one before r's crossing (10 ps after its start); none
        # within 5 ps of it
        set rc [expr {$r + 10e-12}]
        set prev ""; set next ""; set clear 1
        foreach {t d} $dk {
            if {abs($t - $rc) < 5e-12} { set clear 0 }
            if {$t < $rc} { set prev $d } elseif {$prev ne "" && $next eq ""} { set next $d }
        }
        if {$clear && $next ne ""} { lappend offs [expr {($code - 32) / 12.0 - $next}]; lappend codes $code }
    }
    if {[llength $offs]} {
        set m [expr {[tcl::mathop::+ {*}$offs] / [llength $offs]}]
        puts "loop: code offset in [file tail $dir]: [format %+.4f $m] VCO periods over [llength $offs] codes ([format %+.4f [tcl::mathfunc::min {*}$offs]] to [format %+.4f [tcl::mathfunc::max {*}$offs]])"
    }
    # codes all 32 and moduli all 24: the modulator has not started
    set moved 0
    foreach {t d} $dk { if {abs($d - round($d / (24 - $::N)) * (24 - $::N)) > 1e-6} { set moved 1 } }
    if {!$moved && [lsort -unique $codes] eq "32"} { bench::die "loop: the logic's modulator has not started in $dir (codes 32, moduli 24)" }
    if {[llength $offs] < 2} { bench::die "loop: only [llength $offs] codes to place the reference in $dir" }
    return [expr {[tcl::mathop::+ {*}$offs] / [llength $offs]}]
}

# the first of a sorted list of times after t ("" if none)
proc first_after {times t} {
    foreach x $times { if {$x > $t} { return $x } }
    return ""
}

# tank crossings in [t1, t2)
proc count_between {xs t1 t2} {
    set n 0
    foreach x $xs { if {$x >= $t1 && $x < $t2} { incr n } }
    return $n
}

# charge of (time, current) rows over [t1, t2] (trapezoids)
proc integrate {rows t1 t2} {
    set q 0.0
    foreach {t v} $rows {
        if {[info exists tp] && $t > $t1 && $tp < $t2} {
            set a [expr {max($tp, $t1)}]; set b [expr {min($t, $t2)}]
            set q [expr {$q + 0.5 * ($v + $vp) * ($b - $a)}]
        }
        set tp $t; set vp $v
    }
    return $q
}

# a fresh cells.spice in a run folder, the named blocks by their twins
proc prepare_cells {dir names} {
    global corner
    bench::prepare $dir $corner
    if {[llength $names]} { bench::use_twins $dir $names }
}

# the time-weighted mean of (time, value) rows over [t1, t2]
proc mean_between {rows t1 t2} {
    if {[lindex $rows 0] > $t1 || [lindex $rows end-1] < $t2} { bench::die "loop: rows do not cover [expr {$t1*1e9}] to [expr {$t2*1e9}] ns" }
    return [expr {[integrate $rows $t1 $t2] / ($t2 - $t1)}]
}

# The oscillator under the force: its frequency from the tank's crossings and the tune it runs
# at (vta and vtb's mean), both over the last 5 ns before the release (the charge of the first
# reference cycle, before the modulator runs, lifts the tune by up to 0.15 V at 5 ns, and it
# decays through the force switches in some 4 ns: at tt 5245 ppm at 8-10 ns, 712 at 18-20 ns)
proc under_force {dir} {
    global tforce2
    set t1 [expr {$tforce2 - 5e-9}]
    set xs [phase::crossings $dir/tank.txt $t1 $tforce2]
    if {[llength $xs] < 10} { bench::die "loop: the oscillator did not run under the force in [file tail $dir] ([llength $xs] crossings in 5 ns)" }
    set f [expr {([llength $xs] - 1) / ([lindex $xs end] - [lindex $xs 0])}]
    set vt [mean_between [phase::rows $dir/tune.txt] $t1 $tforce2]
    return [list $f $vt]
}

# The pump's charge in each reference cycle of a warm-up whose pulses come under the force after
# the first cycle's charge has decayed (reference edges from 15 ns to 2 ns before the release;
# the charge from 0.3 ns before the edge to 0.3 ns before the next)
proc warm_charges {dir ref} {
    global tpre2 tref tforce2
    set wa [phase::rows $dir/qa.txt]
    set wb [phase::rows $dir/qb.txt]
    set qs {}
    foreach r [ref_edges $ref $tpre2] {
        set t1 [expr {$r - 0.3e-9}]; set t2 [expr {$t1 + $tref}]
        if {$r >= 15e-9 && $r + 2e-9 <= $tforce2} { lappend qs [expr {[integrate $wa $t1 $t2] + [integrate $wb $t1 $t2]}] }
    }
    if {![llength $qs]} { bench::die "loop: no whole reference cycle in the warm-up in [file tail $dir]" }
    return $qs
}

set wr_common "wrdata fraw.txt v(fdiv_raw)\nwrdata fdiv.txt v(xpll.fdiv)\nwrdata p3.txt v(p3)\nwrdata p2.txt v(p2)\nwrdata p1.txt v(p1)\nwrdata p0.txt v(p0)\n"
set save_common "v(fdiv_raw) v(xpll.fdiv) v(p3) v(p2) v(p1) v(p0)"

# --------------------------------------------------------------------------------------------
# 3. The model bench's linear part: benches/model.tcl as a child in its own folder with
# MODEL_PART=linear (its oscillator, lock tune, Icp and trim by the calibration, DAC and trim
# steps, DN charge, filter, delays, the trim's lag), beside the warm-ups and the calibration; its
# parameter file drives the event-driven model's step (6) (design review, DR46, DR50).
# Under signoff it reads the corner's header and signoff's netlist as signoff wrote it (this
# bench rewrites the run folder's cells.spice), and it measures the corner's own devices like
# this bench (no mismatch seed).
set modeldir $rundir/model
file mkdir $modeldir
set menv [list SIGNOFF_DIR=$modeldir MODEL_PART=linear]
if {[info exists ::env(SIGNOFF_NETLIST)]} {
    bench::spit $modeldir/signoff_netlist.spice $bench::signoff_cells
    lappend menv SIGNOFF_NETLIST=$modeldir/signoff_netlist.spice
}
# its own header copy
# prepare_cells below rewrites this folder's header.spice while the child reads it
if {[info exists ::env(SIGNOFF_HEADER)]} {
    bench::spit $modeldir/signoff_header.spice [bench::slurp $rundir/header.spice]
    lappend menv SIGNOFF_HEADER=$modeldir/signoff_header.spice
}
set t_model [clock seconds]
set mch [open "|[list env -u SIGNOFF_SEED {*}$menv [info nameofexecutable] \
    [file join $bench::root benches model.tcl] $corner >& $modeldir/model.out]" w]
puts "loop: the model bench's linear part started in [file tail $modeldir]/ (its lines in model.out)"
# a bench that stops ends the linear part with it
rename bench::die bench::die_alone
proc bench::die {msg} {
    catch {exec kill {*}[pid $::mch]}
    bench::die_alone $msg
}

# --------------------------------------------------------------------------------------------
# 4. Warm-up run: every block in transistors, tune held at the preset; the in-loop oscillator
# and the tune it runs at, the divider's delay and count, the retimed edges after the warm-up
set ctl2 "let vd = v(tp) - v(tn)\nwrdata tank.txt vd\n$wr_common"
append ctl2 "let vcm = 0.5*(v(vta) + v(vtb))\nwrdata tune.txt vcm\n"
append ctl2 "wrdata qa.txt i(v.xpll.xpump.vqa)\nwrdata qb.txt i(v.xpll.xpump.vqb)\n"
foreach b {5 4 3 2 1 0} { append ctl2 "wrdata c$b.txt v(c$b)\n" }
append ctl2 "@MEAS@"
set save2 "v(tp) v(tn) v(vta) v(vtb) $save_common i(v.xpll.xpump.vqa) i(v.xpll.xpump.vqb) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vdd)"
prepare_cells $rundir $twins
set tpre2 [expr {$tforce2 + $tref + 2.5e-9}]
# the DAC trim at its middle: with the tune held it moves neither the oscillator nor the divider,
# and the pump's calibration (below) needs the warm-up's frequency
set trim 42
set vop $vpre
set sub [loop_sub "" [ref_pwl 1e-9 $tpre2] $tforce2 [hold_src $vpre] $tpre2 5p $save2 [string map {@MEAS@ ""} $ctl2]]
loop_finish [bench::start $rundir benches/loop.sp $sub {} warmup]
lassign [run_edges $rundir] raw_w ret_w mods_w
lassign [under_force $rundir] f_in vt_w

set xs [phase::crossings $rundir/tank.txt 0 $tpre2]
# fdiv after fdiv_raw and the divider's count, on the periods after 10 ns
set drs {}
for {set i 0} {$i < [llength $raw_w] - 1} {incr i} {
    set t1 [lindex $raw_w $i]; set t2 [lindex $raw_w $i+1]
    if {$t1 < 10e-9} { continue }
    set tr [first_after $ret_w $t1]
    if {$tr ne ""} { lappend drs [expr {($tr - $t1) * $f_in}] }
    set n [count_between $xs $t1 $t2]
    if {$t1 > [lindex $xs 0] && $n != [lindex $mods_w $i+1]} {
        bench::die "loop: warm-up: divider period at [expr {$t1*1e9}] ns counts $n, modulus [lindex $mods_w $i+1]"
    }
}
if {![llength $drs]} { bench::die "loop: warm-up: no retimed edge after 10 ns" }
set dr [expr {[tcl::mathop::+ {*}$drs] / [llength $drs]}]
# the in-loop oscillator against the fit at the tune it ran at, and the tune where it runs at
# the channel
set scale [expr {$f_in / [fit_f $vt_w]}]
set vchan [tune_for $fout $scale]
puts "loop: warm-up: oscillator [format %.5f [expr {$f_in/1e9}]] GHz ([format %+.0f [expr {($f_in/$fout - 1)*1e6}]] ppm) at the tune [format %.4f $vt_w] V (held at [format %.4f $vpre] V), [format %.5f $scale] of the fit; the channel at [format %.4f $vchan] V; fdiv [format %.3f $dr] VCO periods after fdiv_raw"

# The pump bench's calibration where the loop will lock (benches/lib/cycles.tcl): at the tune where
# the warm-up's oscillator runs at the channel, on the pump level with the real filter and the
# tune line's measured capacitance: Icp from one VCO period more of UP, the trim for 12 DAC codes
# = one VCO period of charge, the DAC step at that trim
set vcal $vchan
set ci [interp create]
$ci eval [list source [file join $bench::root benches lib cycles.tcl]]
set cal [$ci eval [list calibration $rundir $vdd $bench::nice $vcal [format %.4e $ct]]]
interp delete $ci
set icp [expr {[dict get $cal icp] * 1e-6}]
set trim [dict get $cal trim]
set q_trim [expr {[dict get $cal gt] * [dict get $cal qtvco] / 12.0 * 1e-15}]
if {$icp <= 0 || $q_trim <= 0} { bench::die "loop: pump calibration makes no sense (Icp $icp, DAC step $q_trim)" }
puts "loop: at [format %.4f $vcal] V: Icp [format %.1f [expr {$icp*1e6}]] uA, DAC gain [format %.4f [dict get $cal g]] at trim 42, trim preset $trim (DAC step [format %.3f [expr {$q_trim*1e15}]] fC, gain [format %.4f [dict get $cal gt]])"
# the lock point: a Phi = 0 cycle nets no charge with the divider edge tlock after the reference
set tlock_p [expr {[dict get $cal tlock] * 1e-9 / $tvco}]

# Cycles run placed: every block in transistors, started in lock: the reference where the loop
# locks, retimed edge k (tlock + Phi_k) Tvco after its reference edge, Phi_k = D_k + the run's
# code offset; the source's edge starts 10 ps (half its ramp) before its crossing
proc place_ref {dir raw ret mods caps tlock} {
    global tvco tforce2
    set c [code_offset $dir $raw $mods $caps]
    foreach {traw d} [count_from_reset $raw $mods] {
        set tr [first_after $ret $traw]
        if {$tr eq ""} { break }
        set tcand [expr {$tr - ($tlock + $d + $c) * $tvco - 10e-12}]
        if {$tcand > $tforce2 + 0.5e-9} { return [list $tcand $tr $c] }
    }
    bench::die "loop: no retimed edge after the warm-up"
}
# the codes that the warm-up's reference captured after the MASH has started
proc caps_of {t0} {
    global tpre2 tref
    set out {}
    foreach r [ref_edges $t0 $tpre2] {
        if {$r > 4e-9 && $r + $tref / 2 + 1.0e-9 < $tpre2} { lappend out $r }
    }
    return $out
}

# --------------------------------------------------------------------------------------------
# 5. Settling run: oscillator and divider by their fitted twin (the tune curve scaled to the
# warm-up's oscillator at the tune it ran at), every other block in transistors; in its own
# folder beside the cycles run's
set fit "* Loop bench: fitted oscillator and divider (written by benches/loop.tcl)\n"
append fit ".param vcodiv_f0=$fout vcodiv_ct=$ct vcodiv_dr=$dr\n"
append fit ".func vcodiv_f(x) = pwl(x"
foreach v $vts f $fts { append fit "\n+ , [format %.4f $v], [format %.6e [expr {$f * $scale}]]" }
append fit ")\n"
bench::spit $rundir/fit.spice $fit
prepare_cells $rundir [lsort -unique [concat vcodiv $twins]]
set cycdir $rundir/cycles
prepare_cells $cycdir $twins
file copy -force $rundir/logic.vvp $cycdir/logic.vvp

set ctl1 "wrdata q.txt v(xpll.xosc.q)\nlet vcm = 0.5*(v(vta) + v(vtb))\nlet vdm = v(vta) - v(vtb)\n"
append ctl1 "wrdata tune.txt vcm vdm\n$wr_common"
foreach b {5 4 3 2 1 0} { append ctl1 "wrdata c$b.txt v(c$b)\n" }
append ctl1 "meas tran vcm_end avg vcm from=@TWIN@ to=@TSTOP@\nmeas tran vdm_end avg vdm from=@TWIN@ to=@TSTOP@\n"
# the late sample over the judged 1 us: high (no divider edge at the window's end, any code), and
# the lock detector's misses from it (its checked codes); each a reference cycle long
append ctl1 "meas tran late_high_avg avg v(late) from=@TWIN@ to=@TSTOP@\nmeas tran late_miss_avg avg v(s_lmiss) from=@TWIN@ to=@TSTOP@\n"
set save1 "v(xpll.xosc.q) v(vta) v(vtb) $save_common v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)"

# The placed warm-ups, beside the settling run: the cycles run's warm-up with the reference in
# its place. Force holds only the pump nodes, through the switches' resistance, so the pump's
# net current in a warm-up moves the tune that the oscillator runs at: each placed warm-up reads
# that tune, its frequency and the pump's mean charge a cycle. One off the channel (or with a net
# charge) gives the next its hold, lock point and reference:
# - lock point: the mean charge over Icp Tvco less, and the run's own placement error more;
# - hold: the tune where the oscillator runs at the channel (the fit scaled to the run) less the
#   tune's offset from the hold at zero charge: vt - hold = o + rf q / Tref, rf from the last two
#   placed warm-ups whose charges differ by 5 fC or more (0.5 kOhm before: the first two at tt
#   on 36505e6 gave 0.50 kOhm and o = +1.9 mV, where the prior of 1.5 kOhm took three warm-ups);
# - reference: the run's own edges at that lock point.
# Every placed warm-up starts from the same operating point, vmid at the channel's tune, and
# steps to its hold (hold_src). That operating point is not the first warm-up's, so the first
# placed warm-up may start the divider a whole number of VCO periods apart: a warm-up whose own
# edges place the reference more than half a VCO period from the one it ran with ran misplaced,
# and runs again at the same hold, placed from itself. The cycles run repeats the warm-up that runs within
# +-100 ppm of the channel and within a quarter VCO period of its own placement, with its hold
# and reference; past nwarm_max warm-ups the bench stops with its reason.
set ppm_max 100
set nwarm_max 8
set rf_prior 0.5e3
set tpre [expr {$tforce1 + 10e-9}]
set sub [loop_sub ".include fit.spice" [ref_pwl 1e-9 $tpre] $tforce1 $vpre $tpre 50p $save1 \
    [string map [list @TWIN@ 0 @TSTOP@ $tpre] $ctl1]]
set h1 [bench::start $rundir benches/loop.sp $sub {} settle_pre]
set tlock_k $tlock_p
set vlock $vchan
set vop $vchan
lassign [place_ref $rundir $raw_w $ret_w $mods_w [caps_of 1e-9] $tlock_k] ref_k
set sub [loop_sub "" [ref_pwl $ref_k $tpre2] $tforce2 [hold_src $vlock] $tpre2 5p $save2 [string map {@MEAS@ ""} $ctl2]]
set h2 [bench::start $cycdir benches/loop.sp $sub {} warmup_placed_1]

loop_finish $h1
lassign [run_edges $rundir] raw ret mods
set tdiv [first_after $ret $tforce1]
if {$tdiv eq ""} { bench::die "loop: no retimed divider edge after the release (settling run)" }
set tref0 [expr {$tdiv - 2.67 * $tvco}]
puts "loop: settling run: first retimed edge after the release at [format %.3f [expr {$tdiv*1e9}]] ns; reference from [format %.3f [expr {$tref0*1e9}]] ns"

# the settling run: settling, then the reference 100 ps earlier from its first edge after tstop1
set tstep1 [expr {$tref0 + ceil(($tstop1 - $tref0) / $tref) * $tref}]
set tend1 [expr {$tstep1 + $tresp}]
set sub [loop_sub ".include fit.spice" [ref_pwl $tref0 $tend1 $tstep1 [expr {-$tstep}]] $tforce1 $vpre \
    $tend1 50p $save1 [string map [list @TWIN@ $twin1 @TSTOP@ $tstop1] $ctl1]]
set h1 [bench::start $rundir benches/loop.sp $sub {vcm_end vdm_end late_high_avg late_miss_avg} settle]

set placed_runs {}
set c_w ""
for {set k 1} {1} {incr k} {
    loop_finish $h2
    lassign [run_edges $cycdir] raw_p ret_p mods_p
    lassign [under_force $cycdir] f_p vt_p
    set ppm [expr {($f_p / $fout - 1) * 1e6}]
    set qs [warm_charges $cycdir $ref_k]
    set qm [expr {[tcl::mathop::+ {*}$qs] / [llength $qs]}]
    lassign [place_ref $cycdir $raw_p $ret_p $mods_p [caps_of $ref_k] $tlock_k] ref_own tdiv2 c_p
    if {$c_w eq ""} { set c_w $c_p }
    set e [expr {$ref_own - $ref_k}]
    set placed [expr {abs($e) <= 0.5 * $tvco}]
    puts "loop: placed warm-up $k: held at [format %.4f $vlock] V, runs at [format %.4f $vt_p] V, [format %+.0f $ppm] ppm off the channel; mean charge [format %+.2f [expr {$qm*1e15}]] fC a cycle over [llength $qs]; lock point [format %.4f $tlock_k] VCO periods, reference from [format %.3f [expr {$ref_k*1e9}]] ns, its own edges place it [format %+.1f [expr {$e*1e12}]] ps on[expr {$placed ? "" : ": it ran misplaced"}]"
    if {$placed && abs($ppm) <= $ppm_max && abs($e) <= 0.25 * $tvco} { break }
    if {$k >= $nwarm_max} {
        puts "placed_warmup_ppm = [format %.0f $ppm]"
        bench::die "loop: after $k placed warm-ups the last runs [format %+.0f $ppm] ppm off the channel[expr {$placed ? "" : ", misplaced"}] with its reference [format %+.1f [expr {$e*1e12}]] ps off its own placement, past +-$ppm_max ppm and a quarter VCO period: the cycles run would start off its lock"
    }
    if {$placed} {
        lappend placed_runs [list $vlock $vt_p $qm]
        # lock point where the mean charge nets zero
        set tlock_n [expr {$tlock_k + $e / $tvco - $qm / ($icp * $tvco)}]
        # Tune offset from the hold
        # vt - hold = o + rf q / Tref; the next mean charge taken as zero
        set rf $rf_prior
        if {[llength $placed_runs] >= 2} {
            lassign [lindex $placed_runs end-1] v_a vt_a q_a
            lassign [lindex $placed_runs end] v_b vt_b q_b
            if {abs($q_b - $q_a) >= 5e-15} {
                set r [expr {(($vt_b - $v_b) - ($vt_a - $v_a)) * $tref / ($q_b - $q_a)}]
                if {$r > 0.1e3 && $r < 3e3} { set rf $r }
            }
        }
        set o [expr {$vt_p - $vlock - $rf * $qm / $tref}]
        set vch_k [tune_for $fout [expr {$f_p / [fit_f $vt_p]}]]
        set vlock [expr {$vch_k - $o}]
        set tlock_k $tlock_n
        puts "loop: next hold [format %.4f $vlock] V (the channel at [format %.4f $vch_k] V, the tune [format %+.2f [expr {$o*1e3}]] mV off the hold at zero charge, rf [format %.2f [expr {$rf/1e3}]] kOhm), lock point [format %.4f $tlock_k] VCO periods"
    }
    lassign [place_ref $cycdir $raw_p $ret_p $mods_p [caps_of $ref_k] $tlock_k] ref_k
    set sub [loop_sub "" [ref_pwl $ref_k $tpre2] $tforce2 [hold_src $vlock] $tpre2 5p $save2 [string map {@MEAS@ ""} $ctl2]]
    set h2 [bench::start $cycdir benches/loop.sp $sub {} warmup_placed_[expr {$k + 1}]]
}
set nwarm $k
set ppm_placed $ppm
set vt_placed $vt_p
set q_placed $qm
set e_placed $e
set ref0 $ref_k
puts "loop: cycles run: placed warm-up $k repeated: tune held at [format %.4f $vlock] V, lock point [format %.4f $tlock_k] VCO periods (the calibration's [format %.4f $tlock_p]), code offsets [format %+.4f $c_w] and [format %+.4f $c_p] (first and last placed warm-up), reference from [format %.3f [expr {$ref0*1e9}]] ns"
prepare_cells $cycdir $twins
set tstop2 [expr {$ref0 + $ncyc * $tref + 1e-9}]
set tend2 [expr {$ref0 + $ncyc * $tref}]
set meas "meas tran i_avg avg i(vdd) from=$ref0 to=$tend2\n"
set sub [loop_sub "" [ref_pwl $ref0 $tstop2 [expr {$ref0 + ($ncyc / 2) * $tref}] [expr {-$tstep}]] \
    $tforce2 [hold_src $vlock] $tstop2 5p $save2 [string map [list @MEAS@ $meas] $ctl2]]
set h2 [bench::start $cycdir benches/loop.sp $sub {i_avg} cycles]

# --------------------------------------------------------------------------------------------
# 6. Settling run's figures
set log1 [loop_finish $h1]
set pe [phase::window $rundir/q.txt $twin1 $tstop1]
set vcm_end [bench::meas $log1 vcm_end]
set vdm_end [bench::meas $log1 vdm_end]
# the late sample in lock over the judged 1 us: cycles it read high, and the misses it gave
set ncyc1 [expr {($tstop1 - $twin1) / $tref}]
set late_high [expr {round([bench::meas $log1 late_high_avg] / $vdd * $ncyc1)}]
set late_misses [expr {round([bench::meas $log1 late_miss_avg] / $vdd * $ncyc1)}]
puts "loop: settling run: the late sample read no divider edge at the window's end on $late_high of [format %.0f $ncyc1] cycles over the last 1 us, and gave the lock detector $late_misses misses (none in lock)"
set min1 [expr {([clock seconds] - $t_start) / 60.0}]
puts "loop: settling run: phase error [format %.3f [dict get $pe max_ps]] ps largest, [format %.3f [dict get $pe rms_ps]] ps rms over the last 1 us; tune [format %.4f $vcm_end] V, DM [format %.3f [expr {$vdm_end*1e3}]] mV"

# lock offset: retimed edge after its reference edge, in VCO periods, less D_k; with the codes'
# offset, against the calibration's lock point
lassign [run_edges $rundir] raw ret mods
set offs {}
foreach {traw d} [count_from_reset $raw $mods] {
    if {$traw < $twin1} { continue }
    if {$traw > $tstop1} { break }
    # the retimed edge of raw edge k and the last reference edge before it
    set tr [first_after $ret $traw]
    if {$tr eq ""} { break }
    set tf [expr {$tref0 + floor(($tr - $tref0) / $tref) * $tref}]
    lappend offs [expr {($tr - $tf) / $tvco - $d}]
}
if {[llength $offs] < 50} { bench::die "loop: only [llength $offs] locked edges in the settling run" }
set a [expr {[tcl::mathop::+ {*}$offs] / [llength $offs]}]
set sa 0.0
foreach o $offs { set sa [expr {$sa + ($o - $a) ** 2}] }
set sa [expr {sqrt($sa / [llength $offs])}]
set caps {}
foreach r [ref_edges $tref0 $tstop1] { if {$r > $twin1 && $r < $tstop1 - $tref} { lappend caps $r } }
# the lock point: retimed edge after the reference's crossing, less Phi_k = D_k + the code offset
set lock_p [expr {$a - [code_offset $rundir $raw $mods $caps] - 10e-12 / $tvco}]
puts "loop: lock offset less D_k: [format %.4f $a] VCO periods, spread [format %.4f $sa] rms over [llength $offs] edges; lock point [format %.4f $lock_p] VCO periods (the calibration's [format %.4f $tlock_p])"
# step response: the output's advance over the step, on a 1 ns grid, averaged over 4 reference
# cycles (the quantization ripple), 0 before the step and 1 when the output has moved 100 ps
set resp [phase::step $rundir/q.txt $tstep1 $tresp [expr {$tstep * 1e9}] 1e-9 [expr {4 * $tref}]]
set f [open $rundir/step_loop.txt w]
foreach {t r} $resp { puts $f "[format %.4e $t] [format %.5f $r]" }
close $f
set rmax 0.0
foreach {t r} $resp { set rmax [expr {max($rmax, $r)}] }
set rend [lindex $resp end]
puts "loop: step response: peak [format %.3f $rmax], [format %.3f $rend] of the step after [format %.0f [expr {$tresp*1e9}]] ns (step_loop.txt)"

# The event-driven model's step (model/run.py --step) on the model bench's parameters, in preset
# like the deck: this bench's band and trim, comparator code 16, LMS off, the tune set where the
# model's oscillator runs at the channel, the reference 100 ps earlier 2 us on. Its output's
# delay against the same run without the step, two samples a reference cycle; as a share of the
# step it is the advance, 0 before and 1 after. The same 4-cycle mean as the transistor response,
# on its grid.
if {[catch {close $mch} err]} {
    bench::die "loop: the model bench's linear part failed (see $modeldir/model.out): [lindex [split [string trim [bench::slurp $modeldir/model.out]] \n] end]"
}
if {![file exists $modeldir/params.txt]} { bench::die "loop: the model bench wrote no $modeldir/params.txt" }
puts "loop: the model bench's linear part took [format %.1f [expr {([file mtime $modeldir/model.out] - $t_model) / 60.0}]] minutes ([file tail $modeldir]/params.txt)"
if {[catch {exec python3 [file join $bench::root model run.py] $modeldir/params.txt --step $rundir/step_model.txt \
        --step-ps=[format %.1f [expr {-$tstep * 1e12}]] --preset $band,$trim --channel $N \
        --out $rundir/model_step >& $rundir/step_model.log} err]} {
    bench::die "loop: the model's step failed (see $rundir/step_model.log): [lindex [split [string trim [bench::slurp $rundir/step_model.log]] \n] end]"
}
set mlog [bench::slurp $rundir/step_model.log]
set mfinal [bench::meas $mlog step_final_ps]
set mvt [bench::meas $mlog step_vt]
if {$mfinal eq "" || $mvt eq ""} { bench::die "loop: the model's step printed no step_final_ps or step_vt (see $rundir/step_model.log)" }
set mrows [phase::rows $rundir/step_model.txt]
if {[lindex $mrows end-1] < $tresp} { bench::die "loop: the model's step ends before [format %.0f [expr {$tresp*1e9}]] ns" }
set step_err 0.0
set mmax 0.0
foreach {tg r} $resp {
    set s 0.0; set w 0
    foreach {tm y} $mrows {
        if {$tm > $tg - 4 * $tref + 1e-13 && $tm <= $tg + 1e-13} { set s [expr {$s + $y / -$tstep}]; incr w }
    }
    if {$w < 7} { bench::die "loop: only $w samples of the model's step in the 4 cycles before [format %.0f [expr {$tg*1e9}]] ns" }
    set ym [expr {$s / $w}]
    set mmax [expr {max($mmax, $ym)}]
    set step_err [expr {max($step_err, abs($r - $ym))}]
}
puts "loop: the model's step (event-driven, preset band $band and trim $trim, tune [format %.4f $mvt] V; step_model.txt): peak [format %.3f $mmax], [format %.3f [expr {$mfinal * 1e-12 / -$tstep}]] of the step 3 us after it"

# --------------------------------------------------------------------------------------------
# 7. Cycles run's figures
set log2 [loop_finish $h2]
set power_mw [expr {-[bench::meas $log2 i_avg] * $vdd * 1e3}]
lassign [run_edges $cycdir] raw ret mods
set xs [phase::crossings $cycdir/tank.txt $tforce2 $tstop2]

# divider periods against the modulus set (periods starting after the warm-up)
set count_errors 0
set nper 0
for {set i 0} {$i < [llength $raw] - 1} {incr i} {
    set t1 [lindex $raw $i]; set t2 [lindex $raw $i+1]
    if {$t1 < $tforce2} { continue }
    set n [count_between $xs $t1 $t2]
    incr nper
    if {$n != [lindex $mods $i+1]} {
        incr count_errors
        puts "loop: period [format %.3f [expr {$t1*1e9}]] ns: $n VCO periods, modulus [lindex $mods $i+1]"
    }
}
if {$nper < $ncyc - 1} { bench::die "loop: only $nper divider periods after the warm-up" }

# P after fdiv_raw: the latest P-bit move within 3 ns of a raw edge
set p_after 0.0
foreach b {3 2 1 0} {
    set up [phase::edges $cycdir/p$b.txt $vth]
    foreach t $raw {
        if {$t < $tforce2} { continue }
        foreach e $up { if {$e > $t && $e < $t + 3e-9} { set p_after [expr {max($p_after, $e - $t)}] } }
    }
}

# charge per reference cycle against what the moduli and codes predict
set dk2 [count_from_reset $raw $mods]
set qs {}
for {set n 0} {$n < $ncyc} {incr n} {
    set tr [expr {$ref0 + $n * $tref + ($n >= $ncyc / 2 ? -$tstep : 0)}]
    lappend qs $tr
}
set wa [phase::rows $cycdir/qa.txt]
set wb [phase::rows $cycdir/qb.txt]
set codes {}
set ts {}
foreach tr $qs { lappend ts [expr {$tr + 0.3e-9}] }
set cb {}
foreach b {5 4 3 2 1 0} { lappend cb [phase::at $cycdir/c$b.txt $ts] }
foreach v5 [lindex $cb 0] v4 [lindex $cb 1] v3 [lindex $cb 2] v2 [lindex $cb 3] v1 [lindex $cb 4] v0 [lindex $cb 5] {
    lappend codes [expr {32*($v5>$vth) + 16*($v4>$vth) + 8*($v3>$vth) + 4*($v2>$vth) + 2*($v1>$vth) + ($v0>$vth)}]
}
set resid {}
for {set n 0} {$n < $ncyc} {incr n} {
    set t1 [expr {[lindex $qs $n] - 0.3e-9}]
    set t2 [expr {$t1 + $tref}]
    set q [expr {[integrate $wa $t1 $t2] + [integrate $wb $t1 $t2]}]
    # D of the retimed edge that ends pulse n: the last raw edge before it
    set d ""
    foreach {traw dd} $dk2 { if {$traw < [lindex $qs $n] + 2e-9 && $traw > [lindex $qs $n] - $tref} { set d $dd } }
    if {$d eq ""} { bench::die "loop: no divider edge for reference cycle $n" }
    set qp [expr {$icp * $tvco * $d - $q_trim * ([lindex $codes $n] - 32)}]
    lappend resid [expr {$q - $qp}]
    puts "loop: cycle $n: charge [format %+.2f [expr {$q*1e15}]] fC, code [lindex $codes $n], D [format %+.4f $d], less the prediction [format %+.2f [expr {($q - $qp)*1e15}]] fC"
}
set h [expr {$ncyc / 2}]
set before [expr {[tcl::mathop::+ {*}[lrange $resid 0 $h-1]] / $h}]
set after [expr {[tcl::mathop::+ {*}[lrange $resid $h end]] / ($ncyc - $h)}]
set correction [expr {($after - $before) / ($icp * $tstep)}]
set minutes [expr {([clock seconds] - $t_start) / 60.0}]

# --------------------------------------------------------------------------------------------
# 8. Figures
puts "phase_error_ps = [format %.3f [dict get $pe max_ps]]"
puts "step_error_pct = [format %.2f [expr {100.0 * $step_err}]]"
puts "power_mw = [format %.3f $power_mw]"
puts "count_errors = $count_errors"
puts "correction_ratio = [format %.3f $correction]"
puts "phase_error_rms_ps = [format %.3f [dict get $pe rms_ps]]"
puts "late_high_cycles = $late_high"
puts "late_misses = $late_misses"
puts "phase_drift_ppm = [format %.4f [dict get $pe drift_ppm]]"
puts "kvco_mhz_per_v = [format %.2f [expr {$kvco/1e6}]]"
puts "ct_pf = [format %.4f [expr {$ct*1e12}]]"
puts "icp_ua = [format %.2f [expr {$icp*1e6}]]"
puts "dac_step_fc = [format %.4f [expr {$q_trim*1e15}]]"
puts "band = $band"
puts "trim = $trim"
puts "div_delay_periods = [format %.3f $dr]"
puts "vt_preset_v = [format %.4f $vpre]"
puts "vt_warmup_v = [format %.4f $vt_w]"
puts "vt_channel_v = [format %.4f $vchan]"
puts "vt_locked_v = [format %.4f $vcm_end]"
puts "vt_cycles_v = [format %.4f $vlock]"
puts "vt_placed_v = [format %.4f $vt_placed]"
puts "vt_dm_mv = [format %.3f [expr {1e3*$vdm_end}]]"
puts "lock_point_periods = [format %.4f $lock_p]"
puts "cal_lock_point_periods = [format %.4f $tlock_p]"
puts "cycles_lock_point_periods = [format %.4f $tlock_k]"
puts "placed_warmup_ppm = [format %.0f $ppm_placed]"
puts "placed_warmups = $nwarm"
puts "placed_warmup_charge_fc = [format %.2f [expr {$q_placed*1e15}]]"
puts "placed_warmup_offset_ps = [format %.1f [expr {$e_placed*1e12}]]"
puts "model_step_peak = [format %.4f $mmax]"
puts "model_step_vt_v = [format %.4f $mvt]"
puts "cycles_periods = $nper"
puts "p_after_fdiv_raw_ns = [format %.3f [expr {$p_after*1e9}]]"
puts "settle_minutes = [format %.1f $min1]"
puts "sim_minutes = [format %.1f $minutes]"
bench::report_cpu
