# Phase and edge tools for the loop bench
# Each reads an ngspice wrdata file of (time, value) rows; an unparsed line ends the bench.

namespace eval phase {}

# Rows of a wrdata file as a flat list t0 v0 t1 v1 ...
proc phase::rows {path} {
    set f [open $path]
    set out {}
    while {[gets $f line] >= 0} {
        if {[string index $line 0] eq "#"} { continue }
        if {[scan $line "%g %g" t v] != 2} {
            close $f
            error "phase: unparsed line in $path: $line"
        }
        lappend out $t $v
    }
    close $f
    return $out
}

# Rising crossings of a level inside a window, by linear interpolation
proc phase::edges {path {level 0.0} {t_from -1e99} {t_to 1e99}} {
    set out {}
    set tp ""; set vp ""
    foreach {t v} [phase::rows $path] {
        if {$tp ne "" && $t >= $t_from && $t <= $t_to && $vp < $level && $v >= $level} {
            lappend out [expr {$tp + ($t - $tp) * ($level - $vp) / ($v - $vp)}]
        }
        set tp $t; set vp $v
    }
    return $out
}

# Tank zero crossings (rising) inside a window
proc phase::crossings {path t_from t_to} {
    return [phase::edges $path 0.0 $t_from $t_to]
}

# Values at a sorted list of times, linearly interpolated
proc phase::at {path times} {
    set out {}
    set rows [phase::rows $path]
    set n [expr {[llength $rows] / 2}]
    set i 0
    foreach t $times {
        while {$i < $n - 2 && [lindex $rows [expr {2 * ($i + 1)}]] < $t} { incr i }
        set t0 [lindex $rows [expr {2 * $i}]];     set v0 [lindex $rows [expr {2 * $i + 1}]]
        set t1 [lindex $rows [expr {2 * $i + 2}]]; set v1 [lindex $rows [expr {2 * $i + 3}]]
        lappend out [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v0}]
    }
    return $out
}

# A phase node (ns) over a window: its time-weighted mean removed, the largest and rms
# deviation in ps, and its drift (least squares, ppm) for diagnosis
proc phase::window {path t_from t_to} {
    set pts {}
    foreach {t v} [phase::rows $path] {
        if {$t >= $t_from && $t <= $t_to} { lappend pts $t $v }
    }
    set n [expr {[llength $pts] / 2}]
    if {$n < 100} { error "phase: only $n points of $path in the window" }
    # time-weighted sums (trapezoids)
    set w 0.0; set s 0.0; set st 0.0; set stt 0.0; set stv 0.0
    foreach {t v} $pts {
        if {[info exists tp]} {
            set dt [expr {$t - $tp}]
            set vm [expr {0.5 * ($v + $vp)}]; set tm [expr {0.5 * ($t + $tp)}]
            set w [expr {$w + $dt}]; set s [expr {$s + $vm * $dt}]
            set st [expr {$st + $tm * $dt}]; set stt [expr {$stt + $tm * $tm * $dt}]
            set stv [expr {$stv + $tm * $vm * $dt}]
        }
        set tp $t; set vp $v
    }
    set mean [expr {$s / $w}]
    set slope [expr {($stv / $w - ($st / $w) * $mean) / ($stt / $w - ($st / $w) ** 2)}]
    set mx 0.0; set ss 0.0; set w2 0.0
    unset tp
    foreach {t v} $pts {
        set d [expr {abs($v - $mean)}]
        if {$d > $mx} { set mx $d }
        if {[info exists tp]} {
            set dt [expr {$t - $tp}]
            set ss [expr {$ss + 0.5 * (($v - $mean) ** 2 + ($vp - $mean) ** 2) * $dt}]
            set w2 [expr {$w2 + $dt}]
        }
        set tp $t; set vp $v
    }
    # q in ns: ps = 1e3 ns; drift in ns/s -> ppm
    return [dict create max_ps [expr {$mx * 1e3}] rms_ps [expr {sqrt($ss / $w2) * 1e3}] \
        drift_ppm [expr {$slope * 1e-9 * 1e6}]]
}

# Response of a phase node (ns) to a step of size ns at t0: (v - v0) / size on a grid of dt
# from t0 to t0 + span, v0 the mean over the span before t0, each value the mean over the
# avg before it (pairs t - t0, r)
proc phase::step {path t0 span size dt avg} {
    set rows [phase::rows $path]
    set s 0.0; set w 0.0
    foreach {t v} $rows {
        if {[info exists tp] && $t > $t0 - $span && $tp < $t0} {
            set a [expr {max($tp, $t0 - $span)}]; set b [expr {min($t, $t0)}]
            set s [expr {$s + 0.5 * ($v + $vp) * ($b - $a)}]; set w [expr {$w + $b - $a}]
        }
        set tp $t; set vp $v
    }
    if {$w < 0.9 * $span} { error "phase: $path does not cover the span before the step" }
    set v0 [expr {$s / $w}]
    # sample and hold on the grid
    set grid {}
    set i 0
    set n [expr {[llength $rows] / 2}]
    for {set tg [expr {$t0 - $avg}]} {$tg <= $t0 + $span + 1e-15} {set tg [expr {$tg + $dt}]} {
        while {$i < $n - 1 && [lindex $rows [expr {2 * ($i + 1)}]] <= $tg} { incr i }
        lappend grid [lindex $rows [expr {2 * $i + 1}]]
    }
    if {[lindex $rows end-1] < $t0 + $span - $dt} { error "phase: $path ends before the step's span" }
    set k [expr {round($avg / $dt)}]
    set out {}
    for {set j $k} {$j < [llength $grid]} {incr j} {
        set m [expr {[tcl::mathop::+ {*}[lrange $grid [expr {$j - $k + 1}] $j]] / double($k)}]
        lappend out [expr {($j - $k) * $dt}] [expr {($m - $v0) / $size}]
    }
    return $out
}
