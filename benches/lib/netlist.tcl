# Leaf netlister
lassign $argv sch outdir
set rc $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
if {![file readable $rc]} { puts stderr "netlist: no xschemrc under PDK_ROOT"; exit 1 }
set ::env(PDK) ihp-sg13g2
file mkdir $outdir $::env(HOME)/.xschem
set out [file join $outdir [file rootname [file tail $sch]].spice]
file delete $out
catch {exec xschem -n -s -q -x --rcfile $rc --tcl {set undo_type memory; set top_is_subckt 1} \
    -o [file normalize $outdir] $sch 2>@1} msg
if {![file exists $out]} { puts stderr "netlist: xschem wrote no $out: $msg"; exit 1 }
set f [open $out]; set t [read $f]; close $f
if {![regexp {\.subckt} $t] || ![regexp {\.ends} $t]} { puts stderr "netlist: $out is not one whole .subckt"; exit 1 }
