# Cascode mirror array primitive

proc tomecells::mirror_array_defaults {} {
    return {device sg13_lv_nmos w 2.0 l 1.0 fingers 2 ratio {R 2 A 2} pattern ARRA dummies 1
            cascode {w 2.0 l 0.5} ring 0.5}
}

# Ports after the outputs; outputs are single letters, so the names never clash
proc tomecells::mirror_fixed_ports {cascode} {
    return [expr {$cascode eq "none" ? {SRC BULK} : {VC SRC BULK}}]
}

# Ratio as an ordered list of letter and count, the reference R first
proc tomecells::mirror_ratio {ratio} {
    variable max_units
    if {[catch {dict size $ratio} size] || [llength $ratio] != 2 * $size} {
        set seen {}
        if {![catch {llength $ratio} n] && $n % 2 == 0} {
            foreach {k v} $ratio {
                if {$k in $seen} { refuse mirror_array ratio "letter '$k' is given twice" }
                lappend seen $k
            }
        }
        refuse mirror_array ratio "'$ratio' is not a dict of letter and unit count"
    }
    if {![dict exists $ratio R]} {
        refuse mirror_array ratio "'$ratio' has no reference R"
    }
    if {$size < 2} {
        refuse mirror_array ratio "'$ratio' has no output besides the reference R"
    }
    set total 0
    dict for {letter count} $ratio {
        if {![regexp {^[A-Z]$} $letter]} {
            refuse mirror_array ratio "'$letter' is not a single capital letter"
        }
        check_count mirror_array ratio $count 1 $max_units
        incr total $count
    }
    if {$total > $max_units} {
        refuse mirror_array ratio "$total units in all, over the maximum of $max_units"
    }
    set order [list R [dict get $ratio R]]
    dict for {letter count} $ratio {
        if {$letter ne "R"} { lappend order $letter $count }
    }
    return $order
}

# Offset of a letter's centroid from the centre along one axis, in units, as a fraction
proc tomecells::mirror_offset {sum count size} {
    set num [expr {2 * $sum - $count * ($size - 1)}]
    return [list $num [expr {2 * $count}]]
}

proc tomecells::fraction_text {num den} {
    set a [expr {abs($num)}]
    set g $den
    set x $a
    while {$x} { lassign [list $x [expr {$g % $x}]] g x }
    if {$g == 0} { set g 1 }
    set a [expr {$a / $g}]
    set den [expr {$den / $g}]
    return [expr {$den == 1 ? "$a" : "$a/$den"}]
}

# Pattern rows checked against the ratio; returns the rows and a note per letter off the centre
proc tomecells::mirror_rows {ratio pattern} {
    if {![regexp {^[A-Z]+(/[A-Z]+)*$} $pattern]} {
        refuse mirror_array pattern "'$pattern' must be rows of capital letters, joined by /"
    }
    set rows [split $pattern /]
    set cols [string length [lindex $rows 0]]
    foreach r $rows {
        if {[string length $r] != $cols} {
            refuse mirror_array pattern "rows of '$pattern' differ in length"
        }
    }

    # counts and position sums
    foreach {letter count} $ratio { set n($letter) 0; set sx($letter) 0; set sy($letter) 0 }
    set y 0
    foreach r $rows {
        set x 0
        foreach c [split $r ""] {
            if {![info exists n($c)]} {
                refuse mirror_array pattern "'$pattern' holds the letter $c, which the ratio does not name"
            }
            incr n($c); incr sx($c) $x; incr sy($c) $y
            incr x
        }
        incr y
    }
    foreach {letter count} $ratio {
        if {$n($letter) != $count} {
            set units [expr {$n($letter) == 1 ? "unit" : "units"}]
            refuse mirror_array pattern "'$pattern' holds $n($letter) $units of $letter where the ratio gives $count"
        }
    }

    # centroids: on the centre where the count allows, else the least offset
    set notes {}
    foreach {letter count} $ratio {
        foreach axis {x y} size [list $cols [llength $rows]] words {{left right} {below above}} {
            set sum [expr {$axis eq "x" ? $sx($letter) : $sy($letter)}]
            lassign [mirror_offset $sum $count $size] num den
            set centrable [expr {$count % 2 == 0 || $size % 2 == 1}]
            if {$num == 0} { continue }
            set unit [expr {abs($num) > $den ? "units" : "unit"}]
            set text "[fraction_text $num $den] $unit [lindex $words [expr {$num > 0}]] of the centre"
            if {$centrable} {
                refuse mirror_array pattern "'$pattern' puts the centroid of $letter $text, and its count of $count can sit on the centre"
            }
            if {abs($num) != 1} {
                refuse mirror_array pattern "'$pattern' puts the centroid of $letter $text, and an odd count of $count in $size can come to 1/[expr {2 * $count}] unit"
            }
            set along [expr {$axis eq "x" ? "a row of $size" : "a column of $size"}]
            lappend notes "$letter lies $text, the least an odd count of $count in $along allows"
        }
    }
    return [list $rows $notes]
}

proc tomecells::mirror_cascode {p} {
    variable kit_min; variable max_w; variable max_l
    set cascode [dict get $p cascode]
    if {$cascode eq "none"} { return none }
    if {[catch {dict size $cascode} size] || [llength $cascode] != 2 * $size} {
        refuse mirror_array cascode "'$cascode' is neither none nor a dict of w and l"
    }
    dict for {k v} $cascode {
        if {$k ni {w l}} {
            refuse mirror_array cascode "unknown key '$k' in the cascode; it takes w and l"
        }
    }
    set c [dict merge [dict create w [dict get $p w] l [dict get $p l]] $cascode]
    set dev [dict get $p device]
    foreach k {w l} {
        set v [dict get $c $k]
        if {![check_number mirror_array cascode $v "size in microns"] || $v <= 0} {
            refuse mirror_array cascode "$k '$v' is not a positive size in microns"
        }
        set max [expr {$k eq "w" ? $max_w : $max_l}]
        if {$v > $max + 1e-9} {
            refuse mirror_array cascode "$k $v um is over the maximum of [format %g $max] um"
        }
        if {![on_grid $v]} {
            refuse mirror_array cascode "$k $v um is off the 5 nm grid"
        }
        set min [dict get $kit_min $dev $k]
        if {$k eq "w"} { set min [expr {max($min, 0.30)}] }
        if {$v < $min - 1e-9} {
            refuse mirror_array cascode "$k $v um is under the minimum of $min um"
        }
    }
    return $c
}

proc tomecells::mirror_array_check {params} {
    set p [merge mirror_array [mirror_array_defaults] $params]
    variable max_ring; variable max_fingers; variable max_side; variable max_dummies
    check_device mirror_array device [dict get $p device] {sg13_lv_nmos sg13_lv_pmos}
    check_gate_size mirror_array $p "a finger"
    check_count mirror_array fingers [dict get $p fingers] 2 $max_fingers
    if {[dict get $p fingers] % 2} {
        refuse mirror_array fingers "[dict get $p fingers] is odd: a unit must start and end on its source"
    }
    check_count mirror_array dummies [dict get $p dummies] 1 $max_dummies
    check_size mirror_array ring [dict get $p ring] 0.30 "a tap contact and its Activ surround" $max_ring
    set ratio [mirror_ratio [dict get $p ratio]]
    mirror_cascode $p
    lassign [mirror_rows $ratio [dict get $p pattern]] rows notes

    # gate fingers of a row and gate area of one output
    set f [dict get $p fingers]
    set side [expr {$f * [string length [lindex $rows 0]]}]
    if {$side > $max_side} {
        refuse mirror_array pattern "a row holds $side gate fingers, over the maximum of $max_side"
    }
    foreach {letter count} $ratio {
        check_area mirror_array ratio [expr {$count * $f * [dict get $p w] * [dict get $p l]}] " for $letter"
    }
    foreach note $notes { puts "tomecells::mirror_array: $note" }
    return $p
}

# ---------------------------------------------------------------- drawing

# One diffusion row from x0 with gates (U unit, X dummy) and contact nets. Contacts reach up to
# the track of their net; dummy gates go to the end contacts, the unit gates to one bar below.
proc tomecells::mirror_row {diff cont x0 yb w l gates nets tracks} {
    variable co; variable co_sur; variable gc; variable m1_end; variable m1w
    set n [llength $gates]
    set e [expr {$gc + $co/2.0 + $co_sur}]
    set pitch [expr {$l + 2*$gc}]
    set rw [expr {2*$e + $n*$l + ($n-1)*2*$gc}]
    set yt [expr {$yb + $w}]
    set ybar [expr {$yb - 0.35}]

    # diffusion and gates
    set gx [finger_row $diff $x0 $yb $w $l $n]

    # runs of unit and dummy gates, each with a bar
    set bar {}
    foreach run [gate_runs $gates] {
        lassign $run kind i0 i1
        lassign [gate_bar [lindex $gx $i0] [expr {[lindex $gx $i1] + $l}] $ybar] x0b x1b m0 m1
        if {$kind eq "X"} {
            if {$i0 == 0} { set m0 [expr {$x0 + $e - $gc - $m1w/2.0}] }
            if {$i1 == $n - 1} { set m1 [expr {$x0 + $rw - $e + $gc + $m1w/2.0}] }
        } else {
            lappend bar [list $x0b $x1b]
        }
        rect metal1 $m0 [expr {$ybar - $m1w/2.0}] $m1 [expr {$ybar + $m1w/2.0}]
    }

    # contacts and their strips to the tracks
    set cx {}
    for {set j 0} {$j <= $n} {incr j} {
        set x [expr {$x0 + $e + $j*$pitch - $gc}]
        lappend cx $x
        rect $cont [expr {$x - $co/2.0}] [expr {$yb + $co_sur}] [expr {$x + $co/2.0}] [expr {$yt - $co_sur}]
        set ty [dict get $tracks [lindex $nets $j]]
        set y0 [expr {$yb + $co_sur - $m1_end}]
        if {($j == 0 && [lindex $gates 0] eq "X") || ($j == $n && [lindex $gates end] eq "X")} {
            set y0 $ybar
        }
        rect metal1 [expr {$x - $m1w/2.0}] $y0 [expr {$x + $m1w/2.0}] $ty
        via_at via1 $x $ty
    }
    return [dict create width $rw ybar $ybar bar $bar cx $cx x0 $x0 x1 [expr {$x0 + $rw}]]
}

# Gates and contact nets of a row of units, dummies at both ends
proc tomecells::mirror_gates {letters f d source drain} {
    set gates {}
    for {set i 0} {$i < $d} {incr i} { lappend gates X }
    foreach c $letters { for {set i 0} {$i < $f} {incr i} { lappend gates U } }
    for {set i 0} {$i < $d} {incr i} { lappend gates X }
    set nets {}
    for {set j 0} {$j <= [llength $gates]} {incr j} { lappend nets [{*}$source $j] }
    set j $d
    foreach c $letters {
        for {set i 1} {$i < $f} {incr i 2} { lset nets [expr {$j + $i}] [{*}$drain $c] }
        incr j $f
    }
    return [list $gates $nets]
}

# Metal2 track along x
proc tomecells::track {x0 x1 y} {
    variable tw
    rect metal2 $x0 [expr {$y - $tw/2.0}] $x1 [expr {$y + $tw/2.0}]
}

# A Metal3 strap from y0 to y1 at x
proc tomecells::strap {x y0 y1} {
    variable tw
    rect metal3 [expr {$x - $tw/2.0}] [expr {min($y0, $y1) - $tw/2.0}] [expr {$x + $tw/2.0}] [expr {max($y0, $y1) + $tw/2.0}]
}

# A unit gate bar reached from a Metal3 strap at xs: via1 on the bar, Metal2 up over the
# diffusion, via2 there
proc tomecells::bar_to_strap {row xs} {
    lassign [lindex [dict get $row bar] 0] b0 b1
    set ybar [dict get $row ybar]
    set xb [snap [expr {min(max($xs, $b0 + 0.15), $b1 - 0.15)}]]
    set yv [expr {$ybar + 0.50}]
    via_at via1 $xb $ybar
    rect metal2 [expr {min($xb, $xs) - 0.15}] [expr {$ybar - 0.15}] [expr {max($xb, $xs) + 0.15}] [expr {$yv + 0.15}]
    via_at via2 $xs $yv
}

proc tomecells::mirror_array_draw {p} {
    variable tw; variable tp; variable ring_gap; variable gc; variable co; variable co_sur
    set ratio [mirror_ratio [dict get $p ratio]]
    lassign [mirror_rows $ratio [dict get $p pattern]] rows
    set cascode [mirror_cascode $p]
    set f [dict get $p fingers]
    set d [dict get $p dummies]
    set w [dict get $p w]
    set l [dict get $p l]
    lassign [mos_layers [dict get $p device]] diff cont ring
    set letters [dict keys $ratio]
    set outputs [lrange $letters 1 end]

    # bottom units drain onto the cascode sources, or onto the outputs
    if {$cascode eq "none"} {
        set inner [list apply {{c} { return $c }}]
    } else {
        set inner [list apply {{c} { return n$c }}]
    }
    set bottom_nets [list SRC {*}[lmap c $letters { {*}$inner $c }]]

    # widths
    set e [expr {$gc + $co/2.0 + $co_sur}]
    set nb [expr {[string length [lindex $rows 0]] * $f + 2*$d}]
    set rwb [expr {2*$e + $nb*$l + ($nb-1)*2*$gc}]
    set islands {}
    set xc 0.0
    if {$cascode ne "none"} {
        set lc [dict get $cascode l]
        set wc [dict get $cascode w]
        # reference island in the middle
        set half [expr {[llength $outputs] / 2}]
        set order [concat [lrange $outputs 0 [expr {$half - 1}]] R [lrange $outputs $half end]]
        set total 0.0
        foreach c $order {
            set ng [expr {[dict get $ratio $c] * $f + 2*$d}]
            set iw [expr {2*$e + $ng*$lc + ($ng-1)*2*$gc}]
            lappend islands $c $iw
            set total [expr {$total + $iw + 0.60}]
        }
        set total [expr {$total - 0.60}]
        set xc [snap [expr {($rwb - $total) / 2.0}]]
    }
    set xlo [expr {min(0.0, $xc)}]
    set xhi [expr {max($rwb, $xc + ($cascode eq "none" ? 0 : $total))}]

    # bottom rows, tracks above each
    set info {}
    set yb 0.0
    foreach r $rows {
        set tracks {}
        set k 0
        foreach net $bottom_nets {
            dict set tracks $net [expr {$yb + $w + 0.50 + $k*$tp}]
            incr k
        }
        lassign [mirror_gates [split $r ""] $f $d [list apply {{j} { return SRC }}] $inner] gates nets
        set row [mirror_row $diff $cont 0.0 $yb $w $l $gates $nets $tracks]
        dict set row tracks $tracks
        lappend info $row
        set yb [expr {[dict get $tracks [lindex $bottom_nets end]] + 1.00}]
    }

    # cascode islands, sources and drains on short tracks above
    set cinfo {}
    if {$cascode ne "none"} {
        set x $xc
        set ytop 0.0
        foreach {c iw} $islands {
            set tracks [dict create n$c [expr {$yb + $wc + 0.50}] $c [expr {$yb + $wc + 0.50 + $tp}]]
            set letters_c [lrepeat [dict get $ratio $c] $c]
            lassign [mirror_gates $letters_c $f $d [list apply {{c j} { return n$c }} $c] \
                         [list apply {{c} { return $c }}]] gates nets
            set row [mirror_row $diff $cont $x $yb $wc $lc $gates $nets $tracks]
            dict set row tracks $tracks
            dict set row letter $c
            lappend cinfo $row
            dict for {net ty} $tracks { track $x [expr {$x + $iw}] $ty }
            set ytop [dict get $tracks $c]
            set x [expr {$x + $iw + 0.60}]
        }

        # cascode gate track over the bars
        set ybar [dict get [lindex $cinfo 0] ybar]
        track $xc [expr {$xc + $total}] $ybar
        foreach row $cinfo {
            lassign [lindex [dict get $row bar] 0] b0 b1
            via_at via1 [snap [expr {($b0 + $b1) / 2.0}]] $ybar
        }
    }

    # straps: source at both sides, outputs too without cascodes
    set strapped [list SRC]
    if {$cascode eq "none"} { lappend strapped {*}$outputs }
    set slot 0
    set xl $xlo; set xr $xhi
    foreach net $strapped {
        set ys {}
        foreach row $info { lappend ys [dict get $row tracks $net] }
        if {[llength $ys] == 1} {
            track $xlo $xhi [lindex $ys 0]
            continue
        }
        set sl [expr {$xlo - 0.5 - $slot*$tp}]
        set sr [expr {$xhi + 0.5 + $slot*$tp}]
        foreach ty $ys {
            track [expr {$sl - $tw/2.0}] [expr {$sr + $tw/2.0}] $ty
            via_at via2 $sl $ty
            via_at via2 $sr $ty
        }
        strap $sl [lindex $ys 0] [lindex $ys end]
        strap $sr [lindex $ys 0] [lindex $ys end]
        set xl [expr {min($xl, $sl - $tw/2.0)}]
        set xr [expr {max($xr, $sr + $tw/2.0)}]
        incr slot
    }

    # tracks joined by verticals: reference and gate bars, cascode sources
    foreach net $bottom_nets {
        if {$net ni $strapped} {
            foreach row $info { track $xlo $xhi [dict get $row tracks $net] }
        }
    }
    set yfirst [dict get [lindex $info 0] ybar]
    if {$cascode eq "none"} {
        # reference track down to every gate bar, at the array's middle
        set xs [snap [expr {$rwb / 2.0}]]
        set ys {}
        foreach row $info {
            set ty [dict get $row tracks R]
            via_at via2 $xs $ty
            lappend ys $ty
            bar_to_strap $row $xs
        }
        strap $xs [expr {$yfirst + 0.50}] [tcl::mathfunc::max {*}$ys]
    } else {
        foreach row $cinfo {
            set c [dict get $row letter]
            set x0 [dict get $row x0]
            set x1 [dict get $row x1]
            set ysrc [dict get $row tracks n$c]
            if {$c eq "R"} {
                set xn [snap [expr {$x0 + 0.50}]]
                set xr0 [snap [expr {$x1 - 0.50}]]
                # reference drain down to every gate bar
                set yr [dict get $row tracks R]
                via_at via2 $xr0 $yr
                foreach brow $info { bar_to_strap $brow $xr0 }
                strap $xr0 [expr {$yfirst + 0.50}] $yr
            } else {
                set xn [snap [expr {($x0 + $x1) / 2.0}]]
            }
            # cascode source down to the bottom drains
            via_at via2 $xn $ysrc
            set ylow $ysrc
            foreach brow $info {
                set ty [dict get $brow tracks n$c]
                via_at via2 $xn $ty
                set ylow [expr {min($ylow, $ty)}]
            }
            strap $xn $ylow $ysrc
        }
    }

    # guard ring
    set ymin [expr {$yfirst - 0.15}]
    if {$cascode eq "none"} {
        set ymax [expr {[dict get [lindex $info end] tracks [lindex $bottom_nets end]] + $tw/2.0}]
    } else {
        set ymax [expr {$ytop + $tw/2.0}]
    }
    set box [list [expr {$xl - $ring_gap}] [expr {$ymin - $ring_gap}] \
                 [expr {$xr + $ring_gap}] [expr {$ymax + $ring_gap}]]
    set fixed [mirror_fixed_ports $cascode]
    set nports [expr {[llength $letters] + [llength $fixed]}]
    guard_ring_draw [dict create type $ring inner $box width [dict get $p ring] net BULK port $nports]

    # port labels: reference, outputs, cascode gate, source
    set idx 1
    set first [lindex $info 0]
    foreach c $letters {
        if {$cascode eq "none"} {
            set ty [dict get $first tracks $c]
            set cx [snap [expr {$rwb / 2.0 + ($c eq "R" ? 1.0 : 0.0)}]]
        } else {
            set row [lindex $cinfo [lsearch -exact [lmap r $cinfo { dict get $r letter }] $c]]
            set ty [dict get $row tracks $c]
            set cx [snap [expr {([dict get $row x0] + [dict get $row x1]) / 2.0}]]
        }
        port_label $c metal2 [expr {$cx - 0.1}] [expr {$ty - $tw/2.0}] [expr {$cx + 0.1}] [expr {$ty + $tw/2.0}] $idx
        incr idx
    }
    if {$cascode ne "none"} {
        set cx [snap [expr {$xc + 0.30}]]
        port_label VC metal2 [expr {$cx - 0.1}] [expr {$ybar - $tw/2.0}] [expr {$cx + 0.1}] [expr {$ybar + $tw/2.0}] $idx
        incr idx
    }
    set ty [dict get $first tracks SRC]
    set cx [snap [expr {$rwb / 2.0}]]
    port_label SRC metal2 [expr {$cx - 0.1}] [expr {$ty - $tw/2.0}] [expr {$cx + 0.1}] [expr {$ty + $tw/2.0}] $idx
}

proc tomecells::mirror_array {cell params {outdir .}} {
    return [write_cell mirror_array $cell $params $outdir]
}
