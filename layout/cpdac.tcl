# cpdac: the pump's drawn block

# Floorplan (x east, the filter side; y north):
#   west margin: vdd and vss columns, ib_trim port
#   cp (its pads on its east edge) | channel W | dac_array | channel E | outa, outb ports
#   above the array: vss line, steer cell, window (dacwin) by the array's top-edge pads, vdd line
#   middle channel over cp: vdd and vss lines; dac_trim on it, its vbn / vcas pads by the array's
#   north: control ports (t, c, ref, ib_win, steer, win); south: cp's control ports
# Wires: Metal3 vertical, Metal4 horizontal, vias at the pads and the turns.

set root [file normalize [file join [file dirname [info script]] ..]]
namespace eval cpdac {}
namespace eval cpdac::top {
    variable root
    # leaves in drawing order (dac_array draws the unit and the dummy it instantiates)
    variable order {cp dac_array dac_trim dacwin}
    # leaf -> {w h}, leaf -> pins, leaf -> its own EXTBlock box (parts with rppd may give one)
    variable size
    variable pins
    variable extblock
    array set size {}
    array set pins {}
    array set extblock {}
    # track pitch and width (Metal3 under 0.39 um keeps the 0.21 um spacing)
    variable pitch 1.0
    variable tw 0.36
    # supply lines and columns
    variable pw 2.0
    # the DAC array's row pitch (from its part, if it tells), 0 if unknown
    variable arow 0
}
set cpdac::top::root $root

# --- drawing helpers (um, snapped to the 5 nm grid) ---

proc cpdac::top::g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc cpdac::top::R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

# Metal3 vertical and Metal4 horizontal segments
proc cpdac::top::m3 {x y1 y2 {w ""}} {
    variable tw
    if {$w eq ""} { set w $tw }
    R metal3 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}
proc cpdac::top::m4 {y x1 x2 {w ""}} {
    variable tw
    if {$w eq ""} { set w $tw }
    R metal4 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

# Via3 with 0.4 um landings (Metal3 and Metal4 minimum area)
proc cpdac::top::v3 {x y} {
    R metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    R metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    R via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A row of vias across a wide crossing (supplies)
proc cpdac::top::v3w {x y w} {
    for {set d [expr {-$w / 2.0 + 0.4}]} {$d <= $w / 2.0 - 0.4} {set d [expr {$d + 0.6}]} {
        for {set e [expr {-$w / 2.0 + 0.4}]} {$e <= $w / 2.0 - 0.4} {set e [expr {$e + 0.6}]} {
            R via3 [expr {$x + $d - 0.1}] [expr {$y + $e - 0.1}] [expr {$x + $d + 0.1}] [expr {$y + $e + 0.1}]
        }
    }
}

# Port label on a rectangle of the top cell
proc cpdac::top::plabel {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    label $name c $layer
    port make
}

# --- leaves ---

# Draw every leaf its part file defines, right after sourcing it: the parts share helper
# names in namespace cpdac, so each part's helpers are in force while its leaves are drawn
proc cpdac::top::leaves {} {
    variable root
    variable order
    variable size
    variable pins
    variable extblock
    foreach f [lsort [glob -nocomplain $root/layout/parts/*.tcl]] {
        uplevel #0 [list source $f]
        foreach leaf $order {
            if {[info exists tried($leaf)] || [info commands ::cpdac::draw_$leaf] eq ""} { continue }
            set tried($leaf) 1
            if {[catch {::cpdac::draw_$leaf} err]} {
                puts stderr "cpdac: draw_$leaf failed: $err"
                continue
            }
            units microns
            load $leaf
            select top cell
            lassign [box values] x1 y1 x2 y2
            set size($leaf) [list $x2 $y2]
            set pins($leaf) [::cpdac::pins_$leaf]
            if {[info commands ::cpdac::extblock_$leaf] ne ""} { set extblock($leaf) [::cpdac::extblock_$leaf] }
            # the array's row pitch: unit height and code band (its part's variables)
            foreach ns {::cpdac::dac ::cpdac} {
                if {$leaf eq "dac_array" && [info exists ${ns}::HU] && [info exists ${ns}::HCB]} {
                    set cpdac::top::arow [expr {[set ${ns}::HU] + [set ${ns}::HCB]}]
                    break
                }
            }
            select clear
            puts "cpdac: $leaf [g $x2] x [g $y2] um"
        }
    }
}

# Stand-in for a leaf that is not drawn yet: its pads alone, in a fixed outline
proc cpdac::top::standin {leaf w h p} {
    variable size
    variable pins
    load $leaf
    foreach {n r} $p {
        R metal3 {*}$r
        box values {*}[lmap v $r {g $v}]
        label $n c metal3
        port make
    }
    property FIXED_BBOX "0 0 [expr {int(round($w * 200))}] [expr {int(round($h * 200))}]"
    set size($leaf) [list $w $h]
    set pins($leaf) $p
    puts "cpdac: $leaf is a stand-in ($w x $h um)"
}

# Steer inverters (Xsb: sb = not steer, Xsa: sa = not sb), kit sg13g2_inv_4 abutted
# pads: sa, sb on the west edge, steer on the north edge, vdd north, vss south
proc cpdac::top::draw_steer {} {
    variable size
    variable pins
    if {[lsearch -exact [cellname list allcells] sg13g2_inv_4] < 0} {
        gds readonly true
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    }
    load cpdac_steer
    box values 0 0 0 0
    # Xsa west, Xsb east; row origin 0.3 puts the VSS rail on the vss Metal2 rail
    getcell sg13g2_inv_4 child 0 0 parent 1.2 0.3
    identify Xsa
    getcell sg13g2_inv_4 child 0 0 parent 4.08 0.3
    identify Xsb
    set W 8.16
    set H 4.6
    R metal2 0 0 $W 0.6
    R metal2 0 3.88 $W 4.48
    foreach x {1.6 2.8 4.0 5.2 6.4} {
        R via1 [expr {$x - 0.1}] 0.2 [expr {$x + 0.1}] 0.4
        R via1 [expr {$x - 0.1}] 3.98 [expr {$x + 0.1}] 4.18
    }
    # via1 with Metal2 landing (the pins' own Metal1 encloses it)
    set v1 {{x y} {
        cpdac::top::R metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        cpdac::top::R via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }}
    set v2 {{x y} {
        cpdac::top::R metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        cpdac::top::R metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        cpdac::top::R via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }}
    # steer: Xsb.A east to the north pad at the corner
    apply $v1 4.9 2.01
    R metal2 4.8 1.91 7.86 2.11
    R metal2 7.66 1.91 7.86 3.3
    apply $v2 7.76 3.2
    # sb: Xsb.Y (top of its output strip) over to Xsa.A and to the west pad
    apply $v1 6.47 2.5
    R metal2 6.37 2.5 6.57 3.1
    R metal2 0.4 2.9 6.57 3.1
    R metal2 1.9 2.01 2.1 3.1
    apply $v1 2.0 2.01
    apply $v2 0.4 3.0
    # sa: Xsa.Y to the west pad
    apply $v1 3.59 1.5
    R metal2 0.4 1.4 3.69 1.6
    apply $v2 0.4 1.5
    # supplies
    apply $v2 3.4 0.3
    apply $v2 3.4 4.18
    set p [dict create sa {0 1.1 0.8 1.9} sb {0 2.6 0.8 3.4} steer [list 7.36 2.9 $W $H] \
        vdd [list 3.0 3.8 3.8 $H] vss {3.0 0 3.8 0.8}]
    dict for {n r} $p {
        R metal3 {*}$r
        box values {*}[lmap v $r {g $v}]
        label $n c metal3
        port make
    }
    set size(cpdac_steer) [list $W $H]
    set pins(cpdac_steer) $p
}

# --- placement and wiring ---

# pad centre of a leaf's port, in the top's um
proc cpdac::top::pc {inst port} {
    variable at
    lassign $at($inst) leaf x0 y0 flip
    variable pins
    variable size
    lassign [dict get $pins($leaf) $port] x1 y1 x2 y2
    if {$flip} {
        set w [lindex $size($leaf) 0]
        lassign [list [expr {$w - $x2}] [expr {$w - $x1}]] x1 x2
    }
    return [list [expr {$x0 + ($x1 + $x2) / 2.0}] [expr {$y0 + ($y1 + $y2) / 2.0}] \
        [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
}

proc cpdac::top::place {inst leaf x y {flip 0}} {
    variable at
    variable size
    set at($inst) [list $leaf $x $y $flip]
    box values 0 0 0 0
    if {$flip} {
        getcell $leaf h child [lindex $size($leaf) 0] 0 parent [g $x] [g $y]
    } else {
        getcell $leaf child 0 0 parent [g $x] [g $y]
    }
    identify $inst
}

# pad (of a leaf) over Metal4 to a Metal3 track at x
proc cpdac::top::tox {inst port x} {
    lassign [pc $inst $port] px py
    v3 $px $py
    m4 $py $px $x
    v3 $x $py
    return $py
}

proc cpdac::top::draw {} {
    variable size
    variable pins
    variable pitch
    variable pw
    variable tw
    units microns

    # --- the leaves; stand-ins where a part is missing ---
    leaves
    if {![info exists size(dac_array)]} {
        set p {}
        if {[info commands ::cpdac::pins_dac_array] ne ""} { catch {set p [::cpdac::pins_dac_array]} }
        if {$p eq ""} {
            set p {vss {30 0 31 1} vdd {30 238 31 239} outb {0 119.8 2.3 120.8} outa {156.5 119 158.8 120}}
            set x 5.9
            foreach n {vbn vcas win sa sb c5 c4 c3 c2 c1 c0} {
                lappend p $n [list [expr {$x - 0.35}] 236.4 [expr {$x + 0.35}] 239]
                set x [expr {$x + 1.0}]
            }
        }
        standin dac_array 158.8 239.0 $p
    }
    if {![info exists size(cp)]} {
        set p {}
        set y 3.8
        foreach n {vss up upb dn dnb sa sb outa outb ibp ibn icp2 icp1 icp0} {
            if {$n eq "vss"} { lappend p vss {213.2 0.1 214.2 1.1}; continue }
            lappend p $n [list 213.2 $y 214.2 [expr {$y + 1.0}]]
            set y [expr {$y + 6.0}]
        }
        lappend p vdd {213.2 232.8 214.2 233.8}
        standin cp 214.2 234.2 $p
    }
    if {![info exists size(dac_trim)]} {
        standin dac_trim 250 109.7 {iin {0 87.7 0.8 88.5} t0 {169.7 108 170.5 109.7}
            t1 {171.3 108 172.1 109.7} t2 {172.9 108 173.7 109.7} t3 {174.5 108 175.3 109.7}
            t4 {176.1 108 176.9 109.7} t5 {177.7 108 178.5 109.7} t6 {179.3 108 180.1 109.7}
            vbn {248.7 85.4 250 86.2} vcas {249.2 90.6 250 91.4} vss {1 0 2 1} vdd {1 108.7 2 109.7}}
    }
    draw_steer

    load cpdac
    box values 0 0 0 0
    lassign $size(cp) wcp hcp
    lassign $size(dac_array) wa ha
    lassign $size(dac_trim) wt ht
    lassign $size(dacwin) ww hw
    lassign $size(cpdac_steer) ws hs

    # --- cp at the origin; channel W east of it ---
    place cp cp 0 0
    # channel W, west to east: cp's south-going nets, its supplies, the steer lines, the outputs
    set chw {up upb dn dnb ibp ibn icp2 icp1 icp0 vss vdd sa sb outa outb}
    set xw0 [expr {$wcp + 1.5}]
    set k 0
    foreach n $chw { set xw($n) [expr {$xw0 + $k * $pitch}]; incr k }
    set ax [expr {$xw0 + $k * $pitch + 1.0}]

    # --- array: its outa / outb pads midway between cp's, so both tracks are equally long ---
    lassign [dict get $pins(cp) outa] - a1 - a2
    lassign [dict get $pins(cp) outb] - b1 - b2
    set ycpa [expr {($a1 + $a2) / 2.0}]
    set ycpb [expr {($b1 + $b2) / 2.0}]
    lassign [dict get $pins(dac_array) outa] - a1 - a2
    lassign [dict get $pins(dac_array) outb] - b1 - b2
    set yaa [expr {($a1 + $a2) / 2.0}]
    set yab [expr {($b1 + $b2) / 2.0}]
    set ay [g [expr {($ycpa + $ycpb - $yaa - $yab) / 2.0}]]
    place dac_array dac_array $ax $ay
    set atop [expr {$ay + $ha}]
    # channel E: the outa track, then the east vss column
    set xoa [expr {$ax + $wa + 1.5}]
    set xvE [expr {$xoa + 2.5}]
    set XE [expr {$xvE + $pw / 2.0 + 1.0}]

    # --- rows above: middle channel (vdd, vss lines) over cp, dac_trim on it, west of channel W
    #     (its vbn / vcas pads face the array's, which sit at the array's top-left corner) ---
    set yvddm [expr {$hcp + 2.5}]
    set yvssm [expr {$hcp + 5.5}]
    set ty [expr {$hcp + 8.0}]
    set tx [expr {$xw0 - 1.0 - $wt}]
    place dac_trim dac_trim $tx $ty
    set yvddt [expr {$ty + $ht + 2.0}]
    set YT [expr {$yvddt + $pw / 2.0 + 1.0}]
    set yvssb [expr {min($ay, 0.0) - 3.0}]
    set YB [expr {$yvssb - $pw / 2.0 - 1.0}]
    set XW [expr {min($tx, 0.0) - 8.0}]
    set xvssW [expr {$XW + 4.0}]
    set xvddW [expr {$XW + 1.5}]

    # --- above the array: vss line, steer cell, window (flipped: its win pad faces west) ---
    set yvssa [expr {$atop + 2.5}]
    set sx [expr {$ax + 19.0}]
    set sy [expr {$atop + 5.0}]
    place Xsteer cpdac_steer $sx $sy
    set wx [expr {$ax + 40.0}]
    set wy [expr {$atop + 12.0}]
    place dacwin dacwin $wx $wy 1
    # vdd line over the window, fed by channel W's vdd track
    set yvdda [expr {$wy + $hw + 2.5}]
    set YT [expr {max($YT, $yvdda + $pw / 2.0 + 1.0)}]

    # --- cp's east pads onto channel W ---
    foreach n {up upb dn dnb ibp ibn icp2 icp1 icp0} {
        set py [tox cp $n $xw($n)]
        m3 $xw($n) $YB $py
        plabel $n metal3 [expr {$xw($n) - $tw / 2.0}] $YB [expr {$xw($n) + $tw / 2.0}] [expr {$YB + 0.5}]
    }
    # supplies: vss down to the bottom line, vdd up to the middle line
    set py [tox cp vss $xw(vss)]
    m3 $xw(vss) $yvssb $py
    v3 $xw(vss) $yvssb
    set py [tox cp vdd $xw(vdd)]
    m3 $xw(vdd) $py $yvdda
    v3 $xw(vdd) $yvddm
    v3 $xw(vdd) $yvdda

    # --- outa, outb: one Metal4 line each (1 um) from channel W over the array to the filter
    #     edge, one array row pitch apart and centred on cp's pads, so both lines cross the same
    #     features of the array and both jogs are equally long; the array's pads sit midway
    #     (placement above), on short tracks: outa in channel E, outb in channel W ---
    lassign [pc cp outa] - pya
    lassign [pc cp outb] - pyb
    variable arow
    if {$arow > 0} {
        set k [expr {max(1, int(round(abs($pyb - $pya) / $arow)))}]
        set sgn [expr {$pyb >= $pya ? 1 : -1}]
        set yla [expr {($pya + $pyb - $sgn * $k * $arow) / 2.0}]
        set ylb [expr {($pya + $pyb + $sgn * $k * $arow) / 2.0}]
    } else {
        set yla $pya
        set ylb $pyb
    }
    foreach n {outa outb} yp [list $pya $pyb] yl [list $yla $ylb] {
        tox cp $n $xw($n)
        m3 $xw($n) $yp $yl
        v3 $xw($n) $yl
        m4 $yl $xw($n) $XE 1.0
        plabel $n metal4 [expr {$XE - 0.5}] [expr {$yl - 0.5}] $XE [expr {$yl + 0.5}]
    }
    set py [tox dac_array outa $xoa]
    m3 $xoa $yla $py
    v3 $xoa $yla
    set py [tox dac_array outb $xw(outb)]
    m3 $xw(outb) $py $pyb
    puts "cpdac: outa, outb lines at y [g $yla], [g $ylb]; cp's jogs [g [expr {abs($yla - $pya)}]],\
 [g [expr {abs($ylb - $pyb)}]] um; the array's tracks [g [expr {abs($py - $ylb)}]] (outb) and\
 [g [expr {abs([lindex [pc dac_array outa] 1] - $yla)}]] (outa) um"

    # --- steer lines: cp's pads up channel W, east over the array's pads to the steer cell ---
    foreach n {sa sb} {
        set py [tox cp $n $xw($n)]
        lassign [pc Xsteer $n] spx spy
        m3 $xw($n) $py $spy
        v3 $xw($n) $spy
        m4 $spy $xw($n) $spx
        v3 $spx $spy
        lassign [pc dac_array $n] apx apy
        m3 $apx $apy $spy
        v3 $apx $spy
    }
    lassign [pc Xsteer steer] spx spy
    m3 $spx $spy $YT
    plabel steer metal3 [expr {$spx - $tw / 2.0}] [expr {$YT - 0.5}] [expr {$spx + $tw / 2.0}] $YT

    # --- window: the array's win pad up to the window's, on up to the north edge ---
    lassign [pc dacwin win] wpx wpy
    lassign [pc dac_array win] apx apy
    m3 $apx $apy $YT
    v3 $apx $wpy
    m4 $wpy $apx $wpx
    v3 $wpx $wpy
    plabel win metal3 [expr {$apx - $tw / 2.0}] [expr {$YT - 0.5}] [expr {$apx + $tw / 2.0}] $YT
    foreach {n pn} {ref ref ib_win ib} {
        lassign [pc dacwin $pn] px py
        m3 $px $py $YT
        plabel $n metal3 [expr {$px - $tw / 2.0}] [expr {$YT - 0.5}] [expr {$px + $tw / 2.0}] $YT
    }

    # --- code lines c5..c0 from the array's top edge to the north edge ---
    foreach n {c5 c4 c3 c2 c1 c0} {
        lassign [pc dac_array $n] px py
        m3 $px $py $YT
        plabel $n metal3 [expr {$px - $tw / 2.0}] [expr {$YT - 0.5}] [expr {$px + $tw / 2.0}] $YT
    }

    # --- trim: vbn, vcas east to the array's pads; t6..t0 north; iin west (ib_trim) ---
    foreach n {vbn vcas} {
        lassign [pc dac_array $n] apx apy
        set py [tox dac_trim $n $apx]
        m3 $apx $apy $py
    }
    foreach n {t6 t5 t4 t3 t2 t1 t0} {
        lassign [pc dac_trim $n] px py
        m3 $px $py $YT
        plabel $n metal3 [expr {$px - $tw / 2.0}] [expr {$YT - 0.5}] [expr {$px + $tw / 2.0}] $YT
    }
    lassign [pc dac_trim iin] px py
    v3 $px $py
    m4 $py $XW $px
    plabel ib_trim metal4 $XW [expr {$py - 0.2}] [expr {$XW + 0.5}] [expr {$py + 0.2}]

    # --- supplies: Metal4 lines, Metal3 columns at the west and east edges ---
    # bottom vss line, middle vdd and vss lines, top vdd line, vss line over the array
    m4 $yvssb $XW $XE $pw
    m4 $yvddm $XW [expr {$xw(vdd) + 0.2}] $pw
    m4 $yvdda [expr {$xw(vdd) - 0.2}] [expr {$wx + $ww}] $pw
    m4 $yvssm $XW [expr {$tx + 3.0}] $pw
    m4 $yvddt $XW [expr {$tx + 3.0}] $pw
    m4 $yvssa [expr {$sx - 1.0}] [expr {$xvE + $pw / 2.0}] $pw
    # west columns: vss (bottom to middle), vdd (middle to top); east column: vss
    m3 $xvssW [expr {$yvssb - $pw / 2.0}] [expr {$yvssm + $pw / 2.0}] $pw
    v3w $xvssW $yvssb $pw
    v3w $xvssW $yvssm $pw
    m3 $xvddW [expr {$yvddm - $pw / 2.0}] [expr {$yvddt + $pw / 2.0}] $pw
    v3w $xvddW $yvddm $pw
    v3w $xvddW $yvddt $pw
    m3 $xvE [expr {$yvssb - $pw / 2.0}] [expr {$yvssa + $pw / 2.0}] $pw
    v3w $xvE $yvssb $pw
    v3w $xvE $yvssa $pw
    # leaves' supply pads onto the lines
    foreach {inst n y} [list dac_array vss $yvssb dac_array vdd $yvdda dac_trim vss $yvssm \
            dac_trim vdd $yvddt dacwin vdd $yvdda dacwin vss $yvssa Xsteer vdd $yvdda Xsteer vss $yvssa] {
        lassign [pc $inst $n] px py
        m3 $px $py $y 0.8
        v3 $px $y
    }
    plabel vdd metal4 $XW [expr {$yvddm - $pw / 2.0}] [expr {$XW + 0.5}] [expr {$yvddm + $pw / 2.0}]
    plabel vss metal4 $XW [expr {$yvssb - $pw / 2.0}] [expr {$XW + 0.5}] [expr {$yvssb + $pw / 2.0}]

    select clear
    box values 0 0 0 0
    puts "cpdac: [g [expr {$XE - $XW}]] x [g [expr {$YT - $YB}]] um (x [g $XW] .. [g $XE], y [g $YB] .. [g $YT])"
}

# --- run: draw; GDS with EXTBlock; the .mag files read back from it ---
# Magic's GDS lacks the rppd's EXTBlock (111/0): layout/extblock.py adds it, and the cells are
# read back from that GDS (gds readonly), so the GDS that Magic writes of build/layout/*.mag
# carries it too
if {[catch {cpdac::top::draw} err]} {
    puts stderr "cpdac: $err"
    exit 1
}
set out [file join $root build layout]
file mkdir $out
foreach f [glob -nocomplain -directory $out *.mag *.gds] { file delete $f }
# kit standard cells that no cell uses are not written
foreach c [cellname list allcells] {
    if {[string match sg13g2_* $c] && [cellname list parents $c] eq ""} { catch {cellname delete $c} }
}
load cpdac
gds write [file join $out cpdac_raw.gds]
set boxes {}
foreach leaf [array names cpdac::top::extblock] {
    lappend boxes --box $leaf {*}$cpdac::top::extblock($leaf)
}
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
if {[catch {exec $py [file join $root layout extblock.py] [file join $out cpdac_raw.gds] \
        [file join $out cpdac.gds] {*}$boxes 2>@1} msg]} {
    puts stderr "cpdac: extblock: $msg"
    exit 1
}
puts $msg
set f [open [file join $out reread.tcl] w]
puts $f "cd [list $out]\ngds readonly true\ngds read cpdac.gds\nload cpdac\nwriteall force\nquit -noprompt"
close $f
set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {[catch {exec magic -dnull -noconsole -rcfile $rc [file join $out reread.tcl] </dev/null 2>@1} msg]} {
    puts stderr "cpdac: read-back: $msg"
    exit 1
}
if {![file exists [file join $out cpdac.mag]]} {
    puts stderr "cpdac: no $out/cpdac.mag after the read-back"
    exit 1
}
puts "cpdac: wrote $out/cpdac.mag and the leaves' .mag, read back from cpdac.gds"
quit -noprompt
