# Guard ring primitive

proc tomecells::guard_ring_defaults {} {
    return {type ptap inner {0 0 2 2} width 0.5 net VSS port 1}
}

proc tomecells::guard_ring_check {params} {
    variable co
    variable co_sur
    set p [merge guard_ring [guard_ring_defaults] $params]
    if {[lsearch -exact {ptap ntap} [dict get $p type]] < 0} {
        refuse guard_ring type "'[dict get $p type]' is not ptap or ntap"
    }
    set in [dict get $p inner]
    if {[catch {llength $in} n] || $n != 4} {
        refuse guard_ring inner "'$in' is not a box {x0 y0 x1 y1}"
    }
    foreach v $in { check_coordinate guard_ring inner $v }
    lassign $in x0 y0 x1 y1
    if {$x1 - $x0 < 0.3 || $y1 - $y0 < 0.3} {
        refuse guard_ring inner "the hole $in is under 0.3 um across"
    }
    variable max_hole; variable max_ring; variable max_port
    if {$x1 - $x0 > $max_hole + 1e-9 || $y1 - $y0 > $max_hole + 1e-9} {
        refuse guard_ring inner "the hole $in is over the maximum of [format %g $max_hole] um across"
    }
    check_size guard_ring width [dict get $p width] [expr {$co + 2*$co_sur}] "a tap contact and its Activ surround" $max_ring
    if {![regexp {^[A-Za-z][A-Za-z0-9_!]*$} [dict get $p net]]} {
        refuse guard_ring net "'[dict get $p net]' is not a net name"
    }
    check_count guard_ring port [dict get $p port] 0 $max_port
    return $p
}

# Paint into the edit cell; returns the outer box
proc tomecells::guard_ring_draw {params} {
    variable co
    variable nw_enc
    set w [dict get $params width]
    lassign [dict get $params inner] x0 y0 x1 y1
    set X0 [expr {$x0 - $w}]; set Y0 [expr {$y0 - $w}]
    set X1 [expr {$x1 + $w}]; set Y1 [expr {$y1 + $w}]
    if {[dict get $params type] eq "ptap"} {
        set diff psd; set cont psc
    } else {
        set diff nsd; set cont nsc
        rect nwell [expr {$X0-$nw_enc}] [expr {$Y0-$nw_enc}] [expr {$X1+$nw_enc}] [expr {$Y1+$nw_enc}]
    }
    # four sides
    set sides [list \
        [list $X0 $Y0 $X1 $y0] [list $X0 $y1 $X1 $Y1] \
        [list $X0 $y0 $x0 $y1] [list $x1 $y0 $X1 $y1]]
    foreach s $sides {
        rect $diff {*}$s
        rect metal1 {*}$s
    }
    # contacts all round
    set o [expr {($w - $co) / 2.0}]
    set c0x [expr {$X0 + $o}]; set c0y [expr {$Y0 + $o}]
    set c1x [expr {$X1 - $o}]; set c1y [expr {$Y1 - $o}]
    rect $cont $c0x $c0y $c1x [expr {$c0y + $co}]
    rect $cont $c0x [expr {$c1y - $co}] $c1x $c1y
    rect $cont $c0x $c0y [expr {$c0x + $co}] $c1y
    rect $cont [expr {$c1x - $co}] $c0y $c1x $c1y
    # net label
    set mx [expr {($X0 + $X1) / 2.0}]
    set net [dict get $params net]
    box values [um [expr {$mx - 0.1}]] [um $Y0] [um [expr {$mx + 0.1}]] [um $y0]
    label $net c metal1
    if {[dict get $params port] > 0} { port make [dict get $params port] }
    return [list $X0 $Y0 $X1 $Y1]
}

proc tomecells::guard_ring {cell params {outdir .}} {
    return [write_cell guard_ring $cell $params $outdir]
}
