# tomecells: what every primitive shares.
#
# A primitive NAME is three procs, in the shape of the kit's device generators:
#   tomecells::NAME_defaults      the full key set with default values
#   tomecells::NAME_check DICT    refuses a bad dict with a Tcl error that names the key and the rule
#   tomecells::NAME_draw DICT     paints into the cell being edited, in microns
# and the command tomecells::NAME CELL DICT ?OUTDIR? that writes CELL.mag, or nothing at all.
#
# Geometry is in microns on the 5 nm grid. The numbers below are the SG13G2 layout rules
# (contact, via, metal and well rules) as Magic's IHP rule deck states them.

namespace eval tomecells {
    variable grid 0.005
    variable devices {sg13_lv_nmos sg13_lv_pmos rppd}
    # kit minimum drawn sizes (um)
    variable kit_min {sg13_lv_nmos {w 0.15 l 0.13} sg13_lv_pmos {w 0.15 l 0.13} rppd {w 0.5 l 0.5}}

    variable co     0.16    ;# contact cut
    variable co_sur 0.07    ;# Activ and GatPoly around a contact
    variable gc     0.19    ;# gate edge to diffusion-contact centre
    variable m1_end 0.05    ;# Metal1 past a contact, at its ends (M1.c1)
    variable m1w    0.26    ;# Metal1 stripe over a contact: contact + 2 x 0.05
    variable via    0.20    ;# Magic's via1/via2 area (V1.a + 2 x M2.c)
    variable via_sur 0.05   ;# metal past a via area
    variable tw     0.30    ;# routing track width (Metal2, Metal3)
    variable tp     0.60    ;# routing track pitch
    variable p_ext  0.18    ;# GatPoly past Activ (Gat.c)
    variable nw_enc 0.31    ;# NWell around p+ Activ and around its ntap ring
    variable ring_gap 0.40  ;# ring's inner edge to the nearest drawn shape inside it
}

# ---------------------------------------------------------------- errors and dicts

# Every refusal goes through here, so that it always names the key and the rule.
proc tomecells::refuse {prim key rule} {
    return -code error -errorcode [list TOMECELLS $prim $key] "tomecells::$prim: key '$key': $rule"
}

# Merge a user dict over a primitive's defaults, refusing unknown keys and odd-length dicts.
proc tomecells::merge {prim defaults user} {
    if {[catch {dict size $user}]} {
        refuse $prim (dict) "not a Tcl dict of key value pairs"
    }
    dict for {k v} $user {
        if {![dict exists $defaults $k]} {
            refuse $prim $k "unknown key; $prim takes: [join [dict keys $defaults] {, }]"
        }
    }
    return [dict merge $defaults $user]
}

proc tomecells::on_grid {v} {
    variable grid
    set n [expr {$v / $grid}]
    return [expr {abs($n - round($n)) < 1e-6}]
}

# A size in microns: a number, on the 5 nm grid, not under a minimum.
proc tomecells::check_size {prim key v min why} {
    if {![string is double -strict $v] || $v <= 0} {
        refuse $prim $key "'$v' is not a positive size in microns"
    }
    if {![on_grid $v]} {
        refuse $prim $key "$v um is off the 5 nm grid"
    }
    if {$v < $min - 1e-9} {
        refuse $prim $key "$v um is under the minimum of $min um ($why)"
    }
}

proc tomecells::check_count {prim key v min} {
    if {![string is integer -strict $v] || $v < $min} {
        refuse $prim $key "'$v' is not a whole count of at least $min"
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
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# A via (via1: Metal1-Metal2, via2: Metal2-Metal3) centred at x y, with its metal pads.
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

# A label on metal over the box, made a port with the given index.
proc tomecells::port_label {name layer x0 y0 x1 y1 index} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------- writing a cell

# Draw CELL with the primitive's draw proc into OUTDIR/CELL.mag. The dict is checked first;
# the cell is saved under a temporary folder and renamed on success, so a failure leaves no file.
proc tomecells::write_cell {prim cell params outdir} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        refuse $prim (cell) "cell name '$cell' is not a plain identifier"
    }
    set p [${prim}_check $params]
    file mkdir $outdir
    set tmp [file join $outdir .tmp_${cell}_[pid]]
    file delete -force $tmp
    file mkdir $tmp
    set work __tomecells_${cell}
    set rc [catch {
        load $work -silent
        select top cell
        ${prim}_draw $p
        select clear
        save [file join $tmp $cell]
        file rename -force [file join $tmp $cell.mag] [file join $outdir $cell.mag]
    } msg opts]
    file delete -force $tmp
    if {$rc} { return -options $opts $msg }
    return [file join $outdir $cell.mag]
}
