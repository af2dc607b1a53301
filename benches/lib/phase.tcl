# phase.tcl -- output phase error of the loop against the ideal N*fref phase.
#
# Reads an ngspice wrdata file of (time, v(tp)-v(tn)), finds the rising zero crossings inside a
# window by linear interpolation, and compares crossing k with t0 + k*Tref/N. The specification
# (section 2, Channels) defines the phase error as output phase against the ideal N*fref phase, in
# seconds of output time, with its settled mean removed. Returns a dict: max_ps, rms_ps, cycles,
# fit_ppm (the frequency offset a straight-line fit would remove, for diagnosis only).

namespace eval phase {}

proc phase::crossings {path t_from t_to} {
    set f [open $path]
    set out {}
    set tp ""; set vp ""
    while {[gets $f line] >= 0} {
        if {[scan $line "%g %g" t v] != 2} {
            close $f
            error "phase: unparsed line in $path: $line"
        }
        if {$tp ne "" && $t >= $t_from && $t <= $t_to && $vp < 0 && $v >= 0} {
            lappend out [expr {$tp + ($t - $tp) * (0 - $vp) / ($v - $vp)}]
        }
        set tp $t; set vp $v
    }
    close $f
    return $out
}

proc phase::error {path t_from t_to tvco} {
    set xs [phase::crossings $path $t_from $t_to]
    set n [llength $xs]
    if {$n < 100} { error "phase: only $n crossings in the window: the oscillator did not run" }
    # e_k = t_k - k*Tvco; its mean removed
    set sum 0.0
    set es {}
    set k 0
    set t0 [lindex $xs 0]
    foreach t $xs {
        set e [expr {$t - $t0 - $k * $tvco}]
        lappend es $e
        set sum [expr {$sum + $e}]
        incr k
    }
    set mean [expr {$sum / $n}]
    set mx 0.0; set ss 0.0
    # least-squares slope of e against k, for diagnosis
    set sk 0.0; set skk 0.0; set ske 0.0
    set k 0
    foreach e $es {
        set d [expr {$e - $mean}]
        if {abs($d) > $mx} { set mx [expr {abs($d)}] }
        set ss [expr {$ss + $d * $d}]
        set sk [expr {$sk + $k}]; set skk [expr {$skk + $k * $k}]; set ske [expr {$ske + $k * $e}]
        incr k
    }
    set slope [expr {($n * $ske - $sk * $sum) / ($n * $skk - $sk * $sk)}]
    return [dict create max_ps [expr {$mx * 1e12}] rms_ps [expr {sqrt($ss / $n) * 1e12}] \
        cycles $n fit_ppm [expr {$slope / $tvco * 1e6}]]
}
