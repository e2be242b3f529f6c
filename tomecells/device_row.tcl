# Device row primitive

proc tomecells::device_row_defaults {} {
    return {device sg13_lv_nmos w 1.0 l 0.13 devices {a 2} nets {a {D G S}} flip {} dummies 1 gap 1
            ring 0.5}
}

# A net or device name
proc tomecells::row_name {v} {
    return [regexp {^[A-Za-z][A-Za-z0-9_]*$} $v]
}

# Devices in row order, each as name fingers drain gate source flipped
proc tomecells::row_devices {p} {
    variable max_side; variable max_row_devices
    set devices [dict get $p devices]
    if {[catch {llength $devices} n] || $n == 0 || $n % 2} {
        refuse device_row devices "'$devices' is not a list of device name and finger count"
    }
    if {$n / 2 > $max_row_devices} {
        refuse device_row devices "[expr {$n / 2}] devices, over the maximum of $max_row_devices a row"
    }
    set names {}
    foreach {name fingers} $devices {
        if {![row_name $name]} {
            refuse device_row devices "'$name' is not a device name (a letter, then letters, digits or underscores)"
        }
        if {$name in $names} {
            refuse device_row devices "device '$name' is named twice"
        }
        lappend names $name
        check_count device_row devices $fingers 1 $max_side
    }

    # nets of every device, the ring's B kept apart
    set nets [dict get $p nets]
    if {[catch {dict size $nets} size] || [llength $nets] != 2 * $size} {
        refuse device_row nets "'$nets' is not a dict of device name and its drain, gate and source nets"
    }
    dict for {name triple} $nets {
        if {$name ni $names} {
            refuse device_row nets "'$name' is not a device of the row"
        }
        if {[catch {llength $triple} k] || $k != 3} {
            refuse device_row nets "device '$name' needs three nets, drain gate source, not '$triple'"
        }
        foreach net $triple {
            if {![row_name $net]} {
                refuse device_row nets "'$net' of device '$name' is not a net name"
            }
            if {$net eq "B"} {
                refuse device_row nets "device '$name' uses B, which is the ring's net; join it to B outside the cell"
            }
        }
        lassign $triple d g s
        if {$d eq $s} {
            refuse device_row nets "device '$name' has its drain and source both on $d"
        }
        if {$g eq $s} {
            refuse device_row nets "device '$name' has its gate on its source $s, so it never turns on"
        }
    }
    foreach name $names {
        if {![dict exists $nets $name]} {
            refuse device_row nets "device '$name' has no nets"
        }
    }

    # two devices on the same three nets are one device
    set seen {}
    foreach name $names {
        lassign [dict get $nets $name] d g s
        set key [list $g {*}[lsort [list $d $s]]]
        if {[dict exists $seen $key]} {
            refuse device_row nets "devices '[dict get $seen $key]' and '$name' sit on the same nets; give them as one device"
        }
        dict set seen $key $name
    }

    # flipped devices start with their drain
    set flip [dict get $p flip]
    if {[catch {llength $flip}]} {
        refuse device_row flip "'$flip' is not a list of device names"
    }
    set done {}
    foreach name $flip {
        if {$name ni $names} {
            refuse device_row flip "'$name' is not a device of the row"
        }
        if {$name in $done} {
            refuse device_row flip "device '$name' is given twice"
        }
        lappend done $name
    }

    set rows {}
    foreach {name fingers} $devices {
        lassign [dict get $nets $name] d g s
        lappend rows [list $name $fingers $d $g $s [expr {$name in $flip}]]
    }
    return $rows
}

# Gates along the row and the net of each contact. A gate is a device name or X, a dummy with
# its gate on the ring's B. Neighbours share a contact where their facing nets agree, and are
# parted by gap dummies where they do not. Every dummy has at least one side on B, because Magic
# gives a device with both sides on one net the whole net's area and perimeter, metal included,
# as junction.
proc tomecells::row_layout {p rows} {
    set dummies [dict get $p dummies]
    set gap [dict get $p gap]
    set gates {}
    set nets {}
    foreach row $rows {
        lassign $row name fingers d g s flipped
        set seq {}
        for {set i 0} {$i <= $fingers} {incr i} {
            lappend seq [expr {($i + $flipped) % 2 ? $d : $s}]
        }
        if {![llength $nets]} {
            for {set i 0} {$i < $dummies} {incr i} { lappend gates X; lappend nets B }
            lappend nets [lindex $seq 0]
        } elseif {[lindex $nets end] ne [lindex $seq 0]} {
            for {set i 1} {$i <= $gap} {incr i} {
                lappend gates X
                lappend nets [expr {$i == $gap ? [lindex $seq 0] : "B"}]
            }
        }
        for {set i 1} {$i <= $fingers} {incr i} {
            lappend gates $name
            lappend nets [lindex $seq $i]
        }
    }
    for {set i 0} {$i < $dummies} {incr i} { lappend gates X; lappend nets B }
    return [list $gates $nets]
}

# Ports: each device's drain, gate and source in row order, then the ring's B
proc tomecells::row_ports {rows} {
    set ports {}
    foreach row $rows {
        lassign $row name fingers d g s
        foreach net [list $d $g $s] {
            if {$net ni $ports} { lappend ports $net }
        }
    }
    return [lappend ports B]
}

proc tomecells::device_row_check {params} {
    set p [merge device_row [device_row_defaults] $params]
    variable max_ring; variable max_side; variable max_dummies
    check_device device_row device [dict get $p device] {sg13_lv_nmos sg13_lv_pmos}
    check_gate_size device_row $p "a finger"
    check_count device_row dummies [dict get $p dummies] 1 $max_dummies
    check_count device_row gap [dict get $p gap] 1 $max_dummies
    check_size device_row ring [dict get $p ring] 0.30 "a tap contact and its Activ surround" $max_ring
    set rows [row_devices $p]
    foreach row $rows {
        lassign $row name fingers
        check_area device_row devices [expr {$fingers * [dict get $p w] * [dict get $p l]}] " for $name"
    }
    lassign [row_layout $p $rows] gates
    set n [llength $gates]
    if {$n > $max_side} {
        refuse device_row devices "the row holds $n gates with its dummies, over the maximum of $max_side"
    }
    variable gc; variable co; variable co_sur; variable max_hole
    set length [expr {2 * ($gc + $co/2.0 + $co_sur) + $n * [dict get $p l] + ($n - 1) * 2 * $gc}]
    if {$length > $max_hole + 1e-6} {
        refuse device_row devices "the row is [format %.2f $length] um long with its dummies, over the maximum of [format %g $max_hole] um"
    }
    return $p
}

# ---------------------------------------------------------------- drawing

# Levels for spans {name x0 x1}, packed so that spans on one level stay 1 um apart
proc tomecells::row_levels {spans} {
    set ends {}
    set level {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span name x0 x1
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] > $x0 - 1.0} { incr k }
        if {$k == [llength $ends]} { lappend ends $x1 } else { lset ends $k $x1 }
        dict set level $name $k
    }
    return $level
}

proc tomecells::device_row_draw {p} {
    variable co; variable co_sur; variable gc; variable m1_end; variable m1w
    variable tw; variable tp; variable ring_gap
    set rows [row_devices $p]
    lassign [row_layout $p $rows] gates nets
    set w [dict get $p w]
    set l [dict get $p l]
    lassign [mos_layers [dict get $p device]] diff cont ring
    set n [llength $gates]
    set e [expr {$gc + $co/2.0 + $co_sur}]
    set pitch [expr {$l + 2*$gc}]
    set rw [expr {2*$e + $n*$l + ($n-1)*2*$gc}]
    set ybar -0.35

    # diffusion and gates
    set gx [finger_row $diff 0 0 $w $l $n]

    # contact columns
    set cx {}
    for {set j 0} {$j <= $n} {incr j} {
        set x [expr {$e + $j*$pitch - $gc}]
        lappend cx $x
        rect $cont [expr {$x - $co/2.0}] [expr {$co_sur}] [expr {$x + $co/2.0}] [expr {$w - $co_sur}]
    }

    # Bars, and the drops from them to their gate tracks. A dummy bar reaches B through a
    # contact on B that it crosses or runs out to, and drops only where it has none.
    set drops {}
    foreach run [gate_runs $gates] {
        lassign $run kind i0 i1
        lassign [gate_bar [lindex $gx $i0] [expr {[lindex $gx $i1] + $l}] $ybar] b0 b1 m0 m1
        set net [lindex [lsearch -inline -exact -index 0 $rows $kind] 3]
        if {$kind eq "X"} {
            set net B
            if {[lindex $nets $i0] eq "B"} { set m0 [expr {[lindex $cx $i0] - $m1w/2.0}] }
            if {[lindex $nets $i1+1] eq "B"} { set m1 [expr {[lindex $cx $i1+1] + $m1w/2.0}] }
        }
        rect metal1 $m0 [expr {$ybar - $m1w/2.0}] $m1 [expr {$ybar + $m1w/2.0}]
        if {$kind ne "X" || "B" ni [lrange $nets $i0 $i1+1]} {
            lappend drops [list $net [snap [expr {($m0 + $m1) / 2.0}]]]
        }
    }

    # spans of the source and drain nets above and of the gate nets below
    set above {}
    foreach net [lsort -unique $nets] {
        if {$net eq "B"} continue
        set xs {}
        foreach j [lsearch -all -exact $nets $net] { lappend xs [lindex $cx $j] }
        dict set above $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set below {}
    foreach net [lsort -unique [lmap drop $drops { lindex $drop 0 }]] {
        if {$net eq "B"} continue
        set xs [lmap drop [lsearch -all -inline -exact -index 0 $drops $net] { lindex $drop 1 }]
        dict set below $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }

    # Metal2 area: a track at one contact is drawn 0.6 um long
    foreach side {above below} {
        dict for {net span} [set $side] {
            lassign $span x0 x1
            if {$x1 - $x0 < 0.30} {
                set mid [expr {($x0 + $x1) / 2.0}]
                dict set $side $net [list [expr {$mid - 0.15}] [expr {$mid + 0.15}]]
            }
        }
    }

    # a net on both sides, a diode's, runs its two tracks out to a Metal3 strap right of the row
    set xmax $rw
    set straps {}
    foreach net [dict keys $below] {
        if {![dict exists $above $net]} continue
        set sx [expr {$rw + 0.50 + [dict size $straps] * $tp}]
        dict set straps $net $sx
        dict set above $net [list [lindex [dict get $above $net] 0] $sx]
        dict set below $net [list [lindex [dict get $below $net] 0] $sx]
        set xmax [expr {$sx + $tw/2.0}]
    }

    # source and drain tracks above, packed into levels
    set levels [row_levels [lmap {net span} $above { list $net {*}$span }]]
    set ytop 0.0
    set place {}
    set tops {}
    dict for {net span} $above {
        lassign $span x0 x1
        set ty [expr {$w + 0.50 + [dict get $levels $net] * $tp}]
        track [expr {$x0 - 0.15}] [expr {$x1 + 0.15}] $ty
        dict set place $net [list [snap [expr {($x0 + min($x1, $rw)) / 2.0}]] $ty]
        dict set tops $net $ty
        set ytop [expr {max($ytop, $ty)}]
    }
    set yb [expr {$ybar - 0.60}]
    for {set j 0} {$j <= $n} {incr j} {
        set x [lindex $cx $j]
        if {[lindex $nets $j] eq "B"} {
            rect metal1 [expr {$x - $m1w/2.0}] $yb [expr {$x + $m1w/2.0}] [expr {$w - $co_sur + $m1_end}]
            via_at via1 $x $yb
            continue
        }
        set ty [dict get $tops [lindex $nets $j]]
        rect metal1 [expr {$x - $m1w/2.0}] [expr {$co_sur - $m1_end}] [expr {$x + $m1w/2.0}] $ty
        via_at via1 $x $ty
    }

    # gate tracks below, B nearest the bars
    set levels [row_levels [lmap {net span} $below { list $net {*}$span }]]
    set ylow $yb
    set bottoms [dict create B $yb]
    dict for {net span} $below {
        lassign $span x0 x1
        set ty [expr {$yb - (1 + [dict get $levels $net]) * $tp}]
        track [expr {$x0 - 0.15}] [expr {$x1 + 0.15}] $ty
        if {![dict exists $place $net]} {
            dict set place $net [list [snap [expr {($x0 + min($x1, $rw)) / 2.0}]] $ty]
        }
        dict set bottoms $net $ty
        set ylow [expr {min($ylow, $ty)}]
    }
    foreach drop $drops {
        lassign $drop net x
        set ty [dict get $bottoms $net]
        rect metal1 [expr {$x - $m1w/2.0}] $ty [expr {$x + $m1w/2.0}] $ybar
        via_at via1 $x $ty
    }

    # diode straps
    dict for {net sx} $straps {
        via_at via2 $sx [dict get $tops $net]
        via_at via2 $sx [dict get $bottoms $net]
        strap $sx [dict get $tops $net] [dict get $bottoms $net]
    }

    # ring, and the B track across it onto both sides
    set rwidth [dict get $p ring]
    set box [list [expr {-$ring_gap}] [expr {$ylow - $tw/2.0 - $ring_gap}] \
                 [expr {$xmax + $ring_gap}] [expr {$ytop + $tw/2.0 + $ring_gap}]]
    set ports [row_ports $rows]
    guard_ring_draw [dict create type $ring inner $box width $rwidth net B port [llength $ports]]
    set xl [expr {-$ring_gap - $rwidth/2.0}]
    set xr [expr {$xmax + $ring_gap + $rwidth/2.0}]
    track [expr {$xl - 0.15}] [expr {$xr + 0.15}] $yb
    via_at via1 $xl $yb
    via_at via1 $xr $yb

    # port labels
    set idx 1
    foreach net [lrange $ports 0 end-1] {
        lassign [dict get $place $net] x y
        port_label $net metal2 [expr {$x - 0.1}] [expr {$y - $tw/2.0}] [expr {$x + 0.1}] [expr {$y + $tw/2.0}] $idx
        incr idx
    }
}

proc tomecells::device_row {cell params {outdir .}} {
    return [write_cell device_row $cell $params $outdir]
}
