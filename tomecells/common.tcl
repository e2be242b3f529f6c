# tomecells common procs

namespace eval tomecells {
    variable serial 0
    variable grid 0.005
    variable devices {sg13_lv_nmos sg13_lv_pmos rppd}
    variable kit_min {sg13_lv_nmos {w 0.15 l 0.13} sg13_lv_pmos {w 0.15 l 0.13} rppd {w 0.5 l 0.5}}

    # SG13G2 layout rules, microns
    variable co     0.16    ;# contact cut
    variable co_sur 0.07    ;# Activ and GatPoly around a contact
    variable gc     0.19    ;# gate edge to diffusion-contact centre
    variable m1_end 0.05    ;# Metal1 past a contact at its ends (M1.c1)
    variable m1w    0.26    ;# Metal1 stripe over a contact
    variable via    0.20    ;# Magic's via1/via2 area, V1.a plus 2 x M2.c
    variable via_sur 0.05   ;# metal past a via area
    variable tw     0.30    ;# routing track width
    variable tp     0.60    ;# routing track pitch
    variable p_ext  0.18    ;# GatPoly past Activ (Gat.c)
    variable nw_enc 0.31    ;# NWell around p+ Activ and its ntap ring
    variable ring_gap 0.40  ;# ring's inner edge to the nearest shape inside

    # upper limits, past anything a pipeline front end needs
    variable max_w 100.0        ;# finger or unit width, um
    variable max_l 50.0         ;# gate length, um
    variable max_ring 10.0      ;# ring width, um
    variable max_fingers 64     ;# fingers of one unit
    variable max_units 256      ;# units of one array
    variable max_pair_units 128 ;# units of one side of a pair
    variable max_side 256       ;# gate fingers of one device
    variable max_dummies 8      ;# dummies at one row end
    variable max_row_devices 32 ;# named devices of one device row
    variable max_area 2000.0    ;# gate area of one device, um2
    variable max_hole 1000.0    ;# ring hole across, um
    variable max_xy 1000.0      ;# a coordinate, um from the origin
    variable max_port 99        ;# port index
}

# ---------------------------------------------------------------- errors and dicts

# Every refusal names the key and the rule.
proc tomecells::refuse {prim key rule} {
    return -code error -errorcode [list TOMECELLS $prim $key] "tomecells::$prim: key '$key': $rule"
}

# A dict of key value pairs, each key once. Tcl's dict commands keep the last of a repeated key
# without a word, so the list is walked for repeats.
proc tomecells::check_dict {prim value} {
    if {[catch {dict size $value} size]} {
        refuse $prim (dict) "not a Tcl dict of key value pairs"
    }
    if {[llength $value] == 2 * $size} { return }
    set seen {}
    foreach {k v} $value {
        if {$k in $seen} {
            refuse $prim $k "given twice; a key may appear once in a dict"
        }
        lappend seen $k
    }
}

proc tomecells::merge {prim defaults user} {
    check_dict $prim $user
    dict for {k v} $user {
        if {![dict exists $defaults $k]} {
            refuse $prim $k "unknown key; $prim takes: [join [dict keys $defaults] {, }]"
        }
    }
    return [dict merge $defaults $user]
}

# A plain decimal number, finite. Tcl's own test takes NaN, Inf and hex, and reads 010 as
# octal 8, so numbers are matched by pattern first.
proc tomecells::check_number {prim key v what} {
    if {[regexp -nocase {^[+-]?(nan|inf(inity)?)$} $v]} {
        refuse $prim $key "'$v' is not a finite $what"
    }
    if {[regexp {^[+-]?0[0-9]} $v]} {
        refuse $prim $key "'$v' has a leading zero; write it in plain decimal, since Tcl reads 010 as octal 8"
    }
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $v]} {
        return 0
    }
    if {abs(double($v)) == Inf} {
        refuse $prim $key "'$v' is not a finite $what"
    }
    return 1
}

proc tomecells::on_grid {v} {
    variable grid
    set n [expr {$v / $grid}]
    return [expr {abs($n - round($n)) < 1e-6}]
}

# Nearest point of the 5 nm grid
proc tomecells::snap {v} {
    variable grid
    return [expr {round($v / $grid) * $grid}]
}

proc tomecells::check_size {prim key v min why {max ""}} {
    if {![check_number $prim $key $v "size in microns"] || $v <= 0} {
        refuse $prim $key "'$v' is not a positive size in microns"
    }
    if {$max ne "" && $v > $max + 1e-9} {
        refuse $prim $key "$v um is over the maximum of [format %g $max] um"
    }
    if {![on_grid $v]} {
        refuse $prim $key "$v um is off the 5 nm grid"
    }
    if {$v < $min - 1e-9} {
        refuse $prim $key "$v um is under the minimum of $min um ($why)"
    }
}

proc tomecells::check_coordinate {prim key v} {
    variable max_xy
    if {![check_number $prim $key $v "number in microns"]} {
        refuse $prim $key "'$v' is not a number in microns"
    }
    if {abs($v) > $max_xy + 1e-9} {
        refuse $prim $key "$v um lies outside +-[format %g $max_xy] um of the origin"
    }
    if {![on_grid $v]} {
        refuse $prim $key "$v um is off the 5 nm grid"
    }
}

proc tomecells::check_count {prim key v min {max ""}} {
    if {[regexp {^0[0-9]} $v]} {
        refuse $prim $key "'$v' is not a whole count: it has a leading zero, which Tcl reads as octal"
    }
    if {![regexp {^(0|[1-9][0-9]*)$} $v] || $v < $min} {
        refuse $prim $key "'$v' is not a whole count of at least $min"
    }
    if {$max ne "" && $v > $max} {
        refuse $prim $key "$v is over the maximum of $max"
    }
}

# Width and length of one gate finger, between the kit's minimum and the library's maximum
proc tomecells::check_gate_size {prim p what} {
    variable kit_min; variable max_w; variable max_l
    set dev [dict get $p device]
    check_size $prim l [dict get $p l] [dict get $kit_min $dev l] "the kit's minimum gate length" $max_l
    check_size $prim w [dict get $p w] [dict get $kit_min $dev w] "the kit's minimum width" $max_w
    check_size $prim w [dict get $p w] 0.30 "$what contacted over its width needs a contact and 2 x 0.07 of Activ"
}

# Gate area of one device against the library's maximum
proc tomecells::check_area {prim key area what} {
    variable max_area
    if {$area > $max_area + 1e-6} {
        refuse $prim $key "[format %.3f $area] um2 of gate$what, over the maximum of [format %g $max_area] um2"
    }
}

proc tomecells::check_device {prim key v allowed} {
    if {[lsearch -exact $allowed $v] < 0} {
        refuse $prim $key "device '$v' is not one of: [join $allowed {, }]"
    }
}

# ---------------------------------------------------------------- painting (microns)

proc tomecells::um {v} { return [format %.3fum $v] }

proc tomecells::rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Via with its metal pads, centred at x y
proc tomecells::via_at {kind x y} {
    variable via
    variable via_sur
    set h [expr {$via / 2.0}]
    set m [expr {$h + $via_sur}]
    switch -- $kind {
        via1 { set lo metal1; set hi metal2 }
        via2 { set lo metal2; set hi metal3 }
        default { error "tomecells: no via kind '$kind'" }
    }
    rect $lo [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
    rect $hi [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
    rect $kind [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Poly bar at ybar under gates from x0 to x1, widened to hold a contact, with its contact bar;
# returns the bar's ends and the ends of the Metal1 over the contact
proc tomecells::gate_bar {x0 x1 ybar} {
    variable co; variable co_sur; variable m1_end
    set hp [expr {$co/2.0 + $co_sur}]
    set mid [snap [expr {($x0 + $x1) / 2.0}]]
    set x0 [expr {min($x0, $mid - $hp)}]
    set x1 [expr {max($x1, $mid + $hp)}]
    rect poly $x0 [expr {$ybar - 0.15}] $x1 [expr {$ybar + 0.15}]
    set c0 [expr {$x0 + $co_sur}]
    set c1 [expr {$x1 - $co_sur}]
    rect pc $c0 [expr {$ybar - $co/2.0}] $c1 [expr {$ybar + $co/2.0}]
    return [list $x0 $x1 [expr {$c0 - $m1_end}] [expr {$c1 + $m1_end}]]
}

# A row of n gate fingers of w by l over diffusion from x0, yb, the poly reaching down to the bar
# 0.35 below the diffusion; returns each gate's left edge
proc tomecells::finger_row {diff x0 yb w l n} {
    variable gc; variable co; variable co_sur; variable p_ext
    set e [expr {$gc + $co/2.0 + $co_sur}]
    set pitch [expr {$l + 2*$gc}]
    set rw [expr {2*$e + $n*$l + ($n-1)*2*$gc}]
    rect $diff $x0 $yb [expr {$x0 + $rw}] [expr {$yb + $w}]
    set gx {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x0 + $e + $i*$pitch}]
        lappend gx $x
        rect poly $x [expr {$yb - 0.35}] [expr {$x + $l}] [expr {$yb + $w + $p_ext}]
    }
    return $gx
}

# Diffusion, diffusion contact and ring tap of a MOS device
proc tomecells::mos_layers {device} {
    if {$device eq "sg13_lv_nmos"} {
        return {ndiff ndc ptap}
    }
    return {pdiff pdc ntap}
}

# Runs of equal neighbours in a gate list, each as kind, first and last index
proc tomecells::gate_runs {gates} {
    set runs {}
    set start 0
    set n [llength $gates]
    for {set i 1} {$i <= $n} {incr i} {
        if {$i == $n || [lindex $gates $i] ne [lindex $gates $start]} {
            lappend runs [list [lindex $gates $start] $start [expr {$i - 1}]]
            set start $i
        }
    }
    return $runs
}

# Port label on metal
proc tomecells::port_label {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------- writing a cell

# The cell is saved in a temporary folder and renamed on success, so a refused dict or a failed
# draw leaves no file. Magic's save renames the work cell to the path it was saved under, so
# that copy is deleted and the written cell loaded in its place.
proc tomecells::write_cell {prim cell params outdir} {
    variable serial
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        refuse $prim (cell) "cell name '$cell' is not a plain identifier"
    }
    set p [${prim}_check $params]

    # a cell of this name open from another folder would stay in the window
    set outdir [file normalize $outdir]
    if {$cell in [cellname list allcells]} {
        set from [file normalize [file dirname [cellname list filepath $cell]]]
        if {$from ne $outdir} {
            refuse $prim (cell) "a cell '$cell' from $from is open in this session; use another name or folder"
        }
    }

    # draw into a work cell
    incr serial
    file mkdir $outdir
    set tmp [file join $outdir .tmp_${cell}_[pid]_$serial]
    file delete -force $tmp
    file mkdir $tmp
    set work __tomecells_${serial}_$cell
    set saved [file join $tmp $cell]
    set rc [catch {
        load $work -silent
        select top cell
        ${prim}_draw $p
        select clear
        save $saved
        file rename -force $saved.mag [file join $outdir $cell.mag]
    } msg opts]

    # open the written cell, drop the work copy
    if {!$rc} {
        if {$cell in [cellname list allcells]} { flush $cell }
        set rc [catch {load [file join $outdir $cell] -silent} msg opts]
    }
    foreach name [list $saved $work] {
        if {$name in [cellname list allcells] && $name ne [cellname list self]} {
            cellname delete $name
        }
    }
    file delete -force $tmp
    if {$rc} { return -options $opts $msg }
    return [file join $outdir $cell.mag]
}

proc tomecells::primitives {} {
    set names {}
    foreach p [info procs ::tomecells::*_defaults] {
        lappend names [string range [namespace tail $p] 0 end-9]
    }
    return [lsort $names]
}

# A cell file holds a primitive's name and its dict; lines starting with # are comments.
proc tomecells::cell_from_file {dictfile outdir} {
    set who cell_from_file
    if {[catch {
        set fh [open $dictfile]
        set text [read $fh]
        close $fh
    }]} {
        refuse $who (file) "$dictfile cannot be read"
    }

    # drop comment lines
    set text [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {llength $text} words] || $words != 2} {
        refuse $who (file) "$dictfile does not hold exactly two words, a primitive's name and its dict"
    }
    lassign $text prim params
    if {$prim ni [primitives]} {
        refuse $who (primitive) "'$prim' in $dictfile is not one of: [join [primitives] {, }]"
    }
    return [$prim [file rootname [file tail $dictfile]] $params $outdir]
}

# Cell file to .mag and GDS
proc tomecells::gds_from_file {dictfile magdir gdsfile} {
    set mag [cell_from_file $dictfile $magdir]
    load [file rootname $mag] -silent
    gds write $gdsfile
    return $mag
}
