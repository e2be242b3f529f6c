# MOSCAP array primitive

proc tomecells::moscap_array_defaults {} {
    return {device sg13_lv_pmos w 5.0 l 2.0 units 4 pattern CCCC dummies 1 ring 0.5}
}

# Rows of the letter C, one letter a unit
proc tomecells::moscap_rows {pattern units} {
    if {![regexp {^C+(/C+)*$} $pattern]} {
        refuse moscap_array pattern "'$pattern' must be rows of the letter C, joined by /"
    }
    set rows [split $pattern /]
    set len [string length [lindex $rows 0]]
    set count 0
    foreach r $rows {
        if {[string length $r] != $len} {
            refuse moscap_array pattern "rows of '$pattern' differ in length"
        }
        incr count $len
    }
    if {$count != $units} {
        refuse moscap_array pattern "'$pattern' holds $count units, not units = $units"
    }
    return [llength $rows]
}

proc tomecells::moscap_array_check {params} {
    set p [merge moscap_array [moscap_array_defaults] $params]
    variable max_ring; variable max_units; variable max_dummies
    check_device moscap_array device [dict get $p device] {sg13_lv_nmos sg13_lv_pmos}
    check_gate_size moscap_array $p "a plate"
    check_count moscap_array units [dict get $p units] 1 $max_units
    check_area moscap_array units [expr {[dict get $p units] * [dict get $p w] * [dict get $p l]}] ""
    check_count moscap_array dummies [dict get $p dummies] 1 $max_dummies
    check_size moscap_array ring [dict get $p ring] 0.30 "a tap contact and its Activ surround" $max_ring
    moscap_rows [dict get $p pattern] [dict get $p units]
    return $p
}

# One row with its diffusion from yb to yb + w. A plain row has its gate bar below and its
# well-tap stripe above; a flipped row has them the other way, so that neighbouring rows share
# one stripe or one bar. The stripe sits 0.36 from the diffusion because pSD must reach 0.30
# past a PMOS gate and Magic trims it 0.03 short of an ntap.
proc tomecells::moscap_row {p n yb flip} {
    variable co; variable co_sur; variable gc; variable m1_end; variable m1w; variable p_ext
    set w [dict get $p w]
    set l [dict get $p l]
    set d [dict get $p dummies]
    set pmos [expr {[dict get $p device] eq "sg13_lv_pmos"}]
    lassign [mos_layers [dict get $p device]] diff cont
    set e [expr {$gc + $co/2.0 + $co_sur}]
    set pitch [expr {$l + 2*$gc}]
    set rw [expr {2*$e + $n*$l + ($n-1)*2*$gc}]
    set yt [expr {$yb + $w}]

    # bar and stripe centres
    if {$flip} {
        set ybar [expr {$yt + 0.35}]
        set ystr [expr {$yb - 0.51}]
        set edge_bar $yt; set edge_str $yb
    } else {
        set ybar [expr {$yb - 0.35}]
        set ystr [expr {$yt + 0.51}]
        set edge_bar $yb; set edge_str $yt
    }

    # diffusion and gates
    rect $diff 0 $yb $rw $yt
    set gx {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$e + $i*$pitch}]
        lappend gx $x
        set far [expr {$flip ? $yb - $p_ext : $yt + $p_ext}]
        rect poly $x [expr {min($far, $ybar)}] [expr {$x + $l}] [expr {max($far, $ybar)}]
    }

    # gate bar over the units, one pad for the dummies at each end
    set spans [list [list G $d [expr {$n - $d - 1}]] \
                   [list W 0 [expr {$d - 1}]] \
                   [list W [expr {$n - $d}] [expr {$n - 1}]]]
    foreach span $spans {
        lassign $span net i0 i1
        lassign [gate_bar [lindex $gx $i0] [expr {[lindex $gx $i1] + $l}] $ybar] x0 x1 m0 m1
        if {$net eq "W"} {
            # dummy gates to the outer plate strip
            if {$i0 == 0} { set m0 [expr {$e - $gc - $m1w/2.0}] } else { set m1 [expr {$rw - $e + $gc + $m1w/2.0}] }
        }
        rect metal1 $m0 [expr {$ybar - $m1w/2.0}] $m1 [expr {$ybar + $m1w/2.0}]
    }

    # plate strips between the gates, to the stripe
    for {set j 0} {$j <= $n} {incr j} {
        set cx [expr {$e + $j*$pitch - $gc}]
        rect $cont [expr {$cx - $co/2.0}] [expr {$yb + $co_sur}] [expr {$cx + $co/2.0}] [expr {$yt - $co_sur}]
        set y0 [expr {$edge_bar + ($flip ? -1 : 1) * ($co_sur - $m1_end)}]
        if {$j == 0 || $j == $n} { set y0 $ybar }
        set y1 $ystr
        rect metal1 [expr {$cx - $m1w/2.0}] [expr {min($y0, $y1)}] [expr {$cx + $m1w/2.0}] [expr {max($y0, $y1)}]
    }

    # stripe: an ntap in the well for PMOS, Metal1 alone for NMOS
    set sx0 [expr {$e - $gc - $m1w/2.0}]
    set sx1 [expr {$rw - $e + $gc + $m1w/2.0}]
    if {$pmos} {
        rect nsd 0 [expr {$ystr - 0.15}] $rw [expr {$ystr + 0.15}]
        rect nsc $co_sur [expr {$ystr - $co/2.0}] [expr {$rw - $co_sur}] [expr {$ystr + $co/2.0}]
        set sx0 0.0; set sx1 $rw
    }
    rect metal1 $sx0 [expr {$ystr - 0.15}] $sx1 [expr {$ystr + 0.15}]
    return [dict create width $rw ybar $ybar ystr $ystr gx $gx e $e pitch $pitch]
}

proc tomecells::moscap_array_draw {p} {
    variable ring_gap; variable nw_enc
    set w [dict get $p w]
    set rows [split [dict get $p pattern] /]
    set n [expr {[string length [lindex $rows 0]] + 2*[dict get $p dummies]}]
    set pmos [expr {[dict get $p device] eq "sg13_lv_pmos"}]

    # rows, flipped in turn
    set info {}
    set yb 0.0
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set flip [expr {$r % 2}]
        lappend info [moscap_row $p $n $yb $flip]
        set yb [expr {$yb + $w + ($flip ? 0.70 : 1.02)}]
    }
    set first [lindex $info 0]
    set rw [dict get $first width]
    set bars {}; set stripes {}
    foreach r $info {
        lappend bars [dict get $r ybar]
        lappend stripes [dict get $r ystr]
    }
    set bars [lsort -real -unique $bars]
    set stripes [lsort -real -unique $stripes]

    # straps over the rows, G at the middle gate, W at the outer left strip
    if {[llength $rows] > 1} {
        set gx [dict get $first gx]
        set mid [lindex $gx [expr {[llength $gx] / 2}]]
        set xg [expr {$mid + [dict get $p l] / 2.0}]
        set xw [expr {[dict get $first e] - 0.19}]
        foreach {x ys} [list $xg $bars $xw $stripes] {
            if {[llength $ys] < 2} { continue }
            foreach y $ys { via_at via1 $x $y }
            set lo [tcl::mathfunc::min {*}$ys]
            set hi [tcl::mathfunc::max {*}$ys]
            rect metal2 [expr {$x - 0.15}] [expr {$lo - 0.15}] [expr {$x + 0.15}] [expr {$hi + 0.15}]
        }
    }

    # extent of the array and its well
    set lo [expr {min([lindex $bars 0] - 0.15, [lindex $stripes 0] - 0.15)}]
    set hi [expr {max([lindex $bars end] + 0.15, [lindex $stripes end] + 0.15)}]
    set x0 0.0; set x1 $rw
    if {$pmos} {
        set ylast [expr {$yb - $w - ([llength $rows] % 2 ? 1.02 : 0.70)}]
        set wy0 [expr {min(-$nw_enc, [lindex $stripes 0] - 0.15 - 0.24)}]
        set wy1 [expr {max($ylast + $w + $nw_enc, [lindex $stripes end] + 0.15 + 0.24)}]
        rect nwell -$nw_enc $wy0 [expr {$rw + $nw_enc}] $wy1
        set x0 -$nw_enc; set x1 [expr {$rw + $nw_enc}]
        set lo [expr {min($lo, $wy0)}]
        set hi [expr {max($hi, $wy1)}]
    }

    # substrate ring outside the plate well
    set inner [list [expr {$x0 - $ring_gap}] [expr {$lo - $ring_gap}] \
                   [expr {$x1 + $ring_gap}] [expr {$hi + $ring_gap}]]
    guard_ring_draw [dict create type ptap inner $inner width [dict get $p ring] net B port 3]

    # plate labels on the first row
    set cx [expr {$rw / 2.0}]
    set yg [dict get $first ybar]
    set ys [dict get $first ystr]
    port_label G metal1 [expr {$cx - 0.1}] [expr {$yg - 0.1}] [expr {$cx + 0.1}] [expr {$yg + 0.1}] 1
    port_label W metal1 [expr {$cx - 0.1}] [expr {$ys - 0.1}] [expr {$cx + 0.1}] [expr {$ys + 0.1}] 2
}

proc tomecells::moscap_array {cell params {outdir .}} {
    return [write_cell moscap_array $cell $params $outdir]
}
