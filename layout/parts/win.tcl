# DAC window (dacwin) layout

namespace eval cpdac {}
namespace eval cpdac::win {
    # cell size (um): the stdcell row sets the width, the analog row and the cap the height
    variable W 18.2
    variable H 11.3
    # analog row centre line
    variable Yc 7.9
    # device centres: mirror M1 / M2 (one row of fingers), M3 (starved switch), M4 (reset)
    variable X12 6.6
    variable X3 13.1
    variable X4 16.1
    # n1 column between M3 and M4; the cap's top-plate stack lands on it
    variable XN1 14.45
    # timing cap centre
    variable CX 9.75
    variable CY 6.0
}

# Paint one rectangle (um)
proc cpdac::win::R {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Via1 at (x, y), Metal1 and Metal2 patches around it
proc cpdac::win::V1 {x y {m1 1}} {
    if {$m1} { R metal1 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}] }
    R metal2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# Via2 at (x, y), Metal2 and Metal3 patches
proc cpdac::win::V2 {x y} {
    R metal2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R metal3 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# Via stack Metal2 to Metal5 at (x, y): 0.4 um patches meet the minimum area
proc cpdac::win::stack25 {x y} {
    foreach m {metal2 metal3 metal4 metal5} {
        R $m [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    }
    foreach v {via2 via3 via4} {
        R $v [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    }
}

# Vertical and horizontal wires, 0.2 um wide, centred on the given line
proc cpdac::win::wv {layer x y1 y2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    R $layer [expr {$x-$h}] [expr {min($y1,$y2)-$h}] [expr {$x+$h}] [expr {max($y1,$y2)+$h}]
}
proc cpdac::win::wh {layer y x1 x2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    R $layer [expr {min($x1,$x2)-$h}] [expr {$y-$h}] [expr {max($x1,$x2)+$h}] [expr {$y+$h}]
}

# One kit device cell from its generator (named by its parameters' hash, as the kit does)
proc cpdac::win::device {type params} {
    set p [dict merge [sg13g2::${type}_defaults] $params]
    set p [sg13g2::${type}_check $p]
    set name ${type}_[magic::get_gencell_hash $p]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        set cur [cellname list self]
        cellname create $name
        pushstack $name
        sg13g2::${type}_draw $p
        property library sg13g2
        property gencell $type
        property parameters $p
        popstack
    }
    return $name
}

# Place a cell with its own point (cx, cy) at (x, y) of the edit cell
proc cpdac::win::place {cell inst x y {orient ""} {cx 0} {cy 0}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child $cx $cy parent $x $y
    } else {
        getcell $cell $orient child $cx $cy parent $x $y
    }
    identify $inst
}

# Kit standard cells, read once from the kit's GDS
proc cpdac::win::stdcells {} {
    if {[lsearch -exact [cellname list allcells] sg13g2_inv_1] < 0} {
        gds readonly true
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    }
}

# Metal3 pads of the ports (um, the leaf's own frame)
proc cpdac::pins_dacwin {} {
    set W $cpdac::win::W
    set H $cpdac::win::H
    return [dict create \
        vdd [list [expr {$W-0.8}] [expr {$H-0.8}] $W $H] \
        vss [list 0 0 0.8 0.8] \
        ref [list 0 [expr {$H-1.6}] 0.8 $H] \
        ib  [list 3.56 [expr {$H-1.8}] 4.36 $H] \
        win [list [expr {$W-0.8}] 2.5 $W 3.3]]
}

proc cpdac::draw_dacwin {} { cpdac::win::draw }

proc cpdac::win::draw {} {
    variable W; variable H; variable Yc; variable X12; variable X3; variable X4; variable XN1
    variable CX; variable CY
    set oldunits [units]
    units microns
    stdcells

    # devices from the kit generators: gate contacts top and bottom, ptap / ntap ring
    # M1 / M2 mirror: ten fingers w 1 l 0.5 in one row, dummy A B B A A B B A dummy as
    # D A A B B B B A A D (four fingers each = m 2 x w 2), common centroid, dummies at the ends
    set nmir [device sg13_lv_nmos {w 1 l 0.5 nf 10 m 1 guard 1 botc 1 viasrc 0 viadrn 0 viagate 0}]
    # M3: w 1 l 0.13, the starved pull-down switch
    set nsw  [device sg13_lv_nmos {w 1 l 0.13 nf 1 m 1 guard 1 botc 1 viasrc 0 viadrn 0 viagate 0}]
    # M4: w 2 l 0.13, reset of n1
    set prst [device sg13_lv_pmos {w 2 l 0.13 nf 1 m 1 guard 1 botc 1 viasrc 0 viadrn 0 viagate 0}]
    # C1: 7.1 x 7.1 um cmim, the timing cap
    set cap  [device cap_cmim {w 7.1 l 7.1}]

    load dacwin
    box values 0 0 0 0

    # --- stdcell row: x1 x2 x3 x4 x5 abutted, origin y 0.4 (its VSS rail on the vss rail) ---
    set y0 0.4
    place sg13g2_inv_1  x1 1.5  $y0
    place sg13g2_inv_1  x2 2.94 $y0
    place sg13g2_nor2_1 x3 4.38 $y0
    place sg13g2_inv_2  x4 6.30 $y0
    # x5 flipped: its input faces x4
    place sg13g2_inv_16 x5 8.22 $y0 h 9.12 0

    # --- analog row: mirror, switch (flipped: drain faces M4), reset ---
    place $nmir M12 $X12 $Yc
    place $nsw  M3 $X3 $Yc h
    place $prst M4 $X4 $Yc
    # cap: plate over the gap and the mirror (Metal5 / TopMetal1 only)
    place $cap  C1 $CX $CY

    # --- rails: vss Metal2 at the bottom, vdd at the top ---
    R metal2 0 0 $W 0.8
    R metal2 0 [expr {$H-0.5}] $W $H
    # row VSS rail onto the vss rail
    for {set x 1.8} {$x < 17.2} {set x [expr {$x + 0.8}]} {
        R via1 [expr {$x-0.1}] 0.3 [expr {$x+0.1}] 0.5
    }
    # row VDD rail to the vdd rail: a strap beside M4's ring (it takes the ring too)
    V1 16.9 4.18 0
    wv metal2 16.9 4.18 [expr {$H-0.25}]

    # --- mirror: contact k at X12 + 0.88 (k - 5), finger k between contacts k and k+1 ---
    foreach k {0 1 2 3 4 5 6 7 8 9 10} { set xc($k) [expr {$X12 + 0.88 * ($k - 5)}] }
    # gate bars over fingers 1..8 (ib), top and bottom; drains of M1 (contacts 2, 8) up into it
    R metal1 [expr {$xc(1)+0.21}] [expr {$Yc+0.61}] [expr {$xc(9)-0.21}] [expr {$Yc+0.82}]
    R metal1 [expr {$xc(1)+0.21}] [expr {$Yc-0.82}] [expr {$xc(9)-0.21}] [expr {$Yc-0.61}]
    foreach k {2 8} { R metal1 [expr {$xc($k)-0.13}] [expr {$Yc+0.4}] [expr {$xc($k)+0.13}] [expr {$Yc+0.7}] }
    # dummy gates (fingers 0, 9) to the ptap ring, top and bottom
    foreach k {0 9} {
        set xf [expr {$xc($k) + 0.44}]
        R metal1 [expr {$xf-0.23}] [expr {$Yc+0.7}] [expr {$xf+0.23}] [expr {$Yc+1.05}]
        R metal1 [expr {$xf-0.23}] [expr {$Yc-1.05}] [expr {$xf+0.23}] [expr {$Yc-0.7}]
    }
    # sources and dummy drains (vss) up over the gate bar onto the ring's top band
    foreach k {0 1 3 5 7 9 10} {
        V1 $xc($k) [expr {$Yc+0.1}] 0
        wv metal2 $xc($k) [expr {$Yc+0.1}] [expr {$Yc+1.21}]
        R metal1 [expr {$xc($k)-0.15}] [expr {$Yc+1.01}] [expr {$xc($k)+0.15}] [expr {$Yc+1.31}]
        R via1 [expr {$xc($k)-0.1}] [expr {$Yc+1.06}] [expr {$xc($k)+0.1}] [expr {$Yc+1.26}]
    }
    # M1 / M3 rings joined at their bottom bands
    R metal1 [expr {$X12+4.8}] [expr {$Yc-1.17}] [expr {$X3-0.7}] [expr {$Yc-1.01}]
    # ring to the vss rail: left strap
    R metal1 1.0 [expr {$Yc-0.3}] [expr {$X12-4.83}] [expr {$Yc+0.0}]
    V1 1.15 [expr {$Yc-0.15}]
    wv metal2 1.15 0.4 [expr {$Yc-0.15}]

    # --- ib: gate bar (via over contact 2) straight up to its pad ---
    set xib $xc(2)
    R via1 [expr {$xib-0.1}] [expr {$Yc+0.615}] [expr {$xib+0.1}] [expr {$Yc+0.815}]
    R metal2 [expr {$xib-0.15}] [expr {$Yc+0.61}] [expr {$xib+0.15}] [expr {$Yc+0.82}]
    wv metal2 $xib [expr {$Yc+0.715}] [expr {$H-1.5}]
    V2 $xib [expr {$H-1.5}]

    # --- s1: M2's drains (contacts 4, 6) down to a bar under the ring, up to M3's source ---
    set ys1 [expr {$Yc-1.7}]
    foreach k {4 6} {
        V1 $xc($k) [expr {$Yc-0.15}] 0
        wv metal2 $xc($k) $ys1 [expr {$Yc-0.15}]
    }
    wh metal2 $ys1 $xc(4) [expr {$X3-0.255}]
    wv metal2 [expr {$X3-0.255}] $ys1 [expr {$Yc-0.2}]
    V1 [expr {$X3-0.255}] [expr {$Yc-0.2}] 0

    # --- M3, M4 gates: Metal1 pads (minimum area) top and bottom, via on the top one ---
    foreach {X dy} [list $X3 0.72 $X4 1.22] {
        R metal1 [expr {$X-0.22}] [expr {$Yc-$dy-0.11}] [expr {$X+0.22}] [expr {$Yc-$dy+0.11}]
        R metal1 [expr {$X-0.22}] [expr {$Yc+$dy-0.11}] [expr {$X+0.22}] [expr {$Yc+$dy+0.11}]
        R via1 [expr {$X-0.1}] [expr {$Yc+$dy-0.1}] [expr {$X+0.1}] [expr {$Yc+$dy+0.1}]
        R metal2 [expr {$X-0.15}] [expr {$Yc+$dy-0.1}] [expr {$X+0.15}] [expr {$Yc+$dy+0.1}]
    }

    # --- n1: M3 drain, M4 drain, cap top, x1.A ---
    set yn1 [expr {$Yc-0.2}]
    V1 [expr {$X3+0.255}] $yn1 0
    V1 [expr {$X4-0.255}] $yn1 0
    wh metal2 $yn1 [expr {$X3+0.255}] [expr {$X4-0.255}]
    set xn1 $XN1
    # gap track T_n1 (Metal1) to x1.A
    set tn1 5.25
    wv metal2 $xn1 $tn1 $yn1
    V1 $xn1 $tn1
    wh metal1 $tn1 1.97 $xn1
    V1 1.97 $tn1
    wv metal2 1.97 2.085 $tn1
    V1 1.9675 2.085 0

    # --- n2: x1.Y to x3.B over gap track T_n2 ---
    set tn2 4.75
    V1 2.47 3.2 0
    wv metal2 2.47 3.2 $tn2
    V1 2.47 $tn2
    wh metal1 $tn2 2.47 5.82
    V1 5.82 $tn2
    wv metal2 5.82 2.085 $tn2
    V1 5.82 2.085 0

    # --- ref: pad, column down the left edge, gap track T_ref to x2.A; line to M3, M4 gates ---
    set tref 5.75
    set yref [expr {$H-0.9}]
    V2 0.4 $yref
    V1 0.4 $yref
    wh metal1 $yref 0.4 $X4 0.24
    wv metal2 0.4 $tref $yref
    V1 0.4 $tref
    wh metal1 $tref 0.4 3.4075
    V1 3.4075 $tref
    wv metal2 3.4075 2.085 $tref
    V1 3.4075 2.085 0
    foreach {X dy} [list $X3 0.72 $X4 1.22] {
        V1 $X $yref
        wv metal2 $X [expr {$Yc+$dy}] $yref
    }

    # --- refb: x2.Y to x3.A ---
    V1 3.91 1.4 0
    wh metal2 1.4 3.91 4.895
    wv metal2 4.895 1.4 2.085
    V1 4.895 2.085 0

    # --- w0: x3.Y to x4.A ---
    V1 5.40 1.30 0
    wh metal2 1.30 5.40 6.745
    wv metal2 6.745 1.30 2.085
    V1 6.745 2.085 0

    # --- w1: x4.Y to x5.A ---
    V1 7.5 2.085 0
    wh metal2 2.085 7.5 8.9
    V1 8.9 2.085 0

    # --- win: x5.Y to the pad ---
    V1 16.375 2.9 0
    wh metal2 2.9 16.375 [expr {$W-0.4}]
    V2 [expr {$W-0.4}] 2.9

    # --- M4: source to its ntap ring, ring to the vdd strap ---
    R metal1 [expr {$X4+0.385}] [expr {$Yc-0.13}] [expr {$X4+0.7}] [expr {$Yc+0.13}]
    R metal1 [expr {$X4+0.66}] [expr {$Yc-0.15}] [expr {$X4+0.96}] [expr {$Yc+0.15}]
    V1 [expr {$X4+0.81}] $Yc 0

    # --- cap: top plate (n1) by a TopMetal1 tab, TopVia1 and a stack onto the n1 column ---
    R metal6 [expr {$CX+3.0}] [expr {$CY-0.9}] [expr {$CX+6.3}] [expr {$CY+0.9}]
    R metal5 [expr {$CX+4.45}] [expr {$CY-0.9}] [expr {$CX+6.3}] [expr {$CY+0.9}]
    R via5 [expr {$CX+5.2}] [expr {$CY-0.31}] [expr {$CX+5.82}] [expr {$CY+0.31}]
    stack25 $xn1 $CY
    # bottom plate (vss) by a Metal5 tab down to the vss rail
    R metal5 [expr {$CX-0.5}] 0.2 [expr {$CX+0.5}] [expr {$CY-4.1}]
    stack25 $CX 0.45

    # --- pads: Metal3, labelled, with vias to their nets ---
    V2 0.4 0.4
    V2 [expr {$W-0.4}] [expr {$H-0.25}]
    dict for {port r} [cpdac::pins_dacwin] {
        R metal3 {*}$r
        box values {*}$r
        label $port c metal3
        port make
    }
    box values 0 0 0 0
    units {*}$oldunits
}
