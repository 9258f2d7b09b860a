# Run from the output folder: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc popfe_core.tcl
# Devices come from the kit's generators; every connection is a straight met1 stub from a device
# terminal to its net's met2 track in the channel above or below the row, and nets that leave a
# channel climb a met3 riser on the left. Coordinates are in um.

# GRID AND PAINT
proc grid {v} { return [expr {round($v / 0.005) * 0.005}] }
proc um {v} { return [format %.3fum [grid $v]] }
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc square {layer x y half} { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }
proc via1 {x y} { square m1 $x $y 0.16; square m2 $x $y 0.16; square via1 $x $y 0.13 }
proc via2 {x y} { square m2 $x $y 0.21; square m3 $x $y 0.21; square via2 $x $y 0.16 }
proc via3 {x y} { square m3 $x $y 0.21; square m4 $x $y 0.21; square via3 $x $y 0.16 }

# DEVICE GENERATION
# gen returns a record of the generated cell in its own coordinates: S/D columns and gate pads
# (from the li-to-met1 contacts), the guard ring's outer box and its left contact strip.
proc parse_mag {def} {
    set f [open $def.mag]
    set sect ""
    set rec [dict create viali {} tap {} well {} capm {} capc {} plate {} via3 {}]
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> sect]} { continue }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} { continue }
        set r [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
        switch $sect {
            viali { dict lappend rec viali $r }
            psubdiff - nsubdiff { dict lappend rec tap $r }
            nwell { dict lappend rec well $r }
            mimcap { dict lappend rec capm $r }
            mimcapcontact { dict lappend rec capc $r }
            metal3 { dict lappend rec plate $r }
            via3 { dict lappend rec via3 $r }
        }
    }
    close $f
    return $rec
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

set generated 0
proc gen {type args} {
    global generated
    incr generated
    set name g$generated
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set def [instance list celldef $name]
    delete
    writeall force $def
    set rec [parse_mag $def]
    dict set rec def $def
    return $rec
}

# A MOS array: one generated device of nf fingers whose columns and gates take the nets listed, so
# that pairs, dummies and mirrors share one diffusion. side up puts the gate pads on top.
proc mos {type w l side cols gates {ringnet ""}} {
    set nf [llength $gates]
    if {[llength $cols] != $nf + 1} { error "mos $type: [llength $cols] columns for $nf fingers" }
    set topc [expr {$side eq "up"}]
    set extra {}
    if {$ringnet ne ""} { set extra {viagl 100} }
    set rec [gen $type w $w l $l nf $nf topc $topc botc [expr {!$topc}] {*}$extra]
    set ring [bounds [dict get $rec tap]]
    lassign $ring rx1 ry1 rx2 ry2
    set sd {}; set pads {}; set ringc {}
    foreach r [dict get $rec viali] {
        lassign $r a b c d
        if {$a < $rx1 + 0.2} { lappend ringc $r; continue }
        if {$d - $b > 0.2} { lappend sd $r } else { lappend pads $r }
    }
    set sd [lsort -real -index 0 $sd]
    set pads [lsort -real -index 0 $pads]
    if {[llength $sd] != $nf + 1 || [llength $pads] != $nf} {
        error "mos $type w $w l $l nf $nf: [llength $sd] columns and [llength $pads] gate pads found"
    }
    set sdtop [lindex [bounds $sd] 3]
    foreach p $pads {
        set above [expr {[lindex $p 1] > $sdtop}]
        if {$above != $topc} { error "mos $type l $l: gate pad on the wrong side" }
    }
    dict set rec cols $cols
    dict set rec gates $gates
    dict set rec sd $sd
    dict set rec pads $pads
    dict set rec ring $ring
    dict set rec ringc $ringc
    dict set rec ringnet $ringnet
    dict set rec side $side
    dict set rec kind mos
    return $rec
}


# A MIM whose top plate (capm, up through via3 to met4) is the first terminal.
proc mim {w l top bottom} {
    set rec [gen sky130_fd_pr__cap_mim_m3_1 w $w l $l wmin 1.0 lmin 1.0]
    dict set rec kind mim
    dict set rec nets [list $top $bottom]
    return $rec
}

# ROWS
# Rows fill from x = 0 to the right with their guard rings bottom-aligned, and are joined in li
# along the bottom ring; an iso array keeps its own well and ring. A row is P (outside the deep
# n-well) or N (inside it).
set rows {}
set spacing 0.7
proc row {kind args} {
    global rows
    lappend rows [dict create kind $kind items $args]
}
proc gap {w} { return [dict create kind gap width $w] }
proc iso {rec} { dict set rec iso 1; return $rec }

# CHANNEL ROUTING
set pitch 0.52
set margin 0.55
set terminals {}
set mims [dict create]
set channel_min {}
set channel_order {}
set channel_quiet {}
set riser_target {}
set ports {}

proc place_rows {} {
    global rows spacing
    set placed {}
    foreach r $rows {
        set x 0.0
        set items {}
        foreach it [dict get $r items] {
            if {[dict get $it kind] eq "gap"} { set x [expr {$x + [dict get $it width]}]; continue }
            lassign [dict get $it ring] rx1 ry1 rx2 ry2
            dict set it ox [grid [expr {$x - $rx1}]]
            lappend items $it
            set x [expr {$x + $rx2 - $rx1 + $spacing}]
        }
        set h 0
        foreach it $items {
            lassign [dict get $it ring] rx1 ry1 rx2 ry2
            set h [expr {max($h, $ry2 - $ry1)}]
        }
        dict set r items $items
        dict set r height $h
        dict set r width [expr {$x - $spacing}]
        lappend placed $r
    }
    set rows $placed
}

# Terminals of every array in row r: S/D columns and the ring contact go to the channel on the
# side away from the gates, gate pads to the channel on the gate side. Ordinates are relative to
# the row's bottom.
proc row_terminals {ri} {
    global rows
    set out {}
    foreach it [dict get [lindex $rows $ri] items] {
        set ox [dict get $it ox]
        lassign [dict get $it ring] rx1 ry1 rx2 ry2
        set oy [expr {-$ry1}]
        set up [expr {[dict get $it side] eq "up"}]
        set sdch [expr {$up ? $ri + 1 : $ri}]
        set gch [expr {$up ? $ri : $ri + 1}]
        foreach r [dict get $it sd] net [dict get $it cols] {
            lassign $r a b c d
            set x [expr {$ox + ($a + $c) / 2.0}]
            if {$up} { lappend out [list $net $sdch $x [expr {$oy + $b + 0.05}] down 0.23] } \
            else { lappend out [list $net $sdch $x [expr {$oy + $d - 0.05}] up 0.23] }
        }
        foreach r [dict get $it pads] net [dict get $it gates] {
            lassign $r a b c d
            set x [expr {$ox + ($a + $c) / 2.0}]
            if {$up} { lappend out [list $net $gch $x [expr {$oy + $d - 0.05}] up 0.23] } \
            else { lappend out [list $net $gch $x [expr {$oy + $b + 0.05}] down 0.23] }
        }
        if {[dict get $it ringnet] ne ""} {
            lassign [bounds [dict get $it ringc]] a b c d
            set x [expr {$ox + ($a + $c) / 2.0}]
            if {$up} { lappend out [list [dict get $it ringnet] $sdch $x [expr {$oy + $b + 0.05}] down 0.23] } \
            else { lappend out [list [dict get $it ringnet] $sdch $x [expr {$oy + $d - 0.05}] up 0.23] }
        }
    }
    return $out
}

# Overlap of two rectangles grown by a spacing: true where they come too close.
proc near {r1 r2 s} {
    lassign $r1 a1 b1 c1 d1
    lassign $r2 a2 b2 c2 d2
    return [expr {$a1 < $c2 + $s && $a2 < $c1 + $s && $b1 < $d2 + $s && $b2 < $d1 + $s}]
}

proc build {} {
    global rows terminals mims channel_min channel_order channel_quiet ports pitch margin riser
    set nrows [llength $rows]

    # TERMINALS BY CHANNEL
    set terms {}
    for {set ri 0} {$ri < $nrows} {incr ri} {
        foreach t [row_terminals $ri] { lappend terms [concat $t $ri] }
    }
    foreach m [dict values $mims] {
        foreach access [list [dict get $m top_at] [dict get $m bottom_at]] net [dict get $m nets] {
            lassign $access ch x
            lappend terms [list $net $ch $x 0 via 0 -1]
        }
    }
    set chnets [dict create]
    foreach t $terms {
        lassign $t net ch x y dir
        dict lappend chnets $ch $net
    }
    set channels [dict create]
    set netch [dict create]
    for {set c 0} {$c <= $nrows} {incr c} {
        set nets {}
        if {[dict exists $chnets $c]} { set nets [lsort -unique [dict get $chnets $c]] }
        dict set channels $c $nets
        foreach n $nets { dict lappend netch $n $c }
    }

    # RISERS
    # Each riser stands near the middle of its own terminals, clear of the other risers that share
    # its channels and of the zones in riser_keepout (MIMs and the input cage, each over all channels
    # or over a range of them); tracks then stay short. Switching nets keep a wider berth from analog
    # risers.
    global switching riser_keepout switching_keepout riser_target
    set xs [dict create]
    foreach t $terms {
        lassign $t net ch x
        dict lappend xs $net $x
    }
    set riser [dict create]
    set span [dict create]
    set nets {}
    foreach n [dict keys $netch] { if {[llength [dict get $netch $n]] > 1} { lappend nets $n } }
    set nets [lsort -command {apply {{a b} {
        upvar netch netch
        expr {[llength [dict get $netch $b]] - [llength [dict get $netch $a]]}
    }}} $nets]
    foreach n $nets {
        set chs [dict get $netch $n]
        set lo [tcl::mathfunc::min {*}$chs]
        set hi [tcl::mathfunc::max {*}$chs]
        set v [lsort -real [dict get $xs $n]]
        set target [lindex $v [expr {[llength $v] / 2}]]
        if {[dict exists $riser_target $n]} { set target [dict get $riser_target $n] }
        set found ""
        for {set k 0} {$k < 4000 && $found eq ""} {incr k} {
            foreach sign {1 -1} {
                set x [grid [expr {$target + $sign * 0.05 * $k}]]
                set ok 1
                set zones $riser_keepout
                if {$n in $switching} { set zones [concat $zones $switching_keepout] }
                foreach z $zones {
                    lassign $z z1 z2 zlo zhi
                    if {$zlo ne "" && ($hi < $zlo || $lo > $zhi)} { continue }
                    if {$x > $z1 && $x < $z2} { set ok 0 }
                }
                dict for {m mx} $riser {
                    lassign [dict get $span $m] mlo mhi
                    if {$mhi < $lo || $mlo > $hi} { continue }
                    set need [expr {(($n in $switching) != ($m in $switching)) ? 1.5 : 0.9}]
                    if {abs($mx - $x) < $need} { set ok 0 }
                }
                if {$ok} { set found $x; break }
            }
        }
        if {$found eq ""} { error "no place for the riser of $n" }
        dict set riser $n $found
        dict set span $n [list $lo $hi]
    }
    foreach n $ports {
        if {![dict exists $netch $n]} { error "port $n has no terminal" }
    }

    # TRACK ORDER: nets fed only from above on top, from both sides in the middle, from below last
    set order [dict create]
    dict for {c nets} $channels {
        set groups [dict create a {} b {} c {}]
        foreach n $nets {
            set down 0; set up 0
            foreach t $terms {
                lassign $t net ch x y dir
                if {$net ne $n || $ch != $c} { continue }
                if {$dir eq "down"} { set down 1 }
                if {$dir eq "up"} { set up 1 }
            }
            if {$down && !$up} { dict lappend groups a $n } \
            elseif {$up && !$down} { dict lappend groups c $n } \
            else { dict lappend groups b $n }
        }
        # A net fed from above must lie above any net fed from below at nearly the same abscissa.
        set pending {}
        if {[dict exists $channel_order $c]} {
            foreach n [dict get $channel_order $c] { if {$n in [dict get $groups b]} { lappend pending $n } }
        }
        foreach n [dict get $groups b] { if {$n ni $pending} { lappend pending $n } }
        set below [dict create]
        foreach t1 $terms {
            lassign $t1 n1 c1 x1 y1 d1
            if {$c1 != $c || $d1 ne "down" || $n1 ni $pending} { continue }
            foreach t2 $terms {
                lassign $t2 n2 c2 x2 y2 d2
                if {$c2 != $c || $d2 ne "up" || $n2 eq $n1 || $n2 ni $pending} { continue }
                if {abs($x1 - $x2) < 0.45} { dict lappend below $n2 $n1 }
            }
        }
        set middle {}
        while {[llength $pending]} {
            set pick ""
            foreach n $pending {
                set ready 1
                if {[dict exists $below $n]} {
                    foreach a [dict get $below $n] { if {$a in $pending} { set ready 0 } }
                }
                if {$ready} { set pick $n; break }
            }
            if {$pick eq ""} { error "channel $c: no track order for $pending: [dict get $below]" }
            lappend middle $pick
            set pending [lsearch -all -inline -exact -not $pending $pick]
        }
        set nets [concat [dict get $groups a] $middle [dict get $groups c]]
        # A quiet net takes the channel's top track, or keeps its place, with empty tracks between it
        # and the rest.
        if {[dict exists $channel_quiet $c]} { foreach {quiet where} [dict get $channel_quiet $c] {
            if {$where eq "top"} {
                set nets [concat $quiet [list -] [lsearch -all -inline -exact -not $nets $quiet]]
            } elseif {$where eq "bottom"} {
                set nets [concat [lsearch -all -inline -exact -not $nets $quiet] [list - $quiet]]
            } else {
                set i [lsearch -exact $nets $quiet]
                set nets [lreplace $nets $i $i - $quiet -]
            }
        } }
        dict set order $c $nets
    }

    # VERTICAL PLACEMENT
    set y 0.0
    set chtop [dict create]
    set rowbot [dict create]
    for {set c 0} {$c <= $nrows} {incr c} {
        set n [llength [dict get $order $c]]
        set h [expr {2 * $margin + max(0, $n - 1) * $pitch}]
        if {[dict exists $channel_min $c]} { set h [expr {max($h, [dict get $channel_min $c])}] }
        dict set chtop $c $y
        set y [expr {$y - $h}]
        if {$c < $nrows} {
            set y [expr {$y - [dict get [lindex $rows $c] height]}]
            dict set rowbot $c $y
        }
    }
    set tracky [dict create]
    dict for {c nets} $order {
        set i 0
        foreach n $nets {
            dict set tracky $c,$n [grid [expr {[dict get $chtop $c] - $margin - $i * $pitch}]]
            incr i
        }
    }

    # INSTANCES AND RING BRIDGES
    for {set ri 0} {$ri < $nrows} {incr ri} {
        set r [lindex $rows $ri]
        set yb [dict get $rowbot $ri]
        set left 1e9; set right -1e9
        foreach it [dict get $r items] {
            lassign [dict get $it ring] rx1 ry1 rx2 ry2
            set ox [dict get $it ox]
            set oy [grid [expr {$yb - $ry1}]]
            box 0 0 0 0
            getcell [dict get $it def] child 0 0 parent [um $ox] [um $oy]
            if {![dict exists $it iso]} {
                set left [expr {min($left, $ox + $rx1)}]
                set right [expr {max($right, $ox + $rx2)}]
            }
        }
        rect li $left $yb $right [expr {$yb + 0.17}]
    }

    # STUBS AND TRACKS
    set stubs {}
    set extent [dict create]
    foreach t $terms {
        lassign $t net ch x yrel dir w ri
        set ty [dict get $tracky $ch,$net]
        dict lappend extent $ch,$net $x
        if {$dir eq "via"} { continue }
        set y [expr {[dict get $rowbot $ri] + $yrel}]
        set half [expr {$w / 2.0}]
        foreach s $stubs {
            lassign $s sn sr sx sy
            if {$sn eq $net && $sy == $ty && abs($sx - $x) < 0.45} { set x $sx }
        }
        if {$dir eq "down"} { set s [list [expr {$x-$half}] [expr {$ty-0.16}] [expr {$x+$half}] $y] } \
        else { set s [list [expr {$x-$half}] $y [expr {$x+$half}] [expr {$ty+0.16}]] }
        lappend stubs [list $net $s $x $ty]
    }
    set clashes {}
    for {set i 0} {$i < [llength $stubs]} {incr i} {
        lassign [lindex $stubs $i] n1 s1 x1 y1
        set p1 [list [expr {$x1-0.16}] [expr {$y1-0.16}] [expr {$x1+0.16}] [expr {$y1+0.16}]]
        for {set j [expr {$i + 1}]} {$j < [llength $stubs]} {incr j} {
            lassign [lindex $stubs $j] n2 s2 x2 y2
            if {$n1 eq $n2} { continue }
            set p2 [list [expr {$x2-0.16}] [expr {$y2-0.16}] [expr {$x2+0.16}] [expr {$y2+0.16}]]
            if {[near $s1 $s2 0.14] || [near $s1 $p2 0.14] || [near $p1 $s2 0.14]} {
                lappend clashes "$n1 at [format %.2f $x1] and $n2 at [format %.2f $x2] (track [format %.2f $y1] / [format %.2f $y2])"
            }
        }
    }
    if {[llength $clashes]} { error "stub clashes:\n[join $clashes \n]" }
    # Two stubs of one net that meet on a track from both sides share one abscissa and one via.
    foreach s $stubs {
        lassign $s net r x ty
        rect m1 {*}$r
        via1 $x $ty
    }
    dict for {key xs} $extent {
        lassign [split $key ,] ch net
        set ty [dict get $tracky $key]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {[dict exists $riser $net]} {
            set rx [dict get $riser $net]
            set x1 [expr {min($x1, $rx)}]
            set x2 [expr {max($x2, $rx)}]
            via2 $rx $ty
            # a stub's via beside the riser's would leave a notch in met2: fill it
            foreach x $xs {
                if {abs($x - $rx) < 0.8} {
                    rect m2 [expr {min($x, $rx) - 0.16}] [expr {$ty - 0.16}] [expr {max($x, $rx) + 0.16}] [expr {$ty + 0.16}]
                }
            }
        }
        rect m2 [expr {$x1 - 0.1}] [expr {$ty - 0.1}] [expr {$x2 + 0.1}] [expr {$ty + 0.1}]
        if {$net in $ports && ![dict exists $riser $net]} {
            box [um [expr {$x1 - 0.1}]] [um [expr {$ty - 0.1}]] [um [expr {$x1 + 0.1}]] [um [expr {$ty + 0.1}]]
            label $net c metal2
        }
    }
    dict for {net rx} $riser {
        set ys {}
        foreach c [dict get $netch $net] { lappend ys [dict get $tracky $c,$net] }
        set top [tcl::mathfunc::max {*}$ys]
        set bot [tcl::mathfunc::min {*}$ys]
        if {$net in $ports} { set top [expr {$top + 1.0}] }
        rect m3 [expr {$rx - 0.15}] [expr {$bot - 0.19}] [expr {$rx + 0.15}] [expr {$top + 0.19}]
        if {$net in $ports} {
            box [um [expr {$rx - 0.15}]] [um [expr {$top - 0.3}]] [um [expr {$rx + 0.15}]] [um [expr {$top}]]
            label $net c metal3
        }
    }
    return [dict create rowbot $rowbot chtop $chtop tracky $tracky riser $riser extent $extent]
}

# WELLS
# Every NMOS row sits in one deep n-well with an nwell ring on avdd; the PMOS rows' nwell is joined
# to that ring, and an iso array (a PMOS whose body is its source) keeps its own well apart.
proc wells {geo} {
    global rows
    set rowbot [dict get $geo rowbot]
    set nbox {}; set pbox {}; set isoboxes {}
    for {set ri 0} {$ri < [llength $rows]} {incr ri} {
        set r [lindex $rows $ri]
        set yb [dict get $rowbot $ri]
        foreach it [dict get $r items] {
            lassign [dict get $it ring] rx1 ry1 rx2 ry2
            set ox [dict get $it ox]
            set b [list [expr {$ox + $rx1}] $yb [expr {$ox + $rx2}] [expr {$yb + $ry2 - $ry1}]]
            if {[dict exists $it iso]} { lappend isoboxes $b; continue }
            if {[dict get $r kind] eq "N"} { lappend nbox $b } else { lappend pbox $b }
        }
    }
    lassign [bounds $nbox] x1 y1 x2 y2
    set dn [list [expr {$x1 - 1.5}] [expr {$y1 - 1.5}] [expr {$x2 + 1.5}] [expr {$y2 + 1.5}]]
    lassign $dn d1 e1 d2 e2
    rect dnwell {*}$dn
    rect nwell [expr {$d1 - 0.4}] [expr {$e1 - 0.4}] [expr {$d2 + 0.4}] [expr {$e1 + 1.1}]
    rect nwell [expr {$d1 - 0.4}] [expr {$e2 - 1.1}] [expr {$d2 + 0.4}] [expr {$e2 + 0.4}]
    rect nwell [expr {$d1 - 0.4}] [expr {$e1 - 0.4}] [expr {$d1 + 1.1}] [expr {$e2 + 0.4}]
    rect nwell [expr {$d2 - 1.1}] [expr {$e1 - 0.4}] [expr {$d2 + 0.4}] [expr {$e2 + 0.4}]
    # The PMOS well reaches down to the ring except under the input's channel, which keeps the
    # input's stubs and track off avdd; the gap there stays over 4.5 um from the deep n-well.
    global well_gap
    if {[llength $pbox]} {
        lassign [bounds $pbox] p1 q1 p2 q2
        lassign $well_gap g1 g2
        # The well also covers the top channel, so that the PMOS mirrors' gate tracks there sit over
        # avdd and follow a supply step instead of holding to the substrate.
        set top [expr {max($q2 + 0.18, [dict get $geo chtop 0])}]
        rect nwell [expr {$p1 - 0.18}] [expr {$q1 - 0.18}] [expr {$p2 + 0.18}] $top
        rect nwell [expr {$p1 - 0.18}] [expr {min($q1 - 0.18, $e2 - 0.5)}] $g1 [expr {$q1 - 0.18}]
        rect nwell $g2 [expr {min($q1 - 0.18, $e2 - 0.5)}] [expr {$p2 + 0.18}] [expr {$q1 - 0.18}]
        if {$q1 - 0.18 - $e2 < 4.5} { error "PMOS well [format %.2f [expr {$q1 - 0.18 - $e2}]] um from the deep n-well" }
    }
    foreach b $isoboxes {
        lassign $b a b c d
        if {[near [list [expr {$a - 0.18}] [expr {$b - 0.18}] [expr {$c + 0.18}] [expr {$d + 0.18}]] $dn 4.5]} {
            error "iso well at [format %.2f $a] within 4.5 um of the deep n-well"
        }
    }
    return $dn
}

# Substrate tap for vsub, outside the ring
proc substrate_tap {x y} {
    rect psubdiff [expr {$x - 0.215}] [expr {$y - 1.0}] [expr {$x + 0.215}] [expr {$y + 1.0}]
    rect psc [expr {$x - 0.085}] [expr {$y - 0.87}] [expr {$x + 0.085}] [expr {$y + 0.87}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.95}] [expr {$x + 0.085}] [expr {$y + 0.95}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.8}] [expr {$x + 0.085}] [expr {$y + 0.8}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.86}] [expr {$x + 0.145}] [expr {$y + 0.86}]
}

# MIMS
# A MIM sits over the rows with its capm centred where put_mim says. Its top plate (met4) runs to
# top_at, a via3 and via2 stack on the top net's track; its met3 bottom plate runs to bottom_at and
# drops there by via2. Both runs go vertically from the access point, then across to the plate.
proc place_mim {name rec top_at bottom_at} {
    global mims
    dict set rec top_at $top_at
    dict set rec bottom_at $bottom_at
    dict set mims $name $rec
}

proc put_mim {geo name cx cy} {
    global mims
    set m [dict get $mims $name]
    set tracky [dict get $geo tracky]
    lassign [bounds [dict get $m capm]] a b c d
    set x [grid [expr {$cx - ($a + $c) / 2.0}]]
    set y [grid [expr {$cy - ($b + $d) / 2.0}]]
    box 0 0 0 0
    getcell [dict get $m def] child 0 0 parent [um $x] [um $y]
    lassign [dict get $m nets] top bottom

    lassign [bounds [dict get $m capc]] a b c d
    set px [expr {$x + ($a + $c) / 2.0}]
    set py [expr {$y + ($b + $d) / 2.0}]
    lassign [dict get $m top_at] ch ax
    set ay [dict get $tracky $ch,$top]
    rect m4 [expr {$ax - 0.3}] [expr {min($ay, $py) - 0.21}] [expr {$ax + 0.3}] [expr {max($ay, $py) + 0.3}]
    rect m4 [expr {min($ax, $px) - 0.3}] [expr {$py - 0.3}] [expr {max($ax, $px) + 0.3}] [expr {$py + 0.3}]
    via3 $ax $ay
    via2 $ax $ay
    rect m3 [expr {$ax - 0.21}] [expr {$ay - 0.31}] [expr {$ax + 0.21}] [expr {$ay + 0.31}]

    lassign [bounds [dict get $m plate]] a b c d
    set px [expr {$x + ($a + $c) / 2.0}]
    set py [expr {$y + ($b + $d) / 2.0}]
    lassign [dict get $m bottom_at] ch bx
    set by [dict get $tracky $ch,$bottom]
    rect m3 [expr {$bx - 0.3}] [expr {min($by, $py) - 0.21}] [expr {$bx + 0.3}] [expr {max($by, $py) + 0.3}]
    rect m3 [expr {min($bx, $px) - 0.3}] [expr {$py - 0.3}] [expr {max($bx, $px) + 0.3}] [expr {$py + 0.3}]
    via2 $bx $by
    return [list [expr {$x + [lindex [bounds [dict get $m capm]] 0]}] [expr {$y + [lindex [bounds [dict get $m capm]] 1]}] \
        [expr {$x + [lindex [bounds [dict get $m capm]] 2]}] [expr {$y + [lindex [bounds [dict get $m capm]] 3]}]]
}

# CORE
drc off
load popfe_core
set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set ports {in vout strobe pd vcm vref vinj vbn vbc vbf vbk vbs avdd avss}
set input_gap 17
set switching {strobe pd pa_pdg ij_n1 ij_n2 sv_hold sv_holdb sv_n9 sv_n10}
set riser_keepout {}
set switching_keepout {}

# PMOS BESIDE THE DEEP N-WELL
# Upper row: half the Krummenacher load mirror, preamp mirror with dummies, servo follower mirror,
# hold logic and switches; the vcm pseudo-resistors in wells of their own.
row P \
    [mos $pfet 1 4 up {avdd kp_n2 avdd kp_n2 avdd kp_n2} {kp_n2 kp_n2 kp_n2 kp_n2 kp_n2} avdd] \
    [mos $plvt 2 1 up {pa_n6 pa_n6 avdd pa_n7 avdd pa_n6 pa_n6} {pa_n6 pa_n6 pa_n6 pa_n6 pa_n6 pa_n6}] \
    [mos $pfet 2 2 up {sv_n6 avdd sv_n5} {sv_n6 sv_n6}] \
    [mos $pfet 0.42 2 up {sv_n5 sv_n2} {sv_holdb}] \
    [mos $pfet 0.42 0.5 up {sv_vs sv_n2} {sv_hold}] \
    [mos $pfet 0.42 0.5 up {sv_hold avdd sv_n10} {sv_holdb sv_n9}] \
    [mos $pfet 0.42 0.5 up {avdd sv_n9} {pd}] \
    [mos $pfet 0.42 1 up {sv_holdb avdd} {sv_n10}] \
    [gap 13.3] \
    [iso [mos $pfet 0.42 0.5 down {vcm pa_pdg} {pd} vcm]] \
    [gap 1.0] \
    [iso [mos $pfet 0.42 0.5 up {vcm pa_n2} {pa_pdg} pa_n2]] \
    [gap 1.0] \
    [iso [mos $pfet 0.42 2 up {pa_n2 pa_n1} {pa_n2} pa_n2]] \
    [gap 1.0] \
    [iso [mos $pfet 0.42 2 up {pa_n1 vcm} {vcm} vcm]]

# Lower row, on the input channel: injector inverter, the other half of the load mirror around its
# fixed load (one input column), the servo device with its pd cut, the servo sense mirror.
row P \
    [mos $pfet 0.42 0.15 up {avdd ij_n1} {strobe}] \
    [mos $pfet 1 4 up {kp_n2 avdd kp_n2 avdd kp_n2 avdd in avdd} {kp_n2 kp_n2 kp_n2 kp_n2 kp_n2 kp_n2 kp_n2} avdd] \
    [mos $pfet 1 4 up {in sv_n8} {sv_vs}] \
    [mos $pfet 1 1 up {sv_n8 avdd} {pd}] \
    [mos $pfet 3 8 up {sv_n1 avdd sv_n2} {sv_n1 sv_n1}]

# NMOS IN THE DEEP N-WELL
# Injector switches away from the input; input pair and Krummenacher pair, each common-centroid
# between dummies, under the load's input column; cascodes, follower, Krummenacher tail and replica;
# the filter switch's pull-down at the far end, under its own riser.
# The Krummenacher replica stands in the gap under the load mirror, so that the mirror node's track
# stays short and off the input's well gap; the gaps keep every other device where it was.
proc width {rec} { lassign [dict get $rec ring] a b c d; return [expr {$c - $a}] }
set replica [mos $nfet 1 4 down {avss kp_n2} {vbk}]
set krum_tail [mos $nfet 1 4 down {kp_n1 avss} {vbk}]
lassign [lsort -real -index 0 [dict get $krum_tail sd]] col1 col2
set tail_pitch [expr {[lindex $col2 0] - [lindex $col1 0]}]
row N \
    [mos $nfet 0.42 0.15 up {avss ij_n1} {strobe} avss] \
    [mos $nfet 0.42 0.15 up {ij_n2 vinj} {ij_n1}] \
    [mos $nfet 0.42 0.15 up {avss ij_n2} {strobe}] \
    [gap 1.0] \
    $replica \
    [gap [expr {$input_gap - 1.0 - [width $replica] - $spacing}]] \
    [mos $nfet 2 0.3 up {pa_n4 pa_n4 pa_n3 pa_n5 pa_n3 pa_n4 pa_n4} {pa_n4 pa_n2 in in pa_n2 pa_n4}] \
    [mos $nlvt 1 1 down {avdd avdd kp_n1 in kp_n1 avdd avdd} {avdd vout vref vref vout avdd}] \
    $krum_tail \
    [gap $tail_pitch] \
    [mos $nfet 2 0.5 up {pa_n5 pa_n7} {vbc}] \
    [mos $nfet 2 0.5 up {pa_n4 pa_n6} {vbc}] \
    [mos $nlvt 2 0.5 up {avdd vout avdd} {pa_n7 pa_n7}] \
    [gap 8.0] \
    [mos $nfet 0.42 0.5 up {avss pa_pdg} {pd}]

# Servo sense pair common-centroid between dummies, follower pair, hold switches and logic
row N \
    [mos $nfet 2 3 up {sv_n1 sv_n1 sv_n3 sv_n2 sv_n3 sv_n1 sv_n1} {sv_n1 vref sv_n4 sv_n4 vref sv_n1} avss] \
    [mos $nfet 0.5 1 up {sv_n6 sv_n7 sv_n5} {sv_vs sv_n5}] \
    [mos $nfet 0.42 0.15 up {vout sv_n4} {sv_holdb}] \
    [mos $nfet 0.42 0.15 up {sv_n4 vref} {sv_hold}] \
    [mos $nfet 0.42 0.5 up {sv_n9 avss sv_hold} {pd sv_holdb}] \
    [mos $nfet 0.42 1 up {sv_holdb avss} {sv_n10}] \
    [mos $nfet 1 1 up {avss avss} {sv_n10}]

# Preamp tail and follower sink, unit fingers as in the bias bank's mirrors
proc unit_fingers {n a b} {
    set cols {}
    for {set i 0} {$i <= $n} {incr i} { lappend cols [expr {$i % 2 ? $b : $a}] }
    return $cols
}
row N [mos $nfet 1 2 up [unit_fingers 18 avss pa_n3] [lrepeat 18 vbn] avss]
row N [mos $nfet 1 2 up [unit_fingers 17 avss pa_n3] [lrepeat 17 vbn] avss]
row N [mos $nfet 1 2 up [unit_fingers 20 avss vout] [lrepeat 20 vbf] avss]

# Servo tails on vbs
row N [mos $nfet 0.5 8 up [unit_fingers 5 avss sv_n7] [lrepeat 5 vbs] avss]
row N \
    [mos $nfet 0.5 8 up {avss sv_n3 avss} {vbs vbs} avss] \
    [mos $nfet 0.5 8 up [unit_fingers 3 sv_n10 avss] [lrepeat 3 vbs]]

# INPUT NODE
# The input net's track in channel 2 ends at the via stack that climbs to Cf's and Cinj's top
# plates, placed just right of the last input terminal, under a vout met3 strip joined to Cf's
# bottom plate.
place_rows
set inx {}
foreach ri {1 2} {
    foreach t [row_terminals $ri] { if {[lindex $t 0] eq "in"} { lappend inx [lindex $t 2] } }
}
set in_left [tcl::mathfunc::min {*}$inx]
dict set channel_quiet 2 {in bottom}
dict set channel_quiet 3 {vbk top}
set well_gap [list [expr {$in_left - 3.0}] [expr {[tcl::mathfunc::max {*}$inx] + 6.0}]]
set stack [grid [expr {[tcl::mathfunc::max {*}$inx] + 0.8}]]
# Analog risers keep off the input cage, Cf and Cinj, and off the preamp MIMs' plates and via
# stacks; switching risers keep off the whole span.
lappend riser_keepout [list [expr {$in_left - 1.2}] [expr {$stack + 5.4}]]
lappend riser_keepout [list [expr {$stack + 6.0 - 3.6}] [expr {$stack + 14.5 + 4.3}] 4 7]
lappend riser_keepout [list [expr {$stack + 6.0 - 0.9}] [expr {$stack + 6.0 + 0.9}] 2 2]
lappend riser_keepout [list [expr {$stack + 14.5 - 1.5}] [expr {$stack + 14.5 + 1.5}] 3 3]
lappend switching_keepout [list [expr {$in_left - 1.2}] [expr {$stack + 18.4}]]
place_mim cf [mim 1.3 1.3 in vout] [list 2 $stack] [list 3 [expr {$stack + 2.35}]]
place_mim cinj [mim 1 1 in ij_n2] [list 2 $stack] [list 1 $stack]

# PREAMP CAPACITORS
# vcm filter and dominant-pole MIMs over the tail and follower-sink rows, plates on avss
place_mim cvcm [mim 5 5 pa_n2 avss] [list 2 [expr {$stack + 6.0}]] [list 7 [expr {$stack + 6.0}]]
place_mim cpole [mim 4.5 4.5 pa_n7 avss] [list 3 [expr {$stack + 14.5}]] [list 7 [expr {$stack + 14.5}]]

# SERVO STORAGE AND VINJ DECOUPLING
# CS stands over the top row and its gate channel, its avdd plate shielding the hold logic's gate
# tracks; vs takes the top track of the channel below, beside the hold switch's drain, and climbs
# to the top plate there. CV stands left of the injector, on vinj's own channel.
foreach t [row_terminals 0] {
    lassign $t net ch x
    if {$net eq "sv_vs"} { set vs_drain $x }
}
set cs_x [grid [expr {$vs_drain - 0.9}]]
foreach t [row_terminals 3] {
    lassign $t net ch x
    if {$net eq "sv_vs"} { dict set riser_target sv_vs $x }
}

dict set channel_quiet 1 {sv_vs top pa_n7 bottom ij_n2 around ij_n2 around}

# The dominant-pole node climbs left of the hold nets' risers and takes the bottom of the channel
# under the top row, so that no hold net's stub or riser crosses its tracks.
dict set riser_target pa_n7 [expr {$cs_x + 4.6}]

# The filter node climbs at its pseudo-resistor's gate, away from the switch's gate (pdg)
foreach t [row_terminals 0] {
    lassign $t net ch x
    if {$net eq "pa_n2" && $ch == 0} { dict set riser_target pa_n2 $x }
}
foreach net {sv_hold sv_holdb pd sv_n9 sv_n10} { dict set riser_target $net [expr {$cs_x + 17.0}] }
place_mim cs [mim 17 17 sv_vs avdd] [list 1 $cs_x] [list 1 [expr {$cs_x - 7.0}]]
lassign [bounds [dict get $mims cs capm]] a b c d
lappend riser_keepout [list [expr {$cs_x - ($c - $a) / 2.0 - 0.6}] [expr {$cs_x + ($c - $a) / 2.0 + 2.6}] 0 0]
lappend riser_keepout [list [expr {$cs_x - 7.9}] [expr {$cs_x - 6.1}] 0 1]
set cv_x -9.0
place_mim cv [mim 10 10 vinj avss] [list 3 [expr {$cv_x - 6.7}]] [list 3 [expr {$cv_x + 5.6}]]

set geo [build]
set dn [wells $geo]
set tracky [dict get $geo tracky]
set rowbot [dict get $geo rowbot]

# Filter node under the hold risers: the track drops to met1 from just left of the dominant-pole
# node's riser to past the hold risers, under a met2 strip on avss, so that the hold edges do not
# reach the filter node where the risers cross it. The strip is tied to avss in channel 3.
set yf [dict get $tracky 2,pa_n2]
set xa 47.4
set xb 64.6
set riser [dict get $geo riser]
foreach net {pa_n7 sv_n2 sv_n10 sv_hold pd sv_holdb sv_n9} {
    set x [dict get $riser $net]
    if {$x < $xa + 0.8 || $x > $xb - 0.8} { error "riser of $net at $x is outside the filter node's shield" }
}
box [um [expr {$xa + 0.16}]] [um [expr {$yf - 0.1}]] [um [expr {$xb - 0.16}]] [um [expr {$yf + 0.1}]]
erase m2
via1 $xa $yf
via1 $xb $yf
rect m1 $xa [expr {$yf - 0.115}] $xb [expr {$yf + 0.115}]
rect m2 [expr {$xa + 0.35}] [expr {$yf - 0.3}] [expr {$xb - 0.35}] [expr {$yf + 0.3}]
set xs 53.3
set ya [dict get $tracky 3,avss]
via2 $xs $yf
rect m3 [expr {$xs - 0.15}] [expr {$ya - 0.21}] [expr {$xs + 0.15}] [expr {$yf + 0.21}]
via2 $xs $ya

# Cage: a vout met3 strip over the input track, and a met3 bar under the via stack to Cf's plate
set yin [dict get $tracky 2,in]
set left [expr {$in_left - 0.4}]
set right [expr {$stack - 0.6}]
rect m3 $left [expr {$yin - 0.3}] $right [expr {$yin + 0.3}]
rect m3 [expr {$right - 0.6}] [expr {$yin - 1.3}] [expr {$stack + 2.65}] [expr {$yin - 0.65}]
rect m3 [expr {$right - 0.6}] [expr {$yin - 1.3}] $right [expr {$yin + 0.3}]
set cf [put_mim $geo cf [expr {$stack + 2.35}] $yin]
rect m3 [expr {$right - 0.6}] [expr {$yin - 1.3}] [expr {$stack + 2.65}] [expr {$yin - 0.65}]
put_mim $geo cinj $stack [expr {$yin + 2.75}]

# Substrate tap for vsub below the ring
lassign $dn d1 e1 d2 e2
substrate_tap [expr {$d1 + 2.0}] [expr {$e1 - 2.0}]
box [um [expr {$d1 + 1.9}]] [um [expr {$e1 - 2.5}]] [um [expr {$d1 + 2.1}]] [um [expr {$e1 - 2.3}]]
label vsub c metal1

set tail [expr {([dict get $rowbot 3] + [dict get $rowbot 5]) / 2.0 + 1.0}]
set filter [put_mim $geo cvcm [expr {$stack + 6.0}] $tail]
set pole [put_mim $geo cpole [expr {$stack + 14.5}] $tail]

# Shields under the two MIMs' met4 leads where they cross the hold tracks, tied to avss in channel 3.
# Each stops 1.4 um short of capm, as capm.11 requires. The filter MIM's lead starts in channel 2,
# above avss, so its shield meets the avss track on the way down; the dominant-pole MIM's starts
# below avss and reaches it by a jog beside its via.
set ya [dict get $tracky 3,avss]
set ax [expr {$stack + 6.0}]
rect m3 [expr {$ax - 0.45}] [expr {[lindex $filter 3] + 1.4}] [expr {$ax + 0.45}] [expr {$yf - 0.61}]
via2 $ax $ya
set ax [expr {$stack + 14.5}]
set ay [dict get $tracky 3,pa_n7]
if {$ya <= $ay} { error "avss lies below the dominant-pole node in channel 3" }
rect m3 [expr {$ax - 0.45}] [expr {[lindex $pole 3] + 1.4}] [expr {$ax + 0.45}] [expr {$ay - 0.61}]
rect m3 [expr {$ax + 0.45}] [expr {$ay - 1.2}] [expr {$ax + 1.05}] [expr {$ay - 0.9}]
rect m3 [expr {$ax + 0.75}] [expr {$ay - 1.2}] [expr {$ax + 1.05}] [expr {$ya + 0.21}]
via2 [expr {$ax + 0.9}] $ya
put_mim $geo cs $cs_x [expr {[dict get $tracky 1,sv_vs] + 10.7}]
put_mim $geo cv $cv_x [dict get $tracky 3,vinj]

# SAVE
writeall force
gds write popfe_core.gds
quit -noprompt
