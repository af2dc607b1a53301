# Charge pump layout

namespace eval cpdac {
    variable cp_pins {}
    variable cp_size {}
    variable cp_axis {}
    variable cp_cells
    array set cp_cells {}
}

# --- drawing primitives (um in, 5 nm internal units out) ---

# snapped to the 10 nm grid
proc cpdac::iu {v} { return [expr {2 * int(round($v * 100.0))}] }

proc cpdac::sn {v} { return [expr {round($v * 100.0) / 100.0}] }

proc cpdac::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# via1 with 0.22 x 0.3 um pads on both metals
proc cpdac::v1 {x y} {
    set x [sn $x]
    set y [sn $y]
    rect metal1 [expr {$x-0.11}] [expr {$y-0.15}] [expr {$x+0.11}] [expr {$y+0.15}]
    rect metal2 [expr {$x-0.11}] [expr {$y-0.15}] [expr {$x+0.11}] [expr {$y+0.15}]
    rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# vertical and horizontal wires, 0.2 um on metal1, 0.24 um on metal2
proc cpdac::vw {layer x y1 y2} {
    set x [sn $x]
    set h [expr {$layer eq "metal1" ? 0.1 : 0.12}]
    rect $layer [expr {$x-$h}] $y1 [expr {$x+$h}] $y2
}
proc cpdac::hw {layer y x1 x2} {
    set y [sn $y]
    set h [expr {$layer eq "metal1" ? 0.1 : 0.12}]
    rect $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$h}]
}

# --- kit cells, made once each and measured ---

proc cpdac::mkcell {key gen args} {
    variable cp_cells
    if {[info exists cp_cells($key)]} {return [lindex $cp_cells($key) 0]}
    set here [cellname list window]
    set c [magic::gencell_makecell $gen {*}$args]
    load $c
    select top cell
    set b [lmap v [box values] {expr {$v / 200.0}}]
    select clear
    load $here
    set cp_cells($key) [list $c $b]
    return $c
}
proc cpdac::bbox {key} {
    variable cp_cells
    return [lindex $cp_cells($key) 1]
}

# --- row elements: a dict of instances, extent and pins ---
# pins: {net x y kind ylo}; kind up (to a track over the row or the
# channel above, reached from ylo up), down (to the channel below), or
# stdup and stddown (a standard cell pin, which crosses its cell on metal2)

# MOS from the kit generator: gate contacts at the bottom only, so the
# source and drain columns rise and the gate drops
proc cpdac::mos {name type w l nf d g s} {
    set gen [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    set key "$type/$w/$l/$nf"
    set c [mkcell $key $gen w $w l $l nf $nf m 1 guard 0 topc 0 botc 1 \
        viasrc 0 viadrn 0 viagate 0 conn_gates [expr {$nf > 1}] doports 0]
    lassign [bbox $key] x1 y1 x2 y2
    set p [expr {$l + 0.38}]
    set pins {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {($i - $nf / 2.0) * $p}]
        lappend pins [list [expr {$i % 2 == 0 ? $d : $s}] $x 0.0 up [expr {0.4 - $w / 2.0}]]
    }
    lappend pins [list $g 0.0 [expr {-$w / 2.0 - 0.125}] down 0.0]
    return [dict create name $name insts [list [list $c 0 0.0 0.0]] \
        x1 $x1 y1 $y1 x2 $x2 y2 $y2 pins $pins]
}

# via stack from metal2 up to 'top' (4 or 5) at x y, 0.8 um pads
proc cpdac::stack {x y top} {
    set x [sn $x]
    set y [sn $y]
    set ms {metal2 metal3 metal4 metal5}
    set vs {via2 via3 via4}
    for {set i 0} {$i < $top - 1} {incr i} {
        rect [lindex $ms $i] [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
    for {set i 0} {$i < $top - 2} {incr i} {
        foreach dx {-0.23 0.23} {
            foreach dy {-0.23 0.23} {
                rect [lindex $vs $i] [expr {$x + $dx - 0.1}] [expr {$y + $dy - 0.1}] \
                    [expr {$x + $dx + 0.1}] [expr {$y + $dy + 0.1}]
            }
        }
    }
}

# well tie column (latch-up: every diffusion within 20 um of a tie)
proc cpdac::tap {type h} {
    if {$type eq "n"} {
        lassign {psd psc vss} dt ct net
    } else {
        lassign {nsd nsc vdd} dt ct net
    }
    set paint [list [list $dt -0.3 0.0 0.3 $h] [list metal1 -0.15 0.1 0.15 [expr {$h - 0.1}]] \
        [list $ct -0.1 0.2 0.1 [expr {$h - 0.2}]]]
    return [dict create name tap insts {} paint $paint x1 -0.3 y1 0.0 x2 0.3 y2 $h \
        pins [list [list $net 0.0 [expr {$h / 2.0}] up 0.3]]]
}

# stacked rppd segments, laid flat and staggered by 0.6 um so that the
# end contacts of each rise clear of the ones above
proc cpdac::rstack {name segs} {
    set insts {}
    set pins {}
    set k 0
    set xmax 0.0
    foreach sg $segs {
        lassign $sg l na nb
        set key "rppd/$l"
        set c [mkcell $key sg13g2::rppd w 0.5 l $l m 1 nx 1 bar 0 guard 0 \
            vias 0 doports 0]
        lassign [bbox $key] bx1 by1 bx2 by2
        set len [expr {$by2 - $by1}]
        set x0 [expr {$k * 0.6}]
        set y0 [expr {$k * 2.0}]
        lappend insts [list $c 90 [expr {$x0 + $len / 2.0}] $y0]
        lappend pins [list $na [expr {$x0 + 0.15}] $y0 up $y0]
        lappend pins [list $nb [expr {$x0 + $len - 0.15}] $y0 up $y0]
        set xmax [expr {max($xmax, $x0 + $len)}]
        incr k
    }
    return [dict create name $name insts $insts x1 0.0 y1 -0.25 \
        x2 $xmax y2 [expr {($k - 1) * 2.0 + 0.25}] pins $pins]
}

# standard cell pins: via points picked by hand from the kit's LEF, each
# clear of the other pins' climbs; nor2_2's Y leaves downwards
proc cpdac::stdpins {cell} {
    return [dict get {
        sg13g2_inv_1 {SIZE 1.44 A {0.4675 1.685 up} Y {0.97 2.5 up}}
        sg13g2_inv_2 {SIZE 1.92 A {0.445 1.685 up} Y {1.23 1.685 up}}
        sg13g2_inv_8 {SIZE 4.8 A {1.65 1.7 up} Y {3.39 1.685 up}}
        sg13g2_nand2_2 {SIZE 2.88 A {1.92 2.0 up} B {0.96 1.67 up} Y {1.44 2.2 up}}
        sg13g2_and2_2 {SIZE 2.88 A {0.44 0.68 up} B {0.975 1.67 up} X {1.94 2.69 up}}
        sg13g2_nor2_2 {SIZE 2.88 A {0.94 1.685 up} B {1.96 1.685 up} Y {1.96 0.85 down}}
    } $cell]
}

proc cpdac::std {name cell conn} {
    set lp [stdpins $cell]
    set pins {}
    foreach {pn net} $conn {
        lassign [dict get $lp $pn] x y dir
        lappend pins [list $net $x $y std$dir]
    }
    return [dict create name $name insts [list [list $cell 0 0.0 0.0]] \
        x1 0.0 y1 -0.22 x2 [dict get $lp SIZE] y2 4.0 pins $pins]
}

# --- mirror arrays: common centroid over two rows ---
# groups: {name count drain gate}; pairs of slots (0,c) and (1,n-1-c) sit
# point-symmetric about the array's centre, so a group dealt whole pairs
# has its centroid there; the two odd groups share one pair at the middle
proc cpdac::ccarray {type w l groups src} {
    set n 0
    set odd {}
    set items {}
    foreach gr $groups {
        lassign $gr gn cnt
        incr n $cnt
        set np [expr {$cnt / 2}]
        if {$cnt % 2} {lappend odd $gn}
        for {set k 0} {$k < $np} {incr k} {
            lappend items [list [expr {($k + 0.5) / $np}] $gn]
        }
    }
    set ncol [expr {$n / 2}]
    set items [lsort -real -index 0 $items]
    set seq [lmap it $items {lindex $it 1}]
    if {[llength $odd] == 2} {
        set mid [expr {[llength $seq] / 2}]
        set seq [linsert $seq $mid ODD]
    }
    set rowA {}
    set rowB {}
    for {set c 0} {$c < $ncol} {incr c} {
        set g [lindex $seq $c]
        if {$g eq "ODD"} {
            lappend rowA [lindex $odd 0]
            set gB([expr {$ncol - 1 - $c}]) [lindex $odd 1]
        } else {
            lappend rowA $g
            set gB([expr {$ncol - 1 - $c}]) $g
        }
    }
    for {set c 0} {$c < $ncol} {incr c} {lappend rowB $gB($c)}
    foreach gr $groups {lassign $gr gn cnt d g; set gd($gn) [list $d $g]}
    set rows {}
    foreach r [list $rowA $rowB] tag {a b} {
        # dummies at both ends, every terminal on the supply
        set els [list [mos d${tag}0 $type $w $l 1 $src $src $src]]
        set i 0
        foreach gn $r {
            lassign $gd($gn) d g
            lappend els [mos $gn.$tag$i $type $w $l 1 $d $g $src]
            incr i
        }
        lappend els [mos d${tag}1 $type $w $l 1 $src $src $src]
        lappend rows $els
    }
    return $rows
}

# mirrored copy of an element about its origin's vertical
proc cpdac::flip {e} {
    set x1 [dict get $e x1]
    set x2 [dict get $e x2]
    dict set e x1 [expr {-$x2}]
    dict set e x2 [expr {-$x1}]
    dict set e pins [lmap p [dict get $e pins] {lreplace $p 1 1 [expr {-[lindex $p 1]}]}]
    dict set e insts [lmap in [dict get $e insts] {
        lassign $in c o dx dy
        list $c [dict get {0 h h 0} $o] [expr {-$dx}] $dy
    }]
    return $e
}

proc cpdac::wd {e} { return [expr {[dict get $e x2] - [dict get $e x1]}] }

# a row about the axis: {elements leftextent rightextent}, each element
# with rx, its origin's offset from the axis; ties mirrored in the core,
# at its ends, then every 'span' um outwards (none in the gate row)
proc cpdac::rowspec {type left core right {span 26.0}} {
    set tp [expr {$type ne "s"}]
    set gap [expr {$tp ? 1.0 : 0.0}]
    set h 0.0
    foreach e [concat $left $core $right] {
        set h [expr {max($h, [dict get $e y2] - [dict get $e y1])}]
    }
    set coretap 0
    if {$tp && [llength $core] == 0} {set core [list [tap $type $h]]; set coretap 1}
    set n [llength $core]
    set m [expr {$n / 2}]
    set L {}
    set R {}
    set run [expr {$n % 2 ? [wd [lindex $core $m]] / 2.0 : 0.0}]
    # the first pair of ties stands 'span' apart across the axis
    set k 2.0
    for {set i 0} {$i < $m} {incr i} {
        set eL [lindex $core [expr {$m - 1 - $i}]]
        set eR [lindex $core [expr {$n - $m + $i}]]
        set w [expr {[wd $eL] + $gap}]
        if {$tp && $run > 0 && $k * ($run + $w) > $span} {
            lappend L [tap $type $h]
            lappend R [tap $type $h]
            set run 0.0
            set k 1.0
        }
        lappend L $eL
        lappend R $eR
        set run [expr {$run + $w}]
    }
    if {$tp && !$coretap} {
        lappend L [tap $type $h]
        lappend R [tap $type $h]
    }
    set mid {}
    if {$n % 2} {set mid [list [lindex $core $m]]}
    set cs [concat [lreverse $L] $mid $R]
    foreach side {left right} {
        set out {}
        set run 0.0
        foreach e [set $side] {
            set w [expr {[wd $e] + $gap}]
            if {$tp && $run > 0 && $run + $w > $span} {
                lappend out [tap $type $h]
                set run 0.0
            }
            lappend out $e
            set run [expr {$run + $w}]
        }
        if {$tp && [llength $out]} {lappend out [tap $type $h]}
        set side_$side $out
    }
    # offsets from the axis
    set wc [expr {-$gap}]
    foreach e $cs {set wc [expr {$wc + [wd $e] + $gap}]}
    set els {}
    set x [expr {-$wc / 2.0}]
    foreach e $cs {
        dict set e rx [expr {$x - [dict get $e x1]}]
        lappend els $e
        set x [expr {$x + [wd $e] + $gap}]
    }
    set xr [expr {$x - $gap}]
    foreach e $side_right {
        dict set e rx [expr {$x - [dict get $e x1]}]
        lappend els $e
        set x [expr {$x + [wd $e] + $gap}]
        set xr [expr {$x - $gap}]
    }
    set x [expr {-$wc / 2.0 - $gap}]
    set xl [expr {-$wc / 2.0}]
    foreach e $side_left {
        dict set e rx [expr {$x - [dict get $e x2]}]
        set els [linsert $els 0 $e]
        set xl [expr {$x - [wd $e]}]
        set x [expr {$x - [wd $e] - $gap}]
    }
    return [list $els [expr {-$xl}] $xr]
}

# fill cells over the gate row from a to b
proc cpdac::fillrun {a b} {
    set out {}
    set x $a
    while {$x < $b - 0.01} {
        set left [expr {$b - $x}]
        foreach {fc fw} {sg13g2_fill_8 3.84 sg13g2_fill_4 1.92 sg13g2_fill_2 0.96 sg13g2_fill_1 0.48} {
            if {$fw <= $left + 0.001} break
        }
        lappend out [list $fc $x]
        set x [expr {$x + $fw}]
    }
    return $out
}

# the free y nearest to y0 within lo..hi for a shape of half height h,
# 0.25 um clear of the ones in the list named by busyvar; taken into it
proc cpdac::freey {busyvar y0 h lo hi} {
    upvar $busyvar busy
    for {set i 0} {$i < 4000} {incr i} {
        set y [sn [expr {$y0 + ($i % 2 ? -1 : 1) * ($i / 2) * 0.05}]]
        if {$y < $lo || $y > $hi} continue
        set ok 1
        foreach b $busy {
            lassign $b by bh
            if {abs($y - $by) < $h + $bh + 0.25} {set ok 0; break}
        }
        if {$ok} {
            lappend busy [list $y $h]
            return $y
        }
    }
    error "no free y near $y0"
}

# tracks for {net lowest-y x1 x2 half-height} items, in order: the
# lowest thin track at or above the net's lowest y whose spans stay 0.6 um
# clear, else a new track 0.3 um clear of the last; wide ones alone
proc cpdac::pack {items t0} {
    set tracks {}
    set out {}
    foreach it $items {
        lassign $it net m a b hh
        set done 0
        set i 0
        foreach tr $tracks {
            lassign $tr y th spans
            if {$y >= $m && $th == $hh && $hh < 0.2} {
                set free 1
                foreach sp $spans {
                    lassign $sp sa sb
                    if {$a < $sb + 0.6 && $sa < $b + 0.6} {set free 0; break}
                }
                if {$free} {
                    lappend spans [list $a $b]
                    lset tracks $i [list $y $th $spans]
                    lappend out $net $y
                    set done 1
                    break
                }
            }
            incr i
        }
        if {!$done} {
            set y [expr {$t0 + $hh - 0.15}]
            if {[llength $tracks]} {
                lassign [lindex $tracks end] ly lh
                set y [expr {$ly + $lh + $hh + 0.3}]
            }
            set y [expr {max($y, $m + $hh - 0.15)}]
            lappend tracks [list $y $hh [list [list $a $b]]]
            lappend out $net $y
        }
    }
    return $out
}

# --- the cell ---

proc cpdac::draw_cp {} {
    variable cp_pins
    variable cp_size
    variable cp_axis
    set oldunits [units]
    units internal

    if {[cellname list exists sg13g2_nand2_2] eq "0"} {
        gds readonly true
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    }
    # a new cell, never one read from a stale file; emptied if drawn before
    if {[cellname list exists cp] eq "0"} {cellname create cp}
    load cp
    select top cell
    select area
    delete
    select clear

    # NMOS rows, bottom up; each row is {left core right} about one axis,
    # left and right listed outwards from the core
    # MOS capacitors in slices of at most six fingers, ties between them
    set cn [lmap nf {6 5 5 6 5 5} {mos CN n 20 5 $nf vss ng vss}]
    # R3 and R4 as four 48 um segments in series (a 192 um bar would be
    # wider than the cell), R1 and R2 whole
    set rs [rstack R {
        {48 vcpd r3a} {48 r3a r3b} {48 r3b r3c} {48 r3c vcp}
        {48 vcnd r4a} {48 r4a r4b} {48 r4b r4c} {48 r4c vcn}
        {51 ibp pg} {51 ibn ng}}]
    set N1 [rowspec n [lrange $cn 0 1] {} [list [lindex $cn 2] $rs]]
    # output switches and buffer inputs: A left, dump on the axis, B mirrored
    set sw [list [mos M31A n 5 0.3 2 od outa tl] [mos M21A n 5 0.13 6 outa dna ncd] \
        [mos M22 n 5 0.13 6 xd dndump ncd] \
        [flip [mos M21B n 5 0.13 6 outb dnb_b ncd]] [flip [mos M31B n 5 0.3 2 od outb tl]]]
    set N2 [rowspec n [list [lindex $cn 3] [mos CNC n 20 5 5 vss vcn vss] [mos M4 n 0.8 2 1 vcnd vcnd vss]] \
        $sw [list [lindex $cn 4] [lindex $cn 5] [mos CNC n 20 5 4 vss vcn vss] \
        [mos M5 n 2.5 1 1 vcpd ibn vss]]]
    # sink units 5u/1u: M2 masters, M20 fixed, M20A-C switched, M30 tail
    lassign [ccarray n 5 1 {
        {M2 5 n1 ibn} {M20 35 ns ng} {M20A 2 nsw0 ng} {M20B 4 nsw1 ng}
        {M20C 8 nsw2 ng} {M30 10 tl ibn}} vss] N3a N4a
    set N3 [rowspec n [list [mos M2C n 4 0.3 5 ibn vcn n1]] $N3a \
        [list [mos M23 n 4 0.3 43 ncd vcn ns]]]
    # MN0 and MN1 in two fingers each: a lone 0.13 um gate's contact pad
    # is under Metal1's minimum area
    set N4 [rowspec n [list [mos M32 n 5 0.3 4 xd xd tl]] $N4a \
        [list [mos MN0 n 1 0.13 2 ns icp0 nsw0] [mos MN1 n 2 0.13 2 ns icp1 nsw1] \
        [mos MN2 n 4 0.13 2 ns icp2 nsw2]]]

    # kit gates: the A chains left of the axis, the B chains mirrored right,
    # the dump gates on the axis
    set core [list \
        [std x3b sg13g2_inv_8 {Y dna A dna1}] \
        [std x3a sg13g2_inv_2 {Y dna1 A dna0}] \
        [std x3 sg13g2_and2_2 {X dna0 A dn B sa}] \
        [std x1b sg13g2_inv_8 {Y upna A upna1}] \
        [std x1a sg13g2_inv_2 {Y upna1 A upna0}] \
        [std x1 sg13g2_nand2_2 {Y upna0 A up B sa}] \
        [std x5 sg13g2_nand2_2 {Y updump0 A upna0 B upnb0}] \
        [std x5a sg13g2_inv_2 {Y updump1 A updump0}] \
        [std x5b sg13g2_inv_8 {Y updump A updump1}] \
        [flip [std x6b sg13g2_inv_8 {Y dndump A dndump1}]] \
        [flip [std x6a sg13g2_inv_2 {Y dndump1 A dndump0}]] \
        [flip [std x6 sg13g2_nor2_2 {Y dndump0 A dna0 B dnb0}]] \
        [flip [std x2 sg13g2_nand2_2 {Y upnb0 A up B sb}]] \
        [flip [std x2a sg13g2_inv_2 {Y upnb1 A upnb0}]] \
        [flip [std x2b sg13g2_inv_8 {Y upnb A upnb1}]] \
        [flip [std x4 sg13g2_and2_2 {X dnb0 A dn B sb}]] \
        [flip [std x4a sg13g2_inv_2 {Y dnb1 A dnb0}]] \
        [flip [std x4b sg13g2_inv_8 {Y dnb_b A dnb1}]]]
    set S [rowspec s [list [std xi1 sg13g2_inv_1 {Y icpb1 A icp1}] \
        [std xi0 sg13g2_inv_1 {Y icpb0 A icp0}]] $core \
        [list [std xi2 sg13g2_inv_1 {Y icpb2 A icp2}]]]

    # PMOS rows, bottom up
    set P1 [rowspec p \
        [list [mos M1C p 6 0.2 5 ibp vcp p1] [mos M13 p 6 0.2 43 pcd vcp ps]] \
        [list [mos M33 p 5 0.5 2 od od vdd] [mos M11A p 5 0.13 3 outa upna pcd] \
        [mos M12 p 5 0.13 3 xd updump pcd] [flip [mos M11B p 5 0.13 3 outb upnb pcd]] \
        [flip [mos M34 p 5 0.5 2 xd od vdd]]] \
        [list [mos MS2 p 4 0.13 8 ps icpb2 psw2] [mos MS1 p 4 0.13 4 ps icpb1 psw1] \
        [mos MS0 p 4 0.13 2 ps icpb0 psw0] \
        [mos M6 p 1.4 0.8 1 vcpd vcpd vdd] [mos M3 p 10 1 1 vcnd ibp vdd]]]
    # source units 20u/1u: M1 masters, M10 fixed, M10A-C switched
    lassign [ccarray p 20 1 {
        {M1 5 p1 ibp} {M10 35 ps pg} {M10A 2 psw0 pg} {M10B 4 psw1 pg}
        {M10C 8 psw2 pg}} vdd] P2a P3a
    set cpl [lmap nf {5 5 5 5 6 6} {mos CP p 20 5 $nf vdd pg vdd}]
    set P2 [rowspec p [lrange $cpl 0 0] $P2a [lrange $cpl 1 1]]
    set P3 [rowspec p [lrange $cpl 2 2] $P3a [lrange $cpl 3 3]]
    set P4 [rowspec p [list [lindex $cpl 4] [mos CPC p 20 5 5 vdd vcp vdd]] {} \
        [list [lindex $cpl 5] [mos CPC p 20 5 4 vdd vcp vdd]]]

    # the axis: far enough right for every row's left part, on the gate
    # row's 0.48 um grid
    set xin 2.0
    set xl 1.2
    set xs0 [expr {$xl - 0.24}]
    set lx 0.0
    set rx 0.0
    foreach r [list $N1 $N2 $N3 $N4 $S $P1 $P2 $P3 $P4] {
        set lx [expr {max($lx, [lindex $r 1])}]
        set rx [expr {max($rx, [lindex $r 2])}]
    }
    set k [expr {int(ceil(($xl + $xin + $lx - [lindex $S 1] - $xs0) / 0.48 - 1e-6))}]
    set xc [expr {$xs0 + [lindex $S 1] + $k * 0.48}]
    set ns [expr {int(ceil(($xc + $rx + $xin - $xs0) / 0.48))}]
    set xend [expr {$xs0 + $ns * 0.48}]
    set xr [expr {$xend - 0.24}]
    set cp_axis $xc

    set place {}
    foreach r [list $N1 $N2 $N3 $N4 $S $P1 $P2 $P3 $P4] {
        lappend place [lmap e [lindex $r 0] {dict set e ox [expr {$xc + [dict get $e rx]}]}]
    }
    set nrows [lrange $place 0 3]
    set S [lindex $place 4]
    set prows [lrange $place 5 8]
    # gate row: fill from the ring sides to the cells
    set xa 1e9
    set xb -1e9
    foreach e $S {
        set xa [expr {min($xa, [dict get $e ox] + [dict get $e x1])}]
        set xb [expr {max($xb, [dict get $e ox] + [dict get $e x2])}]
    }
    set fills [concat [fillrun $xs0 $xa] [fillrun $xb $xend]]

    # zones: each channel has a low zone (pins rising from the row below)
    # and a high zone (pins dropping from the row above)
    set seq {}
    foreach r $nrows {lappend seq $r}
    lappend seq STD
    foreach r $prows {lappend seq $r}
    # pins per zone, zone k low = row k-1 up pins, high = row k down pins
    set nr [llength $seq]
    for {set k 0} {$k <= $nr} {incr k} {set zl($k) {}; set zh($k) {}}
    for {set k 0} {$k < $nr} {incr k} {
        set r [lindex $seq $k]
        if {$r eq "STD"} {
            foreach e $S {
                foreach p [dict get $e pins] {
                    lassign $p net px py kind
                    set ax [expr {[dict get $e ox] + $px}]
                    if {$kind eq "stdup"} {
                        lappend zl([expr {$k + 1}]) [list $net $ax $py $kind $k]
                    } else {
                        lappend zh($k) [list $net $ax $py $kind $k]
                    }
                }
            }
            continue
        }
        foreach e $r {
            foreach p [dict get $e pins] {
                lassign $p net px py kind ylo
                set ax [expr {[dict get $e ox] + $px}]
                if {$kind eq "up"} {
                    lappend zl([expr {$k + 1}]) [list $net $ax $py up $k [dict get $e y1] $ylo]
                } else {
                    lappend zh($k) [list $net $ax $py down $k [dict get $e y1]]
                }
            }
        }
    }
    # the top channel's high zone is empty
    set ports {vdd vss up upb dn dnb sa sb outa outb ibp ibn icp2 icp1 icp0}
    # nets per zone and nets that need a spine
    foreach z {l h} {
        for {set k 0} {$k <= $nr} {incr k} {
            set nets {}
            foreach p [set z${z}($k)] {
                set net [lindex $p 0]
                if {[lsearch $nets $net] < 0} {lappend nets $net}
            }
            set znets($z,$k) [lsort $nets]
            foreach net $nets {lappend nzones($net) $z$k}
        }
    }
    set spines {}
    foreach net [lsort [array names nzones]] {
        if {[llength $nzones($net)] > 1 || [lsearch $ports $net] >= 0} {
            lappend spines $net
        }
    }
    # corridor of spines right of the rings, pads at the right edge:
    # vss, the logic's nets, vdd, the analog nets (the supplies on 2 um of
    # Metal1, as they carry the mirrors' currents, and vdd shields the
    # analog spines from the switching ones); ports nearest the pads
    set logic {up dn sa sb icp0 icp1 icp2 icpb0 icpb1 icpb2 upna upnb updump
        dna dnb_b dndump upna0 upnb0 upna1 upnb1 dna0 dnb0 dna1 dnb1
        updump0 updump1 dndump0 dndump1}
    foreach g {li lo ai ao} {set grp($g) {}}
    foreach net $spines {
        if {$net in {vdd vss}} continue
        set g [expr {$net in $logic ? "l" : "a"}][expr {$net in $ports ? "o" : "i"}]
        lappend grp($g) $net
    }
    set spines [concat {vss vdd} $grp(li) $grp(lo) $grp(ai) $grp(ao)]
    set xc0 [expr {$xr + 1.5}]
    set sx(vss) [expr {$xc0 + 1.0}]
    set x [expr {$xc0 + 2.7}]
    foreach net [concat $grp(li) $grp(lo)] {set sx($net) $x; set x [expr {$x + 0.6}]}
    set sx(vdd) [expr {$x + 1.1}]
    set x [expr {$x + 2.8}]
    foreach net [concat $grp(ai) $grp(ao)] {set sx($net) $x; set x [expr {$x + 0.6}]}
    set W [expr {$x - 0.6 + 2.5}]

    # y placement: the tracks of a row's sources and drains run over the
    # row itself from 1 um above its bottom, each net as low as all its
    # pins reach; the gate tracks of the row above follow in the channel;
    # nets whose spans part share a track
    set kstd [lsearch $seq STD]
    set twins {outa outb upna upnb dna dnb_b upna0 upnb0 upna1 upnb1
        dna0 dnb0 dna1 dnb1 sa sb}
    set ybase 0.9
    set ylast $ybase
    set rowy {}
    for {set k 0} {$k <= $nr} {incr k} {
        set t [expr {$ybase + 1.2}]
        foreach z {l h} {
            if {$z eq "l" && $k == 0} continue
            if {$z eq "l"} {
                lassign [lindex $rowy end] - yb yt
                set t [expr {$yb + 1.0}]
            }
            set lo {}
            set xa {}
            set xb {}
            foreach p [set z${z}($k)] {
                lassign $p net px py kind rk ry1 ylo
                if {$z eq "h"} {
                    set m $t
                } elseif {[string match std* $kind]} {
                    set m [expr {$yt + 0.35 + 0.6}]
                } else {
                    set m [expr {$yb - $ry1 + $ylo}]
                }
                if {![dict exists $lo $net] || [dict get $lo $net] < $m} {dict set lo $net $m}
                if {![dict exists $xa $net] || [dict get $xa $net] > $px} {dict set xa $net $px}
                if {![dict exists $xb $net] || [dict get $xb $net] < $px} {dict set xb $net $px}
            }
            # an A net's track and its B twin's as long as each other: the
            # shorter one runs on past its last pin (equal wire loads)
            foreach {na nb} $twins {
                if {![dict exists $xa $na] || ![dict exists $xa $nb]} continue
                set len {}
                foreach n [list $na $nb] {
                    set b [dict get $xb $n]
                    if {[info exists sx($n)]} {set b $sx($n)}
                    dict set len $n [expr {$b - [dict get $xa $n]}]
                }
                set d [expr {[dict get $len $na] - [dict get $len $nb]}]
                set n [expr {$d > 0 ? $nb : $na}]
                dict set xa $n [expr {[dict get $xa $n] - abs($d)}]
                set ext($z,$k,$n) [dict get $xa $n]
            }
            # gate tracks: bias and analog nets next to the analog tracks
            # below, the logic's away from them (next to them above the gate row)
            if {$z eq "h"} {
                set an {}
                set ln {}
                dict for {net m} $lo {
                    if {$net in $logic} {lappend ln $net $m} else {lappend an $net $m}
                }
                set lo [expr {$k == $kstd + 1 ? [concat $ln $an] : [concat $an $ln]}]
            }
            set items {}
            foreach {net m} [lsort -real -stride 2 -index 1 $lo] {
                set b [dict get $xb $net]
                if {[info exists sx($net)]} {set b $sx($net)}
                # supplies of a row's sources: a 1.2 um strap
                set hh [expr {$z eq "l" && $net in {vdd vss} ? 0.6 : 0.15}]
                set th($z,$k,$net) $hh
                lappend items [list $net $m [expr {[dict get $xa $net] - 0.2}] [expr {$b + 0.2}] $hh]
            }
            foreach {net y} [pack $items $t] {
                set ty($z,$k,$net) $y
                set ylast [expr {max($ylast, $y + $th($z,$k,$net) - 0.15)}]
            }
            if {$z eq "l"} {set t [expr {max($yt + 0.6, $ylast + 0.9)}]}
        }
        set ytop [expr {max($ylast + 1.2, $ybase + 1.2)}]
        if {$k == $nr} break
        set r [lindex $seq $k]
        if {$r eq "STD"} {
            set ys [expr {$ytop + 0.3}]
            lappend rowy [list $ys [expr {$ys - 0.22}] [expr {$ys + 4.0}]]
            set ybase [expr {$ys + 4.0}]
            continue
        }
        set h 0.0
        foreach e $r {set h [expr {max($h, [dict get $e y2] - [dict get $e y1])}]}
        lappend rowy [list $ytop $ytop [expr {$ytop + $h}]]
        set ybase [expr {$ytop + $h}]
    }
    set ytopring [expr {$ytop + 0.3}]
    set ys [lindex $rowy $kstd 0]

    set H [expr {$ytopring + 0.9}]
    set cp_size [list $W $H]

    # --- paint ---
    # instances
    for {set k 0} {$k < $nr} {incr k} {
        set r [lindex $seq $k]
        if {$r eq "STD"} {
            foreach e $S {
                lassign [lindex [dict get $e insts] 0] c o
                getcell $c $o child 0 0 parent [iu [dict get $e ox]] [iu $ys]
            }
            foreach f $fills {
                getcell [lindex $f 0] child 0 0 parent [iu [lindex $f 1]] [iu $ys]
            }
            continue
        }
        set yb [lindex $rowy $k 1]
        foreach e $r {
            set oy [expr {$yb - [dict get $e y1]}]
            if {[dict exists $e paint]} {
                set ox [dict get $e ox]
                foreach pr [dict get $e paint] {
                    lassign $pr ly a b c d
                    rect $ly [expr {$ox + $a}] [expr {$oy + $b}] [expr {$ox + $c}] [expr {$oy + $d}]
                }
            }
            foreach in [dict get $e insts] {
                lassign $in c orient dx dy
                set px [iu [expr {[dict get $e ox] + $dx}]]
                set py [iu [expr {$oy + $dy}]]
                if {$orient == 0} {
                    getcell $c child 0 0 parent $px $py
                } else {
                    getcell $c $orient child 0 0 parent $px $py
                }
            }
        }
    }

    # guard rings: ptap around the NMOS rows up to the gate row's vss rail,
    # ntap in the NWell of the PMOS rows from the gate row's vdd rail
    set yvdd [expr {$ys + 3.78}]
    foreach {y1 y2 dt ct} [list 0.6 $ys psd psc $yvdd $ytopring nsd nsc] {
        set dy1 [expr {$y1 == 0.6 ? 0.3 : $y1 + 0.6}]
        set dy2 [expr {$y2 == $ytopring ? $y2 + 0.3 : $y2 - 0.6}]
        foreach xx [list $xl $xr] {
            rect metal1 [expr {$xx - 0.15}] [expr {$y1 - 0.15}] [expr {$xx + 0.15}] [expr {$y2 + 0.15}]
            rect $dt [expr {$xx - 0.3}] $dy1 [expr {$xx + 0.3}] $dy2
            rect $ct [expr {$xx - 0.1}] [expr {$dy1 + 0.2}] [expr {$xx + 0.1}] [expr {$dy2 - 0.2}]
        }
        set yy [expr {$y1 == 0.6 ? $y1 : $y2}]
        rect metal1 [expr {$xl - 0.15}] [expr {$yy - 0.15}] [expr {$xr + 0.15}] [expr {$yy + 0.15}]
        rect $dt [expr {$xl - 0.3}] [expr {$yy - 0.3}] [expr {$xr + 0.3}] [expr {$yy + 0.3}]
        rect $ct [expr {$xl - 0.1}] [expr {$yy - 0.1}] [expr {$xr + 0.1}] [expr {$yy + 0.1}]
    }
    rect nwell [expr {$xl - 0.8}] [expr {$yvdd - 0.2}] [expr {$xr + 0.8}] [expr {$ytopring + 0.7}]

    # supply rails on metal2, tied to the ring sides
    rect metal2 0 0 $W 1.2
    rect metal2 0 [expr {$ytopring - 0.6}] $W $H
    for {set x [expr {$xl + 1.0}]} {$x < $xr - 0.5} {set x [expr {$x + 2.0}]} {
        v1 $x 0.6
        v1 $x $ytopring
    }

    # channels
    for {set k 0} {$k <= $nr} {incr k} {
        foreach z {l h} {
            foreach net $znets($z,$k) {
                set t $ty($z,$k,$net)
                set xs {}
                foreach p [set z${z}($k)] {
                    lassign $p pn px py kind rk ry1
                    if {$pn ne $net} continue
                    lappend xs $px
                    if {[string match std* $kind]} {
                        # via on the pin, metal2 over the cell, metal1 onwards
                        set ay [sn [expr {$ys + $py}]]
                        set px [sn $px]
                        if {$kind eq "stdup"} {
                            set yv [expr {$ys + 3.78 + 0.22 + 0.35}]
                        } else {
                            set yv [expr {$ys - 0.22 - 0.35}]
                        }
                        vw metal2 $px [expr {$ay - 0.15}] $yv
                        rect metal2 [expr {$px - 0.11}] [expr {$ay - 0.15}] [expr {$px + 0.11}] [expr {$ay + 0.15}]
                        rect via1 [expr {$px - 0.1}] [expr {$ay - 0.1}] [expr {$px + 0.1}] [expr {$ay + 0.1}]
                        v1 $px $yv
                        vw metal1 $px $yv $t
                    } else {
                        set r [lindex $seq $rk]
                        set yb [lindex $rowy $rk 1]
                        set ay [expr {$yb - $ry1 + $py}]
                        # as wide as a source or drain column, so no notch
                        set px [sn $px]
                        rect metal1 [expr {$px - 0.13}] $ay [expr {$px + 0.13}] $t
                    }
                    if {$th($z,$k,$net) > 0.2} {
                        rect metal1 [expr {[sn $px] - 0.11}] [expr {$t - 0.3}] [expr {[sn $px] + 0.11}] [expr {$t + 0.3}]
                        v1 $px [expr {$t - 0.3}]
                        v1 $px [expr {$t + 0.3}]
                    } else {
                        v1 $px $t
                    }
                }
                if {[info exists ext($z,$k,$net)]} {lappend xs $ext($z,$k,$net)}
                set xs [lsort -real $xs]
                set x1 [expr {[lindex $xs 0] - 0.15}]
                set x2 [expr {[lindex $xs end] + 0.15}]
                if {$net in {vdd vss}} {
                    # onto the wide spine through a row of vias
                    set x2 [expr {$sx($net) + 1.0}]
                    foreach dx {-0.6 0.0 0.6} {
                        foreach dy [expr {$th($z,$k,$net) > 0.2 ? {-0.3 0.3} : {0.0}}] {
                            v1 [expr {$sx($net) + $dx}] [expr {$t + $dy}]
                        }
                    }
                } elseif {[info exists sx($net)]} {
                    set x2 [expr {$sx($net) + 0.15}]
                    v1 $sx($net) $t
                }
                set hh [expr {max(0.12, $th($z,$k,$net))}]
                rect metal2 $x1 [expr {$t - $hh}] $x2 [expr {$t + $hh}]
                lappend spy($net) $t
            }
        }
    }
    # spines; the supplies reach their rails
    lappend spy(vss) 0.6
    lappend spy(vdd) $ytopring
    foreach net {vss vdd} yy [list 0.6 $ytopring] {
        foreach dx {-0.6 0.0 0.6} {v1 [expr {$sx($net) + $dx}] $yy}
    }
    # the gate row's rails straight to the supply spines as well
    foreach net {vss vdd} yy [list $ys [expr {$ys + 3.78}]] {
        rect metal2 [expr {$xend - 3.0}] [expr {$yy - 0.2}] [expr {$sx($net) + 1.0}] [expr {$yy + 0.2}]
        foreach x [list [expr {$xend - 2.5}] [expr {$xend - 1.7}] [expr {$sx($net) - 0.6}] $sx($net) [expr {$sx($net) + 0.6}]] {
            v1 $x $yy
        }
        lappend spy($net) $yy
    }

    # ports: metal3 pads at the right edge, spread over the height, their
    # lines on metal2 clear of every track
    set pads [list [list 0.6 0.85] [list $ytopring 0.85] [list $ys 0.7] [list [expr {$ys + 3.78}] 0.7]]
    set cp_pins {}
    set pw 1.0
    set i 0
    foreach net $ports {
        if {$net eq "vss"} {
            set py 0.6
        } elseif {$net eq "vdd"} {
            set py $ytopring
        } else {
            # clear of the pads, its own tracks and the tracks that cross its line
            set busy $pads
            foreach key [array names ty] {
                set tn [lindex [split $key ,] 2]
                if {[info exists sx($net)] && [info exists sx($tn)] && $sx($tn) >= $sx($net)} {
                    lappend busy [list $ty($key) 0.15]
                }
            }
            set py [freey busy [expr {4.0 + $i * ($H - 8.0) / 12.0}] 0.15 2.0 [expr {$H - 2.0}]]
            lappend pads [list $py 0.85]
            incr i
            if {[info exists sx($net)]} {
                v1 $sx($net) $py
                lappend spy($net) $py
                hw metal2 $py $sx($net) $W
            }
        }
        set x1 [expr {$W - $pw}]
        set y1 [expr {$py - $pw / 2}]
        rect metal2 $x1 [expr {$y1 + 0.1}] $W [expr {$y1 + $pw - 0.1}]
        rect metal3 $x1 $y1 $W [expr {$y1 + $pw}]
        foreach dx {0.29 0.71} {
            foreach dy {-0.21 0.21} {
                set vx [expr {$x1 + $dx}]
                set vy [expr {$py + $dy}]
                rect via2 [expr {$vx - 0.1}] [expr {$vy - 0.1}] [expr {$vx + 0.1}] [expr {$vy + 0.1}]
            }
        }
        box values [iu $x1] [iu $y1] [iu $W] [iu [expr {$y1 + $pw}]]
        label $net c metal3
        port make
        dict set cp_pins $net [list $x1 $y1 $W [expr {$y1 + $pw}]]
    }
    # MIMs from the kit generator over the MOS rows: bottom plates on
    # Metal5 tabs down to the supply rails, top plates on TopMetal1 straps
    # to their spines; C3 left and C2 right in the NMOS half so that C3's
    # strap passes above C2, C1 under the vdd rail
    set mims [list \
        [list C3 50 vss xd [expr {$xl + 4.0}] 3.0 lo] \
        [list C2 26 vss vcn [expr {$xr - 4.0 - 27.2}] 3.0 lo] \
        [list C1 26 vdd vcp [expr {$xr - 4.0 - 27.2}] [expr {$ytopring - 1.5 - 27.2}] hi]]
    set c2top [expr {3.0 + 27.2}]
    foreach m $mims {
        lassign $m mn sz bot top mx my side
        set key "mim/$sz"
        set c [mkcell $key sg13g2::cap_cmim w $sz l $sz m 1 doports 0]
        lassign [bbox $key] bx1 by1 bx2 by2
        set cx [expr {$mx - $bx1}]
        set cy [expr {$my - $by1}]
        getcell $c child 0 0 parent [iu $cx] [iu $cy]
        set half [expr {$sz / 2.0 + 0.6}]
        # bottom plate tab and stacks onto the rail, between the ring's vias
        set tx [expr {$xl + 2.0 * round(($cx - $xl) / 2.0)}]
        if {$side eq "lo"} {
            rect metal5 [expr {$tx - 2.0}] 0.1 [expr {$tx + 2.0}] [expr {$cy - $half + 0.1}]
            set ry 0.6
        } else {
            rect metal5 [expr {$tx - 2.0}] [expr {$cy + $half - 0.1}] [expr {$tx + 2.0}] [expr {$ytopring + 0.5}]
            set ry $ytopring
        }
        stack [expr {$tx - 1.0}] $ry 5
        stack [expr {$tx + 1.0}] $ry 5
        # top plate strap at a row band clear of the ports and of C2
        # on the top net's own track nearest the middle, left of its spine
        set lo [expr {$cy - $half + 2.0}]
        if {$mn eq "C3"} {set lo [expr {max($lo, $c2top + 2.0)}]}
        set hi [expr {$cy + $half - 2.0}]
        set sy {}
        foreach key [array names ty *,$top] {
            set t $ty($key)
            if {$t < $lo || $t > $hi} continue
            if {$sy eq "" || abs($t - $cy) < abs($sy - $cy)} {set sy $t}
        }
        set lx [expr {$sx($top) - 0.3}]
        rect metal6 $cx [expr {$sy - 1.0}] [expr {$lx + 1.0}] [expr {$sy + 1.0}]
        rect metal5 [expr {$lx - 1.0}] [expr {$sy - 1.0}] [expr {$lx + 1.0}] [expr {$sy + 1.0}]
        rect via5 [expr {$lx - 0.31}] [expr {$sy - 0.31}] [expr {$lx + 0.31}] [expr {$sy + 0.31}]
        rect metal2 [expr {$lx - 0.2}] [expr {$sy - 0.2}] [expr {$sx($top) + 0.11}] [expr {$sy + 0.2}]
        foreach {ml vl} {metal3 via2 metal4 via3 metal5 via4} {
            rect $ml [expr {$lx - 0.2}] [expr {$sy - 0.2}] [expr {$lx + 0.2}] [expr {$sy + 0.2}]
            rect $vl [expr {$lx - 0.1}] [expr {$sy - 0.1}] [expr {$lx + 0.1}] [expr {$sy + 0.1}]
        }
    }

    foreach net $spines {
        set ys_ [lsort -real $spy($net)]
        set hw_ [expr {$net in {vdd vss} ? 1.0 : 0.1}]
        rect metal1 [expr {$sx($net) - $hw_}] [expr {[lindex $ys_ 0] - 0.15}] \
            [expr {$sx($net) + $hw_}] [expr {[lindex $ys_ end] + 0.15}]
    }

    select clear
    box values 0 0 0 0
    catch {units {*}$oldunits}
}

proc cpdac::pins_cp {} {
    variable cp_pins
    return $cp_pins
}
