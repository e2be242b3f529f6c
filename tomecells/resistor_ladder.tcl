# Resistor ladder primitive

namespace eval tomecells {
    # rppd bar, microns
    variable res_gap     0.48   ;# bar to bar
    variable res_head    0.43   ;# poly head past the body end
    variable res_cont    0.20   ;# body end to the contact, exactly (Rppd.c)
    variable res_m1_side 0.02   ;# head Metal1 inside the poly sides
    variable res_m1_end  0.13   ;# body end to the head Metal1

    # The ring sits 0.60 from the poly, not ring_gap, because the bars' pSD (0.18 past the poly)
    # must stay 0.37 clear of the ring's pSD or Magic merges the two, and EXTBlock (0.20 past
    # the body) must stay 0.31 from the ring's pSD (EXTB.c).
    variable res_ring_gap 0.60
}

proc tomecells::resistor_ladder_defaults {} {
    return {device rppd w 1.0 l 10.0 units 4 taps {1 2 3} dummies 1 ring 0.5}
}

# Tap nodes: inner nodes of the ladder, increasing, each once
proc tomecells::ladder_taps {taps units} {
    set prim resistor_ladder
    if {[catch {llength $taps}]} {
        refuse $prim taps "'$taps' is not a Tcl list of node indices"
    }
    set last [expr {$units - 1}]
    set prev 0
    foreach t $taps {
        if {![regexp {^(0|[1-9][0-9]*)$} $t]} {
            refuse $prim taps "'$t' is not a whole node index; write it in plain decimal"
        }
        if {$t < 1 || $t > $last} {
            if {$last < 1} {
                refuse $prim taps "tap $t is outside the ladder: a ladder of one unit has no inner node"
            }
            refuse $prim taps "tap $t is outside the inner nodes 1 to $last (node 0 is BOT, node $units is TOP)"
        }
        if {$t == $prev} {
            refuse $prim taps "tap $t is repeated; each tap is given once"
        }
        if {$t < $prev} {
            refuse $prim taps "tap $t follows tap $prev; taps are given in increasing order"
        }
        set prev $t
    }
}

proc tomecells::resistor_ladder_check {params} {
    set p [merge resistor_ladder [resistor_ladder_defaults] $params]
    variable kit_min; variable max_w; variable max_l; variable max_units; variable max_dummies; variable max_ring
    set prim resistor_ladder
    check_device $prim device [dict get $p device] {rppd}
    set dev [dict get $p device]
    check_size $prim w [dict get $p w] [dict get $kit_min $dev w] "the kit's minimum rppd width" $max_w
    check_size $prim l [dict get $p l] [dict get $kit_min $dev l] "the kit's minimum rppd length" $max_l
    check_count $prim units [dict get $p units] 1 $max_units
    ladder_taps [dict get $p taps] [dict get $p units]
    check_count $prim dummies [dict get $p dummies] 1 $max_dummies
    check_size $prim ring [dict get $p ring] 0.30 "a tap contact and its Activ surround" $max_ring

    # body area and row length
    variable max_area; variable max_xy; variable res_gap
    set units [dict get $p units]
    set area [expr {$units * [dict get $p w] * [dict get $p l]}]
    if {$area > $max_area + 1e-6} {
        refuse $prim units "[format %.3f $area] um2 of resistor body, over the maximum of [format %g $max_area] um2"
    }
    set row [expr {($units + 2 * [dict get $p dummies]) * ([dict get $p w] + $res_gap)}]
    if {$row > $max_xy + 1e-6} {
        refuse $prim units "the row of bars is [format %.2f $row] um long, over the maximum of [format %g $max_xy] um"
    }
    return $p
}

# One bar with its left side at x: body, poly heads, contacts and head Metal1
proc tomecells::ladder_bar {x w l} {
    variable co; variable co_sur
    variable res_head; variable res_cont; variable res_m1_side; variable res_m1_end
    set x1 [expr {$x + $w}]
    rect pres $x 0 $x1 $l
    rect poly $x -$res_head $x1 0
    rect poly $x $l $x1 [expr {$l + $res_head}]

    # Magic cuts square contacts in the pc area, never a bar (CntB.h1)
    set c0 [expr {$x + $co_sur}]
    set c1 [expr {$x1 - $co_sur}]
    rect pc $c0 [expr {-$res_cont - $co}] $c1 -$res_cont
    rect pc $c0 [expr {$l + $res_cont}] $c1 [expr {$l + $res_cont + $co}]
    set m0 [expr {$x + $res_m1_side}]
    set m1 [expr {$x1 - $res_m1_side}]
    rect metal1 $m0 -$res_head $m1 -$res_m1_end
    rect metal1 $m0 [expr {$l + $res_m1_end}] $m1 [expr {$l + $res_head}]
}

# Head Metal1 box of bar j at its top or bottom end
proc tomecells::ladder_head {j pitch w l top} {
    variable res_head; variable res_m1_side; variable res_m1_end
    set x0 [expr {$j * $pitch + $res_m1_side}]
    set x1 [expr {$j * $pitch + $w - $res_m1_side}]
    if {$top} {
        return [list $x0 [expr {$l + $res_m1_end}] $x1 [expr {$l + $res_head}]]
    }
    return [list $x0 -$res_head $x1 -$res_m1_end]
}

# Metal1 from the head of bar j to the head of bar j + 1
proc tomecells::ladder_link {j pitch w l top} {
    lassign [ladder_head $j $pitch $w $l $top] x0 y0
    lassign [ladder_head [expr {$j + 1}] $pitch $w $l $top] - - x1 y1
    rect metal1 $x0 $y0 $x1 $y1
    return [list $x0 $y0 $x1 $y1]
}

# Port label at the middle of a Metal1 box
proc tomecells::ladder_label {name box index} {
    lassign $box x0 y0 x1 y1
    set cx [snap [expr {($x0 + $x1) / 2.0}]]
    set cy [snap [expr {($y0 + $y1) / 2.0}]]
    port_label $name metal1 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}] $index
}

proc tomecells::resistor_ladder_draw {p} {
    variable res_gap; variable res_head; variable res_ring_gap
    set w [dict get $p w]
    set l [dict get $p l]
    set units [dict get $p units]
    set d [dict get $p dummies]
    set bars [expr {$units + 2*$d}]
    set pitch [expr {$w + $res_gap}]

    # bars, dummies first and last
    for {set j 0} {$j < $bars} {incr j} {
        ladder_bar [expr {$j * $pitch}] $w $l
    }

    # Unit k spans nodes k and k + 1. Even units run upwards, so node k + 1 is at the top of
    # an even unit and the links alternate top and bottom.
    set node(0) [ladder_head $d $pitch $w $l 0]
    for {set k 0} {$k < $units - 1} {incr k} {
        set node([expr {$k + 1}]) [ladder_link [expr {$d + $k}] $pitch $w $l [expr {$k % 2 == 0}]]
    }
    set last [expr {$d + $units - 1}]
    set node($units) [ladder_head $last $pitch $w $l [expr {($units - 1) % 2 == 0}]]

    # dummies tied together at both ends
    set right [expr {$last + 1}]
    for {set j 0} {$j < $d - 1} {incr j} {
        foreach top {0 1} {
            ladder_link $j $pitch $w $l $top
            ladder_link [expr {$right + $j}] $pitch $w $l $top
        }
    }

    # ring around the row
    set x0 -$res_ring_gap
    set x1 [expr {($bars - 1) * $pitch + $w + $res_ring_gap}]
    set y0 [expr {-$res_head - $res_ring_gap}]
    set y1 [expr {$l + $res_head + $res_ring_gap}]
    set ring_port [expr {3 + [llength [dict get $p taps]]}]
    guard_ring_draw [dict create type ptap inner [list $x0 $y0 $x1 $y1] width [dict get $p ring] \
                         net B port $ring_port]

    # outer dummies' heads out to the ring
    foreach top {0 1} {
        lassign [ladder_head 0 $pitch $w $l $top] hx0 hy0 hx1 hy1
        rect metal1 $x0 $hy0 $hx1 $hy1
        lassign [ladder_head [expr {$bars - 1}] $pitch $w $l $top] hx0 hy0 hx1 hy1
        rect metal1 $hx0 $hy0 $x1 $hy1
    }

    # ports
    ladder_label TOP $node($units) 1
    ladder_label BOT $node(0) 2
    set index 3
    foreach t [dict get $p taps] {
        ladder_label T$t $node($t) $index
        incr index
    }
}

proc tomecells::resistor_ladder {cell params {outdir .}} {
    return [write_cell resistor_ladder $cell $params $outdir]
}
