# Differential pair primitive

proc tomecells::diff_pair_defaults {} {
    return {device sg13_lv_nmos w 2.0 l 0.5 fingers 2 units 2 pattern ABBA dummies 2 ring 0.5}
}

# Pattern rows tiled to the unit count
proc tomecells::pair_rows {prim pattern units} {
    if {![regexp {^[AB]+(/[AB]+)*$} $pattern]} {
        refuse $prim pattern "'$pattern' must be rows of the letters A and B, joined by /"
    }
    set motif [split $pattern /]
    set len [string length [lindex $motif 0]]
    set na 0; set nb 0
    foreach r $motif {
        if {[string length $r] != $len} {
            refuse $prim pattern "rows of '$pattern' differ in length"
        }
        incr na [regexp -all A $r]
        incr nb [regexp -all B $r]
    }
    if {$na != $nb} {
        refuse $prim pattern "'$pattern' holds $na A and $nb B: a pair needs equal counts"
    }
    if {$units % $na != 0} {
        refuse $prim pattern "'$pattern' holds $na A a repeat, which does not divide units = $units"
    }
    set rep [expr {$units / $na}]
    set rows {}
    foreach r $motif {
        set row {}
        for {set i 0} {$i < $rep} {incr i} { lappend row {*}[split $r ""] }
        lappend rows $row
    }
    # common centroid
    set sx(A) 0; set sx(B) 0; set sy(A) 0; set sy(B) 0
    set y 0
    foreach row $rows {
        set x 0
        foreach c $row { incr sx($c) $x; incr sy($c) $y; incr x }
        incr y
    }
    if {$sx(A) != $sx(B) || $sy(A) != $sy(B)} {
        refuse $prim pattern "'$pattern' is not common-centroid: A and B centroids differ"
    }
    return $rows
}

proc tomecells::diff_pair_check {params} {
    set p [merge diff_pair [diff_pair_defaults] $params]
    variable max_ring; variable max_fingers; variable max_pair_units; variable max_side; variable max_dummies
    check_device diff_pair device [dict get $p device] {sg13_lv_nmos sg13_lv_pmos}
    check_gate_size diff_pair $p "a finger"
    check_count diff_pair fingers [dict get $p fingers] 2 $max_fingers
    if {[dict get $p fingers] % 2} {
        refuse diff_pair fingers "[dict get $p fingers] is odd: a unit must start and end on the common source"
    }
    check_count diff_pair units [dict get $p units] 1 $max_pair_units
    set side [expr {[dict get $p fingers] * [dict get $p units]}]
    if {$side > $max_side} {
        refuse diff_pair units "fingers x units is $side fingers a side, over the maximum of $max_side"
    }
    check_area diff_pair units [expr {$side * [dict get $p w] * [dict get $p l]}] " a side"
    check_count diff_pair dummies [dict get $p dummies] 1 $max_dummies
    check_size diff_pair ring [dict get $p ring] 0.30 "a tap contact and its Activ surround" $max_ring
    pair_rows diff_pair [dict get $p pattern] [dict get $p units]
    return $p
}

# One row at y0. It is routed as a mirror, A's tracks below and B's at the same distances above,
# so that A and B see the same wires and crossings.
proc tomecells::pair_row {p row y0} {
    variable co; variable co_sur; variable gc; variable m1_end; variable m1w
    variable tw; variable tp; variable p_ext
    set w [dict get $p w]
    set l [dict get $p l]
    set f [dict get $p fingers]
    set d [dict get $p dummies]
    lassign [mos_layers [dict get $p device]] diff cont
    # gate list
    set gates {}
    for {set i 0} {$i < $d} {incr i} { lappend gates X }
    foreach c $row { for {set i 0} {$i < $f} {incr i} { lappend gates $c } }
    for {set i 0} {$i < $d} {incr i} { lappend gates X }
    set n [llength $gates]
    # diffusion nets
    set nets {}
    for {set j 0} {$j <= $n} {incr j} { lappend nets S }
    set j $d
    foreach c $row {
        for {set i 1} {$i < $f} {incr i 2} { lset nets [expr {$j + $i}] D$c }
        incr j $f
    }
    set e [expr {$gc + $co/2.0 + $co_sur}]
    set pitch [expr {$l + 2*$gc}]
    set rw [expr {2*$e + $n*$l + ($n-1)*2*$gc}]
    # track distances from the diffusion edge
    set dD [expr {$p_ext + 0.45}]
    set dS [expr {$dD + $tp}]
    set dP [expr {$dS + 0.50}]
    set dG [expr {$dP + 0.45}]
    set ybot [expr {$y0}]
    set ytop [expr {$y0 + $w}]
    # side A below, side B above
    set Y [list apply {{ybot ytop side dist} {
        expr {$side eq "A" ? $ybot - $dist : $ytop + $dist}
    }} $ybot $ytop]
    set track [dict create \
        S  [list [{*}$Y A $dS] [{*}$Y B $dS]] \
        DA [list [{*}$Y A $dD]] DB [list [{*}$Y B $dD]] \
        GA [list [{*}$Y A $dG]] GB [list [{*}$Y B $dG]]]
    # diffusion
    rect $diff 0 $ybot $rw $ytop
    # gates, dummies contacted on both sides
    set dummyx {}
    for {set i 0} {$i < $n} {incr i} {
        set gx [expr {$e + $i*$pitch}]
        set gcx [expr {$gx + $l/2.0}]
        set g [lindex $gates $i]
        set sides [expr {$g eq "X" ? {A B} : $g}]
        set lo [expr {$ybot - $p_ext}]
        set hi [expr {$ytop + $p_ext}]
        foreach s $sides {
            set yp [{*}$Y $s $dP]
            if {$s eq "A"} { set lo $yp } else { set hi $yp }
            set hp [expr {max($l/2.0, $co/2.0 + $co_sur)}]
            rect poly [expr {$gcx-$hp}] [expr {$yp-0.15}] [expr {$gcx+$hp}] [expr {$yp+0.15}]
            rect pc [expr {$gcx-$co/2.0}] [expr {$yp-$co/2.0}] [expr {$gcx+$co/2.0}] [expr {$yp+$co/2.0}]
            if {$g eq "X"} {
                rect metal1 [expr {$gcx-$m1w/2.0}] [expr {$yp-$m1w/2.0}] [expr {$gcx+$m1w/2.0}] [expr {$yp+$m1w/2.0}]
            } else {
                set ty [{*}$Y $s $dG]
                rect metal1 [expr {$gcx-$m1w/2.0}] [expr {min($yp,$ty)-$m1w/2.0}] [expr {$gcx+$m1w/2.0}] [expr {max($yp,$ty)+$m1w/2.0}]
                via_at via1 $gcx $ty
            }
        }
        rect poly $gx $lo [expr {$gx + $l}] $hi
        if {$g eq "X"} { lappend dummyx $gcx }
    }
    # source and drain contacts
    for {set j 0} {$j <= $n} {incr j} {
        set cx [expr {$e + $j*$pitch - $gc}]
        rect $cont [expr {$cx-$co/2.0}] [expr {$ybot+$co_sur}] [expr {$cx+$co/2.0}] [expr {$ytop-$co_sur}]
        set net [lindex $nets $j]
        set c0 [expr {$ybot + $co_sur - $m1_end}]
        set c1 [expr {$ytop - $co_sur + $m1_end}]
        switch -- $net {
            S  { set ya [{*}$Y A $dS]; set yb [{*}$Y B $dS]; via_at via1 $cx $ya; via_at via1 $cx $yb }
            DA { set ya [{*}$Y A $dD]; set yb $c1; via_at via1 $cx $ya }
            DB { set ya $c0; set yb [{*}$Y B $dD]; via_at via1 $cx $yb }
        }
        rect metal1 [expr {$cx-$m1w/2.0}] $ya [expr {$cx+$m1w/2.0}] $yb
    }
    return [dict create width $rw track $track dummyx $dummyx \
                ypc [list [{*}$Y A $dP] [{*}$Y B $dP]] \
                ymin [expr {[{*}$Y A $dG] - $tw/2.0}] ymax [expr {[{*}$Y B $dG] + $tw/2.0}]]
}

proc tomecells::diff_pair_draw {p} {
    variable tw; variable tp; variable ring_gap; variable m1w
    set rows [pair_rows diff_pair [dict get $p pattern] [dict get $p units]]
    # rows
    set y0 0.0
    set info {}
    foreach row $rows {
        set r [pair_row $p $row $y0]
        lappend info $r
        set h [expr {[dict get $r ymax] - [dict get $r ymin]}]
        set y0 [expr {$y0 + $h + 0.30}]
    }
    set first [lindex $info 0]
    set rw [dict get $first width]
    set ymin [dict get $first ymin]
    set ymax [dict get [lindex $info end] ymax]
    # tracks, several of one net strapped in Metal3 at both ends
    set xl 0.0; set xr $rw
    set slot 0
    foreach net {S DA DB GA GB} {
        set ys {}
        foreach r $info { lappend ys {*}[dict get $r track $net] }
        if {[llength $ys] == 1} {
            set ty [lindex $ys 0]
            rect metal2 0 [expr {$ty - $tw/2.0}] $rw [expr {$ty + $tw/2.0}]
            continue
        }
        set sl [expr {-0.5 - $slot*$tp}]
        set sr [expr {$rw + 0.5 + $slot*$tp}]
        foreach ty $ys {
            rect metal2 [expr {$sl - $tw/2.0}] [expr {$ty - $tw/2.0}] [expr {$sr + $tw/2.0}] [expr {$ty + $tw/2.0}]
            via_at via2 $sl $ty
            via_at via2 $sr $ty
        }
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        foreach sx [list $sl $sr] {
            rect metal3 [expr {$sx - $tw/2.0}] [expr {$lo - $tw/2.0}] [expr {$sx + $tw/2.0}] [expr {$hi + $tw/2.0}]
        }
        set xl [expr {min($xl, $sl - $tw/2.0)}]
        set xr [expr {max($xr, $sr + $tw/2.0)}]
        incr slot
    }
    # guard ring
    set type [expr {[dict get $p device] eq "sg13_lv_nmos" ? "ptap" : "ntap"}]
    set inner [list [expr {$xl - $ring_gap}] [expr {$ymin - $ring_gap}] \
                   [expr {$xr + $ring_gap}] [expr {$ymax + $ring_gap}]]
    guard_ring_draw [dict create type $type inner $inner width [dict get $p ring] net B port 6]
    lassign $inner ix0 iy0 ix1 iy1
    # dummy gates to the ring
    foreach r $info {
        set dx [dict get $r dummyx]
        set dl [lindex $dx [expr {[llength $dx]/2 - 1}]]
        set dr [lindex $dx [expr {[llength $dx]/2}]]
        foreach ypc [dict get $r ypc] {
            rect metal1 $ix0 [expr {$ypc - $m1w/2.0}] [expr {$dl + $m1w/2.0}] [expr {$ypc + $m1w/2.0}]
            rect metal1 [expr {$dr - $m1w/2.0}] [expr {$ypc - $m1w/2.0}] $ix1 [expr {$ypc + $m1w/2.0}]
        }
    }
    # port labels, B on the ring
    set idx 1
    set cx [expr {$rw / 2.0}]
    foreach net {DA DB GA GB S} {
        set ty [lindex [dict get $first track $net] 0]
        port_label $net metal2 [expr {$cx - 0.1}] [expr {$ty - $tw/2.0}] [expr {$cx + 0.1}] [expr {$ty + $tw/2.0}] $idx
        incr idx
    }
}

proc tomecells::diff_pair {cell params {outdir .}} {
    return [write_cell diff_pair $cell $params $outdir]
}
