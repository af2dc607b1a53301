# Model's own check

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set failed 0
proc result {name ok {why ""}} {
    global failed
    if {$ok} { puts "PASS $name" } else { incr failed; puts "FAIL $name: $why" }
}

# Figures a model run prints
proc figures {args} {
    set fig [dict create]
    if {[catch {exec python3 model/run.py {*}$args 2>@1} out]} {
        result "model run $args" 0 [lindex [split $out \n] end]
        return $fig
    }
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> k v]} { dict set fig $k $v }
    }
    return $fig
}

proc near {fig name want tol} {
    if {![dict exists $fig $name]} { result $name 0 "not printed"; return }
    set got [dict get $fig $name]
    result "$name $got against $want" [expr {abs($got - $want) <= $tol}] "off by more than $tol"
}

set case tests/cases/model_closed_form.txt
set fig [figures $case --loop-only]

# Architecture, section 3
near $fig fc_mhz 2.3 0.07
near $fig bw_mhz 3.95 0.12
near $fig pm_deg 58.0 1.0
near $fig peaking_db 1.6 0.3

# Closed form at the printed crossover:
# PM = atan(fc/fz) - atan(fc/fp2) - atan(fc/fp3) - 360 fc Tref/2
set pi [expr {acos(-1)}]
set r 4.7e3; set c1 66e-12; set c2 3.4e-12; set fref 150e6
set r3 4.9427e5; set c3 0.01e-12
set fz  [expr {1.0 / (2 * $pi * $r * $c1)}]
set fp2 [expr {1.0 / (2 * $pi * $r * $c1 * $c2 / ($c1 + $c2))}]
set fp3 [expr {1.0 / (2 * $pi * $r3 * $c3)}]
if {[dict exists $fig fc_mhz] && [dict exists $fig pm_deg]} {
    set fc [expr {[dict get $fig fc_mhz] * 1e6}]
    set deg [expr {180.0 / $pi}]
    set pm [expr {$deg * (atan($fc / $fz) - atan($fc / $fp2) - atan($fc / $fp3)) - 180.0 * $fc / $fref}]
    near $fig pm_deg $pm 0.3
    # |L(fc)| = 1: Icp Kvco / (N 2 pi fc) |Z(fc)|
    set w [expr {2 * $pi * $fc}]
    set zmag [expr {hypot(1, $fc / $fz) / ($w * ($c1 + $c2) * hypot(1, $fc / $fp2) * hypot(1, $fc / $fp3))}]
    set lmag [expr {400e-6 * 200e6 / (24.6 * $w) * $zmag}]
    result "open-loop gain at the crossover [format %.4f $lmag]" [expr {abs($lmag - 1.0) < 0.01}] "not 1"
}

# Exact filter step and spur reading
set fig [figures model/params_plan.txt --self-check]
if {[dict exists $fig check_filter_step_rel_err]} {
    set e [dict get $fig check_filter_step_rel_err]
    result "filter step against expm ($e)" [expr {$e < 1e-8}] "relative error $e"
} else { result "filter step against expm" 0 "not printed" }
near $fig check_spur_read_db -50.0 0.1

# Lock time: a settled record whose trim toggles (3.000 us; the toggle added cycle by cycle
# reads 6.000 us), and one that wanders past 20 ps to its end (its length, 11.993 us)
set fig [figures $case --lock-record tests/cases/model_lock_record.txt]
near $fig lock_record_us 3.000 0.004
near $fig lock_record_settled 1 0
set fig [figures $case --lock-record tests/cases/model_lock_wander.txt]
near $fig lock_record_us 11.993 0.004
near $fig lock_record_settled 0 0

# DAC maps at the window's ends: each map at its tune, halfway, 50 mV beyond each end, and the
# per-cycle line against a line fitted at the node (tests/cases/model_ends.txt)
set fig [figures tests/cases/model_ends.txt --map-check]
foreach name {check_dac_map_rel_err check_dac_line_rel_err} {
    if {[dict exists $fig $name]} {
        set e [dict get $fig $name]
        result "$name $e" [expr {$e < 1e-9}] "relative error $e"
    } else { result $name 0 "not printed" }
}

# The linear part: every row refused (tests/cases/model_linear.txt)
set rc [catch {exec python3 model/run.py tests/cases/model_linear.txt --loop-only 2>@1} out]
result "linear part refused for the rows" [expr {$rc && [string match "*linear part*only --step*" $out]}] \
    "exit [expr {$rc ? "non-zero" : 0}]: [lindex [split $out \n] end]"

puts "failures = $failed"
exit [expr {$failed > 0}]
