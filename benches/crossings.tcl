# Crossing corners
source [file join [file dirname [info script]] lib bench.tcl]

# Corners beyond the specification's three
# slow and cold, fast and hot at low supply, passives against transistors
set corners {slow_cold fast_hot_low slow_bcs fast_wcs}
set jobs [expr {[llength $argv] ? [lindex $argv 0] : 4}]
set decks {}
foreach d [lsort [glob $bench::root/benches/blocks/*.sp]] {
    # the divider's long sequences stay out: its short deck stands for it
    if {[file tail $d] in {div_alt.sp div_prbs.sp}} { continue }
    lappend decks $d
}

# Job pool
# one ngspice a job, each in its own run folder
set queue {}
foreach c $corners { foreach d $decks { lappend queue [list $d $c] } }
set running 0
set results [dict create]
proc start_next {} {
    global queue running jobs
    while {$running < $jobs && [llength $queue]} {
        lassign [lindex $queue 0] d c
        set queue [lrange $queue 1 end]
        set dir $bench::root/build/runs/crossings/$c/[file rootname [file tail $d]]
        set ch [open "|tclsh $bench::root/benches/lib/run_deck.tcl $d $c $dir 2>@1"]
        fconfigure $ch -blocking 0
        fileevent $ch readable [list collect $ch $d $c]
        incr running
    }
}
proc collect {ch d c} {
    global running results done
    dict append results [list $d $c] [read $ch]
    if {![eof $ch]} { return }
    fconfigure $ch -blocking 1
    set rc [catch {close $ch}]
    dict set results [list $d $c] [list $rc [dict get $results [list $d $c]]]
    incr running -1
    start_next
    if {!$running} { set done 1 }
}
start_next
vwait done

# Table
# one line a figure: deck, figure, value at each corner; a deck that failed says so
set figs [dict create]
set fails {}
foreach key [dict keys $results] {
    lassign $key d c
    lassign [dict get $results $key] rc text
    set name [file rootname [file tail $d]]
    if {$rc} { lappend fails "$name $c"; continue }
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> f v]} {
            dict set figs $name $f $c $v
        }
    }
}
puts "| deck | figure | [join $corners { | }] |"
puts "|---|---|[string repeat ---| [llength $corners]]"
foreach name [lsort [dict keys $figs]] {
    foreach f [dict keys [dict get $figs $name]] {
        set row "| $name | $f |"
        foreach c $corners {
            set v [expr {[dict exists $figs $name $f $c] ? [dict get $figs $name $f $c] : "—"}]
            append row " $v |"
        }
        puts $row
    }
}
foreach x $fails { puts "FAILED $x (build/runs/crossings/[lindex $x 1]/[lindex $x 0])" }
exit [expr {[llength $fails] > 0}]
