# dac_trim: the trim mirror of the pump's DAC

namespace eval cpdac {
    variable TRIM
    array set TRIM {}
}

# snap to the 5 nm grid
proc cpdac::trim_g {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

# paint one rectangle (um)
proc cpdac::trim_r {layer x1 y1 x2 y2} {
    set xa [expr {round(min($x1,$x2) * 200.0)}]
    set xb [expr {round(max($x1,$x2) * 200.0)}]
    set ya [expr {round(min($y1,$y2) * 200.0)}]
    set yb [expr {round(max($y1,$y2) * 200.0)}]
    units internal
    box values $xa $ya $xb $yb
    paint $layer
    units microns
}

# Via1 with 0.3 um pads on both metals
proc cpdac::trim_v1 {x y} {
    cpdac::trim_r via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    cpdac::trim_r m1 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    cpdac::trim_r m2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}

# Via2 with 0.3 um pads on both metals
proc cpdac::trim_v2 {x y} {
    cpdac::trim_r via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    cpdac::trim_r m2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    cpdac::trim_r m3 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}

# vertical M2 wire 0.3 wide
proc cpdac::trim_m2v {x y1 y2} {
    cpdac::trim_r m2 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2
}

# horizontal M1 wire 0.3 wide
proc cpdac::trim_m1h {y x1 x2} {
    cpdac::trim_r m1 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
}

# horizontal M2 wire 0.3 wide
proc cpdac::trim_m2h {y x1 x2} {
    cpdac::trim_r m2 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
}

# kit generator: one cell a size, placed with its origin at (x, y)
proc cpdac::trim_dev {type x y params} {
    variable TRIMDEV
    variable TRIMCUR
    set key "$type $params"
    if {![info exists TRIMDEV($key)]} {
        set name trim_dev[array size TRIMDEV]
        cellname create $name
        load $name
        set p [dict merge [sg13g2::${type}_defaults] $params]
        set p [sg13g2::${type}_check $p]
        units internal
        box values 0 0 0 0
        sg13g2::${type}_draw $p
        units microns
        load $TRIMCUR
        set TRIMDEV($key) $name
    }
    units internal
    set xi [expr {round($x * 200.0)}]
    set yi [expr {round($y * 200.0)}]
    box values $xi $yi $xi $yi
    getcell $TRIMDEV($key) child 0 0
    units microns
}

# tap bands: ptap (p) or ntap (n) boxes, each with its contacts and M1
# (0.36 diffusion: contact 0.16 and 0.1 surround)
proc cpdac::trim_taps {kind boxes} {
    if {$kind eq "p"} {set d psd; set c psc} else {set d nsd; set c nsc}
    foreach {layer i} [list $d 0.0 $c 0.1 m1 0.05] {
        foreach b $boxes {
            lassign $b x1 y1 x2 y2
            cpdac::trim_r $layer [expr {$x1+$i}] [expr {$y1+$i}] [expr {$x2-$i}] [expr {$y2-$i}]
        }
    }
}

# tap ring: ptap (p) or ntap (n), outer box
proc cpdac::trim_ring {kind x1 y1 x2 y2} {
    set dw 0.36
    cpdac::trim_taps $kind [list [list $x1 $y1 $x2 [expr {$y1+$dw}]] \
            [list $x1 [expr {$y2-$dw}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1+$dw}] $y2] \
            [list [expr {$x2-$dw}] $y1 $x2 $y2]]
}

# common-centroid map of the copies: 13 x 13, t0 at the centre
proc cpdac::trim_ccmap {} {
    # pairs each weight holds (half its units); t0's one unit sits at the centre
    set groups {b0 21 d6 32 d5 16 d4 8 d3 4 d2 2 d1 1}
    set total 84
    set cw [dict create]
    foreach {g w} $groups {dict set cw $g 0}
    set map [dict create]
    # smooth weighted round robin along one half's raster spreads each
    # weight evenly; the 180-degree image fills the other half
    for {set i 0} {$i < $total} {incr i} {
        set best ""
        foreach {g w} $groups {
            dict set cw $g [expr {[dict get $cw $g] + $w}]
            if {$best eq "" || [dict get $cw $g] > [dict get $cw $best]} {set best $g}
        }
        dict set cw $best [expr {[dict get $cw $best] - $total}]
        dict set map $i $best
        dict set map [expr {168 - $i}] $best
    }
    dict set map 84 d0
    return $map
}

# net of each unit: {drain gate}, dummies {vss vss}
proc cpdac::trim_cell {r c} {
    if {$c == 0 || $c == 14} {return {vss vss}}
    set cc [expr {$c - 1}]
    # input diode (133) in six rows below and six above the copies, so its
    # centroid is the copies'; the 23 spare cells there are dummies, in
    # the outermost rows, which so act as dummy rows
    if {$r == 0} {
        if {$cc == 6} {return {iin iin}} else {return {vss vss}}
    }
    if {$r == 24} {
        if {$cc == 5 || $cc == 7} {return {iin iin}} else {return {vss vss}}
    }
    if {$r < 6 || $r > 18} {return {iin iin}}
    variable TRIMMAP
    set g [dict get $TRIMMAP [expr {($r - 6) * 13 + $cc}]]
    return [list $g gf]
}

# the unit array: 25 rows of 15 units (0.5u/8u), its trunks and ring
proc cpdac::trim_array {bx0 by0} {
    variable TRIM
    variable TRIMMAP
    set TRIMMAP [cpdac::trim_ccmap]
    set nr 25
    set nc 15
    # 13 copy columns and a dummy column at each end
    # unit pitch: diffusion 8.68 plus 0.22 spacing
    set px 8.9
    # M2 trunks, one a net: gf and iin toward the resistor on the left,
    # b0 and d[6:0] toward the switches on the right (0.55 pitch, M2.b)
    set lnets {gf iin}
    set rnets {b0 d0 d1 d2 d3 d4 d5 d6}
    set xl 0
    foreach n $lnets {
        set TRIM(trunk,$n) [expr {$bx0 + 1.15 + 0.55 * $xl}]
        incr xl
    }
    set xc0 [expr {$bx0 + 1.15 + 0.55 * ($xl - 1) + 0.15 + 0.6 + 4.34}]
    set xcl [expr {$xc0 + ($nc - 1) * $px}]
    set xr 0
    foreach n $rnets {
        set TRIM(trunk,$n) [expr {$xcl + 4.34 + 0.75 + 0.55 * $xr}]
        incr xr
    }
    set bx1 [expr {$TRIM(trunk,d6) + 0.15 + 0.6 + 0.36}]
    # rows: even rows gate down (A), odd rows gate up (B, A turned 180
    # degrees), so a row pair shares one S/D channel and the array is
    # point-symmetric like its map
    set cells [dict create]
    for {set r 0} {$r < $nr} {incr r} {
        for {set c 0} {$c < $nc} {incr c} {
            dict set cells $r,$c [cpdac::trim_cell $r $c]
        }
    }
    # nets each row needs
    set y [expr {$by0 + 0.36 + 0.6}]
    set taps {}
    for {set r 0} {$r < $nr} {incr r} {
        set gn {}
        set dn {}
        for {set c 0} {$c < $nc} {incr c} {
            lassign [dict get $cells $r,$c] d g
            if {$d ne "vss"} {lappend dn $d}
            lappend gn $g
        }
        set rown($r,d) [lsort -unique $dn]
        set rown($r,g) [lsort -unique $gn]
    }
    # bottom gate channel, row 0
    set tracks {}
    set k 0
    foreach n $rown(0,g) {
        lappend tracks [list $n [expr {$y + 0.15 + 0.5 * $k}]]
        incr k
    }
    set ya [expr {$y + 0.5 * $k - 0.2 + 0.2 + 0.75}]
    set ry(0) $ya
    for {set r 0} {$r < $nr} {incr r} {
        set yo $ry($r)
        if {$r % 2 == 0} {
            # S/D channel above an A row
            set dn $rown($r,d)
            if {$r + 1 < $nr} {set dn [lsort -unique [concat $dn $rown([expr {$r+1}],d)]]}
            # ptap strips under rows 8 and 16's vss tracks: no unit more
            # than 20 um from a tap (LU.b)
            if {$r == 8 || $r == 16} {set o 0.4; lappend taps [expr {$yo + 0.9}]} else {set o 0.0}
            lappend tracks [list vss [expr {$yo + 0.7 + $o / 2.0}]]
            set TRIM(vssA,$r) [expr {$yo + 0.7 + $o / 2.0}]
            set yo [expr {$yo + $o}]
            set k 0
            foreach n $dn {
                set TRIM(trk,$r,$n) [expr {$yo + 1.2 + 0.5 * $k}]
                lappend tracks [list $n $TRIM(trk,$r,$n)]
                incr k
            }
            if {$r + 1 < $nr} {
                set TRIM(vssB,[expr {$r+1}]) [expr {$yo + 1.2 + 0.5 * $k}]
                lappend tracks [list vss $TRIM(vssB,[expr {$r+1}])]
                set ry([expr {$r+1}]) [expr {$yo + 1.9 + 0.5 * $k}]
                # the B row shares the drain tracks
                foreach n $dn {set TRIM(trk,[expr {$r+1}],$n) $TRIM(trk,$r,$n)}
            } else {
                set ytop [expr {$yo + 1.2 + 0.5 * $k - 0.2 + 0.3}]
            }
        } else {
            # gate channel above a B row
            set gn $rown($r,g)
            if {$r + 1 < $nr} {set gn [lsort -unique [concat $gn $rown([expr {$r+1}],g)]]}
            set k 0
            foreach n $gn {
                set TRIM(gtrk,$r,$n) [expr {$yo + 1.1 + 0.5 * $k}]
                set TRIM(gtrk,[expr {$r+1}],$n) $TRIM(gtrk,$r,$n)
                lappend tracks [list $n $TRIM(gtrk,$r,$n)]
                incr k
            }
            set ry([expr {$r+1}]) [expr {$yo + 1.7 + 0.5 * $k + 0.05}]
        }
    }
    # row 0's gate tracks
    set k 0
    foreach n $rown(0,g) {
        set TRIM(gtrk,0,$n) [expr {$y + 0.15 + 0.5 * $k}]
        incr k
    }
    set by1 [expr {$ytop + 0.3 + 0.36}]
    # units
    for {set r 0} {$r < $nr} {incr r} {
        set yo $ry($r)
        set isa [expr {$r % 2 == 0}]
        for {set c 0} {$c < $nc} {incr c} {
            set xc [expr {$xc0 + $c * $px}]
            lassign [dict get $cells $r,$c] d g
            if {$isa} {
                cpdac::trim_dev sg13_lv_nmos $xc $yo {w 0.5 l 8 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0}
                set s 1.0
            } else {
                cpdac::trim_dev sg13_lv_nmos $xc $yo {w 0.5 l 8 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0}
                set s -1.0
            }
            # pad centre and track side (s = +1: channel above)
            set yp [expr {$yo + 0.095 * $s}]
            if {$isa} {set yv $TRIM(vssA,$r)} else {set yv $TRIM(vssB,$r)}
            set xd [expr {$xc - 4.19 * $s}]
            set xs [expr {$xc + 4.19 * $s}]
            # source: M1 jog to the vss track next to its row
            cpdac::trim_r m1 [expr {$xs-0.13}] [expr {$yo + 0.275*$s}] [expr {$xs+0.13}] $yv
            if {$d eq "vss"} {
                # dummy: drain to vss, gate to its drain
                cpdac::trim_r m1 [expr {$xd-0.13}] [expr {$yo + 0.275*$s}] [expr {$xd+0.13}] $yv
                cpdac::trim_r m1 [expr {$xd-0.13*$s}] [expr {$yo - 0.455*$s}] [expr {$xd+0.29*$s}] [expr {$yo + 0.275*$s}]
                continue
            }
            # drain stub to its track
            cpdac::trim_v1 $xd $yp
            set yt $TRIM(trk,$r,$d)
            cpdac::trim_m2v $xd $yp $yt
            cpdac::trim_v1 $xd $yt
            # gate tab, via and stub to its track
            set xg [expr {$xc - 2.0 * $s}]
            cpdac::trim_r m1 [expr {$xg-0.15}] [expr {$yo - 0.295*$s}] [expr {$xg+0.15}] [expr {$yo - 0.705*$s}]
            set yg [expr {$yo - 0.555*$s}]
            cpdac::trim_v1 $xg $yg
            set yt $TRIM(gtrk,$r,$g)
            cpdac::trim_m2v $xg $yg $yt
            cpdac::trim_v1 $xg $yt
        }
    }
    # M1 tracks: vss from ring to ring, the others to their trunk
    set xa [expr {$xc0 - 4.34}]
    set xb [expr {$xcl + 4.34}]
    foreach t $tracks {
        lassign $t n yt
        if {$n eq "vss"} {
            cpdac::trim_m1h $yt [expr {$bx0 + 0.1}] [expr {$bx1 - 0.1}]
        } elseif {[lsearch $lnets $n] >= 0} {
            cpdac::trim_m1h $yt [expr {$TRIM(trunk,$n) - 0.15}] $xb
            cpdac::trim_v1 $TRIM(trunk,$n) $yt
            lappend tys($n) $yt
        } else {
            cpdac::trim_m1h $yt $xa [expr {$TRIM(trunk,$n) + 0.15}]
            cpdac::trim_v1 $TRIM(trunk,$n) $yt
            lappend tys($n) $yt
        }
    }
    foreach n [concat $lnets $rnets] {
        set l [lsort -real $tys($n)]
        set TRIM(tlo,$n) [lindex $l 0]
        set TRIM(thi,$n) [lindex $l end]
        cpdac::trim_m2v $TRIM(trunk,$n) [expr {$TRIM(tlo,$n) - 0.15}] [expr {max($TRIM(thi,$n) + 0.15, $TRIM(tlo,$n) + 0.6)}]
    }
    foreach yt $taps {
        cpdac::trim_r psd [expr {$bx0 + 0.2}] [expr {$yt - 0.2}] [expr {$bx1 - 0.2}] [expr {$yt + 0.2}]
        cpdac::trim_r psc [expr {$bx0 + 0.1}] [expr {$yt - 0.08}] [expr {$bx1 - 0.1}] [expr {$yt + 0.08}]
    }
    cpdac::trim_ring p $bx0 $by0 $bx1 $by1
    set TRIM(arr) [list $bx0 $by0 $bx1 $by1]
    return [list $bx0 $by0 $bx1 $by1]
}

# finger row helpers: contact j and finger k centres, pad and strip y
proc cpdac::trim_cx {x l nf j} {return [expr {$x + ($j - $nf / 2.0) * ($l + 0.38)}]}
proc cpdac::trim_fx {x l nf k} {return [expr {$x + ($k - ($nf - 1) / 2.0) * ($l + 0.38)}]}
# pad y range: s = +1 gate on top, -1 gate below
proc cpdac::trim_pady {y w s} {
    set yd [expr {$y - 0.095 * $s}]
    return [list [expr {$yd - $w / 2.0 + 0.07}] [expr {$yd + $w / 2.0 - 0.07}]]
}
proc cpdac::trim_stripy {y w s} {
    if {$s > 0} {
        return [list [expr {$y + $w / 2.0 + 0.045}] [expr {$y + $w / 2.0 + 0.205}]]
    }
    return [list [expr {$y - $w / 2.0 - 0.205}] [expr {$y - $w / 2.0 - 0.045}]]
}
proc cpdac::trim_frow {type x y w l nf s} {
    if {$s > 0} {set tb {topc 1 botc 0}} else {set tb {topc 0 botc 1}}
    cpdac::trim_dev $type $x $y [concat [list w $w l $l nf $nf m 1 guard 0] $tb {conn_gates 0 viasrc 0 viadrn 0 viagate 0 doports 0}]
}
# join the gate strips of fingers k1..k2 with one M1 bar
proc cpdac::trim_gbar {x y w l nf s k1 k2} {
    lassign [cpdac::trim_stripy $y $w $s] y1 y2
    set xa [expr {[cpdac::trim_fx $x $l $nf $k1] - $l / 2.0 + 0.02}]
    set xb [expr {[cpdac::trim_fx $x $l $nf $k2] + $l / 2.0 - 0.02}]
    cpdac::trim_r m1 $xa $y1 $xb $y2
    return [list $xa $y1 $xb $y2]
}
# tie a dummy finger's gate to contact j beside it
proc cpdac::trim_dtie {x y w l nf s k j} {
    lassign [cpdac::trim_stripy $y $w $s] y1 y2
    lassign [cpdac::trim_pady $y $w $s] p1 p2
    set xc [cpdac::trim_cx $x $l $nf $j]
    set xf [cpdac::trim_fx $x $l $nf $k]
    if {$xf > $xc} {set xe [expr {$xc + 0.3}]} else {set xe [expr {$xc - 0.3}]}
    if {$s > 0} {
        cpdac::trim_r m1 [expr {$xc - 0.13}] [expr {$p2 - 0.3}] [expr {$xc + 0.13}] $y2
        cpdac::trim_r m1 $xc $y1 $xe $y2
    } else {
        cpdac::trim_r m1 [expr {$xc - 0.13}] $y1 [expr {$xc + 0.13}] [expr {$p1 + 0.3}]
        cpdac::trim_r m1 $xc $y1 $xe $y2
    }
}
# via on contact j, at the pad's end toward side (+1 top, -1 bottom, 0 centre)
proc cpdac::trim_cvia {x y w l nf s j side} {
    lassign [cpdac::trim_pady $y $w $s] p1 p2
    set xc [cpdac::trim_cx $x $l $nf $j]
    if {$side > 0} {set yv [expr {$p2 - 0.15}]} elseif {$side < 0} {set yv [expr {$p1 + 0.15}]} else {set yv [expr {($p1 + $p2) / 2.0}]}
    cpdac::trim_v1 $xc $yv
    return [list $xc $yv]
}
# M1 strap from contact j's pad centre sideways to x
proc cpdac::trim_cside {x y w l nf s j xto} {
    lassign [cpdac::trim_pady $y $w $s] p1 p2
    set xc [cpdac::trim_cx $x $l $nf $j]
    set ym [expr {($p1 + $p2) / 2.0}]
    cpdac::trim_r m1 $xc [expr {$ym - 0.13}] $xto [expr {$ym + 0.13}]
}
# M1 from contact j's pad straight up or down to y
proc cpdac::trim_cvert {x y w l nf s j yto} {
    lassign [cpdac::trim_pady $y $w $s] p1 p2
    set xc [cpdac::trim_cx $x $l $nf $j]
    cpdac::trim_r m1 [expr {$xc - 0.13}] $p1 [expr {$xc + 0.13}] $yto
    cpdac::trim_r m1 [expr {$xc - 0.13}] $p1 [expr {$xc + 0.13}] $p2
}

# a stack of MOS capacitors: n devices w x l, gate bar at the centre,
# source and drain strapped sideways to the ptap ring; returns ring box
proc cpdac::trim_capstack {x0 y0 w l n} {
    # ring 0.5 from the diffusion (nFET to tap 0.3)
    set hx [expr {$l / 2.0 + 0.34}]
    set xc [expr {$x0 + 0.86 + $hx}]
    set x1 [expr {$x0 + 2 * (0.86 + $hx)}]
    # device pitch: poly extents (w + 0.55) plus 0.25
    set py [expr {$w + 0.8}]
    # channel middle beyond 20 um of the side rings (LU.b): a ptap
    # strip above every second device, 0.5 from the polys on both sides
    set strips [expr {0.5 + $hx > 19.5}]
    set ps [expr {$w + 0.55 + 0.5 + 0.36 + 0.5}]
    set yc [expr {$y0 + 0.86 + 0.18 + $w / 2.0 + 0.095}]
    set yc0 $yc
    set ty {}
    for {set i 0} {$i < $n} {incr i} {
        cpdac::trim_frow sg13_lv_nmos $xc $yc $w $l 1 1
        cpdac::trim_cside $xc $yc $w $l 1 1 0 [expr {$x0 + 0.2}]
        cpdac::trim_cside $xc $yc $w $l 1 1 1 [expr {$x1 - 0.2}]
        set ytop $yc
        if {$i == $n - 1} {break}
        if {$strips && $i % 2 == 1} {
            lappend ty [expr {$yc + $w / 2.0 + 0.275 + 0.5}]
            set yc [expr {$yc + $ps}]
        } else {
            set yc [expr {$yc + $py}]
        }
    }
    # strips: diffusion ring to ring, contacts and M1 clear of the gate bar
    foreach sb $ty {
        set st [expr {$sb + 0.36}]
        cpdac::trim_r psd $x0 $sb $x1 $st
        cpdac::trim_taps p [list [list $x0 $sb [expr {$xc - 0.45}] $st] \
                [list [expr {$xc + 0.45}] $sb $x1 $st]]
    }
    lassign [cpdac::trim_stripy $ytop $w 1] s1 s2
    lassign [cpdac::trim_stripy $yc0 $w 1] b1 b2
    cpdac::trim_r m1 [expr {$xc - 0.15}] $b1 [expr {$xc + 0.15}] $s2
    set y1 [expr {$ytop + $w / 2.0 + 0.275 + 0.18 + 0.86 - 0.095}]
    cpdac::trim_ring p $x0 $y0 $x1 $y1
    # the gate's pin: top strip centre
    return [list $x0 $y0 $x1 $y1 $xc [expr {($s1 + $s2) / 2.0}]]
}

# an M3 port pad over a via2 at (x, y), the pad box given
proc cpdac::trim_pad {name x y x1 y1 x2 y2} {
    variable TRIMPINS
    cpdac::trim_v2 $x $y
    cpdac::trim_r m3 $x1 $y1 $x2 $y2
    units internal
    box values [expr {round($x1*200)}] [expr {round($y1*200)}] [expr {round($x2*200)}] [expr {round($y2*200)}]
    label $name c m3
    select area label
    port make
    select clear
    units microns
    dict set TRIMPINS $name [lmap v [list $x1 $y1 $x2 $y2] {cpdac::trim_g $v}]
}

proc cpdac::draw_dac_trim {} {
    variable TRIM
    variable TRIMCUR
    variable TRIMDEV
    variable TRIMPINS
    array unset TRIMDEV
    set TRIMPINS [dict create]
    set TRIMCUR dac_trim_work
    cellname create dac_trim_work
    load dac_trim_work
    set y0 0.5
    # ---- unit array, rails at y 0 and H
    lassign [cpdac::trim_array 24.0 $y0] ax0 ay0 ax1 ay1
    # street above the array: sum, vbn, vcas buses, then the staircase
    # of b0 and d[6:0] to the switches
    set ysum [expr {$ay1 + 0.85}]
    set yvbn [expr {$ysum + 0.5}]
    set yvcas [expr {$ysum + 1.0}]
    set yjog0 [expr {$ysum + 1.5}]
    # ---- left column: gf capacitor M8, then the filter resistor beside
    # the gf and iin trunks; R1 as three 41.34 um bars in series (124.02 um,
    # netgen adds series lengths) fits the array's height
    lassign [cpdac::trim_capstack 0.5 $y0 10 20 4] m8x0 m8y0 m8x1 m8y1 m8gx m8gy
    set rx {3.0 4.5 6.0}
    set ryc [expr {$m8y1 + 0.36 + 0.5 + 21.1}]
    foreach x $rx {
        cpdac::trim_dev rppd $x $ryc {w 0.5 l 41.34 m 1 nx 1 bar 0 guard 0 doports 0}
    }
    # EXTBlock over the bodies (Magic's GDS lacks it; kit rule Rppd.d)
    set TRIM(extblock) [list 2.57 [expr {$ryc - 21.28}] 6.43 [expr {$ryc + 21.28}]]
    set rtop [expr {$ryc + 20.91}]
    set rbot [expr {$ryc - 20.91}]
    cpdac::trim_ring p 0.5 [expr {$m8y1 - 0.36}] 8.5 [expr {$ryc + 21.1 + 0.7 + 0.36}]
    # series links: 1-2 at the bottom, 2-3 at the top
    cpdac::trim_r m2 3.0 [expr {$rbot - 0.185}] 4.5 [expr {$rbot + 0.185}]
    cpdac::trim_r m2 4.5 [expr {$rtop - 0.185}] 6.0 [expr {$rtop + 0.185}]
    # gf: resistor end, M8's gate, the array's gf trunk
    cpdac::trim_m2h $rbot 6.0 [expr {$TRIM(trunk,gf) + 0.15}]
    cpdac::trim_m2v $m8gx $m8gy $rbot
    cpdac::trim_v1 $m8gx $m8gy
    cpdac::trim_m2v $TRIM(trunk,gf) $rbot $TRIM(thi,gf)
    # iin: resistor end, the iin trunk, the port
    set yiin [expr {$rtop + 0.8}]
    cpdac::trim_m2h $rtop 0.3 3.0
    cpdac::trim_m2v 3.0 $rtop [expr {$yiin + 0.15}]
    cpdac::trim_m2h $yiin 2.85 [expr {$TRIM(trunk,iin) + 0.15}]
    cpdac::trim_m2v $TRIM(trunk,iin) $TRIM(tlo,iin) [expr {$yiin + 0.15}]
    cpdac::trim_pad iin 0.45 $rtop 0.0 [expr {$rtop - 0.4}] 0.8 [expr {$rtop + 0.4}]
    # ---- right column: M30 and M34 caps, replica sink M33 above them;
    # M30 and M34 centred on M33 fingers 4 and 12, so the vbn and vcas
    # lines down to their gates pass over M33's gates, clear of its straps
    set x33 214.15
    set l33 4.0
    set fx33 {}
    for {set k 0} {$k < 14} {incr k} {lappend fx33 [cpdac::trim_fx $x33 $l33 14 $k]}
    set m30x0 [expr {[lindex $fx33 4] - 21.2}]
    lassign [cpdac::trim_capstack $m30x0 $y0 10 40 5] c30x0 c30y0 c30x1 c30y1 m30gx m30gy
    set m34x0 [expr {[lindex $fx33 12] - 11.2}]
    lassign [cpdac::trim_capstack $m34x0 $y0 10 20 2] c34x0 c34y0 c34x1 c34y1 m34gx m34gy
    # M33: 24 fingers of 12u/4u in two rows of 12, a dummy at each end
    # (the rows face each other, gates in the middle)
    set r33y0 [expr {$c30y1 - 0.36}]
    set ylo [expr {$r33y0 + 7.135}]
    set yup [expr {$ylo + 12.8}]
    set r33x0 [expr {[cpdac::trim_cx $x33 $l33 14 0] - 0.15 - 0.86}]
    set r33x1 [expr {[cpdac::trim_cx $x33 $l33 14 14] + 0.15 + 0.86}]
    set r33y1 [expr {$yup + 6.095 + 0.86}]
    foreach {yy s} [list $ylo 1 $yup -1] {
        cpdac::trim_frow sg13_lv_nmos $x33 $yy 12 $l33 14 $s
        if {$s > 0} {set yr [expr {$r33y0 + 0.2}]} else {set yr [expr {$r33y1 - 0.2}]}
        foreach j {0 1 3 5 7 9 11 13 14} {cpdac::trim_cvert $x33 $yy 12 $l33 14 $s $j $yr}
        cpdac::trim_dtie $x33 $yy 12 $l33 14 $s 0 0
        cpdac::trim_dtie $x33 $yy 12 $l33 14 $s 13 14
    }
    # xr: both rows' gates in one M1 plate, drains strapped to it
    set xa [expr {[lindex $fx33 1] - $l33 / 2.0 + 0.02}]
    set xb [expr {[lindex $fx33 12] + $l33 / 2.0 - 0.02}]
    set pl1 [lindex [cpdac::trim_stripy $ylo 12 1] 0]
    set pl2 [lindex [cpdac::trim_stripy $yup 12 -1] 1]
    cpdac::trim_r m1 $xa $pl1 $xb $pl2
    set ypl [expr {($pl1 + $pl2) / 2.0}]
    foreach j {2 4 6 8 10 12} {
        lassign [cpdac::trim_cvia $x33 $ylo 12 $l33 14 1 $j 1] xv yv
        cpdac::trim_m2v $xv $yv $ypl
        cpdac::trim_v1 $xv $ypl
        lassign [cpdac::trim_cvia $x33 $yup 12 $l33 14 -1 $j -1] xv yv
        cpdac::trim_m2v $xv $ypl $yv
    }
    cpdac::trim_ring p $r33x0 $r33y0 $r33x1 $r33y1
    # ---- street: sum, vbn, vcas from x 28 to the right edge
    set W 250.0
    cpdac::trim_m1h $ysum 28.0 [expr {168.5 + 1.6 * 7 + 0.4}]
    cpdac::trim_m1h $yvbn 28.0 249.15
    cpdac::trim_m1h $yvcas 28.0 249.75
    # vbn down to M30's gate, vcas down to M34's gate
    cpdac::trim_v1 $m30gx $yvbn
    cpdac::trim_m2v $m30gx $m30gy $yvbn
    cpdac::trim_v1 $m30gx $m30gy
    cpdac::trim_v1 $m34gx $yvcas
    cpdac::trim_m2v $m34gx $m34gy $yvcas
    cpdac::trim_v1 $m34gx $m34gy
    # ---- top row: switches, M7, M32, M6 in one ptap ring, above the
    # buses they use; gates of M7, M32, M6 face the buses
    set tr0 [expr {$yjog0 + 4.0}]
    set ysw [expr {$tr0 + 1.5}]
    set rnets {b0 d0 d1 d2 d3 d4 d5 d6}
    # switches 1.6 apart, so each gate gets its own 0.8 um port pad above
    for {set i 0} {$i < 8} {incr i} {
        set xs [expr {168.5 + 1.6 * $i}]
        cpdac::trim_frow sg13_lv_nmos $xs $ysw 1 0.13 1 1
        set xl [expr {$xs - 0.255}]
        set xr [expr {$xs + 0.255}]
        set yp [expr {$ysw - 0.095}]
        cpdac::trim_v1 $xl $yp
        cpdac::trim_v1 $xr $yp
        # source: staircase from its trunk
        set n [lindex $rnets $i]
        set yj [expr {$yjog0 + 0.5 * $i}]
        cpdac::trim_m2v $TRIM(trunk,$n) $TRIM(thi,$n) $yj
        cpdac::trim_v1 $TRIM(trunk,$n) $yj
        cpdac::trim_m1h $yj [expr {$TRIM(trunk,$n) - 0.15}] [expr {$xl + 0.15}]
        cpdac::trim_v1 $xl $yj
        cpdac::trim_m2v $xl $yj $yp
        # drain: sum
        cpdac::trim_m2v $xr $ysum $yp
        cpdac::trim_v1 $xr $ysum
        # gate via above the pad
        cpdac::trim_r m1 [expr {$xs - 0.15}] [expr {$ysw + 0.545}] [expr {$xs + 0.15}] [expr {$ysw + 0.875}]
        cpdac::trim_v1 $xs [expr {$ysw + 0.725}]
        set TRIM(swg,$i) [list $xs [expr {$ysw + 0.725}]]
    }
    # M7: four cascode fingers, gates vcas, drains vbn, sources xm
    set x7 183.2
    set y7 $ysw
    cpdac::trim_frow sg13_lv_nmos $x7 $y7 1 0.5 4 -1
    lassign [cpdac::trim_gbar $x7 $y7 1 0.5 4 -1 0 3] g1 g2 g3 g4
    set xg7 [expr {[cpdac::trim_cx $x7 0.5 4 0] - 0.7}]
    cpdac::trim_r m1 [expr {$xg7 - 0.15}] $g2 $g1 $g4
    cpdac::trim_v1 $xg7 [expr {$g2 - 0.05}]
    cpdac::trim_m2v $xg7 $yvcas [expr {$g2 - 0.05}]
    cpdac::trim_v1 $xg7 $yvcas
    foreach j {0 2 4} {
        lassign [cpdac::trim_cvia $x7 $y7 1 0.5 4 -1 $j 0] xv yv
        cpdac::trim_m2v $xv $yvbn $yv
        cpdac::trim_v1 $xv $yvbn
    }
    # M32: cascode replica as a diode on vcas; its source over M33's
    # finger 2, so xr drops straight onto M33's gate plate
    set x32 [expr {[lindex $fx33 2] - 0.44}]
    cpdac::trim_frow sg13_lv_nmos $x32 $y7 1 0.5 1 -1
    cpdac::trim_dtie $x32 $y7 1 0.5 1 -1 0 0
    lassign [cpdac::trim_cvia $x32 $y7 1 0.5 1 -1 0 0] xv yv
    cpdac::trim_m2v $xv $yvcas $yv
    cpdac::trim_v1 $xv $yvcas
    lassign [cpdac::trim_cvia $x32 $y7 1 0.5 1 -1 1 0] xv yv
    cpdac::trim_m2v $xv $ypl $yv
    cpdac::trim_v1 $xv $ypl
    # M6: master, eight fingers of 12u/4u and a dummy at each end
    set x6 217.2
    set y6 [expr {$tr0 + 0.86 + 6.405 + 0.2}]
    cpdac::trim_frow sg13_lv_nmos $x6 $y6 12 4 10 -1
    lassign [cpdac::trim_gbar $x6 $y6 12 4 10 -1 1 8] g1 g2 g3 g4
    set tr1 [expr {$y6 + 6.095 + 0.86}]
    foreach j {0 1 3 5 7 9 10} {cpdac::trim_cvert $x6 $y6 12 4 10 -1 $j [expr {$tr1 - 0.2}]}
    cpdac::trim_dtie $x6 $y6 12 4 10 -1 0 0
    cpdac::trim_dtie $x6 $y6 12 4 10 -1 9 10
    set xg6 [cpdac::trim_fx $x6 4 10 4]
    cpdac::trim_r m1 [expr {$xg6 - 0.15}] [expr {$g2 - 0.2}] [expr {$xg6 + 0.15}] $g4
    cpdac::trim_v1 $xg6 [expr {$g2 - 0.05}]
    cpdac::trim_m2v $xg6 $yvbn [expr {$g2 - 0.05}]
    cpdac::trim_v1 $xg6 $yvbn
    # xm: M6 drains and M7 sources on one line above the ring
    set yxm [expr {$tr1 + 0.5}]
    foreach j {2 4 6 8} {
        lassign [cpdac::trim_cvia $x6 $y6 12 4 10 -1 $j 1] xv yv
        cpdac::trim_m2v $xv $yv $yxm
        cpdac::trim_v1 $xv $yxm
    }
    foreach j {1 3} {
        lassign [cpdac::trim_cvia $x7 $y7 1 0.5 4 -1 $j 0] xv yv
        cpdac::trim_m2v $xv $yv $yxm
        cpdac::trim_v1 $xv $yxm
    }
    cpdac::trim_m1h $yxm [expr {[cpdac::trim_cx $x7 0.5 4 1] - 0.15}] [expr {[cpdac::trim_cx $x6 4 10 8] + 0.15}]
    set trx1 [expr {$x6 + 22.05 + 0.86}]
    cpdac::trim_ring p 166.9 $tr0 $trx1 $tr1
    # the top ring to M33's ring
    set xv [expr {$trx1 - 0.2}]
    cpdac::trim_v1 $xv [expr {$tr0 + 0.18}]
    cpdac::trim_v1 $xv [expr {$r33y1 - 0.18}]
    cpdac::trim_m2v $xv [expr {$r33y1 - 0.18}] [expr {$tr0 + 0.18}]
    # ---- PMOS mirror: 18 fingers of 5u/4u (M4 8, M5 8, M31 2) and a
    # dummy at each end, gates below toward the buses, sources up to vdd
    set xp 73.0
    set yp [expr {$tr0 + 3.6}]
    cpdac::trim_frow sg13_lv_pmos $xp $yp 5 4 20 -1
    lassign [cpdac::trim_gbar $xp $yp 5 4 20 -1 1 18] g1 g2 g3 g4
    cpdac::trim_dtie $xp $yp 5 4 20 -1 0 0
    cpdac::trim_dtie $xp $yp 5 4 20 -1 19 20
    set pr0 [expr {$yp - 3.6}]
    set pr1 [expr {$yp + 3.455}]
    set H [expr {max($yxm + 0.15 + 0.45, $pr1 + 0.5) + 1.0}]
    set H [expr {ceil($H * 10.0) / 10.0}]
    set yrail [expr {$H - 1.0}]
    # sources and the dummies' drains to vdd
    foreach j {0 1 3 5 7 9 11 13 15 17 19 20} {
        lassign [cpdac::trim_cvia $xp $yp 5 4 20 -1 $j 1] xv yv
        cpdac::trim_m2v $xv $yv [expr {$yrail + 0.5}]
    }
    # drains (pairs of fingers): M4 sum, M5 vbn, M31 vcas, symmetric
    # about the centre pair, so M4 and M5 share one centroid
    set dn {sum vbn sum vbn vcas vbn sum vbn sum}
    for {set p 0} {$p < 9} {incr p} {
        set j [expr {2 + 2 * $p}]
        set n [lindex $dn $p]
        if {$n eq "sum"} {set yb $ysum} elseif {$n eq "vbn"} {set yb $yvbn} else {set yb $yvcas}
        lassign [cpdac::trim_cvia $xp $yp 5 4 20 -1 $j -1] xv yv
        cpdac::trim_m2v $xv $yb $yv
        cpdac::trim_v1 $xv $yb
    }
    # gates to sum, from two fingers
    foreach k {5 14} {
        set xgp [cpdac::trim_fx $xp 4 20 $k]
        cpdac::trim_r m1 [expr {$xgp - 0.15}] [expr {$g2 - 0.2}] [expr {$xgp + 0.15}] $g4
        cpdac::trim_v1 $xgp [expr {$g2 - 0.05}]
        cpdac::trim_m2v $xgp $ysum [expr {$g2 - 0.05}]
        cpdac::trim_v1 $xgp $ysum
    }
    cpdac::trim_ring n [expr {$xp - 45.0}] $pr0 [expr {$xp + 45.0}] $pr1
    cpdac::trim_r nwell [expr {$xp - 45.3}] [expr {$pr0 - 0.3}] [expr {$xp + 45.3}] [expr {$pr1 + 0.3}]
    for {set x [expr {$xp - 44.0}]} {$x < $xp + 44.5} {set x [expr {$x + 4.38}]} {
        set xv [expr {$x + 2.19}]
        if {$xv > $xp + 44.5} {break}
        cpdac::trim_v1 $xv [expr {$pr1 - 0.18}]
        cpdac::trim_m2v $xv [expr {$pr1 - 0.18}] [expr {$yrail + 0.5}]
    }
    # ---- rails
    cpdac::trim_r m2 0 0 $W 1.0
    cpdac::trim_r m2 0 $yrail $W $H
    # ring bottoms onto the vss rail
    foreach {xa xb} [list 0.5 [expr {$m8x1}] $ax0 $ax1 $c30x0 $c30x1 $c34x0 $c34x1] {
        for {set x [expr {$xa + 1.0}]} {$x < $xb - 0.8} {set x [expr {$x + 2.0}]} {
            cpdac::trim_v1 $x [expr {$y0 + 0.18}]
        }
    }
    # M3's gate to vdd, t[6:0] ports at the top edge
    lassign $TRIM(swg,0) xg yg
    cpdac::trim_m2v $xg $yg [expr {$yrail + 0.5}]
    for {set i 1} {$i < 8} {incr i} {
        lassign $TRIM(swg,$i) xg yg
        set yv [expr {$yrail - 0.5}]
        cpdac::trim_m2v $xg $yg $yv
        cpdac::trim_pad t[expr {$i - 1}] $xg $yv [expr {$xg - 0.4}] [expr {$yv - 0.15}] [expr {$xg + 0.4}] $H
    }
    # vbn and vcas ports at the right edge
    cpdac::trim_v1 249.0 $yvbn
    cpdac::trim_m2v 249.0 [expr {$yvbn - 2.5}] $yvbn
    cpdac::trim_pad vbn 249.0 [expr {$yvbn - 2.35}] 248.7 [expr {$yvbn - 2.75}] $W [expr {$yvbn - 1.95}]
    cpdac::trim_v1 249.6 $yvcas
    cpdac::trim_m2v 249.6 $yvcas [expr {$yvcas + 2.5}]
    cpdac::trim_pad vcas 249.6 [expr {$yvcas + 2.35}] 249.2 [expr {$yvcas + 1.95}] $W [expr {$yvcas + 2.75}]
    # supplies
    cpdac::trim_pad vss 1.5 0.5 1.0 0.0 2.0 1.0
    cpdac::trim_pad vdd 1.5 [expr {$H - 0.5}] 1.0 [expr {$H - 1.0}] 2.0 $H
    set TRIM(size) [list $W $H]
    # one flat cell
    flatten dac_trim
    load dac_trim
    cellname delete dac_trim_work
    foreach k [array names TRIMDEV] {cellname delete $TRIMDEV($k)}
    array unset TRIMDEV
    select top cell
}

# EXTBlock (111/0) box over the resistor, for the GDS Magic writes
proc cpdac::extblock_dac_trim {} {
    variable TRIM
    return $TRIM(extblock)
}

proc cpdac::pins_dac_trim {} {
    variable TRIMPINS
    return $TRIMPINS
}
