# DAC unit and array of the drawn pump

# helpers and sizes in cpdac::dac, apart from the other parts' procs
namespace eval cpdac::dac {
    # unit outline: width set by the sink, height by the rows
    variable WU 13.7
    variable HU 20.4
}

# --- small drawing helpers, all in um ---

proc cpdac::dac::g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc cpdac::dac::rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# via1 at (x, y); metal1 and metal2 landings of the given sizes
proc cpdac::dac::v1 {x y {m1w 0.22} {m1h 0.3} {m2w 0.3} {m2h 0.3}} {
    rect m1 [expr {$x - $m1w / 2}] [expr {$y - $m1h / 2}] [expr {$x + $m1w / 2}] [expr {$y + $m1h / 2}]
    rect m2 [expr {$x - $m2w / 2}] [expr {$y - $m2h / 2}] [expr {$x + $m2w / 2}] [expr {$y + $m2h / 2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via2 at (x, y) with metal2 and metal3 landings
proc cpdac::dac::v2 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vertical and horizontal metal1 wires of width w
proc cpdac::dac::m1v {x y1 y2 {w 0.22}} { rect m1 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
proc cpdac::dac::m1h {y x1 x2 {h 0.16}} { rect m1 $x1 [expr {$y - $h / 2}] $x2 [expr {$y + $h / 2}] }

# a labelled port on a rectangle of the given layer
proc cpdac::dac::pin {name layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make
}

# open a cell for drawing, emptied if it was read from disk or drawn before
proc cpdac::dac::fresh {name} {
    load $name -quiet
    foreach i [cellname list childinst $name] {
        select cell $i
        delete
    }
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    box values 0 0 0 0
    select clear
}

# --- kit MOS from the generator ---
# x: left edge of the diffusion, yb: bottom of the diffusion.  Gate pads
# only where asked (topc, botc); no vias, no ring, no labels: the wiring
# below is drawn by hand.
proc cpdac::dac::mos {type name w l nf x yb topc botc} {
    set pm [string match *pmos $type]
    set dx [expr {$pm ? 0.31 : 0.0}]
    set dy [expr {$botc ? 0.37 : ($pm ? 0.31 : 0.18)}]
    set x0 [expr {$x - $dx}]
    set y0 [expr {$yb - $dy}]
    box values [g $x0]um [g $y0]um [g $x0]um [g $y0]um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc $topc botc $botc doports 0
    # check the generator's outline against the positions used below
    select cell $name
    set b [box values]
    set wd [expr {$nf * $l + ($nf - 1) * 0.38 + 0.68 + 2 * $dx}]
    if {abs([lindex $b 0] - $x0) > 0.003 || abs([lindex $b 2] - $x0 - $wd) > 0.003} {
        puts "cpdac: $name outline $b, expected x $x0 + $wd"
    }
    select clear
}

# centres of diffusion strip k and gate k of a device at x
proc cpdac::dac::sx {x l k} { return [expr {$x + 0.15 + $k * ($l + 0.38)}] }
proc cpdac::dac::gx {x l k} { return [expr {$x + 0.34 + $l / 2.0 + $k * ($l + 0.38)}] }

# --- the parts that unit and dummy share ---

# rails: vss at the bottom on a ptap strip, vdd at the top on an ntap
# strip in the row's NWell (not in the dummy rows); gaps in the ntap metal
# let lanes through
proc cpdac::dac::rails {w h gaps {vdd 1}} {
    rect m2 0 0 $w 0.6
    rect psd 0 0.1 $w 0.5
    rect psc 0.25 0.17 [expr {$w - 0.25}] 0.43
    rect m1 0.2 0.17 [expr {$w - 0.2}] 0.43
    for {set x 0.6} {$x < $w - 0.4} {set x [expr {$x + 1.2}]} { v1 $x 0.3 0.3 0.26 }
    if {!$vdd} { return }
    rect nwell 0 17.5 $w $h
    rect m2 0 [expr {$h - 0.6}] $w $h
    rect nsd 0.24 19.75 [expr {$w - 0.24}] 20.15
    set segs {}
    set a 0.1
    foreach {g1 g2} $gaps { lappend segs $a $g1; set a $g2 }
    lappend segs $a [expr {$w - 0.1}]
    foreach {a b} $segs {
        rect m1 $a 19.82 $b 20.08
        rect nsc [expr {max($a + 0.1, 0.31)}] 19.82 [expr {min($b - 0.1, $w - 0.31)}] 20.08
        for {set x [expr {$a + 0.35}]} {$x < $b - 0.3} {set x [expr {$x + 1.2}]} { v1 $x 19.95 0.3 0.26 }
    }
}

# the unit sink M1: w 24 (2 x 12) l 4, turned so its gates run along the
# row; gate pads on the left, sources outside, drain x in the middle
# (strips at y 0.95, 5.33, 9.71; pads x 0.5-0.8); a dummy's fingers may
# be shorter (wf)
proc cpdac::dac::sink {name {wf 12}} {
    mos sg13_lv_nmos $name $wf 4 2 0.5 0.98 1 0
    # the generator placed it upright at lower left (0.5, 0.8); turn it
    select cell $name
    clockwise 270
    set b [box values]
    if {abs([lindex $b 0] - 0.5) > 0.003 || abs([lindex $b 1] - 0.8) > 0.003} {
        puts "cpdac: sink turned to $b"
    }
    select clear
    # bottom source to the ptap strip
    for {set x 2.0} {$x + 0.6 < $wf + 0.8} {set x [expr {$x + 4.5}]} { rect m1 $x 0.17 [expr {$x + 0.6}] 1.08 }
    # upper source down the sink's far end on Metal1, past the drain's end:
    # Metal2 over the sink stays free for vbn
    rect m1 [expr {$wf + 0.7}] 9.58 [expr {$wf + 1.31}] 9.84
    rect m1 [expr {$wf + 1.05}] 0.17 [expr {$wf + 1.31}] 9.84
}

# --- dac_bit: one unit ---
namespace eval cpdac::dac {
    # the unit's Metal2 tracks (bottom, top); all but y, ga and gb run full width
    variable TRK [dict create vbn {2.99 3.29} outa {11.15 11.65} y {12.15 12.39} \
        outb {12.89 13.39} ga {13.95 14.25} gb {13.95 14.25} enb {15.05 15.35} win {15.6 15.9} sb {16.15 16.45} sa {16.7 17.0} \
        vcas {17.25 17.55}]
}
proc cpdac::dac::ty {n} { variable TRK; return [expr {[::tcl::mathop::+ {*}[dict get $TRK $n]] / 2.0}] }

proc cpdac::dac::draw_dac_bit {} {
    variable WU
    variable HU
    variable TRK
    fresh dac_bit
    # gaps in the ntap metal for lane d
    rails $WU $HU {1.84 2.48}
    sink M1

    # vbn: both sink gate pads onto a track over the sink, away from outa
    foreach y {3.14 7.52} { v1 0.65 $y 0.21 0.5 0.25 0.3 }
    rect m2 0.525 3.0 0.775 7.67

    # full-width tracks: vbn over the sink; outa and outb with y between
    # them, so that it couples to both alike
    foreach n {vbn outa outb} {
        rect m2 0 [lindex [dict get $TRK $n] 0] $WU [lindex [dict get $TRK $n] 1]
    }

    # N row: diffusion tops at 14.5, gate pads above (pad row 14.72)
    set tn 14.5
    set pr 14.72
    # NAND pull-down: enb|win|e1|d|vss
    set xa 0.56
    mos sg13_lv_nmos M12 0.6 0.13 2 $xa [expr {$tn - 0.6}] 1 0
    # NOT enb -> eb2
    set xi1 2.47
    mos sg13_lv_nmos M41 0.4 0.13 1 $xi1 [expr {$tn - 0.4}] 1 0
    # NOT eb2 -> gd
    set xi2 3.84
    mos sg13_lv_nmos M43 0.4 0.13 1 $xi2 [expr {$tn - 0.4}] 1 0
    # dump switch M4: z|gd|y, gate pad below so its drains leave sideways
    set x4 5.62
    mos sg13_lv_nmos M4 0.3 0.13 1 $x4 [expr {$tn - 0.3}] 0 1
    # cascode M6: y|vcas|x, its y strip faces M4's
    set x6 6.73
    mos sg13_lv_nmos M6 1.0 0.5 1 $x6 [expr {$tn - 1.0}] 1 0
    # NOR ga pull-down: vss|sb|ga|enb|vss
    set xna 8.21
    mos sg13_lv_nmos M23 0.4 0.13 2 $xna [expr {$tn - 0.4}] 1 0
    # steer pair M2, M3 mirrored about y: outa|ga|y|gb|outb
    set xp 10.11
    mos sg13_lv_nmos M2 0.3 0.13 2 $xp [expr {$tn - 0.3}] 1 0
    # NOR gb pull-down, mirrored: vss|enb|gb|sa|vss
    set xnb 12.01
    mos sg13_lv_nmos M32 0.4 0.13 2 $xnb [expr {$tn - 0.4}] 1 0

    # P row: diffusion bottoms at 17.9, gates joined to the N row's in poly
    set bp 17.9
    mos sg13_lv_pmos M10 0.6 0.13 2 $xa $bp 0 0
    mos sg13_lv_pmos M40 0.6 0.13 1 $xi1 $bp 0 0
    mos sg13_lv_pmos M42 0.6 0.13 1 $xi2 $bp 0 0
    # dump diode M5 over M4: z|z|vdd, gate pad below
    set x5 $x4
    mos sg13_lv_pmos M5 1.5 0.3 1 $x5 $bp 0 1
    mos sg13_lv_pmos M20 0.6 0.13 2 $xna $bp 0 0
    mos sg13_lv_pmos M31 0.6 0.13 2 $xnb $bp 0 0

    # lanes: metal1 columns between devices
    set l_enb 0.26
    set l_d 2.165
    set l_eb2 3.56
    set l_gd 4.93
    set l_z 5.34
    set l_ga 9.82
    set l_gb 11.72

    # gate columns
    set gwin [gx $xa 0.13 0]
    set gd_ [gx $xa 0.13 1]
    set gi1 [gx $xi1 0.13 0]
    set gi2 [gx $xi2 0.13 0]
    set g4 [gx $x4 0.13 0]
    set g6 [gx $x6 0.5 0]
    set gsb [gx $xna 0.13 0]
    set genba [gx $xna 0.13 1]
    set gga [gx $xp 0.13 0]
    set ggb [gx $xp 0.13 1]
    set genbb [gx $xnb 0.13 0]
    set gsa [gx $xnb 0.13 1]
    set g5 [gx $x5 0.3 0]

    # poly from each N gate pad up into its P gate
    foreach x [list $gwin $gd_ $gi1 $gi2 $gsb $genba $genbb $gsa] {
        rect poly [expr {$x - 0.065}] 14.8 [expr {$x + 0.065}] 17.8
    }

    # vss: N sources down to the sink's upper source strip
    foreach {x yb} [list [sx $xa 0.13 2] 14.1 [sx $xi1 0.13 0] 14.3 [sx $xi2 0.13 0] 14.3 \
                        [sx $xna 0.13 0] 14.3 [sx $xna 0.13 2] 14.3 \
                        [sx $xnb 0.13 0] 14.3 [sx $xnb 0.13 2] 14.3] {
        m1v $x 9.6 $yb 0.26
    }
    # vdd: P sources up to the ntap strip
    foreach x [list [sx $xa 0.13 0] [sx $xa 0.13 2] [sx $xi1 0.13 0] [sx $xi2 0.13 0] \
                   [sx $x5 0.3 1] [sx $xna 0.13 0] [sx $xnb 0.13 2]] {
        m1v $x 18.3 19.9 0.26
    }

    # channel M tracks: enb (local), win, sb, sa, vcas
    set yenb [ty enb]
    lassign [dict get $TRK enb] y1 y2
    rect m2 0.11 $y1 [expr {$genbb + 0.15}] $y2
    foreach n {win sb sa vcas} {
        rect m2 0 [lindex [dict get $TRK $n] 0] $WU [lindex [dict get $TRK $n] 1]
    }
    # gate columns up to their tracks
    foreach {x n} [list $gwin win $gi1 enb $gsb sb $genba enb $genbb enb $gsa sa $g6 vcas] {
        m1v $x [expr {$pr - 0.08}] [expr {[ty $n] + 0.15}]
        v1 $x [ty $n]
    }

    # enb: NAND output (N left strip, P middle strip) on lane enb
    m1v $l_enb 14.07 19.05
    m1h 14.2 $l_enb [sx $xa 0.13 0] 0.26
    v1 $l_enb $yenb
    m1v [sx $xa 0.13 1] 18.4 19.05 0.26
    rect m2 0.11 18.75 [expr {[sx $xa 0.13 1] + 0.15}] 19.05
    v1 $l_enb 18.9
    v1 [sx $xa 0.13 1] 18.9 0.26

    # d: from the top edge down lane d to the NAND's d gate
    m1v $l_d [expr {$pr - 0.08}] $HU
    m1h $pr [expr {$gd_ - 0.13}] [expr {$l_d + 0.11}]

    # eb2: inverter 1 output to inverter 2 gate
    m1v $l_eb2 14.07 18.33
    m1h 14.3 [sx $xi1 0.13 1] $l_eb2 0.26
    m1h 18.2 [sx $xi1 0.13 1] $l_eb2 0.26
    m1h $pr [expr {$l_eb2 - 0.11}] [expr {$gi2 + 0.13}]

    # gd: inverter 2 output under lane z to the dump switch's gate pad
    m1v $l_gd 13.7 18.33
    m1h 14.3 [sx $xi2 0.13 1] $l_gd 0.26
    m1h 18.2 [sx $xi2 0.13 1] $l_gd 0.26
    rect m1 [expr {$l_gd - 0.11}] 13.7 [expr {$g4 + 0.13}] 13.96

    # z: dump switch to the diode's drain and gate
    m1v $l_z 14.22 18.33
    m1h 14.35 $l_z [sx $x4 0.13 0] 0.26
    m1h 18.2 $l_z [sx $x5 0.3 0] 0.26
    m1h [expr {$bp - 0.22}] [expr {$l_z - 0.11}] [expr {$g5 + 0.13}]

    # y: dump switch and cascode face to face, one short track to the pair
    m1h 14.3 [sx $x4 0.13 1] [sx $x6 0.5 0] 0.2
    set yy [ty y]
    foreach x [list [sx $x6 0.5 0] [sx $xp 0.13 1]] {
        m1v $x [expr {$yy - 0.15}] 14.4 0.26
        v1 $x $yy 0.26 0.3 0.3 0.24
    }
    rect m2 [expr {[sx $x6 0.5 0] - 0.15}] [lindex [dict get $TRK y] 0] [expr {[sx $xp 0.13 1] + 0.15}] [lindex [dict get $TRK y] 1]

    # x: cascode source straight down to the sink's drain, Metal2 over the sink
    set xx [sx $x6 0.5 1]
    m1v $xx 10.05 13.8 0.26
    v1 $xx 10.2 0.26 0.3 0.3 0.3
    rect m2 [expr {$xx - 0.15}] 5.18 [expr {$xx + 0.15}] 10.35
    v1 $xx 5.33 0.3 0.26 0.3 0.3

    # ga and gb: NOR outputs to the steer pair's gates, mirrored, on one
    # level just under the N row
    foreach {lane sn gate ygg} [list $l_ga [sx $xna 0.13 1] $gga [ty ga] $l_gb [sx $xnb 0.13 1] $ggb [ty gb]] {
        m1v $lane [expr {$ygg - 0.15}] 18.33
        m1v $sn [expr {$ygg - 0.15}] 14.3 0.26
        v1 $lane $ygg
        v1 $sn $ygg 0.26
        rect m2 [expr {min($lane, $sn) - 0.15}] [expr {$ygg - 0.15}] [expr {max($lane, $sn) + 0.15}] [expr {$ygg + 0.15}]
        m1h $pr [expr {min($lane, $gate) - 0.13}] [expr {max($lane, $gate) + 0.13}]
    }
    m1h 18.2 [sx $xna 0.13 2] $l_ga 0.26
    m1h 18.2 $l_gb [sx $xnb 0.13 0] 0.26

    # outa and outb: pair's outer strips down to their tracks
    m1v [sx $xp 0.13 0] [expr {[ty outa] - 0.15}] 14.4 0.26
    v1 [sx $xp 0.13 0] [ty outa] 0.26
    m1v [sx $xp 0.13 2] [expr {[ty outb] - 0.15}] 14.4 0.26
    v1 [sx $xp 0.13 2] [ty outb] 0.26

    # ports
    pin vss m2 0 0 0.6 0.6
    pin vdd m2 0 [expr {$HU - 0.6}] 0.6 $HU
    foreach n {vbn outa outb win sb sa vcas} {
        lassign [dict get $TRK $n] y1 y2
        pin $n m2 0 $y1 0.4 $y2
    }
    pin d m1 [expr {$l_d - 0.11}] [expr {$HU - 0.3}] [expr {$l_d + 0.11}] $HU
    select clear
}

# the unit's Metal1 and Metal2 ports in its own um (it has no Metal3 pads:
# dac_array wires it by abutment and carries the pads)
proc cpdac::dac::pins_dac_bit {} {
    variable WU
    variable HU
    variable TRK
    set p [dict create vss [list 0 0 $WU 0.6] vdd [list 0 [expr {$HU - 0.6}] $WU $HU] \
        d [list 2.055 [expr {$HU - 0.3}] 2.275 $HU]]
    foreach n {vbn outa outb win sb sa vcas} {
        lassign [dict get $TRK $n] y1 y2
        dict set p $n [list 0 $y1 $WU $y2]
    }
    dict map {n r} $p { lmap v $r { g $v } }
}

# --- dummies: a sink shorted to vss on a unit's rails ---
namespace eval cpdac::dac {
    # row ends: 3 um fingers give the end unit's sink its neighbour
    variable WE 4.4
    # dummy rows: the sink and its vss rail alone
    variable HD 10.3
}
proc cpdac::dac::draw_dummy {name w h wf} {
    variable HU
    fresh $name
    rails $w $h {} [expr {$h == $HU}]
    sink MD $wf
    # gate pads to a vss strap on the left, drain to the one on the right
    rect m1 0.1 0.17 0.35 7.67
    foreach y {3.14 7.52} { rect m1 0.1 [expr {$y - 0.15}] 0.755 [expr {$y + 0.15}] }
    rect m1 [expr {$wf + 0.7}] 5.2 [expr {$wf + 1.31}] 5.46
    select clear
}
# the spare site, row ends, dummy rows and corners
proc cpdac::dac::draw_dac_dummy {} {
    variable WU
    variable HU
    variable WE
    variable HD
    draw_dummy dac_dummy $WU $HU 12
    draw_dummy dac_dummy_end $WE $HU 3
    draw_dummy dac_dummy_row $WU $HD 12
    draw_dummy dac_dummy_corner $WE $HD 3
}

# --- dac_array: 63 units in common centroid inside a ring of dummies ---
namespace eval cpdac::dac {
    # 8 x 8 active sites, one dummy ring around them
    variable NA 8
    # code band above each active row: c5 .. c0 on Metal2
    variable HCB 3.65
    # left trunks (Metal1) from the outside in, their centres in um
    variable TRUNK [dict create vbn 5.9 vcas 6.9 win 7.9 sa 8.9 sb 9.9 \
        c5 10.9 c4 11.9 c3 12.9 c2 13.9 c1 14.9 c0 15.9]
    # block (dummies included) from BX0; first dummy row at BY0
    variable BX0 18.4
    variable BY0 1.8
}

# bit of active site (r, c): each bit's sites are symmetric about the centre
# (bit 0 and the one spare site share the centre pair)
proc cpdac::dac::site_bit {r c} {
    if {($r + $c) % 2} { return 5 }
    if {$r in {1 2 5 6}} { return 4 }
    if {$c in {1 2 5 6}} { return 3 }
    switch "$r$c" {
        00 - 77 - 37 - 40 { return 2 }
        04 - 73 { return 1 }
        33 { return 0 }
        44 { return D }
    }
    error "cpdac: no bit for site $r $c"
}

proc cpdac::dac::array_geom {} {
    variable WU
    variable HU
    variable WE
    variable HD
    variable NA
    variable HCB
    variable BX0
    variable BY0
    set bx1 [expr {$BX0 + 2 * $WE + $NA * $WU}]
    set yr0 [expr {$BY0 + $HD}]
    set ytop [expr {$yr0 + $NA * ($HU + $HCB)}]
    set h [expr {$ytop + $HD + 3.0}]
    set w [expr {$bx1 + 4.4}]
    return [list $bx1 $yr0 $ytop $w $h]
}

proc cpdac::dac::draw_dac_array {} {
    variable TRK
    variable WU
    variable HU
    variable NA
    variable HCB
    variable TRUNK
    variable BX0
    variable BY0
    variable WE
    variable HD
    # the unit and the dummies, drawn anew
    draw_dac_bit
    draw_dac_dummy
    lassign [array_geom] bx1 yr0 ytop w h
    fresh dac_array

    # dummy rows below and above, dummy sites at both row ends
    for {set c -1} {$c <= $NA} {incr c} {
        set x [expr {$BX0 + ($c < 0 ? 0 : $WE + $c * $WU)}]
        set cell [expr {($c < 0 || $c == $NA) ? "dac_dummy_corner" : "dac_dummy_row"}]
        foreach y [list $BY0 $ytop] tag {b t} {
            box values [g $x]um [g $y]um [g $x]um [g $y]um
            getcell $cell
            identify dm_${tag}_[expr {$c + 1}]
        }
    }
    # active rows: each unit's lane d up to its bit's code track
    set lane_d 2.165
    for {set r 0} {$r < $NA} {incr r} {
        set y [expr {$yr0 + $r * ($HU + $HCB)}]
        for {set c -1} {$c <= $NA} {incr c} {
            set x [expr {$BX0 + ($c < 0 ? 0 : $WE + $c * $WU)}]
            box values [g $x]um [g $y]um [g $x]um [g $y]um
            if {$c < 0 || $c == $NA} {
                getcell dac_dummy_end
                identify dm_${r}_[expr {$c + 1}]
                continue
            }
            set bit [site_bit $r $c]
            if {$bit eq "D"} {
                getcell dac_dummy
                identify dm_${r}_[expr {$c + 1}]
                continue
            }
            getcell dac_bit
            identify u${bit}_${r}_$c
            set yc [expr {$y + $HU + 0.45 + (5 - $bit) * 0.55}]
            m1v [expr {$x + $lane_d}] [expr {$y + $HU - 0.2}] [expr {$yc + 0.15}]
            v1 [expr {$x + $lane_d}] $yc
        }
    }

    # array rails and the ptap guard ring around the block
    rect m2 0 0 $w 1.0
    rect m2 0 [expr {$h - 1.0}] $w $h
    set gl [expr {$BX0 - 1.6}]
    set gr [expr {$bx1 + 1.0}]
    set gt [expr {$ytop + $HD + 1.0}]
    foreach {x1 y1 x2 y2} [list $gl 0.2 [expr {$gr + 0.6}] 0.8 $gl $gt [expr {$gr + 0.6}] [expr {$gt + 0.6}] \
                              $gl 0.2 [expr {$gl + 0.6}] [expr {$gt + 0.6}] $gr 0.2 [expr {$gr + 0.6}] [expr {$gt + 0.6}]] {
        rect psd $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
        rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
    for {set x [expr {$gl + 1.0}]} {$x < $gr} {set x [expr {$x + 3.0}]} { v1 $x 0.5 0.4 0.4 }

    # trunks: vss and vdd wide Metal1, signals Metal1, outb and outa wide Metal2
    set xs 3.3
    set xd 4.8
    set ylo [expr {$yr0 - 1.0 - 0.6}]
    rect m1 [expr {$xs - 0.5}] 0 [expr {$xs + 0.5}] [expr {$ytop + 0.6}]
    rect m1 [expr {$xd - 0.5}] [expr {$yr0 + $HU - 0.6}] [expr {$xd + 0.5}] $h
    v1 $xs 0.5 0.9 0.6 0.9 0.6
    v1 $xd [expr {$h - 0.5}] 0.9 0.6 0.9 0.6
    set yisl [expr {$gt - 0.3}]
    dict for {n x} $TRUNK {
        rect m1 [expr {$x - 0.2}] [expr {$yr0 + 2.8}] [expr {$x + 0.2}] [expr {$yisl + 0.2}]
    }

    # supply rails of every row (dummy rows too) out to the trunks
    set rows [list $BY0 D $ytop D]
    for {set r 0} {$r < $NA} {incr r} { lappend rows [expr {$yr0 + $r * ($HU + $HCB)}] A }
    foreach {y kind} $rows {
        rect m2 [expr {$xs - 0.5}] $y $BX0 [expr {$y + 0.6}]
        v1 $xs [expr {$y + 0.3}] 0.9 0.4 0.9 0.6
        v1 [expr {$gl + 0.3}] [expr {$y + 0.3}] 0.4 0.4 0.4 0.6
        if {$kind ne "A"} { continue }
        rect m2 [expr {$xd - 0.5}] [expr {$y + $HU - 0.6}] $BX0 [expr {$y + $HU}]
        v1 $xd [expr {$y + $HU - 0.3}] 0.9 0.4 0.9 0.6
        # signal tracks of the row and its code band out to their trunks
        set tracks [dict create]
        foreach n {vbn win sb sa vcas} { dict set tracks $n [dict get $TRK $n] }
        foreach b {5 4 3 2 1 0} {
            set yc [expr {$HU + 0.45 + (5 - $b) * 0.55}]
            dict set tracks c$b [list [expr {$yc - 0.15}] [expr {$yc + 0.15}]]
        }
        dict for {n t} $tracks {
            lassign $t t1 t2
            set x [dict get $TRUNK $n]
            rect m2 [expr {$x - 0.2}] [expr {$y + $t1}] $bx1 [expr {$y + $t2}]
            v1 $x [expr {$y + ($t1 + $t2) / 2.0}] 0.4 0.3 0.4 0.3
        }
        # outb collected to the left, outa to the right: mirrored
        lassign [dict get $TRK outb] b1 b2
        lassign [dict get $TRK outa] a1 a2
        rect m2 0.3 [expr {$y + $b1}] $bx1 [expr {$y + $b2}]
        rect m2 $BX0 [expr {$y + $a1}] [expr {$w - 0.3}] [expr {$y + $a2}]
    }
    set ylast [expr {$yr0 + ($NA - 1) * ($HU + $HCB)}]
    rect m2 0.3 [expr {$yr0 + $b1}] 2.3 [expr {$ylast + $b2}]
    rect m2 [expr {$w - 2.3}] [expr {$yr0 + $a1}] [expr {$w - 0.3}] [expr {$ylast + $a2}]

    # Metal3 pads at the edges
    dict for {n p} [pins_dac_array] {
        lassign $p x1 y1 x2 y2
        rect m3 $x1 $y1 $x2 $y2
        set xc [expr {($x1 + $x2) / 2.0}]
        switch $n {
            vss { v2 $xc 0.5 }
            vdd { v2 $xc [expr {$h - 0.5}] }
            outb - outa {
                set yc [expr {($y1 + $y2) / 2.0}]
                foreach dx {-0.5 0.5} { v2 [expr {$xc + $dx}] $yc }
            }
            default {
                rect m2 [expr {$xc - 0.25}] [expr {$yisl - 0.2}] [expr {$xc + 0.25}] [expr {$yisl + 0.8}]
                v1 $xc $yisl 0.4 0.3 0.5 0.3
                v2 $xc [expr {$yisl + 0.55}]
            }
        }
        pin $n m3 $x1 $y1 $x2 $y2
    }
    select clear
}

# the array's Metal3 pads in its own um
proc cpdac::dac::pins_dac_array {} {
    variable TRUNK
    variable HU
    variable HD
    variable HCB
    lassign [array_geom] bx1 yr0 ytop w h
    set yisl [expr {$ytop + $HD + 0.7}]
    # outa and outb pads halfway up their trunks
    set ym [expr {$yr0 + 3.5 * ($HU + $HCB)}]
    set yb [expr {$ym + [ty outb]}]
    set ya [expr {$ym + [ty outa]}]
    set p [dict create vss [list 30.0 0 31.0 1.0] vdd [list 30.0 [expr {$h - 1.0}] 31.0 $h] \
        outb [list 0 [expr {$yb - 0.5}] 2.3 [expr {$yb + 0.5}]] \
        outa [list [expr {$w - 2.3}] [expr {$ya - 0.5}] $w [expr {$ya + 0.5}]]]
    dict for {n x} $TRUNK {
        dict set p $n [list [expr {$x - 0.35}] [expr {$yisl + 0.3}] [expr {$x + 0.35}] $h]
    }
    # on the 5 nm grid
    dict map {n r} $p { lmap v $r { g $v } }
}

# --- the part's interface ---
proc cpdac::draw_dac_bit {} { dac::draw_dac_bit }
proc cpdac::pins_dac_bit {} { dac::pins_dac_bit }
proc cpdac::draw_dac_array {} { dac::draw_dac_array }
proc cpdac::pins_dac_array {} { dac::pins_dac_array }
